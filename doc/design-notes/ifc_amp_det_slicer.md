# IF amplifier, envelope detector and slicer

## Design

The runs named in this note under `work/` were made with `signoff sim` in
the worktree of branch sens, on the tree of commit 506e78e, whose signal
path is the one released here.

The biquad's output passes through two resistively loaded NMOS pairs in weak
inversion, an envelope detector with a replica threshold, and a slicer with
hysteresis. Each pair runs on a PTAT tail, so its gain is ln N times the ratio
of its load to the PTAT resistor. The two stages give 27.7 dB at slow_cold,
29.0 dB at tt and 29.8 dB at fast_hot (10 mVpp, a scratch deck of the
schematic amplifier, detector and slicer on their bias, in `work/blk`). The
loads, the PTAT resistor and the vdet resistor are all res_high_po at
w=1.41, so the ratios hold over the sheet corner.

The two stages are AC-coupled (1 pF into 1 Mohm, high-pass near 0.16 MHz),
because the first stage amplifies node B's offset of about 3.6 mV (one sigma)
to about 24 mV, which would steer the second pair. The second pair's gates are
biased from a replica of the first stage's output level, one PTAT unit through
4.5 loads, so the second stage keeps the operating point it had when it was
DC-coupled. The outputs are AC-coupled to vdet, which sets the detector's idle
level.

The detector's followers charge a 2 pF hold against a sink of four half-unit
stacks. The replica runs the same followers with their gates on vdet and a
sink of three stacks, so envref sits nU_T ln(4/3) above the idle env, 12.4 mV
at tt and 14.6 mV at fast_hot. The replica's gates see vdet through a 0.5 us
filter, because the gain stage's output bias returns to vdet and a strong
burst moves vdet by a few mV. envref is the replica's hold itself, with no
filter of its own, so the slicer's input pair works into 2 pF on that side.
env reaches the slicer through a 100 kohm, 11 x 11 um ripple filter.

The slicer is a low-Vt PMOS pair in weak inversion (2 x 40/1 a side, 40 uA
tail) into NMOS diode and cross-coupled loads, followed by a mirror gain
stage and an inverter. Its static figures, from a slow triangle on a deck of
its own (schematic, inn at 0.65 V at tt, 0.55 V at slow_cold and 0.8 V at
fast_hot, scripts and runs in `work/slc`):

| Figure | Value |
| --- | --- |
| Hysteresis, tt / slow_cold / fast_hot | +-3.1 / +-3.9 / +-2.2 mV |
| Offset, one sigma over 20 mismatch draws | 1.77 mV |
| Hysteresis over those draws | +-2.4 to +-3.9 mV |
| Delay at 3 mV of overdrive | 56 to 67 ns over the corners |

### Hold discharge

For strong inputs env sits at its limit, about 228 mV above idle at tt, and
falls as a ramp set by the hold's sink when the carrier stops. The sink is
four half-unit stacks (5 uA) on the 2 pF hold, against three before, so a
1-to-0 edge is released sooner. On the scratch deck at tt with a 400 mVpp
burst that stops within 5 ns, env leaves its limit 30 ns after the carrier
stops and crosses envref at 236 ns, and the slicer's output falls at 300 ns
(`work/blk/tt_400h`). A larger sink would cut that further but raise the
ripple at 20 mVpp, which is already 2.3 mV at fast_hot. In the whole channel
the biquad's ring-down (about 80 ns a neper) comes on top for strong inputs.

### Threshold against noise

The threshold is set by noise on one side and by the 10 mVpp goal on the
other. The model bench (`work/model_tt`, `work/model_fast_hot`, schematic)
gives the detector amplitude at which env reaches the slicer's set level and
the noise at the detector input over 10 to 40 MHz:

| Figure | tt | fast_hot |
| --- | --- | --- |
| Gain from the input pins to the detector | 25.6 | 27.4 |
| Noise at the detector | 14.8 mVrms | 19.4 mVrms |
| Threshold envref - env, idle | 12.4 mV | 14.6 mV |
| Slicer trip points about envref | +3.52, -3.56 mV | +2.54, -2.58 mV |
| Detector amplitude at the set level | 112.7 mV | 126.9 mV |
| Rayleigh tail of the noise at that amplitude | 3.1e-13 | 4.7e-10 |

The last row is the chance that noise alone lifts the envelope past the set
level, exp(-a^2 / 2 sigma^2), worked by hand from the two rows above it. The
model bench of those runs still counted a false 1 at the release level; it
now counts it at the set level, with the noise weighted by the detector's
envelope response (model notes, section BER estimate).

### Figures of the channel

The ook bench prints the margins of env - envref at the sampling instants
(0.75 us into each bit) and the DATA delays from each edge of the key. The
slicer's set and release levels are read from the same run, as env - envref at
the instants its output switched, so they hold its offset and its lag as well
as its hysteresis. Schematic runs of `signoff sim` with the extracted
transconductor array:

