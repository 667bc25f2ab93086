# ---------------------------------------------------------------------------
# placement.py   Common-centroid check of a placed input pair
# ---------------------------------------------------------------------------

import json
import math
from pathlib import Path

from finsizer.errors import FinsizerError, read_json

GRID_UM = 0.005          # layout grid; the two input centroids may differ by one step
SLACK   = 1e-9           # um, for the rounding of the sums


def write_placement(path, cell, rows):
    """Rows of placed units [(device, fingers, x, y) in nm] as JSON, positions in um."""
    units = [[{"device": device, "fingers": fingers, "x_um": round(x / 1000, 4), "y_um": round(y / 1000, 4)}
              for device, fingers, x, y in row] for row in rows]
    Path(path).write_text(json.dumps({"cell": cell, "rows": units}, indent=1) + "\n")


def read_placement(path):
    """The rows of a placement file, each a list of (device, fingers, x, y) in um sorted by x."""
    data = read_json(path, "no placement (run finsizer layout)")
    rows = data.get("rows") if isinstance(data, dict) else None
    if not isinstance(rows, list) or not rows:
        raise FinsizerError(f"{path}: no rows of placed units")

    found = []
    for number, row in enumerate(rows, 1):
        if not isinstance(row, list) or not row:
            raise FinsizerError(f"{path}: row {number} is {row!r}, not a list of units")
        units = []
        for item in row:
            if not isinstance(item, dict):
                raise FinsizerError(f"{path}: row {number} holds {item!r}, not a unit")
            device, fingers = item.get("device"), item.get("fingers")
            if not isinstance(device, str) or not device:
                raise FinsizerError(f"{path}: row {number} has a unit with device {device!r}")
            if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
                raise FinsizerError(f"{path}: row {number}, {device} has fingers {fingers!r}, not a whole number "
                                    f"of at least 1")
            place = []
            for key in ("x_um", "y_um"):
                value = item.get(key)
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                    raise FinsizerError(f"{path}: row {number}, {device} has {key} {value!r}, not a number")
                place.append(float(value))
            units.append((device, fingers, *place))
        found.append(sorted(units, key=lambda unit: unit[2]))
    return found


def centroid(rows, devices):
    """Finger-weighted centre (x, y) of the units of some devices."""
    units = [unit for row in rows for unit in row if unit[0] in devices]
    weight = sum(unit[1] for unit in units)
    if not weight:
        return None
    return (sum(unit[1] * unit[2] for unit in units) / weight, sum(unit[1] * unit[3] for unit in units) / weight)


def check_placement(path, inputs, dummy):
    """Hold a placed pair: both input devices share one centroid, and every row ends in dummies.

    inputs: {input: (device, ...)} of exactly two inputs. Returns the offset (dx, dy) in um of the second
    input's centroid from the first's; fails naming every row and offset that breaks a rule."""
    rows = read_placement(path)
    known = {device for devices in inputs.values() for device in devices} | {dummy}
    problems = []
    for number, row in enumerate(rows, 1):
        for device, *_ in row:
            if device not in known:
                problems.append(f"row {number} holds {device}, which is neither an input device nor {dummy}")
        where = f"row {number} (y = {row[0][3]:.3f} um)"
        for side, unit in (("left", row[0]), ("right", row[-1])):
            if unit[0] != dummy:
                problems.append(f"{where} ends on the {side} in {unit[0]} at x = {unit[2]:.3f} um, not in the "
                                f"dummy {dummy}")

    names = list(inputs)
    centres = {}
    for name in names:
        centres[name] = centroid(rows, inputs[name])
        if centres[name] is None:
            problems.append(f"no unit of {name} ({', '.join(inputs[name])}) is placed")
    offset = None
    if all(centres.values()):
        (x0, y0), (x1, y1) = (centres[name] for name in names)
        offset = (x1 - x0, y1 - y0)
        for axis, delta, first, second in (("x", offset[0], x0, x1), ("y", offset[1], y0, y1)):
            if abs(delta) > GRID_UM + SLACK:
                problems.append(f"the centroid of {names[1]} ({', '.join(inputs[names[1]])}) lies {delta:+.4f} um "
                                f"in {axis} from that of {names[0]} ({', '.join(inputs[names[0]])}) "
                                f"({second:.4f} against {first:.4f} um), more than the {GRID_UM} um grid step")
    if problems:
        raise FinsizerError(f"{path}: " + "; ".join(problems))
    return offset
