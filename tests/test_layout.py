# ---------------------------------------------------------------------------
# test_layout.py   Layouts of the transmission gates
# ---------------------------------------------------------------------------

import copy
import json
from argparse import Namespace
from pathlib import Path

import klayout.db as db
import pytest

from finsizer import layout
from finsizer.cli import main as command
from finsizer.errors import FinsizerError

EXAMPLE = Path("tests/cases/sizing/example.json")
METALS  = {"met1": (68, 20), "met2": (69, 20), "met3": (70, 20)}


def example():
    return json.loads(EXAMPLE.read_text())


def written(tmp_path, data):
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(data))
    return path


def devices_of(data, cell="tgate_in"):
    return layout.cell_devices(Path("sizing.json"), data, cell)


def resized(data, device, w=None, nf=None, l=None, cell="tgate_in"):
    changed = copy.deepcopy(data)
    entry = changed["cells"][cell]["devices"][device]
    for key, value in (("w", w), ("nf", nf), ("l", l)):
        if value is not None:
            entry[key] = value
    return changed


def port_labels(path, cell):
    """{port: (x, y, metal)} of the labels in the top cell that lie on drawn metal."""
    drawing = db.Layout()
    drawing.read(str(path))
    top = drawing.cell(cell)
    found = {}
    for metal, (number, _) in METALS.items():
        shapes = db.Region(top.begin_shapes_rec(drawing.layer(number, 20)))
        for shape in top.shapes(drawing.layer(number, 5)).each():
            if shape.is_text() and shapes.interacting(db.Region(db.Box(shape.text.x - 1, shape.text.y - 1,
                                                                        shape.text.x + 1, shape.text.y + 1))):
                found[shape.text.string] = (shape.text.x, shape.text.y, metal)
    return drawing, top, found


def instance_box(top, name):
    boxes = [inst.bbox() for inst in top.each_inst() if inst.cell.name == name]
    assert boxes, f"no instance of {name}"
    return boxes[0]


# ---------------------------------------------------------------------------
# Drawn cells
# ---------------------------------------------------------------------------

WIDE_SMALL = {"MNB": (4.0, 4), "MPB": (4.0, 4)}


@pytest.mark.parametrize("small", [{}, WIDE_SMALL], ids=["narrow_small_devices", "wide_small_devices"])
def test_both_cells_are_written_with_every_port_on_metal(tmp_path, small):
    data = example()
    for device, (w, nf) in small.items():
        for cell in layout.CELLS:
            data = resized(data, device, w=w, nf=nf, cell=cell)
    out = tmp_path / "gds"
    assert command(["layout", "--sizing", str(written(tmp_path, data)), "--out", str(out)]) == 0

    for cell in layout.CELLS:
        _, top, labels = port_labels(out / f"{cell}.gds", cell)
        assert set(labels) == set(layout.PORTS)
        assert labels["a"][2] == "met2" and labels["b"][2] == "met2"
        assert labels["en"][2] == "met3" and labels["enb"][2] == "met3"

        # the gate trunks pass right of the small devices, whichever sets their place
        devices = layout.cell_devices(Path("sizing.json"), data, cell)
        mnb = instance_box(top, devices["MNB"].cell(devices["MNB"].fingers))
        mpb = instance_box(top, devices["MPB"].cell(devices["MPB"].fingers))
        assert labels["en"][0] - layout.GATE_TRUNK // 2 > mnb.right
        assert labels["enb"][0] - layout.GATE_TRUNK // 2 > mpb.right
    assert (tmp_path / "devices").is_dir()


def test_unknown_cell_fails(tmp_path):
    arguments = Namespace(sizing=str(EXAMPLE), out=str(tmp_path / "gds"), cells=["fc_ota"])
    with pytest.raises(FinsizerError, match="fc_ota"):
        layout.main(arguments)


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    arguments = Namespace(sizing=str(EXAMPLE), out=str(tmp_path / "gds"), cells=[])
    with pytest.raises(FinsizerError, match="nokit.*magicrc"):
        layout.main(arguments)


# ---------------------------------------------------------------------------
# Sizing file
# ---------------------------------------------------------------------------

def test_missing_device_names_file_and_device(tmp_path):
    data = example()
    del data["cells"]["tgate_in"]["devices"]["MNB"]
    path = written(tmp_path, data)
    arguments = Namespace(sizing=str(path), out=str(tmp_path / "gds"), cells=[])
    with pytest.raises(FinsizerError, match=rf"{path}: tgate_in\.devices\.MNB is missing"):
        layout.main(arguments)


def test_garbled_width_names_file_and_value(tmp_path):
    path = written(tmp_path, resized(example(), "MP", w="200um"))
    arguments = Namespace(sizing=str(path), out=str(tmp_path / "gds"), cells=[])
    with pytest.raises(FinsizerError, match=rf"{path}: tgate_in\.devices\.MP\.w is '200um'"):
        layout.main(arguments)


@pytest.mark.parametrize("key, value", [("nf", 2.5), ("nf", 0), ("count", 0), ("l", float("nan"))])
def test_garbled_counts_and_lengths_fail(key, value):
    data = example()
    data["cells"]["tgate_in"]["devices"]["MN"][key] = value
    with pytest.raises(FinsizerError, match=rf"MN\.{key} is"):
        devices_of(data)


