# ---------------------------------------------------------------------------
# __init__.py   The layout command
# ---------------------------------------------------------------------------

import hashlib
import json
from pathlib import Path

from finsizer.errors import FinsizerError
from finsizer.layout import clock_generator, fc_ota, sampling_branch, sc_cmfb, tgate
from finsizer.layout.drawing import LATCHUP, check_latchup, db, draw_devices
from finsizer.layout.placement import check_placement, write_placement
from finsizer.layout.tgate import BAND_WIDTH, CELLS, GATE_TRUNK, PORTS, cell_devices, cell_rows, split
from finsizer.sizing_file import read_sizing

BRANCH = sampling_branch.NAME
OTA    = fc_ota.NAME
CMFB   = sc_cmfb.NAME
CLOCK  = clock_generator.NAME
KNOWN  = CELLS + (BRANCH, OTA, CMFB, CLOCK)

__all__ = ["BAND_WIDTH", "BRANCH", "CELLS", "GATE_TRUNK", "KNOWN", "LATCHUP", "OTA", "PORTS", "cell_devices",
           "cell_rows", "check_latchup", "main", "split"]


def drawing_key(data, name):
    """A digest of what the drawing of a cell reads: its sizing entry, those of the gates it holds, and the
    sources of the layout package."""
    held = (name, *CELLS) if name == BRANCH else (name,)
    digest = hashlib.sha256(json.dumps([data["cells"].get(cell) for cell in held], sort_keys=True).encode())
    for source in sorted(Path(__file__).parent.glob("*.py")) + sorted(Path(__file__).parent.glob("*.tcl")):
        digest.update(source.name.encode() + source.read_bytes())
    return digest.hexdigest()


def unchanged(out, data, name):
    """True where the cell's GDS was drawn from the same sizing entries and sources."""
    gds, key = Path(out) / f"{name}.gds", Path(out) / f"{name}.key"
    return gds.is_file() and key.is_file() and key.read_text().strip() == drawing_key(data, name)


def main(arguments):
    if db is None:
        raise FinsizerError("the Python module klayout.db is missing (pip install klayout)")
    path = Path(arguments.sizing)
    data = read_sizing(path)
    names = list(arguments.cells)
    for name in names:
        if name not in KNOWN:
            raise FinsizerError(f"{name}: no layout is drawn for this cell (only {', '.join(KNOWN)})")

    # every cell of the sizing result that has a layout
    if not names:
        names = [name for name in KNOWN if name in data["cells"]]

    # plans, and the generator cells they need
    gates = {}
    wanted = {}
    for name in CELLS:
        if name in names or BRANCH in names:
            devices, rows, cells = tgate.plan(path, data, name)
            gates[name] = (devices, rows)
            wanted.update(cells)
    branch = None
    if BRANCH in names:
        branch = sampling_branch.plan(path, data)
        wanted.update(branch.wanted)
    ota = None
    if OTA in names:
        ota = fc_ota.plan(path, data)
        wanted.update(ota.wanted)
    others = {}
    for module in (sc_cmfb, clock_generator):
        if module.NAME in names:
            others[module.NAME] = (module, module.plan(path, data))
            wanted.update(others[module.NAME][1].wanted)

    # A planted fault re-sizes a copy of the project; only the cells whose
    # entries it changed are drawn again.
    out = Path(arguments.out)
    kept = [name for name in names if unchanged(out, data, name)]
    for name in kept:
        print(f"finsizer layout: {out / name}.gds unchanged")
    names = [name for name in names if name not in kept]
    if not names:
        return
    paths = draw_devices(wanted, out.parent / "devices")
    out.mkdir(parents=True, exist_ok=True)

    for name in names:
        layout = db.Layout()
        layout.dbu = 0.001
        placement = None
        if name in CELLS:
            _, size, _ = tgate.draw(layout, name, *gates[name], paths)
        elif name == OTA:
            _, size, placement = fc_ota.draw(layout, ota, paths)
        elif name in others:
            module, found = others[name]
            _, size = module.draw(layout, found, paths)
        else:
            drawn = {}
            for cell, (devices, rows) in gates.items():
                canvas, _, pins = tgate.draw(layout, cell, devices, rows, paths)
                drawn[cell] = (canvas, pins)
            _, size = sampling_branch.draw(layout, branch, drawn, paths)
        target = out / f"{name}.gds"
        (out / f"{name}.key").unlink(missing_ok=True)
        layout.write(str(target))
        print(f"finsizer layout: {target} ({size[0]:.2f} x {size[1]:.2f} um)")

        # placement check of the input pair
        if placement is not None:
            found = out / f"{name}.placement.json"
            write_placement(found, name, placement)
            dx, dy = check_placement(found, fc_ota.INPUTS, fc_ota.DUMMY)
            dx, dy = (round(value * 1000, 1) + 0.0 for value in (dx, dy))
            print(f"finsizer layout: {found} ({len(placement)} rows of the pair, inn centroid {dx:+.1f}, {dy:+.1f} nm "
                  f"from inp)")
        (out / f"{name}.key").write_text(drawing_key(data, name) + "\n")
