# ---------------------------------------------------------------------------
# test_compare.py   Agreement of the gates, the branch, the OTA and the clocks
# ---------------------------------------------------------------------------

import argparse
import ast
import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from finsizer import compare, compare_branch, compare_clocking, compare_common, compare_ota, compare_ron
from finsizer.errors import FinsizerError
from finsizer.sizing_file import read_sizing

ROOT    = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
sys.path.insert(0, str(BENCHES))

import runner  # noqa: E402

CASES         = Path("tests/cases/compare")
LISTED_MISSES = Path("tests/cases/compare/listed_misses.txt")
CORNERS       = {"tt", "ss_hot", "ss_cold", "ff_cold"}


def sizing(predicted_in, predicted_ref, volts=(0.25, 0.5)):
    cells = {}
    for cell, values in (("tgate_in", predicted_in), ("tgate_ref", predicted_ref)):
        cells[cell] = {"predicted": {"tt": {"v": list(volts), "ron_ohm": list(values)}}}
    return {"cells": cells}


def built_json(name):
    path = Path("build/compare") / name
    if not path.is_file():
        pytest.fail(f"{path} is missing: make test runs finsizer compare first")
    return json.loads(path.read_text())


# ---------------------------------------------------------------------------
# Structure
# ---------------------------------------------------------------------------

def module_names(folder, package):
    """{module name: path} of the Python files under folder, named as they are imported."""
    found = {}
    for path in sorted((ROOT / folder).rglob("*.py")):
        parts = list(path.relative_to(ROOT / folder).with_suffix("").parts)
        if parts[-1] == "__init__":
            parts = parts[:-1]
        found[".".join(([package] if package else []) + parts)] = path
    return found


def import_edges(modules):
    """{module: imported project modules}, from every import of each file, in functions too.

    An import of a package's submodule counts as an import of that file only."""
    edges = {name: set() for name in modules}
    for name, path in modules.items():
        for node in ast.walk(ast.parse(path.read_text())):
            if isinstance(node, ast.Import):
                targets = [alias.name for alias in node.names]
            elif isinstance(node, ast.ImportFrom) and node.module and node.level == 0:
                targets = [f"{node.module}.{alias.name}" if f"{node.module}.{alias.name}" in modules else node.module
                           for alias in node.names]
            else:
                continue
            edges[name] |= {target for target in targets if target in modules and target != name}
    return edges


def circles(edges):
    """Every import circle, each as the list of its modules from the least name."""
    found = set()
    for start in edges:
        stack = [[start]]
        while stack:
            path = stack.pop()
            for following in edges[path[-1]]:
                if following == start:
                    least = path.index(min(path))
                    found.add(tuple(path[least:] + path[:least]))
                elif following not in path:
                    stack.append(path + [following])
    return sorted(found)


def test_circles_are_found():
    edges = {"a": {"b"}, "b": {"c"}, "c": {"a"}, "d": {"a"}}
    assert circles(edges) == [("a", "b", "c")]
    assert circles({"a": {"b"}, "b": set()}) == []


def test_no_import_circle_in_the_package():
    modules = module_names("finsizer", "finsizer") | module_names("benches", "")
    found = [circle for circle in circles(import_edges(modules)) if any(name.startswith("finsizer") for name in circle)]
    assert found == []


def test_cell_modules_import_only_the_common_module():
    for name in ("compare_ron", "compare_branch", "compare_ota", "compare_clocking", "compare_common"):
        tree = ast.parse((ROOT / f"finsizer/{name}.py").read_text())
        imported = {node.module for node in ast.walk(tree) if isinstance(node, ast.ImportFrom) and node.module}
        imported |= {alias.name for node in ast.walk(tree) if isinstance(node, ast.Import) for alias in node.names}
        others = {module for module in imported if module.startswith("finsizer.compare")} - {"finsizer.compare_common"}
        assert others == set(), name
        if name == "compare_common":
            assert "finsizer.compare_common" not in imported


def test_no_import_circle_in_the_benches():
    assert circles(import_edges(module_names("benches", ""))) == []


# ---------------------------------------------------------------------------
# On-resistance: parsing
# ---------------------------------------------------------------------------

def test_read_runs():
    found = compare_ron.read_runs(CASES / "runs")
    assert found["tgate_in"]["tt"] == {250: 100.0, 500: 115.0}
    assert found["tgate_ref"]["tt"] == {250: 200.0, 500: 85.0}


def test_garbled_value_fails():
    with pytest.raises(FinsizerError, match=r"run.log: ron_in_250 = '1OO' is not a number"):
        compare_ron.read_runs(CASES / "garbled")


def test_missing_runs_fail(tmp_path):
    with pytest.raises(FinsizerError, match="no corner runs"):
        compare_ron.read_runs(tmp_path / "none")
    with pytest.raises(FinsizerError, match=r"ss_hot/run.log: missing"):
        compare_ron.read_runs({"ss_hot": tmp_path / "ss_hot"})


def test_failed_run_fails(tmp_path):
    folder = tmp_path / "tt"
    folder.mkdir()
    text = (CASES / "runs/tt/run.log").read_text()
    (folder / "run.log").write_text(text + "Error: no such vector ron_in\n")
    with pytest.raises(FinsizerError, match="run.log: the run failed: Error: no such vector ron_in"):
        compare_ron.read_runs({"tt": folder})


def test_run_without_the_figures_of_a_gate_fails(tmp_path):
    folder = tmp_path / "tt"
    folder.mkdir()
    text = (CASES / "runs/tt/run.log").read_text()
    (folder / "run.log").write_text("\n".join(line for line in text.splitlines() if not line.startswith("ron_ref")))
    with pytest.raises(FinsizerError, match="tt/run.log: no figure ron_ref_"):
        compare_ron.read_runs({"tt": folder})


def test_missing_point_fails():
    runs = compare_ron.read_runs(CASES / "runs")
    with pytest.raises(FinsizerError, match="tgate_in at tt, 0.75 V"):
        compare_ron.agreement(sizing([100, 100, 100], [200, 85, 85], volts=(0.25, 0.5, 0.75)), runs)


def test_missing_corner_fails():
    runs = compare_ron.read_runs(CASES / "runs")
    data = sizing([100, 115], [200, 85])
    data["cells"]["tgate_in"]["predicted"]["ss_cold"] = data["cells"]["tgate_in"]["predicted"]["tt"]
    with pytest.raises(FinsizerError, match="tgate_in at corner ss_cold"):
        compare_ron.agreement(data, runs)


def test_missing_extracted_point_fails():
    runs = compare_ron.read_runs(CASES / "runs")
    extracted = json.loads(json.dumps(runs))
    extracted = {cell: {corner: {int(mv): ohm for mv, ohm in points.items()} for corner, points in found.items()}
                 for cell, found in extracted.items()}
    rows = compare_ron.agreement(sizing([100, 115], [200, 85]), runs, extracted)
    assert rows[0]["extracted"] == 100.0
    del extracted["tgate_ref"]["tt"][500]
    with pytest.raises(FinsizerError, match="no extracted on-resistance of tgate_ref at tt, 0.5 V"):
        compare_ron.agreement(sizing([100, 115], [200, 85]), runs, extracted)


# ---------------------------------------------------------------------------
# On-resistance: band
# ---------------------------------------------------------------------------

def test_band_just_inside_and_just_past_in_both_senses():
    runs = compare_ron.read_runs(CASES / "runs")
    # tgate_in: 114.99 against 100 is +14.99 %, 97.74 against 115 is -15.01 %
    # tgate_ref: 169.99 against 200 is -15.005 %, 97.74 against 85 is +14.99 %
    rows = compare_ron.agreement(sizing([114.99, 97.74], [169.99, 97.74]), runs)
    within = {(row["cell"], row["v"]): row["within"] for row in rows}
    assert within == {("tgate_in", 0.25): True, ("tgate_in", 0.5): False,
                      ("tgate_ref", 0.25): False, ("tgate_ref", 0.5): True}


