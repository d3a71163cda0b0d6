"""Layout of ifc_gmc, the core's transconductor array, on sky130A."""

import argparse
import math
from pathlib import Path

import gdstk

# Half-unit devices, as in cells/ifc_gmc.spice. Side 1 (inp to outn) is the
# left half of the cell and side 2 its mirror image; fingers count one side.
UNIT = {
    "tail": {"w": 0.5, "l": 2.0, "fingers": 5, "drain": ("s1", "s2"), "gate": "nbias", "rail": "vss"},
    "pair": {"w": 2.25, "l": 0.5, "gate": ("inp", "inn")},
    "cascode": {"w": 2.25, "l": 0.5, "gate": "ncas"},
    "triode": {"w": 0.42, "l": 1.0, "gate": "vc"},
    "load": {"w": 8.0, "l": 4.0, "fingers": 2, "drain": ("outn", "outp"), "gate": "pfix", "rail": "vdd"},
    "trim": {"w": 1.45, "l": 1.0, "fingers": 1, "drain": ("outn", "outp"), "gate": "pcm", "rail": "vdd"},
}

# capacitors
MIM_SIDE = 9.77
MIM_CLEARANCE = 6.0
# met4 plates over the bottom plate that give A the wiring capacitance that
# B's six extra connections carry, so that the two nodes match
BALANCE = {"ap": 45.0, "an": 43.6}
CA_UNITS = 8
MASTER_UNITS = 4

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
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5), MET5: (72, 5)}
# fill blockage of the kit's fill flow, diffusion and met1 to met5
FILL_BLOCK = [(22, 24), (62, 24), (105, 52), (107, 24), (112, 4), (117, 4)]

GRID = 0.005
REGION = 0.36          # source/drain region, one contact wide
TRACK = 0.3            # met1 track height
M2_WIDTH = 0.3
BUS_PITCH = 1.5
BUS_WIDTH = 0.4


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
            tracks = region_track[net]
            tracks = tracks if isinstance(tracks, tuple) else (tracks,)
            low, high = min(rows[0] - 0.165, min(tracks) - 0.1), max(rows[-1] + 0.165, max(tracks) + 0.1)
            rect(cell, LI, x - 0.085, low, x + 0.085, high)
            for track in tracks:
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


def folded(device, side=None):
    """Regions of a folded device about a rail region at its centre, side 1
    to the left. With side 1 or 2, only that side's half, drain inward."""
    drains, rail = device["drain"], device["rail"]
    outward = [drains[0] if k % 2 == 0 else rail for k in range(device["fingers"])]
    if side == 1:
        return [drains[0] if k % 2 == 0 else rail for k in range(device["fingers"] + 1)][::-1]
    if side == 2:
        return [drains[1] if k % 2 == 0 else rail for k in range(device["fingers"] + 1)]
    mirrored = [drains[1] if net == drains[0] else net for net in outward]
    return outward[::-1] + [rail] + mirrored


def width(regions, length):
    return len(regions) * REGION + (len(regions) - 1) * length


# Half-unit

MARGIN = 0.62
TAIL_REGIONS = folded(UNIT["tail"])
LOAD_REGIONS = folded(UNIT["load"])
TRIM_REGIONS = (folded(UNIT["trim"], 1), folded(UNIT["trim"], 2))
TRIM_GAP = 0.4
STRIP_GAP = 0.3
PAIR_SIDE = 3 * REGION + UNIT["pair"]["l"] + UNIT["cascode"]["l"]
TRIODE_WIDTH = width([None] * 2, UNIT["triode"]["l"])
PAIR_ROW = 2 * PAIR_SIDE + 2 * STRIP_GAP + TRIODE_WIDTH
LOAD_ROW = (width(LOAD_REGIONS, UNIT["load"]["l"])
            + 2 * (TRIM_GAP + width(TRIM_REGIONS[0], UNIT["trim"]["l"])))
