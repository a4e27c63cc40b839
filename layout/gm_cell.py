import os
import sys

import pya

sys.path.insert(0, "layout")
from drawing import Drawing

# DEVICE SIZES (um); they must match circuit/gm_cell.spice
INPUT = (10.0, 0.13, 2)         # XM1a..x and XM2a..x: w, l, ng
INPUT_PATTERN = "ABBA" * 12     # one row, A = XM1 (inp), B = XM2 (inn): mirror-symmetric, so both centroids meet
TAIL = (150.0, 4.0, 15)         # XM3, XM4
TAIL_SEGMENT = 3                # fingers a segment: five segments a device, in two rows
LOAD = (450.0, 1.67, 45)        # XM10, XM11 and XM20
LOAD_SEGMENT = 5                # fingers a segment of XM10 and XM11: nine a device, in two rows
EXTRA_SEGMENT = 9               # fingers a segment of XM20: five in one row

# LAYERS
L = {name: (num, dt) for name, num, dt in [
    ("Activ", 1, 0), ("GatPoly", 5, 0), ("Cont", 6, 0), ("NWell", 31, 0),
    ("Metal1", 8, 0), ("Via1", 19, 0), ("Metal2", 10, 0), ("Via2", 29, 0), ("Metal3", 30, 0),
    ("Via3", 49, 0), ("Metal4", 50, 0), ("Via4", 66, 0), ("Metal5", 67, 0),
    ("TopVia1", 125, 0), ("TopMetal1", 126, 0)]}
TEXT = {"Metal1": (8, 25), "Metal3": (30, 25), "Metal4": (50, 25)}

# ROUTING
TRACK = 0.3             # Metal3 tracks and Metal4 columns
STUB = 0.26             # Metal2 from a pin to its track; fits between strips at 0.51 um
PITCH = 0.8             # track pitch in a channel
MARGIN = 0.5            # from a row's last shape to the first track slot
STRIPE_SLOT = 2.0       # a tap stripe (1 um of Activ) in the middle of a channel
COLUMN_GAP = 0.9        # between Metal4 columns that overlap in y
POWER_W = 1.0           # Metal4 width of the vdd and vss columns
GAP = 0.7               # between items in a row; PMOS pSD edges 0.34 um apart
WELL_GAP = 1.5          # around an isolbox or a separate n-well

drawing = Drawing("gm_cell", L, TEXT)
ly, top = drawing.ly, drawing.top
box, label, pcell = drawing.box, drawing.label, drawing.pcell


def shapes_of(cell, layer):
    return sorted((p.bbox().to_dtype(ly.dbu) for p in pya.Region(cell.begin_shapes_rec(ly.layer(*L[layer]))).merged().each()),
                  key=lambda b: (b.left, b.bottom))


def cut(layer, x, y, size=0.19):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]


def via(x, y, lower, upper, n=1):
    """A stack of vias centred at (x, y) from metal lower to metal upper, n x n cuts on each level."""
    for i in range(METALS.index(lower), METALS.index(upper)):
        size, space = {"TopVia1": (0.42, 0.42)}.get(VIAS[i], (0.19, 0.22))
        span = n * size + (n - 1) * space
        for ix in range(n):
            for iy in range(n):
                cut(VIAS[i], x - span / 2 + size / 2 + ix * (size + space), y - span / 2 + size / 2 + iy * (size + space), size)
        for metal in (METALS[i], METALS[i + 1]):
            enc = {"Metal5": 0.1 if VIAS[i] == "TopVia1" else 0.06, "TopMetal1": 0.5}.get(metal, 0.06)
            half = max(span / 2 + enc, {"TopMetal1": 0.82}.get(metal, 0.2))
            box(metal, x - half, y - half, x + half, y + half)


