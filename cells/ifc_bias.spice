* IF channel bias generator (IBIAS mirror, PTAT reference, vcm and vdet)
.subckt ifc_bias vdd vss ibias pd nbias pbias vcm iref iptat vdet

* power-down inverter
Xenable_p enable pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xenable_n enable pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* IBIAS input switch
* Wide because it runs as a follower with its gate only about Vt above nbias at
* slow_cold (1.62 V, body effect). The switch sits outside the diode loop, so
* its drop only lifts the pin (0.73 to 0.85 V).
Xibias_switch ibias enable nbias vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* nbias reference, four units at 2.5 uA (gm/ID 10)
Xnbias_diode1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnbias_diode2 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnbias_diode3 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnbias_diode4 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pbias reference
Xpbias_sink1 pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpbias_sink2 pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpbias_diode1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpbias_diode2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* iref sink, 12 units for 30 uA
* Unit devices keep the copy matched to the nbias diode. Saturated down to
* 0.3 V because vdsat is 0.16 to 0.21 V at 2.5 uA/um.
Xiref_sink1 iref nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xiref_sink2 iref nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xiref_sink3 iref nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xiref_sink4 iref nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xiref_sink5 iref nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xiref_sink6 iref nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xiref_sink7 iref nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xiref_sink8 iref nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xiref_sink9 iref nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xiref_sink10 iref nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xiref_sink11 iref nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xiref_sink12 iref nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vcm replica
* replica input device: w=4 l=0.5 at 12.5 uA (gm/ID 15)
Xvcm_source1 vcm pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xvcm_source2 vcm pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xvcm_source3 vcm pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xvcm_source4 vcm pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xvcm_source5 vcm pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xvcm_input vcm vcm tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Tail stand-in is one unit with its gate on vcm. It holds the tail node at
* 0.27 to 0.35 V, above the 0.21 V vdsat of an nbias tail.
Xvcm_tail tail vcm vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PTAT core
* pfet mirror at 0.31 uA/um (VSG 1.13 V) keeps the wide side saturated at 1.62 V
Xptat_mirror_diode ptat_gate ptat_gate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xptat_mirror_core ptat_core ptat_gate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 1:8 pair at 0.31 and 0.04 uA/um, weak inversion (gm/ID 19 and up)
Xptat_unit ptat_core ptat_core vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xptat_wide1 ptat_gate ptat_core ptat_source vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xptat_wide2 ptat_gate ptat_core ptat_source vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xptat_wide3 ptat_gate ptat_core ptat_source vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xptat_wide4 ptat_gate ptat_core ptat_source vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xptat_wide5 ptat_gate ptat_core ptat_source vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xptat_wide6 ptat_gate ptat_core ptat_source vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xptat_wide7 ptat_gate ptat_core ptat_source vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xptat_wide8 ptat_gate ptat_core ptat_source vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* R_PTAT 30.9 kohm, sets 2.5 uA at 27 C
Xptat_resistor ptat_source vss vss sky130_fd_pr__res_high_po w=1.41 l=133

* iptat line, two units at 2.5 uA each
Xiptat_source1 iptat ptat_gate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xiptat_source2 iptat ptat_gate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xiptat_diode1 iptat iptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xiptat_diode2 iptat iptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vdet
* 5 uA PTAT through 119 kohm on top of a weak-inversion diode
* The sum still rises by about 1.3 mV/K, because a single VGS is flat only near
* 0.9 V. The resistor ratio to R_PTAT cancels the sheet resistance corner.
Xvdet_source1 vdet ptat_gate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xvdet_source2 vdet ptat_gate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xvdet_resistor vdet vdet_foot vss sky130_fd_pr__res_high_po w=1.41 l=516.7
Xvdet_diode1 vdet_foot vdet_foot vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xvdet_diode2 vdet_foot vdet_foot vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* start-up
* While ptat_core is low, start_gate follows ptat_gate and the kick device pulls
* ptat_gate down. Once ptat_core is up, the pull-up has VSG below 0.5 V and
* start_gate is held at vss, so the branch carries only leakage.
Xstart_pullup start_gate ptat_core ptat_gate vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstart_pulldown start_gate ptat_core vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstart_kick ptat_gate start_gate start_source vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* opens the kick path in power-down, where start_gate sits at vdd
Xstart_enable start_source enable vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down clamps
Xnbias_off nbias pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xpbias_off pbias enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xvcm_off vcm pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xptat_gate_off ptat_gate enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xptat_core_off ptat_core pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xiptat_off iptat pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xvdet_off vdet pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* wire loads
Cw_nbias nbias vss 50f
Cw_pbias pbias vss 30f
Cw_iptat iptat vss 40f
Cw_iref iref vss 20f
Cw_vcm vcm vss 30f
Cw_vdet vdet vss 20f
Cw_ptat_gate ptat_gate vss 10f
Cw_ptat_core ptat_core vss 10f
.ends ifc_bias
