# ---------------------------------------------------------------------------
# tgate.py   Layouts of the bulk-switched transmission gates
# ---------------------------------------------------------------------------

import math

from finsizer.errors import FinsizerError
from finsizer.layout.drawing import (FINGER_MIN, FINGER_SPLIT, INSET, MARGIN, NWELL_OVER, PTAP_TO_NWELL, SIDE_SPACE,
                                     SPLIT_GAP, STAGGER, TAP, Canvas, Device, box, channel, check_latchup, covers,
                                     drop, footprint, gate_bus, line, line_width, lines, number, read_cell, snap,
                                     snapped, whole)

CELLS = ("tgate_in", "tgate_ref")
PORTS = ("a", "b", "en", "enb", "vdd", "vss")

# name: model, drain, gate, source, body, well
DEVICES = {
    "MN":  ("nfet_01v8_lvt", "a",  "en",  "b",   "pw",  "isolated"),
    "MNB": ("nfet_01v8_lvt", "a",  "en",  "pw",  "pw",  "isolated"),
    "MP":  ("pfet_01v8_lvt", "a",  "enb", "b",   "nw",  "nw"),
    "MPB": ("pfet_01v8_lvt", "a",  "enb", "nw",  "nw",  "nw"),
    "MNR": ("nfet_01v8_lvt", "pw", "enb", "vss", "vss", "substrate"),
    "MPR": ("pfet_01v8_lvt", "nw", "en",  "vdd", "vdd", "vdd"),
}
SWITCHES = ("MN", "MP")

# ---------------------------------------------------------------------------
# Placement (nm)
# ---------------------------------------------------------------------------

ROW_SPACE     = 200

# wells
DNWELL_IN     = 1030
DNWELL_OUT    = 400
DNWELL_OVER   = 200      # deep n-well above MPR
DNWELL_SPACE  = 4500     # deep n-well to an n-well of another net

# wiring
TRUNK         = 2200     # met2 of a and b
GATE_TRUNK    = 600      # met3 of en and enb
LINK          = 600      # met2 of pw and nw to their rings
LINK_X        = 300      # left edge of the nw link inside the rings
SPACE         = 300      # around the links
B_OFFSET      = 50       # b trunk beyond the inside of the rings

# estimates for choosing the rows of MN and MP
ROW_HEIGHT    = 900      # a row beyond its finger width
BAND_WIDTH    = 8500     # inside of the rings needed by MPR, MNR and the links
CELL_WIDTH    = 6000     # cell beyond the inside of the rings
CELL_HEIGHT   = 12000    # cell beyond its rows


# ---------------------------------------------------------------------------
# Sizing
# ---------------------------------------------------------------------------

def cell_devices(path, data, cell):
    """The six devices of one cell, checked against the topology that is drawn."""
    cells = data["cells"]
    if cell not in cells:
        raise FinsizerError(f"{path}: cell {cell} is not in the sizing result")
    entry = cells[cell]
    ports = entry.get("ports", list(PORTS))
    if list(ports) != list(PORTS):
        raise FinsizerError(f"{path}: {cell}.ports is {ports!r}, the layout draws {list(PORTS)!r}")

    devices = {}
    for name, (model, drain, gate, source, body, well) in DEVICES.items():
        found = entry["devices"].get(name)
        where = f"{cell}.devices.{name}"
        if not isinstance(found, dict):
            raise FinsizerError(f"{path}: {where} is missing")
        wanted = {"model": model, "d": drain, "g": gate, "s": source, "b": body, "well": well}
        for key, value in wanted.items():
            if found.get(key) != value:
                raise FinsizerError(f"{path}: {where}.{key} is {found.get(key)!r}, the layout draws {value!r}")

        width = number(path, f"{where}.w", found.get("w"), 0.15)
        length = snapped(path, f"{where}.l", number(path, f"{where}.l", found.get("l"), 0.15))
        nf = whole(path, f"{where}.nf", found.get("nf"))
        count = whole(path, f"{where}.count", found.get("count", 1))
        finger = snapped(path, f"{where}.w / nf", width / nf)

        least = FINGER_SPLIT if name in SWITCHES else FINGER_MIN
        if finger < least:
            raise FinsizerError(f"{path}: {where} has fingers of {finger / 1000:g} um, under the {least / 1000:g} um "
                                f"that the layout wires")
        if name not in SWITCHES and nf * count > 1 and length < STAGGER:
            raise FinsizerError(f"{path}: {where}.l is {length / 1000:g} um with {nf * count} fingers; below "
                                f"{STAGGER / 1000:g} um the gate contacts alternate sides, which only MN and MP allow")
        devices[name] = Device(model, finger, length, nf * count)
    return devices


def split(fingers, rows):
    """Fingers in each row, the first rows (beside the small device) taking fewer."""
    rows = max(1, min(rows, fingers))
    base, extra = divmod(fingers, rows)
    return [base] * (rows - extra) + [base + 1] * extra


