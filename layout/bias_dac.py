# ----------------------------------------------------------------------------
# bias_dac.py   Layout of the bias mirror and trim DAC
# ----------------------------------------------------------------------------

import math
import os
import sys

# Put this folder on sys.path for draw.py, because klayout -r does not.
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import draw
from draw import GRID, Routes, box, contacts, hbar, ntap_strip, pcell, port, ring, vbar, via

# ============================================================================
# Device sizes (cells/bias_dac.spice)
# ============================================================================
# w and l in um, ng fingers (b bends for a resistor).

DEVICES = {
    # reference mirror and DAC units
    "xmref":     ("nmos",    240.0,    4.0,   15),
    "xmbase":    ("nmos",   427.68,    4.0,   27),
    "xmbit0":    ("nmos",    47.52,    4.0,    3),
    "xmbit1":    ("nmos",    95.04,    4.0,    6),
    "xmbit2":    ("nmos",   190.08,    4.0,   12),
    "xmbit3":    ("nmos",   380.16,    4.0,   24),
    "xmcmp":     ("nmos",    260.0,    4.0,   16),
    "xmrefn":    ("nmos",    240.0,    4.0,   15),
    "xmpsink":   ("nmos",    120.0,    4.0,    8),
    # cascodes
    "xmcref":    ("nmos",    240.0,    1.0,   15),
    "xmcbase":   ("nmos",   427.68,    1.0,   27),
    "xmcbit0":   ("nmos",    47.52,    1.0,    3),
    "xmcbit1":   ("nmos",    95.04,    1.0,    6),
    "xmcbit2":   ("nmos",   190.08,    1.0,   12),
    "xmcbit3":   ("nmos",   380.16,    1.0,   24),
    "xmccmp":    ("nmos",    260.0,    1.0,   16),
    "xmcrefn":   ("nmos",    240.0,    1.0,   15),
    "xmcpsink":  ("nmos",    120.0,    1.0,    8),
    # standby cut switches
    "xcutbase":  ("nmos",      8.0,   0.13,    2),
    "xcutbit0":  ("nmos",      1.0,   0.13,    1),
    "xcutbit1":  ("nmos",      2.0,   0.13,    1),
    "xcutbit2":  ("nmos",      4.0,   0.13,    1),
    "xcutbit3":  ("nmos",      8.0,   0.13,    2),
    "xcutcmp":   ("nmos",      8.0,   0.13,    2),
    "xcutrefn":  ("nmos",      8.0,   0.13,    2),
    "xcutpsink": ("nmos",      4.0,   0.13,    1),
    # steering switches
    "xsbit0":    ("nmos",      6.0,   0.13,    1),
    "xdbit0":    ("nmos",      6.0,   0.13,    1),
    "xsbit1":    ("nmos",     12.0,   0.13,    2),
    "xdbit1":    ("nmos",     12.0,   0.13,    2),
    "xsbit2":    ("nmos",     24.0,   0.13,    4),
    "xdbit2":    ("nmos",     24.0,   0.13,    4),
    "xsbit3":    ("nmos",     48.0,   0.13,    8),
    "xdbit3":    ("nmos",     48.0,   0.13,    8),
    # code inverters
    "xinv0p":    ("pmos",      1.0,   0.13,    1),
    "xinv0n":    ("nmos",      0.5,   0.13,    1),
    "xinv1p":    ("pmos",      1.0,   0.13,    1),
    "xinv1n":    ("nmos",      0.5,   0.13,    1),
    "xinv2p":    ("pmos",      1.0,   0.13,    1),
    "xinv2n":    ("nmos",      0.5,   0.13,    1),
    "xinv3p":    ("pmos",      1.0,   0.13,    1),
    "xinv3n":    ("nmos",      0.5,   0.13,    1),
    # output mirror and references
    "xmvbp":     ("pmos",    220.0,    1.0,   22),
    "xmvg":      ("pmos",    960.0,    1.0,   96),
    "xmpref":    ("pmos",     40.0,    2.0,    4),
    "xmrefp":    ("pmos",     80.0,    2.0,    8),
    # cascode bias and clamp
    "xmvcas":    ("pmos",    240.0,    1.0,   24),
    "xmcasn":    ("nmos",     3.45,   0.13,    1),
    "xmcasp":    ("pmos",     80.0,    2.0,    8),
    "xmcasd":    ("nmos",      8.0,   0.13,    4),
    "xmclamp":   ("nmos",      8.0,   0.13,    2),
    # standby inverter, pull-up and pull-downs
    "xactp":     ("pmos",      1.0,   0.13,    1),
    "xactn":     ("nmos",      0.5,   0.13,    1),
    "xvbpup":    ("pmos",      4.0,   0.13,    1),
    "xvgdown":   ("nmos",      2.0,   0.13,    1),
    "xvcasdown": ("nmos",      2.0,   0.13,    1),
    # resistors and capacitor
    "xrbias":    ("rppd",      1.0,   18.0,    0),
    "xrcasc":    ("rppd",      0.5,  180.0,    0),
    "xrcas":     ("rsil",      1.0,  420.0,    0),
    "xrclamp":   ("rppd",      0.5,    6.0,    0),
    "xccasc":    ("cmim",    51.64,  51.64,    0),
}

