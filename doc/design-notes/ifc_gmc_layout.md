# ifc_gmc layout

`ifc_gmc` is the drawn part of the core: the five master units, the twelve
biquad units (Gm1 and Gm2 of five units each, Gm3 and Gm5 of one), the
integrating capacitors CA and CB of both sides and the master's output
capacitors. `layout/core.py` draws it with gdstk from a few small functions of
its own (a strip of MOS fingers, a MIM unit, vias), and `make gds` writes
`build/gds/ifc_gmc.gds`. `signoff/core.toml` checks it: DRC in the kit's
KLayout deck and in Magic, LVS through netgen, capacitance extraction, and one
row, the Q of the biquad on the extracted array.

![ifc_gmc layout](../img/core_layout.png)

The picture is made by `python3 layout/png.py build/gds/ifc_gmc.gds
doc/img/core_layout.png`.

## Floorplan

The array is 651 um wide and 72 um high. From left to right it holds the
supply and bias spines, two rows of half-unit cells with a bus channel between
them, and the MIM array.

| Region | Size (um) | Contents |
| --- | --- | --- |
| Spines | 6.5 wide | met2 lines of vss, vdd, nbias, ncas, vc and pfix, joining the global tracks of both rows |
| Lower row | 19 x 25.2 by 26.1 | 17 half-units and a dummy half-unit at each end |
| Bus channel | 19.6 high | 21 met3 buses, one for each signal net and ground shields between them |
| Upper row | as the lower row | the same cell turned by 180 degrees about the array's centre |
| MIM array | 14 x 6 units at 10.65 pitch | CA, CB and the master's capacitors, ring of dummies |

### Half-unit cell

Every unit (`ifc_gm`) is two half-units (`ifc_gmh`), and one cell,
`ifc_gmh`, is drawn once and placed 36 times. From bottom to top it holds:

1. the substrate tap under the vss rail (met1), and the nbias track;
2. the ten tails (w 0.5, l 2), five of each side in one group, with their
   sources dropping to the rail;
3. the source tracks s1 and s2, then the gate tracks ncas, vc, inn and inp;
4. one row with cascode and input device of side 1, the triode, and input
   device and cascode of side 2, the sources of both input devices facing the
   triode;
5. the output tracks, then the PMOS gate tracks pcm, pfix and vdd;
6. in the n-well, the four fixed loads (w 8, l 4) in ABBA order and the two
   CMFB shares (w 1.45, l 1);
7. the output tracks, and the well tap under the vdd rail.

Global nets (vss, vdd, nbias, ncas, vc, pfix) run on met1 tracks across the
whole cell and join their neighbours by abutment. Each cell's own nets (inp,
inn, pcm, outp, outn) leave through its top edge on met2, at x = 1, 3, 5, 7
and 9 um, and reach their buses with a via2. All five lie in the left half of
the cell, so the pins of the turned cells in the other row never share an x
with them. The device sizes are named constants at the top of `core.py`, so
that a change in the schematic's sizes is one edit there, and LVS shows any
difference.

### Order of the half-units

The lower row holds one half of every unit, in this order from left to right
(m is the master):

    dummy m gm2 gm1 m gm2 gm1 gm3 m gm2 gm1 gm5 m gm2 gm1 m gm2 gm1 dummy

The other half of each unit sits in the upper row at the slot that the 180
degree turn about the array's centre gives, so every unit, and with it every
group, has its centroid at the array's centre. The master is spread over the
row like the slaves, so that it sees the same gradients. In the upper row the
cell's two sides are exchanged at the buses (its pin inp goes to the unit's
inn, outp to outn), so that each unit loads its p and n nets with the same
wiring. Before this, bpp carried 436 fF of wiring and bpn 404 fF; now the
two differ by less than 1 fF.

### Capacitors

Every capacitor is built from one MIM unit, `cap_mim_m3_1` with w = l = 8.65 um.
CA and CB are nine units a side in three rows of twelve columns. Each column
holds one net, and a met4 strap joins its three units. The columns run

    ap an bpn bpp bpp an ap bpn bpn bpp ap an

