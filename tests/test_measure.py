import cmath
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
import measure  # noqa: E402
from model import ModelError, carve  # noqa: E402


def write(folder, name, header, rows):
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(" ".join(header) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def figures(capsys):
    found = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        found.setdefault(name, []).append(float(value))
    return found


# DATA FILES

def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_columns(str(tmp_path / "none.dat"), ["time"])


def test_garbled_number_fails(tmp_path):
    (tmp_path / "bad.dat").write_text("time iref\n0 1e-6\n1e-6 x\n")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(str(tmp_path / "bad.dat"), ["time", "iref"])


def test_short_row_fails(tmp_path):
    (tmp_path / "short.dat").write_text("time iref\n0 1e-6\n1e-6\n")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(str(tmp_path / "short.dat"), ["time", "iref"])


def test_nan_fails(tmp_path):
    (tmp_path / "nan.dat").write_text("time iref\n0 nan\n")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(str(tmp_path / "nan.dat"), ["time", "iref"])


def test_missing_column_and_repeated_header_fail(tmp_path):
    (tmp_path / "a.dat").write_text("time iref\n0 1\n")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(str(tmp_path / "a.dat"), ["time", "iinj"])
    (tmp_path / "b.dat").write_text("iref time iref\n0 1 2\n")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(str(tmp_path / "b.dat"), ["time"])


def test_header_only_fails(tmp_path):
    (tmp_path / "a.dat").write_text("time iref\n")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(str(tmp_path / "a.dat"), ["time"])


# WAVEFORMS

def test_window_mean_of_a_ramp():
    time = [0.0, 1.0, 2.0, 3.0]
    assert measure.window_mean(time, [0.0, 1.0, 2.0, 3.0], 1.0, 3.0) == pytest.approx(2.0)
    assert measure.window_mean(time, [0.0, 1.0, 2.0, 3.0], 0.5, 1.5) == pytest.approx(1.0)


def test_window_mean_outside_the_waveform_fails():
    with pytest.raises(measure.MeasureError):
        measure.window_mean([0.0, 1.0], [1.0, 1.0], 0.5, 2.0)


def exponential(tau, start, stop, steps, final=1.0):
    time = [stop * k / steps for k in range(steps + 1)]
    values = [0.0 if t < start else final * (1.0 - math.exp(-(t - start) / tau)) for t in time]
    return time, values


def test_settle_time_of_a_single_pole():
    tau = 2e-6
    time, values = exponential(tau, 0.0, 50e-6, 5000)
    seconds, settled = measure.settle_time(time, values, 0.0, 50e-6, 1.0)
    assert settled
    assert seconds == pytest.approx(tau * math.log(100), rel=1e-3)


def test_settle_time_counts_from_the_start_event():
    tau = 1e-6
    time, values = exponential(tau, 10e-6, 40e-6, 6000)
    seconds, settled = measure.settle_time(time, values, 10e-6, 40e-6, 1.0)
    assert settled
    assert seconds == pytest.approx(tau * math.log(100), rel=1e-3)


def test_settle_time_sees_a_late_overshoot():
    time = [k * 1e-6 for k in range(41)]
    values = [1.0] * 41
    values[30] = 1.05
    seconds, settled = measure.settle_time(time, values, 0.0, 40e-6, 1.0)
    assert seconds == pytest.approx(30.8e-6, rel=1e-3)


def test_settle_time_not_settled_gives_the_window():
    time, values = exponential(10e-6, 0.0, 20e-6, 200)
    assert measure.settle_time(time, values, 0.0, 20e-6, 1.0) == (20e-6, False)


def test_settle_time_without_samples_fails():
    with pytest.raises(measure.MeasureError):
        measure.settle_time([0.0, 1.0], [0.0, 1.0], 2.0, 3.0, 1.0)


def test_largest_excursion():
    time = [0.0, 1.0, 2.0, 3.0]
    assert measure.largest_excursion(time, [1.0, 1.2, 0.7, 1.0], 0.0, 3.0, 1.0) == pytest.approx(0.3)
    assert measure.largest_excursion(time, [1.0, 0.7, 1.2, 1.0], 0.0, 3.0, 1.0) == pytest.approx(0.3)


# TRANSFER CURVES

def test_dnl_of_an_ideal_and_a_faulty_string():
    ideal = [0.6 + 0.005 * k for k in range(64)]
    assert measure.largest_dnl(ideal) == pytest.approx(0.0, abs=1e-9)
    faulty = list(ideal)
    for k in range(33, 64):
        faulty[k] += 0.0025
    lsb = (faulty[-1] - faulty[0]) / 63
    assert measure.largest_dnl(faulty) == pytest.approx(0.0075 / lsb - 1.0, rel=1e-6)


def test_dnl_of_a_falling_curve_fails():
    with pytest.raises(measure.MeasureError):
        measure.largest_dnl([1.0 - 0.005 * k for k in range(64)])


def two_pole(gain, pole1, pole2):
    freq = [10 ** (k / 40) for k in range(0, 40 * 9)]
    return freq, [gain / ((1 + 1j * f / pole1) * (1 + 1j * f / pole2)) for f in freq]


def reference_margin(gain, pole1, pole2):
    low, high = 1.0, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        value = abs(gain / ((1 + 1j * middle / pole1) * (1 + 1j * middle / pole2)))
        low, high = (middle, high) if value > 1 else (low, middle)
    return 180.0 - math.degrees(math.atan(low / pole1) + math.atan(low / pole2))


def test_phase_margin_of_two_poles():
    for pole2 in (1e6, 3e6, 10e6):
        freq, gain = two_pole(1e4, 100.0, pole2)
        assert measure.phase_margin(freq, gain) == pytest.approx(reference_margin(1e4, 100.0, pole2), abs=0.5)


def test_phase_margin_of_three_poles_past_minus_180():
    freq = [10 ** (k / 40) for k in range(0, 40 * 9)]
    gain = [1e6 / ((1 + 1j * f / 1) * (1 + 1j * f / 1e5) ** 2) for f in freq]
    assert measure.phase_margin(freq, gain) < 0


def test_phase_margin_of_an_inverted_loop_fails():
    freq, gain = two_pole(1e4, 100.0, 1e6)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(freq, [-value for value in gain])


def test_phase_margin_without_crossing_fails():
    freq, gain = two_pole(0.5, 100.0, 1e6)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(freq, gain)
    freq, gain = two_pole(1e4, 1e12, 1e13)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(freq, gain)


def test_rejection():
    assert measure.rejection_db(0.01) == pytest.approx(40.0)
    assert measure.rejection_db(cmath.rect(0.001, 1.0)) == pytest.approx(60.0)
    with pytest.raises(measure.MeasureError):
        measure.rejection_db(0.0)


# BENCHES

def whole_files(folder, offsets=(0.0, 0.0, 0.0), steps=(0.005, 0.005, 0.005), iref=10e-6, codes=None,
                power_iref=(10e-6, 10e-6), stop=90e-6, currents=(100e-6, 150e-6)):
    header = ["scale", "code", "iref"] + [f"{kind}_{c}" for c in "abc" for kind in ("tap", "out", "pin")]
    rows = []
    for code in codes or measure.CODES_MAIN:
        row = [0.0, code, iref]
        for step, offset in zip(steps, offsets):
            tap = 0.6 + step * code
            row += [tap, tap + offset, tap + offset]
        rows.append(row)
    write(folder, "whole_ops.dat", header, rows)

    # 100 uA with channel C off and 150 uA from 60 us on, unless told otherwise
    time = [k * 1e-6 for k in range(int(round(stop / 1e-6)) + 1)]
    write(folder, "whole_power.dat", ["time", "vdd", "ivdd", "iref"],
          [[t, 1.8, -currents[0] if t <= 60e-6 else -currents[1], power_iref[0] if t <= 60e-6 else power_iref[1]]
           for t in time])
    write(folder, "whole_events.dat", ["enable_c", "stop"], [[60e-6, 90e-6]])


WORSE_OF_THREE = [(1e-3, 2e-3, 4e-3), (4e-3, 1e-3, 2e-3), (2e-3, 4e-3, 1e-3)]


@pytest.mark.parametrize("offsets", WORSE_OF_THREE + [tuple(-value for value in WORSE_OF_THREE[1])])
def test_whole_picks_the_worst_channel(tmp_path, capsys, offsets):
    whole_files(str(tmp_path), offsets)
    measure.bench_whole(str(tmp_path))
    found = figures(capsys)
    assert found["gate_error_mv"] == [pytest.approx(4.0)]
    assert found["buffer_error_mv"] == [pytest.approx(4.0)]
    assert found["lsb_mv"] == [pytest.approx(5.0)] * 3


def test_whole_reads_power_before_and_after_channel_c(tmp_path, capsys):
    whole_files(str(tmp_path))
    measure.bench_whole(str(tmp_path))
    found = figures(capsys)
    assert found["power_uw"] == [pytest.approx(180.0, rel=1e-3)]
    assert found["power_three_uw"] == [pytest.approx(270.0, rel=1e-3)]


@pytest.mark.parametrize("currents", [(100e-6, 100e-6), (150e-6, 100e-6)])
def test_whole_refuses_a_channel_c_that_draws_nothing(tmp_path, currents):
    whole_files(str(tmp_path), currents=currents)
    with pytest.raises(measure.MeasureError):
        measure.bench_whole(str(tmp_path))


@pytest.mark.parametrize("power_iref", [(0.5e-6, 10e-6), (10e-6, 0.5e-6)])
def test_whole_refuses_a_dead_reference_in_the_power_up(tmp_path, power_iref):
    whole_files(str(tmp_path), power_iref=power_iref)
    with pytest.raises(measure.MeasureError):
        measure.bench_whole(str(tmp_path))


def test_whole_with_a_short_power_up_fails(tmp_path):
    whole_files(str(tmp_path), stop=80e-6)
    with pytest.raises(measure.MeasureError):
        measure.bench_whole(str(tmp_path))


def test_whole_without_the_events_fails(tmp_path):
    whole_files(str(tmp_path))
    (tmp_path / "whole_events.dat").unlink()
    with pytest.raises(measure.MeasureError):
        measure.bench_whole(str(tmp_path))


def test_whole_without_a_code_fails(tmp_path):
    whole_files(str(tmp_path))
    lines = open(tmp_path / "whole_ops.dat").read().splitlines()
    (tmp_path / "whole_ops.dat").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(measure.MeasureError):
        measure.bench_whole(str(tmp_path))


@pytest.mark.parametrize("iref, steps", [(10e-6, (5e-3, 4e-3, 4.5e-3)), (10e-6, (4e-3, 4.5e-3, 5e-3)),
                                         (7e-6, (3.5e-3, 2.8e-3, 3.15e-3))])
def test_whole_span_in_steps_of_the_reference(tmp_path, capsys, iref, steps):
    whole_files(str(tmp_path), steps=steps, iref=iref)
    measure.bench_whole(str(tmp_path))
    found = figures(capsys)
    # 63 x 5 mV over 10 uA x 491.3 Ohm is 64.12 steps, 63 x 4.5 mV is 57.71 and 63 x 4 mV is 51.29
    spans = {5e-3: 64.12, 4.5e-3: 57.71, 4e-3: 51.29}
    for channel, step in zip("abc", steps):
        assert found[f"span_{channel}_steps"] == [pytest.approx(spans[round(step * 10e-6 / iref, 6)], rel=1e-3)]


@pytest.mark.parametrize("steps", [(0.005, 0.0, 0.005), (0.0, 0.005, 0.005), (0.005, 0.005, 0.0),
                                   (0.005, 0.010, 0.005), (0.005, 0.005, 0.0025), (0.005, 0.005, -0.005)])
def test_whole_refuses_a_string_off_its_span(tmp_path, steps):
    whole_files(str(tmp_path), steps=steps)
    with pytest.raises(measure.MeasureError):
        measure.bench_whole(str(tmp_path))


def test_whole_refuses_a_dead_reference(tmp_path):
    whole_files(str(tmp_path), steps=(1e-10, 1e-10, 1e-10), iref=1e-12)
    with pytest.raises(measure.MeasureError):
        measure.bench_whole(str(tmp_path))
    whole_files(str(tmp_path))
    lines = open(tmp_path / "whole_ops.dat").read().splitlines()
    fields = lines[3].split()
    fields[2] = "5e-7"
    (tmp_path / "whole_ops.dat").write_text("\n".join(lines[:3] + [" ".join(fields)] + lines[4:]) + "\n")
    with pytest.raises(measure.MeasureError):
        measure.bench_whole(str(tmp_path))


def test_whole_refuses_a_repeated_code(tmp_path):
    whole_files(str(tmp_path), codes=(0, 9, 18, 27, 27, 45, 54, 63, 32))
    with pytest.raises(measure.MeasureError):
        measure.bench_whole(str(tmp_path))


def test_whole_refuses_a_code_between_levels(tmp_path):
    whole_files(str(tmp_path), codes=(0, 9, 18, 27, 45, 54, 63, 32, 40.5))
    with pytest.raises(measure.MeasureError):
        measure.bench_whole(str(tmp_path))


def psrr_files(folder, gain=lambda code, channel, frequency: 0.01, iref=10e-6, codes=(0, 32, 63),
               frequencies=(100.0, 1e3, 1e4, 1e5, 1e6)):
    columns = ["frequency"] + [f"pin_{c}_{part}" for c in "abc" for part in ("re", "im")]
    for code in codes:
        rows = []
        for frequency in frequencies:
            row = [frequency]
            for channel in "abc":
                value = cmath.rect(gain(code, channel, frequency), -0.3)
                row += [value.real, value.imag]
            rows.append(row)
        write(folder, f"psrr_{code}.dat", columns, rows)
    write(folder, "psrr_ops.dat", ["scale", "code", "iref"], [[1.5, code, iref] for code in codes])


@pytest.mark.parametrize("worse", ["a", "b", "c"])
def test_psrr_picks_the_worst_channel_at_1_mhz_and_mid_code(tmp_path, capsys, worse):
    def gain(code, channel, frequency):
        if frequency == 1e6 and code == 32:
            return 0.02 if channel == worse else 0.005
        return 1e-4
    psrr_files(str(tmp_path), gain)
    measure.bench_psrr(str(tmp_path))
    found = figures(capsys)
    assert found["psrr_db"] == [pytest.approx(-20 * math.log10(0.02))]
    assert found[f"psrr_{worse}_db"] == [pytest.approx(-20 * math.log10(0.02))]


def test_psrr_prints_every_low_frequency_figure(tmp_path, capsys):
    # 1 kHz at code 63 on gate_c is the worst at 1 kHz, 0.015625 or 36.12 dB; 100 Hz at code 63
    # on gate_c is the worst at 100 Hz, 0.0125, and is printed apart from the row's figure
    def gain(code, channel, frequency):
        base = {0: 0.002, 32: 0.005, 63: 0.01}[code] * (1.25 if channel == "c" else 1.0)
        return base * (1.25 if frequency == 1e3 else 1.0) if frequency < 1e4 else 3e-4
    psrr_files(str(tmp_path), gain)
    measure.bench_psrr(str(tmp_path))
    found = figures(capsys)
    assert found["psrr_a_code0_100hz_db"] == [pytest.approx(-20 * math.log10(0.002))]
    assert found["psrr_b_code63_1khz_db"] == [pytest.approx(-20 * math.log10(0.0125))]
    assert found["psrr_c_code32_100hz_db"] == [pytest.approx(-20 * math.log10(0.00625))]
    assert found["psrr_low_db"] == [pytest.approx(-20 * math.log10(0.015625))]
    assert found["psrr_low_100hz_db"] == [pytest.approx(-20 * math.log10(0.0125))]
    assert found["psrr_db"] == [pytest.approx(-20 * math.log10(3e-4))]
    assert len([name for name in found if name.endswith(("100hz_db", "1khz_db"))]) == 19


@pytest.mark.parametrize("iref, passes", [(1.2e-6, True), (0.8e-6, False), (0.0, False)])
def test_psrr_refuses_a_dead_reference(tmp_path, capsys, iref, passes):
    psrr_files(str(tmp_path), iref=iref)
    if passes:
        measure.bench_psrr(str(tmp_path))
        assert figures(capsys)["iref_ua"] == [pytest.approx(1.2)]
    else:
        with pytest.raises(measure.MeasureError):
            measure.bench_psrr(str(tmp_path))


@pytest.mark.parametrize("frequencies", [(100.0, 1e3, 1e5), (100.0, 1e4, 1e6), (1e3, 1e4, 1e6)])
def test_psrr_without_a_frequency_fails(tmp_path, frequencies):
    psrr_files(str(tmp_path), frequencies=frequencies)
    with pytest.raises(measure.MeasureError):
        measure.bench_psrr(str(tmp_path))


def test_psrr_without_a_code_fails(tmp_path):
    psrr_files(str(tmp_path), codes=(0, 32))
    with pytest.raises(measure.MeasureError):
        measure.bench_psrr(str(tmp_path))
    psrr_files(str(tmp_path), codes=(0, 32, 63))
    (tmp_path / "psrr_63.dat").unlink()
    with pytest.raises(measure.MeasureError):
        measure.bench_psrr(str(tmp_path))


def noise_file(folder, totals, irefs=(10e-6, 10e-6, 10e-6)):
    write(folder, "noise.dat", ["yes", "iref_a", "iref_b", "iref_c", "noise_a", "noise_b", "noise_c"],
          [[1.0, *irefs, *totals]])


@pytest.mark.parametrize("totals", [(30e-6, 45e-6, 20e-6), (45e-6, 20e-6, 30e-6), (20e-6, 30e-6, 45e-6)])
def test_noise_picks_the_worst_channel(tmp_path, capsys, totals):
    noise_file(str(tmp_path), totals)
    measure.bench_noise(str(tmp_path))
    assert figures(capsys)["noise_uvrms"] == [pytest.approx(45.0)]


@pytest.mark.parametrize("irefs", [(9e-6, 11e-6, 10e-6), (11e-6, 10e-6, 9e-6), (10e-6, 9e-6, 11e-6)])
def test_noise_prints_the_lowest_reference(tmp_path, capsys, irefs):
    noise_file(str(tmp_path), (30e-6, 45e-6, 20e-6), irefs)
    measure.bench_noise(str(tmp_path))
    assert figures(capsys)["iref_ua"] == [pytest.approx(9.0)]


@pytest.mark.parametrize("irefs", [(10e-6, 0.5e-6, 10e-6), (0.5e-6, 10e-6, 10e-6), (10e-6, 10e-6, 0.5e-6),
                                   (1e-12, 1e-12, 1e-12)])
def test_noise_refuses_a_dead_reference(tmp_path, irefs):
    noise_file(str(tmp_path), (30e-6, 45e-6, 20e-6), irefs)
    with pytest.raises(measure.MeasureError):
        measure.bench_noise(str(tmp_path))


@pytest.mark.parametrize("totals", [(0.0, 45e-6, 1e-6), (45e-6, 0.0, 1e-6), (45e-6, 1e-6, 0.0),
                                    (-1e-6, 45e-6, 1e-6), (45e-6, 1e-6, -1e-6)])
def test_noise_refuses_a_total_that_is_not_positive(tmp_path, totals):
    noise_file(str(tmp_path), totals)
    with pytest.raises(measure.MeasureError):
        measure.bench_noise(str(tmp_path))


def test_noise_refuses_a_nan_total(tmp_path):
    (tmp_path / "noise.dat").write_text("yes iref_a iref_b iref_c noise_a noise_b noise_c\n"
                                        "1 1e-05 1e-05 1e-05 4.5e-05 nan 4.5e-05\n")
    with pytest.raises(measure.MeasureError):
        measure.bench_noise(str(tmp_path))


def staircase(folder, bumps, dwell=3e-6, tau=50e-9, codes=64, code_error=lambda k, j: 0.0,
              iref=lambda k, j: 10e-6):
    rows = []
    steps = 40
    for k in range(codes):
        levels = [0.6 + 0.005 * k + (0.0025 if bump and k >= 33 else 0.0) for bump in bumps]
        previous = [0.6 + 0.005 * (k - 1) + (0.0025 if bump and k - 1 >= 33 else 0.0)
                    for bump in bumps] if k else levels
        for j in range(steps):
            t = k * dwell + dwell * j / steps
            settle = math.exp(-(t - k * dwell) / tau)
            outs = [level + (old - level) * settle for level, old in zip(levels, previous)]
            rows.append([t, k + code_error(k, j), iref(k, j), *outs])
    write(folder, "dnl.dat", ["time", "code", "iref", "out_a", "out_b", "out_c"], rows)
    write(folder, "dnl_dwell.dat", ["dwell"], [[dwell]])


@pytest.mark.parametrize("bumps", [(True, False, False), (False, True, False), (False, False, True)])
def test_dnl_bench_picks_the_worst_channel(tmp_path, capsys, bumps):
    staircase(str(tmp_path), bumps)
    measure.bench_dnl(str(tmp_path))
    lsb = (0.315 + 0.0025) / 63
    assert figures(capsys)["dnl_lsb"] == [pytest.approx(0.0075 / lsb - 1.0, rel=1e-3)]


def test_dnl_bench_takes_pins_that_ring_by_a_few_millivolts(tmp_path, capsys):
    staircase(str(tmp_path), (False, False, False), code_error=lambda k, j: 0.004 * (-1) ** j)
    measure.bench_dnl(str(tmp_path))
    assert figures(capsys)["dnl_lsb"] == [pytest.approx(0.0, abs=1e-6)]


def test_dnl_bench_refuses_a_code_that_is_not_held(tmp_path):
    staircase(str(tmp_path), (False, False, False), code_error=lambda k, j: 1.0 if k == 40 else 0.0)
    with pytest.raises(measure.MeasureError):
        measure.bench_dnl(str(tmp_path))


def test_dnl_bench_refuses_a_level_still_moving(tmp_path):
    staircase(str(tmp_path), (False, False, False), tau=1e-6)
    with pytest.raises(measure.MeasureError):
        measure.bench_dnl(str(tmp_path))


@pytest.mark.parametrize("iref, passes", [(lambda k, j: 1.5e-6, True),
                                          (lambda k, j: 0.5e-6 if k == 40 else 10e-6, False),
                                          (lambda k, j: 1e-12, False)])
def test_dnl_bench_refuses_a_dead_reference(tmp_path, capsys, iref, passes):
    staircase(str(tmp_path), (False, False, False), iref=iref)
    if passes:
        measure.bench_dnl(str(tmp_path))
        assert figures(capsys)["iref_ua"] == [pytest.approx(1.5)]
    else:
        with pytest.raises(measure.MeasureError):
            measure.bench_dnl(str(tmp_path))


def test_dnl_bench_reads_the_reference_where_the_levels_are(tmp_path, capsys):
    # 9 uA while every level is held, 0.5 uA just after each code edge
    staircase(str(tmp_path), (False, False, False), iref=lambda k, j: 0.5e-6 if j < 4 else 9e-6)
    measure.bench_dnl(str(tmp_path))
    assert figures(capsys)["iref_ua"] == [pytest.approx(9.0)]


def test_dnl_bench_with_a_short_staircase_fails(tmp_path):
    staircase(str(tmp_path), (False, False, False), codes=63)
    with pytest.raises(measure.MeasureError):
        measure.bench_dnl(str(tmp_path))


def test_interpolate():
    assert measure.interpolate([0.0, 1.0, 3.0], [0.0, 2.0, 0.0], 2.0) == pytest.approx(1.0)
    with pytest.raises(measure.MeasureError):
        measure.interpolate([0.0, 1.0], [0.0, 1.0], 1.5)


def three_pole(pole2, pole3=1e8):
    freq = [10 ** (k / 40) for k in range(0, 40 * 9)]
    return freq, [1e4 / ((1 + 1j * f / 100.0) * (1 + 1j * f / pole2) * (1 + 1j * f / pole3)) for f in freq]


def reference_gain_margin(pole2, pole3=1e8):
    low, high = pole2 * 0.01, pole3 * 100
    for _ in range(200):
        middle = math.sqrt(low * high)
        phase = math.atan(middle / 100.0) + math.atan(middle / pole2) + math.atan(middle / pole3)
        low, high = (middle, high) if phase < math.pi else (low, middle)
    value = abs(1e4 / ((1 + 1j * low / 100.0) * (1 + 1j * low / pole2) * (1 + 1j * low / pole3)))
    return -20 * math.log10(value)


def second_order_step(time, start, before, step, damping, omega):
    values = []
    for t in time:
        if t < start:
            values.append(before)
            continue
        s = t - start
        root = math.sqrt(1 - damping ** 2)
        decay = math.exp(-damping * omega * s)
        values.append(before + step * (1 - decay * (math.cos(omega * root * s) + damping / root * math.sin(omega * root * s))))
    return values


def solve(first, second, right):
    """(x, y) of a*x + b*y = r for the rows first = (a, b) and second, right = (r1, r2)."""
    determinant = first[0] * second[1] - first[1] * second[0]
    return ((right[0] * second[1] - first[1] * right[1]) / determinant,
            (first[0] * right[1] - right[0] * second[0]) / determinant)


def broken_loop(gain, z_out, z_load, injected=1.0):
    """Double injection into a driver v_x = -gain v_y + z_out i_out, i_out flowing into it, whose
    input is the load z_load at y.

    Returns v_x and v_y under 1 V in series from x to y, and the current into y under a current
    `injected` into x.
    """
    # 1 V series source: v_y - v_x = 1, and i_out = -v_y / z_load
    vx, vy = solve((-1.0, 1.0), (1.0, gain + z_out / z_load), (1.0, 0.0))
    # Shunt current: v_x = v_y, and the current splits between the load and the driver
    node, _ = solve((1.0, -1.0), (1.0 / z_out, 1.0 / z_load + gain / z_out), (0.0, injected))
    return vx, vy, node / z_load


def synthetic_loop(f):
    """Driver gain, output impedance and load of a two-stage follower opened at its input gates."""
    s = 2j * math.pi * f
    gain = 1e4 / ((1 + 1j * f / 100.0) * (1 + 1j * f / 3e6))
    z_out = 20e3 / (1 + 1j * f / 30e6)
    z_load = 50.0 + 1.0 / (s * 2e-12)
    return gain, z_out, z_load


SWEEP = [10 ** (1 + k / 20) for k in range(141)]  # 10 Hz to 100 MHz, 20 points a decade


def test_double_injection_reads_the_loaded_loop_gain():
    samples = [broken_loop(*synthetic_loop(f)) for f in SWEEP]
    loop = measure.double_injection_loop_gain(*zip(*samples))
    exact = [gain * z_load / (z_load + z_out) for gain, z_out, z_load in map(synthetic_loop, SWEEP)]
    for value, expected in zip(loop, exact):
        assert abs(value / expected - 1) < 1e-9
    # The load matters near the crossing, so a formula that drops it is caught
    unloaded = [synthetic_loop(f)[0] for f in SWEEP]
    assert max(abs(value / gain - 1) for value, gain in zip(loop, unloaded)) > 0.05


def test_double_injection_of_a_dead_break_fails():
    with pytest.raises(measure.MeasureError):
        measure.double_injection_loop_gain([-1.0], [0.0], [1e-9])
    with pytest.raises(measure.MeasureError):
        measure.double_injection_loop_gain([-1.0], [1e-3], [0.0])
    with pytest.raises(measure.MeasureError):
        measure.double_injection_loop_gain([-1.0, -1.0], [1e-3], [1e-9])


LOOP_COLUMNS = ["frequency", "out_re", "out_im", "inn_re", "inn_im"]


def stability_mode_files(folder, prefix, poles, damping, irefs, closed_poles=None, inn_damping=0.6):
    """Files of one pass: loop gains from poles, the closed loop from closed_poles (default poles)."""
    write(folder, f"{prefix}_codes.dat", ["scale", "code", "iref"],
          [[0.0, code, iref] for code, iref in zip((0, 32, 63), irefs)])
    for code, pole2, closed_pole2 in zip((0, 32, 63), poles, closed_poles or poles):
        freq, gain = three_pole(pole2)
        voltage, current, closed = [], [], []
        for f, t, h in zip(freq, gain, three_pole(closed_pole2)[1]):
            _, z_out, z_load = synthetic_loop(f)
            vx, vy, iy = broken_loop(t * (z_load + z_out) / z_load, z_out, z_load)
            voltage.append([f, vx.real, vx.imag, vy.real, vy.imag])
            node = iy * z_load
            current.append([f, node.real, node.imag, node.real, node.imag, iy.real, iy.imag])
            tap = 0.2 + 0.1j
            out = tap * h / (1.0 + h)
            closed.append([f, out.real, out.imag, out.real, out.imag, tap.real, tap.imag])
        write(folder, f"{prefix}_{code}_voltage.dat", LOOP_COLUMNS, voltage)
        write(folder, f"{prefix}_{code}_current.dat", LOOP_COLUMNS + ["iinn_re", "iinn_im"], current)
        write(folder, f"{prefix}_{code}.dat", LOOP_COLUMNS + ["tap_re", "tap_im"], closed)
    time = [k * 5e-9 for k in range(1201)]
    for code, zeta in zip((0, 63), damping):
        out = second_order_step(time, 2e-6, 0.6, 0.005, zeta, 2 * math.pi * 3e6)
        write(folder, f"{prefix}_step_{code}.dat", ["time", "out", "tap"], [[t, v, 0.6] for t, v in zip(time, out)])
    out = second_order_step(time, 2e-6, 0.6, -0.2e-3, inn_damping, 2 * math.pi * 3e6)
    write(folder, f"{prefix}_inn_step_0.dat", ["time", "out", "tap"], [[t, v, 0.6] for t, v in zip(time, out)])


def stability_files(folder, poles, damping=(0.7, 0.7), irefs=(10e-6, 10e-6, 10e-6),
                    fast_poles=(3e6, 3e6, 3e6), fast_damping=(0.9, 0.9), fast_irefs=(10e-6, 10e-6, 10e-6),
                    closed_poles=None):
    """Normal-mode files from poles, damping and irefs, and the fast pass's from their fast_ twins."""
    stability_mode_files(folder, "stability", poles, damping, irefs, closed_poles)
    stability_mode_files(folder, "stability_fast", fast_poles, fast_damping, fast_irefs)
    write(folder, "stability_step.dat", ["start"], [[2e-6]])


@pytest.mark.parametrize("poles", [(1e6, 3e6, 10e6), (10e6, 3e6, 1e6)])
def test_stability_picks_the_worst_code(tmp_path, capsys, poles):
    stability_files(str(tmp_path), poles)
    measure.bench_stability(str(tmp_path))
    found = figures(capsys)
    freq, gain = three_pole(1e6)
    assert found["phase_margin_deg"] == [pytest.approx(measure.phase_margin(freq, gain), abs=1e-3)]
    assert 40 < found["phase_margin_deg"][0] < 60
    assert found["gain_margin_db"] == [pytest.approx(reference_gain_margin(1e6), abs=0.2)]


@pytest.mark.parametrize("irefs", [(9e-6, 11e-6, 10e-6), (11e-6, 10e-6, 9e-6)])
def test_stability_prints_the_lower_reference(tmp_path, capsys, irefs):
    stability_files(str(tmp_path), (1e6, 3e6, 10e6), irefs=irefs)
    measure.bench_stability(str(tmp_path))
    assert figures(capsys)["iref_ua"] == [pytest.approx(9.0)]


@pytest.mark.parametrize("irefs", [(0.5e-6, 10e-6, 10e-6), (10e-6, 10e-6, 0.5e-6)])
def test_stability_refuses_a_dead_reference(tmp_path, irefs):
    stability_files(str(tmp_path), (1e6, 3e6, 10e6), irefs=irefs)
    with pytest.raises(measure.MeasureError):
        measure.bench_stability(str(tmp_path))


@pytest.mark.parametrize("poles", [(1e6, 3e6, 10e6), (10e6, 3e6, 1e6)])
def test_stability_fast_pass_is_read_from_its_own_files(tmp_path, capsys, poles):
    # The fast pass holds the worst code; the normal pass is the same 3 MHz loop at every code.
    stability_files(str(tmp_path), (3e6, 3e6, 3e6), (0.9, 0.9), fast_poles=poles, fast_damping=(0.3, 0.9))
    measure.bench_stability(str(tmp_path))
    found = figures(capsys)
    worst, normal = three_pole(1e6), three_pole(3e6)
    assert found["fast_phase_margin_deg"] == [pytest.approx(measure.phase_margin(*worst), abs=1e-3)]
    assert found["fast_gain_margin_db"] == [pytest.approx(reference_gain_margin(1e6), abs=0.2)]
    assert found["fast_overshoot_pct"] == [pytest.approx(100 * math.exp(-math.pi * 0.3 / math.sqrt(1 - 0.09)), rel=0.02)]
    assert found["fast_overshoot_code0_pct"] == found["fast_overshoot_pct"]
    code = (0, 32, 63)[poles.index(1e6)]
    assert found[f"fast_phase_margin_code{code}_deg"] == found["fast_phase_margin_deg"]
    assert found["phase_margin_deg"] == [pytest.approx(measure.phase_margin(*normal), abs=1e-3)]
    assert found["gain_margin_db"] == [pytest.approx(reference_gain_margin(3e6), abs=0.2)]
    assert found["overshoot_pct"][0] < 1.0
    assert found["phase_margin_deg"][0] > found["fast_phase_margin_deg"][0] + 10


@pytest.mark.parametrize("irefs", [(0.5e-6, 10e-6, 10e-6), (10e-6, 10e-6, 0.5e-6)])
def test_stability_refuses_a_dead_reference_in_the_fast_pass(tmp_path, irefs):
    stability_files(str(tmp_path), (1e6, 3e6, 10e6), fast_irefs=irefs)
    with pytest.raises(measure.MeasureError):
        measure.bench_stability(str(tmp_path))


@pytest.mark.parametrize("name", ["stability_fast_codes.dat", "stability_fast_32.dat", "stability_fast_step_63.dat"])
def test_stability_without_a_fast_file_fails(tmp_path, name):
    stability_files(str(tmp_path), (1e6, 3e6, 10e6))
    os.remove(tmp_path / name)
    with pytest.raises(measure.MeasureError):
        measure.bench_stability(str(tmp_path))


def test_phase_margin_of_three_poles_matches_two_pole_margin_when_the_third_is_far():
    freq, gain = three_pole(1e6, 1e12)
    assert measure.phase_margin(freq, gain) == pytest.approx(reference_margin(1e4, 100.0, 1e6), abs=0.5)


def test_gain_margin_of_three_poles():
    for pole2 in (1e6, 3e6):
        freq, gain = three_pole(pole2)
        assert measure.gain_margin(freq, gain) == pytest.approx(reference_gain_margin(pole2), abs=0.2)


def test_gain_margin_without_a_phase_crossover_fails():
    freq, gain = two_pole(1e4, 100.0, 1e6)
    with pytest.raises(measure.MeasureError):
        measure.gain_margin(freq, gain)


def test_follower_loop_gain_inverts_the_closed_loop():
    for value in (1e4, 3 - 2j, -0.5j):
        assert measure.follower_loop_gain([value / (1 + value)])[0] == pytest.approx(value)


def test_peaking_splits_at_a_decade_above_the_crossing():
    freq, gain = three_pole(1e6)
    closed = [t / (1 + t) for t in gain]
    closed[-1] = 2.0  # a feed-forward bump at the top of the sweep
    inside, outside = measure.peaking_db(freq, closed, gain)
    assert inside == pytest.approx(20 * math.log10(max(abs(h) for f, h in zip(freq, closed) if f < 1e6)), abs=0.5)
    assert outside == pytest.approx(20 * math.log10(2.0))


def rewrite(path, change):
    """Rewrite a data file through change(name, column), which returns the new column."""
    with open(path) as handle:
        names = handle.readline().split()
    data = measure.read_columns(str(path), names)
    columns = [change(name, data[name]) for name in names]
    write(os.path.dirname(path), os.path.basename(path), names, zip(*columns))


def test_stability_of_a_follower_that_does_not_follow_fails(tmp_path):
    stability_files(str(tmp_path), (1e6, 3e6, 10e6))
    rewrite(tmp_path / "stability_32.dat",
            lambda name, column: [-value for value in column] if name[:3] in ("out", "inn") else column)
    with pytest.raises(measure.MeasureError, match="follow"):
        measure.bench_stability(str(tmp_path))


@pytest.mark.parametrize("poles", [(1e6, 3e6, 10e6), (10e6, 3e6, 1e6)])
def test_stability_rows_read_the_double_injection(tmp_path, capsys, poles):
    # The closed loop reads a 10 MHz second pole at every code, the double injection the poles
    stability_files(str(tmp_path), poles, closed_poles=(10e6, 10e6, 10e6))
    measure.bench_stability(str(tmp_path))
    found = figures(capsys)
    worst, closed = three_pole(1e6), three_pole(10e6)
    assert found["phase_margin_deg"] == [pytest.approx(measure.phase_margin(*worst), abs=1e-3)]
    assert found["gain_margin_db"] == [pytest.approx(reference_gain_margin(1e6), abs=0.2)]
    assert found["closed_loop_phase_margin_deg"] == [pytest.approx(measure.phase_margin(*closed), abs=1e-3)]
    assert found["closed_loop_phase_margin_deg"][0] > found["phase_margin_deg"][0] + 20
    code = (0, 32, 63)[poles.index(1e6)]
    assert found[f"phase_margin_code{code}_deg"] == found["phase_margin_deg"]
    assert found["closed_loop_phase_margin_code32_deg"] == found["closed_loop_phase_margin_deg"]


def test_stability_prints_the_step_at_the_inverting_input(tmp_path, capsys):
    stability_files(str(tmp_path), (1e6, 3e6, 10e6))
    measure.bench_stability(str(tmp_path))
    found = figures(capsys)
    expected = 100 * math.exp(-math.pi * 0.6 / math.sqrt(1 - 0.36))
    assert found["inn_step_overshoot_pct"] == [pytest.approx(expected, rel=0.02)]
    assert found["fast_inn_step_overshoot_pct"] == found["inn_step_overshoot_pct"]


@pytest.mark.parametrize("name", ["stability_32_voltage.dat", "stability_0_current.dat", "stability_fast_63_voltage.dat",
                                  "stability_fast_32_current.dat", "stability_inn_step_0.dat",
                                  "stability_fast_inn_step_0.dat"])
def test_stability_without_an_injection_file_fails(tmp_path, name):
    stability_files(str(tmp_path), (1e6, 3e6, 10e6))
    os.remove(tmp_path / name)
    with pytest.raises(measure.MeasureError):
        measure.bench_stability(str(tmp_path))


@pytest.mark.parametrize("name", ["stability_0_voltage.dat", "stability_63_current.dat"])
def test_stability_with_a_garbled_injection_file_fails(tmp_path, name):
    stability_files(str(tmp_path), (1e6, 3e6, 10e6))
    path = tmp_path / name
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError):
        measure.bench_stability(str(tmp_path))


