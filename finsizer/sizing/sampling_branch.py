# ---------------------------------------------------------------------------
# sampling_branch.py   Top-plate switches, Cs units and the branch's SFDR
# ---------------------------------------------------------------------------

import math

from finsizer import equations, tracking
from finsizer.sizing.common import (METHOD, NMOS, PMOS, SizingFailure, channel_terms, fingers, ron_curve, ron_plain,
                                    signal_points)
from finsizer.sizing.tgate import gate_widths

PORTS = ["inp", "inn", "refp", "refn", "vcmi", "sump", "sumn", "f1", "f1b", "f1d", "f1db",
         "f2", "f2b", "f2d1", "f2d1b", "f2d2", "f2d2b", "vdd", "vss"]

# instance: cell, a, b, en, enb
GATES = {
    "XIN_P": ("tgate_in",  "inp",  "bp_p", "f1d",  "f1db"),
    "XR1_P": ("tgate_ref", "refp", "bp_p", "f2d1", "f2d1b"),
    "XR2_P": ("tgate_ref", "refn", "bp_p", "f2d2", "f2d2b"),
    "XIN_N": ("tgate_in",  "inn",  "bp_n", "f1d",  "f1db"),
    "XR1_N": ("tgate_ref", "refn", "bp_n", "f2d1", "f2d1b"),
    "XR2_N": ("tgate_ref", "refp", "bp_n", "f2d2", "f2d2b"),
}

# device: model, value prefix, drain, gate, source, body on the p side
SWITCHES = {
    "F1N": (NMOS, "f1n", "tp_p", "f1",  "vcmi", "vss"),
    "F1P": (PMOS, "f1p", "tp_p", "f1b", "vcmi", "vdd"),
    "F2N": (NMOS, "f2n", "tp_p", "f2",  "sump", "vss"),
    "F2P": (PMOS, "f2p", "tp_p", "f2b", "sump", "vdd"),
}
MIM = "cap_mim_m3_1"


# ---------------------------------------------------------------------------
# Top-plate switches
# ---------------------------------------------------------------------------

def size_top_switch(tables, design, corners, ohm_max):
    """W_N = W_P (equation 13 at equal length) for the highest on-resistance at VCMI over all corners.

    The bulks sit at the rails, so the NMOS sees V_SB = VCMI and the PMOS is
    nearly off at VCMI; equation 13 keeps it for the charge-injection balance.
    """
    switch, vcmi = design["top_switch"], design["levels"]["vcmi"]
    length, finger, probe = switch["length_um"], switch["finger_um"], 10.0
    w_p_of = lambda w_n: equations.top_switch_pmos_width(w_n, length, length)
    worst, worst_corner = 0.0, None
    for corner in corners:
        ohm = ron_plain(tables, corner.name, corner.vdd, finger, probe, w_p_of(probe), length, vcmi)
        if math.isinf(ohm):
            raise SizingFailure(f"the top-plate switch is off at VCMI = {vcmi} V at {corner.name}", best=None)
        if ohm > worst:
            worst, worst_corner = ohm, corner

    nf, width = fingers(probe * worst * switch["margin"] / ohm_max, finger)
    if width > switch["width_max_um"]:
        raise SizingFailure(f"the top-plate switch needs {width} um for {ohm_max} ohm at "
                            f"{worst_corner.name}, more than width_max_um = {switch['width_max_um']} um",
                            best={"w": width, "nf": nf})
    predicted = {corner.name: ron_plain(tables, corner.name, corner.vdd, finger, width, w_p_of(width), length, vcmi)
                 for corner in corners}
    return {"w": width, "nf": nf, "l": length, "finger": finger, "corner": worst_corner.name,
            "predicted_ohm": predicted}


def opening(tables, design, corner, switch, timing):
    """F1's NMOS as it opens at one corner: conductance per volt, V_TH and gate capacitance at VCMI."""
    vcmi, length, width = design["levels"]["vcmi"], switch["l"], switch["w"]
    table = tables(NMOS, corner.name, switch["finger"])
    mu_cox, v_th = channel_terms(table, length, [corner.vdd - vcmi], v_sb=vcmi)
    gate = float(table.lookup("cgg", L=length, VGS=corner.vdd - vcmi, VDS=0.0, VSB=vcmi, method=METHOD))
    return tracking.Opening(conductance=float(mu_cox[0]) * width / length, vth=float(v_th[0]),
                            channel=gate * width / table.W, vdd=corner.vdd, vcmi=vcmi,
                            fall=timing["corners"][corner.name]["edge_ns"] * 1e-9)


# ---------------------------------------------------------------------------
# Cs units
# ---------------------------------------------------------------------------

