# ----------------------------------------------------------------------------
# gm_comparator.py   Layout of the mirror-subtraction comparator and latch
# ----------------------------------------------------------------------------

import os
import sys

# Put this folder on sys.path for draw.py, because klayout -r does not.
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import draw
from draw import Mos, Routes, box, contacts, ntap_strip, port, ring, terminal

# ============================================================================
# Device sizes (cells/gm_comparator.spice)
# ============================================================================
# w and l in um, ng fingers.

DEVICES = {
    # enable
    "xinvp":     ("pmos",    1.0,   0.13,   1),
    "xinvn":     ("nmos",    0.5,   0.13,   1),
    "xoffa":     ("pmos",    1.0,   0.13,   1),
    "xoffb":     ("pmos",    1.0,   0.13,   1),
    # subtraction mirrors
    "xmpb":      ("pmos", 4160.0,   1.0,  208),
    "xmpbo":     ("pmos",   80.0,   1.0,    4),
    "xmpa":      ("pmos", 4160.0,   1.0,  208),
    "xmpao":     ("pmos",   80.0,   1.0,    4),
    "xmna":      ("nmos",    8.0,   8.0,    1),
    "xmnao":     ("nmos",    8.0,   8.0,    1),
    "xswref":    ("nmos",    4.0,   0.13,   1),
    "xsumoff":   ("nmos",    1.0,   0.13,   1),
    "xicmpdump": ("nmos",    2.0,   0.13,   1),
    # preamplifier
    "xpre1p":    ("pmos",    1.0,   0.13,   1),
    "xpre1n":    ("nmos",    0.5,   0.13,   1),
    "xpre2p":    ("pmos",    1.0,   0.13,   1),
    "xpre2n":    ("nmos",    0.5,   0.13,   1),
    # latch
    "xrstp":     ("pmos",    1.0,   0.13,   1),
    "xrstn":     ("pmos",    1.0,   0.13,   1),
    "xlatp":     ("pmos",    1.0,   0.13,   1),
    "xlatpn":    ("pmos",    1.0,   0.13,   1),
    "xlatn":     ("nmos",    1.0,   0.13,   1),
    "xlatnn":    ("nmos",    1.0,   0.13,   1),
    "xinp":      ("nmos",    1.0,   0.13,   1),
    "xinn":      ("nmos",    1.0,   0.13,   1),
    "xtail":     ("nmos",    2.0,   0.13,   1),
    # output
    "xoutp":     ("pmos",    2.0,   0.13,   1),
    "xoutn":     ("nmos",    1.0,   0.13,   1),
}

PORTS = ["ia", "ib", "icmp", "search", "strobe", "cmp", "vdd", "vss"]

# Metal4 tracks of the channel, bottom up
NETS = ["foot", "foot_n", "tail", "icmp", "strobe", "latch", "latch_n", "pre",
        "pre_n", "cmp", "search", "search_n", "mirror_a", "sum", "ia", "ib", "vdd"]

# ============================================================================
# Routing helpers
# ============================================================================

def terminal_outside(routes, device, net, columns, reach=(0.8, 0.8), prefer=None):
    """Strap a terminal's columns past the far edge, where a 1 um finger has no room for two."""
    y = device.outside()
    device.extend(columns, y)
    x0, x1 = device.strap(columns, y, reach)
    return routes.place(net, (x0, x1), [(y, "Metal2")], prefer)


def gate(routes, device, net, prefer=None, reach=0.8):
    """Gate bar to its track; the Metal1 strap is drawn on to the riser."""
    low, high = device.gate_span
    x = routes.place(net, (low - reach, high + reach), [(device.bar, "Metal1")], prefer)
    box("Metal1", min(x, low) - 0.13, device.bar - 0.15, max(x, high) + 0.13, device.bar + 0.15)
    return x


# ============================================================================
# Floorplan
# ============================================================================
# One nMOS row under the channel and one pMOS row over it, the diffusion
# edges next to the channel aligned. The mirrors take the middle of the pMOS
# row, with the enable devices on their left and the preamplifier and latch
# on their right.

EDGE        = 1.0
TAP_Y       = 0.5
NMOS_TOP    = 11.0
CHANNEL_Y   = NMOS_TOP + 2.4
SLOT        = 3.2      # pitch of the small devices


