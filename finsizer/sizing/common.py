# ---------------------------------------------------------------------------
# common.py   Device terms of equation 10 from the tables
# ---------------------------------------------------------------------------

import math

import numpy as np

from finsizer import equations
from finsizer.errors import FinsizerError

NMOS   = "nfet_01v8_lvt"
PMOS   = "pfet_01v8_lvt"
METHOD = "pchip"          # linear lookup puts gds up to 1.8 % off between grid points


class SizingFailure(FinsizerError):
    """A target that no size within the design's limits meets; best holds the nearest size."""

    def __init__(self, message, best):
        super().__init__(message)
        self.best = best


# ---------------------------------------------------------------------------
# Channel terms
# ---------------------------------------------------------------------------

def channel_terms(table, length, v_gs, v_sb=0.0):
    """mu Cox and V_TH of one device at V_DS = 0, for an array of V_GS.

    mu Cox is the effective value at each gate drive, from the terminal
    conductance of the table: mu Cox = g L / (W (V_GS - V_TH)). The
    operating-point gds of the kit's model leaves out its source and drain
    resistance (about 10 % of the on-resistance at full drive), so g is taken
    from the drain current at the first two V_DS steps instead, extrapolated
    to V_DS = 0. Below threshold the device adds nothing to equation 10 and
    mu Cox is 0.
    """
    v_gs = np.atleast_1d(np.asarray(v_gs, dtype=float))
    v_th = np.abs(table.lookup("vth", L=length, VGS=v_gs, VDS=0.0, VSB=v_sb, method=METHOD)).reshape(v_gs.shape)
    step = float(table.axes["VDS"][1] - table.axes["VDS"][0])
    chord_1 = np.abs(table.lookup("id", L=length, VGS=v_gs, VDS=step, VSB=v_sb, method=METHOD)).reshape(v_gs.shape) / step
    chord_2 = np.abs(table.lookup("id", L=length, VGS=v_gs, VDS=2 * step, VSB=v_sb, method=METHOD)).reshape(v_gs.shape) / (2 * step)
    overdrive = v_gs - v_th
    on = overdrive > 0
    mu_cox = np.zeros_like(v_gs)
    mu_cox[on] = (2 * chord_1[on] - chord_2[on]) * length / (table.W * overdrive[on])
    return mu_cox, v_th


def mobility_ratio(tables, corner, finger, length, overdrive):
    """mu_n Cox and mu_p Cox from the tables at equal overdrive, V_DS = 0, V_SB = 0."""
    mobility = {}
    for model in (NMOS, PMOS):
        table = tables(model, corner, finger)
        v_th = abs(table.lookup("vth", L=length, VGS=0.8, VDS=0.0, VSB=0.0, method=METHOD))
        v_th = abs(table.lookup("vth", L=length, VGS=v_th + overdrive, VDS=0.0, VSB=0.0, method=METHOD))
        mobility[model] = float(channel_terms(table, length, v_th + overdrive)[0][0])
    return mobility[NMOS], mobility[PMOS]


def ron_curve(tables, corner, vdd, finger, w_n, w_p, length, voltages):
    """Equation 10 over the signal range for a bulk-switched gate (V_SB = 0)."""
    voltages = np.asarray(voltages, dtype=float)
    mu_n_cox, v_thn = channel_terms(tables(NMOS, corner, finger), length, vdd - voltages)
    mu_p_cox, v_thp = channel_terms(tables(PMOS, corner, finger), length, voltages)
    return [equations.r_on_cmos(mu_n_cox[k], w_n / length, vdd - v, v_thn[k],
                                mu_p_cox[k], w_p / length, v, v_thp[k])
            for k, v in enumerate(voltages)]


def ron_plain(tables, corner, vdd, finger, w_n, w_p, length, level):
    """Equation 10 for a switch whose bulks sit at the rails, at one terminal level."""
    mu_n_cox, v_thn = channel_terms(tables(NMOS, corner, finger), length, [vdd - level], v_sb=level)
    mu_p_cox, v_thp = channel_terms(tables(PMOS, corner, finger), length, [level], v_sb=vdd - level)
    return equations.r_on_cmos(mu_n_cox[0], w_n / length, vdd - level, v_thn[0],
                               mu_p_cox[0], w_p / length, level, v_thp[0])


# ---------------------------------------------------------------------------
# Fingers and levels
# ---------------------------------------------------------------------------

def fingers(width, finger, up=True):
    """Whole fingers of one tabulated width for a total width, rounded up or down, at least one."""
    if up:
        count = math.ceil(width / finger - 1e-9)
    else:
        count = math.floor(width / finger + 1e-9)
    count = max(1, count)
    return count, round(count * finger, 6)


def signal_points(levels):
    count = round((levels["signal_hi"] - levels["signal_lo"]) / levels["step_v"])
    return [round(levels["signal_lo"] + k * levels["step_v"], 6) for k in range(count + 1)]
