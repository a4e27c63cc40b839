import os
import sys

import pya

sys.path.insert(0, "layout")
from drawing import Drawing

# DEVICE SIZES (um); they must match circuit/squarer.spice
# name: kind, total w, l, fingers
SIZES = {
    "M1a": ("nmos", 6, 0.13, 2), "M1b": ("nmos", 6, 0.13, 2),       # triode quad
    "M2a": ("nmos", 6, 0.13, 2), "M2b": ("nmos", 6, 0.13, 2),
    "M3a": ("nmos", 6, 0.13, 2), "M3b": ("nmos", 6, 0.13, 2),
    "M4a": ("nmos", 6, 0.13, 2), "M4b": ("nmos", 6, 0.13, 2),
    "M5a": ("nmos", 16, 0.13, 4), "M5b": ("nmos", 16, 0.13, 4),     # follower quad
    "M6a": ("nmos", 16, 0.13, 4), "M6b": ("nmos", 16, 0.13, 4),
    "M7a": ("nmos", 16, 0.13, 4), "M7b": ("nmos", 16, 0.13, 4),
    "M8a": ("nmos", 16, 0.13, 4), "M8b": ("nmos", 16, 0.13, 4),
    "Mr1": ("nmos", 3, 0.13, 1), "Mr2": ("nmos", 8, 0.13, 2),       # replica
    "Mn0a": ("nmos", 40, 2, 4), "Mn0b": ("nmos", 40, 2, 4),         # load current reference
    "Mp0": ("pmos", 20, 0.5, 2), "Mpr": ("pmos", 20, 0.5, 2),
    "My": ("nmos", 40, 2, 4), "Myr": ("nmos", 40, 2, 4),            # follower bias
    "Myd": ("pmos", 10, 2, 1), "Myx": ("pmos", 10, 2, 1),
    "Mhp": ("nmos", 40, 2, 4), "Mhn": ("nmos", 40, 2, 4),           # follower tap shift
    "Mhs": ("nmos", 80, 0.13, 8),
    "Mgp": ("pmos", 10, 2, 1), "Mgn": ("pmos", 10, 2, 1),
    "Mgs": ("nmos", 1, 0.13, 1), "Mgo": ("pmos", 1, 0.13, 1),
    "Ml1a": ("pmos", 40, 0.5, 4), "Ml1b": ("pmos", 40, 0.5, 4),     # loads
    "Ml1c": ("pmos", 40, 0.5, 4), "Ml1d": ("pmos", 30, 0.5, 3),
    "Ml2a": ("pmos", 40, 0.5, 4), "Ml2b": ("pmos", 40, 0.5, 4),
    "Ml2c": ("pmos", 40, 0.5, 4), "Ml2d": ("pmos", 30, 0.5, 3),
}
for p in "pn":
    SIZES.update({                                                  # mode switches
        "Msx" + p: ("nmos", 1, 0.13, 1), "Mst" + p: ("nmos", 1, 0.13, 1),
        "Msy" + p: ("nmos", 1, 0.13, 1), "Msf" + p: ("nmos", 1, 0.13, 1),
        "Msx" + p + "p": ("pmos", 2, 0.13, 1), "Mst" + p + "p": ("pmos", 2, 0.13, 1),
        "Msy" + p + "p": ("pmos", 2, 0.13, 1), "Msf" + p + "p": ("pmos", 2, 0.13, 1),
    })
# name: kind, w, l
RESISTORS = {
    "Rbp": ("rppd", 0.5, 11), "Rbn": ("rppd", 0.5, 11),             # gate bias
    "Rfp": ("rppd", 0.5, 11), "Rfn": ("rppd", 0.5, 11),
    "R1p": ("rppd", 4, 3.6), "R1n": ("rppd", 4, 3.6),               # test divider
    "R2p": ("rppd", 4, 33), "R2n": ("rppd", 4, 33),
    "Ry": ("rppd", 0.5, 16.9),                                      # follower bias
    "Rhp": ("rppd", 0.5, 16.9), "Rhn": ("rppd", 0.5, 16.9),         # follower tap shift
    "RLp": ("rppd", 8, 3.96), "RLn": ("rppd", 8, 3.96),             # loads to VR
    "RSp": ("rsil", 0.5, 29), "RSn": ("rsil", 0.5, 29),
}
CC = 40                 # side of each coupling MIM
CY = 20                 # side of the MIM on y

