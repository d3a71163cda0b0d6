* IF gain stage, two AC-coupled resistively loaded pairs

.subckt ifc_amp inp inn outp outn vdet iptat pd vdd vss
* pd is not used here because iptat, vcm and vdet are pulled low in power-down

* first stage
* gm/ID 19, weak inversion for gm = I/nUT and under 50 fF at the input
XM1p d1n inp t1 vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM1n d1p inn t1 vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
* loads copy the PTAT resistor's width, so the gain is set by their ratio
XR1p vdd d1n vss sky130_fd_pr__res_high_po w=1.41 l=138.5
XR1n vdd d1p vss sky130_fd_pr__res_high_po w=1.41 l=138.5
* tail, 9 PTAT units
XMt1_0 t1 iptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt1_1 t1 iptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt1_2 t1 iptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt1_3 t1 iptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt1_4 t1 iptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt1_5 t1 iptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt1_6 t1 iptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt1_7 t1 iptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt1_8 t1 iptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* interstage coupling, high-pass near 0.16 MHz
* The first stage amplifies node B's offset by about 7, so a DC-coupled second
* pair would start steered by about 24 mV (one sigma) and lose gain.
XCip d1p g2p sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCin d1n g2n sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XRgp g2p bias2 vss sky130_fd_pr__res_high_po w=0.35 l=1000
XRgn g2n bias2 vss sky130_fd_pr__res_high_po w=0.35 l=1000

* second-stage gate bias, the first stage's output level
* One PTAT unit through 4.5 loads drops what 4.5 units drop across one load.
XRb2 vdd bias2 vss sky130_fd_pr__res_high_po w=1.41 l=627.6
XMb2 bias2 iptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* second stage
XM2p d2n g2p t2 vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM2n d2p g2n t2 vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XR2p vdd d2n vss sky130_fd_pr__res_high_po w=1.41 l=138.5
XR2n vdd d2p vss sky130_fd_pr__res_high_po w=1.41 l=138.5
XMt2_0 t2 iptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt2_1 t2 iptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt2_2 t2 iptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt2_3 t2 iptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt2_4 t2 iptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt2_5 t2 iptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt2_6 t2 iptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt2_7 t2 iptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output coupling, high-pass near 0.7 MHz
XCp d2p outp sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCn d2n outn sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XRbp outp vdet vss sky130_fd_pr__res_high_po w=0.35 l=268
XRbn outn vdet vss sky130_fd_pr__res_high_po w=0.35 l=268

Cw_d1p d1p vss 4f
Cw_d1n d1n vss 4f
Cw_g2p g2p vss 4f
Cw_g2n g2n vss 4f
Cw_bias2 bias2 vss 3f
Cw_d2p d2p vss 6f
Cw_d2n d2n vss 6f
Cw_outp outp vss 4f
Cw_outn outn vss 4f
Cw_t1 t1 vss 3f
Cw_t2 t2 vss 3f
.ends ifc_amp
