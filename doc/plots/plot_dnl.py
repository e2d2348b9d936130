import sys

import numpy as np

import runs
from plot_gate import levels

LIMIT = 0.5  # LSB, the specification's DNL bound


def dnl(gate):
    lsb = (gate[-1] - gate[0]) / 63
    return np.diff(gate) / lsb - 1.0


def plot(nominal, mismatch=None, output=None):
    panels = 2 if mismatch else 1
    fig, axes = runs.figure(1, panels, squeeze=False)
    codes = np.arange(1, 64)

    left = axes[0][0]
    apart = 0.0
    for corner in runs.CORNERS:
        color = runs.COLORS[corner]
        values = {channel: dnl(levels(nominal, corner, channel)) for channel in runs.CHANNELS}
        worst = max(np.abs(line).max() for line in values.values())
        apart = max(apart, max(np.abs(line - values["a"]).max() for line in values.values()))
        for channel, line in values.items():
            left.plot(codes, line, color=color, linestyle=runs.STYLES[channel], linewidth=1,
                      label=f"{corner}: worst {worst:.4f} LSB" if channel == "a" else None)
        print(f"nominal {corner}: worst |DNL| {worst:.4f} LSB over the three channels; " +
              ", ".join(f"{channel.upper()} {np.abs(line).max():.4f}" for channel, line in values.items()))
    left.set_title(f"Nominal, {runs.lines()}", fontsize=10)
    left.set_ylabel("DNL (LSB)")

    words = f"nominal at tt, slow and fast from {nominal} (channels B and C within {apart:.1e} LSB of A)"
    if mismatch:
        right = axes[0][1]
        names = runs.samples(mismatch, "dnl", "tt")
        if not names:
            raise runs.RunError(f"no tt samples in {mismatch}")
        curves = {(name, channel): dnl(levels(mismatch, name, channel)) for name in names for channel in runs.CHANNELS}
        stack = np.array(list(curves.values()))
        (name, channel), worst_curve = max(curves.items(), key=lambda item: np.abs(item[1]).max())
        k = int(np.argmax(np.abs(worst_curve)))
        worst, where = abs(worst_curve[k]), f"{name}, channel {channel.upper()}, code {k + 1}"
        right.fill_between(codes, stack.min(axis=0), stack.max(axis=0), color="0.8", step="mid",
                           label=f"range of {len(curves)} curves")
        right.plot(codes, 3 * stack.std(axis=0), color="0.4", linewidth=0.8, label="3 sigma per code")
        right.plot(codes, -3 * stack.std(axis=0), color="0.4", linewidth=0.8)
        right.plot(codes, worst_curve, color="tab:purple", linewidth=0.8,
                   label=f"worst: {name.replace('_', ' ')}, {channel.upper()}")
        right.set_title(f"tt, {len(names)} mismatch samples, worst {worst:.3f} LSB", fontsize=9)
        print(f"mismatch tt: {len(names)} samples, worst |DNL| {worst:.4f} LSB at {where}; " +
              ", ".join(f"{channel.upper()} {max(np.abs(curves[name, channel]).max() for name in names):.4f}"
                        for channel in runs.CHANNELS))
        words += f", and {len(names)} mismatch samples at tt from {mismatch}"

    # The limit lies far outside both panels, so each is scaled to its own data.
    for axis in axes[0]:
        top = max(abs(value) for value in axis.get_ylim())
        axis.set_ylim(-top, top)
        axis.set_xlabel("code")
        axis.set_xlim(0, 64)
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7, loc="lower right")
    runs.save(fig, f"Extracted core, channels and decoupling cells. DNL of the held buffer outputs of channels A, B and C, end-point LSB (limit +-{LIMIT} LSB, off scale). "
                   f"Runs: {words}.", output)


if __name__ == "__main__":
    sys.exit(runs.main(plot, sys.argv, "NOMINAL_RUN [MISMATCH_RUN]", (1, 2)))