# mirror, cascode, and the drain and output nets of the cascode
MIRRORS = [
    ("xmref",   "xmcref",   "nref",   "nmir"),
    ("xmbase",  "xmcbase",  "nbase",  "vbp"),
    ("xmbit0",  "xmcbit0",  "nbit0",  "obit0"),
    ("xmbit1",  "xmcbit1",  "nbit1",  "obit1"),
    ("xmbit2",  "xmcbit2",  "nbit2",  "obit2"),
    ("xmbit3",  "xmcbit3",  "nbit3",  "obit3"),
    ("xmcmp",   "xmccmp",   "ncmp",   "icmp"),
    ("xmrefn",  "xmcrefn",  "nrefn",  "irefn"),
    ("xmpsink", "xmcpsink", "npsink", "pref"),
]
ARRAY = [mirror for mirror, _, _, _ in MIRRORS]

# cut switch of each copy, its cascode drain net, and the cascode drain
# column that takes the switch's output riser
CUTS = {
    "xmcpsink": ("xcutpsink", "cpsink", 0),
    "xmcrefn":  ("xcutrefn",  "crefn",  1),
    "xmcbase":  ("xcutbase",  "cbase",  1),
    "xmcbit0":  ("xcutbit0",  "cbit0",  0),
    "xmcbit1":  ("xcutbit1",  "cbit1",  0),
    "xmcbit2":  ("xcutbit2",  "cbit2",  0),
    "xmcbit3":  ("xcutbit3",  "cbit3",  1),
    "xmccmp":   ("xcutcmp",   "ccmp",   1),
}

PORTS = ["iref", "code0", "code1", "code2", "code3", "vg", "vbp", "vcas",
         "irefp", "irefn", "icmp", "active", "vdd", "vss"]

# Metal4 tracks of the channel, bottom up
NETS = ["iref", "nmir", "vbp", "vg", "vdd", "code0", "code1", "code2",
        "code3", "code0_n", "code1_n", "code2_n", "code3_n", "ncasc", "icmp",
        "irefn", "pref", "irefp", "vcas", "nclamp", "ncasd", "ncas",
        "active", "active_n"]

# ============================================================================
# Devices
# ============================================================================
# Every MOS here has its gate bar on top and its rail underneath, the pMOS
# included.

def ptap_strip(x0, x1, y, margin=0.0):
    pcell("ptap1", x0, y, w=x1 - x0, l=1.0)
    box("Metal1", x0 - margin, y, x1 + margin, y + 1.0)


