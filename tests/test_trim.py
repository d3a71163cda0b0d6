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


def test_nodesets_leave_out_the_sequencer_and_deep_nets():
    op = {f"xdut.n{k}": 1.0 for k in range(10)}
    op.update({"xdut.xseq.a": 1.8, "xdut.sel3": 1.8, "trim0": 0.0, "xdut.xcore.xtune.xerr.o1": 1.0,
               "xdut.xcore.vc": 1.2, "inp": 0.9})
    nets = bench.upper_nets(op)
    assert set(nets) == {f"xdut.n{k}" for k in range(10)} | {"xdut.xcore.vc"}
    with pytest.raises(bench.BenchError):
        bench.upper_nets({"xdut.vc": 1.2})
