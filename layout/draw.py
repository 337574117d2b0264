# ----------------------------------------------------------------------------
# draw.py   Drawing helpers shared by the layout scripts
# ----------------------------------------------------------------------------

import os

import pya

# ============================================================================
# Layers and grid
# ============================================================================

LAYERS = {
    "Activ":       1,
    "GatPoly":     5,
    "Cont":        6,
    "Metal1":      8,
    "Metal2":     10,
    "Via1":       19,
    "Via2":       29,
    "Metal3":     30,
    "NWell":      31,
    "Via3":       49,
    "Metal4":     50,
    "Via4":       66,
    "Metal5":     67,
    "pSD":        14,
    "TopVia1":   125,
    "TopMetal1": 126,
    "TopVia2":   133,
    "TopMetal2": 134,
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS   = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
GRID   = 0.005
RISER  = 0.61     # Metal3 riser pitch, 0.4 um line and 0.21 um space

# Cut size, cut space, enclosure below and above. Arrays keep the 0.29 um
# space of large arrays (V1.b1 and the like) whatever their count.
CUT_RULES = {
    "Via1":    (0.19, 0.29, 0.05, 0.05),
    "Via2":    (0.19, 0.29, 0.05, 0.05),
    "Via3":    (0.19, 0.29, 0.05, 0.05),
    "Via4":    (0.19, 0.29, 0.05, 0.05),
    "TopVia1": (0.42, 0.42, 0.10, 0.42),
    "TopVia2": (0.90, 1.06, 0.50, 0.50),
}
MIN_WIDTH = {"Metal1": 0.16, "Metal2": 0.40, "Metal3": 0.40, "Metal4": 0.40, "Metal5": 0.40,
             "TopMetal1": 1.64, "TopMetal2": 2.00}

# cell being drawn
layout  = None
top     = None
devices = {}


# ============================================================================
# Cell
# ============================================================================

def start(name, table=None):
    """New layout and top cell, with the DEVICES table that Mos reads."""
    global layout, top, devices
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    top = layout.create_cell(name)
    devices = table or {}
    return layout, top


def save(folder):
    os.makedirs(folder, exist_ok=True)
    layout.write(os.path.join(folder, f"{top.name}.gds"))


def snap(value):
    return round(value / GRID) * GRID


# ============================================================================
# Shapes
# ============================================================================

def box(name, x0, y0, x1, y1, datatype=0):
    """A box snapped to the grid; returns its corners."""
    corners = (snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
    top.shapes(layout.layer(LAYERS[name], datatype)).insert(pya.DBox(*corners))
    return corners


def hbar(name, x0, x1, y, width):
    box(name, x0, y - width / 2, x1, y + width / 2)


def vbar(name, x, y0, y1, width):
    box(name, x - width / 2, y0, x + width / 2, y1)


def pcell(kind, x, y, rotation=0, **params):
    """One SG13_dev PCell, turned by rotation quarter turns; returns the instance.

    Float parameters are lengths in um.
    """
    values = {key: (f"{value:.6g}u" if isinstance(value, float) else value)
              for key, value in params.items()}
    cell = layout.create_cell(kind, "SG13_dev", values)
    if cell is None:
        raise RuntimeError(f"no PCell {kind} in SG13_dev")
    return top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, False, snap(x), snap(y))))


def boxes(instance, name):
    """Bounding boxes of the merged shapes of a placed cell on one layer."""
    region = pya.Region(instance.cell.begin_shapes_rec(layout.layer(LAYERS[name], 0)))
    region.merge()
    found = []
    for polygon in region.each():
        b = polygon.bbox().to_dtype(layout.dbu).transformed(instance.dcplx_trans)
        found.append((b.left, b.bottom, b.right, b.top))
    return found


def center(b):
    return ((b[0] + b[2]) / 2, (b[1] + b[3]) / 2)


# ============================================================================
# Placed cells
# ============================================================================

