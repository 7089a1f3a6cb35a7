"""Waveform measurements shared by the benches."""

import numpy as np


class MeasureError(ValueError):
    pass


def _checked(time, value):
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal one-dimensional arrays of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("the waveform holds a value that is not finite")
    step = np.diff(time)
    if np.any(step < 0):
        raise MeasureError("time must not fall")
    # ngspice writes a breakpoint twice; the later value stands
    kept = np.append(step > 0, True)
    return time[kept], value[kept]


def crossings(time, value, level, edge="rise"):
    """Times at which value crosses level, by linear interpolation. edge is rise, fall or both."""
    if edge not in ("rise", "fall", "both"):
        raise MeasureError(f"edge is rise, fall or both, not {edge!r}")
    time, value = _checked(time, value)
    above = value >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if edge != "both":
        index = index[above[index + 1] == (edge == "rise")]
    share = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


def frequency(time, value, level, start=0.0, cycles=None):
    """Mean frequency over whole cycles of rising crossings after start (and over at most `cycles` cycles)."""
    edges = crossings(time, value, level)
    edges = edges[edges >= start]
    if cycles is not None:
        edges = edges[:cycles + 1]
    if edges.size < 3:
        raise MeasureError(f"only {edges.size} rising edges after {start:g} s: it does not oscillate")
    return (edges.size - 1) / (edges[-1] - edges[0])


def swing(time, value, start=0.0):
    """Peak-to-peak value after start."""
    time, value = _checked(time, value)
    kept = value[time >= start]
    if kept.size < 2:
        raise MeasureError(f"nothing after {start:g} s")
    return float(kept.max() - kept.min())


def edge_errors(reference, feedback, period):
    """For each reference edge, the one feedback edge within half a period and its lateness.

    Returns (errors, counts): errors[k] is feedback minus reference (nan where the count is not 1),
    counts[k] the number of feedback edges in the k-th reference period.
    """
    reference, feedback = np.asarray(reference, float), np.asarray(feedback, float)
    if reference.size < 2:
        raise MeasureError("fewer than two reference edges")
    counts = np.histogram(feedback, bins=np.append(reference - period / 2, reference[-1] + period / 2))[0]
    errors = np.full(reference.size, np.nan)
    for k, edge in enumerate(reference):
        near = feedback[np.abs(feedback - edge) < period / 2]
        if counts[k] == 1 and near.size == 1:
            errors[k] = near[0] - edge
    return errors, counts


def lock_verdict(errors, counts, step, last=20, absolute=5e-12, share=0.1):
    """1 when every reference period held exactly one feedback edge and, over the last cycles, every
    phase error lies within `absolute` and their spread within `share` of the step."""
    errors, counts = np.asarray(errors, float), np.asarray(counts)
    if errors.size < last or step <= 0:
        raise MeasureError(f"{errors.size} cycles cannot show {last} settled ones")
    tail = errors[-last:]
    if np.any(counts != 1) or np.any(np.isnan(tail)):
        return 0
    return int(np.all(np.abs(tail) <= absolute) and np.ptp(tail) <= share * step)


def worst(values, key=max):
    """The worst of several named figures, as (name, value); key picks max or min. Refuses a missing or nan value."""
    if not values:
        raise MeasureError("no values to choose from")
    for name, value in values.items():
        if value is None or not np.isfinite(value):
            raise MeasureError(f"{name} has no value")
    name = key(values, key=values.get)
    return name, values[name]