# NETS
# gate and strips from the left (source, drain, source, ...)
NETS = {
    "M1a": ("gp", "vss", "s1"), "M1b": ("gp", "vss", "s1"),
    "M2a": ("gp", "vss", "s2"), "M2b": ("gp", "vss", "s2"),
    "M3a": ("gn", "vss", "s3"), "M3b": ("gn", "vss", "s3"),
    "M4a": ("gn", "vss", "s4"), "M4b": ("gn", "vss", "s4"),
    "M5a": ("hp", "s1", "outn"), "M5b": ("hp", "s1", "outn"),
    "M6a": ("hn", "s2", "outp"), "M6b": ("hn", "s2", "outp"),
    "M7a": ("hn", "s3", "outn"), "M7b": ("hn", "s3", "outn"),
    "M8a": ("hp", "s4", "outp"), "M8b": ("hp", "s4", "outp"),
    "Mr1": ("x", "vss", "sr"), "Mr2": ("y", "sr", "x"),
    "Mn0a": ("vbn", "vss", "pg"), "Mn0b": ("vbn", "vss", "pg"),
    "Mp0": ("pg", "vdd", "pg"), "Mpr": ("pg", "vdd", "x"),
    "My": ("vbn", "vss", "y"), "Myr": ("vbn", "vss", "pr"),
    "Myd": ("pr", "vdd", "pr"), "Myx": ("pr", "vdd", "x"),
    "Mhp": ("vbn", "hs", "tapfp"), "Mhn": ("vbn", "hs", "tapfn"), "Mhs": ("test", "vss", "hs"),
    "Mgp": ("gg", "vdd", "tapp"), "Mgn": ("gg", "vdd", "tapn"),
    "Mgs": ("test", "pr", "gg"), "Mgo": ("test", "vdd", "gg"),
    "Ml1a": ("pg", "vdd", "outp"), "Ml1b": ("pg", "vdd", "outp"),
    "Ml1c": ("pg", "vdd", "outp"), "Ml1d": ("pg", "vdd", "outp"),
    "Ml2a": ("pg", "vdd", "outn"), "Ml2b": ("pg", "vdd", "outn"),
    "Ml2c": ("pg", "vdd", "outn"), "Ml2d": ("pg", "vdd", "outn"),
}
for p in "pn":
    NETS.update({
        "Msx" + p: ("testb", "x", "c" + p), "Mst" + p: ("test", "tap" + p, "c" + p),
        "Msy" + p: ("testb", "y", "ch" + p), "Msf" + p: ("test", "tapf" + p, "ch" + p),
        "Msx" + p + "p": ("test", "x", "c" + p), "Mst" + p + "p": ("testb", "tap" + p, "c" + p),
        "Msy" + p + "p": ("test", "y", "ch" + p), "Msf" + p + "p": ("testb", "tapf" + p, "ch" + p),
    })

# PLACEMENT
# Quads in columns from the left, each triode under its follower. Both a and b halves of a branch
# sit mirrored about the centre, so all four branches share one centroid; the ends get dummies.
QUAD = ["D", "1a", "2a", "3a", "4a", "4b", "3b", "2b", "1b", "D"]
TRIODE = {"1": "M1", "2": "M2", "3": "M3", "4": "M4"}
FOLLOWER = {"1": "M5", "2": "M6", "3": "M7", "4": "M8"}
QUAD_GAP = 1.0
LOADS = ["Mgp", "Myd", "Mpr", "Ml1a", "Ml2a", "Ml1b", "Ml2b", "Ml2c", "Ml1c", "Ml2d", "Ml1d", "Mp0", "Myx", "Mgn"]  # both centroids at the middle
LOAD_GAP = 0.9
REFERENCE = ["Mn0a", "Mhp", "My", "Mhn", "Mr1", "Mr2", "Mhs", "Myr", "Mn0b"]   # Mhp and Mhn flank My
REFERENCE_GAP = 1.2

# TRACKS
# Metal3 slots of each band, from the bottom up. The lower gate band has gp nearer the triode
# row and the upper one hn nearer the followers, so rfp and rfn see the same stub lengths.
TRACK = 0.3
PITCH = 0.8
GATE_PITCH = 2.0        # gp and gn apart, to cut their coupling
SUPPLY = 1.0            # width of the Metal4 supply columns, about 1 mA each
# A name after a colon marks a shield, so that each output and gate track has like neighbours.
BAND_LOW = ["vss:low", "gn", "gp"]
BAND_CHANNEL = ["s1", "s2", "s3", "s4", "vss:middle", "outn", "outp"]
BAND_HIGH = ["hn", "hp", "vss:high"]
BAND_LOAD = ["y", "pr", "pg", "x", "vdd:shield", "outp", "outn", "tap"]
BAND_GATES = ["pg", "pr", "gg", "x", "y", "vbn", "test", "testb"]
BAND_REFERENCE = ["pg", "sr", "x", "y", "pr", "hs", "tapf"]
# mode-switch cells; the PMOS band is reversed
BAND_SWITCH = ["pr", "gg", "x", "tap", "c", "tapf", "ch", "y"]
BAND_SWITCH_P = ["gg", "x", "tap", "c", "tapf", "ch", "y"]
# a slot that holds the p net on the left and the n net on the right
SPLIT = {"load": "tap", "reference": "tapf"}

L = {name: (num, dt) for name, num, dt in [
    ("Activ", 1, 0), ("GatPoly", 5, 0), ("Cont", 6, 0), ("NWell", 31, 0),
    ("Metal1", 8, 0), ("Via1", 19, 0), ("Metal2", 10, 0), ("Via2", 29, 0), ("Metal3", 30, 0),
    ("Via3", 49, 0), ("Metal4", 50, 0), ("Via4", 66, 0), ("Metal5", 67, 0), ("TopVia1", 125, 0),
    ("TopMetal1", 126, 0)]}
