import os
import sys

import pya

sys.path.insert(0, "layout")
from drawing import Drawing

# DEVICE SIZES (um); they must match circuit/cap_pair.spice
CAP_UNIT = 10.5         # side of one MIM unit; six in parallel are 1.0 pF
CAP_UNITS = 6           # units per capacitor
# switches: name, kind, total w, l, fingers, gate, nets of the strips from the left
# (a strip of the first net, then of the second, alternating)
NMOS = [
    ("M1", 4.0, 0.3, 1, "w", ("gp", "tp")),
    ("M11", 4.0, 0.3, 1, "h", ("op", "tp")),
    ("M7", 0.5, 1.0, 1, "r", ("vcmo", "tp")),
    ("M5", 14.0, 0.3, 2, "r", ("tp", "tn")),
    ("M9", 0.5, 1.0, 1, "r", ("tn", "vcmo")),
    ("M13", 4.0, 0.3, 1, "h", ("tn", "on")),
    ("M3", 4.0, 0.3, 1, "w", ("tn", "gn")),
]
PMOS = [
    ("M2", 8.0, 0.3, 2, "wb", ("tp", "gp")),
    ("M12", 8.0, 0.3, 2, "hb", ("op", "tp")),
    ("M8", 1.0, 1.0, 1, "rb", ("vcmo", "tp")),
    ("M6", 42.0, 0.3, 5, "rb", ("tp", "tn")),
    ("M10", 1.0, 1.0, 1, "rb", ("tn", "vcmo")),
    ("M14", 8.0, 0.3, 2, "hb", ("on", "tn")),
    ("M4", 8.0, 0.3, 2, "wb", ("tn", "gn")),
]

# ARRAY
PLATE_GAP = 3.0         # between top plates along a row (TopMetal1 space 1.64)
CHANNEL = 8.0           # between top plates across a channel that holds one TopMetal1 bus, 3 um from each side
STUB_W = 4.0            # a unit's plate down or up to its bus
PATTERN = ["ABBA", "BAAB", "ABBA"]  # inner rows, bottom to top: both centroids at the array's centre
COLS, ROWS = len(PATTERN[0]) + 2, len(PATTERN) + 2
assert all(row.count("A") * 2 == len(row) for row in PATTERN) and sum(row.count("A") for row in PATTERN) == CAP_UNITS
PLATE_NET = {"A": "tp", "B": "tn"}

# ROUTING
TRACK = 0.3             # Metal2/3/4 wire width
TRACK_PITCH = 0.8
# Source/drain tracks, nearest the devices first. Each buffer gate runs beside the other side's
# plate and a vss shield, and each plate beside the other side's Gm output, so that the plates' ramp
# in the window and the Gm outputs' ramp in the hold couple in as common mode (see TRIM).
SHIELD = "vss"
SD_NETS = ["gp", "tn", "op", SHIELD, "on", "tp", "gn", SHIELD, "vcmo"]
N_GATES, P_GATES = ["w", "r", "h"], ["wb", "rb", "hb"]
JOIN = ["on", "op", "vcmo", "gp", "gn"]                 # Metal4 columns left of tn and tp
JOIN_PITCH = 1.6
DEVICE_GAP = 1.2

L = {name: (num, dt) for name, num, dt in [
    ("Activ", 1, 0), ("GatPoly", 5, 0), ("Cont", 6, 0), ("NWell", 31, 0),
    ("Metal1", 8, 0), ("Via1", 19, 0), ("Metal2", 10, 0), ("Via2", 29, 0), ("Metal3", 30, 0),
    ("Via3", 49, 0), ("Metal4", 50, 0), ("Via4", 66, 0), ("Metal5", 67, 0),
    ("TopVia1", 125, 0), ("TopMetal1", 126, 0), ("TopVia2", 133, 0), ("TopMetal2", 134, 0)]}
TEXT = {"Metal1": (8, 25), "Metal3": (30, 25), "Metal4": (50, 25)}

drawing = Drawing("cap_pair", L, TEXT)
ly, top = drawing.ly, drawing.top
box, label, pcell = drawing.box, drawing.label, drawing.pcell


def place(cell, x, y):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x, y))))


def shapes_of(cell, layer):
    return sorted((p.bbox().to_dtype(ly.dbu) for p in pya.Region(cell.begin_shapes_rec(ly.layer(*L[layer]))).merged().each()),
                  key=lambda b: b.left)


METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]


