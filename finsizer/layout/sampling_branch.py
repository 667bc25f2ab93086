# ---------------------------------------------------------------------------
# sampling_branch.py   Layout of the sampling branch, both sides
# ---------------------------------------------------------------------------

from dataclasses import dataclass

from finsizer.errors import FinsizerError
from finsizer.layout.drawing import (FINGER_SPLIT, GATE_BUS, INSET, LAYERS, MARGIN, NWELL_OVER, SPLIT_GAP, STAGGER,
                                     TAP, Canvas, Capacitor, Device, bar, box, check_latchup, covers, crossing, db,
                                     footprint, number, read_cell, snap, snapped, strips_on_met1, whole)

NAME  = "sampling_branch"
PORTS = ("inp", "inn", "refp", "refn", "vcmi", "sump", "sumn", "f1", "f1b", "f1d", "f1db", "f2", "f2b", "f2d1",
         "f2d1b", "f2d2", "f2d2b", "vdd", "vss")

# gate: cell, a on the p side, a on the n side, en, enb; from the axis outwards
GATES = {
    "XR2": ("tgate_ref", "refn", "refp", "f2d2", "f2d2b"),
    "XR1": ("tgate_ref", "refp", "refn", "f2d1", "f2d1b"),
    "XIN": ("tgate_in",  "inp",  "inn",  "f1d",  "f1db"),
}

# switch: model, gate, source
SWITCHES = {
    "F1N": ("nfet_01v8_lvt", "f1",  "vcmi"),
    "F1P": ("pfet_01v8_lvt", "f1b", "vcmi"),
    "F2N": ("nfet_01v8_lvt", "f2",  "sum"),
    "F2P": ("pfet_01v8_lvt", "f2b", "sum"),
}
RINGS = (("n", ("F1P", "F2P")), ("p", ("F1N", "F2N")))   # the n-well ring outside, the substrate ring at the axis
MIM   = "cap_mim_m3_1"
UNITS = 2                # MIM units of each side

# lines (net, width) below the gates from the gates down, and above the switches from the switches up
LOW_LINES  = (("refp", 1000), ("refn", 1000), ("f1d", 600), ("f1db", 600), ("f2d1", 600), ("f2d1b", 600),
              ("f2d2", 600), ("f2d2b", 600))
HIGH_LINES = (("f1", 600), ("f1b", 600), ("f2", 600), ("f2b", 600), ("vcmi", 1000), ("sum", 1000))

# ---------------------------------------------------------------------------
# Placement (nm), in the frame of the p side, which lies left of the axis x = 0
# ---------------------------------------------------------------------------

GATE_GAP      = 6000     # between gates, for 6.3 um between their deep n-wells
AXIS_GAP      = 6000     # between the inner gates of the two sides
FOOT          = 1500     # bottom edge to the lowest line
LINE_SPACE    = 600
CLEAR         = 1000     # lines to the cells beside them
SUPPLY        = 1000     # width of the vdd and vss trunks
SUPPLY_SPACE  = 1000     # vdd trunk to the outer gate
SUM_GAP       = 2000     # between the sump and sumn lines

# bottom and top plates
PLATE_BUS     = 2500     # met3 of the bottom plates over the gates
PLATE_OVERLAP = 500      # of that bus under the MIM units
MIM_AXIS      = 2000     # inner MIM unit to the axis
MIM_GAP       = 2000     # between MIM units, 2.4 um between their capm
TOP_CLEAR     = 1500     # MIM units to the top-plate bus, whose via pads keep 1.34 um from capm
TOP_BUS       = 1500
TOP_OVERLAP   = 500      # of the top plates' met4 under their bus

# switches
RISER         = 600      # met2 from the switches to their lines
RISER_OFFSET  = 700      # gate riser left of its device
SWITCH_GAP    = 1600     # between switches in a ring
RING_SPACE    = 1000     # between the n-well of one ring and the taps of the other
ROW_CLEAR     = 800      # top-plate bus to the n-well of the switches


# ---------------------------------------------------------------------------
# Sizing
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Plan:
    switches:  dict      # name: Device
    capacitor: Capacitor
    wanted:    dict      # generator cells: {cell: (model, settings, where)}


def agree(path, values, key, value, where):
    """The schematic takes its sizes from values: they must be those of the devices that are drawn."""
    found = values.get(key)
    if isinstance(found, bool) or not isinstance(found, (int, float)) or abs(found - value) > 1e-9:
        raise FinsizerError(f"{path}: {NAME}.values.{key} is {found!r}, but {where} is {value!r}")