TEXT = {"Metal1": (8, 25), "Metal3": (30, 25), "Metal4": (50, 25), "Metal5": (67, 25), "TopMetal1": (126, 25)}

drawing = Drawing("squarer", L, TEXT)
ly, top = drawing.ly, drawing.top
box, label, pcell = drawing.box, drawing.label, drawing.pcell


def shapes_of(cell, layer, trans=pya.DTrans()):
    region = pya.Region(cell.begin_shapes_rec(ly.layer(*L[layer]))).merged()
    return sorted((trans * p.bbox().to_dtype(ly.dbu) for p in region.each()), key=lambda b: (b.left, b.bottom))


def place(cell, trans):
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))


def hwire(layer, x1, x2, y, w=TRACK):
    box(layer, x1, y - w / 2, x2, y + w / 2)


def vwire(layer, x, y1, y2, w=TRACK):
    box(layer, x - w / 2, y1, x + w / 2, y2)


# VIAS
# single cuts with the metal around them trimmed to a stub's width, so that stubs can sit on a
# 0.51 um strip pitch
CUT = 0.19
STUB = 0.26


def via1(x, y):
    box("Via1", x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
    box("Metal1", x - 0.125, y - 0.145, x + 0.125, y + 0.145)
    box("Metal2", x - STUB / 2, y - 0.145, x + STUB / 2, y + 0.145)


def via2(x, y):
    box("Via2", x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
    box("Metal2", x - STUB / 2, y - 0.145, x + STUB / 2, y + 0.145)
    box("Metal3", x - 0.145, y - TRACK / 2, x + 0.145, y + TRACK / 2)


def via3(x, y):
    box("Via3", x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
    box("Metal3", x - 0.145, y - TRACK / 2, x + 0.145, y + TRACK / 2)
    box("Metal4", x - TRACK / 2, y - 0.145, x + TRACK / 2, y + 0.145)


def via4(x, y):
    box("Via4", x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
    box("Metal4", x - 0.145, y - TRACK / 2, x + 0.145, y + TRACK / 2)
    box("Metal5", x - TRACK / 2, y - 0.145, x + TRACK / 2, y + 0.145)


def stack(x, y, lower, upper, n=1):
    """Vias from Metal<lower> up to Metal<upper>, n cuts side by side, on pads of the least metal area."""
    half = 0.2 + (n - 1) * 0.205
    for level in range(lower, upper):
        for k in range(n):
            [via1, via2, via3, via4][level - 1](x + (k - (n - 1) / 2) * 0.41, y)
        for metal in ("Metal%d" % level, "Metal%d" % (level + 1)):
            if metal != "Metal1":
                box(metal, x - half, y - 0.2, x + half, y + 0.2)


# Metal2 stubs and Metal4 columns are recorded, so that two nets never share a place
STUBS = {"Metal2": [], "Metal4": []}


def stub(layer, x, y1, y2, net, w=None):
    w = w or (STUB if layer == "Metal2" else TRACK)
    y1, y2 = min(y1, y2), max(y1, y2)
    if (y2 - y1) * w < 0.15:
        middle = round((y1 + y2) / 2 / 0.005) * 0.005
        y1, y2 = middle - 0.3, middle + 0.3
    for other in STUBS[layer]:
        ox, oy1, oy2, onet, ow = other
        if onet.split(":")[0] != net.split(":")[0] and abs(ox - x) < (w + ow) / 2 + 0.22 and y1 < oy2 + 0.22 and oy1 < y2 + 0.22:
            raise AssertionError("%s %s at %.2f meets %s at %.2f" % (layer, net, x, onet, ox))
    STUBS[layer].append((x, y1, y2, net, w))
    vwire(layer, x, y1, y2, w)


# TRACKS
# (band, net): y and the points that land on it; drawn at the end from the first to the last point
TRACKS = {}


def band(name, nets, y0, pitch=PITCH):
    for k, net in enumerate(nets):
        for part in ([net + "p", net + "n"] if SPLIT.get(name) == net else [net]):
            TRACKS[name, part] = {"y": y0 + k * pitch, "xs": []}
    return y0 + (len(nets) - 1) * pitch


def land(band_name, net, x, y_from):
    """A Metal2 stub from y_from to the track of net, with its Via2."""
    track = TRACKS[band_name, net]
    stub("Metal2", x, y_from, track["y"] + 0.145 * (1 if track["y"] > y_from else -1), net)
    via2(x, track["y"])
    track["xs"].append(x)


def column(net, x, ends):
    """A Metal4 column joining the tracks of net in the bands named in ends."""
    ys = [TRACKS[b, net]["y"] for b in ends]
    stub("Metal4", x, min(ys) - 0.145, max(ys) + 0.145, net)
    for b in ends:
        via3(x, TRACKS[b, net]["y"])
        TRACKS[b, net]["xs"].append(x)


def riser(net, x, y0, ends, lower=1):
    """A Metal4 column from a via stack at (x, y0) to the tracks of net in the bands named in ends."""
    stack(x, y0, lower, 4)
    ys = [TRACKS[b, net]["y"] for b in ends] + [y0]
    stub("Metal4", x, min(ys) - 0.145, max(ys) + 0.145, net)
    for b in ends:
        via3(x, TRACKS[b, net]["y"])
        TRACKS[b, net]["xs"].append(x)


def draw_tracks():
    for (name, net), track in TRACKS.items():
        if track["xs"]:
            x1, x2 = min(track["xs"]) - 0.145, max(track["xs"]) + 0.145
            if x2 - x1 < 0.6:
                x1, x2 = (x1 + x2) / 2 - 0.3, (x1 + x2) / 2 + 0.3
            hwire("Metal3", x1, x2, track["y"])


# DEVICES
def mos(name, x, y_edge, s, sd_band=None, tap=None, gate_band=None, dummy=False):
    """One transistor with its active's gate-side edge at y_edge; s = +1 puts the gate above.
    Strips whose net is that of tap reach the tap row on Metal1; the others land on sd_band."""
    kind, w, l, ng = SIZES[name]
    cell = pcell(kind, w="%gu" % w, l="%gu" % l, ng=ng)
    finger = w / ng
    y0 = y_edge - finger if s > 0 else y_edge
    trans = pya.DTrans(pya.DVector(x, y0))
    place(cell, trans)
    gate, *nets = NETS.get(name, ("vss", "vss", "vss"))
    polys = shapes_of(cell, "GatPoly", trans)
    polys = [p for p in polys if p.height() > finger]

    # gate bar beyond the active, contacts on every finger
    cxs = [p.center().x for p in polys]
    box("GatPoly", cxs[0] - 0.15, y_edge + s * 0.12, cxs[-1] + 0.15, y_edge + s * 0.60)
    for cx in cxs:
        box("Cont", cx - 0.08, y_edge + s * 0.33, cx + 0.08, y_edge + s * 0.49)
    box("Metal1", cxs[0] - 0.15, y_edge + s * 0.25, cxs[-1] + 0.15, y_edge + s * 0.63)

    strips = shapes_of(cell, "Metal1", trans)
    strips = [b for b in strips if b.height() >= finger - 0.01]
    end_of = (lambda b: b.bottom) if s > 0 else (lambda b: b.top)
    if dummy:
        # gate, sources and drains all on the tap
        first = strips[0]
        box("Metal1", first.left, first.center().y, first.right, y_edge + s * 0.44)
        box("Metal1", first.left, y_edge + s * 0.25, cxs[0], y_edge + s * 0.63)
    else:
        # the gate lands from the finger nearest the array's centre, so that mirrored devices match
        gx = min(cxs, key=abs)
        via1(gx, y_edge + s * 0.44)
        land(gate_band, gate, gx, y_edge + s * 0.44)
    for i, b in enumerate(strips):
        net = "vss" if dummy else nets[i % 2]
        cx, end = b.center().x, end_of(b)
        if tap and net == tap[0]:
            box("Metal1", cx - 0.08, end, cx + 0.08, tap[1])
            continue
        vy = end - s * 0.2
        box("Metal1", cx - 0.125, end, cx + 0.125, end - s * 0.4)
        via1(cx, vy)
        land(sd_band, net, cx, vy)


def width_of(name):
    kind, w, l, ng = SIZES[name]
    return shapes_of(pcell(kind, w="%gu" % w, l="%gu" % l, ng=ng), "Activ")[0].width()


def tap_row(kind, x1, x2, y, net, text=False):
    """A ptap1 or ntap1 row from x1 to x2, its active from y to y + 1; returns the Metal1 centre."""
    cell = pcell(kind, w="%gu" % round(x2 - x1, 2), l="1u")
    place(cell, pya.DTrans(pya.DVector(x1, y)))
    if text:
        label("Metal1", net, x1 + 0.5, y + 0.5)
    return y + 0.5


def resistor(name, x, y, rotate=False):
    """A resistor with its body's lower-left corner at (x, y), upright or turned to lie along x.
    Returns its two contact pads: (bottom, top) or (left, right)."""
    kind, w, l = RESISTORS[name]
    cell = pcell(kind, w="%gu" % w, l="%gu" % l, b=0)
    trans = pya.DTrans(1, False, pya.DVector(x + l, y)) if rotate else pya.DTrans(pya.DVector(x, y))
    place(cell, trans)
    pads = shapes_of(cell, "Metal1", trans)
    return sorted(pads, key=lambda b: (b.center().x, b.center().y) if rotate else (b.center().y, b.center().x))


# CORE: TRIODE ROW, CHANNEL, FOLLOWER ROW
tri_w, fol_w = width_of("M1a"), width_of("M5a")
col_w = max(tri_w, fol_w)
col_pitch = col_w + QUAD_GAP
col_x = [(k - (len(QUAD) - 1) / 2) * col_pitch for k in range(len(QUAD))]
core_half = col_x[-1] + col_w / 2

y = band("low", BAND_LOW, 0.5, GATE_PITCH)
Y_T = y + 1.2                                   # bottom of the triode actives
Y_T_TOP = Y_T + SIZES["M1a"][1] / SIZES["M1a"][3]
Y_PTAP_CORE = Y_T_TOP + 0.7
y_ptap_core = Y_PTAP_CORE + 0.5
y = band("channel", BAND_CHANNEL, Y_PTAP_CORE + 1.7)
Y_F = y + 0.7                                   # bottom of the follower actives
Y_F_TOP = Y_F + SIZES["M5a"][1] / SIZES["M5a"][3]
Y_HIGH_TOP = band("high", BAND_HIGH, Y_F_TOP + 1.2, GATE_PITCH)

core_tap = ("vss", y_ptap_core)
for k, unit in enumerate(QUAD):
    if unit == "D":
        triode, follower = "DT%d" % k, "DF%d" % k
        SIZES[triode], SIZES[follower] = SIZES["M1a"], SIZES["M5a"]
    else:
        triode, follower = TRIODE[unit[0]] + unit[1], FOLLOWER[unit[0]] + unit[1]
    mos(triode, col_x[k] - tri_w / 2, Y_T, -1, "channel", core_tap, "low", unit == "D")
    mos(follower, col_x[k] - fol_w / 2, Y_F_TOP, +1, "channel", core_tap, "high", unit == "D")

tap_row("ptap1", -core_half, core_half, Y_PTAP_CORE, "vss")

# gate tracks: the p nets enter from the left and the n nets from the right, each on a Metal5
# tab from its own capacitor, and every track as long as its partner
X_TAB = core_half + 1.0
inner = max(abs(x) for x in col_x[1:-1])
for band_name, net, side in (("low", "gp", -1), ("low", "gn", 1), ("high", "hp", -1), ("high", "hn", 1)):
    TRACKS[band_name, net]["xs"] += [side * X_TAB, -side * inner]
for net in BAND_CHANNEL:
    TRACKS["channel", net]["xs"] += [-inner - 0.51, inner + 0.51]
X_VSS = -(col_x[1] + col_x[2]) / 2              # vss columns, in the gaps between branches 1 and 2
X_OUT = -(col_x[0] + col_x[1]) / 2              # output columns, in the gaps next to the dummies

# LOAD RESISTORS
# the rsil pair lies along x, one above the other, shifted apart so that each end has a free way
# up or down; the rppd pair stands above them, mirrored
Y_VR = Y_HIGH_TOP + 2.0                         # far enough from hp to leave hn its match
band("resistors", ["vr"], Y_VR)
kind, w_rs, l = RESISTORS["RSp"]
Y_RS = Y_VR + 0.9
Y_RSN = Y_RS + w_rs + 0.8
RS_SHIFT = 1.5
rsp = resistor("RSp", -l / 2 - RS_SHIFT, Y_RS, rotate=True)
rsn = resistor("RSn", -l / 2 + RS_SHIFT, Y_RSN, rotate=True)
kind, w_rl, l_rl = RESISTORS["RLp"]
Y_RL = Y_RSN + w_rs + 0.18 + 0.61 + 0.5           # past the rsil's implant and the rppd's contact
x_rl = rsp[0].center().x - 0.3                   # RLp's left edge, over RSp's left end
rlp = resistor("RLp", x_rl, Y_RL)
rln = resistor("RLn", -x_rl - w_rl, Y_RL)
# rlp and rln from the rsil ends up to the rppd
for pad_rs, pad_rl in ((rsp[0], rlp[0]), (rsn[1], rln[0])):
    x = pad_rs.center().x
    via1(x, pad_rs.center().y)
    via1(x, pad_rl.center().y)
    stub("Metal2", x, pad_rs.center().y, pad_rl.center().y, "rl%d" % (x > 0))
# vr ends down to their track
for pad in (rsp[1], rsn[0]):
    via1(pad.center().x, pad.center().y)
    land("resistors", "vr", pad.center().x, pad.center().y)
TRACKS["resistors", "vr"]["xs"] += [x_rl, -x_rl]
Y_RL_TOP = rlp[1].center().y

# Y CAPACITOR AND RY
# The MIM on y fills the room that the coupling capacitors leave below the load band. Its plate
# is vss, on the vss columns; the top plate comes out on TopMetal1 to a Metal5 island at x = 0.
Y_CY = Y_RL_TOP + 1.8                            # bottom of the MIM
cap_y = pcell("cmim", w="%gu" % CY, l="%gu" % CY)
place(cap_y, pya.DTrans(pya.DVector(-CY / 2, Y_CY)))
for side in (-1, 1):
    stack(side * X_VSS, Y_CY + CY / 2, 4, 5, 2)
Y_ISLAND = Y_CY + CY + 0.6 + 0.9
box("TopMetal1", -1.0, Y_CY + CY - 1.0, 1.0, Y_ISLAND + 0.65)
box("TopVia1", -0.21, Y_ISLAND - 0.21, 0.21, Y_ISLAND + 0.21)
box("Metal5", -0.5, Y_ISLAND - 0.5, 0.5, Y_ISLAND + 1.4)
Y_RY = Y_ISLAND + 2.3
kind, w, l = RESISTORS["Ry"]
ry = resistor("Ry", -l / 2, Y_RY, rotate=True)

# COUPLING CAPACITORS
# Cc beside the triode gates' band and Cf above it beside the followers' band, on each side.
# Top plates on rfp and rfn, the Metal5 bottom plates are the gate nodes.
X_CAP = core_half + 3.0                          # inner edge of each bottom plate
X_PLATE = X_CAP + CC + 1.2                       # outer edge
Y_CF = TRACKS["high", "hp"]["y"] - 2.0           # bottom of Cf's plate
Y_CF_TOP = Y_CF + CC + 1.2
Y_CC_TOP = Y_CF - 2.0                            # room for Rb between the plates
Y_CC = Y_CC_TOP - CC - 1.2
cap = pcell("cmim", w="%gu" % CC, l="%gu" % CC)
for gate, follower, side, rf in (("gp", "hp", -1, "rfp"), ("gn", "hn", 1, "rfn")):
    x0 = -X_PLATE + 0.6 if side < 0 else X_CAP + 0.6
    for y0 in (Y_CC + 0.6, Y_CF + 0.6):
        place(cap, pya.DTrans(pya.DVector(x0, y0)))
    label("TopMetal1", rf, x0 + CC / 2, Y_CC + 0.6 + CC / 2)
    # top plates joined across the gap, near the core
    xb = side * (X_CAP + 3.0)
    box("TopMetal1", xb, Y_CC_TOP - 3.0, xb + side * 6.0, Y_CF + 3.0)
    for net, band_name in ((gate, "low"), (follower, "high")):
        y = TRACKS[band_name, net]["y"]
        box("Metal5", side * (X_CAP + 0.6), y - 0.5, side * X_TAB, y + 0.5)
        stack(side * X_TAB, y, 3, 5)

# PMOS LOADS
# above the coupling capacitors, since the load band reaches past their inner edges
Y_LOAD = max(Y_RY + 1.5, Y_CF_TOP + 1.5)
Y_LOAD_TOP = band("load", BAND_LOAD, Y_LOAD)
widths = [width_of(name) for name in LOADS]
row_w = sum(widths) + LOAD_GAP * (len(LOADS) - 1)
ref_widths = [width_of(name) for name in REFERENCE]
ref_w = sum(ref_widths) + REFERENCE_GAP * (len(REFERENCE) - 1)
ref_half = ref_w / 2 + 0.5
Y_NTAP = Y_LOAD_TOP + 0.7
Y_P = Y_NTAP + 1.0 + 0.7                         # PMOS actives, drain side
Y_P_TOP = Y_P + SIZES["Ml1a"][1] / SIZES["Ml1a"][3]
Y_GATES_TOP = band("gates", BAND_GATES, Y_P_TOP + 1.2)
x = -row_w / 2
for name, width in zip(LOADS, widths):
    mos(name, x, Y_P_TOP, +1, "load", ("vdd", Y_NTAP + 0.5), "gates")
    x += width + LOAD_GAP
X_VDD = row_w / 2 + 0.6                          # vdd columns at the ends of the ntap
X_COLUMN = X_VDD - 2.8                           # x, y, pr and pg columns, over Mgp and Mgn
tap_row("ntap1", -X_VDD - 0.5, X_VDD + 0.5, Y_NTAP, "vdd", text=True)
box("NWell", -X_VDD - 0.8, Y_NTAP - 0.3, X_VDD + 0.8, Y_P_TOP + 0.4)

# outputs: up from the channel past the load resistors, which they take on the way
for net, side, pad in (("outp", -1, rlp[1]), ("outn", 1, rln[1])):
    column(net, side * X_OUT, ["channel", "load"])
    box("Metal1", min(pad.left, side * X_OUT - 0.2), pad.bottom, max(pad.right, side * X_OUT + 0.2), pad.top)
    stack(side * X_OUT, pad.center().y, 1, 4)

# y from the island, Ry from x to y
via4(0.0, Y_ISLAND + 0.9)
stub("Metal4", 0.0, Y_ISLAND + 0.9 - 0.145, TRACKS["load", "y"]["y"] + 0.145, "y")
via3(0.0, TRACKS["load", "y"]["y"])
TRACKS["load", "y"]["xs"].append(0.0)
for pad, net in ((ry[0], "x"), (ry[1], "y")):
    via1(pad.center().x, pad.center().y)
    land("load", net, pad.center().x, pad.center().y)

# REFERENCE AND REPLICA
Y_R = Y_GATES_TOP + 1.2                          # gate side
Y_R_TOP = Y_R + max(SIZES[name][1] / SIZES[name][3] for name in REFERENCE)
y_ref = Y_R_TOP + 0.7
Y_REF_TOP = band("reference", BAND_REFERENCE, y_ref)
Y_PTAP_TOP = Y_REF_TOP + 0.7
x = -ref_w / 2
for name, width in zip(REFERENCE, ref_widths):
    mos(name, x, Y_R, -1, "reference", ("vss", Y_PTAP_TOP + 0.5), "gates")
    x += width + REFERENCE_GAP
tap_row("ptap1", -ref_half, ref_half, Y_PTAP_TOP, "vss", text=True)

column("x", -X_COLUMN, ["load", "gates", "reference"])
column("y", -X_COLUMN - 0.8, ["load", "gates", "reference"])
column("pr", -X_COLUMN - 1.6, ["load", "gates", "reference"])
column("pg", X_COLUMN, ["load", "gates", "reference"])

# core ptap up to the top one, through the gaps between branches 1 and 2, taking the shields
shields = [("low", "vss:low"), ("channel", "vss:middle"), ("high", "vss:high")]
for side in (-1, 1):
    xv = side * X_VSS
    stack(xv, y_ptap_core, 1, 4, 2)
    stub("Metal4", xv, TRACKS["low", "vss:low"]["y"] - 0.145, Y_PTAP_TOP + 0.5, "vss", SUPPLY)
    stack(xv, Y_PTAP_TOP + 0.5, 1, 4, 2)
    for band_name, net in shields:
        via3(xv, TRACKS[band_name, net]["y"])
        TRACKS[band_name, net]["xs"].append(xv)


# MODE SWITCHES, GATE BIAS AND TEST DIVIDER
# One cell above each pair of capacitors, p side on the left. Its gate tracks are those of the
# load row's gate band, carried out to both sides.
# The cells stand clear of the reference row, which is the wider one, while the divider lines
# start next to the load row's NWell.
X_SIDE = ref_half + 1.0                          # inner end of each cell
X_DIVIDER = X_VDD + 2.0


def side_cell(side, p):
    net = {"c": "c" + p, "ch": "ch" + p, "tap": "tap" + p, "tapf": "tapf" + p, "x": "x", "y": "y", "gg": "gg", "pr": "pr"}
    sw, swp = "sw" + p, "swp" + p

    def at(u):
        return side * (X_SIDE + u)

    # NMOS row under the gate tracks, PMOS row above them. The NMOS band stays below the whole
    # gate band, whose tracks run out to the same columns.
    y_n = TRACKS["gates", "test"]["y"] - 1.2     # NMOS active top
    y_band = TRACKS["gates", BAND_GATES[0]]["y"] - len(BAND_SWITCH) * PITCH
    band(sw, [net[k] for k in BAND_SWITCH], y_band)
    y_ptap = y_band - 0.7 - 1.0
    y_p = TRACKS["gates", "testb"]["y"] + 1.2    # PMOS active bottom
    y_p1 = y_p + 2.0
    y_bandp = band(swp, [net[k] for k in reversed(BAND_SWITCH_P)], y_p1 + 0.7)
    y_ntap = y_bandp + 0.7
    for name, u in (("Msx", 2), ("Mst", 5), ("Msy", 11), ("Msf", 14)):
        mos(name + p, at(u), y_n, +1, sw, None, "gates")
    for name, u in (("Msx", 2), ("Mst", 5), ("Msy", 11), ("Msf", 14)):
        mos(name + p + "p", at(u + 1.2), y_p, -1, swp, None, "gates")
    x1, x2 = sorted((at(0.5), at(20.5)))
    tap_row("ptap1", x1, x2, y_ptap, "vss")
    tap_row("ntap1", x1, x2, y_ntap, "vdd")
    box("NWell", x1 - 0.3, y_p - 0.5, x2 + 0.3, y_ntap + 1.3)

    # joins between the two switch bands, and out to the load and reference bands
    column(net["ch"], at(17.5), [sw, swp])
    column(net["tap"], at(18.3), ["load", sw, swp])
    column(net["tapf"], at(19.1), [sw, swp, "reference"])
    column("x", -X_COLUMN if side < 0 else X_COLUMN + 0.8, ["reference", sw, swp])
    column("y", -X_COLUMN - 0.8 if side < 0 else X_COLUMN + 1.6, ["reference", sw, swp])

    # gate of the PMOS returns, switched between pr and vdd in the p cell's gap
    if p == "p":
        mos("Mgs", at(8), y_n, +1, sw, None, "gates")
        mos("Mgo", at(9.2), y_p, -1, swp, ("vdd", y_ntap + 0.5), "gates")
        column("gg", at(10.4), [sw, "gates", swp])
        column("pr", -X_COLUMN - 1.6, [sw])

    # Rh upright past the cell's outer end, from the tap in the NMOS band to the follower tap in
    # the PMOS band
    kind, w, l = RESISTORS["Rh" + p]
    bottom, top_pad = resistor("Rh" + p, at(22.0) - (w if side < 0 else 0), y_band + 0.5)
    via1(bottom.center().x, bottom.center().y)
    land(sw, net["tap"], bottom.center().x, bottom.center().y)
    via1(top_pad.center().x, top_pad.center().y)
    land(swp, net["tapf"], top_pad.center().x, top_pad.center().y)

    # Rb in the gap between the plates and Rf above Cf, drawn alike: the hot end drops to its
    # plate, the cold end sits past the plates' outer edge
    kind, w, l = RESISTORS["Rb" + p]
    x_cold = X_PLATE + 1.5
    for name, y_top in (("Rb" + p, Y_CC_TOP), ("Rf" + p, Y_CF_TOP)):
        y1 = y_top + 1.0 - w / 2
        xr = -x_cold + 0.35 if side < 0 else x_cold - 0.35 - l
        pads = resistor(name, xr, y1, rotate=True)
        hot, cold = (pads[1], pads[0]) if side < 0 else (pads[0], pads[1])
        xh, yh = hot.center().x, hot.center().y
        stack(xh, yh, 1, 5)
        box("Metal5", xh - 0.5, y_top - 1.0, xh + 0.5, yh + 0.2)
        if name.startswith("Rb"):
            # cold end of Rb up the outer strip to both switch bands
            xc, yc = cold.center().x, cold.center().y
            stack(xc, yc, 1, 4)
            box("Metal4", xc, yc - 0.15, side * (X_PLATE + 3.0), yc + 0.15)
            riser(net["c"], side * (X_PLATE + 3.0), yc, [sw, swp], lower=4)
        else:
            via1(cold.center().x, cold.center().y)
            land(sw, net["ch"], cold.center().x, cold.center().y)

    # divider on two lines above Rf, R1 level with Rf's bottom edge
    def divider_line(name, y):
        """One resistor of the divider along x; its ends as (toward the core, outward)."""
        kind, w, l = RESISTORS[name]
        x = side * X_DIVIDER - (l if side < 0 else 0)
        ends = resistor(name, x, y - w / 2, rotate=True)
        return (ends[1], ends[0]) if side < 0 else (ends[0], ends[1])

    def drop(end, name):
        via1(end.center().x, end.center().y)
        land(sw, net[name], end.center().x, end.center().y)

    kind, w, l = RESISTORS["R1" + p]
    y_r1 = Y_CF_TOP + 0.75 + w / 2
    inner, outer = divider_line("R1" + p, y_r1)
    label("Metal1", "t" + p, inner.center().x, inner.center().y)
    drop(outer, "tap")
    inner, outer = divider_line("R2" + p, y_r1 + w + 1.0)
    drop(inner, "x")
    drop(outer, "tap")
    return y_ptap, y_ntap, x1, x2


cells = [side_cell(-1, "p"), side_cell(1, "n")]
for name in ("test", "testb"):
    label("Metal3", name, 0.0, TRACKS["gates", name]["y"])

# SUPPLIES
# Metal5 rails above everything: vss, then vdd
Y_VSS = Y_PTAP_TOP + 2.0
Y_VDD = Y_VSS + 2.5
x_rail = X_PLATE + 3.5
box("Metal5", -x_rail, Y_VSS - 1.0, x_rail, Y_VSS + 1.0)
box("Metal5", -x_rail, Y_VDD - 1.0, x_rail, Y_VDD + 1.0)
for x in (-ref_half + 1.0, 0.0, ref_half - 1.0):
    stack(x, Y_PTAP_TOP + 0.5, 1, 4, 2)
    stub("Metal4", x, Y_PTAP_TOP + 0.5, Y_VSS, "vss", SUPPLY)
    stack(x, Y_VSS, 4, 5, 2)
for side in (-1, 1):
    xv = side * X_VDD
    stack(xv, Y_NTAP + 0.5, 1, 4, 2)
    stub("Metal4", xv, TRACKS["load", "vdd:shield"]["y"] - 0.145, Y_VDD, "vdd", SUPPLY)
    via3(xv, TRACKS["load", "vdd:shield"]["y"])
    TRACKS["load", "vdd:shield"]["xs"].append(xv)
    stack(xv, Y_VDD, 4, 5, 2)
for y_ptap, y_ntap, x1, x2 in cells:
    for y, net, x, rail in ((y_ptap, "vss", x1 + 0.6, Y_VSS), (y_ntap, "vdd", x2 - 0.6, Y_VDD)):
        if x1 < 0:
            x = x1 + x2 - x
        stack(x, y + 0.5, 1, 4)
        stub("Metal4", x, y + 0.5, rail, net)
        via4(x, rail)

# PORTS
for net, band_name in (("outp", "load"), ("outn", "load"), ("x", "reference"), ("vbn", "gates"), ("vr", "resistors")):
    label("Metal3", net, min(TRACKS[band_name, net]["xs"]) + 0.1, TRACKS[band_name, net]["y"])

# TEST NODES
# labelled for the benches' probes
for net, band_name in (("tapp", "load"), ("tapn", "load"), ("tapfp", "reference"), ("tapfn", "reference"), ("hs", "reference")):
    label("Metal3", net, min(TRACKS[band_name, net]["xs"]) + 0.1, TRACKS[band_name, net]["y"])

out = os.path.join("build", "gds", "squarer.gds")
os.makedirs(os.path.dirname(out), exist_ok=True)
draw_tracks()
ly.write(out)
print("wrote %s: %.1f x %.1f um" % (out, top.dbbox().width(), top.dbbox().height()))