def via(x, y, lower, upper, n=1):
    """A stack of vias centred at (x, y) from metal lower to metal upper, n x n cuts on each level."""
    for i in range(METALS.index(lower), METALS.index(upper)):
        cut = VIAS[i]
        size, space = {"TopVia1": (0.42, 0.42), "TopVia2": (0.9, 1.06)}.get(cut, (0.19, 0.22))
        span = n * size + (n - 1) * space
        for ix in range(n):
            for iy in range(n):
                cx = x - span / 2 + ix * (size + space)
                cy = y - span / 2 + iy * (size + space)
                box(cut, cx, cy, cx + size, cy + size)
        for metal in (METALS[i], METALS[i + 1]):
            enc = {"Metal5": 0.1 if cut == "TopVia1" else 0.06, "TopMetal1": 0.5, "TopMetal2": 0.55}.get(metal, 0.06)
            half = max(span / 2 + enc, {"TopMetal1": 0.82, "TopMetal2": 1.0}.get(metal, 0.2))
            box(metal, x - half, y - half, x + half, y + half)


def hwire(layer, x1, x2, y, w=TRACK):
    box(layer, x1, y - w / 2, x2, y + w / 2)


def vwire(layer, x, y1, y2, w=TRACK):
    box(layer, x - w / 2, y1, x + w / 2, y2)


# CAPACITOR ARRAY
unit = pcell("cmim", w="%gu" % CAP_UNIT, l="%gu" % CAP_UNIT)
plate = shapes_of(unit, "TopMetal1")[0]
PITCH = round(plate.width() + PLATE_GAP, 2)
PITCH_Y = round(plate.height() + CHANNEL, 2)
kinds = {}
for r in range(ROWS):
    for c in range(COLS):
        inner = 0 < r < ROWS - 1 and 0 < c < COLS - 1
        kinds[c, r] = PATTERN[r - 1][c - 1] if inner else "D"
        place(unit, c * PITCH, r * PITCH_Y)
ARRAY_TOP = (ROWS - 1) * PITCH_Y + CAP_UNIT + 0.6
# bottom plates (vss): one Metal5 strip along each row, reaching out to the right for the dummies'
# ties, and one up the left column; none under the channels, where the plate buses run
sheet_x2 = (COLS - 1) * PITCH + CAP_UNIT + 3.2
for r in range(ROWS):
    box("Metal5", -0.6, r * PITCH_Y - 0.6, sheet_x2, r * PITCH_Y + CAP_UNIT + 0.6)
box("Metal5", -0.6, -0.6, CAP_UNIT + 0.6, ARRAY_TOP)

# dummies: top plates joined around the ring, on TopMetal1 along the rows and by TopMetal2 hops
# over the channels up the side columns; tied to the sheet by TopVia1 beside the MIM
for (c, r), kind in kinds.items():
    if kind != "D":
        continue
    x0, y0 = c * PITCH, r * PITCH_Y
    if kinds.get((c + 1, r)) == "D":
        box("TopMetal1", x0 + plate.right - 1, y0 + 4, x0 + PITCH + plate.left + 1, y0 + CAP_UNIT - 4)
    if kinds.get((c, r + 1)) == "D":
        xc = x0 + CAP_UNIT / 2
        vwire("TopMetal2", xc, y0 + plate.top - 2.0, y0 + PITCH_Y + plate.bottom + 2.0, w=3.0)
        via(xc, y0 + plate.top - 1.0, "TopMetal1", "TopMetal2")
        via(xc, y0 + PITCH_Y + plate.bottom + 1.0, "TopMetal1", "TopMetal2")
    if c in (0, COLS - 1) and r in (0, ROWS - 1):
        # a tab out of each corner unit's plate, over the sheet but off the MIM
        side = -1 if c == 0 else 1
        x = x0 + CAP_UNIT / 2 + side * (CAP_UNIT / 2 + 1.9)
        y = y0 + CAP_UNIT / 2
        box("TopMetal1", x + side * 1.2, y - 2, x0 + CAP_UNIT / 2 + side * (CAP_UNIT / 2 - 1), y + 2)
        box("Metal5", x - side * 1.2, y - 1.2, x0 + CAP_UNIT / 2 + side * CAP_UNIT / 2, y + 1.2)
        via(x, y, "Metal5", "TopMetal1", n=2)

