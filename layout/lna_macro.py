# ----------------------------------------------------------------------------
# lna_macro.py   Hard macro: the four drawn blocks placed and wired
# ----------------------------------------------------------------------------

import math
import os
import sys

# Put this folder on sys.path for draw.py, because klayout -r does not.
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import draw
from draw import Block, box, label, snap, stack

FOLDER = globals().get("out", "build/layout")
LEF    = globals().get("lef", "build/lef")

# ============================================================================
# Wire sizing
# ============================================================================
# Largest DC current density for 11 years at 105 C, in mA per um of width
# (SG13G2 Process Specification, section 2.15). A cut takes 0.4 mA on Via1
# to Via4, 1.4 mA on TopVia1 and 10 mA on TopVia2, and every stack below
# has many times the cuts that its current needs.

DENSITY = {"Metal3": 2.0, "Metal4": 2.0, "Metal5": 2.0, "TopMetal1": 15.0, "TopMetal2": 16.0}

# mA, from the schematic's operating point at tt and 1.32 V; code 15 is the
# largest current that a corner can settle on
CURRENT = {
    "supply":   34.0,   # whole macro, code 15, search high
    "ls":       12.6,   # M1's source, code 15
    "lsh":      10.8,   # M2's drain, code 15
    "ia":        2.7,   # replica side a near the trip
    "ib":        2.7,   # replica side b near the trip
    "vdd_trim":  5.4,   # comparator diodes, ia and ib together
    "vss_trim":  1.0,   # comparator mirror and latch
    "signal":    0.2,   # bias, reference and logic nets
}


def width(metal, current, least=0.0):
    need = math.ceil(current / DENSITY[metal] / draw.GRID - 1e-6) * draw.GRID
    return snap(max(draw.MIN_WIDTH[metal], need, least))


SIGNAL   = width("Metal5", CURRENT["signal"], 0.6)      # 0.1 um needed; room for a Via4
IA_IB    = width("Metal5", CURRENT["ia"], 2.0)          # 1.35 um needed
VDD_TRIM = width("Metal5", CURRENT["vdd_trim"], 3.0)    # 2.7 um needed
VSS_TRIM = width("Metal5", CURRENT["vss_trim"], 1.0)    # 0.5 um needed
RAIL     = width("TopMetal2", CURRENT["supply"], 4.8)   # 2.2 um needed; under 5 um for TM2.bR
LANE     = 2.0                                          # TopMetal2 at its least width
LS       = width("Metal3", CURRENT["ls"])               # 6.3 um
LSH      = width("Metal4", CURRENT["lsh"])              # 5.4 um

# M4 stubs from the ports to the risers, wider where the current needs it
STUB = {("gm_replica", "ia"): width("Metal4", CURRENT["ia"]),
        ("gm_replica", "ib"): width("Metal4", CURRENT["ib"]),
        ("gm_comparator", "ia"): width("Metal4", CURRENT["ia"]),
        ("gm_comparator", "ib"): width("Metal4", CURRENT["ib"]),
        ("gm_comparator", "vdd"): width("Metal4", CURRENT["vdd_trim"])}

SPACE    = 0.6      # between risers
STUB_GAP = 0.24     # Mn.e, M4 lines wider than 0.39 um

# ============================================================================
# Floorplan
# ============================================================================
# The core takes the left end, with its outline on three sides of the
# macro, so every RF pin leaves it straight. bias_dac is mirrored to face the
# one wiring channel, and the replica and the comparator share the channel's
# other side. The comparator sits high enough that its stubs pass above
# those of bias_dac.

MARGIN_LEFT   = 8.0     # core vdd stack
MARGIN_BOTTOM = 7.2     # vss stacks and the lanes under them
MARGIN_RIGHT  = 2.0
GAP_CORE      = 3.0     # core to bias_dac
GAP_COLUMN    = 3.0     # replica to comparator, at the least
CHANNEL_EDGE  = 1.5     # block outline to the outer risers
PIN_DEPTH     = 1.0     # pin shapes at the macro's edge

