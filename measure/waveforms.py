"""Waveform tables written by ngspice's wrdata with wr_singlescale and wr_vecnames."""

import os

import numpy as np


class MeasureError(Exception):
    pass


def read_table(path, names, rows=100):
    """Time and a wave for each column name, which must be the table's header in that order."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
    if header[1:] != list(names):
        raise MeasureError(f"{path}: unexpected columns {header}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable ({error})") from error
    if data.shape[1] != len(names) + 1 or data.shape[0] < rows:
        raise MeasureError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time running back or values not finite")
    # breakpoints repeat a time point
    data = data[np.concatenate(([True], np.diff(data[:, 0]) > 0))]
    return data[:, 0], {name: data[:, index + 1] for index, name in enumerate(names)}


def read_waveforms(path, columns):
    """Time and a wave for each name of columns, which must be v(name) in that order."""
    time, waves = read_table(path, [f"v({name})" for name in columns])
    return time, {name: waves[f"v({name})"] for name in columns}


def rising_edges(time, wave, threshold):
    above = wave > threshold
    index = np.flatnonzero(~above[:-1] & above[1:])
    fraction = (threshold - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def tank_frequency(edges, start, stop, least, step=0.0):
    """Mean frequency of the edges from start to stop, at least least of them.

    With step, the slowing of a trapezoidal step of that size is taken out.
    """
    inside = edges[(edges >= start) & (edges <= stop)]
    if len(inside) < least:
        raise MeasureError(f"only {len(inside)} edges from {start:.4g} to {stop:.4g} s")
    frequency = (len(inside) - 1) / (inside[-1] - inside[0])
    if step:
        frequency = np.tan(np.pi * frequency * step) / (np.pi * step)
    return frequency
