# ---------------------------------------------------------------------------
# sizing.py   Sizing of the first integrator from the tables
# ---------------------------------------------------------------------------

import json
import math
import sys
from pathlib import Path

import numpy as np

from finsizer import equations
from finsizer.corners import read_corners
from finsizer.errors import FinsizerError, read_toml

NMOS   = "nfet_01v8_lvt"
PMOS   = "pfet_01v8_lvt"
METHOD = "pchip"          # linear lookup puts gds up to 1.8 % off between grid points

# device name, value suffix, model, D, G, S, B, where it sits
TGATE_DEVICES = (
    ("MN",  "n",  NMOS, "a",  "en",  "b",   "pw",  "isolated"),
    ("MNB", "nb", NMOS, "a",  "en",  "pw",  "pw",  "isolated"),
    ("MNR", "nr", NMOS, "pw", "enb", "vss", "vss", "substrate"),
    ("MP",  "p",  PMOS, "a",  "enb", "b",   "nw",  "nw"),
    ("MPB", "pb", PMOS, "a",  "enb", "nw",  "nw",  "nw"),
    ("MPR", "pr", PMOS, "nw", "en",  "vdd", "vdd", "vdd"),
)
TGATE_PORTS = ["a", "b", "en", "enb", "vdd", "vss"]


# ---------------------------------------------------------------------------
# Design targets
# ---------------------------------------------------------------------------

def read_design(path):
    path = Path(path)
    design = read_toml(path, "no such design file")

    required = {
        "clock":      ("frequency_mhz", "delay_ns", "edge_ns", "gap_ns"),
        "levels":     ("vcm", "refp", "refn", "signal_lo", "signal_hi", "step_v"),
        "capacitors": ("cs_pf", "ci_pf", "unit_pf"),
        "tgate":      ("settle_db", "top_switch_ohm", "ref_ohm_max", "mobility_corner",
                       "mobility_vov", "length_um", "finger_max_um", "width_step_um", "width_max_um", "margin"),
    }
    for table, keys in required.items():
        for key in keys:
            value = design.get(table, {}).get(key)
            if value is None:
                raise FinsizerError(f"{path}: [{table}] {key} is missing")
            if key != "mobility_corner" and (isinstance(value, bool) or not isinstance(value, (int, float))
                                                                   or not math.isfinite(value) or value < 0):
                raise FinsizerError(f"{path}: [{table}] {key} = {value!r} is not a positive number")
    for key in ("delay_ns", "edge_ns"):
        if design["clock"].get("sizing_corner", {}).get(key) is None:
            raise FinsizerError(f"{path}: [clock.sizing_corner] {key} is missing")
    bulk = design["tgate"].get("bulk_switch", {})
    for key in ("w_um", "l_um"):
        if not isinstance(bulk.get(key), (int, float)) or bulk[key] <= 0:
            raise FinsizerError(f"{path}: [tgate.bulk_switch] {key} = {bulk.get(key)!r} is not a positive number")
    if design["levels"]["signal_lo"] >= design["levels"]["signal_hi"]:
        raise FinsizerError(f"{path}: [levels] signal_lo = {design['levels']['signal_lo']} is not below signal_hi")
    return design


# ---------------------------------------------------------------------------
# Device terms of equation 10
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


def mobility_ratio(tables, corner, length, overdrive):
    """mu_n Cox and mu_p Cox from the tables at equal overdrive, V_DS = 0, V_SB = 0."""
    mobility = {}
    for model in (NMOS, PMOS):
        table = tables(model, corner)
        v_th = abs(table.lookup("vth", L=length, VGS=0.8, VDS=0.0, VSB=0.0, method=METHOD))
        v_th = abs(table.lookup("vth", L=length, VGS=v_th + overdrive, VDS=0.0, VSB=0.0, method=METHOD))
        mobility[model] = float(channel_terms(table, length, v_th + overdrive)[0][0])
    return mobility[NMOS], mobility[PMOS]