CELL_W = snap(2 * MARGIN + max(width(TAIL_REGIONS, UNIT["tail"]["l"]), PAIR_ROW, LOAD_ROW))
XC = CELL_W / 2

# track heights, bottom to top
Y_RAIL_VSS = 0.45
Y_NBIAS = 1.3
Y_TAIL = 2.3
Y_SRC = Y_TAIL + UNIT["tail"]["w"] + 0.5
Y_VC = Y_SRC + 1.2
Y_NCAS = Y_VC + 0.55
Y_IN = Y_NCAS + 0.55
Y_PAIR = Y_IN + 1.0
Y_OUT = Y_PAIR + max(UNIT["pair"]["w"], UNIT["cascode"]["w"]) + 0.55
Y_PCM = Y_OUT + 0.55
Y_PFIX = Y_PCM + 0.55
Y_DUMMY_VDD = Y_PFIX + 0.55
Y_LOAD = Y_DUMMY_VDD + 1.0
NWELL_Y = Y_LOAD - 0.4
Y_TOP = Y_LOAD + max(UNIT["load"]["w"], UNIT["trim"]["w"]) + 0.55
Y_RAIL_VDD = Y_TOP + 1.2
CELL_H = snap(Y_RAIL_VDD + 0.6)

GLOBAL = {"vss": [Y_RAIL_VSS], "nbias": [Y_NBIAS], "vc": [Y_VC], "ncas": [Y_NCAS],
          "pfix": [Y_PFIX], "vdd": [Y_RAIL_VDD]}
PORTS = ["inp", "inn", "outp", "outn", "pcm"]

# Pins leave the top edge on met2, mirrored about the centre
LOAD_DRAIN_X = (XC - width(LOAD_REGIONS, UNIT["load"]["l"]) / 2 + REGION / 2
                + LOAD_REGIONS.index("outn") * (REGION + UNIT["load"]["l"]))
PIN_X = {"inp": XC - 1.2, "inn": XC + 1.2, "pcm": XC, "outn": LOAD_DRAIN_X, "outp": 2 * XC - LOAD_DRAIN_X}
PIN_TRACKS = {"inp": [Y_IN], "inn": [Y_IN], "outn": [Y_TOP], "outp": [Y_TOP],
              "pcm": [Y_PCM]}
STRAP_X = (0.6, CELL_W - 0.6)


def half_unit_strips(dummy):
    n = (lambda net: "vss" if net else net) if dummy else (lambda net: net)
    p = (lambda net: "vdd") if dummy else (lambda net: net)
    tail, pair, cascode, triode = UNIT["tail"], UNIT["pair"], UNIT["cascode"], UNIT["triode"]
    load, trim = UNIT["load"], UNIT["trim"]

    # tails folded about a ground region, each side under its own half of the pair
    tails = Strip(XC - width(TAIL_REGIONS, tail["l"]) / 2, Y_TAIL, tail["w"],
                  [n(r) for r in TAIL_REGIONS], [(n(tail["gate"]), tail["l"])] * (len(TAIL_REGIONS) - 1), "n")

    # cascode and input device of side 1, triode, side 2, sources facing the triode
    x = XC - PAIR_ROW / 2
    inner = "vss" if dummy else None
    side1 = Strip(x, Y_PAIR, pair["w"], [n("outn"), inner, n("s1")],
                  [(n(cascode["gate"]), cascode["l"]), (n(pair["gate"][0]), pair["l"])], "n")
    middle = Strip(side1.x1 + STRIP_GAP, Y_PAIR, triode["w"], [n("s1"), n("s2")],
                   [(n(triode["gate"]), triode["l"])], "n")
    side2 = Strip(middle.x1 + STRIP_GAP, Y_PAIR, pair["w"], [n("s2"), inner, n("outp")],
                  [(n(pair["gate"][1]), pair["l"]), (n(cascode["gate"]), cascode["l"])], "n")

    # fixed loads as vdd-outn-vdd-outp-vdd, the CMFB share at both ends
    loads = Strip(XC - width(LOAD_REGIONS, load["l"]) / 2, Y_LOAD, load["w"],
                  [p(r) for r in LOAD_REGIONS], [(p(load["gate"]), load["l"])] * (len(LOAD_REGIONS) - 1), "p")
    trim_width = width(TRIM_REGIONS[0], trim["l"])
    trim_gates = [(p(trim["gate"]), trim["l"])] * (len(TRIM_REGIONS[0]) - 1)
    # CMFB share aligned to the top, so its drains are short to the output track
    trim_y = Y_LOAD + max(load["w"] - trim["w"], 0)
    trims = (Strip(loads.x0 - TRIM_GAP - trim_width, trim_y, trim["w"],
                   [p(r) for r in TRIM_REGIONS[0]], trim_gates, "p"),
             Strip(loads.x1 + TRIM_GAP, trim_y, trim["w"], [p(r) for r in TRIM_REGIONS[1]], trim_gates, "p"))
    return tails, (side1, middle, side2), loads, trims


