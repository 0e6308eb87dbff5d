#!/usr/bin/env python3
import json
import pathlib

import gdstk

# DEVICE SIZES
# Copied from cells/vg_stage1.spice, cells/vg_stage2.spice and cells/vg_ail.spice.
# A MOS is w, l and nf as in the netlist. A resistor is w and l as in the netlist,
# drawn as "parallel" segments of w/parallel or "series" segments of l/series.
STAGE1 = {
    "pair": {"w": 408, "l": 0.25, "nf": 96},
    "tail": {"w": 1000, "l": 0.5, "nf": 50},
    "bleed": {"w": 420, "l": 0.5, "nf": 28},
    "unit": {"w": 5, "l": 0.5},               # nb1 unit diode, beside the tail
    "filter": {"w": 0.35, "l": 10},           # res_high_po from the unit diode to the tail gates
    "snub_r": {"w": 60, "l": 0.15, "nf": 4},  # tail snubber, triode
    "snub_c": {"w": 200, "l": 2, "nf": 8},    # tail snubber, gate capacitor
    "rl": {"w": 18, "l": 57.82, "parallel": 2, "rows": 3},
    "rf": {"w": 12, "l": 79.84, "parallel": 2, "rows": 3},
}

# Branch currents of stage 1, mA, for the ratings below. Operating points of the schematic at
# the lock corners and crossings; the largest is at ss, 1.71 V, 85 C with low resistors.
STAGE1_BRANCHES = {
    "tail": 13.8,    # 11.5 mA
    "drain": 6.9,    # one side of the pair, 5.75 mA
    "rl": 4.2,       # 3.5 mA
    "bleed": 2.7,    # 2.25 mA
    "rf": 1.3,       # no DC; 1.1 mA peak of signal at the input P1dB
    "vdd": 13.8,     # both loads and bleeds, 11.5 mA
    "vss": 13.9,     # tail and unit diode, 11.56 mA
}


STAGE2 = {
    "cc": {"w": 38.6, "l": 38.6},
    "rg": {"w": 0.35, "l": 59, "series": 2},
    "pair": {"w": 240, "l": 0.25, "nf": 24},
    "rs": {"w": 4, "l": 32.01, "series": 2, "rows": 6},
    "rt": {"w": 20, "l": 20.37, "parallel": 2, "rows": 8},
    "rd": {"w": 3, "l": 17.05, "rows": 6},    # each half, outp and outn to vrep
    "bleed": {"w": 600, "l": 0.25, "nf": 20},
    "rb": {"w": 5, "l": 14.96, "series": 1, "rows": 5},
    "load": {"w": 16, "l": 0.15, "nf": 8},
    "load_rg": {"w": 1.41, "l": 1.27},
    "load_ca": {"w": 9, "l": 9},
}

# Branch currents of stage 2, mA, for the ratings below.
STAGE2_BRANCHES = {
    "xs2.xm3": 3.63, "xs2.xm4": 3.63, "xs2.xrt1": 3.63, "xs2.xrt2": 3.63, "xs2.xrs": 0.01,
    "xs2.xmb1": 2.88, "xs2.xmb2": 2.88, "xs2.xl1": 1.25, "xs2.xl2": 1.25, "xs2.xrdp": 0.01, "xs2.xrdn": 0.01,
    "xs2.vdd": 7.26, "xs2.vss": 7.26,
}

# KIT LAYERS
NWELL, DIFF, TAP = (64, 20), (65, 20), (65, 44)
POLY, POLYRES, LICON = (66, 20), (66, 13), (66, 44)
LI, MCON, M1, VIA1 = (67, 20), (67, 44), (68, 20), (68, 44)
M2, VIA2, M3, VIA3, M4 = (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)
CAPM, NSDM, PSDM, NPC, RPM = (89, 44), (93, 44), (94, 20), (95, 20), (86, 20)
METALS = {"li": LI, "m1": M1, "m2": M2, "m3": M3, "m4": M4}
CUTS = {  # cut layer, size, space, enclosure by both metals
    ("li", "m1"): (MCON, 0.17, 0.19, 0.06),
    ("m1", "m2"): (VIA1, 0.15, 0.17, 0.085),
    ("m2", "m3"): (VIA2, 0.2, 0.2, 0.085),
    ("m3", "m4"): (VIA3, 0.2, 0.2, 0.09),
}
ORDER = ["li", "m1", "m2", "m3", "m4"]

# CURRENT RATINGS
# The kit's figures at 90 C, in mA per um of metal width and mA per cut.
RATING = {"m1": 2.8, "m2": 2.8, "m3": 6.8, "m4": 6.8, "mcon": 0.36, "via1": 0.29, "via2": 0.48, "via3": 0.48}

# NOMINAL RESISTANCES
# Ohm a square of metal and ohm a cut, for the series records.
SHEET = {"poly": 48.2, "li": 12.8, "m1": 0.125, "m2": 0.125, "m3": 0.047, "m4": 0.047}
CUT_OHM = {"mcon": 9.3, "via1": 4.5, "via2": 3.41, "via3": 3.41}

# BRANCH CURRENTS
# Largest over the lock corners and crossings, plus 20%, in mA.
BRANCHES = {**STAGE1_BRANCHES, **STAGE2_BRANCHES}


def rated(d, branch, level, width=None, cuts=None):
    """Stop the build where a drawn wire or cut array is rated below its branch's current."""
    need = BRANCHES[branch]
    have = RATING[level] * (cuts if width is None else width)
    d.rated.append((branch, level, width if width is not None else cuts, need, have))
    if have < need:
        raise SystemExit(f"{d.cell.name}: {branch} carries {need:.2f} mA, but its {level} "
                         f"({width if width is not None else cuts} {'um' if width is not None else 'cuts'}) "
                         f"is rated for {have:.2f} mA")


# FRONT-END RULES USED BELOW
CONTACT = 0.17
GATE_GAP = 0.06      # diffusion contact to gate
DIFF_END = 0.06      # diffusion beyond its last contact
NPC_ENCLOSE = 0.1    # contact implant beyond a poly contact (licon.15)
BAR_GAP = 0.16       # diffusion to gate bar, for 0.235 um from a gate contact to p+ diffusion
BAR = 0.33           # gate bar height
IMPLANT = 0.125
STRAP = 0.26         # metal1 over a diffusion contact column
RES_GAP = 0.5        # poly resistor to poly resistor
RES_HEAD = 0.45      # res_generic_po beyond its body, one contact row
HIGH_HEAD = 2.08     # res_high_po beyond its body, for the 2 um contact slot
GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 4)


