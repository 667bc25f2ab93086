# ---------------------------------------------------------------------------
# clock_generator.py   Layout of the non-overlapping clock generator
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass

from finsizer.errors import FinsizerError
from finsizer.layout.drawing import (EDGE, GRID, LATCHUP, MARGIN, NWELL_OVER, SIDE_SPACE, STAGGER, TAP,
                                     TRACK_SPACE, Band, Canvas, Device, Unit, band, box, check_latchup, covers,
                                     footprint, ladder, number, place_row, read_cell, row_width, snap, snapped,
                                     trunk_joins, whole, wire_row)
from finsizer.layout.fc_ota import FIELD_GAP, REGION_SPACE, WIDTH_STEP, split
from finsizer.sizing.clock_generator import OUTPUTS, PORTS, devices_of, gates
from finsizer.sizing.common import NMOS, PMOS

NAME     = "clock_generator"
SUPPLIES = ("vss", "vdd")
INPUTS   = ("clk", "d")
PHASES   = tuple(OUTPUTS)
DRIVEN   = tuple(net for phase in PHASES for net in OUTPUTS[phase])

# region: model, tap kind, tap net, n-well (bottom up)
REGIONS = (
    ("substrate", NMOS, "p", "vss", False),
    ("well",      PMOS, "n", "vdd", True),
)

# nets with wide tracks over the drivers, and the two places of a row's tracks
WIDE    = SUPPLIES + DRIVEN
CHANNEL = "channel"
GATE    = "gate"

# ---------------------------------------------------------------------------
# Placement (nm)
# ---------------------------------------------------------------------------

UNIT_FINGERS  = 24       # largest unit of a device
WIDEST        = 1500     # widest track over a diffusion
WIDE_LEAST    = 1000     # output and rail tracks over the drivers
ASPECT        = 1.5      # longer side of the cell over the shorter

# met3 trunks
LOGIC_TRUNK   = 600
INPUT_TRUNK   = 1000
OUTPUT_TRUNK  = 2000
RAIL          = 4000
TRUNK_SPACE   = 400


# ---------------------------------------------------------------------------
# Sizing
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Plan:
    devices: dict        # name: Device
    nets:    dict        # name: (source, drain, gate)
    gates:   dict        # gate: (kind, output, inputs), in signal order
    units:   dict        # name: [fingers, ...]
    wanted:  dict        # generator cells: {cell: (model, settings, where)}


def member(path, entry, key, where):
    if not isinstance(entry, dict) or key not in entry:
        raise FinsizerError(f"{path}: {where}.{key} is missing")
    return entry[key]


def gate_list(path, entry):
    """The gates of the sizing result, checked against the sizing module's own list."""
    listed = member(path, entry, "gates", NAME)
    if not isinstance(listed, dict) or not listed:
        raise FinsizerError(f"{path}: {NAME}.gates is {listed!r}, not a list of gates")
    found = {}
    for gate, item in listed.items():
        where = f"{NAME}.gates.{gate}"
        kind, output, inputs = (member(path, item, key, where) for key in ("kind", "output", "inputs"))
        if not isinstance(inputs, list):
            raise FinsizerError(f"{path}: {where}.inputs is {inputs!r}, not a list of nets")
        found[gate] = (kind, output, tuple(inputs))

    stages = whole(path, f"{NAME}.delay_stages", member(path, entry, "delay_stages", NAME))
    pairs = member(path, entry, "feedback_pairs", NAME)
    if isinstance(pairs, bool) or not isinstance(pairs, int) or pairs < 0:
        raise FinsizerError(f"{path}: {NAME}.feedback_pairs is {pairs!r}, not a whole number")

    # The sizing result holds no count of the clk pairs on x2. They are counted from their gates instead.
    skew = sum(gate.startswith("W_") for gate in found) // 2
    expected = gates(stages, pairs, skew)
    for gate in list(expected) + [gate for gate in found if gate not in expected]:
        if found.get(gate) != expected.get(gate):
            raise FinsizerError(f"{path}: {NAME}.gates.{gate} is {found.get(gate)!r}, where the generator of "
                                f"{stages} delay stages, {pairs} feedback pairs and {skew} clk pairs has "
                                f"{expected.get(gate)!r}")
    return found


