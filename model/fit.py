import math

import numpy as np

from .channel import BOLTZMANN, MID_CODE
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


def fit_offset(taps, pins, degree=2):
    """Buffer offset (gate - tap) as a polynomial in the tap voltage about the taps' mean."""
    taps, pins = np.asarray(taps, dtype=float), np.asarray(pins, dtype=float)
    if len(taps) <= degree:
        raise ModelError(f"the offset fit needs more than {degree} taps")
    center = float(np.mean(taps))
    coefficients = np.polyfit(taps - center, pins - taps, degree)
    residual = pins - taps - np.polyval(coefficients, taps - center)
    return [float(c) for c in coefficients], center, float(np.max(np.abs(residual)))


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


def filter_resistance(freq, pin_noise, out_noise, response, f_c, temp_c):
    """R_f from the gate noise left once out's noise through the filter is taken away.

    Read from 3 to 100 times the pole, where R_f's own noise stands well above the rest.
    """
    kt4 = 4.0 * BOLTZMANN * (temp_c + 273.15)
    gain2 = np.abs(response) ** 2
    band = (freq >= 3 * f_c) & (freq <= 100 * f_c)
    if np.count_nonzero(band) < 3:
        raise ModelError("too few noise points above the filter pole")
    left = (pin_noise[band] - gain2[band] * out_noise[band]) / (kt4 * gain2[band])
    value = float(np.median(left))
    if value <= 0:
        raise ModelError("no filter-resistor noise left at the gate")
    return value


def tap_noise_split(tap_noise, shape2, r_unit, temp_c):
    """Tap noise at mid code less the string's own thermal noise: the replica and switch tree."""
    kt4 = 4.0 * BOLTZMANN * (temp_c + 273.15)
    return np.maximum(tap_noise - kt4 * MID_CODE * r_unit * shape2, 0.0)
