import json
import math
import os

import numpy as np
import pytest

from model import Channel, ModelError, code_bits, unit_sigma
from model import bench, carve, decks, fit, report, settling
from model.channel import replica_curve
from model.spice import check_log, read_table

FREQ = np.logspace(2, 8, 61)
NOISE_FREQ = np.logspace(3, 7, 81)


with open(os.path.join(bench.ROOT, "spice", "lerbias.spice")) as handle:
    TOP = carve.top_core(handle.read(), decks.OUTPUTS)


def flat(value, freq=FREQ):
    return np.full(len(freq), value, dtype=complex)


def leaf_tables(**changes):
    """Small-signal tables of a quiet channel: unity buffer, filter pole at 1 kHz, no coupling."""
    string_z = {code: flat(code * 500.0 + 4000.0) for code in decks.AC_CODES}
    dac = {code: {"tap_supply": flat(0.0), "top_supply": flat(0.0), "tap_current": string_z[code],
                  "top_current": flat(64 * 500.0 + 4000.0), "tap_impedance": flat(0.0)} for code in decks.AC_CODES}
    buffer = {code: {"gain": flat(1.0), "supply": flat(0.0), "input_admittance": flat(0.0),
                     "input_supply": flat(0.0), "bias_gain": flat(0.0), "bias_node_impedance": flat(0.0),
                     "bias_node_supply": flat(0.0), "output_impedance": flat(0.0), "gate_supply": flat(0.0),
                     "gate_input": flat(0.0)} for code in decks.AC_CODES}
    filter_ = {"response": 1.0 / (1.0 + 1j * FREQ / 1e3), "supply": flat(0.0), "input_admittance": flat(0.0),
               "input_supply": flat(0.0), "output_impedance": flat(0.0)}
    mirror = {"idac_supply": flat(0.0), "idac_admittance": flat(0.0), "ibias_supply": flat(0.0),
              "ibias_admittance": flat(0.0)}
    quiet = np.zeros(len(NOISE_FREQ))
    noise = {"dac": quiet, "buffer": quiet, "filter": quiet, "idac": quiet, "ibias": quiet}
    tables = {"dac": dac, "buffer": buffer, "filter": filter_, "mirror": mirror, "noise_sources": noise}
    for name, value in changes.items():
        tables[name] = value
    return tables


def make_channel(**changes):
    """A hand-sized channel: 10 uA through 500 Ohm units on a 0.6 V replica, 0.25 mV offset."""
    tables = leaf_tables(**{key: changes.pop(key) for key in list(changes) if key in
                            ("dac", "buffer", "filter", "mirror", "noise_sources")})
    values = dict(
        name="a", temp_c=27.0, i_dac=10e-6, i_bias=5e-6,
        replica_currents=[8e-6, 10e-6, 12e-6], replica_volts=[0.592, 0.6, 0.608],
        r_unit=500.0, curvature=0.0,
        offset_levels=np.array([0.3, 1.3]), offset_values=np.array([0.25e-3, 0.25e-3]),
        drop_levels=np.array([0.3, 1.3]), drop_values=np.array([0.0, 0.0]),
        ac_freq=FREQ, noise_freq=NOISE_FREQ, **tables)
    values.update(changes)
    return Channel(**values)


# CODE PINS

def test_code_bits_msb_first():
    assert code_bits(45) == (1, 0, 1, 1, 0, 1)
    assert code_bits(1) == (0, 0, 0, 0, 0, 1)
    assert code_bits(32) == (1, 0, 0, 0, 0, 0)
    assert code_bits(63) == (1, 1, 1, 1, 1, 1)


def test_code_lines_drive_each_bit_source():
    lines = decks.code_lines(45, ["vcode_a"]).splitlines()
    assert lines[0] == "let level = const.high"
    driven = dict(line.split(" dc = ") for line in lines[1:])
    assert driven == {"alter vcode_a0": "$&level", "alter vcode_a1": "0", "alter vcode_a2": "$&level",
                      "alter vcode_a3": "$&level", "alter vcode_a4": "0", "alter vcode_a5": "$&level"}


def test_high_code_pins_follow_the_supply_and_low_ones_do_not():
    lines = decks.follow_lines(45, ["vcode"]).splitlines()
    assert dict(line.split(" = ") for line in lines) == {
        "alter @vcode0[acmag]": "1", "alter @vcode1[acmag]": "0", "alter @vcode2[acmag]": "1",
        "alter @vcode3[acmag]": "1", "alter @vcode4[acmag]": "0", "alter @vcode5[acmag]": "1"}
    assert all(line.endswith("= 0") for line in decks.follow_lines(45, ["vcode"], on=False).splitlines())


@pytest.mark.parametrize("code", [-1, 64, 2.0, True, "5"])
def test_bad_code_raises(code):
    with pytest.raises(ValueError):
        code_bits(code)


# DC TRANSFER

def test_gate_at_code_45_by_hand():
    channel = make_channel()
    # 0.6 + 45 x 10 uA x 500 Ohm, then 0.25 mV of offset
    assert channel.tap(45) == pytest.approx(0.825, abs=1e-9)
    assert channel.gate(45) == pytest.approx(0.82525, abs=1e-9)
    assert channel.gate(0) == pytest.approx(0.60025, abs=1e-9)


def test_replica_is_the_quadratic_through_its_three_reads():
    # V = 0.5 + 5000 I + 1e8 I^2 at 8, 10 and 12 uA
    currents = [8e-6, 10e-6, 12e-6]
    volts = [0.5 + 5000 * i + 1e8 * i * i for i in currents]
    channel = make_channel(i_dac=11e-6, replica_currents=currents, replica_volts=volts)
    assert channel.replica() == pytest.approx(0.5 + 0.055 + 1e8 * 121e-12, abs=1e-12)
    with pytest.raises(ValueError):
        replica_curve(currents[:2], volts[:2])
    with pytest.raises(ValueError):
        replica_curve(currents, volts[::-1])


def test_string_current_sets_the_step_and_offset_follows_the_tap():
    # Offset rises 2 mV per volt of tap: 0 at 0.3 V, 2 mV at 1.3 V
    channel = make_channel(i_dac=11e-6, replica_currents=[9e-6, 11e-6, 13e-6], replica_volts=[0.59, 0.6, 0.61],
                           offset_levels=np.array([0.3, 1.3]), offset_values=np.array([0.0, 2e-3]))
    tap = 0.6 + 45 * 5.5e-3
    assert channel.tap(45) == pytest.approx(tap, abs=1e-9)
    assert channel.gate(45) == pytest.approx(tap + 2e-3 * (tap - 0.3), abs=1e-9)


def test_filter_drop_adds_at_the_buffer_output():
    channel = make_channel(drop_values=np.array([-1e-3, -1e-3]))
    assert channel.gate(0) == pytest.approx(0.60025 - 1e-3, abs=1e-9)


def test_levels_outside_the_buffer_sweep_are_refused():
    channel = make_channel(offset_levels=np.array([0.3, 0.7]), offset_values=np.array([0.0, 0.0]))
    assert channel.gate(0) == pytest.approx(0.6)
    with pytest.raises(ValueError):
        channel.gate(63)