def ron_curve(tables, corner, vdd, w_n, w_p, length, voltages):
    """Equation 10 over the signal range for a bulk-switched gate (V_SB = 0)."""
    voltages = np.asarray(voltages, dtype=float)
    mu_n_cox, v_thn = channel_terms(tables(NMOS, corner), length, vdd - voltages)
    mu_p_cox, v_thp = channel_terms(tables(PMOS, corner), length, voltages)
    return [equations.r_on_cmos(mu_n_cox[k], w_n / length, vdd - v, v_thn[k],
                                mu_p_cox[k], w_p / length, v, v_thp[k])
            for k, v in enumerate(voltages)]


# ---------------------------------------------------------------------------
# Gate sizing
# ---------------------------------------------------------------------------

def fingers(width, finger_max, step, up=True):
    """Finger count and total width, every finger a multiple of step."""
    count = max(1, math.ceil(width / finger_max - 1e-9))
    rounding = math.ceil if up else math.floor
    finger = rounding(width / count / step + (-1e-9 if up else 1e-9)) * step
    return count, round(count * finger, 6)


def tracking_time(design):
    """Tracking time of F1d at the sizing corner, by equation 14."""
    clock = design["clock"]
    slow = clock["sizing_corner"]
    period = 1e-6 / clock["frequency_mhz"]
    t_nol = equations.nonoverlap(slow["delay_ns"] * 1e-9, slow["edge_ns"] * 1e-9, clock["gap_ns"] * 1e-9)
    return equations.settle_time(period, t_nol, slow["edge_ns"] * 1e-9, slow["edge_ns"] * 1e-9)


def size_gate(tables, design, corners, ratio, target, voltages):
    """Widths that hold the highest on-resistance over all corners to target / margin.

    Returns the widths and the corner of the highest on-resistance.
    """
    gate = design["tgate"]
    length = gate["length_um"]
    probe = 10.0
    worst, worst_corner = 0.0, None
    for corner in corners:
        curve = ron_curve(tables, corner.name, corner.vdd, probe, ratio * probe, length, voltages)
        if any(math.isinf(r) for r in curve):
            off = [v for v, r in zip(voltages, curve) if math.isinf(r)]
            raise SizingFailure(f"the gate is off at {off[0]:.3f} V to {off[-1]:.3f} V at {corner.name}, "
                                f"so no width meets {target:.1f} ohm", best=None)
        if max(curve) > worst:
            worst, worst_corner = max(curve), corner

    w_n = probe * worst * gate["margin"] / target
    nf_n, w_n = fingers(w_n, gate["finger_max_um"], gate["width_step_um"])
    nf_p, w_p = fingers(ratio * w_n, gate["finger_max_um"], gate["width_step_um"])
    best = {"w_n": w_n, "nf_n": nf_n, "w_p": w_p, "nf_p": nf_p}
    if max(w_n, w_p) > gate["width_max_um"]:
        scale = gate["width_max_um"] / max(w_n, w_p)
        nf_n, w_n = fingers(w_n * scale, gate["finger_max_um"], gate["width_step_um"], up=False)
        nf_p, w_p = fingers(w_p * scale, gate["finger_max_um"], gate["width_step_um"], up=False)
        curve = ron_curve(tables, worst_corner.name, worst_corner.vdd, w_n, w_p, length, voltages)
        best = {"w_n": w_n, "nf_n": nf_n, "w_p": w_p, "nf_p": nf_p, "ron_max_ohm": max(curve)}
        raise SizingFailure(f"meeting {target:.1f} ohm at {worst_corner.name} needs more than "
                            f"width_max_um = {gate['width_max_um']} um", best=best)
    return best, worst_corner.name


class SizingFailure(FinsizerError):
    def __init__(self, message, best):
        super().__init__(message)
        self.best = best


def tgate_cell(widths, design):
    gate, bulk = design["tgate"], design["tgate"]["bulk_switch"]
    length = gate["length_um"]
    sizes = {"n": (widths["w_n"], length, widths["nf_n"]), "p": (widths["w_p"], length, widths["nf_p"])}
    values, devices = {}, {}
    for name, suffix, model, d, g, s, b, well in TGATE_DEVICES:
        w, l, nf = sizes.get(suffix, (bulk["w_um"], bulk["l_um"], 1))
        values.update({f"w_{suffix}": w, f"l_{suffix}": l, f"nf_{suffix}": nf})
        devices[name] = {"model": model, "w": w, "l": l, "nf": nf, "count": 1,
                         "d": d, "g": g, "s": s, "b": b, "well": well}
    return {"ports": list(TGATE_PORTS), "values": values, "devices": devices}


