# ---------------------------------------------------------------------------
# test_sizing.py   Gate sizing on hand-worked square-law tables
# ---------------------------------------------------------------------------

import json
from pathlib import Path

import numpy as np
import pytest

from finsizer import sizing
from finsizer.sizing import sampling_branch
from finsizer.corners import Corner
from finsizer.errors import FinsizerError
from finsizer.tables import listed_finger

DESIGN = Path("designs/first_integrator.toml")


class SquareLaw:
    """A table stand-in: I_D = k (W/L) ((V_GS - V_TH) V_DS - V_DS^2 / 2) in triode."""

    axes = {"VDS": [0.0, 0.025, 0.05]}

    def __init__(self, k, v_th, finger):
        self.k, self.v_th, self.W = k, v_th, finger

    def lookup(self, name, L, VGS, VDS, VSB, method):
        VGS = np.asarray(VGS, dtype=float)
        if name == "vth":
            return np.full_like(VGS, self.v_th)
        if name == "cgg":
            return np.full_like(VGS, 8.5e-15 * self.W * L)
        if name == "id":
            overdrive = np.maximum(VGS - abs(self.v_th), 0.0)
            drain = np.minimum(VDS, overdrive)
            return self.k * self.W / L * (overdrive * drain - drain ** 2 / 2)
        raise KeyError(name)


def square_law_tables(k_n=300e-6, k_p=75e-6, v_thn=0.5, v_thp=-0.55):
    """Tables of both devices at each finger width; an unlisted width fails as the lookup does."""
    def table(model, corner, finger):
        finger = listed_finger(finger)
        return SquareLaw(k_n, v_thn, finger) if model == sizing.NMOS else SquareLaw(k_p, v_thp, finger)
    return table


def design(**changes):
    data = sizing.read_design(DESIGN)
    data["tgate"].update(changes)
    return data


VOLTAGES = [0.25 + 0.025 * k for k in range(41)]
TT = Corner("tt", "tt", 1.5, 27)


# ---------------------------------------------------------------------------
# Equation 10 and 11 from tables
# ---------------------------------------------------------------------------

def test_mobility_ratio_from_square_law():
    mu_n, mu_p = sizing.mobility_ratio(square_law_tables(), "tt", 4.0, 0.35, 0.3)
    assert mu_n == pytest.approx(300e-6)
    assert mu_p == pytest.approx(75e-6)


def test_ron_curve_against_hand_calculation():
    # W_N = 10 um, W_P = 40 um, L = 0.35 um, VDD = 1.5 V
    # 0.25 V: NMOS alone, 300e-6 x 28.571 x 0.75 = 6.4286 mS, 155.56 ohm
    # 0.75 V: 300e-6 x 28.571 x 0.25 + 75e-6 x 114.29 x 0.2 = 2.1429 + 1.7143 mS, 259.26 ohm
    for finger in (1.3, 4.0):
        curve = sizing.ron_curve(square_law_tables(), "tt", 1.5, finger, 10.0, 40.0, 0.35, [0.25, 0.75])
        assert curve[0] == pytest.approx(155.556, rel=1e-4)
        assert curve[1] == pytest.approx(259.259, rel=1e-4)


@pytest.mark.parametrize("finger", [5.0, 4.05])
def test_ron_curve_at_an_unlisted_finger_width_fails(finger):
    with pytest.raises(FinsizerError, match=rf"finger width {finger} um is not a tabulated finger width; "
                                            r"the tables hold 1.3, 4 um"):
        sizing.ron_curve(square_law_tables(), "tt", 1.5, finger, 10.0, 40.0, 0.35, [0.25, 0.75])


# ---------------------------------------------------------------------------
# Gate sizing
# ---------------------------------------------------------------------------