def device_of(path, name, found, model, drain, gate, source, body):
    """One device of the sizing result, checked against its gate, as drawn."""
    where = f"{NAME}.devices.{name}"
    if not isinstance(found, dict):
        raise FinsizerError(f"{path}: {where} is missing")
    terminals = {"model": model, "d": drain, "g": gate, "s": source, "b": body}
    for key, value in terminals.items():
        if member(path, found, key, where) != value:
            raise FinsizerError(f"{path}: {where}.{key} is {found[key]!r}, where its gate makes it {value!r}")
    if member(path, found, "count", where) != 1:
        raise FinsizerError(f"{path}: {where}.count is {found['count']!r}; each gate's device is one instance")

    width = number(path, f"{where}.w", member(path, found, "w", where), 0.15)
    length = number(path, f"{where}.l", member(path, found, "l", where), 0.15)
    fingers = whole(path, f"{where}.nf", member(path, found, "nf", where))
    finger = snapped(path, f"{where}.w / nf", width / fingers)
    if "finger" in found:
        listed = snapped(path, f"{where}.finger", number(path, f"{where}.finger", found["finger"], 0.15))
        if listed != finger:
            raise FinsizerError(f"{path}: {where}.finger is {found['finger']!r} um, but w / nf is "
                                f"{width / fingers:g} um")
    length = snapped(path, f"{where}.l", length)
    if length < STAGGER:
        raise FinsizerError(f"{path}: {where}.l is {length / 1000:g} um; below {STAGGER / 1000:g} um the gate "
                            f"contacts alternate sides, which the rows do not wire")
    return Device(model, finger, length, fingers)


def plan(path, data):
    """The devices of every gate, checked against the gate list, and the units they are drawn in."""
    entry = data["cells"].get(NAME)
    if entry is None:
        raise FinsizerError(f"{path}: cell {NAME} is not in the sizing result")
    ports = member(path, entry, "ports", NAME)
    if list(ports) != list(PORTS):
        raise FinsizerError(f"{path}: {NAME}.ports is {ports!r}, the layout draws {list(PORTS)!r}")
    listed = gate_list(path, entry)

    given = member(path, entry, "devices", NAME)
    devices, nets = {}, {}
    for gate, (kind, output, inputs) in listed.items():
        for name, (model, drain, gate_net, source, body) in devices_of(gate, kind, output, inputs).items():
            devices[name] = device_of(path, name, given.get(name), model, drain, gate_net, source, body)
            nets[name] = (source, drain, gate_net)
    for name in given:
        if name not in devices:
            raise FinsizerError(f"{path}: {NAME}.devices.{name} belongs to no gate of {NAME}.gates")

    units, wanted = {}, {}
    for name, device in devices.items():
        units[name] = split(device.fingers, math.ceil(device.fingers / UNIT_FINGERS))
        for fingers in units[name]:
            wanted.setdefault(device.cell(fingers), (device.model, device.settings(fingers),
                                                     f"{path}: {NAME}.devices.{name}"))
    return Plan(devices, nets, listed, units, wanted)


# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------

@dataclass
class Row:
    units:   list        # [Unit, ...] left to right
    driver:  bool        # the drivers of one phase, against the right side of the ring
    x:       int         # content left of the first unit
    uses:    dict        # (net, place): (left, right) of its strips or gate contacts
    reaches: dict = None # (net, place): (left, right) of its track, out to its trunk
    shape:   Band = None


def groups_of(plan, model):
    """Units of one model by gate: {phase: [units]} of the drivers and [(finger, units)] of the logic."""
    drivers = {phase: [] for phase in PHASES}
    logic = []
    for gate, (kind, output, inputs) in plan.gates.items():
        units = []
        for name in devices_of(gate, kind, output, inputs):
            device = plan.devices[name]
            if device.model == model:
                source, drain, gate_net = plan.nets[name]
                units += [Unit(name, device.cell(fingers), fingers, source, drain, gate_net)
                          for fingers in plan.units[name]]
        phase = next((phase for phase in PHASES if output in OUTPUTS[phase]), None)
        if phase is not None:
            drivers[phase] += units
        elif units:
            logic.append((plan.devices[units[0].device].finger, units))
    return drivers, logic


def packed(prints, groups, width):
    """Groups of units in rows no wider than width, each group whole where it fits in a row."""
    def fits(units):
        return row_width(prints, [unit.cell for unit in units]) <= width

    rows = [[]]
    for units in groups:
        if rows[-1] and not fits(rows[-1] + units):
            rows.append([])
        for unit in units:
            if rows[-1] and not fits(rows[-1] + [unit]):
                rows.append([])
            rows[-1].append(unit)
    return [row for row in rows if row]


