import math

import numpy as np
import pytest

from ifc import conditions
from ifc.conditions import ConditionError


# command logs

def test_log_figures_and_lines():
    text = "ook: 20 mVpp\ncpu_s = 312.5\nsent 1010011010 received 1010011010\nbit_errors = 0\n"
    run = conditions.parse_log(text)
    assert run["figures"] == {"cpu_s": 312.5, "bit_errors": 0.0}
    assert "sent 1010011010 received 1010011010" in run["lines"]
    assert "error" not in run


def test_log_without_cpu_is_a_failed_run():
    run = conditions.parse_log("trim: f0 by code (MHz) 8:19.978\nook: ngspice: timestep too small\n")
    assert run["error"] == "ook: ngspice: timestep too small"
    assert conditions.parse_log("")["error"] == "empty log"


def test_log_with_garbled_figure_fails():
    assert "unreadable" in conditions.parse_log("cpu_s = 30\nf0_mhz = 19.9x\n")["error"]


# blocking search

def test_search_steps_up_then_bisects():
    assert conditions.next_amplitude([], start=0.04) == pytest.approx(0.04)
    assert conditions.next_amplitude([(0.04, True)], start=0.04) == pytest.approx(0.08)
    assert conditions.next_amplitude([(0.04, True), (0.08, False)]) == pytest.approx(0.04 * math.sqrt(2))


def test_search_steps_down_from_a_failure():
    assert conditions.next_amplitude([(0.04, False)]) == pytest.approx(0.02)
    assert conditions.next_amplitude([(0.04, False), (0.02, False)]) == pytest.approx(0.01)


def test_search_stops_at_resolution_or_limit():
    runs = [(0.04, True), (0.08, False), (0.0566, True), (0.0673, False)]
    assert conditions.next_amplitude(runs, resolution=1.2) is None
    assert conditions.next_amplitude(runs, resolution=1.1) == pytest.approx(math.sqrt(0.0566 * 0.0673))
    assert conditions.next_amplitude([(0.04, True)] * 2, limit=2) is None


def test_bracket_in_either_order():
    runs = [(0.05, True), (0.1, False), (0.03, True), (0.2, False)]
    assert conditions.bracket(runs) == (0.05, 0.1)
    assert conditions.bracket(list(reversed(runs))) == (0.05, 0.1)


def test_clean_above_failure_fails():
    with pytest.raises(ConditionError):
        conditions.bracket([(0.05, False), (0.1, True)])
    with pytest.raises(ConditionError):
        conditions.next_amplitude([(0.1, True), (0.05, False)])


def test_zero_amplitude_fails():
    with pytest.raises(ConditionError):
        conditions.next_amplitude([(0.0, True)])


def ook_record(received, errors, error=None):
    record = {"name": "ook_x", "figures": {"cpu_s": 300.0}, "lines": [f"sent 1010011010 received {received}"]}
    if errors is not None:
        record["figures"]["bit_errors"] = errors
    if error:
        record["error"] = error
    return record


def test_ook_verdict():
    assert conditions.ook_verdict(ook_record("1010011010", 0)) is True
    assert conditions.ook_verdict(ook_record("1111111111", 5)) is False


def test_ook_verdict_needs_a_consistent_count():
    with pytest.raises(ConditionError):
        conditions.ook_verdict(ook_record("1111111111", 0))
    with pytest.raises(ConditionError):
        conditions.ook_verdict(ook_record("1010011010", None))
    with pytest.raises(ConditionError):
        conditions.ook_verdict(ook_record("1010011010", 0, error="READY is not high"))
    with pytest.raises(ConditionError):
        conditions.ook_verdict({"name": "x", "figures": {"bit_errors": 0.0, "cpu_s": 1.0}, "lines": []})


# IBIAS

def ibias_lines(slope, nominal=20.0, scales=(1.0, 1.05, 1.1, 0.95, 0.9)):
    return [f"ibias: scale {s:g} f0 {nominal * (1 + slope * (s - 1)):.6f} MHz headroom 0.5 V" for s in scales]


def test_ibias_lines_read():
    points = conditions.parse_ibias(["trim: 8"] + ibias_lines(-0.2))
    assert points[0] == (1.0, 20.0, 0.5)
    assert points[1][1] == pytest.approx(19.8)


