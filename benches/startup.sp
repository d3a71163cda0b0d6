IF channel bias start-up from a cold supply

* supplies and power-down
Vdd vdd 0 PWL(0 0 1u {vdd})
* Loads and the IBIAS source run from vload, so I(Vdd) is the cell alone.
Vload vload 0 PWL(0 0 1u {vdd})
Vdrain drain 0 0.9
Vpd pd 0 PWL(0 0 1u {vdd} 4u {vdd} 4.01u 0)

* IBIAS source, clamped at the supply while the input is switched off
* The clamp keeps a fixed saturation current, because n=0.05 with the default
* temperature law shorts the pin at 85 C.
Iibias vload ibias_source 10u
Dclamp ibias_source vload clamp
.model clamp d(is=1e-14 n=0.05 eg=0.1 xti=0)
Vibias ibias_source ibias 0

Xbias vdd 0 ibias pd nbias pbias vcm iref iptat vdet ifc_bias

* line loads
Xnbias_load drain nbias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=90
Xpbias_load drain pbias vload vload sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=10
Xiptat_load drain iptat 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=29
Vsense drain sense 0
Xiptat_sense sense iptat 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xiref_load iref iref vload vload sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Cvcm vcm 0 2p
Cvdet vdet 0 1p

* Trapezoidal integration leaves a slow 1% creep on the sensed current, so gear is used.
.options method=gear

.control
set num_threads=1
save i(Vsense)
tran 5n 20u
meas tran i_final find i(Vsense) at=20u
let error = abs(i(Vsense) / i_final - 1)
meas tran t_settled when error=0.01 cross=last
let t_start_us = (t_settled - 4e-6) * 1e6
* A reference stuck at zero must not pass on noise around a tiny final value.
if i_final < 1e-6
  let t_start_us = 1000
end
echo "t_start_us = $&t_start_us"
rusage time trantime tranpoints
.endc

.end
