import json
import math

import numpy as np
import pytest

from model import Channel, ModelError, code_bits, unit_sigma
from model import bench, decks, fit, report
from model.spice import check_log, read_table

FREQ = np.logspace(1, 8, 141)


def flat(value, freq=FREQ):
    return np.full(len(freq), value, dtype=complex)


def make_channel(**changes):
    """A hand-sized channel: 10 uA through 500 Ohm units on a 0.6 V replica, 0.25 mV offset."""
    noise_freq = np.logspace(3, 7, 81)
    values = dict(
        name="a", temp_c=27.0, i_dac=10e-6, i_fit=10e-6, v_replica=0.6, r_replica=4000.0,
        r_unit=500.0, curvature=0.0, offset=[0.0, 0.0, 0.25e-3], offset_center=0.7,
        f_c=1e3, r_f=4e6, ac_freq=FREQ, buffer_gain=flat(1.0), buffer_supply=flat(0.0),
        tap_supply=flat(0.0), string_z=flat(32 * 500.0 + 4000.0), current_supply=flat(0.0),
        bias_gain=flat(0.0), bias_supply=flat(0.0), filter_response=1.0 / (1.0 + 1j * FREQ / 1e3),
        gate_coupling=flat(0.0), noise_freq=noise_freq, fixed_noise=np.zeros(len(noise_freq)),
        buffer_noise=np.zeros(len(noise_freq)), current_noise=np.zeros(len(noise_freq)))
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


@pytest.mark.parametrize("code", [-1, 64, 2.0, True, "5"])
def test_bad_code_raises(code):
    with pytest.raises(ValueError):
        code_bits(code)


# DC TRANSFER

def test_gate_at_code_45_by_hand():
    channel = make_channel()
    # 0.6 + 45 x 10 uA x 500 Ohm + 0.25 mV
    assert channel.tap(45) == pytest.approx(0.825, abs=1e-9)
    assert channel.gate(45) == pytest.approx(0.82525, abs=1e-9)
    assert channel.gate(0) == pytest.approx(0.60025, abs=1e-9)


def test_replica_follows_current_and_offset_follows_tap():
    channel = make_channel(i_dac=11e-6, offset=[0.0, 2e-3, 0.0])
    # replica 0.6 + 4 kOhm x 1 uA, step 5.5 mV, offset 2 mV/V about 0.7 V
    tap = 0.604 + 45 * 5.5e-3
    assert channel.tap(45) == pytest.approx(tap, abs=1e-9)
    assert channel.gate(45) == pytest.approx(tap + 2e-3 * (tap - 0.7), abs=1e-9)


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
    channel = make_channel(current_supply=flat(1e-7), buffer_supply=flat(1e-3))
    gain = channel.supply_gain(45)
    # at low frequency: 1e-3 + 1e-7 A/V x (45 x 500 + 4000) Ohm
    assert abs(gain[0]) == pytest.approx(1e-3 + 1e-7 * 26500, rel=1e-3)
    assert channel.psrr_db(45, at=10.0) == pytest.approx(-20 * math.log10(1e-3 + 2.65e-3), abs=0.01)


def test_filter_resistor_noise_is_kt_over_c():
    quiet = np.zeros(721)
    channel = make_channel(noise_freq=np.logspace(0, 9, 721), fixed_noise=quiet, buffer_noise=quiet, current_noise=quiet)
    capacitance = 1 / (2 * math.pi * 4e6 * 1e3)
    kt = 1.380649e-23 * 300.15
    assert channel.noise_rms(32)["filter_resistor"] == pytest.approx(math.sqrt(kt / capacitance), rel=0.02)


def test_reference_noise_reaches_gate_through_string():
    current = np.full(81, 1e-24)
    channel = make_channel(current_noise=current)
    density = channel.noise(45)["reference_mirror"]
    filter2 = np.abs(channel.filter(channel.noise_freq)) ** 2
    assert density == pytest.approx(filter2 * 1e-24 * (45 * 500 + 4000) ** 2)


def test_storage_round_trip_and_nan(tmp_path):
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


# FITS

def test_string_fit_recovers_step_and_bow():
    units = np.arange(65)
    levels = 0.55 + 5e-3 * units + 0.2 * (5e-3 * units) ** 2
    v0, step, curvature, residual = fit.fit_string(levels[:64], levels[64])
    assert (v0, step, curvature) == pytest.approx((0.55, 5e-3, 0.2), rel=1e-6)
    assert residual < 1e-12
    with pytest.raises(ModelError):
        fit.fit_string(levels[:64][::-1], levels[0] - 5e-3)


def test_offset_fit():
    taps = np.linspace(0.5, 0.9, 5)
    coefficients, center, _ = fit.fit_offset(taps, taps + 1e-3 - 2e-3 * (taps - 0.7))
    assert center == pytest.approx(0.7)
    assert coefficients == pytest.approx([0.0, -2e-3, 1e-3], abs=1e-9)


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


