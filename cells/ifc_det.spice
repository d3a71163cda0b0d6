* Envelope detector with replica threshold

.subckt ifc_det inp inn env envref vdet iptat pd vdd vss

* peak followers
* gm/ID 22, deep weak inversion for the log law at 2.5 uA each.
* Bodies sit on the source in an isolated p-well (deep n-well) to avoid
* losing the body factor n in the envelope rise.
XMfp vdd inp hold hold sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMfn vdd inn hold hold sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* replica followers
XMrp vdd refgate envref envref sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMrn vdd refgate envref envref sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* replica gate filter, 0.5 us
* The gain stage returns its output bias to vdet, and a strong burst moves
* vdet by a few mV through those resistors. The replica sees it filtered.
XRrg vdet refgate vss sky130_fd_pr__res_high_po w=0.35 l=268
XCrg refgate vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* env sink, four half-unit stacks
* k = 4/3 puts envref nUT ln k, about 12 mV, above the idle env
XMs1a hold iptat s1 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs1b s1 iptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs2a hold iptat s2 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs2b s2 iptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs3a hold iptat s3 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs3b s3 iptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs4a hold iptat s4 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs4b s4 iptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* envref sink, three half-unit stacks
XMs6a envref iptat s6 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs6b s6 iptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs7a envref iptat s7 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs7b s7 iptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs8a envref iptat s8 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs8b s8 iptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold caps
XChold hold vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
* envref is taken from the replica's hold itself, with no ripple filter. The
* slicer's pair kicks about 25 mV of tail swing through its gate capacitance,
* which moved a filtered envref by 8 to 48 mV while env rose or fell.
XCref envref vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* env ripple filter, 100 kohm into the capacitor and the slicer's input
XRf hold env vss sky130_fd_pr__res_high_po w=0.35 l=106
XCf env vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* power-down clamps
XMpde hold pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMpdr envref pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

Cw_hold hold vss 10f
Cw_refgate refgate vss 6f
Cw_env env vss 5f
Cw_envref envref vss 8f
Cw_inp inp vss 4f
Cw_inn inn vss 4f
.ends ifc_det
