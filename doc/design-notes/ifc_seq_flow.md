# ifc_seq physical flow

The sequencer is placed and routed as a small hard macro by the stock
OpenROAD-flow-scripts flow for sky130hd, installed at `$FLOW_HOME`. We do
not copy or change anything of the flow. Our side is in `flow/`: the design
configuration (`config.mk`), the constraints (`ifc_seq.sdc`), three short
hooks and the final report (`report.tcl`). `python3 -m ifc.flow` runs the
flow from RTL to `6_final.odb`, times the routed block at each corner and
prints the figures as `name = value`. Under signoff it works in
`$SIGNOFF_DIR`, and `make flow` runs it into `build/flow`. Without either
folder it fails, and a flow error, a missing report, an unparsed number or
a time-out (15 minutes for the flow, 5 for each timing run) also makes it
exit non-zero.

## Floorplan

| Item | Value |
| --- | --- |
| Die | 60 × 60 µm |
| Core | (5.52, 5.44) to (54.74, 54.40) µm, 18 rows of unithd |
| Cells | 78 (955 µm²), plus the taps and the fill |
| Utilisation | about 37 % of the core, placement density 0.5 |
| Supplies | the platform's grid: met1 rails, met4 and met5 straps, pins VDD and VSS on met5 |
| Left edge (met3) | `pd`, `clk`, `slice`, `trim[3:0]` |
| Top edge (met2) | `sel[0]` to `sel[15]` in order, 0.92 µm pitch, towards the master's tap switches |
| Right edge (met3) | `data`, `ready` |

The pin plan is `flow/pins.tcl`. Every port has a `buf_4` at its pin,
from the flow's port buffering. Note that the flow names the supplies in
capitals. SPICE does not tell them from the netlist's `vdd` and `vss`.

## Settings

Synthesis reads the RTL with slang (`SYNTH_HDL_FRONTEND = slang`) and
defines `IFC_KIT_CELLS`, so that the counter's clock comes from the kit's
`dlclkp_4`, as in the transistor netlist of `make seq`. The flow keeps the
gate, and the tree builder gives `clk` and the gated clock their own trees.

| Setting | Value | Reason |
| --- | --- | --- |
| `CORNERS` | `slow fast` | the flow repairs every corner it has loaded, not only one |
| `SLOW_LIB_FILES` | `sky130_fd_sc_hd__ss_100C_1v60.lib` | the hot slow kit view near the 1.62 V supply (see below for the cold one) |
| `FAST_LIB_FILES` | `sky130_fd_sc_hd__ff_n40C_1v95.lib` | fastest kit view near the 1.98 V supply |
| `HOLD_SLACK_MARGIN` | 0.1 ns | hold is repaired with margin, since setup has tens of ns to spare |
| `SKIP_CTS_REPAIR_TIMING`, `POST_CTS_TCL` | 1, `flow/post_cts.tcl` | the output budgets count from the mean clock arrival, which exists only once the tree is built |
| `BUFFER_PORTS_ARGS` | `-buffer_cell sky130_fd_sc_hd__buf_4` | the flow's own pick was a delay buffer |
| `PRE_*_TCL` | `flow/padding.tcl` | one free site each side of the tie cell before every legalisation |
| `NUM_CORES` | 1 | the flow shares the CI machine |

`post_cts.tcl` sets `::clock_tree_built`, reads the SDC again (from
`IFC_SDC`, because the flow has unset `SDC_FILE` by then), repairs timing
and legalises. The SDC sources `/opt/signoff/sdc.tcl`, whose
`at_mean_arrival` gives the output delays of `data` and `ready` a
reference pin on the counter's clock once the tree exists.

The tie cell (`conb_1`, the constant 1 into the first synchroniser stage)
can break npc.2 beside some cells. The padding is a guard: a run without
it was also clean in KLayout in this placement.

## Constraints

