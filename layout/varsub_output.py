# Varsub output mirror layout

import collections
import dataclasses
import pathlib

import units
from units import Box, Device, nm

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELL = "varsub_output"
SCHEMATIC = ROOT / "ip" / f"{CELL}.spice"
OUTPUT = ROOT / "build" / "gds" / f"{CELL}.gds"
PORTS = units.subcircuit_ports(SCHEMATIC, CELL)
PROBED = ["vdd_f", "out_gate", "cascode", "na_b", "filter_mid"]

UNIT_GAP = 500
BLOCK_GAP = 3000
CLEARANCE = 1000
LANE_PITCH = 600
PLATE_GAP = 1500
PLATE_CLEARANCE = 2000
FENCE = (600, 1200)
FENCE_SHEET = 1500
WELL_GAP = 1000
TRUNK_STUB = 1000
CHANNEL_MARGIN = 1500

# Trunks left to right, one pitch apart, None for a free column. Ports stand two pitches apart. In the extraction
# a trunk's fringe goes to its nearest neighbour, so x sits between vdd_f and a vdd_f shield (column 4), the
# cascode node beside vdd_f, and iout at the end beside vss, whose coupling the load absorbs.
CHANNEL = ["bias_drain", "cascode", "vdd_f", "x", None, "en", None, "na", None, "en_b", None, "vdd", None, "vss", None,
           "iout"]
SHIELDS = {4: "vdd_f", 16: "vss"}

# Common-centroid order of the diode (d) and copy (c) units in the two mirror rows, between dummies
LOWER_ORDER = "dccd" * 5
UPPER_ORDER = "cddc" * 5

# Devices beside the mirror rows, the copy cascodes nearest the channel, and the NMOS row under the channel
LOWER_BLOCK = ["xbias_top", "xbias_cascode", "xoff_gate"]
UPPER_BLOCK = ["xdiode_cascode1", "xdiode_cascode2", "xcopy_cascode1", "xcopy_cascode2"]
NMOS_ROW = ["xbias_unit1", "xbias_unit2", "xbias_switch", "xoff_cascode"]

# Tracks of each row, bottom up, None for a free track, and the side of each gate net with its lanes, nearest
# first. out_gate keeps its lanes between the rows, with no other net's lane beside them.
TRACKS = {
    "lower": ["vdd_f", "diode_drain", "copy_drain", "bias_mid", "bias_drain", "x"],
    "upper": ["vdd_f", "x", "diode_drain", "copy_drain", None, "iout"],
    "nmos": ["vss", "cascode", "bias_drain"],
}
GATES = {
    "lower": {"bottom": ["x", "cascode", "en"], "top": ["out_gate"]},
    "upper": {"bottom": ["out_gate"], "top": ["x", "cascode"]},
    "nmos": {"bottom": ["en", "en_b"], "top": ["na_b"]},
}

# Filter chains, left to right, a dummy at each end
GATE_FILTER = ["dummy", *(f"xr_f{index}" for index in range(1, 9)), "dummy"]
BIAS_FILTER = ["dummy", *(f"xr_b{index}" for index in range(1, 9)), "dummy"]
FILTER_PITCH = 2500
SUPPLY_CAPS = [["xc_s1", "xc_s2"], ["xc_s3", "xc_s4"]]


def numbered(schematic, prefix):
    """Instances named prefix followed by a number, in the order of that number."""
    found = [name for name in schematic if name.startswith(prefix) and name[len(prefix):].isdigit()]
    return sorted(found, key=lambda name: int(name[len(prefix):]))


def size(element):
    return nm(float(element.params["w"])), nm(float(element.params["l"]))


# Metal bookkeeping

class Wires:
    """Horizontal met2 runs, checked against each other as they are drawn, and the met3 trunks."""

    def __init__(self, canvas, trunk_x):
        self.canvas = canvas
        self.runs = []
        self.x = trunk_x
        self.reach = collections.defaultdict(list)

    def lane(self, net, y, xs, trunk=True):
        """A met2 run at height y through xs, on to the net's trunk unless trunk is false."""
        xs = list(xs)
        if trunk and net in self.x:
            xs.append(self.x[net])
            units.via(self.canvas, self.x[net], y, "met2", "met3", pads=False)
            self.reach[net].append(y)
        low, high = min(xs), max(xs)
        for other, other_y, other_low, other_high in self.runs:
            if other != net and abs(other_y - y) < LANE_PITCH and low < other_high + 800 and other_low < high + 800:
                raise SystemExit(f"the {net} run at {y / 1000:g} um meets the {other} run")
        self.runs.append((net, y, low, high))
        units.run(self.canvas, "met2", low, y, high, y, units.MET2_TRACK, units.TRACK_END)

    def touch(self, net, y):
        self.reach[net].append(y)

    def stack(self, net, x, y, bottom="met1"):
        """A via stack from bottom up to the net's trunk at height y."""
        units.via(self.canvas, x, y, bottom, "met3")
        self.reach[net].append(y)


