# ifc_core design notes

The core is the bandpass Gm-C biquad and the master loop that tunes it. Every
transconductor is the same unit cell (`ifc_gm`), and the master sets the
common VC line so that five units equal the reciprocal of the selected
resistor pair in the string. The notes below record what went wrong while
sizing the first cut and how it was fixed.

## Loop break points

The loop-gain bench breaks each loop on one net inside `ifc_core`. The pins of
the listed instance on that net are the driving side, and every other pin on
the net is the load side.

| Loop | Net | Driving-side instance |
| --- | --- | --- |
| Tuning (VC) | `vc` (also a port) | `xerr` |
| CMFB of node A | `pcma` | `xcmfba` |
| CMFB of node B | `pcmb` | `xcmfbb` |
| CMFB of the master outputs | `pcmm` | `xcmfbm` |
| String common-mode servo | `gsink` | `xservo` |

## Design failures

### Width-ratioed loads did not mirror

The fixed load was first drawn as one PMOS 4.6 times as wide as its diode, and
it carried only 3.9 times the diode current. The kit models are binned by
width, so a width ratio is not a current ratio. Every ratioed mirror in the
core (fixed loads, reference diode, string source and sink, injection) is now
built from repeated fingers of one device size.

### CMFB offset from unequal VDS in the sense pair

The sense transistors of each CMFB loop had their drains on vdd while the
reference transistors sat at the pcm diode, about 1.3 V lower. At L = 1 that
VDS difference gave a systematic common-mode error of about 10 mV. We added a
matching PMOS diode on the sense side, which brought the error to a few
millivolts.

### f0 follows the common mode of A and B

The triode degeneration has its gate on VC and its source on the unit source
nodes, so any input common-mode error moves its overdrive. With a triode
W/L of 0.8, the overdrive was only about 0.14 V at tt and 10 mV of common-mode
error moved f0 by about 3.5 %. The triode was narrowed to W/L = 0.54
(w = 0.65, l = 1.2), which roughly doubles the overdrive and still keeps VC at
1.45 V at ss, 1.62 V, 85 C, code 15. The slaves still have to sit at the same
common mode as the string centre, so CMFB offset remains the main source of
untrimmed f0 error after the code is set.

### Diodes ran out of headroom at slow_cold

The fixed-load diode and the CMFB pcm diodes were first sized at gm/ID 6 and
needed a VSG near 1.4 V at 1.62 V and -20 C. That left the sense-pair drains
and the pfix replica below their own sources, so node B settled 53 mV under
vcm. The loads and pcm diodes now run at gm/ID 10 to 12, and the pfix replica
has no cascode.

### Master CMFB rang

The master outputs first carried only the differential load resistor and the
unit parasitics (about 0.15 pF a side), so the master CMFB crossed near 43 MHz
with 14 degrees of phase margin. A 1 pF MIM capacitor on each master output now
sets its dominant pole, and the differential load was lowered to 20 kohm so
the differential output pole stays near 13 MHz, well above the 1 MHz tuning
crossover.

### Slow start after power-down

In power-down the pfix line is pulled to vdd, and it carries about 25 pF of
load gates. With a 2.5 uA replica the fixed loads stayed off for about 7 us
after pd fell. During that time the master outputs sat near ground with the
error amplifier inputs off, so VC did not start to rise until about 8 us. The
replica now runs at 10 uA and VC settles about 3.5 us after pd falls.

### Common mode of A and B set by width ratios

The fixed loads take four fifths of each unit's tail current from a replica,
and the CMFB loops supply the last fifth through the trim devices. The first
cut built the replica's tail and the CMFB tails from w = 1 fingers, the unit
tails from w = 0.5 fingers, and the pcm diode twice as wide as a trim device.
None of these width ratios is a current ratio in the kit (a w = 1 finger
carries 1.94 of the w = 0.5 fingers at tt and 2.11 at ss), and the trim
device carried 0.66 of the diode's current instead of 0.5. The CMFB pairs
had to unbalance to make up the difference, so nodes A and B sat 15 mV above
the master's input common mode at tt and 63 mV above at slow_cold (operating
points of the ac bench's deck, 27 C, 1.8 V). With f0 moving 0.4 to 0.7 % a
millivolt, that error widened the ratio of untrimmed f0 between fast_hot
and slow_cold at the same code to 1.93 to 2.08 (runs `work/corners/base_sc85`
and `work/corners/base_fhm20`). Every current of that balance is now built
from fingers of the same two devices: the replica tail is eight w = 0.5
fingers, each CMFB tail two, and the pcm and balancing diodes two fingers of
the trim device. The systematic error at slow_cold, 27 C, fell to 0.1 mV,
and the ratio to 1.77 (runs `work/corners/cm1_*`).

