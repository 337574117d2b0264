# ----------------------------------------------------------------------------
# gm_replica.py   Layout of the replica pair and split Rref
# ----------------------------------------------------------------------------

import os
import sys

# Put this folder on sys.path for draw.py, because klayout -r does not.
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import draw
from draw import Mos, Routes, box, contacts, hbar, ntap_strip, pcell, port, ring, snap, terminal, vbar, via

# ============================================================================
# Device sizes (cells/gm_replica.spice)
# ============================================================================
# w and l in um, ng fingers. A resistor's ng is its count of straight
# segments in series.

DEVICES = {
    # enable
    "xinvp":    ("pmos",    1.0,   0.13,   1),
    "xinvn":    ("nmos",    0.5,   0.13,   1),
    "xcasp":    ("pmos",    2.0,   0.13,   1),
    "xcasn":    ("nmos",    2.0,   0.13,   1),
    "xcasoff":  ("nmos",    1.0,   0.13,   1),
    # split Rref, eight stripes a half
    "xrrefb":   ("rsil",    1.0,  162.92,  8),
    "xrrefa":   ("rsil",    1.0,  162.92,  8),
    # replica pair, one entry for each of the 26 units a side
    "xmra":     ("nmos",    8.0,   0.13,   2),
    "xmrb":     ("nmos",    8.0,   0.13,   2),
    # source resistors, one a unit
    "xrsa":     ("rsil",    1.0,  12.13,   1),
    "xrsb":     ("rsil",    1.0,  12.13,   1),
    # cascodes
    "xmca":     ("nmos",   60.0,   0.13,  20),
    "xmcb":     ("nmos",  340.0,   0.13,  85),
}

PORTS = ["vg", "vcas", "search", "irefp", "irefn", "ia", "ib", "vdd", "vss"]

# Metal4 tracks of the channel, bottom up
NETS = ["drain_a", "drain_b", "ia", "ib", "cas_gate", "search", "search_n",
        "vcas", "irefn", "irefp", "vg", "vdd"]

# ============================================================================
# Routing helpers
# ============================================================================

def gate(routes, device, net, prefer=None):
    low, high = device.gate_span
    return routes.place(net, (low - 0.05, high + 0.05), [(device.bar, "Metal1")], prefer)


# ============================================================================
# Floorplan
# ============================================================================
# One nMOS row under the channel and one row of pMOS and resistors over it.
# From the left: the enable logic, MCa, the replica array and MCb. The
# source resistors of the array stand in a row of their own under it.

EDGE        = 1.0
TAP_Y       = 0.5
RESISTOR_Y  = 2.6
NMOS_Y      = RESISTOR_Y + DEVICES["xrsa"][2] + 1.6
CHANNEL_Y   = NMOS_Y + 4.0 + 3.4
UNIT_PITCH  = 2.0

# ============================================================================
# Replica array
# ============================================================================
# ABBA 13 times, so both sides share one centroid, with a shorted dummy at
# each end. Each unit's source resistor stands straight under it, its vss
# head on the ring, so no source current shares a wire with another unit.
# Drains run on Metal2 inside the fingers and the two gate lines over the
# gate bars. Each line rises to the channel at both ends of the array, at
# mirrored places, so the two sides see the same wiring.

PATTERN = "ABBA" * 13
ARRAY_NETS = {
    "A": dict(drain="drain_a", gate="irefn", resistor="xrsa"),
    "B": dict(drain="drain_b", gate="irefp", resistor="xrsb"),
}
DRAIN_LINES = [("drain_a", 0.3), ("drain_b", 0.7)]


def draw_dummy(x):
    dummy = Mos("xmra", x, NMOS_Y, gate=False)
    dummy.rail(dummy.cols, TAP_Y)
    low, high = dummy.gates[0] - 0.3, dummy.gates[-1] + 0.3
    box("GatPoly", low, NMOS_Y - 0.7, high, NMOS_Y - 0.18)
    contacts(low, high, NMOS_Y - 0.44)
    box("Metal1", low - 0.05, TAP_Y, high + 0.05, NMOS_Y - 0.3)
    return dummy


