# ---------------------------------------------------------------------------
# __init__.py   The layout command
# ---------------------------------------------------------------------------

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

    out = Path(arguments.out)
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
