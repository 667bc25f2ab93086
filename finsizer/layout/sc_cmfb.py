# ---------------------------------------------------------------------------
# sc_cmfb.py   Layout of the switched-capacitor CMFB
# ---------------------------------------------------------------------------

from dataclasses import dataclass

from finsizer.errors import FinsizerError
from finsizer.layout.drawing import (FINGER_MIN, MARGIN, NWELL_OVER, STAGGER, TAP, Canvas, Capacitor, Device,
                                     Unit, band, box, check_latchup, covers, crossing, footprint, ladder, number,
                                     place_row, read_cell, row_width, snap, snapped, trunk_joins, whole, wire_row)
from finsizer.layout.fc_ota import FIELD_GAP, REGION_SPACE
from finsizer.layout.sampling_branch import LINE_SPACE, MIM_GAP, TOP_OVERLAP
from finsizer.layout.sampling_branch import unit as mim_unit

NAME  = "sc_cmfb"
PORTS = ("outp", "outn", "vcm", "cmfb_bias", "vcmfb", "f1", "f1b", "f2", "f2b", "vdd", "vss")
MIM   = "cap_mim_m3_1"
SIDES = ("p", "n")
SIDE_NETS = ("out", "ro", "rg")    # a net on each side; the others are shared

# switch: plate side, the net it joins, phase (NMOS gate), complement (PMOS gate)
SWITCHES = {
    "S1": ("ro", "vcm",       "f1", "f1b"),
    "S2": ("rg", "cmfb_bias", "f1", "f1b"),
    "S3": ("ro", "out",       "f2", "f2b"),
    "S4": ("rg", "vcmfb",     "f2", "f2b"),
}

# kind of switch: model, bulk, tap ring, tap net, n-well (the regions bottom up)
KINDS = {
    "N": ("nfet_01v8_lvt", "vss", "p", "vss", False),
    "P": ("pfet_01v8_lvt", "vdd", "n", "vdd", True),
}

# capacitor: top plate, bottom plate; a row of units each, bottom up
CAPACITORS = {"CR": ("rg", "ro"), "CC": ("vcmfb", "out")}
UNITS      = 2           # MIM units of each capacitor on each side

# met3 trunks (net, width) of each side from the rings outwards, the quiet bias nets between the plates' nets
TRUNKS = (("out", 600), ("vcm", 600), ("ro", 600), ("cmfb_bias", 600), ("rg", 600), ("vcmfb", 600))

# ---------------------------------------------------------------------------
# Placement (nm), in the frame of the p side, which lies left of the axis x = 0
# ---------------------------------------------------------------------------

AXIS_GAP      = 300      # between the innermost switches of the two sides
TRUNK_GAP     = 400      # between trunks
MIM_FIELD     = 1500     # trunks to the MIM units, whose capm keeps 1.34 um from other met3
PLATE_LINE    = 600      # met4 line of a plate
PLATE_CLEAR   = 600      # lines to the bottom plates of their row
RISER         = 600      # met4 from a top plate or a bottom-plate contact to its line


def side_net(net, side):
    """The net of one side: out is outp or outn, the plates ro and rg take _p or _n, the rest are shared."""
    if net not in SIDE_NETS:
        return net
    return net + side if net == "out" else f"{net}_{side}"


# ---------------------------------------------------------------------------
# Sizing
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Plan:
    switches:  dict      # S1N ... S4P: Device
    capacitor: Capacitor
    wanted:    dict      # generator cells: {cell: (model, settings, where)}


def schematic_value(path, values, key, value, where):
    """A size the schematic takes from values, which must be that of the device drawn."""
    given = number(path, f"{NAME}.values.{key}", values.get(key), 0)
    if abs(given - value) > 1e-9:
        raise FinsizerError(f"{path}: {NAME}.values.{key} is {values.get(key)!r}, but {where} is {value!r}")


