import json
import math
import os
import resource
import sys

import numpy as np

from . import carve, decks, fit, settling
from .channel import FULL_SCALE, MID_CODE, Channel, integrate, interpolate_log
from .spice import ModelError, complex_column, read_table, run_deck

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
ENVIRONMENT = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
RUNNING_CURRENT = 1e-6     # a reference below this sits in its zero-current state
GUESS_TOP = 0.9            # string top assumed before the string is read, V
GUESS_BIAS = 0.7           # buffer bias pin assumed before the buffer is read, V
REPLICA_SPAN = (0.8, 1.0, 1.2)
SECOND_CURRENT = 1.05      # the string's second bench current, as a ratio to the first
REFIT = 0.02               # largest distance of a solved current from the bench current it was read at
BIAS_REFIT = 0.005         # the same for the buffer's bias current
CODE_READ = 0.05           # largest distance of a code read back from the pins from an integer
OFFSET_STEP = 0.01         # buffer input sweep from 0.2 V to 0.3 V under the supply, V
FILTER_TEST_CURRENT = 10e-9
MIRROR_STEP = 0.01
REJECTION_FREQUENCIES = (1e3, 1e6)
NOISE_BAND = (1e3, 10e6)
BYPASS_DROP = 5e-3         # drop across the bypass leaf on either side of each level, V
SINK_OVERDRIVE = 0.1       # buffer output held this far above its input to read the sink, V
RAMP = 10e-6               # supply ramp of the power-up, as in the settle bench
ENABLE_AT = 5e-6           # enables raised with the supply up, after this quiet time
STARTUP_LENGTH = 40e-6     # start-up transient after the ramp's start or the enable
STARTUP_STEP = 20e-9       # print step of the start-up transients
STARTUP_LIMIT = 100e-9     # and their largest time step
STARTUP_HELD = 2e-3        # largest distance of a start-up's last current from the held mirror's
STARTUP_STEADY = 1e-4      # largest move of that current over the transient's last 10 us
SETTLE_CODES = (0, FULL_SCALE)
BIAS_NODE_AT = 1e6         # frequency at which the buffer's bias node is read as a capacitance, Hz
STARTUP_NOTE = ("settling: the enable and power-up predictions include the reference's start-up from its own "
                "transient, and after an enable the charging of the buffer's bias node; on the supply ramp they "
                "leave out the buffer's output before its bias arrives")


# COMPARISON

def largest_error(model, transistors):
    """Largest |model - transistors| over every key of both, and the key where it falls."""
    if set(model) != set(transistors):
        raise ModelError(f"model and transistors cover different points: {sorted(set(model) ^ set(transistors))}")
    worst = max(model, key=lambda key: abs(model[key] - transistors[key]))
    return abs(model[worst] - transistors[worst]), worst


def largest_relative_error(model, transistors):
    """Largest |model / transistors - 1| over every key of both, and the key where it falls."""
    for key, value in transistors.items():
        if not value > 0:
            raise ModelError(f"transistor value at {key} is {value}")
    ratio = {key: model[key] / transistors[key] for key in transistors if key in model}
    error, worst = largest_error(ratio, {key: 1.0 for key in transistors})
    return error, worst


def codes_read(table, name="code"):
    """Codes that the decks read back from the pins of each operating point, as integers."""
    codes = []
    for index, value in enumerate(table[name]):
        code = int(round(value))
        if abs(value - code) > CODE_READ:
            raise ModelError(f"row {index + 1}: the pins read code {value:g}")
        codes.append(code)
    return codes


def rows_by_code(table, codes, names=("code",)):
    """Row of each code, read back from the pins of every channel, which must agree."""
    reads = [codes_read(table, name) for name in names]
    rows = {}
    for index, code in enumerate(reads[0]):
        if any(other[index] != code for other in reads[1:]):
            raise ModelError(f"row {index + 1}: the channels' pins read different codes")
        if code in rows:
            raise ModelError(f"code {code} appears twice: an operating point failed")
        rows[code] = index
    missing = [code for code in codes if code not in rows]
    if missing:
        raise ModelError(f"no operating point at codes {missing}")
    return rows


def reference_running(iref, where):
    if not iref > RUNNING_CURRENT:
        raise ModelError(f"{where}: the reference carries {iref * 1e6:.3g} uA and has not started")


def offset_sweep(vdd):
    return (0.2, round(vdd - 0.3, 2), OFFSET_STEP)


def filter_levels(vdd):
    return tuple(float(level) for level in np.arange(0.3, vdd - 0.3 + 1e-9, 0.2))


