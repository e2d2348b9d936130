import cmath
import math
import os
import sys

CODES_MAIN = (0, 9, 18, 27, 32, 45, 54, 63)
FULL_SCALE = 63
RUNNING_CURRENT = 1e-6  # a reference below this has not started; the limit is 5 uA
SETTLED_LSB = 0.01  # largest move of a held DNL level over the last quarter of its dwell
HELD_CODE = 0.05  # largest distance of the pins' code from the one meant (trapezoidal ringing on the pins is a few mV)
LOOP_START_GAIN = 100.0  # 40 dB: where a loop gain read from the closed loop is trusted
FOLLOWING = 0.01  # largest |H - 1| of a working follower at the lowest frequency
INJECTED_CURRENT = 1.0  # A, the stability bench's shunt injection
INJECTION_MATCH = 1e-6  # largest error in V of the series source's 1 V, or of its 0 V in the other sweeps
COUNT_READ = 0.01  # largest distance of the counter's decoded value from the count expected mid-cycle
START_MATCH = 1e-7  # largest gap in V between an operating point and the transient's first sample
ROUTE_MATCH = 1e-3  # largest gap in V between the two copies' stubs on ideal grids, which share devices and code
IDEAL_GROUND = 1e-6  # largest ground difference in V between the two places on ideal grids
ERROR_FLOOR = 1e-9  # V; below it an error is rounding, and no ratio is formed against it
COPIES = ("current", "voltage")  # the product, and the reference sent as a gate voltage
CHANNELS = "abc"
PSRR_CODES = (0, 32, 63)
PSRR_LOW = ((100.0, "100hz"), (1e3, "1khz"))  # psrr_low is read at 1 kHz; 100 Hz is printed beside it
POWER_WINDOW = 10e-6  # idle power is the mean over the last 10 us before each event
CHANNEL_POWER = 0.01  # least share of the power that enabling a channel adds; one channel's string alone is 18 uW
R_UNIT_NOMINAL = 491.3  # Ohm, one 2.85 by 3.13 um res_high_po unit, 376.2 of body at the kit's 317.4 Ohm/sq and 115.1 of heads
SPAN_STEPS = (50.0, 80.0)  # tap(63) - tap(0) in steps of I_ref x R_UNIT_NOMINAL
DECAP_LINES = ("ibias", "idac")
DECAP_FREQUENCY = 1e6
LOSSY = 0.01  # largest conductance of a decoupling line as a share of its susceptance at 1 MHz
FAST_EVENTS = (("enable", FULL_SCALE), ("fall", 0), ("rise", FULL_SCALE))  # each event and the code after it
EXIT_BEFORE = 4e-6  # the gate's level before a fast pin falls is its mean over this time up to the fall
EXIT_AFTER = (1e-6, 5e-6)  # and after it, over this span from the fall, once the buffer output has recovered
SUPPLY_WINDOW = 10e-6  # VDD's current is the mean over the last 10 us before a fast pin falls or an event ends


class MeasureError(Exception):
    pass


# DATA FILES

