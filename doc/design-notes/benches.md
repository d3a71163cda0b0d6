# Bench notes

The tuned benches are commands in `ifc/bench.py`; `startup` and `power` are
plain decks in `benches/`. All run under `signoff`, which writes the model
header and the netlist of the cells.

## Transient benches

Every transient starts from an operating point, so that no bench spends
time on a start-up it does not measure. Only the startup bench ramps the
supply, because the start-up is what it measures.

| Bench | Operating point | What follows | Step |
| --- | --- | --- | --- |
| ook | PD low, CLK low, GAIN high, trim code set, READY preset | 10 bits at 1 Mb/s from 0.5 µs | 0.625 ns, trtol 7 |
| ook_reduced | as ook, GAIN low | the same 10 bits at 1 Vpp | 1.25 ns, trtol 7 |
| wake | PD high, CLK low | PD falls at 0.2 µs, 136 CLK cycles, stop 9 µs after PD falls | 2.5 ns, trtol 7, short steps after each clock edge |
| pd_pulse, pd_pulse_short | as ook, PD through two kit inverters | PD high for 1 µs (10 ns) from 0.2 µs, 136 CLK cycles from half a period after the release, the bits 1110100101 at 20 mVpp from 10 µs after the release | 2.5 ns, trtol 7, short steps after each clock edge |
| power | PD low, CLK low | PD rises at 1 µs, 10 ms of sleep | 100 µs, gear |
| startup | VDD at zero | VDD ramps to the supply in 1 µs with PD high, PD falls at 4 µs | ngspice's own |

The ook bench presets READY with an initial condition on the storage node
of its flip-flop (see the sequencer's design notes), so that DATA follows
the slicer from the first bit and the counter stays idle. It fails if
ngspice reports that the operating point did not converge and falls back to
its transient ramp ("Transient op started", or failed source stepping), and
if READY drops below half the supply anywhere from the first bit to the last
sample.

From the same run the ook bench prints the margins of env − envref at the
bits' sampling instants and DATA's delays. The slicer's set and release
levels are read as env − envref at the instants its output switched, so
they carry its offset, its hysteresis and its lag at the speed env moved
in that run, and the margins of the 1 and 0 bits are taken against them.
When bits are lost the slicer may never switch both ways; the bench then
prints its bit errors and leaves the margin and delay figures out, so that
their rows fail as not measured while a datasheet sweep still gets its
count. The `pulses` command behind `ook_reduced` and `make amplitudes`
runs the ook bench with GAIN at a given level and compares DATA's pulses
with the runs of 1 bits sent (`ifc/pulses.py`). `ook_reduced` takes 40
points a carrier cycle instead of 80; at 1 Vpp that moved the pulse widths
by 0.6 ns and cut its CPU time from 417 s to 173 s (runs of branch gain).

The `pdpulse` command behind `pd_pulse` and `pd_pulse_short` starts from
the ook bench's awake, tuned operating point and pulses PD high once or
more (`--pd-high W [W2 ...]`, each next pulse 5 µs after the one before).
It reads A's and B's common modes and VC as their mean over the 0.5 µs
before 10 µs after the last release of PD's source (the pin follows about
1 ns later), where the key starts to rise, against their operating-point
values (`recovery_mv`, the largest of the three), then counts the bits of
the pattern that follows, and prints the start-up hold after the release
and READY's time. Its step is the wake bench's 2.5 ns, twenty points a
carrier cycle, because it only counts bits: with 1 µs of PD at tt, 1.25 ns
gave env − envref at the 1 bits at least 48.97 mV and at the 0 bits at
most −12.43 mV, and 2.5 ns gave 48.09 and −12.43 mV, the same bits and
the same recovery figure, in 13,882 time points against 21,801 and 455 s of
CPU against 654 s (`signoff sim` at tt on the working tree before commit
1c0c830, whose bench took one pulse and its step from `--max-step`;
scratch run folders, not kept).

The wake bench measures from PD's fall at the PD pin, at half the supply.
It used to count from the start of the PD source's fall at 2 µs and to take
READY at the first sample above half the supply. Both times are now
interpolated crossings, and `t_ready_us`, `ready_cycles` and `t_settle_us`
all start from that fall. The clock and its breakpoints are described in
the sequencer's design notes.

Each transient bench prints its time points and its CPU time: the commands
print `cpu_s` (the ngspice process, from the operating system),
`tran_points` and `tran_elapsed_s`, and the decks print ngspice's `rusage`.
ngspice's analysis times are wall clock in this build (11.5 s for a run
that used 4.1 s of CPU on a shared core), so only `cpu_s` is CPU time.

## The ac bench

A corner run (`SIGNOFF_SEED` empty) measures all sixteen trim codes at
27 °C and 1.8 V for `trim_step_max_pct`, and a mismatch sample keeps to the
stepping search. The search starts from the code that the middle code's f0
and a nominal 4 % step predict, and then steps to the nearest code, so it
takes three sweeps at most codes. After the 27 °C trim the bench reads f0 at
−20 and 85 °C (`f0_cold_mhz`, `f0_hot_mhz`) in every run. The rows
`f0_cold_mismatch` and `f0_hot_mismatch` hold them within 19 to 21 MHz over
sixteen samples.

The design review's wiring on the unit source nodes is added by the bench
itself, so that it works on the schematic and on Magic's flat extraction
alike. It flattens `ifc_gmc` from the netlist and finds every nfet whose gate
is the port `vc` (the triodes, one per half-unit, 34 in all). Each triode's
drain and source net gets a capacitor of its own, 5 fF when set, so a
unit's source node carries 10 fF. The bench fails if it finds no triode, if
two triodes share a net, or if a triode touches a port of `ifc_gmc`. The
capacitors are written into the bench's copy of the netlist
(`cells_wired.spice`) at zero and set with `alter` for the last sweep.

The sweep at the corner's temperature keeps its operating point
(`.options keepopinfo`), and the bench reads three figures from it: the
headroom `vc_headroom_v` (VDD − VC) and the common-mode error of each slave
node against the master's inputs,

    cm_a_mv = (v(ap) + v(an))/2 − (v(tp) + v(tn))/2,

with `cm_b_mv` the same for bpp and bpn. tp and tn are the string taps as
the mux passes them to the master (`xdut.xcore.tp`), ap and an are inside
the core (`xdut.xcore.ap`), and bpp and bpn are the core's output ports
(`xdut.bpp`). At tt, without mismatch (`work/ac_new`, extracted array):

