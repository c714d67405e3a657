"""Spectral and DC measurements on ngspice waveforms, shared by the bench post-processors."""

import math

import numpy as np


class MeasurementError(ValueError):
    pass


def read_wrdata(path, names, least_rows=2):
    """Columns of an ngspice wrdata file (time, value pairs), as {name: (time, value)}."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: {error}") from error
    if data.shape[0] < least_rows or data.shape[1] != 2 * len(names) or not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: expected {2 * len(names)} finite columns, found shape {data.shape}")
    return {name: (data[:, 2 * index], data[:, 2 * index + 1]) for index, name in enumerate(names)}


def window(time, value, start, stop):
    """The uniform samples in [start, stop), the stop point left out so that whole periods fit."""
    step = np.diff(time)
    if len(step) == 0 or np.ptp(step) > 1e-6 * np.mean(step):
        raise MeasurementError("samples are not uniform: linearize before writing")
    chosen = (time >= start - 0.5 * step[0]) & (time < stop - 0.5 * step[0])
    if time[0] > start + step[0] or time[-1] < stop - 1.5 * step[0]:
        raise MeasurementError(f"window {start:g} to {stop:g} s lies outside the record")
    return time[chosen], value[chosen]


def phasor(time, value, frequency):
    """Complex peak amplitude of the component at frequency (a cosine is real), over a window of whole periods."""
    if len(time) < 8:
        raise MeasurementError("too few samples")
    span = len(time) * (time[1] - time[0])
    periods = span * frequency
    if abs(periods - round(periods)) > 1e-3 or round(periods) < 1:
        raise MeasurementError(f"window of {span:g} s holds {periods:.4f} periods of {frequency:g} Hz")
    return complex(2 * np.sum(value * np.exp(-2j * np.pi * frequency * time)) / len(time))


def tone(time, value, frequency):
    """Peak amplitude of the component at frequency, over a window of whole periods."""
    return abs(phasor(time, value, frequency))


def mean(time, value):
    if len(value) == 0:
        raise MeasurementError("empty window")
    return float(np.mean(value))


def db(ratio):
    if not ratio > 0:
        raise MeasurementError(f"cannot take dB of {ratio}")
    return 20 * math.log10(ratio)


def gain_db(output, stimulus):
    return db(output / stimulus)


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise MeasurementError("no values")
    return max(values, key=abs)


def threshold(time, stimulus, strobe, decision, level):
    """Stimulus at the first strobe whose decision reads high, on a slowly rising ramp."""
    rising = np.flatnonzero((strobe[:-1] < level) & (strobe[1:] >= level))
    if len(rising) < 2:
        raise MeasurementError("fewer than two strobes in the record")
    for start, stop in zip(rising[:-1], rising[1:]):
        if decision[stop - 1] > level:
            if start == rising[0]:
                raise MeasurementError("the first decision is already high: the ramp starts above the threshold")
            return float(stimulus[start])
    raise MeasurementError("no decision went high")