def signal_points(levels):
    count = round((levels["signal_hi"] - levels["signal_lo"]) / levels["step_v"])
    return [round(levels["signal_lo"] + k * levels["step_v"], 6) for k in range(count + 1)]


def size_design(design, tables, corners):
    gate, levels = design["tgate"], design["levels"]
    by_name = {corner.name: corner for corner in corners}
    if gate["mobility_corner"] not in by_name:
        raise FinsizerError(f"[tgate] mobility_corner = {gate['mobility_corner']!r} is not a corner of the specification")
    length = gate["length_um"]

    # equation 11
    mu_n_cox, mu_p_cox = mobility_ratio(tables, gate["mobility_corner"], length, gate["mobility_vov"])
    ratio = equations.pmos_to_nmos_ratio(mu_n_cox, mu_p_cox)

    # settling target of the input gate
    t_track = tracking_time(design)
    tau = t_track / equations.settle_time_constants(gate["settle_db"])
    target_in = tau / (design["capacitors"]["cs_pf"] * 1e-12) - gate["top_switch_ohm"]
    target_ref = gate["ref_ohm_max"]

    voltages = signal_points(levels)
    ends = [levels["refn"], levels["refp"]]
    widths_in, worst_in = size_gate(tables, design, corners, ratio, target_in, voltages)
    widths_ref, worst_ref = size_gate(tables, design, corners, ratio, target_ref, ends)

    result = {
        "design": design.get("name", "first_integrator"),
        "generated_by": "finsizer size",
        "inputs": {
            "mobility": {"corner": gate["mobility_corner"], "overdrive_v": gate["mobility_vov"], "length_um": length,
                         "mu_n_cox": mu_n_cox, "mu_p_cox": mu_p_cox, "ratio": ratio},
            "tracking_ns": t_track * 1e9,
            "tau_ns": tau * 1e9,
        },
        "cells": {},
    }
    for cell, widths, target, worst, points in (("tgate_in", widths_in, target_in, worst_in, voltages),
                                                ("tgate_ref", widths_ref, target_ref, worst_ref, ends)):
        entry = tgate_cell(widths, design)
        corner = by_name[worst]
        highest = max(ron_curve(tables, worst, corner.vdd, widths["w_n"], widths["w_p"], length, points))
        entry["target"] = {"corner": worst, "volts": points, "ron_max_ohm": target, "margin": gate["margin"],
                           "predicted_ohm": highest}
        entry["predicted"] = {}
        for corner in corners:
            curve = ron_curve(tables, corner.name, corner.vdd, widths["w_n"], widths["w_p"], length, voltages)
            entry["predicted"][corner.name] = {"v": voltages, "ron_ohm": [round(r, 3) if math.isfinite(r) else None for r in curve]}
        result["cells"][cell] = entry
    return result


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def main(arguments):
    from finsizer.lookup import load_table

    design = read_design(arguments.design)
    corners = read_corners(design.get("limits", "signoff/first_integrator.limits.toml"))
    cache = {}

    def tables(model, corner):
        if (model, corner) not in cache:
            cache[model, corner] = load_table(arguments.tables, f"sky130_fd_pr__{model}", corner)
        return cache[model, corner]

    try:
        result = size_design(design, tables, corners)
    except SizingFailure as failure:
        print(f"finsizer size: best size {json.dumps(failure.best)}", file=sys.stderr)
        raise
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(result, indent=1) + "\n")
    for cell, entry in result["cells"].items():
        values, target = entry["values"], entry["target"]
        print(f"finsizer size: {cell} N {values['w_n']}/{values['l_n']} nf {values['nf_n']}, "
              f"P {values['w_p']}/{values['l_p']} nf {values['nf_p']}, highest {target['predicted_ohm']:.1f} ohm "
              f"at {target['corner']} against {target['ron_max_ohm']:.1f} ohm over {len(target['volts'])} points")
    print(f"finsizer size: {out}")
