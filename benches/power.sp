IF channel supply current, active and after power-down

* Active power is read at the operating point with PD low. PD then rises and
* the channel sleeps for 10 ms with CLK low, so that every node the
* power-down switches leave alone has drifted on leakage. Nothing switches
* in the sleep, so its step is coarse.
.include cells/ifc_core.spice
.include cells/ifc_top.spice
.include build/seq/ifc_seq.spice

* supplies, IBIAS from a PMOS mirror on the bias generator's own rail
Vdd vdd 0 {vdd}
Vbg vbg 0 1.8
Iref_bg bgd 0 10u
Xbg_diode bgd bgd vbg vbg sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbg_out ibias bgd vbg vbg sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PD low at the operating point, high from 1 us; CLK static low
Vpd pd_src 0 pwl(0 0 1u 0 1.002u {vdd})
Rpd pd_src pd 1k

* GAIN high at the operating point, low through the sleep
* Low asks for the input shunt, which power-down must still hold off, so
* the sleep current and the shunt's gate are read in that state.
Vgain gain_src 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)
Rgain gain_src gain 1k
Vclk clk_src 0 0
Rclk clk_src clk 1k

* mid trim code, idle input
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trim3 0 {vdd}
Vsp src_p 0 0.9
Vsn src_n 0 0.9
Rsp src_p inp 100
Rsn src_n inn 100
Cdata data 0 20f
Cready ready 0 20f

Xdut vdd 0 inp inn ibias pd gain clk trim0 trim1 trim2 trim3 data ready ifc_top

.control
set num_threads=1
op
let p_active_mw = -i(Vdd) * v(vdd) * 1e3
let ready_op_v = v(ready)
echo "p_active_mw = $&p_active_mw"
echo "ready_op_v = $&ready_op_v"
destroy all
* Trapezoidal integration rings on the supply's capacitance at a step this
* coarse (1.7 uA at 10 ms against 1.6 nA at the operating point with PD high),
* and gear damps it.
option method=gear
save i(Vdd) v(xdut.xshunt.on)
tran 1u 10.001m 0 100u
meas tran i_sleep find i(Vdd) at=10.001m
meas tran shunt_gate find v(xdut.xshunt.on) at=10.001m
let i_pd_na = -i_sleep * 1e9
echo "i_pd_na = $&i_pd_na"
let shunt_gate_pd_v = shunt_gate
echo "shunt_gate_pd_v = $&shunt_gate_pd_v"
rusage time trantime tranpoints
.endc
.end
