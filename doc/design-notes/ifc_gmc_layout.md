# ifc_gmc layout

`ifc_gmc` is the drawn part of the core: the five master units, the twelve
biquad units (Gm1 and Gm2 of five units each, Gm3 and Gm5 of one), the
integrating capacitors CA and CB of both sides and the master's output
capacitors. `layout/core.py` draws it with gdstk from a few small functions of
its own (a strip of MOS fingers, a MIM unit, vias), and `make gds` writes
`build/gds/ifc_gmc.gds` and the fill blockage `build/gds/ifc_gmc_fill_block.gds`.
`signoff/core.toml` checks the array: DRC in the kit's KLayout deck and in
Magic, LVS through netgen, capacitance extraction, and one row, the Q of the
biquad on the extracted array. `make antenna` runs Magic's antenna check.

![ifc_gmc layout](../img/core_layout.png)

The picture is made by `python3 layout/png.py build/gds/ifc_gmc.gds
doc/img/core_layout.png`.

This is the second version of the array. The first put about 0.4 pF of
wiring on A and B, 45 fF apart, and offset both sides of every unit the same
way with a pin swap in the upper row. The second keeps the two rows of
half-units and the common centroid, and changes the half-unit, the row order,
the buses and the capacitor array, as described below.

## Floorplan

The array is 487 um wide and 167 um high. Two rows of half-unit cells face
each other across a channel of met3 buses, and the MIM array sits on top of
the upper row, centred on the array.

| Region | Size (um) | Contents |
| --- | --- | --- |
| Spines and left ports | 7.5 wide | met2 lines of vss, vdd, nbias, ncas, vc and pfix, and the ends of the master and CMFB buses |
| Lower row | 19 x 25.2 by 22.4 | 17 half-units and a dummy half-unit at each end |
| Bus channel | 20.4 high | 13 met3 buses at 1.5 um pitch |
| Upper row | as the lower row | the same row turned by 180 degrees about the array's centre |
| MIM array | 119 x 95, x = 180 to 299 | CA, CB and the master's capacitors in a ring of dummies |
| Risers | x = 161 to 176 | met4 from each capacitor net's bus up to its met5 bus |

The array leaves two free areas on top of the upper row, left and right of
the MIM array. The floorplan of the core puts `ifc_tune` in the left one
(x = 0 to 150, y = 66 to 167), with its CMFB sense pairs and the master's
error amplifier along its right edge, next to the ports of A, B and the
master outputs. `ifc_amp` sits above `ifc_tune`, its input pair at its lower
right corner. The master inputs, the CMFB gate lines and the bias lines leave
at the left end, below `ifc_tune`. `ifc_input` sits left of the array.

`cells/ifc_core.spice` carries the routes of this floorplan as wire loads,
at 0.14 fF/um. That figure comes from the array's own met3 buses, whose
extracted capacitance is about 0.14 fF/um with their neighbours at 1.5 um
pitch.

| Nets | Route | Length (um) | Cw (fF) |
| --- | --- | --- | --- |
| ap an mp mn | port to the sense pairs and the error amplifier | 30 | 4 |
| bpp bpn | port to the sense pair, then on to the gain stage | 30 + 65 | 13 |
| tp tn pcma pcmb pcmm | left end up into `ifc_tune` | 50 | 7 |
| vc ncas pfix | spine to `ifc_tune` | 20 | 3 |

### Half-unit cell

Every unit (`ifc_gm`) is two half-units (`ifc_gmh`), and one cell is drawn
once and placed 34 times, with a dummy at each end of each row. The cell
is 25.2 um wide and 22.4 um high, and it is mirror-symmetric about its
vertical centre line: side 1 (inp to outn) is the left half and side 2 the
right half. From bottom to top it holds:

1. the vss rail with its substrate tap, and the nbias track;
2. the ten tails (w 0.5, l 2), folded about a ground region in the middle,
   s1 on the left and s2 on the right, their sources dropping to the rail;
3. the source track (s1 on the left, s2 on the right, at one height), then
   vc, ncas and the input track (inp on the left, inn on the right), so that
   vc is kept away from the inputs;
4. one row with cascode and input device of side 1, the triode, and input
   device and cascode of side 2, the sources facing the triode;
5. the output track, then the pcm and pfix tracks;
6. in the n-well, the four fixed loads (w 8, l 4) as vdd-outn-vdd-outp-vdd,
   with one CMFB share device (w 1.45, l 1) at each end, aligned to the top;
