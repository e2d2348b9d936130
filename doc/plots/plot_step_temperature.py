import math
import os
import re
import sys

import tomllib

import numpy as np

import runs

BOLTZMANN_OVER_Q = 8.617333e-5  # V/K
RATIO = 8  # beta-multiplier device ratio K
KELVIN = 273.15
SLOPE = 1.3  # assumed subthreshold slope factor n, only to scale gm/I_D in the printout


def sweep(run, corner):
    """Arrays over temperature: I_ref, drop across R_s, gm/I_D of the diode device and the step of each channel in the data."""
    base = os.path.join(run, "spec", "step_temperature")
    if not os.path.isdir(base):
        raise runs.RunError(f"no run folder {base}")
    rows = []
    for name in os.listdir(base):
        match = re.fullmatch(rf"{re.escape(corner)}_temp_(-?[0-9.]+)", name)
        if not match:
            continue
        data = runs.table(run, "step_temperature", name, "step_temperature.dat",
                          ["code", "iref", "gm_ref", "drop", "pin_a", "pin_b"])
        row = {int(code): k for k, code in enumerate(data["code"])}
        if 0 not in row or 63 not in row:
            raise runs.RunError(f"{name}: no operating point at codes 0 and 63")
        low, high = row[0], row[63]
        values = {"temp": float(match.group(1)), "iref": data["iref"][low], "drop": data["drop"][low],
                  "gm_id": data["gm_ref"][low] / data["iref"][low]}
        for channel in runs.CHANNELS:
            if f"pin_{channel}" in data:
                values[channel] = (data[f"pin_{channel}"][high] - data[f"pin_{channel}"][low]) / 63
        rows.append(values)
    if len(rows) < 2:
        raise runs.RunError(f"{corner}: fewer than two temperatures in {base}")
    if any(row.keys() != rows[0].keys() for row in rows):
        raise runs.RunError(f"{corner}: the temperatures hold different channels")
    rows.sort(key=lambda row: row["temp"])
    return {key: np.array([row[key] for row in rows]) for key in rows[0]}


def signoff_temperatures():
    with open(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "signoff", "lerbias.limits.toml"), "rb") as handle:
        return {corner["name"]: corner["temp"] for corner in tomllib.load(handle)["corner"]}


def plot(run, output):
    fig, (left, right) = runs.figure(1, 2)
    own = signoff_temperatures()
    drawn = set()
    apart = 0.0
    for corner in runs.CORNERS:
        color = runs.COLORS[corner]
        rows = sweep(run, corner)
        channels = [channel for channel in runs.CHANNELS if channel in rows]
        drawn.add(tuple(channels))
        temp, drop = rows["temp"], rows["drop"]
        kelvin = temp + KELVIN
        exponent = math.log(drop[-1] / drop[0]) / math.log(kelvin[-1] / kelvin[0])
        words = runs.corner_words(run, "step_temperature", f"{corner}_temp_{temp[0]:.1f}")
        process_supply = ", ".join(words.split(", ")[:2] + words.split(", ")[3:])
        for channel in channels:
            apart = max(apart, np.abs(rows[channel] - rows["a"]).max())
            left.plot(temp, 1e3 * rows[channel], color=color, linestyle=runs.STYLES[channel],
                      marker="o" if channel == "a" else None, markersize=3,
                      label=f"{corner} ({process_supply})" if channel == "a" else None)
        if own[corner] in temp:
            k = list(temp).index(own[corner])
            left.plot(temp[k], 1e3 * rows["a"][k], marker="o", markersize=9, markerfacecolor="none", color=color)
        right.plot(temp, 1e3 * drop, color=color, marker="o", markersize=3,
                   label=f"{corner}: I R_s ~ T^{exponent:.2f}")
        print(f"{corner}: drop across R_s rises as T^{exponent:.3f} from {temp[0]:g} to {temp[-1]:g} C")
        for k, t in enumerate(temp):
            i, d, g = rows["iref"][k], rows["drop"][k], rows["gm_id"][k]
            weak = BOLTZMANN_OVER_Q * (t + KELVIN) * math.log(RATIO)
            steps = ", ".join(f"{channel.upper()} {1e3 * rows[channel][k]:.3f}" for channel in channels)
            print(f"  {t:5.1f} C: I_ref {1e6 * i:6.3f} uA, I R_s {1e3 * d:6.2f} mV = {d / weak:.3f} x U_T ln K, "
                  f"R_s {d / i / 1e3:5.3f} kOhm, diode gm/I_D {g:4.1f} /V = {g * SLOPE * weak / math.log(RATIO):.3f} "
                  f"x 1/(n U_T), step {steps} mV")
    if len(drawn) != 1:
        raise runs.RunError("the corners hold different channels")
    channels = drawn.pop()
    others = [channel.upper() for channel in channels if channel != "a"]
    closeness = f"Steps of {' and '.join(others)} within {1e6 * apart:.1f} uV of A"
    if "c" not in channels:
        closeness += ". This run's data holds no channel C"
    span = np.linspace(-40, 85, 26)
    right.plot(span, 1e3 * BOLTZMANN_OVER_Q * (span + KELVIN) * math.log(RATIO), color="black", linestyle="--",
               linewidth=0.8, label="U_T ln 8 (weak inversion)")
    left.set_ylabel("step (mV)")
    left.plot([], [], marker="o", markersize=9, markerfacecolor="none", color="black", linestyle="none",
              label="sign-off corner")
    left.set_title(f"Gate step (LSB), {runs.lines(channels)}", fontsize=9)
    left.legend(fontsize=7, loc="upper left")
    right.set_ylabel("drop across R_s (mV)")
    right.set_title("Reference I_ref x R_s", fontsize=9)
    right.legend(fontsize=7, loc="upper left")
    for axis in (left, right):
        axis.set_xlabel("temperature (C)")
        axis.set_xlim(-45, 90)
        axis.grid(alpha=0.3)
    runs.save(fig, f"Extracted core, channels and decoupling cells, nominal. Operating points at codes 0 and 63, "
                   f"step = (code 63 - code 0) / 63, each process corner at its own supply and passives, "
                   f"temperature swept; {runs.lines(channels)}. {closeness}. Run folder {run}.", output)


if __name__ == "__main__":
    sys.exit(runs.main(plot, sys.argv))
