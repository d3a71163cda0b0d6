* Envelope detector with replica threshold

.subckt ifc_det inp inn env envref vdet iptat pd vdd vss

* peak followers
* gm/ID 22, deep weak inversion for the log law at 1.7 uA each.
* Bodies sit on the source in an isolated p-well (deep n-well) to avoid
* losing the body factor n in the envelope rise.
XMfp vdd inp hold hold sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMfn vdd inn hold hold sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* replica followers
XMrp vdd vdet refhold refhold sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMrn vdd vdet refhold refhold sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* env sink, three half-unit stacks
XMs1a hold iptat s1 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs1b s1 iptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs2a hold iptat s2 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs2b s2 iptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs3a hold iptat s3 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs3b s3 iptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* envref sink, two half-unit stacks
XMs4a refhold iptat s4 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs4b s4 iptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs5a refhold iptat s5 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs5b s5 iptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold caps
XChold hold vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XCref refhold vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* ripple filters, 6 MHz
* The slicer's inputs add about 210 fF each, so the capacitors are only
* the rest of the 264 fF.
XRf hold env vss sky130_fd_pr__res_high_po w=0.35 l=106
XCf env vss sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5
XRfr refhold envref vss sky130_fd_pr__res_high_po w=0.35 l=106
XCfr envref vss sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5

* power-down clamps
XMpde hold pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMpdr refhold pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

Cw_hold hold vss 10f
Cw_refhold refhold vss 8f
Cw_env env vss 5f
Cw_envref envref vss 5f
Cw_inp inp vss 4f
Cw_inn inn vss 4f
.ends ifc_det