# plate buses on TopMetal1, each alone in a channel between rows, tp and tn in turn (tp, tn, tp, tn
# from the bottom): in each inner row the A units reach the channel of tp next to them by a stub,
# the B units that of tn. Each bus runs right to its riser on TopMetal2.
X_TN = sheet_x2 + 4.0                           # tn riser, right of the array
X_TP = X_TN + 7.0                               # tp riser
BUS_W = 2.0
y_channel = [k * PITCH_Y + (CAP_UNIT + PITCH_Y) / 2 for k in range(ROWS - 1)]
channel_net = ["tp" if k % 2 == 0 else "tn" for k in range(ROWS - 1)]
for r in range(1, ROWS - 1):
    for c in range(1, COLS - 1):
        net = PLATE_NET[kinds[c, r]]
        k = r - 1 if channel_net[r - 1] == net else r
        assert channel_net[k] == net
        vwire("TopMetal1", c * PITCH + CAP_UNIT / 2, r * PITCH_Y + CAP_UNIT / 2, y_channel[k], w=STUB_W)
x_riser = {"tn": X_TN, "tp": X_TP}
for k, net in enumerate(channel_net):
    hwire("TopMetal1", PITCH, x_riser[net] + 1.0, y_channel[k], BUS_W)
    via(x_riser[net], y_channel[k], "TopMetal1", "TopMetal2")

# SWITCHES
# rows above the array: ptap (vss), NMOS tracks, NMOS, gate tracks, PMOS, PMOS tracks, ntap (vdd)
Y_PTAP = ARRAY_TOP + 1.5                       # bottom of the ptap row
max_n = max(w / ng for _, w, _, ng, _, _ in NMOS)
max_p = max(w / ng for _, w, _, ng, _, _ in PMOS)
Y_N = Y_PTAP + 2.0 + TRACK_PITCH * (len(SD_NETS) - 1) + 0.7 + max_n   # gate-side edge of every NMOS active (its top)
Y_NTRACK = [Y_N - max_n - 0.7 - TRACK_PITCH * k for k in range(len(SD_NETS))]
Y_GATE = {g: Y_N + 1.2 + TRACK_PITCH * k for k, g in enumerate(N_GATES + P_GATES)}
Y_P = Y_GATE[P_GATES[-1]] + 1.2                   # gate-side edge of every PMOS active (its bottom)
Y_PTRACK = [Y_P + max_p + 0.8 + TRACK_PITCH * k for k in range(len(SD_NETS))]
Y_NTAP = Y_PTRACK[-1] + 1.0

X_JOIN = {net: X_TN - 2.4 - JOIN_PITCH * (len(JOIN) - 1 - k) for k, net in enumerate(JOIN)}
X_JOIN["tn"], X_JOIN["tp"] = X_TN, X_TP


def row(devices, kind, y_edge, s, tracks):
    """Place one row of transistors; s = +1 puts the gate above the active (NMOS), -1 below (PMOS)."""
    cells = [(d, pcell(kind, w="%gu" % d[1], l="%gu" % d[2], ng=d[3])) for d in devices]
    widths = [shapes_of(cell, "Activ")[0].width() for _, cell in cells]
    x = min(X_JOIN.values()) - 1.5 - sum(widths) - DEVICE_GAP * (len(devices) - 1)
    x_first = x
    for ((name, w, l, ng, gate, nets), cell), width in zip(cells, widths):
        finger = w / ng
        y0 = y_edge - finger if s > 0 else y_edge
        place(cell, x, y0)
        # gate: a poly bar across the fingers beyond the active, contacts, Metal1, up to its track
        polys = [b.moved(x, y0) for b in shapes_of(cell, "GatPoly")]
        box("GatPoly", polys[0].left, y_edge + s * 0.12, polys[-1].right, y_edge + s * 0.60)
        for p in polys:
            cx = p.center().x
            box("Cont", cx - 0.08, y_edge + s * 0.33, cx + 0.08, y_edge + s * 0.49)
        box("Metal1", polys[0].center().x - 0.15, y_edge + s * 0.25, polys[-1].center().x + 0.15, y_edge + s * 0.63)
        gx = polys[0].center().x
        box("Via1", gx - 0.095, y_edge + s * 0.345, gx + 0.095, y_edge + s * 0.535)
        vwire("Metal2", gx, y_edge + s * 0.30, Y_GATE[gate] + s * TRACK / 2)
        via(gx, Y_GATE[gate], "Metal2", "Metal3")
        # sources and drains: Via1 at the end of each strip that faces the tracks, so that the
        # Metal2 of a switch's two nets runs side by side only as far as the nearer track
        strips = [b.moved(x, y0) for b in shapes_of(cell, "Metal1")]
        for i, b in enumerate(strips):
            net = nets[i % 2]
            cx = b.center().x
            end = b.bottom if s > 0 else b.top
            vy = end + s * 0.2
            box("Metal1", cx - 0.125, end, cx + 0.125, end + s * 0.4)
            box("Via1", cx - 0.095, vy - 0.095, cx + 0.095, vy + 0.095)
            ty = tracks[SD_NETS.index(net)]
            vwire("Metal2", cx, vy + s * 0.15, ty - s * TRACK / 2)
            via(cx, ty, "Metal2", "Metal3")
        x += width + DEVICE_GAP
    return x_first, x - DEVICE_GAP


