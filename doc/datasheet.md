# IF channel macro datasheet

The IF channel takes a 20 MHz on-off keyed IF from a 200 Ω differential
source and gives the sliced data bit on a single 1.8 V supply in SKY130. A
fully differential Gm-C bandpass biquad (f0 = 20 MHz, Q = 5, unity centre
gain) selects the channel. A master transconductor, locked to a trimmed
res_high_po string, sets the control voltage of every slave. A gain stage
of about 27 dB, a source-follower envelope detector with a replica
threshold and a continuous-time slicer follow, and a small sequencer
handles power-down and wake-up.

The core's transconductor array `ifc_gmc` (master, biquad units, CA, CB
and the master's capacitors) is drawn, and every figure of the channel is
simulated with its C-only extraction (Magic, through `signoff`). The
string, tuning loops, bias, gain stage, detector, slicer and sequencer are
schematics with junction areas. Unless a line names another run, the
figures come from one `.ci/run` on a clean clone of commit 12e6b1c
(2026-12-25, 26 min 53 s on 8 cores, out folders `build/signoff/ifchannel`
and `build/signoff/core` of that clone, called run `ci-final` below).

## Pins

| Pin | Direction | Function |
| --- | --- | --- |
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | analog in | IF input, AC-coupled inside, biased to VCM |
| IBIAS | analog in | 10 µA sunk from a current source on the bench's rail |
| PD | digital in | power-down, active high; must be high while VDD ramps, and must fall in at most 35 ns |
| GAIN | digital in | gain select, static while READY is high: high for the full gain, low for about 20 dB less from a shunt across INP and INN; PD high opens the shunt |
| CLK | digital in | 16 MHz; runs from PD release until READY, static while PD is high |
| TRIM[3:0] | digital in | static f0 trim; code 0 gives the lowest f0 |
| DATA | digital out | sliced data, held low until READY |
| READY | digital out | high 129 to 130 CLK cycles after PD falls, depending on the CLK phase |

## Operating conditions

| Quantity | Range |
| --- | --- |
| Supply VDD | 1.62 to 1.98 V |
| Temperature | −20 to 85 °C |
| IBIAS | 10 µA, constant over temperature, within −4.7 % and +3.8 % of its value at trim |
| INP, INN common mode | 0.6 to 1.2 V, set by the source (0.9 V in every bench) |
| PD fall time | at most 35 ns |
| Signal source | 200 Ω differential, 20 MHz OOK at 1 Mb/s, 20 mVpp differential for the rows below |
| CLK | 16 MHz while waking, static in power-down and once READY is high |
| TRIM | set once per part at 27 °C and 1.8 V, static afterwards |

## Operation

With PD low and READY high, DATA follows the keying. The biquad passes the
20 MHz carrier, the gain stage raises it by about 27 dB, and the detector's
env rises above envref, which sits about 15 to 20 mV above the idle
envelope, for each 1 bit. The slicer trips about 3.5 mV above envref and
releases about 3.5 mV below it.

PD high gates every bias current, clamps the control voltage and holds the
sequencer in reset. When PD falls, the PTAT reference starts, the
common-mode loops of the biquad's nodes run on the master's integrator
for about 4 µs (a start-up hold inside the core that ends by itself), the
tuning loop settles f0, and the sequencer counts 128 gated CLK cycles
after a two-flop synchroniser before it raises READY and stops its own
clock. DATA is the slicer output ANDed with READY. With CLK at 16 MHz,
READY comes 129 to 130 cycles (8.06 to 8.13 µs) after PD falls, and f0 has
settled within 5 % 2.6 to 4.1 µs before that.

The trim is chosen once per part at 27 °C and 1.8 V: step TRIM, measure f0,
keep the nearest code, and hold it over supply and temperature. The bench
commands do the same search at the corner's process before each run.

## Characteristics