def test_off_gate_is_outside_the_band():
    runs = compare_ron.read_runs(CASES / "runs")
    rows = compare_ron.agreement(sizing([None, 115], [200, 85]), runs)
    assert rows[0]["within"] is False and math.isinf(rows[0]["error_pct"])


# ---------------------------------------------------------------------------
# The run of finsizer compare: on-resistance
# ---------------------------------------------------------------------------

def test_every_point_of_every_corner_is_within_the_band():
    """Equation 10 against the schematic at every point and corner, with the listed misses."""
    rows = built_json("ron.json")
    listed = set()
    if LISTED_MISSES.is_file():
        listed = {line.split("#")[0].strip() for line in LISTED_MISSES.read_text().splitlines()} - {""}
    misses = {f"{row['cell']} {row['corner']} {row['v']:.3f}" for row in rows if not row["within"]}
    assert {row["corner"] for row in rows} == CORNERS
    assert {row["cell"] for row in rows} == {"tgate_in", "tgate_ref"}
    assert len(rows) == 2 * 4 * 41
    assert misses <= listed, f"points outside the band that are not listed: {sorted(misses - listed)}"
    assert all(row["extracted"] is not None for row in rows), "the extracted figures were not read"


# ---------------------------------------------------------------------------
# Sampling branch
# ---------------------------------------------------------------------------

SFDR = ["sfdr_db", "sfdr_d1_db", "sfdr_d0_db"]


def branch_sizing(tt, ss_cold, **others):
    predicted = {"tt": {"sfdr_db": tt}, "ss_cold": {"sfdr_db": ss_cold}}
    predicted.update({corner: {"sfdr_db": value} for corner, value in others.items()})
    return {"cells": {"sampling_branch": {"predicted": predicted}}}


def ref_figures(**changes):
    figures = {"junction_xin_p_xmn_drain_ua": 2e-4, "junction_xr1_n_xmp_source_ua": -3e-3, "well_xin_p_pw_a_mv": 30.0,
               "well_xr1_p_nw_a_mv": 226.0, "idd_mean_ua": 3.8, "idd_peak_ua": 1260.0, "charge_error_pct": 10.0,
               "charge_error_diff_pct": 0.3, "charge_linearity_pct": 0.01}
    figures.update(changes)
    return {"tt": figures}


def test_read_sfdr_figures():
    found = compare_common.read_figures(CASES / "branch", SFDR)
    assert found["tt"]["sfdr_db"] == 95.5 and found["ss_cold"]["sfdr_d1_db"] == 72.1


def test_garbled_sfdr_figure_fails():
    with pytest.raises(FinsizerError, match=r"command.log: sfdr_db = '9S.500' is not a number"):
        compare_common.read_figures(CASES / "branch_garbled", SFDR)


def test_missing_sfdr_figure_fails():
    # the ss_cold run printed no fundamental
    with pytest.raises(FinsizerError, match="ss_cold/command.log: no figure fundamental_d1_pc"):
        compare_common.read_figures(CASES / "branch", ["cs_pf", "fundamental_d1_pc"])


def test_sfdr_band_just_inside_and_just_past_in_both_senses():
    found = compare_common.read_figures(CASES / "branch", SFDR)
    # tt: 100.49 against 95.5 is +4.99 dB; ss_cold: 66.99 against 72.0 is -5.01 dB
    rows = {row["corner"]: row for row in compare_branch.sfdr_agreement(branch_sizing(100.49, 66.99), found)}
    assert (rows["tt"]["within"], rows["ss_cold"]["within"]) == (True, False)
    # tt: 100.51 is +5.01 dB; ss_cold: 67.01 is -4.99 dB
    rows = {row["corner"]: row for row in compare_branch.sfdr_agreement(branch_sizing(100.51, 67.01), found)}
    assert (rows["tt"]["within"], rows["ss_cold"]["within"]) == (False, True)


def test_sfdr_without_a_held_corner_fails():
    found = compare_common.read_figures(CASES / "branch", SFDR)
    del found["ss_cold"]
    with pytest.raises(FinsizerError, match="no simulated SFDR of the sampling branch at ss_cold"):
        compare_branch.sfdr_agreement(branch_sizing(100.0, 72.0), found)


def test_extracted_sfdr_beside_the_schematic_at_every_corner():
    found = compare_common.read_figures(CASES / "branch", SFDR)
    extracted = {"tt": 97.7, "ss_hot": 89.5, "ss_cold": 73.35, "ff_cold": 98.6}
    rows = compare_branch.sfdr_agreement(branch_sizing(100.0, 72.0, ss_hot=90.0, ff_cold=99.0), found, extracted)
    assert [row["corner"] for row in rows] == ["tt", "ss_hot", "ss_cold", "ff_cold"]
    assert {row["corner"]: row["extracted"] for row in rows} == extracted
    hot = rows[1]
    assert (hot["schematic"], hot["error_db"], hot["held"], hot["within"]) == (None, None, False, None)
    text = compare_branch.branch_report(rows, [])
    assert "| ss_hot | 90.0 | not run | 89.5 |  | no |  |" in text
    assert "The least extracted SFDR is 73.35 dB at ss_cold" in text


def test_extracted_sfdr_without_a_prediction_fails():
    found = compare_common.read_figures(CASES / "branch", SFDR)
    with pytest.raises(FinsizerError, match="no predicted SFDR of the sampling branch at ss_hot"):
        compare_branch.sfdr_agreement(branch_sizing(100.0, 72.0), found, {"tt": 97.7, "ss_hot": 89.5})


@pytest.mark.parametrize("tt, ss_hot, ff_cold", [(97.7, 70.1, 98.6), (70.1, 89.5, 98.6), (97.7, 89.5, 70.1)])
def test_the_least_extracted_sfdr_is_found_at_any_corner(tt, ss_hot, ff_cold):
    # ss_cold sorts between ss_hot and ff_cold and holds 73.35 dB
    extracted = {"tt": tt, "ss_hot": ss_hot, "ss_cold": 73.35, "ff_cold": ff_cold}
    rows = compare_branch.sfdr_agreement(branch_sizing(100.0, 72.0, ss_hot=90.0, ff_cold=99.0),
                                         compare_common.read_figures(CASES / "branch", SFDR), extracted)
    low = compare_branch.least_extracted(rows)
    assert (low["corner"], low["extracted"]) == (min(extracted, key=extracted.get), 70.1)


def test_the_least_extracted_sfdr_in_both_orders():
    first = [{"corner": "tt", "extracted": 73.0}, {"corner": "ss_cold", "extracted": 72.9}]
    second = [{"corner": "tt", "extracted": 72.9}, {"corner": "ss_cold", "extracted": 73.0}]
    assert compare_branch.least_extracted(first)["corner"] == "ss_cold"
    assert compare_branch.least_extracted(second)["corner"] == "tt"
    with pytest.raises(FinsizerError, match="no extracted SFDR"):
        compare_branch.least_extracted([{"corner": "tt", "extracted": None}])


@pytest.mark.parametrize("first, second", [(2e-4, 5e-4), (5e-4, 2e-4)])
def test_the_largest_junction_current_is_reported_in_either_order(first, second):
    rows = compare_branch.junction_rows(ref_figures(junction_xin_p_xmn_drain_ua=first,
                                                    junction_xr1_n_xmp_source_ua=second))
    assert rows[0]["junction_ua"] == 5e-4
    assert rows[0]["junction"] == ("xr1_n_xmp_source" if second > first else "xin_p_xmn_drain")
    assert rows[0]["well"] == "xr1_p_nw_a"


def test_junction_just_below_and_at_the_limit():
    compare_branch.junction_rows(ref_figures(junction_xin_p_xmn_drain_ua=0.999))
    with pytest.raises(FinsizerError, match="junction_xin_p_xmn_drain_ua = 1 uA forward"):
        compare_branch.junction_rows(ref_figures(junction_xin_p_xmn_drain_ua=1.0))