@pytest.mark.parametrize("line", ["ibias: scale 1.1 f0 nan MHz headroom 0.5 V",
                                  "ibias: scale 1.1 f0 19.8 MHz",
                                  "ibias: scale 1.1 f0 19.8x MHz headroom 0.5 V",
                                  "ibias: scale -1 f0 19.8 MHz headroom 0.5 V"])
def test_ibias_garbled_line_fails(line):
    with pytest.raises(ConditionError):
        conditions.parse_ibias([line])


def test_ibias_scale_twice_fails():
    with pytest.raises(ConditionError):
        conditions.parse_ibias(ibias_lines(-0.2, scales=(1.0, 1.1, 1.1)))


@pytest.mark.parametrize("slope", [-0.2, -0.4, 0.3])
def test_sensitivity_known_slope(slope):
    points = [point[:2] for point in conditions.parse_ibias(ibias_lines(slope))]
    assert conditions.sensitivity(points) == pytest.approx(slope, abs=1e-4)
    assert conditions.sensitivity(list(reversed(points))) == pytest.approx(slope, abs=1e-4)


def test_sensitivity_ignores_points_past_span():
    points = [(1.0, 20.0), (1.1, 19.6), (1.2, 15.0)]
    assert conditions.sensitivity(points) == pytest.approx(-0.2)


def test_sensitivity_without_nominal_fails():
    with pytest.raises(ConditionError):
        conditions.sensitivity([(1.1, 19.6), (0.9, 20.4)])
    with pytest.raises(ConditionError):
        conditions.sensitivity([(1.0, 20.0)])


def test_allowed_range_interpolates():
    # f0 = 20 (1 - 0.5 (s - 1)): 19 MHz at s = 1.1, 21 MHz at s = 0.9
    points = [(s, 20 * (1 - 0.5 * (s - 1))) for s in (0.8, 0.85, 0.95, 1.0, 1.05, 1.15, 1.2)]
    down, up = conditions.allowed_range(points)
    assert down == pytest.approx(0.9)
    assert up == pytest.approx(1.1)
    assert conditions.allowed_range(list(reversed(points))) == (down, up)


def test_allowed_range_uneven_sides():
    points = [(0.8, 20.6), (0.9, 20.3), (1.0, 20.0), (1.1, 19.5), (1.2, 18.5)]
    down, up = conditions.allowed_range(points)
    assert down is None
    assert up == pytest.approx(1.15)


def test_allowed_range_nominal_outside_fails():
    with pytest.raises(ConditionError):
        conditions.allowed_range([(0.9, 21.5), (1.0, 21.2), (1.1, 20.8)])


def test_drift_limits_budget():
    points = [(s, 20 * (1 - 0.3 * (s - 1)), 0.5) for s in (0.8, 0.9, 1.0, 1.1, 1.2)]
    (down, up), (budget_down, budget_up) = conditions.drift_limits(points)
    assert budget_down == pytest.approx(1 - 0.015 / 0.3)
    assert budget_up == pytest.approx(1 + 0.015 / 0.3)
    assert down == pytest.approx(1 - 0.05 / 0.3)
    assert up == pytest.approx(1 + 0.05 / 0.3)


# PD edge

NETLIST = """.subckt ifc_seq pd clk slice vdd vss
x1 pd vss vss vdd vdd n_a sky130_fd_sc_hd__inv_1
x2 pd clk vss vss vdd vdd n_gate sky130_fd_sc_hd__nor2b_1
x3 clk vss vss vdd vdd n_c sky130_fd_sc_hd__inv_1
x4 pd vss vss vdd vdd n_b sky130_fd_sc_hd__inv_1
.ends
"""


def test_release_nets():
    assert conditions.release_nets(NETLIST) == ["n_a", "n_b"]
    with pytest.raises(ConditionError):
        conditions.release_nets(NETLIST.replace(" pd vss", " clk vss"))


def ramp(time, start, fall, high=1.8):
    return np.clip(high * (1 - (time - start) / fall), 0, high)


def test_release_lag_known_answer():
    time = np.arange(0, 2e-6, 0.1e-9)
    pd = ramp(time, 0.2e-6, 1e-6)
    # inverters switching at 0.8 V and 0.85 V: past VDD/2 by 0.1 V and 0.05 V of a 1.8 V/us ramp
    first = 1.8 - ramp(time, 0.2e-6 + 1e-6 * (1 - 0.85 / 1.8), 1e-9)
    second = 1.8 - ramp(time, 0.2e-6 + 1e-6 * (1 - 0.8 / 1.8), 1e-9)
    lag, crossings = conditions.release_lag(time, pd, [first, second], 1.8)
    expected = 0.1 / 1.8e6 + 0.5e-9
    assert lag == pytest.approx(expected, abs=0.2e-9)
    assert conditions.release_lag(time, pd, [second, first], 1.8)[0] == pytest.approx(lag)
    assert crossings == 1


