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

## Logic bench and reset test

`python3 -m ifc.logic` (`ifc/logic.py`) is the bench `logic` of the rows
`logic_bench` (`logic.failures`) and `logic_reset`
(`logic.unknown_outputs`). In `$SIGNOFF_DIR` it synthesises
`rtl/ifc_seq.sv` with the Makefile's own rule for the gate netlist (`make
-B SEQ=$SIGNOFF_DIR/seq`), so a fault patched into the RTL reaches the gates
too. It then compiles and runs two Icarus benches, each on the RTL and on
that netlist with the kit's functional cell models (`-DFUNCTIONAL
-DUNIT_DELAY=#1`: 1 ns from clock to Q in the flip-flops, no delay in the
gates). It prints the sum of both runs of each figure, and fails if a tool
is missing, a compile or a run fails or passes its time limit, or a figure
line is missing, doubled, not a whole number, or at odds with the lines
that name each failure.

`tb/ifc_seq_tb.sv` is self-checking. It releases PD with the first CLK
rising edge 0 to 62.5 ns later, on a 1.25 ns grid and at 1 ps, 10 ps,
100 ps and 1 ns from each edge, and it re-asserts PD at the same offsets
after a rising edge. CLK stops when PD rises and stays static until PD
falls, so each assertion is paired with a release phase that suits the
level it leaves CLK at. 68 releases run to READY, and 41 more are cut short
by PD after 1 to 129 CLK edges. Each trial checks:

- READY 129 to 130 CLK periods after PD falls, and on the 130th rising edge
  after it, with the gated clock starting on the 3rd (a rising edge at the
  instant PD falls may be taken or missed, so there the 130th or 131st, and
  the 3rd or 4th);
- exactly 128 gated clock edges before READY, and none after it: over 32
  more CLK cycles the gated clock has no rising edge and ends low, and the
  count and READY do not move;
- DATA low until READY and equal to SLICE after it, with SLICE a
  pseudo-random level held 7 to 70 ns from a fixed seed (sampled every
  3.1 ns once the inputs have been still for 5 ns; any rise of DATA while
  READY is low fails too);
- on PD: READY, DATA, the count and the synchroniser at 0 within 5 ns,
  and then no change on CLK, the gated clock, the count, the synchroniser,
  READY or DATA for the 1 µs that PD stays high; a cut-short trial also
  checks that READY had not risen and that the gated clock had run only
  after the synchroniser;
- SEL one-hot at the trial's TRIM code (the code changes in each PD), and
  no output at x or z.

All sixteen TRIM codes are also checked once in the first PD. In the gate
run READY may lag its CLK edge by up to 2 ns; in the RTL run by nothing.

`tb/ifc_seq_reset_tb.sv` runs four copies with every register at x and every
input at x at time zero. TRIM, SLICE (high, so that DATA shows READY) and
CLK are driven from 1 ns, PD only from 300 ns: CLK static low, CLK static
high, CLK toggling until PD rises, and CLK toggling for four cycles into PD
(outside the pin table, to show that the reset holds). Each copy checks
SEL, DATA and READY for 0 or 1 at 10 ns and 600 ns into PD and at 2, 5 and
140 CLK cycles after PD falls, and the test is void, with no figure, if the
registers were not at x to begin with. PD starts at x rather than at 1
because the RTL's flip-flops reset on PD's rising edge: with PD at 1 from
time zero the RTL registers stay at x, while the kit's models reset on the
level.

Measured, before the clock gate fix described below, by `signoff sim CONFIG logic --corner tt`, where CONFIG is a copy
of `signoff/ifchannel.toml` with the logic bench added:

| Run | Checks | Failures | READY after PD falls | Unknown output bits |
| --- | --- | --- | --- | --- |
| RTL | 1203 | 0 | 129.000 to 130.000 cycles, 129.500 with the first edge half a period on | 0 of 360 |
| Gate netlist | 1203 | 0 | 129.016 to 130.016 cycles, 129.516 | 12 of 360 |

The whole command, synthesis, four compiles and four runs, takes 2.2 to
2.3 s of CPU (`cpu_s`), one thread each.