| Run | cm_a_mv | cm_b_mv |
| --- | --- | --- |
| −20 °C | −0.94 | −0.95 |
| 27 °C | −0.81 | −0.83 |
| 85 °C | −0.36 | −0.37 |
| 27 °C, 1.62 V | −5.67 | −5.75 |

The offset at 1.62 V is systematic, the same on A and B, and about six
times the tracking budget of 1 mV (one sigma).

## Sweep files

Every AC and noise file that a bench reads is checked against the sweep that
wrote it (`measure.Sweep`: kind, points, start and stop). The file must hold
exactly that many rows, each at the frequency that ngspice's sweep gives,
each with its columns as finite numbers. wrdata writes no header, so a
first row that does not read as numbers fails like any other. A file cut at
a row boundary, which used to read as a shorter sweep, now fails on its row
count; `tests/cases` holds such files for the AC and the noise reader.

## Design failures

### Parsing the whole macro for every analysis

The first bench commands ran ngspice in batch mode once for each trim code
and once more for the bench, and each run parsed the whole macro, kit
standard cells included, again (about 45 s each). A mismatch sample also
draws its devices anew in every process, so a die would have been trimmed
with one draw and measured with another. The commands now drive one
interactive ngspice process (`ngspice -p`): the deck is parsed once, the
trim search alters the TRIM sources, temperature and supply in place, and
the bench runs on the same draw.

### Loop gain read from one injection

A loop gain read from the voltage injection alone assumes a driver of zero
output impedance. The CMFB loops break at a diode-loaded node, where that
does not hold, so the `stab` command uses both injections (Middlebrook's
double injection); `tests/test_loopgain.py` checks the formula on a loop
whose return ratio is known, and in ngspice.

### The string servo counted as a CMFB loop

The stab command first gave `pm_cmfb_deg` as the worst of every loop but
the tuning loop, which took in the servo that holds the centre of the
master's string at VCM. The servo was never the worst loop (70.7° or more,
against 62.6° for the master's CMFB), but the row named a figure other
than its own. `pm_cmfb_deg` now covers the three CMFB loops only, and the
servo has its own figure `pm_servo_deg` and project row
`string_servo_margin`.

### NaN from ngspice's integrated noise

The noise bench first printed ngspice's own `inoise_total`. In the first
whole run (`work/full`) it gave NaN at fast_hot, and the bench printed it
as a figure. The input-referred spectrum itself was finite and positive at
every one of its 301 points there, so the NaN came from ngspice's
integration, which fits a power law between points for every device's
contribution. Which contribution failed was not traced. The bench now writes `inoise_spectrum`,
integrates its square by the trapezoidal rule (`ifc.measure`), and fails on
a missing, garbled or negative spectrum. At tt it gives 1335.9 µVrms against
ngspice's 1334.0 µVrms, and at fast_hot 1545.6 µVrms.

### Eleven half-hour ook transients

Each ook run started with the supply at zero, waited 11 µs for the channel
to wake and READY to rise, and ran all of it with the 0.25 ns step and
trtol=1 that the counter needed. One run took about 30 minutes, and the
whole sign-off had eleven. The bench now starts from the tuned operating
point with READY preset, and its step is chosen for the 20 MHz carrier
alone.

### Forty points a carrier cycle moved env

The ook step is chosen so that halving it moves no bit decision and env by
no more than 1 mV. The first choice, 2.5 ns (twenty points a carrier
cycle), raised env by 1.1 to 1.2 mV against 1.25 ns while the carrier was
on. 1.25 ns in turn gave env 0.7 to 1.4 mV lower than 0.625 ns (largest
difference 1.52 mV), and 0.833 ns 1.3 mV lower. Only 0.625 ns held against
its half: 0.3125 ns moved env by 0.23 mV at most and envref by 0.12 mV. The
error does not shrink steadily with the step. Below 0.833 ns envref rises by
about 0.5 mV while the carrier is on, and above it does not, which points
at the detector's peak charging being resolved only at the finer steps.
trtol makes no difference: at 2.5 ns and at 1.25 ns, trtol=1 moved env by
less than 0.05 mV against trtol=7. The bench takes 0.625 ns, eighty points
a carrier cycle. Every run received the pattern without error.

| Step | trtol | Time points | CPU of the run | env, mean over 100 ns at 1.2 µs | at 7.2 µs | Run |
| --- | --- | --- | --- | --- | --- | --- |
| 2.5 ns | 7 | 4,198 | 176 s | 723.20 mV | 722.62 mV | `work/rt/ook_tt` |
| 2.5 ns | 1 | 4,446 | 184 s | 723.19 mV | 722.62 mV | `work/rt/ook_t1_2500p` |
| 1.25 ns | 7 | 8,319 | 287 s | 724.33 mV | 723.77 mV | `work/rt/ook_half` |
| 1.25 ns | 1 | 8,505 | 315 s | 724.30 mV | 723.77 mV | `work/rt/ook_t1_1250p` |
| 0.833 ns | 7 | 12,421 | 273 s | 724.52 mV | 723.97 mV | `work/rt/ook_s833p` |
| 0.625 ns | 7 | 16,508 | 514 s | 725.05 mV | 725.20 mV | `work/rt/ook_quarter` |
| 0.3125 ns | 7 | 32,917 | 699 s | 725.10 mV | 725.18 mV | `work/rt/ook_eighth` |

All of these ran at tt on the same header and cells (copied from
`work/rt/ook_tt`), trimmed to code 9. The runs other than `ook_tt` ran the
bench command directly with that run's environment and `--max-step` and
`--trtol`, because the step is not a setting of the configuration. CPU
times of different runs are not strictly comparable, because up to ten
simulations shared the eight cores (the 0.833 ns run took less CPU than the
1.25 ns run with trtol=1). A run at 0.417 ns was stopped unfinished, since
0.833 ns had already missed.

At 0.625 ns the ook run takes 401 s of CPU at tt (`work/rt/ook_tt_625`),
against the 6 minutes that we budget for it. 1.25 ns would stay inside the
budget (232 s in `work/rt/ook_tt_final`) but fails the step check, and we
did not trade the check for the budget.

### Parallel ac runs out of memory