def test_linearity_of_a_bowed_string():
    channel = make_channel(curvature=0.1)
    lsb, inl, dnl = channel.linearity()
    assert lsb == pytest.approx((channel.gate(63) - channel.gate(0)) / 63)
    assert inl[0] == pytest.approx(0.0, abs=1e-12) and inl[63] == pytest.approx(0.0, abs=1e-12)
    # c s (k^2 - 63 k) / (1 + 63 c s) at k = 31, with s = 5 mV and c = 0.1/V
    expected_mid = 0.1 * 5e-3 * (31 * 31 - 63 * 31) / (1 + 0.1 * 5e-3 * 63)
    assert inl[31] == pytest.approx(expected_mid, rel=1e-3)
    assert inl[31] < 0
    assert dnl[1] < 0 < dnl[63]


def test_unit_sigma_from_kit_coefficients():
    head = 345.83 / (2.85 + 0.1558)
    expected = math.hypot(2.06e-2 / math.sqrt(2.85 * 3.13) * (500 - head), 6.3e-2 / math.sqrt(2.85) * head) / 500
    assert unit_sigma(500.0) == pytest.approx(expected)
    assert 0.009 < expected < 0.012


# SMALL SIGNAL

def test_supply_gain_adds_current_through_string():
    tables = leaf_tables()
    for code in decks.AC_CODES:
        tables["buffer"][code]["supply"] = flat(1e-3)
    channel = make_channel(mirror=dict(tables["mirror"], idac_supply=flat(1e-7)), buffer=tables["buffer"])
    gain = channel.supply_gain(63)
    # at 100 Hz, a tenth of the pole: (1e-3 + 1e-7 A/V x (63 x 500 + 4000) Ohm) / (1 + 0.1 j)
    assert abs(gain[0]) == pytest.approx((1e-3 + 1e-7 * 35500) / abs(1 + 0.1j), rel=1e-6)
    assert channel.rejection_db(63, 100.0) == pytest.approx(-20 * math.log10((1e-3 + 3.55e-3) / abs(1 + 0.1j)), abs=1e-4)
    with pytest.raises(ValueError):
        channel.supply_gain(45)


def test_buffer_input_loads_the_tap_and_mirror_admittance_loads_the_string():
    tables = leaf_tables()
    for code in decks.AC_CODES:
        tables["dac"][code]["tap_impedance"] = flat(10e3)
        tables["buffer"][code]["input_admittance"] = flat(1e-4)
    mirror = dict(tables["mirror"], idac_supply=flat(1e-7), idac_admittance=flat(1.0 / 36000.0))
    channel = make_channel(mirror=mirror, dac=tables["dac"], buffer=tables["buffer"])
    # the mirror's current splits equally into its own admittance and the 36 kOhm string top,
    # and the tap halves across 10 kOhm into 100 uS
    expected = 1e-7 / 2 * 35500 / 2 / abs(1 + 0.1j)
    assert abs(channel.supply_gain(63)[0]) == pytest.approx(expected, rel=1e-6)


def test_buffer_coupling_into_the_gate_net():
    tables = leaf_tables()
    for code in decks.AC_CODES:
        tables["buffer"][code]["gate_supply"] = flat(1e-9)
    filter_ = dict(tables["filter"], output_impedance=flat(2e3))
    channel = make_channel(buffer=tables["buffer"], filter=filter_)
    assert abs(channel.supply_gain(0)[-1]) == pytest.approx(2e-6, rel=1e-3)


def test_reference_noise_reaches_gate_through_string():
    current = np.full(len(NOISE_FREQ), 1e-24)
    sources = dict(leaf_tables()["noise_sources"], idac=current)
    channel = make_channel(noise_sources=sources)
    density = channel.noise(32)["reference_mirror"]
    filter2 = 1.0 / (1.0 + (NOISE_FREQ / 1e3) ** 2)
    assert density == pytest.approx(filter2 * 1e-24 * (32 * 500 + 4000) ** 2, rel=1e-3)


def test_filter_noise_adds_unfiltered_and_buffer_noise_through_the_filter():
    white = np.full(len(NOISE_FREQ), 1e-16)
    sources = dict(leaf_tables()["noise_sources"], filter=white, buffer=4 * white)
    channel = make_channel(noise_sources=sources)
    parts = channel.noise(32)
    assert parts["filter"] == pytest.approx(white)
    assert parts["buffer"] == pytest.approx(4 * white / (1.0 + (NOISE_FREQ / 1e3) ** 2), rel=1e-3)
    rms = channel.noise_rms(32)
    assert rms["total"] == pytest.approx(math.hypot(rms["filter"], rms["buffer"]))


def test_storage_round_trip_and_nan():
    channel = make_channel(curvature=0.05)
    again = Channel.from_dict(json.loads(json.dumps(channel.to_dict())))
    assert again.gate(45) == channel.gate(45)
    assert np.allclose(again.supply_gain(32), channel.supply_gain(32))
    stored = channel.to_dict()
    stored["r_unit"] = float("nan")
    with pytest.raises(ValueError):
        Channel.from_dict(stored)
    del stored["r_unit"]
    with pytest.raises(ValueError):
        Channel.from_dict(stored)
    stored = channel.to_dict()
    stored["dac"]["32"]["tap_current"]["re"][3] = float("nan")
    with pytest.raises(ValueError):
        Channel.from_dict(stored)


# FITS

def test_string_fit_recovers_step_and_bow():
    units = np.arange(65)
    levels = 0.55 + 5e-3 * units + 0.2 * (5e-3 * units) ** 2
    v0, step, curvature, residual = fit.fit_string(levels[:64], levels[64])
    assert (v0, step, curvature) == pytest.approx((0.55, 5e-3, 0.2), rel=1e-6)
    assert residual < 1e-12
    with pytest.raises(ModelError):
        fit.fit_string(levels[:64][::-1], levels[0] - 5e-3)


def test_offset_curve():
    inputs = np.linspace(0.3, 1.2, 10)
    levels, offsets = fit.offset_curve(inputs, inputs + 1e-3 - 2e-3 * inputs)
    assert offsets == pytest.approx(1e-3 - 2e-3 * inputs)
    with pytest.raises(ModelError):
        fit.offset_curve(inputs[:2], inputs[:2])
    with pytest.raises(ModelError):
        fit.offset_curve(inputs[::-1], inputs)


def test_pole_frequency():
    assert fit.pole_frequency(FREQ, 1 / (1 + 1j * FREQ / 933.0)) == pytest.approx(933.0, rel=0.01)
    with pytest.raises(ModelError):
        fit.pole_frequency(FREQ, flat(1.0))


def test_solved_current_meets_the_string():
    volts = np.linspace(0, 1.8, 181)
    amps = 10e-6 - 10e-9 * volts
    current = fit.solve_current(volts, amps, lambda i: 0.55 + 64 * 500 * i)
    assert current == pytest.approx(10e-6 - 10e-9 * (0.55 + 64 * 500 * current), rel=1e-9)
    with pytest.raises(ModelError):
        fit.solve_current(volts, np.zeros(181), lambda i: 0.5)


# COMPARISON