# ITEMS
# An item is drawn in row coordinates: x to the right, u from the gate-side edge of its active
# toward its gate. A row with s = +1 has its gates above the active, s = -1 below.
class Item:
    def __init__(self, x1, x2, u1, u2):
        self.x1, self.x2, self.u1, self.u2 = x1, x2, u1, u2
        self.cells, self.boxes, self.pins = [], [], []
        self.at = None                  # fixed x in its row, or None to be placed in turn
        self.gap = GAP                  # to the item before it
        self.flip = 1                   # -1 turns it over about the middle of its active
        self.middle = (u1 + u2) / 2

    def cell(self, cell, dx, du, rot=0):
        self.cells.append((cell, dx, du, rot))

    def box(self, layer, x1, u1, x2, u2):
        self.boxes.append((layer, x1, u1, x2, u2))

    def pin(self, x, u, net, side):
        """A Via1 at (x, u), to be wired toward the gate channel (side +1) or the other one (-1)."""
        self.pins.append((x, u, net, side))


def gate_bar(it, polys, gate):
    c0, c1 = polys[0].center().x, polys[-1].center().x
    it.box("GatPoly", min(polys[0].left, c0 - 0.15), 0.12, max(polys[-1].right, c1 + 0.15), 0.60)
    for p in polys:
        it.box("Cont", p.center().x - 0.08, 0.33, p.center().x + 0.08, 0.49)
    it.box("Metal1", c0 - 0.15, 0.25, c1 + 0.15, 0.63)
    it.pin(c0, 0.44, gate, +1)


def mos(kind, w, l, ng, gate, nets, dx=0.0):
    """A transistor; nets name its strips from the left, and the strip ends face the other channel."""
    cell = pcell(kind, w="%gu" % w, l="%gu" % l, ng=ng)
    finger = round(w / ng, 3)
    act = shapes_of(cell, "Activ")[0]
    it = Item(dx + act.left, dx + act.right, -finger - 0.4, 0.63)
    it.middle = -finger / 2
    it.cell(cell, dx, -finger)
    gate_bar(it, [p.moved(dx, 0) for p in shapes_of(cell, "GatPoly")], gate)
    strips = shapes_of(cell, "Metal1")
    assert len(strips) == len(nets) == ng + 1, (kind, w, ng, nets)
    for b, net in zip(strips, nets):
        cx = dx + b.center().x
        it.box("Metal1", cx - 0.125, -finger, cx + 0.125, -finger - 0.4)
        it.pin(cx, -finger - 0.2, net, -1)
    return it


def merge(items):
    """One item from several drawn in the same coordinates."""
    it = Item(min(i.x1 for i in items), max(i.x2 for i in items), min(i.u1 for i in items), max(i.u2 for i in items))
    for i in items:
        it.cells += i.cells
        it.boxes += i.boxes
        it.pins += i.pins
    return it


def isolated_nmos(w, l, ng, gate, nets):
    """An NMOS with its bulk on its outer strips, in an isolbox whose ring is tied to vdd."""
    finger = w / ng
    tap_w = 0.62
    x_mos = 0.6 + tap_w + 0.5
    device = mos("nmos", w, l, ng, gate, nets, dx=x_mos)
    inner_x, inner_u = round(device.x2 + 0.649, 1), (-finger - 1.0, 1.0)
    inner_h = round(inner_u[1] - inner_u[0], 1)
    ring = pcell("isolbox", l="%gu" % round(inner_x + 2.1, 2), w="%gu" % round(inner_h + 2.1, 2), cont_ring="O")
    tap = pcell("ptap1", w="%gu" % tap_w, l="%gu" % finger)
    it = merge([device])
    it.x1, it.x2, it.u1, it.u2 = -1.05, inner_x + 1.05, inner_u[1] - inner_h - 1.05, inner_u[1] + 1.05
    it.cell(ring, 0, inner_u[1] - inner_h)
    it.cell(tap, 0.6, -finger)
    # bulk: the tap's Metal1 joined to the first (source) strip
    it.box("Metal1", 0.6 + 0.23, -finger, x_mos + 0.23, 0)
    # ring, to vdd
    it.pin(0.6 + tap_w / 2, inner_u[1] - inner_h - 0.54, "vdd", -1)
    return it