class Mos(draw.Mos):

    def __init__(self, name, x, y, w=None, ng=None):
        super().__init__(name, x, y, w, ng, gate=False)

    def tap(self, columns, y, strap=True):
        """Via1 on each column at y, joined by a Metal2 strap."""
        for x in columns:
            via(x, y, "Metal1", "Metal2")
        if strap:
            hbar("Metal2", min(columns) - 0.2, max(columns) + 0.2, y, 0.4)

    def rail(self, columns, y):
        """Metal1 from each column down to a tap strip at y."""
        for x in columns:
            box("Metal1", x - 0.08, y, x + 0.08, self.y + 0.1)

    def gate_bar(self, y_bar=None, diode=False):
        """Poly bar joining the gates, with a Metal1 strap; returns its centre."""
        y_bar = self.top + 0.18 if y_bar is None else y_bar
        half = self.l / 2
        for x in self.gates:
            box("GatPoly", x - half, self.top, x + half, y_bar)
            box("Cont", x - 0.08, y_bar + 0.12, x + 0.08, y_bar + 0.28)
        box("GatPoly", min(self.gates[0] - half, self.gates[0] - 0.15), y_bar,
            max(self.gates[-1] + half, self.gates[-1] + 0.15), y_bar + 0.4)
        x0, x1 = self.gates[0] - 0.13, self.gates[-1] + 0.13
        if diode:
            x1 = max(x1, self.drains()[-1] + 0.08)
            for x in self.drains():
                box("Metal1", x - 0.08, self.top - 0.1, x + 0.08, y_bar + 0.2)
        box("Metal1", x0, y_bar + 0.05, x1, y_bar + 0.35)
        return y_bar + 0.2


# ============================================================================
# Common-centroid array
# ============================================================================
# Three rows of 42 fingers, point-symmetric about the centre of the middle
# row, with a dummy at each end of a row. Every site pairs with its mirror
# image, so the four odd devices share the two pairs nearest the centre:
# xmref and xmbit0 the inner one, xmbase and xmrefn the next. Each of them
# keeps a centroid error of the pair's half-spacing over its finger count.

ROWS, COLUMNS = 3, 42
UNIT_PITCH    = 5.22
ROW_PITCH     = 19.6
ARRAY_X       = 3.0
ACTIVE_Y      = 1.8
GATE_Y        = 16.85
TRACK_Y       = [0.8 + 1.6 * index for index in range(len(ARRAY))]
WIDTH         = ARRAY_X + (COLUMNS + 2) * UNIT_PITCH - 0.4 + 3.0
SHARED_PAIRS  = [("xmref", "xmbit0"), ("xmbase", "xmrefn")]


