from .channel import BITS, FULL_SCALE, MID_CODE, code_bits

STRING_TAPS = FULL_SCALE + 1
CHANNEL_CODES = (0, 16, 32, 48, 63)
MAIN_CODES = (0, 9, 18, 27, 32, 45, 54, 63)
AC_SWEEP = "dec 20 10 100meg"
NOISE_SWEEP = "dec 20 1k 10meg"
IREF = "@m.xdut.xref.xmn1.msky130_fd_pr__nfet_01v8[id]"
OUTPUTS = ("idac_a", "ibias_a", "idac_b", "ibias_b")


def _head(title, header, netlist):
    return f"{title}\n.include {header}\n.include {netlist}\n"


def read_code(pins):
    """Lines that clear every plot and run op, then read the code back from the pins `pins`+bit.

    A failed op then leaves no vectors, so the lets after it are errors, and a label that came
    from a previous plot is never written.
    """
    total = " + ".join(f"{2 ** bit} * v({pins}{bit})" for bit in range(BITS))
    return f"destroy all\nop\nlet code = ({total}) / const.high"


def code_lines(code, sources):
    """alter lines that set the code sources `sources`+bit to `code`, high at const.high."""
    lines = ["let level = const.high"]
    for bit, level in enumerate(reversed(code_bits(code))):
        value = "$&level" if level else "0"
        for prefix in sources:
            lines.append(f"alter {prefix}{bit} dc = {value}")
    return "\n".join(lines)


# REFERENCE AND MIRROR

REFMIRROR = """
.subckt model_refmirror VDD VSS en_a en_b idac_a ibias_a idac_b ibias_b
xref VDD VSS en_a en_b pbias nbias lerbias_ref
xmirror VDD VSS en_a en_b pbias nbias idac_a ibias_a idac_b ibias_b lerbias_mirror
.ends model_refmirror
xdut vdd 0 en_a en_b idac_a ibias_a idac_b ibias_b model_refmirror
.include {root}/benches/nodeset.spice
vvdd vdd 0 dc {{vdd}} ac 1
ven_a en_a_in 0 dc {{vdd}}
ven_b en_b_in 0 dc {{vdd}}
ren_a en_a_in en_a 1k
ren_b en_b_in en_b 1k
"""


def mirror_sweep(header, netlist, root, vdd):
    """Every mirror output held at one swept voltage; current out of each output."""
    holds = "\n".join(f"vm_{name} hold {name} 0" for name in OUTPUTS)
    outputs = " ".join(OUTPUTS)
    lets = "\n".join(f"let {name} = -i(vm_{name})" for name in OUTPUTS)
    return (_head("lerbias model: mirror outputs against their held voltage", header, netlist)
            + REFMIRROR.format(root=root)
            + f"vhold hold 0 dc 0.9\n{holds}\n"
            + f""".control
set wr_singlescale
set wr_vecnames
op
let iref = {IREF}
wrdata mirror_op.dat iref
dc vhold 0 {vdd:.4f} 0.01
{lets}
wrdata mirror_sweep.dat {outputs}
.endc
.end
""")


def mirror_small_signal(header, netlist, root, holds):
    """Outputs held at their own voltages: currents, supply sensitivity and current noise."""
    sources = "\n".join(f"vh_{name} hold_{name} 0 dc {holds[name]:.6f}\n"
                        f"vm_{name} hold_{name} {name} 0" for name in OUTPUTS)
    # Each DAC output's current is read as a voltage across 1 Ohm for .noise.
    senses = "\n".join(f"hsense_{c} sense_{c} 0 vm_idac_{c} 1" for c in "ab")
    currents = "\n".join(f"let {name} = -i(vm_{name})" for name in OUTPUTS)
    supply = "\n".join(f"let s_{name}_re = real(-i(vm_{name}))\nlet s_{name}_im = imag(-i(vm_{name}))"
                       for name in OUTPUTS)
    supply_names = " ".join(f"s_{name}_re s_{name}_im" for name in OUTPUTS)
    noise = "\n".join(f"noise v(sense_{c}) vvdd {NOISE_SWEEP}\nsetplot previous\n"
                      f"wrdata mirror_noise_{c}.dat onoise_spectrum" for c in "ab")
    return (_head("lerbias model: mirror outputs at their operating voltages", header, netlist)
            + REFMIRROR.format(root=root) + sources + "\n" + senses + "\n"
            + f""".control
set wr_singlescale
set wr_vecnames
op
let iref = {IREF}
{currents}
wrdata mirror_hold.dat iref {' '.join(OUTPUTS)}
ac {AC_SWEEP}
{supply}
wrdata mirror_supply.dat {supply_names}
{noise}
.endc
.end
""")


# CHANNEL FROM BENCH CURRENTS

