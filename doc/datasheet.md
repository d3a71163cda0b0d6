# IF channel macro datasheet

The IF channel takes a 20 MHz on-off keyed IF from a 200 Ω differential
source and gives the sliced data bit on a single 1.8 V supply in SKY130. A
fully differential Gm-C bandpass biquad (f0 = 20 MHz, Q = 5, unity centre
gain) selects the channel. A master transconductor, locked to a trimmed
res_high_po string, sets the control voltage of every slave. A gain stage
of about 27 dB, an envelope detector with a replica threshold and a
continuous-time slicer follow, and a small sequencer handles power-down and
wake-up.

The core's transconductor array (master, biquad units, CA, CB) is drawn,
and every figure of the channel is simulated with its C-only extraction
(Magic, through `signoff`); the string, tuning loops, bias, gain stage,
detector, slicer and sequencer are schematics with junction areas. The
figures come from one `.ci/run` on a clean clone of commit ea834bc
(2026-12-24, out folder `build/signoff/ifchannel` of that clone), shown
here as run `work/ci1`, unless a row names another run.

## Pins

| Pin | Direction | Function |
| --- | --- | --- |
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | analog in | IF input, AC-coupled inside, biased to VCM |
| IBIAS | analog in | 10 µA sunk from a current source on the bench's rail |
| PD | digital in | power-down, active high; must be high while VDD ramps |
| CLK | digital in | 16 MHz; runs from PD release until READY, static while PD is high |
| TRIM[3:0] | digital in | static f0 trim; code 0 gives the lowest f0 |
| DATA | digital out | sliced data, held low until READY |
| READY | digital out | high 129 to 130 CLK cycles after PD falls, depending on the CLK phase |

## Operation

With PD low and READY high, DATA follows the keying. PD high gates every bias current, clamps the control voltage and
holds the sequencer in reset. When PD falls, the PTAT reference starts, the
tuning loop settles f0, and the sequencer counts 128 gated CLK cycles after
a two-flop synchroniser before it raises READY and stops its own clock.

The trim is chosen once per part at 27 °C and 1.8 V: step TRIM, measure f0,
keep the nearest code, and hold it over supply and temperature. The bench
commands do the same search at the corner's process before each run.

## Characteristics

Corners: tt (1.8 V, 27 °C), slow_cold (ss, res and cap high, 1.62 V,
−20 °C), fast_hot (ff, res and cap low, 1.98 V, 85 °C). The frequency
response and loop margins also run at −20, 27 and 85 °C at each corner.
Mismatch runs use fixed seeds at tt.

