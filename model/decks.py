import os
import re

from .channel import BITS, MID_CODE, code_bits

CHANNELS = ("a", "b", "c")
OUTPUTS = tuple(f"{line}_{c}" for c in CHANNELS for line in ("idac", "ibias"))
MAIN_CODES = (0, 9, 18, 27, 32, 45, 54, 63)
AC_CODES = (0, 32, 63)
AC_SWEEP = "dec 10 100 100meg"
NOISE_SWEEP = "dec 20 1k 10meg"
WHOLE_AC = "dec 1 1k 1meg"
PIN_LEVEL = 0.7          # dc level of a leaf's pins that another leaf drives, V
LEAF_PINS = "vdd 0 en fast idac ibias code5 code4 code3 code2 code1 code0 gate tap out"


def _head(title, corner, *includes):
    lines = [title, f".include {corner.header}", f".include {corner.netlist}"]
    lines += [f".include {path}" for path in includes]
    return "\n".join(lines) + "\n"


def inline(path, root):
    """A bench file's text with its relative includes made absolute, so it runs from any folder."""
    with open(path) as handle:
        text = handle.read()
    return re.sub(r"^(\s*\.include\s+)(?!/)(\S+)", lambda m: f"{m.group(1)}{os.path.join(root, m.group(2))}",
                  text, flags=re.MULTILINE | re.IGNORECASE)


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


def follow_lines(code, sources, on=True):
    """Lines that give every high code pin, and no low one, the supply's ac value."""
    lines = []
    for bit, level in enumerate(reversed(code_bits(code))):
        for prefix in sources:
            lines.append(f"alter @{prefix}{bit}[acmag] = {1 if level and on else 0}")
    return "\n".join(lines)


def acmag(sources, value):
    return "\n".join(f"alter @{name}[acmag] = {value}" for name in sources)


def complex_lets(pairs):
    """let lines for the real and imaginary parts of each (name, expression)."""
    return "\n".join(f"let {name}_re = real({expr})\nlet {name}_im = imag({expr})" for name, expr in pairs)


def complex_names(names):
    return " ".join(f"{name}_re {name}_im" for name in names)


def noise_lines(node, filename):
    return f"noise v({node}) vvdd {NOISE_SWEEP}\nsetplot previous\nwrdata {filename} onoise_spectrum"


LEAF_DRIVERS = """
vvdd vdd 0 dc {vdd} ac 0
ven en_in 0 dc {vdd} ac 0
ren en_in en 1k
vfast fast_in 0 dc 0 ac 0
rfast fast_in fast 1k
""" + "".join(f"vcode{bit} code{bit}_in 0 dc 0 ac 0\nrcode{bit} code{bit}_in code{bit} 1k\n" for bit in range(BITS))

CONTROL_HEAD = """.control
set wr_singlescale
let high = @vvdd[dc]
"""


# REFERENCE WITH ITS MIRROR

def nodeset(root):
    """The running-state hints of benches/probes.spice, without its probes.

    The probes read nets of the top level that the leaf deck does not have, while the hints
    name only nets inside xdut, which the leaf deck's wrapper reproduces.
    """
    with open(os.path.join(root, "benches", "probes.spice")) as handle:
        lines = handle.read().splitlines()
    kept = []
    for line in lines:
        if line.lower().startswith(".nodeset") or (kept and line.startswith("+")):
            kept.append(line)
        elif kept and not line.startswith("+"):
            break
    if not kept:
        raise ValueError("benches/probes.spice holds no .nodeset")
    return "\n".join(kept) + "\n"


def core(route, lines, supply="dc {vdd} ac 0", enable="dc {vdd} ac 0"):
    """The reference and the mirror with their routes, as the top level joins them."""
    wrapper = [f".param route_ohm={route:g}",
               ".subckt model_core VDD VSS en_a en_b en_c " + " ".join(OUTPUTS)] + list(lines)
    wrapper += [".ends model_core",
                "xdut vdd 0 en_a en_b en_c " + " ".join(OUTPUTS) + " model_core",
                f"vvdd vdd 0 {supply}"]
    for c in CHANNELS:
        wrapper += [f"ven_{c} en_{c}_in 0 {enable}", f"ren_{c} en_{c}_in en_{c} 1k"]
    return "\n".join(wrapper) + "\n"


