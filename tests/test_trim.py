import pytest

from ifc import bench, trim


def test_nearest_known_answer():
    f0 = {0: 16.0e6, 1: 17.0e6, 2: 18.0e6, 3: 19.4e6, 4: 20.3e6, 5: 21.0e6}
    assert trim.nearest_code(f0, 20e6) == 4


def test_order_of_codes_does_not_matter():
    rising = {code: 15e6 * 1.034 ** code for code in range(16)}
    falling = dict(reversed(list(rising.items())))
    shuffled = {code: rising[code] for code in (7, 2, 15, 0, 9, 4, 11, 1, 13, 6, 3, 8, 14, 5, 12, 10)}
    expected = min(rising, key=lambda code: abs(rising[code] - 20e6))
    assert trim.nearest_code(rising, 20e6) == expected
    assert trim.nearest_code(falling, 20e6) == expected
    assert trim.nearest_code(shuffled, 20e6) == expected


def test_unequal_neighbours_both_orders():
    # 19.9 MHz is nearer than 20.2 MHz, whichever comes first
    assert trim.nearest_code({3: 19.9e6, 4: 20.2e6}, 20e6) == 3
    assert trim.nearest_code({4: 20.2e6, 3: 19.9e6}, 20e6) == 3
    assert trim.nearest_code({3: 19.7e6, 4: 20.1e6}, 20e6) == 4
    assert trim.nearest_code({4: 20.1e6, 3: 19.7e6}, 20e6) == 4


def test_tie_takes_lower_code():
    assert trim.nearest_code({6: 20.5e6, 5: 19.5e6}, 20e6) == 5


def test_no_codes_fails():
    with pytest.raises(ValueError):
        trim.nearest_code({}, 20e6)


def test_largest_step_with_sign():
    assert trim.largest_step({0: 10.0, 1: 10.3, 2: 10.4}) == pytest.approx(0.03)
    assert trim.largest_step({2: 10.4, 0: 10.0, 1: 10.3}) == pytest.approx(0.03)
    assert trim.largest_step({0: 10.0, 1: 9.5, 2: 9.6}) == pytest.approx(-0.05)


def ladder(code):
    return 15e6 * 1.034 ** code


@pytest.mark.parametrize("target", [14e6, 15.2e6, 18.3e6, 20e6, 21.7e6, 24.9e6, 30e6])
def test_step_search_matches_full_sweep(target):
    everything = {code: ladder(code) for code in range(16)}
    code, measured = trim.step_search(ladder, range(16), target)
    assert code == trim.nearest_code(everything, target)
    assert set(measured) <= set(range(16))


def test_step_search_visits_few_codes_near_the_middle():
    calls = []
    code, measured = trim.step_search(lambda c: calls.append(c) or ladder(c), range(16), ladder(8) * 1.01)
    assert code == 8
    assert len(calls) <= 3


def test_step_search_codes_in_any_order():
    shuffled = [9, 3, 15, 0, 7, 12, 1, 5, 14, 2, 8, 11, 4, 13, 6, 10]
    assert trim.step_search(ladder, shuffled, 19e6)[0] == trim.step_search(ladder, range(16), 19e6)[0]


def test_walk_order_steps_one_code_at_a_time():
    assert trim.walk_order(range(16), {8, 9}, 9) == [10, 11, 12, 13, 14, 15, 7, 6, 5, 4, 3, 2, 1, 0]
    assert trim.walk_order(range(16), {1, 2}, 1) == [0, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15]
    assert trim.walk_order(range(16), {13, 14, 15}, 14) == list(range(12, -1, -1))
    assert trim.walk_order(range(4), {0, 1, 2, 3}, 2) == []


def test_step_search_rejects_a_falling_ladder():
    with pytest.raises(ValueError):
        trim.step_search(lambda code: 30e6 - code * 1e6, range(16), 10e6)


class Listing:
    """Stands in for an ngspice session: answers `setplot` with `plots` and
    anything else with `text`."""

    def __init__(self, plots, text):
        self.plots, self.text = plots, text

    def run(self, commands):
        return self.plots if commands == ["setplot"] else self.text


PLOTS = "List of plots available:\n\nCurrent ac1\t* bench (AC Analysis)\n\top1\t* bench (AC Operating Point)\n"


def test_kept_operating_point_is_read_by_name():
    text = "xdut.vc = 1.1957e+00\nm.xdut.x1.m#body = 0.0\nxdut.xcore.ap = 1.08\n"
    op = bench.operating_point(Listing(PLOTS, text))
    assert op == {"xdut.vc": 1.1957, "xdut.xcore.ap": 1.08}


@pytest.mark.parametrize("plots, text", [
    ("List of plots available:\n\nCurrent ac1\t* bench (AC Analysis)\n", "xdut.vc = 1.2\n"),
    (PLOTS, "xdut.vc = 1.2x\n"),
])
def test_a_missing_or_garbled_operating_point_fails(plots, text):
    with pytest.raises(bench.BenchError):
        bench.operating_point(Listing(plots, text))


def test_internal_nodes_kept_without_branch_currents():
    text = "xdut.vc = 1.2\nxdut.xseq.x2.a_206_47# = 1.8\nvdd#branch = -1e-3\n"
    op = bench.operating_point(Listing(PLOTS, text), internal=True)
    assert op == {"xdut.vc": 1.2, "xdut.xseq.x2.a_206_47#": 1.8}


EXPANDED = """\t* bench

 10857 : vdd vdd 0 dc 1.8
  3128 : m.xbg_out.msky130_fd_pr__pfet_01v8 ibias bgd vbg vbg xbg_out:pshort_model l= 2 w= 4
  3128 : m.xdut.xseq.x2.x1.msky130_fd_pr__nfet_01v8 xdut.xseq.x2.a_206_47# a 0 0 x:nshort l= 0.15
 10870 : rtrim0 trim0_src trim0 1k
"""


