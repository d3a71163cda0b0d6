# IF channel

The IF channel of a wake-up receiver, as a SKY130 hard macro on one 1.8 V
supply. It takes a 20 MHz on-off keyed IF from a 200 Ω differential source
and gives a clean data bit. A fully differential Gm-C bandpass biquad
(f0 = 20 MHz, Q = 5, unity centre gain) selects the channel; a master
transconductor, locked to a trimmed res_high_po resistor, tunes every slave
through one control voltage. A resistively loaded gain stage of about 27 dB,
a source-follower envelope detector with a matched replica threshold, and a
continuous-time slicer with hysteresis recover the keying. A small
sequencer handles power-down and wake-up and holds DATA low until READY.

```
           ifc_input     ifc_core                          ifc_amp        ifc_det          ifc_slicer
 INP ──┬── C ──┐      ┌──────────────────────────┐
 INN ──┴── C ──┴ vin ▶│ Gm5 ▶ B ◀ Gm2 ◀ A          │─ bp ─▶ R-loaded ─ C ─ R-loaded ─ C ─▶ followers ─ env ─▶ + ┐
   └┬┘                │       │ ▲ Gm3      ▲       │        pair            pair            replica ─── ref ─▶ − ┴ slice
 ifc_shunt            │       └──── Gm1 ───┘       │                                                              │
 (GAIN low, PD low)   │ master: 5 units, R string, │◀─ SEL[15:0] ◀─┐                                              ▼
                      │ error amp ─▶ VC to slaves   │◀─ IREF, IPTAT  │   ifc_seq: PD sync, clock gate, counter,
                      └──────────────────────────┘                └── trim decoder, DATA = slice AND READY
 IBIAS, PD ─▶ ifc_bias (mirrors, VCM, PTAT reference) ─▶ bias lines        ▲ PD, CLK, TRIM[3:0]   ▶ DATA, READY
 GAIN, PD ─▶ ifc_shunt (native switch across INP and INN, about 20 dB less gain with GAIN low)
```

Pins: VDD, VSS; INP, INN (IF input, AC-coupled inside); IBIAS (10 µA sunk);
PD (power-down, active high, high while VDD ramps, falling in at most
35 ns); GAIN (high for the full gain, low for about 20 dB less from a shunt
across INP and INN, static while READY is high); CLK (16 MHz, static while
PD is high); TRIM[3:0] (static f0 trim, code 0 is the lowest f0); DATA
(sliced data, low until READY); READY (high 129 to 130 CLK cycles after PD
falls).

## Results

The core's transconductor array (`ifc_gmc`) is drawn by `layout/core.py`
and every row of the channel runs on its C-only extraction; the other
leaves are schematics. "Extracted" below marks a whole-channel figure with
the array extracted, and "model" a figure of `ifc/model.py`, whose
parameters come from block simulations at the same corner. The figures
come from one `.ci/run` on a clean clone of commit 12e6b1c (2026-12-25),
out folder `build/signoff/ifchannel` of that clone, which built the
mirrored CMFB loops with their start-up hold. That run took 26 min 53 s on
8 cores and 8,573 CPU-seconds and ended SIGNOFF PASS for
`signoff/core.toml`; for `signoff/ifchannel.toml` it ended SIGNOFF FAIL,
because the two common-mode tracking rows it met were still on the pending
list and the new miss of `f0_extreme_cold_mismatch` was not yet on it. The
pending list was then restated from that run's figures, and the second run
named at the end of this section, on the restated tree, ended SIGNOFF OPEN
(every failure pending). The [datasheet](doc/datasheet.md) gives the rest,
and `signoff/pending` lists every row not met.

