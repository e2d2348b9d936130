import json
import math
import os
import resource
import sys

import numpy as np

from . import decks, fit
from .channel import FULL_SCALE, MID_CODE, Channel, integrate, interpolate_log
from .spice import ModelError, complex_column, read_table, run_deck

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
ENVIRONMENT = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
RUNNING_CURRENT = 1e-6     # a reference below this sits in its zero-current state
GUESS_TOP = 0.9            # string top assumed for the first read of the mirror, V
GUESS_BIAS = 0.7           # buffer bias pin assumed for the same read, V
SECOND_CURRENT = 1.05      # the second bench current, as a ratio to the first
REFIT = 0.02               # largest distance of the solved current from the fitted one
CODE_READ = 0.05           # largest distance of a code read back from the pins from an integer


# COMPARISON

def largest_error(model, transistors):
    """Largest |model - transistors| over every key of both, and the key where it falls."""
    if set(model) != set(transistors):
        raise ModelError(f"model and transistors cover different points: {sorted(set(model) ^ set(transistors))}")
    worst = max(model, key=lambda key: abs(model[key] - transistors[key]))
    return abs(model[worst] - transistors[worst]), worst


def codes_read(table):
    """Codes that the decks read back from the pins of each operating point, as integers."""
    codes = []
    for index, value in enumerate(table["code"]):
        code = int(round(value))
        if abs(value - code) > CODE_READ:
            raise ModelError(f"row {index + 1}: the pins read code {value:g}")
        codes.append(code)
    return codes


def rows_by_code(table, codes):
    rows = {}
    for index, code in enumerate(codes_read(table)):
        if code in rows:
            raise ModelError(f"code {code} appears twice: an operating point failed")
        rows[code] = index
    missing = [code for code in codes if code not in rows]
    if missing:
        raise ModelError(f"no operating point at codes {missing}")
    return rows


# BLOCK SIMULATIONS

class Corner:
    def __init__(self, environ):
        missing = [name for name in ENVIRONMENT if not environ.get(name)]
        if missing:
            raise ModelError(f"not set: {', '.join(missing)}")
        self.name = environ["SIGNOFF_CORNER"]
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.temp_c = float(environ["SIGNOFF_TEMP"])
        self.folder = environ["SIGNOFF_DIR"]
        self.header = environ["SIGNOFF_HEADER"]
        self.netlist = environ["SIGNOFF_NETLIST"]
        for path in (self.header, self.netlist):
            if not os.path.isfile(path):
                raise ModelError(f"missing {path}")

    def path(self, name):
        return os.path.join(self.folder, name)

    def run(self, name, text):
        run_deck(self.folder, name, text)


def reference_running(iref, where):
    if not iref > RUNNING_CURRENT:
        raise ModelError(f"{where}: the reference carries {iref * 1e6:.3g} uA and has not started")


def sweep_mirror(corner):
    corner.run("mirror_sweep", decks.mirror_sweep(corner.header, corner.netlist, ROOT, corner.vdd))
    reference_running(read_table(corner.path("mirror_op.dat"), ["iref"])["iref"][0], "mirror sweep")
    table = read_table(corner.path("mirror_sweep.dat"), list(decks.OUTPUTS))
    volts = next(iter(table.values()))
    if np.any(np.diff(volts) <= 0):
        raise ModelError("the mirror sweep does not rise")
    return volts, {name: table[name] for name in decks.OUTPUTS}


def read_channel(corner, currents, bias):
    corner.run("channel", decks.channel(corner.header, corner.netlist, ROOT, currents, bias))
    taps = [f"t{k}" for k in range(decks.STRING_TAPS)]
    string = read_table(corner.path("channel_string.dat"), ["istring", "top", "top_src", "bias_src"] + taps)
    ops = read_table(corner.path("channel_ops.dat"), ["istring", "code", "tap", "out", "pin"])
    if len(string["istring"]) != 2 or codes_read(ops) != 2 * list(decks.CHANNEL_CODES):
        raise ModelError("the channel deck did not write every code at both currents")
    return string, ops


def string_source(string):
    """Mirror output voltage that the string needs, linear in its current between the two reads."""
    currents, volts = string["istring"], string["top_src"]
    slope = (volts[1] - volts[0]) / (currents[1] - currents[0])
    return lambda current: float(volts[0] + slope * (current - currents[0]))


