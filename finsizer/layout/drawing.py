# ---------------------------------------------------------------------------
# drawing.py   Shared drawing: canvas, kit devices, taps, rings and vias
# ---------------------------------------------------------------------------

import copy
import math
import os
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from finsizer.errors import FinsizerError

try:
    import klayout.db as db
except ImportError:
    db = None

TCL     = Path(__file__).with_name("devices.tcl")
MAGICRC = "sky130A/libs.tech/magic/sky130A.magicrc"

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
    "via3":     (70, 44),
    "met4":     (71, 20),
    "capm":     (89, 44),
    "nsdm":     (93, 44),
    "psdm":     (94, 20),
    "npc":      (95, 20),
    "lvtn":     (125, 44),
    "boundary": (235, 4),
}
LABELS  = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
CONTENT = ("diff", "poly", "licon", "li", "mcon", "met1", "npc")
METALS  = ("met1", "met2", "met3", "met4")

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

# vias: cut, pitch, and the margin of the cuts inside their metals
VIAS          = {
    "via1": (150, 320, 85),
    "via2": (200, 400, 90),
    "via3": (200, 400, 90),
}
VIA1, VIA1_PITCH, VIA1_ENCLOSE = VIAS["via1"]
VIA2          = VIAS["via2"][0]
PATCH         = 370      # met2 between a via1 and a via2
PAD           = 250      # half side of a via stack, for the met3 and met4 area

# rows
STRIP         = 290      # met1 over a source or drain, wide enough for via1
SPLIT_GAP     = 140      # between the two terminal bars over a row
GATE_BUS      = 400
SIDE_SPACE    = 300
MARGIN        = 450      # devices to the inside of a tap ring

# wells
PTAP_TO_NWELL = 400
NWELL_OVER    = 300      # n-well beyond an n-tap
LATCHUP       = 14000    # half the least side of a tapped area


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

    def settings(self, fingers):
        return (f"w {self.finger / 1000:.3f} l {self.length / 1000:.3f} nf {fingers} m 1 guard 0 topc 1 botc 0 "
                f"full_metal 1")

    @property
    def pitch(self):
        return self.length + 290


@dataclass(frozen=True)
class Capacitor:
    model:  str
    width:  int          # nm
    length: int          # nm

    def cell(self):
        return f"{self.model}_w{self.width}_l{self.length}"

    def settings(self):
        return f"w {self.width / 1000:.3f} l {self.length / 1000:.3f} nx 1 ny 1"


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


# ---------------------------------------------------------------------------
# Devices from Magic
# ---------------------------------------------------------------------------

def draw_devices(wanted, folder):
    """Draw each {cell: (model, settings, where)} into folder/CELL.gds with the kit's generator."""
    root = os.environ.get("PDK_ROOT")
    rcfile = Path(root or "", MAGICRC)
    if not root or not rcfile.is_file():
        raise FinsizerError(f"{rcfile}: the kit's magicrc is missing (is PDK_ROOT set?)")
    if shutil.which("magic") is None:
        raise FinsizerError("magic is not on PATH")

    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"source {{{TCL.resolve()}}}"]
    paths = {}
    for name, (model, settings, _) in sorted(wanted.items()):
        paths[name] = (folder / f"{name}.gds").resolve()
        paths[name].unlink(missing_ok=True)
        lines.append(f"finsizer_device {name} sky130_fd_pr__{model} {{{settings}}} {{{paths[name]}}}")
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


def read_cell(layout, paths, name):
    """A generator's cell, read into the layout once, without its boundary."""
    cell = layout.cell(name)
    if cell is None:
        layout.read(str(paths[name]))
        cell = layout.cell(name)
        if cell is None:
            raise FinsizerError(f"{paths[name]}: the device's GDS holds no cell {name}")
        cell.shapes(layout.layer(*LAYERS["boundary"])).clear()
    return cell


# ---------------------------------------------------------------------------
# Canvas
# ---------------------------------------------------------------------------

def box(x0, y0, x1, y1):
    return db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def snap(value):
    return int(round(value / GRID)) * GRID