def cell_rows(devices):
    """The rows of every device ({name: [fingers, ...]}) for the least estimated area of the cell."""
    n, p = devices["MN"], devices["MP"]
    small = {name: devices[name].fingers * devices[name].pitch + 600 + SIDE_SPACE for name in ("MNB", "MPB")}
    best = None
    for count in range(1, p.fingers + 1):
        p_rows = split(p.fingers, count)
        width = small["MPB"] + p_rows[-1] * p.pitch
        room = max(n.pitch, width - small["MNB"])
        n_rows = split(n.fingers, math.ceil(n.fingers / max(1, room // n.pitch)))
        core = max(width, small["MNB"] + n_rows[-1] * n.pitch, BAND_WIDTH)
        height = len(p_rows) * (p.finger + ROW_HEIGHT) + len(n_rows) * (n.finger + ROW_HEIGHT)
        area = (core + CELL_WIDTH) * (height + CELL_HEIGHT)
        if best is None or area < best[0]:
            best = (area, p_rows, n_rows)

    rows = {"MP": best[1], "MN": best[2]}
    for name in ("MNB", "MPB", "MNR", "MPR"):
        rows[name] = [devices[name].fingers]
    return rows


def plan(path, data, cell):
    """The devices and rows of one cell, and the generator cells they need ({cell: (model, settings, where)})."""
    devices = cell_devices(path, data, cell)
    rows = cell_rows(devices)
    wanted = {}
    for device, counts in rows.items():
        for fingers in counts:
            wanted.setdefault(devices[device].cell(fingers),
                              (devices[device].model, devices[device].settings(fingers),
                               f"{path}: {cell}.devices.{device}"))
    return devices, rows, wanted


# ---------------------------------------------------------------------------
# Cell
# ---------------------------------------------------------------------------

def draw_cell(canvas, devices, rows, prints):
    """The whole cell into the canvas; returns its size in um and its pins ({port: box}).

    From the bottom: the isolated p-well (MNB, MN) in its deep n-well, whose n-well band on top holds MPR and the
    vdd tap; the substrate band with MNR; the n-well nw (MPB, MP). a runs on met2 at the left, b at the right, en
    and enb on met3 over the rows."""
    name = canvas.top.name
    cells = {device: [devices[device].cell(fingers) for fingers in counts] for device, counts in rows.items()}
    n_groups = [[cells["MNB"][0], cells["MN"][0]]] + [[cell] for cell in cells["MN"][1:]]
    p_groups = [[cells["MPB"][0], cells["MP"][0]]] + [[cell] for cell in cells["MP"][1:]]
    mpr_print, mnr_print = prints[cells["MPR"][0]], prints[cells["MNR"][0]]

    def first_gate(groups):
        small, large = (prints[cell] for cell in groups[0])
        return MARGIN + small.content.width() + SIDE_SPACE + large.first_gate() - large.content.left

    # x plan: gate trunks right of the small devices, links and band devices between
    nw_link = (LINK_X, LINK_X + LINK)
    mpr_offset = mpr_print.first_gate() - mpr_print.content.left
    en_x = max(nw_link[1] + 2 * SPACE + mpr_offset, first_gate(n_groups))
    mpr_x = en_x - mpr_offset
    pw_link = (mpr_x + mpr_print.content.width() + 2 * SPACE, mpr_x + mpr_print.content.width() + 2 * SPACE + LINK)
    mnr_offset = mnr_print.first_gate() - mnr_print.content.left
    enb_x = max(pw_link[1] + SPACE + TAP + MARGIN + mnr_offset, first_gate(p_groups))
    mnr_x = enb_x - mnr_offset
    mnr_sides = (mnr_x - MARGIN, mnr_x + mnr_print.content.width() + MARGIN)
    core = snap(max([MARGIN + line_width(prints, group) + MARGIN for group in n_groups + p_groups]
                    + [mnr_sides[1] + TAP + SPACE]))

    # isolated p-well
    n_lines = lines(canvas, prints, n_groups, MARGIN, MARGIN, ROW_SPACE)
    n_rows = [row for found in n_lines for row in found]
    n_inner = box(0, 0, core, max(row.top for row in n_lines[-1]) + MARGIN)
    canvas.ring("p", n_inner)
    covers(canvas, n_rows, "nsdm")

    # deep n-well, n-well ring and top band with the vdd tap and MPR
    hole = n_inner.enlarged(TAP + PTAP_TO_NWELL, TAP + PTAP_TO_NWELL)
    tap_y = hole.top + NWELL_OVER
    canvas.tap_strip("n", 0, tap_y, core)
    mpr = line(canvas, prints, [cells["MPR"][0]], mpr_x, tap_y + TAP + MARGIN)[0]
    dnwell = box(hole.left - DNWELL_IN, hole.bottom - DNWELL_IN, hole.right + DNWELL_IN, mpr.top + DNWELL_OVER)
    canvas.rect("dnwell", dnwell.left, dnwell.bottom, dnwell.right, dnwell.top)
    well = dnwell.enlarged(DNWELL_OUT, DNWELL_OUT)
    canvas.rect("nwell", well.left, well.bottom, hole.left, hole.top)
    canvas.rect("nwell", hole.right, well.bottom, well.right, hole.top)
    canvas.rect("nwell", hole.left, well.bottom, hole.right, hole.bottom)
    canvas.rect("nwell", well.left, hole.top, well.right, well.top)

    # substrate band with MNR in its vss ring
    mnr_bottom = well.top + PTAP_TO_NWELL + TAP
    mnr = line(canvas, prints, [cells["MNR"][0]], mnr_x, mnr_bottom + MARGIN)[0]
    mnr_inner = box(mnr_sides[0], mnr_bottom, mnr_sides[1], mnr.top + MARGIN)
    mnr_outer = canvas.ring("p", mnr_inner)

    # n-well nw
    p_bottom = max(dnwell.top + DNWELL_SPACE, mnr_outer.top + PTAP_TO_NWELL) + NWELL_OVER + TAP
    p_lines = lines(canvas, prints, p_groups, MARGIN, p_bottom + MARGIN, ROW_SPACE)
    p_rows = [row for found in p_lines for row in found]
    p_inner = box(0, p_bottom, core, max(row.top for row in p_lines[-1]) + MARGIN)
    nwell = canvas.ring("n", p_inner).enlarged(NWELL_OVER, NWELL_OVER)
    canvas.rect("nwell", nwell.left, nwell.bottom, nwell.right, nwell.top)
    covers(canvas, p_rows, "psdm")

    check_latchup(name, n_inner)
    check_latchup(name, p_inner)

    # channels of the rows
    a_trunk = (-TRUNK, 0)
    b_trunk = (core + B_OFFSET, core + B_OFFSET + TRUNK)
    spans = {"a": [], "b": []}
    buses = {}
    for net, found, gate_x, inner in (("en", n_lines, en_x, n_inner), ("enb", p_lines, enb_x, p_inner)):
        buses[net] = [gate_bus(canvas, row_line, gate_x) for row_line in found]
        small, first = found[0]
        spans["a"] += channel(canvas, small, a_trunk[0], down=inner.bottom - TAP + INSET,
                              span=(max(small.diff.bottom, first.middle + SPLIT_GAP // 2), small.diff.top))
        for row in [first] + [row_line[0] for row_line in found[1:]]:
            a, b = channel(canvas, row, a_trunk[0], right=b_trunk[1])
            spans["a"].append(a)
            spans["b"].append(b)

    # MPR and MNR, and the nw and pw links to their rings
    buses["en"].append(gate_bus(canvas, [mpr], en_x))
    channel(canvas, mpr, nw_link[0], down=tap_y + INSET)
    buses["enb"].append(gate_bus(canvas, [mnr], enb_x))
    channel(canvas, mnr, pw_link[0], down=mnr_inner.bottom - TAP + INSET)
    drop(canvas, *nw_link, mpr.diff.bottom, (p_inner.bottom - TAP + INSET, p_inner.bottom - INSET))
    drop(canvas, *pw_link, mnr.diff.top, (n_inner.top + INSET, n_inner.top + TAP - INSET))

    # trunks, port labels and pins
    pins = {}
    for net, (x0, x1) in (("a", a_trunk), ("b", b_trunk)):
        low, high = min(s[0] for s in spans[net]), max(s[1] for s in spans[net])
        pins[net] = box(x0, low, x1, high)
        canvas.fill("met2", pins[net])
        canvas.label("met2", net, (x0 + x1) // 2, (low + high) // 2)
    for net, x in (("en", en_x), ("enb", enb_x)):
        low, high = min(s[0] for s in buses[net]), max(s[1] for s in buses[net])
        pins[net] = box(x - GATE_TRUNK // 2, low, x + GATE_TRUNK // 2, high)
        canvas.fill("met3", pins[net])
        canvas.label("met3", net, x, (low + high) // 2)
    canvas.label("met1", "vdd", core // 2, tap_y + TAP // 2)
    canvas.label("met1", "vss", (mnr_inner.left + mnr_inner.right) // 2, mnr_inner.bottom - TAP // 2)

    # met1 crosses the whole cell clear of other met1 at the heights of the vdd tap and of the vss ring's foot
    bounds = canvas.top.bbox()
    pins["vdd"] = box(bounds.left, tap_y + INSET, bounds.right, tap_y + TAP - INSET)
    pins["vss"] = box(bounds.left, mnr_inner.bottom - TAP + INSET, bounds.right, mnr_inner.bottom - INSET)
    return (bounds.width() / 1000, bounds.height() / 1000), pins


def draw(layout, name, devices, rows, paths):
    """One gate as a cell of the layout, from the generator cells at paths; returns its canvas, size and pins."""
    canvas = Canvas(name, layout)
    prints = {}
    for cell in sorted({devices[device].cell(fingers) for device, counts in rows.items() for fingers in counts}):
        read_cell(layout, paths, cell)
        prints[cell] = footprint(layout, cell)
    size, pins = draw_cell(canvas, devices, rows, prints)
    return canvas, size, pins