def test_stability_without_the_injected_current_fails(tmp_path):
    stability_files(str(tmp_path), (1e6, 3e6, 10e6))
    path = tmp_path / "stability_fast_0_current.dat"
    path.write_text(path.read_text().splitlines()[0].replace("iinn_re", "iout_re") + "\n"
                    + "\n".join(path.read_text().splitlines()[1:]) + "\n")
    with pytest.raises(measure.MeasureError, match="iinn_re"):
        measure.bench_stability(str(tmp_path))


@pytest.mark.parametrize("name, source", [("stability_32_voltage.dat", 0.0), ("stability_32_current.dat", 1.0),
                                          ("stability_32.dat", 1e-3)])
def test_stability_refuses_a_series_source_left_at_the_wrong_level(tmp_path, name, source):
    # An alter that did not take leaves the series source's ac level of the sweep before
    stability_files(str(tmp_path), (1e6, 3e6, 10e6))
    with open(tmp_path / name) as handle:
        names = handle.readline().split()
    data = measure.read_columns(str(tmp_path / name), names)
    rewrite(tmp_path / name, lambda column_name, column:
            [out + source for out in data["out_re"]] if column_name == "inn_re" else
            data["out_im"] if column_name == "inn_im" else column)
    with pytest.raises(measure.MeasureError, match="series source"):
        measure.bench_stability(str(tmp_path))


