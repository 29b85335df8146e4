# ----------------------------------------------------------------------------
# measure.py    Edge, frequency and phase measurements on waveforms
# ----------------------------------------------------------------------------
import numpy as np


class MeasurementError(ValueError):
    pass


def _arrays(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasurementError("time and value must be one-dimensional and of equal length")
    if t.size < 2:
        raise MeasurementError("a waveform needs at least two points")
    if not np.all(np.isfinite(t)) or not np.all(np.isfinite(v)):
        raise MeasurementError("waveform holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasurementError("time must rise strictly")
    return t, v


def crossings(t, v, level, edge="rise"):
    """Times where v crosses level, linearly interpolated."""
    if edge not in ("rise", "fall"):
        raise MeasurementError(f"edge must be 'rise' or 'fall', not {edge!r}")
    t, v = _arrays(t, v)
    above = v >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[index], v[index + 1]
    return t[index] + (level - v0) / (v1 - v0) * (t[index + 1] - t[index])


def _window(times, start, stop):
    keep = np.ones(times.shape, bool)
    if start is not None:
        keep &= times >= start
    if stop is not None:
        keep &= times <= stop
    return times[keep]


def frequency(t, v, level, start=None, stop=None):
    """Mean frequency from the first to the last rising crossing in the window."""
    edges = _window(crossings(t, v, level, "rise"), start, stop)
    if edges.size < 2:
        raise MeasurementError("fewer than two rising crossings in the window")
    return (edges.size - 1) / (edges[-1] - edges[0])


def duty(t, v, level, start=None, stop=None):
    """High time as a share of the period, over whole periods in the window."""
    rises = _window(crossings(t, v, level, "rise"), start, stop)
    falls = crossings(t, v, level, "fall")
    if rises.size < 2:
        raise MeasurementError("fewer than two rising crossings in the window")
    high = []
    for first, second in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > first) & (falls < second)]
        if inside.size != 1:
            raise MeasurementError("a period holds no single falling crossing")
        high.append(inside[0] - first)
    return float(np.sum(high) / (rises[-1] - rises[0]))


def phase_error(reference_edges, divided_edges):
    """Divided edge minus the nearest reference edge, one value a reference edge.

    Positive when the divided edge is late. Reference edges with no divided
    edge within half a reference period are left out.
    """
    reference = np.asarray(reference_edges, dtype=float)
    divided = np.asarray(divided_edges, dtype=float)
    if reference.size < 2 or divided.size < 2:
        raise MeasurementError("need at least two reference and two divided edges")
    half = 0.5 * np.median(np.diff(reference))
    index = np.clip(np.searchsorted(divided, reference), 1, divided.size - 1)
    before, after = divided[index - 1], divided[index]
    nearest = np.where(np.abs(before - reference) <= np.abs(after - reference), before, after)
    error = nearest - reference
    keep = np.abs(error) < half
    return reference[keep], error[keep]


def pulse_widths(t, v, level, start=None, stop=None):
    """Widths of the high pulses that start inside the window."""
    rises = _window(crossings(t, v, level, "rise"), start, stop)
    falls = crossings(t, v, level, "fall")
    widths = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            widths.append(later[0] - rise)
    return np.asarray(widths)


def settled(errors, limit, count):
    """1 when each of the last COUNT errors lies within +/- limit, else 0."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < count:
        raise MeasurementError(f"only {errors.size} errors, {count} needed")
    return int(np.all(np.abs(errors[-count:]) <= limit))


def worst(values):
    """Value of largest magnitude, sign kept."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasurementError("no values")
    return float(values[np.argmax(np.abs(values))])


def response_error_pct(model, measured):
    """RMS difference of two step responses over the rms of the model's own.

    Dividing by the model's rms, not by the step, keeps a settled tail from
    hiding a wrong time constant.
    """
    model = np.asarray(model, dtype=float)
    measured = np.asarray(measured, dtype=float)
    if model.size == 0 or model.shape != measured.shape:
        raise MeasurementError("responses must be non-empty and of equal length")
    if not np.all(np.isfinite(model)) or not np.all(np.isfinite(measured)):
        raise MeasurementError("a response holds a value that is not finite")
    scale = np.sqrt(np.mean(model ** 2))
    if scale == 0:
        raise MeasurementError("the model response is zero")
    return float(100 * np.sqrt(np.mean((measured - model) ** 2)) / scale)


def supply_power(t, current, vdd, keep=None):
    """Mean power drawn from a supply source over the samples in KEEP.

    ngspice gives a source's branch current as negative while it delivers,
    so the power is the negated mean current times vdd.
    """
    t, current = _arrays(t, current)
    if keep is not None:
        t, current = t[keep], current[keep]
    if t.size < 2:
        raise MeasurementError("fewer than two samples in the power window")
    return float(-np.trapezoid(current, t) / (t[-1] - t[0]) * vdd)