def plan(path, data):
    """The switches and the MIM unit of the branch, checked against what is drawn."""
    cells = data["cells"]
    if NAME not in cells:
        raise FinsizerError(f"{path}: cell {NAME} is not in the sizing result")
    entry = cells[NAME]
    ports = entry.get("ports")
    if not isinstance(ports, list) or ports != list(PORTS):
        raise FinsizerError(f"{path}: {NAME}.ports is {ports!r}, the layout draws {list(PORTS)!r}")

    instances = entry.get("instances")
    if not isinstance(instances, dict):
        raise FinsizerError(f"{path}: {NAME}.instances is {instances!r}, not a table of instances")
    for gate, (cell, *_) in GATES.items():
        for side in ("P", "N"):
            key = f"{gate}_{side}"
            if instances.get(key) != cell:
                raise FinsizerError(f"{path}: {NAME}.instances.{key} is {instances.get(key)!r}, the layout draws "
                                    f"{cell!r}")

    values, devices, wanted = entry["values"], entry["devices"], {}
    switches = {}
    for name, (model, _, _) in SWITCHES.items():
        where = f"{NAME}.devices.{name}"
        found = devices.get(name)
        if not isinstance(found, dict):
            raise FinsizerError(f"{path}: {where} is missing")
        if found.get("model") != model:
            raise FinsizerError(f"{path}: {where}.model is {found.get('model')!r}, the layout draws {model!r}")
        if whole(path, f"{where}.count", found.get("count")) != 2:
            raise FinsizerError(f"{path}: {where}.count is {found.get('count')!r}, the layout draws 2 (one on "
                                f"each side)")

        width = number(path, f"{where}.w", found.get("w"), 0.15)
        microns = number(path, f"{where}.l", found.get("l"), 0.15)
        nf = whole(path, f"{where}.nf", found.get("nf"))
        for key, value in (("w", width), ("l", microns), ("nf", nf)):
            agree(path, values, f"{key}_{name.lower()}", value, f"{where}.{key}")

        length = snapped(path, f"{where}.l", microns)
        finger = snapped(path, f"{where}.w / nf", width / nf)
        if finger < FINGER_SPLIT:
            raise FinsizerError(f"{path}: {where} has fingers of {finger / 1000:g} um, under the "
                                f"{FINGER_SPLIT / 1000:g} um that the layout wires")
        if length < STAGGER:
            raise FinsizerError(f"{path}: {where}.l is {length / 1000:g} um; below {STAGGER / 1000:g} um the gate "
                                f"contacts alternate sides, which the switches do not allow")
        switches[name] = Device(model, finger, length, nf)
        wanted.setdefault(switches[name].cell(nf), (model, switches[name].settings(nf), f"{path}: {where}"))

    where = f"{NAME}.devices.CS"
    found = devices.get("CS")
    if not isinstance(found, dict):
        raise FinsizerError(f"{path}: {where} is missing")
    if found.get("model") != MIM:
        raise FinsizerError(f"{path}: {where}.model is {found.get('model')!r}, the layout draws {MIM!r}")
    if whole(path, f"{where}.count", found.get("count")) != 2 * UNITS:
        raise FinsizerError(f"{path}: {where}.count is {found.get('count')!r}, the layout draws {2 * UNITS} "
                            f"({UNITS} on each side)")
    sides = {}
    for key in ("w", "l"):
        sides[key] = number(path, f"{where}.{key}", found.get(key), 2.0)
        agree(path, values, f"{key}_cs", sides[key], f"{where}.{key}")
    capacitor = Capacitor(MIM, snapped(path, f"{where}.w", sides["w"]), snapped(path, f"{where}.l", sides["l"]))
    wanted[capacitor.cell()] = (MIM, capacitor.settings(), f"{path}: {where}")
    return Plan(switches, capacitor, wanted)


# ---------------------------------------------------------------------------
# MIM unit
# ---------------------------------------------------------------------------

@dataclass
class Unit:
    """A MIM unit turned so that its bottom-plate contact faces down; boxes relative to the top cell once placed."""
    cell:    object
    plate:   object      # met3, the bottom plate
    capm:    object
    top:     object      # met4 over capm, the top plate
    contact: object      # met4 onto the bottom plate
    dx:      int = 0
    dy:      int = 0

    def moved(self, dx, dy):
        boxes = (item.moved(dx, dy) for item in (self.plate, self.capm, self.top, self.contact))
        return Unit(self.cell, *boxes, self.dx + dx, self.dy + dy)

    @property
    def trans(self):
        return db.Trans(db.Trans.R270, self.dx, self.dy)


