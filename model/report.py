import glob
import json
import math
import os
import re
import sys

import numpy as np

from .channel import FULL_SCALE, MID_CODE, Channel, integrate
from .spice import ModelError

CORNERS = ("tt", "slow", "fast")
REJECTION_BAND = (1e3, 100e6)
NOISE_BAND = (1e3, 10e6)
REJECTION_CODES = (0, MID_CODE, FULL_SCALE)
AGREEMENT = ("iref_ua", "gate_error_mv", "rejection_error_db", "noise_error_pct")
SETTLING = ("normal_powerup_us", "normal_rise_us", "normal_fall_us", "fast_enable_code0_us", "fast_enable_code63_us",
            "fast_rise_us", "fast_fall_us", "tau_f_us", "tau_b_code63_us", "bypass_r_on_code0_kohm",
            "bypass_r_on_code63_kohm", "sink_code0_ua", "settling_cpu_s")


# PARAMETERS

def load(path):
    if not os.path.isfile(path):
        raise ModelError(f"missing model parameters {path}")
    try:
        with open(path) as handle:
            stored = json.load(handle)
        channels = {name: Channel.from_dict(values) for name, values in stored["channels"].items()}
    except (ValueError, KeyError, TypeError) as error:
        raise ModelError(f"{path}: {error}") from None
    if sorted(channels) != ["a", "b", "c"]:
        raise ModelError(f"{path}: expected channels a, b and c, found {sorted(channels)}")
    return stored, channels


def corner_files(folder):
    """params.json of each corner under a signoff sim run folder, in corner order."""
    found = {}
    for path in glob.glob(os.path.join(folder, "spec", "model", "*", "params.json")):
        found[os.path.basename(os.path.dirname(path))] = path
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise ModelError(f"{folder}: no model run at {', '.join(missing)}")
    return [(corner, found[corner]) for corner in CORNERS]


# RECORDS

def linearity(channels):
    """Per channel: lsb, INL and DNL at every code."""
    return {name: channel.linearity() for name, channel in channels.items()}


def worst(values_by_channel):
    """Largest magnitude over every channel's array, with its sign."""
    best = None
    for values in values_by_channel.values():
        index = int(np.argmax(np.abs(values)))
        if best is None or abs(values[index]) > abs(best):
            best = float(values[index])
    return best


def band(freq, low, high):
    return (freq >= low * (1 - 1e-9)) & (freq <= high * (1 + 1e-9))


def write_linearity(path, records):
    with open(path, "w") as handle:
        handle.write("code," + ",".join(f"inl_{c}_lsb,dnl_{c}_lsb" for c in records) + "\n")
        for code in range(FULL_SCALE + 1):
            handle.write(f"{code}," + ",".join(f"{inl[code]:.5f},{dnl[code]:.5f}" for _, inl, dnl in records.values()) + "\n")


def write_rejection(path, channels):
    freq = channels["a"].ac_freq
    keep = band(freq, *REJECTION_BAND)
    rejection = {code: np.min([-20.0 * np.log10(np.abs(channel.supply_gain(code))) for channel in channels.values()], axis=0)
                 for code in REJECTION_CODES}
    with open(path, "w") as handle:
        handle.write("frequency_hz," + ",".join(f"code{code}_db" for code in REJECTION_CODES) + "\n")
        for k in np.nonzero(keep)[0]:
            handle.write(f"{freq[k]:.6g}," + ",".join(f"{rejection[code][k]:.3f}" for code in REJECTION_CODES) + "\n")


def noisier(channels):
    return max(channels.values(), key=lambda channel: channel.noise_rms(MID_CODE)["total"])


