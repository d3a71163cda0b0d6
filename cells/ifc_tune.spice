* IF channel tuning and bias of the transconductor array: string, master loop, CMFB

.subckt ifc_cmfb outp outn ref pcm lag nbias pdb vdd vss
* gate sensing only, any conductance on the node would lower Q
* 36 um2 for 0.56 mV of threshold spread, a compromise with the gate load on
* A and B (each 64 um2 took 9 % from f0). W/L of 0.25 keeps the tail node low
* enough for the reference drains at pcm to saturate at slow_cold.
xsense1 bal outp ta vss sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
xref1 pcm ref ta vss sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsense2 bal outn tb vss sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
xref2 pcm ref tb vss sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
* tails, two of the unit's tail fingers a side
xtaila0 ta nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtaila1 ta nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtailb0 tb nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtailb1 tb nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
* The sense side's mirror drives pcm, so the DC gain is set by the output
* resistance there and the array's load, trim and pfix errors are divided by
* it. The mirror is LVT at W/L 0.3 and low gm/ID, so its 0.7 mV of threshold
* spread a side comes to about 0.2 mV at the input.
xbal0 bal bal sb0 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xbal1 bal bal sb1 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmirror0 pcm mg sm0 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmirror1 pcm mg sm1 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
* Source resistors bring bal down near the trims' gate level, so the sense
* and reference drains sit at nearly the same VDS, and they halve the
* mirror's gm again. At slow_cold and 27 C, l = 150 left +7.2 mV of error on
* A and l = 100 left -1.7 mV; l = 125 keeps it within about 2 mV everywhere.
xrsb0 vdd sb0 vss sky130_fd_pr__res_high_po w=0.35 l=125
xrsb1 vdd sb1 vss sky130_fd_pr__res_high_po w=0.35 l=125
xrsm0 vdd sm0 vss sky130_fd_pr__res_high_po w=0.35 l=125
xrsm1 vdd sm1 vss sky130_fd_pr__res_high_po w=0.35 l=125
* The mirror's gate is filtered near 0.25 MHz, so the sense path adds little
* phase at the crossover (5 to 20 MHz).
xrmg bal mg vss sky130_fd_pr__res_high_po w=0.35 l=300
xcmg mg vdd mg vss sky130_fd_pr__nfet_01v8 w=11 l=11 ad=3.19 as=3.19 pd=22.58 ps=22.58
* Lag on pcm: above its zero near 0.6 MHz the resistor stands in for the
* first version's diode, somewhat lower, so the crossover stays off pcm's own
* pole. The capacitor's gate is on vdd to keep its channel strongly inverted.
* lag is a port, so that ifc_tune can tie the slaves' lags to the master's
* at start-up.
xrlag pcm lag vss sky130_fd_pr__res_high_po w=0.35 l=21
xclag0 lag vdd lag vss sky130_fd_pr__nfet_01v8 w=19 l=19 ad=5.51 as=5.51 pd=38.58 ps=38.58
xclag1 lag vdd lag vss sky130_fd_pr__nfet_01v8 w=19 l=19 ad=5.51 as=5.51 pd=38.58 ps=38.58
xclag2 lag vdd lag vss sky130_fd_pr__nfet_01v8 w=19 l=19 ad=5.51 as=5.51 pd=38.58 ps=38.58
xclag3 lag vdd lag vss sky130_fd_pr__nfet_01v8 w=19 l=19 ad=5.51 as=5.51 pd=38.58 ps=38.58
xoff pcm pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbaloff bal pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_pcm pcm vss 10f
.ends ifc_cmfb

.subckt ifc_tgate a b sel selb vdd vss
* short L because the taps sit mid-rail at 1.62 V
xn a sel b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp a selb b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends ifc_tgate

.subckt ifc_inv in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends ifc_inv

