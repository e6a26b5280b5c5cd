"""Small-signal model of the recording channel."""
import math
from dataclasses import dataclass, field, fields

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15

# trim divider: one code step is IUNIT / 800, and the fixed ladder gives 25 steps
DIVIDER_STEPS = 800
FIXED_STEPS = 25
BITS = 5

# transconductor: the 8:1 pair leaves one ninth of the tail in the output device
PAIR_SPLIT = 9

# band of the specification
BAND_HZ = (100.0, 5e3)
MIDBAND_HZ = 1e3
LOW_HZ = 100.0
SOURCE_OHMS = 50.0

# bench electrode (platinum, in tissue, at the die's temperature for its noise)
SPREAD_OHMS = 10e3
DOUBLE_LAYER_FARADS = 300e-12
CHARGE_TRANSFER_OHMS = 70e6
ELECTRODE_SATURATION_AMPS = 400e-12


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + ZERO_CELSIUS) / CHARGE


@dataclass
class Condition:
    """Block figures at one process, supply and temperature.

    Scalars are from operating points and 1 kHz; arrays are on the frequency grid. Complex
    arrays are responses: ota_gain is OUT over INM, ota_supply OUT over VDD (both with the
    loop open), ref_supply REF over VDD, x_supply the current into X per volt of VDD,
    feedback_shape the transconductor's response over its low-frequency value. Noise arrays
    are densities: ota_noise at the OTA's input, ref_noise at REF, feedback_noise the current
    into X at noise_code.
    """
    temp_c: float
    vdd: float
    ref_v: float
    iunit_a: float
    fixed_steps: float
    step_ratio: float
    slope_factor: float
    c1: float
    cf: float
    cx: float
    series_ohms: float
    noise_code: int
    frequency: np.ndarray = field(repr=False)
    ota_gain: np.ndarray = field(repr=False)
    ota_supply: np.ndarray = field(repr=False)
    ref_supply: np.ndarray = field(repr=False)
    x_supply: np.ndarray = field(repr=False)
    feedback_shape: np.ndarray = field(repr=False)
    ota_noise: np.ndarray = field(repr=False)
    ref_noise: np.ndarray = field(repr=False)
    feedback_noise: np.ndarray = field(repr=False)

    def __post_init__(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if isinstance(value, np.ndarray):
                if value.shape != self.frequency.shape or not np.all(np.isfinite(value)):
                    raise ValueError(f"{item.name}: {value.shape[0] if value.ndim else 0} finite values needed "
                                     f"on {self.frequency.size} frequencies")
            elif not math.isfinite(value):
                raise ValueError(f"{item.name} is {value}")
        if self.frequency.size < 2 or np.any(np.diff(self.frequency) <= 0) or self.frequency[0] <= 0:
            raise ValueError("frequencies must be positive and rising")
        for name in ("iunit_a", "step_ratio", "slope_factor", "c1", "cf", "series_ohms"):
            if getattr(self, name) <= 0:
                raise ValueError(f"{name} must be positive, not {getattr(self, name)}")
        if self.cx < 0:
            raise ValueError(f"cx must not be negative, not {self.cx}")


# divider and transconductor
def tail_current(p, code):
    """I_tail = (25 + code) IUNIT / 800, with the divider's measured fixed part and step."""
    return (p.fixed_steps + code) * p.step_ratio * p.iunit_a / DIVIDER_STEPS


def feedback_gm(p, code):
    """gm_f = I(M2) / (n UT), with I(M2) = I_tail / 9."""
    return tail_current(p, code) / (PAIR_SPLIT * p.slope_factor * thermal_voltage(p.temp_c))


def corner_first_order(p, code):
    """fc = gm_f / (2 pi CF), with an ideal OTA."""
    return feedback_gm(p, code) / (2 * math.pi * p.cf)


# electrode
def electrode_impedance(frequency, temp_c):
    """Spreading resistance in series with the double layer, charge transfer and the diode pair."""
    diode_pair = thermal_voltage(temp_c) / ELECTRODE_SATURATION_AMPS / 2
    interface = 1 / (1 / CHARGE_TRANSFER_OHMS + 1 / diode_pair + 2j * np.pi * frequency * DOUBLE_LAYER_FARADS)
    return SPREAD_OHMS + interface


# the loop at X and OUTP
def transfers(p, code, source=None):
    """OUTP per unit of each input, solved at X and OUTP on p's frequency grid.

    X:    Y_in (v_x - v_ref - v_in) + s CF (v_x - v_o) + s Cx v_x - g_f (v_o - v_ref) - i_x = 0
    OUTP: v_o = A (v_x - v_ref - e_ota) + A_dd v_dd
    where Y_in is the source, the series switches and C1 in series, A the OTA's gain from INM,
    and v_ref = REF. Inputs: signal (v_in), supply (v_dd, with REF and i_x following it),
    ota (e_ota), ref (REF alone) and current (i_x).
    """
    s = 2j * np.pi * p.frequency
    source = SOURCE_OHMS if source is None else source
    admittance = 1 / (source + p.series_ohms + 1 / (s * p.c1))
    gm = feedback_gm(p, code) * p.feedback_shape
    gain = p.ota_gain

    # two equations, x and o; the second gives v_o from v_x
    # v_x (Y + sCF + sCx) - v_o (sCF + g) = rhs_x ; v_o = A v_x + rhs_o
    loop = admittance + s * p.cf + s * p.cx - (s * p.cf + gm) * gain

    def output(rhs_x, rhs_o):
        v_x = (rhs_x + (s * p.cf + gm) * rhs_o) / loop
        return gain * v_x + rhs_o

    def with_ref(ref, extra_x=0, extra_o=0):
        return output(admittance * ref - gm * ref + extra_x, -gain * ref + extra_o)

    return {
        "signal": output(admittance, 0),
        "supply": with_ref(p.ref_supply, p.x_supply, p.ota_supply),
        "ota": output(0, -gain),
        "ref": with_ref(1.0),
        "current": output(1.0, 0),
    }


def _at(p, values, frequency):
    return np.interp(math.log(frequency), np.log(p.frequency), values)


def gain_db(p, code, at_hz=MIDBAND_HZ):
    return float(20 * math.log10(_at(p, np.abs(transfers(p, code)["signal"]), at_hz)))


def trim_ratio(p, code):
    """|H(100 Hz)| / |H(1 kHz)|, the figure that the production trim searches on."""
    magnitude = np.abs(transfers(p, code)["signal"])
    return float(_at(p, magnitude, LOW_HZ) / _at(p, magnitude, MIDBAND_HZ))


def response(p, code):
    return p.frequency, np.abs(transfers(p, code)["signal"])


def _band(p):
    low, high = BAND_HZ
    if p.frequency[0] > low or p.frequency[-1] < high:
        raise ValueError(f"the grid {p.frequency[0]:g} to {p.frequency[-1]:g} Hz does not cover the band")
    return np.linspace(low, high, 491)


def noise_density(p, code, electrode=True):
    """Input-referred noise density in V/sqrt(Hz), by source, on p's grid."""
    kt4 = 4 * BOLTZMANN * (p.temp_c + ZERO_CELSIUS)
    source = electrode_impedance(p.frequency, p.temp_c) if electrode else SOURCE_OHMS + 0 * p.frequency
    paths = transfers(p, code, source)
    signal = paths["signal"]
    scale = tail_current(p, code) / tail_current(p, p.noise_code)
    return {
        "electrode" if electrode else "source": np.sqrt(kt4 * np.real(source)),
        "switches": np.sqrt(kt4 * p.series_ohms) + 0 * p.frequency,
        "ota": np.abs(paths["ota"] / signal) * p.ota_noise,
        "ref": np.abs(paths["ref"] / signal) * p.ref_noise,
        "transconductor": np.abs(paths["current"] / signal) * p.feedback_noise * math.sqrt(scale),
    }


def noise_rms(p, code, electrode=True):
    """Root of the summed squares of every source, integrated over the band, in volts."""
    grid = _band(p)
    total = 0.0
    parts = {}
    for name, density in noise_density(p, code, electrode).items():
        squared = np.interp(np.log(grid), np.log(p.frequency), density ** 2)
        parts[name] = float(np.trapezoid(squared, grid))
        total += parts[name]
    return math.sqrt(total), {name: math.sqrt(value) for name, value in parts.items()}


def psrr_min_db(p, code):
    """Worst input-referred supply rejection in the band."""
    paths = transfers(p, code)
    rejection = 20 * np.log10(np.abs(paths["signal"]) / np.abs(paths["supply"]))
    low, high = BAND_HZ
    inside = (p.frequency >= low * (1 - 1e-9)) & (p.frequency <= high * (1 + 1e-9))
    if not np.any(inside):
        raise ValueError("no frequency of the grid lies in the band")
    return float(np.min(rejection[inside]))
