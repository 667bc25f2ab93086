# ---------------------------------------------------------------------------
# test_compare.py   Agreement of the gates, the branch and the OTA
# ---------------------------------------------------------------------------

import json
import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

from finsizer import compare, compare_clocking
from finsizer.errors import FinsizerError
from finsizer.sizing_file import read_sizing

BENCHES = Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))

import runner  # noqa: E402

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


# ---------------------------------------------------------------------------
# OTA: recorded runs
# ---------------------------------------------------------------------------

OTA       = CASES / "ota"
STAND_IN  = Path("tests/cases/ota/linear_ota.spice")
BANDED    = ("gain_min_db", "gbw_mhz", "pm_deg", "slew_vus", "idd_ma", "unsettled_largest", "loop_sfdr_db")
PREDICTED = {"gain_min_db": 56.4, "gbw_mhz": 347.4, "pm_deg": 62.1, "slew_vus": 338.0, "idd_ma": 1.0428,
             "unsettled_largest": 0.059133, "loop_sfdr_db": 59.37, "noise_uvrms": 3.619, "loop_sndr_db": 59.2,
             "loop_peak_v": 0.8545}


def ota_sizing(tt=None, **corners):
    return {"cells": {"fc_ota": {"predicted": {"tt": dict(PREDICTED, **(tt or {})), **corners}}}}


def recorded_runs():
    return {"tt": {bench: compare.read_ota_run(OTA / bench / "tt", bench) for bench in compare.OTA_LOGS}}


def test_read_the_recorded_run_of_every_bench():
    runs = recorded_runs()["tt"]
    assert runs["ota_dc"].values["gain_min_db"] == 55.5531 and runs["ota_dc"].values["idd_ma"] == 1.15109
    assert len([name for name in runs["ota_dc"].values if name.startswith("gain_db_")]) == 13
    assert runs["ota_ac"].values == {"gbw_mhz": 283.663, "pm_deg": 62.0559}
    assert runs["ota_slew"].values["slew_vus"] == 212.447
    assert runs["ota_noise"].values == {"noise_uvrms": 8.02981}
    assert len(compare.settled_points(runs["ota_settle"].values)) == 42
    assert all(run.fault is None for name, run in runs.items() if name != "ota_settle")
    assert "has a fraction of 1.01372542" in runs["ota_settle"].fault


def test_figures_of_the_recorded_runs():
    values, missing = compare.ota_values(recorded_runs()["tt"])
    # the worst 0.75 V step is +-0.75 V from -+0.85 V, settled to 0.79360282
    assert values["unsettled_largest"] == pytest.approx(1 - 0.79360282, abs=1e-9)
    assert values["gbw_mhz"] == 283.663 and values["noise_uvrms"] == 8.02981
    assert set(missing) == {"loop_sfdr_db", "loop_sndr_db", "loop_peak_v"}
    assert "ota_settle at tt gave no loop_sfdr_db" in missing["loop_sfdr_db"]


def test_an_error_voids_the_figures_of_a_deck():
    # ota_dc at ff_cold: a negative slope stopped ngspice's db() after every point was printed
    run = compare.read_ota_run(CASES / "ota_void/ota_dc/ff_cold", "ota_dc")
    assert run.values == {} and run.fault == "Error: argument out of range for db"
    runs = dict(recorded_runs()["tt"], ota_dc=run)
    values, missing = compare.ota_values(runs)
    assert "gain_min_db" not in values and "idd_ma" not in values
    assert missing["idd_ma"] == "ota_dc at ff_cold gave no idd_ma: Error: argument out of range for db"


def test_garbled_ota_figure_fails():
    with pytest.raises(FinsizerError, match=r"run.log: gain_min_db = '55.S531' is not a number"):
        compare.read_ota_run(CASES / "ota_garbled/ota_dc/tt", "ota_dc")


def test_missing_ota_log_fails(tmp_path):
    with pytest.raises(FinsizerError, match=r"ota_ac/tt/run.log: missing"):
        compare.read_ota_run(tmp_path / "ota_ac/tt", "ota_ac")


