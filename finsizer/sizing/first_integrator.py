# ---------------------------------------------------------------------------
# first_integrator.py   Sizing of the first integrator from the tables
# ---------------------------------------------------------------------------

import json
import math
import sys
from pathlib import Path

from finsizer import equations
from finsizer.corners import read_corners
from finsizer.errors import FinsizerError, read_toml
from finsizer.sizing import sampling_branch
from finsizer.sizing.clock import corner_timing, tracking_time
from finsizer.sizing.common import SizingFailure, mobility_ratio, ron_curve, signal_points
from finsizer.sizing.tgate import size_gate, tgate_cell
from finsizer.tables import listed_finger

REQUIRED = {
    "clock":      ("frequency_mhz", "delay_ns", "edge_ns", "gap_ns"),
    "levels":     ("vcm", "vcmi", "refp", "refn", "signal_lo", "signal_hi", "step_v"),
    "capacitors": ("cs_pf", "ci_pf", "unit_pf", "mim_ff_per_um2", "mim_grow_um"),
    "tgate":      ("settle_db", "ref_ohm_max", "mobility_corner", "mobility_vov", "length_um", "finger_um",
                   "width_max_um", "margin"),
    "top_switch": ("f1_ohm_max", "f2_ohm_max", "length_um", "finger_um", "width_max_um", "margin"),
    "sfdr":       ("corner", "min_db"),
    "tone":       ("frequency_mhz", "amplitude_v", "lead_in", "samples"),
}
NAMES = {("tgate", "mobility_corner"), ("sfdr", "corner")}


# ---------------------------------------------------------------------------
# Design targets
# ---------------------------------------------------------------------------

def read_design(path):
    path = Path(path)
    design = read_toml(path, "no such design file")

    for table, keys in REQUIRED.items():
        for key in keys:
            value = design.get(table, {}).get(key)
            if value is None:
                raise FinsizerError(f"{path}: [{table}] {key} is missing")
            if (table, key) not in NAMES and (isinstance(value, bool) or not isinstance(value, (int, float))
                                              or not math.isfinite(value) or value < 0):
                raise FinsizerError(f"{path}: [{table}] {key} = {value!r} is not a positive number")
    for table in ("tgate", "top_switch"):
        try:
            design[table]["finger_um"] = listed_finger(design[table]["finger_um"])
        except FinsizerError as error:
            raise FinsizerError(f"{path}: [{table}] {error}") from None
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
# Block
# ---------------------------------------------------------------------------

def sized_or_best(step, misses):
    """Run one sizing step; a target out of reach keeps the nearest size and is listed as missed."""
    try:
        return step()
    except SizingFailure as failure:
        if failure.best is None:
            raise
        misses.append(str(failure))
        return failure.best, None


