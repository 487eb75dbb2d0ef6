# Varsub core pair layout

import collections
import pathlib


import units
from units import Box, Device, nm

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELL = "varsub_cores"
SCHEMATIC = ROOT / "ip" / f"{CELL}.spice"
OUTPUT = ROOT / "build" / "gds" / f"{CELL}.gds"
PORTS = ["vdd", "vss", "en", "en_b", "kick_a", "kick_b", "pa", "na", "pb", "nb", "pcb"]
PROBED = ["da", "db", "ra", "rb", "ea", "eb", "ga", "gb", "pca"]
RAILS = {"nfet": "vss", "pfet": "vdd"}

ROW_HEIGHT = 10000
UNIT_GAP = 500
CLEARANCE = 1000
STACK_HALF = 250
LEVEL_PITCH = ROW_HEIGHT + 2 * units.HEAD_POLY + 1500
JOG_WIDTH = 400
JOG_PAD = 600

# Trunks in the channel between the two MIM plates, left to right, x = 0 at the middle
CHANNEL = ["kick_a", "ra", "ea", "ga", "pca", "da", "pa", "q1a", "q2a", "vdd", "en", "q1b", "q2b", "pb", "db", "pcb",
           "gb", "eb", "rb", "kick_b"]
CHANNEL_EDGE = len(CHANNEL) * units.TRUNK_PITCH // 2 + 1500

PLATE_GAP = 1500
WELL_STRIP = 1500
HOLE_MARGIN = CLEARANCE + units.TAP_WIDTH + units.IMPLANT + units.WELL_TAP_CLEARANCE
WELL_PITCH = 2 * HOLE_MARGIN + WELL_STRIP

# Resistor array, left to right: a dummy at each end, then the zero strips and the shift resistors. R_B's generic
# strip sits in the middle, so that the centroids of R_A's seven strips and of R_B's six both fall on it.
RESISTOR_PITCH = 3500
STRIP_SLOT = 2000
RESISTORS = ["dummy", "xa_r1", "xb_r1", "xa_r2", "xb_r2", "xa_r3", "xb_r3", "xb_r6", "xa_r4", "xa_r5", "xa_r6",
             "xb_r4", "xb_r5", "xa_r7", "dummy", "xb_rz1", "xb_rz2", "xa_rz1", "xa_rz2", "xa_rs", "xb_rs"]
RESISTOR_TERMINALS = ["ra", "rb", "da", "db", "pa", "pb", "pca", "pcb"]
LANE_PITCH = 600

# Common-centroid order of p1 and p2 (or c1 and c2) of both cores along a row, repeated to fill it
UPPER_ORDER = ["a1", "a2", "b1", "b2", "b2", "b1", "a2", "a1"]
LOWER_ORDER = ["b2", "b1", "a2", "a1", "a1", "a2", "b1", "b2"]
DIODE_ORDER = ["m1_1", "s1", "m1_2", "s2", "s3", "m1_3", "s4", "m1_4"]

# Tracks of each level, bottom up
TRACKS = {
    "iso": ["vdd", "pa", "pb", "na", "nb", "kick_a", "kick_b", "da", "db", "ea", "eb", "ga", "gb"],
    "nmos": ["vss", "na", "nb", "pca", "pcb", "ha", "hb", "ga", "gb", "ea", "ra", "eb", "rb"],
    "clamp": ["vdd", "pa", "pb"],
    "lower": ["vdd", "q1a", "q2a", "q1b", "q2b", "ga", "gb"],
    "upper": ["vdd", "q1a", "q2a", "q1b", "q2b", "ga", "gb"],
    "cascode_lower": ["vdd", "q1a", "q2a", "q1b", "q2b", "kick_a", "da", "kick_b", "db"],
    "cascode_upper": ["vdd", "q1a", "q2a", "q1b", "q2b", "kick_a", "da", "kick_b", "db"],
}


def members(names, prefix):
    """Instances named prefix or prefix_N, in the order of N."""
    found = [name for name in names if name == prefix or
             name.startswith(prefix + "_") and name[len(prefix) + 1:].isdigit()]
    return sorted(found, key=lambda name: 0 if name == prefix else int(name.rsplit("_", 1)[1]))


def interleaved(order, pools, repeats):
    """Row entries in the order of keys, each key taking the next instance of its pool; core A's gates on top."""
    return [(pools[key].pop(0), "top" if key.startswith("a") else "bottom") for key in order * repeats]