.subckt ifc_rstring rt rc rb u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 vss
* every segment is two wide devices in parallel, lengths include the head
* resistance. Centre to tap k at tt, codes 0 to 15, in ohm:
* 2578 2485 2395 2307 2222 2138 2057 1978 1901 1827 1754 1683 1614 1547 1482 1419
* The taps give equal f0 steps of 4.5 % on the mean of slow_cold and fast_hot,
* whose f0 does not follow 1/R exactly.
* upper half
xruend0 rt u0 vss sky130_fd_pr__res_high_po w=5.73 l=0.83
xruend1 rt u0 vss sky130_fd_pr__res_high_po w=5.73 l=0.83
xru0a u0 u1 vss sky130_fd_pr__res_high_po w=5.73 l=1.98
xru0b u0 u1 vss sky130_fd_pr__res_high_po w=5.73 l=1.98
xru1a u1 u2 vss sky130_fd_pr__res_high_po w=5.73 l=1.90
xru1b u1 u2 vss sky130_fd_pr__res_high_po w=5.73 l=1.90
xru2a u2 u3 vss sky130_fd_pr__res_high_po w=5.73 l=1.81
xru2b u2 u3 vss sky130_fd_pr__res_high_po w=5.73 l=1.81
xru3a u3 u4 vss sky130_fd_pr__res_high_po w=5.73 l=1.73
xru3b u3 u4 vss sky130_fd_pr__res_high_po w=5.73 l=1.73
xru4a u4 u5 vss sky130_fd_pr__res_high_po w=5.73 l=1.66
xru4b u4 u5 vss sky130_fd_pr__res_high_po w=5.73 l=1.66
xru5a u5 u6 vss sky130_fd_pr__res_high_po w=5.73 l=1.58
xru5b u5 u6 vss sky130_fd_pr__res_high_po w=5.73 l=1.58
xru6a u6 u7 vss sky130_fd_pr__res_high_po w=5.73 l=1.50
xru6b u6 u7 vss sky130_fd_pr__res_high_po w=5.73 l=1.50
xru7a u7 u8 vss sky130_fd_pr__res_high_po w=5.73 l=1.43
xru7b u7 u8 vss sky130_fd_pr__res_high_po w=5.73 l=1.43
xru8a u8 u9 vss sky130_fd_pr__res_high_po w=5.73 l=1.35
xru8b u8 u9 vss sky130_fd_pr__res_high_po w=5.73 l=1.35
xru9a u9 u10 vss sky130_fd_pr__res_high_po w=5.73 l=1.28
xru9b u9 u10 vss sky130_fd_pr__res_high_po w=5.73 l=1.28
xru10a u10 u11 vss sky130_fd_pr__res_high_po w=5.73 l=1.21
xru10b u10 u11 vss sky130_fd_pr__res_high_po w=5.73 l=1.21
xru11a u11 u12 vss sky130_fd_pr__res_high_po w=5.73 l=1.14
xru11b u11 u12 vss sky130_fd_pr__res_high_po w=5.73 l=1.14
xru12a u12 u13 vss sky130_fd_pr__res_high_po w=5.73 l=1.08
xru12b u12 u13 vss sky130_fd_pr__res_high_po w=5.73 l=1.08
xru13a u13 u14 vss sky130_fd_pr__res_high_po w=5.73 l=1.01
xru13b u13 u14 vss sky130_fd_pr__res_high_po w=5.73 l=1.01
xru14a u14 u15 vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xru14b u14 u15 vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xruca u15 rc vss sky130_fd_pr__res_high_po w=5.73 l=48.74
xrucb u15 rc vss sky130_fd_pr__res_high_po w=5.73 l=48.74
* lower half
xrlend0 rb l0 vss sky130_fd_pr__res_high_po w=5.73 l=0.83
xrlend1 rb l0 vss sky130_fd_pr__res_high_po w=5.73 l=0.83
xrl0a l0 l1 vss sky130_fd_pr__res_high_po w=5.73 l=1.98
xrl0b l0 l1 vss sky130_fd_pr__res_high_po w=5.73 l=1.98
xrl1a l1 l2 vss sky130_fd_pr__res_high_po w=5.73 l=1.90
xrl1b l1 l2 vss sky130_fd_pr__res_high_po w=5.73 l=1.90
xrl2a l2 l3 vss sky130_fd_pr__res_high_po w=5.73 l=1.81
xrl2b l2 l3 vss sky130_fd_pr__res_high_po w=5.73 l=1.81
xrl3a l3 l4 vss sky130_fd_pr__res_high_po w=5.73 l=1.73
xrl3b l3 l4 vss sky130_fd_pr__res_high_po w=5.73 l=1.73
xrl4a l4 l5 vss sky130_fd_pr__res_high_po w=5.73 l=1.66
xrl4b l4 l5 vss sky130_fd_pr__res_high_po w=5.73 l=1.66
xrl5a l5 l6 vss sky130_fd_pr__res_high_po w=5.73 l=1.58
xrl5b l5 l6 vss sky130_fd_pr__res_high_po w=5.73 l=1.58
xrl6a l6 l7 vss sky130_fd_pr__res_high_po w=5.73 l=1.50
xrl6b l6 l7 vss sky130_fd_pr__res_high_po w=5.73 l=1.50
xrl7a l7 l8 vss sky130_fd_pr__res_high_po w=5.73 l=1.43
xrl7b l7 l8 vss sky130_fd_pr__res_high_po w=5.73 l=1.43
xrl8a l8 l9 vss sky130_fd_pr__res_high_po w=5.73 l=1.35
xrl8b l8 l9 vss sky130_fd_pr__res_high_po w=5.73 l=1.35
xrl9a l9 l10 vss sky130_fd_pr__res_high_po w=5.73 l=1.28
xrl9b l9 l10 vss sky130_fd_pr__res_high_po w=5.73 l=1.28
xrl10a l10 l11 vss sky130_fd_pr__res_high_po w=5.73 l=1.21
xrl10b l10 l11 vss sky130_fd_pr__res_high_po w=5.73 l=1.21
xrl11a l11 l12 vss sky130_fd_pr__res_high_po w=5.73 l=1.14
xrl11b l11 l12 vss sky130_fd_pr__res_high_po w=5.73 l=1.14
xrl12a l12 l13 vss sky130_fd_pr__res_high_po w=5.73 l=1.08
xrl12b l12 l13 vss sky130_fd_pr__res_high_po w=5.73 l=1.08
xrl13a l13 l14 vss sky130_fd_pr__res_high_po w=5.73 l=1.01
xrl13b l13 l14 vss sky130_fd_pr__res_high_po w=5.73 l=1.01
xrl14a l14 l15 vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrl14b l14 l15 vss sky130_fd_pr__res_high_po w=5.73 l=0.95
xrlca l15 rc vss sky130_fd_pr__res_high_po w=5.73 l=48.74
xrlcb l15 rc vss sky130_fd_pr__res_high_po w=5.73 l=48.74
Cw_u0 u0 vss 2f
Cw_l0 l0 vss 2f
Cw_u1 u1 vss 2f
Cw_l1 l1 vss 2f
Cw_u2 u2 vss 2f
Cw_l2 l2 vss 2f
Cw_u3 u3 vss 2f
Cw_l3 l3 vss 2f
Cw_u4 u4 vss 2f
Cw_l4 l4 vss 2f
Cw_u5 u5 vss 2f
Cw_l5 l5 vss 2f
Cw_u6 u6 vss 2f
Cw_l6 l6 vss 2f
Cw_u7 u7 vss 2f
Cw_l7 l7 vss 2f
Cw_u8 u8 vss 2f
Cw_l8 l8 vss 2f
Cw_u9 u9 vss 2f
Cw_l9 l9 vss 2f
Cw_u10 u10 vss 2f
Cw_l10 l10 vss 2f
Cw_u11 u11 vss 2f
Cw_l11 l11 vss 2f
Cw_u12 u12 vss 2f
Cw_l12 l12 vss 2f
Cw_u13 u13 vss 2f
Cw_l13 l13 vss 2f
Cw_u14 u14 vss 2f
Cw_l14 l14 vss 2f
Cw_u15 u15 vss 2f
Cw_l15 l15 vss 2f
.ends ifc_rstring