### String servo lost its mirror at 1.62 V

For offset, the servo's mirror was first made 6/6 and its pair 8/4. At 1.62 V
the mirror's diode then needed 1.22 V of VSG and its drain sat at the tail
node, so the sensing device ran in triode and the servo settled with the
string at vdd (tp and tn at 1.58 to 1.62 V, slow_cold, 27 and 85 C). The same
happened to the CMFB pairs at W/L = 2, whose sense devices kept 20 mV of VDS
at slow_cold and -20 C. Both now keep the W/L of the first cut (mirror 4,
pair 0.5, CMFB pairs 1) at a larger area, 12/3 and 4/8 in the servo and 4/4
in the CMFB pairs.


### String servo margin at fast_hot

The larger servo devices add gate capacitance at the mirror's diode node,
whose pole then sits near the servo's crossover. The first `.ci/run` on the
extracted core (clean clone of commit ea834bc) measured the servo's phase
margin at 44.0° at fast_hot and −20 °C and 44.9° at 27 °C, under the 45°
row, with 47.8 to 52.2° at tt and slow_cold. The Miller capacitor from the
sink's gate to the string bottom (`xccs`) went from 16 × 16 to 24 × 24 µm,
which lowers the crossover by about 2.25. `signoff sim ... stab` then gave
67.4° at fast_hot and −20 °C (`work/servo/stab_fast_hot`) and 69.3° at tt
(`work/servo/stab_tt`), extracted core.

### Half-unit tails and triode

When each unit was split into two half-units, the first cut of the half
gave each source five tails of w = 1, l = 4 and a triode of w = 0.65,
l = 2.4, both meant as half the unit's devices. At tt and 27 °C Q fell from
5.17 to 4.02 (`work/half_tt`, schematic). An l = 4 tail carries 1.32 µA
where half of an l = 2 tail is 1.20 µA (a DC check of the three devices
at 0.3 V), so the tails outran the fixed loads and the CMFB shares ran out
of range. The double-length triode also quadrupled the gate area on the
source nodes. The tails are now w = 0.5, l = 2 (1.22 µA) and the triode
stays at the least width with a shorter length, which brought Q back to
5.07.

### Relaxation cycle of the slaves' CM loops after power-down release

The mirrored CMFB loop (section A mirrored CMFB loop, below) first went in
with only its own lag on each pcm node. After power-down release the common
modes of A and B swung in antiphase between about 0.15 and 1.80 V with a
period of about 2.5 µs and never settled, while the master's pcm stayed
within about 40 mV of its final value from 2 µs on (scratch transient of the whole channel at tt, code 8, PD
released at 0.2 µs, extracted array, run `work/p_base` of the branch cm3).
The cause is a large-signal coupling of the two loops: when B's common mode
falls below about 0.6 V the pairs of the Gm1 units that it drives turn off,
and A is pulled to vdd by its loads; when A falls, the Gm2 pairs turn off
and B rails. Each loop's pair is then fully steered, its output current is
bounded by its tail, and its lag capacitor integrates that saturated error
for as long as the other node holds it out of range, so every recovery
overshoots. The small-signal margins cannot show it.

Holding the lag nodes of all three loops at 0.75 V through 1 kΩ for the
first 1.5 µs (a behavioural source in the CMFB cell of a copy of the
netlist, `work/p_v1`) settled the loops about 3 µs after release, and a 1 Vpp burst at 20 MHz applied after that did not
start the cycle again (`work/p_v1b`). Tying the slaves' lags to the master's
through 10 kΩ for only 1.5 µs did not (`work/p_v2`), because the master had
not yet settled; through 1 kΩ for 4 µs it did (`work/p_v3`). The built fix
is that last one in transistors: in power-down a node `dly` in `ifc_tune` is
held at vdd, after release four tail fingers in series discharge its 1 pF
at about 0.3 µA, and while `dly` is above an inverter's threshold two
transmission gates tie `laga` and `lagb` to `lagm`. The hold ends between
3.8 and 4.2 µs after release at tt (points printed every 0.25 µs,
`work/p_v4`), and all three loops had settled 4.3 µs after release. At the DC points of every AC and noise analysis `dly` is at 0 V
and the gates are off, so no small-signal figure sees the hold. The wake
bench then settled at every corner (section A mirrored CMFB loop, below).