@pytest.mark.parametrize("order", [1, -1])
def test_largest_error_either_order(order):
    model = {("a", 0): 0.5, ("b", 45): 0.8}
    transistors = {("a", 0): 0.5 + order * 1e-3, ("b", 45): 0.8 - order * 3e-3}
    error, where = bench.largest_error(model, transistors)
    assert error == pytest.approx(3e-3) and where == ("b", 45)
    swapped = {("a", 0): 0.5 + order * 3e-3, ("b", 45): 0.8 - order * 1e-3}
    error, where = bench.largest_error(model, swapped)
    assert error == pytest.approx(3e-3) and where == ("a", 0)


def test_largest_error_needs_the_same_codes():
    with pytest.raises(ModelError):
        bench.largest_error({("a", 0): 0.5, ("a", 9): 0.55}, {("a", 0): 0.5})


@pytest.mark.parametrize("order", [1, -1])
def test_largest_relative_error_either_order(order):
    transistors = {"a": 10e-6, "b": 8e-6, "c": 9e-6}
    model = {"a": 10e-6 * (1 + order * 0.05), "b": 8e-6 * (1 - order * 0.15), "c": 9e-6}
    error, where = bench.largest_relative_error(model, transistors)
    assert error == pytest.approx(0.15) and where == "b"
    with pytest.raises(ModelError):
        bench.largest_relative_error(model, dict(transistors, c=0.0))


def test_worst_picks_largest_magnitude_in_either_order():
    assert report.worst({"a": np.array([0.1, -0.3]), "b": np.array([0.2])}) == pytest.approx(-0.3)
    assert report.worst({"a": np.array([0.2]), "b": np.array([0.1, -0.3])}) == pytest.approx(-0.3)
    assert report.worst({"a": np.array([0.4]), "b": np.array([0.1, -0.3])}) == pytest.approx(0.4)


def test_rows_by_code_needs_every_code():
    with pytest.raises(ModelError):
        bench.rows_by_code({"code": np.array([0.0, 9.0])}, (0, 9, 18))


def test_rows_by_code_takes_codes_read_from_the_pins():
    rows = bench.rows_by_code({"code": np.array([63.0, 0.004, 9.0])}, (0, 9, 63))
    assert rows == {63: 0, 0: 1, 9: 2}


@pytest.mark.parametrize("codes", [[0.0, 9.0, 9.0, 18.0], [0.0, 9.0, 18.0, 0.0], [0.0, 9.0, 13.5, 18.0]])
def test_rows_by_code_refuses_a_repeated_or_broken_code(codes):
    with pytest.raises(ModelError):
        bench.rows_by_code({"code": np.array(codes)}, (0, 9, 18))


def test_rows_by_code_refuses_channels_at_different_codes():
    table = {"code_a": np.array([0.0, 9.0]), "code_b": np.array([0.0, 18.0])}
    with pytest.raises(ModelError):
        bench.rows_by_code(table, (0, 9), ("code_a", "code_b"))


def test_noise_total_over_its_band_and_refused_when_not_positive():
    freq = np.logspace(2, 8, 121)
    assert bench.noise_total(freq, np.full(121, 1e-16), "bench") == pytest.approx(1e-16 * (10e6 - 1e3), rel=1e-9)
    with pytest.raises(ModelError):
        bench.noise_total(freq, np.zeros(121), "bench")
    with pytest.raises(ModelError):
        bench.noise_total(freq, np.full(121, -1e-16), "bench")


# OPERATING POINTS

@pytest.mark.parametrize("iref", [0.5e-6, 0.0, -2e-6, float("nan")])
def test_reference_below_the_running_current_is_refused(iref):
    with pytest.raises(ModelError):
        bench.reference_running(iref, "bench")


def test_running_reference_passes():
    bench.reference_running(1.5e-6, "bench")
    bench.reference_running(10e-6, "bench")


# LEAF READS

class FakeCorner:
    """Stands in for a corner whose decks have already written their data files."""

    def __init__(self, folder):
        self.folder = str(folder)
        self.header = "header.spice"
        self.netlist = "netlist.spice"
        self.vdd = 1.8
        self.temp_c = 27.0

    def path(self, name):
        return os.path.join(self.folder, name)

    def run(self, name, text):
        pass


def write_table(path, header, rows):
    path.write_text(" ".join(header) + "\n" + "".join(" ".join(f"{v:.9e}" for v in row) + "\n" for row in rows))


def write_complex(path, names, freq=FREQ, value=1e-3):
    header = ["frequency"] + [f"{name}_{part}" for name in names for part in ("re", "im")]
    write_table(path, header, [[f] + [value, 0.0] * len(names) for f in freq])


def write_noise(path, density=1e-8, freq=NOISE_FREQ):
    write_table(path, ["frequency", "onoise_spectrum"], [[f, density] for f in freq])


def mirror_sweep_files(folder, iref=10e-6):
    volts = np.arange(0.2, 1.6, 0.01)
    write_table(folder / "mirror_sweep.dat", ["v-sweep"] + list(decks.OUTPUTS),
                [[v] + [iref - 7e-9 * v] * len(decks.OUTPUTS) for v in volts])


def mirror_small_signal_files(folder, iref=10e-6):
    write_table(folder / "mirror_hold.dat", list(decks.OUTPUTS), [[iref] * len(decks.OUTPUTS)])
    write_complex(folder / "mirror_supply.dat", decks.OUTPUTS)
    write_complex(folder / "mirror_admittance.dat", decks.OUTPUTS)
    for name in decks.OUTPUTS:
        write_noise(folder / f"mirror_noise_{name}.dat", 1e-13)


def replica_files(folder, rows=3):
    write_table(folder / "replica.dat", ["scale", "irep", "vgs"],
                [[0.0, ratio * 1e-5, 0.5 + 0.04 * ratio] for ratio in (0.8, 1.0, 1.2)[:rows]])


def dac_files(folder, currents=(1e-5, 1.05e-5)):
    taps = [f"t{k}" for k in range(64)]
    write_table(folder / "dac_string.dat", ["scale", "code", "istring", "top"] + taps,
                [[0.0, 0.0, i, 0.55 + 64 * 500 * i] + [0.55 + 500 * i * k for k in range(64)] for i in currents])
    for code in decks.AC_CODES:
        write_table(folder / f"dac_op_{code}.dat", ["scale", "code", "top", "tap"], [[0.0, code, 0.87, 0.55 + 5e-3 * code]])
        write_complex(folder / f"dac_supply_{code}.dat", ["tap", "top"])
        write_complex(folder / f"dac_current_{code}.dat", ["tap", "top"], value=2e4)
        write_complex(folder / f"dac_output_{code}.dat", ["tap"], value=1e4)
    write_noise(folder / "dac_noise.dat")


BUFFER_LEVELS = (0.55, 0.71, 0.865)


def buffer_files(folder, levels=BUFFER_LEVELS):
    inputs = np.arange(0.2, 1.3, 0.01)
    write_table(folder / "buffer_offset.dat", ["v-sweep", "out", "bias"], [[v, v - 2e-4, 0.56] for v in inputs])
    for index, level in enumerate(levels):
        write_table(folder / f"buffer_op_{index}.dat", ["scale", "tap", "out", "bias"], [[0.0, level, level - 2e-4, 0.56]])
        write_complex(folder / f"buffer_supply_{index}.dat", ["out", "bias", "input", "gate"])
        write_complex(folder / f"buffer_input_{index}.dat", ["out", "input", "gate"], value=1.0)
        write_complex(folder / f"buffer_bias_{index}.dat", ["out", "bias"])
        write_complex(folder / f"buffer_output_{index}.dat", ["out"])
        write_noise(folder / f"buffer_noise_{index}.dat")


