# ---------------------------------------------------------------------------
# fc_ota.py   Layout of the folded-cascode OTA
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass

from finsizer.errors import FinsizerError
from finsizer.layout.drawing import (INSET, MARGIN, NWELL_OVER, STAGGER, TAP, Canvas, Device, Unit, band,
                                     box, check_latchup, covers, footprint, ladder, number, place_row, read_cell,
                                     row_width, snap, snapped, trunk_joins, whole, wire_row)

NAME  = "fc_ota"
PORTS = ("inp", "inn", "outp", "outn", "vcmfb", "cmfb_bias", "iref", "vdd", "vss")

# name: model, drain, gate, source, body
DEVICES = {
    "MB0":  ("nfet_01v8_lvt", "iref",      "iref",      "vss",  "vss"),
    "MB1":  ("nfet_01v8_lvt", "vbp",       "iref",      "vss",  "vss"),
    "MB2":  ("nfet_01v8_lvt", "vbs",       "iref",      "vss",  "vss"),
    "MB4":  ("nfet_01v8_lvt", "vbpc",      "iref",      "vss",  "vss"),
    "MB5":  ("nfet_01v8_lvt", "vbnc",      "vbnc",      "vss",  "vss"),
    "MPB1": ("pfet_01v8_lvt", "tail_ref",  "vbp",       "vdd",  "vdd"),
    "MPB1C": ("pfet_01v8_lvt", "vbp",      "vbpc",      "tail_ref", "vdd"),
    "MPB2": ("pfet_01v8_lvt", "src_ref",   "vbs",       "vdd",  "vdd"),
    "MPB2C": ("pfet_01v8_lvt", "vbs",      "vbpc",      "src_ref", "vdd"),
    "MPB3": ("pfet_01v8_lvt", "cmfb_bias", "vbs",       "vdd",  "vdd"),
    "MCR":  ("nfet_01v8_lvt", "cmfb_bias", "cmfb_bias", "vss",  "vss"),
    "MPB4": ("pfet_01v8_lvt", "vbpc",      "vbpc",      "vdd",  "vdd"),
    "MPB5": ("pfet_01v8_lvt", "vbnc",      "vbs",       "vdd",  "vdd"),
    "M0":   ("pfet_01v8_lvt", "tail",      "vbp",       "vdd",  "vdd"),
    "M1A":  ("pfet_01v8_lvt", "ma",        "inp",       "tail", "tail"),
    "M1B":  ("pfet_01v8_lvt", "fn",        "inp",       "tail", "tail"),
    "M2A":  ("pfet_01v8_lvt", "mb",        "inn",       "tail", "tail"),
    "M2B":  ("pfet_01v8_lvt", "fp",        "inn",       "tail", "tail"),
    "MDUM": ("pfet_01v8_lvt", "tail",      "vdd",       "tail", "tail"),
    "M3A":  ("nfet_01v8_lvt", "ma",        "ma",        "vss",  "vss"),
    "M3B":  ("nfet_01v8_lvt", "mb",        "mb",        "vss",  "vss"),
    "M4N":  ("nfet_01v8_lvt", "fn",        "mb",        "vss",  "vss"),
    "M4P":  ("nfet_01v8_lvt", "fp",        "ma",        "vss",  "vss"),
    "M5N":  ("nfet_01v8_lvt", "outn",      "vbnc",      "fn",   "vss"),
    "M5P":  ("nfet_01v8_lvt", "outp",      "vbnc",      "fp",   "vss"),
    "M6N":  ("pfet_01v8_lvt", "outn",      "vbpc",      "sn",   "vdd"),
    "M6P":  ("pfet_01v8_lvt", "outp",      "vbpc",      "sp",   "vdd"),
    "M7N":  ("pfet_01v8_lvt", "sn",        "vbs",       "vdd",  "vdd"),
    "M7P":  ("pfet_01v8_lvt", "sp",        "vbs",       "vdd",  "vdd"),
    "MCN":  ("nfet_01v8_lvt", "fn",        "vcmfb",     "vss",  "vss"),
    "MCP":  ("nfet_01v8_lvt", "fp",        "vcmfb",     "vss",  "vss"),
}

# input pair, its two quad orders and its dummy
INPUTS = {"inp": ("M1A", "M1B"), "inn": ("M2A", "M2B")}
QUADS  = (("M1A", "M2A", "M2B", "M1B"), ("M2A", "M1A", "M1B", "M2B"))
DUMMY  = "MDUM"
PAIR   = "pair"

# region: tap kind, tap net, n-well (bottom up)
REGIONS = (
    ("substrate", "p", "vss",  False),
    ("pair",      "n", "tail", True),
    ("supply",    "n", "vdd",  True),
)

