* IF channel macro, one level above the leaf blocks
.subckt ifc_top vdd vss inp inn ibias pd gain clk trim0 trim1 trim2 trim3 data ready

* bias and input coupling
Xbias vdd vss ibias pd nbias pbias vcm iref iptat vdet ifc_bias
Xinput inp inn vinp vinn vcm vss ifc_input
Xshunt inp inn gain pd vdd vss ifc_shunt

* tuned biquad with its master
Xcore vinp vinn bpp bpn vc sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11
+ sel12 sel13 sel14 sel15 iref iptat vcm nbias pbias pd vdd vss ifc_core

* gain, detection and slicing
Xamp bpp bpn ampp ampn vdet iptat pd vdd vss ifc_amp
Xdet ampp ampn env envref vdet iptat pd vdd vss ifc_det
Xslicer env envref slice nbias pd vdd vss ifc_slicer

* sequencer, synthesised from rtl/ifc_seq.sv
Xseq pd clk slice trim0 trim1 trim2 trim3 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9
+ sel10 sel11 sel12 sel13 sel14 sel15 data ready vdd vss ifc_seq

* routing between blocks
Cw_nbias nbias vss 60f
Cw_pbias pbias vss 30f
Cw_iptat iptat vss 40f
Cw_vcm vcm vss 30f
Cw_vdet vdet vss 20f
Cw_iref iref vss 10f
Cw_slice slice vss 5f
Cw_pd pd vss 60f
.ends ifc_top
