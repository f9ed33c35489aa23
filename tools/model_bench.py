#!/usr/bin/env python3
"""Model bench: block simulations give hzw_env's parameters, then the model and the transistors
take the same -30 dBm burst. Runs in $SIGNOFF_DIR, on the header and cells that signoff wrote."""
import argparse
import json
import math
import os
import pathlib
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import hzwmeasure  # noqa: E402
import hzwmodel as hm  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = ROOT/"bench"/"model"
SPICEINIT = ("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
             f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")

# burst timing shared with bench/model/burst.spice
BURST_START = 1.5e-6
BURST_END = 2.0e-6
EDGE = 125e-9
BURST_LEVEL = -30.0
LEVELS = (-36.0, -30.0, -24.0)
# DET may move this much from the deck's first instant to its idle reading
START_DRIFT = 1e-3


def run_deck(work, name, text, figures, optional=()):
    deck = work/f"{name}.spice"
    deck.write_text(text)
    log = work/f"{name}.log"
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=work, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    output = log.read_text()
    if status != 0:
        raise hm.ModelError(f"{name}: ngspice exit {status}, see {log}")
    return hm.parse_figures(output, figures, optional)


def transistor_runs(work):
    """The four block decks at this corner."""
    level_names = [f"{kind}_v_{i}" for i in (1, 2, 3) for kind in ("emf", "gate", "tank", "drop")]
    detector = run_deck(work, "detector", (DECKS/"detector.spice").read_text(),
                        ["det_idle_v", "det_start_v", "aout_idle_v", "injection_mv"] + level_names)
    small = run_deck(work, "smallsignal", (DECKS/"smallsignal.spice").read_text(),
                     ["leak_pa", "det_r_kohm", "det_c_pf", "aout_r_kohm", "aout_c_pf", "hold_c_pf",
                      "switch_tau_ns", "det_noise_mv", "rf_noise_nv"])
    stage = run_deck(work, "stage", (DECKS/"stage.spice").read_text(), ["stage_gain", "stage_limit_mv"])
    comparator = run_deck(work, "comparator", (DECKS/"comparator.spice").read_text(),
                          ["vr_mv", "vf_mv", "step_mv", "cmp_rise_ns", "cmp_fall_ns"])
    return detector, small, stage, comparator


def transistor_burst(work):
    """The transistors' delay after the model bench's burst; transistors that miss the burst leave
    their delays out, and the agreement row unmeasured."""
    return run_deck(work, "burst", (DECKS/"burst.spice").read_text(), ["transistor_drop_mv"],
                    ["transistor_delay_us", "transistor_fall_us"])


def parameters(vdd, detector, small, stage, comparator):
    emf = np.array([detector[f"emf_v_{i}"] for i in (1, 2, 3)])
    gate = np.array([detector[f"gate_v_{i}"] for i in (1, 2, 3)])
    tank = np.array([detector[f"tank_v_{i}"] for i in (1, 2, 3)])
    drop = np.array([detector[f"drop_v_{i}"] for i in (1, 2, 3)])
    for i, level in enumerate(LEVELS):
        expected = hm.emf_peak(level)
        if abs(emf[i] - expected) > 0.01*expected:
            raise hm.ModelError(f"level {i + 1}: EMF {emf[i]} V, expected {expected} V")
    drift = detector["det_idle_v"] - detector["det_start_v"]
    if abs(drift) > START_DRIFT:
        raise hm.ModelError(f"DET moved {drift*1e3:.3g} mV before the first level: the detector deck "
                            "did not start from its settled operating point")

    rf_gain, tank_sat = hm.fit_compression(gate, tank)
    det_k, det_sat = hm.fit_square_law(tank, drop)
    tank_fit = hm.compressed(gate, rf_gain, tank_sat)
    drop_fit = hm.square_law(tank_fit, det_k, det_sat)
    fit_error = float(np.max(np.abs(drop_fit/drop - 1)))

    hold_c = small["hold_c_pf"]*1e-12
    injection = detector["injection_mv"]*1e-3
    return {
        "vdd": vdd,
        "gate_per_emf": float(np.mean(gate/emf)),
        "rf_gain": rf_gain,
        "tank_sat": min(tank_sat, 100.0),
        "det_k": det_k,
        "det_sat": min(det_sat, 100.0),
        "det_idle": detector["det_idle_v"],
        "det_r": small["det_r_kohm"]*1e3,
        "det_c": small["det_c_pf"]*1e-12,
        "stage_gain": stage["stage_gain"],
        "stage_limit": stage["stage_limit_mv"]*1e-3,
        "aout_idle": detector["aout_idle_v"],
        "aout_r": small["aout_r_kohm"]*1e3,
        "aout_c": small["aout_c_pf"]*1e-12,
        "hold_c": hold_c,
        "switch_g": hold_c/(small["switch_tau_ns"]*1e-9),
        # a falling ZERO of vdd moves REF by the injection, through inj_c into hold_c
        "inj_c": max(0.0, -injection*hold_c/(vdd + injection)),
        "leak_i": small["leak_pa"]*1e-12,
        "trip_fall": comparator["vf_mv"]*1e-3,
        "trip_rise": comparator["vr_mv"]*1e-3,
        "fit_error": fit_error,
    }


MODEL_PARAMETERS = ("rf_gain", "tank_sat", "det_k", "det_sat", "det_idle", "det_r", "det_c",
                    "stage_gain", "stage_limit", "aout_idle", "aout_r", "aout_c",
                    "hold_c", "switch_g", "inj_c", "leak_i", "trip_fall", "trip_rise",
                    "tau_rise", "tau_fall", "vdd")


def model_card(params):
    values = " ".join(f"{name}={params[name]:.6g}" for name in MODEL_PARAMETERS)
    return f".model hzwenv hzw_env {values}\n"


def model_deck(title, params, sources, stop, step, zero=True):
    """A model deck with the bench's wake: EN at 50 ns, AUTOZERO until 0.8 us, ZERO until 1.05 us,
    RELEASE at 1.1125 us."""
    vdd = params["vdd"]
    zero_source = (f"VZERO zero 0 pwl(0 0 50n 0 52n {vdd} 1.05u {vdd} 1.052u 0)\n"
                   f"VAZ az 0 pwl(0 0 50n 0 52n {vdd} 0.8u {vdd} 0.802u 0)\n" if zero
                   else "VZERO zero 0 0\nVAZ az 0 0\n")
    return (f"{title}\n"
            f"VEN en 0 pwl(0 0 50n 0 52n {vdd})\n"
            + zero_source +
            f"VREL rel 0 pwl(0 0 1.1125u 0 1.1145u {vdd})\n"
            f"{sources}"
            "N1 envi envq vn en zero az rel out det aout ref hzwenv\n"
            + model_card(params) +
            ".control\n"
            "pre_osdi hzw_env.osdi\n"
            f"tran {step} {stop} 0 {step}\n"
            "set wr_singlescale\n"
            "wrdata model_out.txt v(out) v(det) v(ref)\n"
            ".endc\n.end\n")


def model_burst(work, params, dbm):
    """The model's answer to the bench's burst: the pulse check of OUT, and DET's drop."""
    amplitude = params["gate_per_emf"]*hm.emf_peak(dbm)
    corners = (BURST_START - EDGE/2, BURST_START + EDGE/2, BURST_END - EDGE/2, BURST_END + EDGE/2)
    sources = (f"VENVI envi 0 pwl(0 0 {corners[0]:.6g} 0 {corners[1]:.6g} {amplitude:.6g} "
               f"{corners[2]:.6g} {amplitude:.6g} {corners[3]:.6g} 0)\nVENVQ envq 0 0\nVN vn 0 0\n")
    # 2.5 us after the burst, so that a slow fall after a strong burst gets through 30% of the supply
    text = model_deck(f"model burst at {dbm:.2f} dBm", params, sources, f"{BURST_END + 2.5e-6:.6g}", "2n")
    run_deck(work, "model_burst", text, [])
    time, out, det, _ = hm.read_columns(work/"model_out.txt", 4)
    check = hm.pulse_check(time, out, params["vdd"], BURST_START, BURST_END)
    before = det[(time > 1.3e-6) & (time < 1.4e-6)].mean()
    during = det[(time > BURST_END - 0.2e-6) & (time < BURST_END - 0.1e-6)].mean()
    check["drop"] = before - during
    return check


def comparator_fit(work, params, comparator):
    """tau_rise and tau_fall that give the comparator's step delays, on the same input."""
    time, aoutref = hm.read_columns(work/"comparator_step.txt", 2)
    keep = (time >= 124e-6) & (time <= 134e-6)
    time = time[keep] - 124e-6 + 2e-6
    aoutref = aoutref[keep]
    points = " ".join(f"{t:.6g} {v:.6g}" for t, v in zip(time, aoutref))
    vdd = params["vdd"]
    sources = ("VENVI envi 0 0\nVENVQ envq 0 0\nVN vn 0 0\n"
               f"VREF ref 0 {params['aout_idle']}\nBAOUT aout 0 V = v(ref) + v(step)\n"
               f"VSTEP step 0 pwl(0 {aoutref[0]:.6g} {points})\n")
    # the input's crossings of the trip points, with no hysteresis of their own
    level = params["trip_rise"]
    rise_in = hzwmeasure.rises(hzwmeasure.edges(time, aoutref, level, level))[0]
    level = params["trip_fall"]
    fall_in = next(t for t in hzwmeasure.falls(hzwmeasure.edges(time, aoutref, level, level)) if t > rise_in)
    target_rise = comparator["cmp_rise_ns"]*1e-9
    target_fall = comparator["cmp_fall_ns"]*1e-9

    def delays(tau_rise, tau_fall):
        trial = dict(params, tau_rise=tau_rise, tau_fall=tau_fall)
        text = model_deck("model comparator step", trial, sources, f"{time[-1]:.6g}", "2n", zero=False)
        run_deck(work, "model_comparator", text, [])
        t, out, _, _ = hm.read_columns(work/"model_out.txt", 4)
        found = hzwmeasure.digital_edges(t, out, vdd)
        rises, falls = hzwmeasure.rises(found), hzwmeasure.falls(found)
        if len(rises) > 1 or len(falls) > 1:
            raise hm.ModelError("the model comparator gave more than one pulse on the step")
        # a pulse too slow to finish within the run counts as an endless delay
        return (rises[0] - rise_in if rises else math.inf,
                falls[0] - fall_in if falls else math.inf)

    tau_rise, tau_fall = target_rise, target_fall
    for _ in range(2):
        tau_rise = hm.bisect(lambda tau: delays(tau, tau_fall)[0] >= target_rise,
                             1e-9, 20*target_rise, 1e-9)
        tau_fall = hm.bisect(lambda tau: delays(tau_rise, tau)[1] >= target_fall,
                             1e-9, 20*target_fall, 1e-9)
    rise, fall = delays(tau_rise, tau_fall)
    if not (abs(rise - target_rise) < 0.02*target_rise and abs(fall - target_fall) < 0.02*target_fall):
        raise hm.ModelError(f"comparator fit: {rise} and {fall} s against {target_rise} and {target_fall} s")
    return tau_rise, tau_fall


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--agreement", action="store_true",
                        help="also run the transistors' burst and compare the model's delay with it")
    args = parser.parse_args(argv)

    work = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    for needed in ("header.spice", "cells.spice"):
        if not (work/needed).is_file():
            raise hm.ModelError(f"{work/needed} is missing")
    (work/".spiceinit").write_text(SPICEINIT)
    build = subprocess.run(["openvaf", str(ROOT/"model"/"hzw_env.va"), "-o", str(work/"hzw_env.osdi")],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise hm.ModelError("openvaf: " + build.stdout + build.stderr)

    detector, small, stage, comparator = transistor_runs(work)
    params = parameters(vdd, detector, small, stage, comparator)
    params["tau_rise"], params["tau_fall"] = comparator_fit(work, params, comparator)

    check = model_burst(work, params, BURST_LEVEL)
    sensitivity = hm.bisect(lambda dbm: model_burst(work, params, dbm)["ok"], -50.0, -10.0, 0.05)
    (work/"model_params.json").write_text(json.dumps(dict(params, det_noise_mv=small["det_noise_mv"],
                                                          rf_noise_nv=small["rf_noise_nv"]), indent=1))

    figures = {
        "gate_per_emf": params["gate_per_emf"],
        "rf_gain_db": 20*math.log10(params["rf_gain"]),
        "tank_sat_mv": params["tank_sat"]*1e3,
        "det_k": params["det_k"],
        "det_sat_mv": params["det_sat"]*1e3,
        "fit_error_pct": 100*params["fit_error"],
        "det_idle_v": params["det_idle"],
        "det_r_kohm": params["det_r"]/1e3,
        "det_c_pf": params["det_c"]*1e12,
        "stage_gain": params["stage_gain"],
        "stage_limit_mv": params["stage_limit"]*1e3,
        "aout_idle_v": params["aout_idle"],
        "aout_r_kohm": params["aout_r"]/1e3,
        "aout_c_pf": params["aout_c"]*1e12,
        "hold_c_pf": params["hold_c"]*1e12,
        "switch_tau_ns": small["switch_tau_ns"],
        "inj_c_ff": params["inj_c"]*1e15,
        "leak_pa": small["leak_pa"],
        "trip_fall_mv": comparator["vf_mv"],
        "trip_rise_mv": comparator["vr_mv"],
        "tau_rise_ns": params["tau_rise"]*1e9,
        "tau_fall_ns": params["tau_fall"]*1e9,
        "det_noise_mv": small["det_noise_mv"],
        "rf_noise_nv": small["rf_noise_nv"],
        "model_drop_mv": check["drop"]*1e3,
        "sensitivity_dbm": sensitivity,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    # The transistors' burst costs more than the rest of the bench, and only the typical corner
    # is held against the model, so it runs on a bench of its own there.
    if not args.agreement:
        return
    burst = transistor_burst(work)
    print(f"transistor_drop_mv = {burst['transistor_drop_mv']:.6g}")

    # delays, where both views give one clean pulse
    if not check["ok"] or burst["transistor_delay_us"] is None or burst["transistor_fall_us"] is None:
        print("model bench: no clean pulse at -30 dBm from the model or the transistors, so no "
              "delay is compared", file=sys.stderr)
        return
    model_delay = check["rise_delay"]*1e6
    model_fall = check["fall_delay"]*1e6
    for kind, model_value in (("delay", model_delay), ("fall", model_fall)):
        print(f"model_{kind}_us = {model_value:.6g}")
        transistor = burst[f"transistor_{kind}_us"]
        print(f"transistor_{kind}_us = {transistor:.6g}")
        print(f"{kind}_error_pct = {100*abs(model_value - transistor)/transistor:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (hm.ModelError, hzwmeasure.MeasureError, KeyError, StopIteration, IndexError) as error:
        print(f"model bench: {error!r}", file=sys.stderr)
        sys.exit(1)