def mim_unit(design):
    """Side of a square MIM unit of unit_pf on the kit's nominal area capacitance and edge growth."""
    caps = design["capacitors"]
    side = math.sqrt(caps["unit_pf"] * 1e3 / caps["mim_ff_per_um2"]) - caps["mim_grow_um"]
    side = round(side, 2)
    units = caps["cs_pf"] / caps["unit_pf"]
    if abs(units - round(units)) > 1e-9:
        raise SizingFailure(f"cs_pf = {caps['cs_pf']} is not a whole number of unit_pf = {caps['unit_pf']} units",
                            best=None)
    return side, round(units)


# ---------------------------------------------------------------------------
# SFDR by the tracking model
# ---------------------------------------------------------------------------

def tone_of(design):
    tone = design["tone"]
    return tracking.Tone(frequency=tone["frequency_mhz"] * 1e6, amplitude=tone["amplitude_v"],
                         common=design["levels"]["vcm"], samples=tone["samples"],
                         clock=design["clock"]["frequency_mhz"] * 1e6)


def branch_model(tables, design, corner, widths, switch, timing):
    """The tracking model of the input gate and F1 at one corner."""
    levels, gate = design["levels"], design["tgate"]
    volts = signal_points(levels)
    ohms = ron_curve(tables, corner.name, corner.vdd, gate["finger_um"], widths["w_n"], widths["w_p"],
                     gate["length_um"], volts)
    track = (timing["period_ns"] / 2 - timing["corners"][corner.name]["t_nol_ns"]) * 1e-9
    return tracking.Branch(volts=tuple(volts), ohms=tuple(ohms), series=switch["predicted_ohm"][corner.name],
                           cs=design["capacitors"]["cs_pf"] * 1e-12, track=track,
                           refp=levels["refp"], refn=levels["refn"],
                           opening=opening(tables, design, corner, switch, timing))


def predict(tables, design, corner, widths, switch, timing):
    lower, figures = tracking.predicted_sfdr(branch_model(tables, design, corner, widths, switch, timing),
                                             tone_of(design))
    return {"sfdr_db": round(lower, 2), "sfdr_d1_db": round(figures[1][0], 2), "sfdr_d0_db": round(figures[0][0], 2),
            "spur_bin": figures[1][1] if figures[1][0] <= figures[0][0] else figures[0][1]}


def widen_for_sfdr(tables, design, corners, ratio, widths, switch, timing):
    """The least input gate, at or above widths, whose predicted SFDR meets the target.

    The predicted SFDR rises with width, so the NMOS finger count is bisected
    between the given gate and the largest gate within the width limit, and
    the PMOS follows by equation 11 in whole fingers.
    """
    gate, target = design["tgate"], design["sfdr"]
    corner = next((entry for entry in corners if entry.name == target["corner"]), None)

    def figure(count):
        trial = gate_widths(gate, count * gate["finger_um"], ratio)
        return trial, predict(tables, design, corner, trial, switch, timing)["sfdr_db"]

    def fits(count):
        trial = gate_widths(gate, count * gate["finger_um"], ratio)
        return max(trial["w_n"], trial["w_p"]) <= gate["width_max_um"]

    low = widths["nf_n"]
    low_figure = figure(low)[1]
    if low_figure >= target["min_db"]:
        return widths, low_figure

    # the largest gate within the width limit
    high = max(low, math.floor(gate["width_max_um"] / gate["finger_um"] / max(1.0, ratio) + 1e-9))
    while high > low and not fits(high):
        high -= 1
    best, high_figure = figure(high)
    if high == low or high_figure < target["min_db"]:
        best["sfdr_db"] = high_figure
        raise SizingFailure(f"{target['min_db']} dB of predicted SFDR at {target['corner']} needs more than "
                            f"width_max_um = {gate['width_max_um']} um (best {high_figure:.1f} dB)", best=best)

    # whole NMOS fingers
    while high - low > 1:
        middle = (low + high) // 2
        if figure(middle)[1] >= target["min_db"]:
            high = middle
        else:
            low = middle
    return figure(high)


# ---------------------------------------------------------------------------
# Cell
# ---------------------------------------------------------------------------

def branch_cell(switches, side, units):
    values, devices = {}, {}
    for name, (model, prefix, drain, gate, source, body) in SWITCHES.items():
        switch = switches[prefix[:2]]
        values.update({f"w_{prefix}": switch["w"], f"l_{prefix}": switch["l"], f"nf_{prefix}": switch["nf"]})
        devices[name] = {"model": model, "w": switch["w"], "l": switch["l"], "nf": switch["nf"], "count": 2,
                         "d": drain, "g": gate, "s": source, "b": body}
    values.update({"w_cs": side, "l_cs": side})
    devices["CS"] = {"model": MIM, "w": side, "l": side, "count": 2 * units, "top": "tp_p", "bottom": "bp_p"}
    instances = {name: entry[0] for name, entry in GATES.items()}
    return {"ports": list(PORTS), "values": values, "devices": devices, "instances": instances}