def half_unit(name, dummy=False):
    cell = gdstk.Cell(name)
    tails, pair_row, loads, trims = half_unit_strips(dummy)
    rails = (Y_RAIL_VSS, Y_RAIL_VDD)

    # Stripes that end on a rail join its li without a contact of their own.
    # A dummy ties its n devices to local ground tracks and its p gates to a
    # local vdd track, both strapped to the rails.
    if dummy:
        tails.draw(cell, {"vss": Y_RAIL_VSS}, {"vss": Y_RAIL_VSS}, rails)
        for strip in pair_row:
            strip.draw(cell, {"vss": Y_OUT}, {"vss": Y_SRC})
        for strip in (loads,) + trims:
            strip.draw(cell, {"vdd": Y_RAIL_VDD}, {"vdd": Y_DUMMY_VDD}, rails)
    else:
        tails.draw(cell, {"s1": Y_SRC, "s2": Y_SRC, "vss": Y_RAIL_VSS}, {"nbias": Y_NBIAS}, rails)
        for strip in pair_row:
            strip.draw(cell, {"outn": Y_OUT, "outp": Y_OUT, "s1": Y_SRC, "s2": Y_SRC},
                       {"ncas": Y_NCAS, "vc": Y_VC, "inp": Y_IN, "inn": Y_IN})
        # The load's drain stripes run down to the pair's output track in li,
        # so the output pin need not cross the load's gates.
        loads.draw(cell, {"outn": (Y_OUT, Y_TOP), "outp": (Y_OUT, Y_TOP), "vdd": Y_RAIL_VDD},
                   {"pfix": Y_PFIX}, rails)
        for strip in trims:
            strip.draw(cell, {"outn": Y_TOP, "outp": Y_TOP, "vdd": Y_RAIL_VDD}, {"pcm": Y_PCM}, rails)

    # one implant over each group, so that no gap is left between its strips
    for group, layer in ((pair_row, NSDM), ((loads,) + trims, PSDM)):
        rect(cell, layer, min(s.x0 for s in group) - 0.125, min(s.y0 for s in group) - 0.125,
             max(s.x1 for s in group) + 0.125, max(s.y0 + s.width for s in group) + 0.125)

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

    # global tracks run the whole width and abut the neighbours
    for net, heights in GLOBAL.items():
        for y in heights:
            if y not in rails:
                rect(cell, MET1, 0, y - TRACK / 2, CELL_W, y + TRACK / 2)

    if dummy:
        for y in (Y_SRC, Y_OUT, Y_DUMMY_VDD):
            rect(cell, MET1, STRAP_X[0] - 0.25, y - TRACK / 2, STRAP_X[1] + 0.25, y + TRACK / 2)
        for x in STRAP_X:
            for low, high in ((Y_RAIL_VSS, Y_OUT), (Y_DUMMY_VDD, Y_RAIL_VDD)):
                rect(cell, MET2, x - M2_WIDTH / 2, low - 0.2, x + M2_WIDTH / 2, high + 0.2)
            for y in (Y_RAIL_VSS, Y_SRC, Y_OUT, Y_DUMMY_VDD, Y_RAIL_VDD):
                via1(cell, x, y)
        return cell

    # local tracks, each spanning the contacts and vias on it
    spans = {}

    def reach(y, net, x):
        low, high = spans.get((y, net), (x, x))
        spans[y, net] = (min(low, x), max(high, x))

    for x, net in zip(tails.region_x, tails.regions):
        if net in ("s1", "s2"):
            reach(Y_SRC, net, x)
    for strip in pair_row:
        for x, net in zip(strip.region_x, strip.regions):
            if net in ("s1", "s2"):
                reach(Y_SRC, net, x)
            elif net in ("outp", "outn"):
                reach(Y_OUT, net, x)
        for (gx0, gx1), (net, _) in zip(strip.gate_x, strip.gates):
            if net in ("inp", "inn"):
                reach(Y_IN, net, (gx0 + gx1) / 2)
    for strip in (loads,) + trims:
        for x, net in zip(strip.region_x, strip.regions):
            if net in ("outp", "outn"):
                reach(Y_TOP, net, x)
                if strip is loads:
                    reach(Y_OUT, net, x)
    for strip in trims:
        for (gx0, gx1), _ in zip(strip.gate_x, strip.gates):
            reach(Y_PCM, "pcm", (gx0 + gx1) / 2)

    # pins up to the top edge
    for net in PORTS:
        x = PIN_X[net]
        for y in PIN_TRACKS[net]:
            reach(y, net, x)
            via1(cell, x, y)
        rect(cell, MET2, x - M2_WIDTH / 2, PIN_TRACKS[net][0] - 0.2, x + M2_WIDTH / 2, CELL_H)

    for (y, _), (low, high) in spans.items():
        rect(cell, MET1, low - 0.25, y - TRACK / 2, high + 0.25, y + TRACK / 2)
    return cell