def test_size_gate_against_hand_calculation():
    # With W_P = 4 W_N the conductance is (W_N/L) 300e-6 x 0.45 V from 0.6 V to
    # 0.95 V. At 0.575 V the PMOS has 25 mV of overdrive, below the second
    # V_DS step of 50 mV, and the extrapolated chord gives it
    # 2 x 0.0125 - 0.00625 = 0.01875 V in place of 0.025 V, so the least
    # conductance is (W_N/L) 300e-6 x (0.425 + 0.01875) V (also at 0.975 V).
    # For 300 ohm: W_N/L = 25.04, W_N = 8.764 um, three fingers of 4 um give
    # 12 um; W_P = 4 x 12 = 48 um, twelve fingers. With fingers of 1.3 um:
    # seven give 9.1 um, and W_P = 36.4 um is exactly 28 fingers.
    widths = sizing.size_gate(square_law_tables(), design(margin=1.0), [TT], 4.0, 300.0, VOLTAGES)[0]
    assert widths == {"w_n": 12.0, "nf_n": 3, "w_p": 48.0, "nf_p": 12}
    worst = max(sizing.ron_curve(square_law_tables(), "tt", 1.5, 4.0, 12.0, 48.0, 0.35, VOLTAGES))
    assert worst <= 300.0
    narrow = sizing.size_gate(square_law_tables(), design(margin=1.0, finger_um=1.3), [TT], 4.0, 300.0, VOLTAGES)[0]
    assert narrow == {"w_n": 9.1, "nf_n": 7, "w_p": 36.4, "nf_p": 28}


def test_size_gate_takes_the_worst_corner_in_either_order():
    # At 1.4 V the flat conductance is (W_N/L) 300e-6 x 0.35 V, lower than at 1.5 V
    low = Corner("low", "tt", 1.4, 27)
    alone = sizing.size_gate(square_law_tables(), design(margin=1.0), [low], 4.0, 300.0, VOLTAGES)
    first = sizing.size_gate(square_law_tables(), design(margin=1.0), [low, TT], 4.0, 300.0, VOLTAGES)
    second = sizing.size_gate(square_law_tables(), design(margin=1.0), [TT, low], 4.0, 300.0, VOLTAGES)
    assert first == second == alone
    assert alone[1] == "low"


def test_size_gate_margin_widens_the_gate():
    # 1.3 um fingers resolve the 20 %: 8.764 um takes seven, 10.52 um nine
    plain = sizing.size_gate(square_law_tables(), design(margin=1.0, finger_um=1.3), [TT], 4.0, 300.0, VOLTAGES)[0]
    wider = sizing.size_gate(square_law_tables(), design(margin=1.2, finger_um=1.3), [TT], 4.0, 300.0, VOLTAGES)[0]
    assert wider["w_n"] > plain["w_n"] * 1.15


def test_size_gate_off_over_part_of_the_range():
    # At VDD = 1.0 V the NMOS is off above 0.5 V and the PMOS below 0.55 V.
    low = Corner("low", "tt", 1.0, 27)
    with pytest.raises(sizing.SizingFailure, match="off at 0.500 V to 0.550 V"):
        sizing.size_gate(square_law_tables(), design(), [TT, low], 4.0, 300.0, VOLTAGES)


def test_size_gate_just_past_the_width_limit():
    # 300 ohm needs W_P = 48 um with margin 1; a limit of 48 um passes and 47.99 um fails
    sizing.size_gate(square_law_tables(), design(margin=1.0, width_max_um=48.0), [TT], 4.0, 300.0, VOLTAGES)
    with pytest.raises(sizing.SizingFailure, match="width_max_um") as failure:
        sizing.size_gate(square_law_tables(), design(margin=1.0, width_max_um=47.99), [TT], 4.0, 300.0, VOLTAGES)
    assert failure.value.best["w_p"] <= 47.99
    assert failure.value.best["nf_n"] == 2
    assert failure.value.best["ron_max_ohm"] > 300.0


