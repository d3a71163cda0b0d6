* IF channel core: the drawn transconductor array and its tuning, one level above both
.subckt ifc_core vinp vinn bpp bpn vc sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10
+ sel11 sel12 sel13 sel14 sel15 iref iptat vcm nbias pbias pd vdd vss
Xgmc vinp vinn bpp bpn ap an tp tn mp mn vc ncas pfix pcma pcmb pcmm nbias vdd vss ifc_gmc
Xtune ap an bpp bpn tp tn mp mn vc ncas pfix pcma pcmb pcmm sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ iref iptat vcm nbias pbias pd vdd vss ifc_tune
.ends ifc_core
