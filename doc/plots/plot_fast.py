import os
import sys

import numpy as np

import runs

DRAWN = (("lerbias_core", "core"), ("lerbias_channel", "channels"), ("lerbias_decap", "decoupling cells"))
STEPS = (("rise", "code 0 to 63", "-"), ("fall", "code 63 to 0", "--"))
MODES = {"normal": "tab:blue", "fast": "tab:red"}


def netlists(run, bench, corner):
    """Which drawn cells the run simulated from their extraction, in caption words."""
    with open(os.path.join(runs.folder(run, bench, corner), "cells.spice")) as handle:
        text = handle.read()
    extracted = [words for cell, words in DRAWN if f"* {cell}, extracted by Magic" in text]
    schematic = [words for cell, words in DRAWN if f"* {cell}, extracted by Magic" not in text]
    if not extracted:
        return "Schematics of the core, channels and decoupling cells"
    said = "Extracted " + " and ".join([", ".join(extracted[:-1]), extracted[-1]] if len(extracted) > 1 else extracted)
    return said + (f", schematic {' and '.join(schematic)}" if schematic else "")


def fast_run(run, corner="tt"):
    """The fast bench's transient, its events, and each gate's normal-mode level at codes 0 and 63."""
    data = runs.table(run, "fast", corner, "fast.dat",
                      ["time", "enable_a", "fast_a", "out_a"] + [f"pin_{channel}" for channel in runs.CHANNELS])
    events = runs.table(run, "fast", corner, "fast_events.dat", ["enable", "fall", "rise", "stop", "hold"])
    events = {name: values[0] for name, values in events.items()}
    ops = runs.table(run, "fast", corner, "fast_ops.dat", ["code"] + [f"pin_{channel}" for channel in runs.CHANNELS])
    levels = {channel: {round(code): level for code, level in zip(ops["code"], ops[f"pin_{channel}"])}
              for channel in runs.CHANNELS}
    if any(set(found) != {0, 63} for found in levels.values()):
        raise runs.RunError("the fast bench's operating points are not at codes 0 and 63")
    return data, events, levels


def normal_run(run, corner="tt"):
    data = runs.table(run, "settle", corner, "settle.dat", ["time"] + [f"pin_{channel}" for channel in runs.CHANNELS])
    events = runs.table(run, "settle", corner, "settle_events.dat", ["rise", "fall", "stop"])
    return data, {name: values[0] for name, values in events.items()}


def steps(run):
    """Channel A's error in LSB against time after each full-scale step, in both modes."""
    found = {}
    data, events, levels = fast_run(run)
    lsb = (levels["a"][63] - levels["a"][0]) / 63
    ends = {"fall": events["rise"], "rise": events["stop"]}
    for name, _, _ in STEPS:
        final = levels["a"][63 if name == "rise" else 0]
        found[("fast", name)] = window(data["time"], data["pin_a"], events[name], ends[name], final, lsb)
    data, events = normal_run(run)
    finals = {name: runs.measure.window_mean(data["time"], data["pin_a"], end - 20e-6, end)
              for name, end in (("rise", events["fall"]), ("fall", events["stop"]), ("powerup", events["rise"]))}
    normal_lsb = (finals["rise"] - finals["powerup"]) / 63
    ends = {"rise": events["fall"], "fall": events["stop"]}
    for name, _, _ in STEPS:
        found[("normal", name)] = window(data["time"], data["pin_a"], events[name], ends[name], finals[name], normal_lsb)
    return found, lsb, normal_lsb


def window(time, pin, start, end, final, lsb):
    """Time after `start` and error in LSB up to `end`, with the time to half an LSB as the benches read it."""
    seconds, settled = runs.measure.settle_time(time, pin, start, end, final, 0.5 * lsb / abs(final))
    if not settled:
        raise runs.RunError(f"the gate never settles after the step at {start:g} s")
    inside = (time > start) & (time < end)
    return time[inside] - start, (pin[inside] - final) / lsb, seconds