def noise_total(freq, density, where):
    """Integral of a density over NOISE_BAND, refused unless positive."""
    band = (freq >= NOISE_BAND[0] * (1 - 1e-9)) & (freq <= NOISE_BAND[1] * (1 + 1e-9))
    if np.count_nonzero(band) < 2:
        raise ModelError(f"{where}: the noise sweep misses its band")
    total = integrate(freq[band], density[band])
    if not total > 0:
        raise ModelError(f"{where}: the noise total is {total:g}")
    return total


def at_frequency(freq, values, at):
    index = int(np.argmin(np.abs(np.log(freq / at))))
    if abs(math.log(freq[index] / at)) > 1e-3:
        raise ModelError(f"no point at {at:g} Hz in the sweep")
    return values[index]


# CORNER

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


def table_of(corner, name, columns):
    return read_table(corner.path(name), columns)


def complex_table(corner, name, columns):
    table = table_of(corner, name, [f"{column}_{part}" for column in columns for part in ("re", "im")])
    freq = next(iter(table.values()))
    return freq, {column: complex_column(table, column) for column in columns}


# LEAF: REFERENCE WITH ITS MIRROR

def reference_mirror_sweep(corner, route, top):
    """Current of every mirror output against the voltage it is held at."""
    low, high = 0.2, corner.vdd - 0.2
    corner.run("mirror_sweep", decks.mirror_sweep(corner, ROOT, route, top, low, high, MIRROR_STEP))
    table = table_of(corner, "mirror_sweep.dat", list(decks.OUTPUTS))
    volts = next(iter(table.values()))
    if len(volts) < 10 or np.any(np.diff(volts) <= 0):
        raise ModelError("the mirror sweep is short or does not rise")
    currents = {name: table[name] for name in decks.OUTPUTS}
    reference_running(fit.current_at(volts, currents["idac_a"], GUESS_TOP), "reference with its mirror, swept")
    return volts, currents


def reference_mirror_small_signal(corner, route, top, holds, freq):
    corner.run("mirror_hold", decks.mirror_small_signal(corner, ROOT, route, top, holds))
    held = table_of(corner, "mirror_hold.dat", list(decks.OUTPUTS))
    currents = {name: float(held[name][0]) for name in decks.OUTPUTS}
    reference_running(currents["idac_a"], "reference with its mirror, held")
    mirror_freq, supply = complex_table(corner, "mirror_supply.dat", decks.OUTPUTS)
    admittance_freq, admittance = complex_table(corner, "mirror_admittance.dat", decks.OUTPUTS)
    same_frequencies(freq, mirror_freq, admittance_freq)
    noise = {}
    for name in decks.OUTPUTS:
        table = table_of(corner, f"mirror_noise_{name}.dat", ["onoise_spectrum"])
        noise[name] = (next(iter(table.values())), table["onoise_spectrum"] ** 2)
        noise_total(*noise[name], f"mirror current noise of {name}")
    return currents, supply, admittance, noise


def same_frequencies(reference, *others):
    for other in others:
        if len(other) != len(reference) or not np.allclose(other, reference, rtol=1e-6):
            raise ModelError("the small-signal sweeps do not share their frequencies")


# LEAF: REPLICA

def replica_read(corner, nominal):
    currents = [ratio * nominal for ratio in REPLICA_SPAN]
    corner.run("replica", decks.replica(corner, currents))
    table = table_of(corner, "replica.dat", ["irep", "vgs"])
    if len(table["irep"]) != len(currents) or not np.allclose(table["irep"], currents, rtol=1e-6):
        raise ModelError("the replica deck did not write every current")
    if np.any(np.diff(table["vgs"]) <= 0):
        raise ModelError("the replica's V_GS does not rise with its current")
    return list(table["irep"]), list(table["vgs"])


# LEAF: DAC

def dac_read(corner, taps, currents):
    corner.run("dac", decks.dac(corner, ROOT, taps, currents))
    names = [f"t{k}" for k in range(len(taps))]
    string = table_of(corner, "dac_string.dat", ["code", "istring", "top"] + names)
    if len(string["istring"]) != len(currents) or not np.allclose(string["istring"], currents, rtol=1e-6):
        raise ModelError("the DAC deck did not read the string at every current")
    reads = [fit.fit_string([string[name][row] for name in names], string["top"][row]) for row in range(len(currents))]
    tops = [float(value) for value in string["top"]]

    by_code = {}
    freq = None
    for code in decks.AC_CODES:
        op = table_of(corner, f"dac_op_{code}.dat", ["code", "top", "tap"])
        if codes_read(op) != [code]:
            raise ModelError(f"the DAC deck's pins read {op['code']} where code {code} was set")
        supply_freq, supply = complex_table(corner, f"dac_supply_{code}.dat", ["tap", "top"])
        current_freq, current = complex_table(corner, f"dac_current_{code}.dat", ["tap", "top"])
        output_freq, output = complex_table(corner, f"dac_output_{code}.dat", ["tap"])
        freq = supply_freq if freq is None else freq
        same_frequencies(freq, supply_freq, current_freq, output_freq)
        by_code[code] = {"tap_supply": supply["tap"], "top_supply": supply["top"], "tap_current": current["tap"],
                         "top_current": current["top"], "tap_impedance": output["tap"]}
    noise = table_of(corner, "dac_noise.dat", ["onoise_spectrum"])
    noise_freq = next(iter(noise.values()))
    noise_total(noise_freq, noise["onoise_spectrum"] ** 2, "DAC noise")
    return reads, tops, freq, by_code, noise_freq, noise["onoise_spectrum"] ** 2