def unit(layout, cell):
    turn = db.Trans(db.Trans.R270, 0, 0)

    def shapes(name):
        return [turn * s.box for s in cell.shapes(layout.layer(*LAYERS[name])).each() if s.is_box()]

    plates, capms, metals = shapes("met3"), shapes("capm"), shapes("met4")
    if len(plates) != 1 or len(capms) != 1 or len(metals) != 2:
        raise FinsizerError(f"{cell.name}: the generator's MIM unit has not one plate, one capm and two met4 shapes")
    capm = capms[0]
    top = [item for item in metals if item.overlaps(capm)]
    contact = [item for item in metals if not item.overlaps(capm)]
    if len(top) != 1 or len(contact) != 1 or contact[0].top > capm.bottom:
        raise FinsizerError(f"{cell.name}: the generator's MIM unit has its bottom-plate contact where not expected")
    return Unit(cell, plates[0], capm, top[0], contact[0])


# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------

@dataclass
class Frame:
    """Places shared by both sides, in the frame of the p side."""
    gates:  dict         # gate: (translation, gate canvas, pins)
    low:    dict         # net: (low, high) of the lines under the gates
    high:   dict         # and of the lines over the switches
    vdd_x:  tuple        # the vdd trunk
    plates: tuple        # (low, high) of the bottom-plate bus
    units:  list
    tops:   tuple        # (low, high) of the top-plate bus
    rings:  dict         # kind: inside of the ring
    rows:   dict         # switch: (translation, placed footprint)


def stacked(bottom, lines):
    """{net: (low, high)} of lines [(net, width)] stacked upwards from bottom, in order."""
    found, y = {}, bottom
    for net, width in lines:
        found[net] = (y, y + width)
        y += width + LINE_SPACE
    return found


