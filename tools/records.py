#!/usr/bin/env python3
"""Markdown tables of the recorded long runs (crossings, sensitivity, mismatch), read from signoff's values.csv."""
import argparse
import csv
import math
import os
import sys
import tomllib

COLUMNS = ("row", "where", "value", "unit", "netlist")
FRAME_OK = "wake.frame_ok"
DET_BURST = "wake.det_burst_mv"


class RecordError(Exception):
    pass


# configuration

class Config:
    def __init__(self, path, root="."):
        self.corners = {}
        self.own_corners = []
        self.rows = {}
        self._visit(path, root, top=True, seen=set())

    def _visit(self, path, root, top, seen):
        full = os.path.normpath(os.path.join(root, path))
        if full in seen:
            raise RecordError(f"{path}: included twice")
        seen.add(full)
        if not os.path.isfile(full):
            raise RecordError(f"{path}: no such configuration")
        try:
            with open(full, "rb") as handle:
                data = tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise RecordError(f"{path}: {error}")

        include = data.get("include", [])
        for child in [include] if isinstance(include, str) else include:
            self._visit(child, root, top=False, seen=seen)

        for corner in data.get("corner", []):
            name = corner.get("name")
            if not name or name in self.corners:
                raise RecordError(f"{path}: a corner with no name, or named twice ({name})")
            self.corners[name] = corner
            if top:
                self.own_corners.append(name)
        for row in data.get("spec", []):
            name = row.get("name")
            if not name or name in self.rows:
                raise RecordError(f"{path}: a row with no name, or named twice ({name})")
            if "." not in row.get("figure", ""):
                raise RecordError(f"{path}: row {name} has no figure BENCH.NAME")
            self.rows[name] = row

    def corner(self, name):
        if name not in self.corners:
            raise RecordError(f"corner {name} is not in the configuration")
        return self.corners[name]


def bench_of(row):
    return row["figure"].split(".", 1)[0]


def at_points(row):
    """The row's own `at`, each name with its list of values as floats."""
    points = {}
    for name, values in row.get("at", {}).items():
        values = values if isinstance(values, list) else [values]
        points[name] = [float(value) for value in values]
    return points


def margin(value, row):
    """Distance inside the row's nearer limit; negative when it misses."""
    sides = []
    if "min" in row:
        sides.append(value - row["min"])
    if "max" in row:
        sides.append(row["max"] - value)
    if not sides:
        raise RecordError(f"row {row['name']} has no limit")
    return min(sides)


def limit_text(row):
    if "min" in row and "max" in row:
        text = f"{fmt(row['min'])} to {fmt(row['max'])}"
    elif "min" in row:
        text = f">= {fmt(row['min'])}"
    elif "max" in row:
        text = f"<= {fmt(row['max'])}"
    else:
        raise RecordError(f"row {row['name']} has no limit")
    return text + (" (stretch)" if row.get("stretch") else "")


def fmt(value):
    return f"{value:.4g}"


def spoken(items):
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def conditions(at):
    return " ".join(f"{key}={fmt(level)}" for key, level in at.items())


# values.csv

class Value:
    def __init__(self, row, where, value, unit, netlist):
        self.row = row
        self.where = where
        self.value = value
        self.unit = unit
        self.netlist = netlist
        self.corner, self.sample, self.statistic, self.at = parse_where(where)


def parse_where(text):
    """'tt', 'tt hys=0', 'tt sample 3' or 'tt, 3sigma of 30 samples' into its parts."""
    head, _, statistic = text.partition(", ")
    tokens = head.split()
    if not tokens or "=" in tokens[0]:
        raise RecordError(f"'{text}': no corner")
    sample = None
    at = {}
    rest = tokens[1:]
    index = 0
    while index < len(rest):
        token = rest[index]
        if token == "sample" and index + 1 < len(rest) and rest[index + 1].isdigit():
            sample = int(rest[index + 1])
            index += 2
            continue
        name, equals, value = token.partition("=")
        try:
            if not equals or not name:
                raise ValueError
            at[name] = float(value)
        except ValueError:
            raise RecordError(f"'{text}': cannot read '{token}'")
        index += 1
    return tokens[0], sample, statistic or None, at


