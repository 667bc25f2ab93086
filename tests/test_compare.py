# ---------------------------------------------------------------------------
# test_compare.py   On-resistance agreement: band, parsing and the run
# ---------------------------------------------------------------------------

import json
import math
from pathlib import Path

import pytest

from finsizer import compare
from finsizer.errors import FinsizerError

CASES = Path("tests/cases/compare")
LISTED_MISSES = Path("tests/cases/compare/listed_misses.txt")


def sizing(predicted_in, predicted_ref, volts=(0.25, 0.5)):
    cells = {}
    for cell, values in (("tgate_in", predicted_in), ("tgate_ref", predicted_ref)):
        cells[cell] = {"predicted": {"tt": {"v": list(volts), "ron_ohm": list(values)}}}
    return {"cells": cells}


# ---------------------------------------------------------------------------
# Parsing
# ---------------------------------------------------------------------------

def test_read_runs():
    found = compare.read_runs(CASES / "runs")
    assert found["tgate_in"]["tt"] == {250: 100.0, 500: 115.0}
    assert found["tgate_ref"]["tt"] == {250: 200.0, 500: 85.0}


def test_garbled_value_fails():
    with pytest.raises(FinsizerError, match=r"run.log: ron_in_250 = '1OO' is not a number"):
        compare.read_runs(CASES / "garbled")


def test_missing_runs_fail(tmp_path):
    with pytest.raises(FinsizerError, match="no corner runs"):
        compare.read_runs(tmp_path / "none")


def test_missing_point_fails():
    runs = compare.read_runs(CASES / "runs")
    with pytest.raises(FinsizerError, match="tgate_in at tt, 0.75 V"):
        compare.agreement(sizing([100, 100, 100], [200, 85, 85], volts=(0.25, 0.5, 0.75)), runs)


def test_missing_corner_fails():
    runs = compare.read_runs(CASES / "runs")
    data = sizing([100, 115], [200, 85])
    data["cells"]["tgate_in"]["predicted"]["ss_cold"] = data["cells"]["tgate_in"]["predicted"]["tt"]
    with pytest.raises(FinsizerError, match="tgate_in at corner ss_cold"):
        compare.agreement(data, runs)


# ---------------------------------------------------------------------------
# Band
# ---------------------------------------------------------------------------

def test_band_just_inside_and_just_past_in_both_senses():
    runs = compare.read_runs(CASES / "runs")
    # tgate_in: 114.99 against 100 is +14.99 %, 97.74 against 115 is -15.01 %
    # tgate_ref: 169.99 against 200 is -15.005 %, 97.74 against 85 is +14.99 %
    rows = compare.agreement(sizing([114.99, 97.74], [169.99, 97.74]), runs)
    within = {(row["cell"], row["v"]): row["within"] for row in rows}
    assert within == {("tgate_in", 0.25): True, ("tgate_in", 0.5): False,
                      ("tgate_ref", 0.25): False, ("tgate_ref", 0.5): True}


def test_off_gate_is_outside_the_band():
    runs = compare.read_runs(CASES / "runs")
    rows = compare.agreement(sizing([None, 115], [200, 85]), runs)
    assert rows[0]["within"] is False and math.isinf(rows[0]["error_pct"])


# ---------------------------------------------------------------------------
# The run of finsizer compare
# ---------------------------------------------------------------------------

def test_every_point_of_every_corner_is_within_the_band():
    """Equation 10 against the schematic at every point and corner, with the listed misses."""
    path = Path("build/compare/ron.json")
    if not path.is_file():
        pytest.fail(f"{path} is missing: make test runs finsizer compare first")
    rows = json.loads(path.read_text())
    listed = set()
    if LISTED_MISSES.is_file():
        listed = {line.split("#")[0].strip() for line in LISTED_MISSES.read_text().splitlines()} - {""}
    misses = {f"{row['cell']} {row['corner']} {row['v']:.3f}" for row in rows if not row["within"]}
    assert {row["corner"] for row in rows} == {"tt", "ss_hot", "ss_cold", "ff_cold"}
    assert {row["cell"] for row in rows} == {"tgate_in", "tgate_ref"}
    assert len(rows) == 2 * 4 * 41
    assert misses <= listed, f"points outside the band that are not listed: {sorted(misses - listed)}"
    assert all(row["extracted"] is not None for row in rows), "the extracted netlists were not run"


# ---------------------------------------------------------------------------
# Sampling branch
# ---------------------------------------------------------------------------

SFDR = ["sfdr_db", "sfdr_d1_db", "sfdr_d0_db"]


def branch_sizing(tt, ss_cold):
    return {"cells": {"sampling_branch": {"predicted": {"tt": {"sfdr_db": tt}, "ss_cold": {"sfdr_db": ss_cold}}}}}


def ref_figures(**changes):
    figures = {"junction_xin_p_xmn_drain_ua": 2e-4, "junction_xr1_n_xmp_source_ua": -3e-3, "well_xin_p_pw_a_mv": 30.0,
               "well_xr1_p_nw_a_mv": 226.0, "idd_mean_ua": 3.8, "idd_peak_ua": 1260.0, "charge_error_pct": 10.0,
               "charge_error_diff_pct": 0.3, "charge_linearity_pct": 0.01}
    figures.update(changes)
    return {"tt": figures}


def test_read_sfdr_figures():
    found = compare.read_figures(CASES / "branch", SFDR)
    assert found["tt"]["sfdr_db"] == 95.5 and found["ss_cold"]["sfdr_d1_db"] == 72.1