SWAP = {"s1": "s2", "outn": "outp", "inp": "inn"}
SWAP.update({value: key for key, value in SWAP.items()})


def check_mirror():
    """Every region, gate and pin of a side must have its partner mirrored
    about the cell's centre."""
    tails, pair_row, loads, trims = half_unit_strips(False)
    points = set()
    for strip in (tails, loads) + pair_row + trims:
        points |= {(round(x, 6), strip.y0, net) for x, net in zip(strip.region_x, strip.regions)}
        points |= {(round((x0 + x1) / 2, 6), strip.y0, net) for (x0, x1), (net, _) in zip(strip.gate_x, strip.gates)}
    points |= {(round(x, 6), CELL_H, net) for net, x in PIN_X.items()}
    mirrored = {(round(2 * XC - x, 6), y, SWAP.get(net, net)) for x, y, net in points}
    assert mirrored == points, sorted(points ^ mirrored)[:4]


def device_centres():
    """Centre of each side of a half-unit, in its own coordinates."""
    tails, pair_row, loads, trims = half_unit_strips(False)
    side1 = [(pair_row[0].x0 + pair_row[0].x1) / 2, Y_PAIR]
    return {"side1": tuple(side1), "side2": (2 * XC - side1[0], side1[1])}


# Array of half-units

# Row order of the lower row: the biquad in the middle and the master at both
# ends. The upper row holds the other half of every unit, turned about the
# array's centre, so each unit's two halves, and both sides of each, centre there.
ROW = ["m", "m", "gm1", "gm2", "gm1", "gm2", "gm1", "gm3", "gm5", "gm2", "gm1", "gm2", "gm1",
       "gm2", "m", "m", "m"]
