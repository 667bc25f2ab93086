# ---------------------------------------------------------------------------
# test_layout_ota.py   Layout of the OTA and its placement check
# ---------------------------------------------------------------------------

import copy
import json
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from finsizer.cli import main as command
from finsizer.errors import FinsizerError
from finsizer.layout import fc_ota
from finsizer.layout.placement import GRID_UM, check_placement, read_placement

CASES  = Path("tests/cases/layout")
SIZING = CASES / "fc_ota_sizing.json"
PORTS  = "inp inn outp outn vcmfb cmfb_bias iref vdd vss".split()
METALS = {68: "met1", 69: "met2", 70: "met3", 71: "met4"}


def check(name):
    return check_placement(CASES / name, fc_ota.INPUTS, fc_ota.DUMMY)


def sizing():
    return json.loads(SIZING.read_text())


def written(folder, data):
    path = folder / "sizing.json"
    path.write_text(json.dumps(data))
    return path


def resized(data, changes):
    """The sizing with new (nf, l) of some devices, at the same finger width, and its values to match."""
    changed = copy.deepcopy(data)
    entry = changed["cells"]["fc_ota"]
    for name, (nf, length) in changes.items():
        device = entry["devices"][name]
        device["w"] = round(device["w"] / device["nf"] * nf, 6)
        device["nf"], device["l"] = nf, length
        for key in ("w", "l", "nf"):
            entry["values"][f"{key}_{name.lower()}"] = device[key]
    return changed


def labels(drawing, top):
    """{text: metal} of the labels in the top cell that lie on drawn metal."""
    found = {}
    for number, metal in METALS.items():
        shapes = db.Region(top.begin_shapes_rec(drawing.layer(number, 20)))
        for shape in top.shapes(drawing.layer(number, 5)).each():
            point = db.Box(shape.text.x - 1, shape.text.y - 1, shape.text.x + 1, shape.text.y + 1)
            if shape.is_text() and shapes.interacting(db.Region(point)):
                found[shape.text.string] = metal
    return found


def gates(drawing, top):
    """Channels drawn: poly over diffusion, one region for each finger."""
    poly = db.Region(top.begin_shapes_rec(drawing.layer(66, 20)))
    diff = db.Region(top.begin_shapes_rec(drawing.layer(65, 20)))
    return (poly & diff).merged().count()


def drawn_from(folder, data):
    path = written(folder, data)
    assert command(["layout", "--sizing", str(path), "--out", str(folder / "gds"), "fc_ota"]) == 0
    drawing = db.Layout()
    drawing.read(str(folder / "gds/fc_ota.gds"))
    return drawing, drawing.cell("fc_ota"), folder / "gds/fc_ota.placement.json"


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    return drawn_from(tmp_path_factory.mktemp("ota"), sizing())


# ---------------------------------------------------------------------------
# Placement check on planted placements
# ---------------------------------------------------------------------------

def test_good_placement_passes():
    assert check("placement_good.json") == (0.0, 0.0)


def test_centroid_just_over_one_grid_step_fails_with_the_offset():
    # M1A moved 24 nm right: the inp centroid moves 4 x 0.024 / 16 = 0.006 um, so inn lies 0.006 um left of it
    with pytest.raises(FinsizerError, match=r"inn \(M2A, M2B\) lies -0\.0060 um in x from that of inp"):
        check("placement_centroid_over_x.json")


def test_centroid_just_inside_one_grid_step_passes():
    dx, dy = check("placement_centroid_inside_x.json")
    assert dx == pytest.approx(-0.004, abs=1e-9) and dy == 0.0


def test_centroid_over_in_y_the_other_way_fails():
    with pytest.raises(FinsizerError, match=r"lies \+0\.0060 um in y"):
        check("placement_centroid_over_y.json")


def test_centroid_on_the_grid_step_passes():
    dx, dy = check("placement_centroid_limit_y.json")
    assert dy == pytest.approx(GRID_UM, abs=1e-9) and dx == 0.0


