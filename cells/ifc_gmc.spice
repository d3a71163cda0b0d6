* IF channel transconductor array: the master and biquad units with their capacitors

.subckt ifc_gmh inp inn outp outn vc ncas pfix pcm nbias vdd vss
* input pair, gm/ID 15 at 6.25 uA a side
xin1 x1 inp s1 vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.5 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
xin2 x2 inn s2 vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.5 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
* cascodes lift the output resistance so Gm/gout stays above 200
xcas1 outn ncas x1 vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.5 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
xcas2 outp ncas x2 vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.5 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
* triode degeneration, half the unit's W/L at the least width. W/L 0.84 a
* unit keeps VC 0.16 V under vdd at ss, 1.62 V, 85 C and the top codes.
xdeg s1 vc s2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* tails, 5 x 1.25 uA a source. L = 4 at w = 1 gave 10% more than half the
* diode's current and drove the CMFB shares out of range (Q 4.1)
xtail1a s1 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail1b s1 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail1c s1 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail1d s1 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail1e s1 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail2a s2 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail2b s2 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail2c s2 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail2d s2 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail2e s2 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
* fixed load, 2 fingers of the pfix diode
xfix1a outn pfix vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfix1b outn pfix vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfix2a outp pfix vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfix2b outp pfix vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* CMFB share
xtrim1 outn pcm vdd vdd sky130_fd_pr__pfet_01v8 w=1.45 l=1 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
xtrim2 outp pcm vdd vdd sky130_fd_pr__pfet_01v8 w=1.45 l=1 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
.ends ifc_gmh

* Each unit is drawn as two half-units placed apart, each with its own short
* source nodes, so the halves join only at their gates and outputs.
.subckt ifc_gm inp inn outp outn vc ncas pfix pcm nbias vdd vss
xh1 inp inn outp outn vc ncas pfix pcm nbias vdd vss ifc_gmh
xh2 inp inn outp outn vc ncas pfix pcm nbias vdd vss ifc_gmh
.ends ifc_gm


.subckt ifc_gmc vinp vinn bpp bpn ap an tp tn mp mn vc ncas pfix pcma pcmb pcmm nbias vdd vss

* biquad, Gm5 input to B
xgm5 vinp vinn bpp bpn vc ncas pfix pcmb nbias vdd vss ifc_gm
* Gm2, A to B
xgm2a ap an bpp bpn vc ncas pfix pcmb nbias vdd vss ifc_gm
xgm2b ap an bpp bpn vc ncas pfix pcmb nbias vdd vss ifc_gm
xgm2c ap an bpp bpn vc ncas pfix pcmb nbias vdd vss ifc_gm
xgm2d ap an bpp bpn vc ncas pfix pcmb nbias vdd vss ifc_gm
xgm2e ap an bpp bpn vc ncas pfix pcmb nbias vdd vss ifc_gm
* Gm3, B loaded by its own output
xgm3 bpn bpp bpp bpn vc ncas pfix pcmb nbias vdd vss ifc_gm
* Gm1, B back to A inverted
xgm1a bpn bpp ap an vc ncas pfix pcma nbias vdd vss ifc_gm
xgm1b bpn bpp ap an vc ncas pfix pcma nbias vdd vss ifc_gm
xgm1c bpn bpp ap an vc ncas pfix pcma nbias vdd vss ifc_gm
xgm1d bpn bpp ap an vc ncas pfix pcma nbias vdd vss ifc_gm
xgm1e bpn bpp ap an vc ncas pfix pcma nbias vdd vss ifc_gm