The planted fault `tests/faults/sequencer_rtl_slip.patch` opens the clock
gate from `release_sync[0]`. It gives `failures = 589` (243 RTL, 346 gate):
READY 128 to 129 cycles after PD falls in the RTL run (0.016 cycles
later in the gate run), on rising edge 129, with the gated clock from
edge 2. The gate run fails more checks because synthesis drops the
unused second stage and ties `release_sync[1]` to x, which the bench's
reset check reads. `signoff run` with that fault alone reported it caught
by `spec:logic_bench`. Scratch copies of the RTL with other slips gave, in
the RTL run: counter one bit short 226 failures, clock gate not closed by
READY 68, DATA not gated 362, DATA gated by `run` 258, TRIM decoded one
code up 123, one synchroniser stage 243, counter not reset by PD 793,
latch transparent while CLK is high 243. Gating the count's increment with
`release_sync[1]` gave 0, as it should: the gated clock runs only when that
bit is high, so the slip changes nothing.

## Design failures found by the logic benches

### Counter unknown after a power-down with CLK high

The reset test gives 12 unknown output bits, all in the gate run and all
in the copies where CLK is high through PD (`clk_high`, and `clk_running`,
where PD rose while CLK was high): READY and DATA are x from 2 cycles after
PD falls to the end. The RTL run gives none.

The latch of the kit's clock gate `dlclkp_4` has no reset and is
transparent only while CLK is low. With CLK high from the start, it never
opens, so its state and the gated clock are x all through PD. When PD
falls, the counter's flip-flops leave reset with their clock at x, and the
kit's `dfrtp` model then gives x for each flip-flop whose D differs from
its Q: `count[0]` 1 ns after PD falls, the rest of the count and READY
within 8 ns. At the next low phase of CLK the latch takes `run`, which
depends on READY and is x itself once the synchroniser has released, so the
gated clock stays x and the count never recovers in the simulation. The
RTL's flip-flops reset only on PD's edge and see no edge at PD's fall,
so they stay at 0.

On silicon the latch holds 0 or 1 and the gated clock is static at that
level while CLK is high. The latch cannot change before CLK falls, and
then it takes `run` = 0, so no rising edge reaches the counter and it
leaves reset at 0. The unknown is the models', but the gate netlist cannot
be shown to come out of reset when CLK is high in PD, which the pin table
allows.

The fix holds the gate's clock input low while PD is high
(`gate_clk = clk & ~pd` in `rtl/ifc_seq.sv`, for the kit's gate and the
behavioural latch alike), so that its latch is transparent in PD and holds
`run` = 0. Synthesis puts a `nor2b_1` in the gate's clock path. After the
fix the logic bench gave 0 failures of 1203 checks and 0 unknown output
bits in both RTL and gate runs (`python3 -m ifc.logic`), with READY 129.516
cycles after PD falls in the gate run when the first edge is half a period
on. The sequencer alone on transistors, with the wake bench's sources and
settings (`python3 -m ifc.bench seq` under `signoff sim` of a scratch
configuration, out folder `work/seqrun`), still counted right:

| Corner | READY after PD falls | Cycles | Time points | CPU of the run |
| --- | --- | --- | --- | --- |
| tt | 8.0938 µs | 129.500 | 8,984 | 44.7 s |
| slow_cold | 8.0943 µs | 129.508 | 8,585 | 42.0 s |
| fast_hot | 8.0933 µs | 129.493 | 9,136 | 43.9 s |

The planted fault, redrawn against the fixed RTL, still gives
`failures = 589`.

### The clock gate races the synchroniser on a slow PD edge

`make pd-edge` (the conditions note, section PD edge rate, runs on the
tree of commit b674833, whose sequencer and PD path are unchanged since)
let PD fall over 2 ns to 2 µs at tt. Up to 200 ns READY stays 129.0 to
130.2 cycles after PD crosses VDD/2, over eight CLK phases on the
sequencer alone. From somewhere between 200 ns and 1 µs the clock gate
opens in the same cycle as the synchroniser's second flip-flop instead of
one cycle later, and READY can come a cycle early (128.9 cycles at 1 µs).
The cause is the gate's clock, `clk & ~pd` through a `nor2b` on the raw PD
pin. While PD sits near mid-rail that gate is slow, and the latch is still
open when `run` rises. The synchroniser's release itself lags PD's VDD/2
crossing by 5.6 ns per 100 ns of fall time, so the 129 to 130 window holds
to within 2 ns up to about 39 ns of fall.

Nothing was changed. The pin table states that PD must fall in at most
35 ns. A Schmitt or buffered PD input would remove the race but not the
lag, and taking the gate's PD term from the synchronised release would
remove both; either needs the flow and the logic benches run again.
