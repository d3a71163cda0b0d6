* IF channel transconductor array: the master and biquad units with their capacitors

.subckt ifc_gm inp inn outp outn vc ncas pfix pcm nbias vdd vss
* input pair, gm/ID 15 at 12.5 uA keeps the sources near 0.2 V at slow_cold
xin1 x1 inp s1 vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58
xin2 x2 inn s2 vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58
* cascodes lift the output resistance so Gm/gout stays above 200
xcas1 outn ncas x1 vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58
xcas2 outp ncas x2 vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58
* triode degeneration, sized so VC stays below VDD - 0.1 V at ss/85 C/code 15
xdeg s1 vc s2 vss sky130_fd_pr__nfet_01v8 w=0.65 l=1.2 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
* tails, 5 x 2.5 uA per source
xtail1a s1 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail1b s1 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail1c s1 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail1d s1 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail1e s1 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail2a s2 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail2b s2 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail2c s2 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail2d s2 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail2e s2 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* fixed load, 4 fingers of the pfix diode (10 uA), gm/ID 10 at L = 4
* leaves room for the replica below pfix at 1.62 V
xfix1a outn pfix vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfix1b outn pfix vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfix1c outn pfix vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfix1d outn pfix vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfix2a outp pfix vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfix2b outp pfix vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfix2c outp pfix vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfix2d outp pfix vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* CMFB share 2.5 uA nominal, 0 to 5 uA range, gm/ID 12 so pcm stays
* above the sense-pair sources at slow_cold
xtrim1 outn pcm vdd vdd sky130_fd_pr__pfet_01v8 w=2.9 l=1 ad=0.841 as=0.841 pd=6.38 ps=6.38
xtrim2 outp pcm vdd vdd sky130_fd_pr__pfet_01v8 w=2.9 l=1 ad=0.841 as=0.841 pd=6.38 ps=6.38
Cw_s1 s1 vss 2f
Cw_s2 s2 vss 2f
Cw_x1 x1 vss 1f
Cw_x2 x2 vss 1f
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