Corners: tt (1.8 V, 27 °C), slow_cold (ss, res and cap high, 1.62 V,
−20 °C), fast_hot (ff, res and cap low, 1.98 V, 85 °C). The frequency
response and loop margins also run at −20, 27 and 85 °C at each corner.
Mismatch runs use fixed seeds at tt. "Extracted" marks a figure of the
whole channel with the array extracted, "schematic" one with no drawn
block in it, and "model" one from `ifc/model.py` with its parameters from
block simulations at the corner.

| Parameter | Limit | tt | Range over corners | Source |
| --- | --- | --- | --- | --- |
| f0 after trim, −20 to 85 °C | 19 to 21 MHz | 19.98 MHz | 19.55 (slow_cold, 85 °C) to 20.40 MHz | extracted |
| f0 at fast_hot and 1.62 V | 19 to 21 MHz | | 20.09 MHz | project row, extracted |
| Q | 4 to 6.5 | 4.96 | 4.61 to 5.14 | extracted |
| Q with 10 fF more on each unit source node (5 fF on each half-unit's) | 4 to 6.5 | 4.51 | 4.10 to 4.79 | project row, extracted |
| Centre gain | ±2.5 dB | −0.87 dB | −1.64 to −0.47 dB | extracted |
| Response at 10 MHz below the centre gain | ≥ 14 dB | 17.5 dB | 16.9 to 17.9 dB | extracted |
| Response at 40 MHz below the centre gain | ≥ 14 dB | 17.5 dB | 16.9 to 18.1 dB | extracted |
| f0, Q, gain over 16 mismatch samples | as above | | 19.62 to 20.42 MHz, 4.72 to 5.16, −1.55 to −0.41 dB | extracted |
| f0 at −20 and 85 °C after the 27 °C trim, 16 samples | 19 to 21 MHz | | 19.47 to 20.21 MHz (−20 °C), 19.50 to 20.59 MHz (85 °C) | project rows, extracted |
| f0 with mismatch at slow_cold and fast_hot, 8 samples each, at the corner's temperature, −20 and 85 °C | 19 to 21 MHz | | 18.86 to 20.75 MHz, slow_cold sample 2 under 19 MHz at −20 and 85 °C and sample 5 at 85 °C | project rows, extracted, missed |
| Trim code with mismatch at slow_cold and fast_hot | 1 to 14 | | 0 to 15 (one fast_hot sample at 0, four slow_cold samples at 15) | project row, extracted, missed |
| Common-mode error of A and of B against the master's inputs, one sigma of 16 samples | ≤ 1 mV | 0.74 and 0.91 mV | | project rows, extracted |
| VDD − VC | ≥ 0.1 V | 0.604 V | 0.154 V (slow_cold, 85 °C) to 0.935 V | project row, extracted |
| OOK, 10 bits, 1 Mb/s, 20 mVpp | 0 errors | 0 | 0 at every corner | extracted |
| OOK over 8 mismatch samples | 0 errors | | 0 in every sample | extracted |
| f0 within 5 % after PD release | ≤ 10 µs | 4.5 µs | 4.0 to 5.5 µs | extracted |
| READY after PD falls | 129 to 130 cycles | 8.0937 µs | 8.0933 to 8.0942 µs (129.49 to 129.51 cycles) | project row, extracted, count on transistors |
| READY after f0 settles | ≥ 0 | 3.59 µs | 2.59 to 4.09 µs | project row, extracted |
| Active power | ≤ 2.4 mW at tt | 1.21 mW | | extracted |
| Power-down current, after 10 ms of sleep | ≤ 1 µA | 1.70 nA | 1.19 to 9.33 nA | extracted |
| Tuning-loop phase margin | ≥ 45° | 81.0° | 74.9 to 88.0° | extracted |
| CMFB phase margin, worst loop | ≥ 45° | 53.1° | 48.8 (fast_hot, 85 °C) to 62.4° | extracted |
| String servo phase margin | ≥ 45° | 67.8° | 65.8 to 69.9° | project row, extracted |
| PTAT reference start-up | ≤ 10 µs | 0.21 µs | 0.18 to 0.25 µs | schematic (ifc_bias alone) |
| Model f0 against the transistors | ≤ 2 % | 0.71 % | 0.63 to 1.45 % | model against extracted |
| f0 after the model's own trim | 19 to 21 MHz | 20.12 MHz | 19.90 to 20.53 MHz | project row, model |
| Sequencer bench failures | 0 | 0 of 1203 checks, RTL and gate netlist | | Icarus |
| Sequencer outputs unknown after reset | 0 | 0 | | Icarus, RTL and gate netlist |
| Sequencer route and antenna violations | 0 | 0 | | stock OpenROAD flow, routed |
| Sequencer worst slack, 5 % derate | ≥ 0 ns | | 0.598 ns (slow), 0.145 ns (fast) | stock OpenROAD flow, routed |
| Input noise, 10 to 40 MHz | ≤ 1250 µVrms (project budget), ≤ 300 µVrms (stretch) | 1391 µVrms | 1151 to 1652 µVrms | extracted, missed |
| Largest trim step | ≤ 3 % | 4.58 % | 4.53 to 4.90 % | project row, extracted, missed |

The input noise is the input-referred spectrum of `.noise` to the gain
stage's output, integrated from 10 to 40 MHz. ngspice has no periodic noise
analysis, so it is the noise of the operating point, and the BER below is
an estimate built on it.

### Every row

signoff's own table of run `ci-final`, copied unchanged from
`spec/table.md` of each configuration. "Met on the schematic" is signoff's
wording for a configuration of kind models; the array `ifc_gmc` in it is
the extracted one.

The channel (`signoff/ifchannel.toml`):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Centre frequency after trim | at least 19, at most 21 | 19.548 | MHz | slow_cold temp=85 | 19.548 | 20.401 | met on the schematic |
| Quality factor | at least 4, at most 6.5 | 4.6069 |  | fast_hot temp=-20 | 4.6069 | 5.1436 | met on the schematic |
| Centre gain | at least -2.5, at most 2.5 | -1.6361 | dB | fast_hot temp=-20 | -1.6361 | -0.4721 | met on the schematic |
| Response at 10 MHz below the centre gain | at least 14 | 16.913 | dB | fast_hot temp=-20 | 16.913 | 17.913 | met on the schematic |
| Response at 40 MHz below the centre gain | at least 14 | 16.873 | dB | fast_hot temp=-20 | 16.873 | 18.076 | met on the schematic |
| Bit errors in a 10-bit OOK pattern, 1 Mb/s, 20 mVpp differential, typical corner | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Bit errors in a 10-bit OOK pattern, 1 Mb/s, 20 mVpp differential | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| f0 within 5% of its final value after power-down release | at most 10 | 5.5 | us | slow_cold | 4 | 5.5 | met on the schematic |
| Active power | at most 2.4 | 1.2106 | mW | tt | 1.2106 | 1.2106 | met on the schematic |
| Power-down current | at most 1000 | 9.3314 | nA | fast_hot | 1.1887 | 9.3314 | met on the schematic |
| Phase margin of the master tuning loop | at least 45 | 74.85 | deg | fast_hot temp=-20 | 74.85 | 87.98 | met on the schematic |
| Phase margin of the worst common-mode feedback loop | at least 45 | 48.77 | deg | fast_hot temp=85 | 48.77 | 62.43 | met on the schematic |
| Self-biased PTAT reference within 1% of its final current after power-down release, from every node at zero | at most 10 | 0.247 | us | slow_cold | 0.17942 | 0.247 | met on the schematic |
| Model f0 against the transistors | at most 2 | 1.448 | % | slow_cold | 0.634 | 1.448 | met on the schematic |
| Centre frequency after trim, mismatch samples | at least 19, at most 21 | 20.423 | MHz | tt sample 3 | 19.619 | 20.423 | met on the schematic |
| Quality factor, mismatch samples | at least 4, at most 6.5 | 4.7224 |  | tt sample 9 | 4.7224 | 5.1568 | met on the schematic |
| Centre gain, mismatch samples | at least -2.5, at most 2.5 | -1.5542 | dB | tt sample 9 | -1.5542 | -0.4071 | met on the schematic |
| Bit errors in the OOK pattern, mismatch samples | at most 0 | 0 |  | tt sample 1 | 0 | 0 | met on the schematic |
| Input-referred noise, 10 to 40 MHz | at most 300 | 1651.8 | uVrms | fast_hot | 1150.6 | 1651.8 | missed on the schematic (stretch) |
| Failures of the self-checking sequencer bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routing violations of the sequencer | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup or hold slack at the slow corner, 5% derate | at least 0 | 0.5981 | ns | tt | 0.5981 | 0.5981 | met |
| Worst setup or hold slack at the fast corner, 5% derate | at least 0 | 0.1452 | ns | tt | 0.1452 | 0.1452 | met |
| READY after PD falls, 129 to 130 CLK cycles | at least 8.0625, at most 8.125 | 8.0942 | us | slow_cold | 8.0933 | 8.0942 | met on the schematic |
| READY rises after f0 has settled within 5% | at least 0 | 2.594 | us | slow_cold | 2.594 | 4.093 | met on the schematic |
| Q with 10 fF of extracted wiring added on every unit source node, 5 fF on each half-unit's | at least 4, at most 6.5 | 4.1026 |  | fast_hot temp=-20 | 4.1026 | 4.7886 | met on the schematic |
| Centre frequency at -20 C after the 27 C trim, mismatch samples | at least 19, at most 21 | 19.473 | MHz | tt sample 11 | 19.473 | 20.214 | met on the schematic |
| Centre frequency at 85 C after the 27 C trim, mismatch samples | at least 19, at most 21 | 20.593 | MHz | tt sample 3 | 19.501 | 20.593 | met on the schematic |
| Centre frequency at the corner's temperature after the 27 C trim, mismatch samples | at least 19, at most 21 | 18.933 | MHz | slow_cold sample 2 | 18.933 | 20.747 | missed on the schematic |
| Centre frequency at -20 C after the 27 C trim, mismatch samples | at least 19, at most 21 | 18.933 | MHz | slow_cold sample 2 | 18.933 | 20.166 | missed on the schematic |
| Centre frequency at 85 C after the 27 C trim, mismatch samples | at least 19, at most 21 | 18.863 | MHz | slow_cold sample 2 | 18.863 | 20.747 | missed on the schematic |
| Trim code chosen at 27 C, at least one code from either end, mismatch samples | at least 1, at most 14 | 15 |  | slow_cold sample 1 | 0 | 15 | missed on the schematic |
| Input-referred noise, 10 to 40 MHz, budget of the second core | at most 1250 | 1651.8 | uVrms | fast_hot | 1150.6 | 1651.8 | missed on the schematic |
| Common-mode error of node A against the master's inputs, one sigma over the samples | at most 1 | 0.7434 | mV | tt, sigma of 16 samples | 0.7434 | 0.7434 | met on the schematic |
| Common-mode error of node B against the master's inputs, one sigma over the samples | at most 1 | 0.91104 | mV | tt, sigma of 16 samples | 0.91104 | 0.91104 | met on the schematic |
| Largest f0 step between adjacent trim codes, at 27 C and 1.8 V | at most 3 | 4.899 | % | slow_cold temp=27 | 4.534 | 4.899 | missed on the schematic |
| Phase margin of the servo that holds the centre of the master's string at VCM | at least 45 | 65.78 | deg | fast_hot temp=-20 | 65.78 | 69.92 | met on the schematic |
| VDD minus the control voltage VC of the trimmed part | at least 0.1 | 0.1543 | V | slow_cold temp=85 | 0.1543 | 0.9351 | met on the schematic |
| Centre frequency after trim at fast_hot and 1.62 V | at least 19, at most 21 | 20.087 | MHz | fast_hot vdd=1.62 | 20.087 | 20.087 | met on the schematic |
| Centre frequency after the model's own 27 C trim, at the corner | at least 19, at most 21 | 20.53 | MHz | fast_hot | 19.903 | 20.53 | met on the schematic |

The drawn array alone (`signoff/core.toml`), with DRC, LVS and extraction clean:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Q of the biquad on the extracted array, at the VC that the master loop sets | at least 4, at most 6.5 | 4.8087 |  | slow_cold | 4.8087 | 5.0068 | met |

## Trim and f0 spread

Untrimmed f0 at 27 °C and 1.8 V, with the code the search keeps (ac runs of
`ci-final` at the corners' own conditions):

| Corner | f0 at code 0 | f0 at code 15 | Code kept | f0 at that code |
| --- | --- | --- | --- | --- |
| slow_cold | 10.57 MHz | 21.12 MHz | 14 | 19.62 MHz (−20 °C) |
| tt | 14.08 MHz | 27.19 MHz | 8 | 19.98 MHz |
| fast_hot | 19.31 MHz | 36.40 MHz | 1 | 20.23 MHz (27 °C), 20.40 MHz (85 °C) |

The codes are spaced geometrically, about 4.5 % apart, so that neither
extreme corner trims to the end of the range. The trim residual is up to
half a step, about ±2.3 %. The specification's 3 % step is missed, because
four bits at 3 % span only 1.03¹⁵ = 1.56, against an untrimmed spread of
1.79 over the kit's RC corners. At one code fast_hot runs 1.72 (code 15)
to 1.83 (code 0) times the f0 of slow_cold, so each extreme corner keeps
one code to spare, and a mismatch sample at those corners can reach the
end code (one of eight at fast_hot trims to code 0, four of eight at
slow_cold to code 15, run `ci-final`).

Over the kit's nine RC corners at 27 °C and 1.8 V, the model bench gave an
untrimmed f0 of 15.42 to 27.31 MHz at code 8 on the eight corners that ran,
and each of them reached 20 MHz within its codes; the run at rc_ff_high
stopped because its .noise operating point did not converge (`make
model-spread` on the tree of this datasheet, out folder `work/spread`,
design note "f0 spread from the model bench"). The model's laws see the
master and one unit but not the slaves' own mismatch, so over the sixteen
mismatch samples at tt they spread f0 at code 8 by only 0.95 % (one sigma),
while the channel's own codes run from 6 to 10 in run `ci-final`. The
channel's trimmed f0 over the samples is 19.62 to 20.42 MHz (run
`ci-final`). A model population of 10,000 dies with the model's spread
trims to 19.57 to 20.43 MHz:

![f0 spread](img/f0_spread.png)

f0 at each trim code, 27 °C:

![f0 by trim code](img/trim_codes.png)

f0 after the 27 °C trim, from −20 to 85 °C:

![Trimmed f0 over temperature](img/f0_temperature.png)

## Wake-up timing

| Event | Time after PD falls | Condition |
| --- | --- | --- |
| PTAT reference started | 0.18 to 0.25 µs | ifc_bias alone, schematic |
| f0 within 5 % | 4.0 to 5.5 µs | whole channel, extracted |
| READY | 8.0933 to 8.0942 µs (129.5 cycles) | 16 MHz CLK, first rising edge half a period after PD falls |

READY is counted on transistors in the wake bench. The sequencer's own
Icarus bench checks 129 to 130 cycles over 68 PD releases spread over the
CLK period, on the RTL and on the gate netlist.

## Gain select

GAIN low closes a shunt of ten native devices (`sky130_fd_pr__nfet_03v3_nvt`,
15 to 35 Ω over the corners and temperatures) across INP and INN, so that
with the 200 Ω source the biquad sees about 20 dB less. The shunt passes no
common-mode current and has no path to VDD, and PD high holds it open
whatever GAIN is. GAIN must be static while READY is high; a change
during reception was not simulated.

Strong inputs stretch every 1 bit, because the gain stage limits env at
about 200 mV above idle and env then falls at the rate the hold's sink
current allows. Set GAIN low when the input can exceed 100 mVpp. At tt the
worst error of DATA's pulse widths against the bits' widths is (`make
amplitudes`, runs in `work/amplitudes` on the merged tree of this release,
extracted core, 80 points a carrier cycle):

| Input (mVpp) | GAIN high | GAIN low |
| --- | --- | --- |
| 10 | −0.146 µs | |
| 20 | +0.107 µs | |
| 100 | +0.327 µs | −0.135 µs |
| 300 | +0.434 µs | +0.184 µs |
| 1000 | +0.526 µs | +0.327 µs |

Every run received the pattern without error. Interpolated between the
runs, DATA stays within 0.3 µs of the bits with GAIN high up to about
80 mVpp and with GAIN low from 100 mVpp to about 800 mVpp. At 1 Vpp the pulses run 0.33 µs long, over the
project's 0.3 µs, and that row stands on the pending list.

![DATA's pulse-width error against the input](img/pulse_width.png)

## Bit-error rate (estimate)

The model estimates the bit-error rate against the input amplitude from
the detector's envelope curve, the replica threshold, the slicer's trip
points and the integrated noise at the detector (see the design note
"Channel model"). It is an estimate: the noise comes from `.noise`, and the
whole 10 to 40 MHz noise is taken at the decision.

| Figure | tt | slow_cold | fast_hot |
| --- | --- | --- | --- |
| Gain from the input pins to the detector at 20 MHz | 23.1 | 19.8 | 24.5 |
| Noise at the detector, 10 to 40 MHz | 13.4 mVrms | 9.6 mVrms | 17.3 mVrms |
| Threshold envref − env, idle | 17.2 mV | 14.8 mV | 20.3 mV |
| Slicer trip points about envref | +3.56, −3.70 mV | +3.72, −3.84 mV | +3.22, −3.36 mV |
| BER at 20 mVpp (estimate) | 8.8e-14 | 3.6e-18 | 7.0e-9 |
| Input at a BER of 1e-3 (estimate) | 14.6 mVpp | 14.3 mVpp | 16.2 mVpp |

![BER estimate](img/ber_estimate.png)

## Curves

Trimmed response at the three corners, 27 °C:

![Trimmed response](img/ac_corners.png)

OOK pattern at tt (env and envref inside the channel, READY and DATA at
the pins):

![OOK at tt](img/ook_tt.png)

The plots other than the spread are drawn by `python3 -m ifc.plots RUN
doc/img` from the files of run `ci-final`, and the spread by
`python3 -m ifc.spread report`.

## Layout

The drawn array `ifc_gmc` is the second version: 79,962 µm² in signoff's
area figure (run `ci-final`). Each unit is two half-units that are mirror
images of one another about their centre, so the 180° turn of the upper
row centres both sides of every unit with no pin swap, and the script
asserts every group's centroid at the array's centre. The 34 half-units sit
in two rows with dummies at the ends. CA, CB and the master's capacitors
are one array of 9.77 µm MIM units with a dummy ring, whose bottom plate
reaches VSS through via stacks at both ends, and fill is blocked over the
whole array. A and B carry 191 fF of wiring each, 9.5 % of their 2 pF, and
differ by 0.3 % (layout note, extraction of run `work/core4` of branch cm3,
the same GDS as `ci-final`). DRC (KLayout and
Magic) and LVS are clean in `signoff/core.toml`, and the biquad's Q on the
extracted array alone is 4.81 to 5.01 over the corners (run `ci-final`).
Magic's antenna check on the array passes at the kit's ratios and at half
of them.

![Layout of ifc_gmc](img/core_layout.png)

The sequencer goes through the stock OpenROAD flow for sky130hd on a
60 × 60 µm die: 78 cells, no route or antenna violation, and a worst slack
of 0.598 ns at the slow corner and 0.145 ns at the fast corner with a 5 % derate (run `ci-final`).