class Canvas:
    """One cell of a layout, drawn in nm. Its mirrored view draws every shape reflected about x = 0."""

    def __init__(self, name, layout=None):
        if layout is None:
            layout = db.Layout()
            layout.dbu = 0.001
        self.layout = layout
        self.top = layout.create_cell(name)
        self.sign = 1

    def mirrored(self):
        view = copy.copy(self)
        view.sign = -self.sign
        return view

    def transform(self, trans):
        return trans if self.sign > 0 else db.Trans(db.Trans.M90) * trans

    def insert(self, cell, trans):
        return self.top.insert(db.CellInstArray(cell.cell_index(), self.transform(trans)))

    def rect(self, layer, x0, y0, x1, y1):
        for value in (x0, y0, x1, y1):
            if value % GRID:
                raise FinsizerError(f"{self.top.name}: {layer} at {value} nm is off the {GRID} nm grid")
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(box(self.sign * x0, y0, self.sign * x1, y1))

    def fill(self, layer, area):
        self.rect(layer, area.left, area.bottom, area.right, area.top)

    def label(self, metal, text, x, y):
        self.top.shapes(self.layout.layer(*LABELS[metal])).insert(db.Text(text, db.Trans(self.sign * x, y)))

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

    def vias(self, lower, upper, area):
        """Cuts between two metals over an area that both already cover."""
        for index in range(METALS.index(lower), METALS.index(upper)):
            name = f"via{index + 1}"
            size, pitch, margin = VIAS[name]
            self.cuts(name, size, pitch, area.left + margin, area.bottom + margin, area.right - margin,
                      area.top - margin)

    def stack(self, lower, upper, x, y, half=PAD):
        """A square pad on every metal from lower to upper at (x, y), with the cuts between them."""
        area = box(x - half, y - half, x + half, y + half)
        for metal in METALS[METALS.index(lower):METALS.index(upper) + 1]:
            self.fill(metal, area)
        self.vias(lower, upper, area)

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


def bounds(layout, cell, *names):
    region = db.Region()
    for layer in names:
        region.insert(db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer]))))
    return region.bbox()


def footprint(layout, name):
    cell = layout.cell(name)
    if cell is None:
        raise FinsizerError(f"{name}: the device's GDS holds no cell of that name")

    diff = bounds(layout, cell, "diff")
    metal = sorted((s.box for s in cell.shapes(layout.layer(*LAYERS["met1"])).each() if s.is_box()),
                   key=lambda item: item.center().x)
    strips = [m for m in metal if m.bottom < diff.top and m.top > diff.bottom]
    above = [m for m in metal if m.bottom >= diff.top]
    below = [m for m in metal if m.top <= diff.bottom]
    if diff.empty() or len(strips) < 2 or not above:
        raise FinsizerError(f"{name}: the generator's device has no diffusion, contacts or gate pads where expected")
    return Footprint(cell, bounds(layout, cell, *CONTENT), diff, strips, above, below,
                     bounds(layout, cell, "nsdm", "psdm"), bounds(layout, cell, "lvtn"))


def place(canvas, found, x, diff_top):
    """A device cell with its content's left edge at x and its diffusion's top at diff_top."""
    dx, dy = x - found.content.left, diff_top - found.diff.top
    canvas.insert(found.cell, db.Trans(dx, dy))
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


def lines(canvas, prints, groups, x, y, space):
    placed = []
    for cells in groups:
        placed.append(line(canvas, prints, cells, x, y))
        y = max(row.top for row in placed[-1]) + space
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