.subckt ifc_erramp inp inn out nbias pd pdb vdd vss
* first stage
xin1 o1 inp t vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xin2 d2 inn t vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail t nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm1 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2 o1 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* second stage, wide so the output reaches VDD - 0.1 V at 5 uA
xout out o1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload1 out nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload2 out nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Miller compensation with nulling resistor
xrz o1 z vss sky130_fd_pr__res_high_po w=0.69 l=27
xcc z out sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62
* power-down
xoff1 o1 pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff2 d2 pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp out pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends ifc_erramp

.subckt ifc_servo sense ref out nbias pdb vdd vss
* The string centre sets the master's input common mode, so the pair and the
* mirror are large for offset. Both keep the W/L of the first cut, because a
* longer mirror left d1 under the tail node at 1.62 V and the string rose to vdd.
xin1 d1 sense t vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin2 out ref t vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail t nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm1 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm2 out d1 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xoff d1 pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends ifc_servo

.subckt ifc_tune ap an bpp bpn tp tn mp mn vc ncas pfix pcma pcmb pcmm sel0 sel1 sel2 sel3 sel4 sel5
+ sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 iref iptat vcm nbias pbias pd vdd vss

* power-down logic
xpdinv pd pdb vdd vss ifc_inv

* fixed load line, fed by a replica of four unit sides at 4/5 scale so the
* fixed share tracks the tails at every corner. The replica's tail is built
* from the unit's own tail device, because a w = 1 finger carries 1.9 to 2.1
* of them depending on the corner. Its mismatch reaches every CMFB loop five
* times over, so it is four sides wide (40 uA), which also slews the 25 pF
* of load gates after power-down. No cascode here because pfix sits near
* 0.35 V at slow_cold.
xpfix0 pfix pfix vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpfix1 pfix pfix vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpfix2 pfix pfix vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpfix3 pfix pfix vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpfix4 pfix pfix vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpfix5 pfix pfix vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpfix6 pfix pfix vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpfix7 pfix pfix vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpfix8 pfix pfix vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpfix9 pfix pfix vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpfix10 pfix pfix vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpfix11 pfix pfix vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpfix12 pfix pfix vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpfix13 pfix pfix vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpfix14 pfix pfix vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpfix15 pfix pfix vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfixin0 pfix vcm srep2 vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.5 ad=1.044 as=1.044 pd=7.78 ps=7.78
xfixin1 pfix vcm srep2 vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.5 ad=1.044 as=1.044 pd=7.78 ps=7.78
xfixin2 pfix vcm srep2 vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.5 ad=1.044 as=1.044 pd=7.78 ps=7.78
xfixin3 pfix vcm srep2 vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.5 ad=1.044 as=1.044 pd=7.78 ps=7.78
xfixtail0 srep2 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfixtail1 srep2 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfixtail2 srep2 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfixtail3 srep2 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfixtail4 srep2 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfixtail5 srep2 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfixtail6 srep2 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfixtail7 srep2 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfixtail8 srep2 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfixtail9 srep2 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfixtail10 srep2 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfixtail11 srep2 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfixtail12 srep2 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfixtail13 srep2 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfixtail14 srep2 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfixtail15 srep2 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfixtail16 srep2 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfixtail17 srep2 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfixtail18 srep2 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfixtail19 srep2 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfixtail20 srep2 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfixtail21 srep2 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfixtail22 srep2 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfixtail23 srep2 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfixtail24 srep2 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfixtail25 srep2 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfixtail26 srep2 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfixtail27 srep2 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfixtail28 srep2 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfixtail29 srep2 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfixtail30 srep2 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfixtail31 srep2 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpfixoff pfix pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* cascode bias, replica of a unit source node plus a strong-inversion diode
xcasrep vdd vcm srep vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.5 ad=0.261 as=0.261 pd=2.38 ps=2.38
xcastail1 srep nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcastail2 srep nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcassrc ncas pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcasdiode ncas ncas srep vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcasoff ncas pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_ncas ncas vss 20f