class Block:
    """A drawn cell read from its GDS and placed with its lower left corner at (x, y).

    With mirror, the cell is mirrored about a vertical axis. box is the placed
    outline and pins maps each port to its (metal, box) on the outline.
    """

    def __init__(self, path, x, y, mirror=False):
        source = pya.Layout()
        source.read(path)
        original = source.top_cell()
        # copy_tree renames the PCell variants, which the block files share by name
        cell = layout.create_cell(original.name)
        cell.copy_tree(original)
        outline = cell.dbbox()
        if mirror:
            self.trans = pya.DTrans(2, True, x + outline.right, y - outline.bottom)
        else:
            self.trans = pya.DTrans(0, False, x - outline.left, y - outline.bottom)
        self.name = original.name
        self.instance = top.insert(pya.DCellInstArray(cell.cell_index(), self.trans))
        placed = outline.transformed(self.trans)
        self.box = (placed.left, placed.bottom, placed.right, placed.top)
        self.pins = {}
        for metal in METALS:
            texts = layout.find_layer(LAYERS[metal], 25)
            shapes = layout.find_layer(LAYERS[metal], 2)
            if texts is None:
                continue
            for text in cell.shapes(texts).each():
                if not text.is_text():
                    continue
                spot = pya.DPoint(text.dtext.x, text.dtext.y)
                found = [shape.dbbox() for shape in cell.shapes(shapes).each()
                         if (shape.is_box() or shape.is_polygon()) and shape.dbbox().contains(spot)]
                if len(found) != 1:
                    raise RuntimeError(f"{self.name}: port {text.dtext.string} has {len(found)} pin shapes")
                pin = found[0].transformed(self.trans)
                self.pins[text.dtext.string] = (metal, (pin.left, pin.bottom, pin.right, pin.top))

    @property
    def width(self):
        return self.box[2] - self.box[0]

    @property
    def height(self):
        return self.box[3] - self.box[1]

    def move(self, dx, dy):
        shift = pya.DTrans(dx, dy)
        self.instance.transform(shift)
        self.trans = shift * self.trans
        self.box = (self.box[0] + dx, self.box[1] + dy, self.box[2] + dx, self.box[3] + dy)
        self.pins = {net: (metal, (b[0] + dx, b[1] + dy, b[2] + dx, b[3] + dy))
                     for net, (metal, b) in self.pins.items()}

    def free(self, y0, y1, metals, clearance):
        """x spans of a band across the block that hold no shape on the layers
        named, each shape kept clearance um away. Shapes already drawn in the
        top cell count too."""
        band = pya.DBox(self.box[0], y0, self.box[2], y1)
        near = band.enlarged(clearance, clearance)
        taken = pya.Region()
        for name in metals:
            index = layout.find_layer(LAYERS[name], 0)
            if index is not None:
                shapes = pya.Region(top.begin_shapes_rec_overlapping(index, near))
                taken += shapes.sized(int(round(clearance / layout.dbu)))
        spans, x = [], band.left
        for piece in sorted((taken & pya.Region(band.to_itype(layout.dbu))).each(),
                            key=lambda polygon: polygon.bbox().left):
            b = piece.bbox().to_dtype(layout.dbu)
            if b.left > x:
                spans.append((x, b.left))
            x = max(x, b.right)
        if x < band.right:
            spans.append((x, band.right))
        return spans

    def pin(self, net):
        if net not in self.pins:
            raise RuntimeError(f"{self.name} has no port {net}")
        return self.pins[net]

    def side(self, net):
        """The outline side that a port's pin shape touches."""
        _, b = self.pin(net)
        edges = {"left": abs(b[0] - self.box[0]), "right": abs(b[2] - self.box[2]),
                 "bottom": abs(b[1] - self.box[1]), "top": abs(b[3] - self.box[3])}
        side, distance = min(edges.items(), key=lambda item: item[1])
        if distance > 0.1:
            raise RuntimeError(f"{self.name}: port {net} is not on the outline")
        return side


