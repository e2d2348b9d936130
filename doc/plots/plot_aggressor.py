import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "..", "benches"))
import measure  # noqa: E402

OUTPUT = os.path.join(HERE, "aggressor.png")


def corner_words(folder):
    with open(os.path.join(folder, "run.sp")) as handle:
        match = re.match(r"\*\s*run at (.*)", handle.readline().strip())
    if not match:
        raise measure.MeasureError(f"no corner line in {folder}/run.sp")
    return match.group(1).replace(" v,", " V,").replace(" c,", " C,")


def plot(run, corner):
    folder = os.path.join(run, "spec", "aggressor", corner)
    data = measure.read_columns(os.path.join(folder, "aggressor.dat"),
                                ["time", "gate_current", "gate_voltage", "vdd_shared"])
    ops = measure.read_columns(os.path.join(folder, "aggressor_op.dat"),
                               ["gate_current", "gate_voltage", "vdd_shared"])
    start = measure.read_columns(os.path.join(folder, "aggressor_events.dat"), ["start"])["start"][0]
    time = 1e6 * np.array(data["time"])

    fig, (gate, supply) = plt.subplots(2, 1, sharex=True, figsize=(7.0, 4.6), dpi=100,
                                       gridspec_kw={"height_ratios": (2, 1)})
    for route, words, color in (("current", "reference sent as a current (lerbias)", "tab:blue"),
                                ("voltage", "reference sent as a gate voltage", "tab:red")):
        ripple = 1e6 * (np.array(data[f"gate_{route}"]) - ops[f"gate_{route}"][0])
        gate.plot(time, ripple, color=color, linewidth=0.8, label=words)
    supply.plot(time, 1e3 * (np.array(data["vdd_shared"]) - ops["vdd_shared"][0]), color="0.3", linewidth=0.4)

    for axis in (gate, supply):
        axis.axvspan(0, 1e6 * start, color="0.9", zorder=0)
        axis.grid(alpha=0.3)
        axis.tick_params(labelsize=7)
    gate.set_ylabel("gate A - operating point (uV)", fontsize=8)
    gate.legend(fontsize=7, loc="best")
    supply.set_ylabel("shared VDD - op (mV)", fontsize=8)
    supply.set_xlabel("time after the operating point (us)", fontsize=8)
    supply.set_xlim(time[0], time[-1])
    fig.suptitle(f"Aggressor bench, extracted channel at {corner} ({corner_words(folder)})", fontsize=9)
    fig.text(0.01, 0.01, f"Run folder {run}. Grey: before the measurement window.", fontsize=6)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(OUTPUT)
    plt.close(fig)


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: plot_aggressor.py RUN_FOLDER [CORNER]", file=sys.stderr)
        return 2
    try:
        plot(argv[1], argv[2] if len(argv) == 3 else "tt")
    except (OSError, measure.MeasureError) as error:
        print(f"plot_aggressor: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
