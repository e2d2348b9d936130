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


@dataclass
class Channel:
    name: str
    temp_c: float
    i_dac: float                 # string current from the mirror, A
    i_fit: float                 # bench current of the string fit, A
    v_replica: float             # tap 0 at i_fit, V
    r_replica: float             # dV_replica / dI, Ohm
    r_unit: float                # Ohm
    curvature: float             # tap quadratic term, 1/V
    offset: list                 # buffer offset polynomial in (tap - offset_center), highest power first
    offset_center: float         # V
    f_c: float                   # R_f C_f pole, -3 dB of filter_response, Hz
    r_f: float                   # R_f from its noise, Ohm
    ac_freq: np.ndarray = field(repr=False)
    buffer_gain: np.ndarray = field(repr=False)      # out / tap
    buffer_supply: np.ndarray = field(repr=False)    # out / VDD with the tap held
    tap_supply: np.ndarray = field(repr=False)       # tap / VDD from ideal string current
    string_z: np.ndarray = field(repr=False)         # tap / I_dac at mid code, Ohm
    current_supply: np.ndarray = field(repr=False)   # dI_dac / dVDD, A/V
    bias_gain: np.ndarray = field(repr=False)        # out / I_bias, Ohm
    bias_supply: np.ndarray = field(repr=False)      # dI_bias / dVDD, A/V
    filter_response: np.ndarray = field(repr=False)  # gate / out, loaded by the LNA stub
    gate_coupling: np.ndarray = field(repr=False)    # gate / VDD not carried by out through the filter
    noise_freq: np.ndarray = field(repr=False)
    fixed_noise: np.ndarray = field(repr=False)      # replica and switch tree at the tap, V^2/Hz
    buffer_noise: np.ndarray = field(repr=False)     # buffer at out with a quiet tap, V^2/Hz
    current_noise: np.ndarray = field(repr=False)    # I_dac, A^2/Hz

    # DC TRANSFER
    def replica(self):
        return self.v_replica + self.r_replica * (self.i_dac - self.i_fit)

    def step(self):
        return self.i_dac * self.r_unit

    def tap(self, code):
        code_bits(code)
        rise = self.step() * code
        return self.replica() + rise + self.curvature * rise ** 2

    def buffer_offset(self, tap):
        return float(np.polyval(self.offset, tap - self.offset_center))

    def gate(self, code):
        tap = self.tap(code)
        return tap + self.buffer_offset(tap)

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
    def filter(self, freq):
        return interpolate_log(self.ac_freq, self.filter_response, freq)

    def impedance(self, code, freq=None):
        """String current to tap: (code R_unit + r_replica), rolled off as at mid code."""
        scale = (code * self.r_unit + self.r_replica) / (MID_CODE * self.r_unit + self.r_replica)
        z = self.string_z * scale
        return z if freq is None else interpolate_log(self.ac_freq, z, freq)

    def supply_gain(self, code):
        """Gate over VDD on ac_freq."""
        tap = self.tap_supply + self.impedance(code) * self.current_supply
        out = self.buffer_supply + self.bias_gain * self.bias_supply + self.buffer_gain * tap
        return self.filter(self.ac_freq) * out + self.gate_coupling

    def psrr_db(self, code, at=1e6):
        gain = interpolate_log(self.ac_freq, self.supply_gain(code), np.array([at]))[0]
        return -20.0 * math.log10(abs(gain))

    def noise(self, code):
        """Noise density at the gate on noise_freq, V^2/Hz, by source."""
        freq = self.noise_freq
        kt4 = 4.0 * BOLTZMANN * (self.temp_c + 273.15)
        filter2 = np.abs(self.filter(freq)) ** 2
        gain2 = np.abs(interpolate_log(self.ac_freq, self.buffer_gain, freq)) ** 2
        shape2 = np.abs(interpolate_log(self.ac_freq, self.string_z / self.string_z[0], freq)) ** 2
        z2 = np.abs(self.impedance(code, freq)) ** 2
        return {
            "replica_tree": filter2 * gain2 * self.fixed_noise,
            "string": filter2 * gain2 * kt4 * code * self.r_unit * shape2,
            "reference_mirror": filter2 * gain2 * z2 * self.current_noise,
            "buffer": filter2 * self.buffer_noise,
            "filter_resistor": filter2 * kt4 * self.r_f,
        }

    def noise_rms(self, code):
        """Integrated rms noise at the gate over noise_freq, V, by source and in total."""
        parts = {name: math.sqrt(integrate(self.noise_freq, density)) for name, density in self.noise(code).items()}
        parts["total"] = math.sqrt(sum(value ** 2 for value in parts.values()))
        return parts

    # STORAGE
    def to_dict(self):
        stored = {}
        for item in fields(self):
            value = getattr(self, item.name)
            if isinstance(value, np.ndarray):
                if np.iscomplexobj(value):
                    value = {"re": value.real.tolist(), "im": value.imag.tolist()}
                else:
                    value = value.tolist()
            stored[item.name] = value
        return stored

    @classmethod
    def from_dict(cls, stored):
        values = {}
        for item in fields(cls):
            if item.name not in stored:
                raise ValueError(f"channel parameters lack {item.name}")
            value = stored[item.name]
            if isinstance(value, dict):
                value = np.array(value["re"]) + 1j * np.array(value["im"])
            elif isinstance(value, list) and item.name != "offset":
                value = np.array(value, dtype=float)
            if isinstance(value, float) and not math.isfinite(value):
                raise ValueError(f"channel parameter {item.name} is {value}")
            if isinstance(value, np.ndarray) and not np.all(np.isfinite(value)):
                raise ValueError(f"channel parameter {item.name} holds values that are not finite")
            values[item.name] = value
        return cls(**values)