def test_stability_sweeps_on_different_frequencies_fail(tmp_path):
    stability_files(str(tmp_path), (1e6, 3e6, 10e6))
    rewrite(tmp_path / "stability_fast_63_current.dat",
            lambda name, column: [value * 1.01 for value in column] if name == "frequency" else column)
    with pytest.raises(measure.MeasureError, match="frequencies"):
        measure.bench_stability(str(tmp_path))


@pytest.mark.parametrize("damping", [(0.3, 0.95), (0.95, 0.3)])
def test_stability_step_picks_the_larger_overshoot(tmp_path, capsys, damping):
    stability_files(str(tmp_path), (1e6, 3e6, 10e6), damping)
    measure.bench_stability(str(tmp_path))
    found = figures(capsys)
    expected = 100 * math.exp(-math.pi * 0.3 / math.sqrt(1 - 0.3 ** 2))
    assert found["overshoot_pct"] == [pytest.approx(expected, rel=0.02)]


def test_step_response_of_a_falling_step():
    time = [k * 5e-9 for k in range(1201)]
    values = second_order_step(time, 2e-6, 0.6, -0.005, 0.5, 2 * math.pi * 3e6)
    percent, seconds = measure.step_response(time, values, 2e-6)
    assert percent == pytest.approx(100 * math.exp(-math.pi * 0.5 / math.sqrt(0.75)), rel=0.02)
    assert 0 < seconds < 1e-6


