# IF channel macro datasheet

The IF channel takes a 20 MHz on-off keyed IF from a 200 Ω differential
source and gives the sliced data bit on a single 1.8 V supply in SKY130. A
fully differential Gm-C bandpass biquad (f0 = 20 MHz, Q = 5, unity centre
gain) selects the channel. A master transconductor, locked to a trimmed
res_high_po string, sets the control voltage of every slave. A gain stage
of about 29 dB, a source-follower envelope detector with a replica
threshold and a continuous-time slicer follow, and a small sequencer
handles power-down and wake-up.

The core's transconductor array `ifc_gmc` (master, biquad units, CA, CB
and the master's capacitors) is drawn, and every figure of the channel is
simulated with its C-only extraction (Magic, through `signoff`). The
string, tuning loops, bias, gain stage, detector, slicer and sequencer are
schematics with junction areas. Unless a line names another run, the
figures come from one `.ci/run` on a clean clone of commit b16e216
(2026-12-25, 23 min 20 s on 8 cores, out folders `build/signoff/ifchannel`
and `build/signoff/core` of that clone, called run `ci-b16e216` below).

## Pins

| Pin | Direction | Function |
| --- | --- | --- |
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | analog in | IF input, AC-coupled inside, biased to VCM |
| IBIAS | analog in | 10 µA sunk from a current source on the bench's rail |
| PD | digital in | power-down, active high; must be high while VDD ramps, must stay high for at least 1 µs, and must fall in at most 35 ns |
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
| INP, INN common mode | set by the source; 0.9 V in every bench, and the shunt's attenuation was checked from 0.6 to 1.2 V on the switch alone at tt |
| PD fall time | at most 35 ns |
| Signal source | 200 Ω differential, 20 MHz OOK at 1 Mb/s, 20 mVpp differential for the rows below |
| CLK | 16 MHz while waking, static in power-down and once READY is high |
| TRIM | set once per part at 27 °C and 1.8 V, static afterwards |

## Operation

With PD low and READY high, DATA follows the keying. The biquad passes the
20 MHz carrier, the two AC-coupled stages of the gain stage raise it by
27.7 to 29.8 dB (a deck of the schematic gain stage, detector and slicer
alone, signal path notes), and the detector's env rises above envref for
each 1 bit.
envref sits nU_T ln(4/3) above the idle envelope (10.7 mV at slow_cold,
12.4 mV at tt and 14.6 mV at fast_hot, model bench of run `ci-b16e216`).
The slicer trips 2.5 to 4.1 mV either side of envref on a slow ramp (model
bench) and switches in 56 to 67 ns at 3 mV of overdrive (the slicer alone,
schematic, signal path notes). At 20 mVpp DATA rises 0.12
to 0.15 µs and falls 0.20 to 0.30 µs after the keying's edges, over the
corners and the eight mismatch samples.