def small_n(routes, name, x, drain, gate_net, source, outside=False):
    """A small nMOS with its top at NMOS_TOP; sources on vss go to the ring."""
    device = Mos(name, x, NMOS_TOP - DEVICES[name][1])
    if source == "vss":
        device.rail(device.sources(), TAP_Y)
        terminal(routes, device, drain, device.drains(), 0.5, (0.0, 0.8))
    elif outside:
        terminal(routes, device, drain, device.drains(), 0.5, (0.0, 0.8))
        terminal_outside(routes, device, source, device.sources(), (0.8, 0.0))
    else:
        terminal(routes, device, drain, device.drains(), 0.25, (0.0, 0.8))
        terminal(routes, device, source, device.sources(), 0.75, (0.8, 0.0))
    gate(routes, device, gate_net)
    return device


def small_p(routes, name, x, tap_y, drain, gate_net):
    """A small pMOS with its source on vdd, just under the tap strip.

    The tap strip sits over the tall mirrors, so a small device at the
    channel side of the row would stand over 20 um from it (LU.a).
    """
    device = Mos(name, x, tap_y - 1.5 - DEVICES[name][1])
    device.rail(device.sources(), tap_y + 0.5)
    terminal(routes, device, drain, device.drains(), 0.5, (0.0, 0.8))
    gate(routes, device, gate_net)
    return device


# ============================================================================
# nMOS row
# ============================================================================
# The nMOS mirror is one two-finger device with the vss column between
# mirror_a and sum, and a shorted dummy of the same size at each end. The
# latch stack is mirrored about xtail.

def draw_n_dummy(x, y):
    dummy = Mos("xmna", x, y, gate=False)
    dummy.rail(dummy.cols, TAP_Y)
    low, high = dummy.gates[0] - dummy.l / 2, dummy.gates[0] + dummy.l / 2
    box("GatPoly", low, y - 0.7, high, y - 0.18)
    contacts(low + 0.07, high - 0.07, y - 0.44)
    box("Metal1", dummy.cols[0] - 0.08, TAP_Y, dummy.cols[-1] + 0.08, y - 0.3)
    return dummy.right


def draw_n_mirror(routes, x):
    """Dummy, pair and dummy from x; returns the right end."""
    y = NMOS_TOP - DEVICES["xmna"][1]
    pair = Mos("xmna", draw_n_dummy(x, y) + 1.0, y, w=2 * DEVICES["xmna"][1], ng=2)
    pair.rail([pair.cols[1]], TAP_Y)
    terminal(routes, pair, "mirror_a", [pair.cols[0]], 0.3, (0.8, 0.0))
    terminal(routes, pair, "sum", [pair.cols[2]], 0.3, (0.0, 0.8))
    gate(routes, pair, "mirror_a", prefer=pair.middle)
    return draw_n_dummy(pair.right + 1.0, y)


def draw_n_row(routes, x_latch):
    """nMOS row, the preamplifier and latch from x_latch under their pMOS."""
    x = EDGE + 1.5
    small_n(routes, "xinvn", x, "search_n", "search", "vss")
    small_n(routes, "xsumoff", x + SLOT, "sum", "search_n", "vss")
    small_n(routes, "xswref", x + 2 * SLOT, "sum", "search", "icmp")
    small_n(routes, "xicmpdump", x + 3 * SLOT, "vdd", "search_n", "icmp")
    x = max(draw_n_mirror(routes, x + 4 * SLOT) + 1.5, x_latch - SLOT / 2)
    small_n(routes, "xpre1n", x, "pre", "sum", "vss")
    small_n(routes, "xpre2n", x + SLOT, "pre_n", "pre", "vss")

    # latch stack
    x += 2 * SLOT
    stack = [("xlatn", "latch", "latch_n", "foot"), ("xinp", "foot", "pre", "tail"),
             ("xtail", "tail", "strobe", "vss"), ("xinn", "foot_n", "pre_n", "tail"),
             ("xlatnn", "latch_n", "latch", "foot_n")]
    for index, (name, drain, gate_net, source) in enumerate(stack):
        small_n(routes, name, x + index * SLOT, drain, gate_net, source, outside=True)
    x += len(stack) * SLOT
    small_n(routes, "xoutn", x, "cmp", "latch_n", "vss")
    return x + SLOT


