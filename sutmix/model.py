"""Behavioural model of the mixer, with its parameters taken from block benches at one corner."""

import json
import math
from dataclasses import asdict, dataclass, fields
from pathlib import Path

import numpy as np

LO_HZ = 2.35e9
RF_HZ = 2.45e9
RF2_HZ = 2.55e9
IF_HZ = 100e6
IF2_HZ = 200e6
SOURCE_OHM = 100.0
BOLTZMANN = 1.380649e-23
SMALL_V = 5e-3


class ParameterError(ValueError):
    pass


@dataclass(frozen=True)
class Parameters:
    corner: str
    gm_s: float                  # transconductor, differential drain current over gate voltage, 2.45 GHz
    gm_200_s: float              # at 2.55 GHz
    input_transfer: float        # |gates / pins| at 2.45 GHz
    input_transfer_200: float    # at 2.55 GHz
    lo_swing_v: float            # LO at the quad's gates, peak differential
    lo_slope_v_s: float          # its slope at the crossings
    quad_overdrive_v: float      # from the steering slope at the crossing, 1 / (2 V_ov)
    source_transfer: float       # RF current reaching the quad over that of the transconductor, LO peak, 2.45 GHz
    source_transfer_200: float   # at 2.55 GHz
    if_conductance_s: float      # IF load, one side, averaged over the LO cycle
    if_capacitance_f: float
    quad_source_wiring_f: float
    if_wiring_f: float
    am_curve: tuple              # IF phasor at 100 MHz against pin amplitude, complex: c1 A + c3 A^3 + ...
    am_span_v: float             # largest pin amplitude of the fitted curve
    nf_dsb_db: float             # noise estimate


def load(path):
    """Parameters from a JSON file; every field must be there and be finite."""
    try:
        table = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ParameterError(f"{path}: {error}") from error
    if not isinstance(table, dict):
        raise ParameterError(f"{path}: not a table of parameters")
    names = [field.name for field in fields(Parameters)]
    missing = [name for name in names if name not in table]
    unknown = [name for name in table if name not in names]
    if missing or unknown:
        raise ParameterError(f"{path}: missing {missing}, unknown {unknown}")
    values = {}
    for name in names:
        value = table[name]
        if name == "corner":
            if not isinstance(value, str):
                raise ParameterError(f"{path}: corner is not a name")
            values[name] = value
        elif name == "am_curve":
            pairs = isinstance(value, list) and all(isinstance(item, list) and len(item) == 2 for item in value)
            if not pairs or len(value) < 2 or not all(_finite(part) for item in value for part in item):
                raise ParameterError(f"{path}: am_curve must be at least two [real, imaginary] pairs of finite numbers")
            values[name] = tuple(complex(*item) for item in value)
        elif not _finite(value):
            raise ParameterError(f"{path}: {name} = {value!r} is not a finite number")
        else:
            values[name] = float(value)
    parameters = Parameters(**values)
    positive = ("gm_s", "input_transfer", "lo_swing_v", "lo_slope_v_s", "quad_overdrive_v", "source_transfer",
                "am_span_v")
    first = parameters.am_curve[0]
    if any(getattr(parameters, name) <= 0 for name in positive) or first.real <= 0 or first.imag != 0:
        raise ParameterError(f"{path}: {', '.join(positive)} and the curve's first coefficient must be real and positive")
    return parameters


def _finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def save(parameters, path):
    table = asdict(parameters)
    table["am_curve"] = [[complex(item).real, complex(item).imag] for item in parameters.am_curve]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(json.dumps(table, indent=1) + "\n")


# switching efficiency

def switching_efficiency(swing_v, slope_v_s, overdrive_v, lo_hz=LO_HZ):
    """Fundamental of the quad's steering over that of a square wave (4/pi).

    The pair steers the signal current linearly inside |v| < 2 V_ov about the crossing, where its steering
    slope is 1 / (2 V_ov), and wholly outside. We take the LO at the gates as the sine that has its crossing
    slope S, limited at its swing A, v = clip((S / w) sin(w t), A), so the steering is clip(k sin(w t), L)
    with k = S / (2 V_ov w) and L = min(1, A / (2 V_ov)). Its fundamental over 4/pi is, with sin(beta) = L / k,
    (k beta + L cos(beta)) / 2. A square LO (k large) gives L, a sine of swing A gives (beta / r + cos(beta)) / 2
    with r = 2 V_ov / A, and a sine inside the window gives (pi / 4) k.
    """
    if not (swing_v > 0 and slope_v_s > 0 and overdrive_v > 0):
        raise ValueError("the LO swing, its slope and the overdrive must be positive")
    window = 2 * overdrive_v
    k = slope_v_s / (2 * math.pi * lo_hz * window)
    level = min(1.0, swing_v / window)
    beta = math.asin(min(1.0, level / k))
    return (k * beta + level * math.cos(beta)) / 2


