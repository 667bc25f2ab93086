# ---------------------------------------------------------------------------
# lookup.py   Interpolation in the gm/ID tables
# ---------------------------------------------------------------------------

import math
import zipfile
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator

from finsizer.errors import FinsizerError
from finsizer.tables import AXES, DEVICES, QUANTITIES, listed_finger, table_path

RATIOS = {
    "gm/id":  ("gm", "id"),
    "gm/gds": ("gm", "gds"),
    "ft":     ("gm", "cgg"),
}

METHODS = ("linear", "pchip")
SCALARS = ("device", "polarity", "corner", "process", "vdd", "temp", "library", "W", "nf")

# Axis values are rounded before the range check so that a value written
# as 1.6 is not refused by a last-bit difference from the swept stop.
ROUNDING = 12


# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------

class Table:
    """One device at one corner and finger width, values per finger of width W."""

    def __init__(self, path, axes, arrays, scalars):
        self.path          = Path(path)
        self.axes          = axes
        self.arrays        = arrays
        self.device        = scalars["device"]
        self.polarity      = scalars["polarity"]
        self.corner        = scalars["corner"]
        self.process       = scalars["process"]
        self.vdd           = scalars["vdd"]
        self.temp          = scalars["temp"]
        self.library       = scalars["library"]
        self.W             = scalars["W"]
        self.nf            = scalars["nf"]
        self.interpolators = {}

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise FinsizerError(f"{path}: no such table")
        try:
            with np.load(path, allow_pickle=False) as archive:
                missing = [name for name in AXES + QUANTITIES + SCALARS if name not in archive.files]
                if missing:
                    raise FinsizerError(f"{path}: table has no array {', '.join(missing)}")
                axes    = {name: np.asarray(archive[name], dtype=float) for name in AXES}
                arrays  = {name: np.asarray(archive[name], dtype=float) for name in QUANTITIES}
                scalars = {name: archive[name].item() for name in SCALARS}
        except FinsizerError:
            raise
        except (OSError, ValueError, KeyError, EOFError, zipfile.BadZipFile) as error:
            raise FinsizerError(f"{path}: not a readable table ({error})") from None

        # shape and content
        shape = tuple(len(axes[name]) for name in AXES)
        for name, values in axes.items():
            if values.ndim != 1 or len(values) < 2 or np.any(np.diff(values) <= 0):
                raise FinsizerError(f"{path}: axis {name} is not a rising list of two values or more")
        for name, values in arrays.items():
            if values.shape != shape:
                raise FinsizerError(f"{path}: array {name} has shape {values.shape}, expected {shape}")
            if not np.all(np.isfinite(values)):
                raise FinsizerError(f"{path}: array {name} holds NaN or infinite values")
        for name in ("device", "polarity", "corner", "process", "library"):
            scalars[name] = str(scalars[name])
        for name in ("vdd", "temp", "W"):
            scalars[name] = float(scalars[name])
        scalars["nf"] = int(scalars["nf"])
        return cls(path, axes, arrays, scalars)

    # -----------------------------------------------------------------------
    # Lookup
    # -----------------------------------------------------------------------

    def names(self):
        return tuple(QUANTITIES) + ("id/w",) + tuple(RATIOS)

    def grid_values(self, name):
        """Array of a stored quantity or ratio on the grid points."""
        key = name.lower()
        if key in self.arrays:
            return self.arrays[key]
        if key == "id/w":
            return self.arrays["id"] / self.W
        if key in RATIOS:
            numerator, denominator = RATIOS[key]
            with np.errstate(divide="ignore", invalid="ignore"):
                values = self.arrays[numerator] / self.arrays[denominator]
            if key == "ft":
                values = values / (2 * math.pi)
            return np.where(np.isfinite(values), values, np.nan)
        raise FinsizerError(f"{self.path}: no quantity {name!r}; known: {', '.join(self.names())}")

    def interpolator(self, name, method):
        if method not in METHODS:
            raise FinsizerError(f"unknown interpolation {method!r}; known: {', '.join(METHODS)}")
        key = (name.lower(), method)
        if key not in self.interpolators:
            values = self.grid_values(name)
            self.interpolators[key] = RegularGridInterpolator(
                tuple(self.axes[axis] for axis in AXES), values, method=method, bounds_error=False,
                fill_value=np.nan)
        return self.interpolators[key]

    def check_range(self, axis, values):
        low, high = self.axes[axis][0], self.axes[axis][-1]
        rounded   = np.round(np.asarray(values, dtype=float), ROUNDING)
        outside   = ~((rounded >= low) & (rounded <= high))
        if np.any(outside):
            value = np.asarray(values, dtype=float)[outside].flat[0]
            unit  = "um" if axis == "L" else "V"
            raise FinsizerError(f"{self.path}: {axis} = {value:g} {unit} is outside the swept range "
                                f"{low:g} to {high:g} {unit}")
        return np.clip(rounded, low, high)

    def lookup(self, name, L, VGS, VDS, VSB=0.0, method="linear"):
        """Interpolation of a quantity or ratio; arrays broadcast."""
        interpolator = self.interpolator(name, method)
        given   = {"L": L, "VGS": VGS, "VDS": VDS, "VSB": VSB}
        checked = [self.check_range(axis, given[axis]) for axis in AXES]
        points  = np.broadcast_arrays(*checked)
        result  = interpolator(np.stack([p.ravel() for p in points], axis=-1)).reshape(points[0].shape)

        # ratios with a zero denominator
        if not np.all(np.isfinite(result)):
            index = np.flatnonzero(~np.isfinite(result))[0]
            where = ", ".join(f"{axis} = {p.ravel()[index]:g}" for axis, p in zip(AXES, points))
            raise FinsizerError(f"{self.path}: {name} is not defined at {where}")
        return float(result) if result.ndim == 0 else result

    # -----------------------------------------------------------------------
    # Width
    # -----------------------------------------------------------------------

    def scale(self, value, W):
        """A current or conductance of the table W scaled to a total W (um)."""
        return scale_to_width(value, self.W, W)


