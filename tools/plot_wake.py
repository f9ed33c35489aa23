#!/usr/bin/env python3
"""Plot of the wake bench's waveforms, from the wrdata file that the deck writes."""
import argparse
import os
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from hzwmeasure import read_waves, windows  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waves")
    parser.add_argument("png")
    parser.add_argument("--title", default="hazewake wake bench, tt, -30 dBm (extracted core)")
    args = parser.parse_args(argv)

    waves = read_waves(args.waves, ["en", "zero", "autozero", "valid", "out", "ref", "det", "aout", "env"])
    time = waves["time"] * 1e6
    figure, axes = plt.subplots(4, 1, sharex=True, figsize=(8, 7.5), dpi=100)

    axes[0].plot(time, waves["env"], color="tab:gray", label="burst envelope")
    axes[0].plot(time, waves["en"] / waves["en"].max(), color="tab:blue", label="EN")
    axes[0].set_ylabel("relative")
    axes[0].legend(loc="upper right", fontsize=8)

    axes[1].plot(time, waves["zero"], label="ZERO")
    axes[1].plot(time, waves["autozero"], label="AUTOZERO")
    axes[1].plot(time, waves["valid"], label="VALID")
    axes[1].plot(time, waves["out"], label="OUT", linewidth=2)
    axes[1].set_ylabel("V")
    axes[1].legend(loc="upper right", fontsize=8)

    # axis limits from both windows, bursts included, less the first 0.6 us of each wake and EN's fall
    awake = np.zeros_like(time, dtype=bool)
    for enable, disable in windows(waves, waves["en"].max()):
        awake |= (waves["time"] > enable + 0.6e-6) & (waves["time"] < disable - 20e-9)
    axes[2].plot(time, waves["det"], label="DET")
    axes[2].set_ylim(waves["det"][awake].min() - 0.02, waves["det"][awake].max() + 0.05)
    axes[2].set_ylabel("V")
    axes[2].legend(loc="upper right", fontsize=8)

    low = min(waves["aout"][awake].min(), waves["ref"][awake].min()) - 0.02
    axes[3].plot(time, waves["aout"], label="AOUT")
    axes[3].plot(time, waves["ref"], label="REF")
    axes[3].set_ylim(low, waves["aout"][awake].max() + 0.05)
    axes[3].set_ylabel("V")
    axes[3].set_xlabel("time (us)")
    axes[3].legend(loc="upper right", fontsize=8)

    axes[0].set_title(args.title)
    figure.tight_layout()
    os.makedirs(os.path.dirname(os.path.abspath(args.png)), exist_ok=True)
    figure.savefig(args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
