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