## Q budget with its sign

The Q budget of the plan counted excess phase as lag, which raises Q. The
unit's only internal signal nodes are the pair's sources, and capacitance
there bypasses the triode degeneration: a zero at G/Cs below a pole at
(gms + G)/Cs, which is phase lead and lowers Q. The budget is now kept with
signs, as the sum over the loop units of output-conductance loss and lead
minus lag, in 1/Q:

| Contribution | Sign in 1/Q | Size found |
| --- | --- | --- |
| output conductance of A and B (cascoded units) | + | small; the schematic Q at 2 fF sits at 5.0 |
| lag at the cascode nodes x1, x2 | − | offsets part of the above |
| lead from the source nodes | + | about +0.021 for each 10 fF on every source node |

The schematic carries 2 fF of wire on each source node. A run of the core
alone at tt, code 8 (scratch deck, not a bench of the configuration) with 2,
12 and 22 fF on every source node gave Q of 4.96, 4.49 and 4.11. Lead of
this size is what extraction may add, so the `ac` bench repeats its sweep
on the trimmed part with 10 fF more on every source node and prints
`q_source_wired`; the project row `q_source_wiring` holds it in 4 to 6.5.
At tt the whole channel gave Q 5.16 and, with the added wiring, 4.66 (run
`signoff sim signoff/ifchannel.toml ac --corner tt`, 27 °C, schematic).
The unit's layout must keep each source node short, with the tails and the
triode placed against the pair's sources.

## Noise of the unit

The unit's Gm is only 12.6 µS a side, so every device that turns its noise
into a differential output current is referred to the input through that
small figure. The split tails and the fixed PMOS loads run at gm/ID near 10,
and they set the noise, not the pair. The channel's budget is 1,250 µVrms at
every corner (project row `input_noise_budget`). We tried to cut the tails'
and loads' noise in three ways, and none of them holds the Q rows at every
corner and temperature, so the unit is unchanged and the budget stays on the
pending list.

### Shares of the noise

The shares come from a .noise run with one output per generator on the deck
of the noise bench at tt (27 °C, the trimmed code, schematic array), summed
by device group. The script that split the generators was a scratch tool
and is not kept. Shares are of the output noise power of the whole channel,
and the second column of each pair gives the group's power referred to the
input. "Attempt 3" is the unit of the third attempt below.

| Group | Unit as built: share | (µVrms)² | Attempt 3: share | (µVrms)² |
| --- | --- | --- | --- | --- |
| tail transistors | 38 % | 767,000 | 16.4 % | 238,000 |
| tail resistors | | | 12.6 % | 183,000 |
| fixed loads | 25 % | 505,000 | 15.7 % | 228,000 |
| triode | 9.9 % | 200,000 | 14.8 % | 215,000 |
| pair | 9.5 % | 192,000 | 13.2 % | 192,000 |
| CMFB share (trim) | 7.6 % | 153,000 | 11.6 % | 169,000 |
| gain stage | 9.7 % | 196,000 | 13.5 % | 196,000 |
| total | | 1421² | | 1206² |

In the third attempt tails and loads together fell from 1.27 to 0.65
(mVrms)², and the other groups stayed where they were, which checks the
split. The pair, the triode, the CMFB share and the gain stage alone give
0.77 (mVrms)² at tt, so even tails and loads without any noise would leave
tt near 880 µVrms, and the hot corner higher.

### Attempts

1. One shared tail for the pair, with the triode split into halves between
   each source and the tail, would make the tail's noise common mode. Each
   half of the triode would then carry half the tail current, about
   6.25 µA, through a resistance of the order of 150 kΩ at the Gm the
   master asks for. That drops close to 0.9 V and does not fit between the
   1.0 V outputs and vss, so it was not simulated.