PD high gates every bias current, clamps the control voltage and holds the
sequencer in reset. When PD falls, the PTAT reference starts and the
common-mode loops of the biquad's nodes run on the master's integrator for
about 4 µs (a start-up hold inside the core that ends by itself). A
shorter PD pulse on an awake channel can end before the hold is set again;
the biquad's common-mode loops then stay in a relaxation cycle while READY
still rises (a 10 ns pulse at tt fails in run `pd-1c0c830`, `signoff sim`
of the pd_pulse_short bench on commit 1c0c830, extracted core: 4 of the 10
bits sent after READY lost). Raising PD again for 1 µs recovers the
channel (the same bench with `--pd-high 10e-9 1e-6`, a 1 µs pulse 5 µs
after the 10 ns one, at tt on commit 1c0c830: no bit lost). Meanwhile the
tuning loop settles f0, and the sequencer counts 128 gated CLK cycles
after a two-flop synchroniser before it raises READY and stops its own
clock.
DATA is the slicer output ANDed with READY. With CLK at 16 MHz,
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
| f0 after trim, −20 to 85 °C | 19 to 21 MHz | 19.97 MHz | 19.54 (slow_cold, 85 °C) to 20.41 MHz | extracted |
| f0 at fast_hot and 1.62 V | 19 to 21 MHz | | 20.10 MHz | project row, extracted |
| Q | 4 to 6.5 | 4.93 | 4.59 to 5.12 | extracted |
| Q with 10 fF more on each unit source node (5 fF on each half-unit's) | 4 to 6.5 | 4.49 | 4.09 to 4.76 | project row, extracted |
| Centre gain | ±2.5 dB | −0.91 dB | −1.67 to −0.52 dB | extracted |
| Response at 10 MHz below the centre gain | ≥ 14 dB | 17.5 dB | 16.9 to 17.9 dB | extracted |
| Response at 40 MHz below the centre gain | ≥ 14 dB | 17.5 dB | 16.8 to 18.0 dB | extracted |
| f0, Q, gain over 16 mismatch samples | as above | | 19.55 to 20.44 MHz, 4.80 to 5.12, −1.19 to −0.44 dB | extracted |
| f0 at −20 and 85 °C after the 27 °C trim, 16 samples | 19 to 21 MHz | | 19.31 to 20.29 MHz (−20 °C), 19.65 to 20.63 MHz (85 °C) | project rows, extracted |
| f0 with mismatch at slow_cold and fast_hot, 8 samples each, at the corner's temperature, −20 and 85 °C | 19 to 21 MHz | | 18.79 to 20.72 MHz, slow_cold samples 2, 3 and 6 under 19 MHz at −20 °C and samples 1 and 6 at 85 °C | project rows, extracted, missed |
| Trim code with mismatch at slow_cold and fast_hot | 1 to 14 | | 0 to 15 (three fast_hot samples at 0, three slow_cold samples at 15) | project row, extracted, missed |
| Common-mode error of A and of B against the master's inputs, one sigma of 16 samples | ≤ 1 mV | 0.68 and 0.67 mV | | project rows, extracted |
| VDD − VC | ≥ 0.1 V | 0.604 V | 0.155 V (slow_cold, 85 °C) to 0.935 V | project row, extracted |
| OOK, 10 bits, 1 Mb/s, 20 mVpp | 0 errors | 0 | 0 at every corner | extracted |
| OOK over 8 mismatch samples | 0 errors | | 0 in every sample | extracted |
| Margin of env − envref over the slicer's set level at the 1 bits, 20 mVpp | ≥ 12 mV | 35.5 mV | 27.9 to 35.5 mV, 30.4 to 43.5 mV over 8 samples | project rows, extracted |
| Margin of env − envref under the slicer's release level at the 0 bits, 20 mVpp | ≥ 0 mV | 3.8 mV | 3.5 to 4.9 mV, 1.4 to 6.0 mV over 8 samples | project rows, extracted |
| Noise-free sensitivity | ≤ 12 mVpp | 8.8 mVpp | 8.8 to 9.5 mVpp | project row, model |
| Input at a BER estimate of 1e-3 | ≤ 12 mVpp | 11.4 mVpp | 11.4 to 12.6 mVpp | project row, model, missed at fast_hot |
| Attenuation with GAIN low, −20 and 85 °C | 16 to 24 dB | 21.6 and 18.3 dB | 16.7 (slow_cold, 85 °C) to 23.1 dB | project row, extracted |
| OOK at 1 Vpp with GAIN low: bit errors, DATA's pulses against the bits | 0, ≤ 0.3 µs | 0, 0.325 µs | | project rows at tt, extracted, pulse width missed |
| f0 within 5 % after PD release | ≤ 10 µs | 4.5 µs | 4.0 to 5.5 µs | extracted |
| READY after PD falls | 129 to 130 cycles | 8.0937 µs | 8.0933 to 8.0942 µs (129.49 to 129.51 cycles) | project row, extracted, count on transistors |
| READY after f0 settles | ≥ 0 | 3.59 µs | 2.59 to 4.09 µs | project row, extracted |
| Active power | ≤ 2.4 mW at tt | 1.27 mW | | extracted |
| Power-down current, after 10 ms of sleep | ≤ 1 µA | 1.72 nA | 1.21 to 9.39 nA | extracted |
| Input shunt's gate in power-down with GAIN low | within ±0.1 V | 1.7 nV | up to 3.4 nV | project row, extracted |
| Tuning-loop phase margin | ≥ 45° | 81.0° | 74.9 to 88.0° | extracted |
| CMFB phase margin, worst loop | ≥ 45° | 53.1° | 48.8 (fast_hot, 85 °C) to 62.4° | extracted |
| String servo phase margin | ≥ 45° | 67.8° | 65.8 to 69.9° | project row, extracted |
| PTAT reference start-up | ≤ 10 µs | 0.21 µs | 0.18 to 0.25 µs | schematic (ifc_bias alone) |
| Model f0 against the transistors | ≤ 2 % | 0.71 % | 0.64 to 1.46 % | model against extracted |
| f0 after the model's own trim | 19 to 21 MHz | 20.12 MHz | 19.89 to 20.54 MHz | project row, model |
| Sequencer bench failures | 0 | 0 of 1203 checks, RTL and gate netlist | | Icarus |
| Sequencer outputs unknown after reset | 0 | 0 | | Icarus, RTL and gate netlist |
| Sequencer route and antenna violations | 0 | 0 | | stock OpenROAD flow, routed |
| Sequencer worst slack, 5 % derate | ≥ 0 ns | | 0.598 ns (slow), 0.145 ns (fast) | stock OpenROAD flow, routed |
| Input noise, 10 to 40 MHz | ≤ 1250 µVrms (project budget), ≤ 300 µVrms (stretch) | 1390 µVrms | 1151 to 1650 µVrms | extracted, missed |
| Largest trim step | ≤ 3 % | 4.59 % | 4.54 to 4.90 % | project row, extracted, missed |

The input noise is the input-referred spectrum of `.noise` to the gain
stage's output, integrated from 10 to 40 MHz. ngspice has no periodic noise
analysis, so it is the noise of the operating point, and the BER below is
an estimate built on it.

### Every row

signoff's own table of run `ci-b16e216`, copied unchanged from
`spec/table.md` of each configuration. "Met on the schematic" is signoff's
wording for a configuration of kind models; the array `ifc_gmc` in it is
the extracted one.

The channel (`signoff/ifchannel.toml`). The second clean-clone run, of
commit dd0b992, printed the same table except the attenuation row, which it
judges at −20 and 85 °C (16.716 dB at slow_cold and 85 °C to 23.079 dB).
The third, run `ci-35ba897`, printed the second's values and the rows of
PD pulsed on the awake channel: 0 bit errors at 1 µs (tt, slow_cold,
fast_hot), A, B and VC back within 0.0001 mV of their tuned values
(limit 1 mV), and 4 bit errors at 10 ns (tt, on the pending list as the
case that the minimum rules out):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Centre frequency after trim | at least 19, at most 21 | 19.535 | MHz | slow_cold temp=85 | 19.535 | 20.41 | met on the schematic |
| Quality factor | at least 4, at most 6.5 | 4.5898 |  | fast_hot temp=-20 | 4.5898 | 5.1155 | met on the schematic |
| Centre gain | at least -2.5, at most 2.5 | -1.6688 | dB | fast_hot temp=-20 | -1.6688 | -0.5185 | met on the schematic |
| Response at 10 MHz below the centre gain | at least 14 | 16.888 | dB | fast_hot temp=-20 | 16.888 | 17.884 | met on the schematic |
| Response at 40 MHz below the centre gain | at least 14 | 16.831 | dB | fast_hot temp=-20 | 16.831 | 18.031 | met on the schematic |
| Bit errors in a 10-bit OOK pattern, 1 Mb/s, 20 mVpp differential, typical corner | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Bit errors in a 10-bit OOK pattern, 1 Mb/s, 20 mVpp differential | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| f0 within 5% of its final value after power-down release | at most 10 | 5.5 | us | slow_cold | 4 | 5.5 | met on the schematic |
| Active power | at most 2.4 | 1.2702 | mW | tt | 1.2702 | 1.2702 | met on the schematic |
| Power-down current | at most 1000 | 9.3893 | nA | fast_hot | 1.2094 | 9.3893 | met on the schematic |
| Phase margin of the master tuning loop | at least 45 | 74.85 | deg | fast_hot temp=-20 | 74.85 | 87.95 | met on the schematic |
| Phase margin of the worst common-mode feedback loop | at least 45 | 48.77 | deg | fast_hot temp=85 | 48.77 | 62.43 | met on the schematic |
| Self-biased PTAT reference within 1% of its final current after power-down release, from every node at zero | at most 10 | 0.2461 | us | slow_cold | 0.1787 | 0.2461 | met on the schematic |
| Model f0 against the transistors | at most 2 | 1.457 | % | slow_cold | 0.64 | 1.457 | met on the schematic |
| Centre frequency after trim, mismatch samples | at least 19, at most 21 | 19.554 | MHz | tt sample 7 | 19.554 | 20.442 | met on the schematic |
| Quality factor, mismatch samples | at least 4, at most 6.5 | 4.7969 |  | tt sample 16 | 4.7969 | 5.1236 | met on the schematic |
| Centre gain, mismatch samples | at least -2.5, at most 2.5 | -1.1882 | dB | tt sample 10 | -1.1882 | -0.4357 | met on the schematic |
| Bit errors in the OOK pattern, mismatch samples | at most 0 | 0 |  | tt sample 1 | 0 | 0 | met on the schematic |
| Input-referred noise, 10 to 40 MHz | at most 300 | 1650.2 | uVrms | fast_hot | 1150.5 | 1650.2 | missed on the schematic (stretch) |
| Failures of the self-checking sequencer bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routing violations of the sequencer | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup or hold slack at the slow corner, 5% derate | at least 0 | 0.5981 | ns | tt | 0.5981 | 0.5981 | met |
| Worst setup or hold slack at the fast corner, 5% derate | at least 0 | 0.1452 | ns | tt | 0.1452 | 0.1452 | met |
| READY after PD falls, 129 to 130 CLK cycles | at least 8.0625, at most 8.125 | 8.0942 | us | slow_cold | 8.0933 | 8.0942 | met on the schematic |
| READY rises after f0 has settled within 5% | at least 0 | 2.594 | us | slow_cold | 2.594 | 4.093 | met on the schematic |
| Least margin of env - envref over the slicer's set level at the 1 bits' sampling instants, 20 mVpp | at least 12 | 27.9 | mV | slow_cold | 27.9 | 35.52 | met on the schematic |
| Least margin of env - envref over the slicer's set level at the 1 bits, 20 mVpp, mismatch samples | at least 12 | 30.35 | mV | tt sample 5 | 30.35 | 43.49 | met on the schematic |
| Least margin of env - envref under the slicer's release level at the 0 bits' sampling instants, 20 mVpp | at least 0 | 3.46 | mV | slow_cold | 3.46 | 4.88 | met on the schematic |
| Least margin of env - envref under the slicer's release level at the 0 bits, 20 mVpp, mismatch samples | at least 0 | 1.4 | mV | tt sample 8 | 1.4 | 6.04 | met on the schematic |
| Q with 10 fF of extracted wiring added on every unit source node, 5 fF on each half-unit's | at least 4, at most 6.5 | 4.0893 |  | fast_hot temp=-20 | 4.0893 | 4.7623 | met on the schematic |
| Centre frequency at -20 C after the 27 C trim, mismatch samples | at least 19, at most 21 | 19.311 | MHz | tt sample 7 | 19.311 | 20.293 | met on the schematic |
| Centre frequency at 85 C after the 27 C trim, mismatch samples | at least 19, at most 21 | 20.626 | MHz | tt sample 14 | 19.651 | 20.626 | met on the schematic |
| Centre frequency at the corner's temperature after the 27 C trim, mismatch samples | at least 19, at most 21 | 18.792 | MHz | slow_cold sample 6 | 18.792 | 20.721 | missed on the schematic |
| Centre frequency at -20 C after the 27 C trim, mismatch samples | at least 19, at most 21 | 18.792 | MHz | slow_cold sample 6 | 18.792 | 20.327 | missed on the schematic |
| Centre frequency at 85 C after the 27 C trim, mismatch samples | at least 19, at most 21 | 18.79 | MHz | slow_cold sample 6 | 18.79 | 20.721 | missed on the schematic |
| Trim code chosen at 27 C, at least one code from either end, mismatch samples | at least 1, at most 14 | 15 |  | slow_cold sample 2 | 0 | 15 | missed on the schematic |
| Input-referred noise, 10 to 40 MHz, budget of the second core | at most 1250 | 1650.2 | uVrms | fast_hot | 1150.5 | 1650.2 | missed on the schematic |
| Common-mode error of node A against the master's inputs, one sigma over the samples | at most 1 | 0.68033 | mV | tt, sigma of 16 samples | 0.68033 | 0.68033 | met on the schematic |
| Common-mode error of node B against the master's inputs, one sigma over the samples | at most 1 | 0.67414 | mV | tt, sigma of 16 samples | 0.67414 | 0.67414 | met on the schematic |
| Largest f0 step between adjacent trim codes, at 27 C and 1.8 V | at most 3 | 4.901 | % | slow_cold temp=27 | 4.537 | 4.901 | missed on the schematic |
| Phase margin of the servo that holds the centre of the master's string at VCM | at least 45 | 65.78 | deg | fast_hot temp=-20 | 65.78 | 69.92 | met on the schematic |
| VDD minus the control voltage VC of the trimmed part | at least 0.1 | 0.1548 | V | slow_cold temp=85 | 0.1548 | 0.935 | met on the schematic |
| Centre frequency after trim at fast_hot and 1.62 V | at least 19, at most 21 | 20.096 | MHz | fast_hot vdd=1.62 | 20.096 | 20.096 | met on the schematic |
| Centre frequency after the model's own 27 C trim, at the corner | at least 19, at most 21 | 20.541 | MHz | fast_hot | 19.893 | 20.541 | met on the schematic |
| Smallest OOK input whose envelope reaches the slicer's set level, model | at most 12 | 9.451 | mVpp | slow_cold | 8.8 | 9.451 | met on the schematic |
| OOK input at a BER estimate of 1e-3, model (an estimate from .noise, not a count) | at most 12 | 12.552 | mVpp | fast_hot | 11.437 | 12.552 | missed on the schematic |
| Centre gain from the source with GAIN high minus that with GAIN low | at least 16, at most 24 | 19.557 | dB | fast_hot | 19.557 | 19.913 | met on the schematic |
| Gate of the input shunt after 10 ms of power-down with GAIN low | at least -0.1, at most 0.1 | 3.3853e-09 | V | fast_hot | 1.7292e-09 | 3.3853e-09 | met on the schematic |
| Bit errors of the pattern at 1 Vpp with GAIN low | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Largest error of DATA's pulse widths against the runs of 1 bits, 1 Vpp with GAIN low | at most 0.3 | 0.3249 | us | tt | 0.3249 | 0.3249 | missed on the schematic |

The drawn array alone (`signoff/core.toml`), with DRC, LVS and extraction clean:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Q of the biquad on the extracted array, at the VC that the master loop sets | at least 4, at most 6.5 | 4.7846 |  | slow_cold | 4.7846 | 4.9838 | met |

## Trim and f0 spread

Untrimmed f0 at 27 °C and 1.8 V, with the code the search keeps (ac runs of
`ci-b16e216` at the corners' own conditions):

| Corner | f0 at code 0 | f0 at code 15 | Code kept | f0 at that code |
| --- | --- | --- | --- | --- |
| slow_cold | 10.56 MHz | 21.10 MHz | 14 | 19.61 MHz (−20 °C) |
| tt | 14.08 MHz | 27.19 MHz | 8 | 19.97 MHz |
| fast_hot | 19.32 MHz | 36.43 MHz | 1 | 20.24 MHz (27 °C), 20.41 MHz (85 °C) |

The codes are spaced geometrically, about 4.5 % apart, so that neither
extreme corner trims to the end of the range. The trim residual is up to
half a step, about ±2.3 %. The specification's 3 % step is missed, because
four bits at 3 % span only 1.03¹⁵ = 1.56, against an untrimmed spread of
1.79 over the kit's RC corners. At one code fast_hot runs 1.73 (code 15)
to 1.83 (code 0) times the f0 of slow_cold, so each extreme corner keeps
one code to spare, and a mismatch sample at those corners can reach the
end code (three of eight at fast_hot trim to code 0, three of eight at
slow_cold to code 15, run `ci-b16e216`).

Over the kit's nine RC corners at 27 °C and 1.8 V, the model bench gave an
untrimmed f0 of 15.42 to 27.31 MHz at code 8 on the eight corners that ran,
and each of them reached 20 MHz within its codes; the run at rc_ff_high
stopped because its .noise operating point did not converge (`make
model-spread` on the tree of commit 2b82895, out folder `work/spread`,
design note "f0 spread from the model bench"). The model's laws see the
master and one unit but not the slaves' own mismatch, so over the sixteen
mismatch samples at tt they spread f0 at code 8 by only 0.95 % (one sigma),
while the channel's own codes run from 7 to 10 in run `ci-b16e216`. The
channel's trimmed f0 over the samples is 19.55 to 20.44 MHz (run
`ci-b16e216`). A model population of 10,000 dies with the model's spread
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
15 to 35 Ω over the corners and temperatures in operating-point runs of
the switch alone, input notes) across INP and INN, so that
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