# LEAF: BUFFER

def buffer_read(corner, bias, levels):
    corner.run("buffer", decks.buffer(corner, ROOT, bias, offset_sweep(corner.vdd), levels))
    sweep = table_of(corner, "buffer_offset.dat", ["out", "bias"])
    inputs, offsets = fit.offset_curve(next(iter(sweep.values())), sweep["out"])
    by_code, freq, bias_volts = {}, None, []
    noise_freq, noise = None, None
    for index, code in enumerate(decks.AC_CODES):
        op = table_of(corner, f"buffer_op_{index}.dat", ["tap", "out", "bias"])
        if abs(op["tap"][0] - levels[index]) > 1e-6:
            raise ModelError(f"the buffer's input sat at {op['tap'][0]:.4f} V, not {levels[index]:.4f} V")
        bias_volts.append(float(op["bias"][0]))
        supply_freq, supply = complex_table(corner, f"buffer_supply_{index}.dat", ["out", "bias", "input", "gate"])
        input_freq, driven = complex_table(corner, f"buffer_input_{index}.dat", ["out", "input", "gate"])
        bias_freq, biased = complex_table(corner, f"buffer_bias_{index}.dat", ["out", "bias"])
        output_freq, output = complex_table(corner, f"buffer_output_{index}.dat", ["out"])
        freq = supply_freq if freq is None else freq
        same_frequencies(freq, supply_freq, input_freq, bias_freq, output_freq)
        by_code[code] = {"gain": driven["out"], "supply": supply["out"], "input_admittance": driven["input"],
                         "input_supply": supply["input"], "bias_gain": biased["out"],
                         "bias_node_impedance": biased["bias"], "bias_node_supply": supply["bias"],
                         "output_impedance": output["out"], "gate_supply": supply["gate"], "gate_input": driven["gate"]}
        table = table_of(corner, f"buffer_noise_{index}.dat", ["onoise_spectrum"])
        if code == MID_CODE:
            noise_freq, noise = next(iter(table.values())), table["onoise_spectrum"] ** 2
            noise_total(noise_freq, noise, "buffer noise")
    return inputs, offsets, freq, by_code, bias_volts, noise_freq, noise


# LEAF: FILTER WITH ITS OPEN BYPASS

def filter_read(corner):
    levels = filter_levels(corner.vdd)
    corner.run("filter", decks.filter_deck(corner, ROOT, levels, FILTER_TEST_CURRENT))
    drops = table_of(corner, "filter_drop.dat", ["level", "drop"])
    if len(drops["level"]) != len(levels) or not np.allclose(drops["level"], levels):
        raise ModelError("the filter deck did not write every level")
    shift = float(table_of(corner, "filter_resistor.dat", ["shift"])["shift"][0])
    r_f = shift / FILTER_TEST_CURRENT
    if not r_f > 0:
        raise ModelError(f"the filter resistor reads {r_f:g} Ohm")
    freq, supply = complex_table(corner, "filter_supply.dat", ["gate", "input"])
    response_freq, response = complex_table(corner, "filter_response.dat", ["gate", "input"])
    output_freq, output = complex_table(corner, "filter_output.dat", ["gate"])
    same_frequencies(freq, response_freq, output_freq)
    noise = table_of(corner, "filter_noise.dat", ["onoise_spectrum"])
    noise_freq = next(iter(noise.values()))
    noise_total(noise_freq, noise["onoise_spectrum"] ** 2, "filter noise")
    parameters = {"response": response["gate"], "supply": supply["gate"], "input_admittance": response["input"],
                  "input_supply": supply["input"], "output_impedance": output["gate"]}
    c_f = 1.0 / (2 * math.pi * r_f * fit.pole_frequency(freq, response["gate"]))
    return drops["level"], drops["drop"], r_f, c_f, freq, parameters, noise_freq, noise["onoise_spectrum"] ** 2


# LEAF: BYPASS