def floorplan(gates, prints, mim):
    low = stacked(FOOT, reversed(LOW_LINES))
    low_top = max(high for _, high in low.values())

    # gates from the axis outwards, their vss bands on one line
    places, right = {}, -AXIS_GAP // 2
    for gate, (cell, *_) in GATES.items():
        canvas, pins = gates[cell]
        bounds = canvas.top.bbox()
        places[gate] = [right - bounds.right, canvas, pins]
        right -= bounds.width() + GATE_GAP
    vss_y = max(low_top + CLEAR + pins["vss"].bottom - canvas.top.bbox().bottom
                for _, canvas, pins in places.values())
    frames = {gate: (db.Trans(dx, vss_y - pins["vss"].bottom), canvas, pins)
              for gate, (dx, canvas, pins) in places.items()}
    boxes = [trans * canvas.top.bbox() for trans, canvas, _ in frames.values()]

    # bottom-plate bus and MIM units
    plates = (max(item.top for item in boxes) + CLEAR, max(item.top for item in boxes) + CLEAR + PLATE_BUS)
    units, right = [], -MIM_AXIS
    for _ in range(UNITS):
        units.append(mim.moved(right - mim.plate.right, plates[1] - PLATE_OVERLAP - mim.plate.bottom))
        right = units[-1].plate.left - MIM_GAP
    plates_top = max(item.plate.top for item in units)
    tops = (plates_top + TOP_CLEAR, plates_top + TOP_CLEAR + TOP_BUS)

    # switch rings from the axis outwards, the substrate one first
    bottom = tops[1] + ROW_CLEAR + NWELL_OVER + TAP
    rings, rows = {}, {}
    right = -SUPPLY // 2 - SUPPLY_SPACE - TAP
    for kind, names in reversed(RINGS):
        width = sum(RISER_OFFSET + RISER // 2 + prints[name].content.width() for name in names)
        width += SWITCH_GAP * (len(names) - 1) + 2 * MARGIN
        height = max(prints[name].top - prints[name].bottom for name in names) + 2 * MARGIN
        rings[kind] = box(right - width, bottom, right, bottom + height)
        check_latchup(NAME, rings[kind])
        right -= width + 2 * TAP + NWELL_OVER + RING_SPACE

        x = rings[kind].left + MARGIN
        for name in names:
            found = prints[name]
            x += RISER_OFFSET + RISER // 2
            dy = bottom + MARGIN + found.diff.top - found.bottom
            trans = db.Trans(x - found.content.left, dy - found.diff.top)
            rows[name] = (trans, found.moved(trans.disp.x, trans.disp.y))
            x = rows[name][1].content.right + SWITCH_GAP
    high = stacked(max(ring.top for ring in rings.values()) + TAP + NWELL_OVER + CLEAR, HIGH_LINES)

    # vdd trunk outside the gates and the n-well ring
    outer = min(min(item.left for item in boxes), rings["n"].left - TAP)
    vdd_x = (outer - SUPPLY_SPACE - SUPPLY, outer - SUPPLY_SPACE)
    return Frame(frames, low, high, vdd_x, plates, units, tops, rings, rows)


# ---------------------------------------------------------------------------
# Wiring
# ---------------------------------------------------------------------------

def rail(canvas, bands, x0, x1):
    """met1 through the bands [(left, right, low, high)] from left to right, joined in the gaps, from x0 to x1."""
    first, last = bands[0], bands[-1]
    if x0 < first[0]:
        canvas.rect("met1", x0, first[2], first[0], first[3])
    for left, right, low, high in bands:
        canvas.rect("met1", left, low, right, high)
    for (_, right, low, high), (left, _, next_low, next_high) in zip(bands, bands[1:]):
        canvas.rect("met1", right, min(low, next_low), left, max(high, next_high))
    if last[1] < x1:
        canvas.rect("met1", last[1], last[2], x1, last[3])


def switch(canvas, row, gate_line, source_line, tops):
    """One switch: the gate to its line, sources up to theirs and drains down to the top-plate bus."""
    strips_on_met1(canvas, row)
    even, odd = row.strips[0::2], row.strips[1::2]
    bar(canvas, even, even[0].center().x - 200, even[-1].center().x + 200, row.middle + SPLIT_GAP // 2,
        row.diff.top)
    bar(canvas, odd, odd[0].center().x - 200, odd[-1].center().x + 200, row.diff.bottom,
        row.middle - SPLIT_GAP // 2)

    # gate bus and its riser left of the device
    x = row.content.left - RISER_OFFSET
    bus = (row.bus, row.bus + GATE_BUS)
    canvas.rect("met1", x - RISER // 2, bus[0], max(pad.right for pad in row.above), bus[1])
    canvas.rect("met2", x - RISER // 2, bus[0], x + RISER // 2, gate_line[1])
    crossing(canvas, "met1", "met2", x - RISER // 2, x + RISER // 2, bus)
    crossing(canvas, "met2", "met3", x - RISER // 2, x + RISER // 2, gate_line)

    # sources up, drains down
    x = even[-1].center().x
    canvas.rect("met2", x - RISER // 2, row.middle + SPLIT_GAP // 2, x + RISER // 2, source_line[1])
    crossing(canvas, "met2", "met3", x - RISER // 2, x + RISER // 2, source_line)
    x = odd[len(odd) // 2].center().x
    canvas.rect("met2", x - RISER // 2, tops[0], x + RISER // 2, row.middle - SPLIT_GAP // 2)
    crossing(canvas, "met2", "met4", x - RISER // 2, x + RISER // 2, tops)
    return x


# ---------------------------------------------------------------------------
# Cell
# ---------------------------------------------------------------------------

def draw(layout, plan, gates, paths):
    """The branch as a cell of the layout; gates holds {cell: (canvas, pins)} of the drawn gates."""
    canvas = Canvas(NAME, layout)
    prints = {}
    for name, device in plan.switches.items():
        prints[name] = footprint(layout, read_cell(layout, paths, device.cell(device.fingers)).name)
    mim = unit(layout, read_cell(layout, paths, plan.capacitor.cell()))
    frame = floorplan(gates, prints, mim)

    for view, side in ((canvas, 0), (canvas.mirrored(), 1)):
        draw_side(view, side, frame)

    # labels of the shared nets on the axis
    for net, span in frame.low.items():
        canvas.label("met4", net, 0, (span[0] + span[1]) // 2)
    for net, span in frame.high.items():
        if net != "sum":
            canvas.label("met3", net, 0, (span[0] + span[1]) // 2)
    trans, _, pins = frame.gates["XR2"]
    vdd = trans * pins["vdd"]
    canvas.label("met1", "vdd", 0, vdd.center().y)
    canvas.label("met1", "vss", 0, (frame.plates[0] + frame.plates[1]) // 2)

    bounds = canvas.top.bbox()
    return canvas, (bounds.width() / 1000, bounds.height() / 1000)


def draw_side(canvas, side, frame):
    """One side in the frame of the p side (side 0); the n side (1) draws through a mirrored canvas."""
    suffix = "pn"[side]
    vdd_bands, vss_bands, plate_x = [], [], []

    # gates, with a and the gate trunks down to the low lines, and b up to the bottom-plate bus
    for gate, (trans, cell, pins) in frame.gates.items():
        canvas.insert(cell.top, trans)
        pin = {name: trans * item for name, item in pins.items()}
        a_net, en, enb = GATES[gate][1 + side], GATES[gate][3], GATES[gate][4]

        a = pin["a"]
        if gate == "XIN":
            canvas.rect("met2", a.left, 0, a.right, a.bottom)
            canvas.label("met2", a_net, a.center().x, FOOT // 3)
        else:
            canvas.rect("met2", a.left, min(frame.low["refp"][0], frame.low["refn"][0]), a.right, a.bottom)
            crossing(canvas, "met2", "met4", a.left, a.right, frame.low[a_net])
        for net, trunk in ((en, pin["en"]), (enb, pin["enb"])):
            canvas.rect("met3", trunk.left, frame.low[net][0], trunk.right, trunk.bottom)
            crossing(canvas, "met3", "met4", trunk.left, trunk.right, frame.low[net])

        b = pin["b"]
        canvas.rect("met2", b.left, b.top - 500, b.right, frame.plates[1])
        crossing(canvas, "met2", "met3", b.left, b.right, frame.plates)
        plate_x += [b.left, b.right]

        bounds = trans * cell.top.bbox()
        vdd_bands.insert(0, (bounds.left, bounds.right, pin["vdd"].bottom, pin["vdd"].top))
        vss_bands.insert(0, (bounds.left, bounds.right, pin["vss"].bottom, pin["vss"].top))
    outer = vdd_bands[0][0]
    for net, span in frame.low.items():
        canvas.rect("met4", outer, span[0], 0, span[1])

    # bottom-plate bus, MIM units and the top-plate bus
    units = frame.units
    plate_x += [item.plate.left for item in units] + [item.plate.right for item in units]
    canvas.rect("met3", min(plate_x), frame.plates[0], max(plate_x), frame.plates[1])
    for item in units:
        canvas.insert(item.cell, item.trans)
        canvas.rect("met4", item.top.left, item.top.top - TOP_OVERLAP, item.top.right, frame.tops[1])

    # switches in their rings
    drains = []
    for kind, names in RINGS:
        inner = frame.rings[kind]
        outside = canvas.ring(kind, inner)
        rows = []
        for name in names:
            trans, row = frame.rows[name]
            canvas.insert(row.cell, trans)
            rows.append(row)
        covers(canvas, rows, "nsdm" if kind == "p" else "psdm")
        if kind == "n":
            canvas.fill("nwell", outside.enlarged(NWELL_OVER, NWELL_OVER))
        for name, row in zip(names, rows):
            _, gate_net, source_net = SWITCHES[name]
            drains.append(switch(canvas, row, frame.high[gate_net], frame.high[source_net], frame.tops))
    tops_x = drains + [item.top.left for item in units] + [item.top.right for item in units]
    canvas.rect("met4", min(tops_x) - RISER, frame.tops[0], max(tops_x) + RISER, frame.tops[1])

    # high lines, the summing node's only on its own side
    left = frame.rings["n"].left - TAP
    for net, span in frame.high.items():
        canvas.rect("met3", left, span[0], -SUM_GAP // 2 if net == "sum" else 0, span[1])
    span = frame.high["sum"]
    canvas.label("met3", "sum" + suffix, snap((left - SUM_GAP // 2) // 2), (span[0] + span[1]) // 2)

    # supplies: rails through the gates, vdd up the outside, vss up the axis, each out to its ring
    rail(canvas, vdd_bands, frame.vdd_x[0], 0)
    rail(canvas, vss_bands, outer, 0)
    ring_n, ring_p = (frame.rings[kind].enlarged(TAP, TAP) for kind in ("n", "p"))
    canvas.rect("met1", frame.vdd_x[0], vdd_bands[0][2], frame.vdd_x[1], ring_n.top)
    canvas.rect("met1", frame.vdd_x[1], ring_n.bottom + INSET, ring_n.left + TAP - INSET, ring_n.top - INSET)
    canvas.rect("met1", -SUPPLY // 2, vss_bands[-1][2], 0, ring_p.top)
    canvas.rect("met1", ring_p.right - TAP + INSET, ring_p.bottom + INSET, -SUPPLY // 2, ring_p.top - INSET)
