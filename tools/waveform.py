"""Waveform tables written by ngspice's wrdata."""

import math
from pathlib import Path

import numpy as np


class WaveError(Exception):
    """A waveform table that is missing, garbled or lacks a needed signal."""


def read_table(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of numpy arrays keyed by signal name, 'time' first.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such waveform file")

    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveError(f"{path}: fewer than two data rows")

    names = lines[0]
    if names[0] != "time":
        raise WaveError(f"{path}: first column is {names[0]!r}, not time")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise WaveError(f"{path}:{number}: {len(fields)} fields for {len(names)} names")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveError(f"{path}:{number}: not a number in {fields}") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveError(f"{path}:{number}: non-finite value")
        rows.append(values)

    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveError(f"{path}: time runs backwards")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def signal(table, name):
    """Return one signal of a table, failing loudly when it is absent."""
    try:
        return table[name.lower()]
    except KeyError:
        raise WaveError(f"signal {name!r} not in table ({', '.join(table)})") from None


def crossings(time, values, level, rising=True):
    """Times at which values cross level in the given direction, linearly interpolated."""
    above = values > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = values[index], values[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(time, values, instant):
    """Linearly interpolated value at instant, which must lie inside the record."""
    if instant < time[0] or instant > time[-1]:
        raise WaveError(f"{instant:.4g} s lies outside the record {time[0]:.4g}..{time[-1]:.4g} s")
    return float(np.interp(instant, time, values))