def test_ref_run_without_junctions_fails():
    figures = ref_figures()
    for name in [name for name in figures["tt"] if name.startswith("junction_")]:
        del figures["tt"][name]
    with pytest.raises(FinsizerError, match="printed no junction currents"):
        compare_branch.junction_rows(figures)


# ---------------------------------------------------------------------------
# The run of finsizer compare: sampling branch
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("corner", [
    pytest.param("tt", marks=pytest.mark.xfail(reason="listed miss: the tracking model puts tt 6 dB to 10 dB above "
                                                      "the schematic, and what sets the tt figure was not found",
                                               raises=AssertionError, strict=False)),
    "ss_cold",
])
def test_predicted_sfdr_within_the_band(corner):
    rows = {row["corner"]: row for row in built_json("branch.json")["sfdr"]}
    assert set(rows) == CORNERS
    assert {name for name, row in rows.items() if row["schematic"] is not None} == set(compare_branch.SFDR_HELD)
    assert rows[corner]["within"], f"{corner}: predicted {rows[corner]['predicted']} dB, " \
                                   f"schematic {rows[corner]['schematic']} dB"


def test_real_references_at_every_corner():
    rows = built_json("branch.json")["ref"]
    assert {row["corner"] for row in rows} == CORNERS
    assert all(row["junction_ua"] < compare_branch.JUNCTION_MAX for row in rows)


def test_extracted_sfdr_at_every_corner_of_the_run():
    data = built_json("branch.json")
    values = {row["corner"]: row["extracted"] for row in data["sfdr"]}
    assert set(values) == CORNERS and None not in values.values()
    low = min(values, key=values.get)
    assert data["least_extracted"] == {"corner": low, "sfdr_db": values[low]}


# ---------------------------------------------------------------------------
# Sign-off report
# ---------------------------------------------------------------------------

SIGNOFF = CASES / "signoff"


def signoff_tree(root, made=2_000_000_000_000_000_000):
    """The recorded sign-off case under root, with the build stamps 1 s older than its report."""
    folder = root / "build/signoff/first_integrator"
    shutil.copytree(SIGNOFF / "spec", folder / "spec")
    shutil.copy(SIGNOFF / "report.json", folder / "report.json")
    shutil.copytree(SIGNOFF / "built", root / "build", dirs_exist_ok=True)
    for name in compare_common.BUILT:
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).write_text("")
        os.utime(root / name, ns=(made - 10**9, made - 10**9))
    os.utime(folder / "report.json", ns=(made, made))
    return folder


def open_signoff(root):
    return compare_common.SignOff(root / "build/signoff/first_integrator", root=root)


def test_extracted_figures_of_the_recorded_signoff(tmp_path):
    signoff_tree(tmp_path)
    signoff = open_signoff(tmp_path)
    assert signoff.row_values("sfdr_corners") == {"tt": 97.702, "ss_hot": 89.52, "ss_cold": 73.35, "ff_cold": 98.578}
    runs = compare_ron.read_runs(signoff.runs("tgate_ron", "run.log"))
    assert runs["tgate_in"]["ss_cold"][250] > 0 and set(runs["tgate_ref"]) == CORNERS
    clocks = compare_common.read_figures(signoff.runs("clock_gen", "command.log"), compare_clocking.CLOCK_FIGURES)
    assert clocks["tt"]["t_settle_ns"] == 7.28506


def test_missing_signoff_report_fails(tmp_path):
    signoff_tree(tmp_path)
    (tmp_path / "build/signoff/first_integrator/report.json").unlink()
    with pytest.raises(FinsizerError, match=r"first_integrator/report.json: missing; run 'signoff run"):
        open_signoff(tmp_path)


@pytest.mark.parametrize("text", ["{\"figures\": {}, ", json.dumps({"figures": {}, "inputs": {}, "checks": {}})])
def test_garbled_signoff_report_fails(tmp_path, text):
    folder = signoff_tree(tmp_path)
    (folder / "report.json").write_text(text)
    os.utime(folder / "report.json", ns=(3 * 10**18, 3 * 10**18))
    with pytest.raises(FinsizerError, match="report.json: (not valid JSON|no spec check)"):
        open_signoff(tmp_path)


@pytest.mark.parametrize("built", compare_common.BUILT)
@pytest.mark.parametrize("offset, fails", [(0, False), (1000, True)])
def test_report_older_than_the_build_fails(tmp_path, built, offset, fails):
    # the same time is not older; 1 us later is
    made = 2_000_000_000_000_000_000
    signoff_tree(tmp_path, made)
    os.utime(tmp_path / built, ns=(made + offset, made + offset))
    if fails:
        with pytest.raises(FinsizerError, match=f"report.json: older than .*{built}"):
            open_signoff(tmp_path)
    else:
        open_signoff(tmp_path)


def test_missing_build_stamp_fails(tmp_path):
    signoff_tree(tmp_path)
    (tmp_path / "build/gds/.done").unlink()
    with pytest.raises(FinsizerError, match=r"gds/.done: missing, so the age of .* cannot be judged"):
        open_signoff(tmp_path)


def test_report_of_another_build_fails(tmp_path):
    signoff_tree(tmp_path)
    (tmp_path / "build/spice/tgate_in.spice").write_text("* tgate_in, another netlist\n")
    with pytest.raises(FinsizerError, match="made from another build/spice/tgate_in.spice than the one built"):
        open_signoff(tmp_path)
    (tmp_path / "build/spice/tgate_in.spice").unlink()
    with pytest.raises(FinsizerError, match="made from build/spice/tgate_in.spice, which is missing now"):
        open_signoff(tmp_path)


def test_garbled_or_missing_values_fail(tmp_path):
    folder = signoff_tree(tmp_path)
    values = folder / "spec/values.csv"
    text = values.read_text()
    values.write_text(text.replace("sfdr_corners,ss_cold,73.35,", "sfdr_corners,ss_cold,73.3S,"))
    with pytest.raises(FinsizerError, match=r"values.csv: line 28 .* does not parse"):
        open_signoff(tmp_path)
    values.write_text(text.replace("row,where,value", "row,point,value"))
    with pytest.raises(FinsizerError, match="values.csv: the first line is not"):
        open_signoff(tmp_path)
    values.write_text("".join(line for line in text.splitlines(keepends=True)
                              if not line.startswith("sfdr_corners,ff_cold")))
    with pytest.raises(FinsizerError, match="values.csv: no value of row sfdr_corners at ff_cold"):
        open_signoff(tmp_path).row_values("sfdr_corners")
    values.write_text(text.replace("sfdr_corners,tt,97.702,dB,layout", "sfdr_corners,tt,97.702,dB,schematic"))
    with pytest.raises(FinsizerError, match="row sfdr_corners at tt was measured on the schematic"):
        open_signoff(tmp_path).row_values("sfdr_corners")
    values.unlink()
    with pytest.raises(FinsizerError, match="values.csv: missing"):
        open_signoff(tmp_path)


def test_missing_run_log_of_the_signoff_fails(tmp_path):
    folder = signoff_tree(tmp_path)
    (folder / "spec/clock_gen/ss_hot/command.log").unlink()
    with pytest.raises(FinsizerError, match="clock_gen/ss_hot/command.log: missing"):
        open_signoff(tmp_path).runs("clock_gen", "command.log")
    with pytest.raises(FinsizerError, match="sampler_sfdr/tt/command.log: missing"):
        open_signoff(tmp_path).runs("sampler_sfdr", "command.log")


# ---------------------------------------------------------------------------
# OTA: recorded runs
# ---------------------------------------------------------------------------

OTA       = CASES / "ota"
STAND_IN  = Path("tests/cases/ota/linear_ota.spice")
BANDED    = ("gain_min_db", "gbw_mhz", "pm_deg", "slew_vus", "idd_ma", "unsettled_largest", "loop_sfdr_db")
PREDICTED = {"gain_min_db": 56.4, "gbw_mhz": 347.4, "pm_deg": 62.1, "slew_vus": 338.0, "idd_ma": 1.0428,
             "unsettled_largest": 0.059133, "loop_sfdr_db": 59.37, "noise_uvrms": 3.619, "loop_sndr_db": 59.2,
             "loop_peak_v": 0.8545}
