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
    for corner in runs.CORNERS:
        color = runs.COLORS[corner]
        gate_a, gate_b = levels(run, corner, "a"), levels(run, corner, "b")
        steps_a, steps_b = 1e3 * np.diff(gate_a), 1e3 * np.diff(gate_b)
        mean = 1e3 * (gate_a[-1] - gate_a[0]) / 63
        left.plot(codes, gate_a, color=color, label=f"{runs.label(run, 'dnl', corner)}\n{gate_a[0]:.3f} to {gate_a[-1]:.3f} V")
        left.plot(codes, gate_b, color=color, linestyle=":")
        right.plot(codes[1:], steps_a, color=color, label=f"{corner}: mean {mean:.2f} mV")
        right.plot(codes[1:], steps_b, color=color, linestyle=":")
        print(f"{corner}: gate A {gate_a[0]:.4f} V at code 0, {gate_a[32]:.4f} V at 32, {gate_a[-1]:.4f} V at 63; "
              f"step A mean {mean:.3f} mV, {steps_a.min():.3f} to {steps_a.max():.3f} mV; "
              f"step B mean {1e3 * (gate_b[-1] - gate_b[0]) / 63:.3f} mV")
    left.set_xlabel("code")
    left.set_ylabel("gate voltage (V)")
    left.set_title("Gate bias", fontsize=10)
    left.legend(fontsize=6, loc="lower right")
    right.set_xlabel("code")
    right.set_ylabel("step from the code below (mV)")
    right.set_title("Step (LSB)", fontsize=10)
    right.legend(fontsize=7, loc="lower right")
    right.set_ylim(0, 7.5)
    for axis in (left, right):
        axis.set_xlim(0, 63)
        axis.grid(alpha=0.3)
    runs.save(fig, f"Extracted channel with schematic reference and mirror, nominal (no mismatch), tt, slow and fast. Held buffer outputs of the dnl "
                   f"staircase, equal to the gate pins at DC; solid channel A, dotted channel B. Run folder {run}.",
              output)


if __name__ == "__main__":
    sys.exit(runs.main(plot, sys.argv))