def filter_files(folder):
    write_table(folder / "filter_drop.dat", ["scale", "level", "drop"], [[0.0, level, 0.0] for level in bench.filter_levels(1.8)])
    write_table(folder / "filter_resistor.dat", ["scale", "shift"], [[0.0, 0.04]])
    write_complex(folder / "filter_supply.dat", ["gate", "input"], value=1e-5)
    header = ["frequency", "gate_re", "gate_im", "input_re", "input_im"]
    response = 1 / (1 + 1j * FREQ / 1e3)
    write_table(folder / "filter_response.dat", header,
                [[f, r.real, r.imag, 1e-7, 0.0] for f, r in zip(FREQ, response)])
    write_complex(folder / "filter_output.dat", ["gate"], value=4e3)
    write_noise(folder / "filter_noise.dat")


def whole_files(folder, irefs=(10e-6,) * 8, ac_irefs=(10e-6,) * 3):
    names = ["scale", "code_a", "code_b", "code_c", "iref"] + [f"{kind}_{c}" for c in "abc" for kind in ("tap", "pin")]
    write_table(folder / "whole_ops.dat", names,
                [[0.0, code, code, code, iref] + [0.55 + 5e-3 * code] * 6 for code, iref in zip(decks.MAIN_CODES, irefs)])
    write_table(folder / "whole_ac_ops.dat", ["scale", "code_a", "code_b", "code_c", "iref"],
                [[0.0, code, code, code, iref] for code, iref in zip(decks.AC_CODES, ac_irefs)])
    for code in decks.AC_CODES:
        write_complex(folder / f"whole_ac_{code}.dat", ["pin_a", "pin_b", "pin_c"], freq=np.array([1e3, 1e4, 1e5, 1e6]))
    for c in "abc":
        write_noise(folder / f"whole_noise_{c}.dat")


LEAVES = {
    "mirror_sweep": (mirror_sweep_files, lambda corner: bench.reference_mirror_sweep(corner, 200.0, TOP), "mirror_sweep.dat"),
    "mirror_small_signal": (mirror_small_signal_files,
                            lambda corner: bench.reference_mirror_small_signal(
                                corner, 200.0, TOP, {name: 0.8 for name in decks.OUTPUTS}, FREQ), "mirror_supply.dat"),
    "replica": (replica_files, lambda corner: bench.replica_read(corner, 1e-5), "replica.dat"),
    "dac": (dac_files, lambda corner: bench.dac_read(corner, [f"xdac_t[{k}]" for k in range(64)], (1e-5, 1.05e-5)),
            "dac_string.dat"),
    "buffer": (buffer_files, lambda corner: bench.buffer_read(corner, 5e-6, BUFFER_LEVELS), "buffer_supply_1.dat"),
    "filter": (filter_files, bench.filter_read, "filter_response.dat"),
    "whole": (whole_files, bench.run_whole, "whole_ops.dat"),
    "bypass": (lambda folder: bypass_files(folder), lambda corner: bench.bypass_read(corner, [0.55, 0.71, 0.86]),
               "bypass.dat"),
    "buffer_sink": (lambda folder: sink_files(folder), lambda corner: bench.buffer_sink_read(corner, 5e-6, (0.55, 0.86)),
                    "buffer_sink.dat"),
    "startup": (lambda folder: startup_files(folder),
                lambda corner: bench.startup_read(corner, 200.0, TOP, {name: 0.8 for name in decks.OUTPUTS}, HELD),
                "startup_enable.dat"),
}


@pytest.mark.parametrize("leaf", sorted(LEAVES))
def test_leaf_read_of_good_tables_passes(tmp_path, leaf):
    write, read, _ = LEAVES[leaf]
    write(tmp_path)
    read(FakeCorner(tmp_path))


def spoil(path, how):
    lines = path.read_text().splitlines()
    fields = lines[-1].split()
    if how == "missing":
        path.unlink()
    elif how == "garbled":
        fields[-1] = "0.5x"
        lines[-1] = " ".join(fields)
    elif how == "nan":
        fields[-1] = "nan"
        lines[-1] = " ".join(fields)
    elif how == "short":
        lines[-1] = " ".join(fields[:-1])
    elif how == "no rows":
        lines = lines[:1]
    if how != "missing":
        path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("how", ["missing", "garbled", "nan", "short", "no rows"])
@pytest.mark.parametrize("leaf", sorted(LEAVES))
def test_leaf_read_refuses_a_spoilt_table(tmp_path, leaf, how):
    write, read, name = LEAVES[leaf]
    write(tmp_path)
    spoil(tmp_path / name, how)
    with pytest.raises(ModelError):
        read(FakeCorner(tmp_path))


def test_replica_needs_all_three_currents(tmp_path):
    replica_files(tmp_path, rows=2)
    with pytest.raises(ModelError):
        bench.replica_read(FakeCorner(tmp_path), 1e-5)


def test_dac_needs_the_string_at_both_currents(tmp_path):
    dac_files(tmp_path, currents=(1e-5,))
    with pytest.raises(ModelError):
        bench.dac_read(FakeCorner(tmp_path), [f"xdac_t[{k}]" for k in range(64)], (1e-5, 1.05e-5))


def test_mirror_sweep_refuses_a_dead_reference(tmp_path):
    mirror_sweep_files(tmp_path, iref=0.3e-6)
    with pytest.raises(ModelError):
        bench.reference_mirror_sweep(FakeCorner(tmp_path), 200.0, TOP)


def test_mirror_hold_refuses_a_dead_reference(tmp_path):
    mirror_small_signal_files(tmp_path, iref=0.3e-6)
    with pytest.raises(ModelError):
        bench.reference_mirror_small_signal(FakeCorner(tmp_path), 200.0, TOP, {name: 0.8 for name in decks.OUTPUTS}, FREQ)


def test_leaf_noise_that_is_not_positive_is_refused(tmp_path):
    filter_files(tmp_path)
    write_noise(tmp_path / "filter_noise.dat", 0.0)
    with pytest.raises(ModelError):
        bench.filter_read(FakeCorner(tmp_path))


def test_buffer_input_that_missed_its_level_is_refused(tmp_path):
    buffer_files(tmp_path)
    with pytest.raises(ModelError):
        bench.buffer_read(FakeCorner(tmp_path), 5e-6, (0.55, 0.72, 0.865))


@pytest.mark.parametrize("dead", [0, 7])
def test_whole_circuit_refuses_a_dead_reference_at_any_code(tmp_path, dead):
    irefs = [10e-6] * 8
    irefs[dead] = 0.5e-6
    whole_files(tmp_path, irefs=irefs)
    with pytest.raises(ModelError):
        bench.run_whole(FakeCorner(tmp_path))


