# ---------------------------------------------------------------------------
# test_cmfb_sizing.py   Switched-capacitor CMFB sizing on stand-in tables
# ---------------------------------------------------------------------------

import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from finsizer import sizing
from finsizer.corners import Corner
from finsizer.errors import FinsizerError
from finsizer.sizing import sc_cmfb
from finsizer.tables import listed_finger
from test_sizing import SquareLaw

DESIGN = Path(__file__).resolve().parents[1] / "designs/first_integrator.toml"
NMOS   = sizing.NMOS
PMOS   = sizing.PMOS


# ---------------------------------------------------------------------------
# Stand-in tables
# ---------------------------------------------------------------------------

class Channel(SquareLaw):
    """The square-law stand-in with V_TH rising by 0.1 V per V of V_SB, and cgg of 0.5 fF/um of overlap
    plus 10 fF/um^2 of channel above V_TH."""

    BODY = 0.1

    def lookup(self, name, L, VGS, VDS, VSB, method):
        VGS = np.asarray(VGS, dtype=float)
        v_th = abs(self.v_th) + self.BODY * VSB
        if name == "vth":
            return np.full_like(VGS, math.copysign(v_th, self.v_th))
        if name == "cgg":
            return self.W * (0.5e-15 + 10e-15 * L * (VGS > v_th))
        if name == "id":
            overdrive = np.maximum(VGS - v_th, 0.0)
            drain = np.minimum(VDS, overdrive)
            return self.k * self.W / L * (overdrive * drain - drain ** 2 / 2)
        raise KeyError(name)


def channel_tables(k_n=300e-6, k_p=75e-6, v_thn=0.5, v_thp=-0.55):
    def table(model, corner, finger):
        finger = listed_finger(finger)
        return Channel(k_n, v_thn, finger) if model == NMOS else Channel(k_p, v_thp, finger)
    return table


TT   = Corner("tt", "tt", 1.5, 27)
HIGH = Corner("high", "tt", 1.6, 27)
COLD = Corner("cold", "tt", 1.5, -40)

# vcmfb devices: 2 x 10 um at L = 0.5 um, on at 0.8 V, 5.5 fF/um: 110 fF
OTA = {
    "predicted": {"tt": {"point": {"vcmfb": 0.8, "fn": 0.4}}},
    "devices": {
        "MCM": {"model": NMOS, "w": 10.0, "l": 0.5, "nf": 3, "finger": 4.0, "count": 2, "g": "vcmfb"},
        "MIN": {"model": NMOS, "w": 50.0, "l": 0.5, "nf": 13, "finger": 4.0, "count": 2, "g": "inp"},
    },
}

CMFB = {"unit_ff": 25.0, "unit_side_min_um": 2.0, "drawn_units": [2, 2], "finger_um": 1.3, "length_um": 0.35,
        "nmos_fingers": 1, "pmos_fingers_max": 4, "clocks": 32, "feedback_min": 0.12, "error_mv": 5.0}


def design(**cmfb):
    """The design file with a fixed [cmfb], budget and levels, so that the hand figures hold."""
    data = sizing.read_design(DESIGN)
    data["cmfb"] = dict(CMFB, **cmfb)
    data["ota"].update(cmfb_pf=0.1, output_cm=0.7)
    data["capacitors"].update(mim_ff_per_um2=2.0, mim_grow_um=0.15)
    return data


def switch(pmos_fingers):
    return {"finger": 1.3, "l": 0.35, "w_n": 1.3, "w_p": 1.3 * pmos_fingers}


# ---------------------------------------------------------------------------
# Channel charge
# ---------------------------------------------------------------------------

# channel of 10 fF/um^2 x 0.35 um = 3.5 fF/um, 4.55 fF in one 1.3 um finger
@pytest.mark.parametrize("model, level, charge_fc", [
    (NMOS, 0.7,  4.55 * (0.8 - 0.57)),     # V_GS 0.8 V, V_SB 0.7 V: V_TH 0.57 V
    (PMOS, 0.7,  4.55 * (0.7 - 0.63)),     # V_SG 0.7 V, V_BS 0.8 V: V_TH 0.63 V
    (NMOS, 0.9,  4.55 * (0.6 - 0.59)),     # just above threshold
    (NMOS, 0.92, 0.0),                     # V_GS 0.58 V against V_TH 0.592 V
])
def test_channel_charge_against_hand_calculation(model, level, charge_fc):
    drive = TT.vdd - level if model == NMOS else level
    charge = sc_cmfb.channel_charge(channel_tables(), model, TT, 1.3, 0.35, 1.3, drive, level)
    assert charge == pytest.approx(charge_fc * 1e-15, rel=1e-9, abs=1e-24)


def test_injected_against_hand_calculation():
    # (1.0465 - 2 x 0.3185) / 2 fC at 0.7 V
    assert sc_cmfb.injected(channel_tables(), TT, switch(2), 0.7) == pytest.approx(0.20475e-15, rel=1e-9)


