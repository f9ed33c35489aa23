#!/usr/bin/env python3
"""Plot of the trip points against temperature for each hysteresis code, from a trip run's values.csv."""
import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import records  # noqa: E402


class PlotError(Exception):
    pass


def curves(values, row, corner):
    """For each hysteresis code, the row's (temperature, value) points at the corner, by temperature."""
    found = {}
    for value in values:
        if value.row != row or value.corner != corner or value.sample is not None or value.statistic is not None:
            continue
        if set(value.at) != {"hys", "temp"}:
            raise PlotError(f"{row} at '{value.where}': expected one code and one temperature")
        points = found.setdefault(value.at["hys"], {})
        if value.at["temp"] in points:
            raise PlotError(f"{row} at '{value.where}': two values")
        points[value.at["temp"]] = value.value
    if not found:
        raise PlotError(f"no value of {row} at {corner}")
    temperatures = None
    for code, points in found.items():
        if temperatures is None:
            temperatures = sorted(points)
        if sorted(points) != temperatures:
            raise PlotError(f"{row}: code {code:g} has other temperatures than the rest")
    if len(temperatures) < 2:
        raise PlotError(f"{row}: fewer than two temperatures")
    return {code: [(temp, found[code][temp]) for temp in temperatures] for code in sorted(found)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="spec/values.csv of signoff sim ... trip --at temp=...")
    parser.add_argument("png")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--fall", default="trip_fall", help="the row of VF")
    parser.add_argument("--rise", default="trip_rise", help="the row of VR")
    parser.add_argument("--run", required=True, help="the command and commit that made the run, for the title")
    args = parser.parse_args(argv)

    try:
        values = records.read_values([args.values])
        fall = curves(values, args.fall, args.corner)
        rise = curves(values, args.rise, args.corner)
        if set(fall) != set(rise):
            raise PlotError(f"{args.fall} and {args.rise} have different codes")
    except (records.RecordError, PlotError) as error:
        print(f"plot_trip: {error}", file=sys.stderr)
        return 1

    figure, axes = plt.subplots(figsize=(6.4, 4), dpi=100)
    for index, code in enumerate(sorted(rise)):
        color = f"C{index}"
        label = f"{int(code) // 2}{int(code) % 2}"
        axes.plot(*zip(*rise[code]), color=color, marker="o", label=f"VR, code {label}")
        axes.plot(*zip(*fall[code]), color=color, marker="s", linestyle="--", label=f"VF, code {label}")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("AOUT - REF at the trip (mV)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    axes.set_title(f"Trip points at {args.corner}, extracted core, schematic bias\n" + args.run, fontsize=8)
    figure.tight_layout()
    os.makedirs(os.path.dirname(os.path.abspath(args.png)), exist_ok=True)
    figure.savefig(args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