| Run (out folder) | Corner | Input | Bit errors | Set / release | Margin 1 / 0 | DATA rise / fall delay |
| --- | --- | --- | --- | --- | --- | --- |
| work/ook20_tt | tt | 20 mVpp | 0 | 13.2 / -8.5 mV | 35.5 / 3.9 mV | 0.139 / 0.245 us |
| work/ook20_slow_cold | slow_cold | 20 mVpp | 0 | 12.4 / -7.3 mV | 27.9 / 3.5 mV | 0.151 / 0.288 us |
| work/ook20_fast_hot | fast_hot | 20 mVpp | 0 | 13.7 / -9.7 mV | 35.0 / 4.9 mV | 0.134 / 0.198 us |
| work/ook10_tt | tt | 10 mVpp | 0 | 5.2 / -8.0 mV | 2.4 / 4.4 mV | 0.319 / 0.174 us |
| work/ook10_slow_cold | slow_cold | 10 mVpp | 0 | 4.8 / -7.1 mV | 0.8 / 3.6 mV | 0.378 / 0.202 us |
| work/ook10_fast_hot | fast_hot | 10 mVpp | 0 | 4.4 / -8.8 mV | 1.2 / 5.8 mV | 0.355 / 0.130 us |

The 10 mVpp runs use a configuration in `work/sens.toml` that adds a bench
running the ook command with `--vpp 0.01`. Each was received without error
with a positive margin for the 1 bits, so the noise-free sensitivity is
10 mVpp at the three corners, with under 1 mV to spare at slow_cold.

The set level read at 20 mVpp (12 to 14 mV) is far above the static trip
(about 3 mV), because env rises by tens of mV in the slicer's delay. At
10 mVpp env rises slowly and the reading comes close to the static trip. The
0 bits' margin is small for the same reason on the falling side: the release
is read while env is still falling, and the 0 bits' samples sit a few mV
further down. The static margin of the 0 bits is the threshold less the
hysteresis, about 9 mV at tt.

Over the eight mismatch samples at tt and 20 mVpp (`work/ook_mm`, the runs
of the locked row ook_mismatch) every pattern was received without error. The
1 bits' margin ranged from 24.7 to 38.5 mV, the 0 bits' from 2.2 to 6.5 mV,
the set level read from 11.4 to 15.9 mV, and the DATA delays from 0.127 to
0.156 us (rise) and 0.205 to 0.282 us (fall).

In the same 20 mVpp runs envref moved by at most 0.79 mV (tt) and 0.75 mV
(fast_hot) over the whole pattern, and the ripple of env in the 1 bits was at
most 1.4 mV (tt) and 2.3 mV (fast_hot).


## Design failures

### Sensitivity of 13 to 16 mVpp

The first whole channel sliced 20 mVpp with 2 to 4 dB to spare, and missed
10 mVpp at tt with 5 bit errors out of 10 (`work/base10_tt`, schematic). Four
things held it back, and each is fixed above: envref followed the signal, the
slicer needed about 0.27 us at 3 mV of overdrive, the threshold was
nU_T ln 1.5 (17 to 20 mV) against a rise of 19 mV at 10 mVpp, and the second
pair could start steered by node B's offset.

### envref kicked by the slicer

envref rose by 7.5 mV while env rose at 20 mVpp and dipped by up to 48 mV when
a 400 mVpp burst ended. vdet moved by only 1 to 6 mV in the same runs. The
cause was the slicer's pair: as env swings the tail from one side to the
other, the envref side's VSG changes by about nU_T ln 2, and its gate
capacitance passes that to envref, which was a 264 fF node behind 100 kohm.
The replica's hold (now 2 pF) drives envref directly, which brought the
movement under 1 mV at 20 mVpp and to 4.5 mV at 400 mVpp (scratch deck).

### Gain lost to the interstage bias

The first AC-coupled version biased the second pair through 250 kohm, which
loads each first-stage output in parallel with its 28 kohm load, and with the
coupling divider lost 1.2 dB. The bias resistors are now 1 Mohm, which leaves
about 0.9 dB, and the loads are 15 % longer than before to win it back with
some to spare for the 10 mVpp goal.

### Slicer speed against offset

Halving the loads' length and doubling the tail brought the delay at 3 mV of
overdrive from 0.27 to 0.11 us, but the offset rose to 2.65 mV (one sigma,
20 draws) against 1.1 mV for the long loads (10 draws on the same deck), over
the 2.5 mV budget. A two-stage version (a diode-loaded preamplifier and a
latch) was faster still, but its preamplifier gained only about 3, so the
latch's spread gave 3 mV. The lvt pair at l=4 ran near strong inversion
(VSG 0.75 V). Reshaping it to 40/1 at the same area put it in weak
inversion, which raised its gm several times over the loads' and brought
the offset to 1.77 mV. It also lowered the hysteresis for a given load
ratio, so the cross-coupled ratio went from 4 % to 16.5 %, and the stronger
feedback regenerates in about 60 ns.