def mirror_sweep(corner, root, route, top, low, high, step):
    """Every mirror output held at one swept voltage through its route; current out of each."""
    ammeters = "\n".join(f"vm_{name} hold {name} 0" for name in OUTPUTS)
    lets = "\n".join(f"let {name} = -i(vm_{name})" for name in OUTPUTS)
    return (_head("lerbias model: reference with its mirror, outputs against their voltage", corner)
            + core(route, top) + nodeset(root) + f"vhold hold 0 dc {0.5 * (low + high):.4f}\n{ammeters}\n"
            + CONTROL_HEAD + f"""set wr_vecnames
dc vhold {low:.4f} {high:.4f} {step:.4f}
{lets}
wrdata mirror_sweep.dat {' '.join(OUTPUTS)}
.endc
.end
""")


def mirror_small_signal(corner, root, route, top, holds):
    """Outputs held at their own voltages: currents, supply sensitivity, admittance, noise."""
    sources = "\n".join(f"vh_{name} hold_{name} 0 dc {holds[name]:.6f} ac 0\nvm_{name} hold_{name} {name} 0\n"
                        f"hsense_{name} sense_{name} 0 vm_{name} 1" for name in OUTPUTS)
    currents = "\n".join(f"let {name} = -i(vm_{name})" for name in OUTPUTS)
    out_of = [(name, f"-i(vm_{name})") for name in OUTPUTS]
    into = [(name, f"i(vm_{name})") for name in OUTPUTS]
    enables = ["vvdd"] + [f"ven_{c}" for c in CHANNELS]
    holders = [f"vh_{name}" for name in OUTPUTS]
    noise = "\n".join(noise_lines(f"sense_{name}", f"mirror_noise_{name}.dat") for name in OUTPUTS)
    return (_head("lerbias model: reference with its mirror, outputs at their operating voltages", corner)
            + core(route, top) + nodeset(root) + sources + "\n"
            + CONTROL_HEAD + f"""destroy all
op
{currents}
set wr_vecnames
wrdata mirror_hold.dat {' '.join(OUTPUTS)}

* SUPPLY, WITH THE ENABLES ON IT
{acmag(enables, 1)}
ac {AC_SWEEP}
{complex_lets(out_of)}
wrdata mirror_supply.dat {complex_names(OUTPUTS)}
{acmag(enables, 0)}

* OUTPUT ADMITTANCE
{acmag(holders, 1)}
ac {AC_SWEEP}
{complex_lets(into)}
wrdata mirror_admittance.dat {complex_names(OUTPUTS)}
{acmag(holders, 0)}

* CURRENT NOISE, READ ACROSS 1 OHM
{noise}
.endc
.end
""")


