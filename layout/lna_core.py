# ----------------------------------------------------------------------------
# lna_core.py   Layout of the LNA core from SG13_dev PCells
# ----------------------------------------------------------------------------

import math
import os
import sys

import pya

# Put this folder on sys.path for draw.py, because klayout -r does not.
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import draw
from draw import snap

# ============================================================================
# Device sizes
# ============================================================================
# Keyed by the instance names of cells/lna_core.spice. Widths and lengths in
# um, ng for MOS. segments splits a long resistor into straight pieces in
# series, each drawn with its own l.

DEVICES = {
    "XC1":    dict(cell="cmim",  w=7.14,   l=7.14),
    "XCin":   dict(cell="cmim",  w=74.50,  l=74.50),
    "XMb":    dict(cell="nmos",  w=48.00,  l=0.13,   ng=12),
    "XRsb":   dict(cell="rsil",  w=4.00,   l=7.52,   segments=1),
    "XRbias": dict(cell="rppd",  w=0.50,   l=19.19,  segments=1),
    "XCvg":   dict(cell="cmim",  w=51.64,  l=51.64),
    "XCvcas": dict(cell="cmim",  w=51.64,  l=51.64),
    "XM1":    dict(cell="nmos",  w=612.00, l=0.13,   ng=153),
    "XM2":    dict(cell="nmos",  w=160.00, l=0.13,   ng=40),
    "XM4":    dict(cell="nmos",  w=16.00,  l=0.13,   ng=4),
    "XRfb1":  dict(cell="rsil",  w=1.00,   l=213.27, segments=7),
    "XRfb2":  dict(cell="rsil",  w=1.00,   l=105.86, segments=6),
    "XCfb":   dict(cell="cmim",  w=26.03,  l=26.03),
    "XRpar":  dict(cell="rsil",  w=2.00,   l=39.48,  segments=3),
    "XRload": dict(cell="rsil",  w=4.00,   l=0.50,   segments=1),
    "XRse":   dict(cell="rsil",  w=1.00,   l=134.33, segments=5),
    "XCc":    dict(cell="cmim",  w=44.94,  l=44.94),
    "XRg3":   dict(cell="rppd",  w=0.50,   l=38.65,  segments=1),
    "XM3":    dict(cell="nmos",  w=88.00,  l=0.13,   ng=22),
    "XMsp":   dict(cell="pmos",  w=240.00, l=1.00,   ng=24),
    "XMsd":   dict(cell="nmos",  w=24.00,  l=0.50,   ng=6),
    "XRsd":   dict(cell="rsil",  w=1.00,   l=51.65,  segments=4),
    "XCsk":   dict(cell="cmim",  w=36.51,  l=36.51),
    "XMsk":   dict(cell="nmos",  w=864.00, l=0.50,   ng=216),
    "XRsk":   dict(cell="rsil",  w=20.00,  l=27.90,  segments=1),
    "XCout":  dict(cell="cmim",  w=57.74,  l=57.74),
}

PORTS = ["rf_in", "rf_out", "lg_a", "lg_b", "ls", "lsh", "lse_a", "lse_b",
         "fbr", "vg", "vcas", "vbp", "vdd", "vss"]

# Layout choices
MB_UNIT     = 2      # Mb fingers per island in the M1 array
MSK_ROWS    = 6      # Msk is folded into this many rows
ISLAND_GAP  = 0.50   # between diffusion islands of one row
RING        = 1.00   # ptap ring width

# ============================================================================
# Drawing helpers
# ============================================================================

LAYERS = {
    "Activ": (1, 0),   "GatPoly": (5, 0), "Cont": (6, 0),   "pSD": (14, 0),
    "NWell": (31, 0),  "M1": (8, 0),      "V1": (19, 0),    "M2": (10, 0),
    "V2": (29, 0),     "M3": (30, 0),     "V3": (49, 0),    "M4": (50, 0),
    "V4": (66, 0),     "M5": (67, 0),     "TV1": (125, 0),  "TM1": (126, 0),
    "TV2": (133, 0),   "TM2": (134, 0),
}
METALS = ["M1", "M2", "M3", "M4", "M5", "TM1", "TM2"]
CUTS   = ["V1", "V2", "V3", "V4", "TV1", "TV2"]

# Cut size, cut space, enclosure below and above. The vias keep the 0.29 um
# space of large arrays (V1.b1 and the like) whatever their count.
CUT_RULES = {
    "V1":  (0.19, 0.29, 0.05, 0.05),
    "V2":  (0.19, 0.29, 0.05, 0.05),
    "V3":  (0.19, 0.29, 0.05, 0.05),
    "V4":  (0.19, 0.29, 0.05, 0.05),
    "TV1": (0.42, 0.42, 0.10, 0.42),
    "TV2": (0.90, 1.06, 0.50, 0.50),
}
MIN_WIDTH = {"M1": 0.16, "M2": 0.40, "M3": 0.40, "M4": 0.40, "M5": 0.40,
             "TM1": 1.64, "TM2": 2.00}

layout, top = draw.start("lna_core")
layer_index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}


def box(layer, x1, y1, x2, y2):
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    top.shapes(layer_index[layer]).insert(pya.DBox(x1, y1, x2, y2))
    return (x1, y1, x2, y2)


def cut_array(cut, x1, y1, x2, y2):
    size, space, _, _ = CUT_RULES[cut]
    pitch = size + space
    columns = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
    rows = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
    x0 = snap((x1 + x2 - (columns - 1) * pitch - size) / 2)
    y0 = snap((y1 + y2 - (rows - 1) * pitch - size) / 2)
    for i in range(columns):
        for j in range(rows):
            box(cut, x0 + i * pitch, y0 + j * pitch,
                x0 + i * pitch + size, y0 + j * pitch + size)


