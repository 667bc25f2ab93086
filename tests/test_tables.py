# ---------------------------------------------------------------------------
# test_tables.py   Tests of the ngspice table sweeps
# ---------------------------------------------------------------------------

import dataclasses
import shutil
from pathlib import Path

import numpy as np
import pytest

from finsizer import tables
from finsizer.cli import main as finsizer_main
from finsizer.corners import corner_by_name, read_corners
from finsizer.errors import FinsizerError
from finsizer.lookup import load_table

ROOT   = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff/first_integrator.limits.toml"
CASES  = ROOT / "tests/cases/tables"

NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8_lvt"

TAGS = {1.3: "w1p3", 4.0: "w4p0"}

# Off every grid axis but L, at the tt corner
BIAS = {"L": 0.5, "VGS": 0.8125, "VDS": 0.4125, "VSB": 0.3}


# ---------------------------------------------------------------------------
# Built tables
# ---------------------------------------------------------------------------

def test_every_device_corner_and_finger_width_has_a_table(built):
    corners = read_corners(LIMITS)
    axes    = tables.grid()
    assert tables.FINGER_WIDTHS == (1.3, 4.0)
    for device in tables.DEVICES:
        for corner in corners:
            for finger in tables.FINGER_WIDTHS:
                table = load_table(built, device, corner.name, finger)
                assert table.path.name == f"{device}_{corner.name}_{TAGS[finger]}.npz"
                assert (table.process, table.vdd, table.temp) == (corner.process, corner.vdd, corner.temp)
                assert (table.W, table.nf) == (finger, 1)
                assert table.library.endswith("sky130A/libs.tech/combined/sky130.lib.spice")
                for name in tables.AXES:
                    assert np.array_equal(table.axes[name], axes[name])
                assert table.arrays["id"].shape == (6, 65, 65, 8)


def test_grid_follows_the_sweep_settings():
    axes = tables.grid()
    assert list(axes["L"]) == [0.35, 0.5, 0.75, 1.0, 1.5, 2.0]
    assert (axes["VGS"][0], axes["VGS"][-1], len(axes["VGS"])) == (0.0, 1.6, 65)
    assert (axes["VDS"][0], axes["VDS"][-1], len(axes["VDS"])) == (0.0, 1.6, 65)
    assert list(axes["VSB"]) == [0.0, 0.2, 0.4, 0.6, 0.8, 1.0, 1.2, 1.4]


def test_pmos_deck_sweeps_negative_terminals():
    corner = corner_by_name("ss_cold", LIMITS)
    deck   = tables.sweep_deck(PFET, corner, 0.35, 1.3)
    assert f"Xm1 d g 0 b {PFET} l=0.35 w=1.3 nf=1" in deck
    assert "dc vd 0 -1.6 -0.025 vg 0 -1.6 -0.025" in deck
    assert "alter vb dc = 1.4" in deck
    assert ".temp -40" in deck
    assert deck.splitlines()[1].endswith("sky130.lib.spice ss")


# ---------------------------------------------------------------------------
# Table against a direct operating point
# ---------------------------------------------------------------------------

# One ngspice run holds every direct operating point of the module
GRID_POINT = tables.Point(PFET, L=1.0, VGS=0.9, VDS=0.6, VSB=0.4, finger=4.0)

# Multi-finger devices of each finger width, on grid points: a switch in
# triode and a device in saturation with body bias
DRAWN  = {4.0: 4, 1.3: 6}
BIASES = {"triode": {"L": 0.35, "VGS": 1.2, "VDS": 0.05, "VSB": 0.0},
          "saturation": {"L": 0.5, "VGS": 0.8, "VDS": 0.6, "VSB": 0.2}}
MULTI  = [(device, finger, bias) for device in (NFET, PFET) for finger in DRAWN for bias in BIASES]


@pytest.fixture(scope="module")
def direct(tmp_path_factory):
    corner = corner_by_name("tt", LIMITS)
    points = [tables.Point(device, **BIAS, finger=4.0) for device in (NFET, PFET)] + [GRID_POINT]
    points += [tables.Point(device, **BIASES[bias], finger=finger, nf=DRAWN[finger]) for device, finger, bias in MULTI]
    values = tables.operating_points(corner, points, tmp_path_factory.mktemp("op"))
    return dict(zip([NFET, PFET, "grid"] + MULTI, values))


