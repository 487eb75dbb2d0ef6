# Varsub subtraction mirror layout

import collections
import dataclasses
import pathlib


import units
from units import Box, Device, nm

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELL = "varsub_subtract"
SCHEMATIC = ROOT / "ip" / f"{CELL}.spice"
OUTPUT = ROOT / "build" / "gds" / f"{CELL}.gds"
PORTS = units.subcircuit_ports(SCHEMATIC, CELL)
PROBED = ["ns", "ps"]
RAILS = {"nfet": "vss", "pfet": "vdd"}

UNIT_GAP = 500
ROW_GAP = 1500
RING_CLEARANCE = 1000
WELL_GAP = 1000
BAR_CLEARANCE = 300


def names(prefix, first, last):
    return [f"{prefix}_{index}" for index in range(first, last + 1)]


@dataclasses.dataclass
class Row:
    name: str
    kind: str
    devices: list
    tracks: tuple
    bottom_gates: tuple = ()


# Device rows from the bottom up, with a "dummy" sized as its nearest device
NMOS_ROWS = [
    Row("n_copy", "nfet", ["dummy", *names("xn", 1, 16), "dummy"], ("vss", "ns")),
    Row("n_cascode", "nfet", [*names("xnc", 1, 4), "xbn_d", "xbn_off"], ("vss", "vcn", "ns", "x")),
]
PMOS_ROWS = [
    Row("p_cascode", "pfet", ["dummy", *names("xmc", 1, 8), "xbn_c1", "xbn_c2", *names("xmc", 9, 16), "dummy"],
        ("vdd", "ps", "x", "qbn", "vcn")),
    Row("m_copy", "pfet", ["dummy", *names("xm", 1, 8), "xbn_p1", "xbn_p2", *names("xm", 9, 16), "dummy"],
        ("vdd", "ps", "qbn"), bottom_gates=("xbn_p1", "xbn_p2")),
]


# Gate filter strips under the NMOS rows, left to right, a dummy at each end; each chain of four
# enters and leaves at the top
FILTERS = ["dummy", *(f"xr_n{index}" for index in range(1, 5)), *(f"xr_m{index}" for index in range(1, 5)), "dummy"]
FILTER_PITCH = 2500
FILTER_WIDTH = 350
LANE_PITCH = 600


# Placement

def row_devices(row, schematic):
    found = []
    for at, name in enumerate(row.devices):
        if name != "dummy":
            device = schematic[name]
            if row.kind not in device.model:
                raise SystemExit(f"{name} is a {device.model}, so it can't sit in the {row.kind} row {row.name}")
            found.append(device)
            continue
        nearest = min((other for other, found_name in enumerate(row.devices) if found_name != "dummy"), key=lambda other: abs(other - at))
        model = schematic[row.devices[nearest]]
        rail = RAILS[row.kind]
        found.append(Device(f"dummy_{row.name}_{at}", rail, rail, rail, rail, model.model, model.w, model.l, dummy=True))
    return found


def track_table(row, base):
    return {net: units.track_y(base, index) for index, net in enumerate(row.tracks)}


def needs_reach(device, tracks, base):
    """Whether a strip of the device is too short to meet its net's track."""
    low, high = base + 335, base + device.w - 335
    return not device.dummy and any(not low <= tracks[net] <= high for net in (device.source, device.drain))


def row_extent(row, schematic):
    """Room that a row needs below and above its diffusion base."""
    devices = row_devices(row, schematic)
    tracks = track_table(row, 0)
    bottom = any(device.name in row.bottom_gates or needs_reach(device, tracks, 0) for device in devices)
    return (units.HEAD_POLY if bottom else units.ENDCAP + units.IMPLANT), max(device.w for device in devices) + units.HEAD_POLY