def test_fingers_round_to_whole_fingers():
    assert sizing.fingers(8.764, 4.0) == (3, 12.0)
    assert sizing.fingers(8.764, 4.0, up=False) == (2, 8.0)
    assert sizing.fingers(8.0, 4.0) == (2, 8.0)
    assert sizing.fingers(8.0, 4.0, up=False) == (2, 8.0)
    assert sizing.fingers(0.5, 4.0, up=False) == (1, 4.0)
    assert sizing.fingers(9.1, 1.3) == (7, 9.1)


def test_tracking_time_from_equation_14():
    # t_nol 0.775 ns, edges 0.225 ns: 7.8125 - 0.775 - 2 x 0.225 = 6.5875 ns
    timing = {"period_ns": 15.625, "corners": {"ss_cold": {"t_nol_ns": 0.775, "edge_ns": 0.225}}}
    assert sizing.tracking_time(timing, "ss_cold") == pytest.approx(6.5875e-9)


def test_tracking_time_of_the_generator():
    # the generator's own prediction stands where the timing has one
    timing = {"period_ns": 15.625, "corners": {"ss_cold": {"t_nol_ns": 0.775, "edge_ns": 0.225, "t_track_ns": 5.9}}}
    assert sizing.tracking_time(timing, "ss_cold") == pytest.approx(5.9e-9)


def test_tracking_time_of_a_missing_corner_fails():
    timing = {"period_ns": 15.625, "corners": {"tt": {"t_nol_ns": 0.55, "edge_ns": 0.15}}}
    with pytest.raises(FinsizerError, match="the clock timing has no corner 'nokit_corner'"):
        sizing.tracking_time(timing, "nokit_corner")


# ---------------------------------------------------------------------------
# Design file
# ---------------------------------------------------------------------------

def test_design_file_missing_key(tmp_path):
    text = DESIGN.read_text().replace("settle_db", "settle_dbx")
    (tmp_path / "d.toml").write_text(text)
    with pytest.raises(FinsizerError, match=r"d.toml: \[tgate\] settle_db is missing"):
        sizing.read_design(tmp_path / "d.toml")


def test_design_file_garbled_value(tmp_path):
    text = DESIGN.read_text().replace("margin           = 1.10", 'margin           = "wide"')
    (tmp_path / "d.toml").write_text(text)
    with pytest.raises(FinsizerError, match="margin = 'wide'"):
        sizing.read_design(tmp_path / "d.toml")


@pytest.mark.parametrize("text, value", [("finger_um        = 4.0", "5.0"), ("finger_um      = 4.0", "4.05")])
def test_design_file_unlisted_finger_width(tmp_path, text, value):
    changed = DESIGN.read_text().replace(text, text.replace("4.0", value))
    assert changed != DESIGN.read_text()
    (tmp_path / "d.toml").write_text(changed)
    with pytest.raises(FinsizerError, match=rf"d.toml: \[(tgate|top_switch)\] finger width {value} um is not a "
                                            r"tabulated finger width; the tables hold 1.3, 4 um"):
        sizing.read_design(tmp_path / "d.toml")


def test_design_file_missing(tmp_path):
    with pytest.raises(FinsizerError, match="no such design file"):
        sizing.read_design(tmp_path / "none.toml")


# ---------------------------------------------------------------------------
# The sizing result from the tables
# ---------------------------------------------------------------------------

def test_sizing_result_from_the_tables(built_sizing):
    data = json.loads(built_sizing.read_text())
    for cell in ("tgate_in", "tgate_ref"):
        entry = data["cells"][cell]
        for device in entry["devices"].values():
            assert device["l"] in (0.35, 0.5, 0.75, 1.0, 1.5, 2.0)
        target = entry["target"]
        curve = entry["predicted"][target["corner"]]
        assert set(entry["predicted"]) == {"tt", "ss_hot", "ss_cold", "ff_cold"}
        assert curve["v"][0] == 0.25 and curve["v"][-1] == 1.25
    inputs = data["inputs"]["mobility"]
    assert inputs["ratio"] == pytest.approx(inputs["mu_n_cox"] / inputs["mu_p_cox"])
    entry = data["cells"]["tgate_in"]
    worst = max(entry["predicted"]["ss_cold"]["ron_ohm"])
    assert worst * entry["target"]["margin"] <= entry["target"]["ron_max_ohm"] * 1.001
    assert entry["values"]["w_p"] / entry["values"]["w_n"] == pytest.approx(inputs["ratio"], rel=0.05)


