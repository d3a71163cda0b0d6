"""Figures of a bandpass response: f0, Q, centre gain and rejection."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """An input that cannot give a figure."""


@dataclass(frozen=True)
class Sweep:
    """An ngspice frequency sweep as requested: dec or lin, points, start, stop."""

    kind: str
    points: int
    start: float
    stop: float

    def command(self):
        return f"{self.kind} {self.points} {self.start:g} {self.stop:g}"

    def frequencies(self):
        if self.kind == "dec":
            # ngspice steps by 10^(1/points) from start and stops at the last
            # point not past stop
            steps = math.floor(math.log10(self.stop / self.start) * self.points + 1e-6)
            return self.start * 10.0 ** (np.arange(steps + 1) / self.points)
        if self.kind == "lin":
            return np.linspace(self.start, self.stop, self.points)
        raise MeasureError(f"unknown sweep kind {self.kind!r}")


def read_ac(path, sweep):
    """Reads an ngspice wrdata file of one complex vector: frequency, real, imaginary."""
    data = _read_rows(path, 3, sweep)
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def _row_values(path, number, fields, columns):
    """One row of a wrdata file: exactly `columns` finite numbers."""
    if len(fields) != columns:
        raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {columns}")
    try:
        values = [float(field) for field in fields]
    except ValueError as error:
        raise MeasureError(f"{path}:{number}: {error}") from None
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"{path}:{number}: value is not finite")
    return values


def _read_rows(path, columns, sweep):
    """Every line must hold exactly `columns` finite numbers, and the rows must
    be the sweep's frequencies, each one and no more, so that a file cut at a
    row boundary or with a garbled row fails here. wrdata writes no header."""
    text = Path(path).read_text()
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        rows.append(_row_values(path, number, fields, columns))
    expected = sweep.frequencies()
    if len(rows) != len(expected):
        raise MeasureError(f"{path}: {len(rows)} points, the sweep {sweep.command()} "
                           f"gives {len(expected)}")
    data = np.array(rows)
    if not np.allclose(data[:, 0], expected, rtol=1e-6, atol=0):
        index = int(np.argmax(np.abs(data[:, 0] / expected - 1)))
        raise MeasureError(f"{path}:{index + 1}: {data[index, 0]:g} Hz where the sweep "
                           f"{sweep.command()} gives {expected[index]:g} Hz")
    return data


def read_final_point(path, names, stop):
    """Values of `names` at the end of a transient, from a wrdata file written
    with wr_vecnames (a header of vector names, the first the time). The
    record must reach `stop` with every row whole and finite."""
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty")
    header, rows = lines[0], []
    missing = sorted(set(names) - set(header[1:]))
    if missing:
        raise MeasureError(f"{path}: no column for {', '.join(missing[:3])}")
    for number, fields in enumerate(lines[1:], 2):
        rows.append(_row_values(path, number, fields, len(header)))
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} time points")
    times = [row[0] for row in rows]
    if any(b <= a for a, b in zip(times, times[1:])):
        raise MeasureError(f"{path}: time does not rise")
    if abs(times[-1] / stop - 1) > 1e-6:
        raise MeasureError(f"{path}: ends at {times[-1]:g} s, not at {stop:g} s")
    last = dict(zip(header[1:], rows[-1][1:]))
    return {name: last[name] for name in names}


def _crossing(freq, gain_db, level, start, step):
    """Frequency where gain_db falls through level, walking from index start."""
    index = start
    while 0 <= index + step < len(freq):
        nxt = index + step
        if gain_db[nxt] <= level:
            # interpolate on a log frequency axis
            x0, x1 = math.log(freq[index]), math.log(freq[nxt])
            y0, y1 = gain_db[index], gain_db[nxt]
            return math.exp(x0 + (level - y0) * (x1 - x0) / (y1 - y0))
        index = nxt
    side = "upper" if step > 0 else "lower"
    raise MeasureError(f"no {side} -3 dB point in the sweep")


def _gain_at(freq, gain_db, target):
    if not freq[0] <= target <= freq[-1]:
        raise MeasureError(f"{target:g} Hz is outside the sweep")
    return float(np.interp(math.log(target), np.log(freq), gain_db))


def bandpass(freq, response, low=10e6, high=40e6):
    """f0 (peak), Q (f0 over the -3 dB bandwidth), centre gain and rejections."""
    freq = np.asarray(freq, dtype=float)
    gain_db = 20 * np.log10(np.maximum(np.abs(np.asarray(response)), 1e-30))
    peak = int(np.argmax(gain_db))
    if peak in (0, len(freq) - 1):
        raise MeasureError("the peak is at the edge of the sweep")

    # parabola through the peak and its neighbours, on log frequency
    x = np.log(freq[peak - 1:peak + 2])
    y = gain_db[peak - 1:peak + 2]
    a, b, c = np.polyfit(x - x[1], y, 2)
    if a < 0:
        offset = -b / (2 * a)
        f0 = float(math.exp(x[1] + offset))
        centre = float(c - b * b / (4 * a))
    else:
        f0, centre = float(freq[peak]), float(gain_db[peak])

    lower = _crossing(freq, gain_db, centre - 3.0103, peak, -1)
    upper = _crossing(freq, gain_db, centre - 3.0103, peak, +1)
    return {
        "f0_hz": f0,
        "q": f0 / (upper - lower),
        "gain_db": centre,
        "rej10_db": centre - _gain_at(freq, gain_db, low),
        "rej40_db": centre - _gain_at(freq, gain_db, high),
        "f_low_hz": lower,
        "f_high_hz": upper,
    }


def read_noise(path, sweep):
    """Reads an ngspice wrdata file of one real spectrum: frequency, density."""
    data = _read_rows(path, 2, sweep)
    return data[:, 0], data[:, 1]


def integrated_noise(freq, density):
    """RMS value of a noise density (per root hertz) over the sweep, trapezoidal.

    ngspice's own total fits a power law between points for every device's
    contribution, and gives NaN when one of them crosses zero, so the total
    is taken from the summed spectrum here.
    """
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if np.any(density < 0):
        raise MeasureError("negative noise density")
    power = float(np.sum(np.diff(freq) * (density[1:] ** 2 + density[:-1] ** 2) / 2))
    return math.sqrt(power)


def crossing(time, signal, level, rising=True, after=None):
    """First time after `after` at which signal crosses level in the given
    sense, interpolated between the two samples around it."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.ndim != 1 or len(time) < 2:
        raise MeasureError("a crossing needs two equal vectors of two or more points")
    if not np.all(np.isfinite(signal)) or np.any(np.diff(time) <= 0):
        raise MeasureError("the record is not finite or its time does not rise")
    above = signal > level
    edges = (above[1:] & ~above[:-1]) if rising else (~above[1:] & above[:-1])
    candidates = np.nonzero(edges)[0]
    if after is not None:
        candidates = candidates[time[candidates + 1] > after]
    if len(candidates) == 0:
        sense = "rises" if rising else "falls"
        raise MeasureError(f"the signal never {sense} through {level:g}")
    index = candidates[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def largest_difference(time_a, a, time_b, b, start, stop):
    """Largest |a - b| between start and stop, both records interpolated onto
    the union of their time points."""
    grid = np.union1d(np.asarray(time_a, dtype=float), np.asarray(time_b, dtype=float))
    grid = grid[(grid >= start) & (grid <= stop)]
    if len(grid) < 2 or start < max(time_a[0], time_b[0]) or stop > min(time_a[-1], time_b[-1]):
        raise MeasureError("the window is outside one of the records")
    return float(np.max(np.abs(np.interp(grid, time_a, a) - np.interp(grid, time_b, b))))


def window_mean(time, signal, start, stop):
    """Time-weighted mean of signal from start to stop (trapezoids on the
    record's own points, the ends interpolated)."""
    time, (signal,) = _record(time, signal)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("the window is outside the record")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, signal)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(grid)) / 2 / (stop - start))


