# Varsub core pair layout

import collections
import pathlib


import units
from units import Box, Device, nm

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELL = "varsub_cores"
SCHEMATIC = ROOT / "ip" / f"{CELL}.spice"
OUTPUT = ROOT / "build" / "gds" / f"{CELL}.gds"
PORTS = ["vdd", "vss", "en", "en_b", "kick_a", "kick_b", "pa", "na", "pb", "nb"]
PROBED = ["da", "db", "ra", "rb"]
RAILS = {"nfet": "vss", "pfet": "vdd"}

ROW_HEIGHT = 10000
UNIT_GAP = 500
CLEARANCE = 1000
STACK_HALF = 250

# Trunks in the channel between the two MIM plates, left to right, x = 0 at the middle
CHANNEL = ["kick_a", "ra", "da", "pa", "q1a", "q2a", "vdd", "en", "q1b", "q2b", "pb", "db", "rb", "kick_b"]
CHANNEL_EDGE = 8500

PLATE_GAP = 1500
WELL_STRIP = 1500
HOLE_MARGIN = CLEARANCE + units.TAP_WIDTH + units.IMPLANT + units.WELL_TAP_CLEARANCE

# Resistor array, left to right: a dummy at each end, then the zero resistors. R_B's generic strip sits in the
# middle, so that the centroids of R_A's seven strips and of R_B's six both fall on it.
RESISTOR_PITCH = 3500
RESISTORS = ["dummy", "xa_r1", "xb_r1", "xa_r2", "xb_r2", "xa_r3", "xb_r3", "xb_r6", "xa_r4", "xa_r5", "xa_r6",
             "xb_r4", "xb_r5", "xa_r7", "dummy", "xa_rz", "xb_rz"]
RESISTOR_TERMINALS = ["ra", "rb", "da", "db"]
LANE_PITCH = 600


def names(prefix, first, last):
    return [f"{prefix}_{index}" for index in range(first, last + 1)]


# Rows: (instance or "dummy", gate side); a dummy takes the size of the row's first device
CORE_A_NMOS = [("dummy", "top"), *[(name, "top") for name in names("xa_m2", 1, 4)],
               *[(name, "bottom") for name in ["xa_m1_1", "xa_s1", "xa_m1_2", "xa_s2", "xa_s3", "xa_m1_3", "xa_s4", "xa_m1_4"]],
               *[(name, "top") for name in names("xa_m2", 5, 8)], ("dummy", "bottom")]
CORE_B_NMOS = [("dummy", "bottom"),
               *[(name, "bottom") for name in ["xb_m1_1", "xb_s1", "xb_m1_2", "xb_s2", "xb_s3", "xb_m1_3", "xb_s4", "xb_m1_4"]],
               ("dummy", "top")]
PMOS_UPPER = [("dummy", "bottom"), ("xa_p1_1", "top"), ("xa_p2_1", "top"), ("xb_p1_1", "bottom"), ("xb_p2_1", "bottom"),
              ("xb_p2_2", "bottom"), ("xb_p1_2", "bottom"), ("xa_p2_2", "top"), ("xa_p1_2", "top"), ("dummy", "bottom")]
PMOS_LOWER = [("dummy", "top"), ("xb_p2_3", "bottom"), ("xb_p1_3", "bottom"), ("xa_p2_3", "top"), ("xa_p1_3", "top"),
              ("xa_p1_4", "top"), ("xa_p2_4", "top"), ("xb_p1_4", "bottom"), ("xb_p2_4", "bottom"), ("dummy", "top")]
CASCODE_ORDER = ["c1_1", "c2_1", "c2_2", "c1_2", "c1_3", "c2_3", "c2_4", "c1_4"]
CASCODE_A = [("dummy", "bottom"), *[(f"xa_{name}", "top") for name in CASCODE_ORDER], ("dummy", "bottom")]
CASCODE_B = [("dummy", "top"), *[(f"xb_{name}", "bottom") for name in CASCODE_ORDER], ("dummy", "top")]

# Tracks of each level, bottom up
TRACKS = {
    "iso": ["vdd", "pa", "pb", "na", "nb", "kick_a", "kick_b"],
    "nmos": ["vss", "na", "nb", "pa", "pb", "da", "ra", "db", "rb"],
    "clamp": ["vdd", "pa", "pb"],
    "lower": ["vdd", "q1a", "q2a", "q1b", "q2b", "kick_b", "db"],
    "upper": ["vdd", "q1a", "q2a", "q1b", "q2b", "kick_a", "da"],
}