def startup(corner, route, top, holds, ramp, enable_at, length, step, limit):
    """The reference with its mirror starting up, every output held at its operating voltage and
    the current out of each written against time.

    First the supply and the enables ramp together from 0 over `ramp`, as at power-up; then the
    supply stays up, the enables low until `enable_at`, and they rise in 2 ns. The holds follow
    the supply on its ramp, so no output is driven above the supply while it rises.
    """
    ramp_pwl = f"pwl(0 0 {ramp:.4g} {{vdd}})"
    sources = "\n".join(f"vh_{name} hold_{name} 0 pwl(0 0 {ramp:.4g} {holds[name]:.6f})\nvm_{name} hold_{name} {name} 0"
                        for name in OUTPUTS)
    saved = " ".join(f"i(vm_{name})" for name in OUTPUTS)
    lets = "\n".join(f"let {name} = -i(vm_{name})" for name in OUTPUTS)
    names = " ".join(OUTPUTS)
    rise = enable_at + 2e-9
    constant = "\n".join(f"alter vh_{name} pwl = [ 0 {holds[name]:.6f} 1 {holds[name]:.6f} ]" for name in OUTPUTS)
    enables = "\n".join(f"alter ven_{c} pwl = [ 0 0 {enable_at:.6g} 0 {rise:.9g} $&level ]" for c in CHANNELS)
    return (_head("lerbias model: reference with its mirror starting up, outputs held", corner)
            + core(route, top, supply=f"dc {{vdd}} {ramp_pwl}", enable=f"dc {{vdd}} {ramp_pwl}") + sources + "\n"
            + "* The held outputs ring from step to step under the trapezoidal rule after the enable's edge.\n"
            + ".options method=gear\n"
            + CONTROL_HEAD + f"""set wr_vecnames
save {saved}

* POWER-UP ON THE SUPPLY RAMP
tran {step:.4g} {length:.6g} 0 {limit:.4g}
{lets}
wrdata startup_ramp.dat {names}

* ENABLES RAISED WITH THE SUPPLY UP
let level = const.high
alter vvdd pwl = [ 0 $&level 1 $&level ]
{constant}
{enables}
destroy all
tran {step:.4g} {enable_at + length:.6g} 0 {limit:.4g}
{lets}
wrdata startup_enable.dat {names}
.endc
.end
""")


# DAC, STRING AND REPLICA

def dac(corner, root, taps, currents):
    """lerbias_dac from an ideal current: every tap at each current, then ac and noise by code."""
    tap_lets = "\n".join(f'let t{k} = v("xd.{net}")' for k, net in enumerate(taps))
    tap_names = " ".join(f"t{k}" for k in range(len(taps)))
    string = []
    for current in currents:
        string.append(f"alter iidac dc = {current:.6e}\n{code_lines(0, ['vcode'])}\n{read_code('code')}\n"
                      f"let istring = {current:.6e}\nlet top = v(idac)\n{tap_lets}\n"
                      f"wrdata dac_string.dat code istring top {tap_names}")
    supply = ["vvdd", "ven"]
    by_code = []
    for code in AC_CODES:
        part = f"""
* CODE {code}
{code_lines(code, ['vcode'])}
{read_code('code')}
let top = v(idac)
let tap = v(tap)
wrdata dac_op_{code}.dat code top tap
{acmag(supply, 1)}
{follow_lines(code, ['vcode'])}
ac {AC_SWEEP}
{complex_lets([('tap', 'v(tap)'), ('top', 'v(idac)')])}
wrdata dac_supply_{code}.dat {complex_names(['tap', 'top'])}
{acmag(supply, 0)}
{follow_lines(code, ['vcode'], on=False)}
alter @iidac[acmag] = 1
ac {AC_SWEEP}
{complex_lets([('tap', 'v(tap)'), ('top', 'v(idac)')])}
wrdata dac_current_{code}.dat {complex_names(['tap', 'top'])}
alter @iidac[acmag] = 0
alter @itap[acmag] = 1
ac {AC_SWEEP}
{complex_lets([('tap', 'v(tap)')])}
wrdata dac_output_{code}.dat {complex_names(['tap'])}
alter @itap[acmag] = 0"""
        if code == MID_CODE:
            part += "\n" + noise_lines("tap", "dac_noise.dat")
        by_code.append(part)
    return (_head("lerbias model: lerbias_dac alone from an ideal string current", corner,
                  "leaves.spice")
            + f"xd {LEAF_PINS} model_dac\n"
            + "xdec 0 idac 0 lerbias_decap\n"
            + f"iidac 0 idac dc {currents[0]:.6e} ac 0\nitap 0 tap dc 0 ac 0\n"
            + f"vibias ibias 0 dc {PIN_LEVEL}\nvgate gate 0 dc {PIN_LEVEL}\nvout out 0 dc {PIN_LEVEL}\n"
            + LEAF_DRIVERS
            + CONTROL_HEAD + f"""echo "scale code istring top {tap_names}" > dac_string.dat
set appendwrite
{chr(10).join(string)}
unset appendwrite
set wr_vecnames
{chr(10).join(by_code)}
.endc
.end
""")