### Ripple after the slicer change

The new pair loads env with less capacitance than the 10/4 devices did, and
with the gain raised the ripple at 20 mVpp reached 5 mV at fast_hot on the
scratch deck. A 10 x 10 um filter capacitor (was 5.5 x 5) brought it to 3.0 mV, and
11 x 11 um gives 2.3 mV in the whole channel at fast_hot (`work/ook20_fast_hot`).

### Envelope rise divided by the body factor

With the follower bodies on vss the source follows the gate with a gain of 1/n, and the first 8/0.5 followers gave only 6 mV of rise for 37.5 mV per input at tt. Even with the bodies on the source, 75 mV per input gave 26 mV, short of the 30 mV budget. We put the followers and their replicas in an isolated p-well (deep n-well) with the body on the source, widened them to 20/0.5, and raised the first stage tail to 9 PTAT units. The amplifier now gives 27.1 to 28.6 dB, and the rise at -2.5 dB is at least 34.7 mV.

### Coupling loss at the detector input

The hold node is an AC ground at 20 MHz, so the follower gate capacitance forms a divider with the coupling capacitor. With 400 fF coupling capacitors we lost 1.2 dB, and the 16/0.5 input pair showed 60 fF per side. The coupling capacitors are now 1 pF (22 x 22 um) and the input pair is 12/0.5, which gives 0.5 dB of loss and 47 fF.

### No headroom for an NMOS slicer pair

With env near 0.6 V at slow_cold, an NMOS pair leaves less than 0.1 V for the nbias tail, and a regular PMOS pair needs more than the 1.62 V supply. The slicer therefore uses a pfet_01v8_lvt pair with a PMOS tail mirrored from one nbias unit, which keeps at least 0.25 V across the tail (slow_cold).

### Slow slicer regeneration

With a 2.5 uA tail and 2/1 loads, the weak positive feedback (7.5 % ratio) took about 70 ns to flip on a 0.3 mV/ns ramp. We raised the tail to 10 uA and shrank the loads to 1/0.5, which brings the delay past the hysteresis point to about 25 ns.

### Ripple against release time

A 7.2 pF hold capacitor on its own gave 3.5 mV of ripple at +2.5 dB and released late, and 2 pF with an 8 MHz filter still gave 3.3 mV at fast_hot. A 4 MHz filter met the ripple easily but added about 60 ns of lag at slow_cold. The hold capacitor is now 2 pF followed by a 6 MHz RC filter (100 kOhm, 264 fF), with the same filter on envref, which gives at most 2.8 mV of ripple.

### Power-down leakage of short PMOS devices

The first power-down check drew 600 nA at fast_hot. The pd inverter PMOS (l = 0.15) sees 0.18 V of gate drive when pd is 1.8 V logic under a 1.98 V supply, and the output inverter PMOS leaked about 57 nA at VSG = 0. Both PMOS devices now use l = 0.5, and the three blocks draw about 1 nA in power-down at fast_hot.

### Slicer offset under mismatch

In the first whole run (`signoff run`, out folder `work/full`, schematic),
three of the eight ook mismatch samples at tt (4, 5 and 8) held DATA high
through the whole pattern. Their detectors were fine: env sat 16 to 19 mV
under envref at idle, as in the other samples. The slicer's own offset was
above that margin in those samples. A DC check of the slicer alone over 30
mismatch draws (described below) gave 9.2 mV of offset (one sigma) for that
first cut, with the hysteresis ranging from 0.5 to 14 mV, because the short
1/0.5 diode and cross-coupled loads pass their threshold spread to the input
almost unattenuated and the 8/1 lvt pair alone contributes 5.4 mV.

The slicer was resized for 2.5 mV (one sigma) from the kit's matching
constants. The kit gives the threshold spread of one device as A/sqrt(WL),
with A = 10.89 mV um for pfet_01v8_lvt and 3.36 mV um for nfet_01v8.

| Devices | Size | Spread of one device | At the input |
| --- | --- | --- | --- |
| lvt input pair | 2 x 10/4 a side, 80 um2 | 1.22 mV | 1.72 mV (pair) |
| diode loads | 2/4 | 1.19 mV | about 0.4 of it |
| cross-coupled pair | 2.06/4 | 1.17 mV | about 0.4 of it |
| gain-stage mirror | 2/4 and 2/0.5 | | divided by the first stage's gain |

The loads now run at low gm/ID, so their spread reaches the input at about
0.4 of its size, against nearly 1 before. The tail went from 10 to 20 uA to
win back some of the speed the longer loads cost. The cross-coupled devices
are only 3 % wider than the diodes, because with the long loads 7.5 % gave
+-7.8 mV of static hysteresis.