def uses_of(prints, units, x):
    """x spans of the strips of each channel net and the gate contacts of each gate net of a row from x."""
    found = {}

    def reach(key, left, right):
        known = found.get(key, (left, right))
        found[key] = (min(known[0], left), max(known[1], right))

    for unit in units:
        item = prints[unit.cell]
        dx = x - item.content.left
        for index, strip in enumerate(item.strips):
            middle = strip.center().x + dx
            reach((unit.drain if index % 2 else unit.source, CHANNEL), middle - EDGE, middle + EDGE)
        # the gate block may grow by a grid step or two for its via
        reach((unit.gate, GATE), min(pad.left for pad in item.above) + dx - EDGE - 2 * GRID,
              max(pad.right for pad in item.above) + dx + EDGE + 2 * GRID)
        x = item.content.right + dx + SIDE_SPACE
    return found


def region_rows(prints, sides, inner):
    """Rows of both regions, bottom up, mirrored about their boundary with the phases in order away from it."""
    width = inner - 2 * MARGIN
    regions = []
    for index, (drivers, logic) in enumerate(sides):
        driven = [[(units, True) for units in packed(prints, [units], width)] for units in drivers.values()]
        rest = []
        for finger in sorted({finger for finger, _ in logic}):
            rest += [(units, False) for units in packed(prints, [units for size, units in logic if size == finger],
                                                         width)]
        near = [row for rows in driven for row in rows]
        found = rest + near[::-1] if index == 0 else near + rest[::-1]
        regions.append([])
        for units, driver in found:
            x = inner - MARGIN - row_width(prints, [unit.cell for unit in units]) if driver else MARGIN
            regions[-1].append(Row(units, driver, x, uses_of(prints, units, x)))
    return regions


# ---------------------------------------------------------------------------
# Trunks and tracks
# ---------------------------------------------------------------------------

