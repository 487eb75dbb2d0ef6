# Varsub start-up layout

import collections
import pathlib

import units
from units import Box, nm

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELL = "varsub_startup"
SCHEMATIC = ROOT / "ip" / f"{CELL}.spice"
OUTPUT = ROOT / "build" / "gds" / f"{CELL}.gds"
PORTS = units.subcircuit_ports(SCHEMATIC, CELL)
PROBED = ["s", "kick_n"]
CAPACITOR = "xc_kick"

# Rows, left to right: the NMOS row beside the capacitor, the two long pull-ups below the shared PMOS tracks
# and the rest of the PMOS above them
NMOS_ROW = ["xdn_b", "xdn_a", "xoff", "xreq_n", "xinv_n"]
LOW_ROW = ["xup1", "xup2"]
HIGH_ROW = ["xinv_p", "xkick_a", "xkick_b", "xreq_p", "xup3"]

# Met2 tracks of each band, bottom up
NMOS_TRACKS = ["dn", "en_b", "kick_n", "s", "vss"]
NMOS_GATES = ["nb", "na", "en_b", "s", "en"]
LOW_GATES = ["en_b"]
PMOS_TRACKS = ["up1", "vdd", "up2", "en_b", "kick_n", "kick_a", "kick_b", "s"]
HIGH_GATES = ["en_b", "s", "kick_n", "en"]

# Trunk offsets in um from the first trunk right of the capacitor. The ports keep 2 um between them, and only the
# trunks at zero or more may reach down beside the plate.
TRUNKS = {"vdd": -7, "vss": -5, "kick_a": -3, "kick_b": -1, "kick_n": 0, "en_b": 1, "s": 2, "en": 3, "na": 5,
          "nb": 7}
PORT_PITCH = 2000

UNIT_GAP = 500
CLEARANCE = 1000
BAND_EDGE = 700
PLATE_GAP = 1500
WELL_GAP = 1000
STUB = 290


class Band:
    """Met2 tracks of one band, with the points that each net's track must reach."""

    def __init__(self, nets, first):
        self.y = {net: first + index * units.TRACK_PITCH for index, net in enumerate(nets)}
        self.points = collections.defaultdict(list)

    @property
    def span(self):
        return min(self.y.values()) - BAND_EDGE, max(self.y.values()) + BAND_EDGE


def place_row(canvas, devices, x, y, gate, align, tracks):
    """Place devices from x, on base y or hanging from top y, with strips stretched over their nets' tracks."""
    placed = []
    for device in devices:
        base = y if align == "bottom" else y - device.w
        ys = [tracks.y[net] for net in (device.source, device.drain)]
        unit = units.mos(canvas, device.kind, device.w, device.l, x, base, device.name, gate,
                         reach=(min(ys) - 160, max(ys) + 160))
        placed.append((unit, device))
        x += unit.width + UNIT_GAP

    # Cover the row with one implant, so that no narrow gap is left between units
    diffusion = units.extent_of([(None, Box(unit.x, unit.y, unit.x + unit.width, unit.y + unit.w)) for unit, _ in placed])
    canvas.box("nsdm" if placed[0][0].kind == "nfet" else "psdm", diffusion.grown(units.IMPLANT))
    return placed


def connect_strips(canvas, placed, tracks):
    for unit, device in placed:
        for end, net in (("s", device.source), ("d", device.drain)):
            box, y = unit.strips[end], tracks.y[net]
            units.via(canvas, box.cx, y, "met1", "met2", pads=False)
            tracks.points[net].append(box.cx)


