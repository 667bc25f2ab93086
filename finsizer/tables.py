# ---------------------------------------------------------------------------
# tables.py   gm/ID tables swept in ngspice
# ---------------------------------------------------------------------------

import math
import sys
import time
import zipfile
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from finsizer import ngspice
from finsizer.corners import read_corners
from finsizer.errors import FinsizerError

# ---------------------------------------------------------------------------
# Grid
# ---------------------------------------------------------------------------

FORMAT = 2

# The kit's models are binned by finger width W/nf (ngspice's hsa
# behaviour), so a table holds only for fingers of the bin it was swept in.
# In the combined library the bins of nfet_01v8_lvt change at 1, 3, 5 and
# 7 um and those of pfet_01v8_lvt at 0.55, 1, 3, 5 and 7 um, at every
# length of the grid. Each width below sits at least 0.3 um inside one bin
# of both devices, and each is swept as a single finger. Note that at the
# ss and ff corners the kit also shifts V_TH by an amount that scales with
# the total W and W L of an instance, which a table of one finger does not
# hold (up to 10 mV for six fingers of 1.3 um at ss_cold).
FINGER_WIDTHS = (1.3, 4.0)
FINGER_MATCH  = 1e-9      # um

LENGTHS = (0.35, 0.5, 0.75, 1.0, 1.5, 2.0)
VGS_START, VGS_STOP, VGS_STEP = 0.0, 1.6, 0.025
VDS_START, VDS_STOP, VDS_STEP = 0.0, 1.6, 0.025
VSB_START, VSB_STOP, VSB_STEP = 0.0, 1.4, 0.2

DEVICES = {
    "sky130_fd_pr__nfet_01v8_lvt": "n",
    "sky130_fd_pr__pfet_01v8_lvt": "p",
}

QUANTITIES = ("id", "gm", "gds", "gmbs", "vth", "vdsat", "cgg", "cgs", "cgd", "cdd", "css")
AXES       = ("L", "VGS", "VDS", "VSB")
UNITS      = {"id": "A", "gm": "S", "gds": "S", "gmbs": "S", "vth": "V", "vdsat": "V",
              "cgg": "F", "cgs": "F", "cgd": "F", "cdd": "F", "css": "F",
              "L": "um", "VGS": "V", "VDS": "V", "VSB": "V", "W": "um"}

# ngspice reports cgs and cgd as dQg/dVs and dQg/dVd, which are negative.
# The tables hold them with the sign turned, as capacitances.
SIGNS = {"cgs": -1.0, "cgd": -1.0}


def axis(start, stop, step):
    count = int(round((stop - start) / step)) + 1
    return np.round(start + step * np.arange(count), 9)


def grid():
    return {
        "L":   np.array(LENGTHS, dtype=float),
        "VGS": axis(VGS_START, VGS_STOP, VGS_STEP),
        "VDS": axis(VDS_START, VDS_STOP, VDS_STEP),
        "VSB": axis(VSB_START, VSB_STOP, VSB_STEP),
    }


def sweep_settings():
    return np.array([[VGS_START, VGS_STOP, VGS_STEP],
                     [VDS_START, VDS_STOP, VDS_STEP],
                     [VSB_START, VSB_STOP, VSB_STEP]])


def listed_finger(finger):
    """The tabulated finger width equal to finger (um), or an error naming the list."""
    try:
        value = float(finger)
    except (TypeError, ValueError):
        value = math.nan
    for listed in FINGER_WIDTHS:
        if abs(value - listed) <= FINGER_MATCH:
            return listed
    raise FinsizerError(f"finger width {finger!r} um is not a tabulated finger width; "
                        f"the tables hold {', '.join(f'{w:g}' for w in FINGER_WIDTHS)} um")


def width_tag(finger):
    return "w" + f"{listed_finger(finger):.1f}".replace(".", "p")


def table_path(folder, device, corner_name, finger):
    return Path(folder) / f"{device}_{corner_name}_{width_tag(finger)}.npz"


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def vector(device, quantity):
    return f"@m.xm1.m{device}[{quantity}]"


def device_card(device, length, finger):
    return f"Xm1 d g 0 b {device} l={length:g} w={finger:g} nf=1"


