"""Measurements on ngspice waveforms written by wrdata (one time column, then the saved vectors)."""

from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def read_wrdata(path, names):
    """{name: array} from a wrdata file with vector names (set wr_vecnames, wr_singlescale)."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasureError(f"{path} is empty")
    header = lines[0].split()
    if header != ["time", *names]:
        raise MeasureError(f"{path}: columns are {header}, expected {['time', *names]}")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[0] < 3 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: {len(lines) - 1} rows do not form a table of {len(header)} columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return {"time": time, **{name: data[:, column + 1] for column, name in enumerate(names)}}


def crossing(time, value, level, edge, start=None, stop=None):
    """First time in [start, stop] at which value passes level going up ('rise') or down ('fall')."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge {edge!r} is neither rise nor fall")
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    sign = 1.0 if edge == "rise" else -1.0
    above = sign * (value - level) >= 0
    for index in range(1, len(time)):
        if time[index] < start or time[index - 1] > stop:
            continue
        if above[index] and not above[index - 1]:
            t0, t1, v0, v1 = time[index - 1], time[index], value[index - 1], value[index]
            at = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
            if start <= at <= stop:
                return at
    raise MeasureError(f"no {edge} through {level:.4g} between {start:.4g} and {stop:.4g} s")


def delay(time, source, sink, swing, source_edge, sink_edge, start, stop, threshold=0.5):
    """Time from the source's threshold crossing to the sink's, both at threshold * swing.

    A slow input edge into a light load can move the output first, so the delay may be negative.
    """
    begin = crossing(time, source, threshold * swing, source_edge, start, stop)
    return crossing(time, sink, threshold * swing, sink_edge, start, stop) - begin


def transition(time, value, swing, edge, start, stop, lower=0.2, upper=0.8):
    """Time between the lower and upper thresholds of one edge."""
    first, second = (lower, upper) if edge == "rise" else (upper, lower)
    begin = crossing(time, value, first * swing, edge, start, stop)
    return crossing(time, value, second * swing, edge, begin, stop) - begin


def settled(time, value, target, tolerance, at):
    """The value at time 'at' lies within tolerance of target; raise if not."""
    reached = float(np.interp(at, time, value))
    if abs(reached - target) > tolerance:
        raise MeasureError(f"{reached:.4g} at {at:.4g} s is not within {tolerance:.3g} of {target:.4g}")
    return reached


def integral(time, value, start, stop):
    """Trapezoidal integral of value over [start, stop], with the ends interpolated."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, value)
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(points)) / 2)