def bypass_read(corner, levels):
    """Bypass resistance from in to gate with fast high, and with fast low the current that the
    open bypass puts into the gate and its conductance, at each level."""
    corner.run("bypass", decks.bypass(corner, levels, BYPASS_DROP))
    table = table_of(corner, "bypass.dat", ["fast", "out", "drop", "current"])
    expected = [(1, level, drop) for level in levels for drop in (-BYPASS_DROP, BYPASS_DROP)]
    expected += [(0, level, drop) for level in levels for drop in (-BYPASS_DROP, 0.0, BYPASS_DROP)]
    if len(table["fast"]) != len(expected):
        raise ModelError(f"the bypass deck wrote {len(table['fast'])} points, expected {len(expected)}")
    for row, (state, level, drop) in enumerate(expected):
        if abs(table["fast"][row] - state) > CODE_READ:
            raise ModelError(f"bypass point {row + 1}: the fast pin reads {table['fast'][row]:g}, not {state}")
        if abs(table["out"][row] - level) > 1e-6 or abs(table["drop"][row] - drop) > 1e-6:
            raise ModelError(f"bypass point {row + 1} sat at {table['out'][row]:.4f} V and {table['drop'][row]:g} V")
    current = list(table["current"])
    closed, leak, open_siemens = [], [], []
    for k in range(len(levels)):
        below, above = current[2 * k], current[2 * k + 1]
        closed.append(2 * BYPASS_DROP / (below - above))
        base = 2 * len(levels) + 3 * k
        below, zero, above = current[base:base + 3]
        leak.append(zero)
        open_siemens.append((below - above) / (2 * BYPASS_DROP))
    for k, value in enumerate(closed):
        if not value > 0:
            raise ModelError(f"the closed bypass reads {value:g} Ohm at {levels[k]:.4f} V")
        if not abs(open_siemens[k]) * value < 1e-3:
            raise ModelError(f"the open bypass conducts {open_siemens[k]:g} S at {levels[k]:.4f} V, "
                             f"against {value:g} Ohm closed")
    return closed, leak, open_siemens


def buffer_sink_read(corner, bias, levels):
    corner.run("buffer_sink", decks.buffer_sink(corner, bias, levels, SINK_OVERDRIVE))
    table = table_of(corner, "buffer_sink.dat", ["tap", "out", "sink"])
    if len(table["sink"]) != len(levels):
        raise ModelError("the sink deck did not write every level")
    for row, level in enumerate(levels):
        if abs(table["tap"][row] - level) > 1e-6 or abs(table["out"][row] - level - SINK_OVERDRIVE) > 1e-4:
            raise ModelError(f"the buffer's output was not held above its input at {level:.4f} V")
        if not table["sink"][row] > 0:
            raise ModelError(f"the buffer's output stage sinks {table['sink'][row]:g} A at {level:.4f} V")
    return [float(value) for value in table["sink"]]


# LEAF: REFERENCE WITH ITS MIRROR STARTING

def startup_read(corner, route, top, holds, held):
    """String and bias currents against time at power-up on the ramp and after the enables rise."""
    deck = decks.startup(corner, route, top, holds, RAMP, ENABLE_AT, STARTUP_LENGTH, STARTUP_STEP, STARTUP_LIMIT)
    corner.run("startup", deck)
    names = list(decks.OUTPUTS)
    events = {}
    for event, origin, stop in (("ramp", 0.0, STARTUP_LENGTH), ("enable", ENABLE_AT, ENABLE_AT + STARTUP_LENGTH)):
        table = table_of(corner, f"startup_{event}.dat", names)
        time = next(iter(table.values()))
        if len(time) < 100 or np.any(np.diff(time) <= 0) or time[-1] < stop * (1 - 1e-6):
            raise ModelError(f"the {event} start-up transient is short or does not rise in time")
        tail = time >= time[-1] - 10e-6
        for c in decks.CHANNELS:
            current = table[f"idac_{c}"]
            last = float(current[-1])
            reference_running(last, f"start-up on the {event}, channel {c}")
            if abs(last / held[f"idac_{c}"] - 1) > STARTUP_HELD:
                raise ModelError(f"the {event} start-up ends at {last:.5g} A on channel {c}, "
                                 f"the held mirror gives {held[f'idac_{c}']:.5g} A")
            if np.ptp(current[tail]) > STARTUP_STEADY * last:
                raise ModelError(f"the {event} start-up still moves at its end on channel {c}")
        events[event] = (origin, time, {name: table[name] for name in names})
    return events


def drive(channel, code, current):
    """Buffer output at a code while the string carries `current`, from the channel's leaves.

    Below the replica's lowest read the level is taken in proportion to the current; the gate
    is far from its band there, and only the area under the drive reaches it.
    """
    lowest = channel.replica_currents[0]
    current = np.clip(np.asarray(current, dtype=float), 0.0, None)
    full = channel.gate(code, lowest)
    return np.array([channel.gate(code, value) if value >= lowest else full * value / lowest for value in current])