# ---------------------------------------------------------------------------
# Sampling branch
# ---------------------------------------------------------------------------

COLD = Corner("ss_cold", "ss", 1.5, -40)


def branch_setting(**sfdr):
    data = design(margin=1.0)
    data["sfdr"].update(sfdr)
    tables = square_law_tables()
    timing = sizing.corner_timing(tables, data, [COLD])
    switch = {"w": 20.0, "l": 0.35, "finger": 4.0, "predicted_ohm": {"ss_cold": 50.0}}
    return data, tables, timing, switch


def test_widen_for_sfdr_takes_the_least_width_that_meets_the_target():
    data, tables, timing, switch = branch_setting(min_db=70.0)
    start = sizing.gate_widths(data["tgate"], 3.0, 4.0)
    widths, figure = sampling_branch.widen_for_sfdr(tables, data, [COLD], 4.0, start, switch, timing)
    assert figure >= 70.0
    assert widths["nf_n"] > start["nf_n"]
    assert (widths["w_n"], widths["w_p"], widths["nf_p"]) == (4.0 * widths["nf_n"], 16.0 * widths["nf_n"],
                                                              4 * widths["nf_n"])
    narrower = sizing.gate_widths(data["tgate"], (widths["nf_n"] - 1) * 4.0, 4.0)
    assert narrower["nf_n"] == widths["nf_n"] - 1
    assert sampling_branch.predict(tables, data, COLD, narrower, switch, timing)["sfdr_db"] < 70.0


def test_widen_for_sfdr_keeps_a_gate_that_already_meets_the_target():
    data, tables, timing, switch = branch_setting(min_db=40.0)
    start = sizing.gate_widths(data["tgate"], 20.0, 4.0)
    assert sampling_branch.widen_for_sfdr(tables, data, [COLD], 4.0, start, switch, timing)[0] == start


def test_widen_for_sfdr_just_past_the_width_limit():
    data, tables, timing, switch = branch_setting(min_db=70.0)
    start = sizing.gate_widths(data["tgate"], 3.0, 4.0)
    widths = sampling_branch.widen_for_sfdr(tables, data, [COLD], 4.0, start, switch, timing)[0]
    data["tgate"]["width_max_um"] = widths["w_p"] - 0.01
    with pytest.raises(sizing.SizingFailure, match="width_max_um") as failure:
        sampling_branch.widen_for_sfdr(tables, data, [COLD], 4.0, start, switch, timing)
    assert failure.value.best["sfdr_db"] < 70.0


def test_mim_unit_from_the_area_capacitance():
    # (22.21 + 0.15)^2 x 2 fF = 999.97 fF
    side, units = sampling_branch.mim_unit(design())
    assert (side, units) == (22.21, 2)


def test_top_switch_against_hand_calculation():
    # NMOS at VCMI = 0.45 V, V_GS = 1.05 V, V_TH = 0.5 V: 300e-6 (W/0.35) 0.55 V;
    # the PMOS at V_SG = 0.45 V is off. 60 ohm / 1.1 needs W = 38.89 um, ten
    # fingers of 4 um: 40 um.
    data = design()
    switch = sampling_branch.size_top_switch(square_law_tables(), data, [TT], 60.0)
    assert (switch["w"], switch["nf"], switch["finger"]) == (40.0, 10, 4.0)
    assert switch["predicted_ohm"]["tt"] <= 60.0 / 1.1 + 0.1
