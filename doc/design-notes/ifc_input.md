# ifc_input design notes

The input block couples INP and INN to the biquad through a 1 pF MIM
capacitor on each side and biases the biquad's inputs to VCM through
161 kohm of res_high_po, which puts the high-pass corner near 1 MHz. Beside
it, `ifc_shunt` (in the same file) gives the macro a reduced-gain mode for
strong inputs.

## The GAIN pin and the input shunt

The runs named in this note under `work/` were made with `signoff sim` in
the worktree of branch gain, on the tree of commit b0927fa (the first
signal path with this shunt), except where a line names another tree.

Above about 0.35 Vpp at the pins the biquad's unit transconductors leave
saturation on the troughs, and from about 400 mVpp the gain stage limits
env. GAIN low closes a switch of about 22 ohm across INP and INN, which
forms a divider with the 200 ohm source and drops the signal by about
20 dB before the biquad sees it. GAIN high, the normal level, leaves the
switch open.

| Pin | Level | Channel |
| --- | --- | --- |
| GAIN | high | full gain, the shunt open |
| GAIN | low | about 20 dB less, the shunt closed |
| PD | high | the shunt open, whatever GAIN is |

GAIN must be static while READY is high. It is a plain CMOS input to a
NOR gate with PD, and is never left floating. We keep it out of the
sequencer on purpose. The sequencer stops its clock at READY, so a
registered GAIN would need the clock to keep running (it sits only 7.8 dB
down in the channel), and the only gating GAIN needs is PD, which one gate
beside the switch does without routing a control from the digital corner
to the input pins. The power bench checks that gating. It drops GAIN
through the 10 ms sleep and reads the shunt's gate at the end
(`shunt_gate_pd_v`, row `shunt_off_in_power_down`).

### The switch

The switch sits from pin to pin, so it passes no common-mode current, and
nothing in it connects the pins to VDD. In power-down there is therefore
no leakage path from the supply through the shunt. A transmission gate
would need a PMOS whose well sits on VDD, which adds a reverse-biased
diode from VDD to each pin.

The switch is ten native devices (`nfet_03v3_nvt`, w=10 l=0.5) in
parallel, five with their drain on INP and five on INN so that the layout
stays symmetric. Its gate swings from VSS to VDD. With the pins at 0.9 V
the gate overdrive of an ordinary nfet is what is left of VDD minus 0.9 V
after a threshold raised by 0.9 V of source bias, and at slow_cold that is
almost nothing (see Design failures). The native device's threshold sits
near zero, so the same 0.72 to 1.08 V of gate drive turns it fully on.

On-resistance of the switch alone, from an operating point with 10 mV
across it and both ends at the given common mode (runs in `work/sw`,
schematic, `m=10` of one finger):

| Process, VDD, temperature | 0.6 V | 0.9 V | 1.2 V |
| --- | --- | --- | --- |
| tt, 1.8 V, 27 C | 19.1 | 22.6 | 29.3 |
| ss, 1.62 V, -20 C | 18.1 | 23.5 | 37.5 |
| ss, 1.62 V, 85 C | 27.9 | 34.4 | 48.3 |
| ff, 1.98 V, -20 C | 13.3 | 15.2 | 18.5 |
| ff, 1.98 V, 85 C | 21.0 | 23.7 | 27.7 |

Values are in ohm. The attenuation is therefore a function of the input
common mode, which the macro does not set because the pins are AC-coupled
inside. The figures below are for the benches' 0.9 V.

Off, with its gate at 0 V, the switch leaves 500 Mohm or more across the
pins at 0.9 V. Below about 0.5 V of common mode the native device starts to
conduct with its gate at 0 V (2.6 kohm at 0.3 V, ff and 85 C), which would
cost the full gain a fraction of a dB, so the pins should sit at 0.6 V or
above.

The control is a NOR of GAIN and PD from minimum 1.8 V devices. It drives
only the switch's gate (about 0.25 pF) and never switches during reception.

### Measured figures

Attenuation (`atten_db`, the centre gain from the source's open-circuit
voltage with GAIN high minus that with GAIN low, both from AC sweeps of the
trimmed part), schematic with the extracted core:

| Corner | -20 C | 27 C | 85 C | Out folder |
| --- | --- | --- | --- | --- |
| tt | 21.57 | 19.91 | 18.28 | `work/ac_tt_gain` |
| slow_cold | 19.64 | 18.16 | 16.72 | `work/ac_slow_cold_gain` |
| fast_hot | 23.08 | 21.31 | 19.56 | `work/ac_fast_hot_gain` |