class Level:
    """Devices on one set of met2 tracks, with their gate runs above and below."""

    def __init__(self, name, base):
        self.name = name
        self.base = base
        self.tracks = {net: units.track_y(base, index) for index, net in enumerate(TRACKS[name])}
        self.placed = []
        self.points = collections.defaultdict(list)

    def put(self, canvas, device, x, gate, align="bottom"):
        """Place one device at x and return the x after it."""
        if device.dummy:
            tie = "all"
        else:
            tie = {device.drain: "drain", device.source: "source"}.get(device.gate)
        y = self.base if align == "bottom" else self.base + ROW_HEIGHT - device.w
        reach = None
        if not device.dummy:
            ys = [self.tracks[net] for net in (device.source, device.drain)]
            if not all(y + 335 <= track <= y + device.w - 335 for track in ys):
                reach = (min(ys) - 160, max(ys) + 160)
        unit = units.mos(canvas, device.kind, device.w, device.l, x, y, device.name, gate, tie, reach)
        self.placed.append((unit, device))
        return x + unit.width + UNIT_GAP

    def cover(self, canvas, first):
        """Put one implant over the devices placed since index first, so that no narrow gap is left between them."""
        placed = self.placed[first:]
        diffusion = units.extent_of([(None, Box(unit.x, unit.y, unit.x + unit.width, unit.y + unit.w)) for unit, _ in placed])
        canvas.box("nsdm" if placed[0][0].kind == "nfet" else "psdm", diffusion.grown(units.IMPLANT))

    def row(self, canvas, schematic, entries, x):
        """Place a row of (instance, gate side) from x and return the x after it."""
        template = schematic[next(name for name, _ in entries if name != "dummy")]
        first = len(self.placed)
        for name, gate in entries:
            if name == "dummy":
                rail = RAILS[template.kind]
                device = Device(f"dummy_{self.name}_{len(self.placed)}", rail, rail, rail, rail, template.model,
                                template.w, template.l, dummy=True)
            else:
                device = schematic.pop(name)
            x = self.put(canvas, device, x, gate)
        self.cover(canvas, first)
        return x


class Trunks:
    """Vertical met3 runs, one a net, and the heights that each must reach."""

    def __init__(self, xs):
        self.x = dict(xs)
        self.reach = collections.defaultdict(list)

    def __contains__(self, net):
        return net in self.x

    def touch(self, net, y):
        self.reach[net].append(y)


# Wiring

def wire_level(canvas, level, trunks):
    spans = collections.defaultdict(list)
    for unit, device in level.placed:
        for end, net in (("s", device.source), ("d", device.drain)):
            if net not in level.tracks:
                raise SystemExit(f"level {level.name} has no track for {net} ({device.name})")
            y, box = level.tracks[net], unit.strips[end]
            if not box.y1 + 160 <= y <= box.y2 - 160:
                raise SystemExit(f"{device.name}: the {net} track misses its strip")
            units.via(canvas, box.cx, y, "met1", "met2", pads=False)
            spans[net].append(box.cx)
    for net, xs in level.points.items():
        for x in xs:
            units.via(canvas, x, level.tracks[net], "met1", "met2", pads=False)
        spans[net] += xs
    for net, xs in spans.items():
        y = level.tracks[net]
        if net in trunks:
            xs.append(trunks.x[net])
            units.via(canvas, trunks.x[net], y, "met2", "met3", pads=False)
            trunks.touch(net, y)
        units.run(canvas, "met2", min(xs), y, max(xs), y, units.MET2_TRACK, units.TRACK_END)


def wire_gates(canvas, level, trunks):
    """Join the gate pads of each net on each side of a level and take them up to the net's trunk."""
    for side in ("top", "bottom"):
        pads = [(device.gate, unit.gate, device.dummy or device.gate in (device.drain, device.source))
                for unit, device in level.placed if unit.gate_side == side]
        bars = []
        for net in sorted({net for net, _, tied in pads if not tied}):
            bar = units.extent_of([(None, box) for other, box, _ in pads if other == net])
            x = trunks.x[net]
            bars.append((net, bar.joined(Box(x - STACK_HALF, bar.y1, x + STACK_HALF, bar.y2)), x))
        for net, bar, x in bars:
            others = [box for other, box, _ in pads if other != net] + [box for other, box, _ in bars if other != net]
            for box in others:
                if box.x1 < bar.x2 + 300 and bar.x1 - 300 < box.x2:
                    raise SystemExit(f"level {level.name}: the {net} gate run on the {side} meets another net")
            canvas.box("met1", bar)
            units.via(canvas, x, bar.cy, "met1", "met3")
            trunks.touch(net, bar.cy)