xn1, xn2 = row(NMOS, "nmos", Y_N, +1, Y_NTRACK)
xp1, xp2 = row(PMOS, "pmos", Y_P, -1, Y_PTRACK)
X1, X2 = min(xn1, xp1) - 1.0, max(xn2, xp2) + 0.5

# TRACKS
# joined between the rows by Metal4 columns; ports labelled on the NMOS set
def track_end(net):
    return X_JOIN[net] + 0.3


# Track starts right of X1 (NMOS set, PMOS set), trimmed on the extracted netlist. The switches
# couple op to tp, on to tn and each plate to its own Gm output, and the runs beside the other
# side's net must cancel that to within 0.1 fF. op and on must also be equal in total (16.7 fF),
# because the follower drags its floating gate through Cgs as it recovers from the pull-down, and
# a difference shows as a settling step in the window. Retrim after any change to the switch rows.
TRIM = {"op": (2.2, 2.2), "on": (0.86, 0.86), "gn": (19.3, 19.3)}


X_SHIELD = X1 + 0.5
for k, net in enumerate(SD_NETS):
    if net == SHIELD:
        end = max(track_end(SD_NETS[j]) for j in (k - 1, k + 1) if 0 <= j < len(SD_NETS) and SD_NETS[j] != SHIELD)
        for y in (Y_NTRACK[k], Y_PTRACK[k]):
            hwire("Metal3", X1, end, y)
            via(X_SHIELD, y, "Metal3", "Metal4")
        continue
    for y, trim in zip((Y_NTRACK[k], Y_PTRACK[k]), TRIM.get(net, (0.0, 0.0))):
        hwire("Metal3", X1 + trim, track_end(net), y)
        via(X_JOIN[net], y, "Metal3", "Metal4")
    vwire("Metal4", X_JOIN[net], Y_NTRACK[k], Y_PTRACK[k])
    if net not in PLATE_NET.values():
        label("Metal3", net, X1 + TRIM.get(net, (0.0, 0.0))[0] + 0.2, Y_NTRACK[k])

# shield tracks join on a Metal4 column at the left, down to the ptap row
shield_y = [y for k, net in enumerate(SD_NETS) if net == SHIELD for y in (Y_NTRACK[k], Y_PTRACK[k])]
vwire("Metal4", X_SHIELD, Y_PTAP + 0.5, max(shield_y))
for g, y in Y_GATE.items():
    hwire("Metal3", X1, X2, y)
    label("Metal3", g, X1 + 0.2, y)

# tn and tp come down from their columns to the array's risers
Y_DROP = Y_PTAP + 0.5
for net in ("tn", "tp"):
    vwire("Metal4", X_JOIN[net], Y_DROP, Y_NTRACK[SD_NETS.index(net)])
    via(X_JOIN[net], Y_DROP, "Metal4", "TopMetal2", n=2)
    y_low = y_channel[channel_net.index(net)] - BUS_W / 2
    vwire("TopMetal2", X_JOIN[net], y_low, Y_DROP + 1.0, w=3.0)

# taps: a ptap row (vss) below the NMOS, tied down to the Metal5 sheet; an ntap row (vdd) above the PMOS
ptap = pcell("ptap1", w="%gu" % round(X2 - X1, 2), l="1u")
place(ptap, X1, Y_PTAP)
label("Metal1", "vss", X1 + 0.5, Y_PTAP + 0.5)
box("Metal5", X1, ARRAY_TOP - 1, X2, Y_PTAP + 1.0)
via(X_SHIELD, Y_PTAP + 0.5, "Metal1", "Metal5")
for x in ((X1 + X2) / 2, X2 - 1.5):
    via(x, Y_PTAP + 0.5, "Metal1", "Metal5")
ntap = pcell("ntap1", w="%gu" % round(X2 - X1, 2), l="1u")
place(ntap, X1, Y_NTAP)
label("Metal1", "vdd", X1 + 0.5, Y_NTAP + 0.5)
box("NWell", X1 - 0.3, Y_P - 0.31, X2 + 0.3, Y_NTAP + 1.24)

out = os.path.join("build", "gds", "cap_pair.gds")
os.makedirs(os.path.dirname(out), exist_ok=True)
ly.write(out)
print("wrote %s: %.1f x %.1f um" % (out, top.dbbox().width(), top.dbbox().height()))