def test_a_run_that_gave_no_value_is_a_listed_miss():
    runs = recorded_runs()
    rows = compare.ota_agreement(ota_sizing(), {"tt": compare.ota_values(runs["tt"])})
    row = next(row for row in rows if row["figure"] == "loop_sfdr_db")
    assert (row["verdict"], row["within"], row["schematic"]) == ("no value", False, None)
    assert "fraction of 1.01372542" in row["reason"]
    assert "- loop_sfdr_db: ota_settle at tt gave no loop_sfdr_db" in compare.ota_report(rows)


def test_settled_figure_names():
    points = compare.settled_points({"settled_m0p85_p0p75": 0.9, "settled_0p00_m0p10": 0.99, "settled_p0p85_m0p60": 0.98,
                                     "unsettled_largest": 0.1})
    assert points == {(-0.85, 0.75): 0.9, (0.0, -0.1): 0.99, (0.85, -0.6): 0.98}


@pytest.mark.parametrize("first, second", [(0.80, 0.90), (0.90, 0.80), (1.02, 0.99), (0.99, 1.02)])
def test_unsettled_fraction_takes_the_worst_of_the_largest_step_in_either_order(first, second):
    # a smaller step that settles worse does not count
    settled = {(-0.85, -0.75): first, (0.85, 0.75): second, (0.0, 0.75): 0.995, (0.0, -0.1): 0.5}
    unsettled, start, step = compare.unsettled_largest(settled)
    assert unsettled == pytest.approx(max(abs(1 - first), abs(1 - second)))
    assert (start, step) == ((-0.85, -0.75) if abs(1 - first) > abs(1 - second) else (0.85, 0.75))


def test_unsettled_fraction_without_points_fails():
    with pytest.raises(FinsizerError, match="no settled fraction"):
        compare.unsettled_largest({})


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
    rows = compare.ota_agreement(sizing, {"tt": (values, {}), corner: (values, {})})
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
        compare.ota_agreement({"cells": {}}, simulated)
    sizing = ota_sizing()
    del sizing["cells"]["fc_ota"]["predicted"]["tt"]["gbw_mhz"]
    with pytest.raises(FinsizerError, match="fc_ota at tt holds no gbw_mhz"):
        compare.ota_agreement(sizing, simulated)
    with pytest.raises(FinsizerError, match="no prediction of fc_ota at corner ss_hot"):
        compare.ota_agreement(ota_sizing(), dict(simulated, ss_hot=simulated["tt"]))


def test_no_simulation_at_tt_fails():
    with pytest.raises(FinsizerError, match="no simulation of fc_ota at tt"):
        compare.ota_agreement(ota_sizing(ss_hot=PREDICTED), {"ss_hot": (dict(PREDICTED), {})})


# ---------------------------------------------------------------------------
# OTA: extracted figures of a sign-off report
# ---------------------------------------------------------------------------

def test_extracted_rows_of_a_report():
    found = compare.ota_extracted(CASES / "ota_report/report.json")
    # gbw has only a schematic figure, the sfdr row is not the OTA's
    assert found == {"gain_min_db": {"row": "dc_gain", "value": 55.1, "where": "ss_hot"},
                     "loop_sfdr_db": {"row": "loop_sfdr", "value": 64.2, "where": "tt"}}
    rows = compare.ota_agreement(ota_sizing(), {"tt": (dict(PREDICTED), {})}, found)
    text = compare.ota_report(rows, extracted_asked=True)
    assert "| gain_min_db | dB | 56.4 | 56.4 | +0.00 dB | 3 dB | within | 55.1 at ss_hot |" in text
    assert "| gbw_mhz | MHz | 347.4 | 347.4 | +0.00 % | 20 % | within | not run |" in text


def test_missing_report_is_not_run(tmp_path):
    assert compare.ota_extracted(tmp_path / "report.json") == {}