def characterise(corner):
    volts, mirror = sweep_mirror(corner)

    # String and replica at the mirror's current, refitted once if the string top moved it
    first = min(fit.current_at(volts, mirror[f"idac_{c}"], GUESS_TOP) for c in "ab")
    bias = fit.current_at(volts, mirror["ibias_a"], GUESS_BIAS)
    for _ in range(2):
        currents = (first, SECOND_CURRENT * first)
        string, ops = read_channel(corner, currents, bias)
        source_at = string_source(string)
        solved = {c: fit.solve_current(volts, mirror[f"idac_{c}"], source_at) for c in "ab"}
        if max(abs(value / first - 1.0) for value in solved.values()) <= REFIT:
            break
        first = min(solved.values())
    else:
        raise ModelError("the string current moved again after the refit")

    # Mirror at the voltages that the channels hold its outputs at
    holds = {f"idac_{c}": source_at(solved[c]) for c in "ab"}
    holds.update({f"ibias_{c}": float(string["bias_src"][0]) for c in "ab"})
    corner.run("mirror_hold", decks.mirror_small_signal(corner.header, corner.netlist, ROOT, holds))
    held = read_table(corner.path("mirror_hold.dat"), ["iref"] + list(decks.OUTPUTS))
    reference_running(held["iref"][0], "mirror at its held voltages")
    supply = read_table(corner.path("mirror_supply.dat"), [f"s_{name}_{part}" for name in decks.OUTPUTS for part in ("re", "im")])
    mirror_noise = {c: read_table(corner.path(f"mirror_noise_{c}.dat"), ["onoise_spectrum"]) for c in "ab"}

    # String fit and replica slope
    taps = [f"t{k}" for k in range(decks.STRING_TAPS)]
    reads = [fit.fit_string([string[t][row] for t in taps], string["top"][row]) for row in (0, 1)]
    (v0, step, curvature, string_residual), (v0_second, step_second, _, _) = reads
    r_unit = step / currents[0]
    r_replica = (v0_second - v0) / (currents[1] - currents[0])
    offset, center, offset_residual = fit.fit_offset(ops["tap"], ops["pin"])

    # Buffer, string impedance and filter at mid code
    on_supply = read_table(corner.path("channel_supply.dat"), ["tap_re", "tap_im", "out_re", "out_im", "pin_re", "pin_im"])
    on_current = read_table(corner.path("channel_current.dat"), ["tap_re", "tap_im", "out_re", "out_im", "pin_re", "pin_im"])
    on_bias = read_table(corner.path("channel_bias.dat"), ["out_re", "out_im"])
    ac_freq = next(iter(on_supply.values()))
    for other in (next(iter(on_current.values())), next(iter(on_bias.values())), next(iter(supply.values()))):
        if len(other) != len(ac_freq) or not np.allclose(other, ac_freq, rtol=1e-6):
            raise ModelError("the ac sweeps do not share their frequencies")
    tap_i, out_i, pin_i = (complex_column(on_current, node) for node in ("tap", "out", "pin"))
    tap_v, out_v, pin_v = (complex_column(on_supply, node) for node in ("tap", "out", "pin"))
    gain = out_i / tap_i
    measured_filter = pin_i / out_i
    f_c = fit.pole_frequency(ac_freq, measured_filter)

    # Noise at tap, out and gate with quiet bench currents
    noise = {node: read_table(corner.path(f"channel_noise_{node}.dat"), ["onoise_spectrum"]) for node in ("tap", "out", "pin")}
    noise_freq = next(iter(noise["tap"].values()))
    for table in list(noise.values()) + list(mirror_noise.values()):
        if not np.allclose(next(iter(table.values())), noise_freq, rtol=1e-6):
            raise ModelError("the noise sweeps do not share their frequencies")
    density = {node: table["onoise_spectrum"] ** 2 for node, table in noise.items()}
    shape2 = np.abs(interpolate_log(ac_freq, tap_i / tap_i[0], noise_freq)) ** 2
    gain2 = np.abs(interpolate_log(ac_freq, gain, noise_freq)) ** 2
    fixed = fit.tap_noise_split(density["tap"], shape2, r_unit, corner.temp_c)
    buffer_noise = np.maximum(density["out"] - gain2 * density["tap"], 0.0)
    r_f = fit.filter_resistance(noise_freq, density["pin"], density["out"],
                                interpolate_log(ac_freq, measured_filter, noise_freq), f_c, corner.temp_c)

    channels = {}
    for c in "ab":
        channels[c] = Channel(
            name=c, temp_c=corner.temp_c, i_dac=float(held[f"idac_{c}"][0]), i_fit=currents[0],
            v_replica=v0, r_replica=r_replica, r_unit=r_unit, curvature=curvature,
            offset=offset, offset_center=center, f_c=f_c, r_f=r_f,
            ac_freq=ac_freq, buffer_gain=gain, buffer_supply=out_v - gain * tap_v, tap_supply=tap_v,
            string_z=tap_i, current_supply=complex_column(supply, f"s_idac_{c}"),
            bias_gain=complex_column(on_bias, "out"), bias_supply=complex_column(supply, f"s_ibias_{c}"),
            filter_response=measured_filter, gate_coupling=pin_v - measured_filter * out_v,
            noise_freq=noise_freq, fixed_noise=fixed, buffer_noise=buffer_noise,
            current_noise=mirror_noise[c]["onoise_spectrum"] ** 2)

    checks = {
        "iref": float(held["iref"][0]),
        "bench_currents": list(currents),
        "bench_bias": bias,
        "solved_currents": solved,
        "holds": holds,
        "ibias": {c: float(held[f"ibias_{c}"][0]) for c in "ab"},
        "output_conductance": {c: fit.output_conductance(volts, mirror[f"idac_{c}"], holds[f"idac_{c}"]) for c in "ab"},
        "r_unit_second": step_second / currents[1],
        "string_residual": string_residual,
        "offset_residual": offset_residual,
        "string_z_dc": float(abs(tap_i[0])),
        "filter_capacitance": 1.0 / (2.0 * math.pi * r_f * f_c),
    }
    return channels, checks


