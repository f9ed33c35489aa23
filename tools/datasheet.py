#!/usr/bin/env python3
"""The datasheet, doc/datasheet.md, from its template and the spec/table.md and spec/values.csv of a named run."""
import argparse
import fnmatch
import os
import re
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import records  # noqa: E402

TABLE_COLUMNS = ("Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status")
STATUS = re.compile(r"^(met|missed|not measured)(?: on the (.+?))?( \(stretch\))?$")
BLOCK_NAMES = {"hzw_core": "core", "hzw_bias": "bias", "hzw_rf": "RF stage"}
TYPICAL = "tt"
DASH = "–"


class DatasheetError(Exception):
    pass


def fmt(value):
    text = f"{value:.4g}"
    return "0" if text == "-0" else text


def spoken(items):
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


# the run: table.md, values.csv and the cells of each bench

def split_cells(line):
    """Cells of one markdown table line; an escaped pipe belongs to its cell."""
    body = line.strip()
    if not (body.startswith("|") and body.endswith("|")):
        raise DatasheetError(f"'{line.strip()}' is not a table line")
    return [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", body[1:-1])]


class TableLine:
    def __init__(self, cells, where):
        self.about, self.limit, self.worst, self.unit, _, least, greatest, status = cells
        self.where = where
        match = STATUS.match(status)
        if not match:
            raise DatasheetError(f"{where}: status '{status}' not understood")
        self.verdict = match.group(1)
        self.stretch = bool(match.group(3))
        self.least = self.greatest = None
        if self.verdict != "not measured":
            try:
                self.least = float(least)
                self.greatest = float(greatest)
            except ValueError:
                raise DatasheetError(f"{where}: least '{least}' or greatest '{greatest}' is not a number")


def read_table(path):
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no table (did the run finish?)")
    with open(path) as handle:
        lines = [line for line in handle if line.strip()]
    if len(lines) < 3:
        raise DatasheetError(f"{path}: no rows")
    header = split_cells(lines[0])
    if tuple(header) != TABLE_COLUMNS:
        raise DatasheetError(f"{path}: the header must be {' | '.join(TABLE_COLUMNS)}")
    found = []
    for number, line in enumerate(lines[2:], start=3):
        cells = split_cells(line)
        if len(cells) != len(TABLE_COLUMNS):
            raise DatasheetError(f"{path}:{number}: {len(cells)} cells, the header has {len(TABLE_COLUMNS)}")
        found.append(TableLine(cells, f"{path}:{number}"))
    return found


def read_values(path):
    try:
        return records.read_values([path])
    except records.RecordError as error:
        raise DatasheetError(str(error))


class Run:
    """One signoff run: its table, its values, and what each bench simulated."""

    def __init__(self, table_path, values_path, config, text):
        self.text = text
        self.config = config
        self.folder = os.path.dirname(os.path.dirname(os.path.abspath(table_path)))
        self.spec = os.path.dirname(os.path.abspath(table_path))
        self.lines = read_table(table_path)
        self.values = {}
        for value in read_values(values_path):
            self.values.setdefault(value.row, []).append(value)
        self._cells = {}

    def line(self, name):
        """The table line of a row, told apart from rows with the same words by their order."""
        row = self.config.row(name)
        twins = [other for other in self.config.rows.values() if other.get("about") == row.get("about")]
        lines = [line for line in self.lines if line.about == row.get("about")]
        if not lines:
            raise DatasheetError(f"row {name} is not in the run's table.md")
        if len(lines) != len(twins):
            raise DatasheetError(f"row {name}: {len(twins)} rows share its words and table.md has "
                                 f"{len(lines)}, so they can't be told apart")
        return lines[twins.index(row)]

    def row_values(self, name):
        line = self.line(name)
        values = self.values.get(name, [])
        if line.verdict == "not measured":
            if values:
                raise DatasheetError(f"row {name}: table.md says not measured, values.csv has figures")
            return line, values
        if not values:
            raise DatasheetError(f"row {name}: table.md has figures, values.csv has none")
        numbers = [value.value for value in values]
        for label, ours, theirs in (("least", min(numbers), line.least), ("greatest", max(numbers), line.greatest)):
            if abs(ours - theirs) > 1e-4 * max(abs(ours), abs(theirs)) + 1e-12:
                raise DatasheetError(f"row {name}: values.csv's {label} {fmt(ours)} is not table.md's {fmt(theirs)}")
        units = {value.unit for value in values}
        if units != {line.unit}:
            raise DatasheetError(f"row {name}: unit {spoken(sorted(units))} in values.csv, {line.unit} in table.md")
        return line, values

    def bench_cells(self, bench):
        """Each block that a bench simulated, extracted or schematic, from its cells.spice and netlists/."""
        if bench in self._cells:
            return self._cells[bench]
        folder = os.path.join(self.spec, bench)
        runs = sorted(os.listdir(folder)) if os.path.isdir(folder) else []
        listing = [os.path.join(folder, run, "cells.spice") for run in runs]
        listing = [path for path in listing if os.path.isfile(path)]
        if not listing:
            raise DatasheetError(f"{folder}: no cells.spice, so the view of the {bench} bench is unknown")
        names = []
        with open(listing[0]) as handle:
            for line in handle:
                fields = line.split()
                if len(fields) > 1 and fields[0].lower() == ".subckt" and not fields[1].startswith("sky130_"):
                    names.append(fields[1])
        netlists = os.path.join(self.folder, "netlists")
        cells = {}
        for name in names:
            if os.path.isfile(os.path.join(netlists, f"{name}.schematic.spice")):
                cells[name] = "schematic"
            elif os.path.isfile(os.path.join(netlists, f"{name}.spice")):
                cells[name] = "extracted"
            else:
                raise DatasheetError(f"{netlists}: no netlist of {name}, which the {bench} bench simulates")
        self._cells[bench] = cells
        return cells

    def view(self, name, values, given=None):
        kinds = sorted({value.netlist for value in values})
        if given and kinds and not set(kinds) <= {"configured", "schematic"}:
            raise DatasheetError(f"row {name}: view= is only for a bench's own netlist or a command on the "
                                 f"cells, and this one reads {spoken(kinds)}")
        views = []
        for kind in kinds:
            if kind == "layout":
                views.append("extracted")
            elif kind == "schematic" and given:
                # a command bench on the cells, such as the model's: its own words, then the cells' view
                views.append(f"{given.replace('_', ' ')} ({self.schematic_view(records.bench_of(self.config.row(name)))})")
            elif kind == "schematic":
                views.append(self.schematic_view(records.bench_of(self.config.row(name))))
            elif kind == "configured":
                if not given:
                    raise DatasheetError(f"row {name} runs on its bench's own netlist; name its view in the "
                                         "template (view=...)")
                views.append(given.replace("_", " "))
            else:
                raise DatasheetError(f"row {name}: netlist '{kind}' not understood")
        return " and ".join(views) if views else DASH

    def schematic_view(self, bench):
        cells = self.bench_cells(bench)
        extracted = [BLOCK_NAMES.get(name, name) for name in sorted(cells) if cells[name] == "extracted"]
        schematic = [BLOCK_NAMES.get(name, name) for name in sorted(cells) if cells[name] == "schematic"]
        if not extracted:
            return "schematic"
        if not schematic:
            return "extracted"
        return f"extracted {spoken(extracted)}, schematic {spoken(schematic)}"


class Config(records.Config):
    def __init__(self, path):
        try:
            super().__init__(path)
        except records.RecordError as error:
            raise DatasheetError(str(error))
        with open(path, "rb") as handle:
            self.name = tomllib.load(handle).get("name", os.path.splitext(os.path.basename(path))[0])

    def row(self, name):
        if name not in self.rows:
            raise DatasheetError(f"row {name} is not in the configuration")
        return self.rows[name]


# figures of one row

def range_text(numbers):
    low, high = fmt(min(numbers)), fmt(max(numbers))
    return low if low == high else f"{low} to {high}"


def corners_of(values):
    seen = []
    for value in values:
        if value.corner not in seen:
            seen.append(value.corner)
    return seen


def over_text(values):
    corners = ", ".join(corners_of(values))
    samples = {value.sample for value in values if value.sample is not None}
    statistics = {value.statistic for value in values if value.statistic is not None}
    if statistics:
        words = spoken(sorted(statistic.replace("3sigma", "mean ± 3 sigma") for statistic in statistics))
        return f"{words} in mismatch, at {corners}"
    if samples:
        return f"{len(samples)} mismatch samples at {corners}"
    points = {}
    for value in values:
        for key, level in value.at.items():
            points.setdefault(key, [])
            if level not in points[key]:
                points[key].append(level)
    conditions = ", ".join(f"{key} {', '.join(fmt(level) for level in sorted(levels))}"
                           for key, levels in sorted(points.items()))
    return f"{corners} at {conditions}" if conditions else corners


def figures(name, values, typical_at):
    """Least, typical and greatest of a row; the typical is the typical corner's, at `typical_at` if given."""
    if not values:
        return DASH, DASH, DASH
    numbers = [value.value for value in values]
    mismatch = any(value.sample is not None or value.statistic is not None for value in values)
    typical = [value for value in values if value.corner == TYPICAL]
    for key, level in typical_at.items():
        if not any(key in value.at for value in values):
            raise DatasheetError(f"row {name} has no {key} to take its typical value at")
        typical = [value for value in typical if value.at.get(key) == level]
        if not typical:
            raise DatasheetError(f"row {name} has no value at {TYPICAL} with {key}={fmt(level)}")
    typ = DASH if mismatch or not typical else range_text([value.value for value in typical])
    return fmt(min(numbers)), typ, fmt(max(numbers))


def limit_words(text):
    match = re.fullmatch(r"at least (\S+), at most (\S+)", text)
    if not match:
        return text
    return match.group(1) if match.group(1) == match.group(2) else f"{match.group(1)} to {match.group(2)}"


def status_words(line, is_open):
    words = line.verdict
    if line.stretch:
        words += " (stretch)"
    if is_open:
        words += ", open"
    return words


# the template's tables

def characteristics(run, entries, open_rows):
    lines = ["| parameter | row | over | min | typ (tt) | max | unit | limit | status | view |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for entry in entries:
        name = entry["row"]
        line, values = run.row_values(name)
        least, typ, greatest = figures(name, values, entry["at"])
        over = over_text(values) if values else DASH
        label = entry["label"] or line.about
        view = run.view(name, values, entry.get("view"))
        lines.append(f"| {label} | {name} | {over} | {least} | {typ} | {greatest} | {line.unit} | "
                     f"{limit_words(line.limit)} | {status_words(line, name in open_rows)} | {view} |")
    lines += ["", f"Figures from `{run.text}`."]
    return lines


def hysteresis(run, arguments):
    names = [argument for argument in arguments if "=" not in argument]
    options = dict(argument.split("=", 1) for argument in arguments if "=" in argument)
    if len(names) != 3 or set(options) - {"default"}:
        raise DatasheetError("hysteresis takes the rows of VF, VR and the window, and default=CODE")
    default = float(options["default"]) if "default" in options else None
    grid = {}
    corners = []
    codes = set()
    units = []
    words = []
    for column, name in enumerate(names):
        line, values = run.row_values(name)
        if not values:
            raise DatasheetError(f"row {name} has no figures for the hysteresis table")
        units.append(line.unit)
        words.append(f"{['VF', 'VR', 'window'][column]} {limit_words(line.limit)} {line.unit} "
                     f"({name}, {status_words(line, False)})")
        for value in values:
            if value.sample is not None or value.statistic is not None or set(value.at) != {"hys"}:
                raise DatasheetError(f"row {name}: '{value.where}' is not a corner at one hysteresis code")
            key = (value.at["hys"], value.corner, column)
            if key in grid:
                raise DatasheetError(f"row {name}: two values at '{value.where}'")
            grid[key] = value.value
            codes.add(value.at["hys"])
            if value.corner not in corners:
                corners.append(value.corner)
    if default is not None and default not in codes:
        raise DatasheetError(f"the default code {fmt(default)} is not among the run's codes")
    lines = [f"| code (HYS1 HYS0) | corner | VF ({units[0]}) | VR ({units[1]}) | window ({units[2]}) |",
             "|---|---|---|---|---|"]
    for code in sorted(codes):
        if code != int(code) or not 0 <= code <= 3:
            raise DatasheetError(f"hysteresis code {fmt(code)} is not 0 to 3")
        label = f"{int(code) // 2}{int(code) % 2}" + (" (default)" if code == default else "")
        for corner in corners:
            cells = []
            for column, name in enumerate(names):
                if (code, corner, column) not in grid:
                    raise DatasheetError(f"row {name} has no value at {corner} hys={fmt(code)}")
                cells.append(fmt(grid[(code, corner, column)]))
            lines.append(f"| {label} | {corner} | " + " | ".join(cells) + " |")
    lines += ["", f"Limits: {spoken(words)}. Figures from `{run.text}`."]
    return lines


def read_pending(path):
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no pending list")
    items = []
    with open(path) as handle:
        for line in handle:
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            key, _, reason = text.partition(" ")
            if ":" in key:
                items.append((key, reason.strip()))
    return items


def open_rows(run, pending):
    """Each open item of the pending list, with the rows of this run that it names."""
    found = []
    for key, reason in pending:
        parts = key.split(":")
        names = []
        if len(parts) == 3 and parts[1] == "spec" and fnmatch.fnmatchcase(run.config.name, parts[0]):
            names = [name for name in run.config.rows if fnmatch.fnmatchcase(name, parts[2])]
            if not names:
                raise DatasheetError(f"pending item {key} names no row of the configuration")
        found.append((key, reason, names))
    return found


def open_table(run, pending):
    items = open_rows(run, pending)
    if not items:
        return [f"No limit is open in the pending list. Figures from `{run.text}`."]
    lines = ["| item | min | typ (tt) | max | unit | limit | status | reason |",
             "|---|---|---|---|---|---|---|---|"]
    for key, reason, names in items:
        if not names:
            lines.append(f"| {key} | {DASH} | {DASH} | {DASH} | {DASH} | {DASH} | {DASH} | {reason} |")
        for name in names:
            line, values = run.row_values(name)
            least, typ, greatest = figures(name, values, {})
            lines.append(f"| {key} | {least} | {typ} | {greatest} | {line.unit} | {limit_words(line.limit)} | "
                         f"{status_words(line, False)} | {reason} |")
    lines += ["", f"Figures from `{run.text}`."]
    return lines


# template

def parse_entry(text, where):
    head, bar, label = text.partition("|")
    tokens = head.split()
    if not tokens:
        raise DatasheetError(f"{where}: no row named")
    entry = {"row": tokens[0], "at": {}, "label": label.strip() if bar else ""}
    for token in tokens[1:]:
        key, equals, level = token.partition("=")
        if not equals or not key or not level:
            raise DatasheetError(f"{where}: '{token}' is not KEY=VALUE")
        if key == "view":
            entry["view"] = level
            continue
        try:
            entry["at"][key] = float(level)
        except ValueError:
            raise DatasheetError(f"{where}: '{token}' is not a number")
    return entry


def include(path, root, not_built):
    full = os.path.join(root, path)
    if not os.path.isfile(full):
        if path in not_built:
            return [f"`{path}` is not built yet, so it is left out here."]
        raise DatasheetError(f"{path}: missing (list it with --not-built while it is still to be made)")
    with open(full) as handle:
        text = handle.read().rstrip("\n")
    # headings move two levels down, below the datasheet's own section
    return [("##" + line) if line.startswith("#") else line for line in text.split("\n")]


def image(path, caption, root, out, not_built):
    full = os.path.join(root, path)
    if not os.path.isfile(full):
        if path in not_built:
            return [f"`{path}` is not built yet, so it is left out here."]
        raise DatasheetError(f"{path}: missing (list it with --not-built while it is still to be made)")
    relative = os.path.relpath(os.path.abspath(full), os.path.dirname(os.path.abspath(out)))
    return [f"![{caption}]({relative})"]


def render(template, run, pending, out, root=".", not_built=()):
    if not os.path.isfile(template):
        raise DatasheetError(f"{template}: no template")
    with open(template) as handle:
        source = handle.read().split("\n")
    opened = {name for _, _, names in open_rows(run, pending) for name in names}

    lines = []
    index = 0
    while index < len(source):
        text = source[index]
        where = f"{template}:{index + 1}"
        stripped = text.strip()
        if stripped.startswith("{{") and not stripped.endswith("}}"):
            words = stripped[2:].split()
            if words != ["characteristics"]:
                raise DatasheetError(f"{where}: '{stripped}' opens no known block")
            entries = []
            index += 1
            while index < len(source) and source[index].strip() != "}}":
                if source[index].strip():
                    entries.append(parse_entry(source[index], f"{template}:{index + 1}"))
                index += 1
            if index == len(source):
                raise DatasheetError(f"{where}: the block is never closed")
            if not entries:
                raise DatasheetError(f"{where}: the block names no row")
            lines += characteristics(run, entries, opened)
        elif stripped.startswith("{{") and stripped.endswith("}}") and stripped != "{{run}}":
            head, _, caption = stripped[2:-2].partition("|")
            words = head.split()
            kind = words[0] if words else ""
            if kind == "hysteresis":
                lines += hysteresis(run, words[1:])
            elif kind == "open" and len(words) == 1:
                lines += open_table(run, pending)
            elif kind == "include" and len(words) == 2:
                lines += include(words[1], root, not_built)
            elif kind == "image" and len(words) == 2 and caption.strip():
                lines += image(words[1], caption.strip(), root, out, not_built)
            else:
                raise DatasheetError(f"{where}: '{stripped}' is no known placeholder")
        else:
            text = text.replace("{{run}}", f"`{run.text}`")
            if "{{" in text or "}}" in text:
                raise DatasheetError(f"{where}: a placeholder must stand on a line of its own")
            lines.append(text)
        index += 1

    heading = (f"Generated by tools/datasheet.py from {os.path.relpath(template, root)} and the run "
               f"`{run.text}`. Edit the template, not this file.")
    return [heading, ""] + lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="the run's spec/table.md")
    parser.add_argument("values", help="the run's spec/values.csv")
    parser.add_argument("--run", required=True, help="what made the run, for example its command and commit")
    parser.add_argument("--config", default="signoff/hazewake.toml")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--template", default="doc/datasheet.in.md")
    parser.add_argument("--out", default="doc/datasheet.md")
    parser.add_argument("--not-built", action="append", default=[], metavar="PATH",
                        help="a file of the template that may be missing yet; it is then left out with a line")
    args = parser.parse_args(argv)

    try:
        if not args.run.strip():
            raise DatasheetError("--run must name the run")
        run = Run(args.table, args.values, Config(args.config), args.run.strip())
        lines = render(args.template, run, read_pending(args.pending), args.out, not_built=args.not_built)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    with open(args.out, "w") as handle:
        handle.write("\n".join(lines).rstrip("\n") + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