# array: region, unit fingers (0 keeps devices whole), devices (bottom up)
ARRAYS = (
    ("bias_n",    "substrate", 0, ("MB1", "MB2", "MB0", "MB4", "MB5", "MCR", "MCN", "MCP")),
    ("cascode_n", "substrate", 5, ("M5N", "M5P")),
    ("mirror",    "substrate", 5, ("M4P", "M3A", "M3B", "M4N")),
    (PAIR,        "pair",      4, ("M1A", "M1B", "M2A", "M2B")),
    ("tail",      "supply",    6, ("M0", "MPB1")),
    ("source",    "supply",    6, ("M7N", "M7P", "MPB2", "MPB3", "MPB5")),
    ("cascode_p", "supply",    6, ("M6N", "M6P", "MPB1C", "MPB2C")),
    ("bias_p",    "supply",    0, ("MPB4",)),
)

# met3 trunks (net, width) from the rings outwards, summing nodes nearest
TRUNKS = (
    ("inp", 1000), ("inn", 1000), ("ma", 1000), ("mb", 1000), ("fn", 1500), ("fp", 1500), ("outp", 1500),
    ("outn", 1500), ("sn", 1500), ("sp", 1500), ("tail", 2000), ("vbp", 1000), ("vbs", 1000), ("vbpc", 1000),
    ("vbnc", 1000), ("cmfb_bias", 1000), ("tail_ref", 1000), ("src_ref", 1000), ("vcmfb", 1000), ("iref", 1000), ("vdd", 4000), ("vss", 4000),
)

# nets with wide tracks
WIDE = ("vdd", "vss", "tail")

# ---------------------------------------------------------------------------
# Placement (nm)
# ---------------------------------------------------------------------------

REGION_SPACE  = 2000     # between the tap rings of two regions
FIELD_GAP     = 1500     # tap rings to the nearest trunk
TRUNK_SPACE   = 600
WIDTH_STEP    = 1000     # of the inner width tried for the rows


# ---------------------------------------------------------------------------
# Sizing
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Plan:
    devices:   dict      # name: Device
    sequences: dict      # array: [(device, fingers), ...] in the order placed, rows not yet cut
    pair_rows: list      # [[(device, fingers), ...], ...], each with its dummies
    wanted:    dict      # generator cells: {cell: (model, settings, where)}


def split(fingers, count):
    """Fingers of count units, as equal as whole numbers allow, ascending."""
    base, extra = divmod(fingers, count)
    return [base] * (count - extra) + [base + 1] * extra


def unit_sizes(fingers, target):
    """The units of one device: whole below a target of 0, else near the target with an even count."""
    if not target or fingers <= target:
        return [fingers]
    ideal = fingers / target
    count = max(1, round(ideal))
    if count % 2:
        count = min((count - 1, count + 1), key=lambda value: (abs(value - ideal), -value))
    return split(fingers, max(1, min(count, fingers)))