def node_capacitance(freq, impedance, at):
    """Capacitance of a node from its impedance, Im(1 / Z) / omega, at one frequency."""
    admittance = 1.0 / at_frequency(freq, impedance, at)
    capacitance = admittance.imag / (2 * math.pi * at)
    if not capacitance > 0:
        raise ModelError(f"the node's admittance at {at:g} Hz is {admittance:.4g} S, which holds no capacitance")
    return capacitance


def time_constant(freq, response):
    """First moment of a low-pass response, Im(1 / H) / omega, at its lowest frequency."""
    inverse = 1.0 / response[0]
    tau = inverse.imag / (2 * math.pi * freq[0])
    if not tau > 0 or not inverse.imag < 0.5:
        raise ModelError(f"the filter's response at {freq[0]:g} Hz gives no time constant (1/H = {inverse:.4g})")
    return tau


# MODEL FROM THE LEAVES

def characterise(corner):
    with open(corner.netlist) as handle:
        leaves_text, taps, carved = carve.leaves(handle.read())
    with open(corner.path("leaves.spice"), "w") as handle:
        handle.write(leaves_text)
    with open(os.path.join(ROOT, "spice", "lerbias.spice")) as handle:
        top_text = handle.read()
    route = carve.route_ohm(top_text)
    top = carve.top_core(top_text, decks.OUTPUTS)

    # Reference with its mirror, then the string's nominal current
    volts, mirror_currents = reference_mirror_sweep(corner, route, top)
    nominal = fit.current_at(volts, mirror_currents["idac_a"], GUESS_TOP)

    # Replica and string, read again about the solved current if the string top moved it
    for _ in range(2):
        replica_currents, replica_volts = replica_read(corner, nominal)
        string_currents = (nominal, SECOND_CURRENT * nominal)
        reads, tops, freq, dac, dac_noise_freq, dac_noise = dac_read(corner, taps, string_currents)
        slope = (tops[1] - tops[0]) / (string_currents[1] - string_currents[0])
        top_at = lambda current: tops[0] + slope * (current - string_currents[0])
        solved = {c: fit.solve_current(volts, mirror_currents[f"idac_{c}"], top_at) for c in decks.CHANNELS}
        if max(abs(current / nominal - 1) for current in solved.values()) <= REFIT:
            break
        nominal = float(np.mean(list(solved.values())))
    else:
        raise ModelError(f"the string currents {solved} moved again after the second read")
    (_, step, curvature, string_residual), (_, step_second, _, _) = reads
    r_unit = step / string_currents[0]

    # Buffer at the taps that the string and replica predict for the small-signal codes
    def predicted_tap(code, current):
        rise = current * r_unit * code
        return float(np.polyval(np.polyfit(replica_currents, replica_volts, 2), current)) + rise + curvature * rise ** 2

    mean_current = float(np.mean(list(solved.values())))
    levels = [predicted_tap(code, mean_current) for code in decks.AC_CODES]
    bias = fit.current_at(volts, mirror_currents["ibias_a"], GUESS_BIAS)
    for _ in range(2):
        inputs, offsets, buffer_freq, buffer, bias_volts, buffer_noise_freq, buffer_noise = buffer_read(corner, bias, levels)
        bias_at = {c: fit.current_at(volts, mirror_currents[f"ibias_{c}"], bias_volts[1]) for c in decks.CHANNELS}
        if max(abs(value / bias - 1) for value in bias_at.values()) <= BIAS_REFIT:
            break
        bias = float(np.mean(list(bias_at.values())))
    else:
        raise ModelError("the buffer's bias current moved again after the refit")

    # Filter into the LNA stub
    drop_levels, drops, r_f, c_f, filter_freq, filter_parameters, filter_noise_freq, filter_noise = filter_read(corner)

    # Reference with its mirror at the voltages that the leaves hold its outputs at
    holds = {f"idac_{c}": top_at(solved[c]) for c in decks.CHANNELS}
    holds.update({f"ibias_{c}": bias_volts[1] for c in decks.CHANNELS})
    held, supply, admittance, mirror_noise = reference_mirror_small_signal(corner, route, top, holds, freq)
    same_frequencies(freq, buffer_freq, filter_freq)
    noise_freq = dac_noise_freq
    for other, _ in list(mirror_noise.values()) + [(buffer_noise_freq, None), (filter_noise_freq, None)]:
        same_frequencies(noise_freq, other)
    for c in decks.CHANNELS:
        if abs(held[f"idac_{c}"] / solved[c] - 1) > 1e-3:
            raise ModelError(f"channel {c}: the held mirror gives {held[f'idac_{c}']:.5g} A, the solve {solved[c]:.5g} A")

    channels = {}
    for c in decks.CHANNELS:
        channels[c] = Channel(
            name=c, temp_c=corner.temp_c, i_dac=solved[c], i_bias=held[f"ibias_{c}"],
            replica_currents=replica_currents, replica_volts=replica_volts, r_unit=r_unit, curvature=curvature,
            offset_levels=inputs, offset_values=offsets, drop_levels=drop_levels, drop_values=drops,
            ac_freq=freq,
            mirror={"idac_supply": supply[f"idac_{c}"], "idac_admittance": admittance[f"idac_{c}"],
                    "ibias_supply": supply[f"ibias_{c}"], "ibias_admittance": admittance[f"ibias_{c}"]},
            dac=dac, buffer=buffer, filter=filter_parameters, noise_freq=noise_freq,
            noise_sources={"dac": dac_noise, "buffer": buffer_noise, "filter": filter_noise,
                           "idac": mirror_noise[f"idac_{c}"][1], "ibias": mirror_noise[f"ibias_{c}"][1]})

    iref = held["idac_a"]
    reference_running(iref, "reference with its mirror")
    low = supply["idac_a"][0].real
    checks = {
        "route_ohm": route,
        "carved": carved,
        "nominal_current": nominal,
        "solved_currents": solved,
        "holds": holds,
        "held_currents": held,
        "bias_bench_current": bias,
        "output_conductance": {c: fit.output_conductance(volts, mirror_currents[f"idac_{c}"], holds[f"idac_{c}"])
                               for c in decks.CHANNELS},
        "r_unit_second": step_second / string_currents[1],
        "string_residual": string_residual,
        "buffer_levels": levels,
        "r_f": r_f,
        "c_f": c_f,
        "supply_sensitivity_pct_per_v": 100 * low / iref,
        "dac_tap0_at_nominal": reads[0][0],
    }
    return channels, checks


