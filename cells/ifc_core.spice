* IF channel core: the drawn transconductor array and its tuning, one level above both
.subckt ifc_core vinp vinn bpp bpn vc sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10
+ sel11 sel12 sel13 sel14 sel15 iref iptat vcm nbias pbias pd vdd vss
Xgmc vinp vinn bpp bpn ap an tp tn mp mn vc ncas pfix pcma pcmb pcmm nbias vdd vss ifc_gmc
Xtune ap an bpp bpn tp tn mp mn vc ncas pfix pcma pcmb pcmm sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ iref iptat vcm nbias pbias pd vdd vss ifc_tune

* Routes from the array's ports to ifc_tune and ifc_amp, at 0.14 fF/um as
* the array's own met3 buses extract. The floorplan and the lengths are in
* doc/design-notes/ifc_gmc_layout.md.
* A, B and the master outputs to the sense pairs and the error amplifier, 30 um
Cw_ap ap vss 4f
Cw_an an vss 4f
Cw_mp mp vss 4f
Cw_mn mn vss 4f
* B also runs on to the gain stage, 30 + 65 um
Cw_bpp bpp vss 13f
Cw_bpn bpn vss 13f
* master inputs and CMFB gates from the left end, 50 um
Cw_tp tp vss 7f
Cw_tn tn vss 7f
Cw_pcma pcma vss 7f
Cw_pcmb pcmb vss 7f
Cw_pcmm pcmm vss 7f
* control and bias lines from the spines, 20 um
Cw_vc vc vss 3f
Cw_ncas ncas vss 3f
Cw_pfix pfix vss 3f
.ends ifc_core