def test_whole_circuit_refuses_a_dead_reference_before_its_ac(tmp_path):
    whole_files(tmp_path, ac_irefs=(10e-6, 0.2e-6, 10e-6))
    with pytest.raises(ModelError):
        bench.run_whole(FakeCorner(tmp_path))


def test_whole_circuit_noise_that_is_not_positive_is_refused(tmp_path):
    whole_files(tmp_path)
    write_noise(tmp_path / "whole_noise_b.dat", 0.0)
    with pytest.raises(ModelError):
        bench.run_whole(FakeCorner(tmp_path))


def test_filter_needs_every_level(tmp_path):
    filter_files(tmp_path)
    lines = (tmp_path / "filter_drop.dat").read_text().splitlines()
    (tmp_path / "filter_drop.dat").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(ModelError):
        bench.filter_read(FakeCorner(tmp_path))


def test_leaf_sweeps_follow_the_supply():
    assert bench.offset_sweep(1.62) == (0.2, 1.32, 0.01)
    assert bench.filter_levels(1.8) == pytest.approx((0.3, 0.5, 0.7, 0.9, 1.1, 1.3, 1.5))


def test_filter_reads_its_resistor_and_capacitor(tmp_path):
    filter_files(tmp_path)
    _, _, r_f, c_f, *_ = bench.filter_read(FakeCorner(tmp_path))
    assert r_f == pytest.approx(4e6)
    assert c_f == pytest.approx(1 / (2 * math.pi * 4e6 * 1e3), rel=0.02)


# DECKS

@pytest.mark.parametrize("text", [decks.whole(FakeCorner("."), bench.ROOT),
                                  decks.dac(FakeCorner("."), bench.ROOT, [f"xdac_t[{k}]" for k in range(64)], (1e-5, 1.05e-5))])
def test_every_operating_point_starts_with_no_plots(text):
    lines = text.splitlines()
    ops = [k for k, line in enumerate(lines) if line == "op"]
    assert len(ops) >= 5
    for k in ops:
        assert lines[k - 1] == "destroy all"
        assert lines[k + 1].startswith("let code = (1 * v(code")


def test_no_deck_names_a_net_inside_the_reference_or_mirror():
    corner = FakeCorner(".")
    texts = [decks.mirror_sweep(corner, bench.ROOT, 200.0, TOP, 0.2, 1.6, 0.01),
             decks.mirror_small_signal(corner, bench.ROOT, 200.0, TOP, {name: 0.8 for name in decks.OUTPUTS}),
             decks.whole(corner, bench.ROOT)]
    for text in texts:
        body = "\n".join(line for line in text.splitlines() if not line.lower().startswith(".nodeset"))
        assert "xcore." not in body and "xref." not in body and "xmirror." not in body and "@m" not in body


def test_no_leaf_deck_simulates_the_channel_or_the_top_level():
    corner = FakeCorner(".")
    texts = [decks.dac(corner, bench.ROOT, [f"xdac_t[{k}]" for k in range(64)], (1e-5, 1.05e-5)),
             decks.replica(corner, (8e-6, 1e-5, 1.2e-5)),
             decks.buffer(corner, bench.ROOT, 5e-6, (0.2, 1.3, 0.01), BUFFER_LEVELS),
             decks.filter_deck(corner, bench.ROOT, (0.5, 0.7), 1e-8),
             decks.mirror_sweep(corner, bench.ROOT, 200.0, TOP, 0.2, 1.6, 0.01)]
    for text in texts:
        instances = [line.split()[-1] for line in text.splitlines() if line.lower().startswith("x")]
        assert "lerbias_channel" not in instances and "lerbias" not in instances


# CARVING THE EXTRACTED CHANNEL

FLAT = """* extracted
.subckt lerbias_channel VDD VSS en fast idac ibias code[5] code[4] code[3] code[2] code[1] code[0] gate
X0 xdac_t[0] xdac_t[0] VSS VSS sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33
+ as=0.66 ps=4.33 w=4 l=0.15
X1 VSS xdac_t[0] xdac_t[0] VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X2 xdac_t[1] xdac_t[0] VSS sky130_fd_pr__res_high_po_2p85 l=3.13
X3 idac xdac_t[1] VSS sky130_fd_pr__res_high_po_2p85 l=3.13
X4 tap code[0] xdac_t[1] VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
X5 xbuffer_first tap xbuffer_tail VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4
X6 out xbuffer_first VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2
X7 VSS ibias out VSS sky130_fd_pr__nfet_01v8 w=10 l=2
X8 gate net_1 VSS sky130_fd_pr__res_high_po_0p35 l=250
X9 net_1 out VSS sky130_fd_pr__res_high_po_0p35 l=250
X10 gate VSS sky130_fd_pr__cap_mim_m3_1 l=25 w=25
X11 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2
X12 net_3 fast VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
X13 net_3 fast VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
X14 VSS fast sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 pj=1.8
X15 out fast net_2 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15
X16 net_2 net_3 out VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35
X17 gate net_2 VSS sky130_fd_pr__res_high_po_1p00 l=28
Cw0 VDD gate 1.1e-15
Cw1 gate xbuffer_first 2e-15
Cw2 xdac_t[1] xbuffer_tail 3e-15
Cw3 net_1 VSS 1e-15
Cw4 tap en 1e-16
Cw5 net_2 VSS 2e-15
Cw6 fast code[0] 1e-16
.ends lerbias_channel
"""


def test_flat_channel_splits_by_leaf():
    placed, across = carve.split_flat(carve.subcircuits(FLAT)["lerbias_channel"][1])
    names = {leaf: [line.split()[0] for line in lines] for leaf, lines in placed.items()}
    assert sorted(names["dac"]) == ["Cw2", "X0", "X1", "X2", "X3", "X4"]
    assert sorted(names["buffer"]) == ["Cw1", "Cw4", "X11", "X5", "X6", "X7"]
    assert sorted(names["filter"]) == ["Cw0", "Cw3", "X10", "X8", "X9"]
    assert sorted(names["bypass"]) == ["Cw5", "Cw6", "X12", "X13", "X14", "X15", "X16", "X17"]
    assert across == pytest.approx(3e-15)
    grounded = [line for line in placed["dac"] if line.startswith("Cw2")][0]
    assert grounded.split()[1:3] == ["xdac_t[1]", "VSS"]


def test_flat_replica_takes_both_orientations():
    text, taps, summary = carve.leaves(FLAT.replace("X3 idac", "X3 idac").replace(
        "xdac_t[1] xdac_t[0] VSS sky130_fd_pr__res_high_po_2p85", "xdac_t[1] xdac_t[0] VSS sky130_fd_pr__res_high_po_2p85"),
        tap_count=2)
    assert summary["replica_devices"] == 2
    replica = text[text.index(".subckt model_replica"):]
    assert "X0 t0 t0 VSS VSS" in replica and "X1 VSS t0 t0 VSS" in replica
    assert taps == ["xdac_t[0]", "xdac_t[1]"]


