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
from finsizer.sizing import clock_generator, sampling_branch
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
    "cmfb":       ("unit_ff", "unit_side_min_um", "finger_um", "length_um", "nmos_fingers", "pmos_fingers_max",
                   "clocks", "feedback_min", "error_mv"),
}
NAMES = {("tgate", "mobility_corner"), ("sfdr", "corner")}
GENERATOR = ("clk_edge_ns", "capture_margin_ns", "wire_ff", "drain_ff_per_um", "route_ff", "fanout", "delay_stages", "feedback_pairs", "feedback_pairs_max",
             "gap_margin", "delay_lengths_um", "cross_lengths_um", "skew_pairs", "flop_fanout",
             "capture_lengths_um")
PASSES = 4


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
    generator = design.get("clock_generator", {})
    for key in GENERATOR:
        value = generator.get(key)
        values = value if isinstance(value, list) else [value]
        if not values or any(isinstance(item, bool) or not isinstance(item, (int, float)) for item in values):
            raise FinsizerError(f"{path}: [clock_generator] {key} = {value!r} is missing or not a number")
        if any(item < 0 for item in values):
            raise FinsizerError(f"{path}: [clock_generator] {key} = {value!r} is negative")
    drawn = design["cmfb"].get("drawn_units")
    if not (isinstance(drawn, list) and len(drawn) == 2 and all(isinstance(item, int) and item > 0 for item in drawn)):
        raise FinsizerError(f"{path}: [cmfb] drawn_units = {drawn!r} is not two whole numbers of units")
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

    # Top-plate switches, clock timing and the gates. The clock generator
    # drives the gates, and its timing sets the gates' settling target, so
    # the two are sized in turn until the gates stay the same.
    switches = {name: sampling_branch.size_top_switch(tables, design, corners, design["top_switch"][f"{name}_ohm_max"])
                for name in ("f1", "f2")}
    switch = switches["f1"]
    timing = corner_timing(tables, design, corners)
    voltages = signal_points(levels)
    ends = [levels["refn"], levels["refp"]]
    previous = None
    for _ in range(PASSES):
        pass_misses = []
        t_track = tracking_time(timing, design["sfdr"]["corner"])
        tau = t_track / equations.settle_time_constants(gate["settle_db"])
        target_in = tau / (design["capacitors"]["cs_pf"] * 1e-12) - design["top_switch"]["f1_ohm_max"]
        target_ref = gate["ref_ohm_max"]

        # gates: on-resistance first, then the input gate widened for the SFDR target
        widths_ref, worst_ref = sized_or_best(lambda: size_gate(tables, design, corners, ratio, target_ref, ends),
                                              pass_misses)
        widths_in, worst_in = sized_or_best(lambda: size_gate(tables, design, corners, ratio, target_in, voltages),
                                            pass_misses)
        ron_in = dict(widths_in)
        widths_in, sfdr_target = sized_or_best(
            lambda: sampling_branch.widen_for_sfdr(tables, design, corners, ratio, ron_in, switch, timing),
            pass_misses)
        for widths in (widths_in, widths_ref):
            widths.pop("ron_max_ohm", None)
            widths.pop("sfdr_db", None)
        if (widths_in, widths_ref) == previous:
            break
        previous = (dict(widths_in), dict(widths_ref))

        # the generator for the loads of these gates
        side, units = sampling_branch.mim_unit(design)
        loads = {"tgate_in": tgate_cell(widths_in, design), "tgate_ref": tgate_cell(widths_ref, design),
                 "sampling_branch": sampling_branch.branch_cell(switches, side, units)}
        generator = clock_generator.size_generator(tables, design, corners, loads)
        timing = clock_generator.clock_timing(generator, design)
    else:
        raise FinsizerError(f"the gates and the clock generator did not settle in {PASSES} passes")
    misses += pass_misses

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
    result["cells"]["clock_generator"] = clock_generator.generator_cell(generator)

    # OTA, with the sized switches of the integrating phase
    from finsizer.sizing import fc_ota
    limits = design.get("limits", "signoff/first_integrator.limits.toml")
    result["cells"]["fc_ota"], result["ota_candidates"] = fc_ota.size_block(
        design, tables, corners, result["cells"], limits)

    # common-mode feedback, against the OTA's vcmfb devices
    from finsizer.sizing import sc_cmfb
    cmfb = sc_cmfb.size_cmfb(design, tables, corners, result["cells"]["fc_ota"])
    if cmfb["ranked_first"] != [cmfb["sense_units"], cmfb["refresh_units"]]:
        misses.append(f"sc_cmfb: the split {cmfb['ranked_first']} of Cc and Cr units ranks first, "
                      f"[cmfb] drawn_units draws {[cmfb['sense_units'], cmfb['refresh_units']]}")
    worst = max((max(entry["error_from_vss_mv"], entry["error_from_vdd_mv"]), name)
                for name, entry in cmfb["predicted"].items())
    if worst[0] > design["cmfb"]["error_mv"]:
        misses.append(f"sc_cmfb: the predicted common-mode error after {cmfb['clocks']} clocks is {worst[0]:.2f} mV at "
                      f"{worst[1]}, over [cmfb] error_mv = {design['cmfb']['error_mv']:g} mV")
    result["cells"]["sc_cmfb"] = cmfb

    # the generator again with the CMFB switches on its phases
    generator = clock_generator.size_generator(tables, design, corners, result["cells"])
    result["cells"]["clock_generator"] = clock_generator.generator_cell(generator)
    result["clock"] = clock_generator.clock_timing(generator, design)
    result["cmfb"] = {"sense_pf": cmfb["sense_pf"], "refresh_pf": cmfb["refresh_pf"]}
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
