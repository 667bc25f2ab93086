# ---------------------------------------------------------------------------
# test_layout_branch.py   Layout of the sampling branch
# ---------------------------------------------------------------------------

import copy
import json
import math
from argparse import Namespace
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from finsizer import layout
from finsizer.cli import main as command
from finsizer.errors import FinsizerError

EXAMPLE = Path("tests/cases/sizing/example.json")
PORTS   = "inp inn refp refn vcmi sump sumn f1 f1b f1d f1db f2 f2b f2d1 f2d1b f2d2 f2d2b vdd vss".split()
METALS  = {68: "met1", 69: "met2", 70: "met3", 71: "met4"}
MODELS  = {"F1N": "nfet_01v8_lvt", "F1P": "pfet_01v8_lvt", "F2N": "nfet_01v8_lvt", "F2P": "pfet_01v8_lvt"}
GATES   = {"XIN": "tgate_in", "XR1": "tgate_ref", "XR2": "tgate_ref"}


def sizing():
    """The example sizing with a branch entry of small switches."""
    data = json.loads(EXAMPLE.read_text())
    devices = {name: {"model": model, "w": 20.0, "l": 0.35, "nf": 4, "count": 2} for name, model in MODELS.items()}
    devices["CS"] = {"model": "cap_mim_m3_1", "w": 22.21, "l": 22.21, "count": 4}
    values = {f"{key}_{name.lower()}": entry[key] for name, entry in devices.items() for key in ("w", "l", "nf")
              if key in entry}
    instances = {f"{gate}_{side}": cell for gate, cell in GATES.items() for side in "PN"}
    data["cells"]["sampling_branch"] = {"ports": PORTS, "values": values, "devices": devices,
                                        "instances": instances}
    return data


def written(folder, data):
    path = folder / "sizing.json"
    path.write_text(json.dumps(data))
    return path


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("branch")
    path = written(folder, sizing())
    assert command(["layout", "--sizing", str(path), "--out", str(folder / "gds"), "sampling_branch"]) == 0
    drawing = db.Layout()
    drawing.read(str(folder / "gds/sampling_branch.gds"))
    return drawing, drawing.cell("sampling_branch")


def labels(drawing, top):
    """{text: point} of the labels in the top cell that lie on drawn metal."""
    found = {}
    for number in METALS:
        metal = db.Region(top.begin_shapes_rec(drawing.layer(number, 20)))
        for shape in top.shapes(drawing.layer(number, 5)).each():
            point = db.Box(shape.text.x - 1, shape.text.y - 1, shape.text.x + 1, shape.text.y + 1)
            if shape.is_text() and metal.interacting(db.Region(point)):
                found[shape.text.string] = db.Point(shape.text.x, shape.text.y)
    return found


def distance(point, area):
    dx = max(area.left - point.x, 0, point.x - area.right)
    dy = max(area.bottom - point.y, 0, point.y - area.top)
    return math.hypot(dx, dy)


# ---------------------------------------------------------------------------
# Drawn cell
# ---------------------------------------------------------------------------

def test_every_port_is_labelled_on_metal_in_the_top_cell(drawn):
    assert sorted(labels(*drawn)) == sorted(PORTS)


def test_the_sides_are_mirror_images(drawn):
    _, top = drawn
    placed = sorted((inst.cell.name, str(inst.bbox())) for inst in top.each_inst())
    mirrored = sorted((inst.cell.name, str(db.Box(-inst.bbox().right, inst.bbox().bottom, -inst.bbox().left,
                                                  inst.bbox().top))) for inst in top.each_inst())
    assert placed == mirrored

    counts = Counter(inst.cell.name for inst in top.each_inst())
    assert counts["tgate_in"] == 2 and counts["tgate_ref"] == 4
    assert sum(count for name, count in counts.items() if name.startswith("cap_mim_m3_1")) == 4


def test_mim_top_plates_face_the_summing_nodes(drawn):
    drawing, top = drawn
    found = labels(drawing, top)
    units = [inst for inst in top.each_inst() if inst.cell.name.startswith("cap_mim_m3_1")]
    for inst in units:
        capm = db.Region(inst.cell.begin_shapes_rec(drawing.layer(89, 44)))
        metal = db.Region(inst.cell.begin_shapes_rec(drawing.layer(71, 20)))
        plate = (metal & capm).bbox().transformed(inst.trans)
        contact = (metal - capm).bbox().transformed(inst.trans)
        node = found["sump" if inst.bbox().center().x < 0 else "sumn"]
        assert distance(node, plate) < distance(node, contact)


# ---------------------------------------------------------------------------
# Sizing file
# ---------------------------------------------------------------------------

def without(data, *keys):
    changed = copy.deepcopy(data)
    entry = changed["cells"]["sampling_branch"]
    for key in keys[:-1]:
        entry = entry[key]
    del entry[keys[-1]]
    return changed


def replaced(data, value, *keys):
    changed = copy.deepcopy(data)
    entry = changed["cells"]["sampling_branch"]
    for key in keys[:-1]:
        entry = entry[key]
    entry[keys[-1]] = value
    return changed


@pytest.mark.parametrize("data, message", [
    (without(sizing(), "devices", "F2P"),            r"sampling_branch\.devices\.F2P is missing"),
    (replaced(sizing(), "22um", "devices", "CS", "w"), r"sampling_branch\.devices\.CS\.w is '22um'"),
    (replaced(sizing(), 3, "devices", "F1N", "count"), r"sampling_branch\.devices\.F1N\.count is 3"),
    (without(sizing(), "values", "nf_f2n"),          r"sampling_branch\.values\.nf_f2n is None"),
    (without(sizing(), "instances", "XR2_N"),        r"sampling_branch\.instances\.XR2_N is None"),
], ids=["missing_device", "garbled_width", "wrong_count", "missing_value", "missing_instance"])
def test_bad_branch_entry_names_file_and_key(tmp_path, data, message):
    path = written(tmp_path, data)
    arguments = Namespace(sizing=str(path), out=str(tmp_path / "gds"), cells=["sampling_branch"])
    with pytest.raises(FinsizerError, match=rf"{path}: {message}"):
        layout.main(arguments)


def test_missing_branch_fails_when_asked_for(tmp_path):
    path = written(tmp_path, json.loads(EXAMPLE.read_text()))
    arguments = Namespace(sizing=str(path), out=str(tmp_path / "gds"), cells=["sampling_branch"])
    with pytest.raises(FinsizerError, match=rf"{path}: cell sampling_branch is not in the sizing result"):
        layout.main(arguments)