# stack zone under the blocks' bottom rings, with the lanes below it
ZONE = (MARGIN_BOTTOM - 3.0, MARGIN_BOTTOM + 0.9)

draw.start("lna_macro")

core = Block(f"{FOLDER}/lna_core.gds", MARGIN_LEFT, MARGIN_BOTTOM)
bias = Block(f"{FOLDER}/bias_dac.gds", core.box[2] + GAP_CORE, MARGIN_BOTTOM, mirror=True)

# channel risers, left to right: logic, supply, bias, trim
RISERS = [
    ("iref", SIGNAL), ("code0", SIGNAL), ("code1", SIGNAL), ("code2", SIGNAL), ("code3", SIGNAL),
    ("active", SIGNAL), ("wake", SIGNAL),
    ("vdd", VDD_TRIM),
    ("vbp", SIGNAL), ("vg", SIGNAL), ("vcas", SIGNAL), ("irefp", SIGNAL), ("irefn", SIGNAL),
    ("icmp", SIGNAL),
    ("ia", IA_IB), ("ib", IA_IB),
    ("search", SIGNAL), ("strobe", SIGNAL), ("cmp", SIGNAL),
    ("vss", VSS_TRIM),
]
EDGE_PINS = ["iref", "code0", "code1", "code2", "code3", "active", "wake", "search", "strobe", "cmp"]
CHANNEL = {net for net, _ in RISERS}

channel_ports = [net for net in core.pins if net in CHANNEL and net not in ("vdd", "vss")]
top_ports = sorted((net for net in channel_ports if core.side(net) == "top"),
                   key=lambda net: core.pins[net][1][0])
bottom_ports = sorted((net for net in channel_ports if core.side(net) == "bottom"),
                      key=lambda net: -core.pins[net][1][0])
for net in channel_ports:
    if core.side(net) not in ("top", "bottom"):
        raise RuntimeError(f"lna_core: port {net} is on the {core.side(net)} side")

# a stack to TopMetal2 has 2 um pads on Metal5 and above
STACKED = {"vdd", "vss", *top_ports}

riser = {}
x = bias.box[2] + CHANNEL_EDGE
for net, wide in RISERS:
    room = max(wide, 2.0) if net in STACKED else wide
    riser[net] = (snap(x + room / 2), wide)
    x += room + SPACE
column_x = snap(x - SPACE + CHANNEL_EDGE)

replica = Block(f"{FOLDER}/gm_replica.gds", column_x, MARGIN_BOTTOM)
comparator = Block(f"{FOLDER}/gm_comparator.gds", column_x, MARGIN_BOTTOM)

bias_top = max(b[3] for net, (metal, b) in bias.pins.items() if bias.side(net) == "right" and metal == "Metal4")
comparator_low = min(b[1] for net, (metal, b) in comparator.pins.items()
                     if comparator.side(net) == "left" and metal == "Metal4")
lift = max(replica.box[3] + GAP_COLUMN - comparator.box[1], bias_top + 1.5 - comparator_low)
comparator.move(0.0, snap(lift))

width_macro = snap(max(bias.box[2], comparator.box[2], replica.box[2]) + MARGIN_RIGHT)
height_macro = snap(max(core.box[3], bias.box[3], comparator.box[3]))

# ============================================================================
# Wires
# ============================================================================
# Every shape drawn here is kept with its net, and nets are checked apart
# on each metal before the layout is written.

wires = []


def wire(net, metal, x0, y0, x1, y1):
    wires.append((net, metal, box(metal, x0, y0, x1, y1)))