2. Degenerated split tails: each tail of a half-unit became ten fingers of
   w = 0.5, l = 1 on a res_high_po of w = 0.35, l = 11 (11.9 kΩ, about
   75 mV), with the pfix replica and the CMFB tails rebuilt from the same
   groups. The noise bench gave 1,287, 1,083 and 1,501 µVrms at tt,
   slow_cold and fast_hot (schematic array). The ten drains put about 3.9 fF of
   junction and overlap capacitance on every source node (cdb and cgd of
   the operating point at fast_hot and −20 °C). At fast_hot and −20 °C Q
   fell to 4.62 and, with the bench's 10 fF on every source node, to 3.60
   (unit as built on the same kind of run: 4.85 and 4.23), which fails
   `q_source_wiring`. No run separated the drains' share of that loss from
   the degeneration's.
3. The tails of attempt 2 with LVT loads of w = 2, l = 4 (and the same
   fingers in the pfix replica), which run at gm/ID 4 to 5.5 instead of 9.5
   to 11. The noise bench gave 1,206, 1,027 and 1,372 µVrms (schematic
   array). At slow_cold and 85 °C, though, VCM is 1.141 V, the load keeps
   only 0.494 V of VSD against a vdsat of 0.399 V, its output conductance
   is five times its value at tt, node A sits about 17 mV under the
   master's inputs and Q falls to 3.60, which fails the specification's Q
   row (ac bench, run `work/ac_core2`, schematic array).

The loads of attempt 3 were then widened, lengthened or degenerated to win
back the headroom. Each variant below is one operating point, AC sweep and
.noise at the trimmed code of the run, on scratch copies of the ac bench's
decks of run `work/ac_core2` (schematic array), with the tails of attempt 2:

| Load (each of two fingers a side) | Q, slow_cold 85 °C | same, 10 fF on sources | Noise tt | Noise fast_hot 85 °C |
| --- | --- | --- | --- | --- |
| pfet_01v8 w = 8, l = 4 (as built) | 4.96 | 4.22 | 1,320 µVrms | 1,501 µVrms |
| LVT w = 2, l = 4 (attempt 3) | 3.60 | | 1,206 µVrms | 1,372 µVrms |
| LVT w = 3, l = 4 | 4.00 | | | |
| LVT w = 4, l = 4 | 4.30 | | 1,234 µVrms | 1,400 µVrms |
| LVT w = 6, l = 6 | 4.57 | 3.94 | 1,236 µVrms | 1,404 µVrms |
| LVT w = 8, l = 4 on 15 kΩ a side | 4.57 | | 1,252 µVrms | 1,428 µVrms |
| LVT w = 8, l = 4 on 30 kΩ a side | 4.18 | | 1,238 µVrms | 1,420 µVrms |

The array of attempt 3 was drawn as well, on a branch of its own, and
passed `signoff/core.toml` (DRC, LVS, extraction and the layout fault) with
core_q 4.46, 4.32 and 4.49 at tt, slow_cold and fast_hot. The schematic
core_q at tt was 4.47, so the Q loss is the unit's, not the layout's. Magic
extracts a res_high_po of w = 0.35 as the kit's fixed-width
`sky130_fd_pr__res_high_po_0p35`, and netgen matches it only under that
name, so a drawn resistor of this width must be named so in the schematic.

Every load that is quieter than the one built costs Q at slow_cold and
85 °C, where VCM is highest, and none reaches 1,250 µVrms at fast_hot even
on the schematic. The unit as built gives 1,382, 1,154 and 1,636 µVrms on the extracted
array (`.ci/run` on a clean clone of 78125cf). The
lever left is the common mode itself: a lower VCM at the slow, hot end
would give the loads the headroom that their low gm/ID needs, but VCM also
sets the tails' headroom at slow_cold and −20 °C (0.195 V against a vdsat
of 0.10 V in attempt 3) and the bias of the gain stage, which is
DC-coupled to B.

The floor for this Gm and C is 280 to 340 µVrms with ideal units and 390 to
440 µVrms with the gain stage, so the 300 µVrms stretch row stays unmet.

## Trim string

The master holds five units at the conductance of the selected tap pair, so
f0 follows 1/R of the string. The taps are placed for equal f0 steps rather
than equal resistor ratios, because f0 does not follow 1/R exactly: it
rises as R^-1.04 on average, and faster at the low codes, where the triode
runs at little overdrive. Each segment is two 5.73 um wide res_high_po
devices in parallel, and every length is computed with the head term of
the kit's model (58.8 ohm a device at w = 5.73). The centre-to-tap values at
tt are listed in the string's subcircuit.