# ============================================================================
# pMOS mirrors
# ============================================================================
# Each mirror is one PCell: the diode's 104 fingers and the output's 2 share
# their vdd columns, with a dummy finger tied to vdd at each end. Each drain
# column serves two fingers. The output's columns are spread evenly, so that
# both devices share one centroid. Its two fingers take the middle column.


def output_columns(output, drains):
    count = DEVICES[output][3] // 2
    return [(2 * index + 1) * drains // (2 * count) for index in range(count)]


def draw_p_mirror(routes, x, y, tap_y, diode, output, net, out_net):
    device = Mos(diode, x, y, w=DEVICES[diode][1] + DEVICES[output][1],
                 ng=DEVICES[diode][3] + DEVICES[output][3], dummies=1)
    drains = device.cols[2:-1:2]
    sources = [device.cols[0]] + device.cols[1::2] + [device.cols[-1]]
    device.rail(sources, tap_y + 0.5)
    outputs = [drains[index] for index in output_columns(output, len(drains))]
    diodes = [column for column in drains if column not in outputs]
    terminal(routes, device, out_net, outputs, 0.55, (0.0, 0.0), prefer=device.middle)
    terminal(routes, device, net, diodes, 0.25, (0.0, 0.0), prefer=device.middle)
    gate(routes, device, net, prefer=device.middle - 3.0)
    gate(routes, device, net, prefer=device.x + 4.0)
    gate(routes, device, net, prefer=device.right - 4.0)
    return device.right


# ============================================================================
# pMOS row
# ============================================================================

def draw_p_row(routes, y):
    tap_y = y + DEVICES["xmpb"][1] / DEVICES["xmpb"][3] + 1.2
    x = EDGE + 1.5 + SLOT / 2
    small_p(routes, "xinvp", x, tap_y, "search_n", "search")
    small_p(routes, "xoffa", x + SLOT, tap_y, "ia", "search")
    small_p(routes, "xoffb", x + 2 * SLOT, tap_y, "ib", "search")
    x = draw_p_mirror(routes, x + 3 * SLOT, y, tap_y, "xmpa", "xmpao", "ia", "mirror_a") + 2.0
    x = draw_p_mirror(routes, x, y, tap_y, "xmpb", "xmpbo", "ib", "sum") + 2.0
    x_latch = x
    small_p(routes, "xpre1p", x, tap_y, "pre", "sum")
    small_p(routes, "xpre2p", x + SLOT, tap_y, "pre_n", "pre")
    x += 2 * SLOT
    for index, (name, drain, gate_net) in enumerate([
            ("xrstp", "latch", "strobe"), ("xlatp", "latch", "latch_n"),
            ("xlatpn", "latch_n", "latch"), ("xrstn", "latch_n", "strobe")]):
        small_p(routes, name, x + index * SLOT, tap_y, drain, gate_net)
    small_p(routes, "xoutp", x + 4 * SLOT, tap_y, "cmp", "latch_n")
    right = x + 5 * SLOT

    # well and tap strips
    # The mirrors' fingers are 20 um, so a strip on each side keeps every
    # part of them within 20 um of a tie (LU.a).
    left = EDGE + 1.0
    low_y = y - 2.3
    ntap_strip(left, right, tap_y)
    ntap_strip(left, right, low_y)
    box("NWell", left - 0.6, low_y - 0.6, right + 0.6, tap_y + 1.6)
    for prefer in (left + 1.0, (left + right) / 2, right - 1.0):
        routes.place("vdd", (left + 0.4, right - 0.4), [(tap_y + 0.5, "Metal1")], prefer)
        routes.place("vdd", (left + 0.4, right - 0.4), [(low_y + 0.5, "Metal1")], prefer)
    return right + 0.6, tap_y + 1.6, x_latch


# ============================================================================
# Cell
# ============================================================================

def build():
    draw.start("gm_comparator", DEVICES)
    routes = Routes(CHANNEL_Y, NETS, PORTS)
    p_right, p_top, x_latch = draw_p_row(routes, routes.top + 4.0)
    n_right = draw_n_row(routes, x_latch)
    width = max(n_right, p_right) + 1.0 + EDGE
    height = p_top + 1.5 + EDGE
    routes.draw()
    ring(width, height)
    port("vss", "Metal1", 0.0, 2.0, 1.0, 3.0)
    print(f"gm_comparator {width:.2f} x {height:.2f} um")


build()
draw.save(globals().get("out", "build/layout"))