def nwell_pair(w, l, first, second):
    """Two PMOS (gate, [left strip, right strip]) in their own n-well, with its tap between them
    on the strips next to it."""
    tap_w = 1.0
    finger = w
    a = mos("pmos", w, l, 1, first[0], first[1], dx=0.5)
    x_tap = a.x2 + 0.5
    b = mos("pmos", w, l, 1, second[0], second[1], dx=x_tap + tap_w + 0.5)
    it = merge([a, b])
    it.x1, it.x2, it.u1 = 0.0, b.x2 + 0.5, -finger - 0.5
    it.cell(pcell("ntap1", w="%gu" % tap_w, l="%gu" % finger), x_tap, -finger)
    it.box("Metal1", a.x2 - 0.23, -finger, b.x1 + 0.23, 0)
    it.box("NWell", it.x1, -finger - 0.5, it.x2, 0.5)
    return it


def resistor(l, top_net, bottom_net):
    """A straight rppd (w 1 um) standing in its row, its top end at the gate-side edge."""
    cell = pcell("rppd", w="1u", l="%gu" % l)
    it = Item(-0.2, 1.2, -l - 0.61, 0.61)
    it.cell(cell, 0, -l)
    it.pin(0.5, 0.28, top_net, +1)
    it.pin(0.5, -l - 0.28, bottom_net, -1)
    return it


def resistor_pair(l, upper, lower, offset, u0):
    """Two straight rppd (w 1 um) lying along the row above its gates, both ends wired toward
    the gate channel. The lower one is offset to the right, so that its wires pass over the
    upper one's body and not its ends."""
    cell = pcell("rppd", w="1u", l="%gu" % l)
    it = Item(0.0, l + 1.22 + offset, u0 - 0.2, u0 + 3.2)
    for dx, du, (left, right) in ((0.0, u0 + 2.0, upper), (offset, u0, lower)):
        x_right = dx + l + 0.61         # the rotated cell's origin: its body runs from there to the left
        it.cell(cell, x_right, du, rot=90)
        it.pin(x_right - l - 0.28, du + 0.5, left, +1)
        it.pin(x_right + 0.28, du + 0.5, right, +1)
    return it


# ROWS
# top to bottom; each row is (s, items). Matched devices are split into segments that
# alternate along the row and between rows.
def segments(device, pattern, kind, total, fingers, gate, nets):
    """Segments of two devices A and B in the order of pattern; nets(name) lists a segment's strips."""
    w, l, _ = total
    return [mos(kind, w * fingers / total[2], l, fingers, gate[c], nets(device[c], fingers)) for c in pattern]


def alternate(first, second, n):
    return [first if i % 2 == 0 else second for i in range(n)]


