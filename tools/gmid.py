#!/usr/bin/env python3
"""gm/ID tables of the SKY130 1.8 V devices at tt and 27 C, simulated with ngspice."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

DEVICES = {
    "nfet_01v8": "n",
    "nfet_01v8_lvt": "n",
    "pfet_01v8": "p",
}
LENGTHS_UM = (0.15, 0.5, 1, 2, 4)
WIDTH_UM = 1.0
VDS = 0.9
VGS_STEP = 0.005
VGS_MAX = 1.8
COLUMNS = ("l_um", "vgs", "id_per_um", "gm_id", "gm_gds", "cgg_per_um", "ft_hz")

MODEL_HEADER = """\
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include {lib}/continuous/parameters_fet_tt.spice
.include {lib}/continuous/parameters_res_nom.spice
.include {lib}/continuous/parameters_cap_nom.spice
.include {lib}/continuous/models_global.spice
.include {lib}/continuous/models_fet.spice
.include {lib}/corners/tt.spice
.include {lib}/rescap/res_typical__cap_typical.spice
.temp 27
"""

ERROR = re.compile(
    r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|unable to open"
)

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


class TableError(Exception):
    pass


def instance(device, index):
    return f"@m.xm{index}.msky130_fd_pr__{device}"


def deck(device, lib):
    """One device per length, all on the same gate sweep; a pfet is swept with its source on ground."""
    sign = -1 if DEVICES[device] == "p" else 1
    area = 0.29 * WIDTH_UM
    perimeter = 2 * (WIDTH_UM + 0.29)
    lines = [f"* gm/ID sweep of sky130_fd_pr__{device}", MODEL_HEADER.format(lib=lib)]
    lines.append("vg g 0 0")
    saves = []
    for index, length in enumerate(LENGTHS_UM):
        lines.append(f"vd{index} d{index} 0 {sign * VDS}")
        lines.append(
            f"xm{index} d{index} g 0 0 sky130_fd_pr__{device} W={WIDTH_UM} L={length} "
            f"ad={area:.3f} as={area:.3f} pd={perimeter:.3f} ps={perimeter:.3f}"
        )
        saves += [f"i(vd{index})", f"{instance(device, index)}[gds]", f"{instance(device, index)}[cgg]"]
    lines.append(".save " + " ".join(saves))
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc vg 0 {sign * VGS_MAX} {sign * VGS_STEP}",
        "wrdata sweep.txt " + " ".join(saves),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(device, lib, ngspice):
    if shutil.which(ngspice) is None:
        raise TableError(f"ngspice not found (looked for '{ngspice}')")
    with tempfile.TemporaryDirectory(prefix="gmid_") as folder:
        folder = Path(folder)
        (folder / ".spiceinit").write_text(SPICEINIT)
        (folder / "sweep.sp").write_text(deck(device, lib))
        try:
            done = subprocess.run(
                [ngspice, "-b", "sweep.sp"], cwd=folder, capture_output=True, text=True, timeout=600
            )
        except subprocess.TimeoutExpired:
            raise TableError(f"ngspice timed out on {device}") from None
        log = done.stdout + done.stderr
        if done.returncode != 0 or ERROR.search(log):
            tail = "\n".join(log.strip().split("\n")[-8:])
            raise TableError(f"ngspice failed on {device} (exit {done.returncode}):\n{tail}")
        output = folder / "sweep.txt"
        if not output.exists():
            raise TableError(f"ngspice wrote no data for {device}")
        return output.read_text()


def parse(text):
    """wrdata output with a header of vector names and one scale column: {name: array}."""
    lines = [line.split() for line in text.strip().split("\n") if line.strip()]
    if len(lines) < 3:
        raise TableError("sweep output is empty")
    names = lines[0]
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise TableError(f"sweep output is not numeric: {error}") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise TableError(f"sweep output has {rows.shape} values under {len(names)} names")
    if not np.all(np.isfinite(rows)):
        raise TableError("sweep output holds nan or inf")
    return {name.lower(): rows[:, column] for column, name in enumerate(names)}


def derive(length_um, vgs, current, gds, cgg, width_um=WIDTH_UM):
    """Table rows for one length. gm is the slope of the swept current; gds and cgg come from the model."""
    vgs = np.abs(vgs)
    current = np.abs(current)
    gds = np.abs(gds)
    cgg = np.abs(cgg)
    if len(vgs) < 3 or np.any(np.diff(vgs) <= 0):
        raise TableError("gate sweep is too short or not monotonic")
    if np.any(current <= 0) or np.any(cgg <= 0) or np.any(gds <= 0):
        raise TableError("non-positive current, gds or cgg in the sweep")
    gm = np.gradient(current, vgs)
    rows = []
    for index in range(len(vgs)):
        rows.append((
            length_um,
            vgs[index],
            current[index] / width_um,
            gm[index] / current[index],
            gm[index] / gds[index],
            cgg[index] / width_um,
            gm[index] / (2 * math.pi * cgg[index]),
        ))
    return rows


def table(vectors, lengths=LENGTHS_UM, width_um=WIDTH_UM, vgs_max=VGS_MAX):
    """Rows of every length. A sweep that stopped short of vgs_max (None: any end) is refused."""
    scale = next(iter(vectors))
    vgs = vectors[scale]
    if vgs_max is not None and abs(vgs[-1]) < vgs_max - VGS_STEP / 2:
        raise TableError(f"gate sweep stopped at {abs(vgs[-1]):.3f} V of {vgs_max} V")
    rows = []
    for index, length in enumerate(lengths):
        try:
            current = vectors[f"i(vd{index})"]
            gds = next(value for name, value in vectors.items() if name.startswith(f"@m.xm{index}.") and name.endswith("[gds]"))
            cgg = next(value for name, value in vectors.items() if name.startswith(f"@m.xm{index}.") and name.endswith("[cgg]"))
        except (KeyError, StopIteration):
            raise TableError(f"sweep output lacks a vector for L = {length} um") from None
        rows += derive(length, vgs, current, gds, cgg, width_um)
    return rows


def write_csv(path, rows):
    temporary = path.with_suffix(".csv.tmp")
    with open(temporary, "w") as handle:
        handle.write(",".join(COLUMNS) + "\n")
        for row in rows:
            handle.write(f"{row[0]:g},{row[1]:.4f}," + ",".join(f"{value:.6e}" for value in row[2:]) + "\n")
    os.replace(temporary, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gmid", type=Path)
    parser.add_argument("--pdk", default=os.environ.get("PDK_ROOT", "/opt/pdk"))
    parser.add_argument("--ngspice", default="ngspice")
    args = parser.parse_args(argv)
    lib = Path(args.pdk) / "sky130A/libs.tech/combined"
    if not (lib / "corners/tt.spice").exists():
        print(f"gmid: no sky130A models under {lib}", file=sys.stderr)
        return 1

    # Every table is simulated and checked before any is written, and the
    # nfet_01v8 table (the make target) goes last.
    tables = {}
    try:
        for device in DEVICES:
            tables[device] = table(parse(simulate(device, lib, args.ngspice)))
    except TableError as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 1

    args.out.mkdir(parents=True, exist_ok=True)
    for device in sorted(tables, key=lambda name: name == "nfet_01v8"):
        write_csv(args.out / f"{device}.csv", tables[device])
        print(f"gmid: wrote {args.out / device}.csv ({len(tables[device])} rows)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
