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

# Off every grid axis but L, at the tt corner
BIAS = {"L": 0.5, "VGS": 0.8125, "VDS": 0.4125, "VSB": 0.3}


# ---------------------------------------------------------------------------
# Built tables
# ---------------------------------------------------------------------------

def test_every_device_and_corner_has_a_table(built):
    corners = read_corners(LIMITS)
    axes    = tables.grid()
    for device in tables.DEVICES:
        for corner in corners:
            table = load_table(built, device, corner.name)
            assert (table.process, table.vdd, table.temp) == (corner.process, corner.vdd, corner.temp)
            assert (table.W, table.nf) == (5.0, 1)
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
    deck   = tables.sweep_deck(PFET, corner, 0.35)
    assert "dc vd 0 -1.6 -0.025 vg 0 -1.6 -0.025" in deck
    assert "alter vb dc = 1.4" in deck
    assert ".temp -40" in deck
    assert deck.splitlines()[1].endswith("sky130.lib.spice ss")


# ---------------------------------------------------------------------------
# Table against a direct operating point
# ---------------------------------------------------------------------------

# One ngspice run holds every direct operating point of the module
GRID_POINT = tables.Point(PFET, L=1.0, VGS=0.9, VDS=0.6, VSB=0.4)


@pytest.fixture(scope="module")
def direct(tmp_path_factory):
    corner = corner_by_name("tt", LIMITS)
    points = [tables.Point(device, **BIAS) for device in (NFET, PFET)] + [GRID_POINT]
    values = tables.operating_points(corner, points, tmp_path_factory.mktemp("op"))
    return dict(zip((NFET, PFET, "grid"), values))


LINEAR_GDS = pytest.mark.xfail(strict=True, reason=(
    "linear interpolation across the 0.2 V VSB step and the 25 mV VGS step gives gds 1.8 % (NMOS) "
    "and 1.4 % (PMOS) above the operating point"))


@pytest.mark.parametrize("method", ["linear", "pchip"])
@pytest.mark.parametrize("quantity", ["id", "gm", "gds"])
@pytest.mark.parametrize("device", [NFET, PFET])
def test_table_agrees_with_operating_point(built, direct, device, quantity, method, request):
    if method == "linear" and quantity == "gds":
        request.applymarker(LINEAR_GDS)
    table    = load_table(built, device, "tt")
    expected = direct[device][quantity]
    value    = table.lookup(quantity, method=method, **BIAS)
    assert expected > 0
    assert value == pytest.approx(expected, rel=0.01)


def test_table_equals_operating_point_on_a_grid_point(built, direct):
    table = load_table(built, PFET, "tt")
    point = GRID_POINT
    for quantity in tables.QUANTITIES:
        value = table.lookup(quantity, L=point.L, VGS=point.VGS, VDS=point.VDS, VSB=point.VSB)
        assert value == pytest.approx(direct["grid"][quantity], rel=1e-6, abs=1e-21), quantity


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
    sweep = tables.Sweep(NFET, corner_by_name("tt", LIMITS), 0.5)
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
    path   = tables.table_path(built, NFET, "tt")
    assert tables.current(path, corner)
    assert not tables.current(path, hotter)
    assert not tables.current(tmp_path / "absent.npz", corner)
    assert not tables.current(CASES / "garbled.npz", corner)
