import math

import numpy as np
import pytest

from ifc import pulses
from ifc.measure import MeasureError

BIT = 1e-6


def record(edges, stop=10e-6, step=10e-9):
    """A 0 to 1.8 V square wave, high between each (rise, fall) pair."""
    time = np.arange(0, stop + step / 2, step)
    signal = np.zeros_like(time)
    for rise, fall in edges:
        signal[(time >= rise) & (time < fall)] = 1.8
    return time, signal


def test_runs_of_ones_known_answer():
    runs = np.array(pulses.runs_of_ones("1010011010", BIT, 0.5e-6))
    assert runs == pytest.approx(np.array([(0.5e-6, 1.5e-6), (2.5e-6, 3.5e-6), (5.5e-6, 7.5e-6),
                                           (8.5e-6, 9.5e-6)]))
    assert np.array(pulses.runs_of_ones("0111", BIT, 0)) == pytest.approx(np.array([(1e-6, 4e-6)]))


def test_runs_of_ones_garbled_pattern_fails():
    for pattern in ("", "10a1", "1 0"):
        with pytest.raises(MeasureError):
            pulses.runs_of_ones(pattern, BIT, 0)


def test_pulses_known_answer():
    time, signal = record([(1.2e-6, 2.5e-6), (4e-6, 7.3e-6)])
    found = pulses.pulses(time, signal, 0.9, 0.5e-6, 9e-6)
    assert len(found) == 2
    # each edge is a step between two samples, so the crossing falls halfway
    assert found[0] == pytest.approx((1.195e-6, 2.495e-6), abs=1e-12)
    assert found[1] == pytest.approx((3.995e-6, 7.295e-6), abs=1e-12)


def test_width_errors_sign_and_size():
    runs = [(1e-6, 2e-6), (4e-6, 6e-6)]
    # the first pulse 0.3 us long, the second 0.1 us short
    time, signal = record([(1.2e-6, 2.5e-6), (4.3e-6, 6.2e-6)])
    errors = pulses.width_errors(pulses.pulses(time, signal, 0.9, 0.5e-6, 9e-6), runs)
    assert errors == pytest.approx([0.3e-6, -0.1e-6], abs=1e-12)


def test_worst_keeps_the_sign_in_either_order():
    assert pulses.worst([0.1e-6, -0.4e-6, 0.3e-6]) == pytest.approx(-0.4e-6)
    assert pulses.worst([0.3e-6, -0.4e-6, 0.1e-6][::-1]) == pytest.approx(-0.4e-6)
    assert pulses.worst([0.5e-6, -0.2e-6]) == pytest.approx(0.5e-6)
    assert pulses.worst([-0.2e-6, 0.5e-6]) == pytest.approx(0.5e-6)
    with pytest.raises(MeasureError):
        pulses.worst([])


def test_missing_or_extra_pulse_fails():
    runs = [(1e-6, 2e-6), (4e-6, 5e-6)]
    time, signal = record([(1.2e-6, 2.3e-6)])
    with pytest.raises(MeasureError):
        pulses.width_errors(pulses.pulses(time, signal, 0.9, 0.5e-6, 9e-6), runs)
    time, signal = record([(1.2e-6, 2.3e-6), (3e-6, 3.2e-6), (4.2e-6, 5.3e-6)])
    with pytest.raises(MeasureError):
        pulses.width_errors(pulses.pulses(time, signal, 0.9, 0.5e-6, 9e-6), runs)


def test_pulse_outside_its_run_fails():
    # a pulse that rises before its run, one that rises after it
    runs = [(2e-6, 3e-6)]
    for edges in ([(1.5e-6, 3.2e-6)], [(3.1e-6, 3.5e-6)]):
        time, signal = record(edges)
        with pytest.raises(MeasureError):
            pulses.width_errors(pulses.pulses(time, signal, 0.9, 0.5e-6, 9e-6), runs)


def test_high_at_a_window_end_fails():
    time, signal = record([(1.2e-6, 9.5e-6)])
    with pytest.raises(MeasureError):
        pulses.pulses(time, signal, 0.9, 0.5e-6, 9e-6)
    time, signal = record([(0, 1.5e-6)])
    with pytest.raises(MeasureError):
        pulses.pulses(time, signal, 0.9, 0.5e-6, 9e-6)


def test_inverted_signal_fails():
    time, signal = record([(1.2e-6, 2.5e-6)])
    with pytest.raises(MeasureError):
        pulses.pulses(time, 1.8 - signal, 0.9, 0.5e-6, 9e-6)


def test_garbled_record_fails():
    time, signal = record([(1.2e-6, 2.5e-6)])
    bad = signal.copy()
    bad[40] = math.nan
    with pytest.raises(MeasureError):
        pulses.pulses(time, bad, 0.9, 0.5e-6, 9e-6)
    with pytest.raises(MeasureError):
        pulses.pulses(time[::-1], signal, 0.9, 0.5e-6, 9e-6)
    with pytest.raises(MeasureError):
        pulses.pulses(time[:100], signal, 0.9, 0.5e-6, 9e-6)
    with pytest.raises(MeasureError):
        pulses.pulses(time[:100], signal[:100], 0.9, 0.5e-6, 9e-6)