def stack(x1, y1, x2, y2, bottom, upper):
    """Via stack filling a box from metal bottom to metal upper."""
    lo, hi = METALS.index(bottom), METALS.index(upper)
    pads = {}
    for k in range(lo, hi + 1):
        metal = METALS[k]
        need = MIN_WIDTH[metal]
        if k < hi:
            need = max(need, MIN_WIDTH[METALS[k + 1]])
        grow = max(0.0, (need - (x2 - x1)) / 2)
        rise = max(0.0, (need - (y2 - y1)) / 2)
        pads[metal] = box(metal, x1 - grow, y1 - rise, x2 + grow, y2 + rise)
    for k in range(lo, hi):
        cut = CUTS[k]
        _, _, below, above = CUT_RULES[cut]
        a, b = pads[METALS[k]], pads[METALS[k + 1]]
        inner = (max(a[0] + below, b[0] + above), max(a[1] + below, b[1] + above),
                 min(a[2] - below, b[2] - above), min(a[3] - below, b[3] - above))
        cut_array(cut, *inner)
    return pads[upper]


def pcell(name, params, x, y, rotation=0):
    cell = layout.create_cell(name, "SG13_dev", params)
    trans = pya.DCplxTrans(1.0, rotation, False, snap(x), snap(y))
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    return cell, trans


def shapes_of(cell, trans, layer):
    region = pya.Region(cell.begin_shapes_rec(layer_index[layer]))
    region.merge()
    boxes = []
    for polygon in region.each():
        b = polygon.bbox().to_dtype(layout.dbu).transformed(trans)
        boxes.append((b.left, b.bottom, b.right, b.top))
    return boxes


def label(net, layer, x1, y1, x2, y2):
    """Port pin and text on a metal, in the top cell."""
    number = LAYERS[layer][0]
    pin = layout.layer(number, 2)
    text = layout.layer(number, 25)
    b = pya.DBox(snap(x1), snap(y1), snap(x2), snap(y2))
    top.shapes(pin).insert(b)
    top.shapes(text).insert(pya.DText(net, pya.DTrans(b.center().x, b.center().y)))


def um(value):
    return "%gu" % value


# MOS island ----------------------------------------------------------------
# The PCell puts stripe k (source for even k) at x + 0.15 + k * pitch and
# leaves every gate finger open. Gate bars, stripe vias and M2 tracks are
# drawn here.

def pitch_of(length):
    return 0.38 + length


def mos(kind, finger, length, ng, x, y):
    params = {"w": um(finger * ng), "l": um(length), "ng": str(ng)}
    cell, trans = pcell(kind, params, x, y)
    p = pitch_of(length)
    return dict(x=x, y=y, finger=finger, length=length, ng=ng, pitch=p,
                stripes=[x + 0.15 + k * p for k in range(ng + 1)],
                gates=[x + 0.34 + k * p for k in range(ng)],
                right=x + 0.30 + ng * p)


def gate_bar(island, side, track=0.9):
    """Poly bar joining every finger, contacted to an M1 bar, via to M2."""
    y, finger, length = island["y"], island["finger"], island["length"]
    left = island["gates"][0] - 0.10
    right = island["gates"][-1] + length + 0.10
    if side == "bottom":
        poly, metal, edge = (y - 0.70, y - 0.18), (y - 0.62, y - 0.26), y - 0.26
        far = edge - (track or 0)
    else:
        top_y = y + finger
        poly, metal, edge = (top_y + 0.18, top_y + 0.70), (top_y + 0.26, top_y + 0.62), top_y + 0.26
        far = edge + (track or 0)
    box("GatPoly", left, poly[0], right, poly[1])
    middle = (poly[0] + poly[1]) / 2
    for g in island["gates"]:
        c = g + length / 2
        box("Cont", c - 0.08, middle - 0.08, c + 0.08, middle + 0.08)
    island["bar"] = box("M1", island["stripes"][0] - 0.08, metal[0],
                        island["stripes"][-1] + 0.08, metal[1])
    if not track:
        return island["bar"]
    cut_array("V1", left + 0.05, metal[0] + 0.05, right - 0.05, metal[1] - 0.05)
    island["gate_track"] = box("M2", left, edge, right, far)
    return island["gate_track"]


def stripe_vias(island, stripes, y1, y2):
    """Vias from the chosen stripes to an M2 track between y1 and y2."""
    xs = [island["stripes"][k] for k in stripes]
    for xc in xs:
        box("M1", xc - 0.105, y1, xc + 0.105, y2)
        cut_array("V1", xc - 0.095, y1 + 0.05, xc + 0.095, y2 - 0.05)
    return box("M2", min(xs) - 0.25, y1, max(xs) + 0.25, y2)


def stripe_extend(island, stripes, y_to):
    """Runs the chosen M1 stripes out of the diffusion to y_to."""
    y, finger = island["y"], island["finger"]
    for k in stripes:
        xc = island["stripes"][k]
        if y_to < y:
            box("M1", xc - 0.08, y_to, xc + 0.08, y)
        else:
            box("M1", xc - 0.08, y + finger, xc + 0.08, y_to)


def sources(island):
    return list(range(0, island["ng"] + 1, 2))


def drains(island):
    return list(range(1, island["ng"] + 1, 2))


def tracks(island, gate="bottom"):
    """Lower and upper M2 track spans inside the fingers.

    The tracks keep 1 um apart and 0.8 um from the gate side, which cuts the
    coupling between source, drain and gate tracks.
    """
    y, finger = island["y"], island["finger"]
    near, far, gap = 0.8, 0.3, 1.0
    height = (finger - near - far - gap) / 2
    first = y + (near if gate == "bottom" else far)
    return (first, first + height), (first + height + gap, first + 2 * height + gap)


# Resistors, caps and ring --------------------------------------------------

def resistor(name, x, y, spacing=None, rotation=0):
    spec = DEVICES[name]
    segments = spec.get("segments", 1)
    piece = snap(spec["l"] / segments)
    params = {"w": um(spec["w"]), "l": um(piece), "b": "0",
              "NumberOfSegments": str(segments), "SegmentConnection": "Serial",
              "SegmentSpacing": um(spacing or spec["w"] + 1.0)}
    if spec["cell"] == "rsil":
        params.pop("b")
    cell, trans = pcell(spec["cell"], params, x, y, rotation)
    # the two free heads are the M1 pieces that touch one segment only
    heads = shapes_of(cell, trans, "M1")
    lone = sorted((b for b in heads if min(b[2] - b[0], b[3] - b[1]) < spec["w"] + 0.5
                   and max(b[2] - b[0], b[3] - b[1]) < spec["w"] + 0.5),
                  key=lambda b: (round(b[0], 3), b[1]))
    extent = cell.dbbox().transformed(trans)
    return dict(a=lone[0], b=lone[-1], bbox=(extent.left, extent.bottom, extent.right, extent.top))