* common-mode loops
* The slaves' references are taken from the string centre, the master's
* input common mode, so the servo's own offset drops out of the tracking. The
* resistor keeps their gate capacitance off rc, where it slowed the servo.
xrref rc cmref vss sky130_fd_pr__res_high_po w=0.35 l=100
xcmfba ap an cmref pcma laga nbias pdb vdd vss ifc_cmfb
xcmfbb bpp bpn cmref pcmb lagb nbias pdb vdd vss ifc_cmfb
xcmfbm mp mn vcm pcmm lagm nbias pdb vdd vss ifc_cmfb

* Start-up hold. From power-down until about 4 us after release the slaves'
* lag capacitors are tied to the master's, so the slaves run on the master's
* integrator and their own proportional paths. Left to their own lags, A and
* B wind up and fall into a relaxation cycle: a node low turns off the pairs
* that it drives, which rails the other node, while each lag integrates a
* saturated error. The master's loop has no such coupling and settles first.
* dly is held at vdd in power-down and falls at about 0.3 uA from a stack of
* four tail fingers into about 1 pF, so hold falls near 4 us after release.
xdlyon dly pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdlys0 dly nbias dlys1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdlys1 dlys1 nbias dlys2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdlys2 dlys2 nbias dlys3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdlys3 dlys3 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdlyc vss dly vss vss sky130_fd_pr__nfet_01v8 w=11 l=11 ad=3.19 as=3.19 pd=22.58 ps=22.58
xdlyinv1 dly holdb vdd vss ifc_inv
xdlyinv2 holdb hold vdd vss ifc_inv
xholda laga lagm hold holdb vdd vss ifc_tgate
xholdb lagb lagm hold holdb vdd vss ifc_tgate

