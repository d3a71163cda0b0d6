"""DATA's pulses against the runs of 1 bits that were sent."""

import numpy as np

from ifc.measure import MeasureError


def runs_of_ones(pattern, bit, first_bit):
    """(start, end) in seconds of each run of 1 bits in `pattern`."""
    if not pattern or set(pattern) - {"0", "1"}:
        raise MeasureError(f"pattern {pattern!r} is not a string of 0 and 1")
    runs, start = [], None
    for index, value in enumerate(pattern + "0"):
        if value == "1" and start is None:
            start = index
        elif value == "0" and start is not None:
            runs.append((first_bit + start * bit, first_bit + index * bit))
            start = None
    return runs


def pulses(time, signal, threshold, start, stop):
    """(rise, fall) of each pulse above `threshold` between start and stop,
    interpolated; the signal must be low at both ends of that window."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or len(time) < 2:
        raise MeasureError("time and signal must be two records of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasureError("the record holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not rise")
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s is not inside the record")
    for edge in (start, stop):
        if np.interp(edge, time, signal) > threshold:
            raise MeasureError(f"the signal is high at {edge:g} s, an end of the window")

    inside = (time > start) & (time < stop)
    above = signal > threshold
    edges = np.flatnonzero(above[1:] != above[:-1])
    found, rise = [], None
    for index in edges:
        if not (inside[index] or inside[index + 1]):
            continue
        t0, t1 = time[index], time[index + 1]
        v0, v1 = signal[index], signal[index + 1]
        crossing = t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)
        if above[index + 1]:
            rise = crossing
        else:
            found.append((rise, crossing))
            rise = None
    return found


def width_errors(found, runs):
    """Each pulse's width minus its run's, in order. Every run must give exactly
    one pulse that rises inside it."""
    if len(found) != len(runs):
        raise MeasureError(f"{len(found)} pulses for {len(runs)} runs of 1 bits")
    errors = []
    for (rise, fall), (begin, end) in zip(found, runs):
        if not begin <= rise < end:
            raise MeasureError(f"a pulse rises at {rise:g} s, outside its run from "
                               f"{begin:g} to {end:g} s")
        errors.append((fall - rise) - (end - begin))
    return errors


def worst(errors):
    """The error of largest magnitude, with its sign."""
    if not errors:
        raise MeasureError("no pulse widths")
    return max(errors, key=abs)