The lvt pair now loads env and envref with about 210 fF each (AC check at
tt, 0.745 V), against 10 fF before. The detector's filter capacitors were cut
from 12 x 11 to 5.5 x 5 um, so that the total on each node and the 6 MHz
filter corner stay as they were.

We judge the slicer with a small deck of its own before the whole channel.
It drives inn at a fixed level and inp with a slow triangle of +-30 mV and
reads the two crossings of out, so the offset is their mean and the
hysteresis half their difference. Each draw is a separate ngspice run with
the kit's mismatch switch on and its own seed. The scripts are in
`work/corners/slicer` (schematic figures, tt, 27 C, 1.8 V, inn at 0.75 V):

| Slicer | Offset, one sigma (30 draws) | Hysteresis, 60 mV in 4 us | Hysteresis, 60 mV in 40 us |
| --- | --- | --- | --- |
| first cut | 9.24 mV | +-3.7 mV nominal, 0.5 to 14 mV over draws | +-2.9 mV |
| resized | 1.81 mV | +-6.6 mV nominal, sd 0.7 mV over draws | +-2.7 mV |

On the faster ramp the resized slicer flips later, because regeneration
with a 3 % ratio is slow near the trip point. On the ook bench env moves by
tens of millivolts within 100 ns, so that delay is short there. The same deck
found the nominal trip points within +-2.9 mV (40 us ramp) at ss, 1.62 V,
-20 C (inn 0.6 V), ff, 1.98 V, 85 C (0.85 V) and ff, 1.62 V, -20 C (0.75 V).

With the resized slicer, `signoff sim signoff/ifchannel.toml ook --corner tt`
(out folder `work/corners/ook_mm`, schematic) received the pattern without
error at tt and in all eight mismatch samples. The margin of env against
envref, read from the same waveforms 0.75 us into each bit:

| Run | Idle and 0 bits | 1 bits, least |
| --- | --- | --- |
| tt | -17.2 mV | +36.7 mV |
| sample 1 | -17.8 mV | +30.2 mV |
| sample 2 | -17.4 mV | +26.0 mV |
| sample 3 | -16.5 mV | +40.3 mV |
| sample 4 | -19.4 mV | +14.9 mV |
| sample 5 | -18.4 mV | +31.5 mV |
| sample 6 | -18.9 mV | +43.9 mV |
| sample 7 | -17.6 mV | +31.9 mV |
| sample 8 | -17.6 mV | +22.9 mV |

### Release of DATA after a 1-to-0 edge

Measured on DATA in the same run's ook transients, the channel as a whole
(biquad ring-down, hold capacitor and slicer) releases 191 ns after a 1-to-0
edge at tt, 217 ns at slow_cold and 160 ns at fast_hot, and rises 147, 163
and 141 ns after a 0-to-1 edge. The plan gave the hold capacitor alone
200 ns. DATA is sampled 750 ns after each edge, so the pattern is still
sliced right at every corner.

### A smaller hold for the reduced-gain pulse width

At 1 Vpp with GAIN low DATA's pulses run 0.325 µs long (run `ci-b16e216`),
over the project's 0.3 µs: env stays at its limit for about 50 ns after a
run of 1 bits, falls at about 0.8 mV/ns on the hold's sink current, and the
slicer releases about 9 mV below envref. One attempt cut the env hold from
32 × 32 to 24 × 24 µm (about 1.2 pF instead of 2.1 pF), with the sink and
the replica unchanged, on the tree of commit e047ca2 (scratch runs in
`work/att2` of the worktree of branch int, extracted core):

| Figure | 32 × 32 µm (released) | 24 × 24 µm |
| --- | --- | --- |
| Pulse-width error, 1 Vpp, GAIN low, tt | +0.325 µs | +0.306 µs |
| DATA's fall after a run, same | 0.381 µs | 0.360 µs |
| Detector's envelope bandwidth, fast_hot | 3.50 MHz | 3.79 MHz |
| Envelope noise, fast_hot | 16.0 mVrms | 16.3 mVrms |
| Input at a BER estimate of 1e-3, fast_hot (model) | 12.55 mVpp | 12.64 mVpp |
| Margins of the 1 and 0 bits, 20 mVpp, slow_cold | 27.9, 3.5 mV | 27.7, 3.1 mV |
| Margins of the 1 and 0 bits, 20 mVpp, fast_hot | 35.0, 4.9 mV | 33.8, 4.8 mV |

The smaller hold still misses 0.3 µs and widens the envelope's noise
bandwidth, which moves the fast_hot sensitivity row further from its
12 mVpp. It was not kept. Most of the stretch is the slew of env from its
limit, so a discharge that grows with env's excursion above envref, rather
than a faster linear one, is the next thing to try.