def read_columns(path, names):
    """Read a whitespace table whose first line names its columns; return {name: [floats]}."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing data file {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise MeasureError(f"empty data file {path}")
    header, rows = lines[0], lines[1:]
    if len(set(header)) != len(header):
        raise MeasureError(f"{path}: repeated column names {header}")
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    if not rows:
        raise MeasureError(f"{path}: no data rows")
    table = {name: [] for name in header}
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise MeasureError(f"{path}:{number}: {len(row)} fields, expected {len(header)}")
        for name, field in zip(header, row):
            try:
                value = float(field)
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {field!r}") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: {name} is {field}")
            table[name].append(value)
    return table


# WAVEFORMS

def window_mean(time, values, start, stop):
    """Time average of a sampled waveform over [start, stop], trapezoidal."""
    if stop <= start:
        raise MeasureError("empty averaging window")
    if time[0] > start or time[-1] < stop:
        raise MeasureError(f"waveform does not cover {start:g} to {stop:g} s")
    area = 0.0
    for i in range(1, len(time)):
        left, right = max(time[i - 1], start), min(time[i], stop)
        if right <= left:
            continue
        span = time[i] - time[i - 1]
        at_left = values[i - 1] + (values[i] - values[i - 1]) * (left - time[i - 1]) / span
        at_right = values[i - 1] + (values[i] - values[i - 1]) * (right - time[i - 1]) / span
        area += 0.5 * (at_left + at_right) * (right - left)
    return area / (stop - start)


def settle_time(time, values, start, stop, final, tolerance=0.01):
    """Time from `start` until `values` last enters the band final*(1 +- tolerance), before `stop`.

    Returns (seconds, settled). The band edge is found by interpolation between the last sample
    outside the band and the next one. A waveform still outside the band at `stop` gives the whole
    window as a lower bound, with settled False.
    """
    indices = [i for i, t in enumerate(time) if start <= t < stop]
    if len(indices) < 2:
        raise MeasureError(f"too few samples between {start:g} and {stop:g} s")
    band = abs(final) * tolerance
    outside = [i for i in indices if abs(values[i] - final) > band]
    if not outside:
        return 0.0, True
    last = outside[-1]
    if last == indices[-1]:
        return stop - start, False
    error_out = abs(values[last] - final) - band
    error_in = abs(values[last + 1] - final) - band
    fraction = error_out / (error_out - error_in)
    return time[last] + fraction * (time[last + 1] - time[last]) - start, True


def interpolate(time, values, at):
    """Linear interpolation of a sampled waveform at one time inside it."""
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"{at:g} s is outside the waveform")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= at:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    if span == 0:
        return values[high]
    return values[low] + (values[high] - values[low]) * (at - time[low]) / span


def largest_excursion(time, values, start, stop, reference):
    """Largest |values - reference| between start and stop."""
    picked = [abs(v - reference) for t, v in zip(time, values) if start <= t <= stop]
    if not picked:
        raise MeasureError(f"no samples between {start:g} and {stop:g} s")
    return max(picked)


def check_counter(time, count, period, release, edge, stop, bits):
    """Raise unless a binary counter reads 0 from reset release to its first clock edge and then
    one more, modulo 2**bits, in the middle of every clock period up to `stop`."""
    if not release < edge < stop:
        raise MeasureError("the counter's reset, first edge and end are out of order")
    cycles = int((stop - edge) / period - 0.5) + 1
    if cycles < 2 ** bits:
        raise MeasureError(f"{cycles} clock periods do not take a {bits}-bit counter through a whole turn")
    checks = [(0.5 * (release + edge), 0)]
    checks += [(edge + (k + 0.5) * period, (k + 1) % 2 ** bits) for k in range(cycles)]
    for at, expected in checks:
        read = interpolate(time, count, at)
        if abs(read - expected) > COUNT_READ:
            raise MeasureError(f"the counter reads {read:g} at {at:g} s, expected {expected}")
    return cycles


# TRANSFER CURVES

def step_size(low, high, codes=FULL_SCALE):
    """Average step of a DAC from its end points."""
    return (high - low) / codes


def largest_dnl(levels):
    """Largest |DNL| in LSB of a list of output levels at consecutive codes, end-point LSB."""
    if len(levels) < 3:
        raise MeasureError("DNL needs at least three codes")
    lsb = step_size(levels[0], levels[-1], len(levels) - 1)
    if lsb <= 0:
        raise MeasureError("output does not rise with the code")
    return max(abs((levels[k + 1] - levels[k]) / lsb - 1.0) for k in range(len(levels) - 1))


def unwrapped_phase(values):
    """Phase in degrees of complex samples, unwrapped from the first sample."""
    phases = [math.degrees(cmath.phase(values[0]))]
    for value in values[1:]:
        step = math.degrees(cmath.phase(value)) - phases[-1]
        step -= 360.0 * round(step / 360.0)
        phases.append(phases[-1] + step)
    return phases


def follower_loop_gain(closed_loop):
    """Loop gain T = H / (1 - H) of a unity follower from its closed-loop response H."""
    return [gain / (1.0 - gain) for gain in closed_loop]


def double_injection_loop_gain(voltage_x, voltage_y, current_y, injected=INJECTED_CURRENT):
    """Loop gain T at a break by Tian's double injection, negative feedback read as positive T.

    voltage_x and voltage_y are the driving and the driven side of the break under a series
    voltage injection, and current_y the current into the driven side under a shunt current
    `injected` into the driving side (R. Tian et al., "Striving for small-signal stability",
    IEEE Circuits and Devices Magazine, 2001).
    """
    if not len(voltage_x) == len(voltage_y) == len(current_y) or not voltage_x:
        raise MeasureError("the two injections need matching samples")
    loop = []
    for vx, vy, iy in zip(voltage_x, voltage_y, current_y):
        if vy == 0 or iy == 0:
            raise MeasureError("no signal reaches the driven side of the break")
        voltage_ratio = -vx / vy
        current_ratio = (injected - iy) / iy
        denominator = voltage_ratio + current_ratio + 2.0
        if denominator == 0:
            raise MeasureError("the two injections give no loop gain")
        loop.append((voltage_ratio * current_ratio - 1.0) / denominator)
    return loop


def first_crossing(freq, loop_gain, start_gain=LOOP_START_GAIN):
    """Index and (frequency, phase) of the first fall of |T| through unity, phase unwrapped.

    The phase is unwrapped from the first sample at or below start_gain. Far above it, a loop
    gain read from a closed-loop response is lost in the follower's common-mode error, so its
    phase there says nothing. At start_gain a negative-feedback loop is past its dominant pole
    and lags by 45 to 135 degrees.
    """
    if len(freq) != len(loop_gain) or len(freq) < 2:
        raise MeasureError("loop gain needs matching frequency and gain samples")
    if abs(loop_gain[0]) <= start_gain:
        raise MeasureError(f"loop gain is below {start_gain:g} at the lowest frequency")
    start = next((i for i, value in enumerate(loop_gain) if abs(value) <= start_gain), None)
    if start is None:
        raise MeasureError(f"loop gain never falls to {start_gain:g}")
    phases = unwrapped_phase(loop_gain[start:])
    if not -135.0 <= phases[0] <= -45.0:
        raise MeasureError(f"loop gain lags by {-phases[0]:.0f} degrees at {start_gain:g}: not a negative-feedback loop")
    for i in range(start + 1, len(freq)):
        above, below = abs(loop_gain[i - 1]), abs(loop_gain[i])
        if above > 1 >= below:
            position = math.log(above) / (math.log(above) - math.log(below))
            low, high = phases[i - 1 - start], phases[i - start]
            frequency = math.exp(math.log(freq[i - 1]) + position * (math.log(freq[i]) - math.log(freq[i - 1])))
            return i, frequency, low + position * (high - low)
    raise MeasureError("loop gain never falls through unity")


def phase_margin(freq, loop_gain):
    """Phase margin in degrees at the first unity crossing of the loop gain T(f)."""
    _, _, phase = first_crossing(freq, loop_gain)
    return 180.0 + phase


def gain_margin(freq, loop_gain):
    """Smallest -20 log |T| in dB where T's phase passes 180 degrees (mod 360) above its first crossing."""
    index, _, _ = first_crossing(freq, loop_gain)
    margins = []
    for i in range(index, len(freq)):
        before, after = loop_gain[i - 1], loop_gain[i]
        if before.real < 0 and after.real < 0 and (before.imag > 0) != (after.imag > 0):
            position = before.imag / (before.imag - after.imag)
            magnitude = math.exp(math.log(abs(before)) + position * (math.log(abs(after)) - math.log(abs(before))))
            margins.append(-20.0 * math.log10(magnitude))
    if not margins:
        raise MeasureError("the loop gain's phase never reaches 180 degrees in the band")
    return min(margins)


