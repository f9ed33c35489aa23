"""Fits, waveform checks and noise for the envelope model of hazewake."""
import math
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import hzwmeasure  # noqa: E402

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class ModelError(Exception):
    pass


def emf_peak(dbm):
    """Peak EMF of a 50 ohm source that gives dbm into a matched load."""
    return 2.0*math.sqrt(0.1*10.0**(dbm/10.0))


def parse_figures(text, names, optional=()):
    """Read 'name = number' lines; every name asked for must be there and numeric, while an
    optional one that is missing or empty reads as None."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise ModelError("no value for " + ", ".join(missing))
    result = {name: found[name] for name in names}
    for name in optional:
        result[name] = found.get(name)
    return result


def read_columns(path, count):
    """Columns of an ngspice wrdata file; a short, ragged or non-numeric file is an error."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelError(f"{path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] < count:
        raise ModelError(f"{path}: expected {count} columns of data")
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: not a number in the data")
    return [data[:, i] for i in range(count)]


def _points(x, y):
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    if len(x) < 2 or len(x) != len(y) or np.any(x <= 0) or np.any(y <= 0):
        raise ModelError("a fit needs two or more positive points")
    return x, y


def fit_compression(gate, tank):
    """tank = g*gate/sqrt(1 + (g*gate/sat)^2): returns g, sat (inf when nothing compresses)."""
    gate, tank = _points(gate, tank)
    design = np.column_stack([1.0/gate**2, np.ones_like(gate)])
    slope, intercept = np.linalg.lstsq(design, 1.0/tank**2, rcond=None)[0]
    # an intercept lost in rounding means no compression within the points
    if intercept <= 1e-9*np.mean(1.0/tank**2):
        slope = np.sum(1.0/(gate**2*tank**2))/np.sum(1.0/gate**4)
        return 1.0/math.sqrt(slope), math.inf
    return 1.0/math.sqrt(slope), 1.0/math.sqrt(intercept)


def fit_square_law(amplitude, drop):
    """drop = k*a^2/(1 + k*a^2/sat): returns k, sat (inf when nothing compresses)."""
    amplitude, drop = _points(amplitude, drop)
    design = np.column_stack([1.0/amplitude**2, np.ones_like(amplitude)])
    slope, intercept = np.linalg.lstsq(design, 1.0/drop, rcond=None)[0]
    if intercept <= 1e-9*np.mean(1.0/drop):
        slope = np.sum(1.0/(amplitude**2*drop))/np.sum(1.0/amplitude**4)
        return 1.0/slope, math.inf
    return 1.0/slope, 1.0/intercept


def compressed(x, gain, sat):
    x = np.asarray(x, float)
    return gain*x/np.sqrt(1 + (gain*x/sat)**2)


def square_law(a, k, sat):
    power = k*np.asarray(a, float)**2
    return power/(1 + power/sat)


def pulse_check(time, out, supply, start, end, limit=1e-6, early=62.5e-9):
    """One clean pulse: one rise within limit of start, one fall within limit of end, nothing else.

    Edges are the wake bench's own, at half the supply between thresholds at 30% and 70%. early
    lets the rise come before the envelope's 50% point, by up to the first half of its edge."""
    found = hzwmeasure.digital_edges(np.asarray(time, float), np.asarray(out, float), supply)
    rises, falls = hzwmeasure.rises(found), hzwmeasure.falls(found)
    result = {"rises": len(rises), "falls": len(falls), "rise_delay": None, "fall_delay": None}
    if rises:
        result["rise_delay"] = rises[0] - start
    if falls:
        result["fall_delay"] = falls[0] - end
    result["ok"] = (len(rises) == 1 and len(falls) == 1
                    and -early <= result["rise_delay"] <= limit
                    and 0 <= result["fall_delay"] <= limit)
    return result


def refer_to_input(freq, density, pole_hz):
    """Density before a one-pole filter, from the density after it."""
    freq = np.asarray(freq, float)
    return np.asarray(density, float)*(1 + (freq/pole_hz)**2)


def noise_waveform(freq, density, rate, count, rng):
    """Gaussian samples at rate with the one-sided density (V^2/Hz) given at freq.

    The density is interpolated in log-log between the points given, and is zero outside them."""
    freq = np.asarray(freq, float)
    density = np.asarray(density, float)
    if len(freq) < 2 or np.any(freq <= 0) or np.any(np.diff(freq) <= 0) or np.any(density < 0):
        raise ModelError("a noise density needs rising positive frequencies")
    bins = np.fft.rfftfreq(count, 1.0/rate)
    inside = (bins >= freq[0]) & (bins <= freq[-1])
    shaped = np.zeros_like(bins)
    floor = np.maximum(density, 1e-300)
    shaped[inside] = np.exp(np.interp(np.log(bins[inside]), np.log(freq), np.log(floor)))
    spectrum = (rng.standard_normal(len(bins)) + 1j*rng.standard_normal(len(bins)))
    spectrum *= np.sqrt(shaped*count*rate/4.0)
    spectrum[0] = 0
    return np.fft.irfft(spectrum, n=count)


def bisect(predicate, low, high, resolution):
    """Least x in [low, high] where predicate turns true, for a predicate false at low, true at high."""
    if predicate(low) or not predicate(high):
        raise ModelError(f"no change between {low} and {high}")
    while high - low > resolution:
        middle = 0.5*(low + high)
        if predicate(middle):
            high = middle
        else:
            low = middle
    return high