def test_garbled_report_figure_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"figures": {"spec.dc_gain": "5S.1"}, "checks": {}}))
    with pytest.raises(FinsizerError, match=r"report.json: figure spec.dc_gain = '5S.1' is not a finite number"):
        compare.ota_extracted(path)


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
    frequency, gain_db, phase_deg = compare.read_bode(tmp_path / "bode.txt")
    for point in (1e3, 1e6, 100e6, 181e6, 1e9):
        k = int(np.argmin(np.abs(frequency - point)))
        expected_gain, expected_phase = two_pole(2.5e-3, 1000, 2e-12, 400e6, frequency[k])
        assert gain_db[k] == pytest.approx(expected_gain, abs=0.05), point
        assert phase_deg[k] == pytest.approx(expected_phase, abs=0.5), point


def test_garbled_bode_curve_fails(tmp_path):
    path = tmp_path / "bode.txt"
    path.write_text(" frequency gain_db phase_deg\n 1.0e+00 6.0e+01 -1.0e-04\n 1.1e+00 6.O e+01\n")
    with pytest.raises(FinsizerError, match=r"bode.txt: line 3 .* does not parse"):
        compare.read_bode(path)
    with pytest.raises(FinsizerError, match="missing"):
        compare.read_bode(tmp_path / "none.txt")


def test_predicted_curves_give_the_predicted_loop_figures(built_sizing):
    """The modulator on the curves that the report plots, against the sizing's own loop figures."""
    predictions = compare.ota_predictions(read_sizing(built_sizing))
    predicted = predictions["tt"]
    if predicted["loop_sfdr_db"] is None:
        pytest.fail("the sizing result gives no loop_sfdr_db at tt")
    _, _, found = compare.loop_spectrum(*compare.predicted_curves(predictions))
    assert found.sfdr_db == pytest.approx(predicted["loop_sfdr_db"], abs=0.1)
    assert found.sndr_db == pytest.approx(predicted["loop_sndr_db"], abs=0.1)


def test_prediction_without_curves_fails():
    with pytest.raises(FinsizerError, match="fc_ota at tt holds no settled fractions"):
        compare.predicted_curves(ota_sizing()["cells"]["fc_ota"]["predicted"])
    predicted = {"tt": {"settled": {"-0.85 -0.75": 0.9, "+0.85 +0.75": 0.9}, "gain_curve_db": {"+0.0": "5S"}}}
    with pytest.raises(FinsizerError, match="do not fill a grid"):
        compare.predicted_curves(predicted)
    predicted["tt"]["settled"].update({"-0.85 +0.75": 0.9, "+0.85 -0.75": 0.9})
    with pytest.raises(FinsizerError, match="gain curve of fc_ota at tt holds a value that is not a number"):
        compare.predicted_curves(predicted)


def test_refused_run_without_a_table_gives_its_reason(tmp_path):
    folder = tmp_path / "ota_settle/tt"
    shutil.copytree(OTA / "ota_settle/tt", folder)
    (folder / "fractions.txt").unlink()
    run = compare.read_ota_run(folder, "ota_settle")
    with pytest.raises(FinsizerError, match="has a fraction of 1.01372542"):
        compare.simulated_curves(run)


def test_refusal_names_each_file_without_its_folder():
    said = "ota_settle: /a/b/ota_settle.log: start -0.85 V; modulator: /c/fractions.txt: line 18"
    assert compare.refusal(said) == "ota_settle: ota_settle.log: start -0.85 V; modulator: fractions.txt: line 18"
    assert compare.refusal("/a/gain.txt: cannot be read") == "gain.txt: cannot be read"


def test_simulated_curves_with_a_fraction_above_1_are_refused(tmp_path):
    folder = tmp_path / "ota_settle/tt"
    shutil.copytree(OTA / "ota_settle/tt", folder)
    run = compare.read_ota_run(folder, "ota_settle")
    with pytest.raises(FinsizerError, match="fraction of 1.01372542"):
        compare.simulated_curves(run)
    assert compare.read_fractions(folder / "fractions.txt")[0.0, -0.75] == 1.01372542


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


def ota_run():
    path = Path("build/compare/ota.json")
    if not path.is_file():
        pytest.fail(f"{path} is missing: make test runs finsizer compare first")
    return json.loads(path.read_text())


