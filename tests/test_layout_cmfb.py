# ---------------------------------------------------------------------------
# test_layout_cmfb.py   Layout of the switched-capacitor CMFB
# ---------------------------------------------------------------------------

import copy
import json
from argparse import Namespace
from collections import Counter

import klayout.db as db
import pytest

from finsizer import layout
from finsizer.cli import main as command
from finsizer.errors import FinsizerError
from finsizer.layout import sc_cmfb
from finsizer.sizing_file import read_sizing

PORTS    = "outp outn vcm cmfb_bias vcmfb f1 f1b f2 f2b vdd vss".split()
METALS   = (68, 69, 70, 71)
SWITCHES = [f"S{index}{kind}" for index in range(1, 5) for kind in "NP"]


def written(folder, data):
    path = folder / "sizing.json"
    path.write_text(json.dumps(data))
    return path


def changed(data, value, *keys):
    """The sizing with one key of the CMFB's entry set to value, or removed where value is None."""
    data = copy.deepcopy(data)
    entry = data["cells"]["sc_cmfb"]
    for key in keys[:-1]:
        entry = entry[key]
    if value is None:
        del entry[keys[-1]]
    else:
        entry[keys[-1]] = value
    return data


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


@pytest.fixture(scope="module")
def drawn(built_sizing, tmp_path_factory):
    folder = tmp_path_factory.mktemp("cmfb")
    assert command(["layout", "--sizing", str(built_sizing), "--out", str(folder / "gds"), "sc_cmfb"]) == 0
    drawing = db.Layout()
    drawing.read(str(folder / "gds/sc_cmfb.gds"))
    return drawing, drawing.cell("sc_cmfb")


# ---------------------------------------------------------------------------
# Plan from the sizing result
# ---------------------------------------------------------------------------

def test_plan_of_the_built_sizing_holds_its_devices(built_sizing):
    entry = json.loads(built_sizing.read_text())["cells"]["sc_cmfb"]
    plan = sc_cmfb.plan(built_sizing, read_sizing(built_sizing))
    assert sorted(plan.switches) == sorted(SWITCHES)
    for name, device in plan.switches.items():
        found = entry["devices"][name]
        assert device.model == found["model"] and device.fingers == found["nf"]
        assert device.finger == round(found["w"] / found["nf"] * 1000) and device.length == round(found["l"] * 1000)
    capacitor = entry["devices"]["CC"]
    assert (plan.capacitor.width, plan.capacitor.length) == (round(capacitor["w"] * 1000), round(capacitor["l"] * 1000))
    assert plan.capacitor.cell() in plan.wanted
    assert {plan.switches[name].cell(plan.switches[name].fingers) for name in SWITCHES} < set(plan.wanted)


@pytest.mark.parametrize("changes, message", [
    ([("f2", "devices", "S2N", "g")],       r"sc_cmfb\.devices\.S2N\.g is 'f2', the layout draws 'f1'"),
    ([("vss", "devices", "S1P", "b")],      r"sc_cmfb\.devices\.S1P\.b is 'vss', the layout draws 'vdd'"),
    ([("vcm", "devices", "S3P", "s")],      r"sc_cmfb\.devices\.S3P joins d = 'outp' and s = 'vcm'"),
    ([(1, "devices", "S4N", "count")],      r"sc_cmfb\.devices\.S4N\.count is 1, the layout draws 2"),
    ([("ro_p", "devices", "CR", "top")],    r"sc_cmfb\.devices\.CR\.top is 'ro_p', the layout draws 'rg_p'"),
    ([(6, "devices", "CC", "count")],       r"sc_cmfb\.devices\.CC\.count is 6, the layout draws 4"),
    ([(2.6, "devices", "S1N", "w")],        r"sc_cmfb\.values\.w_s1n is 1\.3, but sc_cmfb\.devices\.S1N\.w is 2\.6"),
    ([(4.0, "values", "l_cu")],             r"sc_cmfb\.values\.l_cu is 4\.0, but sc_cmfb\.devices\.CR\.l is 3\.38"),
    ([(0.15, "devices", "S2P", "l"), (0.15, "values", "l_s2p")],
     r"sc_cmfb\.devices\.S2P\.l is 0\.15 um; below 0\.26 um"),
], ids=["wrong_gate", "wrong_bulk", "wrong_channel", "wrong_count", "swapped_plates", "wrong_units",
        "values_disagree", "unit_side_disagrees", "short_gate"])
def test_device_unlike_the_drawn_one_is_refused(tmp_path, built_sizing, changes, message):
    data = json.loads(built_sizing.read_text())
    for value, *keys in changes:
        data = changed(data, value, *keys)
    path = written(tmp_path, data)
    with pytest.raises(FinsizerError, match=rf"{path}: {message}"):
        layout.main(Namespace(sizing=str(path), out=str(tmp_path / "gds"), cells=["sc_cmfb"]))


@pytest.mark.parametrize("keys, message", [
    (("devices", "CC"),        r"sc_cmfb\.devices\.CC is missing"),
    (("devices", "S3N", "nf"), r"sc_cmfb\.devices\.S3N\.nf is None, not a whole number"),
    (("values", "w_cu"),       r"sc_cmfb\.values\.w_cu is None, not a number"),
    (("values", "nf_s4p"),     r"sc_cmfb\.values\.nf_s4p is None, not a number"),
    (("ports",),               r"sc_cmfb\.ports is None, the layout draws \['outp'"),
], ids=["missing_cc", "missing_nf", "missing_unit_width", "missing_value", "missing_ports"])
def test_missing_key_fails_naming_it(tmp_path, built_sizing, keys, message):
    path = written(tmp_path, changed(json.loads(built_sizing.read_text()), None, *keys))
    with pytest.raises(FinsizerError, match=rf"{path}: {message}"):
        sc_cmfb.plan(path, read_sizing(path))


def test_missing_cell_fails_when_asked_for(tmp_path, built_sizing):
    data = json.loads(built_sizing.read_text())
    del data["cells"]["sc_cmfb"]
    path = written(tmp_path, data)
    with pytest.raises(FinsizerError, match=rf"{path}: cell sc_cmfb is not in the sizing result"):
        layout.main(Namespace(sizing=str(path), out=str(tmp_path / "gds"), cells=["sc_cmfb"]))


# ---------------------------------------------------------------------------
# Drawn cell
# ---------------------------------------------------------------------------

def test_every_port_is_labelled_on_metal_in_the_top_cell(drawn):
    assert sorted(labels(*drawn)) == sorted(PORTS)


def test_every_switch_and_unit_is_drawn_and_the_sides_mirror(drawn):
    drawing, top = drawn
    poly = db.Region(top.begin_shapes_rec(drawing.layer(66, 20)))
    diff = db.Region(top.begin_shapes_rec(drawing.layer(65, 20)))
    assert (poly & diff).merged().count() == 2 * len(SWITCHES)

    counts = Counter(inst.cell.name.split("_w")[0] for inst in top.each_inst())
    assert counts == Counter({"nfet_01v8_lvt": 8, "pfet_01v8_lvt": 8, "cap_mim_m3_1": 8})
    placed = sorted((inst.cell.name, str(inst.bbox())) for inst in top.each_inst())
    mirrored = sorted((inst.cell.name, str(db.Box(-inst.bbox().right, inst.bbox().bottom, -inst.bbox().left,
                                                  inst.bbox().top))) for inst in top.each_inst())
    assert placed == mirrored
