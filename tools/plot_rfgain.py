#!/usr/bin/env python3
"""Plot of the RF stage's gain against frequency, from the curves that the rfgain bench writes at each corner."""
import argparse
import math
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CARRIER_GHZ = 1.9


class PlotError(Exception):
    pass


def read_curve(path):
    """Frequency (Hz) and gain (dB) from the bench's wrdata file."""
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no curve (did the rfgain run finish?)")
    with open(path) as handle:
        header = handle.readline().split()
        if header != ["frequency", "gain"]:
            raise PlotError(f"{path}: the first line must name frequency and gain")
        frequency, gain = [], []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise PlotError(f"{path}:{number}: {len(fields)} fields, not 2")
            try:
                point = [float(field) for field in fields]
            except ValueError:
                raise PlotError(f"{path}:{number}: not a number")
            if not all(math.isfinite(field) for field in point):
                raise PlotError(f"{path}:{number}: not finite")
            if frequency and point[0] <= frequency[-1]:
                raise PlotError(f"{path}:{number}: frequency does not increase")
            frequency.append(point[0])
            gain.append(point[1])
    if len(frequency) < 2:
        raise PlotError(f"{path}: fewer than two points")
    return frequency, gain


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the out folder of signoff sim ... rfgain")
    parser.add_argument("png")
    parser.add_argument("--corners", default="tt,ss_cold,ff_hot")
    parser.add_argument("--run", required=True, help="the command and commit that made the run, for the title")
    args = parser.parse_args(argv)

    try:
        curves = {}
        for corner in [name for name in args.corners.split(",") if name]:
            curves[corner] = read_curve(os.path.join(args.folder, "spec", "rfgain", corner, "rfgain_ac.txt"))
        if not curves:
            raise PlotError("no corner given")
    except PlotError as error:
        print(f"plot_rfgain: {error}", file=sys.stderr)
        return 1

    figure, axes = plt.subplots(figsize=(6.4, 4), dpi=100)
    for corner, (frequency, gain) in curves.items():
        axes.plot([point / 1e9 for point in frequency], gain, label=corner)
    axes.axvline(CARRIER_GHZ, color="tab:gray", linestyle=":", label=f"{CARRIER_GHZ} GHz")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("gain, M1's gate to the detector's input (dB)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    axes.set_title("RF stage gain: extracted core as its load, schematic bias and RF stage\n" + args.run, fontsize=8)
    figure.tight_layout()
    os.makedirs(os.path.dirname(os.path.abspath(args.png)), exist_ok=True)
    figure.savefig(args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
