import sys

import numpy as np

import runs
from runs import measure

CODES = (0, 32, 63)
CODE_STYLES = {0: "-", 32: ":", 63: "--"}
LIMIT_DEG = 60.0  # buffer_phase_margin and fast_phase_margin


def loop_gain(run, corner, prefix, code):
    """Frequencies and the loop gain by double injection of one code, as the bench reads it."""
    frequency, loop, _ = measure.injection_sweeps(runs.folder(run, "stability", corner), prefix, code)
    return np.array(frequency), np.array(loop)


def plot(run, output):
    fig, (gain_axis, phase_axis) = runs.figure(2, 1, sharex=True)
    worst = {}
    for corner in runs.CORNERS:
        color = runs.COLORS[corner]
        for code in CODES:
            frequency, loop = loop_gain(run, corner, "stability", code)
            margin = measure.phase_margin(list(frequency), list(loop))
            worst[corner] = min(worst.get(corner, 180.0), margin)
            phase = np.array(measure.unwrapped_phase(list(loop)))
            name = None
            if code == 0:
                name = corner
            gain_axis.semilogx(frequency, 20.0 * np.log10(np.abs(loop)), color=color,
                               linestyle=CODE_STYLES[code], label=name)
            phase_axis.semilogx(frequency, phase, color=color, linestyle=CODE_STYLES[code])
            print(f"{corner} code {code}: phase margin {margin:.1f} deg")
    gain_axis.axhline(0.0, color="black", linewidth=0.6)
    phase_axis.axhline(LIMIT_DEG - 180.0, color="black", linewidth=0.6, linestyle="--")
    gain_axis.set_ylabel("|T| (dB)")
    phase_axis.set_ylabel("phase of T (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    phase_axis.set_ylim(-270, 0)
    phase_axis.set_yticks([-270, -180, -120, -90, 0])
    gain_axis.set_xlim(10, 1e8)
    gain_axis.set_title("Follower loop gain, normal mode", fontsize=10)
    for axis in (gain_axis, phase_axis):
        axis.grid(alpha=0.3, which="both")
    gain_axis.legend(fontsize=7, loc="lower left")
    margins = ", ".join(f"{corner} {worst[corner]:.1f}" for corner in runs.CORNERS)
    runs.save(fig, "Extracted core, channels and decoupling cells, channel A's follower opened at its inverting input "
                   "(double injection, fast pin low) at tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, res and cap high) and fast (ff, 1.98 V, 85 C, res and cap low); solid code 0, dotted 32, dashed 63. The dashed line on the phase "
                   f"is the 60 degree limit. Worst phase margin (deg): {margins}. Run folder {run}.", output)


if __name__ == "__main__":
    sys.exit(runs.main(plot, sys.argv))