def test_release_lag_counts_glitches():
    time = np.arange(0, 1e-6, 1e-9)
    pd = ramp(time, 0.1e-6, 10e-9)
    output = np.where((time > 0.11e-6) & (time < 0.12e-6), 1.8, 0.0) + np.where(time > 0.13e-6, 1.8, 0.0)
    assert conditions.release_lag(time, pd, [output], 1.8)[1] == 3


def test_release_lag_without_release_fails():
    time = np.arange(0, 1e-6, 1e-9)
    pd = ramp(time, 0.1e-6, 10e-9)
    with pytest.raises(ValueError):
        conditions.release_lag(time, pd, [np.zeros_like(time)], 1.8)
    with pytest.raises(ValueError):
        conditions.release_lag(time, np.full_like(time, 1.8), [1.8 - pd], 1.8)


def test_lag_slope():
    points = [(2e-9, 0.2e-9), (1e-6, 31e-9), (200e-9, 6.36e-9)]
    slope, intercept = conditions.lag_slope(points)
    assert slope == pytest.approx(0.0308, rel=0.01)
    assert intercept == pytest.approx(0.14e-9, abs=0.1e-9)
    with pytest.raises(ConditionError):
        conditions.lag_slope([(1e-6, 31e-9)])
    with pytest.raises(ConditionError):
        conditions.lag_slope([(1e-6, 31e-9), (1e-6, 30e-9)])


# the note

def test_note_sections_in_order():
    text = conditions.replace_section("", "PD edge rate", ["pd table"])
    text = conditions.replace_section(text, "Blocking", ["blocking table"])
    assert text.startswith("# Conditions of use\n")
    assert text.index("## Blocking") < text.index("## PD edge rate")
    again = conditions.replace_section(text, "Blocking", ["new table"])
    assert "new table" in again and "blocking table" not in again and "pd table" in again
    assert again.count("## Blocking") == 1


def test_note_garbled_fails():
    with pytest.raises(ConditionError):
        conditions.replace_section("Some other file\n", "Blocking", ["x"])
    with pytest.raises(ConditionError):
        conditions.replace_section("# Conditions of use\n\n## Other\n\nx\n", "Blocking", ["x"])


def test_every_phase():
    assert conditions.every_phase({"ready_min_cycles": 129.05, "ready_max_cycles": 129.925}) \
        == pytest.approx((129.05, 130.05))
    assert conditions.every_phase({"ready_min_cycles": 129.78, "ready_max_cycles": 130.9}) \
        == pytest.approx((129.78, 130.9))


def wake_record(fall, cycles, crossings=1.0):
    figures = {"pd_cross_us": 0.2 + fall / 2e-6, "sync_high_cycles": cycles - 128, "gate_first_cycles": cycles - 127,
               "gated_edges": 128.0,
               "release_crossings": crossings, "t_ready_us": cycles * 0.0625, "ready_cycles": cycles,
               "ready_margin_us": 3.5, "cpu_s": 400.0}
    return {"name": f"wake_{fall * 1e9:g}ns", "params": {"pd_fall": fall, "kind": "wake"}, "figures": figures,
            "wall_s": 410.0}


def phase_record(fall, lag_ns, races=0):
    figures = {"release_lag_ns": lag_ns, "release_lag_low_ns": lag_ns - 0.2, "release_lag_high_ns": lag_ns + 0.2,
               "ready_min_cycles": 129 + lag_ns / 62.5 - races, "ready_max_cycles": 130 + lag_ns / 62.5 - races,
               "gate_races": float(races), "cpu_s": 30.0}
    return {"name": f"phase_{fall * 1e9:g}ns", "params": {"pd_fall": fall, "kind": "phase"}, "figures": figures,
            "wall_s": 31.0}


def pd_records():
    # 0.2 ns plus 5.5 % of the fall time: 0.31 ns at the 2 ns edge, 2 ns more at 38.4 ns
    return [phase_record(fall, 0.2 + 0.055 * fall * 1e9) for fall in conditions.PD_FALLS] \
        + [wake_record(fall, 129.5) for fall in conditions.PD_FALLS]


