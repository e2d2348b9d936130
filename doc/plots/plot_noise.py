import sys

import numpy as np

import runs

LIMIT_UVRMS = 60.0  # the specification's integrated noise, 1 kHz to 10 MHz


def density(run, corner, channel):
    data = runs.table(run, "noise_density", corner, f"noise_density_{channel}.dat", ["frequency", f"density_{channel}"])
    return data["frequency"], data[f"density_{channel}"]


def plot(run, output):
    fig, axis = runs.figure()
    apart = 0.0
    for corner in runs.CORNERS:
        color = runs.COLORS[corner]
        totals = runs.table(run, "noise_density", corner, "noise_totals.dat", [f"noise_{channel}_uvrms" for channel in runs.CHANNELS])
        for channel in runs.CHANNELS:
            frequency, values = density(run, corner, channel)
            if channel == "a":
                values_a = values
            apart = max(apart, np.abs(values / values_a - 1).max())
            total = totals[f"noise_{channel}_uvrms"][0]

            # The spectrum integrated here must agree with ngspice's own total, or the file is not the one meant.
            power = np.sum(0.5 * (values[1:] ** 2 + values[:-1] ** 2) * np.diff(frequency))
            check = 1e6 * np.sqrt(power)
            if abs(check - total) > 0.05 * total:
                raise runs.RunError(f"{corner} gate {channel.upper()}: spectrum gives {check:.3g} uVrms, "
                                    f"ngspice {total:.3g} uVrms")

            name = None
            if channel == "a":
                name = f"{runs.label(run, 'noise_density', corner)}: " + \
                    ", ".join(f"{other.upper()} {totals[f'noise_{other}_uvrms'][0]:.1f}" for other in runs.CHANNELS) + " uVrms"
            axis.loglog(frequency, 1e9 * values, color=color, linestyle=runs.STYLES[channel], label=name)
            spots = [float(np.interp(np.log10(at), np.log10(frequency), values)) for at in (1e3, 1e4, 1e5, 1e6)]
            print(f"{corner} gate {channel.upper()}: {total:.2f} uVrms from 1 kHz to 10 MHz; " +
                  ", ".join(f"{1e9 * value:.1f} nV/rtHz at {at:g} Hz" for at, value in zip((1e3, 1e4, 1e5, 1e6), spots)))
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("noise density at the gate pin (nV/rtHz)")
    axis.set_title(f"Output noise at mid code (32), integrated 1 kHz to 10 MHz in the legend "
                   f"(limit {LIMIT_UVRMS:.0f} uVrms)", fontsize=9)
    axis.set_xlim(1e3, 1e7)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7, loc="lower left")
    runs.save(fig, f"Extracted core, channels and decoupling cells, .noise estimate, nominal; {runs.lines()}. "
                   f"Gates B and C lie within {100 * apart:.1f} % of gate A. Run folder {run}.", output)


if __name__ == "__main__":
    sys.exit(runs.main(plot, sys.argv))