def via(x, y, bottom, upper):
    """Via stack between two thin metals, with a pad on every metal."""
    low, high = METALS.index(bottom), METALS.index(upper)
    for index in range(low, high + 1):
        if index == 0:
            box("Metal1", x - 0.2, y - 0.13, x + 0.2, y + 0.13)
        else:
            box(METALS[index], x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        if index < high:
            box(CUTS[index], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def cut_array(cut, x0, y0, x1, y1):
    """As many cuts as fit in a box, centred in it."""
    size, space, _, _ = CUT_RULES[cut]
    pitch = size + space
    columns = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
    rows = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
    left = snap((x0 + x1 - (columns - 1) * pitch - size) / 2)
    bottom = snap((y0 + y1 - (rows - 1) * pitch - size) / 2)
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * pitch, bottom + row * pitch
            box(cut, x, y, x + size, y + size)


def stack(x0, y0, x1, y1, bottom, upper):
    """Via stack filling a box from one metal to another; returns the upper pad.

    A pad too narrow for its metal or for the metal above grows about its
    centre to the wider of the two minimum widths.
    """
    low, high = METALS.index(bottom), METALS.index(upper)
    pads = {}
    for index in range(low, high + 1):
        metal = METALS[index]
        need = MIN_WIDTH[metal]
        if index < high:
            need = max(need, MIN_WIDTH[METALS[index + 1]])
        grow = max(0.0, (need - (x1 - x0)) / 2)
        rise = max(0.0, (need - (y1 - y0)) / 2)
        pads[metal] = box(metal, x0 - grow, y0 - rise, x1 + grow, y1 + rise)
    for index in range(low, high):
        _, _, below, above = CUT_RULES[CUTS[index]]
        lower, higher = pads[METALS[index]], pads[METALS[index + 1]]
        cut_array(CUTS[index],
                  max(lower[0] + below, higher[0] + above), max(lower[1] + below, higher[1] + above),
                  min(lower[2] - below, higher[2] - above), min(lower[3] - below, higher[3] - above))
    return pads[upper]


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


def label(name, metal, x0, y0, x1, y1):
    """Pin shape and text of a port on metal already drawn."""
    pin = pya.DBox(snap(x0), snap(y0), snap(x1), snap(y1))
    top.shapes(layout.layer(LAYERS[metal], 2)).insert(pin)
    text = pya.DText(name, pya.DTrans(pin.center().x, pin.center().y))
    top.shapes(layout.layer(LAYERS[metal], 25)).insert(text)


def write_lef(path, uses):
    """LEF abstract of the top cell from its labelled ports.

    uses maps each port to its (DIRECTION, USE). Every metal that the cell
    holds is under OBS over the whole outline, except the pin shapes.
    """
    outline = top.dbbox()
    if abs(outline.left) > 1e-6 or abs(outline.bottom) > 1e-6:
        raise RuntimeError(f"LEF: {top.name} does not start at the origin")
    pins = {}
    for metal in METALS:
        texts, shapes = layout.find_layer(LAYERS[metal], 25), layout.find_layer(LAYERS[metal], 2)
        if texts is None:
            continue
        for text in top.shapes(texts).each():
            spot = pya.DPoint(text.dtext.x, text.dtext.y)
            for shape in top.shapes(shapes).each():
                if shape.is_box() and shape.dbbox().contains(spot):
                    pins.setdefault(text.dtext.string, []).append((metal, shape.dbbox()))
    missing = sorted(set(uses) ^ set(pins))
    if missing:
        raise RuntimeError(f"LEF: ports and labels differ on {', '.join(missing)}")

    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {top.name}",
             "  CLASS BLOCK ;",
             f"  FOREIGN {top.name} 0 0 ;",
             "  ORIGIN 0 0 ;",
             f"  SIZE {outline.width():.3f} BY {outline.height():.3f} ;",
             "  SYMMETRY X Y ;"]
    for name in sorted(pins):
        direction, use = uses[name]
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for metal, b in pins[name]:
            lines += [f"      LAYER {metal} ;",
                      f"        RECT {b.left:.3f} {b.bottom:.3f} {b.right:.3f} {b.top:.3f} ;"]
        lines += ["    END", f"  END {name}"]

    lines.append("  OBS")
    dbu = layout.dbu
    for metal in METALS:
        drawn = layout.find_layer(LAYERS[metal], 0)
        if drawn is None or pya.Region(top.begin_shapes_rec(drawn)).is_empty():
            continue
        free = pya.Region(outline.to_itype(dbu))
        for name in pins:
            for pin_metal, b in pins[name]:
                if pin_metal == metal:
                    free -= pya.Region(b.to_itype(dbu))
        lines.append(f"    LAYER {metal} ;")
        for piece in free.decompose_trapezoids_to_region(pya.Polygon.TD_htrapezoids).each():
            b = piece.bbox().to_dtype(dbu)
            lines.append(f"      RECT {b.left:.3f} {b.bottom:.3f} {b.right:.3f} {b.top:.3f} ;")
    lines += ["  END", f"END {top.name}", "", "END LIBRARY"]

    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def ptap(x0, y0, x1, y1):
    """ptap1 filling a box; returns its Metal1."""
    return boxes(pcell("ptap1", x0, y0, w=snap(x1 - x0), l=snap(y1 - y0)), "Metal1")[0]


def ntap_strip(x0, x1, y):
    pcell("ntap1", x0, y, w=x1 - x0, l=1.0)
    box("Metal1", x0, y, x1, y + 1.0)


def ring(width, height, flush=True):
    """ptap ring inside the cell outline, the kit's pSD margin included.

    With flush False the bottom and top Metal1 straps sit on their taps,
    0.03 um in from the outline, instead of on the outline.
    """
    edge = 0.03
    inset = 0.0 if flush else edge
    pcell("ptap1", edge, edge, w=width - 2 * edge, l=1.0)
    pcell("ptap1", edge, height - 1.0 - edge, w=width - 2 * edge, l=1.0)
    for x in (edge, width - 1.0):
        pcell("ptap1", x, 1.5, w=1.0 - edge, l=height - 3.0)
    box("Metal1", 0.0, inset, width, inset + 1.0)
    box("Metal1", 0.0, height - 1.0 - inset, width, height - inset)
    box("Metal1", 0.0, 0.0, 1.0, height)
    box("Metal1", width - 1.0, 0.0, width, height)


# ============================================================================
# MOS device
# ============================================================================

class Mos:
    """A MOS PCell with its gate bar on the channel side.

    An nMOS sits below the channel, so its gate bar is on top; a pMOS sits
    above it, with the bar underneath.
    """

    def __init__(self, name, x, y, w=None, ng=None, gate=True, dummies=0):
        kind, total, length, fingers = devices[name]
        self.name, self.kind, self.l = name, kind, length
        self.ng = (fingers if ng is None else ng) + 2 * dummies
        self.wf = snap((total if w is None else w) / (self.ng - 2 * dummies))
        self.w = self.wf * self.ng
        self.dummies = dummies
        self.x, self.y, self.top = x, y, y + self.wf
        pitch = length + 0.38
        self.cols = [x + 0.15 + index * pitch for index in range(self.ng + 1)]
        self.gates = [x + 0.34 + length / 2 + index * pitch for index in range(self.ng)]
        self.width = self.ng * pitch + 0.3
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

    def tracks(self, gate="bottom"):
        """Lower and upper Metal2 track spans inside the fingers.

        The tracks keep 1 um apart and 0.8 um from the gate side, which cuts
        the coupling between source, drain and gate tracks.
        """
        near, far, gap = 0.8, 0.3, 1.0
        height = (self.wf - near - far - gap) / 2
        first = self.y + (near if gate == "bottom" else far)
        return (first, first + height), (first + height + gap, first + 2 * height + gap)

    def track(self, columns, y0, y1):
        """Via1 arrays from the columns to a Metal2 track between y0 and y1."""
        for x in columns:
            box("Metal1", x - 0.105, y0, x + 0.105, y1)
            cut_array("Via1", x - 0.095, y0 + 0.05, x + 0.095, y1 - 0.05)
        return box("Metal2", min(columns) - 0.25, y0, max(columns) + 0.25, y1)

    def run_out(self, columns, y):
        """Metal1 from each column out of the diffusion to y."""
        for x in columns:
            if y < self.y:
                box("Metal1", x - 0.08, y, x + 0.08, self.y)
            else:
                box("Metal1", x - 0.08, self.top, x + 0.08, y)

    def gate_strap(self, side, track=0.9):
        """Contacted poly bar over every gate on one side, with a Metal1 bar.

        With a track, Via1 takes the bar to a Metal2 track that reaches
        track um past it. Returns the track, or the Metal1 bar without one.
        """
        half = self.l / 2
        left, right = self.gates[0] - half - 0.10, self.gates[-1] + half + 0.10
        if side == "bottom":
            poly, metal, edge = (self.y - 0.70, self.y - 0.18), (self.y - 0.62, self.y - 0.26), self.y - 0.26
            far = edge - (track or 0)
        else:
            poly, metal, edge = (self.top + 0.18, self.top + 0.70), (self.top + 0.26, self.top + 0.62), self.top + 0.26
            far = edge + (track or 0)
        box("GatPoly", left, poly[0], right, poly[1])
        middle = (poly[0] + poly[1]) / 2
        for x in self.gates:
            box("Cont", x - 0.08, middle - 0.08, x + 0.08, middle + 0.08)
        self.gate_metal = box("Metal1", self.cols[0] - 0.08, metal[0], self.cols[-1] + 0.08, metal[1])
        if not track:
            return self.gate_metal
        cut_array("Via1", left + 0.05, metal[0] + 0.05, right - 0.05, metal[1] - 0.05)
        self.gate_track = box("Metal2", left, edge, right, far)
        return self.gate_track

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


# ============================================================================
# Riser and channel routing
# ============================================================================

class Routes:
    """Metal3 risers to the Metal4 channel, each at an x clear of the others."""

    def __init__(self, channel_y, nets, ports):
        self.tracks = {net: channel_y + 1.2 * index for index, net in enumerate(nets)}
        self.top = channel_y + 1.2 * (len(nets) - 1)
        self.ports = ports
        self.risers = []
        self.extent = {}

    def clear(self, net, x, y0, y1):
        return all(other == net or abs(ox - x) >= RISER or y0 > oy1 + RISER or y1 < oy0 - RISER
                   for other, ox, oy0, oy1 in self.risers)

    def riser(self, net, x, stops, track=None):
        """Metal3 line at x through stops, each (y, metal below)."""
        heights = [y for y, _ in stops] + ([] if track is None else [track])
        y0, y1 = min(heights), max(heights)
        if not self.clear(net, x, y0, y1):
            raise RuntimeError(f"{net} riser at x = {x:.2f} meets another")
        self.risers.append((net, x, y0, y1))
        vbar("Metal3", x, y0 - 0.2, y1 + 0.2, 0.4)
        for y, bottom in stops:
            via(x, y, bottom, "Metal3")

    def drop(self, net, x, *stops):
        """Riser from terminals at x to the net's track."""
        track = self.tracks[net]
        self.riser(net, x, stops, track)
        via(x, track, "Metal3", "Metal4")
        low, high = self.extent.get(net, (x, x))
        self.extent[net] = (min(low, x), max(high, x))
        return x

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
        # A candidate off the grid can pass here and then meet a riser once snapped.
        for x in candidates:
            if self.clear(net, x, y0, y1) and self.clear(net, snap(x), y0, y1):
                return self.drop(net, snap(x), *stops)
        raise RuntimeError(f"no room for a {net} riser between x = {low:.2f} and {high:.2f}")

    def stack(self, net, x, y, bottom, upper):
        """Via stack through Metal3 at (x, y), kept clear of other risers."""
        self.riser(net, x, [(y, bottom)])
        via(x, y, "Metal3", upper)

    def draw(self):
        for net, y in self.tracks.items():
            low, high = self.extent[net]
            if net in self.ports:
                low = 0.0
                port(net, "Metal4", 0.0, y - 0.25, 1.0, y + 0.25)
            hbar("Metal4", max(low - 0.25, 0.0), high + 0.25, y, 0.5)


def terminal(routes, device, net, columns, fraction, reach=(0.8, 0.8), prefer=None):
    """Strap a terminal's columns inside the diffusion and bring it to its track."""
    y = device.at(fraction)
    x0, x1 = device.strap(columns, y, reach)
    return routes.place(net, (x0, x1), [(y, "Metal2")], prefer)