## Sensitivity and bit-error rate (estimate)

On transistors the pattern at 10 mVpp is received without error at tt,
slow_cold and fast_hot, with the 1 bits 2.4, 0.8 and 1.2 mV over the
slicer's set level (nominal runs on the tree of commit 506e78e, whose
signal path is this one, extracted core; signal path notes, section
Figures of the channel). The model puts the noise-free sensitivity, the
input whose envelope just reaches the slicer's set level, at 8.8 to
9.5 mVpp.

With noise the model estimates the bit-error rate against the input from
the detector's envelope curve, the replica threshold, the slicer's set
level and the noise at the detector input, taken from `.noise` of the
biquad at B and of the gain stage alone and weighted by the detector's
envelope response (design note "Channel model", section BER estimate). It
is an estimate: ngspice's devices are silent in transient, so nothing
here counts errors in noise.

| Figure (run `ci-b16e216`) | tt | slow_cold | fast_hot |
| --- | --- | --- | --- |
| Gain from the input pins to the detector at 20 MHz | 25.6 | 21.7 | 27.4 |
| Noise at the detector, 10 to 40 MHz | 14.9 mVrms | 10.6 mVrms | 19.4 mVrms |
| Detector's envelope bandwidth | 3.0 MHz | 2.6 MHz | 3.5 MHz |
| Noise as the envelope sees it | 11.9 mVrms | 8.2 mVrms | 16.0 mVrms |
| Threshold envref − env, idle | 12.4 mV | 10.7 mV | 14.6 mV |
| Slicer trip points about envref | +3.52, −3.56 mV | +4.08, −4.10 mV | +2.54, −2.58 mV |
| Noise-free sensitivity | 8.8 mVpp | 9.5 mVpp | 9.3 mVpp |
| False-one rate from noise alone (estimate) | 4.1e-20 | 8.0e-35 | 2.3e-14 |
| BER at 20 mVpp (estimate) | 2.0e-20 | 4.0e-35 | 1.1e-14 |
| Input at a BER of 1e-3 (estimate) | 11.4 mVpp | 11.6 mVpp | 12.6 mVpp |