# ---------------------------------------------------------------------------
# Files
# ---------------------------------------------------------------------------

def load_table(folder, device, corner, finger):
    """The table of one device (name in the kit) at one named corner and finger width (um)."""
    if device not in DEVICES:
        raise FinsizerError(f"unknown device {device!r}; known: {', '.join(DEVICES)}")
    finger = listed_finger(finger)
    path   = table_path(folder, device, corner, finger)
    if not path.is_file():
        raise FinsizerError(f"{path}: no such table; run 'finsizer tables' first")
    table = Table.load(path)
    if (table.W, table.nf) != (finger, 1):
        raise FinsizerError(f"{path}: table swept at W = {table.W:g} um, nf = {table.nf}, "
                            f"expected one finger of {finger:g} um")
    return table


def scale_to_width(value, table_W, W):
    """A current or conductance per table_W scaled linearly to a total W."""
    return value * (W / table_W)


# ---------------------------------------------------------------------------
# Plot
# ---------------------------------------------------------------------------

def plot_gmid(folder, out_png, corner="tt", finger=4.0):
    """gm/ID against ID/W and gm/gds against gm/ID, both devices, each L, one finger width."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, panels = pyplot.subplots(2, 2, figsize=(10, 8), constrained_layout=True)
    for row, device in enumerate(DEVICES):
        table = load_table(folder, device, corner, finger)
        VDS   = round(table.vdd / 2 / 0.025) * 0.025
        VGS   = table.axes["VGS"][table.axes["VGS"] >= 0.1]
        kind  = "NMOS" if table.polarity == "n" else "PMOS"
        for L in table.axes["L"]:
            gm_id  = table.lookup("gm/id", L=L, VGS=VGS, VDS=VDS)
            id_w   = table.lookup("id/w", L=L, VGS=VGS, VDS=VDS)
            gm_gds = table.lookup("gm/gds", L=L, VGS=VGS, VDS=VDS)
            panels[row, 0].semilogx(id_w, gm_id, label=f"L = {L:g} um")
            panels[row, 1].plot(gm_id, gm_gds, label=f"L = {L:g} um")

        # labels
        condition = f"{kind} {device}, {corner}, finger {table.W:g} um, |VDS| = {VDS:g} V, VSB = 0"
        panels[row, 0].set(xlabel="ID/W (A/um)", ylabel="gm/ID (1/V)", title=condition)
        panels[row, 1].set(xlabel="gm/ID (1/V)", ylabel="gm/gds", title=condition)
        for panel in panels[row]:
            panel.grid(True, which="both", alpha=0.3)
            panel.legend(fontsize="small")
        panels[row, 0].title.set_fontsize("small")
        panels[row, 1].title.set_fontsize("small")

    out_png = Path(out_png)
    out_png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out_png, dpi=120)
    pyplot.close(figure)
    return out_png
