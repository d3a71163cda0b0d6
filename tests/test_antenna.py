import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import antenna  # noqa: E402

FEEDBACK = """box 196 12480 596 12580
feedback add "device missing 1 terminal;
 connecting remainder to node a_0_50#" pale
box 7916 12330 8016 12780
feedback add "Antenna error at plane metal2
" pale
"""


def log(count):
    return f"Running antenna checks.\nantennacheck finished.\n{antenna.DONE} {count}\n"


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    path = tmp_path_factory.mktemp("gds") / "ifc_gmc.gds"
    subprocess.run([sys.executable, str(ROOT / "layout/core.py"), "--out", str(path)], check=True)
    return path


def test_array_passes_at_the_kit_ratios_and_at_half(gds, tmp_path):
    for scale in (1.0, 0.5):
        errors, _ = antenna.run(gds, "ifc_gmc", scale, tmp_path)
        assert errors == [], f"antenna errors at {scale} of the kit's ratios: {errors[:5]}"


def test_a_small_limit_is_caught(gds, tmp_path):
    # vc's met1 tracks reach a ratio near 49, so a limit of 25 must fail
    errors, printed = antenna.run(gds, "ifc_gmc", 0.0625, tmp_path)
    assert errors and all(plane for plane, _, _ in errors)
    assert any(plane == "metal1" and value > limit for plane, value, limit in printed)


def test_feedback_parses():
    errors = antenna.parse(log(2), FEEDBACK)
    assert errors == [("metal2", pytest.approx(39.83), pytest.approx(62.775))]


@pytest.mark.parametrize("text", ["", "Running antenna checks.\n", log(2).replace(antenna.DONE, "DONE")])
def test_unfinished_run_fails(text):
    with pytest.raises(antenna.AntennaError):
        antenna.parse(text, FEEDBACK)


def test_lost_feedback_fails():
    with pytest.raises(antenna.AntennaError):
        antenna.parse(log(3), FEEDBACK)


def test_unknown_feedback_fails():
    garbled = FEEDBACK.replace("Antenna error at plane metal2", "Antenna rule mangled")
    with pytest.raises(antenna.AntennaError):
        antenna.parse(log(2), garbled)


def test_scaled_tech():
    text = " antenna poly sidewall 50 none\n antenna m1,m2,m3 sidewall 400 2200 400\n"
    assert antenna.scaled_tech(text, 0.5).split("\n")[:2] == [
        " antenna poly sidewall 25 none", " antenna m1,m2,m3 sidewall 200 2200 400"]
    with pytest.raises(antenna.AntennaError):
        antenna.scaled_tech("tech\n  sky130A\nend\n", 0.5)


def test_missing_magic_fails(gds, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(antenna.AntennaError):
        antenna.run(gds, "ifc_gmc", 1.0, tmp_path)
