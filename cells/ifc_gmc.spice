* IF channel transconductor array: the master and biquad units with their capacitors

.subckt ifc_gmh inp inn outp outn vc ncas pfix pcm nbias vdd vss
* input pair, gm/ID 15 at 6.25 uA a side
xin1 x1 inp s1 vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.5 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
xin2 x2 inn s2 vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.5 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
* cascodes lift the output resistance so Gm/gout stays above 200
xcas1 outn ncas x1 vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.5 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
xcas2 outp ncas x2 vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.5 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
* triode degeneration, half the unit's W/L at the least width, so the
* gate area on the source nodes stays that of the whole unit's device
xdeg s1 vc s2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.55 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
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
Cw_s1 s1 vss 1f
Cw_s2 s2 vss 1f
Cw_x1 x1 vss 0.5f
Cw_x2 x2 vss 0.5f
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

* integrating capacitors, 2 pF a side with the node parasitics
xca1 ap vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xca2 an vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcb1 bpp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcb2 bpn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Cw_ap ap vss 20f
Cw_an an vss 20f
Cw_bpp bpp vss 25f
Cw_bpn bpn vss 25f

* master, 5 units, with the output caps that set its CMFB pole
xgmma tp tn mp mn vc ncas pfix pcmm nbias vdd vss ifc_gm
xgmmb tp tn mp mn vc ncas pfix pcmm nbias vdd vss ifc_gm
xgmmc tp tn mp mn vc ncas pfix pcmm nbias vdd vss ifc_gm
xgmmd tp tn mp mn vc ncas pfix pcmm nbias vdd vss ifc_gm
xgmme tp tn mp mn vc ncas pfix pcmm nbias vdd vss ifc_gm
xcm1 mp vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcm2 mn vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Cw_mp mp vss 10f
Cw_mn mn vss 10f
Cw_vc vc vss 100f
.ends ifc_gmc
