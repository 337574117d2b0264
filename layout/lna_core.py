# ----------------------------------------------------------------------------
# lna_core.py   Layout of the LNA core from SG13_dev PCells
# ----------------------------------------------------------------------------

import math
import os
import sys

# Put this folder on sys.path for draw.py, because klayout -r does not.
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import draw
from draw import Mos, box, boxes, center, cut_array, label, pcell, ptap, snap, stack

# ============================================================================
# Device sizes (cells/lna_core.spice)
# ============================================================================
# w and l in um, ng fingers. A resistor's ng is its count of straight
# segments in series, each drawn with its own l.

DEVICES = {
    # input match and bias
    "XC1":     ("cmim",    7.14,    7.14,   1),
    "XCin":    ("cmim",   74.50,   74.50,   1),
    "XMb":     ("nmos",   48.00,    0.13,  12),
    "XRsb":    ("rsil",    4.00,    7.52,   1),
    "XRbias":  ("rppd",    0.50,   19.19,   1),
    "XCvg":    ("cmim",   51.64,   51.64,   1),
    "XCvcas":  ("cmim",   51.64,   51.64,   1),
    # input device and cascodes
    "XM1":     ("nmos",  612.00,    0.13, 153),
    "XM2":     ("nmos",  160.00,    0.13,  40),
    "XM4":     ("nmos",   16.00,    0.13,   4),
    # feedback
    "XRfb1":   ("rsil",    1.00,  213.27,   7),
    "XRfb2":   ("rsil",    1.00,  105.86,   6),
    "XCfb":    ("cmim",   26.03,   26.03,   1),
    # load and peaking
    "XRpar":   ("rsil",    2.00,   39.48,   3),
    "XRload":  ("rsil",    4.00,    0.50,   1),
    "XRse":    ("rsil",    1.00,  134.33,   5),
    # follower and sink
    "XCc":     ("cmim",   44.94,   44.94,   1),
    "XRg3":    ("rppd",    0.50,   38.65,   1),
    "XM3":     ("nmos",   88.00,    0.13,  22),
    "XMsp":    ("pmos",  240.00,    1.00,  24),
    "XMsd":    ("nmos",   24.00,    0.50,   6),
    "XRsd":    ("rsil",    1.00,   51.65,   4),
    "XCsk":    ("cmim",   36.51,   36.51,   1),
    "XMsk":    ("nmos",  864.00,    0.50, 216),
    "XRsk":    ("rsil",   20.00,   27.90,   1),
    "XCout":   ("cmim",   57.74,   57.74,   1),
    # standby
    "XMwake":  ("pmos",   40.00,    0.13,   8),
    "XMwkp":   ("pmos",    1.00,    0.13,   1),
    "XMwkn":   ("nmos",    0.50,    0.13,   1),
    "XMskoff": ("nmos",    2.00,    0.13,   1),
    "XMactp":  ("pmos",    1.00,    0.13,   1),
    "XMactn":  ("nmos",    0.50,    0.13,   1),
}

PORTS = ["rf_in", "rf_out", "lg_a", "lg_b", "ls", "lsh", "lse_a", "lse_b",
         "fbr", "vg", "vcas", "vbp", "active", "wake", "vdd", "vss"]

# Layout choices
MB_UNIT     = 2      # Mb fingers per island in the M1 array
MSK_ROWS    = 6      # Msk is folded into this many rows
ISLAND_GAP  = 0.50   # between diffusion islands of one row
RING        = 1.00   # ptap ring width

draw.start("lna_core", DEVICES)


# ============================================================================
# Resistors, caps and ring
# ============================================================================

def resistor(name, x, y, spacing=None, rotation=0):
    """A resistor PCell of straight segments in series; returns its heads and extent."""
    kind, w, l, segments = DEVICES[name]
    params = dict(w=w, l=snap(l / segments), NumberOfSegments=str(segments),
                  SegmentConnection="Serial", SegmentSpacing=spacing or w + 1.0)
    if kind != "rsil":
        params["b"] = "0"
    instance = pcell(kind, x, y, rotation, **params)
    # the two free heads are the Metal1 pieces that touch one segment only
    lone = sorted((b for b in boxes(instance, "Metal1") if min(b[2] - b[0], b[3] - b[1]) < w + 0.5
                   and max(b[2] - b[0], b[3] - b[1]) < w + 0.5),
                  key=lambda b: (round(b[0], 3), b[1]))
    extent = instance.dbbox()
    return dict(a=lone[0], b=lone[-1], bbox=(extent.left, extent.bottom, extent.right, extent.top))


def mim(name, x, y):
    _, w, l, _ = DEVICES[name]
    instance = pcell("cmim", x, y, w=w, l=l)
    return dict(top=boxes(instance, "TopMetal1")[0], bottom=boxes(instance, "Metal5")[0], x=x, y=y, w=w, l=l)