7. the load output track, and the vdd rail with its well tap.

The loads' drain stripes run down in li to the output track of the pair, so
the output pins start at the top track and never cross the loads' gates.
Global nets (vss, vdd, nbias, vc, ncas, pfix) run on met1 tracks across the
whole cell and join their neighbours by abutment. The cell's own nets leave
through its top edge on met2, mirrored about the centre:

| Pin | x in the cell (um) |
| --- | --- |
| outn | 8.24, over the load's outn drain |
| inp | 11.40 |
| pcm | 12.60, the centre |
| inn | 13.80 |
| outp | 16.96, over the load's outp drain |

The devices come from the table `UNIT` at the top of `core.py` (size, finger
count and nets of tails, pair, cascode, triode, loads and CMFB share), and the
cell's width and track heights follow from it, so a new unit is one edit of
that table, and LVS shows any difference from the schematic.

### Order of the half-units

The lower row holds one half of every unit, with the biquad in the middle and
the master at both ends (m is the master):

    dummy m m gm1 gm2 gm1 gm2 gm1 gm3 gm5 gm2 gm1 gm2 gm1 gm2 m m m dummy

The upper row is the same row turned by 180 degrees about the array's
centre, so the other half of each unit sits at the mirrored slot. Because the
cell is symmetric, the turn alone puts both sides of every unit, and of every
group, on the array's centre, and no pins are exchanged. `core.py` computes
the centroid of each side of every group (master, Gm1, Gm2, Gm3, Gm5) from
the placements and stops the build if one is off the centre. The master at
the ends keeps the A and B buses as short as the twelve biquad slots allow,
and its centroid is still the array's centre.

The turned cells have their pins at the same x as the lower row's. The lower
row comes up to the buses on met2, and the upper row steps up to met4 at its
edge and comes down on met4, so the two never meet.

### Buses

Each bus runs only as far as its outermost stub. From bottom to top:

    vinp vinn tp ap pcma an tn mp bpp pcmb bpn mn pcmm

A and B are never neighbours, and each has a master input or a CMFB gate line
on both sides. vinp and vinn reach only the Gm5 slots in the middle and run
on to the left end. Moving the buses further apart was tried at 2.0 and
2.6 um spacing around A and B; the longer stubs across the taller channel ate
most of the gain (3 to 4 fF a net), so the pitch stayed at 1.5 um.

### Capacitors

Every capacitor is built from one MIM unit, `cap_mim_m3_1` with
w = l = 9.77 um (see Node total and trim centre). CA and CB are eight units a side in four rows of eight
columns, each column one net:

    ap an bpp bpn bpn bpp an ap

Each net sits on a pair of columns mirrored about the centre, so every net's
centroid, not only each node's, is the centre of the array. The master has
four units a side in a row below and a row above, `mp mn mn mp` in the middle
of each, turned by 180 degrees from one to the other. A ring of dummy units
surrounds the array, and a dummy's top plate is tied to the bottom plate.
`core.py` checks the centroid of every capacitor net and node.

The top plate of each unit is reached by a met4 spine 0.4 um wide over a
column of via3, and the spine runs on along the column. Each net has one
met5 bus between two rows of via3, from its riser on the left to its last
column. The risers come down on met4 through the upper row to the buses.

The bottom plate is one met3 sheet. It reaches the upper row's vss rail
through a stack of three via2 and three via1 at each end of the array. Below
the array the sheet runs on under the risers, and there two met4 plates of
45 and 43.6 um by 4.5 um on ap and an balance the wiring of A against B,
which carries six more unit connections (Gm3 and Gm5). The plates are wiring
capacitance like the rest, so A and B stay matched over the metal corners.

The unit is sized so that tt trims to code 8 at the f0 the first array had
there, which keeps the trim string's centre (see Node total and trim centre
below).

### Fill

Fill is blocked over the whole array with the kit's fill blockage layers
(22/24, 62/24, 105/52, 107/24, 112/4, 117/4), which `core.py` writes to
`build/gds/ifc_gmc_fill_block.gds`, a cell to be placed on the array's origin
when the macro is assembled. It is not drawn in the array's own GDS, because
Magic reads those layers as obstruction material on the metal planes, which
shields every wire from the substrate in the extraction (see Design failures
below). With the blockage kept apart, the extraction that every row
simulates is the array as it will be built, with no fill near A, B or the
MIM array.

## Ports

Every port is labelled in the top cell.

