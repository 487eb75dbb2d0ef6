# Varsub top cell layout

import collections
import dataclasses
import pathlib

import klayout.db as db

import units
from units import Box

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELL = "varsub"
SCHEMATIC = ROOT / "ip" / f"{CELL}.spice"
OUTPUT = ROOT / "build" / "gds" / f"{CELL}.gds"
PORTS = units.subcircuit_ports(SCHEMATIC, CELL)
SUPPLIES = ("VDD", "VSS")

# The cores sit above the channel with their ports on their bottom edge. The other three sit below it, ports on
# their top edges, left to right, with the subtraction under the middle of the cores so that N and M span the
# channel only.
ABOVE = "xcores"
BELOW = ["xoutput", "xsubtract", "xstartup"]
CENTRED = "xsubtract"

# The output block is mirrored, so that iout is its leftmost port and IOUT runs to the left edge over no other stub.
# Crossing the output's own stubs gave IOUT 2 fF to EN and VDD, which set the rejection at 100 MHz.
MIRRORED = {"xoutput"}
QUIET = ["IOUT"]

CELL_GAP = 5000
EDGE_CLEARANCE = 1500
SUPPLY_WIDTH = 1000
SPACE = 300
STUB_PITCH = units.TRUNK_PITCH
PIN_DEPTH = 2000
NUDGE = 500
MAX_NUDGE = 6000

# Track order from the cores down: the PMOS gates beside VDD and the NMOS gates beside VSS, so that each couples
# to the rail its devices are tied to. IOUT is a cascode's drain, so any capacitance from VDD to it is output
# current: it runs between nb and VSS, away from VDD.
TRACK_ORDER = ["EN", "VDD", "pa", "pb", "pcb", "kick_a", "kick_b", "en_b", "x", "na", "nb", "IOUT", "VSS"]


@dataclasses.dataclass
class Stub:
    cell: str
    net: str
    x: int
    y: int
    above: bool


def read_cells():
    """The four leaf layouts in one layout, by instance name."""
    layout = db.Layout()
    layout.dbu = 0.001
    instances = units.read_subcircuit(SCHEMATIC, CELL)
    cells = {}
    for name, element in instances.items():
        path = ROOT / "build" / "gds" / f"{element.model}.gds"
        if not path.exists():
            raise SystemExit(f"{path.relative_to(ROOT)} is missing: draw {element.model} first")
        layout.read(str(path))
        cell = layout.cell(element.model)
        if cell is None:
            raise SystemExit(f"{path.relative_to(ROOT)} holds no cell {element.model}")
        cells[name] = cell
    return layout, instances, cells


def orientation(name):
    return db.Trans(db.Trans.M90 if name in MIRRORED else db.Trans.R0)


def edge_ports(cell, ports, edge):
    """x and y of each port's met3 label within 0.6 um of the cell's top or bottom edge."""
    box = cell.bbox()
    layer = cell.layout().find_layer(*units.TEXT["met3"])
    found = {}
    if layer is not None:
        for shape in cell.shapes(layer).each():
            if not shape.is_text() or shape.text.string not in ports:
                continue
            x, y = shape.text.x, shape.text.y
            if abs(y - (box.top if edge == "top" else box.bottom)) <= 600:
                found[shape.text.string] = (x, y)
    if missing := [port for port in ports if port not in found]:
        raise SystemExit(f"{cell.name}: no met3 label at its {edge} edge for {', '.join(missing)}")
    return found


def clashes(upper, lower, dx):
    """Pairs of a stub from above and one from below, dx along, that must break the preferred track order."""
    rank = {net: index for index, net in enumerate(TRACK_ORDER)}
    return sum(1 for net_above, x_above in upper for net_below, x_below, _ in lower
               if net_above != net_below and abs(x_above - x_below - dx) < STUB_PITCH
               and rank.get(net_above, len(rank)) > rank.get(net_below, len(rank)))


def order_tracks(stubs):
    """Track order from the top of the channel, so that no stub from above crosses one from below."""
    nets = list(dict.fromkeys([net for net in TRACK_ORDER if net in {stub.net for stub in stubs}] +
                              sorted({stub.net for stub in stubs})))
    below_of = collections.defaultdict(set)
    for upper in (stub for stub in stubs if stub.above):
        for lower in (stub for stub in stubs if not stub.above):
            if upper.net != lower.net and abs(upper.x - lower.x) < STUB_PITCH:
                below_of[upper.net].add(lower.net)

    # Keep the preferred order where the stubs allow it
    order = []
    while nets:
        free = next((net for net in nets if not any(net in below_of[other] for other in nets if other != net)), None)
        if free is None:
            raise SystemExit(f"the stubs of {', '.join(nets)} cross in every track order")
        order.append(free)
        nets.remove(free)
    return order