| Row | Limit | Worst figure | State |
| --- | --- | --- | --- |
| f0 after trim, −20 to 85 °C | 19 to 21 MHz | 19.55 MHz (slow_cold, 85 °C) | met, extracted |
| f0 at fast_hot and 1.62 V (project row) | 19 to 21 MHz | 20.09 MHz | met, extracted |
| Q, −20 to 85 °C | 4 to 6.5 | 4.61 | met, extracted |
| Centre gain | ±2.5 dB | −1.64 dB | met, extracted |
| Rejection at 10 and 40 MHz | ≥ 14 dB | 16.9 dB | met, extracted |
| OOK, typical corner and every corner | 0 errors | 0 | met, extracted |
| OOK, 8 mismatch samples | 0 errors | 0 | met, extracted |
| f0, Q, gain, 16 mismatch samples | as above | 20.42 MHz, 4.72, −1.55 dB | met, extracted |
| f0 at −20 and 85 °C after the 27 °C trim, 16 samples (project rows) | 19 to 21 MHz | 19.47 and 20.59 MHz | met, extracted |
| f0 with mismatch at slow_cold and fast_hot, 8 samples each, at the corner and at 85 °C (project rows) | 19 to 21 MHz | 18.93 and 18.86 MHz (slow_cold sample 2) | missed, extracted |
| the same at −20 °C (project row) | 19 to 21 MHz | 18.93 MHz (slow_cold sample 2) | missed, extracted |
| Trim code with mismatch at slow_cold and fast_hot (project row) | 1 to 14 | 0 and 15 | missed, extracted |
| Wake-up settling | ≤ 10 µs | 5.5 µs (slow_cold) | met, extracted |
| READY count (project row) | 129 to 130 cycles | 8.093 to 8.094 µs (129.5 cycles) | met, extracted, count on transistors |
| READY after settling (project row) | margin ≥ 0 | 2.59 µs (slow_cold) | met, extracted |
| Active power, tt | ≤ 2.4 mW | 1.21 mW | met, extracted |
| Power-down current | ≤ 1 µA | 9.3 nA (fast_hot) | met, extracted |
| Tuning-loop and CMFB margins | ≥ 45° | 74.9° (fast_hot, −20 °C), 48.8° (fast_hot, 85 °C) | met, extracted |
| String servo margin (project row) | ≥ 45° | 65.8° (fast_hot, −20 °C) | met, extracted |
| VDD − VC (project row) | ≥ 0.1 V | 0.154 V (slow_cold, 85 °C) | met, extracted |
| Q with 10 fF on unit sources (project row) | 4 to 6.5 | 4.10 (fast_hot, −20 °C) | met, extracted |
| Reference start-up | ≤ 10 µs | 0.25 µs | met, schematic (ifc_bias alone) |
| Model f0 against the transistors | ≤ 2 % | 1.45 % (slow_cold) | met, model against extracted |
| f0 after the model's own trim (project row) | 19 to 21 MHz | 20.53 MHz (fast_hot) | met, model |
| Sequencer bench | 0 failures | 0 | met, Icarus, RTL and gate netlist |
| Sequencer reset test | 0 unknown outputs | 0 | met, Icarus, RTL and gate netlist |
| Sequencer flow: violations, slack at slow and fast corners | 0, ≥ 0 ns | 0, 0.598 ns, 0.145 ns | met, stock OpenROAD flow |
| Core alone: Q of the biquad (`signoff/core.toml`) | 4 to 6.5 | 4.81 (slow_cold) | met, extracted; DRC, LVS clean |
| Largest trim step (project row) | ≤ 3 % | 4.90 % | missed, span kept, extracted |
| Input noise budget (project row) | ≤ 1250 µVrms | 1652 µVrms (fast_hot), 1391 at tt | missed, extracted |
| Common-mode error of A and B against the master, one sigma of 16 samples (project rows) | ≤ 1 mV | 0.74 and 0.91 mV | met, extracted |
| Input noise (stretch) | ≤ 300 µVrms | 1652 µVrms (fast_hot) | unmet, gates nothing, extracted |

The drawn array `ifc_gmc` (the second version, 79,962 µm²), from
`layout/png.py`:

![Layout of ifc_gmc](doc/img/core_layout.png)

The model estimates a bit-error rate of 8.8e-14 at 20 mVpp at tt and
7.0e-9 at fast_hot, and reaches 1e-3 at 14.3 to 16.2 mVpp over the
corners. These are estimates from `.noise`, not counted errors.

The second run, a `.ci/run` on a clean clone of commit 2b82895 with the
pending list and documents restated, printed the same values in every row,
ended SIGNOFF PASS for `signoff/core.toml` and SIGNOFF OPEN for
`signoff/ifchannel.toml` (exit 0), and took 30 min 37 s on 8 cores and
9,948 CPU-seconds. That is over the project's 30-minute aim: the same
benches took 18 min 27 s and 5,073 CPU-seconds in the run of be0ce20 on
this machine with the same transient timepoint counts, so most of the
difference is the machine's speed (bench notes, Run times; pending row
`ci_time`).

## Set up, run, test

The project needs, on the machine: ngspice, Yosys (with read_slang),
Icarus Verilog, the OpenROAD flow scripts under `$FLOW_HOME`, the sky130A
kit under `$PDK_ROOT`, Python 3 with pip, and `signoff`, the sign-off
command that judges every row of the specification. `make all` first
installs the Python packages listed in `requirements.txt` (numpy, scipy,
pytest, gdstk and matplotlib), so the two commands below are the whole
set-up on a machine that has the EDA tools. Only a last line of `SIGNOFF PASS` from `signoff run` is
signed off; `SIGNOFF OPEN` means that every failure is on the pending list,
`signoff/pending`.

Build the sequencer netlist, the gm/ID tables and the core's GDS, and run
the sign-off of the drawn array and of the channel:

    make all && signoff run signoff/core.toml && signoff run signoff/ifchannel.toml

Run the tests:

    make test

Outside CI, `make crossings` runs each block's shortest bench at the
crossings of the specification's ranges, `make model-spread` the model
bench over the kit's RC corners and a mismatch population, and `make flow`
the sequencer's OpenROAD flow into `build/flow`.

`.ci/run` does all of this on a clean clone, and prints the pending list.

## Layout of the repository

| Path | Contents |
| --- | --- |
| `cells/` | one block a file, hand-written SPICE; `ifc_top.spice` is the macro |
| `rtl/` | the sequencer, `ifc_seq.sv` |
| `tb/` | Icarus testbenches of the sequencer: the self-checking bench and the reset test |
| `flow/` | the sequencer's configuration, constraints and report script for the stock OpenROAD flow |
| `benches/` | plain ngspice decks (`startup`, `power`, `core_q`) |
| `layout/` | the gdstk script that draws `ifc_gmc`, its plot and a per-net capacitance listing |
| `ifc/` | Python: gm/ID tables, f0/Q extractor, noise integral, trim search, loop gain, wake-up f0 fit, bench commands, the channel model and its bench, the f0 spread targets, the logic and flow benches, sequencer netlister, datasheet plots |
| `tests/` | pytest; `tests/cases/` holds inputs the project writes |
| `signoff/` | the configurations (`ifchannel.toml` for the channel, `core.toml` for the drawn array), the copied limits, the pending list |
| `doc/` | datasheet and its plots, design review table, design notes with each design failure, bench run times |