GAIN      = {"-1.0": 27.0, "-0.5": 56.0, "+0.0": 60.0, "+0.5": 56.0, "+1.0": 27.0}


def ota_sizing(tt=None, **corners):
    return {"cells": {"fc_ota": {"predicted": {"tt": dict(PREDICTED, **(tt or {})), **corners}}}}


def recorded_runs():
    return {"tt": {bench: compare_ota.read_ota_run(OTA / bench / "tt", bench) for bench in compare_ota.OTA_LOGS}}


def test_read_the_recorded_run_of_every_bench():
    runs = recorded_runs()["tt"]
    assert runs["ota_dc"].values["gain_min_db"] == 55.5531 and runs["ota_dc"].values["idd_ma"] == 1.15109
    assert len([name for name in runs["ota_dc"].values if name.startswith("gain_db_")]) == 13
    assert runs["ota_ac"].values == {"gbw_mhz": 283.663, "pm_deg": 62.0559}
    assert runs["ota_slew"].values["slew_vus"] == 212.447
    assert runs["ota_noise"].values == {"noise_uvrms": 8.02981}
    assert len(compare_ota.settled_points(runs["ota_settle"].values)) == 42
    assert all(run.fault is None for name, run in runs.items() if name != "ota_settle")
    assert "has a fraction of 1.01372542" in runs["ota_settle"].fault
    # the modulator refused after the runner wrote its table: not a refusal of the runner
    assert runs["ota_settle"].refused is None


def test_figures_of_the_recorded_runs():
    values, missing = compare_ota.ota_values(recorded_runs()["tt"])
    # the worst 0.75 V step is +-0.75 V from -+0.85 V, settled to 0.79360282
    assert values["unsettled_largest"] == pytest.approx(1 - 0.79360282, abs=1e-9)
    assert values["gbw_mhz"] == 283.663 and values["noise_uvrms"] == 8.02981
    assert set(missing) == {"loop_sfdr_db", "loop_sndr_db", "loop_peak_v"}
    assert "ota_settle at tt gave no loop_sfdr_db" in missing["loop_sfdr_db"].reason
    assert not missing["loop_sfdr_db"].refused


def test_an_error_voids_the_figures_of_a_deck():
    # ota_dc at ff_cold: a negative slope stopped ngspice's db() after every point was printed
    run = compare_ota.read_ota_run(CASES / "ota_void/ota_dc/ff_cold", "ota_dc")
    assert run.values == {} and run.fault == "Error: argument out of range for db"
    runs = dict(recorded_runs()["tt"], ota_dc=run)
    values, missing = compare_ota.ota_values(runs)
    assert "gain_min_db" not in values and "idd_ma" not in values
    assert missing["idd_ma"].reason == ("ota_dc at ff_cold gave no idd_ma: Error: argument out of range for db; "
                                        "see tests/cases/compare/ota_void/ota_dc/ff_cold/run.log")


def test_garbled_ota_figure_fails():
    with pytest.raises(FinsizerError, match=r"run.log: gain_min_db = '55.S531' is not a number"):
        compare_ota.read_ota_run(CASES / "ota_garbled/ota_dc/tt", "ota_dc")


def test_missing_ota_log_fails(tmp_path):
    with pytest.raises(FinsizerError, match=r"ota_ac/tt/run.log: missing"):
        compare_ota.read_ota_run(tmp_path / "ota_ac/tt", "ota_ac")


def test_settled_figure_names():
    points = compare_ota.settled_points({"settled_m0p85_p0p75": 0.9, "settled_0p00_m0p10": 0.99,
                                         "settled_p0p85_m0p60": 0.98, "unsettled_largest": 0.1})
    assert points == {(-0.85, 0.75): 0.9, (0.0, -0.1): 0.99, (0.85, -0.6): 0.98}


@pytest.mark.parametrize("first, second", [(0.80, 0.90), (0.90, 0.80), (1.02, 0.99), (0.99, 1.02)])
def test_unsettled_fraction_takes_the_worst_of_the_largest_step_in_either_order(first, second):
    # a smaller step that settles worse does not count
    settled = {(-0.85, -0.75): first, (0.85, 0.75): second, (0.0, 0.75): 0.995, (0.0, -0.1): 0.5}
    unsettled, start, step = compare_ota.unsettled_largest(settled)
    assert unsettled == pytest.approx(max(abs(1 - first), abs(1 - second)))
    assert (start, step) == ((-0.85, -0.75) if abs(1 - first) > abs(1 - second) else (0.85, 0.75))


def test_unsettled_fraction_without_points_fails():
    with pytest.raises(FinsizerError, match="no settled fraction"):
        compare_ota.unsettled_largest({})


# ---------------------------------------------------------------------------
# OTA: runs without a value
# ---------------------------------------------------------------------------

def recorded_folders(**changes):
    """{corner: {bench: folder}} of the recorded tt runs, with some benches' folders changed."""
    folders = {bench: OTA / bench / "tt" for bench in compare_ota.OTA_LOGS}
    folders.update({bench: CASES / case / bench / corner for bench, (case, corner) in changes.items()})
    return {"tt": folders}


def run_compare_ota(out, folders):
    sizing = ota_sizing({"gain_curve_db": GAIN})
    return compare_ota.compare_ota(sizing, out, folders, held=None)


def test_a_voided_deck_run_fails(tmp_path):
    folders = recorded_folders(ota_dc=("ota_void", "ff_cold"), ota_settle=("ota_refused", "tt"))
    with pytest.raises(FinsizerError, match=r"gain_min_db: ota_dc at ff_cold gave no gain_min_db: Error: argument "
                                            r"out of range for db; see .*ota_void/ota_dc/ff_cold/run.log"):
        run_compare_ota(tmp_path, folders)
    assert "gain_min_db at tt, no value: ota_dc at ff_cold" in (tmp_path / "ota.md").read_text()


def test_a_crashed_command_run_fails(tmp_path):
    # the runner ended in a traceback before it printed any figure, and gave no reason of its own
    run = compare_ota.read_ota_run(CASES / "ota_crash/ota_settle/tt", "ota_settle")
    assert (run.values, run.refused) == ({}, None)
    with pytest.raises(FinsizerError, match=r"unsettled_largest: ota_settle at tt gave no unsettled_largest; "
                                            r"see .*ota_crash/ota_settle/tt/command.log"):
        run_compare_ota(tmp_path, recorded_folders(ota_settle=("ota_crash", "tt")))


def test_a_missing_figure_without_a_band_fails(tmp_path):
    folders = recorded_folders(ota_noise=("ota_noise_missing", "tt"), ota_settle=("ota_refused", "tt"))
    with pytest.raises(FinsizerError, match=r"1 OTA figures without a value:\n  noise_uvrms: ota_noise at tt gave "
                                            r"no noise_uvrms; see .*ota_noise_missing/ota_noise/tt/run.log"):
        run_compare_ota(tmp_path, folders)


def test_a_run_that_ota_settle_refused_is_reported(tmp_path):
    run = compare_ota.read_ota_run(CASES / "ota_refused/ota_settle/tt", "ota_settle")
    assert run.refused.startswith("build/signoff/first_integrator/spec/ota_settle/tt/ota_settle.log: start -0.85 V")
    rows = run_compare_ota(tmp_path, recorded_folders(ota_settle=("ota_refused", "tt")))
    refused = {row["figure"] for row in rows if row["verdict"] == "refused"}
    assert refused == {"unsettled_largest", "loop_sfdr_db", "loop_sndr_db", "loop_peak_v"}
    row = next(row for row in rows if row["figure"] == "loop_sfdr_db")
    assert row["reason"].startswith("ota_settle at tt refused its run: ota_settle.log: start -0.85 V, step -0.30 V: "
                                    "the output still moved by +1.700e-05 V")
    assert "- loop_sfdr_db at tt, refused: ota_settle at tt refused its run" in (tmp_path / "ota.md").read_text()