def channel(header, netlist, root, currents, bias):
    """Channel A alone: string and taps at two string currents, then ac and noise at mid code."""
    taps = "\n".join(f'let t{k} = v("xcha.xdac_t[{k}]")' for k in range(STRING_TAPS))
    tap_names = " ".join(f"t{k}" for k in range(STRING_TAPS))
    ops = []
    for current in currents:
        ops.append(f"alter iidac dc = {current:.6e}")
        for code in CHANNEL_CODES:
            ops.append(code_lines(code, ["vcode"]))
            ops.append(f"{read_code('code')}\nlet istring = {current:.6e}\nlet tap = v(xcha.tap)\nlet out = v(xcha.out)\n"
                       "let pin = v(gate)\nwrdata channel_ops.dat istring code tap out pin")
        ops.append(f"let top = v(idac)\nlet top_src = v(idac_src)\nlet bias_src = v(ibias_src)\n{taps}\n"
                   f"wrdata channel_string.dat istring top top_src bias_src {tap_names}")
    parts = " ".join(f"{node}_re {node}_im" for node in ("tap", "out", "pin"))
    complex_lets = "\n".join(f"let {node}_re = real(v({path}))\nlet {node}_im = imag(v({path}))"
                             for node, path in (("tap", "xcha.tap"), ("out", "xcha.out"), ("pin", "gate")))
    noise = "\n".join(f"noise v({path}) vvdd {NOISE_SWEEP}\nsetplot previous\n"
                      f"wrdata channel_noise_{node}.dat onoise_spectrum"
                      for node, path in (("tap", "xcha.tap"), ("out", "xcha.out"), ("pin", "gate")))
    return (_head("lerbias model: channel A alone from bench currents", header, netlist)
            + f""".include {root}/benches/lna_stub.spice
.include {root}/benches/channel_pins.spice
xcdec_idac idac 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50 mult=1
vvdd vdd 0 dc {{vdd}} ac 1
iidac vdd idac_src dc {currents[0]:.6e} ac 0
iibias vdd ibias_src dc {bias:.6e} ac 0

.control
set wr_singlescale
let high = @vvdd[dc]
echo "scale istring code tap out pin" > channel_ops.dat
echo "scale istring top top_src bias_src {tap_names}" > channel_string.dat
set appendwrite
{chr(10).join(ops)}
unset appendwrite
set wr_vecnames

* SMALL SIGNAL AT MID CODE
alter iidac dc = {currents[0]:.6e}
{code_lines(MID_CODE, ["vcode"])}
ac {AC_SWEEP}
{complex_lets}
wrdata channel_supply.dat {parts}
alter vvdd ac = 0
alter @iidac[acmag] = 1
ac {AC_SWEEP}
{complex_lets}
wrdata channel_current.dat {parts}
alter @iidac[acmag] = 0
alter @iibias[acmag] = 1
ac {AC_SWEEP}
{complex_lets}
wrdata channel_bias.dat {parts}
alter @iibias[acmag] = 0
alter vvdd ac = 1
{noise}
.endc
.end
""")


# WHOLE CIRCUIT ON TRANSISTORS

def whole(header, netlist, root):
    """Operating points at the eight codes, then supply gain and noise at mid code, both gate pins."""
    ops = []
    for code in MAIN_CODES:
        ops.append(code_lines(code, ["vcode_a", "vcode_b"]))
        ops.append(f"{read_code('code_a')}\nlet iref = {IREF}\n"
                   "let tap_a = v(xdut.xcha.tap)\nlet pin_a = v(gate_a)\n"
                   "let tap_b = v(xdut.xchb.tap)\nlet pin_b = v(gate_b)\n"
                   "wrdata whole_ops.dat code iref tap_a pin_a tap_b pin_b")
    return (_head("lerbias model: whole circuit at eight codes", header, netlist)
            + f""".include {root}/spice/lerbias.spice
.include {root}/benches/lna_stub.spice
.include {root}/benches/harness.spice
.include {root}/benches/nodeset.spice
vvdd vdd 0 dc {{vdd}} ac 1
ven_a en_a_in 0 dc {{vdd}}
ven_b en_b_in 0 dc {{vdd}}

.control
set wr_singlescale
let high = @vvdd[dc]
echo "scale code iref tap_a pin_a tap_b pin_b" > whole_ops.dat
set appendwrite
{chr(10).join(ops)}
unset appendwrite
set wr_vecnames

* MID CODE
{code_lines(MID_CODE, ["vcode_a", "vcode_b"])}
ac {AC_SWEEP}
let pin_a_re = real(v(gate_a))
let pin_a_im = imag(v(gate_a))
let pin_b_re = real(v(gate_b))
let pin_b_im = imag(v(gate_b))
wrdata whole_supply.dat pin_a_re pin_a_im pin_b_re pin_b_im
noise v(gate_a) vvdd {NOISE_SWEEP}
setplot previous
wrdata whole_noise_a.dat onoise_spectrum
noise v(gate_b) vvdd {NOISE_SWEEP}
setplot previous
wrdata whole_noise_b.dat onoise_spectrum
.endc
.end
""")