| Port | Layer | Place |
| --- | --- | --- |
| ap an bpp bpn mp mn | met5 | at the risers, left of the MIM array |
| vinp vinn tp tn pcma pcmb pcmm | met3 | left end of each bus |
| vss vdd nbias ncas vc pfix | met2 | middle of its spine at the left edge |

## Results

All figures come from the extracted array (Magic, capacitance only) unless
named otherwise. The first array's figures are from the same sign-off run of
its commit, `work/layout2/base`.

| Item | Figure |
| --- | --- |
| DRC, KLayout deck and Magic | no violation |
| LVS | 754 devices and 19 ports match |
| Area (`ifc_gmc.area_um2`) | 81247 um2 (the bounding box, with the two free areas) |
| Wiring, sum of the extracted capacitors | 3497 fF (first array 4858 fF) |
| Antenna, kit's ratios and half of them | no error; largest ratio 48.9 (vc on met1) against 400 |

Capacitance of the nets, from `python3 layout/nodecap.py` on the netlist of
the run `work/layout2/run2`, in fF. The differential total counts the
coupling to the partner net twice, as a differential node sees it.

| Net | Total | To partner | Differential | First array, differential |
| --- | --- | --- | --- | --- |
| ap | 192.1 | 4.8 | 196.8 | 429.5 |
| an | 191.5 | 4.8 | 196.3 | 428.3 |
| bpp | 191.7 | 9.4 | 201.1 | 485.4 |
| bpn | 192.2 | 9.4 | 201.6 | 484.9 |
| mp | 147.3 | 12.0 | 159.3 | 311.2 |
| mn | 144.3 | 12.0 | 156.3 | 313.1 |
| 68 unit source nodes | 2.43 to 2.55 | | | 2.44 to 2.65 |

A and B carry 192 fF each, 9.6 % of 2 pF, and differ by 0.7 fF (0.4 %) in
total and by 4.8 fF (2.4 %) in the differential figure, because bpp and bpn
couple to each other more than ap and an do. About 13 fF of each node is
Magic's count of met4 over the MIM units (see Design failures), which the
real structure does not have.

The `core_q` bench (`benches/core_q.sp`) trims as the channel's ac bench
does and then measures f0 and Q at the corner's own temperature and supply.
The core now comes in through `ifc_core`, with its wire loads, and the gain
stage loads B as in the channel. Run `work/layout2/run2` (`signoff run
signoff/core.toml`, SIGNOFF PASS, 2 min 16 s wall and 374 CPU-s):

| Corner | Code | f0 (MHz) | Q | Centre gain (dB) | VC (V) |
| --- | --- | --- | --- | --- | --- |
| tt | 8 | 19.83 | 4.96 | -0.29 | 1.196 |
| slow_cold, -20 C | 14 | 19.94 | 4.95 | -0.39 | 1.228 |
| fast_hot, 85 C | 1 | 20.13 | 5.00 | -0.21 | 1.173 |

The first array gave codes 8, 13 and 1 at 20.10, 19.56 and 20.13 MHz with
Q 5.00, 4.92 and 5.02 on the deck as it was then, without the gain stage and
the wire loads (`work/layout2/base`).

