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
    copies = (("current", "reference sent as a current (lerbias)", "tab:blue"),
              ("voltage", "reference sent as a gate voltage", "tab:red"))
    waves = [f"gs_a_{copy}" for copy, _, _ in copies]
    columns = ["time", "ground_current", "ground_voltage"] + waves
    ideal = measure.read_columns(os.path.join(folder, "aggressor_ideal_op.dat"), waves)
    events = measure.read_columns(os.path.join(folder, "aggressor_events.dat"), ["period", "start", "coupling"])
    period, start = events["period"][0], events["start"][0]
    names = ("grid", "coupling") if events["coupling"][0] else ("grid",)
    runs = {run: {name: np.array(values) for name, values in
                  measure.read_columns(os.path.join(folder, f"aggressor_{run}.dat"), columns).items()}
            for run in names}

    heights = (2, 2, 1) if "coupling" in runs else (2, 1)
    fig, axes = plt.subplots(len(heights), 1, sharex=True, figsize=(7.0, 1.2 * sum(heights)), dpi=100,
                             gridspec_kw={"height_ratios": heights})
    grid, ground = axes[0], axes[-1]
    coupling = axes[1] if "coupling" in runs else None
    for copy, words, color in copies:
        for axis, run in zip(axes[:-1], names):
            data = runs[run]
            error = 1e6 * (data[f"gs_a_{copy}"] - ideal[f"gs_a_{copy}"][0])
            axis.plot(1e6 * data["time"], error, color=color, linewidth=0.4, alpha=0.5)
            # Four clock periods hold every pattern of the two lowest bus bits.
            axis.plot(1e6 * data["time"], running_mean(data["time"], error, 4 * period), color=color,
                      linewidth=1.0, label=words)
        ground.plot(1e6 * runs["grid"]["time"], 1e3 * runs["grid"][f"ground_{copy}"], color=color, linewidth=0.4)

    for axis in axes:
        axis.axvspan(0, 1e6 * start, color="0.9", zorder=0)
        axis.grid(alpha=0.3)
        axis.tick_params(labelsize=7)
    # The two copies differ by two decades, so both error panels are linear within 10 uV only.
    for axis in axes[:-1]:
        axis.set_yscale("symlog", linthresh=10)
        low, high = axis.get_ylim()
        axis.set_ylim(min(low, -20), max(high, 20))
    grid.set_ylabel("on the grid: stub gate\n- VSS_lna error (uV)", fontsize=8)
    grid.legend(fontsize=7, loc="best")
    if coupling is not None:
        coupling.set_ylabel("20 fF bus coupling,\nideal grids (uV)", fontsize=8)
    ground.set_ylabel("VSS_lna - VSS_ref\n(mV)", fontsize=8)
    ground.set_xlabel("time after the operating point (us)", fontsize=8)
    ground.set_xlim(1e6 * runs["grid"]["time"][0], 1e6 * runs["grid"]["time"][-1])
    fig.suptitle(f"Aggressor bench, channel A, extracted channel, {corner_words(folder)}", fontsize=9)
    fig.text(0.01, 0.01, f"{folder}. Error against the same copy on ideal grids. Thin: as simulated, "
             "thick: 80 ns mean. Grey: before the window.", fontsize=6)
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
