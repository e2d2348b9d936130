import math
from dataclasses import dataclass, field, fields

import numpy as np

BOLTZMANN = 1.380649e-23
FULL_SCALE = 63
BITS = 6
MID_CODE = 32

# UNIT RESISTOR MISMATCH
# The kit's res_high_po mismatch: body sheet resistance 2.06e-2/sqrt(W L), head 6.3e-2/sqrt(W),
# head 345.83 Ohm/sq over a width of W + 0.156 um. The string unit is W 2.85 um, L 3.13 um.
UNIT_W = 2.85
UNIT_L = 3.13
BODY_MATCH = 2.06e-2
HEAD_MATCH = 6.3e-2
HEAD_SHEET = 345.83


def code_bits(code):
    """Bits of a DAC code, most significant first (code[5] .. code[0])."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code <= FULL_SCALE:
        raise ValueError(f"code {code!r} is not an integer from 0 to {FULL_SCALE}")
    return tuple((int(code) >> bit) & 1 for bit in reversed(range(BITS)))


def unit_sigma(r_unit):
    """Expected sigma(dR/R) of one string unit from the kit's mismatch coefficients."""
    head = HEAD_SHEET / (UNIT_W + 0.1558)
    body = max(r_unit - head, 0.0)
    spread = math.hypot(BODY_MATCH / math.sqrt(UNIT_W * UNIT_L) * body, HEAD_MATCH / math.sqrt(UNIT_W) * head)
    return spread / r_unit


def integrate(freq, density):
    """Integral of a density over frequency, trapezoidal."""
    return float(np.sum(0.5 * (density[1:] + density[:-1]) * np.diff(freq)))


def interpolate_log(freq_from, values, freq_to):
    """Complex or real samples carried to other frequencies, linear in log frequency."""
    x_from, x_to = np.log(freq_from), np.log(freq_to)
    if np.iscomplexobj(values):
        return np.interp(x_to, x_from, values.real) + 1j * np.interp(x_to, x_from, values.imag)
    return np.interp(x_to, x_from, values)


def replica_curve(currents, volts):
    """Quadratic through the replica's V_GS at its three currents: coefficients, highest first."""
    currents, volts = np.asarray(currents, dtype=float), np.asarray(volts, dtype=float)
    if len(currents) != 3 or len(volts) != 3:
        raise ValueError("the replica needs three currents")
    if np.any(np.diff(currents) <= 0) or np.any(np.diff(volts) <= 0):
        raise ValueError("the replica's V_GS does not rise with its current")
    return np.polyfit(currents, volts, 2)


def interpolate_level(levels, values, at, what):
    if not levels[0] <= at <= levels[-1]:
        raise ValueError(f"{what}: {at:.4f} V is outside the levels read ({levels[0]:.3f} to {levels[-1]:.3f} V)")
    return float(np.interp(at, levels, values))