def place_row(canvas, row, schematic, base):
    devices = row_devices(row, schematic)
    widths = [2 * units.SD + device.l for device in devices]
    x = units.snap(-(sum(widths) + UNIT_GAP * (len(widths) - 1)) // 2)
    tracks = track_table(row, base)
    placed = []
    for device, width in zip(devices, widths):
        short = needs_reach(device, tracks, base)
        gate = "bottom" if short or device.name in row.bottom_gates else "top"
        if device.dummy:
            tie = "all"
        else:
            tie = {device.drain: "drain", device.source: "source"}.get(device.gate)
        reach = None
        if short:
            ys = [tracks[net] for net in (device.source, device.drain)]
            reach = (min(ys) - 160, max(ys) + 160)
        unit = units.mos(canvas, row.kind, device.w, device.l, x, base, device.name, gate, tie, reach)
        placed.append((unit, device))
        x += width + UNIT_GAP

    # Cover the row with one implant, so that no narrow gap is left between units
    diffusion = units.extent_of([(None, Box(unit.x, unit.y, unit.x + unit.width, unit.y + unit.w)) for unit, _ in placed])
    canvas.box("nsdm" if row.kind == "nfet" else "psdm", diffusion.grown(units.IMPLANT))
    return placed, tracks


def place_group(canvas, rows, schematic, bottom):
    """Rows stacked upward from bottom: [(row, placed, tracks)] and the group's extent."""
    placed_rows, y = [], bottom
    for row in rows:
        below, above = row_extent(row, schematic)
        base = units.snap(y + below)
        placed, tracks = place_row(canvas, row, schematic, base)
        placed_rows.append((row, placed, tracks))
        y = base + above + ROW_GAP
    extent = units.extent_of([(None, unit.bbox) for _, placed, _ in placed_rows for unit, _ in placed])
    return placed_rows, extent.grown(units.IMPLANT)


# Routing

@dataclasses.dataclass
class Bar:
    """A met1 gate run along one side of a row, free to stretch between low and high."""
    net: str
    row: str
    side: str
    box: Box
    low: int = -10**9
    high: int = 10**9


def gate_bars(row, placed):
    bars, pads = {}, collections.defaultdict(list)
    for unit, device in placed:
        tied = device.dummy or device.gate in (device.drain, device.source)
        pads[unit.gate_side].append((device.gate, unit.gate, tied))
        if tied:
            continue
        key = (device.gate, unit.gate_side)
        if key in bars:
            bars[key].box = bars[key].box.joined(unit.gate)
        else:
            bars[key] = Bar(device.gate, row.name, unit.gate_side, unit.gate)

    # Bound each run by the other gate pads on its side
    for bar in bars.values():
        for net, pad, tied in pads[bar.side]:
            if net == bar.net and not tied:
                continue
            if pad.x2 <= bar.box.x1:
                bar.low = max(bar.low, pad.x2 + BAR_CLEARANCE)
            elif pad.x1 >= bar.box.x2:
                bar.high = min(bar.high, pad.x1 - BAR_CLEARANCE)
            else:
                raise SystemExit(f"row {row.name}: the {bar.net} gate run crosses a {net} gate")
    return list(bars.values())


def choose_trunks(intervals):
    """x of each net's trunk on the trunk grid, narrowest interval first, nearest its middle."""
    chosen = {}
    for net, (low, high) in sorted(intervals.items(), key=lambda item: item[1][1] - item[1][0]):
        pitch = units.TRUNK_PITCH
        candidates = range(-(-(low + 250) // pitch) * pitch, high - 250 + 1, pitch)
        free = [x for x in candidates if all(abs(x - other) >= pitch for other in chosen.values())]
        if not free:
            raise SystemExit(f"no trunk column left for {net} between {low} and {high} nm")
        chosen[net] = min(free, key=lambda x: abs(x - (low + high) // 2))
    return chosen


def filter_ends(elements):
    """Net at the bottom and the top end of each filter strip, so that both ends of a chain are at the top."""
    ends, position = {}, {}
    for name in FILTERS:
        if name == "dummy":
            continue
        element = elements[name]
        if element.nets[2:] != ["vss"] or nm(float(element.params["w"])) != FILTER_WIDTH:
            raise SystemExit(f"{name} is not a {FILTER_WIDTH} nm strip over vss")
        chain = name.rstrip("0123456789")
        index = position[chain] = position.get(chain, -1) + 1
        first, second = element.nets[:2]
        ends[name] = (second, first) if index % 2 == 0 else (first, second)
    return ends


def draw_filters(canvas, elements, bottom):
    """Draw the filter strips from height bottom: their pads by net and side, the dummies' pads and the extent."""
    ends = filter_ends(elements)
    length = max(nm(float(elements[name].params["l"])) for name in ends)
    left = units.snap(-(len(FILTERS) - 1) * FILTER_PITCH // 2)
    y = units.snap(bottom + units.SLOT_HEAD + 400)
    pins, dummies, shapes = collections.defaultdict(list), [], []
    for position, name in enumerate(FILTERS):
        x = left + position * FILTER_PITCH
        if name == "dummy":
            strip = units.poly_resistor(canvas, "res_high_po", FILTER_WIDTH, length, x, y)
            dummies.append((position, strip))
        else:
            strip = units.poly_resistor(canvas, "res_high_po", FILTER_WIDTH, nm(float(elements[name].params["l"])), x, y)
            low_net, high_net = ends[name]
            pins[low_net, "bottom"].append(strip.ends["a"])
            pins[high_net, "top"].append(strip.ends["b"])
        shapes.append((None, strip.bbox))
    return pins, dummies, units.extent_of(shapes)


def build():
    elements = units.read_subcircuit(SCHEMATIC, CELL)
    schematic = units.transistors(elements)
    layout, top, canvas = units.new_cell(CELL)

    # Check that every transistor of the schematic has exactly one place in the rows
    listed = collections.Counter(name for row in NMOS_ROWS + PMOS_ROWS for name in row.devices if name != "dummy")
    if twice := sorted(name for name, count in listed.items() if count > 1):
        raise SystemExit(f"placed more than once: {twice}")
    if unplaced := sorted(set(schematic) - set(listed)):
        raise SystemExit(f"transistors with no place in the rows: {unplaced}")
    if unknown := sorted(set(listed) - set(schematic)):
        raise SystemExit(f"placed but not in the schematic: {unknown}")

    # Place the NMOS rows inside a p-tap ring and the PMOS rows above, inside an n-tap ring
    count = sum(len(row.devices) for row in NMOS_ROWS + PMOS_ROWS)
    print(f"placing {count} units from {SCHEMATIC.relative_to(ROOT)}")

    # Draw the filter strips at the bottom, joined in chains by met1 at their ends, with a lane for each chain end above
    pins, dummies, filter_extent = draw_filters(canvas, elements, 0)
    terminals = {}
    for (net, side), pads in pins.items():
        if len(pads) == 2:
            pads.sort(key=lambda pad: pad.x1)
            if pads[1].x1 - pads[0].x2 > FILTER_PITCH:
                raise SystemExit(f"the {net} join spans more than one strip")
            canvas.box("met1", pads[0].joined(pads[1]))
        elif side == "top":
            terminals[net] = pads[0]
        else:
            raise SystemExit(f"filter end {net} is at the bottom")
    lane_y = {net: units.snap(filter_extent.y2 + 500 + index * LANE_PITCH)
              for index, net in enumerate(sorted(terminals, key=lambda net: terminals[net].x1))}
    lanes_top = max(lane_y.values()) + LANE_PITCH
    print("filter chain ends: " + ", ".join(f"{net} on the lane at {y / 1000:g} um" for net, y in lane_y.items()))

    tap_bottom = lanes_top + 200
    nmos, nmos_extent = place_group(canvas, NMOS_ROWS, schematic, tap_bottom + units.TAP_WIDTH + RING_CLEARANCE)
    p_ring = units.ring(canvas, "p", nmos_extent.joined(filter_extent).grown(RING_CLEARANCE))

    # Cross the ring with a tap strip between the lanes and the NMOS rows, which keeps every n-diffusion near a tap
    units.tap_strip(canvas, "p", Box(p_ring.inner.x1, tap_bottom, p_ring.inner.x2, tap_bottom + units.TAP_WIDTH))

    # Tie the dummy strips to the ring beside them
    for position, strip in dummies:
        side = p_ring.sides["left" if position == 0 else "right"]
        for pad in strip.ends.values():
            canvas.box("met1", Box(min(pad.x1, side.x1), pad.y1, max(pad.x2, side.x2), pad.y2))
    pmos_bottom = p_ring.outer.y2 + WELL_GAP + units.NWELL_OVER_TAP + units.TAP_WIDTH + RING_CLEARANCE
    pmos, pmos_extent = place_group(canvas, PMOS_ROWS, schematic, pmos_bottom)
    n_ring = units.ring(canvas, "n", pmos_extent.grown(RING_CLEARANCE))
    rings = {"vss": p_ring, "vdd": n_ring}
    top_edge = n_ring.outer.y2 + units.NWELL_OVER_TAP

    # Collect the strip contacts on each row's tracks and the gate runs
    strips, bars = [], []
    for row, placed, tracks in nmos + pmos:
        for unit, device in placed:
            for end, net in (("s", device.source), ("d", device.drain)):
                box = unit.strips[end]
                if net not in tracks:
                    raise SystemExit(f"row {row.name} has no track for {net} ({device.name})")
                if not box.y1 + 160 <= tracks[net] <= box.y2 - 160:
                    raise SystemExit(f"{device.name}: the {net} track misses its strip")
                strips.append((row.name, net, box.cx, tracks[net]))
        bars += gate_bars(row, placed)

    # Give a met3 trunk to every port and to every net that leaves its row
    rows_of = collections.defaultdict(set)
    for row_name, net, _, _ in strips:
        rows_of[net].add(row_name)
    for bar in bars:
        rows_of[bar.net].add(bar.row)
    for net in terminals:
        rows_of[net].add("filters")
    # A port that reaches no device still gets its pin, on a short trunk at the top edge
    unused = [port for port in PORTS if port not in rows_of]
    if unused:
        print("ports with no device, pin only: " + ", ".join(unused))
    low = max(p_ring.inner.x1, n_ring.inner.x1) + 500
    high = min(p_ring.inner.x2, n_ring.inner.x2) - 500
    intervals = {}
    for net in sorted(rows_of):
        if net not in rings and (len(rows_of[net]) > 1 or net in PORTS):
            runs = [bar for bar in bars if bar.net == net]
            intervals[net] = (max([low] + [bar.low for bar in runs]), min([high] + [bar.high for bar in runs]))
    for net in unused:
        intervals[net] = (low, high)
    trunks = choose_trunks(intervals)
    print("trunks: " + ", ".join(f"{net} at {x / 1000:g} um" for net, x in sorted(trunks.items(), key=lambda item: item[1])))

    # Draw the met2 tracks with their vias to the strips, the rings and the trunks
    spans = collections.defaultdict(list)
    for row_name, net, x, y in strips:
        units.via(canvas, x, y, "met1", "met2", pads=False)
        spans[row_name, net, y].append(x)
    reach = collections.defaultdict(list)
    for (row_name, net, y), xs in spans.items():
        if net in rings:
            for side in ("left", "right"):
                xs.append(rings[net].sides[side].cx)
                units.via(canvas, xs[-1], y, "met1", "met2", pads=False)
        if net in trunks:
            xs.append(trunks[net])
            units.via(canvas, trunks[net], y, "met2", "met3", pads=False)
            reach[net].append(y)
        units.run(canvas, "met2", min(xs), y, max(xs), y, units.MET2_TRACK, units.TRACK_END)

    # Take each chain end up its lane to its trunk
    for net, pad in terminals.items():
        y = lane_y[net]
        canvas.box("met1", Box(pad.cx - 150, pad.y1, pad.cx + 150, y + 160))
        units.via(canvas, pad.cx, y, "met1", "met2")
        units.run(canvas, "met2", pad.cx, y, trunks[net], y, units.MET2_TRACK)
        units.via(canvas, trunks[net], y, "met2", "met3")
        reach[net].append(y)

    # Draw the gate runs with their stacks up to the trunks
    for bar in bars:
        if bar.net not in trunks:
            raise SystemExit(f"the {bar.net} gate run in {bar.row} has no trunk")
        x = trunks[bar.net]
        box = bar.box.joined(Box(x - 250, bar.box.y1, x + 250, bar.box.y2))
        canvas.box("met1", box)
        units.via(canvas, x, box.cy, "met1", "met3")
        reach[bar.net].append(box.cy)

    # Give each unused port a stub from the n-tap ring's top side to the top edge
    for net in unused:
        reach[net].append(n_ring.sides["top"].y1)

    # Draw the trunks, taking each port to the top edge
    for net, x in trunks.items():
        low, high = min(reach[net]), max(reach[net])
        if net in PORTS:
            units.run(canvas, "met3", x, low, x, top_edge - units.MET3_TRUNK // 2, units.MET3_TRUNK)
            canvas.label("met3", net, x, top_edge - 300)
        else:
            units.run(canvas, "met3", x, low, x, high, units.MET3_TRUNK)
            canvas.label("met3", net, x, (low + high) // 2)
    if unlabelled := [net for net in PROBED if net not in trunks]:
        raise SystemExit(f"probed nets with no trunk to label: {unlabelled}")

    # Label the supplies on their rings
    canvas.label("met1", "vss", 0, p_ring.sides["bottom"].cy)
    canvas.label("met1", "vdd", 0, n_ring.sides["top"].cy)

    # Take both supplies to the top edge on trunks at the left, for the top cell
    for net, side, x in (("vdd", n_ring.sides["top"], n_ring.inner.x1 + 2000),
                         ("vss", p_ring.sides["top"], p_ring.inner.x1 + 4000)):
        if any(abs(x - other) < 2 * units.TRUNK_PITCH for other in trunks.values()):
            raise SystemExit(f"the {net} trunk meets another trunk")
        units.via(canvas, x, side.cy, "met1", "met3")
        units.run(canvas, "met3", x, side.cy, x, top_edge - units.MET3_TRUNK // 2, units.MET3_TRUNK)
        canvas.label("met3", net, x, top_edge - 300)

    units.write_gds(layout, top, OUTPUT, ROOT)


if __name__ == "__main__":
    build()
