# ---------------------------------------------------------------------------
# test_lookup.py   Tests of the table lookup
# ---------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from finsizer import tables
from finsizer.errors import FinsizerError
from finsizer.lookup import Table, load_table, plot_gmid, scale_to_width

ROOT   = Path(__file__).resolve().parents[1]
CASES  = ROOT / "tests/cases/tables"

NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8_lvt"


# ---------------------------------------------------------------------------
# Small table of known values
# ---------------------------------------------------------------------------

SMALL_AXES = {
    "L":   np.array([0.5, 1.0]),
    "VGS": np.array([0.0, 0.5, 1.0]),
    "VDS": np.array([0.0, 0.5, 1.0]),
    "VSB": np.array([0.0, 0.4]),
}


def small_arrays():
    L, VGS, VDS, VSB = np.meshgrid(*SMALL_AXES.values(), indexing="ij")
    arrays = {name: np.full(L.shape, 1e-15) for name in tables.QUANTITIES}
    arrays["id"]  = 1e-4 * (1 + VGS + 2 * VDS - VSB) / L
    arrays["gm"]  = 1e-3 * (1 + VGS) / L
    arrays["gds"] = 1e-5 * (1 + VDS) / L
    arrays["vth"] = 0.4 + 0.25 * VSB
    arrays["cgg"] = 1e-14 * L
    return arrays


def write_small(path, leave_out=()):
    content = {
        "format": np.array(tables.FORMAT), "device": np.array(NFET), "polarity": np.array("n"),
        "corner": np.array("tt"), "process": np.array("tt"), "vdd": np.array(1.5), "temp": np.array(27.0),
        "library": np.array("sky130A/libs.tech/combined/sky130.lib.spice"), "W": np.array(5.0), "nf": np.array(1),
        **SMALL_AXES, **small_arrays(),
    }
    np.savez(path, **{k: v for k, v in content.items() if k not in leave_out})
    return path


@pytest.fixture
def small(tmp_path):
    return Table.load(write_small(tmp_path / f"{NFET}_tt.npz"))


def test_linear_lookup_is_exact_on_a_plane(small):
    assert small.lookup("gds", L=0.5, VGS=0.3, VDS=0.75, VSB=0.1) == pytest.approx(1e-5 * 1.75 / 0.5)
    assert small.lookup("vth", L=0.75, VGS=0.9, VDS=0.2, VSB=0.3) == pytest.approx(0.475)


def test_ratios(small):
    point = {"L": 1.0, "VGS": 0.5, "VDS": 0.5, "VSB": 0.0}
    assert small.lookup("gm/id", **point) == pytest.approx(1.5e-3 / 2.5e-4)
    assert small.lookup("id/w", **point) == pytest.approx(2.5e-4 / 5.0)
    assert small.lookup("gm/gds", **point) == pytest.approx(1.5e-3 / 1.5e-5)
    assert small.lookup("ft", **point) == pytest.approx(1.5e-3 / (2 * math.pi * 1e-14))
    assert small.lookup("GM/ID", **point) == small.lookup("gm/id", **point)


def test_arrays_broadcast(small):
    values = small.lookup("gm", L=1.0, VGS=np.array([0.0, 0.5, 1.0]), VDS=0.5)
    assert values.shape == (3,)
    assert values == pytest.approx([1e-3, 1.5e-3, 2e-3])


def test_width_scaling(small):
    assert small.scale(2e-4, W=20.0) == pytest.approx(8e-4)
    assert scale_to_width(1e-3, 5.0, 2.5) == pytest.approx(5e-4)


def test_unknown_quantity_fails(small):
    with pytest.raises(FinsizerError, match=r"no quantity 'beta'; known: id, gm"):
        small.lookup("beta", L=0.5, VGS=0.5, VDS=0.5)


def test_unknown_interpolation_fails(small):
    with pytest.raises(FinsizerError, match=r"unknown interpolation 'cubic'"):
        small.lookup("id", L=0.5, VGS=0.5, VDS=0.5, method="cubic")


# ---------------------------------------------------------------------------
# Range
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("axis, value, unit", [
    ("L", 0.499, "um"), ("L", 1.001, "um"),
    ("VGS", -0.001, "V"), ("VGS", 1.001, "V"),
    ("VDS", -0.001, "V"), ("VDS", 1.001, "V"),
    ("VSB", -0.001, "V"), ("VSB", 0.401, "V"),
])
def test_point_just_outside_the_grid_fails(small, axis, value, unit):
    point = {"L": 0.5, "VGS": 0.5, "VDS": 0.5, "VSB": 0.0, axis: value}
    low, high = SMALL_AXES[axis][0], SMALL_AXES[axis][-1]
    with pytest.raises(FinsizerError) as error:
        small.lookup("id", **point)
    assert f"{axis} = {value:g} {unit} is outside the swept range {low:g} to {high:g} {unit}" in str(error.value)
    assert f"{NFET}_tt.npz" in str(error.value)


def test_points_on_the_grid_edges_pass(small):
    for L in (0.5, 1.0):
        for edge in (0.0, 1.0):
            assert np.isfinite(small.lookup("id", L=L, VGS=edge, VDS=edge, VSB=0.4 * edge))


def test_out_of_grid_in_an_array_names_the_value(small):
    with pytest.raises(FinsizerError, match=r"VDS = 1.2 V is outside"):
        small.lookup("id", L=0.5, VGS=0.5, VDS=np.array([0.2, 1.2, 0.4]))