def test_step_response_without_a_step_fails():
    time = [k * 5e-9 for k in range(1201)]
    with pytest.raises(measure.MeasureError):
        measure.step_response(time, [0.6] * len(time), 2e-6)


STARTUP_EVENTS = (0.0, 50e-6, 70e-6, 110e-6, 130e-6, 170e-6)
R_S = 8.2e3


def startup_files(folder, taus, finals=(10e-6, 10e-6, 10e-6), running=True):
    """R_s drop and channel A's route current for starts at the ramp, en_a and en_c."""
    ramp, disable, enable_a, disable_a, enable_c, stop = STARTUP_EVENTS
    time = [k * 10e-9 for k in range(int(round(stop / 10e-9)) + 1)]
    drop, route = [], []
    for t in time:
        current, channel_a = 0.0, False
        for (start, end, a_runs), tau, final in zip(((ramp, disable, True), (enable_a, disable_a, True),
                                                     (enable_c, stop, False)), taus, finals):
            if start <= t < end:
                current, channel_a = final * (1 - math.exp(-(t - start) / tau)), a_runs
        if not running:
            current = 1e-12
        drop.append(current * R_S)
        route.append(current if channel_a else 1e-13)
    write(folder, "startup.dat", ["time", "drop", "iref"], zip(time, drop, route))
    write(folder, "startup_events.dat", ["ramp", "disable", "enable_a", "disable_a", "enable_c", "stop"],
          [STARTUP_EVENTS])


@pytest.mark.parametrize("taus", [(2e-6, 1e-6, 0.5e-6), (1e-6, 2e-6, 0.5e-6), (0.5e-6, 1e-6, 2e-6)])
def test_startup_takes_the_slowest_start(tmp_path, capsys, taus):
    startup_files(str(tmp_path), taus)
    measure.bench_startup(str(tmp_path))
    found = figures(capsys)
    assert found["settle_us"] == [pytest.approx(2.0 * math.log(100), rel=1e-2)]
    for name, tau in zip(("ramp", "enable_a", "enable_c"), taus):
        assert found[f"{name}_settle_us"] == [pytest.approx(tau * 1e6 * math.log(100), rel=1e-2)]
        assert found[f"{name}_settled"] == [1.0]
    assert found["iref_ua"] == [pytest.approx(10.0, rel=1e-3)]


def test_startup_that_never_starts_prints_the_window(tmp_path, capsys):
    startup_files(str(tmp_path), (1e-6, 1e-6, 1e-6), running=False)
    measure.bench_startup(str(tmp_path))
    found = figures(capsys)
    assert found["settle_us"] == [pytest.approx(50.0)]
    assert found["enable_a_settle_us"] == [pytest.approx(40.0)]
    for name in ("ramp", "enable_a", "enable_c"):
        assert found[f"{name}_settled"] == [0.0]


def test_startup_judges_channel_c_on_the_current_of_the_others(tmp_path, capsys):
    startup_files(str(tmp_path), (1e-6, 1e-6, 1e-6), finals=(10e-6, 10e-6, 0.5e-6))
    measure.bench_startup(str(tmp_path))
    found = figures(capsys)
    assert found["enable_c_settled"] == [0.0]
    assert found["enable_c_settle_us"] == [pytest.approx(40.0)]
    assert found["ramp_settled"] == [1.0]


def test_startup_still_moving_at_the_next_event_is_not_settled(tmp_path, capsys):
    startup_files(str(tmp_path), (30e-6, 1e-6, 1e-6))
    measure.bench_startup(str(tmp_path))
    found = figures(capsys)
    assert found["ramp_settled"] == [0.0]
    assert found["settle_us"] == [pytest.approx(50.0)]


def test_startup_with_events_out_of_order_fails(tmp_path):
    startup_files(str(tmp_path), (1e-6, 1e-6, 1e-6))
    write(str(tmp_path), "startup_events.dat", ["ramp", "disable", "enable_a", "disable_a", "enable_c", "stop"],
          [[0.0, 50e-6, 130e-6, 110e-6, 70e-6, 170e-6]])
    with pytest.raises(measure.MeasureError):
        measure.bench_startup(str(tmp_path))


