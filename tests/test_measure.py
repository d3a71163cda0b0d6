import math
from pathlib import Path

import numpy as np
import pytest

from ifc import measure

CASES = Path(__file__).parent / "cases"
FREQ = np.logspace(6, 8, 801)
# the sweeps of the files in tests/cases
CASE_AC = measure.Sweep("dec", 200, 1e6, 1e8)
CASE_NOISE = measure.Sweep("lin", 301, 10e6, 40e6)


def biquad(freq, f0=20e6, q=5.0, gain=1.0, pole=None):
    s = 1j * freq / f0
    response = gain * (s / q) / (s * s + s / q + 1)
    if pole:
        response = response / (1 + 1j * freq / pole)
    return response


def rejection(freq, f0, q, at):
    # |H| of the ideal bandpass in dB below its centre
    x = at / f0
    return -20 * math.log10((x / q) / math.hypot(1 - x * x, x / q))


@pytest.mark.parametrize("q", [2.5, 5.0, 10.0])
def test_q_known_answer(q):
    figures = measure.bandpass(FREQ, biquad(FREQ, q=q))
    assert figures["q"] == pytest.approx(q, rel=0.01)
    assert figures["f0_hz"] == pytest.approx(20e6, rel=0.002)


def test_f0_gain_and_rejection_known_answer():
    figures = measure.bandpass(FREQ, biquad(FREQ, f0=19e6, gain=0.8))
    assert figures["f0_hz"] == pytest.approx(19e6, rel=0.002)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(0.8), abs=0.02)
    assert figures["rej10_db"] == pytest.approx(rejection(FREQ, 19e6, 5, 10e6), abs=0.05)
    assert figures["rej40_db"] == pytest.approx(rejection(FREQ, 19e6, 5, 40e6), abs=0.05)


def test_band_edges_in_order():
    figures = measure.bandpass(FREQ, biquad(FREQ))
    assert figures["f_low_hz"] < figures["f0_hz"] < figures["f_high_hz"]
    # for the ideal bandpass the edges are geometric about f0
    assert figures["f_low_hz"] * figures["f_high_hz"] == pytest.approx(20e6 ** 2, rel=0.005)
    assert figures["f_high_hz"] - figures["f_low_hz"] == pytest.approx(4e6, rel=0.01)


def test_skewed_response_keeps_sides_apart():
    # a real pole at 30 MHz takes more from 40 MHz than from 10 MHz
    response = biquad(FREQ, pole=30e6)
    figures = measure.bandpass(FREQ, response)
    gain = lambda f: 20 * math.log10(abs(np.interp(f, FREQ, np.abs(response))))
    assert figures["rej40_db"] > figures["rej10_db"] + 1.5
    assert figures["rej40_db"] == pytest.approx(figures["gain_db"] - gain(40e6), abs=0.05)
    assert figures["rej10_db"] == pytest.approx(figures["gain_db"] - gain(10e6), abs=0.05)


def test_clean_file_reads():
    freq, response = measure.read_ac(CASES / "ac_clean.txt", CASE_AC)
    figures = measure.bandpass(freq, response)
    assert figures["f0_hz"] == pytest.approx(20e6, rel=0.003)
    assert figures["q"] == pytest.approx(5.0, rel=0.02)


def test_truncated_file_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_ac(CASES / "ac_truncated.txt", CASE_AC)


def test_garbled_file_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_ac(CASES / "ac_garbled.txt", CASE_AC)