LINEAR_GDS = pytest.mark.xfail(strict=True, reason=(
    "linear interpolation across the 0.2 V VSB step and the 25 mV VGS step gives gds 1.8 % (NMOS) "
    "and 1.4 % (PMOS) above the operating point"))


@pytest.mark.parametrize("method", ["linear", "pchip"])
@pytest.mark.parametrize("quantity", ["id", "gm", "gds"])
@pytest.mark.parametrize("device", [NFET, PFET])
def test_table_agrees_with_operating_point(built, direct, device, quantity, method, request):
    if method == "linear" and quantity == "gds":
        request.applymarker(LINEAR_GDS)
    table    = load_table(built, device, "tt", 4.0)
    expected = direct[device][quantity]
    value    = table.lookup(quantity, method=method, **BIAS)
    assert expected > 0
    assert value == pytest.approx(expected, rel=0.01)


def test_table_equals_operating_point_on_a_grid_point(built, direct):
    table = load_table(built, PFET, "tt", 4.0)
    point = GRID_POINT
    for quantity in tables.QUANTITIES:
        value = table.lookup(quantity, L=point.L, VGS=point.VGS, VDS=point.VDS, VSB=point.VSB)
        assert value == pytest.approx(direct["grid"][quantity], rel=1e-6, abs=1e-21), quantity


@pytest.mark.parametrize("device, finger, bias", MULTI)
def test_table_at_a_finger_width_agrees_with_a_multi_finger_device(built, direct, device, finger, bias):
    table = load_table(built, device, "tt", finger)
    total = finger * DRAWN[finger]
    for quantity in ("id", "gm", "gds", "cgg"):
        value = table.scale(table.lookup(quantity, **BIASES[bias]), W=total)
        assert direct[device, finger, bias][quantity] > 0
        assert value == pytest.approx(direct[device, finger, bias][quantity], rel=0.01), quantity


# At ss the kit shifts V_TH by an amount that scales with the total W and
# W L, not with W/nf, so a table of one finger differs from the drawn device.
# The gates (4 um fingers in triode) stay within 0.4 %.
CORNER_SHIFT = {
    (NFET, 1.3, "saturation"): "|VTH| 3.2 mV above six fingers, id 3.4 % and gm 1.8 % low",
    (PFET, 4.0, "saturation"): "|VTH| 2.2 mV above four fingers, id 2.4 % and gm 1.6 % low",
    (PFET, 1.3, "triode"):     "|VTH| 10.0 mV above six fingers, id 1.2 % low",
    (PFET, 1.3, "saturation"): "|VTH| 7.8 mV above six fingers, id 6.6 % and gm 3.9 % low",
}


@pytest.fixture(scope="module")
def direct_cold(tmp_path_factory):
    corner = corner_by_name("ss_cold", LIMITS)
    points = [tables.Point(device, **BIASES[bias], finger=finger, nf=DRAWN[finger]) for device, finger, bias in MULTI]
    values = tables.operating_points(corner, points, tmp_path_factory.mktemp("op_cold"))
    return dict(zip(MULTI, values))


@pytest.mark.parametrize("device, finger, bias", MULTI)
def test_table_at_ss_cold_against_a_multi_finger_device(built, direct_cold, device, finger, bias, request):
    if (device, finger, bias) in CORNER_SHIFT:
        request.applymarker(pytest.mark.xfail(strict=True, reason=(
            "the table of one finger at ss_cold holds " + CORNER_SHIFT[device, finger, bias])))
    table = load_table(built, device, "ss_cold", finger)
    total = finger * DRAWN[finger]
    for quantity in ("id", "gm"):
        value = table.scale(table.lookup(quantity, **BIASES[bias]), W=total)
        assert value == pytest.approx(direct_cold[device, finger, bias][quantity], rel=0.01), quantity


def test_operating_point_deck_draws_the_fingers():
    corner = corner_by_name("tt", LIMITS)
    deck   = tables.operating_point_deck(corner, [tables.Point(NFET, **BIASES["triode"], finger=1.3, nf=6)])
    assert f"Xm0 d0 g0 0 b0 {NFET} l=0.35 w=7.8 nf=6" in deck