@pytest.mark.parametrize("key, value", [("model", "nfet_01v8"), ("b", "vss"), ("well", "substrate")])
def test_other_topology_fails(key, value):
    data = example()
    data["cells"]["tgate_in"]["devices"]["MN"][key] = value
    with pytest.raises(FinsizerError, match=rf"MN\.{key} is '{value}'"):
        devices_of(data)


def test_switch_finger_just_under_its_limit_fails():
    assert devices_of(resized(example(), "MN", w=0.78 * 10, nf=10))["MN"].finger == 780
    with pytest.raises(FinsizerError, match="MN has fingers of 0.77 um"):
        devices_of(resized(example(), "MN", w=0.77 * 10, nf=10))


def test_small_finger_just_under_the_kit_limit_fails():
    assert devices_of(resized(example(), "MPR", w=0.42, nf=1))["MPR"].finger == 420
    with pytest.raises(FinsizerError, match="MPR has fingers of 0.41 um"):
        devices_of(resized(example(), "MPR", w=0.41, nf=1))


def test_finger_just_past_the_grid_rounding_fails():
    assert devices_of(resized(example(), "MN", w=0.9044 * 10, nf=10))["MN"].finger == 900
    with pytest.raises(FinsizerError, match=r"w / nf is 0\.9046 um"):
        devices_of(resized(example(), "MN", w=0.9046 * 10, nf=10))


def test_short_gate_with_fingers_only_on_the_switches():
    assert devices_of(resized(example(), "MN", l=0.18))["MN"].length == 180
    assert devices_of(resized(example(), "MNB", w=2.0, nf=2, l=0.26))["MNB"].length == 260
    with pytest.raises(FinsizerError, match=r"MNB\.l is 0\.25 um with 2 fingers"):
        devices_of(resized(example(), "MNB", w=2.0, nf=2, l=0.25))


def test_kit_refusal_names_the_device(tmp_path):
    path = written(tmp_path, resized(example(), "MP", l=0.3))
    arguments = Namespace(sizing=str(path), out=str(tmp_path / "gds"), cells=["tgate_in"])
    with pytest.raises(FinsizerError, match=rf"{path}: tgate_in\.devices\.MP: .*l = 0\.35 where 0\.300"):
        layout.main(arguments)


# ---------------------------------------------------------------------------
# Rows and limits
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("n, p", [((60, 12), (40, 8)), ((40, 8), (60, 12))], ids=["nmos_larger", "pmos_larger"])
def test_rows_hold_every_finger_within_one_width(n, p):
    data = resized(resized(example(), "MN", w=n[0], nf=n[1]), "MP", w=p[0], nf=p[1])
    devices = devices_of(data)
    rows = layout.cell_rows(devices)
    assert sum(rows["MN"]) == n[1] and sum(rows["MP"]) == p[1]
    assert rows["MN"] == sorted(rows["MN"]) and rows["MP"] == sorted(rows["MP"])

    widths = {name: max(rows[name]) * devices[name].pitch for name in ("MN", "MP")}
    wider, narrower = max(widths.values()), min(widths.values())
    assert wider <= max(narrower, layout.BAND_WIDTH) + 2000


def test_split_gives_the_first_rows_fewer_fingers():
    assert layout.split(11, 3) == [3, 4, 4]
    assert layout.split(2, 5) == [1, 1]


def test_tapped_area_just_past_the_latchup_limit_fails():
    side = 2 * layout.LATCHUP
    layout.check_latchup("cell", db.Box(0, 0, side, side + 10000))
    with pytest.raises(FinsizerError, match="cell: a tapped area of 28.01 x 38.01 um"):
        layout.check_latchup("cell", db.Box(0, 0, side + 10, side + 10010))


# ---------------------------------------------------------------------------
# Cells drawn again only where their sizing changed
# ---------------------------------------------------------------------------

def test_only_the_changed_cell_is_drawn_again(tmp_path, capsys):
    data = example()
    out = tmp_path / "gds"
    assert command(["layout", "--sizing", str(written(tmp_path, data)), "--out", str(out)]) == 0
    drawn = {cell: (out / f"{cell}.gds").stat().st_mtime_ns for cell in layout.CELLS}
    capsys.readouterr()

    # the same sizing draws nothing
    assert command(["layout", "--sizing", str(written(tmp_path, data)), "--out", str(out)]) == 0
    said = capsys.readouterr().out
    assert all(f"{out / cell}.gds unchanged" in said for cell in layout.CELLS)

    # a wider small device of tgate_ref redraws that cell alone
    data = resized(data, "MNB", w=4.0, nf=4, cell="tgate_ref")
    assert command(["layout", "--sizing", str(written(tmp_path, data)), "--out", str(out)]) == 0
    said = capsys.readouterr().out
    assert f"{out / 'tgate_in'}.gds unchanged" in said and "tgate_ref.gds unchanged" not in said
    assert (out / "tgate_in.gds").stat().st_mtime_ns == drawn["tgate_in"]
    assert (out / "tgate_ref.gds").stat().st_mtime_ns != drawn["tgate_ref"]


def test_a_cell_without_its_key_is_drawn_again(tmp_path, capsys):
    data = example()
    out = tmp_path / "gds"
    assert command(["layout", "--sizing", str(written(tmp_path, data)), "--out", str(out)]) == 0
    (out / "tgate_in.key").unlink()
    capsys.readouterr()
    assert command(["layout", "--sizing", str(written(tmp_path, data)), "--out", str(out)]) == 0
    said = capsys.readouterr().out
    assert "tgate_in.gds unchanged" not in said and "tgate_ref.gds unchanged" in said