def test_a_refused_run_that_wrote_its_table_is_not_a_refusal(tmp_path):
    folder = tmp_path / "ota_settle/tt"
    shutil.copytree(CASES / "ota_refused/ota_settle/tt", folder)
    (folder / "fractions.txt").write_text((OTA / "ota_settle/tt/fractions.txt").read_text())
    assert compare_ota.read_ota_run(folder, "ota_settle").refused is None


def test_the_recorded_refusal_of_the_modulator_fails(tmp_path):
    # the runner wrote its table, and the modulator refused a fraction above 1
    with pytest.raises(FinsizerError, match="3 OTA figures without a value:\n  loop_sfdr_db: ota_settle at tt gave "
                                            "no loop_sfdr_db: ota_settle: the modulator exited with 1"):
        run_compare_ota(tmp_path, recorded_folders())


# ---------------------------------------------------------------------------
# OTA: bands
# ---------------------------------------------------------------------------

# (figure, schematic, predicted just inside, just past) above and below: 2.99 and 3.01 dB, 19.9 and 20.1 %,
# 6.9 and 7.1 deg, 9.9 and 10.1 %, 29.9 and 30.1 %, 4.9 and 5.1 dB
BAND_CASES = [
    ("gain_min_db",       55.0,  57.99,  58.01),
    ("gain_min_db",       55.0,  52.01,  51.99),
    ("gbw_mhz",           300.0, 359.7,  360.3),
    ("gbw_mhz",           300.0, 240.3,  239.7),
    ("pm_deg",            62.0,  68.9,   69.1),
    ("pm_deg",            62.0,  55.1,   54.9),
    ("slew_vus",          200.0, 239.8,  240.2),
    ("slew_vus",          200.0, 160.2,  159.8),
    ("idd_ma",            1.1,   1.2089, 1.2111),
    ("idd_ma",            1.1,   0.9911, 0.9889),
    ("unsettled_largest", 0.1,   0.1299, 0.1301),
    ("unsettled_largest", 0.1,   0.0701, 0.0699),
    ("loop_sfdr_db",      70.0,  74.9,   75.1),
    ("loop_sfdr_db",      70.0,  65.1,   64.9),
]


def held_row(figure, predicted, schematic, corner="tt"):
    values = dict(PREDICTED, **{figure: schematic})
    sizing = ota_sizing({figure: predicted})
    sizing["cells"]["fc_ota"]["predicted"][corner] = dict(PREDICTED, **{figure: predicted})
    rows = compare_ota.ota_agreement(sizing, {"tt": (values, {}), corner: (values, {})})
    return next(row for row in rows if row["figure"] == figure and row["corner"] == corner)


@pytest.mark.parametrize("figure, schematic, inside, past", BAND_CASES)
def test_band_just_inside_and_just_past(figure, schematic, inside, past):
    row = held_row(figure, inside, schematic)
    assert (row["held"], row["within"], row["verdict"]) == (True, True, "within")
    row = held_row(figure, past, schematic)
    assert (row["held"], row["within"], row["verdict"]) == (True, False, "outside")
    assert "against a band of" in row["reason"]


def test_errors_against_a_hand_calculation():
    # GBW 347.4 against 283.7 is +22.45 %; gain 56.4 against 55.55 is +0.85 dB
    assert held_row("gbw_mhz", 347.4, 283.7)["error"] == pytest.approx(22.453, abs=1e-3)
    assert held_row("gain_min_db", 56.4, 55.55)["error"] == pytest.approx(0.85, abs=1e-9)


def test_other_corners_are_reported_not_banded():
    row = held_row("gbw_mhz", 600.0, 300.0, corner="ss_cold")
    assert (row["held"], row["within"], row["verdict"]) == (False, None, "reported")
    assert row["error"] == pytest.approx(100.0)


def test_figures_without_a_band_are_reported():
    row = held_row("noise_uvrms", 3.6, 8.0)
    assert (row["held"], row["within"], row["verdict"]) == (False, None, "reported")


def test_no_prediction_is_a_miss():
    row = held_row("loop_sfdr_db", None, 60.0)
    assert (row["within"], row["verdict"]) == (False, "no prediction")


def test_missing_predictions_fail():
    simulated = {"tt": (dict(PREDICTED), {})}
    with pytest.raises(FinsizerError, match="holds no predictions of fc_ota"):
        compare_ota.ota_agreement({"cells": {}}, simulated)
    sizing = ota_sizing()
    del sizing["cells"]["fc_ota"]["predicted"]["tt"]["gbw_mhz"]
    with pytest.raises(FinsizerError, match="fc_ota at tt holds no gbw_mhz"):
        compare_ota.ota_agreement(sizing, simulated)
    with pytest.raises(FinsizerError, match="no prediction of fc_ota at corner ss_hot"):
        compare_ota.ota_agreement(ota_sizing(), dict(simulated, ss_hot=simulated["tt"]))


def test_no_simulation_at_tt_fails():
    with pytest.raises(FinsizerError, match="no simulation of fc_ota at tt"):
        compare_ota.ota_agreement(ota_sizing(ss_hot=PREDICTED), {"ss_hot": (dict(PREDICTED), {})})


def test_the_other_corners_alone_are_reported():
    rows = compare_ota.ota_agreement(ota_sizing(ss_hot=PREDICTED), {"ss_hot": (dict(PREDICTED), {})}, held=None)
    assert {row["verdict"] for row in rows} == {"reported"} and not any(row["held"] for row in rows)
    text = compare_ota.ota_report(rows, held=None)
    assert "reported, none is banded" in text and "banded figures within" not in text


# ---------------------------------------------------------------------------
# OTA: extracted figures of a sign-off report
# ---------------------------------------------------------------------------

def test_extracted_rows_of_the_recorded_report():
    path = SIGNOFF / "report.json"
    found = compare_ota.ota_extracted(json.loads(path.read_text()), path)
    # every run of ota_settle failed, so loop_sfdr has no figure
    assert found["gain_min_db"] == {"row": "dc_gain", "value": 51.9413, "where": "ss_hot"}
    assert found["pm_deg"] == {"row": "phase_margin", "value": 66.2031, "where": "ff_cold"}
    assert "loop_sfdr_db" not in found and "idd_average_ma" not in found
    rows = compare_ota.ota_agreement(ota_sizing(), {"tt": (dict(PREDICTED), {})}, found)
    text = compare_ota.ota_report(rows, extracted_asked=True)
    assert "| gain_min_db | dB | 56.4 | 56.4 | +0.00 dB | 3 dB | within | 51.94 at ss_hot |" in text
    assert "| loop_sfdr_db | dB | 59.37 | 59.37 | +0.00 dB | 5 dB | within | no figure |" in text
    assert "| loop_sndr_db | dB | 59.2 | 59.2 | +0.00 dB |  | reported | no row |" in text


def test_a_row_measured_only_on_the_schematic_is_left_out():
    path = CASES / "ota_report/report.json"
    report = json.loads(path.read_text())
    items = report["checks"]["spec"]["items"]
    items += [{"name": name, "status": "pass", "text": "met"} for name in
              ("phase_margin", "slew_rate", "supply_current", "supply_current_average", "input_noise")]
    found = compare_ota.ota_extracted(report, path)
    # gbw has only a schematic figure, the sfdr row is not the OTA's
    assert found == {"gain_min_db": {"row": "dc_gain", "value": 55.1, "where": "ss_hot"},
                     "loop_sfdr_db": {"row": "loop_sfdr", "value": 64.2, "where": "tt"}}


def test_report_without_an_ota_row_fails():
    path = CASES / "ota_report/report.json"
    with pytest.raises(FinsizerError, match="ota_report/report.json: no item or stretch note of row phase_margin"):
        compare_ota.ota_extracted(json.loads(path.read_text()), path)