def plot_settle(run, output):
    found, lsb, normal_lsb = steps(run)
    _, events, _ = fast_run(run)
    fig, axis = runs.figure()
    for (mode, name), (after, error, seconds) in found.items():
        words, style = next((words, style) for step, words, style in STEPS if step == name)
        axis.plot(1e6 * after, error, color=MODES[mode], linestyle=style,
                  label=f"{mode} mode, {words}: {1e6 * seconds:.3g} us")
        axis.axvline(1e6 * seconds, color=MODES[mode], linestyle=style, linewidth=0.6)
    axis.axhspan(-0.5, 0.5, color="0.85", zorder=0)
    axis.axvline(1e6 * events["hold"], color="0.3", linestyle=":", linewidth=1)
    axis.text(1e6 * events["hold"] * 1.05, 20, "fast pin falls", fontsize=7, color="0.3")
    axis.set_xscale("log")
    axis.set_yscale("symlog", linthresh=1)
    axis.set_xlim(0.1, 2000)
    axis.set_ylim(-80, 80)
    axis.set_xlabel("time after the code step (us)", fontsize=8)
    axis.set_ylabel("gate A - settled level (LSB)", fontsize=8)
    axis.legend(fontsize=7, loc="lower left")
    axis.tick_params(labelsize=7)
    axis.grid(alpha=0.3, which="both")
    print("settle: " + "; ".join(f"{mode} {name} {1e6 * seconds:.3g} us" for (mode, name), (_, _, seconds) in found.items()) +
          f"; LSB fast bench {1e3 * lsb:.4f} mV, settle bench {1e3 * normal_lsb:.4f} mV")
    runs.save(fig, f"{netlists(run, 'fast', 'tt')}, {runs.label(run, 'fast', 'tt')}. Channel A's gate pin after full-scale code "
                   f"steps, in LSB of its own step, grey band +-0.5 LSB, vertical lines where it last enters the band. Fast mode from the fast "
                   f"bench (fast pins high for the first {1e6 * events['hold']:.0f} us, levels from normal-mode operating points), normal mode "
                   f"from the settle bench (every fast pin low). Run folder {run}.", output)


def plot_timing(run, output):
    data, events, levels = fast_run(run)
    time, start, hold = data["time"], events["enable"], events["hold"]
    final = levels["a"][63]
    lsb = (levels["a"][63] - levels["a"][0]) / 63
    seconds, settled = runs.measure.settle_time(time, data["pin_a"], start, events["fall"], final, 0.5 * lsb / abs(final))
    if not settled:
        raise runs.RunError("gate A never settles after the enable")
    later = (time >= start + seconds) & (time < events["fall"])
    apart = max(np.abs(data[f"pin_{channel}"][later] - data["pin_a"][later]).max() for channel in runs.CHANNELS)
    exit_step = runs.measure.exit_step(time, data["pin_a"], start + hold)
    shown = (time >= start - 10e-6) & (time <= start + 2 * hold)
    after = 1e6 * (time[shown] - start)
    fig, axes = runs.figure(4, 1, sharex=True)
    axes[0].plot(after, data["enable_a"][shown], color="k")
    axes[0].set_ylabel("en_a (V)", fontsize=8)
    axes[1].plot(after, data["fast_a"][shown], color="tab:red")
    axes[1].set_ylabel("fast_a (V)", fontsize=8)
    axes[2].plot(after, data["pin_a"][shown], color="tab:blue", label="gate A")
    axes[2].plot(after, data["out_a"][shown], color="tab:orange", linestyle="--", linewidth=0.8, label="buffer output A")
    axes[2].set_ylabel("gate (V)", fontsize=8)
    axes[2].legend(fontsize=6, loc="lower right")
    axes[3].plot(after, 1e3 * (data["pin_a"][shown] - final), color="tab:blue")
    axes[3].axhspan(-500 * lsb, 500 * lsb, color="0.85", zorder=0)
    axes[3].set_ylim(-3000 * lsb, 3000 * lsb)
    axes[3].set_ylabel("gate - level (mV)", fontsize=8)
    axes[3].set_xlabel("time after the enables rise (us)", fontsize=8)
    for axis in axes:
        axis.axvspan(0, 1e6 * hold, color="tab:red", alpha=0.08, zorder=0)
        axis.axvline(1e6 * seconds, color="tab:blue", linestyle="-.", linewidth=0.6)
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    axes[1].annotate("", xy=(0, 0.9), xytext=(1e6 * hold, 0.9), arrowprops={"arrowstyle": "<->", "color": "tab:red"})
    axes[1].text(0.5e6 * hold, 1.0, f"hold {1e6 * hold:.0f} us", fontsize=7, color="tab:red", ha="center")
    axes[3].set_xlim(after[0], after[-1])
    print(f"timing: gate A within half an LSB {1e6 * seconds:.3g} us after the enable, level {final:.4f} V; "
          f"then gates B and C within {1e6 * apart:.1f} uV of gate A; exit step {1e3 * exit_step:.4f} mV")
    runs.save(fig, f"{netlists(run, 'fast', 'tt')}, {runs.label(run, 'fast', 'tt')}. Every enable rises at 0 with the reference off "
                   f"before it and code 63 on every channel; every fast pin is high for the shaded {1e6 * hold:.0f} us. Gate A is within "
                   f"half an LSB (grey band, about its normal-mode operating point) from the dash-dot line on, and gates B and C lie "
                   f"within {1e6 * apart:.1f} uV of it from there. The gate moves {1e3 * exit_step:.3f} mV when the fast pin falls. "
                   f"Run folder {run}.", output)


def plot(picture, run, output):
    pictures = {"settle": plot_settle, "timing": plot_timing}
    if picture not in pictures:
        raise runs.RunError(f"no picture {picture!r}; there are {', '.join(pictures)}")
    pictures[picture](run, output)


if __name__ == "__main__":
    sys.exit(runs.main(plot, sys.argv, usage="settle|timing RUN_FOLDER", folders=(2, 2)))
