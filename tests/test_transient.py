import math

import numpy as np
import pytest

from ifc import measure


def ramp_record():
    time = np.linspace(0, 10e-9, 11)
    return time, time / 10e-9 * 1.8


def test_crossing_known_answer():
    time, signal = ramp_record()
    # falls through 0.9 V halfway between samples, at 5.25 ns
    assert measure.crossing(time, signal, 0.945) == pytest.approx(5.25e-9, rel=1e-9)


def test_crossing_sense_and_after():
    time = np.arange(0, 40e-9, 1e-9)
    square = np.where((time % 20e-9) < 10e-9, 1.8, 0.0)
    first_fall = measure.crossing(time, square, 0.9, rising=False)
    assert first_fall == pytest.approx(9.5e-9, abs=1e-12)
    assert measure.crossing(time, square, 0.9, rising=True) == pytest.approx(19.5e-9, abs=1e-12)
    assert measure.crossing(time, square, 0.9, rising=False, after=10e-9) == pytest.approx(
        29.5e-9, abs=1e-12)


def test_crossing_missing_edge_fails():
    time, signal = ramp_record()
    with pytest.raises(measure.MeasureError):
        measure.crossing(time, signal, 0.9, rising=False)
    with pytest.raises(measure.MeasureError):
        measure.crossing(time, signal, 2.5)


def test_crossing_garbled_input_fails():
    time, signal = ramp_record()
    bad = signal.copy()
    bad[4] = math.nan
    with pytest.raises(measure.MeasureError):
        measure.crossing(time, bad, 0.9)
    with pytest.raises(measure.MeasureError):
        measure.crossing(time[::-1], signal, 0.9)
    with pytest.raises(measure.MeasureError):
        measure.crossing(time[:5], signal, 0.9)


def test_largest_difference_known_answer():
    coarse = np.linspace(0, 1e-6, 201)
    fine = np.linspace(0, 1e-6, 401)
    wave = lambda t: 0.1 * np.sin(2 * math.pi * 1e6 * t)
    shifted = lambda t: wave(t) + 2e-3 * (t > 0.5e-6)
    difference = measure.largest_difference(coarse, wave(coarse), fine, shifted(fine), 0, 1e-6)
    assert difference == pytest.approx(2e-3, rel=0.05)
    same = measure.largest_difference(coarse, wave(coarse), fine, wave(fine), 0.1e-6, 0.9e-6)
    assert same < 2e-3 / 2


def test_largest_difference_outside_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.MeasureError):
        measure.largest_difference(time, time, time, time, 0, 2e-6)


def pwl_points(text):
    values = [float(v) for v in text[text.index("(") + 1:text.rindex(")")].split()]
    return np.array(values[0::2]), np.array(values[1::2])


@pytest.mark.parametrize("widths", [[10e-9], [1e-6], [10e-9, 1e-6]])
def test_pd_pulses_have_their_widths_at_half_supply(widths):
    from ifc import bench
    pd, clock, release = bench.pulse_sources(1.8, widths)
    time, level = pwl_points(pd)
    assert np.all(np.diff(time) > 0)
    grid = np.linspace(0, time[-1], 2_000_001)
    trace = np.interp(grid, time, level)
    found, after = [], 0.0
    for _ in widths:
        rise = measure.crossing(grid, trace, 0.9, rising=True, after=after)
        after = measure.crossing(grid, trace, 0.9, rising=False, after=rise)
        found.append(after - rise)
    assert found == pytest.approx(widths, abs=2e-12)
    assert after == pytest.approx(release, abs=2e-12)
    # no third pulse, and PD stays low to the end
    with pytest.raises(measure.MeasureError):
        measure.crossing(grid, trace, 0.9, rising=True, after=after)
    # CLK's first rising edge comes half a period after the last release
    clk_time, clk_level = pwl_points(clock)
    first_rise = measure.crossing(clk_time, clk_level, 0.9, rising=True)
    assert first_rise == pytest.approx(release + bench.CLK_PERIOD / 2 + bench.CLK_EDGE / 2, abs=1e-12)