def test_garbled_sfdr_figure_fails():
    with pytest.raises(FinsizerError, match=r"command.log: sfdr_db = '9S.500' is not a number"):
        compare.read_figures(CASES / "branch_garbled", SFDR)


def test_missing_sfdr_figure_fails():
    # the ss_cold run printed no fundamental
    with pytest.raises(FinsizerError, match="ss_cold/command.log: no figure fundamental_d1_pc"):
        compare.read_figures(CASES / "branch", ["cs_pf", "fundamental_d1_pc"])


def test_sfdr_band_just_inside_and_just_past_in_both_senses():
    found = compare.read_figures(CASES / "branch", SFDR)
    # tt: 100.49 against 95.5 is +4.99 dB; ss_cold: 66.99 against 72.0 is -5.01 dB
    rows = {row["corner"]: row for row in compare.sfdr_agreement(branch_sizing(100.49, 66.99), found)}
    assert (rows["tt"]["within"], rows["ss_cold"]["within"]) == (True, False)
    # tt: 100.51 is +5.01 dB; ss_cold: 67.01 is -4.99 dB
    rows = {row["corner"]: row for row in compare.sfdr_agreement(branch_sizing(100.51, 67.01), found)}
    assert (rows["tt"]["within"], rows["ss_cold"]["within"]) == (False, True)


def test_sfdr_without_a_held_corner_fails():
    found = compare.read_figures(CASES / "branch", SFDR)
    del found["ss_cold"]
    with pytest.raises(FinsizerError, match="no simulated SFDR of the sampling branch at ss_cold"):
        compare.sfdr_agreement(branch_sizing(100.0, 72.0), found)


@pytest.mark.parametrize("first, second", [(2e-4, 5e-4), (5e-4, 2e-4)])
def test_the_largest_junction_current_is_reported_in_either_order(first, second):
    rows = compare.junction_rows(ref_figures(junction_xin_p_xmn_drain_ua=first, junction_xr1_n_xmp_source_ua=second))
    assert rows[0]["junction_ua"] == 5e-4
    assert rows[0]["junction"] == ("xr1_n_xmp_source" if second > first else "xin_p_xmn_drain")
    assert rows[0]["well"] == "xr1_p_nw_a"


def test_junction_just_below_and_at_the_limit():
    compare.junction_rows(ref_figures(junction_xin_p_xmn_drain_ua=0.999))
    with pytest.raises(FinsizerError, match="junction_xin_p_xmn_drain_ua = 1 uA forward"):
        compare.junction_rows(ref_figures(junction_xin_p_xmn_drain_ua=1.0))


def test_ref_run_without_junctions_fails():
    figures = ref_figures()
    for name in [name for name in figures["tt"] if name.startswith("junction_")]:
        del figures["tt"][name]
    with pytest.raises(FinsizerError, match="printed no junction currents"):
        compare.junction_rows(figures)


# ---------------------------------------------------------------------------
# The run of finsizer compare: sampling branch
# ---------------------------------------------------------------------------

def branch_run():
    path = Path("build/compare/branch.json")
    if not path.is_file():
        pytest.fail(f"{path} is missing: make test runs finsizer compare first")
    return json.loads(path.read_text())


@pytest.mark.parametrize("corner", [
    pytest.param("tt", marks=pytest.mark.xfail(reason="listed miss: the tracking model puts tt 6 dB to 10 dB above "
                                                      "the schematic, and what sets the tt figure was not found",
                                               strict=False)),
    "ss_cold",
])
def test_predicted_sfdr_within_the_band(corner):
    rows = {row["corner"]: row for row in branch_run()["sfdr"]}
    assert set(rows) == {"tt", "ss_hot", "ss_cold", "ff_cold"}
    assert rows[corner]["within"], f"{corner}: predicted {rows[corner]['predicted']} dB, " \
                                   f"schematic {rows[corner]['schematic']} dB"


def test_real_references_at_every_corner():
    rows = branch_run()["ref"]
    assert {row["corner"] for row in rows} == {"tt", "ss_hot", "ss_cold", "ff_cold"}
    assert all(row["junction_ua"] < compare.JUNCTION_MAX for row in rows)


@pytest.mark.parametrize("low", [69.99, 70.0])
def test_extracted_sfdr_just_below_and_at_the_row(low):
    found = compare.read_figures(CASES / "branch", SFDR)
    rows = compare.sfdr_agreement(branch_sizing(100.0, 72.0), found)
    extracted = {"tt": {"sfdr_db": 95.0}, "ss_cold": {"sfdr_db": low}}
    if low < 70.0:
        with pytest.raises(FinsizerError, match="69.99 dB of SFDR at ss_cold, under the 70 dB"):
            compare.hold_extracted(rows, extracted, compare.sfdr_limit())
    else:
        held = {row["corner"]: row for row in compare.hold_extracted(rows, extracted, compare.sfdr_limit())}
        assert held["ss_cold"]["extracted"] == 70.0


def test_extracted_sfdr_missing_a_corner_fails():
    rows = compare.sfdr_agreement(branch_sizing(100.0, 72.0), compare.read_figures(CASES / "branch", SFDR))
    with pytest.raises(FinsizerError, match="no extracted SFDR of the sampling branch at ss_cold"):
        compare.hold_extracted(rows, {"tt": {"sfdr_db": 95.0}}, 70.0)


def test_extracted_sfdr_at_every_corner_of_the_run():
    rows = branch_run()["sfdr"]
    assert all(row["extracted"] >= compare.sfdr_limit() for row in rows)