def draw_unit(side, x):
    """One unit with its source resistor under it."""
    nets = ARRAY_NETS[side]
    unit = Mos("xmra" if side == "A" else "xmrb", x, NMOS_Y)

    # sources joined under the diffusion, down to the resistor's upper head
    (low, high), _ = resistor(nets["resistor"], unit.cols[1] - 0.5, RESISTOR_Y)
    join = NMOS_Y - 0.5
    sources = unit.sources()
    unit.extend(sources, join)
    hbar("Metal1", sources[0] - 0.08, sources[-1] + 0.08, join, 0.3)
    vbar("Metal1", high[0], high[1], join, 0.3)
    vbar("Metal1", low[0], TAP_Y, low[1], 0.3)

    for column in unit.drains():
        via(column, unit.at(dict(DRAIN_LINES)[nets["drain"]]), "Metal1", "Metal2")
    return unit


def draw_array(routes, x_start):
    """Array from x_start; returns its right end."""
    riser_room = 0.8 * (len(DRAIN_LINES) + 4) + 0.6
    x = x_start + riser_room
    draw_dummy(x)
    units = [(side, draw_unit(side, x + index * UNIT_PITCH)) for index, side in enumerate(PATTERN, start=1)]
    x_end = x + (len(PATTERN) + 1) * UNIT_PITCH
    draw_dummy(x_end)
    x_last = x_end + 1.32 + riser_room

    # gate lines over the gate bars
    gate_lines = {"irefn": NMOS_Y + 4.0 + 1.2, "irefp": NMOS_Y + 4.0 + 2.0}
    for side, unit in units:
        y_gate = gate_lines[ARRAY_NETS[side]["gate"]]
        box("Metal1", unit.middle - 0.13, unit.bar, unit.middle + 0.13, y_gate)
        via(unit.middle, y_gate, "Metal1", "Metal2")
    lines = [(net, units[0][1].at(fraction)) for net, fraction in DRAIN_LINES]
    lines += list(gate_lines.items())
    for _, y in lines:
        hbar("Metal2", x_start + 0.4, x_last - 0.4, y, 0.4)

    # risers at mirrored places
    for index, (net, y) in enumerate(lines):
        offset = 0.6 + 0.8 * index
        routes.drop(net, snap(x_start + offset), (y, "Metal2"))
        routes.drop(net, snap(x_last - offset), (y, "Metal2"))
    return x_last


# ============================================================================
# Cascodes and enable logic
# ============================================================================

def draw_cascode(routes, name, x, source, drain):
    device = Mos(name, x, NMOS_Y)
    terminal(routes, device, source, device.sources(), 0.85, (0.0, 0.0))
    terminal(routes, device, drain, device.drains(), 0.35, (0.0, 0.0))
    gate(routes, device, "cas_gate")
    return device.right


def draw_logic_n(routes, x):
    """xinvn, xcasn and xcasoff from x; returns the right end."""
    inverter = Mos("xinvn", x + 1.0, NMOS_Y + 3.5)
    inverter.rail(inverter.sources(), TAP_Y)
    terminal(routes, inverter, "search_n", inverter.drains(), 0.5, (0.0, 0.8))
    gate(routes, inverter, "search")

    switch = Mos("xcasn", x + 4.5, NMOS_Y + 2.0)
    terminal(routes, switch, "vcas", switch.drains(), 0.2, (0.0, 0.8))
    terminal(routes, switch, "cas_gate", switch.sources(), 0.8, (0.8, 0.0))
    gate(routes, switch, "search")

    clamp = Mos("xcasoff", x + 8.0, NMOS_Y + 3.0)
    clamp.rail(clamp.sources(), TAP_Y)
    terminal(routes, clamp, "cas_gate", clamp.drains(), 0.5, (0.0, 0.8))
    gate(routes, clamp, "search_n")
    return clamp.right + 0.8