# Worst |injected| (fC) over the levels, one to four PMOS fingers, at 1.5 V:
#   0.66 V: N 1.2467, P 0.1183 a finger: 0.564 0.505 0.446 0.387
#   0.7 V:  N 1.0465, P 0.3185 a finger: 0.364 0.205 0.045 0.115
#   0.8 V:  N 0.546,  P 0.819 a finger:  0.137 0.546 0.956 1.365
# and at 1.6 V, 0.7 V: N 1.5015, P 0.273 a finger: 0.614 0.478 0.341 0.205
@pytest.mark.parametrize("corners, levels, fingers", [
    ([TT],       (0.66,),     4),
    ([TT],       (0.7,),      3),
    ([TT],       (0.7, 0.8),  1),
    ([TT],       (0.8, 0.7),  1),
    ([TT, HIGH], (0.7,),      4),
    ([HIGH, TT], (0.7,),      4),
])
def test_pmos_fingers_of_the_least_charge(corners, levels, fingers):
    assert sc_cmfb.pmos_fingers(channel_tables(), corners, CMFB, lambda corner: levels) == fingers


def test_pmos_fingers_within_the_limit():
    assert sc_cmfb.pmos_fingers(channel_tables(), [TT], dict(CMFB, pmos_fingers_max=2), lambda corner: (0.7,)) == 2


# ---------------------------------------------------------------------------
# Error and unit
# ---------------------------------------------------------------------------

def test_predicted_error_against_hand_calculation():
    # Cc 25 fF, Cr 75 fF, 2 clocks: 0.8 V x 0.25^2 + 0.3 fC / 75 fF = 50 mV + 4 mV
    assert sc_cmfb.predicted_error(0.8, 25e-15, 75e-15, 2, 0.3e-15) == pytest.approx(0.054, rel=1e-9)
    assert sc_cmfb.predicted_error(-0.8, 25e-15, 75e-15, 2, -0.3e-15) == pytest.approx(0.054, rel=1e-9)


def test_unit_side_against_hand_calculation():
    # sqrt(25 fF / 2 fF/um^2) - 0.15 um = 3.3855 um, down to the 10 nm grid 3.38 um
    capacitors = {"mim_ff_per_um2": 2.0, "mim_grow_um": 0.15}
    assert sc_cmfb.unit_side(CMFB, capacitors) == 3.38
    assert sc_cmfb.unit_side(dict(CMFB, unit_side_min_um=3.385), capacitors) == 3.38
    with pytest.raises(FinsizerError, match=r"\[cmfb\] unit_ff = 25.0 gives a MIM unit of 3.3855 um, below "
                                            r"unit_side_min_um = 3.386"):
        sc_cmfb.unit_side(dict(CMFB, unit_side_min_um=3.386), capacitors)


def test_vcmfb_gate_against_hand_calculation():
    assert sc_cmfb.vcmfb_gate(channel_tables(), OTA, TT) == pytest.approx(110e-15, rel=1e-9)


# ---------------------------------------------------------------------------
# Split of the units
# ---------------------------------------------------------------------------

def test_size_cmfb_against_hand_calculation():
    # Levels 0.7 V and 0.8 V take one PMOS finger: 0.364 + 0.1365 = 0.5005 fC a clock.
    # Four units of 25 fF against 110 fF of vcmfb gates, start 0.8 V, 32 clocks:
    #   1 + 3: 25/135 = 0.1852, 0.5005 fC / 75 fF = 6.673 mV
    #   2 + 2: 50/160 = 0.3125, 10.01 mV
    #   3 + 1: 75/185 = 0.4054, 20.02 mV + 0.8 V x 0.75^32 = 20.100 mV
    # On-resistance at 0.8 V: 1 / (3.714 x (300 uA/V^2 x 0.12 V + 75 uA/V^2 x 0.18 V)) = 5439.0 ohm
    entry = sc_cmfb.size_cmfb(design(), channel_tables(), [TT], OTA)
    assert entry["splits"] == [
        {"sense_units": 1, "refresh_units": 3, "feedback": 0.1852, "error_mv": 6.673},
        {"sense_units": 2, "refresh_units": 2, "feedback": 0.3125, "error_mv": 10.01},
        {"sense_units": 3, "refresh_units": 1, "feedback": 0.4054, "error_mv": 20.1},
    ]
    assert entry["ranked_first"] == [1, 3]
    assert (entry["sense_units"], entry["refresh_units"]) == (2, 2)
    assert (entry["sense_pf"], entry["refresh_pf"]) == (0.05, 0.05)
    assert entry["values"]["w_s1p"] == 1.3 and entry["values"]["nf_s1p"] == 1
    assert entry["values"]["w_cu"] == entry["values"]["l_cu"] == 3.38
    assert entry["devices"]["CC"]["count"] == entry["devices"]["CR"]["count"] == 4
    assert entry["predicted"]["tt"] == pytest.approx({
        "ron_max_ohm": 5439.0, "charge_fc": 0.5005, "feedback": 0.3125, "vcmfb_gate_ff": 110.0,
        "error_from_vss_mv": 10.01, "error_from_vdd_mv": 10.01}, abs=1e-9)