def read_values(paths):
    values = []
    for path in paths:
        if not os.path.isfile(path):
            raise RecordError(f"{path}: no values file (did the run start?)")
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or any(column not in reader.fieldnames for column in COLUMNS):
                raise RecordError(f"{path}: the header must name {', '.join(COLUMNS)}")
            for line, record in enumerate(reader, start=2):
                if None in record or any(record[column] is None for column in COLUMNS):
                    raise RecordError(f"{path}:{line}: wrong number of fields")
                try:
                    number = float(record["value"])
                except ValueError:
                    raise RecordError(f"{path}:{line}: value '{record['value']}' is not a number")
                if not math.isfinite(number):
                    raise RecordError(f"{path}:{line}: value is not finite")
                try:
                    value = Value(record["row"], record["where"], number, record["unit"], record["netlist"])
                except RecordError as error:
                    raise RecordError(f"{path}:{line}: {error}")
                values.append(value)
    return values


def header_line(command, values, views=None):
    kinds = sorted({value.netlist for value in values})
    source = f"Every figure is from the {' and the '.join(kinds)}." if kinds else "No run gave a figure."
    if kinds and views:
        source = f"Every run simulates {views} (signoff's netlist column reads {' and '.join(kinds)})."
    return f"Generated by `{command}` with tools/records.py from signoff's values.csv. {source}"


def corner_table(config, names):
    lines = ["| corner | process | supply (V) | temperature (C) | resistors and capacitors |",
             "|---|---|---|---|---|"]
    for name in names:
        corner = config.corner(name)
        passives = corner.get("res", "typical")
        if corner.get("cap", passives) != passives:
            passives = f"res {corner.get('res', 'typical')}, cap {corner.get('cap', 'typical')}"
        lines.append(f"| {name} | {corner['process']} | {fmt(corner['vdd'])} | {fmt(corner['temp'])} | {passives} |")
    return lines


# crossings

def same_conditions(corner, other):
    return all(corner.get(key) == other.get(key) for key in ("process", "vdd", "temp"))