def test_startup_without_channel_c_fails(tmp_path):
    startup_files(str(tmp_path), (1e-6, 1e-6, 1e-6))
    write(str(tmp_path), "startup_events.dat", ["ramp", "disable", "enable", "stop"], [[0.0, 50e-6, 70e-6, 110e-6]])
    with pytest.raises(measure.MeasureError):
        measure.bench_startup(str(tmp_path))


ENABLE_STATES = ((0, 0, 0, 0, 0, 0), (1, 0, 0, 0, 0, 0), (1, 1, 0, 0, 0, 0), (1, 0, 1, 0, 0, 0), (1, 1, 1, 0, 0, 0),
                 (0, 0, 0, 1, 1, 1), (1, 0, 0, 0, 1, 1))


def enable_files(folder, statics=(0.0, 0.0, 0.0), moving=0.0, irefs=(10e-6,) * 5, raised=None, states=ENABLE_STATES):
    """Operating points in ENABLE_STATES (enables, then fast pins); statics move pin A in states 2 to 4,
    and `raised` puts one disabled gate (state index, channel) at 0.4 mV over the others' 0.1 mV. The
    off state draws 20 nA with the fast pins low and 30 nA with them high."""
    rows = []
    running = iter(irefs)
    for k, levels in enumerate(states):
        pins = []
        for c, level in zip("abc", levels[:3]):
            if level:
                pins.append(0.8 + (statics[k - 2] if c == "a" and 2 <= k <= 4 else 0.0))
            else:
                pins.append(0.4e-3 if raised == (k, c) else 0.1e-3)
        if any(levels[:3]):
            current, iref = -150e-6, next(running, 10e-6)
        else:
            current, iref = -30e-9 if any(levels[3:]) else -20e-9, 0.0
        rows.append([0.0, *levels, current, *pins, iref])
    write(folder, "enable_ops.dat",
          ["scale", "enable_a", "enable_b", "enable_c", "fast_a", "fast_b", "fast_c", "ivdd", "pin_a", "pin_b", "pin_c",
           "iref"], rows)
    time = [k * 1e-6 for k in range(241)]
    pin = [0.8 + (moving if 10 <= k < 60 else 0.0) for k in range(241)]
    write(folder, "enable.dat", ["time", "pin_a", "out_a"], zip(time, pin, pin))


@pytest.mark.parametrize("static, moving", [(0.2e-3, 0.5e-3), (0.5e-3, 0.2e-3)])
def test_enable_takes_the_larger_disturbance(tmp_path, capsys, static, moving):
    enable_files(str(tmp_path), (static, 0.0, 0.0), moving)
    measure.bench_enable(str(tmp_path))
    found = figures(capsys)
    assert found["disturb_mv"] == [pytest.approx(0.5)]
    assert found["static_disturb_mv"] == [pytest.approx(1e3 * static)]
    assert found["off_current_na"] == [pytest.approx(20.0)]
    assert found["off_current_fast_na"] == [pytest.approx(30.0)]
    assert found["off_gate_mv"] == [pytest.approx(0.1)]


@pytest.mark.parametrize("statics", [(0.3e-3, -0.1e-3, 0.2e-3), (0.1e-3, -0.3e-3, 0.2e-3), (0.1e-3, 0.2e-3, -0.3e-3)])
def test_enable_takes_the_largest_static_move(tmp_path, capsys, statics):
    enable_files(str(tmp_path), statics)
    measure.bench_enable(str(tmp_path))
    assert figures(capsys)["static_disturb_mv"] == [pytest.approx(0.3)]


@pytest.mark.parametrize("raised", [(0, "a"), (0, "b"), (0, "c"), (1, "b"), (1, "c"), (2, "c"), (3, "b"),
                                    (5, "a"), (5, "b"), (5, "c"), (6, "b"), (6, "c")])
def test_enable_takes_every_disabled_gate(tmp_path, capsys, raised):
    enable_files(str(tmp_path), raised=raised)
    measure.bench_enable(str(tmp_path))
    assert figures(capsys)["off_gate_mv"] == [pytest.approx(0.4)]


@pytest.mark.parametrize("dead", range(5))
def test_enable_refuses_a_dead_reference_with_a_channel_on(tmp_path, dead):
    irefs = [10e-6] * 5
    irefs[dead] = 0.5e-6
    enable_files(str(tmp_path), irefs=irefs)
    with pytest.raises(measure.MeasureError):
        measure.bench_enable(str(tmp_path))


@pytest.mark.parametrize("missing", range(7))
def test_enable_without_a_state_fails(tmp_path, missing):
    enable_files(str(tmp_path), states=ENABLE_STATES[:missing] + ((0, 1, 1, 0, 0, 0),) + ENABLE_STATES[missing + 1:])
    with pytest.raises(measure.MeasureError):
        measure.bench_enable(str(tmp_path))


def test_enable_without_the_fast_columns_fails(tmp_path):
    enable_files(str(tmp_path))
    data = measure.read_columns(str(tmp_path / "enable_ops.dat"), ["fast_a"])
    del data["fast_a"]
    write(str(tmp_path), "enable_ops.dat", list(data), zip(*data.values()))
    with pytest.raises(measure.MeasureError):
        measure.bench_enable(str(tmp_path))


def test_reference_reads_the_last_ten_microseconds(tmp_path, capsys):
    time = [k * 1e-6 for k in range(81)]
    write(str(tmp_path), "reference.dat", ["time", "iref", "iinj"],
          [[t, 10e-6 if t >= 70e-6 else 5e-6, 2e-11] for t in time])
    measure.bench_reference(str(tmp_path))
    found = figures(capsys)
    assert found["iref_ua"] == [pytest.approx(10.0)]
    assert found["injector_na"] == [pytest.approx(0.02)]


def test_reference_refuses_a_dead_reference(tmp_path):
    time = [k * 1e-6 for k in range(81)]
    write(str(tmp_path), "reference.dat", ["time", "iref", "iinj"], [[t, 0.2e-6, 2e-6] for t in time])
    with pytest.raises(measure.MeasureError):
        measure.bench_reference(str(tmp_path))


def test_unknown_bench_is_refused():
    assert measure.main(["measure.py", "nothing"]) == 2


def test_run_without_a_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert measure.main(["measure.py", "noise"]) == 1


def test_run_with_an_empty_run_folder_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "psrr"]) == 1


def settle_files(folder, taus, stop=6e-3, iref=lambda t: 10e-6):
    time = [k * 2e-6 for k in range(int(stop / 2e-6) + 1)]
    low, high = 0.6, 0.6 + 63 * 0.005
    columns = []
    for tau in taus:
        pin = []
        for t in time:
            if t < 2e-3:
                pin.append(low * (1 - math.exp(-t / tau)))
            elif t < 4e-3:
                pin.append(high + (low - high) * math.exp(-(t - 2e-3) / tau))
            else:
                pin.append(low + (high - low) * math.exp(-(t - 4e-3) / tau))
        columns.append(pin)
    write(folder, "settle.dat", ["time", "iref", "pin_a", "pin_b", "pin_c"],
          zip(time, [iref(t) for t in time], *columns))
    write(folder, "settle_events.dat", ["rise", "fall", "stop"], [[2e-3, 4e-3, stop]])


@pytest.mark.parametrize("taus", [(150e-6, 100e-6, 120e-6), (100e-6, 150e-6, 120e-6), (100e-6, 120e-6, 150e-6)])
def test_settle_takes_the_slowest_channel(tmp_path, capsys, taus):
    settle_files(str(tmp_path), taus)
    measure.bench_settle(str(tmp_path))
    found = figures(capsys)
    half_lsb = 0.0025
    assert found["settle_powerup_us"] == [pytest.approx(150 * math.log(0.6 / half_lsb), rel=0.01)]
    assert found["settle_rise_us"] == [pytest.approx(150 * math.log(0.315 / half_lsb), rel=0.01)]
    assert found["settle_us"] == found["settle_powerup_us"]


def test_settle_still_moving_at_an_event_fails(tmp_path):
    settle_files(str(tmp_path), (100e-6, 100e-6, 600e-6))
    with pytest.raises(measure.MeasureError):
        measure.bench_settle(str(tmp_path))


def test_settle_cut_short_fails(tmp_path):
    settle_files(str(tmp_path), (150e-6, 100e-6, 100e-6), stop=5e-3)
    write(str(tmp_path), "settle_events.dat", ["rise", "fall", "stop"], [[2e-3, 4e-3, 6e-3]])
    with pytest.raises(measure.MeasureError):
        measure.bench_settle(str(tmp_path))


@pytest.mark.parametrize("iref", [lambda t: 0.5e-6 if t > 3.9e-3 else 10e-6, lambda t: 0.0])
def test_settle_refuses_a_dead_reference(tmp_path, iref):
    settle_files(str(tmp_path), (150e-6, 100e-6, 100e-6), iref=iref)
    with pytest.raises(measure.MeasureError):
        measure.bench_settle(str(tmp_path))


def test_settle_prints_the_reference(tmp_path, capsys):
    settle_files(str(tmp_path), (150e-6, 100e-6, 100e-6), iref=lambda t: 9e-6 if t > 5e-3 else 10e-6)
    measure.bench_settle(str(tmp_path))
    assert figures(capsys)["iref_ua"] == [pytest.approx(9.0)]


MATCH_COLUMNS = ["scale", "code", "iref", "tap_a", "pin_a", "tap_b", "pin_b", "tap_c", "pin_c"]


def match_files(folder, steps, offsets, irefs=(10e-6, 10e-6), codes=(0, 63)):
    rows = []
    for code, iref in zip(codes, irefs):
        row = [0.0, code, iref]
        for step, offset in zip(steps, offsets):
            pin = 0.55 + step * code + offset
            row += [pin - offset, pin]
        rows.append(row)
    write(folder, "match_ops.dat", MATCH_COLUMNS, rows)


# The widest pair moves with the order of the channels, and so does the largest offset.
@pytest.mark.parametrize("steps, offsets, pair", [
    ((0.005, 0.0051, 0.00502), (1e-3, -3e-3, 0.5e-3), "ab"),
    ((0.0051, 0.00502, 0.005), (-3e-3, 0.5e-3, 1e-3), "ac"),
    ((0.00502, 0.005, 0.0051), (0.5e-3, 1e-3, -3e-3), "bc"),
])
def test_match_takes_the_worst_pair_and_the_largest_offset(tmp_path, capsys, steps, offsets, pair):
    match_files(str(tmp_path), steps, offsets)
    measure.bench_match(str(tmp_path))
    found = figures(capsys)
    assert found["step_mismatch_pct"] == [pytest.approx(100 * 0.0001 / 0.00505, rel=1e-4)]
    assert found[f"step_mismatch_{pair}_pct"] == [pytest.approx(100 * 0.0001 / 0.00505, rel=1e-4)]
    assert found["offset_mv"] == [pytest.approx(3.0, rel=1e-6)]


def test_match_pair_figures(tmp_path, capsys):
    match_files(str(tmp_path), (0.005, 0.0051, 0.00502), (0.0, 0.0, 0.0))
    measure.bench_match(str(tmp_path))
    found = figures(capsys)
    assert found["step_mismatch_ab_pct"] == [pytest.approx(100 * 0.0001 / 0.00505, rel=1e-4)]
    assert found["step_mismatch_ac_pct"] == [pytest.approx(100 * 0.00002 / 0.00501, rel=1e-4)]
    assert found["step_mismatch_bc_pct"] == [pytest.approx(100 * 0.00008 / 0.00506, rel=1e-4)]