GROUPS = ("m", "gm1", "gm2", "gm3", "gm5")
GROUP_NETS = {
    "m": {"inp": "tp", "inn": "tn", "outp": "mp", "outn": "mn", "pcm": "pcmm"},
    "gm2": {"inp": "ap", "inn": "an", "outp": "bpp", "outn": "bpn", "pcm": "pcmb"},
    "gm1": {"inp": "bpn", "inn": "bpp", "outp": "ap", "outn": "an", "pcm": "pcma"},
    "gm5": {"inp": "vinp", "inn": "vinn", "outp": "bpp", "outn": "bpn", "pcm": "pcmb"},
    "gm3": {"inp": "bpn", "inn": "bpp", "outp": "bpp", "outn": "bpn", "pcm": "pcmb"},
}
assert [ROW.count(group) for group in GROUPS] == [5, 5, 5, 1, 1]
SLOTS = len(ROW) + 2

# Buses in the channel between the rows, bottom to top. A and B are never
# neighbours, and each has a quiet line (master input or CMFB gate) on each side.
BUSES = ["vinp", "vinn", "tp", "ap", "pcma", "an", "tn", "mp", "bpp", "pcmb", "bpn", "mn", "pcmm"]
STACK_GAP = 1.0
CHANNEL = 0.8 + BUS_PITCH * (len(BUSES) - 1) + STACK_GAP + 0.6
ROW_WIDTH = SLOTS * CELL_W
TOTAL_H = 2 * CELL_H + CHANNEL
CENTRE = (ROW_WIDTH / 2, TOTAL_H / 2)
SPINES = ["vss", "vdd", "nbias", "ncas", "vc", "pfix"]
# in the order of their risers, leftwards from the capacitor array
MIM_NETS = ["ap", "bpp", "bpn", "mp", "mn", "an"]


def bus_y(net):
    return CELL_H + 0.8 + BUS_PITCH * BUSES.index(net)


def bus_nets():
    return [net for net in BUSES if net]


def upper(y):
    return TOTAL_H - y


def spine_x(net):
    return -1.0 - 1.0 * SPINES.index(net)


PORT_X = spine_x(SPINES[-1]) - 1.5


def placements():
    """Every real half-unit as (group, slot, transform), both rows."""
    result = []
    for slot in range(1, SLOTS - 1):
        group = ROW[slot - 1]
        result.append((group, slot, lambda x, y, s=slot: (s * CELL_W + x, y)))
        result.append((group, slot, lambda x, y, s=slot: ((SLOTS - s) * CELL_W - x, upper(y))))
    return result


def check_centroids():
    """Both sides of every group must centre on the array's centre."""
    centres = device_centres()
    for group in GROUPS:
        for side in ("side1", "side2"):
            points = [transform(*centres[side]) for name, _, transform in placements() if name == group]
            x = sum(p[0] for p in points) / len(points)
            y = sum(p[1] for p in points) / len(points)
            assert abs(x - CENTRE[0]) < 1e-6 and abs(y - CENTRE[1]) < 1e-6, (group, side, x, y)


