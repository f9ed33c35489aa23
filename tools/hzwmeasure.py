#!/usr/bin/env python3
"""Figures of the whole-circuit benches, read from the waveforms that a deck writes with wrdata."""
import argparse
import os
import sys

import numpy as np


# REF is read this long before ZERO falls, so that a coarse time grid cannot mix in the gap's injection
BEFORE_ZERO_FALLS = 20e-9


class MeasureError(Exception):
    pass


def read_waves(path, needed):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no waveform file")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number")
    if not header or header[0] != "time":
        raise MeasureError(f"{path}: the first line must name the columns, time first")
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a sample is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    waves = {name: data[:, column] for column, name in enumerate(header)}
    missing = [name for name in needed if name not in waves]
    if missing:
        raise MeasureError(f"{path}: missing {', '.join(missing)}")
    return waves


# edges and levels

def edges(time, value, low, high):
    """Schmitt-trigger edges: a list of (time, +1 or -1), each timed where the signal
    crosses the middle of its two thresholds."""
    middle = 0.5 * (low + high)
    found = []
    state = None
    last_index = {True: None, False: None}
    for index, sample in enumerate(value):
        if sample >= high:
            level = True
        elif sample <= low:
            level = False
        else:
            continue
        if state is not None and level != state:
            start = last_index[state]
            segment = value[start:index + 1]
            above = segment >= middle if level else segment <= middle
            step = start + int(np.argmax(above))
            t0, t1 = time[step - 1], time[step]
            v0, v1 = value[step - 1], value[step]
            crossing = t1 if v1 == v0 else t0 + (middle - v0) * (t1 - t0) / (v1 - v0)
            found.append((crossing, 1 if level else -1))
        state = level
        last_index[level] = index
    return found


def digital_edges(time, value, supply):
    return edges(time, value, 0.3 * supply, 0.7 * supply)


def rises(found):
    return [t for t, sign in found if sign > 0]


def falls(found):
    return [t for t, sign in found if sign < 0]


def at(time, value, when):
    if when < time[0] or when > time[-1]:
        raise MeasureError(f"time {when:.4g} s lies outside the waveform")
    return float(np.interp(when, time, value))


def mean_between(time, value, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"interval {start:.4g} to {stop:.4g} s lies outside the waveform")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, value)
    return float(np.trapezoid(samples, grid) / (stop - start))


def one(times, what):
    if len(times) != 1:
        raise MeasureError(f"expected one {what}, found {len(times)}")
    return times[0]


def windows(waves, supply):
    """Enable windows as (rise, fall) pairs, from EN."""
    found = digital_edges(waves["time"], waves["en"], supply)
    up, down = rises(found), falls(found)
    if not up or len(up) != len(down) or any(fall <= rise for rise, fall in zip(up, down)):
        raise MeasureError("EN does not form whole windows")
    return list(zip(up, down))


# wake bench

