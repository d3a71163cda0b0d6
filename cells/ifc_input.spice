* IF channel input coupling to the biquad
.subckt ifc_input inp inn vinp vinn vcm vss

* coupling capacitors, 1.0 pF
Xcouple_p inp vinp sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Xcouple_n inn vinn sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* bias resistors to vcm, 161 kohm for a 1 MHz corner
* Minimum width keeps the body capacitance to substrate near 6 fF, so it
* costs little of the 20 MHz signal. No DC current flows, so the poor
* matching of narrow poly does not matter here.
Xbias_p vinp vcm vss sky130_fd_pr__res_high_po w=0.35 l=161
Xbias_n vinn vcm vss sky130_fd_pr__res_high_po w=0.35 l=161

* wire loads
Cw_vinp vinp vss 5f
Cw_vinn vinn vss 5f
Cw_inp inp vss 5f
Cw_inn inn vss 5f
.ends ifc_input

* Gain-reduction shunt across the input pins, on while GAIN is low and PD is low
.subckt ifc_shunt inp inn gain pd vdd vss

* switch control, low in power-down
* Long, narrow PMOS, because in power-down with GAIN low the PD device alone
* holds off the supply, and at minimum length it leaked 97 nA at fast_hot.
XMgain_n on gain vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpd_n on pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgain_p stack gain vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpd_p on pd stack vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* shunt switch, 23 ohm at tt with the pins at 0.9 V
* One native device from pin to pin, so no common-mode current can flow and
* nothing connects the pins to VDD. A 1.8 V nfet with its body on VSS is
* held near threshold by 0.9 V of source bias and measured 9.6 kohm per
* 100 um at slow_cold; the native device gives 15 to 35 ohm over every
* corner and temperature. Off, with its gate at 0 V, it leaves over 2 Mohm
* across the pins for a common mode from 0.6 to 1.4 V.
Xsw1 inp on inn vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xsw2 inp on inn vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xsw3 inp on inn vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xsw4 inp on inn vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xsw5 inp on inn vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xsw6 inn on inp vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xsw7 inn on inp vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xsw8 inn on inp vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xsw9 inn on inp vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xsw10 inn on inp vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* wire loads
Cw_on on vss 20f
Cw_gain gain vss 10f
.ends ifc_shunt