# SETTLING FROM THE LEAVES

def settle(corner, channels, checks):
    """Settling of every gate in both modes: the filter, bypass and buffer leaves set each code
    step, and the enable events add the reference's start-up from its own transient.

    After an enable the buffer's output is held low until its bias node, with the decoupling
    on it, has taken C_bias x V_bias from the mirror. On the supply ramp it is not held, and the
    model leaves out what it does before its bias arrives.
    """
    with open(os.path.join(ROOT, "spice", "lerbias.spice")) as handle:
        top = carve.top_core(handle.read(), decks.OUTPUTS)
    first = channels["a"]
    closed, leak, open_siemens = bypass_read(corner, [first.gate(code) for code in decks.AC_CODES])
    bench_bias = checks["bias_bench_current"]
    sinks = buffer_sink_read(corner, bench_bias, [first.tap(code) for code in SETTLE_CODES])
    events = startup_read(corner, checks["route_ohm"], top, checks["holds"], checks["held_currents"])
    tau_f = time_constant(first.ac_freq, first.filter["response"])
    c_bias = node_capacitance(first.ac_freq, first.buffer[MID_CODE]["bias_node_impedance"], BIAS_NODE_AT)
    r_out = {code: float(first.buffer[code]["output_impedance"][0].real) for code in decks.AC_CODES}
    if not all(value > 0 for value in r_out.values()):
        raise ModelError(f"the buffer's output resistance reads {r_out}")

    predicted = {}
    for c, channel in channels.items():
        model = settling.Settling(r_f=checks["r_f"], tau_f=tau_f, r_on=dict(zip(decks.AC_CODES, closed)),
                                  r_out=r_out, sink=sinks[0] * channel.i_bias / bench_bias)
        low, high = channel.gate(0), channel.gate(FULL_SCALE)
        band = 0.5 * (high - low) / FULL_SCALE
        found = {}
        for mode, fast in (("normal", False), ("fast", True)):
            found[f"{mode}_rise"] = model.full_scale(fast, True, low, high)
            found[f"{mode}_fall"] = model.full_scale(fast, False, low, high)
        found["fast_fall_slew"] = max(0.0, (high - low - model.sink * model.resistance(True, 0))
                                      * model.capacitance() / model.sink)
        origin, time, currents = events["ramp"]
        found["normal_powerup"] = settling.event_settle(time, drive(channel, 0, currents[f"idac_{c}"]),
                                                        model.tau(False, 0), band, origin)
        origin, time, currents = events["enable"]
        biased = settling.charge_time(time, currents[f"ibias_{c}"], c_bias * checks["holds"][f"ibias_{c}"], origin)
        if biased is None:
            raise ModelError(f"channel {c}: the buffer's bias node has not charged at the start-up's end")
        found["enable_bias"] = biased
        for code in SETTLE_CODES:
            level = np.where(time >= origin + biased, drive(channel, code, currents[f"idac_{c}"]), 0.0)
            start = settling.band_entry(time, level, level[-1], band, origin)
            if start is None:
                raise ModelError(f"channel {c}: the string current has not settled at the start-up's end")
            found[f"enable_start_code{code}"] = start
            found[f"fast_enable_code{code}"] = settling.event_settle(time, level, model.tau(True, code), band, origin)
        found["tau_b_code0"] = model.tau(True, 0)
        found["tau_b_code63"] = model.tau(True, FULL_SCALE)
        predicted[c] = found

    figures = {f"{name}_us": 1e6 * max(found[name] for found in predicted.values()) for name in predicted["a"]}
    figures["tau_f_us"] = 1e6 * tau_f
    for code, value in zip(decks.AC_CODES, closed):
        figures[f"bypass_r_on_code{code}_kohm"] = 1e-3 * value
    figures["bypass_leak_pa"] = 1e12 * max(leak, key=abs)
    figures["bypass_open_ps"] = 1e12 * max(open_siemens, key=abs)
    figures["sink_code0_ua"] = 1e6 * sinks[0]
    figures["sink_code63_ua"] = 1e6 * sinks[1]
    figures["buffer_r_out_ohm"] = max(r_out.values())
    figures["bias_node_pf"] = 1e12 * c_bias
    parameters = {"tau_f": tau_f, "r_f": checks["r_f"], "r_on": dict(zip(decks.AC_CODES, closed)),
                  "bypass_leak": leak, "bypass_open": open_siemens, "r_out": r_out, "sinks": sinks, "c_bias": c_bias,
                  "predicted": predicted}
    return figures, parameters


