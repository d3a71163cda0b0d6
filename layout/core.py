"""Layout of ifc_gmc, the core's transconductor array, on sky130A."""

import argparse
import math
from pathlib import Path

import gdstk

# device sizes, as in cells/ifc_gmc.spice
PAIR_W, PAIR_L = 2.25, 0.5
CASCODE_W, CASCODE_L = 2.25, 0.5
TRIODE_W, TRIODE_L = 0.42, 1.0
TAIL_W, TAIL_L, TAILS = 0.5, 2.0, 5
FIXED_W, FIXED_L = 8.0, 4.0
TRIM_W, TRIM_L = 1.45, 1.0
MIM_SIDE = 8.65
CA_UNITS = 9
MASTER_UNITS = 5

# sky130 layers
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
VIA4 = (71, 44)
MET5 = (72, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

GRID = 0.005
REGION = 0.36          # source/drain region, one contact wide
TRACK = 0.3            # met1 track height
M2_WIDTH = 0.3
BUS_PITCH = 0.9
BUS_WIDTH = 0.5


def snap(value):
    return round(value / GRID) * GRID


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                             (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    # snap the centre, not the edges, so that a cut keeps its exact size
    x, y = snap(x), snap(y)
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via1(cell, x, y):
    square(cell, VIA1, x, y, 0.15)


def via2(cell, x, y):
    square(cell, VIA2, x, y, 0.2)
    rect(cell, MET2, x - 0.15, y - 0.185, x + 0.15, y + 0.185)
    rect(cell, MET3, x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def via3(cell, x, y):
    square(cell, VIA3, x, y, 0.2)
    rect(cell, MET3, x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    rect(cell, MET4, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def via4(cell, x, y):
    square(cell, VIA4, x, y, 0.8)
    rect(cell, MET4, x - 0.6, y - 0.6, x + 0.6, y + 0.6)
    rect(cell, MET5, x - 0.8, y - 0.8, x + 0.8, y + 0.8)


def label(cell, layer, text, x, y):
    purpose = LABEL[layer]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=purpose[0], texttype=purpose[1]))


# Devices

def contacts(y0, width):
    """Centres of a column of licons in a diffusion of this width."""
    count = max(1, int((width - 0.12 + 0.17) / 0.34 + 1e-9))
    span = count * 0.34 - 0.17
    first = y0 + (width - span) / 2 + 0.085
    return [first + 0.34 * k for k in range(count)]


class Strip:
    """A row of MOS fingers in one diffusion.

    regions holds the net of every source/drain region (None for an uncontacted
    one between stacked gates), gates the (net, L) of every finger.
    """

    def __init__(self, x0, y0, width, regions, gates, kind):
        self.x0, self.y0, self.width = x0, y0, width
        self.regions, self.gates, self.kind = regions, gates, kind
        self.region_x, self.gate_x = [], []
        x = x0
        for index, net in enumerate(regions):
            self.region_x.append(x + REGION / 2)
            x += REGION
            if index < len(gates):
                length = gates[index][1]
                self.gate_x.append((x, x + length))
                x += length
        self.x1 = x

    def draw(self, cell, region_track, gate_track, merged=()):
        y0, y1 = self.y0, self.y0 + self.width
        rect(cell, DIFF, self.x0, y0, self.x1, y1)
        implant = NSDM if self.kind == "n" else PSDM
        rect(cell, implant, self.x0 - 0.125, y0 - 0.125, self.x1 + 0.125, y1 + 0.125)

        for x, net in zip(self.region_x, self.regions):
            if net is None:
                continue
            rows = contacts(y0, self.width)
            for y in rows:
                square(cell, LICON, x, y, 0.17)
            track = region_track[net]
            low, high = min(rows[0] - 0.165, track - 0.1), max(rows[-1] + 0.165, track + 0.1)
            rect(cell, LI, x - 0.085, low, x + 0.085, high)
            if track not in merged:
                square(cell, MCON, x, track, 0.17)

        pad = y0 - 0.45
        for (gx0, gx1), (net, _) in zip(self.gate_x, self.gates):
            rect(cell, POLY, gx0, pad - 0.2, gx1, y1 + 0.13)
            middle = (gx0 + gx1) / 2
            square(cell, LICON, middle, pad, 0.17)
            bottom = gate_track[net]
            rect(cell, LI, middle - 0.085, bottom - 0.1, middle + 0.085, pad + 0.165)
            if bottom not in merged:
                square(cell, MCON, middle, bottom, 0.17)
        rect(cell, NPC, self.x0, pad - 0.185, self.x1, pad + 0.185)


# Half-unit

CELL_W = 25.2
CELL_H = 26.1

# track heights in the half-unit, bottom to top
Y_RAIL_VSS = 0.45
Y_NBIAS = 1.3
Y_TAIL = 2.3
Z1 = {"s1": 3.3, "vss": 3.7, "s2": 4.1}
G2 = {"ncas": 5.25, "vc": 5.8, "inn": 6.35, "inp": 6.9}
Y_PAIR = 7.9
Z2 = {"vss": 10.75, "outn": 11.85, "outp": 12.95}
G3 = {"pcm": 13.5, "pfix": 14.05, "vdd": 14.6}
Y_LOAD = 15.6
Z3 = {"outn": 24.15, "outp": 24.7}
Y_RAIL_VDD = 25.5
NWELL_Y = 15.2

GLOBAL = {"vss": [Y_RAIL_VSS, Z1["vss"], Z2["vss"]], "nbias": [Y_NBIAS], "ncas": [G2["ncas"]],
          "vc": [G2["vc"]], "pfix": [G3["pfix"]], "vdd": [G3["vdd"], Y_RAIL_VDD]}
PORTS = ["inp", "inn", "outp", "outn", "pcm"]

# Pins leave the top edge on met2, all in the left half so that the rotated
# copies of the upper row never share an x with them.
PIN_X = {"inp": 1.0, "inn": 3.0, "pcm": 5.0, "outp": 7.0, "outn": 9.0}
PIN_TRACKS = {"inp": [G2], "inn": [G2], "outp": [Z2, Z3], "outn": [Z2, Z3], "pcm": [G3]}
STRAP_X = CELL_W - 0.6


def half_unit_strips(dummy):
    n = (lambda net: "vss") if dummy else (lambda net: net)
    p = (lambda net: "vdd") if dummy else (lambda net: net)

    # tails: 5 a side, each side in one group under its own half of the pair,
    # which halves the source tracks
    tail_regions = ["s1", "vss"] * 3 + ["s2", "vss"] * 2 + ["s2"]
    tails = Strip(0.62, Y_TAIL, TAIL_W, [n(r) for r in tail_regions],
                  [(n("nbias"), TAIL_L)] * (2 * TAILS), "n")

    # cascode and pair of side 1, triode, side 2, sources facing the triode
    inner = "vss" if dummy else None
    side1 = Strip(9.1, Y_PAIR, PAIR_W, [n("outn"), inner, n("s1")],
                  [(n("ncas"), CASCODE_L), (n("inp"), PAIR_L)], "n")
    triode = Strip(side1.x1 + 0.3, Y_PAIR, TRIODE_W, [n("s1"), n("s2")],
                   [(n("vc"), TRIODE_L)], "n")
    side2 = Strip(triode.x1 + 0.3, Y_PAIR, PAIR_W, [n("s2"), inner, n("outp")],
                  [(n("inn"), PAIR_L), (n("ncas"), CASCODE_L)], "n")

    # fixed loads in ABBA order, then the CMFB share
    loads = Strip(1.5, Y_LOAD, FIXED_W, [p(r) for r in ["outn", "vdd", "outp", "vdd", "outn"]],
                  [(p("pfix"), FIXED_L)] * 4, "p")
    trims = Strip(loads.x1 + 0.4, Y_LOAD, TRIM_W, [p(r) for r in ["outn", "vdd", "outp"]],
                  [(p("pcm"), TRIM_L)] * 2, "p")
    return tails, side1, triode, side2, loads, trims


def half_unit(name, dummy=False):
    cell = gdstk.Cell(name)
    tails, side1, triode, side2, loads, trims = half_unit_strips(dummy)
    rail = {"vss": Y_RAIL_VSS, "vdd": Y_RAIL_VDD}

    # stripes that end on a rail join its li without a contact of their own
    rails = (Y_RAIL_VSS, Y_RAIL_VDD)
    # the tails' sources drop to the substrate rail, so that no ground track
    # runs beside the source tracks
    tails.draw(cell, {**Z1, "vss": Y_RAIL_VSS}, {"nbias": Y_NBIAS, "vss": Y_RAIL_VSS}, rails)
    # the pair's and the triode's sources go straight down to the tails' tracks
    for strip in (side1, triode, side2):
        strip.draw(cell, {**Z2, "s1": Z1["s1"], "s2": Z1["s2"]}, {**G2, "vss": Z1["vss"]})
    for strip in (loads, trims):
        strip.draw(cell, {**Z3, "vdd": Y_RAIL_VDD}, G3, rails)

    # one implant over each group, so that no gap is left between its strips
    for first, last, layer in ((side1, side2, NSDM), (loads, trims, PSDM)):
        rect(cell, layer, first.x0 - 0.125, first.y0 - 0.125, last.x1 + 0.125,
             first.y0 + max(first.width, last.width) + 0.125)

    # rails with their substrate and well taps
    for y, kind in ((Y_RAIL_VSS, "p"), (Y_RAIL_VDD, "n")):
        rect(cell, MET1, 0, y - 0.35, CELL_W, y + 0.35)
        rect(cell, TAP, 0, y - 0.2, CELL_W, y + 0.2)
        rect(cell, LI, 0, y - 0.2, CELL_W, y + 0.2)
        rect(cell, PSDM if kind == "p" else NSDM, 0, y - 0.325, CELL_W, y + 0.325)
        x = 0.35
        while x < CELL_W - 0.3:
            square(cell, LICON, x, y, 0.17)
            square(cell, MCON, x, y, 0.17)
            x += 0.5
    rect(cell, NWELL, 0, NWELL_Y, CELL_W, CELL_H)

    # Global tracks run the whole width and abut the neighbours. The ground
    # track between the source tracks is drawn in the dummies only.
    for net, heights in GLOBAL.items():
        for y in heights:
            if y in rail.values() or (y == Z1["vss"] and not dummy):
                continue
            rect(cell, MET1, 0, y - TRACK / 2, CELL_W, y + TRACK / 2)

    # supply tracks strapped to their rails
    for low, high in ((Y_RAIL_VSS, Z2["vss"]), (G3["vdd"], Y_RAIL_VDD)):
        rect(cell, MET2, STRAP_X - M2_WIDTH / 2, low - 0.2, STRAP_X + M2_WIDTH / 2, high + 0.2)
    for y in (Y_RAIL_VSS, Z1["vss"], Z2["vss"], G3["vdd"], Y_RAIL_VDD):
        if y != Z1["vss"] or dummy:
            via1(cell, STRAP_X, y)

    if dummy:
        return cell

    # local tracks, each spanning the contacts and vias on it
    spans = {}

    def reach(zone, net, x):
        key = (zone[net], net)
        low, high = spans.get(key, (x, x))
        spans[key] = (min(low, x), max(high, x))

    for x, net in zip(tails.region_x, tails.regions):
        if net in ("s1", "s2"):
            reach(Z1, net, x)
    for strip in (side1, triode, side2):
        for x, net in zip(strip.region_x, strip.regions):
            if net in ("s1", "s2"):
                reach(Z1, net, x)
            elif net in ("outp", "outn"):
                reach(Z2, net, x)
        for (gx0, gx1), (net, _) in zip(strip.gate_x, strip.gates):
            if net in ("inp", "inn"):
                reach(G2, net, (gx0 + gx1) / 2)
    for strip in (loads, trims):
        for x, net in zip(strip.region_x, strip.regions):
            if net in Z3:
                reach(Z3, net, x)
    for (gx0, gx1), _ in zip(trims.gate_x, trims.gates):
        reach(G3, "pcm", (gx0 + gx1) / 2)

    # pins up to the top edge
    for net in PORTS:
        x = PIN_X[net]
        for zone in PIN_TRACKS[net]:
            reach(zone, net, x)
            via1(cell, x, zone[net])
        rect(cell, MET2, x - M2_WIDTH / 2, PIN_TRACKS[net][0][net] - 0.2, x + M2_WIDTH / 2, CELL_H)

    for (y, _), (low, high) in spans.items():
        rect(cell, MET1, low - 0.25, y - TRACK / 2, high + 0.25, y + TRACK / 2)
    return cell


# Array of half-units

# Row order of the lower row. The upper row holds the other half of every
# unit, rotated about the array's centre.
ROW = ["m", "gm2", "gm1", "m", "gm2", "gm1", "gm3", "m", "gm2", "gm1",
       "gm5", "m", "gm2", "gm1", "m", "gm2", "gm1"]
GROUP_NETS = {
    "m": {"inp": "tp", "inn": "tn", "outp": "mp", "outn": "mn", "pcm": "pcmm"},
    "gm2": {"inp": "ap", "inn": "an", "outp": "bpp", "outn": "bpn", "pcm": "pcmb"},
    "gm1": {"inp": "bpn", "inn": "bpp", "outp": "ap", "outn": "an", "pcm": "pcma"},
    "gm5": {"inp": "vinp", "inn": "vinn", "outp": "bpp", "outn": "bpn", "pcm": "pcmb"},
    "gm3": {"inp": "bpn", "inn": "bpp", "outp": "bpp", "outn": "bpn", "pcm": "pcmb"},
}
SWAPPED = {"inp": "inn", "inn": "inp", "outp": "outn", "outn": "outp", "pcm": "pcm"}
# Every signal bus has a quiet neighbour on each side, either a CMFB gate
# line or a ground shield, so that A and B never couple to each other.
BUSES = ["vss", "ap", "pcma", "an", "vss", "bpp", "pcmb", "bpn", "vss", "mp", "pcmm", "mn", "vss",
         "tp", "vss", "tn", "vss", "vinp", "vss", "vinn", "vss"]
BUS_ZONE = 0.8 * 2 + BUS_PITCH * (len(BUSES) - 1)
SLOTS = len(ROW) + 2
assert [ROW.count(group) for group in ("m", "gm2", "gm1", "gm3", "gm5")] == [5, 5, 5, 1, 1]
SPINES = {"vss": -1.0, "vdd": -2.0, "nbias": -3.0, "ncas": -4.0, "vc": -5.0, "pfix": -6.0}


def bus_y(net):
    return CELL_H + 0.8 + BUS_PITCH * BUSES.index(net)


def upper(y):
    return 2 * CELL_H + BUS_ZONE - y


def transistor_rows(top, unit, dummy):
    row_width = SLOTS * CELL_W
    for slot in range(SLOTS):
        real = 0 < slot < SLOTS - 1
        source = unit if real else dummy
        top.add(gdstk.Reference(source, (slot * CELL_W, 0)))
        top.add(gdstk.Reference(source, ((SLOTS - slot) * CELL_W, upper(0)), rotation=math.pi))
        if not real:
            continue
        nets = GROUP_NETS[ROW[slot - 1]]
        for port, net in nets.items():
            x = slot * CELL_W + PIN_X[port]
            y = bus_y(net)
            rect(top, MET2, x - M2_WIDTH / 2, CELL_H, x + M2_WIDTH / 2, y + 0.2)
            via2(top, x, y)

        # The rotated copy in the upper row, at the mirrored slot, has its two
        # sides exchanged, so that every unit loads its p and n nets alike.
        for port, net in nets.items():
            x = row_width - (slot * CELL_W + PIN_X[SWAPPED[port]])
            y = bus_y(net)
            rect(top, MET2, x - M2_WIDTH / 2, y - 0.2, x + M2_WIDTH / 2, upper(CELL_H))
            via2(top, x, y)

    # well and implants closed round the taps at both ends of each row
    for low, high in ((0, CELL_H), (upper(CELL_H), upper(0))):
        for x0, x1 in ((-0.5, 0), (row_width, row_width + 0.5)):
            for y, layer in ((Y_RAIL_VSS, PSDM), (Y_RAIL_VDD, NSDM)):
                y = y if low == 0 else upper(y)
                rect(top, layer, x0, y - 0.325, x1, y + 0.325)
            y0, y1 = (NWELL_Y, CELL_H) if low == 0 else (upper(CELL_H), upper(NWELL_Y))
            rect(top, NWELL, x0, y0, x1, y1)

    # global tracks carried past the left end onto met2 spines
    left = min(SPINES.values()) - 0.5
    for net, heights in GLOBAL.items():
        for y in heights:
            for height in (y, upper(y)):
                half = 0.35 if y in (Y_RAIL_VSS, Y_RAIL_VDD) else TRACK / 2
                rect(top, MET1, left, height - half, 0, height + half)
                via1(top, SPINES[net], height)
        low, high = min(heights), max(upper(y) for y in heights)
        x = SPINES[net]
        rect(top, MET2, x - 0.2, low - 0.2, x + 0.2, high + 0.2)
        label(top, MET2, net, x, (low + high) / 2)
    return row_width


# MIM array

MIM_GAP = 2.0
MIM_PITCH = MIM_SIDE + MIM_GAP
# CA and CB columns: p and n of each node mirror each other about the centre
CAP_COLUMNS = ["ap", "an", "bpn", "bpp", "bpp", "an", "ap", "bpn", "bpn", "bpp", "ap", "an"]
MASTER_ROW = [None, "mp", "mn", "mn", "mp", "mp", "mn", "mn", "mp", "mp", "mn", None]
CAP_ROWS = CA_UNITS // 3
MIM_NETS = ["mp", "mn", "ap", "an", "bpp", "bpn"]
VIA3_STEPS = 5
assert all(CAP_COLUMNS.count(net) * CAP_ROWS == CA_UNITS for net in ("ap", "an", "bpp", "bpn"))
assert MASTER_ROW.count("mp") == MASTER_ROW.count("mn") == MASTER_UNITS


def via3_step():
    return (MIM_SIDE - 2.0) / (VIA3_STEPS - 1)


def between_via3(row, gap):
    """Height, within a unit row, of a via4 placed between two rows of via3."""
    return row * MIM_PITCH + 1.0 + (gap + 0.5) * via3_step()


def mim_unit(cell, x, y, tie=0):
    """One capm square with its top-plate vias and met4. A dummy (tie -1 or +1)
    has its top plate tied to the bottom plate through a tab on that side."""
    rect(cell, CAPM, x, y, x + MIM_SIDE, y + MIM_SIDE)
    for i in range(VIA3_STEPS):
        for j in range(VIA3_STEPS):
            square(cell, VIA3, x + 1.0 + i * via3_step(), y + 1.0 + j * via3_step(), 0.2)
    rect(cell, MET4, x + 0.5, y + 0.5, x + MIM_SIDE - 0.5, y + MIM_SIDE - 0.5)
    if tie:
        edge = x + MIM_SIDE if tie > 0 else x
        rect(cell, MET4, edge - 0.6 * tie, y + 4.0, edge + 0.8 * tie, y + 6.0)
        for k in range(3):
            square(cell, VIA3, edge + 0.45 * tie, y + 4.4 + 0.6 * k, 0.2)


def mim_array(top, x0, y0):
    columns = len(CAP_COLUMNS) + 2
    rows = CAP_ROWS + 1 + 2
    width, height = columns * MIM_PITCH - MIM_GAP, rows * MIM_PITCH - MIM_GAP
    rect(top, MET3, x0 - 1.0, min(y0 - 1.0, 0.0), x0 + width + 1.0, y0 + height + 1.0)

    def origin(column, row):
        return x0 + column * MIM_PITCH, y0 + row * MIM_PITCH

    # dummy ring, and the two ends of the master row
    for column in range(columns):
        for row in range(rows):
            ring = column in (0, columns - 1) or row in (0, rows - 1)
            end = row == 1 and not ring and MASTER_ROW[column - 1] is None
            if ring or end:
                side = -1 if column < columns / 2 else 1
                mim_unit(top, *origin(column, row), tie=side)

    # each via4 sits between two rows of via3 under it
    top_gap = VIA3_STEPS - 2
    bus = {"mp": between_via3(1, 0), "mn": between_via3(1, top_gap),
           "ap": between_via3(2, 0), "an": between_via3(2, top_gap),
           "bpp": between_via3(2 + CAP_ROWS - 1, 0), "bpn": between_via3(2 + CAP_ROWS - 1, top_gap)}
    bus = {net: y0 + offset for net, offset in bus.items()}

    for index, net in enumerate(MASTER_ROW):
        if net is None:
            continue
        x, y = origin(index + 1, 1)
        mim_unit(top, x, y)
        via4(top, x + MIM_SIDE / 2, bus[net])

    for index, net in enumerate(CAP_COLUMNS):
        x, y = origin(index + 1, 2)
        for row in range(CAP_ROWS):
            mim_unit(top, x, y + row * MIM_PITCH)
        rect(top, MET4, x + 0.5, y + 0.5, x + MIM_SIDE - 0.5, y + CAP_ROWS * MIM_PITCH - MIM_GAP - 0.5)
        via4(top, x + MIM_SIDE / 2, bus[net])

    # met5 buses leave the array on the left, then drop onto the met3 buses
    last = {}
    for index, net in enumerate(MASTER_ROW):
        if net:
            last[net] = origin(index + 1, 1)[0] + MIM_SIDE / 2
    for index, net in enumerate(CAP_COLUMNS):
        last[net] = origin(index + 1, 2)[0] + MIM_SIDE / 2
    for k, net in enumerate(MIM_NETS):
        x = x0 - 4.0 - 2.0 * k
        rect(top, MET5, x - 0.8, bus[net] - 0.8, last[net] + 0.8, bus[net] + 0.8)
        via4(top, x, bus[net])
        low, high = sorted((bus[net], bus_y(net)))
        rect(top, MET4, x - 0.2, low, x + 0.2, high)
        via3(top, x, bus_y(net))
    return width, height


def build():
    library = gdstk.Library("ifc_gmc", unit=1e-6, precision=1e-9)
    unit = half_unit("ifc_gmh")
    dummy = half_unit("ifc_gmh_dummy", dummy=True)
    top = gdstk.Cell("ifc_gmc")
    row_width = transistor_rows(top, unit, dummy)

    total = 2 * CELL_H + BUS_ZONE
    array_x = row_width + 18.0
    array_h = (CAP_ROWS + 3) * MIM_PITCH - MIM_GAP
    array_y = total / 2 - array_h / 2
    mim_array(top, array_x, array_y)

    # met3 buses across both rows, the capacitor nets on into the array
    for k, net in enumerate(BUSES):
        y = CELL_H + 0.8 + BUS_PITCH * k
        if net == "vss":
            x = SPINES["vss"]
            rect(top, MET3, x - 0.35, y - BUS_WIDTH / 2, row_width, y + BUS_WIDTH / 2)
            via2(top, x, y)
            continue
        end = row_width
        if net in MIM_NETS:
            end = array_x - 4.0 - 2.0 * MIM_NETS.index(net) + 0.25
        rect(top, MET3, 0, y - BUS_WIDTH / 2, end, y + BUS_WIDTH / 2)
        label(top, MET3, net, 0.5, y)

    # bottom plate to the substrate rail of the lower row
    x = row_width + 2.0
    rect(top, MET1, row_width, Y_RAIL_VSS - 0.35, x + 0.3, Y_RAIL_VSS + 0.35)
    via1(top, x, Y_RAIL_VSS)
    via2(top, x, Y_RAIL_VSS)
    rect(top, MET3, x - 0.25, Y_RAIL_VSS - 0.25, array_x, Y_RAIL_VSS + 0.25)

    library.add(top, unit, dummy)
    return library


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/gds/ifc_gmc.gds")
    args = parser.parse_args()
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    build().write_gds(out)


if __name__ == "__main__":
    main()