LOADS = {"A": "u1", "B": "u2"}
TAILS = {"A": "s1", "B": "s2"}
rows = [
    (+1, segments(LOADS, "ABABABABA", "pmos", LOAD, LOAD_SEGMENT, {"A": "vbp", "B": "vbp"},
                  lambda d, n: alternate("vdd", d, n + 1))),
    (-1, segments(LOADS, "BABABABAB", "pmos", LOAD, LOAD_SEGMENT, {"A": "vbp", "B": "vbp"},
                  lambda d, n: alternate("vdd", d, n + 1))),
    (+1, segments({"A": "et"}, "AAAAA", "pmos", LOAD, EXTRA_SEGMENT, {"A": "vbp"},
                  lambda d, n: alternate("vdd", d, n + 1))),
    (-1, [mos("pmos", 120, 0.3, 12, "vcp", alternate("u1", "outn", 13)),
          mos("pmos", 120, 0.3, 12, "vcp", alternate("u2", "outp", 13)),
          mos("pmos", 34, 1.67, 4, "vbp", alternate("vdd", "x", 5))]),
    (+1, [mos("nmos", 60, 0.3, 6, "vcn", alternate("d1", "outn", 7)),
          mos("nmos", 60, 0.3, 6, "vcn", alternate("d2", "outp", 7)),
          isolated_nmos(20, 0.5, 2, "cmp", ["f1", "vdd", "f1"]),
          isolated_nmos(20, 0.5, 2, "cmn", ["f2", "vdd", "f2"]),
          isolated_nmos(20, 0.5, 2, "vcmo", ["fr", "vdd", "fr"]),
          mos("nmos", 20, 2, 2, "vbn", ["vss", "f1", "vss"]),
          mos("nmos", 20, 2, 2, "vbn", ["vss", "f2", "vss"]),
          mos("nmos", 20, 2, 2, "vbn", ["vss", "fr", "vss"]),
          mos("nmos", 4, 0.5, 1, "e1", ["e1", "vss"]),
          mos("nmos", 4, 0.5, 1, "e1", ["vss", "x"]),
          mos("nmos", 2.5, 0.13, 1, "x", ["x", "vss"]),
          nwell_pair(10, 0.3, ("avg", ["e1", "et"]), ("fr", ["et", "x"])),
          resistor_pair(77, ("f1", "avg"), ("f2", "avg"), 2.0, 2.8)]),
    (-1, [mos("nmos", *INPUT, {"A": "inp", "B": "inn"}[c], {"A": ["s1", "d1", "s1"], "B": ["s2", "d2", "s2"]}[c])
          for c in INPUT_PATTERN]),
    (+1, segments(TAILS, "ABABA", "nmos", TAIL, TAIL_SEGMENT, {"A": "vtn", "B": "vtn"},
                  lambda d, n: alternate("vss", d, n + 1))
     + [resistor(9.3, "s1", "mid"), resistor(9.3, "s2", "mid"),
        mos("nmos", 10, 0.13, 1, "x", ["vss", "mid"])]),
    (-1, segments(TAILS, "BABAB", "nmos", TAIL, TAIL_SEGMENT, {"A": "vtn", "B": "vtn"},
                  lambda d, n: alternate("vss", d, n + 1))),
]
PMOS_ROWS, N_ROW, INPUT_ROW = 4, 4, 5

# XM1 turned over against XM2, so that each side's drain, source and gate tracks lie at the
# same distances from the row, XM2's above it and XM1's below
for it, c in zip(rows[INPUT_ROW][1], INPUT_PATTERN):
    it.flip = -1 if c == "A" else 1

# the resistor pair lies over the CMFB part of the cascode row, with its avg ends by XM18's gate
rows[N_ROW][1][-1].at = 13.0
# isolboxes and the separate n-well keep their distance
for it in rows[N_ROW][1]:
    if any(c[0].name.startswith(("isolbox", "ntap1")) for c in it.cells):
        it.gap = WELL_GAP

# CHANNELS
# channel i lies above row i. Each has the tracks of the row above (nearest that row first), a
# tap stripe, then the tracks of the row below, so that no wire from one row crosses a wire
# from the other. A net on both sides has two tracks joined by a Metal4 column.
STRIPES = ["vdd", "vdd", "vdd", "vdd", "vss", "vss", "vss", "vss", "vss"]
ORDER = {
    (3, -1): ["outn", "outp", "u1", "u2", "x"],
    (4, +1): ["vcp", "vbp"],
    (4, -1): ["vcn", "vbn", "vcmo", "cmp", "cmn", "fr", "e1", "x", "avg", "f1", "f2"],
    (5, +1): ["outp", "outn", "d1", "d2", "vdd", "f1", "f2", "fr", "e1", "x", "et"],
    (5, -1): ["inp", "s2", "d2"],
    (6, +1): ["inn", "s1", "d1"],
    (7, +1): ["s1", "s2", "mid"],     # the tail rows take s1 and s2 nearest in turn
    (7, -1): ["s2", "s1"],
}

