# SKY130 unit devices

import dataclasses

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "dnwell": (64, 18), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "capm": (89, 44), "rpm": (86, 20), "poly_res": (66, 13),
}
TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
METALS = ["li", "met1", "met2", "met3", "met4"]

# Sizes in nm
GRID = 5
LICON, LICON_SPACE = 170, 170
MCON, MCON_SPACE = 170, 190
VIA = 150
VIA2 = 200
VIA3, VIA3_SPACE = 200, 200
SD = 290
ENDCAP = 150
IMPLANT = 125
TAP_WIDTH = 600
NWELL_OVER_TAP = 400

# Gate head, above the diffusion edge
HEAD_CUT = 350
HEAD_PAD = (290, 580)
HEAD_POLY = HEAD_CUT + LICON + 80

# Track grid
MET2_TRACK = 300
MET3_TRUNK = 400
TRACK_START = 700
TRACK_PITCH = 600
TRACK_END = 250
TRUNK_PITCH = 1000

# Poly resistors
RESISTOR_MIN_WIDTH = 330
RPM_MIN_WIDTH = 1270
SLOT = (190, 2000)
SLOT_SPACE = 520
SLOT_HEAD = SLOT[1] + 2 * 80
CONTACT_GAP = 200

# Deep n-well
WELL_TAP_CLEARANCE = 500
DNWELL_OVER_HOLE = 1100
NWELL_OVER_DNWELL = 400
NWELL_STRIP = 1000


def nm(um):
    return int(round(um * 1000))


@dataclasses.dataclass
class Element:
    name: str
    nets: list
    model: str
    params: dict


def netlist_lines(path):
    """Lines of a SPICE file with comments dropped and continuations joined."""
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    return lines


def read_subcircuit(path, cell):
    """Instances of one subcircuit by name, each with its nets in order, its model and its parameters."""
    lines = netlist_lines(path)
    elements, inside = {}, False
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1] == cell
        elif keyword == ".ends":
            inside = False
        elif inside and keyword[0] in "xmrc":
            params = dict(word.lower().split("=", 1) for word in words if "=" in word)
            plain = [word for word in words[1:] if "=" not in word]
            elements[words[0]] = Element(words[0], plain[:-1], plain[-1], params)
    return elements


def subcircuit_ports(path, cell):
    """Ports of one subcircuit, in the order of its .subckt line."""
    lines = netlist_lines(path)
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == cell:
            return [word for word in words[2:] if "=" not in word]
    raise ValueError(f"no subcircuit {cell} in {path}")


@dataclasses.dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    w: int
    l: int
    dummy: bool = False

    @property
    def kind(self):
        return "nfet" if "nfet" in self.model else "pfet"


def transistors(elements):
    """The transistors among a subcircuit's elements, with sizes in nm."""
    found = {}
    for name, element in elements.items():
        if "fet" in element.model:
            found[name] = Device(name, *element.nets, element.model, nm(float(element.params["w"])),
                                 nm(float(element.params["l"])))
    return found


def snap(value):
    return value // GRID * GRID


