# ---------------------------------------------------------------------------
# test_forms.py   Short forms of the benches against their full forms
# ---------------------------------------------------------------------------

import json
import math
from pathlib import Path

import pytest

from finsizer import forms
from finsizer.errors import FinsizerError

SIGNOFF = Path("build/signoff/first_integrator/spec")

CLOCK = {"t_settle_ns": 7.1, "gap_min_ns": 0.26, "gap_f1d_f2d_ns": 0.39, "gap_f2d_f1_ns": 0.26, "delay_max_ns": 0.47,
         "edge_max_ns": 0.15, "order": 1, "phase": 1, "capture": 1}
SETTLE = {"unchecked_m0p85_m0p75": 0.97, "unchecked_0p00_p0p10": 0.99}


def runs(folder, sfdr=73.35, clock=None, settle=None):
    """A spec folder with the command logs of the three benches at their points."""
    figures = {"sampler_sfdr": {"sfdr_db": sfdr, "sfdr_d1_db": sfdr, "sfdr_d0_db": round(sfdr + 0.05, 6)},
               "clock_gen": dict(CLOCK, **(clock or {})), "ota_settle": dict(SETTLE, **(settle or {}))}
    for bench, values in figures.items():
        path = folder / bench / forms.POINTS[bench] / forms.LOG
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("a line without a figure\n" + "".join(f"{name} = {value}\n" for name, value in values.items()))
    return folder


def recorded(tmp_path, **changes):
    return forms.record(runs(tmp_path / "full", **changes), tmp_path / "full_forms.json")


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def test_record_holds_the_figures_of_each_point(tmp_path):
    data = recorded(tmp_path)
    assert data["benches"]["sampler_sfdr"] == {"point": "ss_cold", "figures": {"sfdr_db": 73.35, "sfdr_d1_db": 73.35,
                                                                              "sfdr_d0_db": 73.4}}
    assert data["benches"]["ota_settle"]["figures"] == SETTLE
    assert json.loads((tmp_path / "full_forms.json").read_text()) == data


def test_missing_run_fails(tmp_path):
    folder = runs(tmp_path / "short")
    (folder / "clock_gen/tt/command.log").unlink()
    with pytest.raises(FinsizerError, match="clock_gen/tt/command.log: no run of clock_gen at tt"):
        forms.compare(recorded(tmp_path), folder)


def test_garbled_figure_fails(tmp_path):
    folder = runs(tmp_path / "short")
    path = folder / "sampler_sfdr/ss_cold/command.log"
    path.write_text(path.read_text().replace("sfdr_db = 73.35", "sfdr_db = 73.3S"))
    with pytest.raises(FinsizerError, match="sfdr_db = '73.3S' is not a number"):
        forms.read_run(folder, "sampler_sfdr", "ss_cold")


def test_missing_figure_fails(tmp_path):
    folder = runs(tmp_path / "short")
    path = folder / "ota_settle/tt/command.log"
    path.write_text("ota_settle: the output still moved\n")
    with pytest.raises(FinsizerError, match="no figure unchecked_"):
        forms.read_run(folder, "ota_settle", "tt")


def test_figure_of_the_full_form_missing_in_the_short_one_fails(tmp_path):
    data = recorded(tmp_path, settle={"unchecked_p0p85_p0p75": 0.98})
    with pytest.raises(FinsizerError, match="no figure unchecked_p0p85_p0p75 of the full form"):
        forms.compare(data, runs(tmp_path / "short"))


# ---------------------------------------------------------------------------
# Tolerances
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("short, within", [(73.64, True), (73.66, False), (73.06, True), (73.04, False)])
def test_sfdr_just_inside_and_just_past_in_both_senses(tmp_path, short, within):
    data = recorded(tmp_path)
    folder = runs(tmp_path / "short", sfdr=short)
    if within:
        assert any(row[2] == "sfdr_db" and row[5] == pytest.approx(abs(short - 73.35)) for row in
                   forms.compare(data, folder))
    else:
        with pytest.raises(FinsizerError, match="sampler_sfdr at ss_cold: sfdr_db"):
            forms.compare(data, folder)


@pytest.mark.parametrize("short, within", [(7.1019, True), (7.1021, False), (7.0981, True), (7.0979, False)])
def test_settling_time_just_inside_and_just_past(tmp_path, short, within):
    data = recorded(tmp_path)
    folder = runs(tmp_path / "short", clock={"t_settle_ns": short})
    if within:
        forms.compare(data, folder)
    else:
        with pytest.raises(FinsizerError, match="clock_gen at tt: t_settle_ns"):
            forms.compare(data, folder)


def test_a_flag_that_differs_fails(tmp_path):
    with pytest.raises(FinsizerError, match="clock_gen at tt: capture = 0"):
        forms.compare(recorded(tmp_path), runs(tmp_path / "short", clock={"capture": 0}))


@pytest.mark.parametrize("short, within", [(0.97029, True), (0.97031, False), (0.96971, True), (0.96969, False)])
def test_settled_fraction_just_inside_and_just_past(tmp_path, short, within):
    data = recorded(tmp_path)
    folder = runs(tmp_path / "short", settle={"unchecked_m0p85_m0p75": short})
    if within:
        forms.compare(data, folder)
    else:
        with pytest.raises(FinsizerError, match="unchecked_m0p85_m0p75"):
            forms.compare(data, folder)


def test_a_point_that_never_moved_agrees_only_with_another_such_point(tmp_path):
    data = recorded(tmp_path, settle={"unchecked_0p00_p0p10": math.nan})
    forms.compare(data, runs(tmp_path / "short", settle={"unchecked_0p00_p0p10": math.nan}))
    with pytest.raises(FinsizerError, match="unchecked_0p00_p0p10"):
        forms.compare(data, runs(tmp_path / "other", settle={"unchecked_0p00_p0p10": 0.99}))


def test_record_of_another_point_fails(tmp_path):
    data = recorded(tmp_path)
    data["benches"]["clock_gen"]["point"] = "ss_hot"
    with pytest.raises(FinsizerError, match="holds no clock_gen at tt"):
        forms.compare(data, runs(tmp_path / "short"))


# ---------------------------------------------------------------------------
# The sign-off run against the recorded full forms
# ---------------------------------------------------------------------------

def test_short_forms_of_the_signoff_run_against_the_full_forms():
    if not (SIGNOFF / "sampler_sfdr").is_dir():
        pytest.fail(f"{SIGNOFF} holds no run: CI runs the sign-off before make test")
    data = json.loads(forms.RECORD.read_text())
    rows = forms.compare(data, SIGNOFF)
    assert {row[0] for row in rows} == set(forms.POINTS)