The span is set by the two extreme corners. At the same code, fast_hot runs
1.73 (code 15) to 1.83 (code 0) times the f0 of slow_cold at 27 C and 1.8 V
(the kit's R and C corners alone give 1.61, and the transistors the rest;
`.ci/run` on a clean clone of 78125cf, extracted core). The trim picks the
code nearest 20 MHz, so the nominal corners stay on codes 1 to 14 only if
the step r meets r^13 >= 1.78 or so, that is r >= 1.045. Four bits at
3 % give 1.03^15 = 1.56 of span and cannot cover that spread, so the row
`trim_step` stays unmet. The string now has steps of 4.5 % on the geometric
mean of the two corners (span 1.93), and the trim residual is up to half the
largest step at a corner.

The figures below are schematic figures from `signoff sim` with a copy of
the configuration that puts 2 pF of MIM on each node of ifc_gmc
(`work/corners/cap2p.toml`), as the extracted core will have with its
wiring. The code sweep is at 27 C and 1.8 V.

| Corner | Codes 0 to 15 | Largest step | Trimmed code | Run |
| --- | --- | --- | --- | --- |
| tt | 13.94 to 26.85 MHz | 4.57 % | 8 | `work/corners/f1_tt_27` |
| slow_cold | 10.30 to 20.57 MHz | about 4.8 % | 14 | `work/corners/f1_slow_cold_85` |
| fast_hot | 19.41 to 36.57 MHz | 4.53 % | 1 | `work/corners/f1_fast_hot_-20` |

At slow_cold the bench stopped at code 0, whose lower -3 dB point lies
under the 9.5 MHz start of the ac sweep. The f0 of that code (10.30 MHz) is
the peak of its response.

Note that the centre of the string depends on the integrating capacitance.
If the MIM area of ifc_gmc changes by a factor c, every tap must be scaled
by about c^-0.96 to keep tt at code 8.

## Common-mode error between master and slaves

At the low codes f0 moves 0.4 to 0.7 % a millivolt of common-mode error
between the master's inputs and the slaves' nodes, so the string centre and
every CMFB reference are taken from the one vcm node of ifc_bias, and the
input pairs of the servo and of the CMFB loops are sized by Pelgrom's law.
The kit gives the threshold spread of one device as A/sqrt(WL), with
A = 3.36 mV um for nfet_01v8 and 5.86 mV um for pfet_01v8.

| Loop | Pair | Spread of one device | Input offset of the pair |
| --- | --- | --- | --- |
| string servo | 4/8 | 0.59 mV | 0.84 mV |
| servo mirror | 12/3 (pfet) | 0.98 mV | about 1 mV more at the input |
| each CMFB loop | 4/4 sense and reference | 0.84 mV | 0.84 mV on the common mode |

The pairs meet the 1 mV, but the loops as a whole do not. We drew ten
mismatch samples of the whole channel at tt, 27 C, code 8 (operating points
of the ac bench's deck from `work/corners/f1_tt_27` with the kit's mismatch
switch on, scripts and results in `work/corners/cmmc`, schematic):

| Error against the master's input common mode | Sigma | Mean |
| --- | --- | --- |
| string centre against vcm (servo) | 1.32 mV | +0.72 mV |
| node A | 6.07 mV | -2.77 mV |
| node B | 10.72 mV | +5.41 mV |

The servo is close to its budget. The CMFB loops are not, because each node
takes four fifths of its current from the fixed loads and only one fifth
through the CMFB loop, so a current error of 1 % in the fixed share needs 5 %
from the loop. The largest terms are shared by every unit and are not
averaged: the replica of the pfix line (eight tail fingers of 1 um2), then
the pcm diode (two trim fingers, 2.9 um2, at gm/ID near 8), then the unit
tails. Their estimate is 6, 4 and 2 mV on node A. Node B has a CM loop gain
of 38 to 66 at 1 kHz against 136 to 619 on node A (stab runs below), which
is why its error is larger.

The replica now has four times the fingers (32 tails, 16 pfix fingers, four
input devices, 40 uA). The same check with it (eight draws, deck in
`work/corners/cmmc_rep_src`, results in `work/corners/cmmc_rep`) gave 3.44 mV
on node A and 6.02 mV on node B. Eight and ten draws give the sigma only to
about 25 %, as the servo's own figure shows (1.32 and 2.18 mV for the same
circuit). The common-mode error is still above its 1 mV budget. Each sample's
error is trimmed out at 27 C, so what reaches f0 is its drift with
temperature, which the mismatch runs of the ac bench show as f0 at -20 and
85 C. The CMFB loops as built are therefore the mirrored loops of the next
section, whose DC gain divides those current errors out.