# Trim tracks, in pairs at the least Metal3 spacing, between a channel side's tracks and the stripe:
# (channel, side): [(net, net, length from the left edge)]. Each PMOS cascode couples its drain
# (a Gm output) to its source (u1 or u2). When the equaliser shorts the outputs, that coupling
# kicks u1 and u2 apart, and they settle into the opening pair (carry_previous_window). Each
# output therefore runs beside the other side's u node for as long as it takes to cancel that.
# The lengths are trimmed on the extracted netlist; retrim after any change to the PMOS rows.
TRIM = {(3, -1): [("outp", "u1", 48.6), ("u2", "outn", 47.9)]}
TRIM_PITCH = 0.51

# place the rows along x
for s, items in rows:
    x, last_gap = None, 0.0
    for it in items:
        if it.at is not None:
            continue
        it.at = -it.x1 if x is None else x + max(it.gap, last_gap) - it.x1
        x, last_gap = it.at + it.x2, it.gap

# pins by channel and side: (x, y from the row's edge, net, direction in y, row)
channels = [{+1: [], -1: []} for _ in range(len(rows) + 1)]
for i, (s, items) in enumerate(rows):
    for it in items:
        it.s, it.dy = s * it.flip, (2 * s * it.middle if it.flip < 0 else 0.0)
        for x, u, net, side in it.pins:
            k = i if it.s * side > 0 else i + 1      # the channel above or below the row
            channels[k][-1 if k == i else +1].append((it.at + x, it.dy + it.s * u, net, it.s * side, i))


def nets_of(k, side):
    order = list(ORDER.get((k, side), []))
    for p in channels[k][side]:
        if p[2] not in order and p[2] != STRIPES[k]:
            order.append(p[2])
    return [n for n in order if any(p[2] == n for p in channels[k][side])]


def channel_slots(k):
    """Slot centres from the channel's top, and its height."""
    slots, y = {}, MARGIN
    for net in nets_of(k, +1):
        slots[+1, net] = y + PITCH / 2
        y += PITCH
    slots["stripe"] = y + STRIPE_SLOT / 2
    y += STRIPE_SLOT
    for i, pair in enumerate(TRIM.get((k, -1), [])):
        for j, net in enumerate(pair[:2]):
            slots["trim", i, j] = y + PITCH / 2 + j * TRIM_PITCH
        y += PITCH + TRIM_PITCH
    if (k, -1) in TRIM:
        y += PITCH
    for net in reversed(nets_of(k, -1)):
        slots[-1, net] = y + PITCH / 2
        y += PITCH
    return slots, y + MARGIN


# STACK
# from the bottom up: channel, row, channel, ...
y_edge, channel_top = [0.0] * len(rows), [0.0] * (len(rows) + 1)
y = 0.0
for k in range(len(rows), -1, -1):
    y += channel_slots(k)[1]
    channel_top[k] = y
    if k == 0:
        break
    items = rows[k - 1][1]
    low = min(it.dy + min(it.s * it.u1, it.s * it.u2) for it in items)
    high = max(it.dy + max(it.s * it.u1, it.s * it.u2) for it in items)
    y_edge[k - 1] = y - low
    y += high - low

# DRAW THE ROWS
for (_, items), ye in zip(rows, y_edge):
    for it in items:
        for cell, dx, du, rot in it.cells:
            top.insert(pya.DCellInstArray(cell.cell_index(), pya.DCplxTrans(1, rot, it.s < 0, it.at + dx, ye + it.dy + it.s * du)))
        for layer, x1, u1, x2, u2 in it.boxes:
            box(layer, it.at + x1, ye + it.dy + it.s * u1, it.at + x2, ye + it.dy + it.s * u2)

# EDGES
# tap stripes from X_LEFT; the vss and vdd columns beside the rows' left end
X_LEFT = -6.0
X_RIGHT = max(it.at + it.x2 for _, items in rows for it in items) + 1.0
X_VSS, X_VDD = X_LEFT + 1.5, X_LEFT + 3.5