def joint(net, x0, y0, x1, y1, bottom, upper):
    """A via stack, kept with its net as the pads that draw.stack grows."""
    low, high = sorted((draw.METALS.index(bottom), draw.METALS.index(upper)))
    stack(x0, y0, x1, y1, draw.METALS[low], draw.METALS[high])
    for index in range(low, high + 1):
        need = draw.MIN_WIDTH[draw.METALS[index]]
        if index < high:
            need = max(need, draw.MIN_WIDTH[draw.METALS[index + 1]])
        grow_x, grow_y = max(0.0, (need - (x1 - x0)) / 2), max(0.0, (need - (y1 - y0)) / 2)
        wires.append((net, draw.METALS[index], (x0 - grow_x, y0 - grow_y, x1 + grow_x, y1 + grow_y)))


def check_apart():
    for metal in draw.METALS:
        shapes = [(net, b) for net, m, b in wires if m == metal]
        for index, (net, b) in enumerate(shapes):
            for other, c in shapes[index + 1:]:
                if other != net and b[0] < c[2] + 0.21 and c[0] < b[2] + 0.21 \
                        and b[1] < c[3] + 0.21 and c[1] < b[3] + 0.21:
                    raise RuntimeError(f"{net} and {other} meet on {metal} near ({b[0]:.2f}, {b[1]:.2f})")


reach = {net: [] for net, _ in RISERS}

# ============================================================================
# Port stubs into the channel
# ============================================================================
# Each stub grows from its port's 0.5 um track into the free room below it,
# then above it, until it is as wide as its current needs.


def stubs(block, side):
    ports = sorted(((b[1], net, b) for net, (metal, b) in block.pins.items()
                    if block.side(net) == side and metal == "Metal4"))
    spans = []
    for index, (_, net, b) in enumerate(ports):
        need = STUB.get((block.name, net), b[3] - b[1])
        low, high = b[1], b[3]
        floor = spans[-1][2] + STUB_GAP if spans else -1e9
        ceiling = ports[index + 1][2][1] - STUB_GAP if index + 1 < len(ports) else 1e9
        low = max(floor, high - need)
        high = min(ceiling, max(high, low + need))
        if high - low < need - 1e-6:
            raise RuntimeError(f"{block.name}: no room for a {need} um stub on {net}")
        spans.append((net, snap(low), snap(high), b))
    for net, low, high, b in spans:
        if net not in riser:
            raise RuntimeError(f"{block.name}: port {net} has no riser")
        x, wide = riser[net]
        if side == "right":
            wire(net, "Metal4", block.box[2], low, x + wide / 2, high)
        else:
            wire(net, "Metal4", x - wide / 2, low, block.box[0], high)
        joint(net, x - wide / 2, low, x + wide / 2, high, "Metal4", "Metal5")
        reach[net] += [low, high]


stubs(bias, "right")
stubs(replica, "left")
stubs(comparator, "left")

# ============================================================================
# Lanes from the core to the channel
# ============================================================================
# Core ports on the channel nets leave the top on TopMetal2 lanes, which
# cross the RF pins at right angles, and the bottom on Metal4 lanes under
# the vss stacks. The leftmost bottom port takes the lowest lane, so no
# port's drop meets another's lane.

for index, net in enumerate(top_ports):
    metal, b = core.pin(net)
    y0 = snap(core.box[3] + 0.6 + index * (LANE + 2.0))
    x0, x1 = (b[0] + b[2]) / 2 - 1.0, (b[0] + b[2]) / 2 + 1.0
    wire(net, metal, b[0], b[3] - 0.5, b[2], y0 + LANE)
    joint(net, x0, y0, x1, y0 + LANE, metal, "TopMetal2")
    x, _ = riser[net]
    wire(net, "TopMetal2", x0, y0, x + 1.0, y0 + LANE)
    joint(net, x - 1.0, y0, x + 1.0, y0 + LANE, "Metal5", "TopMetal2")
    reach[net] += [y0, y0 + LANE]
    height_macro = max(height_macro, y0 + LANE)