With each code's operating point on Sparse and every node of the sweep
kept, one ac run of the extracted channel held about 3 GB, and on a shared
machine the kernel killed four of sixteen mismatch samples of a helper's
run. On KLU, with the switch transient writing only its saved vectors, a
run holds about 1.3 GB, so eight parallel runs fit in the machine's 23 GB.

### Attempt records given as text

The row `trim_step` listed its three attempts in `out_of_reach` as
sentences. signoff reads each entry as the path of a record, and the
`.ci/run` of 78125cf printed "there is no file ..." for it (the row was on
the pending list, so the run stayed open). The attempts are now three
record files, and the run of f3dc8c3 notes the row as out of reach.

### Trapezoidal ringing in the sleep

The power deck's sleep first ran on the trapezoidal rule with a 100 µs
maximum step. The supply current at the end of 10 ms was 1.67 µA, and it
swapped sign and size from one point to the next (1.33 µA at 10 µs,
−0.96 µA at 1 ms). An operating point with PD high gave 1.62 nA, so the
current was the rule ringing on the supply's capacitance, not leakage. The
sleep now runs with gear, whose current falls smoothly from 3.7 nA at
10 µs to 1.62 nA at 1 ms and stays there (`work/rt/power_probe`).

### Noise from a transient start

With the mirrored CMFB loops the noise bench at fast_hot printed an input
noise of 257,852 µVrms, and the model bench stopped on a math domain error
there (the `signoff run` of branch cm3, out folder `work/full4`). The
channel's AC gain at the same corner was normal (24.5 from the input to
the gain stage at 20 MHz), and the output noise was 0.92 mV against 2.7 mV
at 27 °C. The noise analysis computes its own operating point. At 85 °C and
1.98 V, with the trim search's reltol of 1e-5 still set, that point failed
Newton, gmin and source stepping, and ngspice started it from a transient
ramp instead, which is a power-up without the start-up hold: it ended at a
point where the channel had almost no gain. An `op` and an `ac` from the
same guesses converged, and so did the noise analysis at reltol 1e-3
(1,649 µVrms; scratch runs `work/no_*`). More Newton iterations, a gmin of
1e-10, a shunt of 1e12 Ω on every node, 100 gmin steps and guesses taken
again from an AC point at the corner did not help. Each .noise of the noise
and model benches now runs at the default reltol, and every ngspice command
of the benches fails when ngspice prints that it fell back to a transient
start, so such a point can no longer give a figure. That check then stopped
the model bench on the three ff RC corners of `make model-spread` (27 °C,
1.8 V), whose noise points fell back even at reltol 1e-3; a node-voltage
tolerance of 100 µV instead of ngspice's 1 µV converged there (1,589 µVrms
at rc_ff_low, scratch run), KLU refuses `.noise`, and an abstol of 1e-10 A
or 2000 Newton iterations did not help. The noise analyses now run with
that vntol, and the noise bench gave the same figures to the last digit at
tt, slow_cold and fast_hot (1391, 1150.6 and 1651.8 µVrms). The high-gain
pcm nodes of the mirrored CMFB loops are the likely reason that Newton does
not settle on 1 µV there; no run separated it. The spread report first named
such a failed run by the first line that began with "model:", one of the
bench's own progress lines; it now takes the last, which is the error.

### A blocking search stopped by the margin measurement

The first `make blocking` on the released signal path stopped both searches
at their second run (80 mVpp, `work/conditions/blocking` of branch int).
The ook bench had printed its bit errors (5, DATA held high), then failed
on the margins, because the slicer never fell in the record, and exited
with 1, so the search saw a run with no result. The bench now prints the
bit errors and leaves the margin and delay figures out when the slicer
does not switch both ways, and exits 0; the margin and delay rows then
fail as not measured, which `signoff sim` reported for a row on a missing
figure of a short bench (`work/missfig`). The search ran again with the
change and found its edges.

### A PD fall option that stopped the clock before READY

The wake bench was given a PD fall-time option for the datasheet's PD runs.
Its CLK stops after 136 cycles and the run ends at 9.2 µs, so for a fall of
about 0.7 µs or more READY would never come; this was found by reading the
code before any such run. The option was taken out of the wake bench, and
`ifc/conditions.py` runs its own wake command whose clock and stop time
grow with the fall time.

### A recovery window that took in the key's edge

The PD-pulse bench first ended its recovery window 10 µs after PD's release
at the pin, which follows the source by 0.8 to 1.2 ns, while the pattern's
key starts to rise 10 µs after the source's release; the window so took in
about 1 ns of the key's 2 ns edge. This was found by reading the code after
run `ci-35ba897`. The window now ends where the key starts to rise; at tt
the figures did not change (`recovery_mv` 0.0000, no bit error).

## Run times

CPU time of one run, one ngspice thread. The times before are the wall clock
of the runs of the first whole sign-off, which shared eight cores, so they
overstate CPU time a little. The times after are each run's own CPU time
(`cpu_s`, or for a deck the ngspice process under `/usr/bin/time`).

| Bench | Kind | Before | Timed in | After | Run |
| --- | --- | --- | --- | --- | --- |
| startup | transient, ifc_bias alone | 2 s | `signoff sim`, tt | 1.5 s | `work/rt/startup_tt` |
| power | op, then 10 ms of sleep | 1026 s | whole `signoff run` (`work/full`), tt | 25 s | `work/rt/power_tt3` |
| ook | trim search, 10.3 µs transient | 1831 s | `signoff sim`, tt | 401 s | `work/rt/ook_tt_625` |
| wake | trim search, 9.2 µs transient with the count | 1498 s | `signoff sim`, fast_hot | 440 s at fast_hot, 345 s at tt, 505 s at slow_cold | `work/rt/wake_fh`, `wake_tt_final`, `wake_sc` |
| ac, corner | sixteen codes, five sweeps | about 60 s | `signoff sim`, tt | 159 s | `work/rt/ac_mc` |
| ac, mismatch sample | stepping search, five sweeps | | | 73 to 82 s | `work/rt/ac_mc` |
| stab | trim search, ten AC sweeps | 100 s | as ac | 94 s | `work/rt/stab_tt` |
| noise | trim search, one .noise sweep | 31 s | as ac | 39 s | `work/rt/noise_tt` |