def draw_logic_p(routes, x, y):
    """xinvp and xcasp in their well from (x, y); returns the right end."""
    inverter = Mos("xinvp", x + 1.0, y)
    switch = Mos("xcasp", x + 4.5, y)
    tap_y = y + 3.0
    inverter.rail(inverter.sources(), tap_y + 0.5)
    terminal(routes, inverter, "search_n", inverter.drains(), 0.5, (0.0, 0.8))
    gate(routes, inverter, "search")
    terminal(routes, switch, "vcas", switch.drains(), 0.2, (0.0, 0.8))
    terminal(routes, switch, "cas_gate", switch.sources(), 0.8, (0.8, 0.0))
    gate(routes, switch, "search_n")

    right = switch.right + 1.5
    ntap_strip(x, right, tap_y)
    box("NWell", x - 0.6, y - 0.9, right + 0.6, tap_y + 1.6)
    routes.place("vdd", (x + 0.4, right - 0.4), [(tap_y + 0.5, "Metal1")], prefer=right - 0.6)
    return right + 0.6


# ============================================================================
# Resistors
# ============================================================================
# The PCell draws a chain of straight segments. With an even count both
# heads lie at the bottom, next to the channel.

SEGMENT_PITCH = 2.0


def resistor(name, x, y):
    """A chain from (x, y); returns the centres of its two heads and its right end."""
    _, w, length, segments = DEVICES[name]
    piece = snap(length / segments)
    if abs(piece * segments - length) > 1e-6:
        raise RuntimeError(f"{name}: {length} um does not split into {segments} segments")
    params = dict(w=w, l=piece)
    if segments > 1:
        params.update(NumberOfSegments=str(segments), SegmentConnection="Serial",
                      SegmentSpacing=f"{SEGMENT_PITCH:.6g}u")
    pcell("rsil", x, y, **params)
    last = x + (segments - 1) * SEGMENT_PITCH
    heads = [(x + w / 2, y - 0.2)]
    heads.append((last + w / 2, y - 0.2) if segments % 2 == 0 else (x + w / 2, y + piece + 0.2))
    return heads, last + w


def draw_rref(routes, x, y):
    # split Rref, vg where the two chains meet
    (irefp, vg_b), right = resistor("xrrefb", x, y)
    (vg_a, irefn), right = resistor("xrrefa", right + 1.5, y)
    box("Metal1", vg_b[0] - 0.3, y - 0.33, vg_a[0] + 0.3, y - 0.07)
    routes.place("irefp", (irefp[0] - 0.3, irefp[0] + 0.3), [(irefp[1], "Metal1")])
    routes.place("irefn", (irefn[0] - 0.3, irefn[0] + 0.3), [(irefn[1], "Metal1")])
    routes.place("vg", (vg_b[0], vg_a[0]), [(vg_b[1], "Metal1")])


# ============================================================================
# Cell
# ============================================================================

def build():
    draw.start("gm_replica", DEVICES)
    routes = Routes(CHANNEL_Y, NETS, PORTS)

    # nMOS row
    x = draw_logic_n(routes, EDGE + 1.0)
    x = draw_cascode(routes, "xmca", x + 1.0, "drain_a", "ia") + 1.0
    x = draw_array(routes, x)
    x_end = draw_cascode(routes, "xmcb", x + 0.5, "drain_b", "ib")
    width = x_end + 1.0 + 2.0 + EDGE

    # pMOS and resistor row
    y_top = routes.top + 2.0
    x_rref = draw_logic_p(routes, EDGE + 1.0, y_top) + 2.0
    resistor_y = y_top + 0.5
    height = resistor_y + DEVICES["xrrefa"][2] / DEVICES["xrrefa"][3] + 0.4 + 2.0 + EDGE
    draw_rref(routes, x_rref, resistor_y)

    routes.draw()
    ring(width, height)
    port("vss", "Metal1", 0.0, 2.0, 1.0, 3.0)
    print(f"gm_replica {width:.2f} x {height:.2f} um")


build()
draw.save(globals().get("out", "build/layout"))