def transistor_rows(top, unit, dummy):
    stubs = {}
    stack_y = upper(CELL_H) - 0.6
    for slot in range(SLOTS):
        real = 0 < slot < SLOTS - 1
        source = unit if real else dummy
        top.add(gdstk.Reference(source, (slot * CELL_W, 0)))
        top.add(gdstk.Reference(source, ((SLOTS - slot) * CELL_W, upper(0)), rotation=math.pi))
        if not real:
            continue
        nets = GROUP_NETS[ROW[slot - 1]]

        # lower row: met2 up to the bus
        for port, net in nets.items():
            x = slot * CELL_W + PIN_X[port]
            rect(top, MET2, x - M2_WIDTH / 2, CELL_H - 0.2, x + M2_WIDTH / 2, bus_y(net) + 0.2)
            via2(top, x, bus_y(net))
            stubs.setdefault(net, []).append(x)

        # Upper row: the turned cell's pins share their x with the lower row's,
        # so they step up to met4 at the row's edge and come down on it.
        for port, net in nets.items():
            x = (SLOTS - slot) * CELL_W - PIN_X[port]
            rect(top, MET2, x - M2_WIDTH / 2, stack_y - 0.2, x + M2_WIDTH / 2, upper(CELL_H) + 0.2)
            via2(top, x, stack_y)
            via3(top, x, stack_y)
            rect(top, MET4, x - 0.2, bus_y(net), x + 0.2, stack_y)
            via3(top, x, bus_y(net))
            stubs.setdefault(net, []).append(x)

    # well and implants closed round the taps at both ends of each row
    for low in (True, False):
        for x0, x1 in ((-0.5, 0), (ROW_WIDTH, ROW_WIDTH + 0.5)):
            for y, layer in ((Y_RAIL_VSS, PSDM), (Y_RAIL_VDD, NSDM)):
                y = y if low else upper(y)
                rect(top, layer, x0, y - 0.325, x1, y + 0.325)
            y0, y1 = (NWELL_Y, CELL_H) if low else (upper(CELL_H), upper(NWELL_Y))
            rect(top, NWELL, x0, y0, x1, y1)

    # global tracks carried past the left end onto met2 spines
    for net, heights in GLOBAL.items():
        x = spine_x(net)
        for y in heights:
            for height in (y, upper(y)):
                half = 0.35 if net in ("vss", "vdd") else TRACK / 2
                rect(top, MET1, x - 0.3, height - half, 0, height + half)
                via1(top, x, height)
        low, high = min(heights), max(upper(y) for y in heights)
        rect(top, MET2, x - 0.2, low - 0.2, x + 0.2, high + 0.2)
        label(top, MET2, net, x, (low + high) / 2)
    return stubs


# MIM array

MIM_GAP = 2.0
PLATE_MARGIN = 3.0
SPINE = 0.4
# CA and CB columns, each net on a pair of columns mirrored about the centre
CAP_COLUMNS = ["ap", "an", "bpp", "bpn", "bpn", "bpp", "an", "ap"]
CAP_ROWS = CA_UNITS // 2
# the master's rows below and above them, turned about the centre
MASTER_ROW = [None, None, "mp", "mn", "mn", "mp", None, None]
COLUMNS = len(CAP_COLUMNS) + 2
ROWS = CAP_ROWS + 2 + 2
VIA3_STEPS = 5
assert all(CAP_COLUMNS.count(net) * CAP_ROWS == CA_UNITS for net in ("ap", "an", "bpp", "bpn"))
assert MASTER_ROW.count("mp") * 2 == MASTER_ROW.count("mn") * 2 == MASTER_UNITS


def via3_step():
    return (MIM_SIDE - 2.0) / (VIA3_STEPS - 1)


def between_via3(row, gap):
    """Height, within a unit row, of a via4 placed between two rows of via3."""
    return snap(row * MIM_PITCH + 1.0 + (gap + 0.5) * via3_step())


MIM_PITCH = MIM_SIDE + MIM_GAP


def mim_unit(cell, x, y, tie=0):
    """One capm square with its top-plate vias under a met4 spine. A dummy
    (tie -1 or +1) has its top plate tied to the bottom plate on that side.

    The top plate is reached by a narrow spine, not a full met4 square:
    Magic counts met4 over a MIM unit as met4-to-met3 capacitance, which the
    capm shields in the real structure, and a spine keeps that error small.
    """
    middle = x + MIM_SIDE / 2
    rect(cell, CAPM, x, y, x + MIM_SIDE, y + MIM_SIDE)
    for j in range(VIA3_STEPS):
        square(cell, VIA3, middle, y + 1.0 + j * via3_step(), 0.2)
    rect(cell, MET4, middle - SPINE / 2, y + 0.5, middle + SPINE / 2, y + MIM_SIDE - 0.5)
    if tie:
        edge = x + MIM_SIDE if tie > 0 else x
        rect(cell, MET4, middle, y + 4.0, edge + 0.8 * tie, y + 6.0)
        for k in range(3):
            square(cell, VIA3, edge + 0.45 * tie, y + 4.4 + 0.6 * k, 0.2)


