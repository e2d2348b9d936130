import sys

import numpy as np

import runs

LIMIT_DB = 40.0  # the specification's rejection at 1 MHz
SPOTS = (1e3, 1e6, 1e8)


def rejection(run, corner, channel):
    data = runs.table(run, "psrr_sweep", corner, "psrr_sweep.dat", ["frequency", f"pin_{channel}_re", f"pin_{channel}_im"])
    gain = np.hypot(data[f"pin_{channel}_re"], data[f"pin_{channel}_im"])
    if np.any(gain <= 0):
        raise runs.RunError(f"{corner}: zero supply gain at gate {channel.upper()}")
    return data["frequency"], -20.0 * np.log10(gain)


def spot(frequency, values, at):
    if not frequency[0] * 0.999 <= at <= frequency[-1] * 1.001:
        raise runs.RunError(f"the sweep does not reach {at:g} Hz")
    return float(np.interp(np.log10(at), np.log10(frequency), values))


def plot(run, output):
    fig, axis = runs.figure()
    apart = 0.0
    for corner in runs.CORNERS:
        color = runs.COLORS[corner]
        for channel in runs.CHANNELS:
            frequency, values = rejection(run, corner, channel)
            if channel == "a":
                values_a = values
            apart = max(apart, np.abs(values - values_a).max())
            figures = [spot(frequency, values, at) for at in SPOTS]
            name = None
            if channel == "a":
                name = f"{runs.label(run, 'psrr_sweep', corner)}: {figures[1]:.1f} dB at 1 MHz"
            axis.semilogx(frequency, values, color=color, linestyle=runs.STYLES[channel], label=name)
            print(f"{corner} gate {channel.upper()}: " +
                  ", ".join(f"{value:.1f} dB at {at:g} Hz" for at, value in zip(SPOTS, figures)))
    axis.plot([1e6], [LIMIT_DB], marker="v", color="black", linestyle="none", label="limit at 1 MHz (40 dB)")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("rejection VDD to gate pin (dB)")
    axis.set_title("Supply rejection at mid code (32)", fontsize=10)
    axis.set_xlim(1e3, 1e8)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7, loc="upper left")
    runs.save(fig, f"Extracted core, channels and decoupling cells, .ac from VDD (1 V) to the gate pins, nominal; {runs.lines()}, legend channel A. "
                   f"Gates B and C lie within {apart:.2f} dB of gate A. Run folder {run}.", output)


if __name__ == "__main__":
    sys.exit(runs.main(plot, sys.argv))
