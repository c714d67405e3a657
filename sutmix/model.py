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


class ParameterError(ValueError):
    pass


@dataclass(frozen=True)
class Parameters:
    corner: str
    transfer: tuple             # differential current of gm and the on quad, sum of a_k v^k, v at the gates (A, V)
    transfer_span_v: float      # the fit holds for gate voltages up to this magnitude
    input_transfer: float       # |gates / pins| at 2.45 GHz
    input_transfer_200: float   # at 2.55 GHz
    efficiency: float           # switching efficiency, 2.45 GHz to 100 MHz
    efficiency_200: float       # 2.55 GHz to 200 MHz
    if_conductance_s: float     # IF load with the quad switching, one side
    if_capacitance_f: float
    quad_source_ohm: float      # small-signal resistance at the quad's source, LO peak
    quad_source_wiring_f: float
    if_wiring_f: float
    lo_gate_peak_v: float       # LO at the quad's gates, peak differential
    nf_dsb_db: float            # .noise estimate at the two switch states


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
        elif name == "transfer":
            if not isinstance(value, list) or len(value) < 2 or not all(_finite(item) for item in value):
                raise ParameterError(f"{path}: transfer must be at least two finite coefficients")
            values[name] = tuple(float(item) for item in value)
        elif not _finite(value):
            raise ParameterError(f"{path}: {name} = {value!r} is not a finite number")
        else:
            values[name] = float(value)
    parameters = Parameters(**values)
    if parameters.transfer[1] <= 0 or parameters.transfer_span_v <= 0 or parameters.input_transfer <= 0:
        raise ParameterError(f"{path}: gm, the fitted span and the input transfer must be positive")
    return parameters


def _finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def save(parameters, path):
    table = asdict(parameters)
    table["transfer"] = list(parameters.transfer)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(json.dumps(table, indent=1) + "\n")


# small signal

def gm(parameters):
    return parameters.transfer[1]


def if_impedance(parameters, frequency):
    return 1 / (parameters.if_conductance_s + 2j * math.pi * frequency * parameters.if_capacitance_f)


def gain(parameters, if_hz=IF_HZ):
    """(2/pi) gm, the input network at RF, the switching efficiency and the IF load, as a voltage ratio."""
    if if_hz == IF_HZ:
        network, efficiency = parameters.input_transfer, parameters.efficiency
    elif if_hz == IF2_HZ:
        network, efficiency = parameters.input_transfer_200, parameters.efficiency_200
    else:
        raise ValueError(f"the model has gain terms at {IF_HZ:g} Hz and {IF2_HZ:g} Hz only")
    return 2 / math.pi * gm(parameters) * network * efficiency * abs(if_impedance(parameters, if_hz))


def gain_db(parameters, if_hz=IF_HZ):
    return 20 * math.log10(gain(parameters, if_hz))


def terms(parameters):
    load_ohm = abs(if_impedance(parameters, IF_HZ))
    return {
        "model_gm_ms": gm(parameters) * 1e3,
        "model_commutation_db": 20 * math.log10(2 / math.pi),
        "model_gm_load_db": 20 * math.log10(gm(parameters) * load_ohm),
        "model_input_db": 20 * math.log10(parameters.input_transfer),
        "model_efficiency_db": 20 * math.log10(parameters.efficiency),
        "model_load_ohm": load_ohm,
        "model_load_r_ohm": 1 / parameters.if_conductance_s,
        "model_load_c_ff": parameters.if_capacitance_f * 1e15,
        "model_if_pole_mhz": parameters.if_conductance_s / (2 * math.pi * parameters.if_capacitance_f) / 1e6,
        "model_quad_source_ohm": parameters.quad_source_ohm,
        "model_quad_source_wiring_ff": parameters.quad_source_wiring_f * 1e15,
        "model_if_wiring_ff": parameters.if_wiring_f * 1e15,
        "model_gain_db": gain_db(parameters),
        "model_gain_200_db": gain_db(parameters, IF2_HZ),
    }


# large signal

def current(parameters, gate_v):
    """Signal current of the transconductor through the on quad, its DC term left out."""
    gate_v = np.asarray(gate_v, dtype=float)
    if np.max(np.abs(gate_v)) > parameters.transfer_span_v:
        raise ValueError(f"gate swing {np.max(np.abs(gate_v)):.3f} V is past the fitted "
                         f"{parameters.transfer_span_v:.3f} V")
    return np.polynomial.polynomial.polyval(gate_v, (0.0, *parameters.transfer[1:]))


# 10 MHz grid, 50 GHz sampling: the seventh-order products of the tones with the LO stay below half of it
RECORD_S = 100e-9
SAMPLE_HZ = 50e9


def if_record(parameters, tones):
    """IF output (ifp - ifn) for RF tones at the pins, as [(frequency, peak differential volts)].

    The gates see the pins through the input network, the current follows the fitted transfer curve, the
    LO's fundamental commutates it, and the IF load and the switching efficiency shape what falls below 1 GHz.
    """
    time = np.arange(round(RECORD_S * SAMPLE_HZ)) / SAMPLE_HZ
    pins = sum(amplitude * np.cos(2 * math.pi * frequency * time) for frequency, amplitude in tones)
    signal = current(parameters, parameters.input_transfer * pins)
    commutated = 4 / math.pi * np.cos(2 * math.pi * LO_HZ * time) * signal
    spectrum = np.fft.rfft(commutated)
    frequency = np.fft.rfftfreq(len(time), 1 / SAMPLE_HZ)
    band = (frequency > 0) & (frequency < 1e9)
    shaped = np.zeros_like(spectrum)
    shaped[band] = spectrum[band] * parameters.efficiency * if_impedance(parameters, frequency[band])
    return time, -np.fft.irfft(shaped, len(time))


def amplitude(time, value, frequency):
    phasor = np.exp(-2j * math.pi * frequency * time)
    return 2 * abs(np.sum(value * phasor)) / len(time)


def tone_dbm(peak_v):
    """Power of a tone of this peak differential voltage into the 100 ohm differential source."""
    return 10 * math.log10(peak_v ** 2 / (2 * SOURCE_OHM) / 1e-3)


def compression_db(parameters, pins_v):
    """Gain at pins_v peak differential less the small-signal gain, from the single-tone record."""
    time, output = if_record(parameters, [(RF_HZ, pins_v)])
    large = amplitude(time, output, IF_HZ) / pins_v
    return 20 * math.log10(large / gain(parameters))


TONE_SPACING_HZ = 10e6


def two_tone(parameters, pins_v):
    """Fundamental and third-order products at the IF output for two equal tones, in volts peak."""
    tones = [(RF_HZ, pins_v), (RF_HZ + TONE_SPACING_HZ, pins_v)]
    time, output = if_record(parameters, tones)
    low, high = IF_HZ - TONE_SPACING_HZ, IF_HZ + 2 * TONE_SPACING_HZ
    return {"fundamental": amplitude(time, output, IF_HZ),
            "im3": (amplitude(time, output, low) + amplitude(time, output, high)) / 2}


def iip3_dbm(parameters, pins_v=5e-3):
    """Input third-order intercept from a two-tone record, per tone into 100 ohm differential."""
    found = two_tone(parameters, pins_v)
    return tone_dbm(pins_v) + 10 * math.log10(found["fundamental"] / found["im3"])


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
    """Input-referred noise density of the .noise estimate, in 100 ohm differential, in V per root Hz."""
    factor = 10 ** (parameters.nf_dsb_db / 10)
    return math.sqrt(factor * 4 * BOLTZMANN * 290 * SOURCE_OHM)