def mim_layout():
    """Net of every interior unit by (column, row), dummies left out."""
    units = {}
    for column, net in enumerate(MASTER_ROW):
        if net:
            units[column, 0] = net
            units[COLUMNS - 3 - column, ROWS - 3] = net
    for column, net in enumerate(CAP_COLUMNS):
        for row in range(CAP_ROWS):
            units[column, 1 + row] = net
    return units


def check_mim_centroids():
    units = mim_layout()
    middle = ((COLUMNS - 3) / 2, (ROWS - 3) / 2)
    for group in (("ap", "an"), ("bpp", "bpn"), ("mp", "mn")) + tuple((net,) for net in MIM_NETS):
        points = [place for place, net in units.items() if net in group]
        x = sum(p[0] for p in points) / len(points)
        y = sum(p[1] for p in points) / len(points)
        assert abs(x - middle[0]) < 1e-9 and abs(y - middle[1]) < 1e-9, (group, x, y)


def mim_size():
    return COLUMNS * MIM_PITCH - MIM_GAP, ROWS * MIM_PITCH - MIM_GAP


def mim_array(top, x0, y0, risers):
    width, height = mim_size()
    rect(top, MET3, x0 - PLATE_MARGIN, TOTAL_H - 0.8, x0 + width + PLATE_MARGIN, y0 + height + 1.0)

    def origin(column, row):
        return x0 + (column + 1) * MIM_PITCH, y0 + (row + 1) * MIM_PITCH

    # dummy ring and the empty places of the master rows
    units = mim_layout()
    for column in range(-1, COLUMNS - 1):
        for row in range(-1, ROWS - 1):
            if (column, row) not in units:
                side = -1 if column < (COLUMNS - 2) / 2 else 1
                mim_unit(top, *origin(column, row), tie=side)

    # each via4 sits between two rows of via3 under it
    top_gap = VIA3_STEPS - 2
    level = {"mp": [between_via3(1, 0), between_via3(ROWS - 2, 0)],
             "mn": [between_via3(1, top_gap), between_via3(ROWS - 2, top_gap)]}
    for row, net in enumerate(("ap", "an", "bpp", "bpn")):
        level[net] = [between_via3(2 + row, 0)]
    level = {net: [y0 + offset for offset in heights] for net, heights in level.items()}

    reach = {}
    for (column, row), net in units.items():
        if row in (0, ROWS - 3):
            x, y = origin(column, row)
            mim_unit(top, x, y)
            via4(top, x + MIM_SIDE / 2, level[net][0 if row == 0 else 1])
            reach[net] = max(reach.get(net, x0), x + MIM_SIDE / 2 + 0.8)

    for index, net in enumerate(CAP_COLUMNS):
        x, y = origin(index, 1)
        for row in range(CAP_ROWS):
            mim_unit(top, x, y + row * MIM_PITCH)
        middle = x + MIM_SIDE / 2
        rect(top, MET4, middle - SPINE / 2, y + 0.5, middle + SPINE / 2,
             y + CAP_ROWS * MIM_PITCH - MIM_GAP - 0.5)
        via4(top, middle, level[net][0])
        reach[net] = max(reach.get(net, x0), middle + 0.8)

    # The bottom plate reaches under every riser in a band below the array,
    # where the innermost (ap) and outermost (an) risers carry their plates.
    band = (TOTAL_H + 0.5, y0 - 1.0)
    outer = risers[MIM_NETS[-1]] - BALANCE["an"] - 1.0
    rect(top, MET3, outer, TOTAL_H - 0.8, x0, band[1] + 0.5)
    rect(top, MET4, risers["ap"] - 0.2, band[0], risers["ap"] + BALANCE["ap"], band[1])
    rect(top, MET4, risers["an"] - BALANCE["an"], band[0], risers["an"] + 0.2, band[1])

    # met5 buses from the risers on the left, each as far as its last column
    for net in MIM_NETS:
        x = risers[net]
        for y in level[net]:
            rect(top, MET5, x - 0.8, y - 0.8, reach[net], y + 0.8)
            via4(top, x, y)
        label(top, MET5, net, x, level[net][0])
        rect(top, MET4, x - 0.2, bus_y(net), x + 0.2, max(level[net]))
        via3(top, x, bus_y(net))
    return width, height