def cuts(start, end, size, space, margin):
    """Offsets of the cuts of one contact row centred between start and end."""
    count = (end - start - 2 * margin + space) // (size + space)
    if count < 1:
        raise ValueError(f"no room for a {size} nm cut between {start} and {end}")
    used = count * size + (count - 1) * space
    first = start + snap((end - start - used) // 2)
    return [first + index * (size + space) for index in range(count)]


@dataclasses.dataclass
class Box:
    x1: int
    y1: int
    x2: int
    y2: int

    @property
    def cx(self):
        return snap((self.x1 + self.x2) // 2)

    @property
    def cy(self):
        return snap((self.y1 + self.y2) // 2)

    def moved(self, dx, dy):
        return Box(self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy)

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x1 - dx, self.y1 - dy, self.x2 + dx, self.y2 + dy)

    def joined(self, other):
        return Box(min(self.x1, other.x1), min(self.y1, other.y1), max(self.x2, other.x2), max(self.y2, other.y2))

    def flipped(self, height):
        return Box(self.x1, height - self.y2, self.x2, height - self.y1)


class Canvas:
    """Shapes of one cell, in nm."""

    def __init__(self, cell):
        self.cell = cell
        self.layout = cell.layout()

    def box(self, name, box):
        layer = self.layout.layer(*LAYERS[name])
        self.cell.shapes(layer).insert(db.Box(min(box.x1, box.x2), min(box.y1, box.y2), max(box.x1, box.x2), max(box.y1, box.y2)))
        return box

    def label(self, metal, text, x, y):
        self.cell.shapes(self.layout.layer(*TEXT[metal])).insert(db.Text(text, db.Trans(x, y)))


def new_cell(name):
    """An empty layout in nm database units with one top cell, and a canvas on that cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    return layout, top, Canvas(top)


def extent_of(shapes):
    boxes = [box for _, box in shapes]
    extent = boxes[0]
    for box in boxes[1:]:
        extent = extent.joined(box)
    return extent


# Metal runs and vias

def run(canvas, metal, x1, y1, x2, y2, width, extend=None):
    """Straight run between two centre points, whose ends reach past them by extend (default half a width)."""
    half = width // 2
    extend = half if extend is None else extend
    if y1 == y2:
        box = Box(min(x1, x2) - extend, y1 - half, max(x1, x2) + extend, y1 + half)
    elif x1 == x2:
        box = Box(x1 - half, min(y1, y2) - extend, x1 + half, max(y1, y2) + extend)
    else:
        raise ValueError("a run must be horizontal or vertical")
    return canvas.box(metal, box)


# Cut layer, cut size, pad margin below and above
CUTS = {
    ("li", "met1"): ("mcon", MCON, 0, 60),
    ("met1", "met2"): ("via", VIA, 85, 85),
    ("met2", "met3"): ("via2", VIA2, 85, 65),
    ("met3", "met4"): ("via3", VIA3, 90, 65),
}


def via(canvas, x, y, bottom, top, pads=True):
    """Stacked cuts from bottom to top metal centred at (x, y), with square landing pads unless pads is false."""
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    for lower, upper in zip(levels, levels[1:]):
        layer, size, below, above = CUTS[lower, upper]
        half = size // 2
        canvas.box(layer, Box(x - half, y - half, x + half, y + half))
        if pads:
            canvas.box(lower, Box(x - half - below, y - half - below, x + half + below, y + half + below))
            canvas.box(upper, Box(x - half - above, y - half - above, x + half + above, y + half + above))


# Transistors

@dataclasses.dataclass
class Mos:
    name: str
    kind: str
    w: int
    l: int
    x: int
    y: int
    gate_side: str
    strips: dict
    gate: Box
    bbox: Box

    @property
    def width(self):
        return 2 * SD + self.l


def mos(canvas, kind, w, l, x, y, name="", gate="top", tie=None, reach=None):
    """One-finger nfet_01v8 or pfet_01v8 whose diffusion starts at (x, y), gate contacted at the top or bottom.

    The source strip ("s") is on the left and the drain ("d") on the right, each contacted up to met1 over the
    whole width. tie joins the gate to "source", "drain" or "all" on met1. reach is a y range of the cell that the
    strips must also cover, for a device too narrow to meet its tracks. A pfet needs an n-well from the caller.
    """
    shapes = []

    def add(layer, box):
        shapes.append((layer, box))
        return box

    # Draw the diffusion and the gate with its head
    diff = add("diff", Box(0, 0, 2 * SD + l, w))
    add("nsdm" if kind == "nfet" else "psdm", diff.grown(IMPLANT))
    head_width = max(l, LICON + 2 * 80)
    head_x = snap(SD + l // 2 - head_width // 2)
    head = add("poly", Box(head_x, w + HEAD_CUT - 80, head_x + head_width, w + HEAD_POLY))
    add("poly", Box(SD, -ENDCAP, SD + l, w + HEAD_POLY))

    # Contact the gate head up to a met1 pad
    cut_y = w + HEAD_CUT
    gate_cuts = [add("licon", Box(cx, cut_y, cx + LICON, cut_y + LICON)) for cx in cuts(head.x1, head.x2, LICON, LICON_SPACE, 50)]
    cut_row = Box(gate_cuts[0].x1, cut_y, gate_cuts[-1].x2, cut_y + LICON)
    add("npc", cut_row.grown(100))
    li_head = add("li", cut_row.grown(80))
    mcon_xs = cuts(li_head.x1, li_head.x2, MCON, MCON_SPACE, 0)
    for cx in mcon_xs:
        add("mcon", Box(cx, cut_y, cx + MCON, cut_y + MCON))
    pad = Box(mcon_xs[0] - 60, w + HEAD_PAD[0], mcon_xs[-1] + MCON + 60, w + HEAD_PAD[1])
    if pad.x2 - pad.x1 < 400:
        pad = pad.grown(snap((400 - (pad.x2 - pad.x1)) // 2 + GRID - 1), 0)

    # Contact the source and drain strips
    strips = {}
    for end, left in (("s", 0), ("d", SD + l)):
        column = Box(left + 60, 0, left + 60 + LICON, w)
        licons = [add("licon", Box(column.x1, cy, column.x2, cy + LICON)) for cy in cuts(0, w, LICON, LICON_SPACE, 60)]
        li = add("li", Box(column.x1, licons[0].y1 - 80, column.x2, licons[-1].y2 + 80))
        mcons = cuts(li.y1, li.y2, MCON, MCON_SPACE, 0)
        for cy in mcons:
            add("mcon", Box(column.x1, cy, column.x2, cy + MCON))
        strips[end] = Box(left, mcons[0] - 60, left + SD, mcons[-1] + MCON + 60)

    # Tie the gate to its strips
    for end in {"source": ["s"], "drain": ["d"], "all": ["s", "d"], None: []}[tie]:
        strips[end] = strips[end].joined(Box(strips[end].x1, strips[end].y2, strips[end].x2, pad.y2))
        pad = pad.joined(Box(strips[end].x1, pad.y1, strips[end].x2, pad.y2))
    add("met1", pad)

    # Flip the device for a gate below the diffusion
    if gate == "bottom":
        shapes = [(layer, box.flipped(w)) for layer, box in shapes]
        strips = {end: box.flipped(w) for end, box in strips.items()}
        pad = pad.flipped(w)

    # Stretch the strips over the reach
    if reach:
        low, high = reach[0] - y, reach[1] - y
        strips = {end: box.joined(Box(box.x1, min(low, box.y1), box.x2, max(high, box.y2))) for end, box in strips.items()}
    shapes += [("met1", box) for box in strips.values()]

    for layer, box in shapes:
        canvas.box(layer, box.moved(x, y))
    return Mos(name, kind, w, l, x, y, gate, {end: box.moved(x, y) for end, box in strips.items()}, pad.moved(x, y),
               extent_of(shapes).moved(x, y))


@dataclasses.dataclass
class Fingers:
    name: str
    kind: str
    w: int
    l: int
    x: int
    y: int
    gate_side: str
    strips: list
    gate: Box
    bbox: Box

    @property
    def width(self):
        return (len(self.strips)) * SD + (len(self.strips) - 1) * self.l


def mos_fingers(canvas, kind, w, l, fingers, x, y, name="", gate="top", reach=None):
    """nfet_01v8 or pfet_01v8 of several fingers of width w, whose diffusion starts at (x, y).

    The strips alternate from the left, source first, so that two fingers share one drain strip. strips lists
    ("s" or "d", box) left to right, each contacted up to met1 over the whole width, and one met1 pad joins the
    gate heads at the top or bottom. reach is as in mos.
    """
    shapes = []

    def add(layer, box):
        shapes.append((layer, box))
        return box

    # Draw the diffusion and the gates with their heads
    pitch = SD + l
    diff = add("diff", Box(0, 0, fingers * pitch + SD, w))
    add("nsdm" if kind == "nfet" else "psdm", diff.grown(IMPLANT))
    head_width = max(l, LICON + 2 * 80)
    pads, rows = [], []
    cut_y = w + HEAD_CUT
    for finger in range(fingers):
        left = SD + finger * pitch
        head_x = snap(left + l // 2 - head_width // 2)
        head = add("poly", Box(head_x, w + HEAD_CUT - 80, head_x + head_width, w + HEAD_POLY))
        add("poly", Box(left, -ENDCAP, left + l, w + HEAD_POLY))

        # Contact each head up to met1
        gate_cuts = [add("licon", Box(cx, cut_y, cx + LICON, cut_y + LICON)) for cx in cuts(head.x1, head.x2, LICON, LICON_SPACE, 50)]
        cut_row = Box(gate_cuts[0].x1, cut_y, gate_cuts[-1].x2, cut_y + LICON)
        rows.append(cut_row)
        li_head = add("li", cut_row.grown(80))
        mcon_xs = cuts(li_head.x1, li_head.x2, MCON, MCON_SPACE, 0)
        for cx in mcon_xs:
            add("mcon", Box(cx, cut_y, cx + MCON, cut_y + MCON))
        pads.append(Box(mcon_xs[0] - 60, w + HEAD_PAD[0], mcon_xs[-1] + MCON + 60, w + HEAD_PAD[1]))

    # Cover all the heads' cuts with one npc, since separate ones would stand too close
    add("npc", extent_of([(None, row) for row in rows]).grown(100))
    pad = extent_of([(None, box) for box in pads])
    if pad.x2 - pad.x1 < 400:
        pad = pad.grown(snap((400 - (pad.x2 - pad.x1)) // 2 + GRID - 1), 0)
    add("met1", pad)

    # Contact the strips
    strips = []
    for index in range(fingers + 1):
        left = index * pitch
        column = Box(left + 60, 0, left + 60 + LICON, w)
        licons = [add("licon", Box(column.x1, cy, column.x2, cy + LICON)) for cy in cuts(0, w, LICON, LICON_SPACE, 60)]
        li = add("li", Box(column.x1, licons[0].y1 - 80, column.x2, licons[-1].y2 + 80))
        mcons = cuts(li.y1, li.y2, MCON, MCON_SPACE, 0)
        for cy in mcons:
            add("mcon", Box(column.x1, cy, column.x2, cy + MCON))
        strips.append(("d" if index % 2 else "s", Box(left, mcons[0] - 60, left + SD, mcons[-1] + MCON + 60)))

    # Flip the device for a gate below the diffusion
    if gate == "bottom":
        shapes = [(layer, box.flipped(w)) for layer, box in shapes]
        strips = [(end, box.flipped(w)) for end, box in strips]
        pad = pad.flipped(w)

    # Stretch the strips over the reach
    if reach:
        low, high = reach[0] - y, reach[1] - y
        strips = [(end, box.joined(Box(box.x1, min(low, box.y1), box.x2, max(high, box.y2)))) for end, box in strips]
    shapes += [("met1", box) for _, box in strips]

    for layer, box in shapes:
        canvas.box(layer, box.moved(x, y))
    return Fingers(name, kind, w, l, x, y, gate, [(end, box.moved(x, y)) for end, box in strips], pad.moved(x, y),
                   extent_of(shapes).moved(x, y))


# Taps and guard rings

@dataclasses.dataclass
class Ring:
    kind: str
    inner: Box
    outer: Box
    sides: dict


def ring(canvas, kind, inner, width=TAP_WIDTH, fill=True):
    """Tap ring around inner, contacted up to met1: "p" on the substrate, "n" in an n-well that fills inner unless fill is false."""
    outer = inner.grown(width)
    sides = {
        "bottom": Box(outer.x1, outer.y1, outer.x2, inner.y1),
        "top": Box(outer.x1, inner.y2, outer.x2, outer.y2),
        "left": Box(outer.x1, inner.y1, inner.x1, inner.y2),
        "right": Box(inner.x2, inner.y1, outer.x2, inner.y2),
    }
    for name, side in sides.items():
        for layer in ("tap", "li", "met1"):
            canvas.box(layer, side)

        # Keep the cuts of the left and right sides clear of the corners
        for layer, size, space in (("licon", LICON, LICON_SPACE), ("mcon", MCON, MCON_SPACE)):
            if name in ("bottom", "top"):
                across = side.cy - size // 2
                boxes = [Box(at, across, at + size, across + size) for at in cuts(side.x1, side.x2, size, space, 150)]
            else:
                across = side.cx - size // 2
                boxes = [Box(across, at, across + size, at + size) for at in cuts(side.y1 + 200, side.y2 - 200, size, space, 150)]
            for box in boxes:
                canvas.box(layer, box)
        canvas.box("psdm" if kind == "p" else "nsdm", side.grown(IMPLANT))
    if kind == "n" and fill:
        canvas.box("nwell", outer.grown(NWELL_OVER_TAP))
    return Ring(kind, inner, outer, sides)


def tap_strip(canvas, kind, box):
    """Straight tap strip contacted up to met1 along its length: "p" for vss, "n" inside an n-well for vdd."""
    for layer in ("tap", "li", "met1"):
        canvas.box(layer, box)
    for layer, size, space in (("licon", LICON, LICON_SPACE), ("mcon", MCON, MCON_SPACE)):
        if box.x2 - box.x1 >= box.y2 - box.y1:
            across = box.cy - size // 2
            cut_boxes = [Box(at, across, at + size, across + size) for at in cuts(box.x1, box.x2, size, space, 150)]
        else:
            across = box.cx - size // 2
            cut_boxes = [Box(across, at, across + size, at + size) for at in cuts(box.y1, box.y2, size, space, 150)]
        for cut in cut_boxes:
            canvas.box(layer, cut)
    canvas.box("psdm" if kind == "p" else "nsdm", box.grown(IMPLANT))
    return box


def track_y(base, index):
    return base + TRACK_START + index * TRACK_PITCH


# Poly resistors

@dataclasses.dataclass
class Resistor:
    model: str
    w: int
    l: int
    ends: dict
    bbox: Box


def poly_resistor(canvas, model, w, l, x, y):
    """Vertical res_high_po or res_generic_po strip of width w whose body starts at (x, y), ends "a" below and "b" above.

    The body under the resistor marker is l long, which is the l that Magic extracts for both models here,
    because res_high_po's 0.19 x 2.0 um slots start 0.08 um past the marker.
    """
    if model not in ("res_high_po", "res_generic_po"):
        raise ValueError(f"no poly resistor {model}")
    if w < RESISTOR_MIN_WIDTH:
        raise ValueError(f"a poly resistor must be at least {RESISTOR_MIN_WIDTH} nm wide")
    high = model == "res_high_po"
    shapes = [("poly_res", Box(x, y, x + w, y + l)), ("poly", Box(x, y, x + w, y + l))]
    ends = {}
    for end, below in (("a", True), ("b", False)):
        edge = y if below else y + l

        # Cut the head's contacts
        if high:
            head = Box(x, edge - SLOT_HEAD, x + w, edge) if below else Box(x, edge, x + w, edge + SLOT_HEAD)
            for cx in cuts(x, x + w, SLOT[0], SLOT_SPACE, 80):
                shapes.append(("licon", Box(cx, head.y1 + 80, cx + SLOT[0], head.y2 - 80)))
            li = head
        else:
            top = edge - CONTACT_GAP if below else edge + CONTACT_GAP + LICON
            row = Box(x, top - LICON, x + w, top)
            xs = cuts(x, x + w, LICON, LICON_SPACE, 80)
            shapes += [("licon", Box(cx, row.y1, cx + LICON, row.y2)) for cx in xs]
            shapes.append(("npc", Box(xs[0], row.y1, xs[-1] + LICON, row.y2).grown(100)))
            li = row.grown(0, 80)
            head = Box(x, li.y1, x + w, edge) if below else Box(x, edge, x + w, li.y2)
        shapes += [("poly", head), ("li", li)]

        # Strap the head to a met1 pad
        rows = cuts(li.y1, li.y2, MCON, MCON_SPACE, 0)
        columns = cuts(li.x1, li.x2, MCON, MCON_SPACE, 0)
        shapes += [("mcon", Box(cx, cy, cx + MCON, cy + MCON)) for cy in rows for cx in columns]
        ends[end] = Box(columns[0] - 60, rows[0] - 60, columns[-1] + MCON + 60, rows[-1] + MCON + 60)
        shapes.append(("met1", ends[end]))

    # Cover the high-resistance strip with its implants
    if high:
        strip = extent_of([shape for shape in shapes if shape[0] == "poly"])
        rpm = strip.grown(200)
        if rpm.x2 - rpm.x1 < RPM_MIN_WIDTH:
            rpm = rpm.grown(snap((RPM_MIN_WIDTH - (rpm.x2 - rpm.x1)) // 2 + GRID - 1), 0)
        shapes += [("rpm", rpm), ("psdm", strip.grown(110)), ("npc", strip.grown(95))]
    for layer, box in shapes:
        canvas.box(layer, box)
    return Resistor(model, w, l, ends, extent_of(shapes))


# MIM capacitor

@dataclasses.dataclass
class Capacitor:
    w: int
    l: int
    top: Box
    bottom: Box
    bbox: Box


def mim_cap(canvas, w, l, x, y):
    """cap_mim_m3_1 plate of w x l from (x, y), with its met4 top plate and met3 bottom plate."""
    if min(w, l) < 1000:
        raise ValueError("a MIM plate must be at least 1 um wide")
    plate = canvas.box("capm", Box(x, y, x + w, y + l))
    bottom = canvas.box("met3", plate.grown(140))

    # Keep via3 0.2 um inside capm and 0.4 um apart, since Magic grows each cut by 0.06 um into its cap contact
    for cx in cuts(plate.x1, plate.x2, VIA3, VIA3_SPACE + 200, 200):
        for cy in cuts(plate.y1, plate.y2, VIA3, VIA3_SPACE + 200, 200):
            canvas.box("via3", Box(cx, cy, cx + VIA3, cy + VIA3))
    top = canvas.box("met4", plate)
    return Capacitor(w, l, top, bottom, bottom)


# Isolated p-well

@dataclasses.dataclass
class Isolated:
    guard: Ring
    well_tap: Ring
    bbox: Box


def isolated_well(canvas, inner):
    """Deep n-well around a p-tap ring whose inside is inner, closed by an n-well ring with its own n-tap ring.

    The p-tap ring ties the isolated p-well to its net, and the caller ties the n-tap ring to vdd.
    """
    block = isolated_wells(canvas, [inner])
    return Isolated(block.guard, block.well_taps[0], block.bbox)


@dataclasses.dataclass
class IsolatedBlock:
    guard: Ring
    well_taps: list
    bbox: Box


def isolated_wells(canvas, inners):
    """Several isolated p-wells side by side in one deep n-well, split by n-well strips.

    inners are the insides of the p-tap rings, left to right, all of one height. Each p-tap ring ties its own
    p-well, and the caller ties the one n-tap ring around the block to vdd.
    """
    if len({(inner.y1, inner.y2) for inner in inners}) != 1:
        raise ValueError("isolated p-wells in one block must share their height")
    well_taps = [ring(canvas, "p", inner) for inner in inners]
    holes = [tap.outer.grown(IMPLANT + WELL_TAP_CLEARANCE) for tap in well_taps]
    for left, right in zip(holes, holes[1:]):
        if right.x1 - left.x2 < NWELL_STRIP:
            raise ValueError(f"isolated p-wells {right.x1 - left.x2} nm apart, less than {NWELL_STRIP}")
    span = extent_of([(None, hole) for hole in holes])
    dnwell = canvas.box("dnwell", span.grown(DNWELL_OVER_HOLE))
    outer = dnwell.grown(NWELL_OVER_DNWELL)

    # Draw the n-well around and between the holes
    canvas.box("nwell", Box(outer.x1, outer.y1, outer.x2, span.y1))
    canvas.box("nwell", Box(outer.x1, span.y2, outer.x2, outer.y2))
    edges = [outer.x1] + [x for hole in holes for x in (hole.x1, hole.x2)] + [outer.x2]
    for x1, x2 in zip(edges[::2], edges[1::2]):
        canvas.box("nwell", Box(x1, span.y1, x2, span.y2))
    guard = ring(canvas, "n", span.grown(300), fill=False)
    return IsolatedBlock(guard, well_taps, outer)


def write_gds(layout, top, output, root):
    """Write the layout to output and say its size."""
    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
    box = top.dbbox()
    print(f"wrote {output.relative_to(root)}: {box.width():.2f} x {box.height():.2f} um")
