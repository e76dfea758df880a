"""Edges, frequency, phase error and power from sampled waveforms."""

import numpy as np


class MeasurementError(ValueError):
    pass


def _check(time, value):
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasurementError("time and value must be equal one-dimensional arrays of two samples or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("waveform holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time must not decrease")
    return time, value


def crossings(time, value, level, direction="rise"):
    """Times at which value crosses level, linearly interpolated; direction is rise, fall or both."""
    time, value = _check(time, value)
    if not np.isfinite(level):
        raise MeasurementError(f"crossing level {level} is not finite")
    above = value >= level
    if direction == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif direction == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    elif direction == "both":
        index = np.nonzero(above[:-1] != above[1:])[0]
    else:
        raise MeasurementError(f"direction {direction!r} is not rise, fall or both")
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(time, value, level=None, start=None, stop=None, minimum_cycles=3):
    """Mean frequency from rising crossings between start and stop (whole cycles only).

    The default level is the middle of the swing inside the window.
    """
    time, value = _check(time, value)
    if level is None:
        # take the swing from the window alone, because a start-up ramp outside it can pull
        # the whole run's middle below the settled swing and leave no crossing
        inside = np.ones(time.size, bool)
        if start is not None:
            inside &= time >= start
        if stop is not None:
            inside &= time <= stop
        if not np.any(inside):
            raise MeasurementError("no samples in the window")
        level = 0.5 * (value[inside].max() + value[inside].min())
    edges = crossings(time, value, level, "rise")
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    if edges.size < minimum_cycles + 1:
        raise MeasurementError(f"only {edges.size} rising edges in the window, {minimum_cycles + 1} needed")
    return (edges.size - 1) / (edges[-1] - edges[0])


def phase_errors(reference_edges, feedback_edges):
    """For each reference edge, feedback edge time minus reference edge time, from the nearest feedback edge.

    Positive means the feedback edge lags the reference edge.
    """
    reference_edges = np.asarray(reference_edges, float)
    feedback_edges = np.asarray(feedback_edges, float)
    if reference_edges.ndim != 1 or feedback_edges.ndim != 1:
        raise MeasurementError("edge lists must be one-dimensional")
    if reference_edges.size == 0 or feedback_edges.size == 0:
        raise MeasurementError("no edges to compare")
    if not (np.all(np.isfinite(reference_edges)) and np.all(np.isfinite(feedback_edges))):
        raise MeasurementError("an edge time is not finite")
    if np.any(np.diff(feedback_edges) < 0):
        raise MeasurementError("feedback edges must be in time order")
    index = np.searchsorted(feedback_edges, reference_edges)
    before = feedback_edges[np.clip(index - 1, 0, feedback_edges.size - 1)]
    after = feedback_edges[np.clip(index, 0, feedback_edges.size - 1)]
    return np.where(np.abs(after - reference_edges) < np.abs(before - reference_edges), after, before) - reference_edges


def worst_magnitude(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, float).ravel()
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError("no finite values to pick from")
    return float(values[np.argmax(np.abs(values))])


def average(time, value, start, stop):
    """Time average of value over [start, stop] by the trapezoid rule on the simulator's own steps."""
    time, value = _check(time, value)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasurementError(f"window {start:g} to {stop:g} lies outside the run {time[0]:g} to {time[-1]:g}")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    samples = np.interp(grid, time, value)
    return float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(grid)) / (stop - start))
