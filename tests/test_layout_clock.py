# ---------------------------------------------------------------------------
# test_layout_clock.py   Layout of the non-overlapping clock generator
# ---------------------------------------------------------------------------

import copy
import json

import klayout.db as db
import pytest

from finsizer.cli import main as command
from finsizer.errors import FinsizerError
from finsizer.layout import clock_generator
from finsizer.sizing.clock_generator import OUTPUTS, PORTS
from finsizer.sizing_file import read_sizing

CELL    = clock_generator.NAME
PHASES  = sorted(net for pair in OUTPUTS.values() for net in pair)
METALS  = (68, 69, 70)


def entry_of(path):
    return json.loads(path.read_text())["cells"][CELL]


def edited(path, folder, value, *keys):
    """A copy of the sizing at path with one key of the generator's entry set to value, or removed for None."""
    data = json.loads(path.read_text())
    entry = data["cells"][CELL]
    for key in keys[:-1]:
        entry = entry[key]
    if value is None:
        del entry[keys[-1]]
    else:
        entry[keys[-1]] = copy.deepcopy(value)
    found = folder / "sizing.json"
    found.write_text(json.dumps(data))
    return found


def port_places(drawing, top):
    """{port: x} of the labels in the top cell that lie on drawn metal of their level."""
    found = {}
    for number in METALS:
        metal = db.Region(top.begin_shapes_rec(drawing.layer(number, 20)))
        for shape in top.shapes(drawing.layer(number, 5)).each():
            if shape.is_text():
                spot = db.Region(db.Box(shape.text.x - 1, shape.text.y - 1, shape.text.x + 1, shape.text.y + 1))
                if metal.interacting(spot):
                    found[shape.text.string] = shape.text.x
    return found


@pytest.fixture(scope="module")
def drawn(built_sizing, tmp_path_factory):
    folder = tmp_path_factory.mktemp("clock")
    assert command(["layout", "--sizing", str(built_sizing), "--out", str(folder / "gds"), CELL]) == 0
    drawing = db.Layout()
    drawing.read(str(folder / f"gds/{CELL}.gds"))
    return drawing, drawing.cell(CELL)


# ---------------------------------------------------------------------------
# Plan from the sizing result
# ---------------------------------------------------------------------------

def test_plan_of_the_built_sizing_holds_every_device_in_units(built_sizing):
    entry = entry_of(built_sizing)
    plan = clock_generator.plan(built_sizing, read_sizing(built_sizing))
    assert sorted(plan.devices) == sorted(entry["devices"])
    for name, device in plan.devices.items():
        found = entry["devices"][name]
        assert (device.model, device.fingers) == (found["model"], found["nf"])
        assert device.finger == round(found["finger"] * 1000) and device.length == round(found["l"] * 1000)
        assert sum(plan.units[name]) == found["nf"]
        assert max(plan.units[name]) <= clock_generator.UNIT_FINGERS
        assert {device.cell(fingers) for fingers in plan.units[name]} <= set(plan.wanted)


@pytest.mark.parametrize("value, keys, message", [
    ("a1",  ("devices", "O1_D_N", "g"), r"devices\.O1_D_N\.g is 'a1', where its gate makes it 'c1'"),
    ("vdd", ("devices", "A1_NB", "s"),  r"devices\.A1_NB\.s is 'vdd', where its gate makes it 'vss'"),
    (2,     ("devices", "IC_P", "count"), r"devices\.IC_P\.count is 2"),
    (["x1", "x2d"], ("gates", "N1", "inputs"), r"gates\.N1 is \('nand', 'x1', \('x1', 'x2d'\)\), where the generator"),
], ids=["wrong_gate_net", "wrong_source", "wrong_count", "other_gate_list"])
def test_device_or_gate_unlike_the_gate_list_is_refused(tmp_path, built_sizing, value, keys, message):
    path = edited(built_sizing, tmp_path, value, *keys)
    with pytest.raises(FinsizerError, match=rf"{path}: {CELL}\.{message}"):
        clock_generator.plan(path, read_sizing(path))


@pytest.mark.parametrize("keys", [("gates",), ("gates", "B1", "kind"), ("devices", "O2_B_P"),
                                  ("devices", "S3_NA", "nf"), ("delay_stages",)],
                         ids=["gates", "gate_kind", "device", "fingers", "delay_stages"])
def test_missing_key_fails_naming_it(tmp_path, built_sizing, keys):
    path = edited(built_sizing, tmp_path, None, *keys)
    where = r"\.".join((CELL,) + keys)
    with pytest.raises(FinsizerError, match=rf"{path}: {where} is missing"):
        clock_generator.plan(path, read_sizing(path))


# ---------------------------------------------------------------------------
# Drawn cell
# ---------------------------------------------------------------------------

def test_ports_are_labelled_on_metal_with_the_phases_on_the_right(drawn):
    places = port_places(*drawn)
    assert sorted(places) == sorted(PORTS)
    phases = [places[net] for net in PHASES]
    assert min(phases) > max(places[net] for net in PORTS if net not in PHASES)
    assert max(places["clk"], places["d"]) < min(places[net] for net in PORTS if net not in ("clk", "d"))


def test_every_finger_of_the_sizing_is_drawn(drawn, built_sizing):
    drawing, top = drawn
    poly = db.Region(top.begin_shapes_rec(drawing.layer(66, 20)))
    diff = db.Region(top.begin_shapes_rec(drawing.layer(65, 20)))
    assert (poly & diff).merged().count() == sum(device["nf"] for device in entry_of(built_sizing)["devices"].values())