* integrating capacitors, 8 MIM units a side, sized so that each node's total
* with its extracted wiring and device capacitance stays near 2 pF
xca1_0 ap vss sky130_fd_pr__cap_mim_m3_1 w=9.77 l=9.77
xca1_1 ap vss sky130_fd_pr__cap_mim_m3_1 w=9.77 l=9.77
xca1_2 ap vss sky130_fd_pr__cap_mim_m3_1 w=9.77 l=9.77
xca1_3 ap vss sky130_fd_pr__cap_mim_m3_1 w=9.77 l=9.77
xca1_4 ap vss sky130_fd_pr__cap_mim_m3_1 w=9.77 l=9.77
xca1_5 ap vss sky130_fd_pr__cap_mim_m3_1 w=9.77 l=9.77
xca1_6 ap vss sky130_fd_pr__cap_mim_m3_1 w=9.77 l=9.77
xca1_7 ap vss sky130_fd_pr__cap_mim_m3_1 w=9.77 l=9.77
xca2_0 an vss sky130_fd_pr__cap_mim_m3_1 w=9.77 l=9.77
xca2_1 an vss sky130_fd_pr__cap_mim_m3_1 w=9.77 l=9.77
xca2_2 an vss sky130_fd_pr__cap_mim_m3_1 w=9.77 l=9.77
xca2_3 an vss sky130_fd_pr__cap_mim_m3_1 w=9.77 l=9.77
xca2_4 an vss sky130_fd_pr__cap_mim_m3_1 w=9.77 l=9.77
xca2_5 an vss sky130_fd_pr__cap_mim_m3_1 w=9.77 l=9.77
xca2_6 an vss sky130_fd_pr__cap_mim_m3_1 w=9.77 l=9.77
xca2_7 an vss sky130_fd_pr__cap_mim_m3_1 w=9.77 l=9.77
xcb1_0 bpp vss sky130_fd_pr__cap_mim_m3_1 w=9.77 l=9.77
xcb1_1 bpp vss sky130_fd_pr__cap_mim_m3_1 w=9.77 l=9.77
xcb1_2 bpp vss sky130_fd_pr__cap_mim_m3_1 w=9.77 l=9.77
xcb1_3 bpp vss sky130_fd_pr__cap_mim_m3_1 w=9.77 l=9.77
xcb1_4 bpp vss sky130_fd_pr__cap_mim_m3_1 w=9.77 l=9.77
xcb1_5 bpp vss sky130_fd_pr__cap_mim_m3_1 w=9.77 l=9.77
xcb1_6 bpp vss sky130_fd_pr__cap_mim_m3_1 w=9.77 l=9.77
xcb1_7 bpp vss sky130_fd_pr__cap_mim_m3_1 w=9.77 l=9.77
xcb2_0 bpn vss sky130_fd_pr__cap_mim_m3_1 w=9.77 l=9.77
xcb2_1 bpn vss sky130_fd_pr__cap_mim_m3_1 w=9.77 l=9.77
xcb2_2 bpn vss sky130_fd_pr__cap_mim_m3_1 w=9.77 l=9.77
xcb2_3 bpn vss sky130_fd_pr__cap_mim_m3_1 w=9.77 l=9.77
xcb2_4 bpn vss sky130_fd_pr__cap_mim_m3_1 w=9.77 l=9.77
xcb2_5 bpn vss sky130_fd_pr__cap_mim_m3_1 w=9.77 l=9.77
xcb2_6 bpn vss sky130_fd_pr__cap_mim_m3_1 w=9.77 l=9.77
xcb2_7 bpn vss sky130_fd_pr__cap_mim_m3_1 w=9.77 l=9.77

* master, 5 units, with the output caps that set its CMFB pole, 4 MIM units a side
xgmma tp tn mp mn vc ncas pfix pcmm nbias vdd vss ifc_gm
xgmmb tp tn mp mn vc ncas pfix pcmm nbias vdd vss ifc_gm
xgmmc tp tn mp mn vc ncas pfix pcmm nbias vdd vss ifc_gm
xgmmd tp tn mp mn vc ncas pfix pcmm nbias vdd vss ifc_gm
xgmme tp tn mp mn vc ncas pfix pcmm nbias vdd vss ifc_gm
xcm1_0 mp vss sky130_fd_pr__cap_mim_m3_1 w=9.77 l=9.77
xcm1_1 mp vss sky130_fd_pr__cap_mim_m3_1 w=9.77 l=9.77
xcm1_2 mp vss sky130_fd_pr__cap_mim_m3_1 w=9.77 l=9.77
xcm1_3 mp vss sky130_fd_pr__cap_mim_m3_1 w=9.77 l=9.77
xcm2_0 mn vss sky130_fd_pr__cap_mim_m3_1 w=9.77 l=9.77
xcm2_1 mn vss sky130_fd_pr__cap_mim_m3_1 w=9.77 l=9.77
xcm2_2 mn vss sky130_fd_pr__cap_mim_m3_1 w=9.77 l=9.77
xcm2_3 mn vss sky130_fd_pr__cap_mim_m3_1 w=9.77 l=9.77
.ends ifc_gmc