def peaking_db(freq, closed_loop, loop_gain, decades=1.0):
    """Largest closed-loop gain in dB, up to `decades` above the loop's first crossing, and above it.

    Beyond a decade past the crossing the loop no longer shapes the response: what reaches the
    output there is fed forward around the loop (the input pair's gate capacitance), so it is
    returned apart as the second value.
    """
    _, crossing, _ = first_crossing(freq, loop_gain)
    limit = crossing * 10 ** decades
    inside = [abs(h) for f, h in zip(freq, closed_loop) if f <= limit]
    outside = [abs(h) for f, h in zip(freq, closed_loop) if f > limit]
    if not outside:
        raise MeasureError(f"the sweep ends below {limit:.3g} Hz")
    return 20.0 * math.log10(max(inside)), 20.0 * math.log10(max(outside))


def step_response(time, values, start):
    """Overshoot in percent of the step and time to settle within 1% of it, for a step at `start`.

    The level before the step is the mean over the half microsecond before it, and the final
    level the mean over the last microsecond.
    """
    before = window_mean(time, values, start - 0.5e-6, start - 1e-9)
    final = window_mean(time, values, time[-1] - 1e-6, time[-1])
    step = final - before
    if abs(step) < 1e-4:
        raise MeasureError(f"the step is only {abs(step) * 1e3:.3g} mV")
    sign = 1.0 if step > 0 else -1.0
    overshoot = max(sign * (v - final) for t, v in zip(time, values) if t >= start)
    seconds, settled = settle_time(time, values, start, time[-1] - 1e-6, final, 0.01 * abs(step / final))
    if not settled:
        raise MeasureError("the step response has not settled a microsecond before the end")
    return 100.0 * max(overshoot, 0.0) / abs(step), seconds


def rejection_db(gain):
    """Supply rejection in dB from the complex gain supply to output."""
    magnitude = abs(gain)
    if magnitude == 0:
        raise MeasureError("zero supply gain: the output is not connected")
    return -20.0 * math.log10(magnitude)


# BENCHES

def _path(folder, name):
    return os.path.join(folder, name)


def _print(name, value):
    print(f"{name} = {value:.6g}")


def check_running(currents, where):
    """Raise unless every reference current that a bench read is at least RUNNING_CURRENT."""
    for current in currents:
        if not current >= RUNNING_CURRENT:
            raise MeasureError(f"{where}: the reference carries {1e6 * current:.3g} uA and has not started")


def bench_reference(folder):
    data = read_columns(_path(folder, "reference.dat"), ["time", "iref", "iinj"])
    stop = data["time"][-1]
    current = window_mean(data["time"], data["iref"], stop - 10e-6, stop)
    check_running([current], "reference")
    _print("iref_ua", 1e6 * current)
    _print("injector_na", 1e9 * abs(window_mean(data["time"], data["iinj"], stop - 10e-6, stop)))


def bench_startup(folder):
    data = read_columns(_path(folder, "startup.dat"), ["time", "drop", "iref"])
    names = ["ramp", "disable", "enable_a", "disable_a", "enable_c", "stop"]
    events = {name: values[0] for name, values in read_columns(_path(folder, "startup_events.dat"), names).items()}
    if not all(events[first] < events[second] for first, second in zip(names, names[1:])):
        raise MeasureError("the start-up events are out of order")
    time, drop = data["time"], data["drop"]
    if time[-1] < events["stop"] * 0.999:
        raise MeasureError("the transient ends before its last event")
    segments = (("ramp", events["ramp"], events["disable"]),
                ("enable_a", events["enable_a"], events["disable_a"]),
                ("enable_c", events["enable_c"], events["stop"]))

    # Final values are read over 5 us that end 1 us before the next event. The R_s drop is
    # turned into amperes by the ratio of the current on channel A's route to the drop, read
    # where channel A runs, so a start is judged on the current it reaches. A segment that
    # never reaches RUNNING_CURRENT has not started, and its whole window is printed as a bound.
    finals = {name: window_mean(time, drop, end - 6e-6, end - 1e-6) for name, _, end in segments}
    routes = {name: window_mean(time, data["iref"], end - 6e-6, end - 1e-6) for name, _, end in segments}
    scale = None
    for name in ("ramp", "enable_a"):
        if routes[name] >= RUNNING_CURRENT and finals[name] > 0:
            scale = routes[name] / finals[name]
            break
    results = {}
    for name, start, end in segments:
        if scale is None or scale * finals[name] < RUNNING_CURRENT:
            results[name] = (end - start, False)
        else:
            results[name] = settle_time(time, drop, start, end, finals[name])

    for name, (seconds, settled) in results.items():
        _print(f"{name}_settle_us", 1e6 * seconds)
        _print(f"{name}_settled", 1.0 if settled else 0.0)
    _print("settle_us", 1e6 * max(seconds for seconds, _ in results.values()))
    _print("iref_ua", 1e6 * routes["ramp"])


def bench_enable(folder):
    channels = CHANNELS
    pins = [f"{kind}_{c}" for kind in ("enable", "fast") for c in channels]
    ops = read_columns(_path(folder, "enable_ops.dat"), pins + ["ivdd", "pin_a", "pin_b", "pin_c", "iref"])
    wave = read_columns(_path(folder, "enable.dat"), ["time", "pin_a", "out_a"])
    state = {tuple(int(ops[name][k]) for name in pins): k for k in range(len(ops["iref"]))}

    # Enables, then fast pins: the five enable states in normal mode, every channel off with
    # every fast pin high, and A alone with the fast pins of the disabled B and C high.
    normal = ((0, 0, 0), (1, 0, 0), (1, 1, 0), (1, 0, 1), (1, 1, 1))
    needed = [levels + (0, 0, 0) for levels in normal] + [(0, 0, 0, 1, 1, 1), (1, 0, 0, 0, 1, 1)]
    for levels in needed:
        if levels not in state:
            raise MeasureError(f"no operating point with en_a, en_b, en_c, fast_a, fast_b, fast_c = {levels}")
    running = [state[levels] for levels in needed if any(levels[:3])]
    check_running([ops["iref"][k] for k in running], "enable")

    # Every disabled gate, in the off state and beside a running channel A, fast pins low or high
    off_gates = [abs(ops[f"pin_{c}"][state[levels]]) for levels in needed
                 for c, level in zip(channels, levels) if not level]
    alone = state[(1, 0, 0, 0, 0, 0)]
    static = max(abs(ops["pin_a"][state[levels + (0, 0, 0)]] - ops["pin_a"][alone]) for levels in normal[1:])
    time = wave["time"]
    moving = largest_excursion(time, wave["pin_a"], time[0], time[-1], wave["pin_a"][0])
    glitch = largest_excursion(time, wave["out_a"], time[0], time[-1], wave["out_a"][0])
    _print("iref_ua", 1e6 * min(ops["iref"][k] for k in running))
    _print("off_current_na", 1e9 * abs(ops["ivdd"][state[(0, 0, 0, 0, 0, 0)]]))
    _print("off_current_fast_na", 1e9 * abs(ops["ivdd"][state[(0, 0, 0, 1, 1, 1)]]))
    _print("off_gate_mv", 1e3 * max(off_gates))
    _print("static_disturb_mv", 1e3 * static)
    _print("disturb_mv", 1e3 * max(static, moving))
    _print("buffer_glitch_mv", 1e3 * glitch)