# WHOLE CIRCUIT

def run_whole(corner):
    corner.run("whole", decks.whole(corner.header, corner.netlist, ROOT))
    ops = read_table(corner.path("whole_ops.dat"), ["code", "iref", "tap_a", "pin_a", "tap_b", "pin_b"])
    for iref in ops["iref"]:
        reference_running(iref, "whole circuit")
    rows = rows_by_code(ops, decks.MAIN_CODES)
    supply = read_table(corner.path("whole_supply.dat"), ["pin_a_re", "pin_a_im", "pin_b_re", "pin_b_im"])
    noise = {c: read_table(corner.path(f"whole_noise_{c}.dat"), ["onoise_spectrum"]) for c in "ab"}
    return ops, rows, supply, noise


# OUTPUT

def write_outputs(corner, channels, checks, ops, rows, supply, noise, figures):
    with open(corner.path("params.json"), "w") as handle:
        json.dump({"corner": corner.name, "vdd": corner.vdd, "temp_c": corner.temp_c,
                   "iref": checks["iref"], "checks": checks, "figures": figures,
                   "channels": {c: channel.to_dict() for c, channel in channels.items()}}, handle, indent=1)

    with open(corner.path("compare.csv"), "w") as handle:
        handle.write("channel,code,model_tap_v,model_gate_v,transistor_tap_v,transistor_gate_v,error_mv\n")
        for c, channel in channels.items():
            for code in decks.MAIN_CODES:
                pin = ops[f"pin_{c}"][rows[code]]
                handle.write(f"{c},{code},{channel.tap(code):.7f},{channel.gate(code):.7f},"
                             f"{ops[f'tap_{c}'][rows[code]]:.7f},{pin:.7f},{1e3 * (channel.gate(code) - pin):.4f}\n")

    freq = channels["a"].ac_freq
    with open(corner.path("psrr.csv"), "w") as handle:
        handle.write("frequency_hz," + ",".join(f"model_{c}_db,transistor_{c}_db" for c in channels) + "\n")
        gains = {c: channel.supply_gain(MID_CODE) for c, channel in channels.items()}
        for k, f in enumerate(freq):
            parts = []
            for c in channels:
                transistor = complex(supply[f"pin_{c}_re"][k], supply[f"pin_{c}_im"][k])
                parts.append(f"{-20 * math.log10(abs(gains[c][k])):.3f},{-20 * math.log10(abs(transistor)):.3f}")
            handle.write(f"{f:.6g}," + ",".join(parts) + "\n")

    channel = channels["a"]
    sources = channel.noise(MID_CODE)
    with open(corner.path("noise.csv"), "w") as handle:
        handle.write("frequency_hz," + ",".join(f"{name}_nv_rthz" for name in sources) + ",model_total_nv_rthz,transistor_nv_rthz\n")
        for k, f in enumerate(channel.noise_freq):
            total = math.sqrt(sum(density[k] for density in sources.values()))
            values = ",".join(f"{1e9 * math.sqrt(density[k]):.4g}" for density in sources.values())
            handle.write(f"{f:.6g},{values},{1e9 * total:.4g},{1e9 * noise['a']['onoise_spectrum'][k]:.4g}\n")