def test_out_of_grid_on_a_built_table(built):
    table = load_table(built, PFET, "ss_cold", 4.0)
    with pytest.raises(FinsizerError, match=r"VSB = 1.45 V is outside the swept range 0 to 1.4 V"):
        table.lookup("vth", L=0.5, VGS=1.0, VDS=0.5, VSB=1.45)
    with pytest.raises(FinsizerError, match=r"L = 0.3 um is outside the swept range 0.35 to 2 um"):
        table.lookup("vth", L=0.3, VGS=1.0, VDS=0.5)


# ---------------------------------------------------------------------------
# Files
# ---------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(FinsizerError, match=r"absent.npz: no such table"):
        Table.load(tmp_path / "absent.npz")


def test_truncated_file_fails(tmp_path):
    whole = write_small(tmp_path / "whole.npz").read_bytes()
    cut   = tmp_path / "cut.npz"
    cut.write_bytes(whole[: len(whole) // 2])
    with pytest.raises(FinsizerError, match=r"cut.npz: not a readable table"):
        Table.load(cut)


def test_garbled_file_fails():
    with pytest.raises(FinsizerError, match=r"garbled.npz: not a readable table"):
        Table.load(CASES / "garbled.npz")


@pytest.mark.parametrize("name", ["gds", "VSB", "W"])
def test_file_missing_an_array_fails(tmp_path, name):
    path = write_small(tmp_path / "partial.npz", leave_out=(name,))
    with pytest.raises(FinsizerError, match=rf"partial.npz: table has no array {name}$"):
        Table.load(path)


def test_array_of_wrong_shape_fails(tmp_path):
    path = tmp_path / "shape.npz"
    write_small(path)
    content = dict(np.load(path))
    content["cgd"] = content["cgd"][:, :, :2]
    np.savez(path, **content)
    with pytest.raises(FinsizerError, match=r"shape.npz: array cgd has shape \(2, 3, 2, 2\), expected \(2, 3, 3, 2\)"):
        Table.load(path)


def test_load_table_names_the_file(tmp_path):
    with pytest.raises(FinsizerError, match=rf"{NFET}_slow_w4p0.npz: no such table"):
        load_table(tmp_path, NFET, "slow", 4.0)
    with pytest.raises(FinsizerError, match=r"unknown device 'nfet'"):
        load_table(tmp_path, "nfet", "tt", 4.0)


def test_table_of_another_width_under_a_listed_name_fails(tmp_path):
    write_small(tmp_path / f"{NFET}_tt_w4p0.npz")
    with pytest.raises(FinsizerError, match=rf"{NFET}_tt_w4p0.npz: table swept at W = 5 um, nf = 1, "
                                            r"expected one finger of 4 um"):
        load_table(tmp_path, NFET, "tt", 4.0)


# ---------------------------------------------------------------------------
# Finger widths of the built tables
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("finger", [1.3, 4.0])
def test_lookup_at_each_listed_finger_width(built, finger):
    table = load_table(built, NFET, "tt", finger)
    assert (table.W, table.nf) == (finger, 1)
    assert table.lookup("id/w", L=0.5, VGS=0.8, VDS=0.6) == pytest.approx(table.lookup("id", L=0.5, VGS=0.8, VDS=0.6)
                                                                          / finger)


@pytest.mark.parametrize("device", [NFET, PFET])
@pytest.mark.parametrize("finger", [5.0, 4.05])
def test_lookup_at_an_unlisted_finger_width_fails(built, device, finger):
    with pytest.raises(FinsizerError) as error:
        load_table(built, device, "tt", finger)
    assert f"finger width {finger} um is not a tabulated finger width; the tables hold 1.3, 4 um" in str(error.value)


# ---------------------------------------------------------------------------
# Built tables at high source-bulk voltage
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("finger", [1.3, 4.0])
@pytest.mark.parametrize("corner", ["ss_cold", "ff_cold"])
@pytest.mark.parametrize("device", [NFET, PFET])
def test_body_bias_lookups_are_plausible(built, device, corner, finger):
    table = load_table(built, device, corner, finger)
    bias  = {"L": 0.5, "VGS": 1.4, "VDS": 0.8}
    vth   = [table.lookup("vth", VSB=VSB, **bias) for VSB in (0.0, 1.0, 1.33)]
    assert 0.25 < vth[0] < vth[1] < vth[2] < 1.2

    for VSB in (1.0, 1.33):
        values = {name: table.lookup(name, VSB=VSB, **bias) for name in ("id", "gm", "gds", "gmbs", "cgg", "gm/id", "ft")}
        assert all(math.isfinite(value) for value in values.values())
        assert 1e-7 < values["id"] < 1e-2
        assert 0 < values["gds"] < values["gm"]
        assert 0.05 < values["gmbs"] / values["gm"] < 0.6
        assert 1 < values["gm/id"] < 30
        assert 1e-15 < values["cgg"] < 1e-13
        assert 1e8 < values["ft"] < 1e11

    # more body bias leaves less current at the same gate voltage
    assert table.lookup("id", VSB=1.33, **bias) < table.lookup("id", VSB=1.0, **bias)


# ---------------------------------------------------------------------------
# Plot
# ---------------------------------------------------------------------------

def test_gmid_plot_is_written(built, tmp_path):
    path = plot_gmid(built, tmp_path / "plots/gmid.png")
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert path.stat().st_size > 20000
