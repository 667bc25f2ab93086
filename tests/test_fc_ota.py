# ---------------------------------------------------------------------------
# test_fc_ota.py   OTA sizing checks and the integrating-phase model
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from finsizer.corners import Corner
from finsizer.errors import FinsizerError
from finsizer.sizing import fc_ota
from finsizer.sizing.common import NMOS, PMOS, SizingFailure
from finsizer.sizing.fc_ota import Candidate, Device, Phase

TT      = Corner("tt", "tt", 1.5, 27.0)
SS_HOT  = Corner("ss_hot", "ss", 1.425, 85.0)
SS_COLD = Corner("ss_cold", "ss", 1.425, -40.0)


def ota_design(**changes):
    ota = {"ncascode_diode_legs": 2, "cascode_ratio": 1.2, "cascode_min_ratio": 1.1, "supply_ma": 1.2,
           "current_use": 0.82, "bias_ua": 10.0, "cmfb_share": 0.5, "forms": ["plain", "recycling"],
           "recycling_k": [2, 3], "headroom_corners": ["ss_hot", "ss_cold"], "headroom_min_v": 0.08}
    ota.update(changes)
    return {"ota": ota}


def recycling(K, tail, control_units=0):
    devices = {"MCR": Device(NMOS, 0.5, 1, 1.3), "MCN": Device(NMOS, 0.5, max(control_units, 0), 1.3)}
    return Candidate(form="recycling", K=K, tail=tail, bias=10e-6, devices=devices)


# ---------------------------------------------------------------------------
# Current budget (design review T1)
# ---------------------------------------------------------------------------

def test_budget_refuses_k3_at_640_ua():
    with pytest.raises(SizingFailure, match=r"recycling K=3, I_t 640 uA: \(K \+ 1\) I_t/2 \+ 2 I_cm = 1280 uA"):
        fc_ota.check_budget(recycling(3, 640e-6), ota_design())


@pytest.mark.parametrize("tail, fails", [(560e-6, False), (565e-6, True)])
def test_budget_just_inside_and_just_past(tail, fails):
    # (K + 1) I_t/2 + 60 uA of bias: 1180 uA at 560 uA, 1190 uA at 565 uA; the limit is 1.2 mA less 10 uA
    design = ota_design(supply_ma=1.185)
    if fails:
        with pytest.raises(SizingFailure, match="over 1.185 mA"):
            fc_ota.check_budget(recycling(3, tail), design)
    else:
        assert fc_ota.check_budget(recycling(3, tail), design) == pytest.approx(1180e-6)


def test_budget_counts_the_vcmfb_devices():
    # two devices of six replica units of 10 uA each add 120 uA
    assert fc_ota.check_budget(recycling(2, 400e-6, control_units=6), ota_design()) == \
        pytest.approx(1.5 * 400e-6 + 120e-6 + 60e-6)


def test_candidates_on_the_bias_grid():
    rows = fc_ota.candidates(ota_design())
    assert [(form, K) for form, K, _ in rows] == [("plain", 0), ("recycling", 2), ("recycling", 3)]
    budget = 1.2e-3 * 0.82 - 60e-6
    assert rows[1][2] == pytest.approx(math.floor(budget / 1.75 / 10e-6) * 10e-6)
    assert rows[2][2] == pytest.approx(math.floor(budget / 2.25 / 10e-6) * 10e-6)
    for _, _, tail in rows:
        assert round(tail / 10e-6, 9) == round(tail / 10e-6)


# ---------------------------------------------------------------------------
# Headroom (design review O2) and the cascode current (O5)
# ---------------------------------------------------------------------------

class FlatTables:
    """Every device has VDSAT = 0.1 V, whatever its bias."""

    W = 4.0

    def __call__(self, model, corner, finger):
        return self

    def lookup(self, name, L, VGS, VDS, VSB, method):
        if name != "vdsat":
            raise KeyError(name)
        return 0.1


def bare_candidate():
    devices = {name: Device(NMOS if name in ("M4N", "M5N", "MCN") else PMOS, 0.5, 4, 4.0)
               for name in ("M4N", "M5N", "M6N", "M7N", "MCN")}
    return Candidate(form="recycling", K=2, tail=400e-6, bias=10e-6, devices=devices)


def point(fn=0.2, sn=1.2, vdd=1.425):
    return {"vdd": vdd, "vcm": 0.7, "fn": fn, "sn": sn, "vgs_mirror": 0.6, "vbnc": fn + 0.6,
            "vbpc": sn - 0.6, "vsg_source": 0.6, "vcmfb": 0.6}


@pytest.mark.parametrize("fn, fails", [(0.181, False), (0.179, True)])
def test_headroom_just_inside_and_just_past(monkeypatch, fn, fails):
    monkeypatch.setattr(fc_ota, "operating_point", lambda tables, design, candidate, corner: point(fn=fn))
    if fails:
        with pytest.raises(SizingFailure, match=r"M4N has 79 mV over VDSAT at an output of 0.45 V at ss_hot"):
            fc_ota.check_headroom(FlatTables(), ota_design(), bare_candidate(), [TT, SS_HOT, SS_COLD])
    else:
        rows = fc_ota.check_headroom(FlatTables(), ota_design(), bare_candidate(), [TT, SS_HOT, SS_COLD])
        assert {row["corner"] for row in rows} == {"ss_hot", "ss_cold"}