* master differential load, output pole near 13 MHz
xrload mp mn vss sky130_fd_pr__res_high_po w=0.35 l=21

* reference diode and string source, 12 fingers each (2.5 uA a finger)
* W = 10 L = 4 at gm/ID 11 for about 0.3 % matching per group
xiref0 iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xiref1 iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xiref2 iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xiref3 iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xiref4 iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xiref5 iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xiref6 iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xiref7 iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xiref8 iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xiref9 iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xiref10 iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xiref11 iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtop0 rt iref vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtop1 rt iref vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtop2 rt iref vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtop3 rt iref vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtop4 rt iref vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtop5 rt iref vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtop6 rt iref vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtop7 rt iref vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtop8 rt iref vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtop9 rt iref vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtop10 rt iref vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtop11 rt iref vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xirefoff iref pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* resistor string and its common-mode servo
xstring rt rc rb u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 vss ifc_rstring
xservo rc vcm gsink nbias pdb vdd vss ifc_servo
* sink, 12 fingers of W = 2.25 L = 4
xsink0 rb gsink vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=4 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
xsink1 rb gsink vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=4 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
xsink2 rb gsink vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=4 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
xsink3 rb gsink vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=4 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
xsink4 rb gsink vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=4 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
xsink5 rb gsink vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=4 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
xsink6 rb gsink vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=4 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
xsink7 rb gsink vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=4 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
xsink8 rb gsink vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=4 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
xsink9 rb gsink vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=4 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
xsink10 rb gsink vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=4 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
xsink11 rb gsink vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=4 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
* Miller capacitor of the servo. At 16 x 16 the mirror pole of the large servo
* devices left 44 deg at fast_hot and -20 C.
xccs gsink rb sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xsinkoff gsink pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_rc rc vss 5f

