IF channel supply current, active and after power-down

* The channel wakes, runs idle past READY, then sleeps for 10 ms so that every
* node the power-down switches leave alone has drifted on leakage.
.include cells/ifc_core.spice
.include cells/ifc_top.spice
.include build/seq/ifc_seq.spice

* supplies, IBIAS from a PMOS mirror on the bias generator's own rail
Vdd vdd 0 pwl(0 0 1u {vdd})
Vbg vbg 0 1.8
Iref_bg bgd 0 10u
Xbg_diode bgd bgd vbg vbg sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbg_out ibias bgd vbg vbg sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PD high on the ramp, low at 2 us, high again at 14 us; CLK runs 136 cycles
Vpd pd_src 0 pwl(0 0 1u {vdd} 2u {vdd} 2.002u 0 14u 0 14.002u {vdd})
Rpd pd_src pd 1k
Vclk clk_src 0 pulse(0 {vdd} 2.03125u 2n 2n 29.25n 62.5n 136)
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

Xdut vdd 0 inp inn ibias pd clk trim0 trim1 trim2 trim3 data ready ifc_top

.control
set num_threads=1
* the sequencer's counter counts right only with a tight truncation tolerance
option trtol=1
save i(Vdd) v(vdd) ready
tran 10n 10.014m 0 0.5u uic
meas tran i_active avg i(Vdd) from=12u to=14u
meas tran v_active avg v(vdd) from=12u to=14u
meas tran i_sleep avg i(Vdd) from=10.004m to=10.014m
let p_active_mw = -i_active * v_active * 1e3
let i_pd_na = -i_sleep * 1e9
echo "p_active_mw = $&p_active_mw"
echo "i_pd_na = $&i_pd_na"
.endc
.end
