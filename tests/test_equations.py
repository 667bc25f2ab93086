# ---------------------------------------------------------------------------
# test_equations.py   Equations 10, 11, 13 and 14 against hand calculations
# ---------------------------------------------------------------------------

import math

import pytest

from finsizer.equations import (nonoverlap, pmos_to_nmos_ratio, r_on_cmos, settle_time,
                                settle_time_constants, top_switch_pmos_width)
from finsizer.errors import FinsizerError

# ---------------------------------------------------------------------------
# Equation 10
# ---------------------------------------------------------------------------

# NMOS: 300 uA/V^2 x 40 x (1.0 - 0.5) V = 6.0 mS
# PMOS:  75 uA/V^2 x 160 x (0.75 - 0.55) V = 2.4 mS
# R = 1 / 8.4 mS = 119.0476 ohm
HAND = dict(mu_n_cox=300e-6, wl_n=40, v_gsn=1.0, v_thn=0.5, mu_p_cox=75e-6, wl_p=160, v_gsp=0.75, v_thp=-0.55)


def test_r_on_against_hand_calculation():
    assert r_on_cmos(**HAND) == pytest.approx(119.0476, rel=1e-5)


def test_r_on_takes_the_magnitude_of_the_pmos_threshold():
    assert r_on_cmos(**dict(HAND, v_thp=0.55)) == pytest.approx(119.0476, rel=1e-5)


def test_r_on_nmos_just_past_its_threshold():
    # NMOS at 1 mV over threshold: 300e-6 x 40 x 1e-3 = 12 uS beside the PMOS's 2.4 mS
    on = r_on_cmos(**dict(HAND, v_gsn=0.501))
    assert on == pytest.approx(1 / (2.4e-3 + 12e-6), rel=1e-6)
    off = r_on_cmos(**dict(HAND, v_gsn=0.5))
    assert off == pytest.approx(1 / 2.4e-3, rel=1e-9)


def test_r_on_gate_off_over_part_of_the_range():
    # at this point both devices are below threshold, so the gate is open
    assert math.isinf(r_on_cmos(**dict(HAND, v_gsn=0.45, v_gsp=0.5)))


@pytest.mark.parametrize("name, value", [("wl_n", None), ("mu_p_cox", "fast"), ("v_gsn", float("nan")), ("wl_p", -3)])
def test_r_on_refuses_a_missing_or_garbled_input(name, value):
    with pytest.raises(FinsizerError, match=str(value) if value is not None else "None"):
        r_on_cmos(**dict(HAND, **{name: value}))


# ---------------------------------------------------------------------------
# Equation 11
# ---------------------------------------------------------------------------

def test_ratio_against_hand_calculation_in_both_orders():
    assert pmos_to_nmos_ratio(450e-4, 100e-4) == pytest.approx(4.5)
    assert pmos_to_nmos_ratio(100e-4, 450e-4) == pytest.approx(1 / 4.5)


@pytest.mark.parametrize("mu_n, mu_p", [(0.045, 0.0), (0.045, "x"), (None, 0.01)])
def test_ratio_refuses_a_missing_or_garbled_mobility(mu_n, mu_p):
    with pytest.raises(FinsizerError):
        pmos_to_nmos_ratio(mu_n, mu_p)


# ---------------------------------------------------------------------------
# Equation 13
# ---------------------------------------------------------------------------

def test_top_switch_against_hand_calculation():
    # W_P = 10 um x 0.35 um / 0.5 um = 7 um
    assert top_switch_pmos_width(10e-6, 0.35e-6, 0.5e-6) == pytest.approx(7e-6)


def test_top_switch_refuses_a_zero_length():
    with pytest.raises(FinsizerError, match="L_P"):
        top_switch_pmos_width(10e-6, 0.35e-6, 0.0)


# ---------------------------------------------------------------------------
# Equation 14
# ---------------------------------------------------------------------------

def test_settle_time_at_the_typical_clock():
    # t_nol = 0.3 + 0.15 + 0.1 = 0.55 ns
    # T_settle = 15.625 / 2 - 0.55 - 0.15 - 0.15 = 6.9625 ns
    t_nol = nonoverlap(0.3e-9, 0.15e-9, 0.1e-9)
    assert t_nol == pytest.approx(0.55e-9)
    assert settle_time(15.625e-9, t_nol, 0.15e-9, 0.15e-9) == pytest.approx(6.9625e-9)


def test_settle_time_counts_the_nonoverlap_from_the_fall_of_f1():
    # Counting t_nol from F1 alone (0.4 ns) would give 7.1125 ns; the delay and
    # fall of F1d must be inside it.
    assert settle_time(15.625e-9, nonoverlap(0.3e-9, 0.15e-9, 0.1e-9), 0.15e-9, 0.15e-9) < 7.0e-9


def test_settle_time_just_past_the_limit():
    # 7.8125 - 7.5115 - 0.15 - 0.15 = 0.001 ns left
    assert settle_time(15.625e-9, 7.5115e-9, 0.15e-9, 0.15e-9) == pytest.approx(1e-12, abs=1e-16)
    with pytest.raises(FinsizerError, match="no settling time"):
        settle_time(15.625e-9, 7.5135e-9, 0.15e-9, 0.15e-9)


@pytest.mark.parametrize("args", [("15n", 0.55e-9, 0.15e-9, 0.15e-9), (15.625e-9, None, 0.15e-9, 0.15e-9),
                                  (15.625e-9, 0.55e-9, -0.15e-9, 0.15e-9)])
def test_settle_time_refuses_a_missing_or_garbled_input(args):
    with pytest.raises(FinsizerError):
        settle_time(*args)


def test_time_constants_for_70_db():
    # ln(10^(70/20)) = ln(3162.3) = 8.059
    assert settle_time_constants(70) == pytest.approx(8.0590, rel=1e-4)