Every AC analysis begins with an operating point, and before the nodesets
below each one took about 9 s of CPU: Newton's method does not converge from
ngspice's initial guess, and dynamic gmin stepping needs about 1000
iterations.
The 200 frequency points a decade cost well under a second. So an ac run
costs about one operating point per sweep, and a corner run, with sixteen
trim codes, the headroom point and four sweeps after the trim, takes
about 2.5 minutes instead of one. More iterations for the direct attempt
(itl1=1000), a larger gmin factor, and source stepping alone were tried
(`work/rt/ac_tt`), and none was faster. The three temperature points of a
corner each repeat the same sixteen-code sweep at 27 °C. Only one of them
needs it for `trim_step_max_pct`, and the other two could keep to the
stepping search and save about 13 operating points (2 minutes) each. The
bench cannot tell at which point `signoff` judges that row, though, so all
three keep the sweep.

From these figures a whole sign-off needs about 9,400 s of CPU without the
model, logic and flow benches and the faults, which are not built: ac
2,700 s (nine corner runs and sixteen samples), ook 4,400 s (three corners
and eight samples at about 400 s), wake 1,300 s, stab 850 s, noise 120 s,
power 75 s and startup 5 s. The longest single run is the wake bench at
slow_cold (505 s), so eight cores can finish in well under 30 minutes, but
the 10,000 s budget leaves little for the parts still to come. The ook
samples and corners other than tt, and the wake and ac runs other than
those named above, were not run here.


### Operating points from nodesets

This was the first remedy, and the next section replaces it. ngspice has
no command that starts an operating point from the last solution: each `ac` begins again from its junction guesses. A nodeset does
start it near a solution, but nodesets are read only when a deck is
parsed. The ac and stab benches therefore measure their first code as
before, with gmin stepping, read the operating point kept with that sweep,
and load the deck again with a nodeset on each of the macro's nets one or two levels down (55 nets, the
sequencer's and the trim lines left out). Every later operating point of the
run starts there and needs about 30 to 60 Newton iterations. A code far
from the first one sometimes does not converge from the nodesets, and
ngspice then falls back to gmin stepping by itself, so the figures never
depend on the nodesets converging.

Scratch runs on the bench's own deck (`work/opx`) gave these findings:

- Nodesets on fewer nets fail. The tuning loop's nets alone (vc, tp, tn,
  mp, mn) or everything but them both fall back to gmin stepping, and so do
  nodesets on the bias block, on ifc_tune or on the sequencer alone.
- Nodesets on more nets cost more. Each iteration with nodesets held
  reorders the matrix, so the 344 analog nets took 10 s for 52 iterations,
  more than gmin stepping.
- The nodeset solution is not the gmin solution at the default reltol
  (1e-3). VC came out 0.8 mV apart at code 9, about 0.25 % of f0. With
  `option reltol=1e-5` for these benches both give VC within 0.1 µV and f0
  within 2e-6, for three more iterations.
- Loading the deck again with `source` draws the same mismatch die, because
  the header sets the seed (VC 1.0951327188 V in both loads of a mismatch
  deck). The bench measures the first code again after the load and fails
  if f0 moved by more than 1e-4.
- `alterparam` on nodeset parameters with `reset` was tried to update the
  nodesets for each code without a parse. It converged for some updates and
  fell back to gmin stepping for others (updating iref, nbias, pbias, vcm or
  vdet to their own converged values was enough), so it is not used.
- KLU cannot take a nodeset, so the ook and wake benches, which run their
  transients on KLU, keep their trim search on gmin stepping.
- Copying only the sixteen kit cells that the sequencer uses, instead of the
  whole standard-cell library, cuts each parse from 5.9 to 4.1 s. Every
  bench that includes the macro does this.
- The headroom op of the ac bench is gone, since the sweep keeps its own
  operating point.

Each pair below ran the bench command on the same header and netlist
(copied from the tt runs of `work/ac_base`, extracted array) at the same
time, the code before the change from a copy of commit 00daf84
(`work/oldcode`), so that both saw the same load. The machine was shared
with other work (load about 6 on 8 cores). The old code's corner run took
201.9 s earlier in the day (`work/ac_base`) and 153 to 189 s in the last
clean-clone run, so the times here run 1.3 to 1.7 times high, and the ratio
is the figure to read.

| Bench | Before | After | Run (after, before) |
| --- | --- | --- | --- |
| ac, corner (tt, 27 °C, sixteen codes) | 258.5 s | 176.0 s | `work/rt_new_c27`, `work/rt_old_c27` |
| ac, mismatch sample 1 (tt, three codes) | 121.3 s | 73.4 s | `work/rt_new_s1`, `work/rt_old_s1` |
| stab (tt, 27 °C) | 158.4 s | 89.9 s | `work/rt_new_stab`, `work/rt_old_stab` |
| noise (tt, 27 °C), with nodesets | 55.8 s | 83.7 s | `work/rt_new_noise`, `work/rt_old_noise` |

Every f0 of the corner run (sixteen trim codes and the sweeps after the
trim) agreed with the run before within 3e-5, and the sample's within
3.2e-6, with the same codes chosen. The stab margins and the noise figure
came out the same to the printed digit. In the corner run three of the 22
operating points fell back to gmin stepping, in the sample one (the
first).

The noise bench measures only two or three operating points, and there the
second parse and the check sweep cost more than they save (its `.noise`
operating point also fell back to gmin stepping), so it keeps its search on
gmin stepping, and so does the model bench's channel run for the same
reason. Both still parse the shorter cell library.

Against the caps the change is not enough. Scaled by these ratios, the
clean-clone run's 153 to 189 s for a corner ac run become about 105 to
130 s (cap 60 s), and its 54 to 99 s for a mismatch sample about 33 to 60 s
(cap 40 s). The operating points from nodesets take 30 to 60 iterations,
but each iteration with nodesets held reorders the matrix,
so one costs about a third of a gmin-stepped one rather than a tenth. The
rest of a corner run is the two parses (about 10 s), the first gmin-stepped
point, the fallbacks, and 171 frequency points in each of 22 sweeps.


### Operating points from the code before

