import sys

import numpy as np

import runs


def levels(run, corner, channel):
    data = runs.table(run, "dnl", corner, "dnl.dat", ["time", "code", f"out_{channel}"])
    dwell = runs.table(run, "dnl", corner, "dnl_dwell.dat", ["dwell"])["dwell"][0]
    return np.array(runs.measure.held_levels(data["time"], data["code"], data[f"out_{channel}"], dwell, 64))


def plot(run, output):
    fig, (left, right) = runs.figure(1, 2)
    codes = np.arange(64)
    apart = 0.0
    for corner in runs.CORNERS:
        color = runs.COLORS[corner]
        report = []
        for channel in runs.CHANNELS:
            gate = levels(run, corner, channel)
            if channel == "a":
                gate_a = gate
            apart = max(apart, np.abs(gate - gate_a).max())
            steps = 1e3 * np.diff(gate)
            mean = 1e3 * (gate[-1] - gate[0]) / 63
            style = runs.STYLES[channel]
            named = channel == "a"
            left.plot(codes, gate, color=color, linestyle=style,
                      label=f"{runs.label(run, 'dnl', corner)}\n{gate[0]:.3f} to {gate[-1]:.3f} V" if named else None)
            right.plot(codes[1:], steps, color=color, linestyle=style, label=f"{corner}: mean {mean:.2f} mV" if named else None)
            report.append(f"gate {channel.upper()} {gate[0]:.4f} V at code 0, {gate[32]:.4f} V at 32, {gate[-1]:.4f} V at 63, "
                          f"step mean {mean:.3f} mV, {steps.min():.3f} to {steps.max():.3f} mV")
        print(f"{corner}: " + "; ".join(report))
    left.set_xlabel("code")
    left.set_ylabel("gate voltage (V)")
    left.set_title("Gate bias", fontsize=10)
    left.legend(fontsize=6, loc="lower right")
    right.set_xlabel("code")
    right.set_ylabel("step from the code below (mV)")
    right.set_title("Step (LSB), legend channel A", fontsize=10)
    right.legend(fontsize=7, loc="lower right")
    right.set_ylim(0, 7.5)
    for axis in (left, right):
        axis.set_xlim(0, 63)
        axis.grid(alpha=0.3)
    runs.save(fig, f"Extracted core, channels and decoupling cells, nominal (no mismatch), tt, slow and fast. Held buffer outputs of the dnl "
                   f"staircase, equal to the gate pins at DC; {runs.lines()}. Gates B and C lie within {1e6 * apart:.1f} uV of gate A. Run folder {run}.",
              output)


if __name__ == "__main__":
    sys.exit(runs.main(plot, sys.argv))