def listed(path, devices, name, wanted, count):
    """The entry of one device of the sizing result, with the keys drawn and one instance a side per unit."""
    where, found = f"{NAME}.devices.{name}", devices.get(name)
    if not isinstance(found, dict):
        raise FinsizerError(f"{path}: {where} is missing")
    for key, value in wanted.items():
        if found.get(key) != value:
            raise FinsizerError(f"{path}: {where}.{key} is {found.get(key)!r}, the layout draws {value!r}")
    if whole(path, f"{where}.count", found.get("count")) != count:
        raise FinsizerError(f"{path}: {where}.count is {found.get('count')!r}, the layout draws {count} "
                            f"({count // len(SIDES)} on each side)")
    return where, found


def switch_device(path, values, devices, name, channel, gate, kind):
    """One switch, described by its p side, checked against the terminals and sizes drawn.

    channel holds the generic nets of its source and drain, which may come in either order."""
    model, bulk = KINDS[kind][:2]
    where, found = listed(path, devices, name, {"model": model, "g": gate, "b": bulk}, len(SIDES))
    ends = sorted(side_net(net, "p") for net in channel)
    if sorted(map(str, (found.get("d"), found.get("s")))) != ends:
        raise FinsizerError(f"{path}: {where} joins d = {found.get('d')!r} and s = {found.get('s')!r}, the layout "
                            f"draws its channel between {ends[0]!r} and {ends[1]!r}")

    sizes = {"w": number(path, f"{where}.w", found.get("w"), 0.15),
             "l": number(path, f"{where}.l", found.get("l"), 0.15),
             "nf": whole(path, f"{where}.nf", found.get("nf"))}
    for key, value in sizes.items():
        schematic_value(path, values, f"{key}_{name.lower()}", value, f"{where}.{key}")
    device = Device(model, snapped(path, f"{where}.w / nf", sizes["w"] / sizes["nf"]),
                    snapped(path, f"{where}.l", sizes["l"]), sizes["nf"])
    if device.finger < FINGER_MIN:
        raise FinsizerError(f"{path}: {where} has fingers of {device.finger / 1000:g} um, under the "
                            f"{FINGER_MIN / 1000:g} um that the layout wires")
    if device.length < STAGGER:
        raise FinsizerError(f"{path}: {where}.l is {device.length / 1000:g} um; below {STAGGER / 1000:g} um the "
                            f"gate contacts alternate sides, which the rows do not wire")
    return device


def capacitor_unit(path, values, devices):
    """The MIM unit of CC and CR, whose sides the schematic takes from w_cu and l_cu for both."""
    found = set()
    for name, (top, bottom) in CAPACITORS.items():
        plates = {"model": MIM, "top": side_net(top, "p"), "bottom": side_net(bottom, "p")}
        where, entry = listed(path, devices, name, plates, len(SIDES) * UNITS)
        sides = []
        for key in ("w", "l"):
            microns = number(path, f"{where}.{key}", entry.get(key), 2.0)
            schematic_value(path, values, f"{key}_cu", microns, f"{where}.{key}")
            sides.append(snapped(path, f"{where}.{key}", microns))
        found.add(Capacitor(MIM, *sides))
    return found.pop()


def plan(path, data):
    """The switches and the MIM unit of the CMFB, checked against what is drawn."""
    entry = data["cells"].get(NAME)
    if entry is None:
        raise FinsizerError(f"{path}: cell {NAME} is not in the sizing result")
    if entry.get("ports") != list(PORTS):
        raise FinsizerError(f"{path}: {NAME}.ports is {entry.get('ports')!r}, the layout draws {list(PORTS)!r}")

    values, devices = entry["values"], entry["devices"]
    switches, wanted = {}, {}
    for switch, (plate, net, phase, complement) in SWITCHES.items():
        for kind, gate in (("N", phase), ("P", complement)):
            name = switch + kind
            device = switches[name] = switch_device(path, values, devices, name, (plate, net), gate, kind)
            wanted.setdefault(device.cell(device.fingers), (device.model, device.settings(device.fingers),
                                                             f"{path}: {NAME}.devices.{name}"))
    capacitor = capacitor_unit(path, values, devices)
    wanted[capacitor.cell()] = (MIM, capacitor.settings(), f"{path}: {NAME}.devices.CC")
    return Plan(switches, capacitor, wanted)


# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------

def shared(net):
    """Whether a net, by its generic name or by that of one side, is the same net on both sides."""
    return net not in SIDE_NETS and net not in {side_net(generic, side) for generic in SIDE_NETS for side in SIDES}


def half_row(plan, kind, side):
    """The switches of one kind on one side, S1 outermost; even strips on the net, odd on the plate."""
    units = []
    for switch, (plate, net, phase, complement) in SWITCHES.items():
        device = plan.switches[switch + kind]
        units.append(Unit(f"{switch}{kind}_{side.upper()}", device.cell(device.fingers), device.fingers,
                          side_net(net, side), side_net(plate, side), phase if kind == "N" else complement))
    return units


@dataclass
class Region:
    kind:     str
    rows:     dict       # side: [Unit, ...]
    shape:    object     # Band of the p side; that of the n side lies alike on its own nets
    diff_top: int


@dataclass
class Frame:
    half:    int         # the rings reach x = -half to half inside
    regions: list        # Region, bottom up
    trunks:  dict        # net of the p side: (left, right)
    mims:    int         # right edge of the MIM units' plates


def floorplan(plan, prints):
    rows = {kind: {side: half_row(plan, kind, side) for side in SIDES} for kind in KINDS}
    widest = max(row_width(prints, [item.cell for item in units]) for kind in rows for units in rows[kind].values())
    half = snap(widest + MARGIN + AXIS_GAP // 2)

    regions, y = [], 0
    for kind, found in rows.items():
        shape = band(prints, found["p"])
        diff_top = y + TAP + MARGIN - shape.bottom
        regions.append(Region(kind, found, shape, diff_top))
        y = diff_top + shape.top + MARGIN + TAP + REGION_SPACE

    trunks, right = {}, -half - TAP - FIELD_GAP
    for net, width in TRUNKS:
        trunks[net] = (right - width, right)
        right -= width + TRUNK_GAP
    return Frame(half, regions, trunks, right + TRUNK_GAP - MIM_FIELD)


# ---------------------------------------------------------------------------
# Cell
# ---------------------------------------------------------------------------

def draw(layout, plan, paths):
    """The CMFB as a cell of the layout; returns its canvas and its size in um.

    The n side mirrors the p side about x = 0. From the axis outwards: the switches in two rings that both sides
    share, NMOS in the substrate's vss ring below the PMOS in the vdd n-well; the met3 trunks of the side; its MIM
    units, a row for each capacitor. The nets of both sides cross the axis on their met2 tracks."""
    canvas = Canvas(NAME, layout)
    cells = {device.cell(device.fingers) for device in plan.switches.values()}
    prints = {cell: footprint(layout, read_cell(layout, paths, cell).name) for cell in sorted(cells)}
    mim = mim_unit(layout, read_cell(layout, paths, plan.capacitor.cell()))
    frame = floorplan(plan, prints)

    # rings, their wells and supply labels, drawn once across the axis
    for region in frame.regions:
        _, _, tap, net, well = KINDS[region.kind]
        bottom = region.diff_top + region.shape.bottom - MARGIN - TAP
        top = region.diff_top + region.shape.top + MARGIN
        check_latchup(NAME, box(-frame.half, bottom + TAP, frame.half, top))
        low, high = ladder(canvas, tap, -frame.half, frame.half, [bottom, top])[0]
        canvas.label("met1", net, 0, snap((low + high) // 2))
        if well:
            canvas.fill("nwell", box(-frame.half - TAP, bottom, frame.half + TAP, top + TAP).enlarged(NWELL_OVER,
                                                                                                       NWELL_OVER))

    for side in SIDES:
        draw_side(canvas if side == "p" else canvas.mirrored(), side, frame, prints, mim)

    bounds = canvas.top.bbox()
    return canvas, (bounds.width() / 1000, bounds.height() / 1000)


def draw_side(canvas, side, frame, prints, mim):
    """One side in the frame of the p side; the n side draws through a mirrored canvas."""
    joins = {}               # net: [(metal, low, high, far end)]
    for region in frame.regions:
        units = region.rows[side]
        x = snap(-AXIS_GAP // 2 - row_width(prints, [item.cell for item in units]))
        placed = place_row(canvas, prints, units, x, region.diff_top)
        implant = "psdm" if KINDS[region.kind][4] else "nsdm"
        covers(canvas, placed, implant)
        canvas.rect(implant, placed[-1].implant.right, min(row.implant.bottom for row in placed), 0,
                    max(row.implant.top for row in placed))
        gates = {item.gate for item in units}
        for net, low, high, right in wire_row(canvas, units, placed, band(prints, units), region.diff_top):
            # the gates cross the rows to the axis, labelled there; the other nets go out to their trunks
            if net in gates:
                canvas.rect("met2", x, low, 0, high)
                if side == SIDES[0]:
                    canvas.label("met2", net, 0, snap((low + high) // 2))
                continue
            joins.setdefault(net, []).append(("met2", low, high, 0 if shared(net) else right))

    mim_rows(canvas, side, frame.mims, mim, joins)
    trunks(canvas, side, frame.trunks, joins)


# ---------------------------------------------------------------------------
# MIM units: a row for each capacitor, its plate line on met4 below and its top-plate line above
# ---------------------------------------------------------------------------

def mim_rows(canvas, side, right, mim, joins):
    """The units of one side, right-aligned at x = right from y = 0."""
    y = 0
    for name, (top_net, plate_net) in CAPACITORS.items():
        below = (y, y + PLATE_LINE)
        bottom = below[1] + PLATE_CLEAR
        units, x = [], right
        for _ in range(UNITS):
            units.append(mim.moved(x - mim.plate.right, bottom - mim.plate.bottom))
            x = units[-1].plate.left - MIM_GAP
        start = max(item.plate.top for item in units) + PLATE_CLEAR
        above = (start, start + PLATE_LINE)

        # risers from the bottom-plate contacts down and from the top plates up
        centres = [snap(item.top.center().x) for item in units]
        for centre, item in zip(centres, units):
            canvas.insert(item.cell, item.trans)
            canvas.rect("met4", centre - RISER // 2, below[0], centre + RISER // 2, item.contact.top)
            canvas.rect("met4", centre - RISER // 2, item.top.top - TOP_OVERLAP, centre + RISER // 2, above[1])
        for net, line in ((plate_net, below), (top_net, above)):
            joins.setdefault(side_net(net, side), []).append(("met4", *line, min(centres) - RISER // 2))
        y = above[1] + LINE_SPACE


# ---------------------------------------------------------------------------
# Trunks
# ---------------------------------------------------------------------------

def trunks(canvas, side, places, joins):
    """A met3 trunk for each net of the side, its wires drawn out to it; ports labelled on the trunks."""
    for generic, (left, right) in places.items():
        net = side_net(generic, side)
        wires = joins.pop(net, [])
        if not wires:
            raise FinsizerError(f"{NAME}: no wire reaches the trunk of {net}")
        for metal, y0, y1, end in wires:
            canvas.rect(metal, min(left, end), y0, max(right, end), y1)
        area = trunk_joins(canvas, (left, right), [(metal, y0, y1) for metal, y0, y1, _ in wires
                                                   if metal != "met4"])
        for metal, y0, y1, _ in wires:
            if metal == "met4":
                area = area + box(left, y0, right, y1)
                canvas.fill("met3", area)
                crossing(canvas, "met3", "met4", left, right, (y0, y1))
        if net in PORTS and (side == SIDES[0] or not shared(generic)):
            canvas.label("met3", net, snap(area.center().x), snap(area.center().y))
    if joins:
        raise FinsizerError(f"{NAME}: no trunk is planned for {', '.join(sorted(joins))}")