def replica(corner, currents):
    """The replica alone, at each current."""
    ops = "\n".join(f"alter irep dc = {current:.6e}\ndestroy all\nop\nlet irep = {current:.6e}\n"
                    "let vgs = v(t0)\nwrdata replica.dat irep vgs" for current in currents)
    return (_head("lerbias model: the DAC's replica alone", corner, "leaves.spice")
            + f"xrep t0 0 model_replica\nirep 0 t0 dc {currents[0]:.6e}\nvvdd vdd 0 dc {{vdd}}\n"
            + CONTROL_HEAD + f"""echo "scale irep vgs" > replica.dat
set appendwrite
{ops}
.endc
.end
""")


# BUFFER

def buffer(corner, root, bias, sweep, levels):
    """lerbias_buffer in unity gain from an ideal bias current: offset swept, then ac at levels.

    The current in vgate is what the buffer's own nets couple into the gate net.
    """
    low, high, step = sweep
    supply = ["vvdd", "ven"]
    parts = []
    for index, level in enumerate(levels):
        part = f"""
* INPUT AT {level:.4f} V
alter vin dc = {level:.6f}
destroy all
op
let tap = v(tap)
let out = v(out)
let bias = v(ibias)
wrdata buffer_op_{index}.dat tap out bias
{acmag(supply, 1)}
ac {AC_SWEEP}
{complex_lets([('out', 'v(out)'), ('bias', 'v(ibias)'), ('input', '-i(vin)'), ('gate', 'i(vgate)')])}
wrdata buffer_supply_{index}.dat {complex_names(['out', 'bias', 'input', 'gate'])}
{acmag(supply, 0)}
alter @vin[acmag] = 1
ac {AC_SWEEP}
{complex_lets([('out', 'v(out)'), ('input', '-i(vin)'), ('gate', 'i(vgate)')])}
wrdata buffer_input_{index}.dat {complex_names(['out', 'input', 'gate'])}
alter @vin[acmag] = 0
alter @iibias[acmag] = 1
ac {AC_SWEEP}
{complex_lets([('out', 'v(out)'), ('bias', 'v(ibias)')])}
wrdata buffer_bias_{index}.dat {complex_names(['out', 'bias'])}
alter @iibias[acmag] = 0
alter @iout[acmag] = 1
ac {AC_SWEEP}
{complex_lets([('out', 'v(out)')])}
wrdata buffer_output_{index}.dat {complex_names(['out'])}
alter @iout[acmag] = 0
{noise_lines('out', f'buffer_noise_{index}.dat')}"""
        parts.append(part)
    return (_head("lerbias model: lerbias_buffer alone in unity gain from an ideal bias current", corner,
                  "leaves.spice")
            + f"xb {LEAF_PINS} model_buffer\n"
            + "xdec ibias 0 0 lerbias_decap\n"
            + f"iibias 0 ibias dc {bias:.6e} ac 0\nvin tap 0 dc {levels[0]:.6f} ac 0\niout 0 out dc 0 ac 0\n"
            + f"vidac idac 0 dc {PIN_LEVEL}\nvgate gate 0 dc {PIN_LEVEL}\n"
            + LEAF_DRIVERS
            + CONTROL_HEAD + f"""set wr_vecnames
* OFFSET AGAINST INPUT LEVEL
dc vin {low:.4f} {high:.4f} {step:.4f}
let out = v(out)
let bias = v(ibias)
wrdata buffer_offset.dat out bias
{chr(10).join(parts)}
.endc
.end
""")


