import math

import numpy as np

from .spice import ModelError


# MIRROR

def current_at(volts, amps, at):
    """Output current at a held voltage, from a sweep."""
    if not volts[0] <= at <= volts[-1]:
        raise ModelError(f"{at:.3f} V is outside the mirror sweep")
    return float(np.interp(at, volts, amps))


def output_conductance(volts, amps, at, span=0.05):
    low, high = max(at - span, volts[0]), min(at + span, volts[-1])
    return -(current_at(volts, amps, high) - current_at(volts, amps, low)) / (high - low)


def solve_current(volts, amps, source_at):
    """String current where the mirror's output meets the string: I = I_mirror(V(I)).

    source_at(I) is the mirror output voltage that the string needs at I. The mirror's current
    falls as that voltage rises, so the mismatch is monotonic and bisection cannot miss.
    """
    def mismatch(current):
        return float(np.interp(source_at(current), volts, amps)) - current

    low, high = 1e-9, 2.0 * float(np.max(amps))
    if mismatch(low) <= 0 or mismatch(high) >= 0:
        raise ModelError("the mirror and the string have no common operating point")
    for _ in range(80):
        middle = 0.5 * (low + high)
        if mismatch(middle) > 0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


# STRING AND REPLICA

def fit_string(taps, top):
    """Tap 0, step and quadratic term of a string read at every tap and its top.

    Tap k sits at tap0 + step k + curvature (step k)^2; the top is unit 64.
    """
    levels = np.append(np.asarray(taps, dtype=float), top)
    units = np.arange(len(levels), dtype=float)
    rise = levels - levels[0]
    basis = np.column_stack((units, units ** 2))
    (linear, square), *_ = np.linalg.lstsq(basis, rise, rcond=None)
    if linear <= 0:
        raise ModelError("the string does not rise from tap 0 to its top")
    residual = rise - basis @ np.array([linear, square])
    return float(levels[0]), float(linear), float(square / linear ** 2), float(np.max(np.abs(residual)))


def offset_curve(inputs, outputs):
    """Buffer offset (out - input) against the input level of a rising sweep."""
    inputs, outputs = np.asarray(inputs, dtype=float), np.asarray(outputs, dtype=float)
    if len(inputs) < 3 or len(inputs) != len(outputs):
        raise ModelError("the offset sweep is too short")
    if np.any(np.diff(inputs) <= 0):
        raise ModelError("the offset sweep does not rise")
    return inputs, outputs - inputs


# FILTER

def pole_frequency(freq, response):
    """-3 dB frequency of a low-pass response, interpolated in log frequency."""
    magnitude = np.abs(response) / abs(response[0])
    below = np.nonzero(magnitude < 1.0 / math.sqrt(2.0))[0]
    if len(below) == 0 or below[0] == 0:
        raise ModelError("the filter has no -3 dB point inside the sweep")
    k = below[0]
    level = 20.0 * np.log10(magnitude[k - 1:k + 1])
    position = (-3.0103 - level[0]) / (level[1] - level[0])
    return float(math.exp(math.log(freq[k - 1]) + position * math.log(freq[k] / freq[k - 1])))