def sweep_deck(device, corner, length, finger):
    """Deck of one (device, corner, L, finger) run, one DC sweep and raw file per VSB."""
    sign  = 1.0 if DEVICES[device] == "n" else -1.0
    saves = " ".join(["v(d)", "v(g)", "v(b)", "i(vd)"] + [vector(device, q) for q in QUANTITIES if q != "id"])
    lines = [
        f"* finsizer table sweep {device} {corner.name} L={length:g} W={finger:g}",
        *ngspice.model_lines(corner.process),
        f".temp {corner.temp:g}",
        "Vd d 0 0",
        "Vg g 0 0",
        "Vb b 0 0",
        device_card(device, length, finger),
        ".control",
        "set filetype=ascii",
        f"save {saves}",
    ]
    sweep = (f"dc vd 0 {sign * VDS_STOP:g} {sign * VDS_STEP:g} "
             f"vg 0 {sign * VGS_STOP:g} {sign * VGS_STEP:g}")
    for index, vsb in enumerate(grid()["VSB"]):
        lines += [f"alter vb dc = {-sign * vsb:g}", sweep, f"write vsb{index}.raw"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def operating_point_deck(corner, points):
    """Deck of one .op with one instance per requested point."""
    lines = [f"* finsizer operating points {corner.name}", *ngspice.model_lines(corner.process),
             f".temp {corner.temp:g}"]
    saves = []
    for index, point in enumerate(points):
        sign = 1.0 if DEVICES[point.device] == "n" else -1.0
        lines += [
            f"Vd{index} d{index} 0 {sign * point.VDS:.9g}",
            f"Vg{index} g{index} 0 {sign * point.VGS:.9g}",
            f"Vb{index} b{index} 0 {-sign * point.VSB:.9g}",
            f"Xm{index} d{index} g{index} 0 b{index} {point.device} l={point.L:g} w={point.W:.9g} nf={point.nf}",
        ]
        saves.append(f"i(vd{index})")
        saves += [f"@m.xm{index}.m{point.device}[{q}]" for q in QUANTITIES if q != "id"]
    lines += [".control", "set filetype=ascii", "save " + " ".join(saves), "op", "write op.raw",
              ".endc", ".end", ""]
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# ASCII raw files
# ---------------------------------------------------------------------------

def read_raw(path):
    """Vectors of an ASCII raw file of one plot, as {name: array}."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise FinsizerError(f"{path}: ngspice wrote no raw file") from None
    head, found, body = text.partition("Values:\n")
    if not found:
        raise FinsizerError(f"{path}: no Values section")

    names, variables, points = [], None, None
    for line in head.splitlines():
        if line.startswith("No. Variables:"):
            variables = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("\t"):
            fields = line.split("\t")
            names.append(fields[2].lower())
    if variables is None or points is None or len(names) != variables:
        raise FinsizerError(f"{path}: header names {len(names)} vectors, expected {variables}")

    tokens = body.split()
    if len(tokens) != points * (variables + 1):
        raise FinsizerError(f"{path}: {len(tokens)} values, expected {points} points of {variables} vectors")
    try:
        values = np.array(tokens, dtype=float).reshape(points, variables + 1)
    except ValueError as error:
        raise FinsizerError(f"{path}: unparsed value ({error})") from None
    if not np.array_equal(values[:, 0], np.arange(points)):
        raise FinsizerError(f"{path}: point indices are out of order")
    if not np.all(np.isfinite(values)):
        raise FinsizerError(f"{path}: holds NaN or infinite values")
    return {name: values[:, column + 1] for column, name in enumerate(names)}


def pick(vectors, name, path):
    for key in (name, f"v({name})"):
        if key in vectors:
            return vectors[key]
    raise FinsizerError(f"{path}: vector {name} is missing")


def device_values(vectors, device, instance, source, path):
    """Quantities of one instance in table convention (PMOS as magnitudes)."""
    sign   = 1.0 if DEVICES[device] == "n" else -1.0
    values = {"id": -sign * pick(vectors, f"i({source})", path)}
    for quantity in QUANTITIES[1:]:
        values[quantity] = SIGNS.get(quantity, 1.0) * pick(vectors, f"@m.{instance}.m{device}[{quantity}]", path)
    return values


# ---------------------------------------------------------------------------
# Sweeps
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Sweep:
    device: str
    corner: object
    length: float
    finger: float

    @property
    def name(self):
        return f"{self.device}_{self.corner.name}_{width_tag(self.finger)}_L{self.length:g}"


def collect(sweep, folder):
    """Arrays (VGS, VDS, VSB) of one finished run, checked against the grid."""
    axes  = grid()
    sign  = 1.0 if DEVICES[sweep.device] == "n" else -1.0
    shape = (len(axes["VGS"]), len(axes["VDS"]), len(axes["VSB"]))
    data  = {q: np.empty(shape) for q in QUANTITIES}

    # ngspice steps the first source (VDS) fastest
    expected_vgs = np.repeat(axes["VGS"], len(axes["VDS"]))
    expected_vds = np.tile(axes["VDS"], len(axes["VGS"]))
    for index, vsb in enumerate(axes["VSB"]):
        path    = Path(folder) / f"vsb{index}.raw"
        vectors = read_raw(path)
        count   = len(pick(vectors, "g", path))
        if count != shape[0] * shape[1]:
            raise FinsizerError(f"{path}: {count} points, expected {shape[0] * shape[1]}")
        for name, expected in (("g", expected_vgs), ("d", expected_vds), ("b", np.full(count, -vsb))):
            error = np.max(np.abs(sign * pick(vectors, name, path) - expected))
            if error > 1e-6:
                raise FinsizerError(f"{path}: v({name}) is off the grid by {error:.3g} V")
        values = device_values(vectors, sweep.device, "xm1", "vd", path)
        for quantity in QUANTITIES:
            data[quantity][:, :, index] = values[quantity].reshape(shape[0], shape[1])
    return data


def build(corners, out, jobs=None, devices=tuple(DEVICES), fingers=FINGER_WIDTHS):
    """Sweep every device at every corner and finger width and write one table each."""
    out    = Path(out)
    runs   = out / "runs"
    tables = [(device, corner, finger) for device in devices for corner in corners for finger in fingers]
    sweeps = [Sweep(device, corner, length, finger) for device, corner, finger in tables for length in LENGTHS]
    work   = [ngspice.Run(sweep.name, runs / sweep.name,
                          sweep_deck(sweep.device, sweep.corner, sweep.length, sweep.finger),
                          collect=collector(sweep)) for sweep in sweeps]

    start   = time.monotonic()
    results = ngspice.run_all(work, workers=jobs, label="tables")
    paths   = []
    for device, corner, finger in tables:
        parts  = [results[Sweep(device, corner, length, finger).name] for length in LENGTHS]
        arrays = {q: np.stack([part[q] for part in parts]) for q in QUANTITIES}
        paths.append(save(out, device, corner, finger, grid(), arrays))

    print(f"tables: {len(work)} ngspice runs and {len(paths)} tables in {time.monotonic() - start:.0f} s",
          file=sys.stderr)
    return paths


def collector(sweep):
    def finish(folder, log):
        data = collect(sweep, folder)

        # the raw files add up to some 450 MB over a full build
        for raw in Path(folder).glob("vsb*.raw"):
            raw.unlink()
        return data
    return finish


def save(out, device, corner, finger, axes, arrays):
    path = table_path(out, device, corner.name, finger)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(".partial.npz")
    np.savez(partial,
             format=np.array(FORMAT), device=np.array(device), polarity=np.array(DEVICES[device]),
             corner=np.array(corner.name), process=np.array(corner.process),
             vdd=np.array(corner.vdd), temp=np.array(corner.temp),
             library=np.array(str(ngspice.model_library())),
             W=np.array(listed_finger(finger)), nf=np.array(1), sweep=sweep_settings(),
             quantities=np.array(QUANTITIES), units=np.array([f"{k}={v}" for k, v in UNITS.items()]),
             **axes, **arrays)
    partial.replace(path)
    print(f"tables: wrote {path}", file=sys.stderr)
    return path


# ---------------------------------------------------------------------------
# Completeness
# ---------------------------------------------------------------------------

def current(path, corner, finger):
    """True when a table file exists and matches the grid, the corner and the finger width."""
    try:
        with np.load(path, allow_pickle=False) as archive:
            if int(archive["format"]) != FORMAT or float(archive["W"]) != finger or int(archive["nf"]) != 1:
                return False
            if not np.array_equal(archive["sweep"], sweep_settings()):
                return False
            if any(not np.array_equal(archive[name], values) for name, values in grid().items()):
                return False
            if (str(archive["process"]), float(archive["vdd"]), float(archive["temp"])) != \
               (corner.process, corner.vdd, corner.temp):
                return False
            return all(name in archive.files for name in QUANTITIES)
    except (OSError, ValueError, KeyError, EOFError, zipfile.BadZipFile):
        return False


def ensure(limits, out, jobs=None):
    """Build the tables unless every one is already current."""
    corners = read_corners(limits)
    wanted  = [(device, corner, finger) for device in DEVICES for corner in corners for finger in FINGER_WIDTHS]
    if not all(current(table_path(out, device, corner.name, finger), corner, finger)
               for device, corner, finger in wanted):
        build(corners, out, jobs)
    return [table_path(out, device, corner.name, finger) for device, corner, finger in wanted]


# ---------------------------------------------------------------------------
# Operating points
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Point:
    device: str
    L:      float
    VGS:    float
    VDS:    float
    VSB:    float = 0.0
    finger: float = field(kw_only=True)
    nf:     int   = 1

    @property
    def W(self):
        return self.finger * self.nf


def operating_points(corner, points, folder):
    """Direct ngspice .op of each point in one run, in table convention (whole device, all fingers)."""
    for point in points:
        if point.device not in DEVICES:
            raise FinsizerError(f"unknown device {point.device!r}; known: {', '.join(DEVICES)}")
        if isinstance(point.nf, bool) or not isinstance(point.nf, int) or point.nf < 1:
            raise FinsizerError(f"finger count nf = {point.nf!r} of {point.device} is not a whole number of 1 or more")
    ngspice.run(ngspice.Run("op", Path(folder), operating_point_deck(corner, points)))
    path    = Path(folder) / "op.raw"
    vectors = read_raw(path)
    results = []
    for index, point in enumerate(points):
        values = device_values(vectors, point.device, f"xm{index}", f"vd{index}", path)
        results.append({q: float(v[0]) for q, v in values.items()})
    return results


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def main(arguments):
    corners = read_corners(arguments.limits)
    build(corners, arguments.out, arguments.jobs)