@pytest.mark.parametrize("irefs", [(0.5e-6, 10e-6), (10e-6, 0.5e-6)])
def test_match_refuses_a_dead_reference(tmp_path, irefs):
    match_files(str(tmp_path), (0.005,) * 3, (0.0,) * 3, irefs)
    with pytest.raises(measure.MeasureError):
        measure.bench_match(str(tmp_path))


def test_match_refuses_a_repeated_code(tmp_path):
    match_files(str(tmp_path), (0.005,) * 3, (0.0,) * 3, (10e-6,) * 3, codes=(0, 0, 63))
    with pytest.raises(measure.MeasureError):
        measure.bench_match(str(tmp_path))


@pytest.mark.parametrize("falling", ["a", "b", "c"])
def test_match_refuses_a_gate_that_falls(tmp_path, falling):
    steps = tuple(-0.005 if c == falling else 0.005 for c in "abc")
    match_files(str(tmp_path), steps, (0.0,) * 3)
    with pytest.raises(measure.MeasureError):
        measure.bench_match(str(tmp_path))


def test_match_without_code_63_fails(tmp_path):
    write(str(tmp_path), "match_ops.dat", MATCH_COLUMNS, [[0.0, 0, 10e-6, 0.6, 0.6, 0.6, 0.6, 0.6, 0.6]])
    with pytest.raises(measure.MeasureError):
        measure.bench_match(str(tmp_path))


def test_match_without_channel_c_fails(tmp_path):
    write(str(tmp_path), "match_ops.dat", MATCH_COLUMNS[:7],
          [[0.0, 0, 10e-6, 0.6, 0.6, 0.6, 0.6], [0.0, 63, 10e-6, 0.9, 0.9, 0.9, 0.9]])
    with pytest.raises(measure.MeasureError):
        measure.bench_match(str(tmp_path))


@pytest.mark.parametrize("errors", [(2e-3, -5e-3), (-5e-3, 2e-3)])
def test_channel_takes_the_larger_error(tmp_path, capsys, errors):
    rows = [[0.0, 0, 0.55, 0.55 + errors[0], 0.55 + errors[0]],
            [0.0, 63, 0.865, 0.865 + errors[1], 0.865 + errors[1]]]
    write(str(tmp_path), "channel_ops.dat", ["scale", "code", "tap", "out", "pin"], rows)
    measure.bench_channel(str(tmp_path))
    found = figures(capsys)
    assert found["buffer_error_mv"] == [pytest.approx(5.0)]
    assert found["lsb_mv"] == [pytest.approx(1e3 * (0.315 + errors[1] - errors[0]) / 63)]


def test_channel_without_code_0_fails(tmp_path):
    write(str(tmp_path), "channel_ops.dat", ["scale", "code", "tap", "out", "pin"], [[0.0, 63, 0.8, 0.8, 0.8]])
    with pytest.raises(measure.MeasureError):
        measure.bench_channel(str(tmp_path))


# CORE

CORE_HEADER = ["time", "i_idac_a", "i_ibias_a", "i_idac_b", "i_ibias_b", "i_idac_c", "i_ibias_c"]


def core_rows(currents, stop=60e-6):
    """Every output at its current from 20 us on, after a power-up from zero."""
    times = [k * 1e-6 for k in range(int(round(stop / 1e-6)) + 1)]
    return [[t] + [value if t >= 20e-6 else 0.0 for value in currents] for t in times]


def test_core_reads_iref_and_spread(tmp_path, capsys):
    # ibias_b is 2% high once doubled; the mean of the six is then 0.333% high
    write(str(tmp_path), "core.dat", CORE_HEADER, core_rows([10e-6, 5e-6, 10e-6, 5.1e-6, 10e-6, 5e-6]))
    measure.bench_core(str(tmp_path))
    found = figures(capsys)
    assert found["iref_ua"] == [pytest.approx(10.0)]
    mean = (5 * 10e-6 + 10.2e-6) / 6
    assert found["spread_pct"] == [pytest.approx(100 * (10.2e-6 - mean) / mean)]


def test_core_refuses_a_dead_reference(tmp_path):
    write(str(tmp_path), "core.dat", CORE_HEADER, core_rows([2e-9, 1e-9, 2e-9, 1e-9, 2e-9, 1e-9]))
    with pytest.raises(measure.MeasureError):
        measure.bench_core(str(tmp_path))


def test_core_refuses_a_garbled_file(tmp_path):
    (tmp_path / "core.dat").write_text(" ".join(CORE_HEADER) + "\n0 1e-5 5e-6 oops 5e-6 1e-5 5e-6\n")
    with pytest.raises(measure.MeasureError):
        measure.bench_core(str(tmp_path))
    (tmp_path / "core.dat").write_text("time i_idac_a\n0 1e-5\n")
    with pytest.raises(measure.MeasureError):
        measure.bench_core(str(tmp_path))


def test_output_spread_weighs_ibias_twice():
    assert measure.output_spread([1.0, 1.0, 1.0], [0.5, 0.5, 0.5]) == pytest.approx(0.0)
    # doubled, the six are 1, 1, 1, 1, 1 and 0.88 about a mean of 0.98
    assert measure.output_spread([1.0, 1.0, 1.0], [0.5, 0.5, 0.44]) == pytest.approx(100 * 0.10 / 0.98)


# AGGRESSOR

AGGRESSOR_QUIET = 0.7  # stub gate-source voltage of both copies on ideal grids
AGGRESSOR_FILES = ["aggressor_grid_op.dat", "aggressor_ideal_op.dat", "aggressor_grid.dat",
                   "aggressor_coupling.dat", "aggressor_events.dat"]


def aggressor_files(folder, grid, coupling=None, channels=1, iref=None, stop=1.5e-6, counter=None,
                    first=None, ideal_ground=0.0, grid_ground=1.5e-3, apart=0.0, coupling_run=1):
    """Stub gate-source and buffer-output waves from 100 ns on, per {(channel, copy): (static, shift,
    amplitude, settled)}: the grid's operating point lies `static` above the ideal one, the gate pin adds
    `shift` and a 25 MHz sine of `amplitude`, the device's gate the same shift and ten times the sine,
    and the buffer output adds `settled` and a 50 MHz sine of 5 mV. The coupling run starts from the ideal operating point. A six-bit count steps 2 ns after each
    clock edge."""
    period, release, edge, start = 20e-9, 15e-9, 30e-9, 100e-9
    pairs = [(channel, copy) for channel in "abc"[:channels] for copy in ("current", "voltage")]
    coupling = coupling or {pair: (0.0, 1e-6, 1e-6, 0.0) for pair in pairs}
    iref = iref or {}
    time = [k * 1e-9 for k in range(int(round(stop / 1e-9)) + 1)]

    def count(t):
        return 0 if t < edge + 2e-9 else (int((t - edge - 2e-9) / period) + 1) % 64

    def waves(table, t):
        row = []
        for kind in ("gs", "out", "device"):
            for pair in pairs:
                static, shift, amplitude, settled = table[pair]
                if kind == "gs":
                    moving = shift + amplitude * math.sin(2 * math.pi * 25e6 * t)
                elif kind == "out":
                    moving = settled + 5e-3 * math.sin(2 * math.pi * 50e6 * t)
                else:
                    moving = shift + 10 * amplitude * math.sin(2 * math.pi * 25e6 * t)
                row.append(AGGRESSOR_QUIET + static + (moving if t >= start else 0.0))
        return row

    names = [f"{kind}_{channel}_{copy}" for kind in ("gs", "out", "device") for channel, copy in pairs]
    header = ["time", "count", "ground_current", "ground_voltage"] + names
    counter = counter or count
    for run, table, ground in (("grid", grid, grid_ground), ("coupling", coupling, ideal_ground))[:1 + coupling_run]:
        rows = [[t, counter(t), ground, ground] + waves(table, t) for t in time]
        if first is not None and first[0] == run:
            rows[0][4] += first[1]
        write(folder, f"aggressor_{run}.dat", header, rows)
    op_header = ["yes", "iref_current", "iref_voltage", "ground_current", "ground_voltage"] + names
    for run, table, ground in (("grid", grid, grid_ground), ("ideal", None, ideal_ground)):
        values = [1.0] + [iref.get((run, copy), 10e-6) for copy in ("current", "voltage")] + [ground, ground]
        for kind in ("gs", "out", "device"):
            for pair in pairs:
                level = AGGRESSOR_QUIET + (table[pair][0] if table else 0.0)
                values.append(level + (apart if run == "ideal" and pair[1] == "voltage" else 0.0))
        write(folder, f"aggressor_{run}_op.dat", op_header, [values])
    write(folder, "aggressor_events.dat",
          ["period", "release", "edge", "start", "stop", "bits", "channels", "coupling"],
          [[period, release, edge, start, stop, 6, channels, coupling_run]])


QUIET_GRID = {("a", "current"): (2e-6, -1e-6, 3e-6, 4e-6), ("a", "voltage"): (-1.4e-3, -50e-6, 2e-3, 0.0)}


def test_aggressor_reads_static_mean_peak_and_settled_errors_of_both_copies(tmp_path, capsys):
    coupling = {("a", "current"): (0.0, 5e-6, 1e-6, -20e-6), ("a", "voltage"): (0.0, 1e-6, 8e-6, 2e-6)}
    aggressor_files(str(tmp_path), QUIET_GRID, coupling)
    measure.bench_aggressor(str(tmp_path))
    found = figures(capsys)
    expected = {
        "static_a_current_uv": 2.0, "mean_a_current_uv": 1.0, "peak_a_current_uv": 4.0,
        "settled_a_current_uv": 6.0, "error_a_current_uv": 6.0,
        "static_a_voltage_uv": -1400.0, "mean_a_voltage_uv": -1450.0, "peak_a_voltage_uv": 3450.0,
        "settled_a_voltage_uv": -1400.0, "error_a_voltage_uv": 3450.0,
        "coupling_mean_a_current_uv": 5.0, "coupling_peak_a_current_uv": 6.0,
        "coupling_settled_a_current_uv": -20.0, "coupling_error_a_current_uv": 20.0,
        "coupling_mean_a_voltage_uv": 1.0, "coupling_peak_a_voltage_uv": 9.0,
        "coupling_settled_a_voltage_uv": 2.0, "coupling_error_a_voltage_uv": 9.0,
        "disturb_current_uv": 6.0, "disturb_voltage_uv": 3450.0,
        "coupling_current_uv": 20.0, "coupling_voltage_uv": 9.0,
        "device_peak_a_current_uv": 31.0, "device_peak_a_voltage_uv": 21450.0,
        "coupling_device_peak_a_voltage_uv": 81.0,
        "error_ratio": 575.0, "ground_current_mean_mv": 1.5, "ground_voltage_peak_mv": 1.5, "iref_ua": 10.0,
    }
    for name, value in expected.items():
        assert found[name] == [pytest.approx(value, rel=1e-3, abs=1e-6)], name
    assert "coupling_static_a_current_uv" not in found


def test_aggressor_without_the_coupling_run_prints_the_grid_figures_alone(tmp_path, capsys):
    aggressor_files(str(tmp_path), QUIET_GRID, coupling_run=0)
    measure.bench_aggressor(str(tmp_path))
    found = figures(capsys)
    assert found["disturb_current_uv"] == [pytest.approx(6.0, rel=1e-3)]
    assert found["error_ratio"] == [pytest.approx(575.0, rel=1e-3)]
    assert not [name for name in found if name.startswith("coupling")]


