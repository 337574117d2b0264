# ----------------------------------------------------------------------------
# gm_replica.py   Layout of the replica pair and split Rref
# ----------------------------------------------------------------------------

import os

import pya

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
    # replica pair, one entry for each of the eight units a side
    "xmra":     ("nmos",    8.0,   0.13,   2),
    "xmrb":     ("nmos",    8.0,   0.13,   2),
    # source resistors
    "xrsa":     ("rsil",    8.0,  11.91,   1),
    "xrsb":     ("rsil",    8.0,  11.91,   1),
    # cascodes
    "xmca":     ("nmos",   18.0,   0.13,   6),
    "xmcb":     ("nmos",  104.0,   0.13,  26),
}

PORTS = ["vg", "vcas", "search", "irefp", "irefn", "ia", "ib", "vdd", "vss"]

# Metal4 tracks of the channel, bottom up
NETS = ["drain_a", "drain_b", "ia", "ib", "cas_gate", "search", "search_n",
        "vcas", "source_a", "source_b", "irefn", "irefp", "vg", "vdd"]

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
top = layout.create_cell("gm_replica")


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

    def __init__(self, name, x, y, w=None, ng=None, gate=True):
        kind, total, length, fingers = DEVICES[name]
        self.kind, self.l = kind, length
        self.ng = fingers if ng is None else ng
        self.w = total if w is None else w
        self.wf = snap(self.w / self.ng)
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
        for x in self.gates:
            box("Cont", x - 0.08, y_bar + 0.12, x + 0.08, y_bar + 0.28)
        box("GatPoly", min(self.gates[0] - half, self.gates[0] - 0.15), y_bar,
            max(self.gates[-1] + half, self.gates[-1] + 0.15), y_bar + 0.4)
        box("Metal1", self.gates[0] - 0.13, y_bar + 0.05, self.gates[-1] + 0.13, y_bar + 0.35)
        self.gate_span = (self.gates[0], self.gates[-1])
        return y_bar + 0.2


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
    """Strap a terminal's columns and bring it to its track."""
    y = device.at(fraction)
    x0, x1 = device.strap(columns, y, reach)
    return routes.place(net, (x0, x1), [(y, "Metal2")], prefer)


def gate(routes, device, net, prefer=None):
    low, high = device.gate_span
    return routes.place(net, (low - 0.05, high + 0.05), [(device.bar, "Metal1")], prefer)


# ============================================================================
# Floorplan
# ============================================================================
# One nMOS row under the channel and one row of pMOS and resistors over it.
# From the left: the enable logic, MCa, the replica array and MCb.

EDGE        = 1.0
NMOS_Y      = 3.0
CHANNEL_Y   = NMOS_Y + 4.0 + 3.4
UNIT_PITCH  = 2.0
TAP_Y       = 0.5

# ============================================================================
# Replica array
# ============================================================================
# ABBA four times, so both sides share one centroid, with a shorted dummy at
# each end. Sources and drains run on Metal2 inside the fingers and the two
# gate lines over the gate bars. Each line rises to the channel at both ends
# of the array, at mirrored places, so the two sides see the same wiring.

PATTERN = "ABBAABBAABBAABBA"
ARRAY_NETS = {
    "A": dict(source="source_a", drain="drain_a", gate="irefn"),
    "B": dict(source="source_b", drain="drain_b", gate="irefp"),
}
ARRAY_LINES = [("source_a", 0.85), ("source_b", 0.65), ("drain_a", 0.35), ("drain_b", 0.15)]


def draw_dummy(x):
    dummy = Mos("xmra", x, NMOS_Y, gate=False)
    dummy.rail(dummy.cols, TAP_Y)
    low, high = dummy.gates[0] - 0.3, dummy.gates[-1] + 0.3
    box("GatPoly", low, NMOS_Y - 0.7, high, NMOS_Y - 0.18)
    contacts(low, high, NMOS_Y - 0.44)
    box("Metal1", low - 0.05, TAP_Y, high + 0.05, NMOS_Y - 0.3)
    return dummy


def draw_array(routes, x_start):
    """Array from x_start; returns its right end."""
    riser_room = 0.8 * (len(ARRAY_LINES) + 2) + 0.6
    x = x_start + riser_room
    draw_dummy(x)
    units = []
    for index, side in enumerate(PATTERN, start=1):
        unit = Mos("xmra" if side == "A" else "xmrb", x + index * UNIT_PITCH, NMOS_Y)
        units.append((side, unit))
    x_end = x + (len(PATTERN) + 1) * UNIT_PITCH
    draw_dummy(x_end)
    x_last = x_end + 1.32 + riser_room

    # lines across the fingers and over the gate bars
    gate_lines = {"irefn": NMOS_Y + 4.0 + 1.2, "irefp": NMOS_Y + 4.0 + 2.0}
    for side, unit in units:
        nets = ARRAY_NETS[side]
        for net, fraction in ARRAY_LINES:
            if net == nets["source"]:
                for column in unit.sources():
                    via(column, unit.at(fraction), "Metal1", "Metal2")
            elif net == nets["drain"]:
                for column in unit.drains():
                    via(column, unit.at(fraction), "Metal1", "Metal2")
        y_gate = gate_lines[nets["gate"]]
        box("Metal1", unit.middle - 0.13, unit.bar, unit.middle + 0.13, y_gate)
        via(unit.middle, y_gate, "Metal1", "Metal2")
    lines = [(net, units[0][1].at(fraction)) for net, fraction in ARRAY_LINES]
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
    pcell("ntap1", x, tap_y, w=right - x, l=1.0)
    box("Metal1", x, tap_y, right, tap_y + 1.0)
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


def draw_resistors(routes, x, y, height):
    # split Rref, vg where the two chains meet
    (irefp, vg_b), right = resistor("xrrefb", x, y)
    (vg_a, irefn), right = resistor("xrrefa", right + 1.5, y)
    box("Metal1", vg_b[0] - 0.3, y - 0.33, vg_a[0] + 0.3, y - 0.07)
    routes.place("irefp", (irefp[0] - 0.3, irefp[0] + 0.3), [(irefp[1], "Metal1")])
    routes.place("irefn", (irefn[0] - 0.3, irefn[0] + 0.3), [(irefn[1], "Metal1")])
    routes.place("vg", (vg_b[0], vg_a[0]), [(vg_b[1], "Metal1")])

    # source resistors, vss heads tied to the ring
    for name, net in (("xrsa", "source_a"), ("xrsb", "source_b")):
        x = right + 3.0
        (low, high), right = resistor(name, x, y)
        routes.place(net, (low[0] - 3.5, low[0] + 3.5), [(low[1], "Metal1")])
        box("Metal1", x + 0.02, high[1], x + DEVICES[name][1] - 0.02, height - 0.5)


# ============================================================================
# Cell
# ============================================================================

def build():
    routes = Routes(CHANNEL_Y)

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
    draw_resistors(routes, x_rref, resistor_y, height)

    routes.draw()
    ring(width, height)
    port("vss", "Metal1", 0.0, 2.0, 1.0, 3.0)
    print(f"gm_replica {width:.2f} x {height:.2f} um")


build()
folder = globals().get("out", "build/layout")
os.makedirs(folder, exist_ok=True)
layout.write(os.path.join(folder, "gm_replica.gds"))