@dataclass
class Channel:
    name: str
    temp_c: float
    i_dac: float                         # string current from the mirror, A
    i_bias: float                        # buffer bias current from the mirror, A
    replica_currents: list               # A, about 0.8, 1 and 1.2 times nominal
    replica_volts: list                  # V_GS at those currents, V
    r_unit: float                        # Ohm
    curvature: float                     # string bow, 1/V of rise
    offset_levels: np.ndarray = field(repr=False)   # buffer input, V
    offset_values: np.ndarray = field(repr=False)   # out - input, V
    drop_levels: np.ndarray = field(repr=False)     # filter input, V
    drop_values: np.ndarray = field(repr=False)     # gate - input, V
    ac_freq: np.ndarray = field(repr=False)
    mirror: dict = field(repr=False)     # idac/ibias: supply current (A/V) and output admittance (S)
    dac: dict = field(repr=False)        # by code: tap and top against supply and string current, tap impedance
    buffer: dict = field(repr=False)     # by code: gain, supply, input admittance and current, bias path, output impedance
    filter: dict = field(repr=False)     # response, supply, input admittance and current
    noise_freq: np.ndarray = field(repr=False)
    noise_sources: dict = field(repr=False)  # dac at the open tap (V^2/Hz), buffer at out, filter at the gate, idac and ibias (A^2/Hz)

    # DC TRANSFER
    def replica(self, current=None):
        current = self.i_dac if current is None else current
        return float(np.polyval(replica_curve(self.replica_currents, self.replica_volts), current))

    def step(self):
        return self.i_dac * self.r_unit

    def tap(self, code, current=None):
        code_bits(code)
        current = self.i_dac if current is None else current
        rise = current * self.r_unit * code
        return self.replica(current) + rise + self.curvature * rise ** 2

    def buffer_offset(self, tap):
        return interpolate_level(self.offset_levels, self.offset_values, tap, f"channel {self.name} buffer offset")

    def filter_drop(self, level):
        return interpolate_level(self.drop_levels, self.drop_values, level, f"channel {self.name} filter drop")

    def gate(self, code, current=None):
        tap = self.tap(code, current)
        out = tap + self.buffer_offset(tap)
        return out + self.filter_drop(out)

    def levels(self):
        return np.array([self.gate(code) for code in range(FULL_SCALE + 1)])

    def linearity(self):
        """INL and DNL in LSB at every code against the end-point line."""
        levels = self.levels()
        lsb = (levels[-1] - levels[0]) / FULL_SCALE
        if lsb <= 0:
            raise ValueError(f"channel {self.name}: the gate does not rise with the code")
        line = levels[0] + lsb * np.arange(FULL_SCALE + 1)
        inl = (levels - line) / lsb
        dnl = np.concatenate(([0.0], np.diff(levels) / lsb - 1.0))
        return lsb, inl, dnl

    def random_dnl_lsb(self):
        """Expected sigma of DNL (one unit) and of the worst INL (mid string) from unit mismatch."""
        sigma = unit_sigma(self.r_unit)
        half = FULL_SCALE / 2
        return sigma, sigma * math.sqrt(half * (FULL_SCALE - half) / FULL_SCALE)

    # SMALL SIGNAL
    def _at(self, table, key, code=None):
        if code is not None:
            if code not in table:
                raise ValueError(f"channel {self.name}: no small-signal read at code {code}")
            table = table[code]
        return table[key]

    def supply_gain(self, code):
        """Gate over VDD on ac_freq, with each leaf loading the next."""
        dac = lambda key: self._at(self.dac, key, code)
        buf = lambda key: self._at(self.buffer, key, code)
        mirror, filt = self.mirror, self.filter

        # String current, the mirror loaded by the string top
        current = ((mirror["idac_supply"] - mirror["idac_admittance"] * dac("top_supply"))
                   / (1 + mirror["idac_admittance"] * dac("top_current")))
        tap_open = dac("tap_current") * current + dac("tap_supply")
        tap = (tap_open - dac("tap_impedance") * buf("input_supply")) / (1 + dac("tap_impedance") * buf("input_admittance"))

        # Bias current, the mirror loaded by the bias diode
        bias = ((mirror["ibias_supply"] - mirror["ibias_admittance"] * buf("bias_node_supply"))
                / (1 + mirror["ibias_admittance"] * buf("bias_node_impedance")))
        out_open = buf("gain") * tap + buf("supply") + buf("bias_gain") * bias
        out = ((out_open - buf("output_impedance") * filt["input_supply"])
               / (1 + buf("output_impedance") * filt["input_admittance"]))
        coupled = buf("gate_supply") + buf("gate_input") * tap
        return filt["response"] * out + filt["supply"] + filt["output_impedance"] * coupled

    def rejection_db(self, code, at):
        gain = interpolate_log(self.ac_freq, self.supply_gain(code), np.array([at]))[0]
        return -20.0 * math.log10(abs(gain))

    def psrr_db(self, code, at=1e6):
        return self.rejection_db(code, at)

    def noise(self, code=MID_CODE):
        """Noise density at the gate on noise_freq, V^2/Hz, by source."""
        def ac(values):
            return interpolate_log(self.ac_freq, values, self.noise_freq)

        dac = lambda key: ac(self._at(self.dac, key, code))
        buf = lambda key: ac(self._at(self.buffer, key, code))
        mirror = {key: ac(value) for key, value in self.mirror.items()}
        sources = self.noise_sources
        tap_load2 = np.abs(1 / (1 + dac("tap_impedance") * buf("input_admittance"))) ** 2
        string_z2 = np.abs(dac("tap_current") / (1 + mirror["idac_admittance"] * dac("top_current"))) ** 2
        bias_z2 = np.abs(buf("bias_gain") / (1 + mirror["ibias_admittance"] * buf("bias_node_impedance"))) ** 2
        out_load2 = np.abs(1 / (1 + buf("output_impedance") * ac(self.filter["input_admittance"]))) ** 2
        filter2 = np.abs(ac(self.filter["response"])) ** 2
        through = filter2 * out_load2

        # The idac and ibias outputs share the reference's noise, but they are added as if
        # independent, because the bias path reaches the gate some 50 dB below the string's.
        gain2 = np.abs(buf("gain")) ** 2 * tap_load2
        return {
            "dac": through * gain2 * sources["dac"],
            "reference_mirror": through * gain2 * string_z2 * sources["idac"],
            "buffer": through * sources["buffer"],
            "buffer_bias": through * bias_z2 * sources["ibias"],
            "filter": sources["filter"],
        }

    def noise_rms(self, code=MID_CODE):
        """Integrated rms noise at the gate over noise_freq, V, by source and in total."""
        parts = {name: math.sqrt(integrate(self.noise_freq, density)) for name, density in self.noise(code).items()}
        parts["total"] = math.sqrt(sum(value ** 2 for value in parts.values()))
        return parts

    # STORAGE
    def to_dict(self):
        return {item.name: _store(getattr(self, item.name)) for item in fields(self)}

    @classmethod
    def from_dict(cls, stored):
        values = {}
        for item in fields(cls):
            if item.name not in stored:
                raise ValueError(f"channel parameters lack {item.name}")
            values[item.name] = _load(stored[item.name], item.name)
        return cls(**values)


def _store(value):
    if isinstance(value, np.ndarray):
        if np.iscomplexobj(value):
            return {"re": value.real.tolist(), "im": value.imag.tolist()}
        return {"real": value.tolist()}
    if isinstance(value, dict):
        return {str(key): _store(item) for key, item in value.items()}
    if isinstance(value, (np.floating, np.integer)):
        return float(value)
    return value


def _load(value, name):
    if isinstance(value, dict) and set(value) == {"re", "im"}:
        array = np.array(value["re"], dtype=float) + 1j * np.array(value["im"], dtype=float)
    elif isinstance(value, dict) and set(value) == {"real"}:
        array = np.array(value["real"], dtype=float)
    elif isinstance(value, dict):
        return {int(key) if key.isdigit() else key: _load(item, f"{name}.{key}") for key, item in value.items()}
    else:
        if isinstance(value, float) and not math.isfinite(value):
            raise ValueError(f"channel parameter {name} is {value}")
        if isinstance(value, list) and not all(math.isfinite(item) for item in value):
            raise ValueError(f"channel parameter {name} holds values that are not finite")
        return value
    if not np.all(np.isfinite(array)):
        raise ValueError(f"channel parameter {name} holds values that are not finite")
    return array