@pytest.mark.parametrize("order", [1, -1])
def test_bypass_resistor_on_an_unnamed_net_is_not_taken_for_r_f(order):
    # RB and R_f's last strip both join the gate to a net with no name; the switch claims RB's
    lines = carve.subcircuits(FLAT)["lerbias_channel"][1][::order]
    placed, _ = carve.split_flat(lines)
    assert any(line.startswith("X17 ") for line in placed["bypass"])
    assert any(line.startswith("X8 ") for line in placed["filter"])
    assert not any(line.startswith("X17 ") for line in placed["filter"])


def test_named_bypass_nets_place_by_their_prefix():
    named = FLAT.replace("net_2", "xbypass_mid").replace("net_3", "xbypass_fast_n")
    placed, _ = carve.split_flat(carve.subcircuits(named)["lerbias_channel"][1])
    assert sorted(line.split()[0] for line in placed["bypass"]) == ["Cw5", "Cw6", "X12", "X13", "X14", "X15",
                                                                    "X16", "X17"]


def test_flat_channel_without_a_bypass_is_refused():
    lines = [line for line in FLAT.splitlines()
             if not line.startswith(("X12", "X13", "X14", "X15", "X16", "X17", "Cw5", "Cw6"))]
    with pytest.raises(ModelError, match="bypass"):
        carve.leaves("\n".join(lines) + "\n", tap_count=2)


def test_device_across_two_leaves_is_refused():
    bad = FLAT.replace("X6 out xbuffer_first", "X6 xdac_t[1] xbuffer_first")
    with pytest.raises(ModelError):
        carve.split_flat(carve.subcircuits(bad)["lerbias_channel"][1])


def test_channel_with_other_ports_is_refused():
    with pytest.raises(ModelError):
        carve.leaves(FLAT.replace("code[0] gate", "code[0] gate_pin"))
    with pytest.raises(ModelError):
        carve.leaves(FLAT.replace("en fast idac", "en idac"))
    with pytest.raises(ModelError):
        carve.leaves("* nothing\n")


HIERARCHICAL = """.subckt lerbias_channel VDD VSS en fast idac ibias code[5] code[4] code[3] code[2] code[1] code[0] gate
xdac VDD VSS idac code[5] code[4] code[3] code[2] code[1] code[0] tap lerbias_dac
xbuffer VDD VSS en ibias tap out out lerbias_buffer
xfilter out gate VSS lerbias_filter
xbypass VDD VSS fast out gate lerbias_bypass
.ends lerbias_channel
.subckt lerbias_dac VDD VSS idac code[5] code[4] code[3] code[2] code[1] code[0] tap
XMREP t[0] t[0] VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=96 nf=24 ad='int((nf+1)/2) * W/nf * 0.29'
.ends
.subckt lerbias_buffer VDD VSS en ibias inp inn out
.ends
.subckt lerbias_filter in gate VSS
.ends
.subckt lerbias_bypass VDD VSS fast in gate
.ends
"""


def test_hierarchical_channel_wraps_its_leaves():
    leaves_text, taps, summary = carve.leaves(HIERARCHICAL)
    assert summary["netlist"] == "hierarchical"
    assert "xbuffer VDD VSS en ibias tap out out lerbias_buffer" in leaves_text
    assert "XMREP t0 t0 VSS VSS sky130_fd_pr__nfet_01v8" in leaves_text
    assert taps[5] == "xdac.t[5]"
    bypass = leaves_text[leaves_text.index(".subckt model_bypass"):]
    assert bypass.splitlines()[0] == ".subckt model_bypass " + " ".join(carve.LEAF_PORTS)
    assert bypass.splitlines()[1] == "xbypass VDD VSS fast out gate lerbias_bypass"


def test_hierarchical_channel_without_its_bypass_is_refused():
    without = HIERARCHICAL.replace(".subckt lerbias_bypass VDD VSS fast in gate\n.ends\n", "")
    with pytest.raises(ModelError, match="lerbias_bypass"):
        carve.leaves(without)
    unused = HIERARCHICAL.replace("xbypass VDD VSS fast out gate lerbias_bypass\n", "")
    with pytest.raises(ModelError, match="every leaf"):
        carve.leaves(unused)


def test_route_resistance_from_the_top_level():
    assert carve.route_ohm("* top\n.param route_ohm=200\n") == 200.0
    with pytest.raises(ModelError):
        carve.route_ohm("* top\n")
    with pytest.raises(ModelError):
        carve.route_ohm(".param route_ohm=0\n")


def test_core_is_joined_as_in_the_top_level():
    names = [line.split()[0] for line in TOP]
    assert "xcore" in names and "rroute_idac_c" in names and "croute_ibias_a_src" in names
    assert not any(name.startswith(("xcha", "xchb", "xchc", "xdec")) for name in names)
    with pytest.raises(ModelError):
        carve.top_core(".subckt lerbias VDD VSS\nxcore VDD VSS lerbias_core\n.ends lerbias\n", decks.OUTPUTS)


def test_nodeset_comes_from_the_probes_file():
    text = decks.nodeset(bench.ROOT)
    assert text.lower().startswith(".nodeset")
    assert "eprobe" not in text


# INPUTS

def test_missing_garbled_and_nan_tables_raise(tmp_path):
    with pytest.raises(ModelError):
        read_table(str(tmp_path / "none.dat"), ["tap"])
    (tmp_path / "bad.dat").write_text("scale tap\n0 0.5\n1 x\n")
    with pytest.raises(ModelError):
        read_table(str(tmp_path / "bad.dat"), ["tap"])
    (tmp_path / "nan.dat").write_text("scale tap\n0 nan\n")
    with pytest.raises(ModelError):
        read_table(str(tmp_path / "nan.dat"), ["tap"])
    (tmp_path / "short.dat").write_text("scale tap\n0\n")
    with pytest.raises(ModelError):
        read_table(str(tmp_path / "short.dat"), ["tap"])
    (tmp_path / "good.dat").write_text("scale tap\n0 0.5\n")
    with pytest.raises(ModelError):
        read_table(str(tmp_path / "good.dat"), ["pin"])
    assert read_table(str(tmp_path / "good.dat"), ["tap"])["tap"][0] == 0.5


def test_failed_ngspice_log_raises(tmp_path):
    (tmp_path / "ok.log").write_text("Circuit: deck\nNote: Starting dynamic gmin stepping\nNo. of Data Rows : 1\n")
    check_log(str(tmp_path / "ok.log"))
    for text in ("Circuit: deck\nError: Bad syntax! in .dc vhold 0 vdd 0.01\n",
                 "Circuit: deck\nWarning from checkvalid: vector tap is not available or has zero length.\n",
                 "Circuit: deck\ndc simulation(s) aborted\n",
                 "no circuit here\n"):
        (tmp_path / "bad.log").write_text(text)
        with pytest.raises(ModelError):
            check_log(str(tmp_path / "bad.log"))


def test_missing_environment_raises():
    with pytest.raises(ModelError):
        bench.Corner({"SIGNOFF_CORNER": "tt"})


def test_report_needs_every_corner(tmp_path):
    with pytest.raises(ModelError):
        report.corner_files(str(tmp_path))


# SETTLING