def test_feedback_just_kept_and_just_missed():
    # the best split, 3 + 1, holds 0.4054
    entry = sc_cmfb.size_cmfb(design(feedback_min=0.4054, drawn_units=[3, 1]), channel_tables(), [TT], OTA)
    assert entry["ranked_first"] == [3, 1]
    with pytest.raises(FinsizerError, match=r"no split of 4 units of 25.0 fF keeps the CMFB feedback factor at "
                                            r"feedback_min = 0.4055 \(vcmfb gates up to 110 fF\)"):
        sc_cmfb.size_cmfb(design(feedback_min=0.4055, drawn_units=[3, 1]), channel_tables(), [TT], OTA)


@pytest.mark.parametrize("corners", [[TT, COLD], [COLD, TT]])
def test_feedback_of_the_largest_gate_in_either_order(corners):
    # at cold the vcmfb devices are off, with 2 x 10 um x 0.5 fF/um = 10 fF
    ota = dict(OTA, predicted={"tt": OTA["predicted"]["tt"], "cold": {"point": {"vcmfb": 0.45, "fn": 0.4}}})
    entry = sc_cmfb.size_cmfb(design(), channel_tables(), corners, ota)
    assert [split["feedback"] for split in entry["splits"]] == [0.1852, 0.3125, 0.4054]
    assert entry["predicted"]["cold"]["vcmfb_gate_ff"] == pytest.approx(10.0)


@pytest.mark.parametrize("errors, first", [
    ({1: 1.0, 2: 2.0, 3: 3.0}, [1, 3]),
    ({1: 3.0, 2: 2.0, 3: 1.0}, [3, 1]),
    ({1: 2.0, 2: 1.0, 3: 3.0}, [2, 2]),
    ({1: 1.0, 2: 1.0, 3: 3.0}, [2, 2]),     # equal errors: the larger Cc
])
def test_least_error_ranks_first(monkeypatch, errors, first):
    def by_split(start, sense, refresh, clocks, charge):
        return errors[round(sense / 25e-15)] * 1e-3

    monkeypatch.setattr(sc_cmfb, "predicted_error", by_split)
    entry = sc_cmfb.size_cmfb(design(feedback_min=0.0), channel_tables(), [TT], OTA)
    assert entry["ranked_first"] == first


@pytest.mark.parametrize("drawn", [[2, 3], [0, 4], [4, 0], "2,2"])
def test_drawn_units_not_a_split(drawn):
    with pytest.raises(FinsizerError, match=rf"\[cmfb\] drawn_units = {re.escape(repr(drawn))} is not a split of "
                                            r"4 units of 25.0 fF"):
        sc_cmfb.size_cmfb(design(drawn_units=drawn), channel_tables(), [TT], OTA)


def test_drawn_split_under_the_feedback_factor():
    # 1 + 3 holds 0.1852
    with pytest.raises(FinsizerError, match="feedback"):
        sc_cmfb.size_cmfb(design(feedback_min=0.3, drawn_units=[1, 3]), channel_tables(), [TT], OTA)


def test_design_file_missing_cmfb_key(tmp_path):
    text = DESIGN.read_text()
    changed = re.sub(r"^drawn_units\s*=.*\n", "", text, flags=re.MULTILINE)
    assert changed != text
    (tmp_path / "changed.toml").write_text(changed)
    with pytest.raises(FinsizerError, match=r"changed\.toml: \[cmfb\] drawn_units"):
        sizing.read_design(tmp_path / "changed.toml")


# ---------------------------------------------------------------------------
# The sizing result from the tables
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def cell(built_sizing):
    return json.loads(built_sizing.read_text())["cells"]["sc_cmfb"]


def test_cmfb_cell_within_the_output_budget(cell):
    # CC and CR count both sides
    data = sizing.read_design(DESIGN)
    units = (cell["devices"]["CC"]["count"] + cell["devices"]["CR"]["count"]) / 2
    assert (cell["devices"]["CC"]["count"] / 2, cell["devices"]["CR"]["count"] / 2) == \
        (cell["sense_units"], cell["refresh_units"])
    assert units * cell["unit_ff"] <= data["ota"]["cmfb_pf"] * 1000 + 1e-9
    assert cell["sense_pf"] + cell["refresh_pf"] <= data["ota"]["cmfb_pf"] + 1e-12
    assert [cell["sense_units"], cell["refresh_units"]] == list(data["cmfb"]["drawn_units"])


def test_cmfb_cell_drawn_capacitance_within_the_output_budget(cell):
    data = sizing.read_design(DESIGN)
    capacitors = data["capacitors"]
    drawn = {}
    for name in ("CC", "CR"):
        device = cell["devices"][name]
        area = (device["w"] + capacitors["mim_grow_um"]) * (device["l"] + capacitors["mim_grow_um"])
        drawn[name] = area * capacitors["mim_ff_per_um2"] * device["count"] / 2
    assert drawn["CC"] + drawn["CR"] <= data["ota"]["cmfb_pf"] * 1000