The project holds both sensitivities at 12 mVpp; the estimate at fast_hot
misses that by 0.55 mVpp and stands on the pending list.

![BER estimate](img/ber_estimate.png)

## Conditions of use

The figures of this section come from make targets outside CI, which
record every run, failures too, in the conditions note.

**Blocking.** With a continuous tone added at the pins, the 20 mVpp
pattern is received without error up to these amplitudes at tt (`make
blocking` on the tree of this release, runs in `work/conditions/blocking`,
extracted core):

| Interferer | Largest clean tone | Over the wanted signal | First tone with errors |
| --- | --- | --- | --- |
| 10 MHz | 40 mVpp | 6.0 dB | 47.6 mVpp (DATA held high) |
| 40 MHz | 56.6 mVpp | 9.0 dB | 67.3 mVpp (DATA held high) |

A stronger tone lifts the idle envelope past the slicer's set level and
holds DATA high. The lower threshold that gives the 10 mVpp sensitivity
costs blocking: on the signal path before it, the same search kept 56.6
and 67.3 mVpp clean (conditions note of commit b674833).

**IBIAS.** f0 after trim follows IBIAS through the PTAT share of the
master's injected current. With the code found at 10 µA held, f0 moves by
−0.24 % per % of IBIAS at tt, −0.38 % at slow_cold and −0.30 % at
fast_hot (`make ibias` on the tree of this release, runs in
`work/conditions/ibias`, extracted core). The f0 budget leaves 1.5 % for
IBIAS, so IBIAS must stay within −4.7 % and +3.8 % of its value at trim
(the slow_cold figures bound both ends). At slow_cold f0 falls faster
above 10.5 µA (about −0.6 % per % from 10.5 to 11 µA), for a cause not
found here.