def test_row_missing_its_left_dummy_fails():
    with pytest.raises(FinsizerError, match=r"row 2 \(y = 6\.000 um\) ends on the left in M2A at x = 2\.000 um"):
        check("placement_no_left_dummy.json")


def test_row_missing_its_right_dummy_fails():
    with pytest.raises(FinsizerError, match=r"row 1 \(y = 0\.000 um\) ends on the right in M1B at x = 8\.000 um"):
        check("placement_no_right_dummy.json")


def test_garbled_placement_fails_with_its_name():
    with pytest.raises(FinsizerError, match=r"placement_garbled\.json: not valid JSON"):
        check("placement_garbled.json")


def test_missing_placement_fails_with_its_name():
    with pytest.raises(FinsizerError, match=r"placement_none\.json: no placement"):
        check("placement_none.json")


@pytest.mark.parametrize("key, value", [("fingers", 0), ("fingers", 2.5), ("x_um", "2"), ("x_um", float("nan")),
                                        ("device", "")])
def test_garbled_unit_fails(tmp_path, key, value):
    data = json.loads((CASES / "placement_good.json").read_text())
    data["rows"][0][1][key] = value
    path = tmp_path / "placement.json"
    path.write_text(json.dumps(data))
    with pytest.raises(FinsizerError, match=r"placement\.json: row 1"):
        check_placement(path, fc_ota.INPUTS, fc_ota.DUMMY)


def test_unknown_device_and_absent_input_fail(tmp_path):
    data = json.loads((CASES / "placement_good.json").read_text())
    for row in data["rows"]:
        for unit in row:
            if unit["device"] in ("M2A", "M2B"):
                unit["device"] = "M9"
    path = tmp_path / "placement.json"
    path.write_text(json.dumps(data))
    with pytest.raises(FinsizerError, match=r"holds M9.*no unit of inn"):
        check_placement(path, fc_ota.INPUTS, fc_ota.DUMMY)


def test_rows_are_read_in_the_order_of_x():
    rows = read_placement(CASES / "placement_good.json")
    assert [unit[2] for unit in rows[0]] == sorted(unit[2] for unit in rows[0])


# ---------------------------------------------------------------------------
# Unit order
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("fingers, target", [(324, 6), (104, 6), (205, 6), (23, 4), (6, 6), (7, 0), (1, 5)])
def test_units_hold_every_finger_near_the_target(fingers, target):
    sizes = fc_ota.unit_sizes(fingers, target)
    assert sum(sizes) == fingers and max(sizes) - min(sizes) <= 1
    if target and fingers > target:
        assert len(sizes) % 2 == 0 and abs(len(sizes) - fingers / target) <= 1


def test_interleaved_order_is_a_palindrome_of_devices():
    sizes = {"M4P": [5] * 6, "M3A": [5] * 2, "M3B": [5] * 2, "M4N": [5] * 6, "MPB": [8]}
    order = fc_ota.interleave(sizes)
    names = [name for name, _ in order]
    assert names == names[::-1]
    assert Counter(names) == Counter({name: len(units) for name, units in sizes.items()})

    # every device centred on the middle of the sequence
    middle = (len(order) - 1) / 2
    for name in sizes:
        places = [index for index, (found, _) in enumerate(order) if found == name]
        assert sum(places) / len(places) == pytest.approx(middle)


@pytest.mark.parametrize("fingers, dummies", [(23, 4), (25, 8), (20, 6), (3, 6)])
def test_pair_rows_hold_every_finger_between_dummies(fingers, dummies):
    data = resized(sizing(), {name: (fingers, 0.5) for name in ("M1A", "M1B", "M2A", "M2B")} | {"MDUM": (dummies, 0.5)})
    plan = fc_ota.plan(SIZING, data)
    assert len(plan.pair_rows) == dummies // 2
    count = Counter()
    for row in plan.pair_rows:
        assert row[0] == ("MDUM", 1) and row[-1] == ("MDUM", 1)
        for name, units in row:
            count[name] += units
    assert count == Counter({"M1A": fingers, "M1B": fingers, "M2A": fingers, "M2B": fingers, "MDUM": dummies})


# ---------------------------------------------------------------------------
# Sizing file
# ---------------------------------------------------------------------------