def draw_trunks(canvas, trunks, bottom_edge):
    for net, x in trunks.x.items():
        if not trunks.reach[net]:
            raise SystemExit(f"the {net} trunk meets nothing")
        low, high = min(trunks.reach[net]), max(trunks.reach[net])
        if net in PORTS and net not in RAILS.values():
            units.run(canvas, "met3", x, bottom_edge + units.MET3_TRUNK // 2, x, high, units.MET3_TRUNK)
            canvas.label("met3", net, x, bottom_edge + 300)
        else:
            units.run(canvas, "met3", x, low, x, high, units.MET3_TRUNK)
            canvas.label("met3", net, x, (low + high) // 2)


# Resistor array

def orient_resistors(resistors):
    """Net at the bottom end and at the top end of each strip, with every outside terminal at the bottom."""
    bottom, top = set(RESISTOR_TERMINALS), set()
    ends = {}
    while len(ends) < len(resistors):
        progress = False
        for name, element in resistors.items():
            first, second = element.nets[:2]
            if name in ends:
                continue
            if first in bottom or second in top:
                low, high = first, second
            elif second in bottom or first in top:
                low, high = second, first
            else:
                continue
            ends[name] = (low, high)
            bottom.add(low)
            top.add(high)
            bottom.discard("vss")
            top.discard("vss")
            progress = True
        if not progress:
            raise SystemExit("the resistor strips do not form chains from ra, rb, da and db")
    return ends


def assign_lanes(joins):
    """Lane index of each join (net, x1, x2), packed so that no two joins on one lane come within a pitch."""
    lanes, chosen = [], {}
    for net, x1, x2 in sorted(joins, key=lambda join: join[1]):
        for index, last in enumerate(lanes):
            if x1 > last + RESISTOR_PITCH // 2:
                lanes[index] = x2
                chosen[net] = index
                break
        else:
            lanes.append(x2)
            chosen[net] = len(lanes) - 1
    return chosen


def draw_resistors(canvas, elements, left, middle):
    """Draw the strips from x left, centred on height middle, and return them by instance."""
    strips = {}
    dummy_length = nm(float(elements["xa_r1"].params["l"]))
    for position, name in enumerate(RESISTORS):
        x = left + position * RESISTOR_PITCH
        if name == "dummy":
            model, length = "res_high_po", dummy_length
            key = f"dummy_{position}"
        else:
            element = elements.pop(name)
            model = element.model.removeprefix("sky130_fd_pr__")
            length = nm(float(element.params["l"]))
            if nm(float(element.params["w"])) != 2000 or element.nets[2:] not in ([], ["vss"]):
                raise SystemExit(f"{name} is not a 2 um strip over vss")
            key = name
        strips[key] = units.poly_resistor(canvas, model, 2000, length, x, units.snap(middle - length // 2))
    return strips


def extend_pad(canvas, pad, y):
    """A met1 run from a strip's end pad to height y."""
    canvas.box("met1", Box(pad.cx - 250, min(y - 160, pad.y1), pad.cx + 250, max(y + 160, pad.y2)))


def build():
    elements = units.read_subcircuit(SCHEMATIC, CELL)
    schematic = units.transistors(elements)
    layout, top, canvas = units.new_cell(CELL)
    print(f"placing {len(schematic)} transistors from {SCHEMATIC.relative_to(ROOT)}")

    trunk_xs = {net: (index * 2 - len(CHANNEL) + 1) * units.TRUNK_PITCH // 2 for index, net in enumerate(CHANNEL)}
    trunks = Trunks(trunk_xs)

    # Place the isolated p-wells at the bottom: m5 of each core, and each follower under its gate trunk
    iso = Level("iso", 6000)
    follower_a, follower_b = schematic.pop("xa_f"), schematic.pop("xb_f")
    gate_offset = units.SD + follower_a.l // 2
    iso.put(canvas, follower_a, trunks.x["da"] - gate_offset, "top")
    iso.put(canvas, follower_b, trunks.x["db"] - gate_offset, "top")
    followers = [unit for unit, _ in iso.placed]
    m5_width = 4 * (2 * units.SD + 4000) + 3 * UNIT_GAP
    x = followers[0].bbox.x1 - 2 * HOLE_MARGIN - WELL_STRIP - units.IMPLANT - m5_width
    for name in names("xa_m5", 1, 4):
        x = iso.put(canvas, schematic.pop(name), x, "top")
    iso.cover(canvas, 2)
    x = followers[1].bbox.x2 + 2 * HOLE_MARGIN + WELL_STRIP + units.IMPLANT
    for name in names("xb_m5", 1, 4):
        x = iso.put(canvas, schematic.pop(name), x, "top")
    iso.cover(canvas, 6)
    groups = [iso.placed[2:6], [iso.placed[0]], [iso.placed[1]], iso.placed[6:10]]
    extents = [units.extent_of([(None, unit.bbox) for unit, _ in group]) for group in groups]
    low = min(extent.y1 for extent in extents) - CLEARANCE
    high = max(extent.y2 for extent in extents) + CLEARANCE
    inners = [Box(extent.x1 - CLEARANCE, low, extent.x2 + CLEARANCE, high) for extent in extents]
    block = units.isolated_wells(canvas, inners)
    for net, well_tap in zip(["na", "pa", "pb", "nb"], block.well_taps):
        iso.points[net] += [well_tap.sides["left"].cx, well_tap.sides["right"].cx]
    iso.points["vdd"] += [block.guard.sides["left"].cx, block.guard.sides["right"].cx]

    # Place the NMOS rows on each side of the channel, with core B's m2 and the clamps beside core B
    nmos = Level("nmos", units.snap(block.bbox.y2 + 1500 + units.HEAD_POLY))
    row_a_length = sum(float(elements[name].params["l"]) for name, _ in CORE_A_NMOS if name != "dummy")
    row_a_width = 18 * 2 * units.SD + nm(row_a_length) + 2 * nm(float(elements["xa_m2_1"].params["l"])) + 17 * UNIT_GAP
    nmos.row(canvas, schematic, CORE_A_NMOS, -CHANNEL_EDGE - row_a_width)
    trunks.x["na"] = -CHANNEL_EDGE - row_a_width - 1500
    first = len(nmos.placed)
    x = nmos.put(canvas, schematic.pop("xb_m2"), CHANNEL_EDGE, "top", align="top")
    x = nmos.row(canvas, schematic, CORE_B_NMOS, x)
    nmos.cover(canvas, first)
    trunks.x["nb"] = x + 1000
    x += 3000
    x = nmos.put(canvas, schematic.pop("xa_offn"), x, "bottom")
    x = nmos.put(canvas, schematic.pop("xb_offn"), x + UNIT_GAP, "bottom")
    trunks.x["en_b"] = x + 1000
    nmos_extent = units.extent_of([(None, unit.bbox) for unit, _ in nmos.placed] + [(None, block.bbox)])

    # Lay out the upper band: the n-well under both plates, the resistor array to its left
    corridor = nmos_extent.y2 + CLEARANCE + units.TAP_WIDTH
    band = corridor + 4000
    well_inner_bottom = band + units.TAP_WIDTH
    size_a, size_b = ((nm(float(elements[name].params["w"])), nm(float(elements[name].params["l"]))) for name in ("xa_cc", "xb_cc"))
    plate_y = well_inner_bottom + PLATE_GAP
    plate_a = Box(-CHANNEL_EDGE - size_a[0], plate_y, -CHANNEL_EDGE, plate_y + size_a[1])
    plate_b = Box(CHANNEL_EDGE, plate_y, CHANNEL_EDGE + size_b[0], plate_y + size_b[1])
    well_inner = Box(plate_a.x1 - PLATE_GAP, well_inner_bottom, plate_b.x2 + PLATE_GAP, plate_b.y2 + PLATE_GAP)

    # Place the PMOS levels: clamps in the channel, then the 2-D array with the cascodes to its left
    clamp = Level("clamp", units.snap(well_inner.y1 + CLEARANCE + units.HEAD_POLY))
    clamp.put(canvas, schematic.pop("xa_offp"), trunks.x["en"] - 2000, "bottom")
    clamp.put(canvas, schematic.pop("xb_offp"), trunks.x["en"] + 1000, "bottom")
    lower = Level("lower", clamp.base + 3700)
    upper = Level("upper", lower.base + ROW_HEIGHT + 2 * units.HEAD_POLY + 1500)
    array_width = 10 * (2 * units.SD + 4000) + 9 * UNIT_GAP
    cascode_width = 10 * (2 * units.SD + 350) + 9 * UNIT_GAP
    for level, array, cascodes in ((lower, PMOS_LOWER, CASCODE_B), (upper, PMOS_UPPER, CASCODE_A)):
        level.row(canvas, schematic, array, units.snap(-array_width // 2))
        level.row(canvas, schematic, cascodes, units.snap(-array_width // 2) - 2000 - cascode_width)
    if schematic:
        raise SystemExit(f"transistors left unplaced: {sorted(schematic)}")

    # Draw the resistor array left of the n-well
    n_ring_outer_left = well_inner.x1 - units.TAP_WIDTH - units.NWELL_OVER_TAP
    resistor_right = n_ring_outer_left - 2000 - units.TAP_WIDTH - CLEARANCE - 2200
    resistor_left = resistor_right - (len(RESISTORS) - 1) * RESISTOR_PITCH
    longest = max(nm(float(element.params["l"])) for element in elements.values() if "res" in element.model)
    top_lanes, bottom_lanes = 3, 2
    exit_depth = units.SLOT_HEAD + 200 + 400 + bottom_lanes * LANE_PITCH + CLEARANCE
    middle = units.snap(band + units.TAP_WIDTH + CLEARANCE + exit_depth + longest // 2)
    resistors = {name: element for name, element in elements.items() if name in RESISTORS}
    ends = orient_resistors(resistors)
    strips = draw_resistors(canvas, elements, resistor_left, middle)
    pads_low = min(strip.ends["a"].y1 for strip in strips.values())
    pads_high = max(strip.ends["b"].y2 for strip in strips.values())
    bottom_y = [pads_low - 400 - index * LANE_PITCH for index in range(bottom_lanes)]
    top_y = [pads_high + 400 + index * LANE_PITCH for index in range(top_lanes)]
    exit_y = bottom_y[-1] - LANE_PITCH
    resistor_inner = Box(resistor_left - 200 - CLEARANCE, band + units.TAP_WIDTH,
                         resistor_right + 2200 + CLEARANCE, top_y[-1] + CLEARANCE)
    if exit_y - 300 < resistor_inner.y1:
        raise SystemExit("no room below the resistor array for its exits")
    r_ring = units.ring(canvas, "p", resistor_inner)

    # Join the strips in series, one met2 lane a join, and tie the dummies and vss ends to the ring
    pins = collections.defaultdict(list)
    for name, strip in strips.items():
        low_net, high_net = ends.get(name, ("vss", "vss"))
        pins[low_net, "bottom"].append(strip.ends["a"])
        pins[high_net, "top"].append(strip.ends["b"])
    exits = {}
    for side, lane_ys in (("bottom", bottom_y), ("top", top_y)):
        joins = [(net, min(pad.cx for pad in pads), max(pad.cx for pad in pads))
                 for (net, where), pads in pins.items() if where == side and len(pads) == 2]
        lanes = assign_lanes(joins)
        if lanes and max(lanes.values()) >= len(lane_ys):
            raise SystemExit(f"the {side} joins need {max(lanes.values()) + 1} lanes")
        for (net, where), pads in pins.items():
            if where != side:
                continue
            if net == "vss":
                for pad in pads:
                    extend_pad(canvas, pad, r_ring.sides[side].cy)
            elif len(pads) == 2:
                y = lane_ys[lanes[net]]
                for pad in pads:
                    extend_pad(canvas, pad, y)
                    units.via(canvas, pad.cx, y, "met1", "met2")
                units.run(canvas, "met2", pads[0].cx, y, pads[1].cx, y, units.MET2_TRACK)
            elif net in RESISTOR_TERMINALS:
                extend_pad(canvas, pads[0], exit_y)
                units.via(canvas, pads[0].cx, exit_y, "met1", "met2")
                exits[net] = pads[0].cx
            elif side != "top":
                raise SystemExit(f"resistor end {net} has nowhere to go")
    print("resistor strips: " + ", ".join(f"{name} {ends.get(name, ('vss', 'vss'))}" for name in strips))

    # Take the terminals down to the corridor, the lane nearest the array for the one furthest right
    order = sorted(exits, key=lambda net: -exits[net])
    corridor_lanes = {net: corridor + 700 + (len(order) - 1 - index) * LANE_PITCH for index, net in enumerate(order)}
    for net, x in exits.items():
        y = corridor_lanes[net]
        units.run(canvas, "met2", x, exit_y, x, y, units.MET2_TRACK)
        units.run(canvas, "met2", x, y, trunks.x[net], y, units.MET2_TRACK, units.TRACK_END)
        units.via(canvas, trunks.x[net], y, "met2", "met3", pads=False)
        trunks.touch(net, y)

    # Draw the rings: p-tap around the NMOS and the array, n-tap around the PMOS
    n_ring = units.ring(canvas, "n", well_inner)

    # Add an n-tap strip above the PMOS array, to keep every p-diffusion within 15 um of an n-tap (LU.3)
    strip_y = upper.base + ROW_HEIGHT + units.HEAD_POLY + 700
    units.tap_strip(canvas, "n", Box(well_inner.x1, strip_y, well_inner.x2, strip_y + units.TAP_WIDTH))
    nmos_inner = Box(r_ring.outer.x1 + units.TAP_WIDTH, nmos_extent.y1 - 1500, n_ring.outer.x2 - units.TAP_WIDTH,
                     nmos_extent.y2 + CLEARANCE)
    p_ring = units.ring(canvas, "p", nmos_inner)
    left = p_ring.sides["left"]
    canvas.box("met1", Box(left.x1, p_ring.outer.y2 - 100, left.x2, r_ring.outer.y1 + 100))
    nmos.points["vss"] += [p_ring.sides["left"].cx, p_ring.sides["right"].cx]
    for level in (clamp, lower, upper):
        level.points["vdd"] += [n_ring.sides["left"].cx, n_ring.sides["right"].cx]

    # Wire every level
    for level in (iso, nmos, clamp, lower, upper):
        wire_level(canvas, level, trunks)
        wire_gates(canvas, level, trunks)

    # Draw the MIM plates over the n-well, bottom plates to the ring's sides
    plates = {}
    for name, plate, side in (("xa_cc", plate_a, "left"), ("xb_cc", plate_b, "right")):
        cap = units.mim_cap(canvas, plate.x2 - plate.x1, plate.y2 - plate.y1, plate.x1, plate.y1)
        ring_side = n_ring.sides[side]
        y = plate.cy
        reach = Box(ring_side.cx - 300, y - 1000, cap.bottom.x1, y + 1000) if side == "left" else \
            Box(cap.bottom.x2, y - 1000, ring_side.cx + 300, y + 1000)
        canvas.box("met3", reach)
        units.via(canvas, ring_side.cx, y, "met1", "met3")
        plates[elements[name].nets[0]] = cap

    # Take each top plate on met4 to its zero resistor's free end
    for net, height in (("za", plate_a.y1 + 22000), ("zb", plate_a.y2 + 20000)):
        pad = pins[net, "top"][0]
        column = pad.x2 + 700
        cap = plates[net]
        units.run(canvas, "met4", cap.top.x1, height, column, height, 1000)
        units.run(canvas, "met4", column, height, column, pad.cy, 1000)
        units.run(canvas, "met4", column, pad.cy, pad.cx, pad.cy, 1000)
        units.via(canvas, pad.cx, pad.cy, "met1", "met4")
        canvas.box("met3", Box(pad.cx - 300, pad.cy - 300, pad.cx + 300, pad.cy + 300))

    # Draw the trunks down to the bottom edge for the ports, and label the supplies on their rings at the edge
    draw_trunks(canvas, trunks, p_ring.outer.y1)
    canvas.label("met1", "vss", 0, p_ring.sides["bottom"].cy)
    canvas.label("met1", "vdd", n_ring.sides["right"].cx, n_ring.sides["right"].cy)
    if missing := [net for net in PORTS + PROBED if net not in trunks and net not in ("vdd", "vss")]:
        raise SystemExit(f"nets with no trunk to label: {missing}")
    print("trunks: " + ", ".join(f"{net} at {x / 1000:g} um" for net, x in sorted(trunks.x.items(), key=lambda item: item[1])))

    units.write_gds(layout, top, OUTPUT, ROOT)


if __name__ == "__main__":
    build()
