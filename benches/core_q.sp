IF channel core: Q of the biquad on the drawn transconductor array

* The tuning leaf, the bias generator and the gain stage stay schematics
* around the array; ifc_core joins the array and its tuning with their routes.
.include $ROOT/cells/ifc_bias.spice
.include $ROOT/cells/ifc_tune.spice
.include $ROOT/cells/ifc_amp.spice
.include $ROOT/cells/ifc_core.spice

* supply and IBIAS, from a PMOS mirror on its own 1.8 V rail as in the
* channel's benches
Vdd vdd 0 {vdd}
Vpd pd 0 0
Vbg vbg 0 1.8
Iref_bg bgd 0 10u
Xbg_diode bgd bgd vbg vbg sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbg_out ibias bgd vbg vbg sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

Xbias vdd 0 ibias pd nbias pbias vcm iref iptat vdet ifc_bias

* differential drive on the common mode
Vinp vinp vcm dc 0 ac 0.5
Vinn vinn vcm dc 0 ac 0.5 180

Xcore vinp vinn bpp bpn vc sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11
+ sel12 sel13 sel14 sel15 iref iptat vcm nbias pbias pd vdd 0 ifc_core

* the gain stage loads B as in the channel
Xamp bpp bpn ampp ampn vdet iptat pd vdd 0 ifc_amp

* one-hot tap select, the code the trim decoder would give
Vsel0 sel0 0 0
Vsel1 sel1 0 0
Vsel2 sel2 0 0
Vsel3 sel3 0 0
Vsel4 sel4 0 0
Vsel5 sel5 0 0
Vsel6 sel6 0 0
Vsel7 sel7 0 0
Vsel8 sel8 0 0
Vsel9 sel9 0 0
Vsel10 sel10 0 0
Vsel11 sel11 0 0
Vsel12 sel12 0 0
Vsel13 sel13 0 0
Vsel14 sel14 0 0
Vsel15 sel15 0 0

* the run's temperature, read back after the trim
Btemp temp_probe 0 v = temper

.control
set num_threads=1
save bpp bpn vinp vinn vc vdd temp_probe

* The corner's temperature and supply are kept as strings, because the trim
* runs at 27 C and 1.8 V as in the channel's ac bench.
op
let corner_temp = v(temp_probe)
set corner_temp = "$&corner_temp"
set corner_vdd = "$&vdd"
destroy all
option temp = 27
alter vdd dc = 1.8

* trim: the code whose f0 lies nearest 20 MHz
let best = 0
let error = 1e12
let k = 0
set select = "vsel0"
while k < 16
  alter $select dc = 0
  set select = "vsel$&k"
  alter $select dc = 1.8
  ac dec 200 5e6 60e6
  let gain = db((v(bpp) - v(bpn)) / (v(vinp) - v(vinn)))
  meas ac peak max gain
  let edge = peak - 3.0103
  meas ac low when gain = $&edge rise = 1
  meas ac high when gain = $&edge fall = 1
  let centre = sqrt(low * high)
  if abs(centre - 20e6) < error
    let error = abs(centre - 20e6)
    let best = k
  end
  destroy all
  let k = k + 1
end

* Q at the chosen code and the corner's own conditions, with the VC that
* the master loop sets there
alter $select dc = 0
set select = "vsel$&best"
option temp = $corner_temp
alter vdd dc = $corner_vdd
alter $select dc = $corner_vdd
op
* a string outlives the operating point's plot
let vc_v = v(vc)
set vc_text = "$&vc_v"
ac dec 400 5e6 60e6
let gain = db((v(bpp) - v(bpn)) / (v(vinp) - v(vinn)))
meas ac peak max gain
let edge = peak - 3.0103
meas ac low when gain = $&edge rise = 1
meas ac high when gain = $&edge fall = 1
let f0_mhz = sqrt(low * high) / 1e6
let q = sqrt(low * high) / (high - low)
echo "code = $&best"
echo "vc_v = $vc_text"
echo "gain_db = $&peak"
echo "f0_mhz = $&f0_mhz"
echo "q = $&q"
.endc

.end