def evaluate(corner):
    channels, checks = characterise(corner)
    ops, rows, supply, noise = run_whole(corner)

    figures = {}
    model = {(c, code): channel.gate(code) for c, channel in channels.items() for code in decks.MAIN_CODES}
    transistors = {(c, code): float(ops[f"pin_{c}"][rows[code]]) for c in channels for code in decks.MAIN_CODES}
    error, (worst_channel, worst_code) = largest_error(model, transistors)
    figures["gate_error_mv"] = 1e3 * error
    figures["gate_error_code"] = worst_code
    for c, channel in channels.items():
        figures[f"lsb_{c}_mv"] = 1e3 * (channel.gate(FULL_SCALE) - channel.gate(0)) / FULL_SCALE
        figures[f"idac_{c}_ua"] = 1e6 * channel.i_dac
    figures["iref_ua"] = 1e6 * checks["iref"]
    figures["whole_iref_ua"] = 1e6 * float(np.min(ops["iref"]))
    figures["whole_lsb_mv"] = 1e3 * max((ops[f"pin_{c}"][rows[FULL_SCALE]] - ops[f"pin_{c}"][rows[0]]) / FULL_SCALE
                                        for c in channels)

    channel = channels["a"]
    figures["v_replica_mv"] = 1e3 * channel.replica()
    figures["r_replica_kohm"] = 1e-3 * channel.r_replica
    figures["r_unit_ohm"] = channel.r_unit
    figures["curvature_per_v"] = channel.curvature
    figures["offset_mid_mv"] = 1e3 * channel.buffer_offset(channel.tap(MID_CODE))
    figures["filter_pole_hz"] = channel.f_c
    figures["filter_r_mohm"] = 1e-6 * channel.r_f
    figures["gout_na_per_v"] = 1e9 * max(checks["output_conductance"].values())

    linearity = [channel.linearity() for channel in channels.values()]
    figures["inl_lsb"] = max(float(np.max(np.abs(inl))) for _, inl, _ in linearity)
    figures["dnl_lsb"] = max(float(np.max(np.abs(dnl))) for _, _, dnl in linearity)
    figures["dnl_random_lsb"], figures["inl_random_lsb"] = channel.random_dnl_lsb()

    figures["psrr_db"] = min(channel.psrr_db(MID_CODE) for channel in channels.values())
    figures["whole_psrr_db"] = min(-20.0 * math.log10(abs(np.interp(
        math.log(1e6), np.log(channel.ac_freq), np.abs(complex_column(supply, f"pin_{c}"))))) for c in channels)
    figures["noise_uvrms"] = 1e6 * max(channel.noise_rms(MID_CODE)["total"] for channel in channels.values())
    for name, value in channels["a"].noise_rms(MID_CODE).items():
        if name != "total":
            figures[f"noise_{name}_uvrms"] = 1e6 * value
    figures["whole_noise_uvrms"] = 1e6 * max(
        math.sqrt(integrate(channel.noise_freq, noise[c]["onoise_spectrum"] ** 2)) for c in channels)

    for name, value in figures.items():
        if not math.isfinite(value):
            raise ModelError(f"{name} is {value}")
    write_outputs(corner, channels, checks, ops, rows, supply, noise, figures)
    return figures


def main():
    try:
        corner = Corner(os.environ)
        figures = evaluate(corner)
    except (ModelError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