def mim(name, x, y):
    spec = DEVICES[name]
    cell, trans = pcell("cmim", {"w": um(spec["w"]), "l": um(spec["l"])}, x, y)
    plate = shapes_of(cell, trans, "TM1")[0]
    bottom = shapes_of(cell, trans, "M5")[0]
    return dict(top=plate, bottom=bottom, x=x, y=y, w=spec["w"], l=spec["l"])


def ptap(x1, y1, x2, y2):
    cell, trans = pcell("ptap1", {"w": um(snap(x2 - x1)), "l": um(snap(y2 - y1))}, x1, y1)
    return shapes_of(cell, trans, "M1")[0]


def split(total, parts):
    """Splits a finger count into parts that differ by one at most."""
    return [total // parts + (1 if k < total % parts else 0) for k in range(parts)]


def center(b):
    return ((b[0] + b[2]) / 2, (b[1] + b[3]) / 2)


def plate_tab(cap, side, layer, length=4.0, size=2.0, shift=0.0):
    """A tab out of a plate, shifted along its edge; returns the end box."""
    plate = cap["top"] if layer == "TM1" else cap["bottom"]
    cx, cy = center(plate)
    cx, cy = cx + shift, cy + shift
    if side == "left":
        end = (plate[0] - length, cy - size / 2, plate[0] - length + size, cy + size / 2)
        box(layer, end[0], end[1], plate[0] + 0.5, end[3])
    elif side == "right":
        end = (plate[2] + length - size, cy - size / 2, plate[2] + length, cy + size / 2)
        box(layer, plate[2] - 0.5, end[1], end[2], end[3])
    elif side == "down":
        end = (cx - size / 2, plate[1] - length, cx + size / 2, plate[1] - length + size)
        box(layer, end[0], end[1], end[2], plate[1] + 0.5)
    else:
        end = (cx - size / 2, plate[3] + length - size, cx + size / 2, plate[3] + length)
        box(layer, end[0], plate[3] - 0.5, end[2], end[3])
    return end


def ring_stack(x, side, upper):
    """vss stack from the ring's M1 up to a metal, at x along a side."""
    if side == "top":
        return stack(x - 1.0, height - RING + 0.08, x + 1.0, height - 0.08, "M1", upper)
    if side == "right":
        return stack(width - RING + 0.08, x - 1.0, width - 0.08, x + 1.0, "M1", upper)
    return stack(0.08, x - 1.0, RING - 0.08, x + 1.0, "M1", upper)


def ring(width, height):
    """ptap ring on the cell's edge; the corners are filled without contacts."""
    ptap(0.0, 0.0, width, RING)
    ptap(0.0, height - RING, width, height)
    ptap(0.0, RING + 0.4, RING, height - RING - 0.4)
    ptap(width - RING, RING + 0.4, width, height - RING - 0.4)
    for x in (0.0, width - RING):
        for y1, y2 in ((RING - 0.1, RING + 0.5), (height - RING - 0.5, height - RING + 0.1)):
            box("Activ", x, y1, x + RING, y2)
            box("pSD", x - 0.03, y1, x + RING + 0.03, y2)
            box("M1", x + 0.08, y1 - 0.2, x + RING - 0.08, y2 + 0.2)


# ============================================================================
# Floorplan
# ============================================================================
# Left: the input caps and Cvg. Middle: Cfb with the feedback resistors on
# it, then the M1/Mb array along the bottom edge, the cascodes over its left
# end and the load resistors over them. Cc stands on Rse's upper end with
# the follower under its corner, and Cvcas hangs from the top edge to its
# right. Right: the sink, Csk and Cout stacked over Msp and Rsk.

x_left   = RING + 3.0
y_bottom = RING + 3.0

# ============================================================================
# Input caps
# ============================================================================

cin = mim("XCin", x_left + 0.6, y_bottom + 0.6)
c1 = mim("XC1", x_left + 0.6, cin["bottom"][3] + 3.0)
cvg = mim("XCvg", c1["bottom"][2] + 3.6, cin["bottom"][3] + 3.0)
x_core = max(cap["bottom"][2] for cap in (cin, c1, cvg)) + 6.0

# ============================================================================
# Feedback network
# ============================================================================
# Cfb stands on the bottom edge, so that its fbr pin is near the lg_b pin,
# which the macro ties to it. Rfb1 and Rfb2 stand on Cfb, with Rfb2's fbc end
# over Cfb's bottom plate.

cfb = mim("XCfb", x_core + 0.6, y_bottom + 0.6)
y_fb_res = cfb["bottom"][3] + 4.0
rfb1 = resistor("XRfb1", x_core, y_fb_res)
rfb2 = resistor("XRfb2", rfb1["bbox"][2] + 2.0, y_fb_res)

# ============================================================================
# M1/Mb array
# ============================================================================
# One row of 4 um fingers: a dummy at each end, M1 in chunks with Mb's
# islands spread between them. M1's gates take a bar under the row, Mb's a
# bar above it, so Mb's diode and its source run out under the row.

m1, mb = DEVICES["XM1"], DEVICES["XMb"]
finger = m1["w"] / m1["ng"]
mb_units = split(mb["ng"], math.ceil(mb["ng"] / MB_UNIT))
chunks = split(m1["ng"], len(mb_units) + 1)

x_rbias = max(cfb["bottom"][2], rfb2["bbox"][2]) + 4.0
x_array = x_rbias + 5.0
y_array = y_bottom + 8.0
y_gate = (y_array - 1.16, y_array - 0.26)
y_vg = (y_array - 3.10, y_array - 2.60)
y_sb = (y_array - 4.00, y_array - 3.50)
y_tap = (y_array - 5.60, y_array - 4.60)
lower, upper = tracks(dict(y=y_array, finger=finger))

row = []
x = x_array
dummy_left = mos("nmos", finger, m1["l"], 2, x, y_array)
x = dummy_left["right"] + ISLAND_GAP
for index, count in enumerate(chunks):
    chunk = mos("nmos", finger, m1["l"], count, x, y_array)
    chunk["role"] = "M1"
    row.append(chunk)
    x = chunk["right"] + ISLAND_GAP
    if index < len(mb_units):
        unit = mos("nmos", finger, mb["l"], mb_units[index], x, y_array)
        unit["role"] = "Mb"
        row.append(unit)
        x = unit["right"] + ISLAND_GAP
dummy_right = mos("nmos", finger, m1["l"], 2, x, y_array)
x_array_end = dummy_right["right"]

for dummy in (dummy_left, dummy_right):
    gate_bar(dummy, "bottom", track=None)
    stripe_extend(dummy, range(dummy["ng"] + 1), y_array - 0.30)
    box("M1", dummy["x"] + 0.07, y_tap[0] + 0.3, dummy["right"] - 0.07, dummy["bar"][3])

for island in row:
    if island["role"] == "M1":
        gate_bar(island, "bottom")
        stripe_vias(island, sources(island), *lower)
        stripe_vias(island, drains(island), *upper)
    else:
        gate_bar(island, "top", track=None)
        stripe_extend(island, drains(island), island["bar"][3])
        stripe_extend(island, drains(island), y_vg[0])
        stripe_extend(island, sources(island), y_sb[0])
        stripe_vias(island, drains(island), *y_vg)
        stripe_vias(island, sources(island), *y_sb)

chunks_x = (row[0]["x"], row[-1]["right"])
units = [island for island in row if island["role"] == "Mb"]
box("M2", chunks_x[0], lower[0], chunks_x[1], lower[1])
box("M2", chunks_x[0], upper[0], chunks_x[1], upper[1])
box("M2", x_rbias - 0.5, y_gate[0], chunks_x[1] - 0.1, y_gate[1])
box("M2", units[0]["x"], y_vg[0], units[-1]["right"], y_vg[1])
box("M2", units[0]["x"], y_sb[0], x_array_end + 4.0, y_sb[1])
tap_array = ptap(dummy_left["x"], y_tap[0], x_array_end + 10.0, y_tap[1])

# ============================================================================
# Cascodes M2 and M4
# ============================================================================
# One island above M1's left end: M4's fingers first, next to the feedback
# resistors, then M2's. Sources meet M1's drains in one M2 plate.

m2, m4 = DEVICES["XM2"], DEVICES["XM4"]
if m4["ng"] % 2:
    raise ValueError("M4 needs an even finger count to share its end source with M2")
y_casc = y_array + finger + 1.5
cascode = mos("nmos", finger, m2["l"], m2["ng"] + m4["ng"], row[0]["x"], y_casc)
gate_bar(cascode, "top")
c_lower, c_upper = tracks(cascode, "top")
stripe_vias(cascode, sources(cascode), *c_lower)
fb_track = stripe_vias(cascode, [k for k in drains(cascode) if k < m4["ng"]], *c_upper)
lse_track = stripe_vias(cascode, [k for k in drains(cascode) if k > m4["ng"]], *c_upper)
box("M2", cascode["x"], upper[0], cascode["right"], c_lower[1])

# ============================================================================
# Bias feed and mirror degeneration
# ============================================================================

rbias = resistor("XRbias", x_rbias, y_gate[1] - 0.10)
stack(*rbias["a"], "M1", "M2")
box("M2", x_rbias - 0.5, y_gate[0], rbias["a"][2], y_gate[1])

rsb = resistor("XRsb", x_array_end + 2.0, y_sb[0] + 0.40)
stack(rsb["a"][0], y_sb[0], rsb["a"][2], y_sb[1], "M1", "M2")
box("M1", rsb["a"][0], y_sb[0], rsb["a"][2], rsb["a"][3])

# ============================================================================
# Load and peaking resistors
# ============================================================================
# They stand over M2, with their lse_a ends at the bottom so that lse_a is
# only the cascode drain track and three short M3 risers. Rse comes last, so
# that its lse_b end is next to Cc.

y_res = y_casc + finger + 3.0
rpar = resistor("XRpar", fb_track[2] + 2.5, y_res)
rload = resistor("XRload", rpar["bbox"][2] + 2.0, y_res)
rse = resistor("XRse", rload["bbox"][2] + 2.0, y_res)

box("M3", lse_track[0], lse_track[1], lse_track[2], lse_track[3])
cut_array("V2", lse_track[0] + 0.05, lse_track[1] + 0.05, lse_track[2] - 0.05, lse_track[3] - 0.05)
for head in (rse["a"], rpar["a"], rload["a"]):
    stack(*head, "M1", "M3")
    box("M3", head[0], lse_track[1], head[2], head[3])

# fb: M4's drains to the feedback resistors on M3, over the top of M2
y_fb = y_res + 1.5
stack(fb_track[0], fb_track[1], fb_track[2], fb_track[3], "M2", "M3")
stack(*rfb1["a"], "M1", "M3")
stack(*rfb2["a"], "M1", "M3")
box("M3", fb_track[0], fb_track[1], fb_track[2], y_fb + 0.5)
box("M3", rfb2["a"][0], y_fb - 0.5, fb_track[2], y_fb + 0.5)
box("M3", rfb2["a"][0], y_fb - 0.5, rfb2["a"][2], rfb2["a"][3])
box("M3", rfb1["a"][0], rfb1["a"][1], rfb2["a"][2], rfb2["a"][3] + 0.2)

# ============================================================================
# Sink
# ============================================================================
# Msk is folded into rows joined by M3 risers (ssk, src and vsk in turn).
# Row pairs face each other with their src tracks and share gate tracks
# between pairs, which keeps src off vsk. The follower M3 stands apart under
# Cc, and src reaches the sink on one M4 run. Msp stands in its own well to
# the right, and Rsd and Rsk end on the tap strip under the block.

msk, msd, m3, msp = DEVICES["XMsk"], DEVICES["XMsd"], DEVICES["XM3"], DEVICES["XMsp"]
x_follow = x_array_end + 12.0
y_sink = y_bottom + 4.0
y_sink_tap = (y_sink - 3.0, y_sink - 2.0)

rsd = resistor("XRsd", x_follow, y_sink - 1.0)
x_msd = rsd["bbox"][2] + 3.0
sink_finger = msk["w"] / msk["ng"]
sink_ng = split(msk["ng"], MSK_ROWS)
diode = mos("nmos", msd["w"] / msd["ng"], msd["l"], msd["ng"], x_msd, y_sink)
gate_bar(diode, "bottom")
stripe_extend(diode, drains(diode), y_sink - 0.30)
s_lower, s_upper = tracks(diode)
ssd_track = stripe_vias(diode, sources(diode), *s_lower)

x_msk = diode["right"] + ISLAND_GAP
sink_rows = []
y = y_sink
for index in range(MSK_ROWS):
    side = ("bottom", "top")[index % 2]
    island = mos("nmos", sink_finger, msk["l"], sink_ng[index], x_msk, y)
    gate_bar(island, side)
    low, high = tracks(island, side)
    near, far = (low, high) if side == "bottom" else (high, low)
    island["ssk"] = stripe_vias(island, sources(island), *near)
    island["src"] = stripe_vias(island, drains(island), *far)
    sink_rows.append(island)
    y += sink_finger + (1.0 if side == "bottom" else 1.6)
x_msk_end = min(island["right"] for island in sink_rows)
x_msk_right = max(island["right"] for island in sink_rows)
box("M2", diode["gate_track"][0], diode["gate_track"][1], sink_rows[0]["gate_track"][2], diode["gate_track"][3])

y_top_tap = (sink_rows[-1]["gate_track"][3] + 0.5, sink_rows[-1]["gate_track"][3] + 1.5)
ptap(x_msd, y_top_tap[0], x_msk_right, y_top_tap[1])

# src bar over the sink, where the src risers meet the run to Cout
src_track = box("M2", x_msk + 3.9, y_top_tap[1] + 3.0, x_msk + 15.6, y_top_tap[1] + 3.95)

# risers over the sink rows
y_ssk_bar = (y_sink - 3.5, y_sink - 1.5)
count = int((x_msk_end - x_msk - 2.4) / 2.6) + 1
riser_nets = [(x_msk + 1.2 + 2.6 * k,
               "vsk" if k in (0, count - 1) else ("src" if k % 2 else "ssk"))
              for k in range(count)]
for x, net in riser_nets:
    if net == "vsk":
        spans = []
        for track in sorted(island["gate_track"] for island in sink_rows):
            if spans and track[1] <= spans[-1][3]:
                spans[-1] = (track[0], spans[-1][1], track[2], max(track[3], spans[-1][3]))
            else:
                spans.append(track)
    else:
        spans = [island[net] for island in sink_rows]
    y1 = y_ssk_bar[0] if net == "ssk" else spans[0][1]
    y2 = spans[-1][3]
    if net == "src" and src_track[0] + 0.6 < x < src_track[2] - 0.6:
        spans.append(src_track)
        y2 = src_track[3]
    half = 0.5 if net == "vsk" else 0.7
    box("M3", x - half, y1, x + half, y2)
    for span in spans:
        cut_array("V2", x - half + 0.05, span[1] + 0.05, x + half - 0.05, span[3] - 0.05)

# pull-up, with a well tap on either side
x_msp = x_msk_right + 5.0
pull = mos("pmos", msp["w"] / msp["ng"], msp["l"], msp["ng"], x_msp, y_sink)
gate_bar(pull, "bottom")
p_lower, p_upper = tracks(pull)
vdd_pull = stripe_vias(pull, sources(pull), *p_lower)
vsk_pull = stripe_vias(pull, drains(pull), *p_upper)
well_taps = []
for x in (x_msp - 2.0, pull["right"] + 1.0):
    cell, trans = pcell("ntap1", {"w": um(1.0), "l": um(pull["finger"])}, x, y_sink)
    well_taps.append(shapes_of(cell, trans, "M1")[0])
    tap = well_taps[-1]
    stack(tap[0], vdd_pull[1], tap[2], vdd_pull[3], "M1", "M2")
box("NWell", well_taps[0][0] - 1.1, y_sink - 1.3, well_taps[1][2] + 1.1, y_sink + pull["finger"] + 1.0)
box("M2", well_taps[0][0], vdd_pull[1], well_taps[1][2], vdd_pull[3])

vsk_riser = riser_nets[-1][0]
stack(vsk_pull[0], vsk_pull[1], vsk_pull[0] + 1.0, vsk_pull[3], "M2", "M3")
box("M3", vsk_riser - 0.5, vsk_pull[1], vsk_pull[0] + 1.0, vsk_pull[3])

rsk = resistor("XRsk", well_taps[1][2] + 4.0, y_sink - 1.0)
sink_tap = ptap(rsd["bbox"][0], y_sink_tap[0], rsk["bbox"][2], y_sink_tap[1])

# Rsk's lower end takes vss, so the sink current reaches the vss strap on M2
# straight down; its other end meets the ssk bar
vss_head, ssk_head = sorted((rsk["a"], rsk["b"]), key=lambda b: (b[1], -b[0]))
if abs(ssk_head[1] - vss_head[1]) < 1.0:
    vss_head, ssk_head = rsk["b"], rsk["a"]
box("M3", x_msk, y_ssk_bar[0], ssk_head[0] + 2.0, y_ssk_bar[1])
stack(*ssk_head, "M1", "M3")
box("M3", ssk_head[0], y_ssk_bar[0], ssk_head[0] + 2.0, ssk_head[3])
for head in (vss_head, rsd["b"]):
    box("M1", head[0], sink_tap[3] - 0.2, head[2], head[3])
stack(*vss_head, "M1", "M2")
box("M2", vss_head[0], 0.08, vss_head[2], vss_head[3])

# ssd between the diode and Rsd
stack(*rsd["a"], "M1", "M2")
box("M2", rsd["a"][0], rsd["a"][1], rsd["a"][2], ssd_track[3])
box("M2", rsd["a"][0], ssd_track[1], ssd_track[2], ssd_track[3])

# ============================================================================
# Caps
# ============================================================================
# Cc stands over the load resistors with Rse's lse_b end under its lower
# left corner, and Cvcas hangs from the top edge right of it. Csk and Cout
# are stacked over Msp and Rsk. Top plates leave on TM1 and bottom plates on
# M5 tabs, so that no via lands under a MIM.

y_caps = max(r["bbox"][3] for r in (rse, rpar)) + 6.0
cc = mim("XCc", center(rse["b"])[0] - 2.42, y_caps)
x_cvcas = cc["bottom"][2] + 9.5
x_cout = x_msk_right + 20.16
csk = mim("XCsk", x_cout, y_sink + pull["finger"] + 4.0)
cout = mim("XCout", x_cout, csk["bottom"][3] + 3.0)
y_cap_top = max(c["bottom"][3] for c in (cc, cout, csk, cvg))

width = max(cout["bottom"][2], csk["bottom"][2], rsk["bbox"][2]) + 4.0 + RING
height = y_cap_top + 9.0 + RING
y_vdd = (height - RING - 6.0, height - RING - 1.0)

cvcas = mim("XCvcas", x_cvcas, height - RING - 6.6 - DEVICES["XCvcas"]["l"])

# ============================================================================
# Follower
# ============================================================================
# M3 sits under Cc's lower left corner with its gate bar on top, so that g3
# is the gate bar, Rg3's head and one short M5 stub to the bottom plate,
# with nothing under the plate. src takes the track next to the gates,
# where the follower bootstraps the coupling, and vdd the far one.

y_m3 = y_caps - 11.9
follower = mos("nmos", m3["w"] / m3["ng"], m3["l"], m3["ng"], rse["bbox"][2] + 2.5, y_m3)
gate_bar(follower, "top", track=None)
f_lower, f_upper = tracks(follower, "top")
vdd_track = stripe_vias(follower, drains(follower), *f_lower)
src_follow = stripe_vias(follower, sources(follower), *f_upper)
ptap(follower["x"], y_m3 - 2.5, follower["right"], y_m3 - 1.5)

# turned, the PCell puts its far head l + 0.43 um left of the origin
x_rg3 = follower["x"] + 3.0 + DEVICES["XRg3"]["l"] + 0.43
rg3 = resistor("XRg3", x_rg3, follower["bar"][3] + 2.18, rotation=90)
g3_head, rg3_vdd = sorted((rg3["a"], rg3["b"]), key=lambda b: b[0])


# ============================================================================
# Input
# ============================================================================

x_bus = (0.3, 2.1)
for cap in (cin, c1):
    end = plate_tab(cap, "left", "TM1", length=cap["top"][0] - x_bus[0])
    box("TM1", end[0], end[1], end[2], end[3])
rf_in_bus = box("TM1", 0.0, center(cin["top"])[1] - 1.0, x_bus[1], center(c1["top"])[1] + 1.0)
lg_a_tab = box("M5", 0.0, cin["bottom"][1] + 1.0, cin["bottom"][0] + 0.5, cin["bottom"][1] + 4.0)
y = c1["bottom"][1] + 0.8
box("M5", RING - 0.08, y - 0.5, c1["bottom"][0] + 0.5, y + 0.5)
ring_stack(y, "left", "M5")

# ============================================================================
# Gate, bias and source nets
# ============================================================================

# lg_b leaves on M4 from near the middle of its track, between two ls
# risers. A feed at the end would put a third of the track's resistance in
# series with every gate.
x_lg_b = chunks_x[0] + 3.0 + 1.5 * (chunks_x[1] - chunks_x[0] - 6.0) / 4
stack(x_lg_b - 0.6, y_gate[0], x_lg_b + 0.6, y_gate[1], "M2", "M4")
lg_b_pin = box("M4", x_lg_b - 0.6, 0.0, x_lg_b + 0.6, y_gate[1])

# vg: Mb, Rbias, Cvg and the pin on one M4 riser
x_vg = x_rbias - 1.6
box("M2", x_vg - 0.6, y_vg[0], units[0]["x"] + 0.5, y_vg[1])
stack(x_vg - 0.6, y_vg[0], x_vg + 0.6, y_vg[1], "M2", "M4")
stack(*rbias["b"], "M1", "M3")
box("M3", x_vg - 0.6, rbias["b"][1] - 0.1, rbias["b"][2], rbias["b"][3] + 0.1)
stack(x_vg - 0.6, rbias["b"][1] - 0.1, x_vg + 0.6, rbias["b"][3] + 0.1, "M3", "M4")
vg_end = plate_tab(cvg, "right", "TM1", length=x_vg + 1.0 - cvg["top"][2])
stack(*vg_end, "M4", "TM1")
vg_pin = box("M4", x_vg - 0.6, y_vg[0], x_vg + 0.6, height)

# ls: M3 over the source track, dropped to a bar at the cell's bottom edge
ls_bar = (chunks_x[0] + 2.0, RING + 0.4, chunks_x[1] - 2.0, y_tap[0] - 0.4)
box("M3", chunks_x[0], lower[0], chunks_x[1], lower[1])
cut_array("V2", chunks_x[0] + 0.05, lower[0] + 0.05, chunks_x[1] - 0.05, lower[1] - 0.05)
box("M3", *ls_bar)
for k in range(5):
    x = ls_bar[0] + 1.0 + k * (ls_bar[2] - ls_bar[0] - 2.0) / 4
    box("M3", x - 1.0, ls_bar[1], x + 1.0, lower[1])
ls_pin = box("M3", ls_bar[0], 0.0, ls_bar[0] + 3.0, ls_bar[3])

# vss for the array strip, the dummies and Rsb
box("M1", tap_array[0], 0.0, tap_array[0] + 2.0, tap_array[3])
box("M1", tap_array[2] - 2.0, 0.0, tap_array[2], tap_array[3])
rsb_tap = ptap(rsb["bbox"][2] + 1.0, y_tap[1] + 0.4, rsb["bbox"][2] + 2.0, rsb["b"][3] + 0.5)
box("M1", rsb_tap[0], tap_array[3] - 0.2, rsb_tap[2], rsb_tap[1] + 0.2)
box("M1", rsb["b"][0], rsb["b"][1], rsb_tap[2], rsb["b"][3])

# ============================================================================
# Cascode drain, feedback and load nets
# ============================================================================

# vcas: the cascode gate track runs right on M2 past the load resistors,
# then up on M3 to a tab under Cvcas, clear of Cc
x_vcas = cvcas["bottom"][0] + 2.6
box("M2", cascode["gate_track"][2] - 0.5, cascode["gate_track"][1], x_vcas + 0.6, cascode["gate_track"][3])
stack(x_vcas - 0.6, cascode["gate_track"][1], x_vcas + 0.6, cascode["gate_track"][3], "M2", "M3")
vcas_foot = plate_tab(cvcas, "down", "TM1", shift=x_vcas - center(cvcas["top"])[0])
box("M3", x_vcas - 0.6, cascode["gate_track"][1], x_vcas + 0.6, vcas_foot[3])
stack(*vcas_foot, "M3", "TM1")
vcas_end = plate_tab(cvcas, "up", "TM1")
vcas_pin = box("TM1", vcas_end[0], vcas_end[1], vcas_end[2], height)

# fbr on the top plate, down to the bottom edge; fbc on the bottom plate
stack(*rfb2["b"], "M1", "M5")
box("M5", rfb2["b"][0], cfb["bottom"][3] - 0.5, rfb2["b"][2], rfb2["b"][3])
fbr_pin = box("TM1", cfb["top"][2] - 3.0, 0.0, cfb["top"][2] - 1.0, cfb["top"][1] + 0.5)

# lse_a and lsh up the channel left of Cc. The lse_a riser carries only the
# RF current into Lse, so it is a minimum M5 line, which has the least
# fringe to the substrate of the thin metals.
x_lse_a = center(rpar["a"])[0]
stack(x_lse_a - 0.6, lse_track[1], x_lse_a + 0.6, lse_track[3], "M3", "M5")
lse_a_pin = box("M5", x_lse_a - 0.2, lse_track[1], x_lse_a + 0.2, height)
stack(*rload["b"], "M1", "M4")
x_lsh = center(rload["b"])[0]
lsh_pin = box("M4", x_lsh - 1.5, rload["b"][1], x_lsh + 1.5, height)

# lse_b: a TM1 tab from Cc's top plate straight down onto Rse's end, and
# the pin on a minimum M5 line from a tab at the plate's upper edge
stack(*rse["b"], "M1", "TM1")
y_run = center(rse["b"])[1] - 1.0
x_lse_b = center(rse["b"])[0]
shift = x_lse_b - center(cc["top"])[0]
cc_end = plate_tab(cc, "down", "TM1", length=cc["top"][1] - y_run, shift=shift)
cc_top_end = plate_tab(cc, "up", "TM1", shift=shift)
stack(*cc_top_end, "M5", "TM1")
lse_b_pin = box("M5", x_lse_b - 0.2, cc_top_end[1], x_lse_b + 0.2, height)

# vdd from Rpar and Rfb1 on M3 risers to the strap
vdd_strap = box("M3", 0.0, y_vdd[0], width, y_vdd[1])
for head in (rpar["b"], rfb1["b"]):
    stack(*head, "M1", "M3")
    xc = center(head)[0]
    box("M3", xc - 0.6, head[1], xc + 0.6, y_vdd[1])

# ============================================================================
# Follower nets
# ============================================================================

# g3: gate bar, Rg3's head and a stub up to Cc's bottom plate. The bar has
# no M2 track, because the follower's gate resistance is of no account
# against Cc and Rg3.
x_g3 = center(g3_head)[0]
stack(*g3_head, "M1", "M5")
stack(x_g3 - 0.2, follower["bar"][1], x_g3 + 0.2, follower["bar"][3], "M1", "M2")
box("M2", x_g3 - 0.2, follower["bar"][1], x_g3 + 0.2, g3_head[3])
box("M5", x_g3 - 0.5, g3_head[1], x_g3 + 0.5, cc["bottom"][1] + 0.5)

# vdd: the follower drain and Rg3 on a riser between Cc and Cvcas, Msp and
# its well on a riser left of Cout. The follower's vdd run and riser are
# 3 um wide for the sink current, which reaches about 7 mA at -40 C.
x_rg3_vdd = (cc["bottom"][2] + cvcas["bottom"][0]) / 2
stack(*vdd_track, "M2", "M3")
box("M3", vdd_track[0], vdd_track[3] - 3.0, x_rg3_vdd + 1.5, vdd_track[3])
stack(*rg3_vdd, "M1", "M3")
box("M3", rg3_vdd[0], rg3_vdd[1], x_rg3_vdd, rg3_vdd[3])
box("M3", x_rg3_vdd - 1.5, vdd_track[3] - 3.0, x_rg3_vdd + 1.5, y_vdd[1])
x_vdd = cout["bottom"][0] - 6.0
y_vdd_bar = (src_track[3] + 1.0, src_track[3] + 3.0)
box("M3", x_vdd - 1.5, y_vdd_bar[0], well_taps[1][2], y_vdd_bar[1])
box("M3", x_vdd - 1.5, y_vdd_bar[0], x_vdd + 1.5, y_vdd[1])
stack(well_taps[1][0], vdd_pull[1], well_taps[1][2], vdd_pull[3], "M2", "M3")
box("M3", well_taps[1][0], vdd_pull[1], well_taps[1][2], y_vdd_bar[1])

# src: the follower to the sink on a 2.7 um M4 run, which carries the sink
# current, and on to Cout's bottom plate. The run ends on a plate over the
# src bar with a via on every src riser.
src_end = plate_tab(cout, "left", "M5", length=3.0, shift=4.0 - cout["l"] / 2)
x_src = src_track[2] + 1.0
box("M2", src_track[2] - 0.5, src_track[1], x_src + 0.6, src_track[3])
stack(x_src - 0.6, src_track[1], x_src + 0.6, src_track[3], "M2", "M4")
y_src = y_caps - 10.0
box("M4", x_src - 0.6, src_track[1], x_src + 0.6, y_src + 0.6)
y_src_run = (vdd_track[3] + 0.5, vdd_track[3] + 3.2)
src_pad = (follower["right"] + 0.5, y_src_run[0], follower["right"] + 3.5, y_src_run[1])
box("M2", src_follow[2] - 0.5, src_follow[1], src_pad[2], src_follow[3])
stack(*src_pad, "M2", "M4")
box("M4", src_pad[0], y_src_run[0], x_src + 0.6, y_src_run[1])
box("M4", src_track[0], src_track[1], x_src + 0.6, y_src_run[1])
for x, net in riser_nets:
    if net == "src" and src_track[0] + 0.6 < x < src_track[2] - 0.6:
        cut_array("V3", x - 0.65, src_track[1] + 0.05, x + 0.65, src_track[3] - 0.05)
box("M4", x_src - 0.6, y_src - 0.6, center(src_end)[0] + 0.6, y_src + 0.6)
box("M4", center(src_end)[0] - 0.6, y_src - 0.6, center(src_end)[0] + 0.6, src_end[3])
stack(*src_end, "M4", "M5")
rf_out_pin = box("TM1", cout["top"][2] - 3.0, cout["top"][3] - 0.5, cout["top"][2] - 1.0, height)

# vsk to Csk, low along the sink and up to Csk over Rsk
csk_end = plate_tab(csk, "down", "TM1", length=4.0)
x_vsk = (x_msk_right + x_msp) / 2 - 1.0
y_vsk = vsk_pull[1] + 1.0
stack(x_vsk - 0.6, y_vsk - 0.6, x_vsk + 0.6, y_vsk + 0.6, "M3", "M4")
box("M4", x_vsk - 0.6, y_vsk - 0.6, center(csk_end)[0] + 0.6, y_vsk + 0.6)
box("M4", center(csk_end)[0] - 0.6, y_vsk - 0.6, center(csk_end)[0] + 0.6, csk_end[3])
stack(*csk_end, "M4", "TM1")

# vbp out of the bottom edge
x_vbp = pull["gate_track"][2] - 0.6
stack(x_vbp - 0.6, pull["gate_track"][1], x_vbp + 0.6, pull["gate_track"][3], "M2", "M4")
vbp_pin = box("M4", x_vbp - 0.6, 0.0, x_vbp + 0.6, pull["gate_track"][3])

# vss: sink strips and the bias caps' bottom plates
box("M1", sink_tap[0], 0.0, sink_tap[0] + 2.0, sink_tap[3])
box("M1", sink_tap[2] - 2.0, 0.0, sink_tap[2], sink_tap[3])
x_tie = x_msd + 1.0
stack(x_tie - 0.6, y_top_tap[0], x_tie + 0.6, y_top_tap[1], "M1", "M3")
stack(x_tie - 0.6, y_sink_tap[0], x_tie + 0.6, y_sink_tap[1], "M1", "M3")
box("M3", x_tie - 0.6, y_sink_tap[0], x_tie + 0.6, y_top_tap[1])
for cap in (cvg, cvcas):
    x = cap["bottom"][2] - 3.0
    box("M5", x - 1.0, cap["bottom"][3] - 0.5, x + 1.0, height - 0.08)
    ring_stack(x, "top", "M5")
y = center(csk["bottom"])[1]
box("M5", csk["bottom"][2] - 0.5, y - 1.0, width - 0.08, y + 1.0)
ring_stack(y, "right", "M5")

# ============================================================================
# Ring and ports
# ============================================================================

ring(width, height)

# vss strap over the bottom side of the ring, for the sink's current; it
# stops short of the ls bar to keep ls off vss
for x1, x2 in ((0.08, ls_bar[0] - 1.0), (ls_bar[2] + 1.0, width - 0.08)):
    box("M2", x1, 0.08, x2, 3.5)
    cut_array("V1", x1 + 0.2, 0.21, x2 - 0.2, 0.79)

pins = {
    "rf_in":  ("TM1", (0.0, rf_in_bus[1], x_bus[1], rf_in_bus[1] + 2.0)),
    "rf_out": ("TM1", (rf_out_pin[0], height - 2.0, rf_out_pin[2], height)),
    "lg_a":   ("M5",  (0.0, lg_a_tab[1], 2.0, lg_a_tab[3])),
    "lg_b":   ("M4",  (lg_b_pin[0], 0.0, lg_b_pin[2], 2.0)),
    "ls":     ("M3",  (ls_pin[0], 0.0, ls_pin[2], 2.0)),
    "lsh":    ("M4",  (lsh_pin[0], height - 2.0, lsh_pin[2], height)),
    "lse_a":  ("M5",  (lse_a_pin[0], height - 2.0, lse_a_pin[2], height)),
    "lse_b":  ("M5",  (lse_b_pin[0], height - 2.0, lse_b_pin[2], height)),
    "fbr":    ("TM1", (fbr_pin[0], 0.0, fbr_pin[2], 2.0)),
    "vg":     ("M4",  (vg_pin[0], height - 2.0, vg_pin[2], height)),
    "vcas":   ("TM1", (vcas_pin[0], height - 2.0, vcas_pin[2], height)),
    "vbp":    ("M4",  (vbp_pin[0], 0.0, vbp_pin[2], 2.0)),
    "vdd":    ("M3",  (0.0, y_vdd[0], 2.0, y_vdd[1])),
    "vss":    ("M1",  box("M1", width / 2 - 1.0, 0.08, width / 2 + 1.0, RING - 0.08)),
}
for net in PORTS:
    layer, b = pins[net]
    label(net, layer, *b)

# ============================================================================
# Output
# ============================================================================

draw.save(globals().get("out", "build/layout"))
print("lna_core %.2f x %.2f um" % (width, height))