### A mirrored CMFB loop

The first-version loop divides every current error at A and B only by its
DC gain of 25 to 34, so the errors of the pcm diodes, the pfix replica, the
trims and the tails all reach the node. A share run moved one device group
at a time by its kit spread and read the error at a DC point of the core
alone (tt, 27 °C, code 8, on a trial unit with LVT loads and degenerated
tails, scratch script not kept). It gave 6.3 and 6.1 mV in all on A and B,
of which the pcm diodes carry 4.7 mV, the pfix replica 2.4 mV, the servo
1.8 mV and the trims, unit tails and CMFB tails 1.2 to 1.5 mV each.

The second loop mirrors its sense side onto pcm, so pcm is a high-impedance
node and the DC loop gain rises to 4,400 to 21,600 at tt and fast_hot. The
mirror is pfet_01v8_lvt 6/20 with res_high_po in its sources, the pairs are
nfet_01v8 3/12, a lag of 22 kΩ and 12 pF of nfet capacitor sits on pcm with
its zero near 0.6 MHz, and the slaves' reference comes from the string
centre through 100 kΩ, so the servo's offset drops out of the tracking. The
attempts, on the trial unit (schematic):

| Attempt | Sigma A | Sigma B | Worst CMFB margin | Result |
| --- | --- | --- | --- | --- |
| Mirror of pfet_01v8 11.6/8, pairs 8/8 | 0.67 mV | 0.69 mV | 48.3° | node A 142 mV high at slow_cold, −20 °C, 1.62 V (mirror out of headroom) |
| LVT mirror, pairs 8/8 to 4/16 | | | | −5 to −7 mV of systematic error at slow_cold, −20 °C (drains 0.2 V apart) |
| Source resistors on the mirror, pairs 4/16 | 0.53 mV | 0.48 mV | 44.5° (master loop) | f0 at code 8 fell 9 % from the pairs' gate load |
| Pairs 3/12, reference through 100 kΩ, master on the new cell | 0.71 mV | 0.79 mV | 56.6° | wake at tt settled in 7.5 µs |

The last loop was then put on the unit as built, with the extracted array.
Over 16 mismatch samples at tt the error of A and B had a sigma of 0.74
and 0.91 mV (ac bench), and every loop kept 48.3° or more at every corner
and temperature (stab bench). The pairs' gate load on A and B moved the
trimmed codes of tt, slow_cold and fast_hot from 8, 14 and 1 to 9, 15 and
2, and with the MIM unit cut from 10.05 to 9.77 µm they trimmed to 8, 14
and 1 again (ac bench at the corners); the sigma and the margins after that
cut are in the table below. The source resistors that equalise the sense
and reference drains depend on the process, though. At slow_cold and 27 °C they left
+7.2 mV of error at l = 150 µm and −1.7 mV at l = 100 µm, and f0 fell 4.7 %
from the 1.8 V trim to 1.62 V. At l = 125 µm the error stays within about
2 mV at every corner (DC points of the ac decks).

The wake bench then failed at tt and fast_hot, with the source resistors at
l = 150 µm and again at l = 125 µm (wake bench, extracted array, runs
`work/wake` and `work/wake125` of the trial): after power-down release the
common mode of B swung between about 0.2 and 1.77 V and never settled. The
cause and the start-up hold that mends it are in the design failure
Relaxation cycle of the slaves' CM loops after power-down release, above.
With the hold the wake bench settles at every corner: f0 within 5 % of its
final value 4.0, 4.5 and 5.5 µs after release at fast_hot, tt and slow_cold,
so READY keeps 4.09, 3.59 and 2.59 µs of margin, against 5.09, 4.59 and
4.09 µs with the first version's loops (clean-clone runs named in the
README).

The loop is now built: the mirrored loop with pairs 3/12, the LVT mirror
with source resistors of l = 125 µm, the 22 kΩ and 12 pF lag, the slaves'
reference from the string centre, the start-up hold, and the MIM unit at
9.77 µm. The first version's pcm and balancing diodes are gone. On the
clean-clone run named in the README (extracted array):