| Parameter | Limit | tt | Range over corners | Note |
| --- | --- | --- | --- | --- |
| f0 after trim | 19 to 21 MHz | 19.87 MHz | 19.43 to 20.23 MHz | extracted |
| f0 at fast_hot, 1.62 V | 19 to 21 MHz | | 19.87 MHz | project row, extracted |
| Q | 4 to 6.5 | 5.01 | 4.65 to 5.31 | extracted |
| Q with 10 fF more on each unit source node (5 fF on each half-unit's) | 4 to 6.5 | 4.56 | 4.14 to 4.97 | project row, extracted |
| Centre gain | ±2.5 dB | −1.36 dB | −2.10 to −0.76 dB | extracted |
| Rejection at 10 MHz | ≥ 14 dB | 17.5 dB | 16.6 to 18.1 dB | extracted |
| Rejection at 40 MHz | ≥ 14 dB | 17.7 dB | 17.3 to 18.1 dB | extracted |
| f0, Q, gain over 16 mismatch samples | as above | | 19.71 to 20.40 MHz, 4.75 to 5.26, −1.80 to −0.81 dB | extracted |
| f0 at −20 and 85 °C after the 27 °C trim, 16 samples | 19 to 21 MHz | | 19.54 to 20.26 MHz (−20 °C), 19.59 to 20.76 MHz (85 °C) | project rows, extracted |
| VDD − VC | ≥ 0.1 V | 0.60 V | 0.154 V (slow_cold, 85 °C) to 0.94 V | project row |
| OOK, 10 bits, 1 Mb/s, 20 mVpp | 0 errors | 0 | 0 at every corner | extracted core |
| OOK over 8 mismatch samples | 0 errors | | 0 in every sample | extracted core |
| f0 settling within 5 % after PD release | ≤ 10 µs | 3.5 µs | 3.0 to 4.0 µs | |
| READY after PD falls | 129 to 130 cycles | 8.094 µs | 8.093 to 8.094 µs | project row, count on transistors |
| READY after f0 settles | ≥ 0 | | 4.09 to 5.09 µs | project row |
| Active power | ≤ 2.4 mW at tt | 1.21 mW | 1.00 to 1.42 mW | |
| Power-down current, after 10 ms of sleep | ≤ 1 µA | 1.6 nA | 1.1 to 9.2 nA | |
| Tuning-loop phase margin | ≥ 45° | 80.7° | 74.4 to 87.8° | |
| CMFB phase margin, worst loop | ≥ 45° | 59.6° | 57.4 to 69.1° | |
| String servo phase margin | ≥ 45° (project row) | 69.3° | 67.4 to 71.1° | from the final clean-clone run of commit b206e74, after the servo's Miller capacitor was enlarged; `work/ci1` had 44.0 to 52.2° with the smaller capacitor |
| PTAT reference start-up | ≤ 10 µs | 0.21 µs | 0.18 to 0.25 µs | |
| Input noise, 10 to 40 MHz | ≤ 300 µVrms (stretch) | 1468 µVrms | 1223 to 1740 µVrms | unmet |
| Largest trim step | ≤ 3 % | 4.57 % | 4.53 to 4.86 % | missed, kept for span |

The input noise is the input-referred spectrum of `.noise` to the gain
stage's output, integrated from 10 to 40 MHz.

## Trim and untrimmed spread

Untrimmed f0 at 27 °C and 1.8 V, with the code the search keeps:

| Corner | f0 at code 0 | f0 at code 15 | Code kept | f0 at that code |
| --- | --- | --- | --- | --- |
| slow_cold | 10.67 MHz | 21.21 MHz | 14 | 20.12 MHz |
| tt | 14.02 MHz | 27.01 MHz | 8 | 19.87 MHz |
| fast_hot | 18.97 MHz | 35.75 MHz | 1 | 19.70 MHz |

The codes are spaced geometrically, about 4.5 % apart, so that neither
extreme corner trims to the end of the range. The trim residual is up to
half a step, about ±2.4 %.

## Curves

Trimmed response at the three corners, 27 °C:

![Trimmed response](img/ac_corners.png)

f0 at each trim code, 27 °C:

![f0 by trim code](img/trim_codes.png)

OOK pattern at tt (env and envref inside the channel, READY and DATA at
the pins):

![OOK at tt](img/ook_tt.png)

The plots are drawn by `python3 -m ifc.plots work/ci1 doc/img` from the
files of that run.

## Layout

The drawn array `ifc_gmc` is 651 × 72 µm (46,705 µm²). The 34 half-units
sit in two rows, point-symmetric about the centre, with dummies at the ends,
and CA, CB and the master's capacitors are one array of 8.65 µm MIM units
with a dummy ring. The extracted wiring adds 4.86 pF in all, about 0.37 to
0.42 pF on A and B. DRC (KLayout and Magic) and LVS are clean in
`signoff/core.toml`, and the biquad's Q on the extracted array alone is
4.92 to 5.02 over the corners (same run).

![Layout of ifc_gmc](img/core_layout.png)

## Not characterised yet

The model and its bit-error estimate, and the sequencer's own bench, reset
test and flow, are not made. `signoff/pending` lists every such item and
every missed row.