@pytest.mark.parametrize("errors, expected", [
    ((30e-6, 0.0, 0.0, 0.0), 30.0),
    ((-30e-6, 30e-6, 0.0, 0.0), 30.0),
    ((0.0, -25e-6, 0.0, 0.0), 25.0),
    ((0.0, 0.0, 25e-6, 0.0), 25.0),
    ((0.0, 0.0, 0.0, -40e-6), 40.0),
    ((5e-6, 0.0, 1e-6, 40e-6), 45.0),
])
def test_aggressor_error_is_the_largest_part(tmp_path, capsys, errors, expected):
    aggressor_files(str(tmp_path), {("a", "current"): errors, ("a", "voltage"): (-1e-3, 0.0, 0.0, 0.0)})
    measure.bench_aggressor(str(tmp_path))
    found = figures(capsys)
    assert found["disturb_current_uv"] == [pytest.approx(expected, rel=1e-3)]
    assert found["disturb_voltage_uv"] == [pytest.approx(1000.0, rel=1e-3)]


@pytest.mark.parametrize("larger, channels", [("a", 2), ("b", 2), ("a", 3), ("b", 3), ("c", 3)])
def test_aggressor_takes_the_worst_channel(tmp_path, capsys, larger, channels):
    grid = {(channel, copy): (1e-6, 0.0, 0.0, 0.0) for channel in "abc"[:channels] for copy in ("current", "voltage")}
    grid[(larger, "current")] = (-8e-6, 0.0, 0.0, 0.0)
    grid[(larger, "voltage")] = (3e-6, 0.0, 0.0, 0.0)
    aggressor_files(str(tmp_path), grid, channels=channels)
    measure.bench_aggressor(str(tmp_path))
    found = figures(capsys)
    assert found["disturb_current_uv"] == [pytest.approx(8.0, rel=1e-3)]
    assert found["disturb_voltage_uv"] == [pytest.approx(3.0, rel=1e-3)]
    assert found["error_ratio"] == [pytest.approx(3.0 / 8.0, rel=1e-3)]
    assert found[f"error_{larger}_current_uv"] == [pytest.approx(8.0, rel=1e-3)]


@pytest.mark.parametrize("low", [("grid", "current"), ("grid", "voltage"), ("ideal", "current"),
                                 ("ideal", "voltage")])
def test_aggressor_refuses_a_reference_that_has_not_started(tmp_path, low):
    aggressor_files(str(tmp_path), QUIET_GRID, iref={low: 0.5e-6})
    with pytest.raises(measure.MeasureError):
        measure.bench_aggressor(str(tmp_path))


@pytest.mark.parametrize("iref", [{("grid", "current"): 9e-6, ("ideal", "voltage"): 11e-6},
                                  {("grid", "current"): 11e-6, ("ideal", "voltage"): 9e-6}])
def test_aggressor_prints_the_lowest_reference(tmp_path, capsys, iref):
    aggressor_files(str(tmp_path), QUIET_GRID, iref=iref)
    measure.bench_aggressor(str(tmp_path))
    assert figures(capsys)["iref_ua"] == [pytest.approx(9.0)]


@pytest.mark.parametrize("counter", [
    lambda t: 0,
    lambda t: 0 if t < 32e-9 else (int((t - 32e-9) / 20e-9) + 1) % 64 & ~8,
    lambda t: 0 if t < 32e-9 else (int((t - 32e-9) / 40e-9) + 1) % 64,
    lambda t: 0 if t < 32e-9 else (int((t - 32e-9) / 20e-9) + 1) % 32,
])
def test_aggressor_refuses_a_counter_that_does_not_count(tmp_path, counter):
    aggressor_files(str(tmp_path), QUIET_GRID, counter=counter)
    with pytest.raises(measure.MeasureError):
        measure.bench_aggressor(str(tmp_path))


def test_aggressor_too_short_for_a_whole_count_fails(tmp_path):
    aggressor_files(str(tmp_path), QUIET_GRID, stop=1.2e-6)
    with pytest.raises(measure.MeasureError):
        measure.bench_aggressor(str(tmp_path))


@pytest.mark.parametrize("run", ["grid", "coupling"])
def test_aggressor_not_started_from_the_operating_point_fails(tmp_path, run):
    aggressor_files(str(tmp_path), QUIET_GRID, first=(run, 1e-6))
    with pytest.raises(measure.MeasureError):
        measure.bench_aggressor(str(tmp_path))


@pytest.mark.parametrize("grounds", [(1e-5, 1.5e-3), (0.0, 0.0)])
def test_aggressor_needs_ideal_grids_ideal_and_the_grid_in_place(tmp_path, grounds):
    aggressor_files(str(tmp_path), QUIET_GRID, ideal_ground=grounds[0], grid_ground=grounds[1])
    with pytest.raises(measure.MeasureError):
        measure.bench_aggressor(str(tmp_path))


def test_aggressor_with_copies_biased_apart_fails(tmp_path):
    aggressor_files(str(tmp_path), QUIET_GRID, apart=5e-3)
    with pytest.raises(measure.MeasureError):
        measure.bench_aggressor(str(tmp_path))


def test_aggressor_without_a_product_error_fails(tmp_path):
    aggressor_files(str(tmp_path), {("a", "current"): (0.0, 0.0, 0.0, 0.0), ("a", "voltage"): (1e-3, 0.0, 0.0, 0.0)})
    with pytest.raises(measure.MeasureError):
        measure.bench_aggressor(str(tmp_path))


@pytest.mark.parametrize("name", AGGRESSOR_FILES)
def test_aggressor_with_a_missing_file_fails(tmp_path, name):
    aggressor_files(str(tmp_path), QUIET_GRID)
    (tmp_path / name).unlink()
    with pytest.raises(measure.MeasureError):
        measure.bench_aggressor(str(tmp_path))


@pytest.mark.parametrize("events", ["20e-9 15e-9 x 1e-7 1.5e-6 6 1 1", "20e-9 15e-9 30e-9 1e-7 1.5e-6 6 4 1",
                                    "20e-9 15e-9 30e-9 1e-7 1.5e-6 6 3 1",
                                    "20e-9 15e-9 30e-9 1e-7 1.5e-6 6 2 1", "20e-9 15e-9 30e-9 1e-7 1.5e-6 6 1 2",
                                    "20e-9 15e-9 30e-9 1e-7 1.5e-6 6 1"])
def test_aggressor_with_garbled_events_fails(tmp_path, events):
    aggressor_files(str(tmp_path), QUIET_GRID)
    (tmp_path / "aggressor_events.dat").write_text("period release edge start stop bits channels coupling\n"
                                                   + events + "\n")
    with pytest.raises(measure.MeasureError):
        measure.bench_aggressor(str(tmp_path))


# DECOUPLING CELL

def decap_files(folder, farads, conductance=(0.0, 0.0), frequencies=(1e5, 1e6, 1e7)):
    for line, capacitance, loss in zip(measure.DECAP_LINES, farads, conductance):
        write(folder, f"decap_{line}.dat", ["frequency", "current_re", "current_im"],
              [[f, loss, 2 * math.pi * f * capacitance] for f in frequencies])


def test_decap_reads_each_line_in_pf(tmp_path, capsys):
    decap_files(str(tmp_path), (10.2e-12, 5.1e-12))
    measure.bench_decap(str(tmp_path))
    found = figures(capsys)
    assert found["ibias_pf"] == [pytest.approx(10.2)]
    assert found["idac_pf"] == [pytest.approx(5.1)]


@pytest.mark.parametrize("farads", [(-10e-12, 5e-12), (10e-12, 0.0)])
def test_decap_refuses_a_line_that_is_no_capacitor(tmp_path, farads):
    decap_files(str(tmp_path), farads)
    with pytest.raises(measure.MeasureError):
        measure.bench_decap(str(tmp_path))


def test_decap_refuses_a_lossy_line(tmp_path):
    # 1 MOhm to VSS beside 10 pF is a conductance of 0.016 of the susceptance at 1 MHz
    decap_files(str(tmp_path), (10e-12, 5e-12), conductance=(1e-6, 0.0))
    with pytest.raises(measure.MeasureError):
        measure.bench_decap(str(tmp_path))


def test_decap_without_1_mhz_fails(tmp_path):
    decap_files(str(tmp_path), (10e-12, 5e-12), frequencies=(1e5, 1e7))
    with pytest.raises(measure.MeasureError):
        measure.bench_decap(str(tmp_path))


@pytest.mark.parametrize("line", ["ibias", "idac"])
def test_decap_with_a_missing_or_garbled_file_fails(tmp_path, line):
    decap_files(str(tmp_path), (10e-12, 5e-12))
    (tmp_path / f"decap_{line}.dat").unlink()
    with pytest.raises(measure.MeasureError):
        measure.bench_decap(str(tmp_path))
    decap_files(str(tmp_path), (10e-12, 5e-12))
    (tmp_path / f"decap_{line}.dat").write_text("frequency current_re current_im\n1e6 0 nan\n")
    with pytest.raises(measure.MeasureError):
        measure.bench_decap(str(tmp_path))


FAST_TIMES = {"enable": 20e-6, "fall": 170e-6, "rise": 320e-6, "stop": 470e-6, "hold": 40e-6}
FAST_LEVELS = {0: 0.6, 63: 0.6 + 63 * 0.005}
HALF_LSB = 0.0025


def fast_files(folder, taus=(1e-6, 1e-6, 1e-6), exits=None, drift=None, stop=None, iref=lambda t: 10e-6,
               op_irefs=(10e-6, 10e-6), supply=(-150e-6, -150e-6), times=FAST_TIMES):
    """The fast bench's files: each gate leaves VSS at the enable and steps to 0 and to 63, each time
    settling with its own tau. exits[(event, channel)] adds a step at the fast pin's fall, which then
    decays at R_f C_f, and drift[(event, channel)] makes a gate creep towards that offset from the
    fall. VDD's current is supply[0] while the fast pins are high and supply[1] otherwise."""
    exits, drift = exits or {}, drift or {}
    events = [("enable", 63), ("fall", 0), ("rise", 63)]
    ends = {"enable": times["fall"], "fall": times["rise"], "rise": times["stop"]}
    end = stop if stop is not None else times["stop"]
    time = [k * 0.1e-6 for k in range(int(round(end / 0.1e-6)) + 1)]
    columns = []
    for channel, tau in zip("abc", taus):
        pin, previous = [], 0.0
        for t in time:
            value = 0.0
            for name, code in events:
                start, fall = times[name], times[name] + times["hold"]
                if start <= t < ends[name]:
                    value = FAST_LEVELS[code] + (previous_level(events, name) - FAST_LEVELS[code]) * math.exp(-(t - start) / tau)
                    if t >= fall:
                        value += exits.get((name, channel), 0.0) * math.exp(-(t - fall) / 160e-6)
                        value += drift.get((name, channel), 0.0) * (1 - math.exp(-(t - fall) / 160e-6))
            pin.append(value)
        columns.append(pin)
    fast_high = [any(times[name] <= t < times[name] + times["hold"] for name, _ in events) for t in time]
    write(folder, "fast.dat", ["time", "iref", "ivdd", "pin_a", "pin_b", "pin_c"],
          zip(time, [iref(t) if t >= times["enable"] else 1e-12 for t in time],
              [supply[0] if high else supply[1] for high in fast_high], *columns))
    write(folder, "fast_ops.dat", ["scale", "code", "iref", "pin_a", "pin_b", "pin_c"],
          [[1.8, code, current] + [FAST_LEVELS[code]] * 3 for code, current in zip((63, 0), op_irefs)])
    write(folder, "fast_events.dat", ["enable", "fall", "rise", "stop", "hold"],
          [[times[name] for name in ("enable", "fall", "rise", "stop", "hold")]])