The nodesets still left a corner ac run at 153 to 189 s of CPU. A profile
of one run (`work/probe2`, the deck of `work/rt_old` at tt, 27 °C, with
ngspice's `rusage all`) showed where it went. An operating point from
ngspice's junction guesses takes 1001 Newton iterations (the direct attempt
and then dynamic gmin stepping) and 8 to 10 s of CPU on Sparse 1.3. The
matrix load takes 58 % of that, the factorisations 26 % and the solves 9 %,
and the reorders under 3 %. The matrix has 9,399 equations, and 5,295 of
them are the three body nodes that each of the 1,765 MOSFETs brings with
its body resistor network. The 171 frequency points of a sweep cost about
1 s on Sparse and 0.5 s on KLU, and parsing the deck 4 to 6 s. The kit's
cells of the sequencer are a small part of the circuit, but they matter for
the convergence (below).

The search now starts every code from the solution of the code before
without loading the deck again. A BSIM4 instance takes an initial condition
`ic` (vds, vgs, vbs), which an operating point uses as its first guess and
never enforces, and `alter` can set it between analyses. The first code is
solved as before, from scratch, and every MOSFET's `ic` is then set from the
node voltages of that operating point. Tried on the same code again, Newton
converged in 4 iterations (0.5 s).

A neighbouring code from those guesses did not converge, and ngspice fell
back to gmin stepping (1006 iterations). Among the 46 MOSFETs that move by
more than 0.2 V between codes 8 and 9 are the select inverters and the
transmission gates of both codes' taps, the logic that the code drives.
With only those taken from code 9's own solution and every other device
from code 8, Newton
converged in 4 iterations, so the analog part may start from the old code
and only the logic needs the new one. The bench therefore switches codes
with a short transient. The trim sources carry a PWL that ramps the pins
from the old levels to the new ones in 0.2 ns, the transient runs for 2 ns
at reltol 1e-3 from the old code's operating point, and the guesses are set
from its last point. In 2 ns the decoder and the muxes settle and the
analog loops hardly move. The AC operating point of the new code then takes
14 to 17 iterations, and the whole switch and sweep about 2 s.

Every code is still measured by an AC analysis on transistors at 27 °C and
1.8 V, whose operating point Newton solves at reltol 1e-5 with the code's
own sources, so the guesses only choose where it starts. When Newton does
not converge from them, ngspice falls back to gmin stepping by itself, and
the search prints how many of its operating points did so (the first code
only, in every run below). A switch transient that falls back to ngspice's
transient start, a switch file that is cut, garbled or ends early
(`measure.read_final_point`), and an operating point that fails
("operating point failed", "aborted") fail the run.

These were tried and not kept:

- A DC sweep of the trim pins between codes (through E sources with a
  common ramp, steps of 0.1 and 0.02 of the swing). Six of its eleven points
  fell back to gmin stepping, about 6,000 iterations for one switch.
- Leaving the logic's guesses at ngspice's defaults, with the analog part
  from the old code. It fell back to gmin stepping (1006 iterations).
- A 1 ns switch (ramp in 0.1 ns). Three operating points of the corner run
  fell back to gmin stepping, against one with 2 ns (`work/rt_var1n`).
- Writing the transient's 551 MOSFET nodes without a `save` list. Each
  switch spent 2.9 s in `wrdata` against 0.3 s with one. Most of the 0.3 s
  went into parsing the `v()` expressions, so the bench now writes the saved
  vectors whole (`wrdata all` with `wr_vecnames`, under 0.01 s) and reads
  them by the names in the header.
- Carrying the analog nodes one more code ahead (each node that moved less
  than 0.1 V since the switch before, moved again by the same amount). The
  fast_hot corner run took 62.6 s against 62.9 s without it
  (`work/rt_prof_fh2`, `work/rt_prof_fh`).
- Writing every guess at each switch. Only the devices whose voltages moved
  by more than 2 mV are written now, 50 to 300 `alter` commands instead of
  1,765 (0.8 s).

KLU does the same iterations for half the CPU (the first operating point
4.2 s against 8.4 s on Sparse), and the f0 it gives differs by 5e-6, so the
ac and stab benches now run on KLU. KLU cannot take a nodeset, which no
longer matters. On KLU the stab run at tt took 20.4 s against 30.3 s on
Sparse, with the same margins (`work/rt_stab_klu`, the bench command run
directly on the header and cells of `work/rt_new_stab`). The noise bench
stays on Sparse, because KLU breaks `.noise`. The model bench's channel
run, noise and stab keep the last guess after the search, at reltol 1e-5.
The ook bench uses the guesses for its search and then clears them and
returns to the default reltol, so that its transient starts from the same
operating point as before. The wake bench
keeps the plain search, because PD is high at the start of its transient
and a switch would start from a sleeping channel.

Each pair below ran on the same header and cells. The ac runs went through
`signoff sim` with the bench code of commit a64d401 (`work/rt_old`) and of
this change (`work/rt_new`, `work/rt_new_ends`). The stab and noise runs
before the change ran the old bench command directly on the header and
cells of the run after it. All ran on the extracted array and the cells of
commit a64d401. The machine was shared, with a load
of 8 to 18 on 8 cores.

| Bench | Before | After | Run (before, after) |
| --- | --- | --- | --- |
| ac, corner (tt, 27 °C, sixteen codes) | 197.0 s | 53.4 s | `work/rt_old`, `work/rt_new` |
| ac, corner (tt, 27 °C, 1.62 V, sixteen codes) | 249.8 s | 55.0 s | `work/rt_old`, `work/rt_new` |
| ac, corner (tt, −20 °C and 85 °C, at 1.8 and 1.62 V) | | 14.9 to 18.4 s | `work/rt_new_ends` |
| ac, mismatch samples 1 and 2 (tt, two codes) | 82.1 s, 91.5 s | 14.2 s, 14.7 s | `work/rt_old`, `work/rt_new` |
| stab (tt, 27 °C) | 59.0 s | 30.3 s | `work/rt_old_stab`, `work/rt_new_stab` |
| noise (tt, 27 °C) | 27.4 s | 29.5 s | `work/rt_old_noise`, `work/rt_new_noise` |
| model (tt, 27 °C) | 143.1 s | 142.2 s | `work/rt_old_model`, `work/rt_new_model` |
| ook (tt, 27 °C) | | 288.3 s | `work/rt_new_ook` |
| wake (tt, 27 °C), search without guesses | | 269.0 s | `work/rt_new_wake` |

