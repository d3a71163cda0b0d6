# Channel model

The model (`ifc/model.py`) predicts the biquad's f0 and Q from the design's
laws, with every parameter measured on a block simulated on its own. It never
looks at the assembled front end, so it can disagree with the transistors,
and row `model_f0` judges how far it does.

## The laws

The biquad is described by the nodal equations of its half circuit, with B as
the output and A the internal node. A group of n units is n·g·e^(−sτ), where g
is one unit's transconductance and τ its excess delay. With the conductances
G_A and G_B, the node capacitances C_A and C_B (each with the other node held)
and the coupling C_X from A to B,

    Y_AA = sC_A + G_A           Y_AB = 5g·e^(−sτ) − sC_X
    Y_BA = −5g·e^(−sτ) − sC_X    Y_BB = sC_B + G_B + g·e^(−sτ)
    Y_BV = −g·e^(−sτ)

and v_B/v_in = −Y_BV·Y_AA / (Y_AA·Y_BB − Y_AB·Y_BA). Without losses and delay
this is ω0² = Gm1·Gm2/(C_A·C_B), ω0/Q = Gm3/C_B and a centre gain of
Gm5/Gm3. The group counts are the design's (5, 5, 1, 1), never the ones the
netlist happens to hold. The model's f0, Q and gain come from the same
extractor as the transistor benches (`ifc/measure.py`), run on a 2000-point
sweep of this response.

The unit's g comes from the master's law and one correction. Five units
balance the injected current against half the tap voltage, 5g·V_R/2 = I_inj,
and V_R/2 = I_string·R_tap, so

    g_law = k_inj / (5·R_tap),   k_inj = I_inj / I_string (per side).

That law fixes the unit's chord at the master's own drive, about ±57 mV on its
inputs with 24 % current imbalance in the pair. The slaves work about zero
differential input, where the unit's small-signal slope applies, so the model
takes g = g_law · slope/chord, both measured on one unit at the tuned VC.

C_A and C_B are summed from their parts:

| Part | Source |
| --- | --- |
| MIM | unit count and size read from the array's netlist, each C_area·W·L + C_fringe·2(W + L) with the terms fitted to MIM units alone |
| Wiring | every capacitor on ap/an and bpp/bpn in the array's netlist (the extracted wiring, none in the schematic), the one to the mirror node counted twice |
| Units | the unit's own output and input capacitance, times 5 outputs and 5 inputs on A, 7 outputs and 6 inputs on B |
| Other gates | CMFB sense pairs and power-down clamps in `ifc_tune`, and the gain stage's input on B |

G_A and G_B are the units' output conductance (5 on A, 7 on B) and the real
part of what the other gates load each node with. The model's own trim takes
the code whose f0 from these laws at 27 °C and 1.8 V lies nearest 20 MHz, as
the product's trim does, and `f0_trimmed_mhz` is that code's f0 from the
same laws at the corner.

## Block simulations