def _by_code(ops):
    """Row of each code. The decks read the code back from the pins of each operating point, so
    a failed one that left the previous point's vectors shows up as a repeated code."""
    rows = {}
    for k, value in enumerate(ops["code"]):
        code = round(value)
        if abs(value - code) > HELD_CODE:
            raise MeasureError(f"row {k + 1}: the pins read code {value:g}")
        if code in rows:
            raise MeasureError(f"code {code} appears twice: an operating point failed")
        rows[code] = k
    return rows


def bench_whole(folder):
    names = ["code", "iref"] + [f"{kind}_{c}" for c in CHANNELS for kind in ("tap", "out", "pin")]
    ops = read_columns(_path(folder, "whole_ops.dat"), names)
    power = read_columns(_path(folder, "whole_power.dat"), ["time", "vdd", "ivdd", "iref"])
    events = read_columns(_path(folder, "whole_events.dat"), ["enable_c", "stop"])
    row = _by_code(ops)
    missing = [code for code in CODES_MAIN if code not in row]
    if missing:
        raise MeasureError(f"no operating point at codes {missing}")
    check_running(ops["iref"], "whole")

    # A running string spans 63 R_unit / R_UNIT_NOMINAL steps of its own reference, 57 at fast and
    # 71 at slow (54 to 75 over the crossings), while the step itself moves from 4.0 to 6.0 mV.
    step = R_UNIT_NOMINAL * 0.5 * (ops["iref"][row[0]] + ops["iref"][row[FULL_SCALE]])
    for channel in CHANNELS:
        tap = ops[f"tap_{channel}"]
        span = (tap[row[FULL_SCALE]] - tap[row[0]]) / step
        if not SPAN_STEPS[0] <= span <= SPAN_STEPS[1]:
            raise MeasureError(f"channel {channel}: taps 0 to 63 span {span:.3g} steps of the reference")
        _print(f"span_{channel}_steps", span)

    for channel in CHANNELS:
        gate = ops[f"pin_{channel}"]
        _print("lsb_mv", 1e3 * step_size(gate[row[0]], gate[row[FULL_SCALE]]))
    gate_error = max(abs(ops[f"pin_{c}"][row[code]] - ops[f"tap_{c}"][row[code]])
                     for c in CHANNELS for code in CODES_MAIN)
    buffer_error = max(abs(ops[f"out_{c}"][row[code]] - ops[f"tap_{c}"][row[code]])
                       for c in CHANNELS for code in (0, FULL_SCALE))
    _print("gate_error_mv", 1e3 * gate_error)
    _print("buffer_error_mv", 1e3 * buffer_error)
    _print("iref_ua", 1e6 * min(ops["iref"]))

    # POWER
    # Channels A and B run until en_c rises, and all three after it.
    enable_c, stop = events["enable_c"][0], events["stop"][0]
    time = power["time"]
    if time[-1] < stop * 0.999:
        raise MeasureError("the power-up transient ends before its last window")
    watts = [-v * i for v, i in zip(power["vdd"], power["ivdd"])]
    results = {}
    for name, end in (("power_uw", enable_c), ("power_three_uw", time[-1])):
        start = end - POWER_WINDOW
        check_running([window_mean(time, power["iref"], start, end)], f"whole, {name}")
        results[name] = window_mean(time, watts, start, end)
    if not results["power_three_uw"] > (1.0 + CHANNEL_POWER) * results["power_uw"]:
        raise MeasureError("enabling channel C draws no more power")
    for name, watts in results.items():
        _print(name, 1e6 * watts)
    _print("iref_transient_ua", 1e6 * window_mean(time, power["iref"], enable_c - POWER_WINDOW, enable_c))


def bench_match(folder):
    channels = CHANNELS
    names = ["code", "iref"] + [f"{kind}_{c}" for c in channels for kind in ("tap", "pin")]
    ops = read_columns(_path(folder, "match_ops.dat"), names)
    row = _by_code(ops)
    if 0 not in row or FULL_SCALE not in row:
        raise MeasureError("matching needs operating points at codes 0 and 63")
    check_running(ops["iref"], "match")
    steps = {c: step_size(ops[f"pin_{c}"][row[0]], ops[f"pin_{c}"][row[FULL_SCALE]]) for c in channels}
    if min(steps.values()) <= 0:
        raise MeasureError("a gate does not rise with the code")

    # Worst of the three pairs, each against its own mean step
    pairs = [(first, second) for k, first in enumerate(channels) for second in channels[k + 1:]]
    mismatch = {}
    for first, second in pairs:
        mismatch[first + second] = 100.0 * abs(steps[first] - steps[second]) / (0.5 * (steps[first] + steps[second]))
        _print(f"step_mismatch_{first}{second}_pct", mismatch[first + second])
    offset = max(abs(ops[f"pin_{c}"][row[code]] - ops[f"tap_{c}"][row[code]])
                 for c in channels for code in (0, FULL_SCALE))
    _print("step_mismatch_pct", max(mismatch.values()))
    _print("offset_mv", 1e3 * offset)
    _print("iref_ua", 1e6 * min(ops["iref"]))