def resolve(schematic, entries, tag):
    """Devices of a row of (instance or "dummy", gate side).

    A dummy takes the size of its nearest device towards the middle of the row.
    """
    named = [None if name == "dummy" else schematic[name] for name, _ in entries]
    devices = []
    for index, (name, gate) in enumerate(entries):
        device = named[index]
        if device is None:
            step = 1 if index < (len(entries) - 1) / 2 else -1
            template = next(other for other in named[index::step] if other)
            rail = RAILS[template.kind]
            device = Device(f"dummy_{tag}_{index}", rail, rail, rail, rail, template.model, template.w, template.l,
                            dummy=True)
        devices.append((device, gate))
    return devices


def span(devices):
    """Width of a row of devices from the first diffusion edge to the last."""
    return sum(2 * units.SD + device.l for device in devices) + (len(devices) - 1) * UNIT_GAP


class Level:
    """Devices on one set of met2 tracks, with their gate runs above and below.

    jog is for a level of isolated p-wells, whose gate runs must stay inside their well: a gate run that does not
    reach its trunk there goes on to it on met4.
    """

    def __init__(self, name, base, jog=False):
        self.name = name
        self.base = base
        self.jog = jog
        self.tracks = {net: units.track_y(base, index) for index, net in enumerate(TRACKS[name])}
        self.placed = []
        self.points = collections.defaultdict(list)

    def put(self, canvas, device, x, gate, align="bottom"):
        """Place one device at x and return the x after it."""
        if device.w > ROW_HEIGHT:
            raise SystemExit(f"{device.name} is wider than a row")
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
        first = len(self.placed)
        for device, gate in resolve(schematic, entries, f"{self.name}_{first}"):
            if not device.dummy:
                del schematic[device.name]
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
    jogs = []
    for side in ("top", "bottom"):
        pads = [(device.gate, unit.gate, device.dummy or device.gate in (device.drain, device.source))
                for unit, device in level.placed if unit.gate_side == side]
        bars = []
        for net in sorted({net for net, _, tied in pads if not tied}):
            bar = units.extent_of([(None, box) for other, box, _ in pads if other == net])
            x = trunks.x[net]
            if level.jog and not bar.x1 - STACK_HALF <= x <= bar.x2 + STACK_HALF:
                bars.append((net, bar, bar.cx, True))
            else:
                bars.append((net, bar.joined(Box(x - STACK_HALF, bar.y1, x + STACK_HALF, bar.y2)), x, False))
        for net, bar, x, jogged in bars:
            others = [box for other, box, _ in pads if other != net] + [box for other, box, _, _ in bars if other != net]
            for box in others:
                if box.x1 < bar.x2 + 300 and bar.x1 - 300 < box.x2:
                    raise SystemExit(f"level {level.name}: the {net} gate run on the {side} meets another net")
            canvas.box("met1", bar)
            if not jogged:
                units.via(canvas, x, bar.cy, "met1", "met3")
                trunks.touch(net, bar.cy)
                continue

            # Leave the well on met4; the met3 pad under the stack is sized for met3's minimum area
            target = trunks.x[net]
            if any(abs(other - x) < JOG_PAD + units.MET3_TRUNK for other in trunks.x.values()):
                raise SystemExit(f"level {level.name}: the {net} gate stack at {x} sits on a trunk")
            for y, low, high, other in jogs:
                if abs(y - bar.cy) < LANE_PITCH and low < max(x, target) + 300 and min(x, target) - 300 < high:
                    raise SystemExit(f"level {level.name}: the {net} jog meets the {other} jog")
            jogs.append((bar.cy, min(x, target), max(x, target), net))
            units.via(canvas, x, bar.cy, "met1", "met4")
            half = JOG_PAD // 2
            canvas.box("met3", Box(x - half, bar.cy - half, x + half, bar.cy + half))
            units.run(canvas, "met4", x, bar.cy, target, bar.cy, JOG_WIDTH)
            units.via(canvas, target, bar.cy, "met3", "met4")
            trunks.touch(net, bar.cy)