def test_short_sweep_fails(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text("1e6 0.1 0.0\n2e6 0.2 0.0\n")
    with pytest.raises(measure.MeasureError):
        measure.read_ac(path, measure.Sweep("lin", 2, 1e6, 3e6))
    with pytest.raises(measure.MeasureError):
        measure.read_ac(path, CASE_AC)


def test_sweep_cut_before_peak_fails():
    freq = FREQ[FREQ < 15e6]
    with pytest.raises(measure.MeasureError):
        measure.bandpass(freq, biquad(freq))


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        measure.read_ac(tmp_path / "none.txt", CASE_AC)


def test_white_noise_known_answer():
    freq = np.linspace(10e6, 40e6, 301)
    density = np.full_like(freq, 100e-9)
    # 100 nV/rtHz over 30 MHz
    assert measure.integrated_noise(freq, density) == pytest.approx(547.7e-6, rel=1e-3)


def test_noise_slope_known_answer():
    freq = np.linspace(10e6, 40e6, 3001)
    density = 1e-7 * freq / 10e6
    # the integral of f squared, not of f: a density integrated as power
    expected = 1e-7 / 10e6 * math.sqrt((40e6 ** 3 - 10e6 ** 3) / 3)
    assert measure.integrated_noise(freq, density) == pytest.approx(expected, rel=1e-4)


def test_negative_noise_density_fails():
    freq = np.linspace(10e6, 40e6, 11)
    density = np.full_like(freq, 1e-7)
    density[5] = -1e-9
    with pytest.raises(measure.MeasureError):
        measure.integrated_noise(freq, density)


def test_noise_file_with_three_columns_fails(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("".join(f"{1e7 + k * 1e6:g} 1e-7 0\n" for k in range(20)))
    with pytest.raises(measure.MeasureError):
        measure.read_noise(path, measure.Sweep("lin", 20, 10e6, 29e6))


def test_ngspice_decade_grid():
    # the ac bench's sweep: 171 points from 7 MHz, the last at 49.56 MHz
    freq = measure.Sweep("dec", 200, 7e6, 50e6).frequencies()
    assert len(freq) == 171
    assert freq[-1] == pytest.approx(4.9556204907e7, rel=1e-9)
    assert len(CASE_AC.frequencies()) == 401


@pytest.mark.parametrize("name", ["ac_cut_at_row.txt", "ac_bad_first_row.txt"])
def test_damaged_ac_case_fails(name):
    with pytest.raises(measure.MeasureError):
        measure.read_ac(CASES / name, CASE_AC)


def test_clean_noise_case_reads():
    total = measure.integrated_noise(*measure.read_noise(CASES / "noise_clean.txt", CASE_NOISE))
    assert total == pytest.approx(547.7e-6, rel=1e-3)


@pytest.mark.parametrize("name", ["noise_cut_at_row.txt", "noise_bad_first_row.txt"])
def test_damaged_noise_case_fails(name):
    with pytest.raises(measure.MeasureError):
        measure.read_noise(CASES / name, CASE_NOISE)


def test_file_of_another_sweep_fails():
    # right count, wrong frequencies
    with pytest.raises(measure.MeasureError):
        measure.read_ac(CASES / "ac_clean.txt", measure.Sweep("dec", 200, 1.1e6, 1.1e8))


def test_final_point_of_a_transient(tmp_path):
    path = tmp_path / "switch.txt"
    path.write_text("time b a time\n0 2.0 1.0 0\n1e-9 2.1 1.1 1e-9\n2e-9 2.2 1.2 2e-9\n")
    assert measure.read_final_point(path, ["a", "b"], 2e-9) == {"a": 1.2, "b": 2.2}


@pytest.mark.parametrize("text", [
    "time a b\n0 1.0 2.0\n1e-9 1.1 2.1\n",          # stops short
    "time a b\n0 1.0 2.0\n2e-9 1.1\n",              # a row cut
    "time a b\n0 1.0 2.0\n2e-9 1.1 nan\n",          # not finite
    "time a b\n2e-9 1.0 2.0\n",                      # one point
    "time a b\n1e-9 1.0 2.0\n0 1 1\n2e-9 1.1 2.1\n",  # time going back
    "time a b\n0 1.0 2.0\n2e-9 1.1 2.x\n",          # garbled
    "time a c\n0 1.0 2.0\n2e-9 1.1 2.1\n",          # a column missing
    "0 1.0 2.0\n2e-9 1.1 2.1\n",                     # no header
    "",
])
def test_a_bad_transient_record_fails(tmp_path, text):
    path = tmp_path / "switch.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_final_point(path, ["a", "b"], 2e-9)


# ook margins and DATA delays
OOK_TIME = np.linspace(0, 4e-6, 4001)


def ook_record(set_at=0.006, release_at=-0.004, one=0.012, zero=-0.009):
    """A difference that ramps to `one` in bits 1 and 2 (of 0110) and back to
    `zero`, and a slicer output that switches where it passes set_at and release_at."""
    key = np.where((OOK_TIME >= 1e-6) & (OOK_TIME < 3e-6), 1.0, 0.0)
    difference = zero + (one - zero) * np.convolve(key, np.ones(200) / 200)[:len(key)]
    output = np.zeros_like(difference)
    state = 0.0
    for index, value in enumerate(difference):
        if state == 0.0 and value > set_at:
            state = 1.8
        elif state == 1.8 and value < release_at:
            state = 0.0
        output[index] = state
    return difference, output


SAMPLES = [(0.75e-6, "0"), (1.75e-6, "1"), (2.75e-6, "1"), (3.75e-6, "0")]


def test_ook_margins_known_answer():
    difference, output = ook_record()
    margins = measure.ook_margins(OOK_TIME, difference, output, 0.9, SAMPLES)
    assert margins["set"] == pytest.approx(0.006, abs=2e-4)
    assert margins["release"] == pytest.approx(-0.004, abs=2e-4)
    assert margins["one"] == pytest.approx(0.012 - 0.006, abs=2e-4)
    assert margins["zero"] == pytest.approx(-0.004 + 0.009, abs=2e-4)


def test_ook_margin_signs():
    # a set level above the 1 bits' level gives a negative margin
    difference, output = ook_record(set_at=0.006, one=0.012)
    low = difference.copy()
    low[(OOK_TIME > 2.5e-6) & (OOK_TIME < 3e-6)] = 0.002
    margins = measure.ook_margins(OOK_TIME, low, output, 0.9, SAMPLES)
    assert margins["one"] == pytest.approx(0.002 - 0.006, abs=2e-4)
    assert margins["zero"] > 0


@pytest.mark.parametrize("order", [1, -1])
def test_ook_margins_take_the_worst_bit(order):
    difference, output = ook_record()
    # the two 1 bits at unequal levels, in both orders
    levels = [0.010, 0.015][::order]
    difference[(OOK_TIME > 1.5e-6) & (OOK_TIME < 2e-6)] = levels[0]
    difference[(OOK_TIME > 2.5e-6) & (OOK_TIME < 3e-6)] = levels[1]
    margins = measure.ook_margins(OOK_TIME, difference, output, 0.9, SAMPLES)
    assert margins["one"] == pytest.approx(0.010 - 0.006, abs=2e-4)


@pytest.mark.parametrize("order", [1, -1])
def test_ook_margins_take_the_highest_set_level(order):
    # two pulses that set the slicer at 5 and 8 mV, in both orders
    time = np.linspace(0, 6e-6, 6001)
    sets = [0.005, 0.008][::order]
    difference = np.full_like(time, -0.01)
    output = np.zeros_like(time)
    for start, set_at in zip((1e-6, 3.5e-6), sets):
        pulse = (time >= start) & (time < start + 1e-6)
        difference[pulse] = 0.02
        output[(time >= start + 0.2e-6) & (time < start + 1.1e-6)] = 1.8
        difference[(time >= start + 0.19e-6) & (time < start + 0.21e-6)] = set_at
    samples = [(0.5e-6, "0"), (1.6e-6, "1"), (3e-6, "0"), (4.1e-6, "1")]
    margins = measure.ook_margins(time, difference, output, 0.9, samples)
    assert margins["set"] == pytest.approx(0.008, abs=1e-6)
    assert margins["one"] == pytest.approx(0.02 - 0.008, abs=1e-6)


def test_ook_margins_fail_without_switching():
    difference, _ = ook_record()
    with pytest.raises(measure.MeasureError):
        measure.ook_margins(OOK_TIME, difference, np.zeros_like(difference), 0.9, SAMPLES)


@pytest.mark.parametrize("samples", [[], [(1.75e-6, "1")], [(0.75e-6, "0"), (1.75e-6, "x")],
                                     [(0.75e-6, "0"), (5e-6, "1")]])
def test_ook_margins_fail_on_bad_samples(samples):
    difference, output = ook_record()
    with pytest.raises(measure.MeasureError):
        measure.ook_margins(OOK_TIME, difference, output, 0.9, samples)


def test_ook_margins_fail_on_garbled_record():
    difference, output = ook_record()
    difference[100] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.ook_margins(OOK_TIME, difference, output, 0.9, SAMPLES)
    with pytest.raises(measure.MeasureError):
        measure.ook_margins(OOK_TIME, difference[:-1], output, 0.9, SAMPLES)


def data_record(rises, falls):
    output = np.zeros_like(OOK_TIME)
    for rise, fall in zip(rises, falls):
        output[(OOK_TIME >= rise) & (OOK_TIME < fall)] = 1.8
    return output


def test_edge_delays_known_answer():
    output = data_record([1.15e-6], [3.25e-6])
    rise, fall = measure.edge_delays(OOK_TIME, output, 0.9, [(1e-6, True), (3e-6, False)], 0.8e-6)
    assert rise == pytest.approx(0.15e-6, abs=2e-9)
    assert fall == pytest.approx(0.25e-6, abs=2e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_edge_delays_take_the_worst(order):
    delays = [0.1e-6, 0.3e-6][::order]
    output = data_record([0.5e-6 + delays[0], 2.5e-6 + delays[1]], [1.7e-6, 3.6e-6])
    edges = [(0.5e-6, True), (1.5e-6, False), (2.5e-6, True), (3.5e-6, False)]
    rise, fall = measure.edge_delays(OOK_TIME, output, 0.9, edges, 0.8e-6)
    assert rise == pytest.approx(0.3e-6, abs=2e-9)
    assert fall == pytest.approx(0.2e-6, abs=2e-9)


def test_edge_delays_fail_on_a_missing_or_swapped_edge():
    output = data_record([1.15e-6], [3.25e-6])
    with pytest.raises(measure.MeasureError):
        measure.edge_delays(OOK_TIME, output, 0.9, [(1e-6, False), (3e-6, True)], 0.8e-6)
    with pytest.raises(measure.MeasureError):
        measure.edge_delays(OOK_TIME, output, 0.9, [(1e-6, True), (3e-6, False)], 0.1e-6)
    with pytest.raises(measure.MeasureError):
        measure.edge_delays(OOK_TIME, np.zeros_like(OOK_TIME), 0.9, [(1e-6, True)], 0.8e-6)


def test_window_mean_known_answer():
    time = np.linspace(0, 1e-6, 1001)
    ramp = 2 * time / 1e-6
    # the mean of a ramp from 0.5 to 1.5 over the window, and of a constant
    assert measure.window_mean(time, ramp, 0.25e-6, 0.75e-6) == pytest.approx(1.0, rel=1e-9)
    assert measure.window_mean(time, np.full_like(time, 0.3), 0.1e-6, 0.2e-6) == pytest.approx(0.3)


def test_window_mean_weights_by_time():
    # unequal steps: the level held longer counts longer
    time = np.array([0.0, 0.1, 0.2, 1.0])
    level = np.array([0.0, 0.0, 1.0, 1.0])
    assert measure.window_mean(time, level, 0.0, 1.0) == pytest.approx(0.85)


@pytest.mark.parametrize("start, stop", [(-0.1, 0.5), (0.5, 1.1), (0.6, 0.4)])
def test_window_mean_fails_outside_the_record(start, stop):
    time = np.linspace(0, 1, 11)
    with pytest.raises(measure.MeasureError):
        measure.window_mean(time, time, start, stop)