| Figure | First version's loops | Mirrored loop with the hold |
| --- | --- | --- |
| Common-mode error of A, sigma of 16 samples at tt | 8.73 mV | 0.74 mV |
| Common-mode error of B, the same | 7.67 mV | 0.91 mV |
| Worst CMFB margin, every corner and temperature | 47.0° (fast_hot, −20 °C) | 48.8° (fast_hot, 85 °C) |
| Trimmed codes of tt, slow_cold, fast_hot | 8, 14, 1 | 8, 14, 1 |
| Samples at the end codes, of 8 at slow_cold and 8 at fast_hot | two at 15, four at 0 | four at 15, one at 0 (codes 13 to 15 and 0 to 3) |
| Input noise at tt, slow_cold, fast_hot | 1382, 1154, 1636 µVrms | 1391, 1151, 1652 µVrms |
| Wake settling, worst | 4.0 µs | 5.5 µs (slow_cold) |

The tracking rows hold. The rows on f0 with mismatch at slow_cold and
fast_hot still miss: slow_cold keeps a systematic error of its own, −1.5 mV
at −20 °C, +0.7 mV at 27 °C and +2.1 mV at 85 °C on the nominal corner, and
its samples read −5.0 to +1.2 mV on A at the
corner's −20 °C. Four of the eight slow_cold samples trim to code 15 and one
(sample 2) falls from 19.60 MHz at its 27 °C trim to 18.93 MHz at −20 °C.
Those rows stay on the pending list with their figures.

## Triode range at slow_cold and 85 °C

In the first whole run (`signoff run`, out folder `work/full`, schematic),
slow_cold trimmed to code 15 and fell to 18.50 MHz at 85 °C and 1.62 V,
with VC at 1.560 V and the error amplifier out of range. The triode needs
about three times more overdrive at ss, 85 °C and the top codes than at
ff, -20 °C and code 0, so its W/L is set by the top. At the W/L of 0.54 a
unit of the half-unit split, VC stayed 45 mV under vdd and f0 fell to 17.04
MHz there (slow_cold, code 14). With 0.70 a unit the margin was 83 mV. At
0.84 a unit (each half w = 0.42, l = 1) it is 152 mV. The shorter device also
has less gate area on the source nodes, which raises Q slightly.

| Point (code) | VDD - VC | f0 | Q | Q, 10 fF wiring | Run |
| --- | --- | --- | --- | --- | --- |
| tt, 27 C (8) | 0.604 V | 19.75 MHz | 5.22 | 4.73 | `work/corners/f1_tt_27` |
| fast_hot, -20 C (1) | 0.935 V | 19.88 MHz | 4.89 | 4.32 | `work/corners/f1_fast_hot_-20` |
| slow_cold, 85 C (14) | 0.152 V | 19.32 MHz | 5.46 | | `work/corners/op/point.py` on the deck of `f1_slow_cold_85` |

The loop margins at the two ends, from the stab bench on the same
configuration:

| Point (code) | Tuning | Worst CMFB | String servo | Run |
| --- | --- | --- | --- | --- |
| slow_cold, 85 C (14) | 88.1 deg | 64.9 deg (master) | 54.4 deg | `work/corners/stab_sc85` |
| fast_hot, 85 C (1) | 80.6 deg | 55.0 deg (master) | 49.8 deg | `work/corners/stab_fh85` |

The larger servo devices took its margin from 70.7 deg to about 50 deg.

With the configuration as it stands (`signoff/ifchannel.toml`, whose ifc_gmc
had 28 % less MIM than 2 pF when these runs were made), slow_cold at 85 C
trims to code 9 and gives f0 19.98 MHz, Q 5.23 (4.72 wired) and VDD - VC of
0.290 V (`work/corners/tree_sc85`), with margins of 85.1, 60.7 and 54.4 deg
(`work/corners/tree_stab_sc85`). The same configuration leaves fast_hot at
code 0 with 24.84 MHz at 27 C (`work/corners/tree_fh27`), so the string and
the MIM area of ifc_gmc must be settled together. The replica change of the
section above left the nominal ac figures at tt unchanged to the last digit
printed (`work/corners/f2_tt_27`) and the margins at fast_hot and 85 C
unchanged (`work/corners/stab2_fh85`). At tt the configuration as it stands
trims to code 3 with f0 20.37 MHz, Q 4.97 and 4.33 wired
(`work/corners/tree_tt27`).