def test_normal_step_settles_in_tau_ln_of_step_over_half_an_lsb():
    # 63 LSB to half an LSB through 162.5 us: ln 126 time constants
    lsb = 4.8e-3
    assert settling.exponential(63 * lsb, lsb / 2, 162.5e-6) == pytest.approx(162.5e-6 * math.log(126), rel=1e-12)
    assert settling.exponential(-63 * lsb, lsb / 2, 162.5e-6) == pytest.approx(785.93e-6, rel=1e-4)
    assert settling.exponential(lsb / 4, lsb / 2, 162.5e-6) == 0.0
    with pytest.raises(ValueError):
        settling.exponential(0.3, 0.0, 1e-6)
    with pytest.raises(ValueError):
        settling.exponential(0.3, 1e-3, -1e-6)


def test_rise_is_exponential_and_fall_slews_first():
    # 10 kOhm, 40 pF, 15 uA: the fall needs 0.3 V / 10 kOhm = 30 uA, slews at 0.375 V/us down to
    # a drop of 0.15 V, then settles from there
    band = 1.2e-3
    rise = settling.code_step(0.3, band, 10e3, 40e-12, 15e-6)
    assert rise == pytest.approx(0.4e-6 * math.log(0.3 / band), rel=1e-12)
    fall = settling.code_step(-0.3, band, 10e3, 40e-12, 15e-6)
    assert fall == pytest.approx(0.15 * 40e-12 / 15e-6 + 0.4e-6 * math.log(0.15 / band), rel=1e-12)
    assert fall - rise == pytest.approx(0.4e-6 - 0.4e-6 * math.log(2), rel=1e-9)


def test_small_fall_and_a_fall_through_r_f_do_not_slew():
    band = 1.2e-3
    assert settling.code_step(-0.1, band, 10e3, 40e-12, 15e-6) == pytest.approx(0.4e-6 * math.log(0.1 / band))
    assert settling.code_step(-0.3, band, 4e6, 40e-12, 15e-6) == pytest.approx(160e-6 * math.log(0.3 / band))
    with pytest.raises(ValueError):
        settling.code_step(-0.3, band, 10e3, 40e-12, 0.0)


def test_first_order_response_to_a_step_and_a_ramp():
    time = np.linspace(0, 5e-6, 51)
    step = settling.first_order(time, np.ones(51), 1e-6)
    assert step == pytest.approx(1 - np.exp(-time / 1e-6), abs=1e-12)
    ramp = settling.first_order(time, time / 1e-6, 1e-6)
    # a ramp of slope 1/tau lags by one tau: t/tau - 1 + exp(-t/tau)
    assert ramp == pytest.approx(time / 1e-6 - 1 + np.exp(-time / 1e-6), abs=1e-12)
    with pytest.raises(ValueError):
        settling.first_order(time[::-1], np.ones(51), 1e-6)


def test_event_settle_after_a_late_step_and_beyond_the_samples():
    time = np.linspace(0, 50e-6, 5001)
    drive = np.where(time >= 10e-6, 0.6, 0.0)
    tau, band = 1e-6, 0.6e-3
    # the step lands on a sample, so the gate starts at 10 us and needs tau ln 1000
    expected = 10e-6 - 5e-6 + tau * math.log(1000)
    assert settling.event_settle(time, drive, tau, band, 5e-6) == pytest.approx(expected, rel=1e-3)
    slow = settling.event_settle(time, drive, 100e-6, band, 0.0)
    assert slow == pytest.approx(10e-6 + 100e-6 * math.log(1000), rel=1e-3)


def test_band_entry_finds_the_last_entry():
    time = np.arange(6.0)
    assert settling.band_entry(time, [0, 1, 0.5, 1.2, 1.0, 1.0], 1.0, 0.1, 0.0) == pytest.approx(3.5)
    assert settling.band_entry(time, [1.0] * 6, 1.0, 0.1, 2.0) == 0.0
    assert settling.band_entry(time, [1.0] * 5 + [2.0], 1.0, 0.1, 0.0) is None


def settling_model(**changes):
    values = dict(r_f=4e6, tau_f=162e-6, r_on={0: 9e3, 32: 9.5e3, 63: 10e3}, r_out={0: 60.0, 32: 60.0, 63: 60.0},
                  sink=15e-6)
    values.update(changes)
    return settling.Settling(**values)


def test_bypass_closes_across_r_f_in_fast_mode():
    model = settling_model()
    assert model.capacitance() == pytest.approx(40.5e-12)
    assert model.resistance(False, 63) == pytest.approx(4e6 + 60)
    assert model.resistance(True, 63) == pytest.approx(10e3 * 4e6 / (4e6 + 10e3) + 60)
    assert model.tau(True, 0) == pytest.approx((9e3 * 4e6 / (4e6 + 9e3) + 60) * 40.5e-12)
    with pytest.raises(ValueError):
        model.resistance(True, 45)


def test_full_scale_steps_read_the_final_code():
    model = settling_model()
    low, high = 0.55, 0.55 + 63 * 4.8e-3
    band = 2.4e-3
    rise = model.full_scale(True, True, low, high)
    assert rise == pytest.approx(model.tau(True, 63) * math.log((high - low) / band), rel=1e-9)
    fall = model.full_scale(True, False, low, high)
    limit = 15e-6 * model.resistance(True, 0)
    assert fall == pytest.approx((high - low - limit) * 40.5e-12 / 15e-6 + model.tau(True, 0) * math.log(limit / band),
                                 rel=1e-9)
    assert model.full_scale(False, False, low, high) == pytest.approx(model.tau(False, 0) * math.log(126), rel=1e-9)


# BYPASS, SINK AND START-UP READS

def bypass_files(folder, closed=10e3, leak=2e-13, open_siemens=1e-12, fast=(1, 0)):
    levels = [0.55, 0.71, 0.86]
    rows = []
    for state, drops in ((fast[0], (-5e-3, 5e-3)), (fast[1], (-5e-3, 0.0, 5e-3))):
        for level in levels:
            for drop in drops:
                current = -drop / closed if state else leak - drop * open_siemens
                rows.append([0.0, state, level, drop, current])
    write_table(folder / "bypass.dat", ["scale", "fast", "out", "drop", "current"], rows)
    return levels


def test_bypass_read_of_a_known_switch(tmp_path):
    levels = bypass_files(tmp_path)
    closed, leak, open_siemens = bench.bypass_read(FakeCorner(tmp_path), levels)
    assert closed == pytest.approx([10e3] * 3)
    assert leak == pytest.approx([2e-13] * 3)
    assert open_siemens == pytest.approx([1e-12] * 3)


@pytest.mark.parametrize("changes", [dict(fast=(0, 0)), dict(fast=(1, 1)), dict(open_siemens=1e-6), dict(closed=-10e3)])
def test_bypass_read_refuses_a_wrong_state_or_a_switch_that_does_not_switch(tmp_path, changes):
    levels = bypass_files(tmp_path, **changes)
    with pytest.raises(ModelError):
        bench.bypass_read(FakeCorner(tmp_path), levels)


def test_bypass_read_refuses_a_point_at_another_level(tmp_path):
    levels = bypass_files(tmp_path)
    with pytest.raises(ModelError):
        bench.bypass_read(FakeCorner(tmp_path), [0.55, 0.72, 0.86])


def sink_files(folder, sink=15e-6, levels=(0.55, 0.86)):
    write_table(folder / "buffer_sink.dat", ["scale", "tap", "out", "sink"],
                [[0.0, level, level + bench.SINK_OVERDRIVE, sink] for level in levels])