def crossings(config, values, corners, benches, command, views=None):
    problems = []
    rows = [row for row in config.rows.values()
            if bench_of(row) in benches and "samples" not in row]
    rows.sort(key=lambda row: benches.index(bench_of(row)))
    for bench in benches:
        if not any(bench_of(row) == bench for row in rows):
            raise RecordError(f"no row without samples takes its figure from the {bench} bench")
    by_row = {}
    for value in values:
        if value.sample is None and value.statistic is None:
            by_row.setdefault(value.row, []).append(value)

    table = ["| row | limit | unit | " + " | ".join(corners) + " |",
             "|---|---|---|" + "---|" * len(corners)]
    misses = []
    missing = []
    outside_corners = False
    not_run = []
    for row in rows:
        points = at_points(row)
        sweep = any(len(levels) > 1 for levels in points.values())
        judged_corners = [config.corner(name) for name in row.get("corners", [])]
        cells = []
        skipped = set()
        for name in corners:
            found = [value for value in by_row.get(row["name"], []) if value.corner == name]
            own = [value for value in found
                   if all(value.at.get(key, levels[0]) in levels for key, levels in points.items())]
            if not found:
                cells.append("no figure")
                missing.append(f"{row['name']} at {name}")
                continue
            if not own:
                elsewhere = sorted({conditions(value.at) for value in found})
                cells.append(f"not run (only {', '.join(elsewhere)})")
                skipped.update(elsewhere)
                continue
            worst = min(own, key=lambda value: margin(value.value, row))
            text = fmt(worst.value)
            if sweep:
                text += f" ({conditions({key: worst.at[key] for key in points if key in worst.at})})"
            judged = not judged_corners or any(same_conditions(config.corner(name), corner)
                                              for corner in judged_corners)
            if not judged:
                outside_corners = True
                text = f"({text})"
            elif margin(worst.value, row) < 0:
                if row.get("stretch"):
                    text = f"*stretch miss* {text}"
                else:
                    text = f"**MISS** {text}"
                misses.append((row, name, worst))
            cells.append(text)
        if all(cell.startswith("not run") for cell in cells):
            asked = " ".join(f"{key}={'/'.join(fmt(level) for level in levels)}" for key, levels in points.items())
            not_run.append(f"{row['name']} asks for {asked}, and this run has {', '.join(sorted(skipped))} only")
            continue
        table.append(f"| {row['name']} | {limit_text(row)} | {row.get('unit', '')} | " + " | ".join(cells) + " |")

    lines = [header_line(command, values, views), "",
             "# Crossed corners",
             "",
             "The corners below pair the specification's supply and temperature ranges crosswise, and turn "
             "the resistors and capacitors against their transistors. No mismatch samples are run. A row with "
             "its own `at` is run at those conditions at every corner, and where it sweeps, the worst point "
             "is shown.",
             ""]
    lines += corner_table(config, corners)
    lines += ["", "## Figures", ""]
    lines += table
    if not_run:
        lines += ["", "Left out because this run does not reach their own conditions: " + "; ".join(not_run) + "."]
    if outside_corners:
        lines += ["", "A figure in parentheses lies outside the conditions of the row's own corners and is not judged."]
    lines += ["", "## Misses", ""]
    if misses:
        lines += ["| row | corner | figure | limit | conditions |", "|---|---|---|---|---|"]
        for row, name, worst in misses:
            lines.append(f"| {row['name']} | {name} | {fmt(worst.value)} {row.get('unit', '')} | "
                         f"{limit_text(row)} | {conditions(worst.at)} |")
    else:
        lines.append("Every judged figure meets its row's limit.")
    if missing:
        lines += ["", "## Runs that gave no figure", ""]
        lines += [f"- {item}" for item in missing]
        problems += [f"no figure for {item}" for item in missing]
    return lines, problems


# sensitivity

def figure_values(config, values, figure):
    """Each (corner, at) of any row with this figure, with one value."""
    names = {row["name"] for row in config.rows.values() if row["figure"] == figure}
    if not names:
        raise RecordError(f"no row has the figure {figure}")
    found = {}
    for value in values:
        if value.row not in names or value.sample is not None or value.statistic is not None:
            continue
        key = (value.corner, tuple(sorted(value.at.items())))
        if key in found and found[key] != value.value:
            raise RecordError(f"{figure} at {value.where}: two rows give two values")
        found[key] = value.value
    return found