def build():
    layout, instances, cells = read_cells()
    top = layout.create_cell(CELL)
    canvas = units.Canvas(top)

    # Read each leaf's ports and map them to the top cell's nets
    stubs_of = {}
    for name, element in instances.items():
        ports = units.subcircuit_ports(ROOT / "ip" / f"{element.model}.spice", element.model)
        if len(ports) != len(element.nets):
            raise SystemExit(f"{name} has {len(element.nets)} nets for the {len(ports)} ports of {element.model}")
        edge = "bottom" if name == ABOVE else "top"
        positions = edge_ports(cells[name], ports, edge)
        flip = -1 if name in MIRRORED else 1
        stubs_of[name] = [(net, flip * positions[port][0], positions[port][1]) for port, net in zip(ports, element.nets)]
    boxes = {name: cell.bbox().transformed(orientation(name)) for name, cell in cells.items()}

    # Place the subtraction under the middle of the cores' ports and the other two beside it, each nudged
    # outwards until its stubs clear the cores' stubs in the preferred track order
    above = cells[ABOVE].bbox()
    upper = [(net, x) for net, x, _ in stubs_of[ABOVE]]
    centre = sum(x for _, x in upper) // len(upper)
    middle = boxes[CENTRED]
    start = units.snap(centre - middle.center().x) // NUDGE * NUDGE
    centred = min((start + step for step in range(-MAX_NUDGE, MAX_NUDGE + 1, NUDGE)),
                  key=lambda dx: (clashes(upper, stubs_of[CENTRED], dx), abs(dx - start)))
    offsets = {ABOVE: (0, 0), CENTRED: (centred, 0)}
    at = BELOW.index(CENTRED)
    left = centred + middle.left
    for name in reversed(BELOW[:at]):
        box = boxes[name]
        first = left - CELL_GAP - box.right
        dx = min((first - step for step in range(0, MAX_NUDGE + 1, NUDGE)),
                 key=lambda dx: (clashes(upper, stubs_of[name], dx), first - dx))
        offsets[name] = (dx, 0)
        left = dx + box.left
    right = centred + middle.right
    for name in BELOW[at + 1:]:
        box = boxes[name]
        first = right + CELL_GAP - box.left
        dx = min((first + step for step in range(0, MAX_NUDGE + 1, NUDGE)),
                 key=lambda dx: (clashes(upper, stubs_of[name], dx), dx - first))
        offsets[name] = (dx, 0)
        right = dx + box.right
    for name in BELOW:
        print(f"{name}: {clashes(upper, stubs_of[name], offsets[name][0])} stubs out of the preferred track order")

    # Collect the stubs into the channel, those from below still at their cells' own heights
    stubs = []
    for name, entries in stubs_of.items():
        stubs += [Stub(name, net, x + offsets[name][0], y, name == ABOVE) for net, x, y in entries]

    # Stack the tracks down from the cores
    order = order_tracks(stubs)
    widths = {net: SUPPLY_WIDTH if net in SUPPLIES else units.MET2_TRACK for net in order}
    track_y, y = {}, above.bottom - EDGE_CLEARANCE
    for net in order:
        track_y[net] = y - widths[net] // 2
        y -= widths[net] + SPACE
    channel_bottom = units.snap(y + SPACE - EDGE_CLEARANCE)
    print("tracks from the top: " + ", ".join(order))

    # Drop the lower cells so that their top edges meet the channel's bottom, and place all four
    for name in BELOW:
        offsets[name] = (offsets[name][0], channel_bottom - boxes[name].top)
    placed = {}
    for name, (dx, dy) in offsets.items():
        top.insert(db.CellInstArray(cells[name].cell_index(), db.Trans(dx, dy) * orientation(name)))
        placed[name] = boxes[name].moved(dx, dy)
    for stub in stubs:
        stub.y += offsets[stub.cell][1]

    # Check that the stubs from above and below clear each other
    for upper in (stub for stub in stubs if stub.above):
        for lower in (stub for stub in stubs if not stub.above):
            if upper.net != lower.net and abs(upper.x - lower.x) < STUB_PITCH and track_y[upper.net] <= track_y[lower.net]:
                raise SystemExit(f"the {upper.net} stub at {upper.x / 1000:g} um crosses the {lower.net} stub")

    # Check that no stub of another net crosses a quiet track, which would couple into it
    for net in QUIET:
        reach = (min(stub.x for stub in stubs if stub.net == net), max(stub.x for stub in stubs if stub.net == net))
        if net in PORTS:
            reach = (min(box.left for box in placed.values()), reach[1])
        for stub in stubs:
            low, high = sorted((stub.y, track_y[stub.net]))
            if stub.net != net and reach[0] - STUB_PITCH < stub.x < reach[1] + STUB_PITCH and low <= track_y[net] <= high:
                raise SystemExit(f"the {stub.net} stub at {stub.x / 1000:g} um crosses the quiet {net} track")

    # Draw each stub on met3 from its port to its track, with its via
    for stub in stubs:
        y = track_y[stub.net]
        units.run(canvas, "met3", stub.x, stub.y, stub.x, y, units.MET3_TRUNK)
        units.via(canvas, stub.x, y, "met2", "met3")

    # Draw the tracks, the pins at the left edge
    macro = placed[ABOVE]
    for box in placed.values():
        macro = macro + box
    pins = [net for net in order if net in PORTS]
    if missing := [port for port in PORTS if port not in pins]:
        raise SystemExit(f"no track for the pins {', '.join(missing)}")
    for net in order:
        xs = [stub.x for stub in stubs if stub.net == net]
        low = macro.left if net in PORTS else min(xs)
        extend = 0 if net in PORTS else units.TRACK_END
        box = units.run(canvas, "met2", low, track_y[net], max(xs), track_y[net], widths[net], extend)
        if net in PORTS:
            canvas.box("met2", Box(macro.left, box.y1, macro.left + PIN_DEPTH, box.y2))
            canvas.label("met2", net, macro.left + PIN_DEPTH // 2, track_y[net])
        else:
            canvas.label("met2", net, (min(xs) + max(xs)) // 2, track_y[net])
    for name, box in placed.items():
        print(f"{name} ({instances[name].model}) at {box.left / 1000:g}, {box.bottom / 1000:g} um, "
              f"{box.width() / 1000:g} x {box.height() / 1000:g} um")

    units.write_gds(layout, top, OUTPUT, ROOT)


if __name__ == "__main__":
    build()