def measure_wake(waves, supply, settle_mv=1.0, limit_us=1.0, valid_limit_us=2.0):
    time = waves["time"]
    spans = windows(waves, supply)
    bursts = edges(time, waves["env"], 0.3, 0.7)
    starts, ends = rises(bursts), falls(bursts)
    if len(starts) != len(spans) or len(ends) != len(spans):
        raise MeasureError("expected one burst in each window")

    out = digital_edges(time, waves["out"], supply)
    valid = digital_edges(time, waves["valid"], supply)
    zero = digital_edges(time, waves["zero"], supply)
    figures = {"rise_us": [], "fall_us": []}
    frame_ok = True
    extra = 0
    counted = 0
    for (enable, disable), start, end in zip(spans, starts, ends):
        if not enable < start < end < disable:
            raise MeasureError("a burst lies outside its window")
        inside = [(t, sign) for t, sign in out if enable < t <= disable + 100e-9]
        counted += len(inside)
        up, down = rises(inside), falls(inside)
        extra += max(0, len(up) - 1) + max(0, len(down) - 1)

        after_start = [t for t in up if t >= start]
        rise = (after_start[0] if after_start else disable) - start
        after_end = [t for t in down if t >= end]
        fall = (after_end[0] if after_end else disable) - end
        figures["rise_us"].append(rise * 1e6)
        figures["fall_us"].append(fall * 1e6)

        valid_up = [t for t in rises(valid) if enable < t < disable]
        valid_late = not valid_up or valid_up[0] - enable > valid_limit_us * 1e-6
        if (len(up) != 1 or len(down) != 1 or not after_start or not after_end
                or rise > limit_us * 1e-6 or fall > limit_us * 1e-6 or valid_late):
            frame_ok = False

    # OUT in sleep
    extra += len(out) - counted
    asleep = np.ones_like(time, dtype=bool)
    for enable, disable in spans:
        asleep &= ~((time > enable) & (time < disable + 100e-9))
    if extra or np.any(waves["out"][asleep] > 0.3 * supply):
        frame_ok = False

    # settling in the last window, before its burst
    # A perfect zero leaves REF at AOUT's idle level plus the switch's injection, which lands on
    # REF as ZERO falls; AOUT - REF then settles to minus that injection.
    enable, disable = spans[-1]
    start = starts[-1]
    zero_fall = one([t for t in falls(zero) if enable < t < start], "fall of ZERO in the last window")
    valid_rise = one([t for t in rises(valid) if enable < t < start], "rise of VALID in the last window")
    quiet_end = start - 100e-9
    aout_idle = mean_between(time, waves["aout"], quiet_end - 200e-9, quiet_end)
    det_idle = mean_between(time, waves["det"], quiet_end - 200e-9, quiet_end)
    ref_zero = at(time, waves["ref"], zero_fall - BEFORE_ZERO_FALLS)
    injection = at(time, waves["ref"], valid_rise) - ref_zero
    error = waves["aout"] - waves["ref"] + injection
    span = (time >= valid_rise) & (time <= quiet_end)
    outside = np.nonzero(np.abs(error[span]) > settle_mv * 1e-3)[0]
    if outside.size == 0:
        settled = valid_rise
    elif outside[-1] == np.count_nonzero(span) - 1:
        settled = quiet_end
        frame_ok = False
    else:
        settled = time[span][outside[-1] + 1]

    # the signal at the comparator's input, and the detector's own drop, over the burst's second
    # half less its last tenth
    length = ends[-1] - start
    late = (start + 0.5 * length, ends[-1] - 0.1 * length)
    figures["signal_mv"] = [(mean_between(time, waves["aout"], *late) - aout_idle) * 1e3]
    figures["det_drop_mv"] = [(det_idle - mean_between(time, waves["det"], *late)) * 1e3]
    figures["valid_us"] = [(max(valid_rise, settled) - enable) * 1e6]
    figures["zero_error_mv"] = [(ref_zero - aout_idle) * 1e3]
    figures["injection_mv"] = [injection * 1e3]
    figures["iactive_ma"] = [mean_between(time, waves["ivdda"], valid_rise + 1e-6, quiet_end) * 1e3]
    figures["extra_edges"] = [extra]
    figures["frame_ok"] = [1 if frame_ok else 0]
    return figures


# quiet bench

def measure_quiet(waves, supply):
    time = waves["time"]
    spans = windows(waves, supply)
    if len(spans) != 1:
        raise MeasureError("expected one window")
    enable, disable = spans[0]
    zero = digital_edges(time, waves["zero"], supply)
    valid = digital_edges(time, waves["valid"], supply)
    zero_fall = one([t for t in falls(zero) if enable < t < disable], "fall of ZERO")
    valid_rise = one([t for t in rises(valid) if enable < t < disable], "rise of VALID")
    if disable - valid_rise < 5e-6:
        raise MeasureError("the window is too short to find DET's idle level")

    aout_idle = mean_between(time, waves["aout"], valid_rise + 2e-6, valid_rise + 4e-6)
    span = (time >= valid_rise) & (time <= disable)
    difference = (waves["aout"] - waves["ref"])[span]

    # without a fall of VALID, the time to the end of the waveform stands in
    valid_falls = [t for t in falls(valid) if t >= disable]
    sleep_delay = (valid_falls[0] if valid_falls else time[-1]) - disable
    return {
        "false_edges": [len(digital_edges(time, waves["out"], supply))],
        "zero_error_mv": [(at(time, waves["ref"], zero_fall - BEFORE_ZERO_FALLS) - aout_idle) * 1e3],
        "aout_ref_min_mv": [float(difference.min()) * 1e3],
        "aout_ref_max_mv": [float(difference.max()) * 1e3],
        "sleep_delay_ns": [sleep_delay * 1e9],
    }


BENCHES = {
    "wake": (measure_wake, ["en", "zero", "valid", "out", "ref", "det", "aout", "env", "ivdda"]),
    "quiet": (measure_quiet, ["en", "zero", "valid", "out", "ref", "aout"]),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("waves", help="wrdata file with a header line")
    parser.add_argument("--vdd", type=float, default=None,
                        help="supply of the digital signals (default: SIGNOFF_VDD)")
    args = parser.parse_args(argv)

    supply = args.vdd
    if supply is None:
        try:
            supply = float(os.environ["SIGNOFF_VDD"])
        except (KeyError, ValueError):
            print("hzwmeasure: no --vdd and no usable SIGNOFF_VDD", file=sys.stderr)
            return 2
    measure, needed = BENCHES[args.bench]
    try:
        figures = measure(read_waves(args.waves, needed), supply)
    except MeasureError as error:
        print(f"hzwmeasure: {error}", file=sys.stderr)
        return 1
    for name, values in figures.items():
        for value in values:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