@pytest.mark.parametrize("nf", [0, 2.5, True])
def test_operating_point_of_a_bad_finger_count_fails(tmp_path, nf):
    point = tables.Point(NFET, **BIASES["triode"], finger=4.0, nf=nf)
    with pytest.raises(FinsizerError, match=rf"finger count nf = {nf!r} of {NFET} is not a whole number"):
        tables.operating_points(corner_by_name("tt", LIMITS), [point], tmp_path)


# ---------------------------------------------------------------------------
# Finger widths
# ---------------------------------------------------------------------------

def test_listed_finger_widths_pass():
    assert tables.listed_finger(4.0) == 4.0
    assert tables.listed_finger(4) == 4.0
    assert tables.listed_finger(1.3 + 1e-12) == 1.3
    assert tables.table_path("t", NFET, "tt", 1.3).name == f"{NFET}_tt_w1p3.npz"


@pytest.mark.parametrize("finger", [5.0, 4.05, 3.95, 1.25, 0.0, -4.0, "wide", None])
def test_unlisted_finger_width_fails(finger):
    with pytest.raises(FinsizerError) as error:
        tables.listed_finger(finger)
    assert f"finger width {finger!r} um is not a tabulated finger width" in str(error.value)
    assert "the tables hold 1.3, 4 um" in str(error.value)


# ---------------------------------------------------------------------------
# Raw files
# ---------------------------------------------------------------------------

def test_raw_file_is_read_by_name():
    vectors = tables.read_raw(CASES / "two_points.raw")
    assert list(vectors["i(vd)"]) == [-1e-13, -2.5e-06]
    assert list(vectors["v(v-sweep)"]) == [0.0, 0.025]


@pytest.mark.parametrize("case, message", [
    ("wrong_count.raw", "6 values, expected 3 points of 2 vectors"),
    ("nan.raw",         "NaN"),
    ("garbled.raw",     "unparsed value"),
    ("truncated.raw",   "no Values section"),
    ("absent.raw",      "ngspice wrote no raw file"),
])
def test_bad_raw_file_fails_naming_it(case, message):
    with pytest.raises(FinsizerError) as error:
        tables.read_raw(CASES / case)
    assert case in str(error.value)
    assert message in str(error.value)


def test_run_with_too_few_points_fails(tmp_path):
    shutil.copy(CASES / "short_sweep.raw", tmp_path / "vsb0.raw")
    sweep = tables.Sweep(NFET, corner_by_name("tt", LIMITS), 0.5, 4.0)
    with pytest.raises(FinsizerError, match=r"vsb0.raw: 3 points, expected 4225"):
        tables.collect(sweep, tmp_path)


def test_missing_device_vector_fails(tmp_path):
    vectors = tables.read_raw(CASES / "two_points.raw")
    with pytest.raises(FinsizerError, match=r"two_points.raw: vector @m.xm1.msky130_fd_pr__nfet_01v8_lvt\[gm\] is missing"):
        tables.device_values(vectors, NFET, "xm1", "vd", CASES / "two_points.raw")


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def test_missing_kit_fails_before_any_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    status = finsizer_main(["tables", "--limits", str(LIMITS), "--out", str(tmp_path / "tables")])
    assert status == 1
    assert "nokit/sky130A/libs.tech/combined/sky130.lib.spice" in capsys.readouterr().err
    assert not (tmp_path / "tables").exists()


def test_missing_limits_file_fails(tmp_path, capsys):
    status = finsizer_main(["tables", "--limits", str(tmp_path / "absent.toml"), "--out", str(tmp_path)])
    assert status == 1
    assert "absent.toml: no such limits file" in capsys.readouterr().err


def test_stale_table_is_not_current(built, tmp_path):
    corner = corner_by_name("tt", LIMITS)
    hotter = dataclasses.replace(corner, temp=corner.temp + 1)
    path   = tables.table_path(built, NFET, "tt", 4.0)
    assert tables.current(path, corner, 4.0)
    assert not tables.current(path, hotter, 4.0)
    assert not tables.current(path, corner, 1.3)
    assert not tables.current(tmp_path / "absent.npz", corner, 4.0)
    assert not tables.current(CASES / "garbled.npz", corner, 4.0)
