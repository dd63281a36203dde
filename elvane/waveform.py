import warnings
from pathlib import Path

import numpy as np


def read_wrdata(path):
    path = Path(path)
    with path.open() as handle:
        names = handle.readline().split()
    if not names or names[0] != "time":
        raise ValueError(f"{path}: the header must start with time, found {names[:1]}")
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: repeated vector names in the header")

    # comments=None so that a stray '#' line counts as garbled instead of being skipped
    with warnings.catch_warnings():
        warnings.simplefilter("ignore")
        data = np.loadtxt(path, skiprows=1, comments=None, ndmin=2)
    if data.shape[0] < 2:
        raise ValueError(f"{path}: {data.shape[0]} rows, at least 2 are needed")
    if data.shape[1] != len(names):
        raise ValueError(f"{path}: {data.shape[1]} columns under {len(names)} names")
    if not np.all(np.isfinite(data)):
        row = int(np.argwhere(~np.isfinite(data))[0][0])
        raise ValueError(f"{path}: value not finite in data row {row + 1}")
    if np.any(np.diff(data[:, 0]) < 0):
        row = int(np.argmax(np.diff(data[:, 0]) < 0))
        raise ValueError(f"{path}: time goes back after data row {row + 1}")

    # xspice events repeat a time point while the bridges settle; the last sample holds
    last = np.append(np.diff(data[:, 0]) > 0, True)
    data = data[last]
    if data.shape[0] < 2:
        raise ValueError(f"{path}: {data.shape[0]} distinct time points, at least 2 are needed")

    return {name: data[:, index].copy() for index, name in enumerate(names)}


def column(record, name):
    # wrdata names a node voltage v(name) when the deck writes it that way
    for key in (name, f"v({name})"):
        if key in record:
            return record[key]
    raise KeyError(f"no column {name!r}, the record has {sorted(record)}")


def check_trace(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise ValueError("time and values must be 1-d arrays of the same length")
    if time.size < 2:
        raise ValueError(f"{time.size} samples, at least 2 are needed")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise ValueError("trace holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time does not increase")
    return time, values


def crossings(time, values, threshold, direction):
    time, values = check_trace(time, values)
    above = values >= threshold
    if direction == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    elif direction == "fall":
        index = np.flatnonzero(above[:-1] & ~above[1:])
    else:
        raise ValueError(f"direction must be rise or fall, not {direction!r}")

    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def sample_at(time, values, times):
    time, values = check_trace(time, values)
    times = np.asarray(times, dtype=float)
    if np.any(times < time[0]) or np.any(times > time[-1]):
        raise ValueError("sample time outside the record")
    return np.interp(times, time, values)


def window_mean(time, values, start, stop):
    time, values = check_trace(time, values)
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start:.4g} to {stop:.4g} s is not inside the record")
    inside = (time > start) & (time < stop)
    if np.count_nonzero((time >= start) & (time <= stop)) < 2:
        raise ValueError(f"too few samples in the window {start:.4g} to {stop:.4g} s")

    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate((np.interp([start], time, values), values[inside], np.interp([stop], time, values)))
    return float(np.sum(np.diff(t) * (v[1:] + v[:-1])) / 2 / (stop - start))


def clock_edges(time, clk, direction):
    time, clk = check_trace(time, clk)
    low, high = clk.min(), clk.max()
    if high - low <= 0.5 * abs(high):
        raise ValueError(f"clk swings from {low:.3g} to {high:.3g} V, not a clock")
    edges = crossings(time, clk, (low + high) / 2, direction)
    if edges.size == 0:
        raise ValueError(f"no {direction} clk edge in the record")
    return edges