def test_sink_read(tmp_path):
    sink_files(tmp_path)
    assert bench.buffer_sink_read(FakeCorner(tmp_path), 5e-6, (0.55, 0.86)) == pytest.approx([15e-6, 15e-6])
    sink_files(tmp_path, sink=-1e-9)
    with pytest.raises(ModelError):
        bench.buffer_sink_read(FakeCorner(tmp_path), 5e-6, (0.55, 0.86))


HELD = {f"idac_{c}": 10e-6 for c in decks.CHANNELS}


def startup_files(folder, final=10e-6, start=12e-6, wobble=0.0):
    for event, origin in (("ramp", 0.0), ("enable", bench.ENABLE_AT)):
        time = np.linspace(0, origin + bench.STARTUP_LENGTH, 501)
        current = np.where(time > origin + start, final, 0.0) * (1 + wobble * np.sin(time / 1e-7))
        write_table(folder / f"startup_{event}.dat", ["time"] + list(decks.OUTPUTS),
                    [[t] + [i, i / 2] * 3 for t, i in zip(time, current)])


def test_startup_read(tmp_path):
    startup_files(tmp_path)
    events = bench.startup_read(FakeCorner(tmp_path), 200.0, TOP, {name: 0.8 for name in decks.OUTPUTS}, HELD)
    origin, time, currents = events["enable"]
    assert origin == bench.ENABLE_AT
    assert currents["idac_b"][-1] == pytest.approx(10e-6)
    assert currents["ibias_c"][-1] == pytest.approx(5e-6)


@pytest.mark.parametrize("changes", [dict(final=0.2e-6), dict(final=10.5e-6), dict(wobble=1e-3)])
def test_startup_read_refuses_a_dead_a_distant_or_a_moving_end(tmp_path, changes):
    startup_files(tmp_path, **changes)
    with pytest.raises(ModelError):
        bench.startup_read(FakeCorner(tmp_path), 200.0, TOP, {name: 0.8 for name in decks.OUTPUTS}, HELD)


def test_drive_follows_the_gate_and_scales_below_the_replica():
    channel = make_channel()
    assert bench.drive(channel, 45, [10e-6])[0] == pytest.approx(channel.gate(45))
    assert bench.drive(channel, 0, [4e-6])[0] == pytest.approx(channel.gate(0, 8e-6) / 2)
    assert bench.drive(channel, 0, [-1e-9])[0] == 0.0


def test_filter_time_constant_from_its_response():
    response = 1 / (1 + 1j * 2 * math.pi * FREQ * 162.5e-6)
    assert bench.time_constant(FREQ, response) == pytest.approx(162.5e-6, rel=1e-9)
    with pytest.raises(ModelError):
        bench.time_constant(FREQ, np.conj(response))


# SETTLING BESIDE THE TRANSISTORS

def settle_run(folder, model=None, settle=None, fast=None):
    model = dict(normal_powerup_us=880.0, normal_rise_us=786.0, normal_fall_us=786.0, fast_enable_code63_us=9.0,
                 fast_rise_us=2.0, fast_fall_us=2.2) if model is None else model
    settle = "settle_powerup_us = 870.85\nsettle_rise_us = 785.8\nsettle_fall_us = 786.0\nsettle_us = 870.85\n" \
        if settle is None else settle
    fast = "settle_enable_a_us = 10\nsettle_enable_b_us = 12\nsettle_enable_c_us = 11\n" \
           "settle_rise_a_us = 4\nsettle_fall_a_us = 1.1\nsettle_fall_b_us = 1.0\n" if fast is None else fast
    for corner in report.CORNERS:
        for bench_name, text in (("settle", settle), ("fast", fast)):
            run = folder / "spec" / bench_name / corner
            run.mkdir(parents=True, exist_ok=True)
            (run / "post.log").write_text(text)
        run = folder / "spec" / "model" / corner
        run.mkdir(parents=True, exist_ok=True)
        (run / "params.json").write_text(json.dumps({"figures": model}))


def test_settle_table_sets_the_model_beside_the_worst_channel(tmp_path):
    settle_run(tmp_path)
    rows = report.settle_table(str(tmp_path), str(tmp_path), ("settle", "fast"))
    assert len(rows) == 6 * len(report.CORNERS)
    by_event = {(mode, event): (model, transistors) for mode, event, corner, model, transistors, _ in rows
                if corner == "tt"}
    assert by_event[("normal", "code 0 to 63")] == (786.0, 785.8)
    assert by_event[("fast", "enable at code 63")] == (9.0, 12.0)
    assert by_event[("fast", "code 63 to 0")] == (2.2, 1.1)
    normal_only = report.settle_table(str(tmp_path), str(tmp_path), ("settle",))
    assert {row[0] for row in normal_only} == {"normal"}


@pytest.mark.parametrize("changes", [dict(fast="settle_rise_a_us = 4\n"), dict(settle="settle_rise_us = 785.8\n"),
                                     dict(settle="settle_powerup_us = 870.85x\nsettle_rise_us = 1\nsettle_fall_us = 1\n"),
                                     dict(model=dict(normal_rise_us=786.0))])
def test_settle_table_refuses_a_missing_or_garbled_figure(tmp_path, changes):
    settle_run(tmp_path, **changes)
    with pytest.raises(ModelError):
        report.settle_table(str(tmp_path), str(tmp_path), ("settle", "fast"))


def test_settle_table_needs_every_run(tmp_path):
    settle_run(tmp_path)
    (tmp_path / "spec" / "fast" / "slow" / "post.log").unlink()
    with pytest.raises(ModelError):
        report.settle_table(str(tmp_path), str(tmp_path), ("settle", "fast"))
    report.settle_table(str(tmp_path), str(tmp_path), ("settle",))
    (tmp_path / "spec" / "model" / "fast" / "params.json").write_text("{")
    with pytest.raises(ModelError):
        report.settle_table(str(tmp_path), str(tmp_path), ("settle",))


def test_charge_time_of_a_current_that_ramps_then_holds():
    # 10 uA reached linearly over 2 us from 1 us after the origin, then held: 10 pC by 3 us, 15 pC by 3.5 us
    time = np.linspace(0, 10e-6, 1001)
    current = np.clip((time - 1e-6) / 2e-6, 0, 1) * 10e-6
    assert settling.charge_time(time, current, 15e-12, 0.0) == pytest.approx(3.5e-6, rel=1e-6)
    assert settling.charge_time(time, current, 15e-12, 1e-6) == pytest.approx(2.5e-6, rel=1e-6)
    assert settling.charge_time(time, current, 1e-9, 0.0) is None


def test_node_capacitance_from_its_impedance():
    impedance = 1 / (20e-6 + 2j * math.pi * FREQ * 14e-12)
    assert bench.node_capacitance(FREQ, impedance, 1e6) == pytest.approx(14e-12, rel=1e-9)
    with pytest.raises(ModelError):
        bench.node_capacitance(FREQ, np.conj(impedance), 1e6)
    with pytest.raises(ModelError):
        bench.node_capacitance(FREQ, impedance, 1.5e6)