# Device rows

@dataclasses.dataclass
class Unit:
    device: Device
    strips: list
    gate: Box
    side: str
    bbox: Box


def fingers_of(device, finger_width):
    count = -(-device.w // finger_width)
    if device.w % count:
        raise SystemExit(f"{device.name}: W = {device.w} nm does not split into fingers of at most {finger_width} nm")
    return count


def unit_width(device, finger_width):
    count = fingers_of(device, finger_width)
    return (count + 1) * units.SD + count * device.l


def place(canvas, device, x, base, side, tracks, finger_width, mirrored=False):
    """One device with its diffusion from (x, base), split into fingers no wider than finger_width.

    A mirrored single finger has its drain on the left strip, so that two neighbours face drain to drain.
    """
    count = fingers_of(device, finger_width)
    w = device.w // count
    reach = None
    if not device.dummy:
        ys = [tracks[net] for net in (device.source, device.drain)]
        if not all(base + 335 <= y <= base + w - 335 for y in ys):
            reach = (min(ys) - 160, max(ys) + 160)
    if count == 1:
        mos = units.mos(canvas, device.kind, w, device.l, x, base, device.name, side, "all" if device.dummy else None,
                        reach)
        ends = (device.drain, device.source) if mirrored else (device.source, device.drain)
        strips = list(zip(ends, (mos.strips["s"], mos.strips["d"])))
        return Unit(device, strips, mos.gate, side, mos.bbox)
    if count % 2:
        raise SystemExit(f"{device.name}: an odd number of fingers leaves the drain at one end")
    fingers = units.mos_fingers(canvas, device.kind, w, device.l, count, x, base, device.name, side, reach)
    strips = [(device.source if end == "s" else device.drain, box) for end, box in fingers.strips]
    return Unit(device, strips, fingers.gate, side, fingers.bbox)


class Row:
    def __init__(self, name, devices, finger_width):
        self.name = name
        self.devices = devices
        self.finger_width = finger_width
        self.height = max(device.w // fingers_of(device, finger_width) for device in devices)
        self.units = []
        self.base = None
        self.tracks = {}

    def side(self, device):
        for side, nets in GATES[self.name].items():
            if device.gate in nets:
                if side == "top" and device.w // fingers_of(device, self.finger_width) != self.height:
                    raise SystemExit(f"{device.name} is shorter than row {self.name}, so its gate must be at the bottom")
                return side
        raise SystemExit(f"row {self.name} has no side for the gate net {device.gate} of {device.name}")

    def extent(self, side):
        """Room below the base or above the row's height that the gate heads and their lanes take."""
        lanes = len(GATES[self.name][side])
        return units.HEAD_PAD[0] + 145 + (lanes - 1) * LANE_PITCH + 300

    def width(self):
        return sum(unit_width(device, self.finger_width) for device in self.devices) + UNIT_GAP * (len(self.devices) - 1)

    def place(self, canvas, x, base, gaps=()):
        """Place the devices from x, with an extra gap after each index in gaps."""
        self.base = base
        self.tracks = {net: units.track_y(base, index) for index, net in enumerate(TRACKS[self.name]) if net}
        for index, device in enumerate(self.devices):
            side = "top" if device.dummy else self.side(device)
            unit = place(canvas, device, x, base, side, self.tracks, self.finger_width, index % 2 == 1)
            self.units.append(unit)
            x += unit_width(device, self.finger_width) + UNIT_GAP + (BLOCK_GAP if index in gaps else 0)
        diffusion = units.extent_of([(None, Box(unit.bbox.x1, base, unit.bbox.x2, base + self.height)) for unit in self.units])
        canvas.box("nsdm" if self.devices[0].kind == "nfet" else "psdm", diffusion.grown(units.IMPLANT))

    def lane_y(self, side, net):
        """Height of a gate net's lane on one side of the row."""
        first = self.base + self.height + units.HEAD_PAD[0] + 145 if side == "top" else self.base - units.HEAD_PAD[0] - 145
        return first + GATES[self.name][side].index(net) * (LANE_PITCH if side == "top" else -LANE_PITCH)

    def wire(self, canvas, wires, points=None, pads=None, ends=None):
        """Draw the source and drain tracks, and the gate lanes on each side.

        points adds tap points on a net's track, pads adds outside pads on a side's lane of a net, each taken to the
        lane by a met1 stub, and ends stretches a lane to further x.
        """
        points, pads, ends = points or {}, pads or {}, ends or {}
        spans = collections.defaultdict(list)
        for unit in self.units:
            for net, box in unit.strips:
                if net not in self.tracks:
                    raise SystemExit(f"row {self.name} has no track for {net} ({unit.device.name})")
                y = self.tracks[net]
                if not box.y1 + 160 <= y <= box.y2 - 160:
                    raise SystemExit(f"{unit.device.name}: the {net} track misses its strip")
                units.via(canvas, box.cx, y, "met1", "met2", pads=False)
                spans[net].append(box.cx)
        for net, xs in points.items():
            for x in xs:
                units.via(canvas, x, self.tracks[net], "met1", "met2", pads=False)
            spans[net] += xs
        for net, xs in spans.items():
            wires.lane(net, self.tracks[net], xs)

        for side, nets in GATES[self.name].items():
            heads = [(unit.device.gate, unit.gate) for unit in self.units if unit.side == side and not unit.device.dummy]
            if len({pad.cy for _, pad in heads}) > 1:
                raise SystemExit(f"row {self.name}: the {side} gate heads are not level")
            for net in nets:
                y = self.lane_y(side, net)
                xs = list(ends.get((side, net), []))
                for gate, pad in heads + [(net, pad) for pad in pads.get((side, net), [])]:
                    if gate != net:
                        continue
                    if pad.cy != y:
                        canvas.box("met1", Box(pad.cx - 150, min(pad.cy, y), pad.cx + 150, max(pad.cy, y)))
                    units.via(canvas, pad.cx, y, "met1", "met2")
                    xs.append(pad.cx)
                if xs:
                    wires.lane(net, y, xs)


def dummy_like(device, net, tag):
    return Device(f"dummy_{tag}", net, net, net, net, device.model, device.w, device.l, dummy=True)


# Filter strips

def orient(elements, names):
    """Net at the bottom and the top end of each strip of a chain, so that both ends of the chain are at the top."""
    ends = {}
    for index, name in enumerate(name for name in names if name != "dummy"):
        first, second = elements[name].nets[:2]
        ends[name] = (second, first) if index % 2 == 0 else (first, second)
    return ends


def draw_filter(canvas, elements, names, body, x, top):
    """Draw a chain of strips from x, their top ends at height top, and join them at their ends.

    Returns the top pads of the chain's ends and of its joins by net, the dummies' pads, and the extent.
    """
    chain = [elements[name] for name in names if name != "dummy"]
    models = {element.model.removeprefix("sky130_fd_pr__") for element in chain}
    widths = {size(element)[0] for element in chain}
    if len(models) != 1 or len(widths) != 1:
        raise SystemExit(f"the strips of {chain[0].name} differ in model or width")
    if any(element.nets[2:] != [body] for element in chain):
        raise SystemExit(f"the strips of {chain[0].name} must all have their body on {body}")
    model, width = models.pop(), widths.pop()
    length = max(size(element)[1] for element in chain)
    ends = orient(elements, names)
    y = top - units.SLOT_HEAD - length
    pins, dummies, shapes = collections.defaultdict(list), [], []
    for position, name in enumerate(names):
        strip_length = length if name == "dummy" else size(elements[name])[1]
        strip = units.poly_resistor(canvas, model, width, strip_length, x + position * FILTER_PITCH, y)
        if name == "dummy":
            dummies.append(strip)
        else:
            low_net, high_net = ends[name]
            pins[low_net, "bottom"].append(strip.ends["a"])
            pins[high_net, "top"].append(strip.ends["b"])
        shapes.append((None, strip.bbox))

    # Join the strips in series at their ends
    tops = {}
    for (net, side), pads in pins.items():
        if len(pads) == 2:
            pads.sort(key=lambda pad: pad.x1)
            if pads[1].x1 - pads[0].x2 > FILTER_PITCH:
                raise SystemExit(f"the {net} join spans more than one strip")
            joined = canvas.box("met1", pads[0].joined(pads[1]))
            if side == "top":
                tops[net] = joined
        elif side == "top":
            tops[net] = pads[0]
        else:
            raise SystemExit(f"filter end {net} is at the bottom")
    return tops, dummies, units.extent_of(shapes)


def tie_dummies(canvas, dummies, ring):
    """Run each dummy strip's end pads straight to the ring side above and below."""
    for strip in dummies:
        for end, side in (("a", "bottom"), ("b", "top")):
            pad, edge = strip.ends[end], ring.sides[side]
            canvas.box("met1", Box(pad.cx - 150, min(pad.cy, edge.cy), pad.cx + 150, max(pad.cy, edge.cy)))


def plate_stack(canvas, x, y):
    """A via stack from met1 up to met4, with a met3 pad large enough for met3's minimum area."""
    units.via(canvas, x, y, "met1", "met4")
    canvas.box("met3", Box(x - 300, y - 300, x + 300, y + 300))


def fence(canvas, cap, openings=()):
    """A met4 ring on the bottom plate's net around a MIM top plate, on a met3 sheet that widens the bottom plate.

    Magic sends the fringe of an unaccompanied top plate edge to the substrate, and the ring takes it onto the
    bottom plate's net instead. openings lists (side, centre) where a met4 run of 1 um leaves the plate.
    """
    plate = cap.top
    canvas.box("met3", plate.grown(FENCE_SHEET))
    inner, outer = plate.grown(FENCE[0]), plate.grown(FENCE[1])
    middle = (FENCE[0] + FENCE[1]) // 2
    sides = {
        "bottom": (Box(outer.x1, outer.y1, outer.x2, inner.y1), "x", plate.y1 - middle),
        "top": (Box(outer.x1, inner.y2, outer.x2, outer.y2), "x", plate.y2 + middle),
        "left": (Box(outer.x1, inner.y1, inner.x1, inner.y2), "y", plate.x1 - middle),
        "right": (Box(inner.x2, inner.y1, outer.x2, inner.y2), "y", plate.x2 + middle),
    }
    for name, (box, axis, across) in sides.items():
        low, high = (box.x1, box.x2) if axis == "x" else (box.y1, box.y2)
        cuts = sorted(centre for side, centre in openings if side == name)
        edges = [low] + [edge for centre in cuts for edge in (centre - 900, centre + 900)] + [high]
        for start, end in zip(edges[::2], edges[1::2]):
            if end - start < 1000:
                continue
            piece = Box(start, box.y1, end, box.y2) if axis == "x" else Box(box.x1, start, box.x2, end)
            canvas.box("met4", piece)
            for at in range(start + 1000, end - 800, 2500):
                units.via(canvas, at if axis == "x" else across, across if axis == "x" else at, "met3", "met4", pads=False)


def plate_to(canvas, cap, x, y, width=1000):
    """A met4 run from the top plate's nearest edge to a via stack at (x, y) outside the plate."""
    plate = cap.top
    if plate.x1 <= x <= plate.x2:
        edge = plate.y2 if y > plate.y2 else plate.y1
        units.run(canvas, "met4", x, edge, x, y, width)
    else:
        edge = plate.x2 if x > plate.x2 else plate.x1
        units.run(canvas, "met4", edge, y, x, y, width)


def column(left, cap, names, elements):
    """x of a plate and of the filter strips centred under it, in one column from left, and the column's right edge."""
    strip_width = size(elements[next(name for name in names if name != "dummy")])[0]
    span = (len(names) - 1) * FILTER_PITCH + strip_width
    width = max(cap[0], span)
    return units.snap(left + (width - cap[0]) // 2), units.snap(left + (width - span) // 2), left + width


def build():
    elements = units.read_subcircuit(SCHEMATIC, CELL)
    schematic = units.transistors(elements)
    layout, top, canvas = units.new_cell(CELL)
    wires = Wires(canvas, {net: index * units.TRUNK_PITCH for index, net in enumerate(CHANNEL) if net})
    channel = Box(-CHANNEL_MARGIN, 0, max(len(CHANNEL) - 1, *SHIELDS) * units.TRUNK_PITCH + CHANNEL_MARGIN, 0)
    print(f"placing {len(schematic)} transistors from {SCHEMATIC.relative_to(ROOT)}")

    # Check that the PMOS devices share one well net
    wells = {device.body for device in schematic.values() if device.kind == "pfet"}
    if len(wells) != 1:
        raise SystemExit(f"the PMOS bodies are on {sorted(wells)}, not on one well")
    well = wells.pop()

    # Deal the mirror units into the two rows, with as many dummies at each end as C_F and the cascode plate need
    # to fit over the mirror
    pools = {"d": numbered(schematic, "xdiode"), "c": numbered(schematic, "xcopy")}
    if len(LOWER_ORDER) != len(UPPER_ORDER) or any(len(pools[key]) != (LOWER_ORDER + UPPER_ORDER).count(key) for key in pools):
        raise SystemExit(f"the row orders do not hold the schematic's {len(pools['d'])} diode and {len(pools['c'])} copy units")
    finger_width = max(schematic[name].w for pool in pools.values() for name in pool)
    plates_width = sum(size(elements[name])[0] for name in ("xc_f", "xc_cascode")) + sum(FENCE) + 2 * FENCE_SHEET + 1000
    pitch = unit_width(schematic[pools["d"][0]], finger_width) + UNIT_GAP
    dummies = max(1, -(-(plates_width + UNIT_GAP - len(LOWER_ORDER) * pitch) // (2 * pitch)))
    rows = {}
    for name, order, block in (("lower", LOWER_ORDER, LOWER_BLOCK), ("upper", UPPER_ORDER, UPPER_BLOCK)):
        mirror = [schematic[pools[key].pop(0)] for key in order]
        ends = [[dummy_like(mirror[0 if side == "left" else -1], well, f"{name}_{side}_{index}") for index in range(dummies)]
                for side in ("left", "right")]
        devices = [*ends[0], *mirror, *ends[1], *(schematic[device] for device in block)]
        rows[name] = Row(name, devices, finger_width)
    mirror_end = len(LOWER_ORDER) + 2 * dummies - 1
    rows["nmos"] = Row("nmos", [schematic[name] for name in NMOS_ROW], finger_width)
    placed = [device.name for row in rows.values() for device in row.devices if not device.dummy]
    if missing := sorted(set(schematic) - set(placed)):
        raise SystemExit(f"transistors with no place: {missing}")
    if len(placed) != len(set(placed)):
        raise SystemExit("a transistor is placed twice")
    lower, upper, nmos = rows["lower"], rows["upper"], rows["nmos"]

    # Size the NMOS region: the bias filter column beside the channel, the supply filter plates two by two left of it
    bias_cap_size = size(elements["xc_b"])
    bias_span = column(0, bias_cap_size, BIAS_FILTER, elements)[2]
    bias_left = channel.x1 - PLATE_CLEARANCE - bias_span
    bias_cap_x, bias_x, _ = column(bias_left, bias_cap_size, BIAS_FILTER, elements)
    plates = {name: size(elements[name]) for pair in SUPPLY_CAPS for name in pair}
    column_width = max(plates[name][0] for pair in SUPPLY_CAPS for name in pair)
    row_height = [max(plates[name][1] for name in pair) for pair in SUPPLY_CAPS]
    supply_left = bias_left - FENCE_SHEET - PLATE_CLEARANCE - 2 * column_width - PLATE_GAP
    supply_bottom = CLEARANCE + 140
    supply_top = supply_bottom + sum(row_height) + PLATE_GAP

    # Run the na_b lane of the NMOS row on to the bias filter, with the na lane above it, both clear of the plates
    nmos_lane = supply_top + 140 + CLEARANCE + 300
    region_top = nmos_lane + LANE_PITCH + 300 + CLEARANCE
    nmos_base = nmos_lane - units.HEAD_PAD[0] - 145 - nmos.height
    nmos.place(canvas, units.snap(channel.x1 + (channel.x2 - channel.x1 - nmos.width()) // 2), nmos_base)
    nmos_bottom = nmos_base - nmos.extent("bottom")

    # Draw the bias filter beside the channel, C_B over it below its top ends
    bias_tops, bias_dummies, _ = draw_filter(canvas, elements, BIAS_FILTER, "vss", bias_x, nmos_lane - 800)
    bias_cap_top = min(pad.y1 for pad in bias_tops.values()) - FENCE_SHEET - PLATE_CLEARANCE
    bias_cap = units.mim_cap(canvas, *bias_cap_size, bias_cap_x, bias_cap_top - bias_cap_size[1])

    # Draw the supply filter resistor in the channel under the NMOS row, near the vdd trunk
    supply_resistor = elements["xr_s"]
    if supply_resistor.nets[2:] != ["vss"]:
        raise SystemExit("xr_s must have its body on vss")
    resistor_width, resistor_length = size(supply_resistor)
    resistor_top = nmos_bottom - CLEARANCE
    resistor = units.poly_resistor(canvas, supply_resistor.model.removeprefix("sky130_fd_pr__"), resistor_width,
                                   resistor_length, wires.x["vdd"] - 2 * units.TRUNK_PITCH - resistor_width,
                                   resistor_top - units.SLOT_HEAD - resistor_length)

    # Draw the supply filter plates, their bottom plates on one met3 sheet
    supply_caps = {}
    y = supply_bottom
    for pair, height in zip(SUPPLY_CAPS, row_height):
        for index, name in enumerate(pair):
            x = supply_left + index * (column_width + PLATE_GAP)
            supply_caps[name] = units.mim_cap(canvas, *plates[name], x, y)
        y += height + PLATE_GAP
    sheet = canvas.box("met3", units.extent_of([(None, cap.bottom) for cap in supply_caps.values()]))
    canvas.box("met3", Box(sheet.x2, bias_cap.bottom.y1, bias_cap.bottom.x1, bias_cap.bottom.y2))

    # Place the two mirror rows in the n-well above, aligned at their left ends, with an n-tap strip between them
    n_inner_bottom = region_top + units.TAP_WIDTH + WELL_GAP + units.NWELL_OVER_TAP + units.TAP_WIDTH
    lower_base = n_inner_bottom + CLEARANCE + lower.extent("bottom")
    tap_y = lower_base + lower.height + lower.extent("top") + 700
    upper_base = tap_y + units.TAP_WIDTH + 700 + upper.extent("bottom")
    n_inner_top = upper_base + upper.height + upper.extent("top") + CLEARANCE
    rows_x = channel.x1 - CHANNEL_MARGIN - BLOCK_GAP - max(lower.width(), upper.width())
    for row in (lower, upper):
        row.place(canvas, rows_x, lower_base if row is lower else upper_base, gaps=(mirror_end,))
    mirror_left = lower.units[0].bbox.x1
    mirror_right = max(row.units[mirror_end].bbox.x2 for row in (lower, upper))

    # Join diode_drain and copy_drain of the two rows on short trunks between the mirror and the blocks
    for index, net in enumerate(("diode_drain", "copy_drain")):
        wires.x[net] = mirror_right + 1000 + index * units.TRUNK_PITCH

    # Draw the gate filter left of the mirror, its top ends under the upper row's x lane, C_mid below them
    mid_size = size(elements["xc_mid"])
    jumper_x = mirror_left + 500 - FENCE_SHEET - PLATE_CLEARANCE - 1000
    gate_span = column(0, mid_size, GATE_FILTER, elements)[2]
    mid_x, gate_x, _ = column(jumper_x - PLATE_CLEARANCE - gate_span, mid_size, GATE_FILTER, elements)
    x_lane = upper.lane_y("top", "x")
    gate_tops, gate_dummies, gate_extent = draw_filter(canvas, elements, GATE_FILTER, well, gate_x, x_lane - 700)
    mid_top = min(pad.y1 for pad in gate_tops.values()) - 1000
    mid_cap = units.mim_cap(canvas, *mid_size, mid_x, mid_top - mid_size[1])
    if mid_cap.bottom.y1 < n_inner_bottom + CLEARANCE:
        raise SystemExit("C_mid reaches below the n-well")

    # Draw C_F and the cascode plate over the mirror, C_F beside the gate filter
    gate_size, cascode_size = size(elements["xc_f"]), size(elements["xc_cascode"])
    plate_bottom = lower_base + 1500
    gate_cap = units.mim_cap(canvas, *gate_size, mirror_left + 500, plate_bottom)

    # Slide the cascode plate right until a gap between the lower row's strips lies just past its right edge,
    # where its bottom plate's via goes down
    strips = sorted((box for unit in lower.units for _, box in unit.strips), key=lambda box: box.x1)
    gaps = [(low.x2 + high.x1) // 2 for low, high in zip(strips, strips[1:]) if high.x1 - low.x2 >= 450]
    cascode_x = gate_cap.top.x2 + FENCE[0] + FENCE[1]
    gap = min((gap for gap in gaps if gap > cascode_x + cascode_size[0] + 300), default=None)
    if gap is None:
        raise SystemExit("no gap between units right of the cascode plate")
    cascode_x = max(cascode_x, units.snap(gap - cascode_size[0] - 700))
    cascode_cap = units.mim_cap(canvas, *cascode_size, cascode_x, plate_bottom)
    if cascode_cap.bottom.x2 + FENCE_SHEET > mirror_right - 300:
        raise SystemExit("the plates overhang the mirror")

    # Close the rings around everything drawn so far: p-tap on vss around the NMOS region, n-tap on the well net
    drawn = top.bbox()
    inner_left, inner_right = drawn.left - CLEARANCE, drawn.right + CLEARANCE
    p_ring = units.ring(canvas, "p", Box(inner_left, 0, inner_right, region_top))
    n_ring = units.ring(canvas, "n", Box(inner_left, n_inner_bottom, inner_right, n_inner_top))
    units.tap_strip(canvas, "n", Box(gate_extent.x2 + CLEARANCE, tap_y, n_ring.inner.x2, tap_y + units.TAP_WIDTH))
    top_edge = n_ring.outer.y2 + units.NWELL_OVER_TAP + TRUNK_STUB

    # Wire the rows: out_gate's lanes end at a jumper left of the mirror, and the x lane above reaches the filter
    gate_net, cascode_net, mid_net = (elements[name].nets[0] for name in ("xc_f", "xc_cascode", "xc_mid"))
    x_net = next(net for net in gate_tops if net in PORTS)
    lower.wire(canvas, wires, ends={("top", gate_net): [jumper_x]})
    upper.wire(canvas, wires, ends={("bottom", gate_net): [jumper_x]}, pads={("top", x_net): [gate_tops[x_net]]})
    nmos.wire(canvas, wires)

    # Run a well net shield under the top lanes of both rows (out_gate below, x above), on the mirror's source
    # strips, so that the lanes' fringe ends on vdd_f, and tie the widened bottom plates of C_F and the cascode
    # plate down to the lower one beside the plates, the right one in a gap between units
    left = gate_cap.top.x1 - FENCE_SHEET + 400
    for row in (upper, lower):
        y = row.base + row.height - 300
        xs = [box.cx for unit in row.units for net, box in unit.strips if net == well and box.y2 >= y + 235]
        for x in xs:
            units.via(canvas, x, y, "met1", "met2", pads=False)
        wires.lane(well, y, xs + [left - 250], trunk=False)
    right = min((gap for gap in gaps if gap > cascode_cap.top.x2 + 300), default=None)
    if right is None or right > cascode_cap.top.x2 + FENCE_SHEET - 400:
        raise SystemExit("no gap between units beside the cascode plate for its bottom plate's via")
    for x in (left, right):
        units.via(canvas, units.snap(x), y, "met2", "met3", pads=False)

    # Join out_gate's two lanes and the filter's out_gate end on a met3 jumper between C_mid and C_F, whose
    # bottom plates flank it, and take it on met4 through C_F's fence
    low, high = lower.lane_y("top", gate_net), upper.lane_y("bottom", gate_net)
    pad = gate_tops[gate_net]
    units.via(canvas, pad.cx, pad.cy, "met1", "met2")
    wires.lane(gate_net, pad.cy, [pad.cx, jumper_x], trunk=False)
    for y in (low, high, pad.cy):
        units.via(canvas, jumper_x, y, "met2", "met3", pads=False)
    units.run(canvas, "met3", jumper_x, low, jumper_x, pad.cy, units.MET3_TRUNK)
    middle = units.snap((low + high) // 2)
    units.via(canvas, jumper_x, middle, "met3", "met4")
    units.run(canvas, "met4", jumper_x, middle, gate_cap.top.x1 + 500, middle, 1000, 0)
    canvas.label("met3", gate_net, jumper_x, middle)
    fence(canvas, gate_cap, [("left", middle)])
    fence(canvas, cascode_cap, [("right", cascode_cap.top.cy)])

    # Close the gap between the two fences, both on the well net, that sliding the cascode plate leaves
    facing = (max(gate_cap.top.y1, cascode_cap.top.y1) - FENCE[1], min(gate_cap.top.y2, cascode_cap.top.y2) + FENCE[1])
    canvas.box("met4", Box(gate_cap.top.x2 + FENCE[0], facing[0], cascode_cap.top.x1 - FENCE[0], facing[1]))

    # Take filter_mid down to C_mid
    pad = gate_tops[mid_net]
    plate_stack(canvas, pad.cx, pad.cy)
    plate_to(canvas, mid_cap, pad.cx, pad.cy)
    canvas.label("met1", mid_net, pad.cx, pad.cy)
    tie_dummies(canvas, gate_dummies, n_ring)

    # Take the bias filter's ends to their lanes, na_b on the NMOS row's lane, and na_b up to C_B
    bias_net = elements["xc_b"].nets[0]
    ends = [net for net in bias_tops if net in wires.x or net == bias_net]
    gates = [unit.gate.cx for unit in nmos.units if unit.device.gate == bias_net]
    for net in ends:
        pad, y = bias_tops[net], nmos_lane + (0 if net == bias_net else LANE_PITCH)
        canvas.box("met1", Box(pad.cx - 150, pad.cy, pad.cx + 150, y))
        units.via(canvas, pad.cx, y, "met1", "met2")
        wires.lane(net, y, [pad.cx, *(gates if net == bias_net else [])])
    pad = bias_tops[bias_net]
    canvas.label("met1", bias_net, pad.cx, pad.cy)
    plate_stack(canvas, pad.cx, pad.cy)
    plate_to(canvas, bias_cap, pad.cx, pad.cy)
    fence(canvas, bias_cap, [("top", pad.cx)])
    tie_dummies(canvas, bias_dummies, p_ring)

    # Take the supply filter resistor's ends to their trunks
    for end, net in zip(("a", "b"), supply_resistor.nets[:2]):
        pad = resistor.ends[end]
        units.via(canvas, pad.cx, pad.cy, "met1", "met2")
        wires.lane(net, pad.cy, [pad.cx])

    # Join the supply plates' tops, and take the lower pair's to the well trunk under C_B
    for pair in SUPPLY_CAPS:
        left, right = (supply_caps[name] for name in pair)
        units.run(canvas, "met4", left.top.x2, left.top.cy, right.top.x1, right.top.cy, 2000)
    for index in range(2):
        low, high = (supply_caps[pair[index]] for pair in SUPPLY_CAPS)
        units.run(canvas, "met4", low.top.cx, low.top.y2, high.top.cx, high.top.y1, 2000)
    right = supply_caps[SUPPLY_CAPS[0][1]]
    if right.top.y2 + 1000 > bias_cap.bottom.y1:
        raise SystemExit("the supply plates' run to the well trunk meets C_B")
    plate_to(canvas, right, wires.x[well], right.top.cy)
    units.via(canvas, wires.x[well], right.top.cy, "met3", "met4")
    wires.touch(well, right.top.cy)

    # Tie the bottom plates to the rings: the supply sheet with C_B to the p-tap ring's bottom, C_mid to the n-tap
    # ring's left side
    side = p_ring.sides["bottom"]
    canvas.box("met3", Box(sheet.cx - 1000, side.cy - 300, sheet.cx + 1000, sheet.y1))
    units.via(canvas, sheet.cx, side.cy, "met1", "met3")
    side = n_ring.sides["left"]
    canvas.box("met3", Box(side.cx - 300, mid_cap.top.cy - 1000, mid_cap.bottom.x1, mid_cap.top.cy + 1000))
    units.via(canvas, side.cx, mid_cap.top.cy, "met1", "met3")

    # Take the cascode plate's top to its trunk
    y = cascode_cap.top.cy
    plate_to(canvas, cascode_cap, wires.x[cascode_net], y)
    units.via(canvas, wires.x[cascode_net], y, "met3", "met4")
    wires.touch(cascode_net, y)

    # Run the shields: vdd_f beside x over the n-well, tied to the n-tap ring at both ends, and vss beside iout,
    # tied to the p-tap ring only
    for position, net in SHIELDS.items():
        x = position * units.TRUNK_PITCH
        if any(other == x for other in wires.x.values()):
            raise SystemExit(f"shield column {position} holds a trunk")
        if net == well:
            ties = [n_ring.sides["bottom"].cy, n_ring.sides["top"].cy]
        else:
            ties = [p_ring.sides["top"].cy]
        units.run(canvas, "met3", x, ties[0], x, n_ring.sides["top"].cy, units.MET3_TRUNK)
        for y in ties:
            units.via(canvas, x, y, "met1", "met3")

    # Cover the upper row's iout track from above with a vss run, so that its fringe goes to vss
    copy_strips = [box.cx for unit in upper.units for net, box in unit.strips if net == "iout"]
    wires.lane("vss", upper.tracks["iout"] + LANE_PITCH, [min(copy_strips) - units.SD, wires.x["vss"]])

    # Join the supply nets to the rings where their trunks cross them
    wires.stack("vss", wires.x["vss"], p_ring.sides["top"].cy)
    wires.stack(well, wires.x[well], n_ring.sides["bottom"].cy)

    # Draw the trunks, taking each port to the top edge
    for net, x in wires.x.items():
        if not wires.reach[net]:
            raise SystemExit(f"the {net} trunk meets nothing")
        low, high = min(wires.reach[net]), max(wires.reach[net])
        if net in PORTS:
            units.run(canvas, "met3", x, low, x, top_edge - units.MET3_TRUNK // 2, units.MET3_TRUNK)
            canvas.label("met3", net, x, top_edge - 300)
        else:
            units.run(canvas, "met3", x, low, x, high, units.MET3_TRUNK)
            canvas.label("met3", net, x, (low + high) // 2)
    if missing := [net for net in PORTS if net not in wires.x]:
        raise SystemExit(f"ports with no trunk: {missing}")
    if unlabelled := [net for net in PROBED if net not in wires.x and net not in (mid_net, gate_net, bias_net)]:
        raise SystemExit(f"probed nets with no trunk to label: {unlabelled}")
    print("trunks: " + ", ".join(f"{net} at {x / 1000:g} um" for net, x in wires.x.items()))

    units.write_gds(layout, top, OUTPUT, ROOT)


if __name__ == "__main__":
    build()