def connect_gates(canvas, placed, gates):
    """Take each gate pad on a met1 stub to its net's track in the gate band."""
    for unit, device in placed:
        pad, y = unit.gate, gates.y[device.gate]
        x = pad.cx
        canvas.box("met1", Box(x - STUB // 2, min(pad.y1, y - 160), x + STUB // 2, max(pad.y2, y + 160)))
        units.via(canvas, x, y, "met1", "met2", pads=False)
        gates.points[device.gate].append(x)


def check_crossings(low, high):
    """Refuse strips of the two PMOS rows that meet in the shared band on different nets."""
    for unit, device in low:
        for end, net in (("s", device.source), ("d", device.drain)):
            box = unit.strips[end]
            for other_unit, other in high:
                for other_end, other_net in (("s", other.source), ("d", other.drain)):
                    near = other_unit.strips[other_end].grown(140)
                    if net != other_net and near.x1 < box.x2 and box.x1 < near.x2 and near.y1 < box.y2 and box.y1 < near.y2:
                        raise SystemExit(f"{device.name} ({net}) meets {other.name} ({other_net}) in the shared band")


def build():
    elements = units.read_subcircuit(SCHEMATIC, CELL)
    schematic = units.transistors(elements)
    layout, top, canvas = units.new_cell(CELL)

    # Check that every transistor has exactly one place
    listed = collections.Counter(NMOS_ROW + LOW_ROW + HIGH_ROW)
    if sorted(listed) != sorted(schematic) or max(listed.values()) > 1:
        raise SystemExit(f"rows {sorted(listed)} do not place the schematic's transistors {sorted(schematic)} once each")
    print(f"placing {len(schematic)} transistors and {CAPACITOR} from {SCHEMATIC.relative_to(ROOT)}")

    # Draw the kick capacitor at the origin
    capacitor = elements[CAPACITOR]
    cap = units.mim_cap(canvas, nm(float(capacitor.params["w"])), nm(float(capacitor.params["l"])), 0, 0)
    top_plate, bottom_plate = capacitor.nets

    # Hang the NMOS row from the height of its tallest unit beside the plate, its tracks across the tall units' tops
    nmos_devices = [schematic[name] for name in NMOS_ROW]
    row_top = max(device.w for device in nmos_devices)
    nmos_tracks = Band(NMOS_TRACKS, row_top - units.TRACK_START - (len(NMOS_TRACKS) - 1) * units.TRACK_PITCH)
    nmos = place_row(canvas, nmos_devices, cap.bottom.x2 + PLATE_GAP, row_top, "top", "top", nmos_tracks)
    pads_top = max(unit.gate.y2 for unit, _ in nmos)
    nmos_gates = Band(NMOS_GATES, pads_top + BAND_EDGE)
    nmos_extent = units.extent_of([(None, unit.bbox) for unit, _ in nmos] + [(None, cap.bottom)])
    nmos_extent = nmos_extent.joined(Box(nmos_extent.x1, nmos_extent.y1, nmos_extent.x2, nmos_gates.span[1]))

    # Stack the PMOS bands: the low row's gate track, the low row, the shared tracks, the high row, its gate tracks
    pmos_inner_bottom = nmos_extent.y2 + CLEARANCE + units.TAP_WIDTH + WELL_GAP + units.NWELL_OVER_TAP + units.TAP_WIDTH
    low_gates = Band(LOW_GATES, pmos_inner_bottom + BAND_EDGE)
    low_devices = [schematic[name] for name in LOW_ROW]
    high_devices = [schematic[name] for name in HIGH_ROW]
    low_top = units.snap(low_gates.span[1] + units.HEAD_POLY + max(device.w for device in low_devices))
    pmos_tracks = Band(PMOS_TRACKS, low_top + BAND_EDGE)
    high_base = pmos_tracks.span[1]
    low = place_row(canvas, low_devices, cap.bottom.x1, low_top, "bottom", "top", pmos_tracks)
    high = place_row(canvas, high_devices, cap.bottom.x1, high_base, "top", "bottom", pmos_tracks)
    check_crossings(low, high)
    high_gates = Band(HIGH_GATES, max(unit.gate.y2 for unit, _ in high) + BAND_EDGE)

    # Draw the rings over one width: p-tap around the NMOS and the plate, n-tap around the PMOS
    pmos_extent = units.extent_of([(None, unit.bbox) for unit, _ in low + high])
    left = min(nmos_extent.x1, pmos_extent.x1) - CLEARANCE
    right = max(nmos_extent.x2, pmos_extent.x2) + CLEARANCE
    p_ring = units.ring(canvas, "p", Box(left, nmos_extent.y1 - CLEARANCE, right, nmos_extent.y2 + CLEARANCE))
    n_ring = units.ring(canvas, "n", Box(left, pmos_inner_bottom, right, high_gates.span[1]))
    top_edge = n_ring.outer.y2 + units.NWELL_OVER_TAP

    # Tie the bottom plate to the ring beside it and take the top plate on met4 to its trunk
    trunk_x = {net: units.snap(cap.bottom.x2 + PLATE_GAP + units.MET3_TRUNK // 2) + offset * 1000
               for net, offset in TRUNKS.items()}
    reach = collections.defaultdict(list)
    if bottom_plate != "vss" or TRUNKS[top_plate] < 0:
        raise SystemExit(f"{CAPACITOR} needs its bottom plate on vss and its top plate's trunk beside it")
    side = p_ring.sides["left"]
    canvas.box("met3", Box(side.cx - 300, cap.bottom.cy - 1000, cap.bottom.x1, cap.bottom.cy + 1000))
    units.via(canvas, side.cx, cap.bottom.cy, "met1", "met3")
    units.run(canvas, "met4", cap.top.x2 - 1000, cap.top.cy, trunk_x[top_plate], cap.top.cy, 1000)
    units.via(canvas, trunk_x[top_plate], cap.top.cy, "met3", "met4")
    reach[top_plate].append(cap.top.cy)

    # Wire the strips and gates to their bands
    connect_strips(canvas, nmos, nmos_tracks)
    connect_strips(canvas, low + high, pmos_tracks)
    connect_gates(canvas, nmos, nmos_gates)
    connect_gates(canvas, low, low_gates)
    connect_gates(canvas, high, high_gates)

    # Draw the tracks out to the rings for the supplies and to the trunks for every other net that leaves its band
    rails = {"vss": (p_ring, ["right"]), "vdd": (n_ring, ["left", "right"])}
    bands = [nmos_tracks, nmos_gates, low_gates, pmos_tracks, high_gates]
    for band in bands:
        for net, xs in band.points.items():
            y = band.y[net]
            if net in rails:
                ring, sides = rails[net]
                for name in sides:
                    xs.append(ring.sides[name].cx)
                    units.via(canvas, xs[-1], y, "met1", "met2", pads=False)
            elif net in trunk_x:
                xs.append(trunk_x[net])
                units.via(canvas, trunk_x[net], y, "met2", "met3", pads=False)
                reach[net].append(y)
            elif sum(net in other.points for other in bands) > 1:
                raise SystemExit(f"{net} leaves its band but has no trunk")
            units.run(canvas, "met2", min(xs), y, max(xs), y, units.MET2_TRACK, units.TRACK_END)

    # Tie the supply trunks to the top sides of their rings
    for net, ring in (("vss", p_ring), ("vdd", n_ring)):
        y = ring.sides["top"].cy
        units.via(canvas, trunk_x[net], y, "met1", "met3")
        reach[net].append(y)

    # Draw the trunks: the ports up to the top edge, which only they cross, and the inner nets labelled mid-way
    for net, x in trunk_x.items():
        if not reach[net]:
            raise SystemExit(f"the {net} trunk meets nothing")
        low_end, high_end = min(reach[net]), max(reach[net])
        if low_end < cap.bottom.y2 + PLATE_GAP and TRUNKS[net] < 0:
            raise SystemExit(f"the {net} trunk would cross the capacitor")
        if net in PORTS:
            units.run(canvas, "met3", x, low_end, x, top_edge - units.MET3_TRUNK // 2, units.MET3_TRUNK)
            canvas.label("met3", net, x, top_edge - 300)
        else:
            units.run(canvas, "met3", x, low_end, x, high_end, units.MET3_TRUNK)
            canvas.label("met3", net, x, (low_end + high_end) // 2)
    ports = sorted((x, net) for net, x in trunk_x.items() if net in PORTS)
    if missing := sorted(set(PORTS + PROBED) - set(trunk_x)):
        raise SystemExit(f"nets with no trunk to label: {missing}")
    if any(right_x - left_x < PORT_PITCH for (left_x, _), (right_x, _) in zip(ports, ports[1:])):
        raise SystemExit("port trunks closer than 2 um")
    print("ports at the top edge: " + ", ".join(f"{net} at {x / 1000:g} um" for x, net in ports))

    units.write_gds(layout, top, OUTPUT, ROOT)


if __name__ == "__main__":
    build()