def test_mosfets_from_the_expanded_listing():
    assert bench.mosfets(EXPANDED) == [
        ("m.xbg_out.msky130_fd_pr__pfet_01v8", "ibias", "bgd", "vbg", "vbg"),
        ("m.xdut.xseq.x2.x1.msky130_fd_pr__nfet_01v8", "xdut.xseq.x2.a_206_47#", "a", "0", "0")]
    with pytest.raises(bench.BenchError):
        bench.mosfets(" 10857 : vdd vdd 0 dc 1.8\n")


def test_guesses_are_terminal_differences_and_written_when_they_move():
    devices = bench.mosfets(EXPANDED)
    voltages = {"ibias": 0.8, "bgd": 0.4, "vbg": 1.8, "xdut.xseq.x2.a_206_47#": 1.8, "a": 0.0}
    written = {}
    commands = bench.guess_commands(devices, voltages, written)
    assert commands == ["alter @m.xbg_out.msky130_fd_pr__pfet_01v8[ic] = [ -1 -1.4 0 ]",
                        "alter @m.xdut.xseq.x2.x1.msky130_fd_pr__nfet_01v8[ic] = [ 1.8 0 0 ]"]
    # a move under the threshold is not written again, one over it is
    assert bench.guess_commands(devices, dict(voltages, ibias=0.801), written) == []
    moved = bench.guess_commands(devices, dict(voltages, a=1.8), written)
    assert moved == ["alter @m.xdut.xseq.x2.x1.msky130_fd_pr__nfet_01v8[ic] = [ 1.8 1.8 0 ]"]
    with pytest.raises(bench.BenchError):
        bench.guess_commands(devices, {"ibias": 0.8}, {})


def test_set_code_ramps_only_from_a_code_before():
    steady = bench.set_code(5)
    assert "alter @vtrim0[dc] = 1.8" in steady and "alter @vtrim1[dc] = 0.0" in steady
    assert f"alter @vtrim0[pwl] = [ 0 1.8 {bench.SWITCH_EDGE:g} 1.8 ]" in steady
    ramp = bench.set_code(8, before=7)
    assert f"alter @vtrim0[pwl] = [ 0 1.8 {bench.SWITCH_EDGE:g} 0 ]" in ramp
    assert f"alter @vtrim3[pwl] = [ 0 0 {bench.SWITCH_EDGE:g} 1.8 ]" in ramp
    assert "alter @vtrim3[dc] = 1.8" in ramp


class Recorder:
    """Stands in for an ngspice session: keeps the commands, writes the
    expanded listing and a transient's wrdata files as ngspice would."""

    def __init__(self, folder, final):
        self.folder, self.final, self.commands = folder, final, []
        self.gmin_steppings = 0

    def run(self, commands):
        self.commands += commands
        for command in commands:
            words = command.split()
            if words[:2] == ["listing", "expand"]:
                (self.folder / words[-1]).write_text(EXPANDED)
            if words[0] == "wrdata":
                nodes = sorted(self.final)
                rows = [[0.0] + [0.0] * len(nodes),
                        [bench.SWITCH_STOP] + [self.final[node] for node in nodes]]
                (self.folder / words[1]).write_text(
                    " ".join(["time"] + nodes) + "\n"
                    + "".join(" ".join(f"{value:g}" for value in row) + "\n" for row in rows))
        return ""


def test_switch_ramps_the_code_and_guesses_from_the_last_point(tmp_path):
    final = {"ibias": 0.8, "bgd": 0.4, "vbg": 1.8, "xdut.xseq.x2.a_206_47#": 0.0, "a": 1.8}
    session = Recorder(tmp_path, final)
    guesses = bench.Guesses(session, {"dir": tmp_path})
    guesses.switch(7)
    assert not any(command.startswith("tran") for command in session.commands)
    with pytest.raises(bench.BenchError):
        guesses.switch(8)
    guesses.take(dict(final, a=0.0))
    session.commands.clear()
    guesses.switch(8)
    tran = next(i for i, c in enumerate(session.commands) if c.startswith("tran"))
    assert f"alter @vtrim3[pwl] = [ 0 0 {bench.SWITCH_EDGE:g} 1.8 ]" in session.commands[:tran]
    after = session.commands[tran:]
    assert "alter @m.xdut.xseq.x2.x1.msky130_fd_pr__nfet_01v8[ic] = [ 0 1.8 0 ]" in after
    assert not any("xbg_out" in command for command in after)
    assert "alter @vtrim3[pwl] = [ 0 1.8 " + f"{bench.SWITCH_EDGE:g} 1.8 ]" in after
    assert guesses.code == 8


def test_switch_fails_on_a_cut_transient(tmp_path):
    final = {"ibias": 0.8, "bgd": 0.4, "vbg": 1.8, "xdut.xseq.x2.a_206_47#": 0.0, "a": 1.8}
    session = Recorder(tmp_path, final)
    guesses = bench.Guesses(session, {"dir": tmp_path})
    guesses.switch(7)
    guesses.take(final)
    session.final = None

    def cut(commands):
        for command in commands:
            if command.startswith("wrdata"):
                names = " ".join(sorted(final))
                (tmp_path / command.split()[1]).write_text(
                    f"time {names}\n0 0 0 0 0 0\n1e-9 1 1 1 1 1\n")
        return ""

    session.run = cut
    with pytest.raises(bench.measure.MeasureError):
        guesses.switch(8)