def bench_channel(folder):
    ops = read_columns(_path(folder, "channel_ops.dat"), ["code", "tap", "out", "pin"])
    row = _by_code(ops)
    if 0 not in row or FULL_SCALE not in row:
        raise MeasureError("the channel needs operating points at codes 0 and 63")
    _print("lsb_mv", 1e3 * step_size(ops["pin"][row[0]], ops["pin"][row[FULL_SCALE]]))
    _print("buffer_error_mv", 1e3 * max(abs(ops["out"][k] - ops["tap"][k]) for k in row.values()))
    _print("gate_error_mv", 1e3 * max(abs(ops["pin"][k] - ops["tap"][k]) for k in row.values()))


def output_spread(idac, ibias):
    """Largest departure in percent of the outputs from their mean, each ibias counted twice
    because it is half an idac by design."""
    scaled = list(idac) + [2.0 * current for current in ibias]
    mean = sum(scaled) / len(scaled)
    if not mean > 0:
        raise MeasureError("the outputs carry no current")
    return 100.0 * max(abs(current - mean) for current in scaled) / mean


def bench_core(folder):
    names = [f"i_{kind}_{c}" for c in CHANNELS for kind in ("idac", "ibias")]
    data = read_columns(_path(folder, "core.dat"), ["time"] + names)
    stop = data["time"][-1]
    current = {name: window_mean(data["time"], data[name], stop - 10e-6, stop) for name in names}
    check_running([current["i_idac_a"]], "core")
    _print("iref_ua", 1e6 * current["i_idac_a"])
    _print("spread_pct", output_spread([current[f"i_idac_{c}"] for c in CHANNELS],
                                       [current[f"i_ibias_{c}"] for c in CHANNELS]))


def held_levels(time, code, values, dwell, codes):
    """Level of `values` at the end of each code's dwell, checked for settling within the dwell."""
    levels = []
    for k in range(codes):
        late = interpolate(time, values, (k + 0.95) * dwell)
        early = interpolate(time, values, (k + 0.7) * dwell)
        held = interpolate(time, code, (k + 0.95) * dwell)
        if abs(held - k) > HELD_CODE:
            raise MeasureError(f"code {k} is not held at {(k + 0.95) * dwell:g} s")
        levels.append((late, early))
    lsb = step_size(levels[0][0], levels[-1][0], codes - 1)
    for k, (late, early) in enumerate(levels):
        if abs(late - early) > SETTLED_LSB * abs(lsb):
            raise MeasureError(f"code {k} still moves by {abs(late - early):.3g} V late in its dwell")
    return [late for late, _ in levels]


def bench_dnl(folder):
    data = read_columns(_path(folder, "dnl.dat"), ["time", "code", "iref"] + [f"out_{c}" for c in CHANNELS])
    dwell = read_columns(_path(folder, "dnl_dwell.dat"), ["dwell"])["dwell"][0]
    codes = FULL_SCALE + 1
    if data["time"][-1] < codes * dwell * 0.999:
        raise MeasureError("the staircase does not reach the last code")

    # The probe reads the route's current, which also charges the line after each code edge,
    # so the reference is read where the levels are.
    currents = [interpolate(data["time"], data["iref"], (k + 0.95) * dwell) for k in range(codes)]
    check_running(currents, "dnl")
    worst = 0.0
    for channel in CHANNELS:
        levels = held_levels(data["time"], data["code"], data[f"out_{channel}"], dwell, codes)
        worst = max(worst, largest_dnl(levels))
    _print("dnl_lsb", worst)
    _print("iref_ua", 1e6 * min(currents))


def _at_frequency(data, frequency):
    """Row of a sweep at one frequency, within 1%."""
    for k, value in enumerate(data["frequency"]):
        if abs(value - frequency) <= 0.01 * frequency:
            return k
    raise MeasureError(f"the sweep has no point at {frequency:g} Hz")


def bench_psrr(folder):
    ops = read_columns(_path(folder, "psrr_ops.dat"), ["code", "iref"])
    row = _by_code(ops)
    missing = [code for code in PSRR_CODES if code not in row]
    if missing:
        raise MeasureError(f"no operating point at codes {missing}")
    check_running(ops["iref"], "psrr")
    columns = ["frequency"] + [f"pin_{c}_{part}" for c in CHANNELS for part in ("re", "im")]
    sweeps = {code: read_columns(_path(folder, f"psrr_{code}.dat"), columns) for code in PSRR_CODES}

    def rejection(code, channel, frequency):
        data = sweeps[code]
        k = _at_frequency(data, frequency)
        return rejection_db(complex(data[f"pin_{channel}_re"][k], data[f"pin_{channel}_im"][k]))

    for channel in CHANNELS:
        _print(f"psrr_{channel}_db", rejection(32, channel, 1e6))
    worst_low = {label: math.inf for _, label in PSRR_LOW}
    for code in PSRR_CODES:
        for frequency, label in PSRR_LOW:
            for channel in CHANNELS:
                value = rejection(code, channel, frequency)
                worst_low[label] = min(worst_low[label], value)
                _print(f"psrr_{channel}_code{code}_{label}_db", value)
    _print("psrr_low_db", worst_low["1khz"])
    _print("psrr_low_100hz_db", worst_low["100hz"])
    _print("psrr_db", min(rejection(32, c, 1e6) for c in CHANNELS))
    _print("iref_ua", 1e6 * min(ops["iref"]))


def bench_noise(folder):
    names = [f"iref_{c}" for c in CHANNELS] + [f"noise_{c}" for c in CHANNELS]
    totals = read_columns(_path(folder, "noise.dat"), names)
    check_running([totals[f"iref_{c}"][0] for c in CHANNELS], "noise")
    for channel in CHANNELS:
        if not totals[f"noise_{channel}"][0] > 0:
            raise MeasureError(f"channel {channel}: the noise total is {totals[f'noise_{channel}'][0]:g}")
    for channel in CHANNELS:
        _print(f"noise_{channel}_uvrms", 1e6 * totals[f"noise_{channel}"][0])
    _print("noise_uvrms", 1e6 * max(totals[f"noise_{c}"][0] for c in CHANNELS))
    _print("iref_ua", 1e6 * min(totals[f"iref_{c}"][0] for c in CHANNELS))


