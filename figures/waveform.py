import math

import numpy as np


class WaveformError(Exception):
    pass


def load(path, columns, stop=None):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise WaveformError(f"{path}: {error.strerror}") from error

    if not lines:
        raise WaveformError(f"{path}: empty")
    names = lines[0].split()
    missing = [name for name in ["time", *columns] if name not in names]
    if missing:
        raise WaveformError(f"{path}: no column {', '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise WaveformError(f"{path}:{number}: {error}") from error
    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two samples")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path}: a value is not finite")
    data = {name: table[:, index] for index, name in enumerate(names)}
    if np.any(np.diff(data["time"]) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    if stop is not None and data["time"][-1] < stop * (1 - 1e-6):
        raise WaveformError(f"{path}: ends at {data['time'][-1]:.4g} s, before {stop:.4g} s")
    return data


def integral(time, values, start, end):
    """Trapezoidal integral of a sampled signal from start to end."""
    if not time[0] <= start < end <= time[-1]:
        raise WaveformError(f"window {start:.4g} to {end:.4g} s lies outside the record")
    inside = (time > start) & (time < end)
    grid = np.concatenate(([start], time[inside], [end]))
    return float(np.trapezoid(np.interp(grid, time, values), grid))


def average(time, values, start, end):
    return integral(time, values, start, end) / (end - start)


def value_at(time, values, when):
    if not time[0] <= when <= time[-1]:
        raise WaveformError(f"{when:.4g} s lies outside the record")
    return float(np.interp(when, time, values))


def crossing(time, values, level, start, end, rising):
    """First time in [start, end] at which values crosses level in the given direction."""
    inside = np.nonzero((time >= start) & (time <= end))[0]
    if len(inside) < 2:
        return math.nan
    for index in inside[1:]:
        before, after = values[index - 1], values[index]
        if (rising and before < level <= after) or (not rising and before > level >= after):
            fraction = (level - before) / (after - before)
            return float(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return math.nan