def write_noise(path, channel):
    sources = channel.noise(MID_CODE)
    freq = channel.noise_freq
    keep = band(freq, *NOISE_BAND)
    total = sum(sources.values())
    with open(path, "w") as handle:
        handle.write("frequency_hz," + ",".join(f"{name}_nv_rthz" for name in sources) + ",total_nv_rthz\n")
        for k in np.nonzero(keep)[0]:
            handle.write(f"{freq[k]:.6g}," + ",".join(f"{1e9 * math.sqrt(d[k]):.4g}" for d in sources.values())
                         + f",{1e9 * math.sqrt(total[k]):.4g}\n")
    rms = {name: 1e6 * math.sqrt(integrate(freq[keep], density[keep])) for name, density in sources.items()}
    rms["total"] = 1e6 * math.sqrt(integrate(freq[keep], total[keep]))
    return rms


def summarise(corner, stored, channels, folder):
    records = linearity(channels)
    write_linearity(os.path.join(folder, f"linearity_{corner}.csv"), records)
    write_rejection(os.path.join(folder, f"rejection_{corner}.csv"), channels)
    rms = write_noise(os.path.join(folder, f"noise_{corner}.csv"), noisier(channels))
    sigma_dnl, sigma_inl = channels["a"].random_dnl_lsb()
    figures = stored.get("figures", {})
    for name in AGREEMENT + SETTLING:
        if name not in figures:
            raise ModelError(f"{corner}: the model run printed no {name}")
    return {
        "settling": {name: figures[name] for name in SETTLING},
        "corner": corner,
        "lsb_mv": 1e3 * min(lsb for lsb, _, _ in records.values()),
        "inl_lsb": worst({name: inl for name, (_, inl, _) in records.items()}),
        "dnl_lsb": worst({name: dnl for name, (_, _, dnl) in records.items()}),
        "dnl_sigma_lsb": sigma_dnl,
        "inl_sigma_lsb": sigma_inl,
        "psrr_1khz_db": min(channel.rejection_db(code, 1e3) for channel in channels.values() for code in REJECTION_CODES),
        "psrr_1mhz_db": min(channel.rejection_db(code, 1e6) for channel in channels.values() for code in REJECTION_CODES),
        "noise": rms,
        "gate_error_mv": figures["gate_error_mv"],
        "rejection_error_db": figures["rejection_error_db"],
        "noise_error_pct": figures["noise_error_pct"],
        "iref_ua": figures["iref_ua"],
    }


# TABLE

COLUMNS = (
    ("I_ref (uA)", lambda s: f"{s['iref_ua']:.3f}"),
    ("gate error vs transistors (mV)", lambda s: f"{s['gate_error_mv']:.4f}"),
    ("rejection error vs transistors (dB)", lambda s: f"{s['rejection_error_db']:.2f}"),
    ("noise error vs transistors (%)", lambda s: f"{s['noise_error_pct']:.2f}"),
    ("step (mV)", lambda s: f"{s['lsb_mv']:.3f}"),
    ("worst INL (LSB)", lambda s: f"{s['inl_lsb']:+.4f}"),
    ("worst DNL (LSB)", lambda s: f"{s['dnl_lsb']:+.5f}"),
    ("random DNL sigma (LSB)", lambda s: f"{s['dnl_sigma_lsb']:.4f}"),
    ("random INL sigma, mid string (LSB)", lambda s: f"{s['inl_sigma_lsb']:.4f}"),
    ("worst rejection at 1 kHz, codes 0, 32 and 63 (dB)", lambda s: f"{s['psrr_1khz_db']:.1f}"),
    ("worst rejection at 1 MHz, codes 0, 32 and 63 (dB)", lambda s: f"{s['psrr_1mhz_db']:.1f}"),
    ("noise 1 kHz to 10 MHz, mid code (uVrms)", lambda s: f"{s['noise']['total']:.2f}"),
    ("  string, replica and switch tree", lambda s: f"{s['noise']['dac']:.2f}"),
    ("  reference and mirror", lambda s: f"{s['noise']['reference_mirror']:.2f}"),
    ("  buffer", lambda s: f"{s['noise']['buffer']:.2f}"),
    ("  buffer bias current", lambda s: f"{s['noise']['buffer_bias']:.2f}"),
    ("  filter with its open bypass, and LNA stub", lambda s: f"{s['noise']['filter']:.2f}"),
    ("settling to half an LSB, normal mode: power-up at code 0 (us)", lambda s: f"{s['settling']['normal_powerup_us']:.1f}"),
    ("  code 0 to 63 (us)", lambda s: f"{s['settling']['normal_rise_us']:.1f}"),
    ("  code 63 to 0 (us)", lambda s: f"{s['settling']['normal_fall_us']:.1f}"),
    ("settling, fast mode: enable at code 0 (us)", lambda s: f"{s['settling']['fast_enable_code0_us']:.2f}"),
    ("  enable at code 63 (us)", lambda s: f"{s['settling']['fast_enable_code63_us']:.2f}"),
    ("  code 0 to 63 (us)", lambda s: f"{s['settling']['fast_rise_us']:.2f}"),
    ("  code 63 to 0 (us)", lambda s: f"{s['settling']['fast_fall_us']:.2f}"),
    ("R_f C_f with the LNA stub (us)", lambda s: f"{s['settling']['tau_f_us']:.1f}"),
    ("bypass closed, code 63: time constant (us)", lambda s: f"{s['settling']['tau_b_code63_us']:.3f}"),
    ("bypass resistance, code 0 / 63 (kOhm)",
     lambda s: f"{s['settling']['bypass_r_on_code0_kohm']:.2f} / {s['settling']['bypass_r_on_code63_kohm']:.2f}"),
    ("buffer sink current at code 0 (uA)", lambda s: f"{s['settling']['sink_code0_ua']:.2f}"),
    ("settling leaves, CPU (s)", lambda s: f"{s['settling']['settling_cpu_s']:.1f}"),
)