def centroid_map():
    fingers = sum(DEVICES[name][3] for name in ARRAY)
    if fingers != ROWS * COLUMNS:
        raise RuntimeError(f"{fingers} array fingers for {ROWS} x {COLUMNS}")
    grid = [[None] * COLUMNS for _ in range(ROWS)]
    row, column = ROWS // 2, COLUMNS // 2
    left = {name: DEVICES[name][3] for name in ARRAY}
    for offset, (first, second) in enumerate(SHARED_PAIRS):
        grid[row][column - 1 - offset] = first
        grid[row][column + offset] = second
        left[first] -= 1
        left[second] -= 1
    if any(count % 2 for count in left.values()):
        raise RuntimeError("an odd device has no shared pair")

    # spread each device's pairs evenly over one half, then mirror them
    half = [(r, c) for r in range(ROWS) for c in range(COLUMNS)
            if grid[r][c] is None and (r, c) < (row, column)]
    pairs = sorted(((index + 0.5) * len(half) / (left[name] // 2), name)
                   for name in ARRAY
                   for index in range(left[name] // 2))
    for (r, c), (_, name) in zip(half, pairs):
        grid[r][c] = name
        grid[ROWS - 1 - r][COLUMNS - 1 - c] = name
    return grid


def draw_array():
    grid = centroid_map()
    x_end = WIDTH - 3.0
    bars = []
    for row in range(1, ROWS + 1):
        ptap_strip(1.5, x_end + 1.5, row * ROW_PITCH, 1.5)
    for row in range(ROWS):
        base = row * ROW_PITCH
        y0 = base + ACTIVE_Y

        # dummies, every terminal on the tap strip
        for column in (0, COLUMNS + 1):
            dummy = Mos("xmref", ARRAY_X + column * UNIT_PITCH, y0, w=16.0, ng=1)
            dummy.rail(dummy.cols, base + 0.5)
            gate = dummy.gates[0]
            box("GatPoly", gate - 2.0, y0 - 0.7, gate + 2.0, y0 - 0.18)
            contacts(gate - 1.0, gate + 1.0, y0 - 0.44)
            box("Metal1", gate - 1.1, base + 0.5, gate + 1.1, y0 - 0.3)

        # units
        units = []
        for column, name in enumerate(grid[row], start=1):
            _, w, _, ng = DEVICES[name]
            unit = Mos(name, ARRAY_X + column * UNIT_PITCH, y0, w=w / ng, ng=1)
            unit.rail(unit.sources(), base + 0.5)
            unit.tap(unit.drains(), y0 + TRACK_Y[ARRAY.index(name)], False)
            unit.gate_bar(y0 + GATE_Y)
            units.append(unit)

        # nmir bar and drain tracks
        first, last = units[0].gates[0], units[-1].gates[0]
        box("GatPoly", first, y0 + GATE_Y, last, y0 + GATE_Y + 0.4)
        box("Metal1", first, y0 + GATE_Y + 0.05, last, y0 + GATE_Y + 0.35)
        bars.append(y0 + GATE_Y + 0.2)
        for y in TRACK_Y:
            hbar("Metal2", ARRAY_X, x_end, y0 + y, 0.4)
    return bars


# ============================================================================
# Cascode row
# ============================================================================
# The iref line in Metal2 joins the gate bars and ends before xmccmp, whose
# gate is ncasc.
#
# Each copy's cut switch stands over its cascode, under the Metal4 channel,
# with the tops aligned so that one Metal2 line takes active to every gate.
# The switch's odd column takes the cascode drain on a short Metal3 riser
# from the drain strap, and its even columns give the output riser straight
# up from the same spot, so the switch adds no length to vbp, icmp or irefn.

CASCODE_ORDER = ["xmcpsink", "xmcrefn", "xmcbase", "xmcbit0", "xmcbit1",
                 "xmcbit2", "xmcbit3", "xmcref", "xmccmp"]
SOURCE_Y, DRAIN_Y = 2.0, 12.0
CUT_TOP  = 22.45
ACTIVE_X = 5.5


def draw_cascodes(y0):
    cascodes = {}
    x = ARRAY_X
    for name in CASCODE_ORDER:
        device = Mos(name, x, y0)
        device.tap(device.sources(), y0 + SOURCE_Y)
        device.tap(device.drains(), y0 + DRAIN_Y)
        device.gate_bar(y0 + GATE_Y)
        cascodes[name] = device
        x += device.width + 1.6

    iref_end = cascodes["xmcref"].x + cascodes["xmcref"].width
    hbar("Metal2", ARRAY_X, iref_end, y0 + GATE_Y + 0.2, 0.4)
    for name, device in cascodes.items():
        if name != "xmccmp":
            for x in device.gates[::4]:
                via(x, y0 + GATE_Y + 0.2, "Metal1", "Metal2")

    # cut switches
    cuts, gates = {}, []
    top = y0 + CUT_TOP
    for name, (cut_name, _, column) in CUTS.items():
        _, w, _, ng = DEVICES[cut_name]
        cut = Mos(cut_name, cascodes[name].drains()[column] - 0.15, top - w / ng)
        cut.run_out(cut.drains(), cut.y - 0.6)
        cut.tap(cut.sources(), cut.y + cut.wf / 2)
        line = cut.gate_bar()
        via(cut.gates[0], line, "Metal1", "Metal2")
        gates.append(cut.gates[0])
        cuts[name] = cut
    hbar("Metal2", min(gates + [ACTIVE_X]) - 0.2, max(gates) + 0.2, line, 0.4)
    ptap_strip(1.5, WIDTH - 1.5, top + 1.0, 1.5)
    return cascodes, cuts, line


# ============================================================================
# Switch row
# ============================================================================
# Each bit's steering pair sits over its cascode. Metal2 runs along the row
# at three heights: obit at 1 um, vdd at 2 um and vbp at 3 um. The clamp
# devices follow the bit3 pair.

CLAMP_X = 124.0

def draw_switches(routes, cascodes, cuts, y0):
    ptap_strip(1.5, WIDTH - 1.5, y0 - 1.8, 1.5)
    obit_y, vdd_y, vbp_y = y0 + 1.0, y0 + 2.0, y0 + 3.0
    vdd_columns, vbp_columns = [], []

    # steering pairs
    for bit in range(4):
        cascode = cascodes[f"xmcbit{bit}"]
        steer = Mos(f"xsbit{bit}", cascode.x, y0)
        gap = 1.2 if bit == 0 else 0.6
        dump = Mos(f"xdbit{bit}", cascode.x + steer.width + gap, y0)
        for device in (steer, dump):
            device.tap(device.sources(), obit_y, False)
            device.gate_bar()
        hbar("Metal2", steer.cols[0] - 0.2, dump.sources()[-1] + 0.2, obit_y, 0.4)
        steer.tap(steer.drains(), vbp_y, False)
        dump.tap(dump.drains(), vdd_y, False)
        vbp_columns += steer.drains()
        vdd_columns += dump.drains()
        cut = cuts[f"xmcbit{bit}"]
        routes.riser(f"obit{bit}", cut.cols[0], [(cut.y + cut.wf / 2, "Metal2"),
                                                 (obit_y, "Metal2")])
        routes.drop(f"code{bit}", steer.gates[0], (steer.top + 0.38, "Metal1"))
        routes.drop(f"code{bit}_n", dump.gates[-1], (dump.top + 0.38, "Metal1"))

    # icmp clamp
    clamp = Mos("xmclamp", CLAMP_X, y0)
    clamp.tap(clamp.sources(), obit_y, False)
    hbar("Metal2", clamp.cols[0] - 0.2, clamp.cols[-1] + 1.2, obit_y, 0.4)
    clamp.tap(clamp.drains(), vdd_y, False)
    vdd_columns += clamp.drains()
    clamp.gate_bar()
    routes.drop("icmp", clamp.cols[-1] + 1.0, (obit_y, "Metal2"))
    routes.drop("nclamp", clamp.gates[0], (clamp.top + 0.38, "Metal1"))

    hbar("Metal2", min(vbp_columns) - 0.2, max(vbp_columns) + 0.2, vbp_y, 0.4)
    hbar("Metal2", min(vdd_columns) - 0.2, max(vdd_columns) + 0.2, vdd_y, 0.4)
    routes.drop("vbp", 106.0, (vbp_y, "Metal2"))
    routes.drop("vdd", 104.0, (vdd_y, "Metal2"))

    # clamp gate diode
    sink = Mos("xmcasd", CLAMP_X + 4.0, y0)
    sink.rail(sink.sources(), y0 - 1.3)
    sink.gate_bar(diode=True)
    routes.drop("ncasd", sink.gates[0], (sink.top + 0.38, "Metal1"))

    # vcas diode
    diode = Mos("xmcasn", CLAMP_X + 9.0, y0)
    diode.tap(diode.sources(), obit_y, False)
    hbar("Metal2", diode.cols[0] - 1.0, diode.cols[0] + 0.2, obit_y, 0.4)
    diode.gate_bar(diode=True)
    routes.drop("ncas", diode.cols[0] - 0.8, (obit_y, "Metal2"))
    routes.drop("vcas", diode.gates[0], (diode.top + 0.38, "Metal1"))
    return y0 + 4.6


# ============================================================================
# Code inverters
# ============================================================================
# The NMOS half sits in the switch row and the PMOS half in the reference
# row at the same x, so one riser carries code and one carries code_n. The
# standby inverter follows the code inverters.

INVERTER_X = 56.0
INVERTERS  = [(f"xinv{bit}n", f"xinv{bit}p", f"code{bit}", f"code{bit}_n") for bit in range(4)]
INVERTERS += [("xactn", "xactp", "active", "active_n")]


def draw_inverters(routes, n_y, p_y):
    for index, (n_name, p_name, net, net_n) in enumerate(INVERTERS):
        x = INVERTER_X + 2.4 * index
        low = Mos(n_name, x, n_y)
        high = Mos(p_name, x, p_y)
        gates, drains = [], []
        for device in (low, high):
            device.rail(device.sources(), device.y - 1.3)
            y = device.y + device.wf / 2
            via(device.drains()[0], y, "Metal1", "Metal2")
            hbar("Metal2", device.drains()[0], x + 1.6, y, 0.4)
            drains.append((y, "Metal2"))
            gates.append((device.gate_bar(), "Metal1"))
        routes.drop(net, low.gates[0], *gates)
        routes.drop(net_n, x + 1.4, *drains)


# ============================================================================
# Standby pull-downs
# ============================================================================
# vcas and vg are pulled to vss from the switch row, right of the clamp
# devices. vcas takes its own riser to the channel, and vg rises to the
# Metal2 strap of the xmvg drains in the unit row above.

STANDBY_X = 143.5


def draw_pulldowns(routes, y0, units_y):
    for index, name in enumerate(["xvcasdown", "xvgdown"]):
        x = STANDBY_X + 2.6 * index
        device = Mos(name, x, y0)
        device.rail(device.sources(), y0 - 1.3)
        y = y0 + device.wf / 2
        via(device.drains()[0], y, "Metal1", "Metal2")
        hbar("Metal2", device.drains()[0], x + 1.6, y, 0.4)
        routes.drop("active_n", device.gates[0], (device.gate_bar(), "Metal1"))
        if name == "xvcasdown":
            routes.drop("vcas", x + 1.4, (y, "Metal2"))
        else:
            routes.riser("vg", x + 1.4, [(y, "Metal2"), (units_y + 2.0, "Metal2")])


# ============================================================================
# PMOS rows
# ============================================================================
# The unit row holds copies of the vbp diode, with the xmvg units on both
# sides of xmvbp and xmvcas. The reference row holds the pref mirror.

VG_UNITS = 4


def draw_units(routes, y0):
    """Unit row from y0; returns its gate bar and its right end."""
    half = ["xmvg"] * (VG_UNITS // 2)
    x = ARRAY_X
    units = []
    for name in half + ["xmvbp", "xmvcas"] + half:
        _, w, _, ng = DEVICES[name]
        count = VG_UNITS if name == "xmvg" else 1
        device = Mos(name, x, y0, w=w / count, ng=ng // count)
        device.rail(device.sources(), y0 - 1.3)
        if name == "xmvg":
            device.tap(device.drains(), y0 + 2.0, False)
        elif name == "xmvcas":
            device.tap(device.drains(), y0 + 5.0)
        bar = device.gate_bar(diode=(name == "xmvbp"))
        units.append(device)
        x += device.width + 1.0

    # standby pull-up on the end of the vbp bar
    pull = Mos("xvbpup", x, y0)
    pull.rail(pull.sources(), y0 - 1.3)
    routes.drop("active", pull.gates[0], (pull.gate_bar(), "Metal1"))
    x_link = pull.right + 0.6
    via(pull.drains()[0], y0 + 2.0, "Metal1", "Metal2")
    hbar("Metal2", pull.drains()[0], x_link + 0.2, y0 + 2.0, 0.4)
    vbar("Metal2", x_link, y0 + 2.0, bar, 0.4)
    via(x_link, bar, "Metal1", "Metal2")

    ntap_strip(ARRAY_X, pull.right, y0 - 1.8)
    box("Metal1", units[0].gates[0], bar - 0.15, x_link + 0.2, bar + 0.15)
    hbar("Metal2", units[0].cols[1] - 0.2, units[-1].cols[-2] + 0.2, y0 + 2.0, 0.4)
    routes.drop("vbp", 50.5, (bar, "Metal1"))
    routes.drop("vg", 12.0, (y0 + 2.0, "Metal2"))
    routes.drop("vcas", units[VG_UNITS // 2 + 1].cols[-2], (y0 + 5.0, "Metal2"))
    routes.drop("vdd", 30.0, (y0 - 1.3, "Metal1"))
    return bar + 0.2, x_link + 0.2


def draw_references(routes, y0):
    ntap_strip(ARRAY_X, INVERTER_X + 10.0, y0 - 1.8)
    x = ARRAY_X
    devices = {}
    for name in ["xmpref", "xmrefp", "xmcasp"]:
        device = Mos(name, x, y0)
        device.rail(device.sources(), y0 - 1.3)
        bar = device.gate_bar(diode=(name == "xmpref"))
        devices[name] = device
        x += device.width + 1.0

    box("Metal1", devices["xmpref"].gates[0], bar - 0.15,
        devices["xmcasp"].gates[-1], bar + 0.15)
    devices["xmrefp"].tap(devices["xmrefp"].drains(), y0 + 3.0)
    devices["xmcasp"].tap(devices["xmcasp"].drains(), y0 + 5.0)
    routes.drop("pref", devices["xmpref"].gates[1], (bar, "Metal1"))
    routes.drop("irefp", devices["xmrefp"].cols[5], (y0 + 3.0, "Metal2"))
    routes.drop("nclamp", devices["xmcasp"].cols[5], (y0 + 5.0, "Metal2"))
    routes.drop("vdd", 35.0, (y0 - 1.3, "Metal1"))
    return bar + 0.2


# ============================================================================
# Capacitor
# ============================================================================
# xccasc sits over the array, its bottom plate on vss shielding the mirror
# below. The top plate leaves through a TopMetal1 tab at its upper edge.

def draw_cap(routes):
    _, w, l, _ = DEVICES["xccasc"]
    x, y = 92.0, 4.0
    pcell("cmim", x, y, w=w, l=l)
    for strip in (1, 2):
        for x_stack in (100.0, 108.0, 120.0, 130.0):
            routes.stack("vss", x_stack, strip * ROW_PITCH + 0.5, "Metal1", "Metal5")

    x_tab, y_tab = x + 45.5, y + l + 2.2
    box("TopMetal1", x_tab - 1.0, y + l - 3.0, x_tab + 1.0, y_tab + 1.0)
    box("TopVia1", x_tab - 0.21, y_tab - 0.21, x_tab + 0.21, y_tab + 0.21)
    box("Metal5", x_tab - 0.6, y_tab - 0.6, x_tab + 0.6, y_tab + 0.6)
    via(x_tab, y_tab, "Metal3", "Metal5")
    routes.drop("ncasc", x_tab, (y_tab, "Metal3"))


# ============================================================================
# Resistors
# ============================================================================
# The resistors lie along x beside the reference row. xrcasc runs straight
# along the top, because the LVS deck reads a bent rppd about 1.2 um longer a
# bend than its PCell length. The rsil PCell draws no bends, so xrcas is a
# chain of stripes in series.

XRCAS_STRIPES = 9


def draw_resistors(routes, y0):
    """Resistors from y0 up; returns the top of xrcasc."""
    # xrbias, iref at the right end and nmir at the left
    _, w, l, bends = DEVICES["xrbias"]
    x = 160.0
    pcell("rppd", x, y0, rotation=1, w=w, l=l, b=bends)
    routes.drop("iref", x + 0.28, (y0 + w / 2, "Metal1"))
    routes.drop("nmir", x - l - 0.28, (y0 + w / 2, "Metal1"))

    # xrclamp, nclamp at the right end and ncasd at the left
    _, w, l, bends = DEVICES["xrclamp"]
    x = 172.0
    pcell("rppd", x, y0 + 4.0, rotation=1, w=w, l=l, b=bends)
    routes.drop("nclamp", x + 0.28, (y0 + 4.0 + w / 2, "Metal1"))
    routes.drop("ncasd", x - l - 0.28, (y0 + 4.0 + w / 2, "Metal1"))

    # xrcas, ncas at the first stripe's left end, vss past the last one
    _, w, l, _ = DEVICES["xrcas"]
    stripe = math.floor(l / XRCAS_STRIPES / GRID + 1e-6) * GRID
    x = WIDTH - 6.0
    for index in range(XRCAS_STRIPES):
        y = y0 + 2.0 * index
        pcell("rsil", x, y, rotation=1, w=w, l=stripe)
        if index > 0:
            x_link = x + 0.2 if index % 2 else x - stripe - 0.2
            box("Metal1", x_link - 0.13, y - 1.5, x_link + 0.13, y + 0.5)
    routes.drop("ncas", x - stripe - 0.2, (y0 + w / 2, "Metal1"))
    y_last = y0 + 2.0 * (XRCAS_STRIPES - 1) + w / 2
    box("Metal1", x + 0.07, y_last - 0.13, WIDTH, y_last + 0.13)
    y_top = y0 + 2.0 * XRCAS_STRIPES + 1.0

    # xrcasc, iref at the left end and ncasc at the right
    _, w, l, bends = DEVICES["xrcasc"]
    x = 3.5 + l + 0.28
    pcell("rppd", x, y_top, rotation=1, w=w, l=l, b=bends)
    routes.drop("iref", x - l - 0.28, (y_top + w / 2, "Metal1"))
    routes.drop("ncasc", x + 0.28, (y_top + w / 2, "Metal1"))
    return y_top + w


# ============================================================================
# Cell
# ============================================================================

def build():
    draw.start("bias_dac", DEVICES)
    nmir_bars = draw_array()

    # cascodes and channel
    cascode_y = ROWS * ROW_PITCH + 1.8
    cascodes, cuts, active_y = draw_cascodes(cascode_y)
    source_y, drain_y = cascode_y + SOURCE_Y, cascode_y + DRAIN_Y
    gate_y = cascode_y + GATE_Y + 0.2
    routes = Routes(gate_y + 1.6, NETS, PORTS)

    # array drains to cascode sources
    for mirror, cascode, drain, _ in MIRRORS:
        tracks = [row * ROW_PITCH + ACTIVE_Y + TRACK_Y[ARRAY.index(mirror)]
                  for row in range(ROWS)]
        routes.riser(drain, cascodes[cascode].gates[0],
                     [(y, "Metal2") for y in tracks + [source_y]])

    # nmir, iref, ncasc and cascode outputs
    cref = cascodes["xmcref"]
    routes.drop("nmir", cref.gates[1], (drain_y, "Metal2"),
                *[(y, "Metal1") for y in nmir_bars])
    routes.drop("iref", cref.gates[-2], (gate_y, "Metal2"))
    routes.drop("ncasc", cascodes["xmccmp"].gates[6], (gate_y, "Metal1"))
    for name, cut in cuts.items():
        routes.riser(CUTS[name][1], cut.drains()[0], [(drain_y, "Metal2"), (cut.y - 0.6, "Metal1")])
    for _, cascode, _, output in MIRRORS:
        if output in routes.tracks and output != "nmir":
            cut = cuts[cascode]
            routes.drop(output, cut.cols[0], (cut.y + cut.wf / 2, "Metal2"))
    routes.drop("active", ACTIVE_X, (active_y, "Metal2"))

    draw_cap(routes)

    # upper rows
    # The switch row sits 1.6 um over the last track, so the two standby
    # tracks pass under its tap strip and the rows above keep their heights.
    switch_y = routes.top + 1.6
    units_y = draw_switches(routes, cascodes, cuts, switch_y) + 5.0
    units_top, units_end = draw_units(routes, units_y)
    draw_pulldowns(routes, switch_y, units_y)
    references_y = units_top + 2.6
    draw_inverters(routes, switch_y, references_y)
    references_top = draw_references(routes, references_y)
    box("NWell", 1.5, units_y - 2.6, units_end + 1.7, units_top + 0.3)
    box("NWell", 1.5, units_top, INVERTER_X + 12.0, references_top + 0.6)

    height = draw_resistors(routes, references_y - 1.0) + 2.5
    routes.draw()
    ring(WIDTH, height, flush=False)
    port("vss", "Metal1", 0.0, 30.0, 1.0, 31.0)


build()
draw.save(globals().get("out", "build/layout"))
