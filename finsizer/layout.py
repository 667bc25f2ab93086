# ---------------------------------------------------------------------------
# layout.py   Layouts of the bulk-switched transmission gates
# ---------------------------------------------------------------------------

import math
import os
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from finsizer.errors import FinsizerError
from finsizer.sizing_file import read_sizing

try:
    import klayout.db as db
except ImportError:
    db = None

CELLS   = ("tgate_in", "tgate_ref")
PORTS   = ("a", "b", "en", "enb", "vdd", "vss")
TCL     = Path(__file__).with_name("layout_devices.tcl")
MAGICRC = "sky130A/libs.tech/magic/sky130A.magicrc"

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
# Layers
# ---------------------------------------------------------------------------

LAYERS = {
    "dnwell":   (64, 18),
    "nwell":    (64, 20),
    "diff":     (65, 20),
    "tap":      (65, 44),
    "poly":     (66, 20),
    "licon":    (66, 44),
    "li":       (67, 20),
    "mcon":     (67, 44),
    "met1":     (68, 20),
    "via1":     (68, 44),
    "met2":     (69, 20),
    "via2":     (69, 44),
    "met3":     (70, 20),
    "nsdm":     (93, 44),
    "psdm":     (94, 20),
    "npc":      (95, 20),
    "lvtn":     (125, 44),
    "boundary": (235, 4),
}
LABELS  = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}
CONTENT = ("diff", "poly", "licon", "li", "mcon", "met1", "npc")

# ---------------------------------------------------------------------------
# Rules and placement (nm)
# ---------------------------------------------------------------------------

GRID          = 5
ROUNDING      = 0.005    # largest relative change of a finger width by the grid
FINGER_MIN    = 420
FINGER_SPLIT  = 780      # both channel terminals on met2 over one finger
STAGGER       = 260      # shorter gates get contacts on both sides from the generator

# taps and contacts
TAP           = 410
BAND          = 330      # li and met1 over a tap
INSET         = (TAP - BAND) // 2
IMPLANT       = 125
LICON         = 170
LICON_PITCH   = 340
MCON          = 170
MCON_PITCH    = 360
VIA1          = 150
VIA1_PITCH    = 320
VIA1_ENCLOSE  = 85
VIA2          = 200
PATCH         = 370      # met2 between a via1 and a via2

# rows
STRIP         = 290      # met1 over a source or drain, wide enough for via1
SPLIT_GAP     = 140      # between the a and b strips over a row
GATE_BUS      = 400
ROW_SPACE     = 200
SIDE_SPACE    = 300
MARGIN        = 450      # devices to the inside of a tap ring

# wells
PTAP_TO_NWELL = 400
NWELL_OVER    = 300      # n-well beyond an n-tap
DNWELL_IN     = 1030
DNWELL_OUT    = 400
DNWELL_OVER   = 200      # deep n-well above MPR
DNWELL_SPACE  = 4500     # deep n-well to an n-well of another net
LATCHUP       = 14000    # half the least side of a tapped area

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

@dataclass(frozen=True)
class Device:
    model:   str
    finger:  int         # nm
    length:  int         # nm
    fingers: int

    def cell(self, fingers):
        return f"{self.model}_w{self.finger}_l{self.length}_nf{fingers}"

    @property
    def pitch(self):
        return self.length + 290


def number(path, where, value, least):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < least:
        raise FinsizerError(f"{path}: {where} is {value!r}, not a number of at least {least}")
    return float(value)


def whole(path, where, value):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise FinsizerError(f"{path}: {where} is {value!r}, not a whole number of at least 1")
    return value


def snapped(path, where, microns):
    """A length in nm on twice the grid, since the generator centres it."""
    nm = round(microns * 1000 / (2 * GRID)) * 2 * GRID
    if abs(nm - microns * 1000) > ROUNDING * microns * 1000:
        raise FinsizerError(f"{path}: {where} is {microns:.6g} um, which the {2 * GRID} nm grid changes by more "
                            f"than {ROUNDING:.1%}")
    return nm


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