for index, net in enumerate(bottom_ports):
    metal, b = core.pin(net)
    y1 = snap(ZONE[0] - 0.6 - index * (SIGNAL + 0.6))
    y0 = y1 - SIGNAL
    wire(net, metal, b[0], y0, b[2], b[1] + 0.5)
    if metal != "Metal4":
        joint(net, b[0], y0, b[2], y1, metal, "Metal4")
    x, wide = riser[net]
    wire(net, "Metal4", b[0], y0, x + wide / 2, y1)
    joint(net, x - wide / 2, y0, x + wide / 2, y1, "Metal4", "Metal5")
    reach[net] += [y0, y1]
    if y0 < 0.5:
        raise RuntimeError("the bottom lanes do not fit in the bottom margin")

# ============================================================================
# Supply rails
# ============================================================================
# vdd runs on TopMetal2 over the core's own vdd strap and takes the core's
# vdd port through a stack in the left margin. vss runs over the bottom
# rings, from the right of the core's RF pins to the right edge, and takes
# each ring through stacks in the zone under it.

core_vdd = core.pin("vdd")[1]
vdd_rail = (snap(core_vdd[1] + 0.1), snap(core_vdd[1] + 0.1 + RAIL))
wire("vdd", "TopMetal2", 0.0, vdd_rail[0], width_macro, vdd_rail[1])
wire("vdd", "Metal3", 0.5, core_vdd[1], core_vdd[2], core_vdd[3])
joint("vdd", 0.5, core_vdd[1], MARGIN_LEFT - 0.5, core_vdd[3], "Metal3", "TopMetal2")

# Taps from the rail down onto the core's strap wherever no core wire
# crosses it. Fed from its left end alone, the 5 um Metal3 strap would carry
# the core's 13 mA at code 15, past its 10 mA.
CROSSING = ["Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1"]
for low, high in core.free(core_vdd[1], core_vdd[3], CROSSING, 2.0):
    x = low + 1.0
    while x + 3.0 <= high - 1.0:
        x1 = min(x + 8.0, high - 1.0)
        joint("vdd", x, core_vdd[1], x1, core_vdd[3], "Metal3", "TopMetal2")
        x = x1 + 4.0

x, wide = riser["vdd"]
joint("vdd", x - wide / 2, vdd_rail[0], x + wide / 2, vdd_rail[1], "Metal5", "TopMetal2")
reach["vdd"] += list(vdd_rail)

rf_bottom = [core.pin(net)[1] for net in ("fbr", "ls", "lg_b")]
vss_start = snap(max(b[2] for b in rf_bottom) + 5.0)
vss_rail = (ZONE[0], snap(ZONE[0] + RAIL))
wire("vss", "TopMetal2", vss_start, vss_rail[0], width_macro, vss_rail[1])

# Stacks of at most 12 um, clear of every wire that drops through the zone.
# Their cuts stay below the blocks' outlines, because the rings carry cuts
# of their own, and only Metal1 and Metal2 reach over the rings.
drops = [(b[0] - 2.5, b[2] + 2.5) for net in bottom_ports for b in [core.pin(net)[1]]]
for block, start in ((core, vss_start), (bias, bias.box[0] + 2.0), (replica, replica.box[0] + 2.0)):
    end = block.box[2] - 2.0
    x = start
    while x < end - 2.0:
        x1 = min(x + 12.0, end)
        blocked = [d for d in drops if d[0] < x1 and x < d[1]]
        if blocked:
            x = blocked[0][1]
            continue
        joint("vss", x, ZONE[0], x1, MARGIN_BOTTOM - 0.3, "Metal1", "TopMetal2")
        wire("vss", "Metal1", x, ZONE[0], x1, ZONE[1])
        wire("vss", "Metal2", x, ZONE[0], x1, ZONE[1])
        x = x1 + 3.0

