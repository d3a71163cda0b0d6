# IF channel

The IF channel of a wake-up receiver, as a SKY130 hard macro on one 1.8 V
supply. It takes a 20 MHz on-off keyed IF from a 200 Ω differential source
and gives a clean data bit. A fully differential Gm-C bandpass biquad
(f0 = 20 MHz, Q = 5, unity centre gain) selects the channel; a master
transconductor, locked to a trimmed res_high_po resistor, tunes every slave
through one control voltage. A resistively loaded gain stage of about 29 dB,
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
PD (power-down, active high, high while VDD ramps, high for at least 1 µs,
falling in at most 35 ns); GAIN (high for the full gain, low for about 20 dB less from a shunt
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
come from one `.ci/run` on a clean clone of commit b16e216 (2026-12-25),
out folder `build/signoff/ifchannel` of that clone, which built the second
signal path (AC-coupled gain stages, a quiet replica threshold, a faster
slicer), the GAIN pin with its input shunt, and the model's BER estimate
from block noise. That run ended SIGNOFF PASS for `signoff/core.toml` and
SIGNOFF OPEN for `signoff/ifchannel.toml` (every failure on the pending
list, exit 0), and took 23 min 20 s on 8 cores and 7,774 CPU-seconds
(7,522 user and 252 system), inside the project's aim of 30 minutes and
about 10,000 CPU-seconds. The [datasheet](doc/datasheet.md) gives the rest,
and `signoff/pending` lists every row not met.

| Row | Limit | Worst figure | State |
| --- | --- | --- | --- |
| f0 after trim, −20 to 85 °C | 19 to 21 MHz | 19.54 MHz (slow_cold, 85 °C) | met, extracted |
| f0 at fast_hot and 1.62 V (project row) | 19 to 21 MHz | 20.10 MHz | met, extracted |
| Q, −20 to 85 °C | 4 to 6.5 | 4.59 | met, extracted |
| Centre gain | ±2.5 dB | −1.67 dB | met, extracted |
| Rejection at 10 and 40 MHz | ≥ 14 dB | 16.8 dB | met, extracted |
| OOK, typical corner and every corner | 0 errors | 0 | met, extracted |
| OOK, 8 mismatch samples | 0 errors | 0 | met, extracted |
| OOK margin of the 1 bits over the slicer's set level, 20 mVpp, every corner and 8 samples (project rows) | ≥ 12 mV | 27.9 mV (slow_cold), 30.4 mV (samples) | met, extracted |
| OOK margin of the 0 bits under the slicer's release level, the same (project rows) | ≥ 0 mV | 3.5 mV (slow_cold), 1.4 mV (samples) | met, extracted |
| Noise-free sensitivity (project row) | ≤ 12 mVpp | 9.45 mVpp (slow_cold) | met, model |
| Input at a BER estimate of 1e-3 (project row) | ≤ 12 mVpp | 12.55 mVpp (fast_hot), 11.44 at tt | missed, model |
| Attenuation with GAIN low, −20 and 85 °C (project row) | 16 to 24 dB | 16.72 dB (slow_cold, 85 °C) to 23.08 dB | met, extracted |
| Input shunt's gate after 10 ms of power-down with GAIN low (project row) | within ±0.1 V | 3.4 nV | met, extracted |
| OOK at 1 Vpp with GAIN low, tt (project rows) | 0 errors; pulses within 0.3 µs of the bits | 0; 0.325 µs | met; missed, extracted |
| f0, Q, gain, 16 mismatch samples | as above | 19.55 MHz, 4.80, −1.19 dB | met, extracted |
| f0 at −20 and 85 °C after the 27 °C trim, 16 samples (project rows) | 19 to 21 MHz | 19.31 and 20.63 MHz | met, extracted |
| f0 with mismatch at slow_cold and fast_hot, 8 samples each, at the corner and at 85 °C (project rows) | 19 to 21 MHz | 18.79 MHz (slow_cold sample 6, both) | missed, extracted |
| the same at −20 °C (project row) | 19 to 21 MHz | 18.79 MHz (slow_cold sample 6) | missed, extracted |
| Trim code with mismatch at slow_cold and fast_hot (project row) | 1 to 14 | 0 and 15 | missed, extracted |
| Wake-up settling | ≤ 10 µs | 5.5 µs (slow_cold) | met, extracted |
| READY count (project row) | 129 to 130 cycles | 8.093 to 8.094 µs (129.5 cycles) | met, extracted, count on transistors |
| READY after settling (project row) | margin ≥ 0 | 2.59 µs (slow_cold) | met, extracted |
| PD high for 1 µs on the awake channel, every corner (project rows, run `ci-35ba897`) | 0 errors; A, B and VC within 1 mV of their tuned values 10 µs after release | 0; 0.0001 mV (slow_cold) | met, extracted |
| PD high for 10 ns on the awake channel, tt (project row, run `ci-35ba897`) | 0 errors | 4 | fails, kept as the case that the 1 µs minimum rules out, extracted |
| Active power, tt | ≤ 2.4 mW | 1.27 mW | met, extracted |
| Power-down current | ≤ 1 µA | 9.4 nA (fast_hot) | met, extracted |
| Tuning-loop and CMFB margins | ≥ 45° | 74.9° (fast_hot, −20 °C), 48.8° (fast_hot, 85 °C) | met, extracted |
| String servo margin (project row) | ≥ 45° | 65.8° (fast_hot, −20 °C) | met, extracted |
| VDD − VC (project row) | ≥ 0.1 V | 0.155 V (slow_cold, 85 °C) | met, extracted |
| Q with 10 fF on unit sources (project row) | 4 to 6.5 | 4.09 (fast_hot, −20 °C) | met, extracted |
| Reference start-up | ≤ 10 µs | 0.25 µs | met, schematic (ifc_bias alone) |
| Model f0 against the transistors | ≤ 2 % | 1.46 % (slow_cold) | met, model against extracted |
| f0 after the model's own trim (project row) | 19 to 21 MHz | 20.54 MHz (fast_hot) | met, model |
| Sequencer bench | 0 failures | 0 | met, Icarus, RTL and gate netlist |
| Sequencer reset test | 0 unknown outputs | 0 | met, Icarus, RTL and gate netlist |
| Sequencer flow: violations, slack at slow and fast corners | 0, ≥ 0 ns | 0, 0.598 ns, 0.145 ns | met, stock OpenROAD flow |
| Core alone: Q of the biquad (`signoff/core.toml`) | 4 to 6.5 | 4.78 (slow_cold) | met, extracted; DRC, LVS clean |
| Largest trim step (project row) | ≤ 3 % | 4.90 % | missed, span kept, extracted |
| Input noise budget (project row) | ≤ 1250 µVrms | 1650 µVrms (fast_hot), 1390 at tt | missed, extracted |
| Common-mode error of A and B against the master, one sigma of 16 samples (project rows) | ≤ 1 mV | 0.68 and 0.67 mV | met, extracted |
| Input noise (stretch) | ≤ 300 µVrms | 1650 µVrms (fast_hot) | unmet, gates nothing, extracted |

The mismatch samples draw each device's variation in netlist order, so the
devices added to the signal path gave every sample new draws. The eight
samples at slow_cold and fast_hot are therefore other dies than in the
runs before, and the misses at slow_cold fall on other samples.

The drawn array `ifc_gmc` (the second version, 79,962 µm²), from
`layout/png.py`:

![Layout of ifc_gmc](doc/img/core_layout.png)

The channel slices 10 mVpp without error at every corner on transistors
(nominal runs of the signal path's design, extracted core, signal path
notes), and the model puts the noise-free sensitivity at 8.8 to 9.5 mVpp.
With noise, the model estimates a bit-error rate of 2.0e-20 at 20 mVpp at
tt and 1.1e-14 at fast_hot, and reaches 1e-3 at 11.4 to 12.6 mVpp over the
corners. These are estimates from `.noise`, not counted errors.

With GAIN high, DATA's pulses stay within 0.3 µs of the bits up to about
80 mVpp at the pins (interpolated between runs at 20 and 100 mVpp). Above 100 mVpp GAIN should be low, and then they stay
within 0.3 µs up to about 800 mVpp and run 0.33 µs long at 1 Vpp (`make
amplitudes`, tt, extracted core; datasheet, section Gain select).

A second `.ci/run` on a clean clone of commit dd0b992, the tree with these
documents restated, the blocking search recorded and the attenuation row
judged at −20 and 85 °C (16.72 to 23.08 dB), printed the same values in
every other row, ended SIGNOFF PASS for `signoff/core.toml` and SIGNOFF
OPEN for `signoff/ifchannel.toml` (exit 0), and took 27 min 13 s on
8 cores and 9,121 CPU-seconds (8,836 user and 285 system). The benches did
the same work as in the first run at about 15 % more CPU time, which is
this machine's spread from run to run (bench notes, Run times).

A third `.ci/run` on a clean clone of commit 35ba897 (run `ci-35ba897`),
with the PD-pulse benches that set the 1 µs minimum high time of PD,
printed the same values in every row of the second and the two rows
above, ended SIGNOFF PASS for `signoff/core.toml` and SIGNOFF OPEN for
`signoff/ifchannel.toml` (exit 0), and took 36 min 50 s on 8 cores and
12,594 CPU-seconds (12,277 user and 317 system), over the project's aim;
that miss stands on the pending list as `ci_time`.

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
the sequencer's OpenROAD flow into `build/flow`. The datasheet's conditions
of use come from `make blocking` (the largest interferer at 10 and 40 MHz),
`make ibias` (f0 against IBIAS after trim) and `make pd-edge` (READY against
PD's fall time), which write the conditions note, and `make amplitudes`
(DATA's pulse widths against the input at both GAIN levels), which draws
the datasheet's plot of them.

`.ci/run` does all of this on a clean clone, and prints the pending list.

## Layout of the repository

| Path | Contents |
| --- | --- |
| `cells/` | one block a file, hand-written SPICE (`ifc_input.spice` also holds `ifc_shunt`, the GAIN pin's input shunt); `ifc_top.spice` is the macro |
| `rtl/` | the sequencer, `ifc_seq.sv` |
| `tb/` | Icarus testbenches of the sequencer: the self-checking bench and the reset test |
| `flow/` | the sequencer's configuration, constraints and report script for the stock OpenROAD flow |
| `benches/` | plain ngspice decks (`startup`, `power`, `core_q`) |
| `layout/` | the gdstk script that draws `ifc_gmc`, its plot and a per-net capacitance listing |
| `ifc/` | Python: gm/ID tables, f0/Q extractor, noise integral, trim search, loop gain, wake-up f0 fit, bench commands, the channel model and its bench, the f0 spread targets, the logic and flow benches, sequencer netlister, datasheet plots, DATA's pulse widths, the amplitude sweep and the conditions of use |
| `tests/` | pytest; `tests/cases/` holds inputs the project writes |
| `signoff/` | the configurations (`ifchannel.toml` for the channel, `core.toml` for the drawn array), the copied limits, the pending list |
| `doc/` | datasheet and its plots, design review table, design notes with each design failure, bench run times |