Every figure of the ac runs agreed with the run before within 5e-6
(`f0_mhz` 19.8335 and 19.8334 MHz at tt, 19.8038 MHz both at 1.62 V), and
the trim codes were the same. The stab margins, the noise figure (1382.19
µVrms) and the model bench's figures came out the same to the printed
digit, except the model's `q_channel` (4.9626 before, 4.9628 after, now at
reltol 1e-5 like the ac bench). The ook run received the pattern without
error with READY at 1.792 V or more, and the wake run gave READY 129.500
cycles after PD falls. Neither was run before the change on the same cells,
and the last clean-clone run gave 272 to 331 s for ook and 271 to 283 s for
wake, whose transients dominate. The noise and model benches measure
only two codes and then switch back to the one kept, so they gain nothing.
The switch's transient first ran with ngspice's default maximum step, a
fiftieth of the run. Only its last point is kept, so it now takes steps of
up to 0.5 ns. Run directly on the header and cells of `work/rt_new` at
the same time, the corner run took 42.8 s against 61.6 s with the
default step, and 49.6 s with no limit but the run's length
(`work/rt_var_max05b`, `work/rt_var_max004b`, `work/rt_var_max2`), with the
same figures. Through `signoff sim` with the 0.5 ns step (`work/rt_new2`),
the corner run took 51.1 s at 1.8 V and 45.5 s at 1.62 V and the two
samples 16.5 and 17.3 s, and every figure agreed with `work/rt_old`
within 6e-6.

A profile of the fast_hot corner run at 27 °C by ngspice command
(`work/rt_prof_fh`, the bench command run directly with the CPU time of the
ngspice process read before and after each group of commands, before the
remaining codes were walked in order and the switch file was written
whole) gave this split of its 62.9 s:

| Part | CPU |
| --- | --- |
| 20 AC sweeps with their operating points, the first from scratch | 33.9 s |
| 16 switch transients | 15.2 s |
| reading the switches' last points (`wrdata` of `v()` expressions) | 4.9 s |
| parsing the deck | 4.8 s |
| setting the guesses | 3.4 s |

The sweeps after a switch cost about 1.5 s at fast_hot against 0.9 s at tt
(`work/rt_prof_tt`), because Newton needs more iterations from the old
code's analog state there. The remaining codes of the sweep are now walked
in code order from the last one searched, the shorter side first, instead
of by their distance from the searched codes, so that a switch moves one
code and not up to seven.

With these settings, through `signoff sim`:

| Run | CPU | Run folder |
| --- | --- | --- |
| tt, 27 °C, 1.8 V, sixteen codes | 43.4 s | `work/rt_final` |
| tt, 27 °C, 1.62 V, sixteen codes | 39.0 s | `work/rt_final` |
| tt, mismatch samples 1 and 2 | 18.5 s, 14.5 s | `work/rt_final` |
| fast_hot process, 27 °C, 1.98 V, sixteen codes | 54.6 s | `work/rt_finalx` |
| fast_hot process, 27 °C, 1.62 V, sixteen codes | 42.0 s | `work/rt_finalx` |
| slow_cold process, 27 °C, 1.62 V, sixteen codes | 45.9 s | `work/rt_finalx` |

The tt runs agreed with `work/rt_old` within 6e-6 in every figure, with the
same codes. The old bench command, run directly on the header and cells of
the fast_hot and slow_cold runs, took 128.4 s and 218.4 s (`work/rt_old_fh`,
`work/rt_old_sc`) and chose the same codes (1 and 14). At fast_hot `f0_mhz`
came out 19.9659 MHz before and 19.9657 MHz after (1e-5), Q 4.8001 and
4.7999, the gain 0.0003 dB apart, and every other figure within 3e-5. At
slow_cold `f0_mhz` is 19.8370 MHz in both.

The old bench commands for stab, noise and model ran with the same
`.spiceinit` as under `signoff`. Without it (no `ngbehavior=hsa`) ngspice
spends about a minute more expanding the subcircuits, which first made the
old stab run look like 93 s.

### KLU for the transients

ngspice 45 here solves with Sparse 1.3 unless told otherwise. The ook and
wake commands add `.options klu` to their decks. On 1.5 µs of the ook
pattern at tt from the tuned operating point (scratch runs of the bench's
own fixture on the header and cells of a model run, not kept), the
transient took 27.6 s with KLU against 41.3 s with Sparse for the same
2,414 time points, and env and envref at the end agreed to 1 nV. The AC
sweeps of the trim search gave the same f0 to 1 ppm with either solver and
cost about the same. The ac and stab benches have since moved to KLU (see the
operating points from the code before). The noise bench keeps Sparse,
because KLU breaks `.noise`. With KLU the whole ook run at tt took 347 s
of CPU (`work/ook_tt`, 16,504 points) and the wake run at tt 337 s
(`work/wake_tt`, 8,996 points, READY 129.50 cycles after PD falls), with
other runs sharing the machine.

### The whole run

The first `.ci/run` on a clean clone with the extracted core (commit
ea834bc) took 26 min 16 s on 8 cores and 11,152 CPU-seconds of user time,
of which the channel's benches printed these (`cpu_s` summed over every
run of the bench, out folder `build/signoff/ifchannel` of that clone):