def split(total, parts):
    """Splits a finger count into parts that differ by one at most."""
    return [total // parts + (1 if k < total % parts else 0) for k in range(parts)]


def island(name, x, y, finger, ng):
    """A row of ng fingers of one device, with no gate bar yet."""
    return Mos(name, x, y, w=finger * ng, ng=ng, gate=False)


def plate_tab(cap, side, layer, length=4.0, size=2.0, shift=0.0):
    """A tab out of a plate, shifted along its edge; returns the end box."""
    plate = cap["top"] if layer == "TopMetal1" else cap["bottom"]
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
    """vss stack from the ring's Metal1 up to a metal, at x along a side."""
    if side == "top":
        return stack(x - 1.0, height - RING + 0.08, x + 1.0, height - 0.08, "Metal1", upper)
    if side == "right":
        return stack(width - RING + 0.08, x - 1.0, width - 0.08, x + 1.0, "Metal1", upper)
    return stack(0.08, x - 1.0, RING - 0.08, x + 1.0, "Metal1", upper)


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
            box("Metal1", x + 0.08, y1 - 0.2, x + RING - 0.08, y2 + 0.2)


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

_, m1_w, _, m1_ng = DEVICES["XM1"]
mb_ng = DEVICES["XMb"][3]
finger = m1_w / m1_ng
mb_units = split(mb_ng, math.ceil(mb_ng / MB_UNIT))
chunks = split(m1_ng, len(mb_units) + 1)

x_rbias = max(cfb["bottom"][2], rfb2["bbox"][2]) + 4.0
x_array = x_rbias + 5.0
y_array = y_bottom + 8.0
y_gate = (y_array - 1.16, y_array - 0.26)
y_vg = (y_array - 3.10, y_array - 2.60)
y_sb = (y_array - 4.00, y_array - 3.50)
y_tap = (y_array - 5.60, y_array - 4.60)

row = []
x = x_array
dummy_left = island("XM1", x, y_array, finger, 2)
x = dummy_left.right + ISLAND_GAP
for index, count in enumerate(chunks):
    chunk = island("XM1", x, y_array, finger, count)
    row.append(chunk)
    x = chunk.right + ISLAND_GAP
    if index < len(mb_units):
        unit = island("XMb", x, y_array, finger, mb_units[index])
        row.append(unit)
        x = unit.right + ISLAND_GAP
dummy_right = island("XM1", x, y_array, finger, 2)
x_array_end = dummy_right.right
lower, upper = dummy_left.tracks()

for dummy in (dummy_left, dummy_right):
    dummy.gate_strap("bottom", track=None)
    dummy.run_out(dummy.cols, y_array - 0.30)
    box("Metal1", dummy.x + 0.07, y_tap[0] + 0.3, dummy.right - 0.07, dummy.gate_metal[3])

for device in row:
    if device.name == "XM1":
        device.gate_strap("bottom")
        device.track(device.sources(), *lower)
        device.track(device.drains(), *upper)
    else:
        device.gate_strap("top", track=None)
        device.run_out(device.drains(), device.gate_metal[3])
        device.run_out(device.drains(), y_vg[0])
        device.run_out(device.sources(), y_sb[0])
        device.track(device.drains(), *y_vg)
        device.track(device.sources(), *y_sb)

chunks_x = (row[0].x, row[-1].right)
units = [device for device in row if device.name == "XMb"]
box("Metal2", chunks_x[0], lower[0], chunks_x[1], lower[1])
box("Metal2", chunks_x[0], upper[0], chunks_x[1], upper[1])
box("Metal2", x_rbias - 0.5, y_gate[0], chunks_x[1] - 0.1, y_gate[1])
box("Metal2", units[0].x, y_vg[0], units[-1].right, y_vg[1])
box("Metal2", units[0].x, y_sb[0], x_array_end + 4.0, y_sb[1])
tap_array = ptap(dummy_left.x, y_tap[0], x_array_end + 10.0, y_tap[1])

# ============================================================================
# Cascodes M2 and M4
# ============================================================================
# One island above M1's left end: M4's fingers first, next to the feedback
# resistors, then M2's. Sources meet M1's drains in one M2 plate.

m2_ng, m4_ng = DEVICES["XM2"][3], DEVICES["XM4"][3]
if m4_ng % 2:
    raise ValueError("M4 needs an even finger count to share its end source with M2")
y_casc = y_array + finger + 1.5
cascode = island("XM2", row[0].x, y_casc, finger, m2_ng + m4_ng)
cascode.gate_strap("top")
c_lower, c_upper = cascode.tracks("top")
cascode.track(cascode.sources(), *c_lower)
fb_track = cascode.track(cascode.drains()[:m4_ng // 2], *c_upper)
lse_track = cascode.track(cascode.drains()[m4_ng // 2:], *c_upper)
box("Metal2", cascode.x, upper[0], cascode.right, c_lower[1])

# ============================================================================
# Bias feed and mirror degeneration
# ============================================================================

rbias = resistor("XRbias", x_rbias, y_gate[1] - 0.10)
stack(*rbias["a"], "Metal1", "Metal2")
box("Metal2", x_rbias - 0.5, y_gate[0], rbias["a"][2], y_gate[1])

rsb = resistor("XRsb", x_array_end + 2.0, y_sb[0] + 0.40)
stack(rsb["a"][0], y_sb[0], rsb["a"][2], y_sb[1], "Metal1", "Metal2")
box("Metal1", rsb["a"][0], y_sb[0], rsb["a"][2], rsb["a"][3])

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

box("Metal3", lse_track[0], lse_track[1], lse_track[2], lse_track[3])
cut_array("Via2", lse_track[0] + 0.05, lse_track[1] + 0.05, lse_track[2] - 0.05, lse_track[3] - 0.05)
for head in (rse["a"], rpar["a"], rload["a"]):
    stack(*head, "Metal1", "Metal3")
    box("Metal3", head[0], lse_track[1], head[2], head[3])

# fb: M4's drains to the feedback resistors on M3, over the top of M2
y_fb = y_res + 1.5
stack(fb_track[0], fb_track[1], fb_track[2], fb_track[3], "Metal2", "Metal3")
stack(*rfb1["a"], "Metal1", "Metal3")
stack(*rfb2["a"], "Metal1", "Metal3")
box("Metal3", fb_track[0], fb_track[1], fb_track[2], y_fb + 0.5)
box("Metal3", rfb2["a"][0], y_fb - 0.5, fb_track[2], y_fb + 0.5)
box("Metal3", rfb2["a"][0], y_fb - 0.5, rfb2["a"][2], rfb2["a"][3])
box("Metal3", rfb1["a"][0], rfb1["a"][1], rfb2["a"][2], rfb2["a"][3] + 0.2)

# ============================================================================
# Sink
# ============================================================================
# Msk is folded into rows joined by M3 risers (ssk, src and vsk in turn).
# Row pairs face each other with their src tracks and share gate tracks
# between pairs, which keeps src off vsk. The follower M3 stands apart under
# Cc, and src reaches the sink on one M4 run. Msp stands in its own well to
# the right, and Rsd and Rsk end on the tap strip under the block.

x_follow = x_array_end + 12.0
y_sink = y_bottom + 4.0
y_sink_tap = (y_sink - 3.0, y_sink - 2.0)

rsd = resistor("XRsd", x_follow, y_sink - 1.0)
x_msd = rsd["bbox"][2] + 3.0
_, msk_w, _, msk_ng = DEVICES["XMsk"]
sink_finger = msk_w / msk_ng
sink_ng = split(msk_ng, MSK_ROWS)
diode = Mos("XMsd", x_msd, y_sink, gate=False)
diode.gate_strap("bottom")
diode.run_out(diode.drains(), y_sink - 0.30)
s_lower, s_upper = diode.tracks()
ssd_track = diode.track(diode.sources(), *s_lower)

x_msk = diode.right + ISLAND_GAP
sink_rows = []
y = y_sink
for index in range(MSK_ROWS):
    side = ("bottom", "top")[index % 2]
    sink = island("XMsk", x_msk, y, sink_finger, sink_ng[index])
    sink.gate_strap(side)
    low, high = sink.tracks(side)
    near, far = (low, high) if side == "bottom" else (high, low)
    sink.nets = dict(ssk=sink.track(sink.sources(), *near), src=sink.track(sink.drains(), *far))
    sink_rows.append(sink)
    y += sink_finger + (1.0 if side == "bottom" else 1.6)
x_msk_end = min(sink.right for sink in sink_rows)
x_msk_right = max(sink.right for sink in sink_rows)
box("Metal2", diode.gate_track[0], diode.gate_track[1], sink_rows[0].gate_track[2], diode.gate_track[3])

y_top_tap = (sink_rows[-1].gate_track[3] + 0.5, sink_rows[-1].gate_track[3] + 1.5)
ptap(x_msd, y_top_tap[0], x_msk_right, y_top_tap[1])

# src bar over the sink, where the src risers meet the run to Cout
src_track = box("Metal2", x_msk + 3.9, y_top_tap[1] + 3.0, x_msk + 15.6, y_top_tap[1] + 3.95)

# risers over the sink rows
y_ssk_bar = (y_sink - 3.5, y_sink - 1.5)
count = int((x_msk_end - x_msk - 2.4) / 2.6) + 1
riser_nets = [(x_msk + 1.2 + 2.6 * k,
               "vsk" if k in (0, count - 1) else ("src" if k % 2 else "ssk"))
              for k in range(count)]
for x, net in riser_nets:
    if net == "vsk":
        spans = []
        for track in sorted(sink.gate_track for sink in sink_rows):
            if spans and track[1] <= spans[-1][3]:
                spans[-1] = (track[0], spans[-1][1], track[2], max(track[3], spans[-1][3]))
            else:
                spans.append(track)
    else:
        spans = [sink.nets[net] for sink in sink_rows]
    y1 = y_ssk_bar[0] if net == "ssk" else spans[0][1]
    y2 = spans[-1][3]
    if net == "src" and src_track[0] + 0.6 < x < src_track[2] - 0.6:
        spans.append(src_track)
        y2 = src_track[3]
    half = 0.5 if net == "vsk" else 0.7
    box("Metal3", x - half, y1, x + half, y2)
    for span in spans:
        cut_array("Via2", x - half + 0.05, span[1] + 0.05, x + half - 0.05, span[3] - 0.05)

# pull-up, with a well tap on either side
x_msp = x_msk_right + 5.0
pull = Mos("XMsp", x_msp, y_sink, gate=False)
pull.gate_strap("bottom")
p_lower, p_upper = pull.tracks()
vdd_pull = pull.track(pull.sources(), *p_lower)
vsk_pull = pull.track(pull.drains(), *p_upper)
well_taps = []
for x in (x_msp - 2.0, pull.right + 1.0):
    well_taps.append(boxes(pcell("ntap1", x, y_sink, w=1.0, l=pull.wf), "Metal1")[0])
    tap = well_taps[-1]
    stack(tap[0], vdd_pull[1], tap[2], vdd_pull[3], "Metal1", "Metal2")
box("NWell", well_taps[0][0] - 1.1, y_sink - 1.3, well_taps[1][2] + 1.1, y_sink + pull.wf + 1.0)
box("Metal2", well_taps[0][0], vdd_pull[1], well_taps[1][2], vdd_pull[3])

vsk_riser = riser_nets[-1][0]
stack(vsk_pull[0], vsk_pull[1], vsk_pull[0] + 1.0, vsk_pull[3], "Metal2", "Metal3")
box("Metal3", vsk_riser - 0.5, vsk_pull[1], vsk_pull[0] + 1.0, vsk_pull[3])

rsk = resistor("XRsk", well_taps[1][2] + 4.0, y_sink - 1.0)
sink_tap = ptap(rsd["bbox"][0], y_sink_tap[0], rsk["bbox"][2], y_sink_tap[1])

# Rsk's lower end takes vss, so the sink current reaches the vss strap on M2
# straight down; its other end meets the ssk bar
vss_head, ssk_head = sorted((rsk["a"], rsk["b"]), key=lambda b: (b[1], -b[0]))
if abs(ssk_head[1] - vss_head[1]) < 1.0:
    vss_head, ssk_head = rsk["b"], rsk["a"]
box("Metal3", x_msk, y_ssk_bar[0], ssk_head[0] + 2.0, y_ssk_bar[1])
stack(*ssk_head, "Metal1", "Metal3")
box("Metal3", ssk_head[0], y_ssk_bar[0], ssk_head[0] + 2.0, ssk_head[3])
for head in (vss_head, rsd["b"]):
    box("Metal1", head[0], sink_tap[3] - 0.2, head[2], head[3])
stack(*vss_head, "Metal1", "Metal2")
box("Metal2", vss_head[0], 0.08, vss_head[2], vss_head[3])

# ssd between the diode and Rsd
stack(*rsd["a"], "Metal1", "Metal2")
box("Metal2", rsd["a"][0], rsd["a"][1], rsd["a"][2], ssd_track[3])
box("Metal2", rsd["a"][0], ssd_track[1], ssd_track[2], ssd_track[3])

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
csk = mim("XCsk", x_cout, y_sink + pull.wf + 4.0)
cout = mim("XCout", x_cout, csk["bottom"][3] + 3.0)
y_cap_top = max(c["bottom"][3] for c in (cc, cout, csk, cvg))

width = max(cout["bottom"][2], csk["bottom"][2], rsk["bbox"][2]) + 4.0 + RING
height = y_cap_top + 9.0 + RING
y_vdd = (height - RING - 6.0, height - RING - 1.0)

cvcas = mim("XCvcas", x_cvcas, height - RING - 6.6 - DEVICES["XCvcas"][2])

# ============================================================================
# Follower
# ============================================================================
# M3 sits under Cc's lower left corner with its gate bar on top, so that g3
# is the gate bar, Rg3's head and one short M5 stub to the bottom plate,
# with nothing under the plate. src takes the track next to the gates,
# where the follower bootstraps the coupling, and vdd the far one.

y_m3 = y_caps - 11.9
follower = Mos("XM3", rse["bbox"][2] + 2.5, y_m3, gate=False)
follower.gate_strap("top", track=None)
f_lower, f_upper = follower.tracks("top")
vdd_track = follower.track(follower.drains(), *f_lower)
src_follow = follower.track(follower.sources(), *f_upper)
ptap(follower.x, y_m3 - 2.5, follower.right, y_m3 - 1.5)

# turned, the PCell puts its far head l + 0.43 um left of the origin
x_rg3 = follower.x + 3.0 + DEVICES["XRg3"][2] + 0.43
rg3 = resistor("XRg3", x_rg3, follower.gate_metal[3] + 2.18, rotation=1)
g3_head, rg3_vdd = sorted((rg3["a"], rg3["b"]), key=lambda b: b[0])


# ============================================================================
# Input
# ============================================================================

x_bus = (0.3, 2.1)
for cap in (cin, c1):
    end = plate_tab(cap, "left", "TopMetal1", length=cap["top"][0] - x_bus[0])
    box("TopMetal1", end[0], end[1], end[2], end[3])
rf_in_bus = box("TopMetal1", 0.0, center(cin["top"])[1] - 1.0, x_bus[1], center(c1["top"])[1] + 1.0)
lg_a_tab = box("Metal5", 0.0, cin["bottom"][1] + 1.0, cin["bottom"][0] + 0.5, cin["bottom"][1] + 4.0)
y = c1["bottom"][1] + 0.8
box("Metal5", RING - 0.08, y - 0.5, c1["bottom"][0] + 0.5, y + 0.5)
ring_stack(y, "left", "Metal5")

# ============================================================================
# Gate, bias and source nets
# ============================================================================

# lg_b leaves on M4 from near the middle of its track, between two ls
# risers. A feed at the end would put a third of the track's resistance in
# series with every gate.
x_lg_b = chunks_x[0] + 3.0 + 1.5 * (chunks_x[1] - chunks_x[0] - 6.0) / 4
stack(x_lg_b - 0.6, y_gate[0], x_lg_b + 0.6, y_gate[1], "Metal2", "Metal4")
lg_b_pin = box("Metal4", x_lg_b - 0.6, 0.0, x_lg_b + 0.6, y_gate[1])

# vg: Mb, Rbias, Cvg and the pin on one M4 riser
x_vg = x_rbias - 1.6
box("Metal2", x_vg - 0.6, y_vg[0], units[0].x + 0.5, y_vg[1])
stack(x_vg - 0.6, y_vg[0], x_vg + 0.6, y_vg[1], "Metal2", "Metal4")
stack(*rbias["b"], "Metal1", "Metal3")
box("Metal3", x_vg - 0.6, rbias["b"][1] - 0.1, rbias["b"][2], rbias["b"][3] + 0.1)
stack(x_vg - 0.6, rbias["b"][1] - 0.1, x_vg + 0.6, rbias["b"][3] + 0.1, "Metal3", "Metal4")
vg_end = plate_tab(cvg, "right", "TopMetal1", length=x_vg + 1.0 - cvg["top"][2])
stack(*vg_end, "Metal4", "TopMetal1")
vg_pin = box("Metal4", x_vg - 0.6, y_vg[0], x_vg + 0.6, height)

# ls: M3 over the source track, dropped to a bar at the cell's bottom edge
ls_bar = (chunks_x[0] + 2.0, RING + 0.4, chunks_x[1] - 2.0, y_tap[0] - 0.4)
box("Metal3", chunks_x[0], lower[0], chunks_x[1], lower[1])
cut_array("Via2", chunks_x[0] + 0.05, lower[0] + 0.05, chunks_x[1] - 0.05, lower[1] - 0.05)
box("Metal3", *ls_bar)
for k in range(5):
    x = ls_bar[0] + 1.0 + k * (ls_bar[2] - ls_bar[0] - 2.0) / 4
    box("Metal3", x - 1.0, ls_bar[1], x + 1.0, lower[1])
ls_pin = box("Metal3", ls_bar[0], 0.0, ls_bar[0] + 3.0, ls_bar[3])

# vss for the array strip, the dummies and Rsb
box("Metal1", tap_array[0], 0.0, tap_array[0] + 2.0, tap_array[3])
box("Metal1", tap_array[2] - 2.0, 0.0, tap_array[2], tap_array[3])
rsb_tap = ptap(rsb["bbox"][2] + 1.0, y_tap[1] + 0.4, rsb["bbox"][2] + 2.0, rsb["b"][3] + 0.5)
box("Metal1", rsb_tap[0], tap_array[3] - 0.2, rsb_tap[2], rsb_tap[1] + 0.2)
box("Metal1", rsb["b"][0], rsb["b"][1], rsb_tap[2], rsb["b"][3])

# ============================================================================
# Cascode drain, feedback and load nets
# ============================================================================

# vcas: the cascode gate track runs right on M2 past the load resistors,
# then up on M3 to a tab under Cvcas, clear of Cc
x_vcas = cvcas["bottom"][0] + 2.6
box("Metal2", cascode.gate_track[2] - 0.5, cascode.gate_track[1], x_vcas + 0.6, cascode.gate_track[3])
stack(x_vcas - 0.6, cascode.gate_track[1], x_vcas + 0.6, cascode.gate_track[3], "Metal2", "Metal3")
vcas_foot = plate_tab(cvcas, "down", "TopMetal1", shift=x_vcas - center(cvcas["top"])[0])
box("Metal3", x_vcas - 0.6, cascode.gate_track[1], x_vcas + 0.6, vcas_foot[3])
stack(*vcas_foot, "Metal3", "TopMetal1")
vcas_end = plate_tab(cvcas, "up", "TopMetal1")
vcas_pin = box("TopMetal1", vcas_end[0], vcas_end[1], vcas_end[2], height)

# fbr on the top plate, down to the bottom edge; fbc on the bottom plate
stack(*rfb2["b"], "Metal1", "Metal5")
box("Metal5", rfb2["b"][0], cfb["bottom"][3] - 0.5, rfb2["b"][2], rfb2["b"][3])
fbr_pin = box("TopMetal1", cfb["top"][2] - 3.0, 0.0, cfb["top"][2] - 1.0, cfb["top"][1] + 0.5)

# lse_a and lsh up the channel left of Cc. The lse_a riser carries only the
# RF current into Lse, so it is a minimum M5 line, which has the least
# fringe to the substrate of the thin metals.
x_lse_a = center(rpar["a"])[0]
stack(x_lse_a - 0.6, lse_track[1], x_lse_a + 0.6, lse_track[3], "Metal3", "Metal5")
lse_a_pin = box("Metal5", x_lse_a - 0.2, lse_track[1], x_lse_a + 0.2, height)
stack(*rload["b"], "Metal1", "Metal4")
x_lsh = center(rload["b"])[0]
lsh_pin = box("Metal4", x_lsh - 1.5, rload["b"][1], x_lsh + 1.5, height)

# lse_b: a TM1 tab from Cc's top plate straight down onto Rse's end, and
# the pin on a minimum M5 line from a tab at the plate's upper edge
stack(*rse["b"], "Metal1", "TopMetal1")
y_run = center(rse["b"])[1] - 1.0
x_lse_b = center(rse["b"])[0]
shift = x_lse_b - center(cc["top"])[0]
cc_end = plate_tab(cc, "down", "TopMetal1", length=cc["top"][1] - y_run, shift=shift)
cc_top_end = plate_tab(cc, "up", "TopMetal1", shift=shift)
stack(*cc_top_end, "Metal5", "TopMetal1")
lse_b_pin = box("Metal5", x_lse_b - 0.2, cc_top_end[1], x_lse_b + 0.2, height)

# vdd from Rpar and Rfb1 on M3 risers to the strap
vdd_strap = box("Metal3", 0.0, y_vdd[0], width, y_vdd[1])
for head in (rpar["b"], rfb1["b"]):
    stack(*head, "Metal1", "Metal3")
    xc = center(head)[0]
    box("Metal3", xc - 0.6, head[1], xc + 0.6, y_vdd[1])

# ============================================================================
# Follower nets
# ============================================================================

# g3: gate bar, Rg3's head and a stub up to Cc's bottom plate. The bar has
# no M2 track, because the follower's gate resistance is of no account
# against Cc and Rg3.
x_g3 = center(g3_head)[0]
stack(*g3_head, "Metal1", "Metal5")
stack(x_g3 - 0.2, follower.gate_metal[1], x_g3 + 0.2, follower.gate_metal[3], "Metal1", "Metal2")
box("Metal2", x_g3 - 0.2, follower.gate_metal[1], x_g3 + 0.2, g3_head[3])
box("Metal5", x_g3 - 0.5, g3_head[1], x_g3 + 0.5, cc["bottom"][1] + 0.5)

# vdd: the follower drain and Rg3 on a riser between Cc and Cvcas, Msp and
# its well on a riser left of Cout. The follower's vdd run and riser are
# 3 um wide for the sink current, which reaches about 7 mA at -40 C.
x_rg3_vdd = (cc["bottom"][2] + cvcas["bottom"][0]) / 2
stack(*vdd_track, "Metal2", "Metal3")
box("Metal3", vdd_track[0], vdd_track[3] - 3.0, x_rg3_vdd + 1.5, vdd_track[3])
stack(*rg3_vdd, "Metal1", "Metal3")
box("Metal3", rg3_vdd[0], rg3_vdd[1], x_rg3_vdd, rg3_vdd[3])
box("Metal3", x_rg3_vdd - 1.5, vdd_track[3] - 3.0, x_rg3_vdd + 1.5, y_vdd[1])
x_vdd = cout["bottom"][0] - 6.0
y_vdd_bar = (src_track[3] + 1.0, src_track[3] + 3.0)
box("Metal3", x_vdd - 1.5, y_vdd_bar[0], well_taps[1][2], y_vdd_bar[1])
box("Metal3", x_vdd - 1.5, y_vdd_bar[0], x_vdd + 1.5, y_vdd[1])
stack(well_taps[1][0], vdd_pull[1], well_taps[1][2], vdd_pull[3], "Metal2", "Metal3")
box("Metal3", well_taps[1][0], vdd_pull[1], well_taps[1][2], y_vdd_bar[1])

# src: the follower to the sink on a 2.7 um M4 run, which carries the sink
# current, and on to Cout's bottom plate. The run ends on a plate over the
# src bar with a via on every src riser.
src_end = plate_tab(cout, "left", "Metal5", length=3.0, shift=4.0 - cout["l"] / 2)
x_src = src_track[2] + 1.0
box("Metal2", src_track[2] - 0.5, src_track[1], x_src + 0.6, src_track[3])
stack(x_src - 0.6, src_track[1], x_src + 0.6, src_track[3], "Metal2", "Metal4")
y_src = y_caps - 10.0
box("Metal4", x_src - 0.6, src_track[1], x_src + 0.6, y_src + 0.6)
y_src_run = (vdd_track[3] + 0.5, vdd_track[3] + 3.2)
src_pad = (follower.right + 0.5, y_src_run[0], follower.right + 3.5, y_src_run[1])
box("Metal2", src_follow[2] - 0.5, src_follow[1], src_pad[2], src_follow[3])
stack(*src_pad, "Metal2", "Metal4")
box("Metal4", src_pad[0], y_src_run[0], x_src + 0.6, y_src_run[1])
box("Metal4", src_track[0], src_track[1], x_src + 0.6, y_src_run[1])
for x, net in riser_nets:
    if net == "src" and src_track[0] + 0.6 < x < src_track[2] - 0.6:
        cut_array("Via3", x - 0.65, src_track[1] + 0.05, x + 0.65, src_track[3] - 0.05)
box("Metal4", x_src - 0.6, y_src - 0.6, center(src_end)[0] + 0.6, y_src + 0.6)
box("Metal4", center(src_end)[0] - 0.6, y_src - 0.6, center(src_end)[0] + 0.6, src_end[3])
stack(*src_end, "Metal4", "Metal5")
rf_out_pin = box("TopMetal1", cout["top"][2] - 3.0, cout["top"][3] - 0.5, cout["top"][2] - 1.0, height)

# vsk to Csk, low along the sink and up to Csk over Rsk
csk_end = plate_tab(csk, "down", "TopMetal1", length=4.0)
x_vsk = (x_msk_right + x_msp) / 2 - 1.0
y_vsk = vsk_pull[1] + 1.0
stack(x_vsk - 0.6, y_vsk - 0.6, x_vsk + 0.6, y_vsk + 0.6, "Metal3", "Metal4")
box("Metal4", x_vsk - 0.6, y_vsk - 0.6, center(csk_end)[0] + 0.6, y_vsk + 0.6)
box("Metal4", center(csk_end)[0] - 0.6, y_vsk - 0.6, center(csk_end)[0] + 0.6, csk_end[3])
stack(*csk_end, "Metal4", "TopMetal1")

# vbp out of the bottom edge
x_vbp = pull.gate_track[2] - 0.6
stack(x_vbp - 0.6, pull.gate_track[1], x_vbp + 0.6, pull.gate_track[3], "Metal2", "Metal4")
vbp_pin = box("Metal4", x_vbp - 0.6, 0.0, x_vbp + 0.6, pull.gate_track[3])

# vss: sink strips and the bias caps' bottom plates
box("Metal1", sink_tap[0], 0.0, sink_tap[0] + 2.0, sink_tap[3])
box("Metal1", sink_tap[2] - 2.0, 0.0, sink_tap[2], sink_tap[3])
x_tie = x_msd + 1.0
stack(x_tie - 0.6, y_top_tap[0], x_tie + 0.6, y_top_tap[1], "Metal1", "Metal3")
stack(x_tie - 0.6, y_sink_tap[0], x_tie + 0.6, y_sink_tap[1], "Metal1", "Metal3")
box("Metal3", x_tie - 0.6, y_sink_tap[0], x_tie + 0.6, y_top_tap[1])
for cap in (cvg, cvcas):
    x = cap["bottom"][2] - 3.0
    box("Metal5", x - 1.0, cap["bottom"][3] - 0.5, x + 1.0, height - 0.08)
    ring_stack(x, "top", "Metal5")
y = center(csk["bottom"])[1]
box("Metal5", csk["bottom"][2] - 0.5, y - 1.0, width - 0.08, y + 1.0)
ring_stack(y, "right", "Metal5")

# ============================================================================
# Wake-up switch
# ============================================================================
# Mwake stands in its own well between Rbias and the M1 array, so that lg_b
# is only its drain track and a short M2 drop onto the gate track at Rbias's
# lower end. Its sources take vg on M2 across Rbias to the vg riser. The
# well ties to Rpar's vdd riser on M4 and M3. Its inverter sits under the
# vdd strap by the wake pin, and wake_n comes down on M4.

x_wake = x_rbias + 1.57
y_wake = y_array + finger + 0.8
wake = Mos("XMwake", x_wake, y_wake, gate=False)
wake.gate_strap("top", track=None)
wk_lower, wk_upper = wake.tracks("top")
lg_b_wake = wake.track(wake.drains(), *wk_lower)
vg_wake = wake.track(wake.sources(), *wk_upper)
box("Metal2", lg_b_wake[0], y_gate[0], lg_b_wake[0] + 0.8, lg_b_wake[3])
box("Metal2", x_vg - 0.6, vg_wake[1] + 0.25, vg_wake[0] + 0.5, vg_wake[3] - 0.25)
stack(x_vg - 0.6, vg_wake[1] + 0.25, x_vg + 0.6, vg_wake[3] - 0.25, "Metal2", "Metal4")

y_wake_tap = wake.gate_metal[3] + 0.6
pcell("ntap1", wake.x, y_wake_tap, w=snap(wake.right - wake.x), l=1.0)
box("Metal1", wake.x, y_wake_tap, wake.right, y_wake_tap + 1.0)
box("NWell", wake.x - 0.31, wake.y - 0.31, wake.right + 0.31, y_wake_tap + 1.3)

# well tie
x_tie_wake = wake.right - 0.8
y_hop = rpar["bbox"][3] + 1.0
stack(x_tie_wake - 0.4, y_wake_tap + 0.1, x_tie_wake + 0.4, y_wake_tap + 0.9, "Metal1", "Metal4")
box("Metal4", x_tie_wake - 0.4, y_wake_tap + 0.1, x_tie_wake + 0.4, y_hop + 0.5)
stack(x_tie_wake - 0.4, y_hop - 0.5, x_tie_wake + 0.4, y_hop + 0.5, "Metal3", "Metal4")
box("Metal3", x_tie_wake - 0.4, y_hop - 0.5, center(rpar["b"])[0] + 0.6, y_hop + 0.5)

# inverter under the vdd strap, the well tap right of the pMOS
y_inverter = y_vdd[0] - 5.0
wake_n_low = Mos("XMwkn", x_wake, y_inverter, gate=False)
wake_n_high = Mos("XMwkp", x_wake + 2.0, y_inverter, gate=False)
x_inverter_tap = wake_n_high.right + 0.7
pcell("ntap1", x_inverter_tap, y_inverter, w=1.0, l=1.0)
box("NWell", wake_n_high.x - 0.31, y_inverter - 0.31, x_inverter_tap + 1.24, y_inverter + 1.31)
for device in (wake_n_low, wake_n_high):
    device.gate_strap("bottom", track=None)
box("Metal1", x_wake - 0.9, wake_n_low.gate_metal[1], wake_n_high.gate_metal[2], wake_n_low.gate_metal[3])

# vss up to the ring under the strap, vdd from the pMOS source and the tap
x_source = wake_n_low.cols[0]
box("Metal1", x_source - 0.15, wake_n_low.top - 0.1, x_source + 0.08, height - 0.5)
box("Metal1", wake_n_high.cols[1] - 0.08, y_inverter + 0.2, x_inverter_tap + 1.0, y_inverter + 0.8)
box("Metal1", x_inverter_tap, y_inverter, x_inverter_tap + 1.0, y_vdd[0] + 1.0)
stack(x_inverter_tap, y_vdd[0] + 0.1, x_inverter_tap + 1.0, y_vdd[0] + 0.9, "Metal1", "Metal3")

# wake_n from the drains down to Mwake's gate bar on M4
y_drains = y_inverter + 0.25
for x in (wake_n_low.cols[1], wake_n_high.cols[0]):
    stack(x - 0.08, y_drains - 0.13, x + 0.08, y_drains + 0.13, "Metal1", "Metal2")
box("Metal2", wake_n_low.cols[1] - 0.2, y_drains - 0.2, wake_n_high.cols[0] + 0.2, y_drains + 0.2)
x_wake_n = (wake_n_low.cols[1] + wake_n_high.cols[0]) / 2
stack(x_wake_n - 0.4, y_drains - 0.2, x_wake_n + 0.4, y_drains + 0.2, "Metal2", "Metal4")
box("Metal4", x_wake_n - 0.4, wake.gate_metal[1], x_wake_n + 0.4, y_drains + 0.2)
stack(x_wake_n - 0.4, wake.gate_metal[1], x_wake_n + 0.4, wake.gate_metal[3], "Metal1", "Metal4")

# wake from the top edge onto the gate bar
x_wake_pin = x_wake - 0.5
stack(x_wake_pin - 0.4, wake_n_low.gate_metal[1], x_wake_pin + 0.4, wake_n_low.gate_metal[3], "Metal1", "Metal4")
wake_pin = box("Metal4", x_wake_pin - 0.4, wake_n_low.gate_metal[1], x_wake_pin + 0.4, height)

# ============================================================================
# Sink standby pull-down
# ============================================================================
# Mskoff stands right of the sink over the vsk run to Csk, with its inverter
# above it. The inverter's pMOS shares Msp's well. vss comes up between the
# sink and that well on M1 from the strip under the block.

x_skoff = x_msk_right + 2.05
skoff = Mos("XMskoff", x_skoff, y_sink + pull.wf + 2.0, gate=False)
skoff.gate_strap("top", track=None)
active_low = Mos("XMactn", x_skoff, skoff.gate_metal[3] + 3.0, gate=False)
active_high = Mos("XMactp", x_skoff + 1.6, active_low.top - 1.0, gate=False)
for device in (active_low, active_high):
    device.gate_strap("top", track=None)
box("Metal1", active_low.gate_metal[0], active_low.gate_metal[1], active_high.gate_metal[2], active_low.gate_metal[3])
box("NWell", active_high.x - 0.38, y_sink + pull.wf, active_high.right + 0.7, active_high.top + 0.31)

# vss line and the two sources
x_vss_line = x_msk_right + 0.55
box("Metal1", x_vss_line - 0.2, sink_tap[1], x_vss_line + 0.2, active_low.top)
for device in (skoff, active_low):
    y = device.y + device.wf / 2
    box("Metal1", x_vss_line - 0.2, y - 0.15, device.cols[0] + 0.08, y + 0.15)

# vsk: drain down onto the M3 run to Csk
y_skoff = skoff.y + 0.45
stack(skoff.cols[1] - 0.08, y_skoff - 0.13, skoff.cols[1] + 0.08, y_skoff + 0.13, "Metal1", "Metal3")
box("Metal3", skoff.cols[1] - 0.2, vsk_pull[3] - 0.2, skoff.cols[1] + 0.2, y_skoff + 0.2)

# vdd: pMOS source down to Msp's left well tap
x_vdd_source = active_high.cols[1]
box("Metal1", x_vdd_source - 0.08, well_taps[0][3] - 0.4, x_vdd_source + 0.08, active_high.top - 0.1)
box("Metal1", well_taps[0][0], well_taps[0][3] - 0.4, x_vdd_source + 0.08, well_taps[0][3])

# active_n: drains on M2 and down to Mskoff's gate bar
y_drains = active_low.y + active_low.wf / 2
for x in (active_low.cols[1], active_high.cols[0]):
    stack(x - 0.08, y_drains - 0.13, x + 0.08, y_drains + 0.13, "Metal1", "Metal2")
box("Metal2", active_low.cols[1] - 0.2, y_drains - 0.2, active_high.cols[0] + 0.2, y_drains + 0.2)
x_active_n = active_high.cols[0] - 0.45
box("Metal2", x_active_n - 0.2, skoff.gate_metal[1], x_active_n + 0.2, y_drains + 0.2)
box("Metal1", skoff.gate_metal[0], skoff.gate_metal[1], x_active_n + 0.2, skoff.gate_metal[3])
stack(x_active_n - 0.2, skoff.gate_metal[1], x_active_n + 0.2, skoff.gate_metal[3], "Metal1", "Metal2")

# active from the bottom edge on M5, over the vsk run
x_active = active_low.right + 0.15
stack(x_active - 0.4, active_low.gate_metal[1], x_active + 0.4, active_low.gate_metal[3], "Metal1", "Metal5")
active_pin = box("Metal5", x_active - 0.4, 0.0, x_active + 0.4, active_low.gate_metal[3])

# ============================================================================
# Ring and ports
# ============================================================================

ring(width, height)

# vss strap over the bottom side of the ring, for the sink's current; it
# stops short of the ls bar to keep ls off vss
for x1, x2 in ((0.08, ls_bar[0] - 1.0), (ls_bar[2] + 1.0, width - 0.08)):
    box("Metal2", x1, 0.08, x2, 3.5)
    cut_array("Via1", x1 + 0.2, 0.21, x2 - 0.2, 0.79)

pins = {
    "rf_in":  ("TopMetal1", (0.0, rf_in_bus[1], x_bus[1], rf_in_bus[1] + 2.0)),
    "rf_out": ("TopMetal1", (rf_out_pin[0], height - 2.0, rf_out_pin[2], height)),
    "lg_a":   ("Metal5",  (0.0, lg_a_tab[1], 2.0, lg_a_tab[3])),
    "lg_b":   ("Metal4",  (lg_b_pin[0], 0.0, lg_b_pin[2], 2.0)),
    "ls":     ("Metal3",  (ls_pin[0], 0.0, ls_pin[2], 2.0)),
    "lsh":    ("Metal4",  (lsh_pin[0], height - 2.0, lsh_pin[2], height)),
    "lse_a":  ("Metal5",  (lse_a_pin[0], height - 2.0, lse_a_pin[2], height)),
    "lse_b":  ("Metal5",  (lse_b_pin[0], height - 2.0, lse_b_pin[2], height)),
    "fbr":    ("TopMetal1", (fbr_pin[0], 0.0, fbr_pin[2], 2.0)),
    "vg":     ("Metal4",  (vg_pin[0], height - 2.0, vg_pin[2], height)),
    "vcas":   ("TopMetal1", (vcas_pin[0], height - 2.0, vcas_pin[2], height)),
    "vbp":    ("Metal4",  (vbp_pin[0], 0.0, vbp_pin[2], 2.0)),
    "active": ("Metal5",  (active_pin[0], 0.0, active_pin[2], 2.0)),
    "wake":   ("Metal4",  (wake_pin[0], height - 2.0, wake_pin[2], height)),
    "vdd":    ("Metal3",  (0.0, y_vdd[0], 2.0, y_vdd[1])),
    "vss":    ("Metal1",  box("Metal1", width / 2 - 1.0, 0.08, width / 2 + 1.0, RING - 0.08)),
}
for net in PORTS:
    layer, b = pins[net]
    label(net, layer, *b)

# ============================================================================
# Output
# ============================================================================

draw.save(globals().get("out", "build/layout"))
print("lna_core %.2f x %.2f um" % (width, height))