def _record(time, *signals):
    """Equal finite vectors on a rising time axis."""
    time = np.asarray(time, dtype=float)
    arrays = [np.asarray(signal, dtype=float) for signal in signals]
    if time.ndim != 1 or len(time) < 2 or any(a.shape != time.shape for a in arrays):
        raise MeasureError("the record needs equal vectors of two or more points")
    if not all(np.all(np.isfinite(a)) for a in [time] + arrays) or np.any(np.diff(time) <= 0):
        raise MeasureError("the record is not finite or its time does not rise")
    return time, arrays


def switch_instants(time, output, level):
    """Times at which output crosses level, each with its sense (True rising)."""
    time, (output,) = _record(time, output)
    above = output > level
    instants = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        t0, t1 = time[index], time[index + 1]
        v0, v1 = output[index], output[index + 1]
        instants.append((float(t0 + (level - v0) * (t1 - t0) / (v1 - v0)), bool(above[index + 1])))
    return instants


def ook_margins(time, difference, output, level, samples):
    """Margins of the slicer's input (env - envref) at the sampling instants.

    The set and release levels are taken from the record itself: difference
    at the instants the slicer's output rose (set) and fell (release) through
    level, the highest set and the lowest release. They hold the slicer's
    offset and its hysteresis at the speed env moved in this run, so a slow
    slicer reads as a higher set level. samples is a list of (time, bit).
    The 1 bits' margin is difference minus the set level, the 0 bits' the
    release level minus difference; each is the least over its bits.
    """
    time, (difference, output) = _record(time, difference, output)
    instants = switch_instants(time, output, level)
    sets = [float(np.interp(t, time, difference)) for t, rising in instants if rising]
    releases = [float(np.interp(t, time, difference)) for t, rising in instants if not rising]
    if not sets or not releases:
        raise MeasureError("the slicer did not both rise and fall in the record")
    ones = [t for t, bit in samples if bit == "1"]
    zeros = [t for t, bit in samples if bit == "0"]
    if not ones or not zeros or len(ones) + len(zeros) != len(samples):
        raise MeasureError("the samples need 1 and 0 bits and nothing else")
    if min(t for t, _ in samples) < time[0] or max(t for t, _ in samples) > time[-1]:
        raise MeasureError("a sampling instant is outside the record")
    set_level, release_level = max(sets), min(releases)
    return {
        "set": set_level,
        "release": release_level,
        "one": min(float(np.interp(t, time, difference)) - set_level for t in ones),
        "zero": min(release_level - float(np.interp(t, time, difference)) for t in zeros),
    }


def edge_delays(time, output, level, edges, within):
    """Worst delays of output's crossings of level after the input's bit edges.

    edges is a list of (time, rising): each edge must be answered by a
    crossing in its own sense within `within` seconds, and the first such
    crossing counts. Returns the largest rising and falling delays.
    """
    time, (output,) = _record(time, output)
    instants = switch_instants(time, output, level)
    worst = {True: None, False: None}
    for edge, rising in edges:
        found = [t for t, sense in instants if sense == rising and edge <= t <= edge + within]
        if not found:
            sense = "rise" if rising else "fall"
            raise MeasureError(f"no {sense} within {within:g} s of the edge at {edge:g} s")
        delay = found[0] - edge
        if worst[rising] is None or delay > worst[rising]:
            worst[rising] = delay
    if worst[True] is None or worst[False] is None:
        raise MeasureError("the edges need both senses")
    return worst[True], worst[False]