def trunks_of(rows, inner):
    """met3 trunks {net: (left, right)}: rails and outputs right of the rings, the other nets over the rows near
    the middle of their uses, and clk and d left of the rings. A net with a single track needs none."""
    trunks = {}
    x = inner + TAP + FIELD_GAP
    for net in SUPPLIES + DRIVEN:
        width = RAIL if net in SUPPLIES else OUTPUT_TRUNK
        trunks[net] = (x, x + width)
        x += width + TRUNK_SPACE

    middles = {}
    for row in rows:
        for (net, _), (left, right) in row.uses.items():
            middles.setdefault(net, []).append((left + right) // 2)
    inside = [net for net, found in middles.items() if len(found) > 1 and net not in PORTS]
    inside.sort(key=lambda net: (-len(middles[net]), sorted(middles[net])[len(middles[net]) // 2]))

    # slots over the rows, then left of the rings
    pitch = LOGIC_TRUNK + TRUNK_SPACE
    slots = list(range(0, inner - LOGIC_TRUNK + 1, pitch))
    outside = -TAP - FIELD_GAP - LOGIC_TRUNK
    while len(slots) < len(inside):
        slots.append(outside)
        outside -= pitch
    for net in inside:
        wanted = sorted(middles[net])[len(middles[net]) // 2] - LOGIC_TRUNK // 2
        slot = min(slots, key=lambda x: (abs(x - wanted), x))
        slots.remove(slot)
        trunks[net] = (slot, slot + LOGIC_TRUNK)

    x = min([-TAP - FIELD_GAP] + [left - TRUNK_SPACE for left, _ in trunks.values()])
    for net in INPUTS:
        trunks[net] = (x - INPUT_TRUNK, x)
        x -= INPUT_TRUNK + TRUNK_SPACE
    return trunks


def shared_levels(spans):
    """A level for each x span {net: (left, right)}; spans TRACK_SPACE apart or more may share one."""
    ends, levels = [], {}
    for net, (left, right) in sorted(spans.items(), key=lambda item: item[1]):
        level = next((index for index, end in enumerate(ends) if end + TRACK_SPACE <= left), len(ends))
        if level == len(ends):
            ends.append(right)
        ends[level] = right
        levels[net] = level
    return levels


def shape_row(prints, row, trunks):
    """Each track of a row out to its trunk, and the band of the row, where tracks that do not meet share levels."""
    row.reaches = {}
    for (net, place), (left, right) in row.uses.items():
        if net in trunks:
            left, right = min(left, trunks[net][0]), max(right, trunks[net][1])
        row.reaches[net, place] = (left, right)
    levels = tuple(shared_levels({net: span for (net, found), span in row.reaches.items() if found == place})
                   for place in (CHANNEL, GATE))
    row.shape = band(prints, row.units, WIDE, WIDEST, levels)


@dataclass
class Floorplan:
    inner:  int          # inner width of both rings
    rows:   list         # each region: [Row, ...] bottom up
    trunks: dict         # net: (left, right)
    size:   tuple        # estimated (width, height)


def floorplan(plan, prints):
    """Rows, trunks and tracks for the inner width that gives the least area within the aspect ratio.

    The drivers of each phase take rows of their own, next to the boundary of the regions, so that their outputs
    and supply keep wide tracks over the diffusion."""
    sides = [groups_of(plan, model) for _, model, _, _, _ in REGIONS]
    least = max(prints[cell].content.width() for cell in plan.wanted)
    most = max([least] + [row_width(prints, [unit.cell for unit in units])
                          for drivers, _ in sides for units in drivers.values()])

    best = None
    for inner in range(snap(least + 2 * MARGIN), snap(2 * most + 2 * MARGIN) + WIDTH_STEP, WIDTH_STEP):
        regions = region_rows(prints, sides, inner)
        rows = [row for found in regions for row in found]
        trunks = trunks_of(rows, inner)
        for row in rows:
            shape_row(prints, row, trunks)
        if any(row.shape.height + 2 * MARGIN > 2 * LATCHUP for row in rows):
            continue
        height = len(REGIONS) * TAP + (len(REGIONS) - 1) * REGION_SPACE
        height += sum(row.shape.height + 2 * MARGIN + TAP for row in rows)
        edges = [edge for trunk in trunks.values() for edge in trunk]
        size = (max(edges) - min(edges), height)
        if max(size) > ASPECT * min(size):
            continue
        if best is None or size[0] * size[1] < best.size[0] * best.size[1]:
            best = Floorplan(inner, regions, trunks, size)
    if best is None:
        raise FinsizerError(f"{NAME}: no width of the rows gives a cell within {ASPECT:g}:1 whose rows keep to the "
                            f"latch-up rule")
    return best


# ---------------------------------------------------------------------------
# Cell
# ---------------------------------------------------------------------------

def draw_region(canvas, prints, rows, inner, bottom, joins):
    """The rows of one region in their ladder from y = bottom; adds the tracks to joins and returns the rungs."""
    levels, cursor = [bottom], bottom + TAP
    for row in rows:
        shape = row.shape
        diff_top = cursor + MARGIN - shape.bottom
        placed = place_row(canvas, prints, row.units, row.x, diff_top)
        covers(canvas, placed, "psdm" if row.units[0].cell.startswith("pfet") else "nsdm")

        for net, low, high, _ in wire_row(canvas, row.units, placed, shape, diff_top):
            place = CHANNEL if net in shape.channel and shape.channel[net][0] + diff_top == low else GATE
            if row.driver and net in WIDE and high - low < WIDE_LEAST:
                raise FinsizerError(f"{NAME}: the track of {net} over the drivers is {(high - low) / 1000:g} um "
                                    f"wide, under the {WIDE_LEAST / 1000:g} um that the output current needs")
            left, right = row.reaches[net, place]
            canvas.rect("met2", left, low, right, high)
            joins.setdefault(net, []).append(("met2", low, high))

        top = diff_top + shape.top + MARGIN
        check_latchup(NAME, box(0, cursor, inner, top))
        levels.append(top)
        cursor = top + TAP
    return levels


def draw(layout, plan, paths):
    """The generator as a cell of the layout; returns its canvas and its size in um."""
    canvas = Canvas(NAME, layout)
    prints = {cell: footprint(layout, read_cell(layout, paths, cell).name) for cell in sorted(plan.wanted)}
    frame = floorplan(plan, prints)
    inner, trunks = frame.inner, frame.trunks

    # regions, NMOS below and PMOS in the n-well above, their rungs out to the rails
    joins = {}               # net: [(metal, low, high)]
    y = 0
    for (_, _, kind, net, well), rows in zip(REGIONS, frame.rows):
        levels = draw_region(canvas, prints, rows, inner, y, joins)
        for low, high in ladder(canvas, kind, 0, inner, levels):
            canvas.rect("met1", inner, low, trunks[net][1], high)
            joins.setdefault(net, []).append(("met1", low, high))
        if well:
            canvas.fill("nwell", box(-TAP, y, inner + TAP, levels[-1] + TAP).enlarged(NWELL_OVER, NWELL_OVER))
        y = levels[-1] + TAP + REGION_SPACE

    missing = [net for net in PORTS if net not in joins]
    if missing:
        raise FinsizerError(f"{NAME}: no wire reaches the port {', '.join(missing)}")

    # trunks, with the port labels on the rails, the outputs, clk and d
    for net, trunk in trunks.items():
        area = trunk_joins(canvas, trunk, joins[net])
        if net in PORTS:
            canvas.label("met3", net, snap((area.left + area.right) // 2), snap((area.bottom + area.top) // 2))

    bounds = canvas.top.bbox()
    return canvas, (bounds.width() / 1000, bounds.height() / 1000)
