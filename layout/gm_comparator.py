# ----------------------------------------------------------------------------
# gm_comparator.py   Layout of the mirror-subtraction comparator and latch
# ----------------------------------------------------------------------------

import os

import pya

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
    "xmpb":      ("pmos",  640.0,   1.0,   64),
    "xmpbo":     ("pmos",   40.0,   1.0,    4),
    "xmpa":      ("pmos",  640.0,   1.0,   64),
    "xmpao":     ("pmos",   40.0,   1.0,    4),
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
# Drawing helpers
# ============================================================================

LAYERS = {
    "Activ":      1,
    "GatPoly":    5,
    "Cont":       6,
    "Metal1":     8,
    "Metal2":    10,
    "Via1":      19,
    "Via2":      29,
    "Metal3":    30,
    "NWell":     31,
    "Via3":      49,
    "Metal4":    50,
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4"]
GRID   = 0.005
RISER  = 0.61     # Metal3 riser pitch, 0.4 um line and 0.21 um space

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("gm_comparator")


def snap(value):
    return round(value / GRID) * GRID


def box(name, x0, y0, x1, y1, datatype=0):
    shape = pya.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
    top.shapes(layout.layer(LAYERS[name], datatype)).insert(shape)


def hbar(name, x0, x1, y, width):
    box(name, x0, y - width / 2, x1, y + width / 2)


def vbar(name, x, y0, y1, width):
    box(name, x - width / 2, y0, x + width / 2, y1)


def pcell(kind, x, y, **params):
    values = {key: (f"{value:.6g}u" if isinstance(value, float) else value)
              for key, value in params.items()}
    cell = layout.create_cell(kind, "SG13_dev", values)
    if cell is None:
        raise RuntimeError(f"no PCell {kind} in SG13_dev")
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(snap(x), snap(y))))
    return cell