def _complex(data, name):
    return [complex(real, imag) for real, imag in zip(data[f"{name}_re"], data[f"{name}_im"])]


def injection_sweeps(folder, prefix, code):
    """Frequencies, loop gain by double injection and closed-loop response of one code."""
    voltage = read_columns(_path(folder, f"{prefix}_{code}_voltage.dat"),
                           ["frequency", "out_re", "out_im", "inn_re", "inn_im"])
    current = read_columns(_path(folder, f"{prefix}_{code}_current.dat"),
                           ["frequency", "out_re", "out_im", "inn_re", "inn_im", "iinn_re", "iinn_im"])
    closed = read_columns(_path(folder, f"{prefix}_{code}.dat"),
                          ["frequency", "out_re", "out_im", "inn_re", "inn_im", "tap_re", "tap_im"])
    freq = voltage["frequency"]
    for other in (current["frequency"], closed["frequency"]):
        if len(other) != len(freq) or any(abs(f / g - 1.0) > 1e-6 for f, g in zip(freq, other)):
            raise MeasureError(f"{prefix}, code {code}: the three sweeps do not share their frequencies")

    # The series source carries 1 V in its own sweep and nothing in the other two. A level
    # left over from the sweep before means that an alter between them did not take.
    for name, data, volts in (("voltage", voltage, 1.0), ("current", current, 0.0), ("closed-loop", closed, 0.0)):
        out, inn = _complex(data, "out"), _complex(data, "inn")
        if any(abs(y - x - volts) > INJECTION_MATCH * max(1.0, abs(x)) for x, y in zip(out, inn)):
            raise MeasureError(f"{prefix}, code {code}: the series source is not at {volts:g} V in the {name} sweep")

    loop = double_injection_loop_gain(_complex(voltage, "out"), _complex(voltage, "inn"), _complex(current, "iinn"))
    response = [out / tap for out, tap in zip(_complex(closed, "out"), _complex(closed, "tap"))]
    return freq, loop, response


def _stability_mode(folder, prefix, label):
    """Loop and step figures of one pass of the stability bench, printed under `label`."""
    ops = read_columns(_path(folder, f"{prefix}_codes.dat"), ["code", "iref"])
    if sorted(int(c) for c in ops["code"]) != [0, 32, 63]:
        raise MeasureError(f"{prefix}: stability must be run at codes 0, 32 and 63")
    check_running(ops["iref"], prefix)
    phase, gain, peaking, beyond, closed_phase = [], [], [], [], []
    for code in (int(c) for c in ops["code"]):
        freq, loop, closed = injection_sweeps(folder, prefix, code)
        if abs(closed[0] - 1.0) > FOLLOWING:
            raise MeasureError(f"{prefix}, code {code}: the output does not follow the tap (gain {abs(closed[0]):.4g})")
        phase.append(phase_margin(freq, loop))
        gain.append(gain_margin(freq, loop))
        loop_peaking, fed_forward = peaking_db(freq, closed, loop)
        peaking.append(loop_peaking)
        beyond.append(fed_forward)
        closed_phase.append(phase_margin(freq, follower_loop_gain(closed)))
        _print(f"{label}phase_margin_code{code}_deg", phase[-1])
        _print(f"{label}gain_margin_code{code}_db", gain[-1])
        _print(f"{label}peaking_code{code}_db", peaking[-1])
        _print(f"{label}closed_loop_phase_margin_code{code}_deg", closed_phase[-1])
    _print(f"{label}phase_margin_deg", min(phase))
    _print(f"{label}gain_margin_db", min(gain))
    _print(f"{label}peaking_db", max(peaking))
    _print(f"{label}feedforward_gain_db", max(beyond))
    _print(f"{label}closed_loop_phase_margin_deg", min(closed_phase))

    start = read_columns(_path(folder, "stability_step.dat"), ["start"])["start"][0]
    overshoot, settle = [], []
    for code in (0, FULL_SCALE):
        data = read_columns(_path(folder, f"{prefix}_step_{code}.dat"), ["time", "out", "tap"])
        percent, seconds = step_response(data["time"], data["out"], start)
        overshoot.append(percent)
        settle.append(seconds)
        _print(f"{label}overshoot_code{code}_pct", percent)
        _print(f"{label}step_settle_code{code}_ns", 1e9 * seconds)
    _print(f"{label}overshoot_pct", max(overshoot))
    _print(f"{label}step_settle_ns", 1e9 * max(settle))
    data = read_columns(_path(folder, f"{prefix}_inn_step_0.dat"), ["time", "out", "tap"])
    _print(f"{label}inn_step_overshoot_pct", step_response(data["time"], data["out"], start)[0])
    return min(ops["iref"])


def bench_stability(folder):
    normal = _stability_mode(folder, "stability", "")
    _print("iref_ua", 1e6 * normal)
    fast = _stability_mode(folder, "stability_fast", "fast_")
    _print("fast_iref_ua", 1e6 * fast)