# ---------------------------------------------------------------------------
# Devices from Magic
# ---------------------------------------------------------------------------

def draw_devices(wanted, folder):
    """Draw each {cell: (device, fingers, where)} into folder/CELL.gds with the kit's generator."""
    root = os.environ.get("PDK_ROOT")
    rcfile = Path(root or "", MAGICRC)
    if not root or not rcfile.is_file():
        raise FinsizerError(f"{rcfile}: the kit's magicrc is missing (is PDK_ROOT set?)")
    if shutil.which("magic") is None:
        raise FinsizerError("magic is not on PATH")

    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"source {{{TCL.resolve()}}}"]
    paths = {}
    for name, (device, fingers, _) in sorted(wanted.items()):
        paths[name] = (folder / f"{name}.gds").resolve()
        paths[name].unlink(missing_ok=True)
        settings = (f"w {device.finger / 1000:.3f} l {device.length / 1000:.3f} nf {fingers} m 1 guard 0 "
                    f"topc 1 botc 0 full_metal 1")
        lines.append(f"finsizer_device {name} sky130_fd_pr__{device.model} {{{settings}}} {{{paths[name]}}}")
    lines.append("quit -noprompt")
    job = folder / "devices.tcl"
    job.write_text("\n".join(lines) + "\n")

    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(job.resolve())]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (folder / "devices.log").write_text(result.stdout + result.stderr)
    for text in result.stdout.splitlines():
        if text.startswith("FINSIZER REFUSED "):
            name, key, asked, given = text.split()[2:6]
            raise FinsizerError(f"{wanted[name][2]}: the kit's generator draws {key} = {given} where {asked} is "
                                f"asked, so the layout would not match the schematic")
    missing = [name for name, path in paths.items() if not path.is_file()]
    if result.returncode != 0 or missing:
        raise FinsizerError(f"{job}: magic drew no {', '.join(missing) or 'devices'} (exit {result.returncode}): "
                            f"{(result.stderr or result.stdout).strip()[-300:]}")
    return paths


# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------

def box(x0, y0, x1, y1):
    return db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def snap(value):
    return int(round(value / GRID)) * GRID