The channel's ac bench at tt (`signoff sim signoff/ifchannel.toml ac
--corner tt --samples 0`, run `work/layout2/ac_tt`, five runs of 250 to
306 CPU-s each) trims the extracted array to code 8, as the first array did:

| Figure at tt | Second array | First array (clean-clone run) |
| --- | --- | --- |
| Code, f0 (MHz) | 8, 19.83 | 8, 19.87 |
| f0 at codes 0 and 15 (MHz) | 14.00, 26.97 | 14.02, 27.01 |
| Q | 4.96 | 5.01 |
| Centre gain (dB) | -0.87 | -1.36 |
| Q with 10 fF more on each source node | 4.52 | |
| f0 at -20 and 85 C after the trim (MHz) | 19.67, 19.85 | |

## Design failures

### Fill blockage read as material

The first second-version GDS carried the fill blockage in the array. Magic
reads the blockage layers as obstruction types on the metal planes, and
these shield the wires from the substrate and from each other in its
capacitance extraction: A fell from 293 to 115 fF with no other change
(scratch extractions in `work/exp`). The blockage over diffusion also sits on
poly's plane in Magic and cut every gate from its contact, so LVS found 570
n-devices against 238. The blockage now goes to a file of its own, as
described under Fill.

### Implant over the loads

The n-implant over the pair row was first drawn as high as the loads, over
the p-diffusion, and both DRC (nsdm and psdm over active) and LVS failed.
Each group's implant now spans only its own strips.

### met5 notches and a stack beside the capacitors

The met5 bus levels were not on the 5 nm grid, so each via4 pad and its bus
snapped to edges 5 nm apart, and Magic found met5 narrower than 1.6 um. The
levels are now snapped. The bottom plate's first via stacks sat on the
sheet's edge next to the ring's capm (capm.8); they now sit 1 um inside a
3 um margin.

### Magic counts met4 over a MIM unit

A full met4 square over a unit adds 9.1 fF between top and bottom plate in
Magic's extraction of a single 10.1 um unit (its met4-to-met3 overlap
capacitance, 84 aF/um2), although the capm between them shields it in the
real structure. The first array had this on every unit, 6.6 fF on each
8.65 um unit and about 60 fF a node, and it was part of the 0.37 and 0.42 pF. A 0.4 um spine over one column of
via3 brings it to 1.6 fF a unit.

### Wiring on A and B

The first redraw, with the MIM array at the right end of the rows, put
293 fF on A and 320 fF on B. Extractions with parts left out showed 133 fF of
it in the capacitor array (the met4 overlap above, the met5 buses over the
other nets' top plates and the sheet, and the risers), and about 4.5 fF on
each output and 2.4 fF on each input in the cell. The MIM array moved over
the upper row, which takes about 100 um off every A and B bus; the met5 buses end
at their last column; the output pins start above the loads; the CMFB share
devices moved to the top of the well, next to the output track; and the vdd
rail and the vc track moved 0.4 and 0.45 um further from the output and
source tracks. A then carried 166 fF and B 190 fF, and the balance plates
bring A up to B.

### Node total and trim centre

The first unit size (9.85 um) matched the first array's single-ended node
totals, and on the `core_q` deck tt trimmed to code 7. The first array's ap
and an coupled to each other by 55 fF, and bpp and bpn by 66 fF, which a
differential node sees twice, so its differential totals (1.855 pF mean,
MIM included) were higher by that much. A unit of 10.01 um matches them, and
tt went back to code 8, but at 20.28 MHz against the first array's
20.10 MHz. The remaining 1.8 % of capacitance was not traced to one net. A
unit of 10.1 um gave 19.99 MHz at code 8 on that deck (`work/layout2/run1`),
but with the new wire loads of `ifc_core` the channel's ac bench trimmed tt
to code 8 at 19.68 MHz (`work/layout2/ac_tt_10p1`), 1 % under the first
array's 19.87 MHz in the clean-clone run. The unit was then 10.05 um (1.868 pF
differential at tt).

The mirrored CMFB loop's pairs (3/12 on each of A and B, see the ifc_core
design notes) add gate capacitance on A and B and moved the trimmed codes of
tt, slow_cold and fast_hot from 8, 14 and 1 to 9, 15 and 2. The unit is now
9.77 um, and they trim to 8, 14 and 1 again. The array is then 79,962 um2
(`ifc_gmc.area_um2` of `signoff run signoff/core.toml`, SIGNOFF PASS, run
`work/core4` of branch cm3), and `python3 layout/nodecap.py` on its
extraction gives A 190.7 and 190.8 fF, B 190.8 and 191.3 fF (195.5 and
200.2 to 200.6 fF differential), mp and mn 145.5 and 143.2 fF, and 2.43 to
2.54 fF on the 68 unit source nets. The tables of this note above and below
that name a run of `work/layout2` are of the 10.05 um unit.

## Open items

- The fill blockage must be placed over the array when the macro is
  assembled; nothing checks that yet.
- The antenna check covers the array alone. The routes of the floorplan add
  metal to the gate-only nets (vc, ncas, pfix, nbias, pcma, pcmb, pcmm, tp,
  tn, vinp, vinn), so it has to run again on the assembled macro. No net
  reaches half the kit's ratio here, so no diode is drawn.
- With less wiring the MIM is a larger share of each node (89 % against
  75 %), so f0 follows the MIM's corners a little more. The core alone still
  trims from code 1 (fast_hot) to code 14 (slow_cold).
- The master's output nodes have 9 % less capacitance than before (four
  units of 10.05 um, now 9.77 um, against five of 8.65 um, and less wiring), which moves
  the pole that sets the master's CMFB loop up.
- Magic's met4 count over the MIM units is still 13 fF a node.
- The pair's input devices have one finger each, so they are mirrored about
  the triode rather than interdigitated.
