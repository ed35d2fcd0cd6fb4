"""Waveforms written by ngspice's wrdata with wr_vecnames and wr_singlescale set."""

import numpy as np


def read(path, wanted=()):
    """{name: array} with 'time' (or 'frequency') first. Fails on a missing file, a garbled row or a missing vector."""
    with open(path) as handle:
        names = handle.readline().split()
        if len(names) < 2:
            raise ValueError(f"{path}: no vector names on the first line (set wr_vecnames)")
        data = np.loadtxt(handle, ndmin=2)
    if data.shape[1] != len(names) or data.shape[0] < 2:
        raise ValueError(f"{path}: {len(names)} names but data of shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: data holds nan or inf")
    waves = {name.lower(): data[:, n] for n, name in enumerate(names)}
    if missing := [name for name in wanted if name.lower() not in waves]:
        raise ValueError(f"{path}: no vector {', '.join(missing)}")
    return waves


def crossings(time, signal, level, rising=True):
    """Interpolated times where the signal crosses the level, in one direction."""
    above = signal > level
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    share = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + share * (time[index + 1] - time[index])


def mean(time, signal, start, stop):
    """Time average over [start, stop], trapezoidal on the simulator's own points."""
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, signal)
    return np.trapezoid(values, points) / (stop - start)

