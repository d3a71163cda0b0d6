from ifc import bench


def test_fallback_to_transient_start_is_an_error():
    lines = ["Note: Starting dynamic gmin stepping\n",
             "Warning: Dynamic gmin stepping failed\n",
             "Note: Starting true gmin stepping\n",
             "Warning: True gmin stepping failed\n",
             "Note: Starting source stepping\n",
             "Warning: source stepping failed\n",
             "Note: Transient op started\n",
             "Note: Transient op finished successfully\n"]
    assert bench.ngspice_errors(lines) == ["Warning: source stepping failed", "Note: Transient op started"]


def test_converged_gmin_stepping_is_not_an_error():
    lines = ["Note: Starting dynamic gmin stepping\n",
             "Note: Dynamic gmin stepping completed\n",
             "No. of Data Rows : 201\n"]
    assert bench.ngspice_errors(lines) == []


def test_plain_errors_are_kept():
    assert bench.ngspice_errors(["Error: no such vector inoise_spectrum\n"]) == [
        "Error: no such vector inoise_spectrum"]