def test_report_text_without_a_corner_fails():
    path = SIGNOFF / "report.json"
    report = json.loads(path.read_text())
    item = next(item for item in report["checks"]["spec"]["items"] if item["name"] == "gbw")
    item["text"] = "177.229 MHz (at least 150); 4 values from 177.23 to 249.43"
    with pytest.raises(FinsizerError, match="report.json: the text of row gbw names no corner"):
        compare_ota.ota_extracted(report, path)


def test_garbled_report_figure_fails(tmp_path):
    path = SIGNOFF / "report.json"
    report = json.loads(path.read_text())
    report["figures"]["spec.dc_gain"] = "5S.1"
    with pytest.raises(FinsizerError, match=r"report.json: figure spec.dc_gain = '5S.1' is not a finite number"):
        compare_ota.ota_extracted(report, path)


# ---------------------------------------------------------------------------
# OTA: Bode deck and loop
# ---------------------------------------------------------------------------

def two_pole(gm, gain, load, pole2, frequency):
    """(gain dB, phase deg) of gain/((1 + s/p1)(1 + s/p2)), p1 from gm/gain and the load."""
    pole1 = gm / gain / (2 * math.pi * load)
    magnitude = gain / math.hypot(1, frequency / pole1) / math.hypot(1, frequency / pole2)
    return 20 * math.log10(magnitude), -math.degrees(math.atan(frequency / pole1) + math.atan(frequency / pole2))


def test_bode_deck_on_the_stand_in(tmp_path, monkeypatch):
    # 2.5 mS into 2 pF with a second pole at 400 MHz: 60 dB, the first pole at 199 kHz, unity near 181 MHz
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    lines = (BENCHES / "ota_bode.sp").read_text().splitlines()
    deck = [lines[0], ".param vdd = 1.5", f'.include "{STAND_IN.resolve()}"', ".param ota_gm = 2.5e-3",
            ".param ota_pole2 = 400e6", *lines[1:]]
    runner.simulate(tmp_path, "ota_bode", "\n".join(deck) + "\n")
    frequency, gain_db, phase_deg = compare_ota.read_bode(tmp_path / "bode.txt")
    for point in (1e3, 1e6, 100e6, 181e6, 1e9):
        k = int(np.argmin(np.abs(frequency - point)))
        expected_gain, expected_phase = two_pole(2.5e-3, 1000, 2e-12, 400e6, frequency[k])
        assert gain_db[k] == pytest.approx(expected_gain, abs=0.05), point
        assert phase_deg[k] == pytest.approx(expected_phase, abs=0.5), point


def test_garbled_bode_curve_fails(tmp_path):
    path = tmp_path / "bode.txt"
    path.write_text(" frequency gain_db phase_deg\n 1.0e+00 6.0e+01 -1.0e-04\n 1.1e+00 6.O e+01\n")
    with pytest.raises(FinsizerError, match=r"bode.txt: line 3 .* does not parse"):
        compare_ota.read_bode(path)
    with pytest.raises(FinsizerError, match="missing"):
        compare_ota.read_bode(tmp_path / "none.txt")


def test_predicted_curves_give_the_predicted_loop_figures(built_sizing):
    """The modulator on the curves that the report plots, against the sizing's own loop figures."""
    predictions = compare_ota.ota_predictions(read_sizing(built_sizing))
    predicted = predictions["tt"]
    if predicted["loop_sfdr_db"] is None:
        pytest.fail("the sizing result gives no loop_sfdr_db at tt")
    _, _, found = compare_ota.loop_spectrum(*compare_ota.predicted_curves(predictions))
    assert found.sfdr_db == pytest.approx(predicted["loop_sfdr_db"], abs=0.1)
    assert found.sndr_db == pytest.approx(predicted["loop_sndr_db"], abs=0.1)


def test_prediction_without_curves_fails():
    with pytest.raises(FinsizerError, match="fc_ota at tt holds no settled fractions"):
        compare_ota.predicted_curves(ota_sizing()["cells"]["fc_ota"]["predicted"])
    predicted = {"tt": {"settled": {"-0.85 -0.75": 0.9, "+0.85 +0.75": 0.9}, "gain_curve_db": {"+0.0": "5S"}}}
    with pytest.raises(FinsizerError, match="do not fill a grid"):
        compare_ota.predicted_curves(predicted)
    predicted["tt"]["settled"].update({"-0.85 +0.75": 0.9, "+0.85 -0.75": 0.9})
    with pytest.raises(FinsizerError, match="gain curve of fc_ota at tt holds a value that is not a number"):
        compare_ota.predicted_curves(predicted)


def test_refused_run_without_a_table_gives_its_reason(tmp_path):
    folder = tmp_path / "ota_settle/tt"
    shutil.copytree(OTA / "ota_settle/tt", folder)
    (folder / "fractions.txt").unlink()
    run = compare_ota.read_ota_run(folder, "ota_settle")
    with pytest.raises(FinsizerError, match="has a fraction of 1.01372542"):
        compare_ota.simulated_curves(run)


def test_refusal_names_each_file_without_its_folder():
    said = "ota_settle: /a/b/ota_settle.log: start -0.85 V; modulator: /c/fractions.txt: line 18"
    assert compare_common.refusal(said) == \
        "ota_settle: ota_settle.log: start -0.85 V; modulator: fractions.txt: line 18"
    assert compare_common.refusal("/a/gain.txt: cannot be read") == "gain.txt: cannot be read"
    assert compare_common.refusal("ota_settle: build/a/ota_settle.log: start") == "ota_settle: ota_settle.log: start"
    assert compare_common.refusal("slew of 120 V/us at 0.5 V") == "slew of 120 V/us at 0.5 V"


def test_simulated_curves_with_a_fraction_above_1_are_refused(tmp_path):
    folder = tmp_path / "ota_settle/tt"
    shutil.copytree(OTA / "ota_settle/tt", folder)
    run = compare_ota.read_ota_run(folder, "ota_settle")
    with pytest.raises(FinsizerError, match="fraction of 1.01372542"):
        compare_ota.simulated_curves(run)
    assert compare_ota.read_fractions(folder / "fractions.txt")[0.0, -0.75] == 1.01372542


# ---------------------------------------------------------------------------
# The run of finsizer compare: OTA
# ---------------------------------------------------------------------------

OTA_MISSES = {
    "slew_vus":          "listed miss: the schematic gives 151.7 V/us at tt against 280.2 V/us predicted (+84.7 %); "
                         "the prediction takes a fully steered pair, while in ota_slew the differential input is "
                         "only 0.18 V at 30 % of the step and 0.11 V at 60 % (doc/fc_ota.rst, section 7)",
    "unsettled_largest": "listed miss: ota_settle on the schematic refuses its run at tt, because 10 of the 42 "
                         "points still move by more than 1e-5 of their step over the last 10 ns of F2 (at most "
                         "1.3e-3, the 0.75 V step from -0.85 V), so no figure is held against the 0.167 predicted",
    "loop_sfdr_db":      "listed miss: ota_settle on the schematic refuses its run at tt for the same reason, so "
                         "no loop SFDR is held against the 51.6 dB predicted",
}


def test_ota_run_covers_every_figure_at_tt():
    data = built_json("ota.json")
    pairs = {(row["figure"], row["corner"]) for row in data["rows"]}
    assert pairs == {(figure.name, compare_ota.OTA_HELD) for figure in compare_ota.OTA_FIGURES}
    assert not any(row["verdict"] == "no value" for row in data["rows"])
    assert data["bode"]["bode_points"] > 100
    for name in ("fc_ota_bode", "fc_ota_gain", "fc_ota_settled", "fc_ota_loop"):
        assert Path(f"build/compare/{name}.png").is_file(), name


@pytest.mark.parametrize("figure", [pytest.param(figure, marks=pytest.mark.xfail(reason=OTA_MISSES[figure],
                                                                                raises=AssertionError, strict=False))
                                    if figure in OTA_MISSES else figure for figure in BANDED])
def test_ota_figure_within_the_band(figure):
    row = next(row for row in built_json("ota.json")["rows"] if row["figure"] == figure and row["corner"] == "tt")
    assert row["within"], f"{figure}: predicted {row['predicted']}, schematic {row['schematic']}: {row['reason']}"