**PD edge.** READY comes 129 to 130 CLK cycles after PD crosses VDD/2 when
PD falls in at most 35 ns. Slower edges delay the release by about 5.6 ns
per 100 ns of fall time, and from somewhere between 200 ns and 1 µs of
fall the sequencer's clock gate can open a cycle early (`make pd-edge` at
tt on the tree of commit b674833, whose sequencer and PD path are this
one; sequencer notes). Edges of 1 µs and slower are not supported.

## Curves

Trimmed response at the three corners, 27 °C:

![Trimmed response](img/ac_corners.png)

OOK pattern at tt (env and envref inside the channel, READY and DATA at
the pins):

![OOK at tt](img/ook_tt.png)

The plots other than the spread are drawn by `python3 -m ifc.plots RUN
doc/img` from the files of run `ci-b16e216`, the pulse widths by `make
amplitudes`, and the spread by
`python3 -m ifc.spread report`.

## Layout

The drawn array `ifc_gmc` is the second version: 79,962 µm² in signoff's
area figure (run `ci-b16e216`). Each unit is two half-units that are mirror
images of one another about their centre, so the 180° turn of the upper
row centres both sides of every unit with no pin swap, and the script
asserts every group's centroid at the array's centre. The 34 half-units sit
in two rows with dummies at the ends. CA, CB and the master's capacitors
are one array of 9.77 µm MIM units with a dummy ring, whose bottom plate
reaches VSS through via stacks at both ends, and fill is blocked over the
whole array. A and B carry 191 fF of wiring each, 9.5 % of their 2 pF, and
differ by 0.3 % (layout note, extraction of run `work/core4` of branch cm3,
the same GDS as `ci-b16e216`). DRC (KLayout and
Magic) and LVS are clean in `signoff/core.toml`, and the biquad's Q on the
extracted array alone is 4.78 to 4.98 over the corners (run `ci-b16e216`).
Magic's antenna check on the array passes at the kit's ratios and at half
of them.

![Layout of ifc_gmc](img/core_layout.png)

The sequencer goes through the stock OpenROAD flow for sky130hd on a
60 × 60 µm die: 78 cells, no route or antenna violation, and a worst slack
of 0.598 ns at the slow corner and 0.145 ns at the fast corner with a 5 % derate (run `ci-b16e216`).
