# ifc_seq design notes

The sequencer is `rtl/ifc_seq.sv`, synthesised by `make seq` with Yosys onto
sky130_fd_sc_hd. `ifc/seqnet.py` writes the SPICE netlist that the benches
include (`build/seq/ifc_seq.spice`, built and not committed), with each
standard cell's pins in the order of the kit's SPICE subcircuit.

Each flip-flop instance is named after the net on its Q (`xreg_ready`,
`xreg_count0` to `xreg_count6`, `xreg_release_sync0` and `1`), and the other
cells are numbered. The names survive a new synthesis, so a bench can set a
register by name. The ook bench starts with READY high this way:
`.ic v(xdut.xseq.xreg_ready.a_1283_21#)=0` holds the node that drives the
output inverter of the kit's `dfrtp_1` low while ngspice finds the operating
point. The bench reads that node's name from the kit's cell, not from a
constant.

READY must rise 128 gated cycles after the synchronised release of PD. With
CLK at 16 MHz and its first rising edge half a period after PD falls, as in
the wake bench, that is 129.5 cycles (8.094 µs), and the row `ready_count`
holds it within 129 to 130 cycles (8.0625 to 8.125 µs) at every corner.

## Design failures

### Hold race in the counter behind a synthesised clock gate

The first cut gated the counter's clock with a latch and a small AND that
synthesis mapped to `and2_0`. In the transistor-level transient the weak
gate gave the counter a slow, late clock edge, which raced the hold time of
its flip-flops, and the count went wrong. The gate is now the kit's integrated clock gate
`sky130_fd_sc_hd__dlclkp_4`, instantiated under `IFC_KIT_CELLS` (defined for
synthesis only), whose strong output edge ends the race. The behavioural
latch and AND stay for RTL simulation.

### False counter races in the simulator

With a 1 ns maximum time step in the whole-channel transient, the counter
still showed races although the gate was the kit cell. A 0.5 ns step
cured it in the first runs, but not for good: the first whole-channel ook
and wake runs at tt, with PD falling at 2 µs, never raised READY. A run of
the sequencer alone with the same sources showed why: at the edge that
takes the count from 127 to 128, bit 6 fell and READY stayed low, so the
flip-flops had taken their new D inside the step that carried the clock
edge. That is the simulator's truncation-error control, not the circuit:
ngspice's default trtol of 7 lets a step run across the flip-flops'
switching.

Scratch runs of the sequencer alone (sky130A tt, 1.8 V, 27 °C, PD falling
at 2 µs, 16 MHz CLK, READY due at 10.09 µs):

| Options | Max step | READY at |
| --- | --- | --- |
| default | 0.5 ns | never |
| trtol=1 | 0.5 ns | 10.095 µs |
| trtol=1 | 0.75 ns | 10.095 µs |
| trtol=1 | 1 ns | 10.033 µs (one count lost) |
| trtol=1 | 2 ns | 9.845 µs (four counts lost) |
| method=gear | 1 ns | never |
| method=gear, trtol=1 | 1 ns and 2 ns | 10.095 µs |

The benches first took trtol=1 and a 0.5 ns step, for the margin of the
0.75 ns case at tt. That margin was not enough at fast_hot: in the first
whole run (`signoff run`, out folder `work/full`) the wake bench at fast_hot
raised READY 7.22 µs after PD fell, 14 counts early, while tt and slow_cold
gave 8.10 µs. The sequencer alone at fast_hot (ff, 1.98 V, 85 °C, same
sources) gave:

| Options | Max step | READY at |
| --- | --- | --- |
| default | 0.5 ns | never |
| trtol=1 | 0.5 ns | 10.033 µs (one count lost) |
| default | 0.25 ns | 10.095 µs |
| trtol=1 | 0.25 ns | 10.095 µs |

Every transient bench that needed the count (ook and wake) then ran with
trtol=1 and a 0.25 ns step. The power bench kept its coarse step, since
its figures do not depend on when READY rises. Gear with a 2 ns step also counted right
and ran 6 µs of the whole channel in 250 s against 297 s, but gear damps an
oscillation numerically and its effect on the 20 MHz response was not
measured, so the benches kept the trapezoidal rule. Icarus runs of the RTL
and of the gate-level netlist give READY 129.5 cycles after PD falls, as
the transistor run does.

### A fine step everywhere cost half an hour a run

trtol=1 and a 0.25 ns step made every ook and wake transient take about
30 minutes, and CI an hour. The ook bench no longer counts at all (it
starts from the operating point with READY preset, see above), so only the
wake bench needs the count.

