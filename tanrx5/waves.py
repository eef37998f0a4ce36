# ==============================================================================
# waves.py  Waveform reading and single-tone measurements
# ==============================================================================

import math
from pathlib import Path

import numpy as np


class WaveError(ValueError):
    """A waveform file or window that cannot give a trustworthy figure."""


def read_wrdata(path, names):
    """Read an ngspice wrdata file whose columns are (time, value) pairs, in the order of names."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such file")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise WaveError(f"{path}: unreadable ({error})") from None
    if table.shape[1] != 2 * len(names):
        raise WaveError(f"{path}: {table.shape[1]} columns, expected {2 * len(names)} for {len(names)} vectors")
    if table.shape[0] < 2:
        raise WaveError(f"{path}: fewer than two time points")
    time = table[:, 0]
    if not np.all(np.isfinite(table)):
        raise WaveError(f"{path}: holds values that are not finite")
    if np.any(np.diff(time) <= 0):
        raise WaveError(f"{path}: time does not increase")
    for column in range(2, table.shape[1], 2):
        if not np.array_equal(table[:, column], time):
            raise WaveError(f"{path}: the vectors do not share one time base")
    return time, {name: table[:, 2 * index + 1] for index, name in enumerate(names)}


def _window(time, start, stop):
    if not (time[0] <= start < stop <= time[-1]):
        raise WaveError(f"window {start:.4g}..{stop:.4g} s lies outside the run {time[0]:.4g}..{time[-1]:.4g} s")
    return start, stop


def tone(time, value, frequency, start, stop):
    """Complex amplitude of one tone over [start, stop], by the trapezoidal Fourier integral.

    The window must hold a whole number of periods of every tone that is to be
    rejected; the caller picks it so.
    """
    start, stop = _window(time, start, stop)
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.interp(t, time, value)
    kernel = v * np.exp(-2j * math.pi * frequency * t)
    return 2 * np.trapezoid(kernel, t) / (stop - start)


def amplitude(time, value, frequency, start, stop):
    return abs(tone(time, value, frequency, start, stop))


def average(time, value, start, stop):
    start, stop = _window(time, start, stop)
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    return float(np.trapezoid(np.interp(t, time, value), t) / (stop - start))


def crossing(time, value, level, rising=True, after=None):
    """First time after 'after' that value crosses level in the given sense, linearly interpolated."""
    above = value > level
    edges = np.flatnonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])
    for index in edges:
        if after is None or time[index + 1] > after:
            t0, t1, v0, v1 = time[index], time[index + 1], value[index], value[index + 1]
            return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    sense = "rising" if rising else "falling"
    raise WaveError(f"no {sense} crossing of {level:g}" + (f" after {after:.4g} s" if after is not None else ""))


def crossings(time, value, level, after=None):
    """Every time after 'after' that value crosses level, either way, linearly interpolated."""
    above = value > level
    found = []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        t0, t1, v0, v1 = time[index], time[index + 1], value[index], value[index + 1]
        when = float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
        if after is None or when > after:
            found.append(when)
    return found


def level_at(time, value, when):
    if not time[0] <= when <= time[-1]:
        raise WaveError(f"{when:.4g} s lies outside the run")
    return float(np.interp(when, time, value))