so that each p column has its n partner mirrored about the centre. Nine units
in three columns cannot be placed on one centroid, and each net's centroid lies
one third of a column pitch (3.55 um) from the array's centre. The master's
row of five units a side (mp mn mn mp mp mn mn mp mp mn) sits under them with
a dummy at each end, and a ring of dummy units surrounds the whole array. A
dummy's top plate is tied to the common bottom plate, which is one met3 sheet
tied to vss. The straps go up to met5 buses over the array, which leave it
on the left and drop through met4 onto the met3 buses of the channel.

The unit is 8.65 um rather than the 10 um of the schematic's 30 x 30 um
capacitor split in nine, because the budget is 2 pF a side counted with the
device and wire capacitance on the node. The extracted wiring on A and B is
about 375 and 420 fF, so the smaller unit keeps the node total near the
schematic's 30 x 30 um MIM plus its 20 to 25 fF estimate, and the trim codes
near the schematic's.

## Ports

Every port is labelled in the top cell.

| Port | Layer | Place |
| --- | --- | --- |
| vinp vinn tp tn ap an bpp bpn mp mn pcma pcmb pcmm | met3 | left end of its bus in the channel |
| vss vdd nbias ncas vc pfix | met2 | middle of its spine at the left edge |

## Results

All figures are from the extracted array (Magic, capacitance only) with
`ifc_tune` and `ifc_bias` as schematics around it, unless named schematic.
The schematic reference is the committed `cells/ifc_gmc.spice` of HEAD, with
its single 30 x 30 um MIMs and its estimated wire loads, and with the present
device lines of `ifc_gmh` (kept in `work/layout/head/`, not committed).

| Item | Figure |
| --- | --- |
| DRC, KLayout deck and Magic | no violation |
| LVS | 760 devices and 19 ports match |
| Area (`ifc_gmc.area_um2`) | 46705 um2 |
| Wiring (`ifc_gmc.wiring_fF`) | 4858 fF |
| Wiring on each unit source node | 2.4 to 2.7 fF |
| Wiring on A, B, master outputs | 374, 419, 268 fF a side |

The `core_q` bench (`benches/core_q.sp`) trims as the channel's ac bench
does: it steps the one-hot select at 27 C and 1.8 V, keeps the code whose f0
lies nearest 20 MHz, and then measures f0 and Q (f0 over the -3 dB bandwidth)
at the corner's own temperature and supply.

| Corner | Code | f0 (MHz) | Q | Centre gain (dB) | VC (V) |
| --- | --- | --- | --- | --- | --- |
| tt, extracted | 8 | 20.03 | 4.99 | -0.24 | 1.195 |
| tt, schematic | 8 | 20.05 | 5.13 | 0.09 | 1.195 |
| slow_cold, -20 C, extracted | 14 | 20.21 | 4.97 | -0.35 | 1.224 |
| slow_cold, -20 C, schematic | 14 | 20.20 | 5.11 | -0.02 | 1.229 |
| fast_hot, 85 C, extracted | 1 | 19.75 | 5.00 | -0.21 | 1.167 |
| fast_hot, 85 C, schematic | 1 | 20.48 | 5.18 | 0.22 | 1.174 |

The extracted figures are from `signoff run signoff/core.toml` (run copied to
`work/layout/run5`, SIGNOFF PASS). The schematic figures are from `signoff sim`
on a configuration that points at the reference schematic
(`work/layout/ref_tt`, `ref_slow_cold`, `ref_fast_hot`), with the same
`ifc_tune` and the triode of l = 1 in both. Extraction lowers Q by 2.7 to 3.5 %
and the centre gain by 0.3 to 0.4 dB, and leaves the trimmed code unchanged at
every corner. At fast_hot f0 comes out 3.6 % lower at the same code, because
the MIM is 11 % below nominal there and the wiring is not, so the wiring is a
larger share of the node. The trim covers that, but it uses one more code of
range at the cap-low corner than the schematic does.