def size_design(design, tables, corners):
    gate, levels = design["tgate"], design["levels"]
    by_name = {corner.name: corner for corner in corners}
    for table, key in sorted(NAMES):
        if design[table][key] not in by_name:
            raise FinsizerError(f"[{table}] {key} = {design[table][key]!r} is not a corner of the specification")
    length, finger = gate["length_um"], gate["finger_um"]
    misses = []

    # equation 11
    mu_n_cox, mu_p_cox = mobility_ratio(tables, gate["mobility_corner"], finger, length, gate["mobility_vov"])
    ratio = equations.pmos_to_nmos_ratio(mu_n_cox, mu_p_cox)

    # top-plate switches, clock timing and the settling target of the input gate
    switches = {name: sampling_branch.size_top_switch(tables, design, corners, design["top_switch"][f"{name}_ohm_max"])
                for name in ("f1", "f2")}
    switch = switches["f1"]
    timing = corner_timing(tables, design, corners)
    t_track = tracking_time(design)
    tau = t_track / equations.settle_time_constants(gate["settle_db"])
    target_in = tau / (design["capacitors"]["cs_pf"] * 1e-12) - design["top_switch"]["f1_ohm_max"]
    target_ref = gate["ref_ohm_max"]

    # gates: on-resistance first, then the input gate widened for the SFDR target
    voltages = signal_points(levels)
    ends = [levels["refn"], levels["refp"]]
    widths_ref, worst_ref = sized_or_best(lambda: size_gate(tables, design, corners, ratio, target_ref, ends), misses)
    widths_in, worst_in = sized_or_best(lambda: size_gate(tables, design, corners, ratio, target_in, voltages), misses)
    ron_in = dict(widths_in)
    widths_in, sfdr_target = sized_or_best(
        lambda: sampling_branch.widen_for_sfdr(tables, design, corners, ratio, ron_in, switch, timing), misses)
    for widths in (widths_in, widths_ref):
        widths.pop("ron_max_ohm", None)
        widths.pop("sfdr_db", None)

    result = {
        "design": design.get("name", "first_integrator"),
        "generated_by": "finsizer size",
        "inputs": {
            "mobility": {"corner": gate["mobility_corner"], "overdrive_v": gate["mobility_vov"], "length_um": length,
                         "finger_um": finger, "mu_n_cox": mu_n_cox, "mu_p_cox": mu_p_cox, "ratio": ratio},
            "tracking_ns": t_track * 1e9,
            "tau_ns": tau * 1e9,
        },
        "clock": timing,
        "tone": dict(design["tone"], cs_pf=design["capacitors"]["cs_pf"]),
        "misses": misses,
        "cells": {},
    }

    # gates
    for cell, widths, target, worst, points in (("tgate_in", widths_in, target_in, worst_in, voltages),
                                                ("tgate_ref", widths_ref, target_ref, worst_ref, ends)):
        entry = tgate_cell(widths, design)
        highest = max((max(ron_curve(tables, corner.name, corner.vdd, finger, widths["w_n"], widths["w_p"], length,
                                     points)), corner.name) for corner in corners)
        entry["target"] = {"corner": worst or highest[1], "volts": points, "ron_max_ohm": target,
                           "margin": gate["margin"], "predicted_ohm": highest[0], "met": worst is not None}
        entry["predicted"] = {}
        for corner in corners:
            curve = ron_curve(tables, corner.name, corner.vdd, finger, widths["w_n"], widths["w_p"], length, voltages)
            entry["predicted"][corner.name] = {"v": voltages,
                                               "ron_ohm": [round(r, 3) if math.isfinite(r) else None for r in curve]}
        result["cells"][cell] = entry
    result["cells"]["tgate_in"]["sized_for"] = {"ron": ron_in, "sfdr_db": sfdr_target}

    # branch
    side, units = sampling_branch.mim_unit(design)
    entry = sampling_branch.branch_cell(switches, side, units)
    entry["top_switch"] = {name: {"ohm_max": design["top_switch"][f"{name}_ohm_max"],
                                  "margin": design["top_switch"]["margin"], "corner": found["corner"],
                                  "predicted_ohm": {corner: round(ohm, 2) for corner, ohm in found["predicted_ohm"].items()}}
                           for name, found in switches.items()}
    entry["target"] = {"corner": design["sfdr"]["corner"], "sfdr_db": design["sfdr"]["min_db"],
                       "met": sfdr_target is not None}
    entry["predicted"] = {corner.name: sampling_branch.predict(tables, design, corner, widths_in, switch, timing)
                          for corner in corners}
    result["cells"]["sampling_branch"] = entry

    # OTA, with the sized switches of the integrating phase
    from finsizer.sizing import fc_ota
    limits = design.get("limits", "signoff/first_integrator.limits.toml")
    result["cells"]["fc_ota"], result["ota_candidates"] = fc_ota.size_block(
        design, tables, corners, result["cells"], limits)
    result["cmfb"] = {"sense_pf": design["cmfb"]["sense_pf"], "refresh_pf": design["cmfb"]["refresh_pf"]}
    return result


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def main(arguments):
    from finsizer.lookup import load_table

    design = read_design(arguments.design)
    corners = read_corners(design.get("limits", "signoff/first_integrator.limits.toml"))
    cache = {}

    def tables(model, corner, finger):
        if (model, corner, finger) not in cache:
            cache[model, corner, finger] = load_table(arguments.tables, f"sky130_fd_pr__{model}", corner, finger)
        return cache[model, corner, finger]

    result = size_design(design, tables, corners)
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(result, indent=1) + "\n")
    for cell in ("tgate_in", "tgate_ref"):
        values, target = result["cells"][cell]["values"], result["cells"][cell]["target"]
        print(f"finsizer size: {cell} N {values['w_n']}/{values['l_n']} nf {values['nf_n']}, "
              f"P {values['w_p']}/{values['l_p']} nf {values['nf_p']}, highest {target['predicted_ohm']:.1f} ohm "
              f"at {target['corner']} against {target['ron_max_ohm']:.1f} ohm over {len(target['volts'])} points")
    branch = result["cells"]["sampling_branch"]
    values = branch["values"]
    for name in ("f1", "f2"):
        print(f"finsizer size: top-plate switch {name.upper()} N and P {values[f'w_{name}n']}/{values[f'l_{name}n']} "
              f"nf {values[f'nf_{name}n']}, highest {max(branch['top_switch'][name]['predicted_ohm'].values()):.1f} "
              f"ohm at VCMI")
    print(f"finsizer size: Cs units {values['w_cs']} x {values['l_cs']} um")
    print("finsizer size: predicted SFDR " + ", ".join(f"{name} {figure['sfdr_db']:.1f} dB"
                                                       for name, figure in branch["predicted"].items()))
    for miss in result["misses"]:
        print(f"finsizer size: target missed, nearest size kept: {miss}", file=sys.stderr)
    print(f"finsizer size: {out}")
    if result["misses"] and arguments.strict:
        raise FinsizerError(f"{len(result['misses'])} sizing target(s) missed (--strict)")
