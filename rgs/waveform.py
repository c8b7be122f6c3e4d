"""Tables that ngspice's wrdata writes with wr_singlescale and wr_vecnames set."""

import math
from pathlib import Path

import numpy as np


class WaveformError(Exception):
    pass


def read_table(path):
    """{vector name: numpy array}, the first column being the scale."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveformError(f"{path}: fewer than two rows of data")
    names, rows = lines[0], lines[1:]
    try:
        data = np.array([[float(word) for word in row] for row in rows])
    except ValueError as error:
        raise WaveformError(f"{path}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise WaveformError(f"{path}: rows do not match the {len(names)} named columns")
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: holds a value that is not a number")
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveformError(f"{path}: the scale goes backwards")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def sample(table, name, time):
    """The named vector at a time inside the table, by linear interpolation."""
    scale = table[next(iter(table))]
    if name not in table:
        raise WaveformError(f"no vector {name}")
    if not scale[0] <= time <= scale[-1] or math.isnan(time):
        raise WaveformError(f"time {time} lies outside {scale[0]} to {scale[-1]}")
    return float(np.interp(time, scale, table[name]))


def crossings(table, name, level, edge):
    """Times at which a vector passes level, rising or falling, interpolated between points."""
    if name not in table:
        raise WaveformError(f"no vector {name}")
    time, wave = table[next(iter(table))], table[name]
    above = wave > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise ValueError(edge)
    return [float(time[i] + (level - wave[i]) * (time[i + 1] - time[i]) / (wave[i + 1] - wave[i])) for i in index]
