import math
from dataclasses import dataclass

import numpy as np

from .channel import FULL_SCALE


# CODE STEPS

def exponential(step, band, tau):
    """Time for a first-order response to come within `band` of its final after a step."""
    if not band > 0 or not tau > 0:
        raise ValueError(f"a settling band of {band:g} V and a time constant of {tau:g} s")
    step = abs(step)
    return tau * math.log(step / band) if step > band else 0.0


def code_step(step, band, resistance, capacitance, sink):
    """Time for the gate to settle within `band` after the buffer output steps by `step` volts.

    The gate is C_f charged through `resistance` from the buffer. A rise is sourced and stays
    exponential. A fall is sunk by the output stage's bias alone, so while the drop that the path
    needs exceeds sink x resistance the gate slews at sink / C_f, and the tail that is left then
    settles exponentially.
    """
    if not sink > 0 or not capacitance > 0 or not resistance > 0:
        raise ValueError(f"sink {sink:g} A, capacitance {capacitance:g} F, resistance {resistance:g} Ohm")
    tau = resistance * capacitance
    if step >= 0:
        return exponential(step, band, tau)
    limit = sink * resistance
    if -step <= limit:
        return exponential(step, band, tau)
    return (-step - limit) * capacitance / sink + exponential(limit, band, tau)


# EVENTS WITH A DRIVE THAT MOVES

def first_order(time, drive, tau, start=0.0):
    """Response of a first-order low-pass to a drive sampled at `time`, exact between samples
    for a drive that is linear there."""
    time, drive = np.asarray(time, dtype=float), np.asarray(drive, dtype=float)
    if len(time) < 2 or len(time) != len(drive) or np.any(np.diff(time) <= 0):
        raise ValueError("the drive needs two or more samples at rising times")
    if not tau > 0:
        raise ValueError(f"a time constant of {tau:g} s")
    out = np.empty(len(time))
    out[0] = start
    for k in range(len(time) - 1):
        h = time[k + 1] - time[k]
        decay = math.exp(-h / tau)
        slope = (drive[k + 1] - drive[k]) / h
        out[k + 1] = drive[k + 1] + (out[k] - drive[k]) * decay - slope * tau * (1 - decay)
    return out


def band_entry(time, values, final, band, origin):
    """Time from `origin` until `values` last enters final +- band, or None if it ends outside."""
    error = np.abs(np.asarray(values, dtype=float) - final)
    outside = np.nonzero(error > band)[0]
    if len(outside) == 0:
        return 0.0
    last = int(outside[-1])
    if last == len(time) - 1:
        return None
    fraction = (error[last] - band) / (error[last] - error[last + 1])
    return float(time[last] + fraction * (time[last + 1] - time[last]) - origin)


def event_settle(time, drive, tau, band, origin):
    """Time from `origin` until the gate, the drive seen through tau, last enters the band about
    the drive's final level. After the last sample the drive is taken as constant."""
    response = first_order(time, drive, tau)
    final = float(drive[-1])
    entry = band_entry(time, response, final, band, origin)
    if entry is None:
        return float(time[-1] - origin + exponential(response[-1] - final, band, tau))
    return entry


def charge_time(time, current, charge, origin):
    """Time from `origin` until `current` has delivered `charge`, or None if it never does."""
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    after = time >= origin
    time, current = time[after], np.clip(current[after], 0.0, None)
    delivered = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))))
    reached = np.nonzero(delivered >= charge)[0]
    if len(reached) == 0:
        return None
    k = int(reached[0])
    if k == 0:
        return 0.0
    fraction = (charge - delivered[k - 1]) / (delivered[k] - delivered[k - 1])
    return float(time[k - 1] + fraction * (time[k] - time[k - 1]) - origin)


# ONE CHANNEL

@dataclass
class Settling:
    r_f: float          # Ohm, from the filter leaf
    tau_f: float        # R_f C_f with the LNA stub, from the filter leaf's response, s
    r_on: dict          # bypass from in to gate with fast high, Ohm, by code
    r_out: dict         # buffer output resistance in unity gain, Ohm, by code
    sink: float         # buffer output stage's sink current, A

    def capacitance(self):
        return self.tau_f / self.r_f

    def resistance(self, fast, code):
        """Path from the buffer's output stage to C_f: R_f, or R_f with the closed bypass across it."""
        for table in (self.r_out, self.r_on):
            if code not in table:
                raise ValueError(f"no bypass or buffer resistance at code {code}")
        if not fast:
            return self.r_f + self.r_out[code]
        return self.r_on[code] * self.r_f / (self.r_on[code] + self.r_f) + self.r_out[code]

    def tau(self, fast, code):
        return self.resistance(fast, code) * self.capacitance()

    def full_scale(self, fast, rising, low, high):
        """Settling after a full-scale code step between gate levels low (code 0) and high (63)."""
        lsb = (high - low) / FULL_SCALE
        code = FULL_SCALE if rising else 0
        step = (high - low) if rising else (low - high)
        return code_step(step, 0.5 * lsb, self.resistance(fast, code), self.capacitance(), self.sink)