def buffer_sink(corner, bias, levels, overdrive):
    """lerbias_buffer from an ideal bias current with its output held above its input.

    The follower then turns its output PMOS off, and the held source carries what the output
    stage sinks, the current that a falling gate slews at.
    """
    ops = "\n".join(f"alter vin dc = {level:.6f}\nalter vforce dc = {level + overdrive:.6f}\ndestroy all\nop\n"
                    "let tap = v(tap)\nlet out = v(out)\nlet sink = -i(vforce)\nwrdata buffer_sink.dat tap out sink"
                    for level in levels)
    return (_head("lerbias model: lerbias_buffer alone, its output held above its input", corner, "leaves.spice")
            + f"xb {LEAF_PINS} model_buffer\n"
            + "xdec ibias 0 0 lerbias_decap\n"
            + f"iibias 0 ibias dc {bias:.6e}\nvin tap 0 dc {levels[0]:.6f}\nvforce out 0 dc {levels[0] + overdrive:.6f}\n"
            + f"vidac idac 0 dc {PIN_LEVEL}\nvgate gate 0 dc {PIN_LEVEL}\n"
            + LEAF_DRIVERS
            + CONTROL_HEAD + f"""echo "scale tap out sink" > buffer_sink.dat
set appendwrite
{ops}
.endc
.end
""")


# BYPASS

def bypass(corner, levels, delta):
    """lerbias_bypass alone between two ideal sources, at each level: closed, then open.

    Each operating point holds `in` (the buffer output) at the level and the gate a small drop
    from it, and writes the current that reaches the gate source. The fast pin is read back, so
    a row can never carry the wrong state.
    """
    points = []
    for state, drops in ((1, (-delta, delta)), (0, (-delta, 0.0, delta))):
        level_of_fast = "$&level" if state else "0"
        for level in levels:
            for drop in drops:
                points.append(f"let level = const.high\nalter vfast dc = {level_of_fast}\nalter vout dc = {level:.6f}\n"
                              f"alter vgate dc = {level + drop:.6f}\ndestroy all\nop\n"
                              "let fast = v(fast) / const.high\nlet out = v(out)\nlet drop = v(gate) - v(out)\n"
                              "let current = i(vgate)\nwrdata bypass.dat fast out drop current")
    return (_head("lerbias model: lerbias_bypass alone between ideal sources", corner, "leaves.spice")
            + f"xp {LEAF_PINS} model_bypass\n"
            + f"vout out 0 dc {levels[0]:.6f}\nvgate gate 0 dc {levels[0]:.6f}\n"
            + f"vidac idac 0 dc {PIN_LEVEL}\nvibias ibias 0 dc {PIN_LEVEL}\nvtap tap 0 dc {PIN_LEVEL}\n"
            + LEAF_DRIVERS
            + CONTROL_HEAD + f"""echo "scale fast out drop current" > bypass.dat
set appendwrite
{chr(10).join(points)}
.endc
.end
""")


# FILTER