def table(summaries):
    lines = ["| model figure | " + " | ".join(s["corner"] for s in summaries) + " |",
             "|---|" + "---|" * len(summaries)]
    for label, show in COLUMNS:
        lines.append(f"| {label} | " + " | ".join(show(s) for s in summaries) + " |")
    return "\n".join(lines)


def report(folder):
    summaries = []
    for corner, path in corner_files(folder):
        stored, channels = load(path)
        summaries.append(summarise(corner, stored, channels, folder))
    text = table(summaries)
    with open(os.path.join(folder, "model_figures.md"), "w") as handle:
        handle.write(text + "\n")
    print("model figures")
    print(text)


def step(clean, faulty):
    """The model's step at tt from two run folders, without and with a planted fault, and its agreement."""
    steps = []
    for label, folder in (("without", clean), ("with", faulty)):
        path = os.path.join(folder, "spec", "model", "tt", "params.json")
        stored, channels = load(path)
        steps.append(1e3 * min(channel.linearity()[0] for channel in channels.values()))
        figures = stored.get("figures", {})
        missing = [name for name in AGREEMENT if name not in figures]
        if missing:
            raise ModelError(f"{path}: no {', '.join(missing)}")
        print(f"model step at tt {label} the fault = {steps[-1]:.4f} mV")
        print(f"  I_ref {figures['iref_ua']:.3f} uA, gate error {figures['gate_error_mv']:.4f} mV, "
              f"rejection error {figures['rejection_error_db']:.3f} dB, noise error {figures['noise_error_pct']:.3f} %")
    return steps


# SETTLING BESIDE THE TRANSISTORS
# Each row: mode, event, the model's figure, the bench and the pattern of its figures. A bench
# prints one figure per event, or one per event and channel, whose worst is taken.
SETTLE_ROWS = (
    ("normal", "power-up at code 0", "normal_powerup_us", "settle", r"settle_powerup_us"),
    ("normal", "code 0 to 63", "normal_rise_us", "settle", r"settle_rise_us"),
    ("normal", "code 63 to 0", "normal_fall_us", "settle", r"settle_fall_us"),
    ("fast", "enable at code 63", "fast_enable_code63_us", "fast", r"settle_enable_[abc]_us"),
    ("fast", "code 0 to 63", "fast_rise_us", "fast", r"settle_rise_[abc]_us"),
    ("fast", "code 63 to 0", "fast_fall_us", "fast", r"settle_fall_[abc]_us"),
)
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def printed(path):
    """Every 'name = number' line of a run's log, as {name: value}."""
    if not os.path.isfile(path):
        raise ModelError(f"missing {path}")
    found = {}
    with open(path) as handle:
        for line in handle:
            match = FIGURE_LINE.match(line)
            if not match:
                continue
            try:
                value = float(match.group(2))
            except ValueError:
                raise ModelError(f"{path}: {match.group(1)} is {match.group(2)}") from None
            if not math.isfinite(value):
                raise ModelError(f"{path}: {match.group(1)} is {value}")
            found[match.group(1)] = value
    return found


