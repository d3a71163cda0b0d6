import pytest

from ifc import logic

BENCH_GOOD = """ready after PD falls: 129.0000 to 130.0000 CLK cycles over 68 releases to READY
checks = 1203
failures = 0
tb.sv:426: $finish called at 908700873 (1ps)
"""

BENCH_FAILED = """FAIL trial 0 (release 0 ps, assert 0 ps, trim 0): READY 65.0000 cycles after PD falls, not 129 to 130
FAIL trial 1 (release 31250 ps, assert 31250 ps, trim 1): READY 65.5000 cycles after PD falls, not 129 to 130
checks = 1203
failures = 2
"""

RESET_GOOD = """note clk_high, PD high 10 ns: count 0000000, release_sync 00, gated clock x
360 output bits checked in 4 copies
unknown_outputs = 0
"""

RESET_UNKNOWN = """UNKNOWN clk_high, 2 CLK cycles after PD falls: data is x
UNKNOWN clk_high, 2 CLK cycles after PD falls: ready is x
unknown_outputs = 2
"""


def test_good_outputs_parse():
    assert logic.bench_result(BENCH_GOOD) == (0, 1203, [])
    failures, checks, lines = logic.bench_result(BENCH_FAILED)
    assert (failures, checks, len(lines)) == (2, 1203, 2)
    assert logic.reset_result(RESET_GOOD) == (0, [])
    assert logic.reset_result(RESET_UNKNOWN)[0] == 2


@pytest.mark.parametrize("text", [
    BENCH_GOOD.replace("failures = 0\n", ""),                  # no figure line
    BENCH_GOOD.replace("failures = 0", "failures = "),          # no value
    BENCH_GOOD.replace("failures = 0", "failures = 0.5"),       # not a whole number
    BENCH_GOOD.replace("failures = 0", "failures = -1"),
    BENCH_GOOD.replace("failures = 0", "failures = 0x"),
    BENCH_GOOD.replace("failures = 0", "failu res = 0"),
    BENCH_GOOD + "failures = 0\n",                             # printed twice
    BENCH_GOOD.replace("checks = 1203\n", ""),
    BENCH_GOOD.replace("checks = 1203", "checks = 0"),          # ran no check
    BENCH_FAILED.replace("failures = 2", "failures = 0"),       # FAIL lines but no failures
    BENCH_GOOD.replace("failures = 0", "failures = 3"),         # failures but no FAIL line
])
def test_bad_bench_output_fails(text):
    with pytest.raises(logic.LogicError):
        logic.bench_result(text)


@pytest.mark.parametrize("text", [
    RESET_GOOD.replace("unknown_outputs = 0\n", ""),
    "reset test void: 1 copies did not start from unknown registers\n",
    RESET_GOOD.replace("unknown_outputs = 0", "unknown_outputs = nan"),
    RESET_UNKNOWN.replace("unknown_outputs = 2", "unknown_outputs = 1"),
])
def test_bad_reset_output_fails(text):
    with pytest.raises(logic.LogicError):
        logic.reset_result(text)


def test_unset_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(logic.LogicError):
        logic.environment()