## Design failures

### Double contacts on the rails

A stripe that ended on a rail had a contact of its own, and it overlapped the
rail's row of contacts (ct.1_b, ct.2). Stripes that end on a rail now join the
tap's li with no contact of their own.

### li spacing in the dummy cells

In a dummy every net is ground, and the gate stripes of the pair row first
ended beside the tails' source stripes at the same height (li.3). We first
joined them on one li bar. Once the tails' sources dropped to the rail, the two
sets of stripes were far apart and the bar was removed.

### N-well round the taps at the row ends

The well tap and the n-well both end at the cell edge, so at the two ends of a
row the well did not enclose the tap (diff/tap.10). The top cell closes the
well and both implants 0.5 um past each row end.

### A via4 narrower than 0.8 um

Edges were snapped to the 5 nm grid one by one, so a via4 at an odd centre came
out 0.795 um wide. Cuts now have their centre snapped and keep their size.

### A via4 on a via3 of the top plate

The met5 buses were first placed without regard to the via3 grid of the top
plates, and one via4 touched a via3, which Magic read as one MiM contact too
narrow. Each via4 now sits midway between two rows of via3.

### Bottom plate left open

When the smaller unit moved the array up, the met3 strap from the substrate
rail no longer reached the bottom plate, and LVS found the plates on a net of
their own. The sheet now always reaches down to the strap.

### Wiring on A and B

The first extraction put 430 to 500 fF on A and B, against the schematic's
20 to 25 fF estimate. The total node capacitance rose by about a quarter, and
the trim ran to code 15 at tt and still stopped at 19.2 MHz (run
`work/layout/q_ext_tt`). The wiring is spread over 640 um of bus, the stubs,
and the output tracks across the loads. We added ground shields between the
buses and spread the pin stubs apart, which took about 30 fF off, and made
the MIM unit smaller so that the node totals match the schematic's. With
8.65 um the extracted f0 at tt lies within 0.1 % of the schematic's at the
same code.

### Wiring on the source nodes

With the tails interdigitated across the whole cell, each source track ran
19 um beside a ground track, and the source nodes carried 5 to 6 fF of wiring.
That cost most of the Q lost to extraction. Dropping the wiring on the
source nodes alone from the extracted netlist raised Q at tt from 4.62 to
5.15 (run `work/layout/exp/q_e1`), while moving every coupling of A and B to
ground changed nothing (4.61, `work/layout/exp/q_e2`). The tails of each side
are now grouped under their own half of the pair and their sources drop to the
substrate rail, so the source tracks are half as long with no ground track
beside them, and the sources of the pair and the triode run straight down to
those tracks in li. The wiring fell to 2.5 fF a node, and Q at tt rose from
4.62 to 4.92 (runs `work/layout/run2` and `work/layout/run4`).

### IBIAS mirror starved at 1.62 V

The first `core_q` deck fed the IBIAS mirror from VDD. At slow_cold and
1.62 V that mirror starved the bias generator, the tuning loop ran VC to the
rail at every code, and f0 sat at 27 MHz on the schematic as well as on the
layout (`work/layout/q_head_sc`). The mirror now has its own 1.8 V rail, as in
the channel's benches, and the trim runs at 27 C and 1.8 V.

## Open items

- The pair's input devices have one finger each, so they are mirrored about
  the triode rather than interdigitated.
- The tails of the two sides are no longer interdigitated, and with the sides
  exchanged in the upper row a gradient along the row does not cancel between
  the two sides of a unit. The sides sit 4 um apart at the pair and 12 um at the
  tails. A gradient across the rows still cancels, since each side has one half
  in each row.
- The triode was drawn at l = 1.55 um, as the schematic had it at the start.
  The schematic moved to l = 1 during the work, LVS reported the difference, and
  `TRIODE_L` was changed to follow it.
- Each node's share of the MIM array is a third of a column pitch off the
  centre, as described above.
- Antenna rules are not run, and the met5 and met4 of the capacitor routing
  have not been checked for density.