# WHOLE CIRCUIT

def run_whole(corner):
    corner.run("whole", decks.whole(corner, ROOT))
    code_names = [f"code_{c}" for c in decks.CHANNELS]
    ops = table_of(corner, "whole_ops.dat", code_names + ["iref"] + [f"{kind}_{c}" for c in decks.CHANNELS
                                                                       for kind in ("tap", "pin")])
    for iref in ops["iref"]:
        reference_running(iref, "whole circuit")
    rows = rows_by_code(ops, decks.MAIN_CODES, code_names)

    ac_ops = table_of(corner, "whole_ac_ops.dat", code_names + ["iref"])
    for iref in ac_ops["iref"]:
        reference_running(iref, "whole circuit before its ac")
    ac_rows = rows_by_code(ac_ops, decks.AC_CODES, code_names)
    if len(ac_rows) != len(decks.AC_CODES):
        raise ModelError("the whole circuit's ac ran at other codes")
    supply = {}
    for code in decks.AC_CODES:
        freq, gains = complex_table(corner, f"whole_ac_{code}.dat", [f"pin_{c}" for c in decks.CHANNELS])
        for c in decks.CHANNELS:
            for at in REJECTION_FREQUENCIES:
                supply[(c, code, at)] = -20 * math.log10(abs(at_frequency(freq, gains[f"pin_{c}"], at)))

    noise = {}
    for c in decks.CHANNELS:
        table = table_of(corner, f"whole_noise_{c}.dat", ["onoise_spectrum"])
        freq = next(iter(table.values()))
        noise[c] = (freq, table["onoise_spectrum"] ** 2)
        noise_total(*noise[c], f"whole circuit's noise at gate_{c}")
    return ops, rows, supply, noise


# OUTPUT

def write_outputs(corner, channels, checks, ops, rows, model_rejection, rejection, model_noise, noise, figures):
    with open(corner.path("params.json"), "w") as handle:
        json.dump({"corner": corner.name, "vdd": corner.vdd, "temp_c": corner.temp_c,
                   "iref": checks["held_currents"]["idac_a"], "checks": checks, "figures": figures,
                   "channels": {c: channel.to_dict() for c, channel in channels.items()}},
                  handle, indent=1, default=float)

    with open(corner.path("compare.csv"), "w") as handle:
        handle.write("channel,code,model_tap_v,model_gate_v,transistor_tap_v,transistor_gate_v,error_mv\n")
        for c, channel in channels.items():
            for code in decks.MAIN_CODES:
                pin = ops[f"pin_{c}"][rows[code]]
                handle.write(f"{c},{code},{channel.tap(code):.7f},{channel.gate(code):.7f},"
                             f"{ops[f'tap_{c}'][rows[code]]:.7f},{pin:.7f},{1e3 * (channel.gate(code) - pin):.4f}\n")

    with open(corner.path("rejection.csv"), "w") as handle:
        handle.write("channel,code,frequency_hz,model_db,transistor_db\n")
        for key in sorted(rejection):
            c, code, at = key
            handle.write(f"{c},{code},{at:g},{model_rejection[key]:.3f},{rejection[key]:.3f}\n")

    with open(corner.path("noise.csv"), "w") as handle:
        handle.write("channel,model_uvrms,transistor_uvrms\n")
        for c in channels:
            handle.write(f"{c},{1e6 * model_noise[c]:.4f},{1e6 * noise[c]:.4f}\n")


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime


