import pytest

from ifc import amplitudes, plots


def write_runs(folder, lines):
    for gain, levels in amplitudes.AMPLITUDES.items():
        for vpp in levels:
            name = amplitudes.bench_name(gain, vpp)
            text = lines.get(name, f"{name} tt: bit_errors=0, pulse_error_us=-{vpp:g}, pulse_error_max_us={vpp:g}")
            (folder / f"{name}.log").write_text(text + "\nNot a sign-off.\n")


def test_pulse_points_read_each_run(tmp_path):
    lost = amplitudes.bench_name("normal", 0.01)
    short = amplitudes.bench_name("reduced", 0.1)
    write_runs(tmp_path, {
        lost: f"{lost} tt: the command exited with 1: pulses: 0 pulses for 4 runs of 1 bits; see log",
        short: f"{short} tt: the command exited with 1: pulses: 3 pulses for 4 runs of 1 bits; see log",
    })
    points = {(gain, vpp): error for gain, vpp, error in plots.pulse_points(tmp_path)}
    assert points[("normal", 0.01)] is None
    assert points[("reduced", 0.1)] is None
    assert points[("normal", 1.0)] == pytest.approx(-1e-6)
    assert points[("normal", 0.3)] == pytest.approx(-0.3e-6)


@pytest.mark.parametrize("case", ["missing", "crash", "ten pulses"])
def test_a_missing_or_unread_run_fails(tmp_path, case):
    name = amplitudes.bench_name("normal", 0.3)
    lines = {"crash": f"{name} tt: the command exited with 1: Traceback",
             "ten pulses": f"{name} tt: exited with 1: pulses: 10 pulses for 4 runs of 1 bits"}
    write_runs(tmp_path, {name: lines[case]} if case in lines else {})
    if case == "missing":
        (tmp_path / f"{name}.log").unlink()
    with pytest.raises((FileNotFoundError, ValueError)):
        plots.pulse_points(tmp_path)