def sensitivity(config, values, corners, parameter, levels, command, views=None):
    problems = []
    frames = figure_values(config, values, FRAME_OK)
    drops = figure_values(config, values, DET_BURST)

    def lookup(table, corner, level):
        for (name, at), number in table.items():
            if name == corner and dict(at).get(parameter) == level:
                return number
        return None

    header = ["corner"] + [f"frame_ok at {fmt(level)} dBm" for level in levels] \
        + [f"DET's drop at {fmt(level)} dBm (mV)" for level in levels] + ["lowest level detected"]
    lines = [header_line(command, values, views), "",
             "# Sensitivity",
             "",
             f"The wake bench is run with the burst at {spoken([fmt(level) for level in levels])} dBm, "
             "with no mismatch samples. A level counts as detected when frame_ok = 1 (one clean pulse per "
             "burst in both wake windows). DET's drop is det_burst_mv, the detector's fall under the burst.",
             ""]
    lines += corner_table(config, corners)
    lines += ["", "| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for corner in corners:
        oks = []
        cells = []
        for level in levels:
            frame = lookup(frames, corner, level)
            if frame is None:
                cells.append("no figure")
                problems.append(f"no frame_ok at {corner}, {fmt(level)} dBm")
                continue
            if frame not in (0, 1):
                raise RecordError(f"frame_ok = {frame} at {corner}, {fmt(level)} dBm: neither 0 nor 1")
            cells.append(fmt(frame))
            if frame == 1:
                oks.append(level)
        for level in levels:
            drop = lookup(drops, corner, level)
            if drop is None:
                cells.append("no figure")
                problems.append(f"no det_burst_mv at {corner}, {fmt(level)} dBm")
            else:
                cells.append(fmt(drop))
        cells.append(f"{fmt(min(oks))} dBm" if oks else "none")
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return lines, problems


# mismatch

def statistics(numbers):
    count = len(numbers)
    mean = sum(numbers) / count
    sigma = math.sqrt(sum((number - mean) ** 2 for number in numbers) / (count - 1)) if count > 1 else 0.0
    return mean, sigma


def mismatch(config, values, corners, bench, samples, command, views=None):
    problems = []
    judged = [row for row in config.rows.values()
              if bench_of(row) == bench and row.get("samples") and row.get("statistic") == "3sigma"]
    if not judged:
        raise RecordError(f"no 3 sigma row on the {bench} bench")

    summary = ["| corner | figure | limit | samples | mean | sigma | min | max | 3 sigma figure | verdict |",
               "|---|---|---|---|---|---|---|---|---|---|"]
    outside = []
    for corner in corners:
        for row in judged:
            each = [other for other in config.rows.values()
                    if other["figure"] == row["figure"] and other.get("samples") and "statistic" not in other]
            if not each:
                raise RecordError(f"no row lists every sample of {row['figure']}")
            names = {other["name"] for other in each}
            by_sample = {}
            for value in values:
                if value.row in names and value.corner == corner and value.sample is not None:
                    by_sample[value.sample] = value.value
            absent = [number for number in range(1, samples + 1) if number not in by_sample]
            extra = [number for number in by_sample if not 1 <= number <= samples]
            if extra:
                raise RecordError(f"{row['figure']} at {corner}: sample {extra[0]} beyond the {samples} asked for")
            if absent:
                problems.append(f"{row['figure']} at {corner}: {len(absent)} of {samples} samples gave no figure "
                                f"(first: sample {absent[0]})")
            numbers = [by_sample[number] for number in sorted(by_sample)]
            if len(numbers) < 2:
                raise RecordError(f"{row['figure']} at {corner}: fewer than two samples")

            mean, sigma = statistics(numbers)
            bounds = []
            if "min" in row:
                bounds.append(("mean - 3 sigma", mean - 3 * sigma))
            if "max" in row:
                bounds.append(("mean + 3 sigma", mean + 3 * sigma))
            check_signoff(values, row, corner, len(numbers), mean, sigma)

            verdict = "met" if all(margin(bound, row) >= 0 for _, bound in bounds) else "**MISSED**"
            three_sigma = ", ".join(f"{fmt(bound)} ({label})" for label, bound in bounds)
            summary.append(f"| {corner} | {row['figure'].split('.', 1)[1]} | {limit_text(row)} | {len(numbers)} | "
                           f"{fmt(mean)} | {fmt(sigma)} | {fmt(min(numbers))} | {fmt(max(numbers))} | "
                           f"{three_sigma} | {verdict} |")
            for number in sorted(by_sample):
                if margin(by_sample[number], row) < 0:
                    outside.append((corner, number, row, by_sample[number]))
            for number in absent:
                outside.append((corner, number, row, None))

    lines = [header_line(command, values, views), "",
             "# Trip points in mismatch",
             "",
             f"The {bench} bench is run at the default hysteresis code with {samples} mismatch samples "
             f"at {spoken(corners)}, with signoff's fixed seeds. Sigma is the sample standard deviation. "
             "The 3 sigma figure is taken on the side of the row's limit, and the verdict holds it to that limit.",
             ""]
    lines += corner_table(config, corners)
    lines += ["", "## Statistics", ""] + summary
    lines += ["", "## Samples outside the limits", ""]
    if outside:
        lines += ["| corner | sample | figure | value | limit |", "|---|---|---|---|---|"]
        for corner, number, row, value in outside:
            shown = "no figure (run failed)" if value is None else f"{fmt(value)} {row.get('unit', '')}"
            lines.append(f"| {corner} | {number} | {row['figure'].split('.', 1)[1]} | {shown} | {limit_text(row)} |")
    else:
        lines.append("Every sample meets every row's limit.")
    return lines, problems


def check_signoff(values, row, corner, count, mean, sigma):
    """Our mean and sigma must give signoff's own 3 sigma figures for the row."""
    theirs = [value for value in values if value.row == row["name"] and value.corner == corner
              and value.statistic is not None]
    if not theirs:
        return
    if theirs[0].statistic != f"3sigma of {count} samples":
        raise RecordError(f"{row['name']} at {corner}: signoff judged '{theirs[0].statistic}', "
                          f"{count} samples here")
    expected = sorted([mean - 3 * sigma, mean + 3 * sigma])
    got = sorted(value.value for value in theirs)
    tolerance = 1e-6 * max(1.0, abs(mean), sigma)
    if len(got) != 2 or any(abs(a - b) > tolerance for a, b in zip(expected, got)):
        raise RecordError(f"{row['name']} at {corner}: signoff's 3 sigma {got} against ours {expected}")


# command line

def split_list(text):
    return [item for item in text.split(",") if item]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    modes = parser.add_subparsers(dest="mode", required=True)

    listing = modes.add_parser("corners", help="print the corners that a configuration itself adds")
    listing.add_argument("config")

    for name in ("crossings", "sensitivity", "mismatch"):
        mode = modes.add_parser(name)
        mode.add_argument("--config", required=True)
        mode.add_argument("--values", required=True, nargs="+", help="signoff's spec/values.csv")
        mode.add_argument("--out", required=True)
        mode.add_argument("--command", required=True, help="what generated the table, for its first line")
        mode.add_argument("--views", default=None, help="what the runs simulate, for its first line")
        mode.add_argument("--corners", type=split_list, help="default: those that the configuration itself adds")
        if name == "crossings":
            mode.add_argument("--benches", nargs="+", required=True)
        if name == "sensitivity":
            mode.add_argument("--parameter", default="pin_dbm")
            mode.add_argument("--levels", type=lambda text: [float(item) for item in split_list(text)],
                              required=True)
        if name == "mismatch":
            mode.add_argument("--bench", default="trip")
            mode.add_argument("--samples", type=int, required=True)
    args = parser.parse_args(argv)

    try:
        config = Config(args.config)
        if args.mode == "corners":
            if not config.own_corners:
                raise RecordError(f"{args.config} adds no corners")
            print(",".join(config.own_corners))
            return 0
        corners = args.corners or config.own_corners
        if not corners:
            raise RecordError("no corners")
        for name in corners:
            config.corner(name)
        values = read_values(args.values)
        if args.mode == "crossings":
            lines, problems = crossings(config, values, corners, args.benches, args.command, args.views)
        elif args.mode == "sensitivity":
            lines, problems = sensitivity(config, values, corners, args.parameter, args.levels, args.command, args.views)
        else:
            if args.samples < 2:
                raise RecordError("at least two samples are needed for a sigma")
            lines, problems = mismatch(config, values, corners, args.bench, args.samples, args.command, args.views)
    except RecordError as error:
        print(f"records: {error}", file=sys.stderr)
        return 1

    # the table is written even when runs failed, so that the failure is recorded too
    os.makedirs(os.path.dirname(args.out) or ".", exist_ok=True)
    with open(args.out, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    for problem in problems:
        print(f"records: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
