# ---------------------------------------------------------------------------
# equations.py   Switch and settling equations of the multi-mode paper
# ---------------------------------------------------------------------------
#
# Equations 10, 11, 13 and 14 of "A Multi-Mode Sigma-Delta ADC for
# GSM/WCDMA/WLAN Applications", sections 4.1 and 4.4, with the paper's
# variable names. Units are SI throughout.

import math

from finsizer.errors import FinsizerError


def _number(name, value, positive=False, allow_zero=True):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise FinsizerError(f"{name} = {value!r} is not a number") from None
    if math.isnan(number) or math.isinf(number):
        raise FinsizerError(f"{name} = {value!r} is not a finite number")
    if positive and (number < 0 or (number == 0 and not allow_zero)):
        raise FinsizerError(f"{name} = {value!r} must be positive")
    return number


# ---------------------------------------------------------------------------
# Equation 10: on-resistance of a CMOS transmission gate
# ---------------------------------------------------------------------------

def r_on_cmos(mu_n_cox, wl_n, v_gsn, v_thn, mu_p_cox, wl_p, v_gsp, v_thp):
    """R_ON,CMOS = 1 / [mu_N Cox (W/L)_N (V_GSN - V_THN) + mu_P Cox (W/L)_P (V_GSP - |V_THP|)].

    V_GSP is the source-gate magnitude of the PMOS. A device whose gate drive
    is at or below its threshold adds nothing; with both off the gate is open
    and the result is infinite.
    """
    mu_n_cox = _number("mu_n_cox", mu_n_cox, positive=True)
    mu_p_cox = _number("mu_p_cox", mu_p_cox, positive=True)
    wl_n     = _number("(W/L)_N", wl_n, positive=True)
    wl_p     = _number("(W/L)_P", wl_p, positive=True)
    v_gsn    = _number("V_GSN", v_gsn)
    v_gsp    = _number("V_GSP", v_gsp)
    v_thn    = _number("V_THN", v_thn)
    v_thp    = abs(_number("V_THP", v_thp))

    conductance = (mu_n_cox * wl_n * max(v_gsn - v_thn, 0.0)
                   + mu_p_cox * wl_p * max(v_gsp - v_thp, 0.0))
    return math.inf if conductance == 0.0 else 1.0 / conductance


# ---------------------------------------------------------------------------
# Equation 11: PMOS to NMOS aspect ratio for equal impedance
# ---------------------------------------------------------------------------

def pmos_to_nmos_ratio(mu_n, mu_p):
    """(W/L)_P / (W/L)_N = mu_N / mu_P."""
    mu_n = _number("mu_N", mu_n, positive=True, allow_zero=False)
    mu_p = _number("mu_P", mu_p, positive=True, allow_zero=False)
    return mu_n / mu_p


# ---------------------------------------------------------------------------
# Equation 13: top-plate switches against charge injection
# ---------------------------------------------------------------------------

def top_switch_pmos_width(w_n, l_n, l_p):
    """W_P from W_N L_N = W_P L_P."""
    w_n = _number("W_N", w_n, positive=True, allow_zero=False)
    l_n = _number("L_N", l_n, positive=True, allow_zero=False)
    l_p = _number("L_P", l_p, positive=True, allow_zero=False)
    return w_n * l_n / l_p


# ---------------------------------------------------------------------------
# Equation 14: available settling time
# ---------------------------------------------------------------------------

def nonoverlap(delay, fall, gap):
    """t_nol from the fall of F1 to the rise of F2.

    Only falling edges are delayed, so t_nol must hold the delay of F1d, its
    falling edge and a gap before F2d starts to rise.
    """
    delay = _number("delay", delay, positive=True)
    fall  = _number("fall", fall, positive=True)
    gap   = _number("gap", gap, positive=True)
    return delay + fall + gap


def settle_time(t_s, t_nol, t_r, t_f):
    """T_settle,available = T_s/2 - t_nol - t_r - t_f."""
    t_s   = _number("T_s", t_s, positive=True, allow_zero=False)
    t_nol = _number("t_nol", t_nol, positive=True)
    t_r   = _number("t_r", t_r, positive=True)
    t_f   = _number("t_f", t_f, positive=True)
    available = t_s / 2 - t_nol - t_r - t_f
    if available <= 0:
        raise FinsizerError(f"t_nol = {t_nol:g} s with edges of {t_r:g} s and {t_f:g} s "
                            f"leave no settling time in half of T_s = {t_s:g} s")
    return available


# ---------------------------------------------------------------------------
# Single-pole settling
# ---------------------------------------------------------------------------

def settle_time_constants(error_db):
    """Time constants for a step to settle within error_db (a positive dB figure)."""
    error_db = _number("error_db", error_db, positive=True, allow_zero=False)
    return math.log(10 ** (error_db / 20))