def efficiency(parameters, if_hz=IF_HZ):
    source = parameters.source_transfer if if_hz == IF_HZ else parameters.source_transfer_200
    return source * switching_efficiency(parameters.lo_swing_v, parameters.lo_slope_v_s, parameters.quad_overdrive_v)


# small signal

def if_impedance(parameters, frequency):
    return 1 / (parameters.if_conductance_s + 2j * math.pi * frequency * parameters.if_capacitance_f)


def gain(parameters, if_hz=IF_HZ):
    """(2/pi) gm, the input network at RF, the switching efficiency and the IF load, as a voltage ratio."""
    if if_hz == IF_HZ:
        gm, network = parameters.gm_s, parameters.input_transfer
    elif if_hz == IF2_HZ:
        gm, network = parameters.gm_200_s, parameters.input_transfer_200
    else:
        raise ValueError(f"the model has gain terms at {IF_HZ:g} Hz and {IF2_HZ:g} Hz only")
    return 2 / math.pi * gm * network * efficiency(parameters, if_hz) * abs(if_impedance(parameters, if_hz))


def gain_db(parameters, if_hz=IF_HZ):
    return 20 * math.log10(gain(parameters, if_hz))


def terms(parameters):
    load_ohm = abs(if_impedance(parameters, IF_HZ))
    switching = switching_efficiency(parameters.lo_swing_v, parameters.lo_slope_v_s, parameters.quad_overdrive_v)
    return {
        "model_gm_ms": parameters.gm_s * 1e3,
        "model_commutation_db": 20 * math.log10(2 / math.pi),
        "model_input_db": 20 * math.log10(parameters.input_transfer),
        "model_lo_swing_mv": parameters.lo_swing_v * 1e3,
        "model_lo_slope_v_ns": parameters.lo_slope_v_s * 1e-9,
        "model_quad_overdrive_mv": parameters.quad_overdrive_v * 1e3,
        "model_switching_db": 20 * math.log10(switching),
        "model_source_db": 20 * math.log10(parameters.source_transfer),
        "model_efficiency_db": 20 * math.log10(efficiency(parameters)),
        "model_load_ohm": load_ohm,
        "model_load_r_ohm": 1 / parameters.if_conductance_s,
        "model_load_c_ff": parameters.if_capacitance_f * 1e15,
        "model_if_pole_mhz": parameters.if_conductance_s / (2 * math.pi * parameters.if_capacitance_f) / 1e6,
        "model_quad_source_wiring_ff": parameters.quad_source_wiring_f * 1e15,
        "model_if_wiring_ff": parameters.if_wiring_f * 1e15,
        "model_gain_db": gain_db(parameters),
        "model_gain_200_db": gain_db(parameters, IF2_HZ),
    }


# large signal

def fit_am_curve(pins_v, output_v, order=9):
    """Odd polynomial of the output phasor in the pin amplitude, fitted to the complex gain at each point.

    The output phasors are taken against the pins' own phase. The gain turns as well as falls with amplitude
    (AM-PM), and a two-tone product follows the whole of each coefficient where one-tone compression sees only
    its part in phase with the first, so the fit keeps both. The curve is turned so that its first coefficient is
    real.
    """
    pins_v, output_v = np.asarray(pins_v, dtype=float), np.asarray(output_v, dtype=complex)
    terms_count = (order + 1) // 2
    if len(pins_v) < terms_count or np.any(pins_v <= 0) or np.any(np.abs(output_v) <= 0):
        raise ValueError(f"{terms_count} coefficients need as many nonzero amplitudes, got {len(pins_v)}")
    # gain against A^2, so every point weighs by its gain and not by its size
    basis = np.column_stack([pins_v ** (2 * index) for index in range(terms_count)]).astype(complex)
    coefficients, *_ = np.linalg.lstsq(basis, output_v / pins_v, rcond=None)
    turn = np.conj(coefficients[0]) / abs(coefficients[0])
    return (complex(abs(coefficients[0])), *(complex(value * turn) for value in coefficients[1:]))


def small_gain(parameters):
    return abs(parameters.am_curve[0])


def am_output(parameters, pins_v):
    """IF amplitude of the fitted curve at these pin amplitudes, in the bench's own scale."""
    pins_v = np.asarray(pins_v, dtype=float)
    if np.max(np.abs(pins_v)) > parameters.am_span_v * (1 + 1e-9):
        raise ValueError(f"pin amplitude {np.max(np.abs(pins_v)):.3f} V is past the fitted "
                         f"{parameters.am_span_v:.3f} V")
    gain = sum(coefficient * np.abs(pins_v) ** (2 * index) for index, coefficient in enumerate(parameters.am_curve))
    return np.abs(gain) * np.abs(pins_v)


def compression_db(parameters, pins_v, reference_v=SMALL_V):
    """Gain at pins_v less the gain at the small reference amplitude, signed."""
    gain_large = am_output(parameters, pins_v) / pins_v
    gain_small = am_output(parameters, reference_v) / reference_v
    return float(20 * np.log10(gain_large / gain_small))


