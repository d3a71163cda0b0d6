import pytest

from ifc import bench

HIERARCHICAL = """* two units of two halves, one triode each
.subckt half inp outp vc vss
xin outp inp s1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
xin2 outp inp s2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
xdeg s1 vc s2 vss sky130_fd_pr__nfet_01v8 w=0.42
+ l=1.55
Cw_s1 s1 vss 1f
.ends half
.subckt unit inp outp vc vss
xh1 inp outp vc vss half
xh2 inp outp vc vss half
.ends unit
.subckt ifc_gmc inp outp vc vss
xa inp outp vc vss unit
xb outp inp vc vss unit
xcap vc vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends ifc_gmc
"""

FLAT = """.subckt ifc_gmc inp outp vc vss
X0 outp inp x1_s1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
X1 x1_s1 vc x1_s2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.55
X2 x2_s2 VC x2_s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.55
X3 x1_s1 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2
C0 x1_s1 vss 0.7f
.ends
"""


def test_hierarchical_netlist():
    triodes, local, placements = bench.triode_nets(HIERARCHICAL)
    assert len(triodes) == 4
    assert local == {"half": ["s1", "s2"]}
    assert placements["half"] == {("xa", "xh1"), ("xa", "xh2"), ("xb", "xh1"), ("xb", "xh2")}


def test_flat_netlist():
    triodes, local, placements = bench.triode_nets(FLAT)
    assert len(triodes) == 2
    assert local == {"ifc_gmc": ["x1_s1", "x1_s2", "x2_s1", "x2_s2"]}
    assert placements["ifc_gmc"] == {()}


def test_added_capacitors_and_alter_paths(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(HIERARCHICAL)
    path, commands = bench.source_wiring({"netlist": netlist, "dir": tmp_path})
    text = path.read_text()
    assert "cwire_0 s1 0 0" in text and "cwire_1 s2 0 0" in text
    assert len(commands) == 8
    assert "alter @c.xdut.xcore.xgmc.xa.xh2.cwire_1[capacitance] = 5e-15" in commands


def test_no_triode_fails():
    with pytest.raises(bench.BenchError):
        bench.triode_nets(FLAT.replace(" vc ", " nbias ").replace(" VC ", " nbias "))


def test_shared_source_net_fails():
    with pytest.raises(bench.BenchError):
        bench.triode_nets(FLAT.replace("X2 x2_s2", "X2 x1_s2"))


def test_triode_on_a_port_fails():
    with pytest.raises(bench.BenchError):
        bench.triode_nets(FLAT.replace("X2 x2_s2", "X2 outp"))


def test_missing_cell_fails():
    with pytest.raises(bench.BenchError):
        bench.triode_nets(FLAT.replace("ifc_gmc", "ifc_other"))
