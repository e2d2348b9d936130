import sys

import numpy as np

import runs

SEGMENTS = (("powerup", "power-up at code 0"), ("rise", "code 0 to 63"), ("fall", "code 63 to 0"))


def segments(run, corner):
    data = runs.table(run, "settle", corner, "settle.dat", ["time"] + [f"pin_{channel}" for channel in runs.CHANNELS])
    events = runs.table(run, "settle", corner, "settle_events.dat", ["rise", "fall", "stop"])
    rise, fall, stop = (events[name][0] for name in ("rise", "fall", "stop"))
    return data, {"powerup": (0.0, rise), "rise": (rise, fall), "fall": (fall, stop)}


def settling(time, pin, bounds):
    """Final level of each segment, the step and each time to half an LSB, as the settle bench reads them."""
    finals = {name: runs.measure.window_mean(time, pin, end - 20e-6, end) for name, (_, end) in bounds.items()}
    lsb = (finals["rise"] - finals["powerup"]) / 63
    times = {}
    for name, (begin, end) in bounds.items():
        seconds, settled = runs.measure.settle_time(time, pin, begin, end - 20e-6, finals[name],
                                                     0.5 * lsb / abs(finals[name]))
        if not settled:
            raise runs.RunError(f"the {name} segment never settles")
        times[name] = seconds
    return finals, lsb, times


def plot(run, output):
    fig = runs.plt.figure(figsize=runs.FIGSIZE, dpi=runs.DPI)
    grid = fig.add_gridspec(2, 3, height_ratios=(1, 1.2))
    whole = fig.add_subplot(grid[0, :])
    panels = [fig.add_subplot(grid[1, k]) for k in range(3)]
    apart = 0.0
    for corner in runs.CORNERS:
        color = runs.COLORS[corner]
        data, bounds = segments(run, corner)
        time = data["time"]
        whole.plot(1e3 * time, data["pin_a"], color=color, label=runs.label(run, "settle", corner))
        report = []
        for channel in runs.CHANNELS:
            pin = data[f"pin_{channel}"]
            apart = max(apart, np.abs(pin - data["pin_a"]).max())
            finals, lsb, times = settling(time, pin, bounds)
            for axis, (name, _) in zip(panels, SEGMENTS):
                begin, end = bounds[name]
                inside = (time >= begin) & (time < end)
                axis.plot(1e3 * (time[inside] - begin), (pin[inside] - finals[name]) / lsb, color=color,
                          linestyle=runs.STYLES[channel], linewidth=1)
                if channel == "a":
                    axis.axvline(1e3 * times[name], color=color, linewidth=0.6, linestyle="-.")
            report.append(f"gate {channel.upper()} LSB {1e3 * lsb:.3f} mV, " +
                          ", ".join(f"{name} {1e6 * times[name]:.0f} us" for name, _ in SEGMENTS))
        print(f"{corner}: " + "; ".join(report))
    whole.set_xlabel("time (ms)", fontsize=8)
    whole.set_ylabel("gate A (V)", fontsize=8)
    whole.set_xlim(0, 6)
    whole.legend(fontsize=6, loc="lower right")
    for axis, (name, words) in zip(panels, SEGMENTS):
        axis.axhspan(-0.5, 0.5, color="0.85", zorder=0)
        axis.set_ylim(-3, 3)
        axis.set_xlim(0, 2)
        axis.set_title(words, fontsize=8)
        axis.set_xlabel("time after event (ms)", fontsize=8)
    panels[0].set_ylabel("gate - final (LSB)", fontsize=8)
    for axis in [whole] + panels:
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    runs.save(fig, f"Extracted core, channels and decoupling cells, nominal. Errors in each corner's own LSB, grey band +-0.5 LSB; dash-dot lines: "
                   f"gate A settled; {runs.lines()}. Gates B and C lie within {1e6 * apart:.1f} uV of gate A throughout. Run folder {run}.", output)


if __name__ == "__main__":
    sys.exit(runs.main(plot, sys.argv))
