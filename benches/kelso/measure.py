"""Edge, frequency, phase and power measurements on simulated waveforms."""

import numpy as np


class MeasureError(ValueError):
    """A waveform that cannot give the figure asked for."""


def _checked(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or values.shape != time.shape:
        raise MeasureError("time and values must be 1-D arrays of one length")
    if time.size < 2:
        raise MeasureError("a waveform needs at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("waveform holds a non-finite value")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must increase strictly")
    return time, values


def crossings(time, values, level, edge="rise"):
    """Times at which values cross level, linearly interpolated.

    edge is "rise" (from below to at or above) or "fall".
    """
    time, values = _checked(time, values)
    if edge == "rise":
        hits = np.nonzero((values[:-1] < level) & (values[1:] >= level))[0]
    elif edge == "fall":
        hits = np.nonzero((values[:-1] >= level) & (values[1:] < level))[0]
    else:
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    v0, v1 = values[hits], values[hits + 1]
    t0, t1 = time[hits], time[hits + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(edges, cycles=None):
    """Mean frequency of a list of rising-edge times, over the last cycles periods."""
    edges = np.asarray(edges, dtype=float)
    if cycles is None:
        cycles = edges.size - 1
    if cycles < 1 or edges.size < cycles + 1:
        raise MeasureError(f"{cycles} periods asked, {edges.size} edges found")
    span = edges[-1] - edges[-1 - cycles]
    if span <= 0:
        raise MeasureError("edge times must increase")
    return cycles / span


def phase_errors(ref_edges, fb_edges):
    """Feedback edge time minus the nearest reference edge, for each reference edge.

    Positive means that the feedback edge comes late. Reference edges with no
    feedback edge within half a reference period are dropped.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if ref_edges.size < 2 or fb_edges.size < 1:
        raise MeasureError("phase error needs two reference edges and one feedback edge")
    half = 0.5 * np.median(np.diff(ref_edges))
    index = np.clip(np.searchsorted(fb_edges, ref_edges), 1, max(fb_edges.size - 1, 1))
    before = fb_edges[index - 1]
    after = fb_edges[np.minimum(index, fb_edges.size - 1)]
    nearest = np.where(np.abs(after - ref_edges) < np.abs(before - ref_edges), after, before)
    error = nearest - ref_edges
    keep = np.abs(error) < half
    return ref_edges[keep], error[keep]


def lock_ppm(fb_edges, ref_period, cycles=40):
    """Frequency error of the divided clock over its last cycles periods, in ppm (magnitude).

    The period is the least-squares slope of edge time against edge count, so
    that the jitter of the two end edges does not dominate the figure.
    """
    if ref_period <= 0:
        raise MeasureError("reference period must be positive")
    edges = np.asarray(fb_edges, dtype=float)
    if cycles < 2 or edges.size < cycles + 1:
        raise MeasureError(f"{cycles} periods asked, {edges.size} edges found")
    window = edges[-cycles - 1:]
    if np.any(np.diff(window) <= 0):
        raise MeasureError("edge times must increase")
    period = np.polyfit(np.arange(window.size), window, 1)[0]
    return abs(period / ref_period - 1.0) * 1e6


def settling_time(times, errors, start, band):
    """Time from start until errors stay within band of their final value.

    The final value is the mean of the last quarter of the samples.
    """
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.size < 8 or times.shape != errors.shape:
        raise MeasureError("settling needs at least eight samples of equal length")
    if band <= 0:
        raise MeasureError("settling band must be positive")
    final = errors[-max(times.size // 4, 2):].mean()
    outside = np.nonzero(np.abs(errors - final) > band)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last >= times.size - 2:
        raise MeasureError("errors never settle within the band")
    return max(times[last + 1] - start, 0.0)


def mean_power(time, supply_current, vdd, start, stop):
    """Mean power drawn from a supply between start and stop.

    supply_current is the current of the source as ngspice reports it, which
    is negative while the source delivers power; the magnitude of the mean is
    taken only after that sign check.
    """
    time, current = _checked(time, supply_current)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("power window lies outside the waveform")
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 2:
        raise MeasureError("power window holds fewer than two points")
    mean_current = np.trapezoid(current[keep], time[keep]) / (time[keep][-1] - time[keep][0])
    if mean_current > 0:
        raise MeasureError("supply source absorbs power: check its sign or connection")
    return -mean_current * vdd


def worst(values, key=max):
    """The worst of several figures by key, refusing an empty or non-finite set."""
    values = [float(v) for v in values]
    if not values or not all(np.isfinite(values)):
        raise MeasureError("no finite figures to pick the worst from")
    return key(values)