# WIRES TO THE TRACKS
# a net's tracks: net -> list of [y, x1, x2, layer]
copies = {}
stripe_y = {}
for k, sides in enumerate(channels):
    slots, _ = channel_slots(k)
    yt = channel_top[k]
    stripe_y[k] = yt - slots["stripe"]
    for side, pins in sides.items():
        for x, dy, net, d, i in pins:
            yp = y_edge[i] + dy
            cut("Via1", x, yp)
            if net == STRIPES[k]:
                target = stripe_y[k]
                cut("Via1", x, target)
            else:
                target = yt - slots[side, net]
                cut("Via2", x, target)
            box("Metal2", x - STUB / 2, yp - d * 0.15, x + STUB / 2, target + d * 0.15)
        for net in nets_of(k, side):
            xs = [p[0] for p in pins if p[2] == net]
            copies.setdefault(net, []).append([yt - slots[side, net], min(xs), max(xs), "Metal3"])
    for i, pair in enumerate(TRIM.get((k, -1), [])):
        for j, net in enumerate(pair[:2]):
            copies[net].append([yt - slots["trim", i, j], 0.0, pair[2], "Metal3"])
    kind = "ntap1" if STRIPES[k] == "vdd" else "ptap1"
    stripe = pcell(kind, w="%gu" % round(X_RIGHT - X_LEFT, 2), l="1u")
    top.insert(pya.DCellInstArray(stripe.cell_index(), pya.DTrans(pya.DVector(X_LEFT, stripe_y[k] - 0.5))))
    copies.setdefault(STRIPES[k], []).append([stripe_y[k], X_LEFT, X_RIGHT, "Metal1"])

# n-well of the PMOS rows, down to the last PMOS row's active
box("NWell", X_LEFT - 0.3, y_edge[PMOS_ROWS - 1] - 0.31, X_RIGHT + 0.3, channel_top[0])

# CHECK: no two pins of a channel side wired closer than Metal2 allows
for k, sides in enumerate(channels):
    for side, pins in sides.items():
        ordered = sorted(pins)
        for a, b in zip(ordered, ordered[1:]):
            assert b[0] - a[0] >= STUB + 0.21 or a[2] == b[2], ("pins too close", k, side, a, b)

# NEUTRALISATION CAPACITORS
# over the ends of the input row, each plate on its drain net, its top plate on the far input;
# joined to their tracks by Metal4 stubs
stubs = []
cap = pcell("cmim", w="7.3u", l="7.3u")
x_in1 = min(it.at + it.x1 for it in rows[INPUT_ROW][1])
x_in2 = max(it.at + it.x2 for it in rows[INPUT_ROW][1])
for x0, bottom, top_net, d in ((x_in1 + 1.0, "d1", "inn", -1), (x_in2 - 8.3, "d2", "inp", +1)):
    y0 = y_edge[INPUT_ROW] + 2.5 + d * 3.0 - 3.65        # the MIM's lower edge
    top.insert(pya.DCellInstArray(cap.cell_index(), pya.DTrans(pya.DVector(x0, y0))))
    xb, yb = x0 + 1.5, y0 + 3.65 + d * 2.6
    via(xb, yb, "Metal4", "Metal5", n=2)
    stubs.append((bottom, xb, yb))
    # top plate: a tab of TopMetal1 off the MIM's outer edge, down to Metal4
    xt, yt = x0 + 5.3, y0 + 3.65 + d * 6.05
    box("TopMetal1", xt - 1.15, yt, xt + 1.15, y0 + 3.65 + d * 2.65)
    via(xt, yt, "Metal4", "TopMetal1", n=2)
    stubs.append((top_net, xt, yt))

# COLUMNS
# Metal4, one a net that has more than one track; the vdd and vss columns at the left edge
columns = []        # (x, y1, y2, net)