class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.placed = {}
        self.heads = {}       # resistor instance: arrangement and the poly contacts of each head, in segment order
        self.series = []      # drawn resistances in series with a device pin, for the noise breakdown
        self.rated = []       # branch, level, width or cuts, need, rating

    def cut(self, layer, x, y, size, space):
        """One cut, left out where it would crowd a cut already placed (crossings of overlapping rows)."""
        x, y = snap(x), snap(y)
        grid = self.placed.setdefault(layer, {})
        key = (int(x // 2), int(y // 2))
        for i in (-1, 0, 1):
            for j in (-1, 0, 1):
                for ox, oy in grid.get((key[0] + i, key[1] + j), ()):
                    if abs(ox - x) < size + space - 1e-6 and abs(oy - y) < size + space - 1e-6:
                        return 0
        grid.setdefault(key, []).append((x, y))
        self.box(layer, x, y, x + size, y + size)
        return 1

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 > x0 and y1 > y0:
            self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def cuts(self, layer, x0, y0, x1, y1, size, space, enclosure, enclosure_y=None):
        """Fill a rectangle with a centred array of square cuts."""
        pitch = size + space
        enclosure_y = enclosure if enclosure_y is None else enclosure_y
        columns = max(1, int((x1 - x0 - 2 * enclosure - size) / pitch + 1e-6) + 1)
        rows = max(1, int((y1 - y0 - 2 * enclosure_y - size) / pitch + 1e-6) + 1)
        left = snap((x0 + x1 - (columns - 1) * pitch - size) / 2)
        bottom = snap((y0 + y1 - (rows - 1) * pitch - size) / 2)
        placed = 0
        for column in range(columns):
            for row in range(rows):
                placed += self.cut(layer, left + column * pitch, bottom + row * pitch, size, space)
        return placed

    def stack(self, x0, y0, x1, y1, low, high):
        """Metal pads on every level from low to high, with the cuts between them."""
        levels = ORDER[ORDER.index(low):ORDER.index(high) + 1]
        for level in levels:
            self.box(METALS[level], x0, y0, x1, y1)
        placed = {}
        for lower, upper in zip(levels, levels[1:]):
            layer, size, space, enclosure = CUTS[(lower, upper)]
            placed[upper] = self.cuts(layer, x0, y0, x1, y1, size, space, enclosure)
        return placed

    def label(self, level, text, x0, y0, x1, y1):
        layer = METALS[level]
        self.box((layer[0], 16), x0, y0, x1, y1)
        self.cell.add(gdstk.Label(text, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=layer[0], texttype=5))

    def count(self, layer, x0, y0, x1, y1):
        """Cuts of a layer already placed with their centre inside a rectangle."""
        x0, x1, y0, y1 = min(x0, x1), max(x0, x1), min(y0, y1), max(y0, y1)
        size = {cut[0]: cut[1] for cut in CUTS.values()}[layer]
        return sum(1 for cells in self.placed.get(layer, {}).values() for x, y in cells
                   if x0 <= x + size / 2 <= x1 and y0 <= y + size / 2 <= y1)

    def bounds(self):
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        return x0, y0, x1, y1


class Wiring:
    """Metal1 columns and metal2 rows of named nets, and metal3 trunks; cuts go where like nets cross."""

    def __init__(self, drawing):
        self.drawing = drawing
        self.columns, self.rows, self.trunks = [], [], []

    def column(self, net, x, y0, y1, width=STRAP, draw=True):
        if draw:
            self.drawing.box(M1, x - width / 2, y0, x + width / 2, y1)
        self.columns.append((net, x - width / 2, min(y0, y1), x + width / 2, max(y0, y1)))

    def row(self, net, x0, x1, y, width):
        self.drawing.box(M2, x0, y - width / 2, x1, y + width / 2)
        self.rows.append((net, min(x0, x1), y - width / 2, max(x0, x1), y + width / 2))

    def trunk(self, net, x, y0, y1, width, draw=True):
        if draw:
            self.drawing.box(M3, x - width / 2, y0, x + width / 2, y1)
        self.trunks.append((net, x - width / 2, min(y0, y1), x + width / 2, max(y0, y1)))

    def finish(self):
        # A narrow metal1 strap takes its via with the 0.055 um side enclosure, the far sides with 0.085 um.
        for lower, upper, cut, narrow in ((self.columns, self.rows, ("m1", "m2"), 0.055),
                                          (self.rows, self.trunks, ("m2", "m3"), 0.065)):
            layer, size, space, enclosure = CUTS[cut]
            for net, ax0, ay0, ax1, ay1 in lower:
                for other, bx0, by0, bx1, by1 in upper:
                    x0, y0, x1, y1 = max(ax0, bx0), max(ay0, by0), min(ax1, bx1), min(ay1, by1)
                    wide_x = x1 - x0 >= size + 2 * enclosure - 1e-6
                    wide_y = y1 - y0 >= size + 2 * enclosure - 1e-6
                    if net != other or not (wide_x or wide_y):
                        continue
                    side_x, side_y = enclosure if wide_x else narrow, enclosure if wide_y else narrow
                    if x1 - x0 >= size + 2 * side_x - 1e-6 and y1 - y0 >= size + 2 * side_y - 1e-6:
                        self.drawing.cuts(layer, x0, y0, x1, y1, size, space, side_x, side_y)


# MOS FINGER ROW
def mos(d, wiring, x0, y0, kind, l, w, gates, strips, sides):
    """One diffusion with vertical fingers. gates[i] is a net, or None for a dummy tied to
    its outer strip; sides[i] says where that finger's gate bar lies ("top", "bottom" or "both")."""
    count = len(gates)
    pitch = l + CONTACT + 2 * GATE_GAP
    strip_x = [x0 + DIFF_END + CONTACT / 2 + k * pitch for k in range(count + 1)]
    x1 = strip_x[-1] + CONTACT / 2 + DIFF_END
    y1 = y0 + w
    d.box(DIFF, x0, y0, x1, y1)
    d.box(NSDM if kind == "n" else PSDM, x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
    bar = {"top": (y1 + BAR_GAP, y1 + BAR_GAP + BAR), "bottom": (y0 - BAR_GAP - BAR, y0 - BAR_GAP)}
    contact_row = {side: (b0 + 0.08, b1 - 0.08) for side, (b0, b1) in bar.items()}

    # diffusion contacts
    for net, x in zip(strips, strip_x):
        d.cuts(LICON, x - CONTACT / 2, y0 + 0.12, x + CONTACT / 2, y1 - 0.12, CONTACT, 0.17, 0.0)
        d.box(LI, x - CONTACT / 2, y0 + 0.04, x + CONTACT / 2, y1 - 0.04)
        d.cuts(MCON, x - CONTACT / 2, y0 + 0.1, x + CONTACT / 2, y1 - 0.1, CONTACT, 0.19, 0.0)
        wiring.column(net, x, y0 + 0.04, y1 - 0.04)

    # fingers and gate bars
    finger_x = [x + CONTACT / 2 + GATE_GAP for x in strip_x[:-1]]
    buses = {}
    pads = {"top": [], "bottom": []}
    index = 0
    while index < count:
        if gates[index] is None:
            left = index == 0
            fx = finger_x[index]
            outer = strip_x[0] if left else strip_x[-1]
            c0, c1 = contact_row["top"]
            d.box(POLY, fx, y0 - 0.13, fx + l, bar["top"][1])
            pad0, pad1 = (outer - CONTACT / 2 - 0.05, fx + l) if left else (fx, outer + CONTACT / 2 + 0.05)
            d.box(POLY, pad0, bar["top"][0], pad1, bar["top"][1])
            d.box(LICON, outer - CONTACT / 2, c0, outer + CONTACT / 2, c1)
            d.box(LI, outer - CONTACT / 2, y1 - 0.04, outer + CONTACT / 2, c1 + 0.08)
            index += 1
            continue
        end = index
        while end + 1 < count and gates[end + 1] == gates[index] and sides[end + 1] == sides[index]:
            end += 1
        ends = ("top", "bottom") if sides[index] == "both" else (sides[index],)
        for k in range(index, end + 1):
            fx = finger_x[k]
            f0 = bar["bottom"][0] if "bottom" in ends else y0 - 0.13
            f1 = bar["top"][1] if "top" in ends else y1 + 0.13
            d.box(POLY, fx, f0, fx + l, f1)
        net = gates[index]
        for side in ends:
            b0, b1 = bar[side]
            bx0, bx1 = finger_x[index], finger_x[end] + l
            if bx1 - bx0 < CONTACT + 0.1:
                middle = (bx0 + bx1) / 2
                bx0, bx1 = middle - CONTACT / 2 - 0.05, middle + CONTACT / 2 + 0.05
            d.box(POLY, bx0, b0, bx1, b1)
            c0, c1 = contact_row[side]
            count_x = int((bx1 - bx0 - 0.1 - CONTACT) / 0.34 + 1e-6) + 1
            start = snap((bx0 + bx1 - (count_x - 1) * 0.34 - CONTACT) / 2)
            for k in range(count_x):
                d.box(LICON, start + k * 0.34, c0, start + k * 0.34 + CONTACT, c1)
            lx0, lx1 = start - 0.085, start + (count_x - 1) * 0.34 + CONTACT + 0.085
            d.box(LI, lx0, c0, lx1, c1)
            d.cuts(MCON, lx0, c0, lx1, c1, CONTACT, 0.19, 0.0)
            pads[side].append((net, lx0, lx1))
            if len(ends) == 1:
                extent = buses.get(side)
                if extent and extent[0] != net:
                    raise ValueError(f"two gate nets on the {side} side of one row")
                buses[side] = (net, min(lx0, extent[1]) if extent else lx0, max(lx1, extent[2]) if extent else lx1)
        index = end + 1

    # contact implant over every gate bar row, one piece across the row; a dummy's contact lies
    # DIFF_END inside the diffusion's end, so the implant reaches past that end
    npc = (x0 + DIFF_END - NPC_ENCLOSE, x1 - DIFF_END + NPC_ENCLOSE)
    for side in ("top", "bottom"):
        if pads[side] or (side == "top" and None in gates):
            c0, c1 = contact_row[side]
            d.box(NPC, npc[0], c0 - NPC_ENCLOSE, npc[1], c1 + NPC_ENCLOSE)
    gate_y = {side: (contact_row[side][0] - 0.06, contact_row[side][1] + 0.06) for side in bar}
    return {"x0": x0, "x1": x1, "y0": y0, "y1": y1, "strips": strip_x, "buses": buses, "pads": pads,
            "gate_y": gate_y, "npc": npc}


def gate_bus(d, row, side, x0, x1):
    """Metal1 along a row's gate bar contacts; returns its y range."""
    g0, g1 = row["gate_y"][side]
    d.box(M1, x0, g0, x1, g1)
    return g0, g1


# GATES FED FROM BOTH ENDS
TRACK = 0.4          # metal2 gate track, tall enough for a via2 onto its trunk
TRACK_GAP = 0.2
GATE_REACH = BAR_GAP + BAR + 2 * TRACK + TRACK_GAP    # diffusion edge to the outer edge of the far track
PAIR_GAP = 2 * GATE_REACH + TRACK_GAP


def gate_tracks(wiring, row, order, reach):
    """Two metal2 tracks beyond each gate bar row, order[side] giving the nearer net first.
    Every bar's metal1 pad runs out over the nearer track to its own net's track."""
    for side, nets in order.items():
        sign = 1 if side == "top" else -1
        edge = row["y1"] if side == "top" else row["y0"]
        spans = {}
        for k, net in enumerate(nets):
            t0 = edge + sign * (BAR_GAP + BAR + k * (TRACK + TRACK_GAP))
            spans[net] = t0 + sign * TRACK
            wiring.row(net, min(row["x0"], reach[net]), max(row["x1"], reach[net]), t0 + sign * TRACK / 2, TRACK)
        g0, g1 = row["gate_y"][side]
        for net, x0, x1 in row["pads"][side]:
            wiring.column(net, (x0 + x1) / 2, g0 if side == "top" else g1, spans[net], x1 - x0)
    return row["y0"] - GATE_REACH, row["y1"] + GATE_REACH


def track_order(first, second, index):
    """Gate track order of the row at index, nearer net first. Facing rows put the same net
    on their far tracks, which keeps the two gate nets apart across a channel."""
    if index % 2:
        first, second = second, first
    return {"bottom": (second, first), "top": (first, second)}


def pair_pattern(units, first):
    """Units of two fingers about a drain, in A B B A order from 'first'."""
    other = {"a": "b", "b": "a"}
    return [first if k % 4 in (0, 3) else other[first] for k in range(units)]


# POLY RESISTORS
def res_head(rows):
    """Poly of a res_generic_po head beyond its body, for rows of contacts at 0.34 um pitch."""
    return 0.11 + 0.34 * rows


def res_generic(d, wiring, x0, y0, w, l, bottom, top, rows=1, name=None, arrangement="series"):
    """A straight res_generic_po segment, body from y0 to y0 + l; bottom and top are the nets at its heads.
    Each head holds rows of poly contacts, and name records their count for the head table, with the
    segment's place in its resistor ("series" or "parallel")."""
    head, block = res_head(rows), 0.34 * rows - 0.17
    d.box(POLY, x0, y0 - head, x0 + w, y0 + l + head)
    d.box(POLYRES, x0, y0, x0 + w, y0 + l)
    heads = []
    for net, c0 in ((bottom, y0 - head + 0.08), (top, y0 + l + head - 0.08 - block)):
        contacts = d.cuts(LICON, x0, c0, x0 + w, c0 + block, CONTACT, 0.17, 0.1, 0.0)
        d.box(NPC, x0 - 0.1, c0 - 0.1, x0 + w + 0.1, c0 + block + 0.1)
        d.box(LI, x0, c0 - 0.08, x0 + w, c0 + block + 0.08)
        d.box(M1, x0 + 0.04, c0 - 0.08, x0 + w - 0.04, c0 + block + 0.08)
        d.cuts(MCON, x0, c0 - 0.08, x0 + w, c0 + block + 0.08, CONTACT, 0.19, 0.1, 0.08)
        heads.append((net, c0 - 0.08, c0 + block + 0.08, contacts))
        if name:
            d.heads.setdefault(name, {"arrangement": arrangement, "contacts": []})["contacts"].append(contacts)
    return heads


def res_across(d, x0, y0, l, w, rows=1, name=None, arrangement="series"):
    """A res_generic_po segment with its heads at the left and right, body from x0 to x0 + l
    and y0 to y0 + w; returns the x ranges of the two heads' metal1, left first."""
    head, block = res_head(rows), 0.34 * rows - 0.17
    d.box(POLY, x0 - head, y0, x0 + l + head, y0 + w)
    d.box(POLYRES, x0, y0, x0 + l, y0 + w)
    heads = []
    for c0 in (x0 - head + 0.08, x0 + l + head - 0.08 - block):
        contacts = d.cuts(LICON, c0, y0, c0 + block, y0 + w, CONTACT, 0.17, 0.0, 0.1)
        d.box(NPC, c0 - 0.1, y0 - 0.1, c0 + block + 0.1, y0 + w + 0.1)
        d.box(LI, c0 - 0.08, y0, c0 + block + 0.08, y0 + w)
        d.box(M1, c0 - 0.08, y0 + 0.04, c0 + block + 0.08, y0 + w - 0.04)
        d.cuts(MCON, c0 - 0.08, y0, c0 + block + 0.08, y0 + w, CONTACT, 0.19, 0.08, 0.1)
        heads.append((c0 - 0.08, c0 + block + 0.08, contacts))
        if name:
            d.heads.setdefault(name, {"arrangement": arrangement, "contacts": []})["contacts"].append(contacts)
    return heads


def head_factor(record):
    """Head resistance of one resistor over the kit's resistance of one poly contact (rcp1).
    Parallel segments share each end; series segments add every head."""
    contacts = record["contacts"]
    if record["arrangement"] == "parallel":
        return 1 / sum(contacts[0::2]) + 1 / sum(contacts[1::2])
    return sum(1 / count for count in contacts)


def res_dummy(d, x0, y0, w, l):
    d.box(POLY, x0, y0 - RES_HEAD, x0 + w, y0 + l + RES_HEAD)


def res_high(d, x0, y0, w, l):
    """A straight res_high_po segment, body from y0 to y0 + l, with the kit's 2 um contact slots."""
    d.box(POLY, x0, y0 - HIGH_HEAD, x0 + w, y0 + l + HIGH_HEAD)
    d.box(POLYRES, x0, y0, x0 + w, y0 + l)
    d.box(PSDM, x0 - 0.11, y0 - HIGH_HEAD - 0.11, x0 + w + 0.11, y0 + l + HIGH_HEAD + 0.11)
    d.box(NPC, x0 - 0.095, y0 - HIGH_HEAD - 0.095, x0 + w + 0.095, y0 + l + HIGH_HEAD + 0.095)
    slots = max(1, int((w - 0.16 - 0.19) / 0.71 + 1e-6) + 1)
    start = x0 + (w - (slots - 1) * 0.71 - 0.19) / 2
    margin = max(0.2, (1.27 - w) / 2)
    d.box(RPM, x0 - margin, y0 - HIGH_HEAD - 0.2, x0 + w + margin, y0 + l + HIGH_HEAD + 0.2)
    heads = []
    for s0, s1 in ((y0 - 2.0, y0), (y0 + l, y0 + l + 2.0)):
        for k in range(slots):
            d.box(LICON, start + k * 0.71, s0, start + k * 0.71 + 0.19, s1)
        h0, h1 = (y0 - HIGH_HEAD, y0 + 0.08) if s1 == y0 else (y0 + l - 0.08, y0 + l + HIGH_HEAD)
        d.box(LI, x0, h0, x0 + w, h1)
        m0, m1 = (x0 + w / 2 - 0.125, x0 + w / 2 + 0.125) if w < 0.6 else (x0 + 0.05, x0 + w - 0.05)
        d.box(M1, m0, h0 + 0.03, m1, h1 - 0.03)
        d.cuts(MCON, m0, h0 + 0.03, m1, h1 - 0.03, CONTACT, 0.19, 0.03, 0.06)
        heads.append((h0 + 0.03, h1 - 0.03))
    return heads


# MIM CAPACITOR
def mim(d, x0, y0, w, l):
    """cap_mim_m3_1: capm from (x0, y0), metal3 bottom plate around it, metal4 top plate over the contacts."""
    d.box(CAPM, x0, y0, x0 + w, y0 + l)
    d.box(M3, x0 - 0.2, y0 - 0.2, x0 + w + 0.2, y0 + l + 0.2)
    d.box(M4, x0 + 0.195, y0 + 0.195, x0 + w - 0.195, y0 + l - 0.195)
    d.cuts(VIA3, x0 + 0.2, y0 + 0.2, x0 + w - 0.2, y0 + l - 0.2, 0.2, 0.2, 0.1)


# TAP RINGS
def ring(d, x0, y0, x1, y1, kind, width=0.41):
    """A substrate (p) or n-well (n) tap ring with metal1 over it; the inner edge is the given box."""
    implant = PSDM if kind == "p" else NSDM
    ox0, oy0, ox1, oy1 = x0 - width, y0 - width, x1 + width, y1 + width
    sides = [(ox0, oy0, ox1, y0), (ox0, y1, ox1, oy1), (ox0, y0, x0, y1), (x1, y0, ox1, y1)]
    for sx0, sy0, sx1, sy1 in sides:
        d.box(TAP, sx0, sy0, sx1, sy1)
        d.box(LI, sx0, sy0, sx1, sy1)
        d.box(M1, sx0, sy0, sx1, sy1)
    d.box(implant, ox0 - IMPLANT, oy0 - IMPLANT, ox1 + IMPLANT, y0 + IMPLANT)
    d.box(implant, ox0 - IMPLANT, y1 - IMPLANT, ox1 + IMPLANT, oy1 + IMPLANT)
    d.box(implant, ox0 - IMPLANT, oy0 - IMPLANT, x0 + IMPLANT, oy1 + IMPLANT)
    d.box(implant, x1 - IMPLANT, oy0 - IMPLANT, ox1 + IMPLANT, oy1 + IMPLANT)
    for sx0, sy0, sx1, sy1 in sides[:2]:
        d.cuts(LICON, sx0, sy0, sx1, sy1, CONTACT, 0.17, 0.12)
        d.cuts(MCON, sx0, sy0, sx1, sy1, CONTACT, 0.19, 0.12)
    for sx0, sy0, sx1, sy1 in sides[2:]:
        d.cuts(LICON, sx0, sy0 + 0.2, sx1, sy1 - 0.2, CONTACT, 0.17, 0.12)
        d.cuts(MCON, sx0, sy0 + 0.2, sx1, sy1 - 0.2, CONTACT, 0.19, 0.12)
    if kind == "n":
        d.box(NWELL, ox0 - 0.18, oy0 - 0.18, ox1 + 0.18, oy1 + 0.18)
    return ox0, oy0, ox1, oy1


# ROW BUILDERS
def unit_row(pattern, gate, drain, source):
    """Fingers and strips of a row of two-finger units, with a dummy at each end."""
    gates = [None] + [gate[unit] for unit in pattern for _ in (0, 1)] + [None]
    strips = [source, source]
    for unit in pattern:
        strips += [drain[unit], source]
    return gates, strips + [source]


def plain_row(fingers, gate, first, second):
    """Fingers and strips of one device, strips alternating from 'first', with a dummy at each end."""
    strips = [first if k % 2 == 0 else second for k in range(fingers + 1)]
    return [None] + [gate] * fingers + [None], [strips[0]] + strips + [strips[-1]]


def row_width(l, fingers):
    return 2 * DIFF_END + CONTACT + fingers * (l + CONTACT + 2 * GATE_GAP)


def channel(d, lower, upper, joined):
    """Fill the gap between two rows' facing gate bars: contact implant always, metal1 when one net."""
    x0, x1 = min(lower["x0"], upper["x0"]), max(lower["x1"], upper["x1"])
    n0, n1 = min(lower["npc"][0], upper["npc"][0]), max(lower["npc"][1], upper["npc"][1])
    d.box(NPC, n0, lower["gate_y"]["top"][0] - 0.04, n1, upper["gate_y"]["bottom"][1] + 0.04)
    if joined:
        d.box(M1, x0, lower["gate_y"]["top"][0], x1, upper["gate_y"]["bottom"][1])
        return lower["gate_y"]["top"][0], upper["gate_y"]["bottom"][1]


ROW_GAP = 2 * (BAR_GAP + BAR) + 0.21    # diffusion to diffusion across a gate channel


BUS = 1.5   # metal2 over the fingers; wider buses add drain to source capacitance


def buses(wiring, row, nets, spans):
    """Metal2 rows over a MOS row, one per net, across the row and on to the x given for that net."""
    pitch = (row["y1"] - row["y0"]) / len(nets)
    height = min(BUS, pitch - 0.4)
    placed = {}
    for k, net in enumerate(nets):
        y = row["y0"] + (k + 0.5) * pitch
        reach = spans.get(net, [])
        wiring.row(net, min([row["x0"], *reach]), max([row["x1"], *reach]), y, height)
        placed[net] = (y - height / 2, y + height / 2)
    return placed


# STAGE 1
PAIR_ROWS = ("b", "a", "a", "b", "b", "a", "a", "b")    # first unit of each pair row, bottom up


def cuts_in(d, layer, x0, y0, x1, y1):
    """Cuts of one layer already placed inside a rectangle."""
    return sum(1 for cell in d.placed.get(layer, {}).values() for x, y in cell
               if x0 - 1e-6 <= x and x + 0.1 <= x1 + 1e-6 and y0 - 1e-6 <= y and y + 0.1 <= y1 + 1e-6)


def strap(level, length, width):
    return SHEET[level] * length / width


def taps_beside(d, row0, row1):
    """p+ tap strips in local interconnect either side of a block of rows, so no finger is
    more than 15 um from a substrate tap."""
    for x0, x1 in ((row0["x0"] - 0.71, row0["x0"] - 0.3), (row0["x1"] + 0.3, row0["x1"] + 0.71)):
        y0, y1 = row0["y0"], row1["y1"]
        d.box(TAP, x0, y0, x1, y1)
        d.box(PSDM, x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
        d.box(LI, x0, y0, x1, y1)
        d.cuts(LICON, x0, y0, x1, y1, CONTACT, 0.17, 0.12)


def stage1():
    d = Drawing("vg_stage1")
    wiring = Wiring(d)
    pair, tail, bleed = STAGE1["pair"], STAGE1["tail"], STAGE1["bleed"]
    unit, filter_, snub_r, snub_c = STAGE1["unit"], STAGE1["filter"], STAGE1["snub_r"], STAGE1["snub_c"]
    for device in (bleed, tail):
        if device["nf"] % 2:
            raise ValueError("stage 1 bleeds and tail need an even nf: two rows of two-finger units")
    if pair["nf"] % len(PAIR_ROWS):
        raise ValueError(f"the stage-1 pair needs an nf that splits into {len(PAIR_ROWS)} rows of two-finger units")
    rl, rf = STAGE1["rl"], STAGE1["rf"]
    if rl["parallel"] != 2 or rf["parallel"] != 2:
        raise ValueError("the resistor group holds RL and Rf as two parallel segments each")

    trunk_width = 3.0
    x1n_trunk = row_width(pair["l"], 2 * (pair["nf"] // len(PAIR_ROWS)) + 2) / 2 + 1.4 + trunk_width / 2
    gate_trunk = x1n_trunk + trunk_width + 0.5
    bleed_width = row_width(bleed["l"], bleed["nf"] + 2)
    tail_width = row_width(tail["l"], tail["nf"] // 2 + 2)
    unit_width = row_width(unit["l"], 3)
    snub_r_width = row_width(snub_r["l"], snub_r["nf"])
    snub_c_width = row_width(snub_c["l"], snub_c["nf"])
    rl_w, rf_w = rl["w"] / rl["parallel"], rf["w"] / rf["parallel"]
    slots = [("dummy", 1.0), ("rf1", rf_w), ("rl1", rl_w), ("rl2", rl_w), ("rf2", rf_w)]
    slots += [(name, w) for name, w in reversed(slots)]
    group = sum(w for _, w in slots) + (len(slots) - 1) * RES_GAP
    unit_x1 = -tail_width / 2 - 1.8
    filter_x0 = unit_x1 - unit_width - 1.5 - filter_["w"]
    snub_x0 = tail_width / 2 + 1.0
    spine = snub_x0 + snub_r_width + 1.0       # left edge of the metal4 vdd spine
    half = max(bleed_width / 2 + 0.7 + 0.41 + 0.18 + 0.6, -filter_x0 + 1.2, spine + 1.6,
               gate_trunk + trunk_width / 2 + 0.8, group / 2 + 0.7)

    # TAIL SNUBBER, TRIODE NMOS AND GATE CAPACITOR, GATES ON VDD BELOW
    y = 0.0
    gates, strips = ["vdd"] * snub_c["nf"], ["snub"] * (snub_c["nf"] + 1)
    cap = mos(d, wiring, -snub_c_width / 2, y, "n", snub_c["l"], snub_c["w"] / snub_c["nf"], gates, strips,
              ["bottom"] * len(gates))
    gates = ["vdd"] * snub_r["nf"]
    triode_strips = ["tail" if k % 2 == 0 else "snub" for k in range(snub_r["nf"] + 1)]
    triode = mos(d, wiring, snub_x0, y, "n", snub_r["l"], snub_r["w"] / snub_r["nf"], gates, triode_strips,
                 ["bottom"] * len(gates))
    g0, g1 = gate_bus(d, cap, "bottom", cap["x0"], spine + 1.0)
    d.box(NPC, cap["npc"][0], g0 - 0.04, triode["npc"][1], g1 + 0.04)
    d.stack(spine, g0, spine + 1.0, g1 + 0.6, "m1", "m4")
    taps_beside(d, cap, cap)
    snub_y = y + 3.0
    wiring.row("snub", cap["x0"], triode["x1"], snub_y, 2.0)
    band_top = cap["y1"]

    # TAIL, TWO ROWS
    tail_w = tail["w"] / tail["nf"]
    tail_fingers = tail["nf"] // 2
    gates, strips = plain_row(tail_fingers, "nb1", "vss", "tail")
    y = band_top + 1.2
    low = mos(d, wiring, -tail_width / 2, y, "n", tail["l"], tail_w, gates, strips, ["top"] * len(gates))
    high = mos(d, wiring, -tail_width / 2, y + tail_w + ROW_GAP, "n", tail["l"], tail_w, gates, strips,
               ["bottom"] * len(gates))
    n0, n1 = channel(d, low, high, True)
    taps_beside(d, low, high)
    tail_bus = 4.0
    tail_trunks = (-6.0, 0.0, 6.0)
    vss_stacks = (-9.0, -3.0, 3.0, 9.0)
    bus_y = {}
    for row in (low, high):
        for k, net in enumerate(("vss", "tail")):
            yc = row["y0"] + (k + 0.5) * tail_w / 2
            reach = (-half - 0.41, half + 0.41) if net == "vss" else (row["x0"], triode["x1"])
            wiring.row(net, reach[0], reach[1], yc, tail_bus)
            bus_y.setdefault(net, []).append(yc)

    # triode drains up to the lower tail bus
    for net, x in zip(triode_strips, triode["strips"]):
        if net == "tail":
            wiring.column("tail", x, triode["y1"] - 0.5, bus_y["tail"][0] + tail_bus / 2)

    # nb1 unit diode, its source on the lower row's vss strap
    gates, strips = plain_row(1, "nb1ref", "nb1ref", "vss")
    diode = mos(d, wiring, unit_x1 - unit_width, bus_y["vss"][0] - unit["w"] / 2, "n", unit["l"], unit["w"],
                gates, strips, ["top"] * len(gates))
    p0, p1 = diode["gate_y"]["top"]
    for x in diode["strips"][:2]:
        wiring.column("nb1ref", x, diode["y1"] - 0.5, p1)
    pad = diode["pads"]["top"][0]

    # filter to the tail gates, its top head on the gate channel
    filter_y = n0 - filter_["l"] - 1.0
    (b0, b1), (t0, t1) = res_high(d, filter_x0, filter_y, filter_["w"], filter_["l"])
    fx = filter_x0 + filter_["w"] / 2
    d.box(M1, fx - 0.125, p0, pad[2], p1)
    d.box(M1, fx - 0.125, b0, fx + 0.125, p1)
    d.box(M1, fx - 0.125, n0, low["x0"], n1)
    d.label("m1", "nb1ref", diode["strips"][0] - 0.13, p0, diode["strips"][1] + 0.13, p1)

    # INPUT PAIR, FOUR ROWS IN A B B A ORDER
    # The outer rows start with B and the inner rows with A, so both devices
    # have their centroid at the middle of the block in x and in y.
    pair_w = pair["w"] / pair["nf"]
    units = pair["nf"] // len(PAIR_ROWS)
    width = row_width(pair["l"], units * 2 + 2)
    drain, gate = {"a": "x1n", "b": "x1p"}, {"a": "inp", "b": "inn"}
    rows = []
    y = high["y1"] + BAR_GAP + BAR + 0.3 + GATE_REACH
    for first in PAIR_ROWS:
        gates, strips = unit_row(pair_pattern(units, first), gate, drain, "tail")
        rows.append(mos(d, wiring, -width / 2, y, "n", pair["l"], pair_w, gates, strips, ["both"] * len(gates)))
        y += pair_w + PAIR_GAP
    ends_x = {"inp": -gate_trunk - trunk_width / 2, "inn": gate_trunk + trunk_width / 2}
    extents = [gate_tracks(wiring, row, track_order("inp", "inn", k), ends_x) for k, row in enumerate(rows)]
    pair_top = extents[-1][1]
    taps_beside(d, rows[0], rows[-1])
    for row in rows:
        buses(wiring, row, ["x1n", "tail", "x1p"],
              {"x1n": [-x1n_trunk - trunk_width / 2], "x1p": [x1n_trunk + trunk_width / 2]})
    for x in tail_trunks:
        wiring.trunk("tail", x, low["y0"], rows[-1]["y1"], 1.6)

    # LOAD AND FEEDBACK RESISTORS, ONE MIRRORED GROUP
    ends = {"rf1": ("inp", "x1n"), "rl1": ("x1n", "vdd"), "rl2": ("x1p", "vdd"), "rf2": ("inn", "x1p")}
    lengths = {"rf1": rf["l"], "rf2": rf["l"], "rl1": rl["l"], "rl2": rl["l"], "dummy": max(rl["l"], rf["l"])}
    below = [("inp", 1.6), ("x1n", 1.6), ("x1p", 1.6), ("inn", 1.6)]
    above = [("x1n", 2.0), ("vdd", 4.0), ("x1p", 2.0)]
    head = res_head(max(rl["rows"], rf["rows"]))
    longest = max(lengths.values())
    track_y = {}
    edge = pair_top + 1.0
    for net, width in reversed(below):
        track_y[("below", net)] = (edge + width / 2, width)
        edge += width + 0.4
    body = edge + head
    edge = body + longest + head + 0.4
    for net, width in above:
        track_y[("above", net)] = (edge + width / 2, width)
        edge += width + 0.4
    res_top = edge
    x = -group / 2
    heads = {}
    for name, w in slots:
        if name == "dummy":
            d.box(POLY, x, body - head, x + w, body + longest + head)
        else:
            bottom, top = ends[name]
            sizes = rl if name.startswith("rl") else rf
            low_head, high_head = res_generic(d, wiring, x, body, w, lengths[name], bottom, top,
                                              rows=sizes["rows"], name="x" + name, arrangement="parallel")
            column = w - 0.2
            yb, wb = track_y[("below", bottom)]
            ya, wa = track_y[("above", top)]
            wiring.column(bottom, x + w / 2, yb - wb / 2, low_head[2], column)
            wiring.column(top, x + w / 2, high_head[1], ya + wa / 2, column)
            heads.setdefault(name, []).append((x, low_head, high_head))
        x += w + RES_GAP
    spans = {"inp": -gate_trunk, "x1n": -x1n_trunk, "x1p": x1n_trunk, "inn": gate_trunk, "vdd": 0}
    for (side, net), (yc, width) in track_y.items():
        reach = [c[1] for c in wiring.columns if c[0] == net and c[2] - 1e-6 <= yc <= c[4] + 1e-6]
        reach += [c[3] for c in wiring.columns if c[0] == net and c[2] - 1e-6 <= yc <= c[4] + 1e-6]
        wiring.row(net, min(reach + [spans[net] - 1.0]), max(reach + [spans[net] + 1.0]), yc, width)

    # INPUT PORTS AT THE FOOT OF THE GATE TRUNKS
    foot = extents[0][0]
    for sign, net in ((-1, "inp"), (1, "inn")):
        wiring.trunk(net, sign * gate_trunk, foot, track_y[("below", net)][0] + 0.3, trunk_width)
        d.label("m3", net, sign * gate_trunk - trunk_width / 2, foot, sign * gate_trunk + trunk_width / 2, foot + 1.0)

    # BLEEDS, TWO ROWS IN A B B A ORDER, IN ONE N-WELL
    bleed_w = bleed["w"] / bleed["nf"]
    units = bleed["nf"] // 2
    width = row_width(bleed["l"], units * 2 + 2)
    y = res_top + 2.5
    brows = []
    for first, side in (("a", "top"), ("b", "bottom")):
        gates, strips = unit_row(pair_pattern(units, first), {"a": "pb1", "b": "pb1"}, drain, "vdd")
        brows.append(mos(d, wiring, -width / 2, y, "p", bleed["l"], bleed_w, gates, strips, [side] * len(gates)))
        y += bleed_w + ROW_GAP
    p0, p1 = channel(d, brows[0], brows[1], True)
    d.label("m1", "pb1", brows[0]["x0"], p0, brows[0]["x0"] + 1.0, p1)
    nring = ring(d, brows[0]["x0"] - 0.7, brows[0]["y0"] - 0.8, brows[0]["x1"] + 0.7, brows[1]["y1"] + 0.9, "n")
    for row in brows:
        buses(wiring, row, ["x1n", "vdd", "x1p"],
              {"vdd": [nring[0], nring[2]], "x1n": [-x1n_trunk - trunk_width / 2], "x1p": [x1n_trunk + trunk_width / 2]})
    for x in (nring[0] + 0.205, nring[2] - 0.205):
        wiring.column("vdd", x, nring[1], nring[3], 0.41, draw=False)
    top = brows[1]["y1"]
    wiring.trunk("x1n", -x1n_trunk, rows[0]["y0"], top, trunk_width)
    wiring.trunk("x1p", x1n_trunk, rows[0]["y0"], top, trunk_width)
    d.label("m3", "x1n", -x1n_trunk - trunk_width / 2, top - 1.0, -x1n_trunk + trunk_width / 2, top)
    d.label("m3", "x1p", x1n_trunk - trunk_width / 2, top - 1.0, x1n_trunk + trunk_width / 2, top)

    # SUPPLY STRAPS
    # Both supplies leave on metal4: vdd along the top, from the vdd trunk, and vss over the
    # tail rows, from stacks on their vss buses. A metal4 spine takes vdd down to the snubber gates.
    vdd_trunk = 3.5
    strap_y = nring[3] + 0.6
    strap_width = 3.0
    wiring.trunk("vdd", 0, track_y[("above", "vdd")][0] - 1.5, strap_y + strap_width, vdd_trunk)
    vdd_cuts = d.stack(-vdd_trunk / 2, strap_y, vdd_trunk / 2, strap_y + strap_width, "m3", "m4")
    d.box(M4, -half, strap_y, half, strap_y + strap_width)
    d.box(M4, spine, g0, spine + 1.0, strap_y + strap_width)
    d.label("m4", "vdd", -half, strap_y, -half + 2.0, strap_y + strap_width)
    vss_cuts = {"m3": 0, "m4": 0}
    for yc in bus_y["vss"]:
        for x in vss_stacks:
            placed = d.stack(x - 1.0, yc - tail_bus / 2, x + 1.0, yc + tail_bus / 2, "m2", "m4")
            for level in placed:
                vss_cuts[level] += placed[level]
    vss_plate = (-half, low["y0"], spine - 0.4, high["y1"])
    d.box(M4, *vss_plate)
    d.label("m4", "vss", -half, low["y0"], -half + 2.0, low["y0"] + 2.0)

    # SUBSTRATE RING
    outer = ring(d, -half, -1.6, half, strap_y + strap_width + 0.6, "p")
    for x in (-half - 0.205, half + 0.205):
        wiring.column("vss", x, outer[1], outer[3], 0.41, draw=False)
    wiring.finish()

    # RATINGS
    def on_rows(layer, rows_y, height, x0=-half, x1=half):
        return sum(cuts_in(d, layer, x0, yc - height / 2, x1, yc + height / 2) for yc in rows_y)

    tail_x = (low["x0"], low["x1"])
    rated(d, "tail", "via1", cuts=on_rows(VIA1, bus_y["tail"], tail_bus, *tail_x))
    rated(d, "tail", "m2", width=2 * tail_bus)
    rated(d, "tail", "via2", cuts=on_rows(VIA2, bus_y["tail"], tail_bus, *tail_x))
    rated(d, "tail", "m3", width=1.6 * len(tail_trunks))
    pair_tail = [row["y0"] + pair_w / 2 for row in rows]
    rated(d, "tail", "via2", cuts=on_rows(VIA2, pair_tail, min(BUS, pair_w / 3 - 0.4)))
    rated(d, "tail", "m2", width=len(rows) * min(BUS, pair_w / 3 - 0.4))
    rated(d, "vss", "via1", cuts=on_rows(VIA1, bus_y["vss"], tail_bus, *tail_x))
    rated(d, "vss", "m2", width=2 * tail_bus)
    rated(d, "vss", "via2", cuts=vss_cuts["m3"])
    rated(d, "vss", "via3", cuts=vss_cuts["m4"])
    rated(d, "vss", "m4", width=vss_plate[3] - vss_plate[1])
    rated(d, "drain", "m3", width=trunk_width)
    rated(d, "drain", "m2", width=len(rows) / 2 * min(BUS, pair_w / 3 - 0.4))
    rated(d, "vdd", "m3", width=vdd_trunk)
    rated(d, "vdd", "via3", cuts=vdd_cuts["m4"])
    rated(d, "vdd", "m4", width=strap_width)
    yv, wv = track_y[("above", "vdd")]
    rated(d, "vdd", "via2", cuts=cuts_in(d, VIA2, -vdd_trunk / 2, yv - wv / 2, vdd_trunk / 2, yv + wv / 2)
          + sum(cuts_in(d, VIA2, -vdd_trunk / 2, row["y0"], vdd_trunk / 2, row["y1"]) for row in brows))
    bleed_bus = min(BUS, bleed_w / 3 - 0.4)
    rated(d, "bleed", "m2", width=len(brows) * bleed_bus)
    for name, sizes, branch in (("rl1", rl, "rl"), ("rf1", rf, "rf")):
        segments = heads[name]
        rated(d, branch, "m1", width=len(segments) * (sizes["w"] / 2 - 0.2))
        for index in (1, 2):
            span_y = [segment[index][1:3] for segment in segments]
            mcons = sum(cuts_in(d, MCON, x0, y0, x0 + sizes["w"] / 2, y1) for (x0, *_), (y0, y1) in zip(segments, span_y))
            rated(d, branch, "mcon", cuts=mcons)
        bottom, top = ends[name]
        for side, net in (("below", bottom), ("above", top)):
            yc, wt = track_y[(side, net)]
            vias = sum(cuts_in(d, VIA1, x0, yc - wt / 2, x0 + sizes["w"] / 2, yc + wt / 2) for x0, *_ in segments)
            rated(d, branch, "via1", cuts=vias)
            rated(d, branch, "m2", width=wt)

    # SERIES RESISTANCES
    # Nominal sheet and cut figures along the path that each pin's current takes.
    source_vias = on_rows(VIA1, bus_y["vss"], tail_bus, *tail_x)
    tail_source = (strap("m2", 3.0, 2 * tail_bus) + CUT_OHM["via1"] / source_vias + CUT_OHM["via2"] / vss_cuts["m3"]
                   + CUT_OHM["via3"] / vss_cuts["m4"] + strap("m4", half, high["y1"] - low["y0"]))
    d.series.append({"device": "xmt", "pin": 2, "ohm": round(tail_source, 4),
                     "what": "tail source strips to the metal4 vss strap"})
    d.series.append({"device": "xmn1ref", "pin": 2, "ohm": round(strap("m2", 4.0, tail_bus) + CUT_OHM["via1"] / 8, 4),
                     "what": "unit diode source to the tail's vss bus"})
    tail_path = strap("m3", rows[-1]["y1"] - low["y1"], 1.6 * len(tail_trunks)) + strap("m2", 3.0, BUS * len(rows))
    gate_feed = strap("m3", (rows[-1]["y1"] + rows[0]["y0"]) / 2 - foot, trunk_width)
    for device in ("xm1", "xm2"):
        d.series.append({"device": device, "pin": 2, "ohm": round(tail_path, 4),
                         "what": "pair sources to the tail drains"})
        d.series.append({"device": device, "pin": 1, "ohm": round(gate_feed, 4),
                         "what": "input port at the foot of the gate trunk to the middle of the pair"})
    pair_middle = (rows[0]["y0"] + rows[-1]["y1"]) / 2
    for name in ("rl1", "rl2", "rf1", "rf2"):
        sizes = rl if name.startswith("rl") else rf
        for pin, side, net in ((1, "below", ends[name][0]), (0, "above", ends[name][1])):
            yc, wt = track_y[(side, net)]
            paths = []
            for x0, *_ in heads[name]:
                vias = cuts_in(d, VIA1, x0, yc - wt / 2, x0 + sizes["w"] / 2, yc + wt / 2)
                paths.append(strap("m2", abs(x0 + sizes["w"] / 4 - spans[net]), wt) + CUT_OHM["via1"] / max(1, vias))
            ohm = 1 / sum(1 / path for path in paths)
            if net in ("x1n", "x1p"):
                ohm += strap("m3", abs(yc - pair_middle), trunk_width)
            elif net in ("inp", "inn"):
                ohm += strap("m3", yc - foot, trunk_width)
            else:
                ohm += strap("m3", strap_y - yc, vdd_trunk) + CUT_OHM["via3"] / vdd_cuts["m4"] + strap("m4", half, strap_width)
            d.series.append({"device": "x" + name, "pin": pin, "ohm": round(ohm, 4),
                             "what": f"{side} the group to the {net} trunk and on to the pair or port"})
    return d


# STAGE 2
def span(sign, u0, u1):
    """Left and right x of the piece from u0 to u1 out from the axis, on the side given by sign."""
    return min(sign * u0, sign * u1), max(sign * u0, sign * u1)


def stage2():
    d = Drawing("vg_stage2")
    wiring = Wiring(d)
    sizes = STAGE2
    cc, rg, rd = sizes["cc"], sizes["rg"], sizes["rd"]
    pair, rs, rt = sizes["pair"], sizes["rs"], sizes["rt"]
    bleed, rb, load = sizes["bleed"], sizes["rb"], sizes["load"]
    load_rg, load_ca = sizes["load_rg"], sizes["load_ca"]
    if rg["series"] != 2 or rs["series"] != 2 or rt["parallel"] != 2:
        raise ValueError("stage 2 draws RG and RS as two series segments and RT as two parallel ones")
    if pair["nf"] % 2 or bleed["nf"] % 2:
        raise ValueError("stage 2 devices need an even nf")
    halves = {-1: {"x1": "x1p", "g2": "g2p", "s": "sp", "out": "outn", "bs": "bsn", "gate": "gaten",
                   "pair": "xm3", "rt": "xrt1", "rd": "xrdn", "bleed": "xmb2", "rb": "xrb2", "load": "xl2"},
              1: {"x1": "x1n", "g2": "g2n", "s": "sn", "out": "outp", "bs": "bsp", "gate": "gatep",
                  "pair": "xm4", "rt": "xrt2", "rd": "xrdp", "bleed": "xmb1", "rb": "xrb1", "load": "xl1"}}

    # COUPLING CAPACITORS, GATE AND OUTPUT RESISTORS
    rg_l = rg["l"] / 2
    rd_l = rd["l"]
    rg_u = [0.8, 2.1]                 # inner and outer RG segment centres
    rd_u = (3.3, 3.3 + rd["w"])
    plate_u = rd_u[1] + 1.0
    rg_body = 2.6
    plate_top = cc["l"]
    mid_y = 4.0 - RES_HEAD - 0.25

    # RD hangs from the top of the plates so that the output straps stay short and
    # the long columns beside RG carry vrep, a common-mode node, rather than the outputs.
    rd_head = res_head(rd["rows"])
    rd_body = max(4.0, plate_top - 1.0 - rd_head - rd_l)
    d.box(RPM, -rg_u[1] - rg["w"] / 2 - 0.46, rg_body - HIGH_HEAD - 0.2, rg_u[1] + rg["w"] / 2 + 0.46, rg_body + rg_l + HIGH_HEAD + 0.2)
    for sign, net in halves.items():
        heads = {}
        for k, u in enumerate(rg_u):
            x0 = sign * u - rg["w"] / 2
            heads[k] = res_high(d, x0, rg_body, rg["w"], rg_l)
        (low0, low1), (high0, high1) = heads[0]
        d.box(M1, sign * rg_u[0] - 0.125, high0, sign * rg_u[1] + 0.125, high1)
        low0, low1 = heads[1][0]
        wiring.column(net["g2"], sign * rg_u[1], low0, low1)
        x0, x1 = span(sign, rg_u[1] - 0.3, plate_u - 0.2)
        wiring.row(net["g2"], x0, x1, (low0 + low1) / 2, 0.6)
        x0, x1 = span(sign, plate_u - 1.1, plate_u - 0.1)
        d.box(M3, x0, (low0 + low1) / 2 - 0.4, x1, (low0 + low1) / 2 + 0.4)
        wiring.trunks.append((net["g2"], x0, (low0 + low1) / 2 - 0.4, x1, (low0 + low1) / 2 + 0.4))
        x0, _ = span(sign, rd_u[0], rd_u[1])
        bottom, top = res_generic(d, wiring, x0, rd_body, rd["w"], rd_l, "vrep", net["out"], rd["rows"],
                                  "xrdp" if sign > 0 else "xrdn")
        wiring.column("vrep", x0 + rd["w"] / 2, mid_y - 0.3, bottom[2], 1.0)
        out_column = (x0 + rd["w"] / 2, top[1])
        x0, _ = span(sign, plate_u, plate_u + cc["w"])
        mim(d, x0, 0, cc["w"], cc["l"])
        d.label("m4", net["x1"], x0 + cc["w"] / 2 - 1, cc["l"] / 2 - 1, x0 + cc["w"] / 2 + 1, cc["l"] / 2 + 1)
        net["rd_column"] = out_column
    d.box(M1, -rg_u[0] - 0.125, heads[0][0][0], rg_u[0] + 0.125, heads[0][0][1])
    d.label("m1", "vg2", -0.3, heads[0][0][0], 0.3, heads[0][0][1])
    wiring.row("vrep", -rd_u[1], rd_u[1], mid_y, 0.6)
    d.label("m2", "vrep", -0.5, mid_y - 0.3, 0.5, mid_y + 0.3)

    # GROUND STRAP AND PAIR BAND TRACKS
    # Every source return meets a metal4 strap across the stage above the plates, where the
    # substrate ring joins it at both ends and the vss port sits. Its stacks keep 1.34 um
    # of metal3 clear of the plates.
    strap = (plate_top + 1.5, plate_top + 4.5)
    base = strap[1] + 0.2
    track_y = {"rsmid": base + 0.4, "out": base + 2.0, "pbl": base + 2.6}

    # INPUT PAIR, TWO ROWS IN A B B A ORDER, ONE DIFFUSION PER SOURCE NET
    pair_w = pair["w"] / pair["nf"]
    units = pair["nf"] // 2
    gate, drain, source = {"a": "g2p", "b": "g2n"}, {"a": "outn", "b": "outp"}, {"a": "sp", "b": "sn"}
    island_gap = 0.4
    rows = []
    y = track_y["pbl"] + 0.145 + TRACK_GAP + GATE_REACH
    for first in ("a", "b"):
        pattern = pair_pattern(units, first)
        islands = []
        for unit in pattern:
            if islands and islands[-1][0] == unit:
                islands[-1][1] += 1
            else:
                islands.append([unit, 1])
        widths = []
        for k, (unit, count) in enumerate(islands):
            fingers = 2 * count + (k == 0) + (k == len(islands) - 1)
            widths.append(row_width(pair["l"], fingers))
        x = -(sum(widths) + island_gap * (len(widths) - 1)) / 2
        parts = []
        for k, (unit, count) in enumerate(islands):
            gates, strips = unit_row([unit] * count, gate, drain, source[unit])
            if k:
                gates, strips = gates[1:], strips[1:]
            if k < len(islands) - 1:
                gates, strips = gates[:-1], strips[:-1]
            parts.append(mos(d, wiring, x, y, "n", pair["l"], pair_w, gates, strips, ["both"] * len(gates)))
            x += widths[k] + island_gap
        pads = {side: [pad for part in parts for pad in part["pads"][side]] for side in ("top", "bottom")}
        row = {"x0": parts[0]["x0"], "x1": parts[-1]["x1"], "y0": y, "y1": y + pair_w, "gate_y": parts[0]["gate_y"],
               "pads": pads, "npc": (parts[0]["npc"][0], parts[-1]["npc"][1])}
        d.box(NSDM, row["x0"] - IMPLANT, y - IMPLANT, row["x1"] + IMPLANT, y + pair_w + IMPLANT)
        for g0, g1 in row["gate_y"].values():
            d.box(NPC, row["npc"][0], g0 - 0.04, row["npc"][1], g1 + 0.04)
        rows.append(row)
        y += pair_w + PAIR_GAP

    # substrate taps beside the pair, in local interconnect under the gate wiring
    for sign in (-1, 1):
        x0, x1 = span(sign, rows[0]["x1"] + 0.3, rows[0]["x1"] + 0.71)
        y0, y1 = rows[0]["y0"], rows[1]["y1"]
        d.box(TAP, x0, y0, x1, y1)
        d.box(PSDM, x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
        d.box(LI, x0, y0, x1, y1)
        d.cuts(LICON, x0, y0, x1, y1, CONTACT, 0.17, 0.12)
    trunk_u = max(row["x1"] for row in rows) + 1.07
    ends_x = {"g2p": -trunk_u - 0.5, "g2n": trunk_u + 0.5}
    extents = [gate_tracks(wiring, row, track_order("g2p", "g2n", k), ends_x) for k, row in enumerate(rows)]
    pair_top = extents[-1][1]
    for sign, net in halves.items():
        x = sign * trunk_u
        wiring.trunk(net["g2"], x, plate_top - 1.0, pair_top, 1.0)
        x0, x1 = span(sign, trunk_u - 0.5, plate_u + 1.0)
        d.box(M3, x0, plate_top - 1.0, x1, plate_top + 0.2)

    # SOURCE RESISTORS BESIDE THE PAIR
    # The heads on the sources lie above the pair's buses, so that each joins the source's
    # metal4 plate through a stack. RT's lower heads reach the ground strap on metal1.
    rs_l = rs["l"] / 2
    rt_w = rt["w"] / 2
    slots_u = []
    u = trunk_u + 1.0
    for name, w in (("rs", rs["w"]), ("rt", rt_w), ("rt", rt_w), ("dummy", 1.0)):
        slots_u.append((name, u, w))
        u += w + RES_GAP
    out_trunk = u + 0.2
    for row in rows:
        row["buses"] = buses(wiring, row, ["outn", "sp", "sn", "outp"],
                             {"outn": [-out_trunk - 0.5], "outp": [out_trunk + 0.5]})
    head_y = max(y1 for row in rows for _, y1 in row["buses"].values()) + 0.2
    rt_head = res_head(rt["rows"])
    rt_body = head_y - 0.12 - rt["l"]
    plate_x = rows[0]["x1"] - 2.5
    for sign, net in halves.items():
        plate_y = []
        for row in rows:
            # source strap over the row's own bus, joined to the plate at the row's end
            s0, s1 = row["buses"][net["s"]]
            k0, k1 = s0 - 0.3, s1 + 0.3
            d.box(M3, row["x0"], k0, row["x1"], k1)
            wiring.trunks.append((net["s"], row["x0"], k0, row["x1"], k1))
            x0, x1 = span(sign, plate_x, rows[0]["x1"])
            joins = d.cuts(VIA3, x0, k0, x1, k1, 0.2, 0.2, 0.09)
            rated(d, "xs2." + net["pair"], "m3", width=k1 - k0)
            rated(d, "xs2." + net["pair"], "via3", cuts=joins)
            plate_y.append(k0)
        for name, u0, w in slots_u:
            x0, _ = span(sign, u0, u0 + w)
            xc = x0 + w / 2
            if name == "dummy":
                res_dummy(d, x0, rt_body - rt_head + RES_HEAD, w, rt["l"] + 2 * (rt_head - RES_HEAD))
                continue
            if name == "rs":
                bottom, top = res_generic(d, wiring, x0, head_y - 0.12 - rs_l, w, rs_l, "rsmid", net["s"],
                                          rs["rows"], "xrs")
                wiring.column("rsmid", xc, track_y["rsmid"] - 0.3, bottom[2], min(w, 1.0))
                rated(d, "xs2.xrs", "m1", width=min(w, 1.0))
                d.stack(x0 + 0.04, top[1], x0 + w - 0.04, top[2], "m1", "m4")
                continue
            bottom, top = res_generic(d, wiring, x0, rt_body, w, rt["l"], "vss", net["s"], rt["rows"],
                                      net["rt"], "parallel")
            # two segments share the branch
            d.box(M1, x0 + 0.04, strap[0], x0 + w - 0.04, bottom[2])
            rated(d, "xs2." + net["rt"], "m1", width=2 * (w - 0.08))
            low = d.stack(x0 + 0.04, strap[0], x0 + w - 0.04, strap[1], "m1", "m4")
            high = d.stack(x0 + 0.04, top[1], x0 + w - 0.04, top[2], "m1", "m4")
            for level, cut in (("m2", "via1"), ("m3", "via2"), ("m4", "via3")):
                rated(d, "xs2." + net["rt"], cut, cuts=2 * min(low[level], high[level]))
        x0, x1 = span(sign, plate_x, slots_u[2][1] + rt_w)
        d.box(M4, x0, min(plate_y), x1, top[2])
        rated(d, "xs2." + net["rt"], "m4", width=top[2] - min(plate_y))
    d.box(M2, -slots_u[0][1] - rs["w"] / 2 - 0.5, track_y["rsmid"] - 0.3, slots_u[0][1] + rs["w"] / 2 + 0.5, track_y["rsmid"] + 0.3)
    wiring.rows.append(("rsmid", -slots_u[0][1] - rs["w"], track_y["rsmid"] - 0.3, slots_u[0][1] + rs["w"], track_y["rsmid"] + 0.3))

    # LOADS AND BLEEDS, MIRRORED
    bleed_w = bleed["w"] / bleed["nf"]
    load_w = load["w"] / load["nf"]
    bleed_y = track_y["pbl"] + BAR_GAP + BAR - 0.08 - 0.085
    bleed_width = row_width(bleed["l"], bleed["nf"] + 2)
    load_width = row_width(load["l"], load["nf"] + 2)
    ring_u0 = out_trunk + 1.1
    bleed_u = ring_u0 + 0.41 + 0.7
    load_u = bleed_u + bleed_width + 1.0
    ring_u1 = load_u + load_width + 0.7
    load_y = bleed_y + 6.0
    split = load_y + 0.4 + (load_w - 1.2) / 2
    supply_bus = (split + 0.4, load_y + load_w - 0.1)
    if load_w < 2:
        # Narrow load fingers leave no room for two buses over the row, so the supply bus
        # runs up to 0.14 um short of the gate row's metal2.
        split = load_y + 0.38
        supply_bus = (split + 0.14, load_y + load_w + 0.04)
    outer_u = ring_u1 + 0.41 + 0.2
    half = max(plate_u + cc["w"] + 0.2, outer_u + 0.6 + max(load_rg["w"], rb["w"]) + 0.3) + 0.7
    for sign, net in halves.items():
        x0, _ = span(sign, bleed_u, bleed_u + bleed_width)
        gates, strips = plain_row(bleed["nf"], "pbl", net["bs"], net["out"])
        mb = mos(d, wiring, x0, bleed_y, "p", bleed["l"], bleed_w, gates, strips, ["bottom"] * len(gates))
        g0, g1 = gate_bus(d, mb, "bottom", mb["x0"], mb["x1"])
        wiring.columns.append(("pbl", mb["x0"], g0, mb["x1"], g1))
        x0, _ = span(sign, load_u, load_u + load_width)
        gates, strips = plain_row(load["nf"], net["gate"], "vdd", net["out"])
        ml = mos(d, wiring, x0, load_y, "p", load["l"], load_w, gates, strips, ["top"] * len(gates))
        g0, g1 = gate_bus(d, ml, "top", ml["x0"] - 0.3, ml["x1"] + 0.3)
        wiring.columns.append((net["gate"], ml["x0"] - 0.3, g0, ml["x1"] + 0.3, g1))
        top = mb["y1"] + 0.9
        x0, x1 = span(sign, ring_u0, ring_u1)
        nring = ring(d, x0, bleed_y - 0.9, x1, top, "n")
        for x in (nring[0] + 0.205, nring[2] - 0.205):
            wiring.column("vdd", x, nring[1], nring[3], 0.41, draw=False)

        # bleed and load buses
        x0, x1 = span(sign, out_trunk - 0.5, outer_u + 3.0)
        wiring.row(net["out"], x0, x1, (bleed_y + 0.4 + split) / 2, split - bleed_y - 0.4)
        x0, x1 = span(sign, load_u, ring_u1 + 0.41)
        wiring.row("vdd", x0, x1, sum(supply_bus) / 2, supply_bus[1] - supply_bus[0])
        x0, x1 = span(sign, bleed_u, outer_u + 0.3)
        wiring.row(net["bs"], x0, x1, (load_y + load_w + 1.0 + mb["y1"] - 0.4) / 2, mb["y1"] - 0.4 - load_y - load_w - 1.0)
        gate_y = ml["gate_y"]["top"]
        x0, x1 = span(sign, load_u + load_width / 2, outer_u + 2.0)
        wiring.row(net["gate"], x0, x1, sum(gate_y) / 2, gate_y[1] - gate_y[0])

        # load gate resistor and bleed source resistor, outside the well
        x0, _ = span(sign, outer_u + 0.6, outer_u + 0.6 + load_rg["w"])
        rg_body = load_y - 1.0
        (h0, h1), (t0, t1) = res_high(d, x0, rg_body, load_rg["w"], load_rg["l"])
        xc = x0 + load_rg["w"] / 2
        wiring.column(net["out"], xc, h0, h1, 1.0)
        wiring.column(net["gate"], xc, t0, sum(gate_y) / 2 + 0.15, 1.0)
        x0, _ = span(sign, outer_u + 0.6, outer_u + 0.6 + rb["w"])
        rb_head = res_head(rb["rows"])
        rb_body = load_y + max(load_w, 4.0) + 0.95 + rb_head    # clear of the load Rg head below
        if rb_body + rb["l"] + rb_head > mb["y1"] - 0.4:
            raise ValueError("RB is too long for the bleed's height beside the well")
        bottom, top_head = res_generic(d, wiring, x0, rb_body, rb["w"], rb["l"], net["bs"], "vdd", rb["rows"],
                                       net["rb"])
        low = d.stack(x0 + 0.04, bottom[1], x0 + rb["w"] - 0.04, bottom[2], "m1", "m2")
        j0, j1 = span(sign, outer_u + 0.2, outer_u + 0.7)
        d.box(M2, j0, bottom[1], j1, bottom[2])
        high = d.stack(x0 + 0.04, top_head[1], x0 + rb["w"] - 0.04, top_head[2], "m1", "m3")
        rated(d, "xs2." + net["bleed"], "via1", cuts=min(low["m2"], high["m2"]))
        rated(d, "xs2." + net["bleed"], "via2", cuts=high["m3"])
        net["rb_tab"] = (x0 + 0.04, top_head[1], x0 + rb["w"] - 0.04)
        net["rb_cuts"] = (low["m2"], high["m2"], high["m3"])
        net["bleed_bus"] = (bleed_y + 0.4, split)
        net["spine"] = span(sign, load_u, load_u + load_width) + (supply_bus[0],)

        # load capacitor over the bleed, top plate to the gate
        ca_u = bleed_u + (bleed_width - load_ca["w"]) / 2
        x0, _ = span(sign, ca_u, ca_u + load_ca["w"])
        ca_y = mb["y1"] - load_ca["l"] - 0.5
        mim(d, x0, ca_y, load_ca["w"], load_ca["l"])
        d.box(M3, x0 + 2.0, ca_y + load_ca["l"], x0 + load_ca["w"] - 2.0, nring[3] - 0.05)
        d.stack(x0 + 2.0, nring[3] - 0.41, x0 + load_ca["w"] - 2.0, nring[3], "m1", "m3")
        gx = sign * (outer_u + 1.6)
        d.stack(gx - 0.4, sum(gate_y) / 2 - 0.3, gx + 0.4, sum(gate_y) / 2 + 0.3, "m2", "m4")
        cx0, cx1 = sorted((gx, x0 + load_ca["w"] / 2))
        d.box(M4, cx0 - 0.4, sum(gate_y) / 2 - 0.4, cx1 + 0.4, sum(gate_y) / 2 + 0.4)
        d.box(M4, x0 + load_ca["w"] / 2 - 0.4, sum(gate_y) / 2 - 0.4, x0 + load_ca["w"] / 2 + 0.4, ca_y + 1.0)

        # output trunk and ports
        x = sign * out_trunk
        wiring.trunk(net["out"], x, track_y["out"] - 0.3, rows[1]["y1"], 1.0)
        x0, x1 = span(sign, net["rd_column"][0] * sign - 0.5, out_trunk + 0.5)
        wiring.row(net["out"], x0, x1, track_y["out"], 0.5)
        wiring.column(net["out"], net["rd_column"][0], net["rd_column"][1], track_y["out"] + 0.25, 1.0)
        rated(d, "xs2." + net["rd"], "m1", width=1.0)
        d.label("m3", net["out"], x - 0.5, rows[1]["y1"] - 1.0, x + 0.5, rows[1]["y1"])
        net["ring"] = nring
    left, right = halves[-1]["ring"], halves[1]["ring"]
    wiring.row("pbl", left[0], right[2], track_y["pbl"], 0.29)
    d.label("m2", "pbl", -0.5, track_y["pbl"] - 0.145, 0.5, track_y["pbl"] + 0.145)
    wiring.row("vdd", left[0], right[2], left[3] - 0.205, 0.41)

    # SUPPLY STRAP
    # A metal3 strap along the top of both n-wells takes the bleeds through RB and the loads
    # through a trunk over each load, so that no supply current runs in the tap rings.
    supply = (left[3] - 3.0, left[3])
    reach = outer_u + 0.56 + rb["w"]
    d.box(M3, -reach, supply[0], reach, supply[1])
    wiring.trunks.append(("vdd", -reach, supply[0], reach, supply[1]))
    rated(d, "xs2.vdd", "m3", width=supply[1] - supply[0])
    for sign, net in halves.items():
        x0, y0, x1 = net["rb_tab"]
        d.box(M3, x0, y0, x1, supply[1])
        s0, s1, y0 = net["spine"]
        d.box(M3, s0, y0, s1, supply[1])
        wiring.trunks.append(("vdd", s0, y0, s1, supply[1]))
        rated(d, "xs2." + net["load"], "m3", width=s1 - s0)
    d.label("m3", "vdd", -1.0, supply[0], 1.0, supply[1])

    # SUBSTRATE RING AND GROUND STRAP
    outer = ring(d, -half, -1.0, half, max(right[3], pair_top) + 0.8, "p")
    for x in (-half - 0.205, half + 0.205):
        wiring.column("vss", x, outer[1], outer[3], 0.41, draw=False)
    d.box(M4, outer[0], strap[0], outer[2], strap[1])
    rated(d, "xs2.vss", "m4", width=strap[1] - strap[0])
    for x0 in (outer[0], half):
        d.stack(x0, strap[0], x0 + 0.41, strap[1], "m1", "m4")
    d.label("m4", "vss", -1.0, strap[0], 1.0, strap[1])
    wiring.finish()

    # CUTS PLACED BY THE WIRING
    for sign, net in halves.items():
        pair_cuts = {"drain": 0, "source": 0}
        for row in rows:
            d0, d1 = row["buses"][net["out"]]
            pair_cuts["drain"] += d.count(VIA2, sign * (out_trunk - 0.5), d0, sign * (out_trunk + 0.5), d1)
            s0, s1 = row["buses"][net["s"]]
            pair_cuts["source"] += d.count(VIA2, row["x0"], s0, row["x1"], s1)
            rated(d, "xs2." + net["pair"], "m2", width=d1 - d0)
        rated(d, "xs2." + net["pair"], "via2", cuts=pair_cuts["drain"])
        rated(d, "xs2." + net["pair"], "via2", cuts=pair_cuts["source"])
        rated(d, "xs2." + net["pair"], "m3", width=1.0)    # output trunk
        b0, b1 = net["bleed_bus"]
        rated(d, "xs2." + net["bleed"], "via2", cuts=d.count(VIA2, sign * (out_trunk - 0.5), b0, sign * (out_trunk + 0.5), b1))
        rated(d, "xs2." + net["bleed"], "m2", width=b1 - b0)
        s0, s1, y0 = net["spine"]
        rated(d, "xs2." + net["load"], "via2", cuts=d.count(VIA2, s0, y0, s1, supply_bus[1]))
        rated(d, "xs2." + net["load"], "m2", width=supply_bus[1] - y0)

        # SERIES RECORDS
        # Lumped at the nominal sheet and cut resistances. A source strap takes its current
        # evenly along the row, so it counts a third of its length.
        row_ohm = 1 / (1 / (SHEET["m3"] * (rows[0]["x1"] - rows[0]["x0"]) / 3 / (BUS + 0.6))
                       + 1 / (SHEET["m2"] * (rows[0]["x1"] - rows[0]["x0"]) / 3 / BUS))
        joins = d.count(VIA3, sign * plate_x, rows[0]["y0"], sign * rows[0]["x1"], rows[1]["y1"])
        plate_ohm = SHEET["m4"] * (slots_u[2][1] + rt_w - plate_x) / (rows[1]["y1"] - rows[0]["y0"])
        source_ohm = row_ohm / 2 + CUT_OHM["via2"] / pair_cuts["source"] + CUT_OHM["via3"] / joins + plate_ohm
        d.series.append({"device": net["pair"], "pin": 2, "ohm": round(source_ohm, 4),
                         "what": "pair sources to the source plate through the row straps"})
        x0, _ = span(sign, slots_u[1][1], slots_u[1][1] + rt_w)
        head = d.count(MCON, x0, head_y, x0 + rt_w, head_y + 3.0)
        stack = sum(CUT_OHM[cut] / d.count(layer, x0, head_y, x0 + rt_w, head_y + 3.0)
                    for cut, layer in (("via1", VIA1), ("via2", VIA2), ("via3", VIA3)))
        d.series.append({"device": net["rt"], "pin": 0, "ohm": round((CUT_OHM["mcon"] / head + stack) / 2, 4),
                         "what": "source plate to RT's upper heads"})
        foot = d.count(MCON, x0, rt_body - rt_head, x0 + rt_w, rt_body)
        stack = sum(CUT_OHM[cut] / d.count(layer, x0, strap[0], x0 + rt_w, strap[1])
                    for cut, layer in (("via1", VIA1), ("via2", VIA2), ("via3", VIA3)))
        column = SHEET["m1"] * (rt_body - rt_head - strap[0]) / (rt_w - 0.08)
        along = SHEET["m4"] * (slots_u[1][1] + rt_w / 2) / (strap[1] - strap[0])
        d.series.append({"device": net["rt"], "pin": 1, "ohm": round((CUT_OHM["mcon"] / foot + stack + column) / 2 + along, 4),
                         "what": "RT's lower heads to the vss label at the middle of the ground strap"})
        low, high, vias = net["rb_cuts"]
        tab = SHEET["m3"] * (supply[1] - net["rb_tab"][1]) / (rb["w"] - 0.08)
        strap_ohm = SHEET["m3"] * (outer_u + rb["w"] / 2) / (supply[1] - supply[0])
        d.series.append({"device": net["rb"], "pin": 0, "ohm": round(CUT_OHM["via1"] / high + CUT_OHM["via2"] / vias + tab + strap_ohm, 4),
                         "what": "RB's upper head to the vdd label at the middle of the supply strap"})
        d.series.append({"device": net["rb"], "pin": 1, "ohm": round(CUT_OHM["via1"] / low, 4),
                         "what": "RB's lower head to the bleed source bus"})
        finger = SHEET["poly"] * pair_w / pair["l"] / 12
        d.series.append({"device": net["pair"], "pin": 1, "ohm": round(finger / pair["nf"], 4),
                         "what": "gate poly of every finger, fed from both ends"})
    return d


def main():
    folder = pathlib.Path("build/gds")
    folder.mkdir(parents=True, exist_ok=True)
    for build in (stage1, stage2):
        drawing = build()
        library = gdstk.Library(unit=1e-6, precision=5e-9)
        library.add(drawing.cell)
        library.write_gds(folder / f"{drawing.cell.name}.gds")
        heads = {name: dict(record, factor=round(head_factor(record), 6)) for name, record in drawing.heads.items()}
        parasitics = {"heads": heads, "series": drawing.series,
                      "rated": [dict(zip(("branch", "level", "drawn", "need_ma", "rating_ma"), item))
                                for item in drawing.rated]}
        (folder / f"{drawing.cell.name}.parasitics.json").write_text(json.dumps(parasitics, indent=1) + "\n")
        x0, y0, x1, y1 = drawing.bounds()
        print(f"{drawing.cell.name}: {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")


if __name__ == "__main__":
    main()