def place_risers(stubs, start):
    """Riser x of every MIM net, leftwards from start, clear of the met4
    stubs that come down from the upper row."""
    taken = sorted(x for xs in stubs.values() for x in xs)
    risers, x = {}, start
    for net in MIM_NETS:
        while any(abs(x - other) < 1.0 for other in taken):
            x -= 0.1
        risers[net] = snap(x)
        x -= 2.0
    return risers


def fill_block(bounds):
    """The kit's fill blockage over the whole array, as a cell of its own."""
    cell = gdstk.Cell("ifc_gmc_fill_block")
    (x0, y0), (x1, y1) = bounds
    for layer in FILL_BLOCK:
        rect(cell, layer, x0, y0, x1, y1)
    return cell


def build():
    check_mirror()
    check_centroids()
    check_mim_centroids()
    library = gdstk.Library("ifc_gmc", unit=1e-6, precision=1e-9)
    unit = half_unit("ifc_gmh")
    dummy = half_unit("ifc_gmh_dummy", dummy=True)
    top = gdstk.Cell("ifc_gmc")
    stubs = transistor_rows(top, unit, dummy)

    # MIM array over the upper row, centred on the array
    array_w, array_h = mim_size()
    array_x = CENTRE[0] - array_w / 2
    array_y = TOTAL_H + MIM_CLEARANCE
    risers = place_risers(stubs, array_x - PLATE_MARGIN - 1.5)
    mim_array(top, array_x, array_y, risers)

    # met3 buses, each only as long as its stubs; all but the capacitor nets
    # go on to their ports at the left end, past the spines
    for net in bus_nets():
        y = bus_y(net)
        low, high = min(stubs[net]) - 0.3, max(stubs[net]) + 0.3
        if net not in MIM_NETS:
            low = PORT_X
            label(top, MET3, net, PORT_X + 0.3, y)
        rect(top, MET3, low, y - BUS_WIDTH / 2, high, y + BUS_WIDTH / 2)

    # The bottom plate reaches the upper row's ground rail through via stacks
    # at both ends of the array, so no single stack carries its return current.
    rail = upper(Y_RAIL_VSS)
    for x in (array_x - PLATE_MARGIN + 1.0, array_x + array_w + PLATE_MARGIN - 1.0):
        for k in (-1, 0, 1):
            via1(top, x + 0.5 * k, rail)
            via2(top, x + 0.5 * k, rail)
        rect(top, MET2, x - 0.7, rail - 0.3, x + 0.7, rail + 0.3)

    library.add(top, unit, dummy)
    return library, fill_block(top.bounding_box())


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/gds/ifc_gmc.gds")
    args = parser.parse_args()
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    library, block = build()
    library.write_gds(out)

    # The blockage goes in a file of its own, placed over the array when the
    # macro is assembled. In the array's own GDS, Magic would read it as
    # obstruction material that shields every wire from the substrate, and
    # the extraction would lose most of the wiring capacitance.
    blockage = gdstk.Library("ifc_gmc_fill_block", unit=1e-6, precision=1e-9)
    blockage.add(block)
    blockage.write_gds(out.with_name(out.stem + "_fill_block.gds"))


if __name__ == "__main__":
    main()