# OPERATING POINTS

@pytest.mark.parametrize("iref", [0.5e-6, 0.0, -2e-6, float("nan")])
def test_reference_below_the_running_current_is_refused(iref):
    with pytest.raises(ModelError):
        bench.reference_running(iref, "bench")


def test_running_reference_passes():
    bench.reference_running(1.5e-6, "bench")
    bench.reference_running(10e-6, "bench")


class FakeCorner:
    """Stands in for a corner whose decks have already written their data files."""

    def __init__(self, folder):
        self.folder = str(folder)
        self.header = "header.spice"
        self.netlist = "netlist.spice"

    def path(self, name):
        return f"{self.folder}/{name}"

    def run(self, name, text):
        pass


def write_table(path, header, rows):
    path.write_text(" ".join(header) + "\n" + "".join(" ".join(f"{v:.9e}" for v in row) + "\n" for row in rows))


def whole_tables(folder, irefs):
    rows = [[0.0, code, iref, 0.55 + 5e-3 * code, 0.55 + 5e-3 * code, 0.55 + 5e-3 * code, 0.55 + 5e-3 * code]
            for code, iref in zip(decks.MAIN_CODES, irefs)]
    write_table(folder / "whole_ops.dat", ["scale", "code", "iref", "tap_a", "pin_a", "tap_b", "pin_b"], rows)
    write_table(folder / "whole_supply.dat", ["frequency", "pin_a_re", "pin_a_im", "pin_b_re", "pin_b_im"],
                [[1e6, 1e-3, 0.0, 1e-3, 0.0]])
    for c in "ab":
        write_table(folder / f"whole_noise_{c}.dat", ["frequency", "onoise_spectrum"], [[1e3, 1e-7]])


def test_whole_circuit_with_a_running_reference_passes(tmp_path):
    whole_tables(tmp_path, [10e-6] * 8)
    ops, rows, _, _ = bench.run_whole(FakeCorner(tmp_path))
    assert ops["pin_a"][rows[63]] == pytest.approx(0.55 + 63 * 5e-3)


@pytest.mark.parametrize("dead", [0, 7])
def test_whole_circuit_refuses_a_dead_reference_at_any_code(tmp_path, dead):
    irefs = [10e-6] * 8
    irefs[dead] = 0.5e-6
    whole_tables(tmp_path, irefs)
    with pytest.raises(ModelError):
        bench.run_whole(FakeCorner(tmp_path))


def channel_tables(folder, codes):
    taps = [f"t{k}" for k in range(decks.STRING_TAPS)]
    write_table(folder / "channel_string.dat", ["scale", "istring", "top", "top_src", "bias_src"] + taps,
                [[0.0, current, 0.9, 0.95, 0.7] + [0.55 + 5e-3 * k for k in range(decks.STRING_TAPS)]
                 for current in (10e-6, 10.5e-6)])
    rows = [[0.0, current, code, 0.55 + 5e-3 * code, 0.55 + 5e-3 * code, 0.55 + 5e-3 * code]
            for current in (10e-6, 10.5e-6) for code in codes]
    write_table(folder / "channel_ops.dat", ["scale", "istring", "code", "tap", "out", "pin"], rows)


def test_channel_deck_with_every_code_passes(tmp_path):
    channel_tables(tmp_path, decks.CHANNEL_CODES)
    _, ops = bench.read_channel(FakeCorner(tmp_path), (10e-6, 10.5e-6), 5e-6)
    assert list(ops["code"]) == 2 * list(decks.CHANNEL_CODES)


@pytest.mark.parametrize("codes", [(0, 16, 16, 48, 63), (0, 16, 32, 48, 48), (0, 16, 32, 48)])
def test_channel_deck_refuses_a_repeated_or_missing_code(tmp_path, codes):
    channel_tables(tmp_path, codes)
    with pytest.raises(ModelError):
        bench.read_channel(FakeCorner(tmp_path), (10e-6, 10.5e-6), 5e-6)


@pytest.mark.parametrize("text", [decks.whole("H", "N", "R"), decks.channel("H", "N", "R", (10e-6, 10.5e-6), 5e-6)])
def test_every_operating_point_starts_with_no_plots(text):
    lines = text.splitlines()
    ops = [k for k, line in enumerate(lines) if line == "op"]
    assert len(ops) >= 8
    for k in ops:
        assert lines[k - 1] == "destroy all"
        assert lines[k + 1].startswith("let code = (1 * v(code")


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


def test_missing_environment_raises(tmp_path):
    with pytest.raises(ModelError):
        bench.Corner({"SIGNOFF_CORNER": "tt"})


def test_report_needs_every_corner(tmp_path):
    with pytest.raises(ModelError):
        report.corner_files(str(tmp_path))