def evaluate(corner):
    channels, checks = characterise(corner)
    before = cpu_seconds()
    settle_figures, checks["settling"] = settle(corner, channels, checks)
    settle_figures["settling_cpu_s"] = cpu_seconds() - before
    ops, rows, rejection, whole_noise = run_whole(corner)

    figures = {}
    model = {(c, code): channel.gate(code) for c, channel in channels.items() for code in decks.MAIN_CODES}
    transistors = {(c, code): float(ops[f"pin_{c}"][rows[code]]) for c in channels for code in decks.MAIN_CODES}
    error, (_, worst_code) = largest_error(model, transistors)
    figures["gate_error_mv"] = 1e3 * error
    figures["gate_error_code"] = worst_code

    model_rejection = {(c, code, at): channels[c].rejection_db(code, at) for (c, code, at) in rejection}
    error, (_, worst_code, worst_at) = largest_error(model_rejection, rejection)
    figures["rejection_error_db"] = error
    figures["rejection_error_code"] = worst_code
    figures["rejection_error_hz"] = worst_at

    model_noise = {}
    transistor_noise = {}
    for c, channel in channels.items():
        model_noise[c] = math.sqrt(noise_total(channel.noise_freq, sum(channel.noise(MID_CODE).values()),
                                               f"model noise of channel {c}"))
        transistor_noise[c] = math.sqrt(noise_total(*whole_noise[c], f"whole circuit's noise at gate_{c}"))
    error, _ = largest_relative_error(model_noise, transistor_noise)
    figures["noise_error_pct"] = 100 * error

    figures["iref_ua"] = 1e6 * checks["held_currents"]["idac_a"]
    figures["whole_iref_ua"] = 1e6 * float(np.min(ops["iref"]))
    for c, channel in channels.items():
        figures[f"lsb_{c}_mv"] = 1e3 * (channel.gate(FULL_SCALE) - channel.gate(0)) / FULL_SCALE
        figures[f"whole_lsb_{c}_mv"] = 1e3 * (ops[f"pin_{c}"][rows[FULL_SCALE]] - ops[f"pin_{c}"][rows[0]]) / FULL_SCALE
        figures[f"idac_{c}_ua"] = 1e6 * channel.i_dac

    channel = channels["a"]
    figures["supply_sensitivity_pct_per_v"] = checks["supply_sensitivity_pct_per_v"]
    figures["v_replica_mv"] = 1e3 * channel.replica()
    figures["r_unit_ohm"] = channel.r_unit
    figures["curvature_per_v"] = channel.curvature
    figures["offset_mid_mv"] = 1e3 * channel.buffer_offset(channel.tap(MID_CODE))
    checked = [channel.tap(code) for channel in channels.values() for code in decks.MAIN_CODES]
    figures["offset_level_distance_mv"] = 1e3 * min(float(np.min(np.abs(channel.offset_levels - tap))) for tap in checked)
    figures["filter_r_mohm"] = 1e-6 * checks["r_f"]
    figures["filter_c_pf"] = 1e12 * checks["c_f"]
    figures["across_leaves_ff"] = 1e15 * checks["carved"]["across_f"]
    linearity = [channel.linearity() for channel in channels.values()]
    figures["inl_lsb"] = max(float(np.max(np.abs(inl))) for _, inl, _ in linearity)
    figures["dnl_lsb"] = max(float(np.max(np.abs(dnl))) for _, _, dnl in linearity)
    figures["psrr_db"] = min(model_rejection[key] for key in model_rejection if key[1] == MID_CODE and key[2] == 1e6)
    figures["whole_psrr_db"] = min(rejection[key] for key in rejection if key[1] == MID_CODE and key[2] == 1e6)
    figures["rejection_1khz_db"] = min(model_rejection[key] for key in model_rejection if key[2] == 1e3)
    figures["whole_rejection_1khz_db"] = min(rejection[key] for key in rejection if key[2] == 1e3)
    figures["noise_uvrms"] = 1e6 * max(model_noise.values())
    figures["whole_noise_uvrms"] = 1e6 * max(transistor_noise.values())
    for name, value in channels["a"].noise_rms(MID_CODE).items():
        if name != "total":
            figures[f"noise_{name}_uvrms"] = 1e6 * value

    figures.update(settle_figures)

    for name, value in figures.items():
        if not math.isfinite(value):
            raise ModelError(f"{name} is {value}")
    write_outputs(corner, channels, checks, ops, rows, model_rejection, rejection, model_noise, transistor_noise, figures)
    return figures


def main():
    try:
        corner = Corner(os.environ)
        figures = evaluate(corner)
    except (ModelError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    figures["cpu_s"] = cpu_seconds()
    print(STARTUP_NOTE)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