def input_p1db_v(parameters):
    """Pin amplitude where the gain has fallen by 1 dB, or None inside the fitted span."""
    amplitudes = np.geomspace(SMALL_V, parameters.am_span_v, 400)
    changes = np.array([compression_db(parameters, amplitude) for amplitude in amplitudes])
    below = np.flatnonzero(changes <= -1)
    if not len(below):
        return None
    index = below[0]
    return float(np.interp(-1, changes[index - 1:index + 1][::-1], amplitudes[index - 1:index + 1][::-1]))


def envelope(parameters, tones, periods=1, samples=4096):
    """Complex IF envelope of a memoryless band-pass nonlinearity for RF tones at the pins.

    tones are (offset from RF_HZ, peak amplitude) pairs with offsets on one grid; the band-pass form of the
    odd curve is y = sum c_k |x|^(k-1) x, which gives c_k A^k for one tone, as fitted, with complex c_k.
    """
    offsets = [offset for offset, _ in tones]
    grid = np.gcd.reduce([int(round(abs(offset))) for offset in offsets if offset] or [int(IF_HZ)])
    span = periods / grid
    time = np.arange(samples) * span / samples
    phasor = sum(amplitude * np.exp(2j * math.pi * offset * time) for offset, amplitude in tones)
    magnitude = np.abs(phasor)
    if np.max(magnitude) > parameters.am_span_v * (1 + 1e-9):
        raise ValueError(f"envelope peak {np.max(magnitude):.3f} V is past the fitted {parameters.am_span_v:.3f} V")
    shaped = sum(coefficient * magnitude ** (2 * index) for index, coefficient in enumerate(parameters.am_curve))
    return time, shaped * phasor


def product(time, value, offset):
    return abs(np.mean(value * np.exp(-2j * math.pi * offset * time)))


def if_output(parameters, tones, offset):
    """IF amplitude at IF_HZ + offset, in the model's gain scale, shaped by the IF load against 100 MHz."""
    time, value = envelope(parameters, tones)
    scale = gain(parameters) / small_gain(parameters)
    shape = abs(if_impedance(parameters, IF_HZ + offset)) / abs(if_impedance(parameters, IF_HZ))
    return scale * shape * product(time, value, offset)


def tone_dbm(peak_v):
    """Power of a tone of this peak differential voltage into the 100 ohm differential source."""
    return 10 * math.log10(peak_v ** 2 / (2 * SOURCE_OHM) / 1e-3)


TONE_SPACING_HZ = 10e6


def two_tone(parameters, pins_v, spacing_hz=TONE_SPACING_HZ):
    """Fundamentals and third-order products at the IF output for two equal tones, in volts peak."""
    tones = [(0.0, pins_v), (spacing_hz, pins_v)]
    return {"fundamental": if_output(parameters, tones, 0.0),
            "fundamental_high": if_output(parameters, tones, spacing_hz),
            "im3_low": if_output(parameters, tones, -spacing_hz),
            "im3_high": if_output(parameters, tones, 2 * spacing_hz)}


def iip3_dbm(parameters, pins_v=SMALL_V):
    """Input third-order intercept per tone into 100 ohm differential, from the lower products."""
    found = two_tone(parameters, pins_v)
    im3 = (found["im3_low"] + found["im3_high"]) / 2
    fundamental = (found["fundamental"] + found["fundamental_high"]) / 2
    return tone_dbm(pins_v) + 10 * math.log10(fundamental / im3)


# offset, feedthrough and trim

def lo_feedthrough_v(parameters, current_mismatch_a):
    """LO at the IF output from a DC current difference between the quad's two sources."""
    return 4 / math.pi * abs(current_mismatch_a) * abs(if_impedance(parameters, LO_HZ))


def trim_search(raw_v, step_v, threshold_v, carry_v=0.0):
    """The code the search ends on and the offset it leaves, for each part.

    The offset falls by one step per code from the middle of codes 15 and 16, and the carry error adds to
    codes 16 and up. While the search runs, the half-step unit lifts the offset by step / 2, and the
    comparator keeps a bit when the offset that it sees is above its threshold.
    """
    raw_v, step_v, threshold_v, carry_v = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in
                                                                (raw_v, step_v, threshold_v, carry_v)))

    def offset(code):
        return raw_v - (code - 15.5) * step_v - np.where(code >= 16, carry_v, 0.0)

    code = np.zeros(raw_v.shape, dtype=int)
    for bit in (16, 8, 4, 2, 1):
        trial = code + bit
        keep = offset(trial) + step_v / 2 > threshold_v
        code = np.where(keep, trial, code)
    return code, offset(code)


def noise_floor_v(parameters):
    """Input-referred noise density of the noise estimate, in 100 ohm differential, in V per root Hz."""
    factor = 10 ** (parameters.nf_dsb_db / 10)
    return math.sqrt(factor * 4 * BOLTZMANN * 290 * SOURCE_OHM)