def test_pd_summary_limit():
    lines, complete = conditions.pd_summary(pd_records()[::-1], conditions.ROOT / "work", "tt")
    assert complete
    text = "\n".join(lines)
    assert "at a fall time of 38 ns (tt)" in text
    assert "5.50 ns per 100 ns" in text
    assert "over every CLK phase at fall times of 2 ns." in text
    assert "crossed VDD/2 once in every wake run" in text
    assert "a cycle early" not in text


def test_pd_summary_races_leave_the_line():
    records = pd_records()
    records[4] = phase_record(2e-6, 110.0, races=8)
    lines, complete = conditions.pd_summary(records, conditions.ROOT / "work", "tt")
    text = "\n".join(lines)
    assert complete
    assert "a line through 4 fall times" in text
    assert "a cycle early, at fall times of 2000 ns." in text


def test_pd_summary_failed_run():
    records = pd_records()
    records[2]["error"] = "phase-bench: the transient stopped early"
    del records[7]["figures"]["ready_cycles"]
    records[8]["figures"]["release_crossings"] = 3.0
    lines, complete = conditions.pd_summary(records, conditions.ROOT / "work", "tt")
    assert not complete
    assert any("failed: phase-bench" in line for line in lines)
    assert any("failed: no ready_cycles" in line for line in lines)
    assert "more than once at fall times of 1000 ns" in "\n".join(lines)


def test_pd_summary_missing_runs():
    lines, complete = conditions.pd_summary(pd_records()[:3], conditions.ROOT / "work", "tt")
    assert not complete


def test_bisect_lag_finds_threshold():
    threshold = 37.3e-9
    (low, high), steps = conditions.bisect_lag(lambda x: x >= threshold, -31.25e-9, 187.5e-9, 0.5e-9)
    assert low < threshold <= high
    assert high - low <= 0.5e-9
    assert steps[0] == (-31.25e-9, False) and steps[1] == (187.5e-9, True)


def test_bisect_lag_wrong_bracket_fails():
    with pytest.raises(ConditionError):
        conditions.bisect_lag(lambda x: True, -31.25e-9, 187.5e-9, 0.5e-9)
    with pytest.raises(ConditionError):
        conditions.bisect_lag(lambda x: False, -31.25e-9, 187.5e-9, 0.5e-9)


def test_flop_pins():
    text = "xreg_release_sync1 clk n_s0 n_rb vss vss vdd vdd n_s1 sky130_fd_sc_hd__dfrtp_1\n"
    assert conditions.flop_output(text, "xreg_release_sync1") == "n_s1"
    assert conditions.flop_clock(text, "xreg_release_sync1") == "clk"
    with pytest.raises(ConditionError):
        conditions.flop_output(text, "xreg_ready")


def test_rising_edges():
    time = np.arange(0, 1e-6, 1e-9)
    clock = np.where((time % 62.5e-9) < 31.25e-9, 1.8, 0.0)
    assert conditions.rising_edges(time, clock, 0.9, 100e-9, 600e-9) == 8


def blocking_record(frequency, vpp, received):
    errors = sum(a != b for a, b in zip("1010011010", received))
    record = ook_record(received, float(errors))
    record.update(name=f"ook_{vpp}", params={"interferer_hz": frequency, "interferer_vpp": vpp}, wall_s=400.0)
    return record


def test_blocking_summary_brackets():
    records = [blocking_record(10e6, 0.08, "1111111111"), blocking_record(10e6, 0.04, "1010011010"),
               blocking_record(40e6, 0.04, "1010011010"), blocking_record(40e6, 0.16, "1011011110"),
               blocking_record(40e6, 0.08, "1010011010")]
    lines, complete = conditions.blocking_summary(records, conditions.ROOT / "work")
    assert complete
    assert "| 10 MHz | 40 | 80 | 2 |" in lines
    assert "| 40 MHz | 80 | 160 | 3 |" in lines


def test_blocking_summary_incomplete():
    records = [blocking_record(10e6, 0.04, "1010011010"), blocking_record(40e6, 0.04, "1010011010")]
    records[1]["error"] = "ook: ngspice: timestep too small"
    lines, complete = conditions.blocking_summary(records, conditions.ROOT / "work")
    assert not complete
    assert "| 10 MHz | 40 | none found | 1 |" in lines
