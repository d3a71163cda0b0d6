# Crossings of the specification's ranges

The three corners of the specification tie the passives to the transistors
and the supply to the temperature. We also run each block's shortest bench
where those ranges cross, outside CI, with `make crossings`. The target runs
`ifc/crossings.py`, which writes a configuration under `work/crossings` that
includes the channel's own and adds the four crossing corners below, then
runs every bench once at each of them through `signoff sim` (one ngspice
thread a run, three runs at a time) and collects what they printed in
`work/crossings/summary.md`.

| Crossing | Transistors | res and cap | VDD | Temperature |
| --- | --- | --- | --- | --- |
| `ss_cold_low` | ss | typical | 1.62 V | -20 C |
| `ff_hot_low` | ff | low | 1.62 V | 85 C |
| `ss_passives_low` | ss | low | 1.62 V | -20 C |
| `ff_passives_high` | ff | high | 1.98 V | 85 C |

The slow and cold point with high passives is the specification's own
slow_cold corner, so `ss_cold_low` takes typical passives. `ff_hot_low` is
fast_hot at the low supply. The two passive crossings keep the supply and
temperature of the transistors' own corner.

| Bench | Blocks it exercises |
| --- | --- |
| startup | ifc_bias |
| ac (trim search, every code, the trimmed response) | ifc_input, ifc_gmc, ifc_tune |
| ook (the whole channel from its tuned operating point) | ifc_amp, ifc_det, ifc_slicer |

The ac bench trims at the crossing's process and passives, at 27 C and
1.8 V, and then measures at the crossing's supply and temperature. The
ook bench does the same before its transient.

## Results on the configuration as it stands

Run of `make crossings` on 2026-12-24 (out folder `work/crossings`),
schematic figures. The cells were those of the working tree at that time.
Its ifc_gmc had 9 MIM units of 8.6 x 8.6 um a side and no wire loads, about
28 % less capacitance than the 2 pF that the string is centred on.

| Crossing | startup | ac | ook |
| --- | --- | --- | --- |
| `ss_cold_low` | 0.23 us, met | code 3, f0 20.38 MHz, Q 4.77 (4.20 wired), gain -0.98 dB, VDD - VC 0.481 V; every row met but `trim_step` (4.54 %) | code 3, 0 bit errors |
| `ff_hot_low` | 0.15 us, met | no value: code 0 gives 24.84 MHz at 27 C, and the sweep lost the upper -3 dB point from code 11 (39 MHz) | code 0, 5 bit errors (DATA never rose) |
| `ss_passives_low` | 0.21 us, met | no value: code 0 gives 24.99 MHz, and the same sweep edge from code 11 | code 0, 5 bit errors (DATA never rose) |
| `ff_passives_high` | 0.21 us, met | code 9, f0 19.88 MHz, Q 5.22 (4.64 wired), VDD - VC 0.819 V; every row met but `trim_step` (4.71 %) | code 9, 0 bit errors |

Both failures are a trim out of range. With low passives the untrimmed f0
is already 24.8 to 25.0 MHz at code 0, because the capacitance of this
ifc_gmc is below the string's centre, so the core stays 20 % above 20 MHz
and the detector sees little of the carrier (env rose to 9 and 4 mV under
envref during the 1 bits, against 28 mV over it at `ss_cold_low`). The
bias generator starts within 0.25 us at every crossing.

## Results with 2 pF a side

The same crossings with a copy of the configuration that puts 2 pF of MIM
on each node of ifc_gmc (`work/corners/cap2p.toml`, the capacitance the
extracted core will have with its wiring), out folder `work/crossings_cap2p`:

| Crossing | ac | ook |
| --- | --- | --- |
| `ff_hot_low` | code 1, f0 20.31 MHz, Q 5.11 (4.59 wired), gain -0.28 dB, VDD - VC 0.456 V; every row met but `trim_step` (4.53 %) | code 1, 0 bit errors, env 32 mV over envref in the 1 bits |
| `ss_passives_low` | code 1, f0 20.18 MHz, Q 4.94 (4.43 wired), gain -0.65 dB, VDD - VC 0.454 V; every row met but `trim_step` (4.42 %) | code 1, 0 bit errors, env 31 mV over envref in the 1 bits |

With the capacitance the string is centred on, both crossings that failed
above trim to code 1 and work. They sit one code from the end, so the
passive crossings use nearly all of the string's span. The other two
crossings were not repeated with 2 pF.

## Results on the extracted core

Run of `make crossings` on the extracted core (out folder
`work/crossings`), with the wider trim span, the KLU solver in the ook
transient and every other cell as it is now. The array is simulated from
its C-only extraction and the other leaves are schematics.

| Crossing | startup | ac | ook |
| --- | --- | --- | --- |
| `ss_cold_low` | 0.23 µs | code 8, f0 19.84 MHz, Q 4.86 (4.43 wired), gain −1.76 dB, VDD − VC 0.427 V | code 8, 0 bit errors |
| `ff_hot_low` | 0.15 µs | code 1, f0 19.87 MHz, Q 4.89 (4.42 wired), gain −1.81 dB, VDD − VC 0.456 V | code 1, 0 bit errors |
| `ss_passives_low` | 0.21 µs | code 1, f0 19.74 MHz, Q 4.72 (4.26 wired), gain −2.19 dB, VDD − VC 0.454 V | code 1, 0 bit errors |
| `ff_passives_high` | 0.21 µs | code 14, f0 19.98 MHz, Q 5.27 (4.86 wired), gain −0.76 dB, VDD − VC 0.732 V | code 14, 0 bit errors |

Every row of the ac bench was met at each crossing except `trim_step`
(4.43 to 4.72 %), which is missed at every corner and stands in the
pending list. f0 after the 27 °C trim stayed within 19.70 to 20.20 MHz at
−20 and 85 °C. The passive crossings trim one code from either end of the
range (codes 1 and 14), so they use nearly the whole span, as the run with
2 pF a side had shown. The ac runs took 156 to 199 s of CPU and the ook
runs 279 to 361 s.

## What stays open

The low-supply crossing of fast_hot is also kept as a row at fast_hot with
`at = {vdd = 1.62}` (`f0_fast_low_supply`). The passive crossings have no
corner of the specification and no row; they were run once here, outside
CI, and are not rerun by CI.
