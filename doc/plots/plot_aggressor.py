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

def corner_words(folder):
    with open(os.path.join(folder, "run.sp")) as handle:
        match = re.match(r"\*\s*run at (.*)", handle.readline().strip())
    if not match:
        raise measure.MeasureError(f"no corner line in {folder}/run.sp")
    return match.group(1).replace(" v,", " V,").replace(" c,", " C,")


def running_mean(time, values, span):
    """Mean of each value over the span that ends at it, from the trapezoidal integral."""
    area = np.concatenate(([0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * np.diff(time))))
    earlier = np.interp(time - span, time, area)
    covered = np.minimum(time - time[0], span)
    with np.errstate(invalid="ignore", divide="ignore"):
        return np.where(covered > 0, (area - earlier) / covered, values)


def plot(folder, output):
    columns = ["time", "gate_current", "gate_voltage", "out_current", "out_voltage", "vdd_shared"]
    data = {name: np.array(values) for name, values in
            measure.read_columns(os.path.join(folder, "aggressor.dat"), columns).items()}
    ops = measure.read_columns(os.path.join(folder, "aggressor_op.dat"), columns[1:])
    events = measure.read_columns(os.path.join(folder, "aggressor_events.dat"), ["period", "start"])
    period, start = events["period"][0], events["start"][0]
    time = data["time"]
    routes = (("current", "reference sent as a current (lerbias)", "tab:blue"),
              ("voltage", "reference sent as gate voltages", "tab:red"))

    fig, (gate, buffer, supply) = plt.subplots(3, 1, sharex=True, figsize=(7.0, 5.6), dpi=100,
                                               gridspec_kw={"height_ratios": (2, 2, 1)})
    for route, words, color in routes:
        gate.plot(1e6 * time, 1e6 * (data[f"gate_{route}"] - ops[f"gate_{route}"][0]),
                  color=color, linewidth=0.8, label=words)
        # Four clock periods hold every pattern of the two coupled bus bits.
        mean = running_mean(time, data[f"out_{route}"], 4 * period)
        buffer.plot(1e6 * time, 1e6 * (mean - ops[f"out_{route}"][0]), color=color, linewidth=0.8)
    supply.plot(1e6 * time, 1e3 * (data["vdd_shared"] - ops["vdd_shared"][0]), color="0.3", linewidth=0.4)

    for axis in (gate, buffer, supply):
        axis.axvspan(0, 1e6 * start, color="0.9", zorder=0)
        axis.grid(alpha=0.3)
        axis.tick_params(labelsize=7)
    gate.set_ylabel("gate A - op (uV)", fontsize=8)
    gate.legend(fontsize=7, loc="best")
    buffer.set_ylabel("buffer out, 80 ns\nmean - op (uV)", fontsize=8)
    buffer.set_ylim(-200, 200)
    supply.set_ylabel("shared VDD - op (mV)", fontsize=8)
    supply.set_xlabel("time after the operating point (us)", fontsize=8)
    supply.set_xlim(1e6 * time[0], 1e6 * time[-1])
    fig.suptitle(f"Aggressor bench, extracted channel, {corner_words(folder)}", fontsize=9)
    fig.text(0.01, 0.01, f"Run folder {folder}. Grey: before the measurement window. The gate follows the "
             "buffer's mean with the filter's ~1 ms settling.", fontsize=6)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(output)
    plt.close(fig)


def main(argv):
    if len(argv) != 3:
        print("usage: plot_aggressor.py CORNER_RUN_FOLDER OUTPUT.png", file=sys.stderr)
        return 2
    try:
        plot(argv[1], argv[2])
    except (OSError, measure.MeasureError) as error:
        print(f"plot_aggressor: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
