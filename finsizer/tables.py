# ---------------------------------------------------------------------------
# tables.py   gm/ID tables swept in ngspice
# ---------------------------------------------------------------------------

import sys
import time
import zipfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from finsizer import ngspice
from finsizer.corners import read_corners
from finsizer.errors import FinsizerError

# ---------------------------------------------------------------------------
# Grid
# ---------------------------------------------------------------------------

FORMAT  = 1
WIDTH   = 5.0
FINGERS = 1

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


def table_path(folder, device, corner_name):
    return Path(folder) / f"{device}_{corner_name}.npz"


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def vector(device, quantity):
    return f"@m.xm1.m{device}[{quantity}]"


def device_card(device, length, width=WIDTH, fingers=FINGERS):
    return f"Xm1 d g 0 b {device} l={length:g} w={width:g} nf={fingers}"


def sweep_deck(device, corner, length):
    """Deck of one (device, corner, L) run, one DC sweep and raw file per VSB."""
    sign  = 1.0 if DEVICES[device] == "n" else -1.0
    saves = " ".join(["v(d)", "v(g)", "v(b)", "i(vd)"] + [vector(device, q) for q in QUANTITIES if q != "id"])
    lines = [
        f"* finsizer table sweep {device} {corner.name} L={length:g}",
        *ngspice.model_lines(corner.process),
        f".temp {corner.temp:g}",
        "Vd d 0 0",
        "Vg g 0 0",
        "Vb b 0 0",
        device_card(device, length),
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
            f"Xm{index} d{index} g{index} 0 b{index} {point.device} l={point.L:g} w={point.W:g} nf={FINGERS}",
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

    @property
    def name(self):
        return f"{self.device}_{self.corner.name}_L{self.length:g}"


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


def build(corners, out, jobs=None, devices=tuple(DEVICES)):
    """Sweep every device at every corner and write one table each."""
    out    = Path(out)
    runs   = out / "runs"
    sweeps = [Sweep(device, corner, length) for device in devices for corner in corners for length in LENGTHS]
    work   = [ngspice.Run(sweep.name, runs / sweep.name, sweep_deck(sweep.device, sweep.corner, sweep.length),
                          collect=collector(sweep)) for sweep in sweeps]

    start   = time.monotonic()
    results = ngspice.run_all(work, workers=jobs, label="tables")
    paths   = []
    for device in devices:
        for corner in corners:
            parts  = [results[Sweep(device, corner, length).name] for length in LENGTHS]
            arrays = {q: np.stack([part[q] for part in parts]) for q in QUANTITIES}
            paths.append(save(out, device, corner, grid(), arrays))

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


def save(out, device, corner, axes, arrays):
    path = table_path(out, device, corner.name)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(".partial.npz")
    np.savez(partial,
             format=np.array(FORMAT), device=np.array(device), polarity=np.array(DEVICES[device]),
             corner=np.array(corner.name), process=np.array(corner.process),
             vdd=np.array(corner.vdd), temp=np.array(corner.temp),
             library=np.array(str(ngspice.model_library())),
             W=np.array(WIDTH), nf=np.array(FINGERS), sweep=sweep_settings(),
             quantities=np.array(QUANTITIES), units=np.array([f"{k}={v}" for k, v in UNITS.items()]),
             **axes, **arrays)
    partial.replace(path)
    print(f"tables: wrote {path}", file=sys.stderr)
    return path


# ---------------------------------------------------------------------------
# Completeness
# ---------------------------------------------------------------------------

def current(path, corner):
    """True when a table file exists and matches the grid and the corner."""
    try:
        with np.load(path, allow_pickle=False) as archive:
            if int(archive["format"]) != FORMAT or float(archive["W"]) != WIDTH:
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
    missing = [(device, corner) for device in DEVICES for corner in corners
               if not current(table_path(out, device, corner.name), corner)]
    if missing:
        build(corners, out, jobs)
    return [table_path(out, device, corner.name) for device in DEVICES for corner in corners]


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
    W:      float = WIDTH


def operating_points(corner, points, folder):
    """Direct ngspice .op of each point in one run, in table convention."""
    for point in points:
        if point.device not in DEVICES:
            raise FinsizerError(f"unknown device {point.device!r}; known: {', '.join(DEVICES)}")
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