def strips_on_met1(canvas, row):
    for strip in row.strips:
        x = strip.center().x
        canvas.rect("met1", x - STRIP // 2, strip.bottom, x + STRIP // 2, strip.top)


def bar(canvas, strips, x0, x1, low, high):
    """A met2 bar from x0 to x1 over the height (low, high), with via1 onto each of the strips."""
    canvas.rect("met2", x0, low, x1, high)
    for strip in strips:
        x = strip.center().x
        canvas.cuts("via1", VIA1, VIA1_PITCH, x - 75, low + VIA1_ENCLOSE, x + 75, high - VIA1_ENCLOSE)


def channel(canvas, row, left, right=None, down=None, span=None):
    """Even strips on met2 to x = left over span; odd strips on met2 to x = right, or on met1 down to y = down.

    Returns the y span of each met2 strip drawn, even first."""
    strips_on_met1(canvas, row)
    even, odd = row.strips[0::2], row.strips[1::2]

    if span is None:
        span = (row.middle + SPLIT_GAP // 2 if right is not None else row.diff.bottom, row.diff.top)
    low, high = span
    bar(canvas, even, left, max(s.center().x for s in even) + 200, low, high)
    if right is None:
        for strip in odd:
            x = strip.center().x
            canvas.rect("met1", x - STRIP // 2, down, x + STRIP // 2, strip.bottom)
        return [span]

    low, high = row.diff.bottom, row.middle - SPLIT_GAP // 2
    bar(canvas, odd, min(s.center().x for s in odd) - 200, right, low, high)
    return [span, (low, high)]


def drop(canvas, x0, x1, y, side):
    """met2 from y to the met1 of a ring side at (low, high), with via1 onto it."""
    low, high = side
    canvas.rect("met2", x0, min(y, low), x1, max(y, high))
    canvas.cuts("via1", VIA1, VIA1_PITCH, x0 + VIA1_ENCLOSE, low + VIA1_ENCLOSE, x1 - VIA1_ENCLOSE,
                high - VIA1_ENCLOSE)


def crossing(canvas, lower, upper, x0, x1, span):
    """Pads and cuts where a vertical wire from x0 to x1 on lower meets a line over span on upper."""
    area = box(x0, span[0], x1, span[1])
    for metal in METALS[METALS.index(lower) + 1:METALS.index(upper)]:
        canvas.fill(metal, area)
    canvas.vias(lower, upper, area)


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
# Rows of units wired by tracks
# ---------------------------------------------------------------------------

TRACK         = 400      # met2 track, wide enough for via1 and via2
TRACK_SPACE   = 200
TRACK_WIDE    = 800      # widest track over a diffusion
CHANNEL_GAP   = 200      # device content to a channel of tracks below it
EDGE          = 200      # track beyond its last via
WIDE_METAL    = 3000     # met1 as wide and as tall keeps 280 nm from other met1 (met1.3b)


@dataclass(frozen=True)
class Unit:
    """One device cell of a row; even strips carry source, odd strips drain."""
    device:  str
    cell:    str
    fingers: int
    source:  str
    drain:   str
    gate:    str


@dataclass
class Band:
    """Track spans of a row, relative to the top of its diffusion."""
    channel: dict        # net: (low, high) over the diffusion, or below it when over is False
    gates:   dict        # net: (low, high) above the gate contacts
    over:    bool
    bottom:  int
    top:     int

    @property
    def height(self):
        return self.top - self.bottom


def nets_of(units):
    """Channel and gate nets of some units, in the order of their first use."""
    channel, gates = [], []
    for unit in units:
        for net in (unit.source, unit.drain):
            if net not in channel:
                channel.append(net)
        if unit.gate not in gates:
            gates.append(unit.gate)
    return channel, gates


def stacked_tracks(levels, start, step):
    """Track spans of the nets in levels ({net: level}), one step apart from start."""
    return {net: (start + i * step, start + i * step + TRACK) if step > 0 else
            (start + i * step - TRACK, start + i * step) for net, i in levels.items()}


def band(prints, units, wide=(), widest=TRACK_WIDE, levels=None):
    """Where the tracks of a row of units lie, for every net that the units use.

    Tracks of the nets in wide may take up to widest over the diffusion; the others keep to TRACK. Each net has a
    level of its own unless levels ({net: level} of the channel and of the gates) puts some nets on one."""
    found = [prints[unit.cell] for unit in units]
    channel, gates = nets_of(units)
    channel_levels, gate_levels = levels or ({net: i for i, net in enumerate(channel)},
                                             {net: i for i, net in enumerate(gates)})
    low = max(strip.bottom - item.diff.top for item in found for strip in item.strips)
    high = min(strip.top - item.diff.top for item in found for strip in item.strips)
    content_low = min(item.content.bottom - item.diff.top for item in found)

    # channel tracks over the diffusion, or below it
    count = max(channel_levels.values()) + 1
    width = min(widest, ((high - low - (count - 1) * TRACK_SPACE) // count) // GRID * GRID)
    over = width >= TRACK
    if over:
        step = (high - low - width) // max(1, count - 1) // GRID * GRID if count > 1 else 0
        start = high - width if count > 1 else snap((low + high - width) // 2)
        spans = {net: (start - i * step, start - i * step + (width if net in wide else TRACK))
                 for net, i in channel_levels.items()}
        bottom = content_low
    else:
        spans = stacked_tracks(channel_levels, content_low - CHANNEL_GAP, -(TRACK + TRACK_SPACE))
        bottom = min(span[0] for span in spans.values())

    # gate tracks
    start = max(pad.bottom - item.diff.top for item in found for pad in item.above)
    gate_spans = stacked_tracks(gate_levels, start, TRACK + TRACK_SPACE)
    top = max([item.content.top - item.diff.top for item in found] + [span[1] for span in gate_spans.values()])
    return Band(spans, gate_spans, over, bottom, top)


def row_width(prints, cells):
    return sum(prints[cell].content.width() for cell in cells) + SIDE_SPACE * (len(cells) - 1)


def place_row(canvas, prints, units, x, diff_top):
    """Units side by side from x with their diffusion tops at diff_top; returns their placed footprints."""
    placed = []
    for unit in units:
        placed.append(place(canvas, prints[unit.cell], x, diff_top))
        x = placed[-1].content.right + SIDE_SPACE
    return placed


def wire_row(canvas, units, placed, shape, diff_top):
    """Strips and gates of a placed row onto its tracks; returns [(net, low, high, right end)] of the tracks."""
    ends = {}

    def reach(net, span, x):
        low, high = span[0] + diff_top, span[1] + diff_top
        ends[net, low] = (low, high, max(ends.get((net, low), (0, 0, x))[2], x + EDGE))
        return low, high

    for unit, row in zip(units, placed):
        strips_on_met1(canvas, row)
        for index, strip in enumerate(row.strips):
            net = unit.drain if index % 2 else unit.source
            x = strip.center().x
            low, high = reach(net, shape.channel[net], x)
            if not shape.over:
                canvas.rect("met1", x - STRIP // 2, low, x + STRIP // 2, strip.bottom)
            canvas.cuts("via1", VIA1, VIA1_PITCH, x - 75, low + VIA1_ENCLOSE, x + 75, high - VIA1_ENCLOSE)

        # gate block up to its track
        left = min(pad.left for pad in row.above)
        right = max(pad.right for pad in row.above)
        grow = max(0, VIA1 + 2 * VIA1_ENCLOSE - (right - left) + 2 * GRID - 1) // (2 * GRID) * GRID
        left, right = left - grow, right + grow
        bottom = min(pad.bottom for pad in row.above)
        low, high = reach(unit.gate, shape.gates[unit.gate], right)
        if min(right - left, high - bottom) < WIDE_METAL:
            canvas.rect("met1", left, bottom, right, high)
            canvas.cuts("via1", VIA1, VIA1_PITCH, left + VIA1_ENCLOSE, low + VIA1_ENCLOSE, right - VIA1_ENCLOSE,
                        high - VIA1_ENCLOSE)
            continue

        # A block this wide and tall would need the wide-metal spacing from the strips just below the contacts,
        # so a bar joins the contacts and a column rises from each to the track.
        canvas.rect("met1", left, bottom, right, max(pad.top for pad in row.above))
        for pad in row.above:
            grow = max(0, VIA1 + 2 * VIA1_ENCLOSE - pad.width() + 2 * GRID - 1) // (2 * GRID) * GRID
            canvas.rect("met1", pad.left - grow, bottom, pad.right + grow, high)
            canvas.cuts("via1", VIA1, VIA1_PITCH, pad.left - grow + VIA1_ENCLOSE, low + VIA1_ENCLOSE,
                        pad.right + grow - VIA1_ENCLOSE, high - VIA1_ENCLOSE)
    return [(net, *span) for (net, _), span in ends.items()]


# ---------------------------------------------------------------------------
# Tap ladders and trunks
# ---------------------------------------------------------------------------

def ladder(canvas, kind, left, right, levels):
    """A tap ring around x = left to right with a rung at each of levels (bottoms of the rungs, rising).

    Returns the met1 band (low, high) of each rung."""
    bands = []
    for y in levels:
        canvas.tap_strip(kind, left - TAP, y, right + TAP)
        bands.append((y + INSET, y + TAP - INSET))
    for low, high in zip(levels, levels[1:]):
        b, t = low + TAP, high
        for x0 in (left - TAP, right):
            x1 = x0 + TAP
            canvas.rect("tap", x0, b, x1, t)
            canvas.rect(kind + "sdm", x0 - IMPLANT, b, x1 + IMPLANT, t)
            canvas.rect("li", x0 + INSET, b - INSET, x1 - INSET, t + INSET)
            canvas.rect("met1", x0 + INSET, b - INSET, x1 - INSET, t + INSET)
            if t - b >= LICON + 2 * 170:
                canvas.cuts("licon", LICON, LICON_PITCH, x0 + 120, b + 170, x1 - 120, t - 170)
            if t - b >= MCON + 2 * 200:
                canvas.cuts("mcon", MCON, MCON_PITCH, x0 + 120, b + 200, x1 - 120, t - 200)
    return bands


def trunk_joins(canvas, trunk, joins):
    """A vertical met3 trunk (left, right) over every join, with the vias of each.

    joins: (lower metal, low, high) of horizontal wires that reach the trunk's left edge."""
    left, right = trunk
    low = min(item[1] for item in joins)
    high = max(item[2] for item in joins)
    canvas.rect("met3", left, low, right, high)
    for metal, y0, y1 in joins:
        area = box(left, y0, right, y1)
        if metal == "met1":
            area = area.enlarged(0, max(0, (2 * PAD - area.height()) // 2))
            canvas.fill("met1", area)
            canvas.fill("met2", area)
        canvas.vias(metal, "met3", area)
    return box(left, low, right, high)
