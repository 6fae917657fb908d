"""Waveform reading and measurement"""

import math
import pathlib

import numpy as np


class WaveError(ValueError):
    """A waveform file or signal that can't be measured."""


def read(path, names=None):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames into {name: array}."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such waveform file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveError(f"{path}: {len(lines)} lines, too few to measure")
    header = [_plain(name) for name in lines[0]]
    if len(set(header)) != len(header) or header[0] != "time":
        raise WaveError(f"{path}: header {lines[0]} is not 'time' and distinct vector names")
    try:
        data = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise WaveError(f"{path}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise WaveError(f"{path}: rows do not all have {len(header)} columns")
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: holds values that are not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveError(f"{path}: time runs backwards")
    waves = {name: data[:, index] for index, name in enumerate(header)}
    for name in names or []:
        if _plain(name) not in waves:
            raise WaveError(f"{path}: no vector {name}")
    return waves


def _plain(name):
    """v(xdut.ph1) and xdut.ph1 name the same vector."""
    name = name.lower()
    return name[2:-1] if name.startswith("v(") and name.endswith(")") else name


def crossings(time, value, level, edge="rise"):
    """Times, linearly interpolated, where value crosses level (a number or an array like value)."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.size < 2:
        raise WaveError("time and value differ in length or are too short")
    offset = value - (np.asarray(level, float) if np.ndim(level) else float(level))
    above = offset > 0
    index = np.nonzero(above[1:] != above[:-1])[0]
    rising = above[index + 1]
    if edge == "rise":
        index = index[rising]
    elif edge == "fall":
        index = index[~rising]
    elif edge != "both":
        raise WaveError(f"edge {edge!r} is not rise, fall or both")
    share = offset[index] / (offset[index] - offset[index + 1])
    return time[index] + share * (time[index + 1] - time[index])


def window(time, start, stop):
    """Mask of the samples from start to stop."""
    if not stop > start:
        raise WaveError(f"window from {start} to {stop} is empty")
    return (time >= start) & (time <= stop)


def mean(time, value, start, stop):
    """Time average of value from start to stop, trapezoidal, with both ends interpolated."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if start < time[0] or stop > time[-1] or not stop > start:
        raise WaveError(f"window {start:g} to {stop:g} is outside the run {time[0]:g} to {time[-1]:g}")
    inner = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inner], [stop]))
    values = np.concatenate(([np.interp(start, time, value)], value[inner], [np.interp(stop, time, value)]))
    return float(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2 / (stop - start))


def frequency(edges):
    """Mean frequency of a list of same-direction edge times."""
    edges = np.asarray(edges, float)
    if edges.size < 2:
        raise WaveError(f"{edges.size} edges give no frequency")
    return (edges.size - 1) / (edges[-1] - edges[0])


def value_at(time, value, when):
    time = np.asarray(time, float)
    if not time[0] <= when <= time[-1]:
        raise WaveError(f"time {when:g} is outside the run")
    return float(np.interp(when, time, value))


def worst(values, kind):
    """The worst of several figures: 'max' takes the largest, 'min' the smallest; a nan is worst of all."""
    values = [float(value) for value in values]
    if not values:
        raise WaveError("no values to pick the worst of")
    if any(math.isnan(value) for value in values):
        return math.nan
    if kind == "max":
        return max(values)
    if kind == "min":
        return min(values)
    raise WaveError(f"worst of kind {kind!r}")