def test_bode_curve_against_ota_ac():
    data = built_json("ota.json")
    ac = {row["figure"]: row["schematic"] for row in data["rows"] if row["corner"] == "tt"}
    assert data["bode"]["gbw_mhz"] == pytest.approx(ac["gbw_mhz"], rel=0.01)
    assert data["bode"]["pm_deg"] == pytest.approx(ac["pm_deg"], abs=0.5)


def test_loop_plot_against_ota_settle():
    data = built_json("ota.json")
    row = next(row for row in data["rows"] if row["figure"] == "loop_sfdr_db" and row["corner"] == "tt")
    simulated = data["loop"]["simulated"]
    if row["schematic"] is None:
        assert row["verdict"] == "refused" and isinstance(simulated, str)
        assert simulated.removeprefix("ota_settle: ") in compare_common.refusal(row["reason"])
    else:
        assert simulated["sfdr_db"] == pytest.approx(row["schematic"], abs=0.01)


# ---------------------------------------------------------------------------
# Clock generator and CMFB
# ---------------------------------------------------------------------------

def clock_figures(t_settle, **changes):
    figures = {"t_settle_ns": t_settle, "gap_min_ns": 0.3, "gap_f1d_f2d_ns": 0.4, "gap_f2d_f1_ns": 0.3,
               "delay_ns": 0.5, "edge_max_ns": 0.15, "skew_f1_ns": 0.1, "skew_f2_ns": 0.01, "order": 1, "phase": 1,
               "capture": 1, "idd_ua": 2000.0}
    figures.update(changes)
    return figures


@pytest.mark.parametrize("schematic, within", [(7.699, True), (7.701, False), (6.301, True), (6.299, False)])
def test_settling_time_band_just_inside_and_just_past_in_both_senses(schematic, within):
    # predicted 7.0 ns: 10 % is 0.7 ns either way
    rows = compare_clocking.clock_rows({"clock": {"corners": {"tt": {"t_settle_ns": 7.0}}}},
                                       {"tt": clock_figures(schematic)})
    assert rows[0]["within"] is within
    assert rows[0]["error_pct"] == pytest.approx(100 * (schematic - 7.0) / 7.0)


def test_settling_time_without_a_prediction_fails():
    with pytest.raises(FinsizerError, match="no predicted T_settle of the clock generator at ss_cold"):
        compare_clocking.clock_rows({"clock": {"corners": {"tt": {"t_settle_ns": 7.0}}}},
                                    {"ss_cold": clock_figures(7.0)})


def test_extracted_clock_run_missing_a_corner_fails():
    sizing = {"clock": {"corners": {"tt": {"t_settle_ns": 7.0}, "ss_hot": {"t_settle_ns": 6.9}}}}
    with pytest.raises(FinsizerError, match="no extracted run of the clock generator at ss_hot"):
        compare_clocking.clock_rows(sizing, {"tt": clock_figures(7.0), "ss_hot": clock_figures(6.9)},
                                    {"tt": clock_figures(7.0)})


def cmfb_sizing(from_vss=3.0, from_vdd=4.0):
    return {"cells": {"sc_cmfb": {"error_mv": 5.0, "predicted": {"tt": {"error_from_vss_mv": from_vss,
                                                                          "error_from_vdd_mv": from_vdd},
                                                                   "ss_cold": {"error_from_vss_mv": 2.0,
                                                                               "error_from_vdd_mv": 1.0}}}}}


@pytest.mark.parametrize("schematic, extracted, met", [(4.99, None, True), (5.01, None, False), (4.0, 5.01, False),
                                                       (6.0, 4.99, True), (None, 4.99, True), (None, 5.01, False)])
def test_cmfb_error_just_inside_and_just_past_the_limit(schematic, extracted, met):
    # the extracted figure stands where there is one
    rows = compare_clocking.cmfb_rows(cmfb_sizing(), None if schematic is None else {"tt": {"cm_error_mv": schematic}},
                                      None if extracted is None else {"tt": {"cm_error_mv": extracted}})
    assert rows[0]["met"] is met
    assert ("schematic" in rows[0]) is (schematic is not None)


@pytest.mark.parametrize("from_vss, from_vdd", [(3.0, 4.0), (4.0, 3.0)])
def test_cmfb_prediction_takes_the_larger_start_in_either_order(from_vss, from_vdd):
    rows = compare_clocking.cmfb_rows(cmfb_sizing(from_vss, from_vdd), {"tt": {"cm_error_mv": 1.0}})
    assert rows[0]["predicted"] == 4.0


def test_cmfb_without_runs_fails():
    with pytest.raises(FinsizerError, match="no start-up run of sc_cmfb"):
        compare_clocking.cmfb_rows(cmfb_sizing())
    with pytest.raises(FinsizerError, match="no extracted start-up run of sc_cmfb at ss_cold"):
        compare_clocking.cmfb_rows(cmfb_sizing(), {"tt": {"cm_error_mv": 1.0}, "ss_cold": {"cm_error_mv": 1.0}},
                                   {"tt": {"cm_error_mv": 1.0}})


# ---------------------------------------------------------------------------
# CMFB start-up against the pending list
# ---------------------------------------------------------------------------

PENDING = CASES / "pending"


def startup_rows(*errors):
    corners = ("tt", "ss_cold")
    return compare_clocking.cmfb_rows(cmfb_sizing(), {corner: {"cm_error_mv": error}
                                                      for corner, error in zip(corners, errors)})


def test_start_up_met_needs_no_pending_row():
    rows = compare_clocking.hold_startup(startup_rows(4.99, 1.0), PENDING / "not_listed")
    assert all(row["met"] and "pending" not in row for row in rows)


def test_start_up_met_with_its_pending_row_left_in_fails():
    with pytest.raises(FinsizerError, match="sc_cmfb meets 5 mV at every corner, so .*listed must drop its row "
                                            "finsizer:cell:sc_cmfb:startup"):
        compare_clocking.hold_startup(startup_rows(4.99, 1.0), PENDING / "listed")


@pytest.mark.parametrize("errors", [(5.01, 1.0), (1.0, 5.01)])
def test_start_up_missed_and_listed(errors):
    rows = compare_clocking.hold_startup(startup_rows(*errors), PENDING / "listed")
    missed = [row for row in rows if not row["met"]]
    assert len(missed) == 1 and missed[0]["pending"].startswith("open: the output common mode stays")
    assert "NO, listed in signoff/pending" in compare_clocking.cmfb_report(rows)


@pytest.mark.parametrize("errors, corner", [((5.01, 1.0), "tt"), ((1.0, 5.01), "ss_cold")])
def test_start_up_missed_and_not_listed_fails(errors, corner):
    with pytest.raises(FinsizerError, match=f"sc_cmfb at {corner}: .* 5.01 mV against 5 mV, and .*not_listed "
                                            f"holds no row finsizer:cell:sc_cmfb:startup"):
        compare_clocking.hold_startup(startup_rows(*errors), PENDING / "not_listed")


def test_missing_or_garbled_pending_file_fails(tmp_path):
    with pytest.raises(FinsizerError, match="none: cannot be read"):
        compare_clocking.hold_startup(startup_rows(5.01, 1.0), tmp_path / "none")
    with pytest.raises(FinsizerError, match="none: cannot be read"):
        compare_clocking.hold_startup(startup_rows(1.0, 1.0), tmp_path / "none")
    with pytest.raises(FinsizerError, match="no_reason: line 2: finsizer:cell:sc_cmfb:startup has no reason"):
        compare_clocking.hold_startup(startup_rows(5.01, 1.0), PENDING / "no_reason")
    (tmp_path / "binary").write_bytes(b"\xff\xfe finsizer:cell:sc_cmfb:startup open\n")
    with pytest.raises(FinsizerError, match="binary: cannot be read"):
        compare_clocking.hold_startup(startup_rows(5.01, 1.0), tmp_path / "binary")


