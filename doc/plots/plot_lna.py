import sys

import numpy as np

import runs


def sweep(run, corner):
    data = runs.table(run, "lna_sweep", corner, "lna_sweep.dat", ["code", "pin_a", "drain_a"])
    order = np.argsort(data["code"])
    code, gate, drain = data["code"][order], data["pin_a"][order], data["drain_a"][order]
    if not np.array_equal(code, np.arange(64)):
        raise runs.RunError(f"{corner}: the sweep does not hold every code from 0 to 63")
    if np.any(np.diff(gate) <= 0) or np.any(np.diff(drain) <= 0):
        raise runs.RunError(f"{corner}: gate or drain current does not rise with the code")
    return code, gate, drain


def plot(run, output):
    fig, (left, right) = runs.figure(1, 2)
    for corner in runs.CORNERS:
        color = runs.COLORS[corner]
        code, gate, drain = sweep(run, corner)
        gm = np.diff(drain) / np.diff(gate)
        at = {0: gm[0], 32: 0.5 * (gm[31] + gm[32]), 63: gm[62]}
        left.semilogy(code, 1e6 * drain, color=color, label=runs.label(run, "lna_sweep", corner))
        right.semilogy(code[:-1] + 0.5, 1e3 * gm, color=color,
                       label=f"{corner}: {1e3 * at[0]:.2f}, {1e3 * at[32]:.1f}, {1e3 * at[63]:.1f} mS")
        print(f"{corner}: " + "; ".join(f"code {k}: gate {gate[k]:.4f} V, I_D {1e6 * drain[k]:.1f} uA, "
                                         f"gm {1e3 * at[k]:.3f} mS, gm/I_D {at[k] / drain[k]:.1f} /V" for k in (0, 32, 63)))
    left.set_ylabel("LNA drain current (uA)")
    left.set_title("Drain current, stub on gate A", fontsize=9)
    left.legend(fontsize=6, loc="lower right")
    right.set_ylabel("gm = dI_D / dV_gate (mS)")
    right.set_title("gm, adjacent codes (legend at 0, 32, 63)", fontsize=9)
    right.legend(fontsize=7, loc="lower right")
    for axis in (left, right):
        axis.set_xlabel("code")
        axis.set_xlim(0, 63)
        axis.grid(alpha=0.3, which="both")
    runs.save(fig, f"Extracted core, channels and decoupling cells, nominal. Operating points at every code of channel A, LNA stub nfet_01v8 "
                   f"W = 100 um, L = 0.15 um behind 10 kOhm, drain on its own 1.8 V supply. Run folder {run}.", output)


if __name__ == "__main__":
    sys.exit(runs.main(plot, sys.argv))