The open switch does not load the input. At tt and 27 C the ac bench gave
f0 19.978 MHz, Q 4.9573 and a centre gain of -0.8683 dB with the shunt in
place (`work/ac_tt_gain`), against 19.978 MHz, 4.9572 and -0.8685 dB before
it (`work/ac_tt_before`). From the source the full gain reads 0.005 dB
lower than from the pins.

The row `gain_reduction` holds `atten_db` between 16 and 24 dB at every
corner and at -20, 27 and 85 C. The window is the switch's spread over
process, supply and temperature, and it catches a switch that stays open
or closes with only part of its width.

### DATA's pulse widths against amplitude

The `pulses` command of the bench runs the ook bench's pattern (1010011010
at 1 Mb/s) at a given amplitude and GAIN level and compares each DATA pulse
with the run of 1 bits that caused it. `ifc/amplitudes.py` (`make
amplitudes`) writes a configuration with one such bench per amplitude and
runs them at tt, 80 points a carrier cycle, schematic leaves with the
extracted core. Amplitudes are peak-to-peak, differential, open-circuit at
the 200 ohm source. The worst width error of each run, first with the
first signal path's detector (tree of b0927fa, `work/amplitudes` of branch
gain) and then with the released one (the merged tree, `work/amplitudes` of
branch int, the runs behind the datasheet's plot):

| GAIN | Input | First detector | Released detector |
| --- | --- | --- | --- |
| high | 10 mVpp | nothing received | −0.146 us |
| high | 20 mVpp | +0.061 us | +0.107 us |
| high | 100 mVpp | +0.376 us | +0.327 us |
| high | 300 mVpp | +0.490 us | +0.434 us |
| high | 1 Vpp | +0.586 us | +0.526 us |
| low | 100 mVpp | nothing received | −0.135 us |
| low | 300 mVpp | +0.187 us | +0.184 us |
| low | 1 Vpp | +0.378 us | +0.327 us |

Every run of the released detector received the pattern without error.
The reduced gain behaves as the full gain at a tenth of the amplitude, so
with the 10 mVpp sensitivity of the released signal path it receives from
100 mVpp, and the switch point we give users is 100 mVpp. The stretch
comes from the detector's hold: env stays at its limit while the biquad
rings down, then falls at the rate of the hold's sink, and the slicer
releases below envref. At 1 Vpp with GAIN low that leaves the pulses
0.33 us long, so the row `reduced_gain_pulse_width` (0.3 us) is missed
(pending list, and the signal path notes for an attempt with a smaller
hold).

For the CI bench `ook_reduced` runs at 40 points a carrier cycle, which gave
+0.377 us against +0.378 us at 80 points on the first detector, for 173
CPU-seconds against 417 (`work/coarse/out` of branch gain), and +0.325 us
on the released one (run `ci-b16e216`).

## Design failures

### An ordinary nfet as the shunt switch

The first switch was an nfet_01v8 with its body on VSS. With its source
and drain at 0.9 V, the body effect raised its threshold to about the gate
drive, and a 100 um device measured 9.6 kohm at slow_cold against 75 ohm at
tt. A low-Vt nfet was still 857 ohm there. A PMOS would add a well diode
from VDD to the pins. We moved to the native 3.3 V device, which gives 15 to
35 ohm at every corner and temperature with the same 100 um of width.

### The shunt missing from the sign-off netlist

The sign-off command builds its netlist from each library cell's own
subcircuit and what that subcircuit instantiates, so `ifc_shunt`, which
shares the input block's file but is instantiated only by `ifc_top`, was
left out, and every bench stopped on an unknown subcircuit. The shunt is
now a library cell of its own whose schematic is the same file. It stays
out of `ifc_input` itself because the model bench instantiates that
subcircuit with its six ports.

### Leakage of the switch control in power-down

The first control gate used minimum-length PMOS devices (w=2 l=0.15). In
power-down with GAIN low, the PMOS on GAIN is on and the PD device alone
holds the output off the supply, and at fast_hot it leaked 97 nA, which
raised the power-down current from about 10 nA to 104.4 nA
(`work/power_fast_hot`). Both PMOS devices are now w=0.42 l=1, which leaves
a few pA in a run of the gate alone at fast_hot. The gate's speed does not
matter, because GAIN never changes during reception.