def bench_settle(folder):
    data = read_columns(_path(folder, "settle.dat"), ["time", "iref"] + [f"pin_{c}" for c in CHANNELS])
    events = read_columns(_path(folder, "settle_events.dat"), ["rise", "fall", "stop"])
    rise, fall, stop = (events[name][0] for name in ("rise", "fall", "stop"))
    time = data["time"]
    if time[-1] < stop * 0.999:
        raise MeasureError("the transient ends before its last event")
    segments = {"powerup": (0.0, rise), "rise": (rise, fall), "fall": (fall, stop)}
    currents = [window_mean(time, data["iref"], end - 20e-6, end) for _, end in segments.values()]
    check_running(currents, "settle")

    # Each level is read over the last 20 us before the next event and must have stopped moving
    # (SETTLED_LSB of a step over the 100 us before that), or its settling time would mean nothing.
    worst = {name: 0.0 for name in segments}
    for channel in CHANNELS:
        pin = data[f"pin_{channel}"]
        finals = {name: window_mean(time, pin, end - 20e-6, end) for name, (_, end) in segments.items()}
        lsb = step_size(finals["powerup"], finals["rise"])
        if lsb <= 0:
            raise MeasureError(f"channel {channel}: the gate does not rise with the code")
        for name, (begin, end) in segments.items():
            earlier = window_mean(time, pin, end - 120e-6, end - 100e-6)
            if abs(finals[name] - earlier) > SETTLED_LSB * lsb:
                raise MeasureError(f"channel {channel}: the gate still moves at the end of the {name} segment")
            seconds, settled = settle_time(time, pin, begin, end - 20e-6, finals[name],
                                           0.5 * lsb / abs(finals[name]))
            if not settled:
                raise MeasureError(f"channel {channel}: the gate never settles in the {name} segment")
            worst[name] = max(worst[name], seconds)
    for name, seconds in worst.items():
        _print(f"settle_{name}_us", 1e6 * seconds)
    _print("settle_us", 1e6 * max(worst.values()))
    _print("iref_ua", 1e6 * min(currents))


def fast_events(events):
    """Start, end and fast-pin fall of each event of the fast bench, checked for order."""
    names = [name for name, _ in FAST_EVENTS]
    times = [events[name] for name in names] + [events["stop"]]
    hold = events["hold"]
    if not (0 < times[0] and all(first < second for first, second in zip(times, times[1:]))):
        raise MeasureError("the fast bench's events are out of order")
    windows = {}
    for name, start, end in zip(names, times, times[1:]):
        if not EXIT_BEFORE < hold < end - start - EXIT_AFTER[1]:
            raise MeasureError(f"the {name} event's fast pins fall {1e6 * hold:g} us into a {1e6 * (end - start):g} us window")
        windows[name] = (start, end, start + hold)
    return windows


def exit_step(time, values, fall):
    """Move of a waveform when a fast pin falls: its mean just after the fall minus its mean just before."""
    before = window_mean(time, values, fall - EXIT_BEFORE, fall)
    after = window_mean(time, values, fall + EXIT_AFTER[0], fall + EXIT_AFTER[1])
    return after - before


def bench_fast(folder):
    ops = read_columns(_path(folder, "fast_ops.dat"), ["code", "iref"] + [f"pin_{c}" for c in CHANNELS])
    data = read_columns(_path(folder, "fast.dat"), ["time", "iref", "ivdd"] + [f"pin_{c}" for c in CHANNELS])
    events = {name: values[0] for name, values in
              read_columns(_path(folder, "fast_events.dat"), ["enable", "fall", "rise", "stop", "hold"]).items()}
    row = _by_code(ops)
    if 0 not in row or FULL_SCALE not in row:
        raise MeasureError("the fast bench needs operating points at codes 0 and 63")
    check_running(ops["iref"], "fast, operating points")
    windows = fast_events(events)
    time, iref = data["time"], data["iref"]
    if time[-1] < events["stop"] * 0.999:
        raise MeasureError("the transient ends before its last event's window")

    # The reference must start from its off state at the enable, and run through every hold
    # and to the end of every window.
    enable = windows["enable"][0]
    off = max(current for t, current in zip(time, iref) if t < enable)
    if off >= RUNNING_CURRENT:
        raise MeasureError(f"fast: the reference carries {1e6 * off:.3g} uA before the enable")
    ends = [at for _, end, fall in windows.values() for at in (fall, end)]
    check_running([window_mean(time, iref, at - SUPPLY_WINDOW, at) for at in ends], "fast")

    # Each gate against its own normal-mode level at the code after the event, to half of its
    # own LSB. A gate still outside the band at the end of a window gives the whole window.
    settle, steps, settled = [], [], True
    for channel in CHANNELS:
        levels = {code: ops[f"pin_{channel}"][k] for code, k in row.items()}
        lsb = step_size(levels[0], levels[FULL_SCALE])
        if lsb <= 0:
            raise MeasureError(f"channel {channel}: the gate does not rise with the code")
        pin = data[f"pin_{channel}"]
        for name, code in FAST_EVENTS:
            start, end, fall = windows[name]
            seconds, inside = settle_time(time, pin, start, end, levels[code], 0.5 * lsb / abs(levels[code]))
            step = exit_step(time, pin, fall)
            _print(f"settle_{name}_{channel}_us", 1e6 * seconds)
            _print(f"exit_step_{name}_{channel}_mv", 1e3 * step)
            settle.append(seconds)
            steps.append(step)
            settled = settled and inside
        _print(f"lsb_{channel}_mv", 1e3 * lsb)
    _print("settle_us", 1e6 * max(settle))
    _print("settled", 1.0 if settled else 0.0)
    _print("exit_step_mv", 1e3 * max(abs(step) for step in steps))

    # VDD's current at code 63 after the last event, with every fast pin high and then low
    start, end, fall = windows["rise"]
    supply = {"fast": window_mean(time, data["ivdd"], fall - SUPPLY_WINDOW, fall),
              "normal": window_mean(time, data["ivdd"], end - SUPPLY_WINDOW, end)}
    for mode, current in supply.items():
        _print(f"supply_{mode}_ua", -1e6 * current)
    _print("iref_ua", 1e6 * min(ops["iref"]))


def line_capacitance(frequency, current):
    """Capacitance in F of a line driven by 1 V of ac, from the complex current it draws."""
    susceptance = current.imag
    if not susceptance > 0:
        raise MeasureError(f"the line draws {current:.3g} A at {frequency:g} Hz, which is no capacitance")
    if abs(current.real) > LOSSY * susceptance:
        raise MeasureError(f"the line's conductance is {abs(current.real) / susceptance:.3g} of its susceptance")
    return susceptance / (2 * math.pi * frequency)


def bench_decap(folder):
    for line in DECAP_LINES:
        data = read_columns(_path(folder, f"decap_{line}.dat"), ["frequency", "current_re", "current_im"])
        k = _at_frequency(data, DECAP_FREQUENCY)
        current = complex(data["current_re"][k], data["current_im"][k])
        _print(f"{line}_pf", 1e12 * line_capacitance(data["frequency"][k], current))