def interleave(sizes):
    """Units of several devices ({device: [fingers, ...]}) in one palindromic order, spread evenly.

    A device with an odd count puts one unit in the middle; the mirrored halves take the sizes in pairs."""
    half, mirror, middle = [], [], []
    for order, (device, units) in enumerate(sizes.items()):
        units = sorted(units)
        if len(units) % 2:
            middle.append((device, units.pop(len(units) // 2)))
        count = len(units) // 2
        for k in range(count):
            key = ((k + 0.5) / count, order)
            half.append((key, (device, units[2 * k])))
            mirror.append((key, (device, units[2 * k + 1])))
    half.sort(key=lambda item: item[0])
    mirror.sort(key=lambda item: item[0])
    return [item for _, item in half] + middle + [item for _, item in reversed(mirror)]


def outside_in(sizes):
    """The sizes with the largest at the ends and the smallest in the middle."""
    left, right = [], []
    for index, size in enumerate(sorted(sizes, reverse=True)):
        (left if index % 2 == 0 else right).append(size)
    return left + right[::-1]


def pair_rows(path, devices, target):
    """Rows of the input pair: quads of equal units in alternating orders, a one-finger dummy at each end.

    The dummy's finger count sets the rows (two dummies of one finger in each)."""
    pair = devices["M1A"]
    dummies = devices[DUMMY].fingers
    if dummies % 2:
        raise FinsizerError(f"{path}: {NAME}.devices.{DUMMY}.nf is {dummies}; the layout draws two dummies of one "
                            f"finger in each row of the pair, so it must be even")
    rows = dummies // 2
    if pair.fingers < rows:
        raise FinsizerError(f"{path}: {NAME}.devices.M1A has {pair.fingers} fingers, fewer than the {rows} rows that "
                            f"{DUMMY}.nf = {dummies} asks for")

    groups = rows * max(1, min(pair.fingers // rows, round(pair.fingers / (rows * target))))
    sizes = split(pair.fingers, groups)
    found = []
    for row in range(rows):
        units = [(DUMMY, 1)]
        for index, fingers in enumerate(outside_in(sizes[row::rows])):
            units += [(device, fingers) for device in QUADS[(index + row) % 2]]
        found.append(units + [(DUMMY, 1)])
    return found


def plan(path, data):
    """The devices of the OTA, checked against what is drawn, and the order of their units."""
    cells = data["cells"]
    if NAME not in cells:
        raise FinsizerError(f"{path}: cell {NAME} is not in the sizing result")
    entry = cells[NAME]
    ports = entry.get("ports")
    if ports is not None and list(ports) != list(PORTS):
        raise FinsizerError(f"{path}: {NAME}.ports is {ports!r}, the layout draws {list(PORTS)!r}")

    devices = {}
    for name, (model, drain, gate, source, body) in DEVICES.items():
        where = f"{NAME}.devices.{name}"
        found = entry["devices"].get(name)
        if not isinstance(found, dict):
            raise FinsizerError(f"{path}: {where} is missing")
        for key, value in (("model", model), ("d", drain), ("g", gate), ("s", source), ("b", body)):
            if found.get(key) != value:
                raise FinsizerError(f"{path}: {where}.{key} is {found.get(key)!r}, the layout draws {value!r}")
        if whole(path, f"{where}.count", found.get("count", 1)) != 1:
            raise FinsizerError(f"{path}: {where}.count is {found.get('count')!r}; the schematic has one instance")

        width = number(path, f"{where}.w", found.get("w"), 0.15)
        length = snapped(path, f"{where}.l", number(path, f"{where}.l", found.get("l"), 0.15))
        nf = whole(path, f"{where}.nf", found.get("nf"))
        finger = snapped(path, f"{where}.w / nf", width / nf)
        if length < STAGGER:
            raise FinsizerError(f"{path}: {where}.l is {length / 1000:g} um; below {STAGGER / 1000:g} um the gate "
                                f"contacts alternate sides, which the arrays do not wire")
        devices[name] = Device(model, finger, length, nf)

    def described(device):
        return f"{device.fingers} fingers of {device.finger / 1000:g} x {device.length / 1000:g} um"

    names = [name for pair in INPUTS.values() for name in pair]
    for name in names[1:]:
        if devices[name] != devices[names[0]]:
            raise FinsizerError(f"{path}: {NAME}.devices.{name} has {described(devices[name])}, unlike {names[0]} "
                                f"({described(devices[names[0]])}); the common-centroid pair needs four equal devices")
    pair, dummy = devices[names[0]], devices[DUMMY]
    if (dummy.model, dummy.finger, dummy.length) != (pair.model, pair.finger, pair.length):
        raise FinsizerError(f"{path}: {NAME}.devices.{DUMMY} has fingers of {dummy.finger / 1000:g} x "
                            f"{dummy.length / 1000:g} um, unlike the pair's {pair.finger / 1000:g} x "
                            f"{pair.length / 1000:g} um")

    sequences, rows = {}, []
    for array, _, target, members in ARRAYS:
        if array == PAIR:
            rows = pair_rows(path, devices, target)
            continue
        sequences[array] = interleave({name: unit_sizes(devices[name].fingers, target) for name in members})

    wanted = {}
    for units in list(sequences.values()) + rows:
        for name, fingers in units:
            device = devices[name]
            wanted.setdefault(device.cell(fingers), (device.model, device.settings(fingers),
                                                     f"{path}: {NAME}.devices.{name}"))
    return Plan(devices, sequences, rows, wanted)


# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------

def unit(plan, name, fingers):
    _, drain, gate, source, _ = DEVICES[name]
    return Unit(name, plan.devices[name].cell(fingers), fingers, source, drain, gate)


def symmetric_counts(total, rows):
    """Units in each row; the longer rows lie in mirrored places, so that mirrored rows hold mirrored units."""
    base, extra = divmod(total, rows)
    counts = [base] * rows
    if extra % 2 and rows % 2:
        counts[rows // 2] += 1
        extra -= 1
    for k in range(extra // 2):
        counts[k] += 1
        counts[rows - 1 - k] += 1
    if extra % 2:
        counts[0] += 1
    return counts


def cut_rows(prints, units, width):
    """The sequence cut into the fewest rows that fit the width; a width under one unit leaves a unit a row."""
    total = row_width(prints, [item.cell for item in units])
    for count in range(max(1, math.ceil(total / width)), len(units) + 1):
        rows, start = [], 0
        for size in symmetric_counts(len(units), count):
            rows.append(units[start:start + size])
            start += size
        if all(row_width(prints, [item.cell for item in row]) <= width for row in rows):
            break
    return rows


@dataclass
class Floorplan:
    inner:  int          # inner width of every ring
    rows:   dict         # array: [[Unit, ...], ...]
    bands:  dict         # array: Band
    size:   tuple        # estimated (width, height)


def floorplan(plan, prints):
    """Rows of every array for the inner width that makes the cell nearest to square."""
    arrays = {array: [unit(plan, *item) for item in plan.sequences[array]] for array in plan.sequences}
    pair = [[unit(plan, *item) for item in row] for row in plan.pair_rows]
    bands = {array: band(prints, units, WIDE) for array, units in arrays.items()}
    bands[PAIR] = band(prints, pair[0], WIDE)
    field = sum(width + TRUNK_SPACE for _, width in TRUNKS) + FIELD_GAP

    least = max([row_width(prints, [item.cell for item in row]) for row in pair]
                + [prints[item.cell].content.width() for units in arrays.values() for item in units])
    most = max(least, max(row_width(prints, [item.cell for item in units]) for units in arrays.values()))
    best = None
    for inner in range(snap(least + 2 * MARGIN), snap(most + 2 * MARGIN) + WIDTH_STEP, WIDTH_STEP):
        rows = {array: cut_rows(prints, units, inner - 2 * MARGIN) for array, units in arrays.items()}
        rows[PAIR] = pair
        height = len(REGIONS) * TAP + (len(REGIONS) - 1) * REGION_SPACE
        height += sum(len(rows[array]) * (bands[array].height + 2 * MARGIN + TAP) for array in rows)
        size = (inner + 2 * TAP + field, height)
        if best is None or (max(size), size[0] * size[1]) < (max(best.size), best.size[0] * best.size[1]):
            best = Floorplan(inner, rows, bands, size)
    return best


# ---------------------------------------------------------------------------
# Cell
# ---------------------------------------------------------------------------

def draw(layout, plan, paths):
    """The OTA as a cell of the layout; returns its canvas, its size in um and the placement of the pair."""
    canvas = Canvas(NAME, layout)
    prints = {}
    for cell in sorted(plan.wanted):
        read_cell(layout, paths, cell)
        prints[cell] = footprint(layout, cell)
    frame = floorplan(plan, prints)
    inner = frame.inner

    ends = {}                # net: [(metal, low, high, right)]
    placement = []
    y = 0
    for region, kind, net, well in REGIONS:
        levels, cursor = [y], y + TAP
        for array, home, _, _ in ARRAYS:
            if home != region:
                continue
            # rows centred on the array's own axis
            shape = frame.bands[array]
            widths = [row_width(prints, [item.cell for item in units]) for units in frame.rows[array]]
            axis = MARGIN + max(widths) // 2
            for units, width in zip(frame.rows[array], widths):
                diff_top = cursor + MARGIN - shape.bottom
                x = snap(axis - width // 2)
                placed = place_row(canvas, prints, units, x, diff_top)
                covers(canvas, placed, "psdm" if units[0].cell.startswith("pfet") else "nsdm")
                for track, low, high, right in wire_row(canvas, units, placed, shape, diff_top):
                    ends.setdefault(track, []).append(("met2", low, high, right))
                if array == PAIR:
                    placement.append([(item.device, item.fingers,
                                       (row.diff.left + row.diff.right) / 2, (row.diff.bottom + row.diff.top) / 2)
                                      for item, row in zip(units, placed)])
                cursor = diff_top + shape.top + MARGIN
                levels.append(cursor)
                check_latchup(NAME, box(0, levels[-2] + TAP, inner, cursor))
                cursor += TAP

        for low, high in ladder(canvas, kind, 0, inner, levels):
            ends.setdefault(net, []).append(("met1", low, high, -TAP + INSET))
        if well:
            canvas.fill("nwell", box(-TAP, y, inner + TAP, cursor).enlarged(NWELL_OVER, NWELL_OVER))
        y = cursor + REGION_SPACE

    # trunks left of the rings
    right = -TAP - FIELD_GAP
    for net, width in TRUNKS:
        if net not in ends:
            raise FinsizerError(f"{NAME}: no wire reaches the trunk of {net}")
        trunk = (right - width, right)
        wires = ends.pop(net)
        for metal, low, high, end in wires:
            canvas.rect(metal, trunk[0], low, end, high)
        area = trunk_joins(canvas, trunk, [(metal, low, high) for metal, low, high, _ in wires])
        if net in PORTS:
            canvas.label("met3", net, snap((area.left + area.right) // 2), snap((area.bottom + area.top) // 2))
        right -= width + TRUNK_SPACE
    if ends:
        raise FinsizerError(f"{NAME}: no trunk is planned for {', '.join(sorted(ends))}")

    bounds = canvas.top.bbox()
    return canvas, (bounds.width() / 1000, bounds.height() / 1000), placement