def test_odd_dummy_count_fails():
    with pytest.raises(FinsizerError, match=r"fc_ota\.devices\.MDUM\.nf is 5"):
        fc_ota.plan(SIZING, resized(sizing(), {"MDUM": (5, 0.5)}))


def test_more_rows_than_pair_fingers_fails():
    data = resized(sizing(), {name: (2, 0.5) for name in ("M1A", "M1B", "M2A", "M2B")} | {"MDUM": (6, 0.5)})
    with pytest.raises(FinsizerError, match=r"M1A has 2 fingers, fewer than the 3 rows"):
        fc_ota.plan(SIZING, data)


def test_unequal_pair_fails():
    with pytest.raises(FinsizerError, match=r"fc_ota\.devices\.M2B .* unlike M1A"):
        fc_ota.plan(SIZING, resized(sizing(), {"M2B": (24, 0.5)}))


def test_dummy_of_another_length_fails():
    with pytest.raises(FinsizerError, match=r"MDUM has fingers of 4 x 1 um, unlike the pair's 4 x 0.5 um"):
        fc_ota.plan(SIZING, resized(sizing(), {"MDUM": (4, 1.0)}))


@pytest.mark.parametrize("key, value", [("g", "inn"), ("b", "vdd"), ("model", "nfet_01v8_lvt")])
def test_other_topology_fails(key, value):
    data = sizing()
    data["cells"]["fc_ota"]["devices"]["M1A"][key] = value
    with pytest.raises(FinsizerError, match=rf"fc_ota\.devices\.M1A\.{key} is '{value}'"):
        fc_ota.plan(SIZING, data)


def test_missing_device_fails():
    data = sizing()
    del data["cells"]["fc_ota"]["devices"]["M7P"]
    with pytest.raises(FinsizerError, match=r"fc_ota\.devices\.M7P is missing"):
        fc_ota.plan(SIZING, data)


# ---------------------------------------------------------------------------
# Drawn cell
# ---------------------------------------------------------------------------

def test_every_port_is_labelled_on_metal_in_the_top_cell(drawn):
    drawing, top, _ = drawn
    assert sorted(labels(drawing, top)) == sorted(PORTS)


def test_every_finger_of_the_sizing_is_drawn(drawn):
    drawing, top, _ = drawn
    devices = sizing()["cells"]["fc_ota"]["devices"]
    assert gates(drawing, top) == sum(device["nf"] for device in devices.values())


def test_placement_of_the_drawn_pair_passes(drawn):
    _, _, placement = drawn
    dx, dy = check_placement(placement, fc_ota.INPUTS, fc_ota.DUMMY)
    assert abs(dx) <= GRID_UM and abs(dy) <= GRID_UM
    rows = read_placement(placement)
    assert len(rows) == sizing()["cells"]["fc_ota"]["devices"]["MDUM"]["nf"] // 2


def test_another_sizing_of_the_same_devices_is_drawn(tmp_path):
    changes = {name: (25, 0.35) for name in ("M1A", "M1B", "M2A", "M2B")}
    changes |= {"MDUM": (8, 0.35), "M0": (301, 1.0), "M6N": (190, 1.5), "M6P": (190, 1.5), "MB5": (3, 1.0)}
    data = resized(sizing(), changes)
    drawing, top, placement = drawn_from(tmp_path, data)
    assert gates(drawing, top) == sum(device["nf"] for device in data["cells"]["fc_ota"]["devices"].values())
    assert len(read_placement(placement)) == 4


def test_layout_fails_on_a_pair_row_without_its_left_dummy(tmp_path, monkeypatch, capsys):
    original = fc_ota.pair_rows
    monkeypatch.setattr(fc_ota, "pair_rows", lambda *args: [row[1:] for row in original(*args)])
    path = written(tmp_path, sizing())
    assert command(["layout", "--sizing", str(path), "--out", str(tmp_path / "gds"), "fc_ota"]) == 1
    error = capsys.readouterr().err
    assert "fc_ota.placement.json: row 1 (y = " in error and "ends on the left in M1A" in error