| Item | Constraint |
| --- | --- |
| `clk` | 62.5 ns (16 MHz), uncertainty 0.2 ns setup and 0.05 ns hold, driven by `clkbuf_4` |
| Derate | `set_timing_derate -early 0.95 -late 1.05` on cells and nets, read by the flow and by the final report |
| Other inputs | driven by `buf_2` |
| Outputs | 20 fF |
| `data`, `ready` | output delay 20 ns max, 0 ns min, from the mean clock arrival |
| `pd` | asynchronous, 20 ns bound (`set_max_delay`), no hold check |
| `slice` to `data` | asynchronous, 10 ns bound, no hold check |
| `trim` to `sel` | static, 20 ns bound, no hold check |

PD needs no hold check because its release reaches the logic only through
the two-stage synchroniser, and the counter's reset is removed while its
clock gate is still closed. OpenSTA takes the output delay of `data` off
the bound from `slice`, so the SDC writes that bound as 30 ns, which
leaves 10 ns from the pin to `data`.

No input has a clocked input delay, so `report_checks -from` cannot loop
through the clock gate, and the flow's own metrics stay on
(`SKIP_REPORT_METRICS` is not set).

## Figures

`report.tcl` loads `6_final.odb`, the flow's `6_final.spef` and one
corner's Liberty, reads the SDC with the tree built and reports
`report_worst_slack -max` and `-min`. A row's slack is the smaller of the
two. `violations` is the detailed router's count after its last iteration,
which must equal the entries of `5_route_drc.rpt`, plus the nets that
`check_antennas` finds on the final database. The run of `make flow`
(run folder `build/flow`), on the RTL whose clock gate is held low in
power-down (see the sequencer's design notes), gave:

| Figure | Value | Limit |
| --- | --- | --- |
| `violations` (route 0, antenna 0) | 0 | at most 0 |
| `slack_slow_ns` (setup 8.91, hold 0.598) | 0.598 ns | at least 0 |
| `slack_fast_ns` (setup 9.50, hold 0.145) | 0.145 ns | at least 0 |
| `cells`, `cell_area_um2` | 78, 955 µm² | |
| `cpu_s` (flow and both timing runs) | 60 s | |
| Wall time | 59 s | |

`signoff sim` of the bench at tt, in its own run folder, printed the same
figures and 64.3 s of CPU. Both worst hold paths are the synchroniser's
second stage (`release_sync[0]` to `release_sync[1]`). The worst setup
slack is the `slice` bound, since the register paths have about 60 ns to
spare. The flow's own final report, with both corners in one session, gave
8.921 ns setup and 0.145 ns hold, within 2 ps of ours. KLayout's DRC deck
of the platform (`make drc` in the run folder) found no marker in the GDS.
The flow's `make lvs` fails as installed and is not used.

The slow timing is read on the hot view only. The kit's cold view at the
same supply, `ss_n40C_1v60`, is 24 to 27 % slower for small cells, so it is
the slower of the two for this block, and the flow does not time it. No
static timing of the sequencer at −40 °C is run. The sequencer's counting
and READY at slow_cold (−20 °C, 1.62 V) are checked on transistors by the
wake bench (rows `ready_count` and `wake_before_ready`).

## Failures met

### Negative slack from SLICE to DATA

The first SDC bounded `slice` to `data` by 10 ns and reported −10.66 ns.
OpenSTA subtracts the 20 ns output delay of `data` from a `set_max_delay`
that ends on that port. The bound is now written as 30 ns.

### Slack read as zero

The first report printed `sta::worst_slack_cmd` with four decimals, which
gave 0.0000 for both slacks because the command returns seconds. The report
now prints `report_worst_slack`, whose value is in ns and is parsed by name.

### Dense first floorplan

A 50 × 50 µm die left 61 % of the core filled once the port and tree
buffers were in, and the placer raised its density from 0.4 to 0.61
(GPL-0302). The die is now 60 × 60 µm.

### Delay cells at the ports

Port buffering picked `clkdlybuf4s15_1`, which gave the `trim` lines a
0.68 ns slew into their 16 decoder gates at the slow corner. The flow now
buffers the ports with `buf_4`.