def free(x, y1, y2, gap):
    return all(abs(x - cx) >= gap or y2 + 0.5 < cy1 or y1 - 0.5 > cy2 for cx, cy1, cy2, _ in columns)


for net, x, y in stubs:
    near = min(copies[net], key=lambda c: abs(c[0] - y))
    near[1], near[2] = min(near[1], x), max(near[2], x)
    box("Metal4", x - TRACK / 2, min(y, near[0]) - 0.2, x + TRACK / 2, max(y, near[0]) + 0.2)
    cut("Via3", x, near[0])
    columns.append((x, min(y, near[0]), max(y, near[0]), net))

for net in sorted(copies, key=lambda n: (n not in ("vdd", "vss"), -len(copies[n]), n)):
    tracks = copies[net]
    if net in ("vdd", "vss"):
        x = X_VDD if net == "vdd" else X_VSS
        y1, y2 = min(t[0] for t in tracks), max(t[0] for t in tracks)
        box("Metal4", x - POWER_W / 2, y1 - 0.7, x + POWER_W / 2, y2 + 0.7)
        for t in tracks:
            if t[3] == "Metal1":
                via(x, t[0], "Metal1", "Metal4", n=2)
            else:
                t[1] = min(t[1], x)
                cut("Via3", x, t[0])
        columns.append((x, y1, y2, net))
        continue
    if len(tracks) < 2:
        continue
    y1, y2 = min(t[0] for t in tracks), max(t[0] for t in tracks)
    lo, hi = max(t[1] for t in tracks), min(t[2] for t in tracks)
    xs = sorted(p[0] for side in channels for pins in side.values() for p in pins if p[2] == net)
    want = min(max(xs[len(xs) // 2], lo), hi) if lo <= hi else xs[len(xs) // 2]
    x = next(want + d for step in range(200) for d in (step * 0.1, -step * 0.1)
             if free(want + d, y1, y2, COLUMN_GAP) and X_VDD + 1.5 < want + d)
    x = round(x, 2)
    box("Metal4", x - TRACK / 2, y1 - 0.2, x + TRACK / 2, y2 + 0.2)
    for t in tracks:
        t[1], t[2] = min(t[1], x), max(t[2], x)
        cut("Via3", x, t[0])
    columns.append((x, y1, y2, net))

# TRACKS
for net, tracks in copies.items():
    for y, x1, x2, layer in tracks:
        if layer == "Metal3":
            box("Metal3", x1 - 0.2, y - TRACK / 2, max(x2 + 0.2, x1 + 0.4), y + TRACK / 2)

# PORTS
# on a Metal3 track of each net; the supplies on their Metal4 columns. vr reaches no device in
# the schematic, so it is a stub of Metal3 of its own.
PORTS = ["inp", "inn", "outp", "outn", "vcmo", "vbn", "vtn", "vbp", "vcp", "vcn", "cmp", "cmn", "d1", "d2"]
for net in PORTS:
    y, x1, x2, _ = min((t for t in copies[net] if t[3] == "Metal3"), key=lambda t: t[1])
    label("Metal3", net, x1 - 0.1, y)
label("Metal4", "vdd", X_VDD, channel_top[0] - 1.0)
label("Metal4", "vss", X_VSS, stripe_y[len(rows)])
y_vr = channel_top[len(rows)] - MARGIN - PITCH / 2
assert all(abs(t[0] - y_vr) > TRACK or t[2] < X_RIGHT - 3.6 for tracks in copies.values() for t in tracks)
box("Metal3", X_RIGHT - 3.0, y_vr - TRACK / 2, X_RIGHT - 1.0, y_vr + TRACK / 2)
label("Metal3", "vr", X_RIGHT - 2.0, y_vr)

out = os.path.join("build", "gds", "gm_cell.gds")
os.makedirs(os.path.dirname(out), exist_ok=True)
ly.write(out)
print("wrote %s: %.1f x %.1f um" % (out, top.dbbox().width(), top.dbbox().height()))
