import pytest

from ifc import bench, seqnet

KIT = """.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
.ends
"""


def netlist(flops=("ready",)):
    bits = {"clk": 2, "pd": 3, "ready": 4, "count0": 5}
    cells = {"$abc$1": {"type": "sky130_fd_sc_hd__inv_1",
                        "connections": {"A": [3], "Y": [6]}}}
    for index, name in enumerate(flops):
        cells[f"$auto$ff${index}"] = {"type": "sky130_fd_sc_hd__dfrtp_1", "connections": {
            "CLK": [2], "D": ["1"], "RESET_B": [6], "Q": [bits[name]]}}
    return {"modules": {"ifc_seq": {
        "ports": {"pd": {"bits": [3]}, "clk": {"bits": [2]}, "ready": {"bits": [4]}},
        "netnames": {"pd": {"bits": [3], "hide_name": 0}, "clk": {"bits": [2], "hide_name": 0},
                     "ready": {"bits": [4], "hide_name": 0}, "count": {"bits": [5], "hide_name": 0},
                     "$abc$n6": {"bits": [6], "hide_name": 1}},
        "cells": cells}}}


def test_flip_flops_named_after_their_output(tmp_path):
    kit = tmp_path / "kit.spice"
    kit.write_text(KIT)
    text = seqnet.convert(netlist(("ready", "count0")), "ifc_seq", kit, ["pd", "clk", "ready"])
    lines = text.splitlines()
    assert any(line.startswith("xreg_ready clk vdd ") and line.endswith(" ready sky130_fd_sc_hd__dfrtp_1")
               for line in lines)
    assert any(line.startswith("xreg_count ") for line in lines)
    assert any(line.startswith("x0 pd ") for line in lines)


def test_storage_node_of_the_kit_flip_flop():
    try:
        node = bench.storage_node("sky130_fd_sc_hd__dfrtp_1")
    except (KeyError, bench.BenchError) as error:
        pytest.skip(f"no kit cells: {error}")
    assert node == "a_1283_21#"


def test_storage_node_of_a_missing_cell_fails():
    try:
        bench.std_cells()
    except (KeyError, bench.BenchError) as error:
        pytest.skip(f"no kit cells: {error}")
    with pytest.raises(bench.BenchError):
        bench.storage_node("sky130_fd_sc_hd__nothing_1")