def bench_figures(run, bench, corner):
    folder = os.path.join(run, "spec", bench, corner)
    for name in ("post.log", "command.log"):
        if os.path.isfile(os.path.join(folder, name)):
            return printed(os.path.join(folder, name))
    raise ModelError(f"no run of bench {bench} at {corner} in {run}")


def worst_of(figures, pattern, where):
    values = [value for name, value in figures.items() if re.fullmatch(pattern, name)]
    if not values:
        raise ModelError(f"{where} printed no figure {pattern}")
    return max(values)


def settle_table(run, model_run, benches):
    """Rows of (mode, event, corner, model, transistors) for every corner and every row whose bench is in `benches`."""
    rows = []
    for corner in CORNERS:
        path = os.path.join(model_run, "spec", "model", corner, "params.json")
        if not os.path.isfile(path):
            raise ModelError(f"missing model figures {path}")
        try:
            with open(path) as handle:
                model = json.load(handle)["figures"]
        except (ValueError, KeyError, TypeError) as error:
            raise ModelError(f"{path}: {error}") from None
        runs = {bench: bench_figures(run, bench, corner) for bench in benches}
        for mode, event, name, bench, pattern in SETTLE_ROWS:
            if bench not in benches:
                continue
            if name not in model or not isinstance(model[name], (int, float)) or not model[name] > 0:
                raise ModelError(f"{path}: no prediction {name}")
            transistors = worst_of(runs[bench], pattern, f"bench {bench} at {corner}")
            if not transistors > 0:
                raise ModelError(f"bench {bench} at {corner}: {pattern} is {transistors}")
            rows.append((mode, event, corner, float(model[name]), transistors, bench))
    return rows


def settle_report(run, model_run=None, fast=True):
    benches = ("settle", "fast") if fast else ("settle",)
    rows = settle_table(run, model_run or run, benches)
    lines = ["| mode | event | corner | model (us) | transistors (us) | model / transistors |",
             "|---|---|---|---|---|---|"]
    for mode, event, corner, model, transistors, _ in rows:
        shown = [f"{value:.1f}" if value >= 100 else f"{value:.3f}" for value in (model, transistors)]
        lines.append(f"| {mode} | {event} | {corner} | {shown[0]} | {shown[1]} | {model / transistors:.3f} |")
    print("\n".join(lines))
    if not fast:
        print("fast mode: no fast bench in this comparison")
    return rows


def main(argv):
    try:
        if len(argv) == 2:
            report(argv[1])
        elif len(argv) == 4 and argv[1] == "step":
            step(argv[2], argv[3])
        elif 3 <= len(argv) <= 5 and argv[1] == "settle":
            words = argv[2:]
            fast = "--normal-only" not in words
            folders = [word for word in words if word != "--normal-only"]
            if len(folders) not in (1, 2):
                raise ModelError("settle takes a run folder and an optional model run folder")
            settle_report(folders[0], folders[1] if len(folders) == 2 else None, fast)
        else:
            print("usage: python3 -m model.report RUN_FOLDER | step CLEAN_FOLDER FAULT_FOLDER"
                  " | settle RUN_FOLDER [MODEL_RUN_FOLDER] [--normal-only]", file=sys.stderr)
            return 2
    except (ModelError, ValueError) as error:
        print(f"model report: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