def bench_aggressor(folder):
    events = read_columns(_path(folder, "aggressor_events.dat"),
                          ["period", "release", "edge", "start", "stop", "bits", "channels", "coupling"])
    period, release, edge, start, stop, bits, count, coupling = (
        events[name][0] for name in ("period", "release", "edge", "start", "stop", "bits", "channels", "coupling"))
    if count not in (1, 2, 3):
        raise MeasureError(f"{count:g} channels: the bench builds one to three")
    if coupling not in (0, 1):
        raise MeasureError(f"coupling flag {coupling:g}: the bench runs the coupling transient or not (1 or 0)")
    channels = CHANNELS[:int(count)]
    pairs = [(channel, copy) for channel in channels for copy in COPIES]
    waves = [f"{kind}_{channel}_{copy}" for kind in ("gs", "out", "device") for channel, copy in pairs]
    op_columns = [f"iref_{copy}" for copy in COPIES] + [f"ground_{copy}" for copy in COPIES] + waves
    grid_op = read_columns(_path(folder, "aggressor_grid_op.dat"), op_columns)
    ideal_op = read_columns(_path(folder, "aggressor_ideal_op.dat"), op_columns)

    # Operating points
    for words, op in (("on the grid", grid_op), ("on ideal grids", ideal_op)):
        for copy in COPIES:
            check_running([op[f"iref_{copy}"][0]], f"aggressor, {copy} copy {words}")
    for copy in COPIES:
        if abs(ideal_op[f"ground_{copy}"][0]) > IDEAL_GROUND:
            raise MeasureError(f"{copy} copy: the ideal grids still part the two places' grounds")
        if abs(grid_op[f"ground_{copy}"][0]) <= IDEAL_GROUND:
            raise MeasureError(f"{copy} copy: the grid parts the two places' grounds by nothing")
    for channel in channels:
        if abs(ideal_op[f"gs_{channel}_current"][0] - ideal_op[f"gs_{channel}_voltage"][0]) > ROUTE_MATCH:
            raise MeasureError(f"channel {channel}: the two copies bias the stub differently on ideal grids")

    # Errors against the same copy on ideal grids, read at the stub's gate pin. The pin follows
    # the buffer output through the filter's ~1 ms, so the buffer's window mean against the
    # stub's VSS is where the pin settles, and it counts in the error with the pin's own
    # figures. The device's own gate-source peak is printed apart: a VSS_lna step reaches it
    # through its C_gd to the bench's drain supply, whatever drives the pin.
    worst = {}
    runs = [("grid", grid_op)] + ([("coupling", ideal_op)] if coupling else [])
    for run, first in runs:
        data = read_columns(_path(folder, f"aggressor_{run}.dat"),
                            ["time", "count"] + [f"ground_{copy}" for copy in COPIES] + waves)
        time = data["time"]
        if time[-1] < stop * 0.999:
            raise MeasureError(f"the {run} transient ends before its window")
        check_counter(time, data["count"], period, release, edge, time[-1], int(bits))
        label = "" if run == "grid" else "coupling_"
        for channel, copy in pairs:
            name = f"{channel}_{copy}"
            gate, quiet = data[f"gs_{name}"], ideal_op[f"gs_{name}"][0]
            if abs(gate[0] - first[f"gs_{name}"][0]) > START_MATCH:
                raise MeasureError(f"{run} run, {name}: the transient does not start from its operating point")
            parts = {
                "mean": window_mean(time, gate, start, stop) - quiet,
                "peak": largest_excursion(time, gate, start, stop, quiet),
                "settled": window_mean(time, data[f"out_{name}"], start, stop) - ideal_op[f"out_{name}"][0],
            }
            if run == "grid":
                parts["static"] = grid_op[f"gs_{name}"][0] - quiet
            for part, value in parts.items():
                _print(f"{label}{part}_{name}_uv", 1e6 * value)
            error = max(abs(value) for value in parts.values())
            _print(f"{label}error_{name}_uv", 1e6 * error)
            device = largest_excursion(time, data[f"device_{name}"], start, stop, ideal_op[f"device_{name}"][0])
            _print(f"{label}device_peak_{name}_uv", 1e6 * device)
            worst[(run, copy)] = max(worst.get((run, copy), 0.0), error)
        if run == "grid":
            for copy in COPIES:
                ground = data[f"ground_{copy}"]
                _print(f"ground_{copy}_mean_mv", 1e3 * window_mean(time, ground, start, stop))
                _print(f"ground_{copy}_peak_mv", 1e3 * largest_excursion(time, ground, start, stop, 0.0))

    _print("disturb_current_uv", 1e6 * worst[("grid", "current")])
    _print("disturb_voltage_uv", 1e6 * worst[("grid", "voltage")])
    if coupling:
        _print("coupling_current_uv", 1e6 * worst[("coupling", "current")])
        _print("coupling_voltage_uv", 1e6 * worst[("coupling", "voltage")])
    if worst[("grid", "current")] < ERROR_FLOOR:
        raise MeasureError("the product's error is below rounding: the ratio is undefined")
    _print("error_ratio", worst[("grid", "voltage")] / worst[("grid", "current")])
    _print("iref_ua", 1e6 * min(op[f"iref_{copy}"][0] for op in (grid_op, ideal_op) for copy in COPIES))


BENCHES = {
    "reference": bench_reference,
    "startup": bench_startup,
    "enable": bench_enable,
    "whole": bench_whole,
    "match": bench_match,
    "channel": bench_channel,
    "core": bench_core,
    "dnl": bench_dnl,
    "psrr": bench_psrr,
    "noise": bench_noise,
    "stability": bench_stability,
    "settle": bench_settle,
    "fast": bench_fast,
    "aggressor": bench_aggressor,
    "decap": bench_decap,
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: measure.py {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("measure: SIGNOFF_DIR names no run folder", file=sys.stderr)
        return 1
    try:
        BENCHES[argv[1]](folder)
    except MeasureError as error:
        print(f"measure {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