def filter_deck(corner, root, levels, test_current):
    """lerbias_filter driven from an ideal source, loaded by the LNA stub, with the open bypass
    across it as in normal mode, whose junctions couple the supply into the gate net."""
    drops = "\n".join(f"alter vf dc = {level:.6f}\ndestroy all\nop\nlet level = {level:.6f}\n"
                      "let drop = v(gate) - v(out)\nwrdata filter_drop.dat level drop" for level in levels)
    middle = levels[len(levels) // 2]
    supply = ["vvdd", "ven"]
    return (_head("lerbias model: lerbias_filter with its open bypass, into the LNA stub", corner,
                  f"{root}/benches/lna_stub.spice", "leaves.spice")
            + f"xf {LEAF_PINS} model_filter\n"
            + f"xp {LEAF_PINS} model_bypass\n"
            + "xstub gate lna_drain 0 lna_stub\nvlna lna_drain 0 dc 1.8\n"
            + f"vf out 0 dc {middle:.6f} ac 0\nigate 0 gate dc 0\n"
            + f"vidac idac 0 dc {PIN_LEVEL}\nvibias ibias 0 dc {PIN_LEVEL}\nvtap tap 0 dc {PIN_LEVEL}\n"
            + LEAF_DRIVERS
            + CONTROL_HEAD + f"""echo "scale level drop" > filter_drop.dat
set appendwrite
{drops}
unset appendwrite

* R_F FROM A TEST CURRENT INTO THE GATE
setplot const
let rest = 0
alter vf dc = {middle:.6f}
destroy all
op
let const.rest = v(gate)
alter igate dc = {test_current:.6e}
destroy all
op
let shift = v(gate) - const.rest
set wr_vecnames
wrdata filter_resistor.dat shift
alter igate dc = 0

{acmag(supply, 1)}
ac {AC_SWEEP}
{complex_lets([('gate', 'v(gate)'), ('input', '-i(vf)')])}
wrdata filter_supply.dat {complex_names(['gate', 'input'])}
{acmag(supply, 0)}
alter @vf[acmag] = 1
ac {AC_SWEEP}
{complex_lets([('gate', 'v(gate)'), ('input', '-i(vf)')])}
wrdata filter_response.dat {complex_names(['gate', 'input'])}
alter @vf[acmag] = 0
alter @igate[acmag] = 1
ac {AC_SWEEP}
{complex_lets([('gate', 'v(gate)')])}
wrdata filter_output.dat {complex_names(['gate'])}
alter @igate[acmag] = 0
{noise_lines('gate', 'filter_noise.dat')}
.endc
.end
""")


# WHOLE CIRCUIT ON TRANSISTORS

def whole(corner, root):
    """The whole circuit: operating points at eight codes, supply rejection at three, noise at mid."""
    sources = [f"vcode_{c}" for c in CHANNELS]
    pins = " ".join(f"tap_{c} pin_{c}" for c in CHANNELS)
    reads = "\n".join(f"let tap_{c} = v(xdut.xch{c}.tap)\nlet pin_{c} = v(gate_{c})" for c in CHANNELS)
    codes_of = f"{read_code('code_a')}\nlet code_a = code"
    extra = "\n".join(f"let code_{c} = ({' + '.join(f'{2 ** bit} * v(code_{c}{bit})' for bit in range(BITS))}) / const.high"
                      for c in CHANNELS[1:])
    ops = []
    for code in MAIN_CODES:
        ops.append(f"{code_lines(code, sources)}\n{codes_of}\n{extra}\nlet iref = v(probe_iref)\n{reads}\n"
                   f"wrdata whole_ops.dat code_a code_b code_c iref {pins}")
    supply = ["vvdd"] + [f"ven_{c}" for c in CHANNELS]
    rejection = []
    for code in AC_CODES:
        part = f"""{code_lines(code, sources)}
{codes_of}
{extra}
let iref = v(probe_iref)
set appendwrite
wrdata whole_ac_ops.dat code_a code_b code_c iref
unset appendwrite
{acmag(supply, 1)}
{follow_lines(code, sources)}
ac {WHOLE_AC}
{complex_lets([(f'pin_{c}', f'v(gate_{c})') for c in CHANNELS])}
set wr_vecnames
wrdata whole_ac_{code}.dat {complex_names([f'pin_{c}' for c in CHANNELS])}
unset wr_vecnames
{acmag(supply, 0)}
{follow_lines(code, sources, on=False)}"""
        if code == MID_CODE:
            part += "\nset wr_vecnames\n" + "\n".join(noise_lines(f"gate_{c}", f"whole_noise_{c}.dat") for c in CHANNELS)
            part += "\nunset wr_vecnames"
        rejection.append(part)
    return (_head("lerbias model: whole circuit on transistors", corner, f"{root}/spice/lerbias.spice",
                  f"{root}/benches/lna_stub.spice")
            + inline(os.path.join(root, "benches", "harness.spice"), root)
            + f".include {root}/benches/probes.spice\n"
            + "vvdd vdd 0 dc {vdd} ac 0\n"
            + "".join(f"ven_{c} en_{c}_in 0 dc {{vdd}} ac 0\n" for c in CHANNELS)
            + CONTROL_HEAD + f"""echo "scale code_a code_b code_c iref {pins}" > whole_ops.dat
echo "scale code_a code_b code_c iref" > whole_ac_ops.dat
set appendwrite
{chr(10).join(ops)}
unset appendwrite

* SUPPLY REJECTION, THE HIGH LOGIC PINS ON THE SUPPLY
{chr(10).join(rejection)}
.endc
.end
""")