def test_headroom_names_the_pmos_at_the_upper_end(monkeypatch):
    # sn at 1.1 V leaves M6N 0.15 V at an output of 0.95 V, 50 mV over its VDSAT
    monkeypatch.setattr(fc_ota, "operating_point", lambda tables, design, candidate, corner: point(sn=1.10))
    with pytest.raises(SizingFailure, match=r"M6N has 50 mV over VDSAT at an output of 0.95 V at ss_hot"):
        fc_ota.check_headroom(FlatTables(), ota_design(), bare_candidate(), [SS_HOT])


@pytest.mark.parametrize("order", [(SS_HOT, SS_COLD), (SS_COLD, SS_HOT)])
def test_headroom_reports_the_corner_that_breaks(monkeypatch, order):
    def by_corner(tables, design, candidate, corner):
        return point(fn=0.17) if corner.name == "ss_cold" else point(fn=0.2)
    monkeypatch.setattr(fc_ota, "operating_point", by_corner)
    with pytest.raises(SizingFailure, match="at ss_cold"):
        fc_ota.check_headroom(FlatTables(), ota_design(), bare_candidate(), list(order))


@pytest.mark.parametrize("ratio, fails", [(1.101, False), (1.099, True)])
def test_cascode_current_of_the_plain_form(monkeypatch, ratio, fails):
    plain = Candidate(form="plain", K=0, tail=400e-6, bias=10e-6)
    monkeypatch.setattr(fc_ota, "operating_point",
                        lambda tables, design, candidate, corner: {"branch": ratio * 200e-6, "tail": 400e-6})
    if fails:
        with pytest.raises(SizingFailure, match=r"I_c = 1.099 I_t/2 at tt, below 1.1"):
            fc_ota.check_cascode_current(None, ota_design(), plain, [TT])
    else:
        assert fc_ota.check_cascode_current(None, ota_design(), plain, [TT])[0]["ratio"] == pytest.approx(ratio)


def test_cascode_current_is_not_asked_of_the_recycling_form():
    assert fc_ota.check_cascode_current(None, ota_design(), recycling(3, 400e-6), [TT]) == []


# ---------------------------------------------------------------------------
# Integrating phase
# ---------------------------------------------------------------------------

def linear_phase(**changes):
    values = dict(cs=2e-12, ci=4e-12, cp=0.4e-12, cl=0.7e-12, r_switch=5.0, gm=5e-3, current=1.0,
                  gain=(np.array([-1.0, 1.0]), np.array([200.0, 200.0])), edge=10e-12, settle=1e-9)
    values.update(changes)
    return Phase(**values)


def test_linear_settling_against_hand_calculation():
    # no slewing, 5 ohm of switch, infinite gain: one pole of C_eff / (beta Gm), starting from the
    # kick through Ci, which puts the output (1 + kick / step) of the step away from its end
    phase = linear_phase()
    beta = 4.0 / (4.0 + 2.0 + 0.4)
    c_eff = 0.7e-12 + 4e-12 * 2.4e-12 / 6.4e-12
    tau = c_eff / (beta * 5e-3)
    summing = 2.0 / (2.0 + 0.4 + 4.0 * 0.7 / 4.7)
    kick = summing * 4.0 / 4.7 / (2.0 / 4.0)
    fraction = fc_ota.settle_fractions(phase, [0.0], [0.2])[0, 0]
    assert 1 - fraction == pytest.approx((1 + kick) * math.exp(-1e-9 / tau), rel=0.03)


def test_slewing_leaves_more_of_a_larger_step():
    phase = linear_phase(current=100e-6, settle=4e-9)
    fractions = fc_ota.settle_fractions(phase, [0.0], [0.1, 0.3, 0.75])[0]
    assert fractions[0] > fractions[1] > fractions[2]
    # the step is slewed at 100 uA into C_eff from the kicked output: far from settled at 0.75 V
    assert fractions[2] < 0.9


def test_fractions_are_the_same_in_both_polarities_without_a_gain_curve():
    fractions = fc_ota.settle_fractions(linear_phase(current=200e-6), [0.0], [-0.5, 0.5])[0]
    assert fractions[0] == pytest.approx(fractions[1], rel=1e-9)


# ---------------------------------------------------------------------------
# Limits
# ---------------------------------------------------------------------------

def test_rows_from_the_specification():
    design = {"ota": {}}
    fc_ota.read_rows(design, "signoff/first_integrator.limits.toml")
    assert design["ota"]["gain_min_db"] == 60 and design["ota"]["supply_ma"] == 1.2
    assert design["ota"]["loop_sfdr_min_db"] == 70 and design["ota"]["pm_min_deg"] == 60


def test_a_specification_without_an_ota_row_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('kind = "analog"\n[[spec]]\nname = "gbw"\nfigure = "ota_ac.gbw_mhz"\nmin = 150\n')
    with pytest.raises(FinsizerError, match="has no min for row dc_gain"):
        fc_ota.read_rows({"ota": {}}, limits)


def test_a_missing_specification_fails(tmp_path):
    with pytest.raises(FinsizerError, match="no such limits file"):
        fc_ota.read_rows({"ota": {}}, tmp_path / "none.toml")