`python3 -m ifc.modelbench` is one command bench (`model` in
`signoff/ifchannel.toml`). Every block is simulated through
`$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, once at 27 °C and 1.8 V for the
trim table and again at the corner's temperature and supply (once in all at
tt).

| Block | Deck | Gives |
| --- | --- | --- |
| String | `ifc_rstring` alone, 30 µA, at −20, 27 and 85 °C and the corner | R_tap at every code, the sheet and head terms fitted to its segments, tc1 and tc2 |
| MIM | three MIM units of different shape, AC at 1 MHz | C_area and C_fringe |
| Tuning | `ifc_tune`, `ifc_bias` and `ifc_amp`, with ap, an, bpp, bpn, mp and mn held at VCM, then each pair driven differentially at 20 MHz | I_inj and I_string (so k_inj), the bias lines, and the admittance of the other gates on A and B |
| Unit | the master's five units taken from the array (below), biased from the tuning block, inputs and outputs held about VCM; VC swept from 0.5 V to VDD, then AC at 20 MHz at each code's tuned VC | chord and slope against VC, the tuned VC, τ, output conductance and input and output capacitance, per unit |
| Detector | `ifc_det` with the slicer as its load, a 20 MHz carrier stepped from 0 to 250 mV peak | the envelope rise against amplitude and the replica threshold |
| Slicer | `ifc_slicer` alone, its input ramped ±20 mV up and down | both trip points |
| Channel | the whole macro, trim search from the model's code, AC at the corner, `.noise` to the gain stage output | the transistors' f0 and Q, the gain to the detector at 20 MHz, the noise at the detector from 10 to 40 MHz |

The unit block needs a unit as the netlist holds it. The extraction of
`ifc_gmc` is flat, so the bench flattens whatever netlist it is given and
takes the master group out of it: every device reached from tp, tn, mp and mn
through nets that are not ports of the array, with the wiring of those inner
nets. Wiring from an inner net to a port or to a net outside the group is
kept as a capacitor to ground, so the port nets' own wiring is counted once,
with the array. MIM capacitors are left out. The bench fails if the group
reaches a slave node or another CMFB line, or holds unequal gate counts on
tp and tn, and it divides the group's currents by the design's five units.
The tuned VC is where the unit's chord at the code's drive
(±I_string·R_tap) equals g_law; a code whose law asks more than the unit
gives at VC = VDD is printed as such and takes the slope at VDD.

A block result that is missing, not a number or not finite fails the run,
and so do a VC sweep that does not hold the points requested, a chord that
does not rise with VC, a detector curve that does not rise and a slicer sweep
without hysteresis. Each block simulation is its own ngspice process, so in a
mismatch sample each block draws its own devices and the blocks of one
sample are not one die.

The front end's own admittance matrix (the extracted array with its tuning,
input and gain stage, A, B and the input forced through 1 F) is still
measured at the channel's code and printed as one diagnostic line. No row
reads it. It is the circuit's own linearisation and agrees with the channel
by construction, so it only helps to find which term of the laws is off.

## Results

Design runs of `signoff sim signoff/ifchannel.toml model --corner X`,
extracted array, other leaves schematic:

| Figure | tt | slow_cold | fast_hot |
| --- | --- | --- | --- |
| Run | `work/model_tt` | `work/model_sc` | `work/model_fh` |
| Code (model, channel) | 8, 8 | 14, 14 | 1, 1 |
| f0 from the laws (MHz) | 19.894 | 19.918 | 20.066 |
| Channel f0 (MHz) | 19.866 | 20.231 | 19.863 |
| `f0_error_pct` (limit 2 %) | 0.139 | 1.549 | 1.022 |
| Q from the laws, channel Q | 4.991, 5.014 | 4.969, 5.004 | 5.028, 5.046 |
| k_inj | 0.5022 | 0.4829 | 0.5312 |
| g_law, slope/chord, g (µS) | 52.91, 0.9863, 52.18 | 58.65, 0.9897, 58.05 | 48.55, 0.9837, 47.76 |
| g of the diagnostic matrix (µS) | 52.08 | 58.92 | 47.24 |
| Tuned VC, model and front end (V) | 1.197, 1.196 | 1.227, 1.229 | 1.176, 1.174 |
| τ (ps) | 9.7 | 20.7 | 10.0 |
| C_A: MIM, wiring, units, other (pF) | 1.394, 0.429, 0.137, 0.054 | 1.588, 0.429, 0.151, 0.077 | 1.214, 0.429, 0.126, 0.052 |
| C_B: MIM, wiring, units, other (pF) | 1.394, 0.485, 0.184, 0.104 | 1.588, 0.485, 0.203, 0.125 | 1.214, 0.485, 0.169, 0.103 |
| C_A, C_B from the laws (pF) | 2.013, 2.166 | 2.244, 2.401 | 1.821, 1.972 |
| C_A, C_B of the diagnostic matrix (pF) | 2.011, 2.163 | 2.242, 2.398 | 1.819, 1.969 |
| `f0_trimmed_mhz` | 19.894 | 19.918 | 20.066 |

The capacitances from the laws land within 0.15 % of what the front end
shows, so the gates on A and B that the bench's first version of the laws
left out (0.05 to 0.08 pF on A and 0.10 to 0.13 pF on B, counting the gain
stage's input) are the ones that were missing. The remaining error is in g.
The law alone is +1.6 %, −0.5 % and +2.8 % off the front end's g at tt,
slow_cold and fast_hot. The slope-to-chord ratio (0.984 to 0.990) takes that
to +0.2 %, −1.5 % and +1.1 %, so at slow_cold the ratio overshoots. What is
left is not traced. One candidate is the common-mode difference between the
master's inputs and the slaves' nodes, which the unit block does not have
(it holds both at VCM). The ac bench now prints it (`cm_a_mv`, `cm_b_mv`),
about −0.8 mV on both A and B at tt and 27 °C (`work/ac_new`), and at 0.35
to 0.7 % per millivolt it could account for a residue of this size. A
smaller differential drive on the master would shrink the ratio's share.
Every corner meets `model_f0`, with the least margin at slow_cold (1.55 %
against 2 %).

The bench took 158, 338 and 224 s of CPU at tt, slow_cold and fast_hot on a
machine shared with other work (the last clean-clone run took 78 to 87 s
with the previous bench). The unit block adds 34 VC sweeps of about 260
points and 32 AC points per condition, and away from tt every block runs at
two conditions. The unit block now sweeps VC in 20 mV steps (66 points),
which moved f0 by 5 ppm and Q by 4e-5 at tt against 5 mV steps, and the
bench took 105 to 114 s of CPU in run `ci-b16e216` (bench notes, Run
times).

## A Gm1 group of four units

To show that the model can disagree with the transistors, a scratch copy of
the project (`work/gm1four`) had `xgm1e` deleted from `cells/ifc_gmc.spice`
and ran `signoff sim signoff/ifchannel.toml model --corner tt --schematic`
(out folder `work/gm1four/work/gm1_four`). The schematic of the unchanged
design ran the same way for comparison (`work/model_tt_sch`).

| Figure | Gm1 of five (`work/model_tt_sch`) | Gm1 of four (`work/gm1four/work/gm1_four`) |
| --- | --- | --- |
| Code (model, channel) | 3, 3 | 3, 5 |
| f0 from the laws at the channel's code (MHz) | 20.400 | 22.257 |
| Channel f0 (MHz) | 20.368 | 20.046 |
| `f0_error_pct` (limit 2 %) | 0.155 | 11.033, missed |
| Q from the laws, channel Q | 4.973, 4.968 | 5.118, 4.569 |
| f0 of the diagnostic matrix (MHz) | 20.391 | 20.190 |
| `f0_trimmed_mhz` | 20.400 | 20.400 |

With four units the channel needs two codes more to reach 20 MHz, and at
that code the laws, which count five, put f0 11 % higher, about the
√(5/4) that the missing unit takes away. The diagnostic matrix still agrees
with the channel within 0.7 %, which is why it judges nothing. The model's
own trim table does not change, because nothing that the laws read counts
the Gm1 units, so `model_f0_trimmed` still passes and `model_f0` is the row
that catches this slip. The schematic array gives a higher f0 at each code
than the extraction (code 3 against 8 at tt), because it carries no wiring
on A and B.

## Mismatch samples

`model_f0` is judged at the corners only. On the mismatch samples at tt the
model's f0 at the channel's code differs from the channel's by 0.9 to 8.4 %
(f0 spread note, `make model-spread` on the tree with the mirrored CMFB
loops, extracted array), and its own trim picks code 8 for every sample
where the channel needs codes 6 to 10. The laws read the master and one
unit driven alone. Before the mirrored loops the disagreement was 0.4 to
9.9 %, and the common-mode error between the master's inputs and the
slaves' nodes, several millivolts a sample then, was taken as its likely
cause. With that error now under 1 mV (one sigma), the disagreement is
about as large, so that cause is ruled out for most of it; the slaves' own
Gm mismatch against the master's units, which the laws do not see, is the
next candidate, and no run separated it. The model therefore holds for the
corners and disagrees on single dies, where the slaves do not match their
master.

In the same `make model-spread`, the rc_ff_high corner (ff, 27 °C, 1.8 V)
stopped with no figures: the operating point of its channel .noise fell
back to a transient start even with the noise analyses' looser vntol, and
the bench now fails on that (bench notes, Noise from a transient start).
The spread note lists it as failed.

## Failures met

### The nominal run counted as a mismatch sample

`signoff sim --samples 16` also runs the nominal part, in the folder `tt`,
and the spread report drew its model population from all seventeen runs,
so the note said "from 17 mismatch samples". The report now leaves the
nominal run out of the population and still lists it in the table.

### A model that could not fail

The first version of the bench took the unit's g, τ, C_A and C_B from the
admittance matrix of the front end at the channel's own code and corner. That
is the circuit's own linearisation: it agreed with the channel within 0.15 %
over samples whose f0 spread from 18.5 to 21.1 MHz, and within 0.7 % with a
Gm1 group of four units. The laws now set every figure that a row reads, with
the matrix kept as a printed diagnostic.

### Figures printed under the wrong name

The first run of the bench printed every figure as `model.NAME`, and signoff
found no `f0_error_pct` and no `f0_trimmed_mhz`, so both rows had no value.
signoff adds the bench's name to what a bench prints. The bench now prints
bare names.

### The channel's trim search written twice

The bench first carried its own copy of the trim search for the channel run.
`bench.trim_search` now takes a start code and the name its code is printed
under (`code_channel` here, so that it does not clash with the model's own
`code`), and the model bench calls it.

## BER estimate

The model's BER is an estimate. ngspice's devices are silent in transient,
so the noise comes from `.noise`, taken block by block:

- the biquad's output noise at B, from a `.noise` run of the trimmed
  channel to B, which counts the input network, the source's resistors and
  the gain stage's input as its load,
- the gain stage's own output noise and its gain from B to the detector
  input, from `ifc_amp` alone with `ifc_det` as its load and its inputs
  held at B's operating level,
- the detector's envelope response, from an AC run of `ifc_det` alone with
  both follower gates driven together at its idle operating point.

The density at the detector input is the biquad's, times the gain stage's
gain, plus the gain stage's own. A noise component at f moves the envelope
as the detector's response at |f − f0| does, so each component is weighted
by that response squared (relative to its low-frequency value) before the
sum over 10 to 40 MHz gives σ. The detector's input is the carrier of
peak amplitude ν (the channel's gain to the detector input times half the
input's peak-to-peak value) plus narrowband Gaussian noise of σ in each
quadrature, so its envelope is Rician, or Rayleigh without the carrier.
The slicer sets DATA when env passes envref plus its set level. The
detector curve turns that level into a detector input amplitude a_on, and

    BER = ½ [F_Rice(a_on; ν, σ) + exp(−a_on²/2σ²)]

counts a lost one (the envelope stays below a_on during a 1) and a false
one (noise alone lifts it past a_on during a 0) with equal weight. The
second term is the Rayleigh tail, checked in `tests/test_model.py` against
scipy's Rayleigh distribution and against the envelope of drawn Gaussian
noise. The noise-free sensitivity is the input whose envelope just reaches
a_on, 2 a_on divided by the gain to the detector.

In the run `work/mb_ber_tt` (tt, the tree before the signal path's second
version, extracted core) the blocks gave 13.37 mVrms at the detector input
against 13.37 mVrms from the whole channel's own `.noise`, so the split
loses nothing. On the released signal path (run `ci-b16e216`, the
`.ci/run` on a clean clone of commit b16e216, extracted core):

| Figure | tt | slow_cold | fast_hot |
| --- | --- | --- | --- |
| Noise at the detector input, blocks (whole channel) | 14.85 (14.85) mVrms | 10.57 (10.57) mVrms | 19.36 (19.36) mVrms |
| Detector's envelope bandwidth (−3 dB) | 3.00 MHz | 2.56 MHz | 3.50 MHz |
| Noise as the envelope sees it, σ | 11.92 mVrms | 8.17 mVrms | 16.01 mVrms |
| Threshold envref − env, idle | 12.38 mV | 10.67 mV | 14.62 mV |
| Slicer's set level above envref | 3.52 mV | 4.08 mV | 2.54 mV |
| a_on (detector input, peak) | 112.7 mV | 102.3 mV | 126.9 mV |
| Gain from the pins to the detector input | 25.61 | 21.65 | 27.42 |
| Noise-free sensitivity | 8.80 mVpp | 9.45 mVpp | 9.26 mVpp |
| False-one rate alone (estimate) | 4.1e-20 | 8.0e-35 | 2.3e-14 |
| BER at 20 mVpp (estimate) | 2.0e-20 | 4.0e-35 | 1.1e-14 |
| Input at a BER of 1e-3 (estimate) | 11.44 mVpp | 11.60 mVpp | 12.55 mVpp |

The input at 1e-3 sits about 2.8 σ of envelope noise above a_on, so at
fast_hot, where the threshold and the noise are both largest, it misses
the project's 12 mVpp by 0.55 mVpp (pending list).

## Spread outside CI

`make model-spread` runs the model bench over the kit's nine RC corners at
27 °C and 1.8 V (`make model-corners`) and over 16 mismatch samples at tt
(`make model-mismatch`), and `python3 -m ifc.spread report` writes the
table and the histogram from what those runs printed, failed runs
included. The last report (the design note "f0 spread from the model bench"
and the plot `doc/img/f0_spread.png`) was made with the previous bench,
whose f0 came from the front end's admittance matrix, so its "model against
channel" column says nothing about the laws. It has not been run again with
the laws. Its untrimmed and trimmed f0 figures are the channel's trim
tables and stand.
