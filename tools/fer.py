#!/usr/bin/env python3
"""Frame error rate of hzw_env against input level: beacon windows with seeded noise, in ngspice."""
import argparse
import concurrent.futures
import json
import math
import pathlib
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import hzwmodel as hm  # noqa: E402
from model_bench import SPICEINIT, model_card  # noqa: E402


# one beacon window: EN for 182 us, then 2 us asleep; times from EN's rise
WINDOW = 182e-6
SLEEP = 2e-6
PERIOD = WINDOW + SLEEP
ZERO_START, AUTOZERO_END, ZERO_END, RELEASE = 0.05e-6, 0.8e-6, 1.05e-6, 1.1125e-6
BURST_START, BURST_END = 90e-6, 92e-6
EDGE = 125e-9
SAMPLE_RATE = 25e6


def window_sources(count, vdd, amplitude):
    """PWL points of EN, ZERO, AUTOZERO, RELEASE and the burst's envelope for count windows."""
    enable, zero, autozero, release, burst = [(0, 0)], [(0, 0)], [(0, 0)], [(0, 0)], [(0, 0)]
    for i in range(count):
        base = i*PERIOD
        enable += [(base + 10e-9, 0), (base + 12e-9, vdd), (base + WINDOW, vdd), (base + WINDOW + 2e-9, 0)]
        zero += [(base + ZERO_START, 0), (base + ZERO_START + 2e-9, vdd),
                 (base + ZERO_END, vdd), (base + ZERO_END + 2e-9, 0)]
        autozero += [(base + ZERO_START, 0), (base + ZERO_START + 2e-9, vdd),
                     (base + AUTOZERO_END, vdd), (base + AUTOZERO_END + 2e-9, 0)]
        release += [(base + RELEASE, 0), (base + RELEASE + 2e-9, vdd),
                    (base + WINDOW, vdd), (base + WINDOW + 2e-9, 0)]
        burst += [(base + BURST_START - EDGE/2, 0), (base + BURST_START + EDGE/2, amplitude),
                  (base + BURST_END - EDGE/2, amplitude), (base + BURST_END + EDGE/2, 0)]

    def pwl(points):
        return "pwl(" + " ".join(f"{t:.9g} {v:.6g}" for t, v in points) + ")"
    return pwl(enable), pwl(zero), pwl(autozero), pwl(release), pwl(burst)


def noise_sources(params, spectrum, count, rng):
    """Samples of the in-phase and quadrature RF noise at M1's gate, and of DET's own noise.

    DET's density from .noise is referred back through the model's DET pole, so that the model's
    pole gives it again. The RF density at the gate is 2 S in each of I and Q, for a one-sided S."""
    freq, density = spectrum
    samples = int(math.ceil(count*PERIOD*SAMPLE_RATE)) + 2
    pole = 1/(2*math.pi*params["det_r"]*params["det_c"])
    det_input = hm.refer_to_input(freq, density**2, pole)
    vn = hm.noise_waveform(freq, det_input, SAMPLE_RATE, samples, rng)
    rf = (params["rf_noise_nv"]*1e-9*params["gate_per_emf"])**2
    band = np.array([1.0, SAMPLE_RATE/2])
    envi = hm.noise_waveform(band, np.full(2, 2*rf), SAMPLE_RATE, samples, rng)
    envq = hm.noise_waveform(band, np.full(2, 2*rf), SAMPLE_RATE, samples, rng)
    time = np.arange(samples)/SAMPLE_RATE
    return np.column_stack([time, envi, envq, vn])