# comparator ring, from its vss port to the rail through the last riser
_, b = comparator.pin("vss")
x, wide = riser["vss"]
wire("vss", "Metal1", x - wide / 2, b[1], b[2], b[3])
joint("vss", x - wide / 2, b[1], x + wide / 2, b[3], "Metal1", "Metal5")
joint("vss", x - wide / 2, vss_rail[0], x + wide / 2, vss_rail[1], "Metal5", "TopMetal2")
reach["vss"] += [b[1], b[3], vss_rail[0], vss_rail[1]]

# ============================================================================
# Risers and edge pins
# ============================================================================

for net in EDGE_PINS:
    reach[net].append(0.0)

for net, wide in RISERS:
    if len(reach[net]) < 2:
        raise RuntimeError(f"riser {net} joins nothing")
    x, _ = riser[net]
    wire(net, "Metal5", x - wide / 2, min(reach[net]), x + wide / 2, max(reach[net]))
    if net in EDGE_PINS:
        label(net, "Metal5", x - wide / 2, 0.0, x + wide / 2, PIN_DEPTH)

# ============================================================================
# RF pins
# ============================================================================
# Straight from the core's ports to the macro's edge, each as wide as its
# port, and ls and lsh as wide as their DC current needs. lg_b becomes the
# macro's gate pin.

RF = {"rf_in": "rf_in", "lg_a": "lg_a", "rf_out": "rf_out", "lse_a": "lse_a", "lsh": "lsh",
      "lse_b": "lse_b", "fbr": "fbr", "ls": "ls", "lg_b": "gate"}
RF_WIDTH = {"ls": LS, "lsh": LSH}

for port, pin in RF.items():
    metal, b = core.pin(port)
    side = core.side(port)
    if side in ("top", "bottom"):
        middle = (b[0] + b[2]) / 2
        half = max(b[2] - b[0], RF_WIDTH.get(port, 0.0)) / 2
        x0, x1 = middle - half, middle + half
        if side == "top":
            wire(pin, metal, x0, b[1], x1, height_macro)
            label(pin, metal, x0, height_macro - PIN_DEPTH, x1, height_macro)
        else:
            wire(pin, metal, x0, 0.0, x1, b[3])
            label(pin, metal, x0, 0.0, x1, PIN_DEPTH)
    elif side == "left":
        wire(pin, metal, 0.0, b[1], b[2], b[3])
        label(pin, metal, 0.0, b[1], PIN_DEPTH, b[3])
    else:
        raise RuntimeError(f"lna_core: RF port {port} is on the right side")

# supply pins at the right end, and vdd at the left end too
label("vdd", "TopMetal2", width_macro - PIN_DEPTH, vdd_rail[0], width_macro, vdd_rail[1])
label("vdd", "TopMetal2", 0.0, vdd_rail[0], PIN_DEPTH, vdd_rail[1])
label("vss", "TopMetal2", width_macro - PIN_DEPTH, vss_rail[0], width_macro, vss_rail[1])

check_apart()

# ============================================================================
# Output
# ============================================================================

# ============================================================================
# Pins of the abstract
# ============================================================================

ANALOG = ("INOUT", "ANALOG")
USES = {net: ANALOG for net in ("lg_a", "gate", "fbr", "ls", "lsh", "lse_a", "lse_b")}
USES.update({"rf_in": ("INPUT", "ANALOG"), "rf_out": ("OUTPUT", "ANALOG"), "iref": ("INPUT", "ANALOG"),
             "cmp": ("OUTPUT", "SIGNAL"), "vdd": ("INOUT", "POWER"), "vss": ("INOUT", "GROUND")})
for net in ("code0", "code1", "code2", "code3", "strobe", "search", "active", "wake"):
    USES[net] = ("INPUT", "SIGNAL")

draw.save(FOLDER)
draw.write_lef(os.path.join(LEF, "lna_macro.lef"), USES)
print("lna_macro %.2f x %.2f um" % (width_macro, height_macro))