class Canvas:
    """The top cell of one layout, drawn in nm."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        for value in (x0, y0, x1, y1):
            if value % GRID:
                raise FinsizerError(f"{self.top.name}: {layer} at {value} nm is off the {GRID} nm grid")
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(box(x0, y0, x1, y1))

    def label(self, metal, text, x, y):
        self.top.shapes(self.layout.layer(*LABELS[metal])).insert(db.Text(text, db.Trans(x, y)))

    def cuts(self, layer, size, pitch, x0, y0, x1, y1):
        """As many cuts as fit in a box, centred."""
        count_x = max(0, (x1 - x0 - size) // pitch + 1)
        count_y = max(0, (y1 - y0 - size) // pitch + 1)
        if not count_x or not count_y:
            raise FinsizerError(f"{self.top.name}: no {layer} fits in ({x0}, {y0}; {x1}, {y1}) nm")
        start_x = snap((x0 + x1 - (count_x - 1) * pitch - size) // 2)
        start_y = snap((y0 + y1 - (count_y - 1) * pitch - size) // 2)
        for i in range(count_x):
            for j in range(count_y):
                x, y = start_x + i * pitch, start_y + j * pitch
                self.rect(layer, x, y, x + size, y + size)

    def gate_stack(self, x, y):
        """via1, met2 and via2 from a gate bus up to a met3 trunk."""
        half = PATCH // 2 // GRID * GRID
        self.rect("met2", x - half, y - half, x + half, y + half)
        self.cuts("via1", VIA1, VIA1_PITCH, x - 100, y - 100, x + 100, y + 100)
        self.cuts("via2", VIA2, 2 * VIA2, x - 100, y - 100, x + 100, y + 100)

    def tap_strip(self, kind, x0, y0, x1):
        """A horizontal tap of height TAP with implant, contacts, li and met1."""
        y1 = y0 + TAP
        self.rect("tap", x0, y0, x1, y1)
        self.rect(kind + "sdm", x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
        self.rect("li", x0 + INSET, y0 + INSET, x1 - INSET, y1 - INSET)
        self.rect("met1", x0 + INSET, y0 + INSET, x1 - INSET, y1 - INSET)
        self.cuts("licon", LICON, LICON_PITCH, x0 + 120, y0 + 120, x1 - 120, y1 - 120)
        self.cuts("mcon", MCON, MCON_PITCH, x0 + INSET + 80, y0 + 120, x1 - INSET - 80, y1 - 120)

    def ring(self, kind, inner):
        """A tap ring of width TAP around the box inner; returns its outer box."""
        l, b, r, t = inner.left, inner.bottom, inner.right, inner.top
        self.tap_strip(kind, l - TAP, b - TAP, r + TAP)
        self.tap_strip(kind, l - TAP, t, r + TAP)
        for x0 in (l - TAP, r):
            x1 = x0 + TAP
            self.rect("tap", x0, b, x1, t)
            self.rect(kind + "sdm", x0 - IMPLANT, b, x1 + IMPLANT, t)
            self.rect("li", x0 + INSET, b - TAP + INSET, x1 - INSET, t + TAP - INSET)
            self.rect("met1", x0 + INSET, b - TAP + INSET, x1 - INSET, t + TAP - INSET)
            self.cuts("licon", LICON, LICON_PITCH, x0 + 120, b + 170, x1 - 120, t - 170)
            self.cuts("mcon", MCON, MCON_PITCH, x0 + 120, b + 200, x1 - 120, t - 200)
        return box(l - TAP, b - TAP, r + TAP, t + TAP)


# ---------------------------------------------------------------------------
# Rows of fingers
# ---------------------------------------------------------------------------

@dataclass
class Footprint:
    """A device cell; boxes relative to its origin, or to the top cell once placed."""
    cell:    object
    content: object
    diff:    object
    strips:  list        # met1 over the sources and drains, left to right
    above:   list        # met1 over the gate contacts above the diffusion
    below:   list        # and below it, for gates shorter than STAGGER
    implant: object
    lvtn:    object

    def moved(self, dx, dy):
        shift = lambda boxes: [item.moved(dx, dy) for item in boxes]
        return Footprint(self.cell, self.content.moved(dx, dy), self.diff.moved(dx, dy), shift(self.strips),
                         shift(self.above), shift(self.below), self.implant.moved(dx, dy), self.lvtn.moved(dx, dy))

    @property
    def bus(self):
        return min(pad.bottom for pad in self.above)

    @property
    def bus_below(self):
        return max(pad.top for pad in self.below) if self.below else None

    @property
    def top(self):
        return max(self.content.top, self.bus + GATE_BUS)

    @property
    def bottom(self):
        return self.content.bottom if not self.below else min(self.content.bottom, self.bus_below - GATE_BUS)

    @property
    def middle(self):
        return snap((self.diff.bottom + self.diff.top) // 2)

    def first_gate(self):
        return self.above[0].center().x


def footprint(layout, name):
    cell = layout.cell(name)
    if cell is None:
        raise FinsizerError(f"{name}: the device's GDS holds no cell of that name")
    cell.shapes(layout.layer(*LAYERS["boundary"])).clear()

    def bounds(*names):
        region = db.Region()
        for layer in names:
            region.insert(db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer]))))
        return region.bbox()

    diff = bounds("diff")
    metal = sorted((s.box for s in cell.shapes(layout.layer(*LAYERS["met1"])).each() if s.is_box()),
                   key=lambda item: item.center().x)
    strips = [m for m in metal if m.bottom < diff.top and m.top > diff.bottom]
    above = [m for m in metal if m.bottom >= diff.top]
    below = [m for m in metal if m.top <= diff.bottom]
    if diff.empty() or len(strips) < 2 or not above:
        raise FinsizerError(f"{name}: the generator's device has no diffusion, contacts or gate pads where expected")
    return Footprint(cell, bounds(*CONTENT), diff, strips, above, below, bounds("nsdm", "psdm"), bounds("lvtn"))


def place(canvas, found, x, diff_top):
    """A device cell with its content's left edge at x and its diffusion's top at diff_top."""
    dx, dy = x - found.content.left, diff_top - found.diff.top
    canvas.top.insert(db.CellInstArray(found.cell.cell_index(), db.Trans(dx, dy)))
    return found.moved(dx, dy)


def line(canvas, prints, cells, x, y):
    """Device cells side by side from x with their diffusion tops aligned, the lowest reach at y."""
    found = [prints[cell] for cell in cells]
    diff_top = y + max(item.diff.top - item.bottom for item in found)
    rows = []
    for item in found:
        rows.append(place(canvas, item, x, diff_top))
        x = rows[-1].content.right + SIDE_SPACE
    return rows


def lines(canvas, prints, groups, x, y):
    placed = []
    for cells in groups:
        placed.append(line(canvas, prints, cells, x, y))
        y = max(row.top for row in placed[-1]) + ROW_SPACE
    return placed


def line_width(prints, cells):
    return sum(prints[cell].content.width() for cell in cells) + SIDE_SPACE * (len(cells) - 1)


# ---------------------------------------------------------------------------
# Wiring
# ---------------------------------------------------------------------------

def gate_bus(canvas, rows, gate_x):
    """met1 over the gate contacts of a line, out to the gate trunk at gate_x; returns the buses' y span."""
    pads = [pad for row in rows for pad in row.above]
    bus = min(row.bus for row in rows)
    canvas.rect("met1", min(min(p.left for p in pads), gate_x - 300), bus,
                max(max(p.right for p in pads), gate_x + 300), bus + GATE_BUS)
    canvas.gate_stack(gate_x, bus + GATE_BUS // 2)
    low = bus

    pads = [pad for row in rows for pad in row.below]
    if pads:
        top = max(row.bus_below for row in rows if row.below)
        canvas.rect("met1", min(min(p.left for p in pads), gate_x - 300), top - GATE_BUS,
                    max(max(p.right for p in pads), gate_x + 300), top)
        canvas.gate_stack(gate_x, top - GATE_BUS // 2)
        low = top - GATE_BUS
    return low, bus + GATE_BUS


def channel(canvas, row, left, right=None, down=None, span=None):
    """Even strips on met2 to x = left over span; odd strips on met2 to x = right, or on met1 down to y = down.

    Returns the y span of each met2 strip drawn, even first."""
    for strip in row.strips:
        x = strip.center().x
        canvas.rect("met1", x - STRIP // 2, strip.bottom, x + STRIP // 2, strip.top)
    even, odd = row.strips[0::2], row.strips[1::2]

    if span is None:
        span = (row.middle + SPLIT_GAP // 2 if right is not None else row.diff.bottom, row.diff.top)
    low, high = span
    canvas.rect("met2", left, low, max(s.center().x for s in even) + 200, high)
    for strip in even:
        x = strip.center().x
        canvas.cuts("via1", VIA1, VIA1_PITCH, x - 75, low + VIA1_ENCLOSE, x + 75, high - VIA1_ENCLOSE)
    if right is None:
        for strip in odd:
            x = strip.center().x
            canvas.rect("met1", x - STRIP // 2, down, x + STRIP // 2, strip.bottom)
        return [span]

    low, high = row.diff.bottom, row.middle - SPLIT_GAP // 2
    canvas.rect("met2", min(s.center().x for s in odd) - 200, low, right, high)
    for strip in odd:
        x = strip.center().x
        canvas.cuts("via1", VIA1, VIA1_PITCH, x - 75, low + VIA1_ENCLOSE, x + 75, high - VIA1_ENCLOSE)
    return [span, (low, high)]


def drop(canvas, x0, x1, y, side):
    """met2 from y to the met1 of a ring side at (low, high), with via1 onto it."""
    low, high = side
    canvas.rect("met2", x0, min(y, low), x1, max(y, high))
    canvas.cuts("via1", VIA1, VIA1_PITCH, x0 + VIA1_ENCLOSE, low + VIA1_ENCLOSE, x1 - VIA1_ENCLOSE,
                high - VIA1_ENCLOSE)


def covers(canvas, rows, implant):
    """One implant and one lvtn over all rows of a well, closing the gaps between rows."""
    for layer, boxes in ((implant, [row.implant for row in rows]), ("lvtn", [row.lvtn for row in rows])):
        union = boxes[0]
        for item in boxes[1:]:
            union = union + item
        canvas.rect(layer, union.left, union.bottom, union.right, union.top)


def check_latchup(name, inner):
    if min(inner.width(), inner.height()) / 2 > LATCHUP:
        raise FinsizerError(f"{name}: a tapped area of {inner.width() / 1000:g} x {inner.height() / 1000:g} um "
                            f"leaves diffusion more than {LATCHUP / 1000:g} um from its tap ring")


# ---------------------------------------------------------------------------
# Cell
# ---------------------------------------------------------------------------

def draw_cell(canvas, devices, rows, prints):
    """The whole cell into the canvas; returns its size in um.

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
    n_lines = lines(canvas, prints, n_groups, MARGIN, MARGIN)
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
    p_lines = lines(canvas, prints, p_groups, MARGIN, p_bottom + MARGIN)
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

    # trunks and port labels
    for net, (x0, x1) in (("a", a_trunk), ("b", b_trunk)):
        low, high = min(s[0] for s in spans[net]), max(s[1] for s in spans[net])
        canvas.rect("met2", x0, low, x1, high)
        canvas.label("met2", net, (x0 + x1) // 2, (low + high) // 2)
    for net, x in (("en", en_x), ("enb", enb_x)):
        low, high = min(s[0] for s in buses[net]), max(s[1] for s in buses[net])
        canvas.rect("met3", x - GATE_TRUNK // 2, low, x + GATE_TRUNK // 2, high)
        canvas.label("met3", net, x, (low + high) // 2)
    canvas.label("met1", "vdd", core // 2, tap_y + TAP // 2)
    canvas.label("met1", "vss", (mnr_inner.left + mnr_inner.right) // 2, mnr_inner.bottom - TAP // 2)

    bounds = canvas.top.bbox()
    return bounds.width() / 1000, bounds.height() / 1000


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def main(arguments):
    if db is None:
        raise FinsizerError("the Python module klayout.db is missing (pip install klayout)")
    path = Path(arguments.sizing)
    data = read_sizing(path)
    names = list(arguments.cells) or list(CELLS)
    for name in names:
        if name not in CELLS:
            raise FinsizerError(f"{name}: no layout is drawn for this cell (only {', '.join(CELLS)})")

    plans = {}
    wanted = {}
    for name in names:
        devices = cell_devices(path, data, name)
        rows = cell_rows(devices)
        plans[name] = (devices, rows)
        for device, counts in rows.items():
            for fingers in counts:
                wanted.setdefault(devices[device].cell(fingers), (devices[device], fingers,
                                                                  f"{path}: {name}.devices.{device}"))

    out = Path(arguments.out)
    drawn = draw_devices(wanted, out.parent / "devices")
    out.mkdir(parents=True, exist_ok=True)

    for name, (devices, rows) in plans.items():
        canvas = Canvas(name)
        prints = {}
        for cell in {devices[device].cell(fingers) for device, counts in rows.items() for fingers in counts}:
            canvas.layout.read(str(drawn[cell]))
            prints[cell] = footprint(canvas.layout, cell)
        size = draw_cell(canvas, devices, rows, prints)
        target = out / f"{name}.gds"
        canvas.layout.write(str(target))
        print(f"finsizer layout: {target} ({size[0]:.2f} x {size[1]:.2f} um)")