def test_the_pending_list_of_the_project_is_read():
    listed = compare_common.read_pending()
    assert listed[compare_clocking.STARTUP_KEY].startswith("open:")


# ---------------------------------------------------------------------------
# The run of finsizer compare: clocks and CMFB
# ---------------------------------------------------------------------------

def test_settling_time_within_the_band_at_every_corner():
    rows = built_json("clocking.json")["clock"]
    assert {row["corner"] for row in rows} == CORNERS
    assert all(row["extracted"] for row in rows), "the extracted clock figures were not read"
    for row in rows:
        assert row["within"], f"{row['corner']}: predicted {row['predicted']} ns, " \
                              f"schematic {row['schematic']['t_settle_ns']} ns"


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed miss: the output common mode of the integrator with sc_cmfb stays "
                          "21.6 mV to 121.2 mV off vcm after 32 clocks on the schematic, against 5 mV "
                          "(signoff/pending, finsizer:cell:sc_cmfb:startup; doc/sc_cmfb.rst, section 6)")
def test_cmfb_start_up_within_the_limit_at_every_corner():
    rows = built_json("clocking.json")["cmfb"]
    assert {row["corner"] for row in rows} == CORNERS
    assert all(row["met"] for row in rows), [(row["corner"], row["schematic"]) for row in rows]


# ---------------------------------------------------------------------------
# Command and make target
# ---------------------------------------------------------------------------

def make_database(target):
    """{target: prerequisites} of make's database for one goal, printed without running a recipe."""
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    done = subprocess.run(["make", "-pn", target], cwd=ROOT, env=environment, capture_output=True, text=True)
    if done.returncode not in (0, 1) or "# Files" not in done.stdout:
        pytest.fail(f"make -pn {target} exited with {done.returncode}: {done.stderr[-300:]}")
    found = {}
    for line in done.stdout.splitlines():
        name, colon, rest = line.partition(": ")
        if colon and not line.startswith(("#", "\t", " ")) and "=" not in name:
            found.setdefault(name, rest.split())
    return found


def test_compare_target_is_a_stamp_with_its_inputs():
    found = make_database("compare")
    assert found["compare"] == ["build/compare/.done"]
    inputs = set(found["build/compare/.done"])
    for name in ("signoff/first_integrator.toml", "signoff/first_integrator.limits.toml", "signoff/pending",
                 "designs/first_integrator.toml", "build/signoff/first_integrator/report.json",
                 "build/sizing/first_integrator.json", "build/gds/.done"):
        assert name in inputs, name
    benches = sorted((ROOT / "benches").glob("*.py")) + sorted((ROOT / "benches").glob("*.sp"))
    for path in benches + sorted((ROOT / "finsizer").glob("compare*.py")):
        assert str(path.relative_to(ROOT)) in inputs, path.name
    assert "compare" in found["test"]
    assert ".DELETE_ON_ERROR" in found or ".DELETE_ON_ERROR:" in (ROOT / "Makefile").read_text()


def stub_compare(monkeypatch, failing=None):
    """finsizer compare without simulations: each comparison writes its report, one may fail."""
    class Report:
        path = Path("report.json")
        report = {}

        def runs(self, bench, log):
            return {}

        def row_values(self, row):
            return {}

    def step(name, written):
        def run(sizing, out, *arguments, **options):
            (out / written).write_text("[]\n")
            if name == failing:
                raise FinsizerError("sampler_ref at ss_hot: junction_xin_p_xmn_drain_ua = 1.2 uA forward")
        return run

    monkeypatch.setattr(compare, "read_sizing", lambda path: {})
    monkeypatch.setattr(compare, "SignOff", Report)
    monkeypatch.setattr(compare, "run_sims", lambda sims, root, jobs: ({}, {}))
    monkeypatch.setattr(compare, "ota_extracted", lambda report, path: {})
    for name, written in (("compare_ota", "ota.json"), ("compare_clocking", "clocking.json"),
                          ("compare_ron", "ron.json"), ("compare_branch", "branch.json")):
        monkeypatch.setattr(compare, name, step(name, written))


def compare_arguments(out, **changes):
    options = {"sizing": "unused.json", "out": str(out), "extracted": True, "corners": False, "jobs": 2}
    return argparse.Namespace(**dict(options, **changes))


@pytest.mark.parametrize("failing", ["compare_ota", "compare_branch"])
def test_a_failed_comparison_leaves_no_target_for_make(tmp_path, monkeypatch, failing):
    target = tmp_path / make_database("compare")["compare"][0]
    target.parent.mkdir(parents=True)
    target.write_text("from an earlier run\n")
    stub_compare(monkeypatch, failing)
    with pytest.raises(FinsizerError, match="1 of 4 comparisons failed"):
        compare.main(compare_arguments(tmp_path / "build/compare"))
    assert not target.exists()
    # the other comparisons still ran and wrote their reports
    assert (tmp_path / "build/compare/ron.json").is_file() and (tmp_path / "build/compare/branch.json").is_file()


def test_a_passed_run_writes_its_stamp_last(tmp_path, monkeypatch):
    stub_compare(monkeypatch)
    compare.main(compare_arguments(tmp_path / "build/compare"))
    stamp = tmp_path / "build/compare/.done"
    assert stamp.is_file()
    assert all(stamp.stat().st_mtime_ns >= (tmp_path / "build/compare" / name).stat().st_mtime_ns
               for name in ("ota.json", "clocking.json", "ron.json", "branch.json"))


def test_a_run_without_the_extracted_figures_writes_no_stamp(tmp_path, monkeypatch):
    stub_compare(monkeypatch)
    (tmp_path / "build/compare").mkdir(parents=True)
    (tmp_path / "build/compare/.done").write_text("from an earlier run\n")
    compare.main(compare_arguments(tmp_path / "build/compare", extracted=False))
    assert not (tmp_path / "build/compare/.done").exists()


@pytest.mark.parametrize("jobs, fails", [(0, True), (1, False)])
def test_jobs_just_past_and_at_the_least(tmp_path, jobs, fails):
    if fails:
        with pytest.raises(FinsizerError, match="--jobs 0: at least one run"):
            compare_common.run_sims([compare_common.Sim("tgate_ron", "tt")], tmp_path, jobs)
    else:
        assert compare_common.run_sims([], tmp_path, jobs) == ({}, {})


def test_jobs_0_is_not_taken_for_the_default(tmp_path, monkeypatch):
    stub_compare(monkeypatch)
    asked = []
    monkeypatch.setattr(compare, "run_sims", lambda sims, root, jobs: asked.append(jobs) or ({}, {}))
    compare.main(compare_arguments(tmp_path / "build/compare", jobs=0))
    compare.main(compare_arguments(tmp_path / "build/compare", jobs=None))
    assert asked == [0, compare_common.default_jobs()]


def test_choice_of_runs():
    corners = ("tt", "ss_hot", "ss_cold", "ff_cold")
    held = {(sim.bench, sim.corner, sim.schematic) for sim in compare.held_runs(corners, Path("build/compare/runs"))}
    others = {(sim.bench, sim.corner, sim.schematic) for sim in compare.corner_runs(corners)}
    every = lambda bench, schematic=True: {(bench, corner, schematic) for corner in corners}  # noqa: E731
    expected = every("tgate_ron") | every("sampler_ref") | every("clock_gen") | every("cmfb_startup") | \
        {("sampler_sfdr", "tt", True), ("sampler_sfdr", "ss_cold", True), ("ota_bode", "tt", True)} | \
        {(bench, "tt", True) for bench in ("ota_dc", "ota_ac", "ota_slew", "ota_noise", "ota_settle")}
    assert held == expected
    assert others == every("cmfb_startup", False) | \
        {("sampler_sfdr", "ss_hot", True), ("sampler_sfdr", "ff_cold", True)} | \
        {(bench, corner, True) for bench in ("ota_dc", "ota_ac", "ota_slew", "ota_noise", "ota_settle")
         for corner in ("ss_hot", "ss_cold", "ff_cold")}
    # no run of the held set is run again by the other one
    assert not held & others