* tap select, lower taps to the master inp, upper taps to inn
xselinv0 sel0 selb0 vdd vss ifc_inv
xselinv1 sel1 selb1 vdd vss ifc_inv
xselinv2 sel2 selb2 vdd vss ifc_inv
xselinv3 sel3 selb3 vdd vss ifc_inv
xselinv4 sel4 selb4 vdd vss ifc_inv
xselinv5 sel5 selb5 vdd vss ifc_inv
xselinv6 sel6 selb6 vdd vss ifc_inv
xselinv7 sel7 selb7 vdd vss ifc_inv
xselinv8 sel8 selb8 vdd vss ifc_inv
xselinv9 sel9 selb9 vdd vss ifc_inv
xselinv10 sel10 selb10 vdd vss ifc_inv
xselinv11 sel11 selb11 vdd vss ifc_inv
xselinv12 sel12 selb12 vdd vss ifc_inv
xselinv13 sel13 selb13 vdd vss ifc_inv
xselinv14 sel14 selb14 vdd vss ifc_inv
xselinv15 sel15 selb15 vdd vss ifc_inv
xtgl0 l0 tp sel0 selb0 vdd vss ifc_tgate
xtgl1 l1 tp sel1 selb1 vdd vss ifc_tgate
xtgl2 l2 tp sel2 selb2 vdd vss ifc_tgate
xtgl3 l3 tp sel3 selb3 vdd vss ifc_tgate
xtgl4 l4 tp sel4 selb4 vdd vss ifc_tgate
xtgl5 l5 tp sel5 selb5 vdd vss ifc_tgate
xtgl6 l6 tp sel6 selb6 vdd vss ifc_tgate
xtgl7 l7 tp sel7 selb7 vdd vss ifc_tgate
xtgl8 l8 tp sel8 selb8 vdd vss ifc_tgate
xtgl9 l9 tp sel9 selb9 vdd vss ifc_tgate
xtgl10 l10 tp sel10 selb10 vdd vss ifc_tgate
xtgl11 l11 tp sel11 selb11 vdd vss ifc_tgate
xtgl12 l12 tp sel12 selb12 vdd vss ifc_tgate
xtgl13 l13 tp sel13 selb13 vdd vss ifc_tgate
xtgl14 l14 tp sel14 selb14 vdd vss ifc_tgate
xtgl15 l15 tp sel15 selb15 vdd vss ifc_tgate
xtgu0 u0 tn sel0 selb0 vdd vss ifc_tgate
xtgu1 u1 tn sel1 selb1 vdd vss ifc_tgate
xtgu2 u2 tn sel2 selb2 vdd vss ifc_tgate
xtgu3 u3 tn sel3 selb3 vdd vss ifc_tgate
xtgu4 u4 tn sel4 selb4 vdd vss ifc_tgate
xtgu5 u5 tn sel5 selb5 vdd vss ifc_tgate
xtgu6 u6 tn sel6 selb6 vdd vss ifc_tgate
xtgu7 u7 tn sel7 selb7 vdd vss ifc_tgate
xtgu8 u8 tn sel8 selb8 vdd vss ifc_tgate
xtgu9 u9 tn sel9 selb9 vdd vss ifc_tgate
xtgu10 u10 tn sel10 selb10 vdd vss ifc_tgate
xtgu11 u11 tn sel11 selb11 vdd vss ifc_tgate
xtgu12 u12 tn sel12 selb12 vdd vss ifc_tgate
xtgu13 u13 tn sel13 selb13 vdd vss ifc_tgate
xtgu14 u14 tn sel14 selb14 vdd vss ifc_tgate
xtgu15 u15 tn sel15 selb15 vdd vss ifc_tgate
Cw_tp tp vss 10f
Cw_tn tn vss 10f

* injection, 5/12 of I_REF plus one PTAT unit (share 1/6) per side
xinjp0 mp iref vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinjp1 mp iref vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinjp2 mp iref vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinjp3 mp iref vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinjp4 mp iref vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinjn0 mn gsink vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=4 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
xinjn1 mn gsink vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=4 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
xinjn2 mn gsink vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=4 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
xinjn3 mn gsink vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=4 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
xinjn4 mn gsink vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=4 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
xptatsink pptat iptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xptatdiode pptat pptat vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xptatoff pptat pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinjptatp mp pptat vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinjptatn mn iptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tuning amplifier
xerr mp mn vc nbias pd pdb vdd vss ifc_erramp

* power-down clamps on nodes that drive gates
xclamp_ap ap pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp_an an pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp_bpp bpp pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp_bpn bpn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp_mp mp pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp_mn mn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp_tp tp pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp_tn tn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends ifc_tune