def previous_level(events, name):
    names = [event for event, _ in events]
    index = names.index(name)
    return 0.0 if index == 0 else FAST_LEVELS[events[index - 1][1]]


@pytest.mark.parametrize("taus", [(1e-6, 2e-6, 3e-6), (3e-6, 2e-6, 1e-6)])
def test_fast_settle_takes_the_slowest_gate_and_event(tmp_path, capsys, taus):
    fast_files(str(tmp_path), taus)
    measure.bench_fast(str(tmp_path))
    found = figures(capsys)
    high, low = FAST_LEVELS[63], FAST_LEVELS[0]
    assert found["settle_us"] == [pytest.approx(3.0 * math.log(high / HALF_LSB), rel=1e-2)]
    assert found["settled"] == [1.0]
    for channel, tau in zip("abc", taus):
        assert found[f"settle_enable_{channel}_us"] == [pytest.approx(1e6 * tau * math.log(high / HALF_LSB), rel=1e-2)]
        assert found[f"settle_fall_{channel}_us"] == [pytest.approx(1e6 * tau * math.log((high - low) / HALF_LSB), rel=1e-2)]
        assert found[f"settle_rise_{channel}_us"] == [pytest.approx(1e6 * tau * math.log((high - low) / HALF_LSB), rel=1e-2)]
        assert found[f"lsb_{channel}_mv"] == [pytest.approx(5.0)]


@pytest.mark.parametrize("event", ["enable", "fall", "rise"])
@pytest.mark.parametrize("size", [40e-6, -40e-6])
def test_fast_exit_step_of_known_size(tmp_path, capsys, event, size):
    exits = {(name, channel): 10e-6 for name in ("enable", "fall", "rise") for channel in "abc"}
    exits[(event, "b")] = size
    fast_files(str(tmp_path), exits=exits)
    measure.bench_fast(str(tmp_path))
    found = figures(capsys)
    # The step decays at R_f C_f by about 2% over the window after the fall.
    assert found["exit_step_mv"] == [pytest.approx(1e3 * abs(size), rel=0.03)]
    assert found[f"exit_step_{event}_b_mv"] == [pytest.approx(1e3 * size, rel=0.03)]
    assert found["exit_step_rise_c_mv"] == [pytest.approx(1e-2, rel=0.03)]
    assert found["settle_us"][0] < 10.0


def test_fast_gate_drifting_after_the_fall_gives_the_whole_window(tmp_path, capsys):
    # 1.5 half-LSB towards an offset at R_f C_f: the band is left 65 us after the fall and never re-entered.
    fast_files(str(tmp_path), drift={("fall", "c"): 3 * HALF_LSB})
    measure.bench_fast(str(tmp_path))
    found = figures(capsys)
    assert found["settle_fall_c_us"] == [pytest.approx(150.0)]
    assert found["settle_us"] == [pytest.approx(150.0)]
    assert found["settled"] == [0.0]


def test_fast_gate_drifting_back_inside_the_window_is_timed(tmp_path, capsys):
    # An exit step of 1.5 half-LSB decays back into the band 160 ln 1.5 us after the fall.
    fast_files(str(tmp_path), exits={("enable", "a"): 1.5 * HALF_LSB})
    measure.bench_fast(str(tmp_path))
    found = figures(capsys)
    assert found["settle_enable_a_us"] == [pytest.approx(40.0 + 160.0 * math.log(1.5), rel=1e-2)]
    assert found["settled"] == [1.0]


def test_fast_reads_the_supply_with_the_fast_pins_high_and_low(tmp_path, capsys):
    fast_files(str(tmp_path), supply=(-160e-6, -150e-6))
    measure.bench_fast(str(tmp_path))
    found = figures(capsys)
    assert found["supply_fast_ua"] == [pytest.approx(160.0)]
    assert found["supply_normal_ua"] == [pytest.approx(150.0)]


def test_fast_run_that_ends_early_fails(tmp_path):
    fast_files(str(tmp_path), stop=400e-6)
    with pytest.raises(measure.MeasureError):
        measure.bench_fast(str(tmp_path))


@pytest.mark.parametrize("op_irefs", [(0.5e-6, 10e-6), (10e-6, 0.2e-6)])
def test_fast_refuses_a_dead_reference_at_an_operating_point(tmp_path, op_irefs):
    fast_files(str(tmp_path), op_irefs=op_irefs)
    with pytest.raises(measure.MeasureError):
        measure.bench_fast(str(tmp_path))


@pytest.mark.parametrize("dead", [(50e-6, 60e-6), (300e-6, 320e-6), (460e-6, 471e-6)])
def test_fast_refuses_a_dead_reference_in_the_transient(tmp_path, dead):
    fast_files(str(tmp_path), iref=lambda t: 0.5e-6 if dead[0] <= t < dead[1] else 10e-6)
    with pytest.raises(measure.MeasureError):
        measure.bench_fast(str(tmp_path))


def test_fast_refuses_a_reference_running_before_the_enable(tmp_path):
    fast_files(str(tmp_path))
    data = measure.read_columns(str(tmp_path / "fast.dat"), ["time", "iref", "ivdd", "pin_a", "pin_b", "pin_c"])
    data["iref"] = [10e-6] * len(data["time"])
    write(str(tmp_path), "fast.dat", list(data), zip(*data.values()))
    with pytest.raises(measure.MeasureError):
        measure.bench_fast(str(tmp_path))


@pytest.mark.parametrize("name", ["fast.dat", "fast_ops.dat", "fast_events.dat"])
def test_fast_without_a_file_fails(tmp_path, name):
    fast_files(str(tmp_path))
    os.remove(tmp_path / name)
    with pytest.raises(measure.MeasureError):
        measure.bench_fast(str(tmp_path))


def test_fast_without_code_0_fails(tmp_path):
    fast_files(str(tmp_path))
    write(str(tmp_path), "fast_ops.dat", ["scale", "code", "iref", "pin_a", "pin_b", "pin_c"],
          [[1.8, 63, 10e-6] + [FAST_LEVELS[63]] * 3, [1.8, 63, 10e-6] + [FAST_LEVELS[63]] * 3])
    with pytest.raises(measure.MeasureError):
        measure.bench_fast(str(tmp_path))


@pytest.mark.parametrize("times", [dict(FAST_TIMES, rise=160e-6), dict(FAST_TIMES, hold=148e-6), dict(FAST_TIMES, hold=2e-6)])
def test_fast_events_out_of_order_fail(tmp_path, times):
    fast_files(str(tmp_path))
    write(str(tmp_path), "fast_events.dat", ["enable", "fall", "rise", "stop", "hold"],
          [[times[name] for name in ("enable", "fall", "rise", "stop", "hold")]])
    with pytest.raises(measure.MeasureError):
        measure.bench_fast(str(tmp_path))


# OPENED CHANNEL

FLAT_CHANNEL = """* extracted cells
.subckt lerbias_decap ibias idac VSS
X0 ibias VSS sky130_fd_pr__cap_mim_m3_1 l=25 w=25
.ends
.subckt lerbias_channel VDD VSS en fast idac ibias code[5] code[4] code[3] code[2] code[1] code[0] gate
X0 xbuffer_tail out xbuffer_fold VSS sky130_fd_pr__nfet_01v8_lvt ad=2.9 pd=20.29 as=2.9 ps=20.29 w=20 l=4
X1 xbuffer_fold
+   out   xbuffer_tail VSS sky130_fd_pr__nfet_01v8_lvt
+ ad=2.9 pd=20.29 as=2.9 ps=20.29 w=20 l=4
X2 xbuffer_first tap xbuffer_tail VSS sky130_fd_pr__nfet_01v8_lvt ad=2.9 pd=20.29 as=2.9 ps=20.29 w=20 l=4
X3 xbuffer_tail tap xbuffer_first VSS sky130_fd_pr__nfet_01v8_lvt ad=2.9 pd=20.29 as=2.9 ps=20.29 w=20 l=4
X4 xbuffer_fold xbuffer_fold xbuffer_fold VSS sky130_fd_pr__nfet_01v8_lvt ad=5.8 pd=40.58 as=0 ps=0 w=20 l=4
X5 xbuffer_first xbuffer_first xbuffer_first VSS sky130_fd_pr__nfet_01v8_lvt ad=5.8 pd=40.58 as=0 ps=0 w=20 l=4
X6 xbuffer_fold out VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=2
X7 out fast xbypass_mid VSS sky130_fd_pr__nfet_01v8_lvt ad=0.93 pd=6.62 as=0.495 ps=3.33 w=3 l=0.15
X8 VSS ibias out VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=2
X9 xbuffer_vdd_out xbuffer_first out VDD sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=2
X10 out gate VSS sky130_fd_pr__res_high_po_0p35 l=250
* R_f
C0 out xbuffer_fold 1.2f
C1 out VSS 3.4f
.ends lerbias_channel
.subckt lerbias_core VDD VSS
X0 VDD VSS VSS sky130_fd_pr__res_high_po w=1 l=40
.ends lerbias_core
"""


def test_open_channel_moves_the_inverting_fingers_alone():
    text, fingers, width = carve.open_channel(FLAT_CHANNEL)
    assert (fingers, width) == (2, 40.0)
    lines = FLAT_CHANNEL.splitlines()
    start, stop = lines.index(next(line for line in lines if line.startswith(".subckt lerbias_channel"))), \
        lines.index(".ends lerbias_channel")
    expected = [lines[start].replace("lerbias_channel", "lerbias_channel_open") + " out inn"] + lines[start + 1:stop]
    expected[1] = expected[1].replace("xbuffer_tail out", "xbuffer_tail inn")
    assert expected[3] == "+   out   xbuffer_tail VSS sky130_fd_pr__nfet_01v8_lvt"
    expected[3] = "+   inn   xbuffer_tail VSS sky130_fd_pr__nfet_01v8_lvt"
    assert text == "\n".join(expected + [".ends lerbias_channel_open"]) + "\n"
    ports, elements = carve.subcircuits(text)["lerbias_channel_open"]
    assert ports[-2:] == ["out", "inn"]
    assert sum(carve.element_nodes(line)[1] == "inn" for line in elements) == 2


def test_open_channel_without_an_inverting_finger_fails():
    text = FLAT_CHANNEL.replace("X0 xbuffer_tail out", "X0 xbuffer_tail outx").replace("+   out ", "+   outx ")
    with pytest.raises(ModelError, match="no nfet_01v8_lvt finger"):
        carve.open_channel(text)


@pytest.mark.parametrize("change", [("w=20 l=4\nX2", "w=10 l=4\nX2"),
                                    ("X3 xbuffer_tail tap", "X3 xbuffer_tail tap_n"),
                                    ("X0 xbuffer_tail out xbuffer_fold", "X0 xbuffer_tail out xbuffer_fold_n")])
def test_open_channel_with_unequal_halves_fails(change):
    with pytest.raises(ModelError, match="other half"):
        carve.open_channel(FLAT_CHANNEL.replace(*change))


@pytest.mark.parametrize("change", [(".subckt lerbias_channel VDD", ".subckt lerbias_chan VDD"),
                                    (".ends lerbias_channel\n", ""),
                                    ("X10 out gate", "X10 inn gate"),
                                    ("* extracted cells\n", "+ extracted cells\n")])
def test_open_channel_of_a_garbled_netlist_fails(change):
    with pytest.raises(ModelError):
        carve.open_channel(FLAT_CHANNEL.replace(*change))