def test_ota_run_covers_every_figure_at_every_corner():
    data = ota_run()
    pairs = {(row["figure"], row["corner"]) for row in data["rows"]}
    assert pairs == {(figure.name, corner) for figure in compare.OTA_FIGURES for corner in compare.OTA_CORNERS}
    assert data["bode"]["bode_points"] > 100
    for name in ("fc_ota_bode", "fc_ota_gain", "fc_ota_settled", "fc_ota_loop"):
        assert Path(f"build/compare/{name}.png").is_file(), name


@pytest.mark.parametrize("figure", [pytest.param(figure, marks=pytest.mark.xfail(reason=OTA_MISSES[figure], strict=False))
                                    if figure in OTA_MISSES else figure for figure in BANDED])
def test_ota_figure_within_the_band(figure):
    row = next(row for row in ota_run()["rows"] if row["figure"] == figure and row["corner"] == "tt")
    assert row["within"], f"{figure}: predicted {row['predicted']}, schematic {row['schematic']}: {row['reason']}"


def test_bode_curve_against_ota_ac():
    data = ota_run()
    ac = {row["figure"]: row["schematic"] for row in data["rows"] if row["corner"] == "tt"}
    assert data["bode"]["gbw_mhz"] == pytest.approx(ac["gbw_mhz"], rel=0.01)
    assert data["bode"]["pm_deg"] == pytest.approx(ac["pm_deg"], abs=0.5)


def test_loop_plot_against_ota_settle():
    data = ota_run()
    row = next(row for row in data["rows"] if row["figure"] == "loop_sfdr_db" and row["corner"] == "tt")
    simulated = data["loop"]["simulated"]
    if row["schematic"] is None:
        assert isinstance(simulated, str) and simulated in compare.refusal(row["reason"])
    else:
        assert simulated["sfdr_db"] == pytest.approx(row["schematic"], abs=0.01)


# ---------------------------------------------------------------------------
# Clock generator and CMFB
# ---------------------------------------------------------------------------

CORNERS = {"tt", "ss_hot", "ss_cold", "ff_cold"}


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


@pytest.mark.parametrize("schematic, extracted, met", [(4.99, None, True), (5.01, None, False), (4.0, 5.01, False),
                                                       (6.0, 4.99, True)])
def test_cmfb_error_just_inside_and_just_past_the_limit(schematic, extracted, met):
    # the extracted figure stands where there is one
    sizing = {"cells": {"sc_cmfb": {"error_mv": 5.0,
                                    "predicted": {"tt": {"error_from_vss_mv": 3.0, "error_from_vdd_mv": 4.0}}}}}
    rows = compare_clocking.cmfb_rows(sizing, {"tt": {"cm_error_mv": schematic}},
                                      None if extracted is None else {"tt": {"cm_error_mv": extracted}})
    assert rows[0]["met"] is met
    assert rows[0]["predicted"] == 4.0


def clocking_run():
    path = Path("build/compare/clocking.json")
    if not path.is_file():
        pytest.fail(f"{path} is missing: make test runs finsizer compare first")
    return json.loads(path.read_text())


def test_settling_time_within_the_band_at_every_corner():
    rows = clocking_run()["clock"]
    assert {row["corner"] for row in rows} == CORNERS
    for row in rows:
        assert row["within"], f"{row['corner']}: predicted {row['predicted']} ns, " \
                              f"schematic {row['schematic']['t_settle_ns']} ns"


@pytest.mark.xfail(strict=True, reason="listed miss: the output common mode of the integrator with sc_cmfb stays "
                                       "21.6 mV to 121.2 mV off vcm after 32 clocks on the schematic and 26.8 mV "
                                       "to 139.6 mV on the extracted cell, against 5 mV "
                                       "(signoff/pending, finsizer:cell:sc_cmfb:startup; doc/sc_cmfb.rst, section 6)")
def test_cmfb_start_up_within_the_limit_at_every_corner():
    rows = clocking_run()["cmfb"]
    assert {row["corner"] for row in rows} == CORNERS
    assert all(row["met"] for row in rows), [(row["corner"], row.get("extracted", row["schematic"])) for row in rows]
