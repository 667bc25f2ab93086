# ---------------------------------------------------------------------------
# corners.py   Corners of the specification
# ---------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

from finsizer.errors import FinsizerError, read_toml

LIMITS = Path("signoff/first_integrator.limits.toml")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")


@dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    vdd:     float
    temp:    float


def read_corners(path=LIMITS):
    """The [[corner]] tables of a limits file, in their order."""
    path = Path(path)
    data = read_toml(path, "no such limits file")

    corners = []
    for entry in data.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError) as error:
            raise FinsizerError(f"{path}: corner {entry.get('name', '?')} has a missing or bad value ({error})") from None
        if corner.process not in PROCESSES:
            raise FinsizerError(f"{path}: corner {corner.name} has an unknown process {corner.process!r}")
        corners.append(corner)
    if not corners:
        raise FinsizerError(f"{path}: no [[corner]] is given")
    return corners


def corner_by_name(name, path=LIMITS):
    for corner in read_corners(path):
        if corner.name == name:
            return corner
    raise FinsizerError(f"{path}: no corner named {name!r}")