def draw_trunks(canvas, trunks, bottom_edge):
    for net, x in trunks.x.items():
        if not trunks.reach[net]:
            raise SystemExit(f"the {net} trunk meets nothing")
        low, high = min(trunks.reach[net]), max(trunks.reach[net])
        if net in PORTS:
            units.run(canvas, "met3", x, bottom_edge + units.MET3_TRUNK // 2, x, high, units.MET3_TRUNK)
            canvas.label("met3", net, x, bottom_edge + 300)
        else:
            units.run(canvas, "met3", x, low, x, high, units.MET3_TRUNK)
            canvas.label("met3", net, x, (low + high) // 2)


# Resistor array

def orient_resistors(resistors):
    """Net at the bottom end and at the top end of each strip, with outside terminals at the bottom where they can be."""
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
            raise SystemExit(f"the resistor strips do not form chains from {', '.join(RESISTOR_TERMINALS)}")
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


def draw_resistors(canvas, elements, slots, middle):
    """Draw each strip centred in its slot and on height middle, and return them by key."""
    strips = {}
    dummy = elements["xa_r1"]
    for key, slot in slots.items():
        if key.startswith("dummy"):
            model, width, length = "res_high_po", nm(float(dummy.params["w"])), nm(float(dummy.params["l"]))
        else:
            element = elements.pop(key)
            model = element.model.removeprefix("sky130_fd_pr__")
            width, length = nm(float(element.params["w"])), nm(float(element.params["l"]))
            if width > STRIP_SLOT or element.nets[2:] not in ([], ["vss"]):
                raise SystemExit(f"{key} is not a strip of at most {STRIP_SLOT} nm over vss")
        x = units.snap(slot + (STRIP_SLOT - width) // 2)
        strips[key] = units.poly_resistor(canvas, model, width, length, x, units.snap(middle - length // 2))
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

    # Place the isolated p-wells at the bottom: each follower under its gate trunk, then outward the start device,
    # m2's cascodes and m5
    iso = Level("iso", 6000, jog=True)
    groups = []
    for core, trunk, step in (("a", "da", -1), ("b", "db", 1)):
        follower = schematic.pop(f"x{core}_f")
        iso.put(canvas, follower, trunks.x[trunk] - units.SD - follower.l // 2, "top")
        side = [iso.placed[-1:]]
        for prefix, gate in ((f"x{core}_g_start", "bottom"), (f"x{core}_k", "top"), (f"x{core}_m5", "top")):
            devices = [schematic.pop(name) for name in members(schematic, prefix)]
            if not devices:
                raise SystemExit(f"no {prefix} in the schematic")
            edge = units.extent_of([(None, unit.bbox) for unit, _ in side[-1]])
            if step < 0:
                x = edge.x1 - WELL_PITCH - units.IMPLANT - span(devices)
            else:
                x = edge.x2 + WELL_PITCH + units.IMPLANT
            first = len(iso.placed)
            for device in devices:
                x = iso.put(canvas, device, x, gate)
            iso.cover(canvas, first)
            side.append(iso.placed[first:])
        groups += side[::step]
    extents = [units.extent_of([(None, unit.bbox) for unit, _ in group]) for group in groups]
    low = min(extent.y1 for extent in extents) - CLEARANCE
    high = max(extent.y2 for extent in extents) + CLEARANCE
    inners = [Box(extent.x1 - CLEARANCE, low, extent.x2 + CLEARANCE, high) for extent in extents]
    block = units.isolated_wells(canvas, inners)
    for group, well_tap in zip(groups, block.well_taps):
        bodies = {device.body for _, device in group}
        if len(bodies) != 1:
            raise SystemExit(f"one isolated p-well holds bodies {sorted(bodies)}")
        iso.points[bodies.pop()] += [well_tap.sides["left"].cx, well_tap.sides["right"].cx]
    iso.points["vdd"] += [block.guard.sides["left"].cx, block.guard.sides["right"].cx]

    # Place the NMOS rows on each side of the channel, each core's bias diodes outside its dummies
    nmos = Level("nmos", units.snap(block.bbox.y2 + 1500 + units.HEAD_POLY))
    m2_a = members(schematic, "xa_m2")
    core_a = [("dummy", "top"), *[(name, "top") for name in m2_a[:len(m2_a) // 2]],
              *[(f"xa_{name}", "bottom") for name in DIODE_ORDER], *[(name, "top") for name in m2_a[len(m2_a) // 2:]],
              ("dummy", "bottom"), ("xa_g_d1", "bottom"), ("xa_g_d2", "bottom")]
    core_b = [("dummy", "bottom"), *[(f"xb_{name}", "bottom") for name in DIODE_ORDER], ("dummy", "top"),
              ("xb_g_d1", "top"), ("xb_g_d2", "top")]
    row_a_width = span([device for device, _ in resolve(schematic, core_a, "width")])
    nmos.row(canvas, schematic, core_a, -CHANNEL_EDGE - row_a_width)
    trunks.x["na"] = -CHANNEL_EDGE - row_a_width - 1500
    first = len(nmos.placed)
    x = nmos.put(canvas, schematic.pop("xb_m2"), CHANNEL_EDGE, "top", align="top")
    x = nmos.row(canvas, schematic, core_b, x)
    nmos.cover(canvas, first)
    trunks.x["nb"] = x + 1000
    x += 3000
    x = nmos.put(canvas, schematic.pop("xa_offn"), x, "bottom")
    x = nmos.put(canvas, schematic.pop("xb_offn"), x + UNIT_GAP, "bottom")
    trunks.x["en_b"] = x + 1000
    nmos_extent = units.extent_of([(None, unit.bbox) for unit, _ in nmos.placed] + [(None, block.bbox)])

    # Lay out the upper band: the n-well under both plates, the resistor array to its left, and a corridor below
    # with one lane for each of the array's terminals
    corridor = nmos_extent.y2 + CLEARANCE + units.TAP_WIDTH
    band = corridor + max(4000, 1400 + len(RESISTOR_TERMINALS) * LANE_PITCH)
    well_inner_bottom = band + units.TAP_WIDTH
    size_a, size_b = ((nm(float(elements[name].params["w"])), nm(float(elements[name].params["l"]))) for name in ("xa_cc", "xb_cc"))
    plate_y = well_inner_bottom + PLATE_GAP
    plate_a = Box(-CHANNEL_EDGE - size_a[0], plate_y, -CHANNEL_EDGE, plate_y + size_a[1])
    plate_b = Box(CHANNEL_EDGE, plate_y, CHANNEL_EDGE + size_b[0], plate_y + size_b[1])
    well_inner = Box(plate_a.x1 - PLATE_GAP, well_inner_bottom, plate_b.x2 + PLATE_GAP, plate_b.y2 + PLATE_GAP)

    # Place the PMOS levels: clamps in the channel, the two rows of sources with the bias units outside their
    # dummies, an n-tap strip, then the two rows of cascodes
    clamp = Level("clamp", units.snap(well_inner.y1 + CLEARANCE + units.HEAD_POLY))
    clamp.put(canvas, schematic.pop("xa_offp"), trunks.x["en"] - 2000, "bottom")
    clamp.put(canvas, schematic.pop("xb_offp"), trunks.x["en"] + 1000, "bottom")
    lower = Level("lower", clamp.base + 3700)
    upper = Level("upper", lower.base + LEVEL_PITCH)
    tap_low = upper.base + ROW_HEIGHT + units.HEAD_POLY + 700
    cascode_lower = Level("cascode_lower", tap_low + units.TAP_WIDTH + 700 + units.HEAD_POLY)
    cascode_upper = Level("cascode_upper", cascode_lower.base + LEVEL_PITCH)
    tap_high = cascode_upper.base + ROW_HEIGHT + units.HEAD_POLY + 700
    if tap_high + units.TAP_WIDTH + CLEARANCE > well_inner.y2:
        raise SystemExit("the PMOS levels do not fit under the plates")
    for group, bias in (("p", "g_p"), ("c", None)):
        pools = {f"{core}{index}": members(schematic, f"x{core}_{group}{index}") for core in "ab" for index in (1, 2)}
        count = len(pools["a1"])
        if count % 4 or any(len(pool) != count for pool in pools.values()):
            raise SystemExit(f"the {group} rows need the same multiple of four units in each group")
        levels = (lower, upper) if bias else (cascode_lower, cascode_upper)
        for level, order, index in zip(levels, (LOWER_ORDER, UPPER_ORDER), (1, 2)):
            entries = interleaved(order, pools, count // 4)
            if bias:
                entries = [(f"xa_{bias}{index}", "top"), ("dummy", "bottom"), *entries, ("dummy", "top"),
                           (f"xb_{bias}{index}", "bottom")]
            else:
                side = "top" if order[0].startswith("b") else "bottom"
                entries = [("dummy", side), *entries, ("dummy", side)]
            width = span([device for device, _ in resolve(schematic, entries, "width")])
            level.row(canvas, schematic, entries, units.snap(-width // 2))
    if schematic:
        raise SystemExit(f"transistors left unplaced: {sorted(schematic)}")

    # Plan the resistor array left of the n-well: a top end that must leave the array comes down a met3 column
    # at its right
    resistors = {name: elements[name] for name in RESISTORS if name != "dummy"}
    ends = orient_resistors(resistors)
    raised = [high for name, (_, high) in sorted(ends.items(), key=lambda item: RESISTORS.index(item[0]))
              if high in RESISTOR_TERMINALS]
    nwell_left = well_inner.x1 - units.TAP_WIDTH - units.NWELL_OVER_TAP
    inner_right = nwell_left - 2000 - units.TAP_WIDTH
    slots_right = inner_right - CLEARANCE - len(raised) * units.TRUNK_PITCH
    columns = {net: slots_right + units.TRUNK_PITCH // 2 + index * units.TRUNK_PITCH for index, net in enumerate(raised)}
    resistor_right = slots_right - STRIP_SLOT - 200
    resistor_left = resistor_right - (len(RESISTORS) - 1) * RESISTOR_PITCH
    slots = {(f"dummy_{index}" if name == "dummy" else name): resistor_left + index * RESISTOR_PITCH
             for index, name in enumerate(RESISTORS)}
    pins = collections.defaultdict(list)
    for key, slot in slots.items():
        low_net, high_net = ends.get(key, ("vss", "vss"))
        pins[low_net, "bottom"].append(key)
        pins[high_net, "top"].append(key)
    plate_nets = {elements[name].nets[0] for name in ("xa_cc", "xb_cc")}
    lanes, lane_counts = {}, {}
    for side in ("bottom", "top"):
        joins = []
        for (net, where), keys in pins.items():
            if where != side or net == "vss":
                continue
            centres = [slots[key] + STRIP_SLOT // 2 for key in keys]
            if len(keys) == 2:
                joins.append((net, min(centres), max(centres)))
            elif net in columns and side == "top":
                joins.append((net, centres[0], columns[net]))
            elif net not in RESISTOR_TERMINALS and net not in plate_nets:
                raise SystemExit(f"resistor end {net} has nowhere to go")
        lanes[side] = assign_lanes(joins)
        lane_counts[side] = max(lanes[side].values(), default=-1) + 1

    # Draw the strips
    longest = max(nm(float(element.params["l"])) for element in resistors.values())
    exit_depth = units.SLOT_HEAD + 200 + 400 + lane_counts["bottom"] * LANE_PITCH + CLEARANCE
    middle = units.snap(band + units.TAP_WIDTH + CLEARANCE + exit_depth + longest // 2)
    strips = draw_resistors(canvas, elements, slots, middle)
    pads_low = min(strip.ends["a"].y1 for strip in strips.values())
    pads_high = max(strip.ends["b"].y2 for strip in strips.values())
    lane_ys = {"bottom": [pads_low - 400 - index * LANE_PITCH for index in range(lane_counts["bottom"])],
               "top": [pads_high + 400 + index * LANE_PITCH for index in range(lane_counts["top"])]}
    exit_y = pads_low - 400 - lane_counts["bottom"] * LANE_PITCH
    resistor_inner = Box(resistor_left - 200 - CLEARANCE, band + units.TAP_WIDTH, inner_right,
                         max(lane_ys["top"], default=pads_high) + CLEARANCE)
    if exit_y - 300 < resistor_inner.y1:
        raise SystemExit("no room below the resistor array for its exits")
    r_ring = units.ring(canvas, "p", resistor_inner)

    # Join the strips in series, one met2 lane a join, and tie the dummies and vss ends to the ring
    exits = {}
    for (net, side), keys in pins.items():
        pads = [strips[key].ends["a" if side == "bottom" else "b"] for key in keys]
        if net == "vss":
            for pad in pads:
                extend_pad(canvas, pad, r_ring.sides[side].cy)
        elif len(pads) == 2:
            y = lane_ys[side][lanes[side][net]]
            for pad in pads:
                extend_pad(canvas, pad, y)
                units.via(canvas, pad.cx, y, "met1", "met2")
            units.run(canvas, "met2", pads[0].cx, y, pads[1].cx, y, units.MET2_TRACK)
        elif net in columns:
            y, x = lane_ys[side][lanes[side][net]], columns[net]
            extend_pad(canvas, pads[0], y)
            units.via(canvas, pads[0].cx, y, "met1", "met2")
            units.run(canvas, "met2", pads[0].cx, y, x, y, units.MET2_TRACK)
            units.via(canvas, x, y, "met2", "met3")
            units.run(canvas, "met3", x, y, x, exit_y, units.MET3_TRUNK)
            units.via(canvas, x, exit_y, "met2", "met3")
            exits[net] = x
        elif net in RESISTOR_TERMINALS:
            extend_pad(canvas, pads[0], exit_y)
            units.via(canvas, pads[0].cx, exit_y, "met1", "met2")
            exits[net] = pads[0].cx
    print("resistor strips: " + ", ".join(f"{key} {ends.get(key, ('vss', 'vss'))}" for key in strips))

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

    # Add n-tap strips above the sources and above the cascodes, to keep every p-diffusion within 15 um of an
    # n-tap (LU.3)
    for strip_y in (tap_low, tap_high):
        units.tap_strip(canvas, "n", Box(well_inner.x1, strip_y, well_inner.x2, strip_y + units.TAP_WIDTH))
    nmos_inner = Box(r_ring.outer.x1 + units.TAP_WIDTH, nmos_extent.y1 - 1500, n_ring.outer.x2 - units.TAP_WIDTH,
                     nmos_extent.y2 + CLEARANCE)
    p_ring = units.ring(canvas, "p", nmos_inner)
    left = p_ring.sides["left"]
    canvas.box("met1", Box(left.x1, p_ring.outer.y2 - 100, left.x2, r_ring.outer.y1 + 100))
    nmos.points["vss"] += [p_ring.sides["left"].cx, p_ring.sides["right"].cx]
    pmos_levels = (clamp, lower, upper, cascode_lower, cascode_upper)
    for level in pmos_levels:
        level.points["vdd"] += [n_ring.sides["left"].cx, n_ring.sides["right"].cx]

    # Wire every level
    for level in (iso, nmos, *pmos_levels):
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

    # Take each top plate on met4 to its zero strips' free end. Core B's strips sit left of core A's and its run
    # is the higher, so the runs never cross.
    runs = []
    for net, height in (("za", plate_a.y1 + 22000), ("zb", plate_a.y2 + 20000)):
        pad = next(strips[keys[0]].ends["a" if side == "bottom" else "b"] for (other, side), keys in pins.items()
                   if other == net)
        column = pad.x2 + 700
        runs.append((column, min(height, pad.cy), max(height, pad.cy), height))
        cap = plates[net]
        units.run(canvas, "met4", cap.top.x1, height, column, height, 1000)
        units.run(canvas, "met4", column, height, column, pad.cy, 1000)
        units.run(canvas, "met4", column, pad.cy, pad.cx, pad.cy, 1000)
        units.via(canvas, pad.cx, pad.cy, "met1", "met4")
        canvas.box("met3", Box(pad.cx - 300, pad.cy - 300, pad.cx + 300, pad.cy + 300))
    (column_a, _, top_a, _), (column_b, _, _, height_b) = runs
    if column_b > column_a - 2000 or top_a > height_b - 2000:
        raise SystemExit("the plate runs of the two cores cross")

    # Draw the trunks down to the bottom edge for the ports, and label the supplies on their rings at the edge
    draw_trunks(canvas, trunks, p_ring.outer.y1)

    # Take vss up from the bottom ring on a short trunk beside vdd's, for the top cell
    vss_x = trunks.x["vdd"] - 2 * units.TRUNK_PITCH
    if any(abs(vss_x - trunks.x[net]) < units.TRUNK_PITCH for net in PORTS if net in trunks):
        raise SystemExit("no free column for the vss stub")
    ring_bottom = p_ring.sides["bottom"]
    units.via(canvas, vss_x, ring_bottom.cy, "met1", "met3")
    units.run(canvas, "met3", vss_x, ring_bottom.y1 + units.MET3_TRUNK // 2, vss_x, ring_bottom.cy + 1000, units.MET3_TRUNK)
    canvas.label("met3", "vss", vss_x, ring_bottom.y1 + 300)
    canvas.label("met1", "vss", 0, p_ring.sides["bottom"].cy)
    canvas.label("met1", "vdd", n_ring.sides["right"].cx, n_ring.sides["right"].cy)
    if missing := [net for net in PORTS + PROBED if net not in trunks and net not in ("vdd", "vss")]:
        raise SystemExit(f"nets with no trunk to label: {missing}")
    print("trunks: " + ", ".join(f"{net} at {x / 1000:g} um" for net, x in sorted(trunks.x.items(), key=lambda item: item[1])))

    units.write_gds(layout, top, OUTPUT, ROOT)


if __name__ == "__main__":
    build()