The step only has to be short just after each rising clock edge. The wake
bench now drives CLK as on the chip, from a PWL source through the kit's
`sky130_fd_sc_hd__clkbuf_4` (edges of 0.10 to 0.13 ns from 10 to 90 %), and
the PWL source carries extra breakpoints every 1 ns for 2 ns after each
rising edge. Past a breakpoint ngspice takes at most a tenth of the
distance to the next one, so the step is cut to about 0.1 ns exactly where
the flip-flops switch and grows back to the 2.5 ns maximum within the
cycle. Everywhere else the default trtol of 7 holds.

The search ran on the sequencer alone (`python3 -m ifc.bench seq`, the
wake bench's sources on `build/seq/ifc_seq.spice` with nothing else), with
scratch model headers from `ifc.kit` at each corner's process, supply and
temperature. The runs are in `work/rt/seq/` and `work/rt/seq_tt_*`. Every
run has PD falling at 0.2 µs and ends at 9.2 µs, and a right count is
129.5 cycles.

| Corner | Method, trtol | Max step | Breakpoints after each rising edge | READY (cycles after PD falls) | Time points | CPU of the run |
| --- | --- | --- | --- | --- | --- | --- |
| tt | trap, 7 | none | none (pulse source) | never (timestep too small at 2.01 µs) | | 594 s for both |
| tt | trap, 1 | none | none (pulse source) | 129.502 | 112,253 | |
| tt | trap, 7 | 0.5 ns | none (pulse source) | never | 19,027 | 103 s |
| tt | gear, 1 | 2 ns | none (pulse source) | 129.502 | 19,722 | 154 s |
| tt | trap, 7 | 2.5 ns | every 0.1 ns for 2 ns, after falling edges too | 129.497 | 30,791 | 206 s |
| tt | trap, 7 | 2.5 ns | every 0.25 ns for 2 ns | 129.498 | 12,468 | 93 s |
| tt | trap, 7 | 2.5 ns | every 0.4 ns for 2 ns | 129.498 | 10,556 | 79 s |
| slow_cold | trap, 7 | 2.5 ns | every 0.4 ns for 2 ns | 129.504 | 10,556 | 98 s |
| fast_hot | trap, 7 | 2.5 ns | every 0.4 ns for 2 ns | 129.495 | 10,406 | 85 s |
| tt | trap, 7 | 2.5 ns | every 1 ns for 2 ns | 129.498 | 8,875 | 68 s |
| slow_cold | trap, 7 | 2.5 ns | every 1 ns for 2 ns | 129.504 | 8,783 | 54 s |
| fast_hot | trap, 7 | 2.5 ns | every 1 ns for 2 ns | 129.495 | 8,644 | 56 s |
| tt | trap, 7 | 2.5 ns | one, 2 ns after | 129.498 | 8,520 | 64 s |
| tt | trap, 7 | 2.5 ns | none (PWL source) | 129.498 | 8,051 | 61 s |
| slow_cold | trap, 7 | 2.5 ns | none (PWL source) | 129.504 | 7,994 | 67 s |
| tt | trap, 7 | 0.5 ns | none (PWL source) | 129.498 | 21,260 | 156 s |

The first two rows ran in one process from a deck, and the third and
fourth from decks of their own (`work/rt/seq_tt*.sp`), with the clock from a
pulse source with 1 ns edges through the same buffer. The rest ran the
`seq` command, whose PWL clock has 0.5 ns edges.

The plain PWL clock counted right at tt and slow_cold with the 2.5 ns
step, and costs about 10 % fewer points than the breakpoints. A pulse
clock with a 0.5 ns step did not count at all, though, and the earlier
tables show counts lost with 1 ns and 0.5 ns steps, so without the
breakpoints a right count rests on where the steps happen to fall. The
benches take the breakpoints every 1 ns for 2 ns, the cheapest setting that
shortens the step where the flip-flops switch and counted right at all
three corners. The whole-channel wake bench, with the same clock and
settings, counted right at every corner:

| Corner | READY after PD falls | Cycles | Time points | CPU of the run | Run |
| --- | --- | --- | --- | --- | --- |
| tt | 8.0936 µs | 129.50 | 8,886 | 345 s | `work/rt/wake_tt_final` |
| slow_cold | 8.0940 µs | 129.50 | 8,592 | 505 s | `work/rt/wake_sc` |
| fast_hot | 8.0934 µs | 129.49 | 8,592 | 440 s | `work/rt/wake_fh` |

These are schematic runs under `signoff sim`, and `ready_count` holds them
within 129 to 130 cycles. The wake bench's 10-minute budget holds at every
corner.

## What is not built yet

The self-checking bench, the reset test that fails on an unknown output,
and the stock OpenROAD flow with its slack at the slow and fast corners
are not built; their rows stand in the pending list.