def via(x, y, bottom, upper):
    """Via stack between two metals, with a pad on every metal."""
    low, high = METALS.index(bottom), METALS.index(upper)
    for index in range(low, high + 1):
        if index == 0:
            box("Metal1", x - 0.2, y - 0.13, x + 0.2, y + 0.13)
        else:
            box(METALS[index], x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        if index < high:
            box(f"Via{index + 1}", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def contacts(x0, x1, y):
    count = max(1, int((x1 - x0 - 0.16) / 0.34) + 1)
    start = (x0 + x1) / 2 - (count - 1) * 0.34 / 2
    for index in range(count):
        x = start + index * 0.34
        box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def port(name, metal, x0, y0, x1, y1):
    box(metal, x0, y0, x1, y1)
    box(metal, x0, y0, x1, y1, datatype=2)
    for datatype in (2, 25):
        text = pya.DText(name, pya.DTrans((x0 + x1) / 2, (y0 + y1) / 2))
        top.shapes(layout.layer(LAYERS[metal], datatype)).insert(text)


def ring(width, height):
    """ptap ring inside the cell outline, the kit's pSD margin included."""
    edge = 0.03
    pcell("ptap1", edge, edge, w=width - 2 * edge, l=1.0)
    pcell("ptap1", edge, height - 1.0 - edge, w=width - 2 * edge, l=1.0)
    for x in (edge, width - 1.0):
        pcell("ptap1", x, 1.5, w=1.0 - edge, l=height - 3.0)
    box("Metal1", 0.0, 0.0, width, 1.0)
    box("Metal1", 0.0, height - 1.0, width, height)
    box("Metal1", 0.0, 0.0, 1.0, height)
    box("Metal1", width - 1.0, 0.0, width, height)


class Mos:
    """A MOS PCell with its gate bar on the channel side.

    An nMOS sits below the channel, so its gate bar is on top; a pMOS sits
    above it, with the bar underneath.
    """

    def __init__(self, name, x, y, w=None, ng=None, gate=True, dummies=0):
        kind, total, length, fingers = DEVICES[name]
        self.kind, self.l = kind, length
        self.ng = (fingers if ng is None else ng) + 2 * dummies
        self.wf = snap((total if w is None else w) / (self.ng - 2 * dummies))
        self.w = self.wf * self.ng
        self.dummies = dummies
        self.x, self.y, self.top = x, y, y + self.wf
        pitch = length + 0.38
        self.cols = [x + 0.15 + index * pitch for index in range(self.ng + 1)]
        self.gates = [x + 0.34 + length / 2 + index * pitch for index in range(self.ng)]
        self.right = x + self.ng * pitch + 0.3
        self.middle = (x + self.right) / 2
        pcell(kind, x, y, w=self.w, l=length, ng=self.ng)
        if gate:
            self.bar = self.gate_bar()

    def sources(self):
        return self.cols[0::2]

    def drains(self):
        return self.cols[1::2]

    def at(self, fraction):
        """A height in the diffusion, 0 at the channel side and 1 at the far side."""
        return self.top - fraction * self.wf if self.kind == "nmos" else self.y + fraction * self.wf

    def outside(self):
        """A height 0.6 um past the far edge of the diffusion."""
        return self.y - 0.6 if self.kind == "nmos" else self.top + 0.6

    def extend(self, columns, y):
        """Metal1 from each column out to y, past the far edge."""
        for x in columns:
            box("Metal1", x - 0.08, min(y, self.y + 0.1), x + 0.08, max(y, self.top - 0.1))

    def strap(self, columns, y, reach=(0.0, 0.0)):
        """Via1 on each column at y, joined by Metal2; returns the strap's span."""
        for x in columns:
            via(x, y, "Metal1", "Metal2")
        x0, x1 = min(columns) - 0.2 - reach[0], max(columns) + 0.2 + reach[1]
        hbar("Metal2", x0, x1, y, 0.4)
        return x0 + 0.2, x1 - 0.2

    def rail(self, columns, y):
        """Metal1 from each column away from the channel to a tap at y."""
        for x in columns:
            if self.kind == "nmos":
                box("Metal1", x - 0.08, y, x + 0.08, self.y + 0.1)
            else:
                box("Metal1", x - 0.08, self.top - 0.1, x + 0.08, y)

    def gate_bar(self):
        """Poly bar joining the gates, with a Metal1 strap; returns its centre."""
        half = self.l / 2
        y_bar = self.top + 0.18 if self.kind == "nmos" else self.y - 0.58
        if self.dummies:
            self.tie_dummies()
            self.gates = self.gates[self.dummies:-self.dummies]
        for x in self.gates:
            box("Cont", x - 0.08, y_bar + 0.12, x + 0.08, y_bar + 0.28)
        box("GatPoly", min(self.gates[0] - half, self.gates[0] - 0.15), y_bar,
            max(self.gates[-1] + half, self.gates[-1] + 0.15), y_bar + 0.4)
        box("Metal1", self.gates[0] - 0.13, y_bar + 0.05, self.gates[-1] + 0.13, y_bar + 0.35)
        self.gate_span = (self.gates[0], self.gates[-1])
        return y_bar + 0.2

    def tie_dummies(self):
        """Contacts the dummy gates on the far side, into the supply rails."""
        half = self.l / 2
        if self.kind == "nmos":
            y0, y1 = self.y - 0.58, self.y - 0.18
        else:
            y0, y1 = self.top + 0.18, self.top + 0.58
        for index in list(range(self.dummies)) + list(range(self.ng - self.dummies, self.ng)):
            x = self.gates[index]
            box("GatPoly", x - half, y0, x + half, y1)
            box("GatPoly", x - half, min(y0, self.y), x + half, max(y1, self.top))
            contacts(x - half + 0.07, x + half - 0.07, (y0 + y1) / 2)
            box("Metal1", self.cols[index] - 0.08, y0 + 0.05, self.cols[index + 1] + 0.08, y1 - 0.05)


class Routes:
    """Metal3 risers to the Metal4 channel, each at an x clear of the others."""

    def __init__(self, channel_y):
        self.tracks = {net: channel_y + 1.2 * index for index, net in enumerate(NETS)}
        self.top = channel_y + 1.2 * (len(NETS) - 1)
        self.risers = []
        self.extent = {}

    def clear(self, net, x, y0, y1):
        return all(other == net or abs(ox - x) >= RISER or y0 > oy1 + RISER or y1 < oy0 - RISER
                   for other, ox, oy0, oy1 in self.risers)

    def place(self, net, span, stops, prefer=None):
        """First x in span, nearest prefer, where a riser through stops fits."""
        track = self.tracks[net]
        y0 = min([y for y, _ in stops] + [track])
        y1 = max([y for y, _ in stops] + [track])
        low, high = span
        prefer = (low + high) / 2 if prefer is None else prefer
        steps = int((high - low) / 0.05) + 1
        candidates = sorted((low + index * 0.05 for index in range(steps)),
                            key=lambda x: abs(x - prefer))
        for x in candidates:
            if self.clear(net, x, y0, y1):
                return self.drop(net, snap(x), *stops)
        raise RuntimeError(f"no room for a {net} riser between x = {low:.2f} and {high:.2f}")

    def drop(self, net, x, *stops):
        track = self.tracks[net]
        y0 = min([y for y, _ in stops] + [track])
        y1 = max([y for y, _ in stops] + [track])
        if not self.clear(net, x, y0, y1):
            raise RuntimeError(f"{net} riser at x = {x:.2f} meets another")
        self.risers.append((net, x, y0, y1))
        vbar("Metal3", x, y0 - 0.2, y1 + 0.2, 0.4)
        for y, bottom in stops:
            via(x, y, bottom, "Metal3")
        via(x, track, "Metal3", "Metal4")
        low, high = self.extent.get(net, (x, x))
        self.extent[net] = (min(low, x), max(high, x))
        return x

    def draw(self):
        for net, y in self.tracks.items():
            low, high = self.extent[net]
            if net in PORTS:
                low = 0.0
                port(net, "Metal4", 0.0, y - 0.25, 1.0, y + 0.25)
            hbar("Metal4", max(low - 0.25, 0.0), high + 0.25, y, 0.5)


def terminal(routes, device, net, columns, fraction, reach=(0.8, 0.8), prefer=None):
    """Strap a terminal's columns inside the diffusion and bring it to its track."""
    y = device.at(fraction)
    x0, x1 = device.strap(columns, y, reach)
    return routes.place(net, (x0, x1), [(y, "Metal2")], prefer)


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


def small_p(routes, name, x, y, tap_y, drain, gate_net):
    """A small pMOS with its source on vdd, railed up to the tap strip."""
    device = Mos(name, x, y)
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
# Each mirror is one PCell: the diode's 64 fingers and the output's 4 share
# their vdd columns, with a dummy finger tied to vdd at each end. Each drain
# column serves two fingers. The output's columns are spread evenly, for 4
# fingers at mirrored places a quarter of the way in from each end (8 and 25
# of 34), so both devices share one centroid.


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
    terminal(routes, device, net, diodes, 0.25, (0.0, 0.0), prefer=device.middle)
    terminal(routes, device, out_net, outputs, 0.55, (0.0, 0.0), prefer=device.middle)
    gate(routes, device, net, prefer=device.middle - 3.0)
    gate(routes, device, net, prefer=device.x + 4.0)
    gate(routes, device, net, prefer=device.right - 4.0)
    return device.right


# ============================================================================
# pMOS row
# ============================================================================

def draw_p_row(routes, y):
    tap_y = y + 10.0 + 1.2
    x = EDGE + 1.5 + SLOT / 2
    small_p(routes, "xinvp", x, y, tap_y, "search_n", "search")
    small_p(routes, "xoffa", x + SLOT, y, tap_y, "ia", "search")
    small_p(routes, "xoffb", x + 2 * SLOT, y, tap_y, "ib", "search")
    x = draw_p_mirror(routes, x + 3 * SLOT, y, tap_y, "xmpa", "xmpao", "ia", "mirror_a") + 2.0
    x = draw_p_mirror(routes, x, y, tap_y, "xmpb", "xmpbo", "ib", "sum") + 2.0
    x_latch = x
    small_p(routes, "xpre1p", x, y, tap_y, "pre", "sum")
    small_p(routes, "xpre2p", x + SLOT, y, tap_y, "pre_n", "pre")
    x += 2 * SLOT
    for index, (name, drain, gate_net) in enumerate([
            ("xrstp", "latch", "strobe"), ("xlatp", "latch", "latch_n"),
            ("xlatpn", "latch_n", "latch"), ("xrstn", "latch_n", "strobe")]):
        small_p(routes, name, x + index * SLOT, y, tap_y, drain, gate_net)
    small_p(routes, "xoutp", x + 4 * SLOT, y, tap_y, "cmp", "latch_n")
    right = x + 5 * SLOT

    # well and tap strip
    left = EDGE + 1.0
    pcell("ntap1", left, tap_y, w=right - left, l=1.0)
    box("Metal1", left, tap_y, right, tap_y + 1.0)
    box("NWell", left - 0.6, y - 0.9, right + 0.6, tap_y + 1.6)
    for prefer in (left + 1.0, (left + right) / 2, right - 1.0):
        routes.place("vdd", (left + 0.4, right - 0.4), [(tap_y + 0.5, "Metal1")], prefer)
    return right + 0.6, tap_y + 1.6, x_latch


# ============================================================================
# Cell
# ============================================================================

def build():
    routes = Routes(CHANNEL_Y)
    p_right, p_top, x_latch = draw_p_row(routes, routes.top + 2.0)
    n_right = draw_n_row(routes, x_latch)
    width = max(n_right, p_right) + 1.0 + EDGE
    height = p_top + 1.5 + EDGE
    routes.draw()
    ring(width, height)
    port("vss", "Metal1", 0.0, 2.0, 1.0, 3.0)
    print(f"gm_comparator {width:.2f} x {height:.2f} um")


build()
folder = globals().get("out", "build/layout")
os.makedirs(folder, exist_ok=True)
layout.write(os.path.join(folder, "gm_comparator.gds"))