def run_chunk(task):
    """count windows at one level; returns the pulse check of each window."""
    work, params, spectrum, dbm, count, seed = task
    work.mkdir(parents=True, exist_ok=True)
    (work/".spiceinit").write_text(SPICEINIT)
    rng = np.random.default_rng(seed)
    np.savetxt(work/"noise.txt", noise_sources(params, spectrum, count, rng), fmt="%.6e")
    vdd = params["vdd"]
    amplitude = params["gate_per_emf"]*hm.emf_peak(dbm)
    enable, zero, autozero, release, burst = window_sources(count, vdd, amplitude)
    deck = (f"frame error rate, {dbm} dBm\n"
            "anoise %v([noisei envq vn]) noisefile\n"
            ".model noisefile filesource (file=\"noise.txt\" amploffset=[0 0 0] amplscale=[1 1 1] "
            "timeoffset=0 timescale=1 timerelative=false amplstep=false)\n"
            f"VBURST envi noisei {burst}\n"
            f"VEN en 0 {enable}\nVZERO zero 0 {zero}\nVAZ az 0 {autozero}\nVREL rel 0 {release}\n"
            "N1 envi envq vn en zero az rel out det aout ref hzwenv\n"
            + model_card(params) +
            ".control\npre_osdi hzw_env.osdi\n"
            f"tran 10n {count*PERIOD:.9g} 0 20n\n"
            "set wr_singlescale\nwrdata out.txt v(out)\n.endc\n.end\n")
    (work/"fer.spice").write_text(deck)
    with open(work/"fer.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "fer.spice"], cwd=work, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise hm.ModelError(f"{work}: ngspice exit {status}")
    time, out = hm.read_columns(work/"out.txt", 2)
    if time[-1] < count*PERIOD*0.999:
        raise hm.ModelError(f"{work}: the run stopped at {time[-1]} s")
    # 14 MB a chunk: keep the deck and its log only
    (work/"noise.txt").unlink()
    (work/"out.txt").unlink()
    results = []
    for i in range(count):
        base = i*PERIOD
        inside = (time >= base) & (time < base + PERIOD)
        results.append(hm.pulse_check(time[inside], out[inside], vdd,
                                      base + BURST_START, base + BURST_END))
    return results


def error_kind(check):
    if check["ok"]:
        return None
    if check["rises"] == 0:
        return "missed"
    if check["rises"] > 1 or check["falls"] > 1:
        return "extra edges"
    return "late"


def frame_errors(checks):
    """Error count and its kinds for a list of window checks."""
    kinds = {"missed": 0, "extra edges": 0, "late": 0}
    for check in checks:
        kind = error_kind(check)
        if kind:
            kinds[kind] += 1
    return sum(kinds.values()), kinds


def write_table(path, rows, corners, levels, windows, command, seed, runs):
    lines = ["# Frame error rate of the envelope model",
             "",
             f"Made by `{command}` with tools/fer.py, which writes this file and doc/fer.png. "
             f"Each level runs {windows} beacon windows on model/hzw_env.va, whose parameters come "
             "from the model bench's block simulations at the corner, on the drawn core extracted with "
             "the bias and RF stage as schematics (" + ", ".join(runs) + "). "
             "A frame is an error when its window gives anything but one clean pulse: one rise "
             "within 1 us of the burst's start and one fall within 1 us of its end. Each window is "
             "182 us of EN with a 2 us burst in its middle. Noise is an estimate: DET's density from "
             ".noise in hold, referred to the detector's input, and the RF stage's input noise at "
             "1.9 GHz on the envelope, both sampled at 25 MHz from seeded Gaussian noise "
             f"(seed {seed}), so flicker noise below one run's length and RF noise beyond 12.5 MHz "
             "of the carrier are left out.",
             "",
             "| input (dBm) | " + " | ".join(f"{c} errors" for c in corners) + " | "
             + " | ".join(f"{c} FER" for c in corners) + " |",
             "|---|" + "---|"*(2*len(corners))]
    for level in levels:
        counts = [rows[(corner, level)][0] for corner in corners]
        lines.append(f"| {level:g} | " + " | ".join(str(c) for c in counts) + " | "
                     + " | ".join(f"{c/windows:.3f}" for c in counts) + " |")
    lines += ["", "Errors by kind (missed: no rise; extra edges: more than one rise or fall; "
              "late: one pulse outside the 1 us bounds):", "",
              "| corner | input (dBm) | missed | extra edges | late |", "|---|---|---|---|---|"]
    for corner in corners:
        for level in levels:
            kinds = rows[(corner, level)][1]
            if sum(kinds.values()):
                lines.append(f"| {corner} | {level:g} | {kinds['missed']} | {kinds['extra edges']} "
                             f"| {kinds['late']} |")
    path.write_text("\n".join(lines) + "\n")


def write_plot(path, rows, corners, levels, windows):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    floor = 0.5/windows
    for corner in corners:
        rates = [max(rows[(corner, level)][0]/windows, floor) for level in levels]
        axes.semilogy(levels, rates, marker="o", label=corner)
    axes.axhline(floor, color="grey", linewidth=0.8, linestyle=":")
    axes.set_xlabel("input level (dBm)")
    axes.set_ylabel(f"frame error rate ({windows} windows)")
    axes.set_title("hzw_env model, zero errors drawn at 1/(2N)", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path)


def levels_from(text):
    low, high = (float(x) for x in text.split(":"))
    if high < low:
        raise argparse.ArgumentTypeError("levels run from low to high")
    return [low + i for i in range(int(round(high - low)) + 1)]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", action="append", required=True, metavar="NAME=MODEL_BENCH_DIR")
    parser.add_argument("--levels", type=levels_from, default=levels_from("-40:-24"))
    parser.add_argument("--windows", type=int, default=1000)
    parser.add_argument("--chunk", type=int, default=25)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--work", type=pathlib.Path, required=True)
    parser.add_argument("--table", type=pathlib.Path, required=True)
    parser.add_argument("--plot", type=pathlib.Path, required=True)
    parser.add_argument("--command", default="make fer")
    args = parser.parse_args()
    if args.windows % args.chunk:
        parser.error("windows must be a whole number of chunks")

    corners, tasks, runs = [], [], []
    for index, item in enumerate(args.corner):
        name, folder = item.split("=", 1)
        folder = pathlib.Path(folder)
        params = json.loads((folder/"model_params.json").read_text())
        frequency, density = hm.read_columns(folder/"det_noise.txt", 2)
        corners.append(name)
        runs.append(f"{name}: {folder}")
        osdi = folder/"hzw_env.osdi"
        for level_index, level in enumerate(args.levels):
            for chunk in range(args.windows//args.chunk):
                work = args.work/name/f"{level:g}"/f"{chunk:03d}"
                work.mkdir(parents=True, exist_ok=True)
                target = work/"hzw_env.osdi"
                target.write_bytes(osdi.read_bytes())
                seed = [args.seed, index, level_index, chunk]
                tasks.append(((name, level), (work, params, (frequency, density), level, args.chunk, seed)))

    checks = {}
    with concurrent.futures.ProcessPoolExecutor(max_workers=args.jobs) as pool:
        futures = {pool.submit(run_chunk, task): key for key, task in tasks}
        for future in concurrent.futures.as_completed(futures):
            checks.setdefault(futures[future], []).extend(future.result())
    rows = {key: frame_errors(value) for key, value in checks.items()}
    for key in sorted(rows):
        print(f"{key[0]} {key[1]:g} dBm: {rows[key][0]} errors in {len(checks[key])} windows")
    write_table(args.table, rows, corners, args.levels, args.windows, args.command, args.seed, runs)
    write_plot(args.plot, rows, corners, args.levels, args.windows)


if __name__ == "__main__":
    try:
        main()
    except (hm.ModelError, OSError, ValueError, KeyError) as error:
        print(f"fer: {error!r}", file=sys.stderr)
        sys.exit(1)