| Bench | Runs | CPU, all runs | CPU, longest run |
| --- | --- | --- | --- |
| ac | 29 | 3,645 s | 223 s |
| ook | 11 | 4,901 s | 470 s |
| stab | 9 | 991 s | 135 s |
| wake | 3 | 1,236 s | 426 s |
| noise | 3 | 122 s | 47 s |
| power | 3 | about 75 s (ngspice's total analysis time) | 26 s |
| startup | 3 | about 5 s | 2 s |

The final `.ci/run` on a clean clone (commit b206e74, which only enlarged
the servo's compensation capacitor) ran the same benches and took 33 min
22 s and 14,330 CPU-seconds: ac 4,905, ook 5,980 (459 to 680 s a run),
wake 1,780, stab 1,231 and noise 146 CPU-s. Every bench took about 30 %
more CPU than in the run before, with no change to its deck, so CPU time
on this machine varies that much from one run to the next, and the caps are
judged with that in mind.

The extraction makes a whole-channel run slower than on the schematic (ook
at tt 401 s on the schematic core, 418 to 470 s extracted), so in those
runs ook missed its 6-minute cap and a corner ac run its 1-minute cap.

The last `.ci/run` on a clean clone (commit 3c73c67), with the model,
logic and flow benches, their faults and KLU in the ook and wake
transients, took 23 min 8 s on 8 cores and 9,138 CPU-seconds of user time
(9,295 with system time), out folder `build/signoff/ifchannel` of that
clone:

| Bench | Runs | CPU, all runs | CPU of one run | Cap |
| --- | --- | --- | --- | --- |
| ac | 29 | 3,322 s | 153 to 189 s at a corner, 54 to 99 s in a mismatch sample | 1 minute at a corner, missed |
| ook | 11 | 3,372 s | 272 to 331 s | 6 minutes, kept |
| wake | 3 | 832 s | 271 to 283 s | 10 minutes, kept |
| stab | 9 | 862 s | up to 116 s | |
| model | 3 | 250 s | 78 to 87 s | |
| noise | 3 | 120 s | up to 47 s | |
| flow | 1 | 60 s | 60 s | |
| logic | 1 | 2 s | 2 s | |
| power | 3 | about 75 s (ngspice's total analysis time) | 25 s at tt | 2 minutes, kept |

The faults took 128 s of wall time in all, most of it the three model
runs of `tune_injection_count`. The whole run is inside the CI aim of 30
minutes on 8 cores and about 10,000 CPU-seconds. On 2 cores the same
CPU time would take about 80 minutes, an estimate from the count, since no
2-core machine was tried. The ac runs still miss their cap, because
each trim code costs an operating point, and that stands in the pending
list as `ac_run_time`. Note that CPU time moved by about 30 % between two
runs of the same benches before, so one run's margin is not large.

The `.ci/run` on a clean clone of 78125cf, with the rows of the second core
(mismatch at slow_cold and fast_hot, the noise budget, the common-mode
tracking) and each trim code started from the one before, took 25 min 51 s
on 8 cores and 7,558 CPU-seconds (7,322 user and 236 system), out folder
`build/signoff/ifchannel` of that clone. Against the run of 3c73c67:

| Bench | Runs | CPU before, all runs | CPU after, all runs | CPU of one run after | Cap |
| --- | --- | --- | --- | --- | --- |
| ac | 29, then 42 | 3,322 s | 899 s | 48.5 to 66.9 s for the three corner runs at 27 C, 13 to 22 s for the other corner runs, 13 to 26 s a mismatch sample | 1 minute at a corner, missed at fast_hot; 40 s a sample, kept |
| ook | 11 | 3,372 s | 3,309 s | 278 to 339 s | 6 minutes, kept |
| wake | 3 | 832 s | 931 s | 308 to 315 s | 10 minutes, kept |
| stab | 9 | 862 s | 200 s | 21 to 25 s | |
| model | 3 | 250 s | 654 s | 148 to 273 s | |
| noise | 3 | 120 s | 218 s | 30 to 109 s | |
| flow | 1 | 60 s | 77 s | 77 s | |
| logic | 1 | 2 s | 3 s | 3 s | |

power and startup print no CPU figure. The faults took 488 s of wall time.
The model bench grew because its laws now come from block runs of their
own, and the ac bench pays for its thirteen new mismatch runs with the
switch between codes. The whole run is inside the CI aim, and on 2 cores
the same CPU time would take about 65 minutes, an estimate from the count.
The fast_hot corner run at 27 C stays over its minute, so `ac_run_time`
stays on the pending list.

Two later `.ci/run`s on clean clones, on the same machine, show how far CPU
time moves here. The run of be0ce20 (the tree of 78125cf with documents
changed, same decks) took 18 min 27 s and 5,073 CPU-seconds, with the
three corner ac runs at 27 C at 32.4, 32.5 and 40.1 s. The run of 12e6b1c,
with the mirrored CMFB loops and their start-up hold, took 26 min 53 s
and 8,573 CPU-seconds (8,322 user and 251 system), out folder
`build/signoff/ifchannel` of that clone:

| Bench | Runs | CPU, run of 78125cf | CPU, run of be0ce20 | CPU, run of 12e6b1c | CPU of one run, 12e6b1c |
| --- | --- | --- | --- | --- | --- |
| ac | 42 | 899 s | 636 s | 1,224 s | 54.0, 54.5 and 83.4 s for the corner runs at 27 C, 22 to 29 s for the other corner runs, 18 to 40 s a mismatch sample |
| ook | 11 | 3,309 s | 2,162 s | 3,927 s | 331 to 390 s |
| wake | 3 | 931 s | 512 s | 1,035 s | 344 to 346 s |
| stab | 9 | 200 s | 133 s | 260 s | 26 to 32 s |
| model | 3 | 654 s | 522 s | 562 s | 137 to 220 s |
| noise | 3 | 218 s | 141 s | 114 s | 27 to 46 s |
| flow | 1 | 77 s | 67 s | 77 s | 77 s |
| logic | 1 | 3 s | 3 s | 4 s | 4 s |

The faults of the channel took 400 s of wall time in the run of 12e6b1c.
The be0ce20 and 12e6b1c runs differ by 1.7 to 2 to 1 on the ook and wake
benches, whose decks the hold changes by a few devices only, so most of
that difference is the machine. The noise bench got faster, because its
.noise now runs at the default reltol. The fast_hot corner ac run at 27 C
met its minute in the run of be0ce20 and missed it in the run of 12e6b1c,
so `ac_run_time` stays on the pending list. On 2 cores the 8,573 CPU-seconds
would take about 75 minutes, an estimate from the count.

The `.ci/run` on a clean clone of 2b82895 (12e6b1c with the documents and
the pending list restated, each .noise at a vntol of 100 µV, and every
ngspice command failing on a fallback to a transient start) printed the
same values in every row as the run of 12e6b1c, and took 30 min 37 s on 8
cores and 9,948 CPU-seconds (9,660 user and 287 system): ac 1,386 s, ook
4,529 s, wake 1,197 s, model 792 s, stab 327 s, noise 111 s, flow 92 s,
logic 4 s, and 443 s of wall time for the channel's faults. The wake run at
tt took 9,004 timepoints in the runs of be0ce20, 12e6b1c and 2b82895 alike
and 172, 344 and 384 s of CPU, and the ook run at tt 16,562 to 16,567
timepoints and 173, 331 and 382 s. The decks did the same work, so the
machine's speed moved by about two to one between these runs, and the
30-minute aim, met in the run of be0ce20, was missed by 37 s in this one.
It stood on the pending list as `ci_time` until the run below came in under the aim.

The `.ci/run` on a clean clone of b16e216 (run `ci-b16e216`: the second
signal path, the GAIN pin with the `ook_reduced` bench and the shunt fault,
the model's block noise, and the model's VC sweep in 20 mV steps) took
23 min 20 s on 8 cores and 7,774 CPU-seconds (7,522 user and 252 system),
out folder `build/signoff/ifchannel` of that clone:

| Bench | Runs | CPU, all runs | CPU of one run |
| --- | --- | --- | --- |
| ac | 45 | 1,168 s | 54.4, 53.5 and 105.1 s for the corner runs at 27 °C, 22 to 46 s for the other corner runs, 15 to 30 s a mismatch sample |
| ook | 11 | 3,728 s | 318 to 360 s |
| ook_reduced | 1 | 175 s | 175 s |
| wake | 3 | 988 s | 311 to 361 s |
| model | 3 | 328 s | 105 to 114 s |
| stab | 9 | 252 s | 21 to 37 s |
| noise | 3 | 84 s | 23 to 33 s |
| flow | 1 | 69 s | 69 s |
| logic | 1 | 3 s | 3 s |

The faults of the channel took 195 s of wall time, of which the model runs
of `tune_injection_count` used 286 CPU-seconds and the ac runs of
`shunt_gate_phase` 82. The model bench fell from 137 to 220 s a run in the
run of 12e6b1c to 105 to 114 s here, because its unit block sweeps VC in
20 mV steps instead of 5 mV; on the same tree at tt that step moved f0 by
5 ppm and cut the run from 188 to 103 s (`work/mb_ber_tt` against
`work/mb_vc20_tt`, model bench). Three ac runs of this run were at each
corner's own temperature for the row `gain_reduction`; that row is now
judged at −20 and 85 °C, on the ac runs that the f0 rows make anyway, so
those three runs (92 s) go, and its fault reruns six short ac runs. The
fast_hot corner ac run at 27 °C stays over its minute, so `ac_run_time`
stays on the pending list. On 2 cores the 7,774 CPU-seconds would take
about 65 minutes, an estimate from the count.

The second `.ci/run` on a clean clone, of dd0b992 (the same decks, the
attenuation row at −20 and 85 °C and the documents restated), took 27 min
13 s and 9,121 CPU-seconds (8,836 user and 285 system): ac 1,239 s in 42
runs (the three runs at the corners' own temperature are gone), ook
4,446 s, wake 1,184 s, model 376 s, stab 298 s, ook_reduced 215 s, noise
106 s, flow 79 s, logic 4 s, and 214 s of wall time for the channel's
faults. Every bench took about 15 to 20 % more CPU than in the run of
b16e216 for the same work, so the margin to 10,000 CPU-seconds is about a
tenth on this machine.

The PD-pulse benches of commit 1c0c830 add four runs, each a trim search
and a transient of about 21 µs. Under `signoff sim`, five runs at once on
the eight cores (run folders `work/pd_pulse_*` of a worktree at that
commit), they took:

| Run | Time points | CPU of the run |
| --- | --- | --- |
| pd_pulse_short, tt | 13,489 | 603 s |
| pd_pulse, tt | 13,882 | 597 s |
| pd_pulse, slow_cold | 13,525 | 624 s |
| pd_pulse, fast_hot | 14,042 | 560 s |
| `--pd-high 10e-9 1e-6`, tt, outside CI | 15,939 | 639 s |

The four CI runs add about 2,400 CPU-seconds to a run like that of
dd0b992, or about 1,900 at the 455 s that the pd_pulse run at tt took
with fewer runs beside it.

The `.ci/run` on a clean clone of 35ba897 (run `ci-35ba897`: the PD-pulse
benches and their rows, the documents of the minimum PD high time) ended
exit 0 and took 36 min 50 s on 8 cores and 12,594 CPU-seconds (12,277
user and 317 system), out folder `build/signoff/ifchannel` of that clone.
Every row of the run of dd0b992 printed the same value again. The benches
printed (`cpu_s`):

| Bench | Runs | CPU, all runs | CPU of one run |
| --- | --- | --- | --- |
| ook | 11 | 4,988 s | 424 to 499 s |
| ac | 42 | 1,529 s | up to 137 s (fast_hot at 27 °C) |
| pd_pulse | 3 | 1,521 s | 496 (tt), 527 (slow_cold), 499 s (fast_hot) |
| wake | 3 | 1,338 s | 435 to 456 s |
| pd_pulse_short | 1 | 520 s | 520 s |
| model | 3 | 402 s | 127 to 139 s |
| stab | 9 | 334 s | 27 to 49 s |
| ook_reduced | 1 | 238 s | 238 s |
| noise | 3 | 114 s | 26 to 46 s |
| flow | 1 | 75 s | 75 s |
| logic | 1 | 3 s | 3 s |

The benches other than the PD-pulse ones printed 9,022 CPU-seconds
against 7,947 in the run of dd0b992 for the same work, so this machine ran
about 14 % slower, and the PD-pulse runs added 2,041. The channel's spec
check took 1,661 s of wall time; signoff started the four PD-pulse runs
1,120 to 1,134 s into it, after every other run, and they ended at 1,622
to 1,658 s, so they make the check's last 9 minutes. The faults took 262 s
of wall time and the core's configuration 210 s. The run missed the aim
of 30 minutes and about 10,000 CPU-seconds, and stands on the pending list
as `ci_time`. On 2 cores the 12,594 CPU-seconds would take about
105 minutes, an estimate from the count, inside CI's limit of 120.

The `.ci/run` on a clean clone of 36c86e0 (run `ci-36c86e0`: the PD-pulse
bench's recovery window ending where the key starts to rise, documents and
the pending list restated) printed the same table as run `ci-35ba897`,
ended exit 0, and took 36 min 4 s and 12,421 CPU-seconds (12,117 user and
304 system): ook 4,992 s (415 to 541 s a run), wake 1,471 s, ac 1,393 s
(65.6, 65.0 and 121.3 s for the corner runs at 27 °C), pd_pulse 1,383 s
(448 to 469 s a run), model 483 s, pd_pulse_short 466 s, stab 351 s,
ook_reduced 212 s, noise 104 s, flow 76 s, logic 3 s; the channel's spec
check took 1,612 s of wall time and its faults 237 s. The user time is
still over the 10,000 s aim, and `ci_time` stays on the pending list.
