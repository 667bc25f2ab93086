# ---------------------------------------------------------------------------
# sc_cmfb.py   Switched-capacitor common-mode feedback of the OTA
# ---------------------------------------------------------------------------

import math

from finsizer.errors import FinsizerError
from finsizer.sizing.common import METHOD, NMOS, PMOS, ron_plain

NAME  = "sc_cmfb"
PORTS = ["outp", "outn", "vcm", "cmfb_bias", "vcmfb", "f1", "f1b", "f2", "f2b", "vdd", "vss"]
MIM   = "cap_mim_m3_1"

# The sense capacitor Cc joins an output to vcmfb. The refresh capacitor Cr
# sits between vcm and cmfb_bias in F1 and beside Cc in F2. MIM bottom
# plates go to the output side, because vcmfb is the high-impedance node.
# switch: output-side plate or vcmfb-side plate, the net it joins, phase
SWITCHES = {
    "S1": ("ro", "vcm",       "f1"),
    "S2": ("rg", "cmfb_bias", "f1"),
    "S3": ("ro", "out",       "f2"),
    "S4": ("rg", "vcmfb",     "f2"),
}
PHASES = {"f1": "f1b", "f2": "f2b"}


# ---------------------------------------------------------------------------
# Channel charge of the switches
# ---------------------------------------------------------------------------

def channel_charge(tables, model, corner, finger, length, width, drive, level):
    """Charge of a conducting channel (C), from the gate capacitance above that of the off device.

    drive is the gate-source voltage magnitude of the conducting device at
    the terminal level; a device at or below threshold holds no channel.
    """
    table = tables(model, corner.name, finger)
    vsb = level if model == NMOS else corner.vdd - level
    v_th = abs(float(table.lookup("vth", L=length, VGS=max(drive, 0.0), VDS=0.0, VSB=vsb, method=METHOD)))
    if drive <= v_th:
        return 0.0
    on = float(table.lookup("cgg", L=length, VGS=drive, VDS=0.0, VSB=vsb, method=METHOD))
    off = float(table.lookup("cgg", L=length, VGS=0.0, VDS=0.0, VSB=vsb, method=METHOD))
    return max(on - off, 0.0) * width / table.W * (drive - v_th)


def injected(tables, corner, switch, level):
    """Half of the NMOS channel less half of the PMOS channel of one CMOS switch at a level (C)."""
    q_n = channel_charge(tables, NMOS, corner, switch["finger"], switch["l"], switch["w_n"], corner.vdd - level, level)
    q_p = channel_charge(tables, PMOS, corner, switch["finger"], switch["l"], switch["w_p"], level, level)
    return (q_n - q_p) / 2


# ---------------------------------------------------------------------------
# Sizing
# ---------------------------------------------------------------------------

def unit_side(cmfb, capacitors):
    """Side of a square MIM unit of unit_ff on the kit's area capacitance and edge growth (um)."""
    side = math.sqrt(cmfb["unit_ff"] / capacitors["mim_ff_per_um2"]) - capacitors["mim_grow_um"]
    if side < cmfb["unit_side_min_um"]:
        raise FinsizerError(f"[cmfb] unit_ff = {cmfb['unit_ff']} gives a MIM unit of {side:.4f} um, "
                            f"below unit_side_min_um = {cmfb['unit_side_min_um']}")

    # down to the 10 nm grid, so that the drawn units stay within the budget
    return math.floor(side * 100 + 1e-9) / 100


def vcmfb_gate(tables, ota, corner):
    """Gate capacitance of the OTA's vcmfb devices at the corner's operating point (F)."""
    total, point = 0.0, ota["predicted"][corner.name]["point"]
    for device in ota["devices"].values():
        if device.get("g") != "vcmfb":
            continue
        table = tables(device["model"], corner.name, device["finger"])
        cgg = float(table.lookup("cgg", L=device["l"], VGS=point["vcmfb"], VDS=point["fn"], VSB=0.0, method=METHOD))
        total += cgg * device["w"] / table.W * device["count"]
    return total


def predicted_error(start, sense, refresh, clocks, charge):
    """Common-mode error after a number of clocks (V): the start decays by Cc/(Cc + Cr) each clock, and
    the charge that the switches leave each clock stands over Cr."""
    return abs(start) * (sense / (sense + refresh)) ** clocks + abs(charge) / refresh


def pmos_fingers(tables, corners, cmfb, levels):
    """PMOS fingers of the switches that leave the least channel charge at the worst corner and level."""
    best = None
    for count in range(1, cmfb["pmos_fingers_max"] + 1):
        switch = {"finger": cmfb["finger_um"], "l": cmfb["length_um"], "w_n": cmfb["finger_um"] * cmfb["nmos_fingers"],
                  "w_p": cmfb["finger_um"] * count}
        worst = max(abs(injected(tables, corner, switch, level)) for corner in corners for level in levels(corner))
        if best is None or worst < best[1]:
            best = (count, worst)
    return best[0]


def size_cmfb(design, tables, corners, ota):
    """Cc and Cr in whole MIM units within the output budget, and the switches, with their predictions."""
    cmfb, capacitors = design["cmfb"], design["capacitors"]
    units = math.floor(design["ota"]["cmfb_pf"] * 1000 / cmfb["unit_ff"] + 1e-9)
    if units < 2:
        raise FinsizerError(f"[ota] cmfb_pf = {design['ota']['cmfb_pf']} holds fewer than two units of "
                            f"[cmfb] unit_ff = {cmfb['unit_ff']}")
    vcm = design["ota"]["output_cm"]

    def levels(corner):
        return (vcm, ota["predicted"][corner.name]["point"]["vcmfb"])

    nf_p = pmos_fingers(tables, corners, cmfb, levels)
    switch = {"finger": cmfb["finger_um"], "l": cmfb["length_um"], "nf_n": cmfb["nmos_fingers"], "nf_p": nf_p,
              "w_n": round(cmfb["finger_um"] * cmfb["nmos_fingers"], 6), "w_p": round(cmfb["finger_um"] * nf_p, 6)}
    unit = cmfb["unit_ff"] * 1e-15

    # the split of the units: Cc must keep the loop's feedback factor, Cr takes the rest
    gates = {corner.name: vcmfb_gate(tables, ota, corner) for corner in corners}
    charges = {corner.name: sum(abs(injected(tables, corner, switch, level)) for level in levels(corner))
               for corner in corners}
    start = max(vcm, max(corner.vdd for corner in corners) - vcm)
    trials = []
    for sense in range(1, units):
        refresh = units - sense
        factor = min(sense * unit / (sense * unit + gates[name]) for name in gates)
        error = max(predicted_error(start, sense * unit, refresh * unit, cmfb["clocks"], charges[name])
                    for name in charges)
        trials.append({"sense_units": sense, "refresh_units": refresh, "feedback": round(factor, 4),
                       "error_mv": round(error * 1e3, 3)})
    allowed = [trial for trial in trials if trial["feedback"] >= cmfb["feedback_min"]]
    if not allowed:
        raise FinsizerError(f"no split of {units} units of {cmfb['unit_ff']} fF keeps the CMFB feedback factor at "
                            f"feedback_min = {cmfb['feedback_min']} (vcmfb gates up to "
                            f"{max(gates.values()) * 1e15:.0f} fF)")
    best = min(allowed, key=lambda trial: (trial["error_mv"], -trial["sense_units"]))
    drawn = cmfb["drawn_units"]
    chosen = next((trial for trial in trials if [trial["sense_units"], trial["refresh_units"]] == list(drawn)), None)
    if chosen is None:
        raise FinsizerError(f"[cmfb] drawn_units = {drawn!r} is not a split of {units} units of {cmfb['unit_ff']} fF")
    if chosen["feedback"] < cmfb["feedback_min"]:
        raise FinsizerError(f"[cmfb] drawn_units = {drawn!r} leaves a feedback factor of {chosen['feedback']:.4f}, "
                            f"under feedback_min = {cmfb['feedback_min']}")

    # on-resistance at both levels, and the predicted start-up error at each corner
    predicted = {}
    for corner in corners:
        sense, refresh = chosen["sense_units"] * unit, chosen["refresh_units"] * unit
        ohms = [ron_plain(tables, corner.name, corner.vdd, switch["finger"], switch["w_n"], switch["w_p"], switch["l"],
                          level) for level in levels(corner)]
        predicted[corner.name] = {
            "ron_max_ohm": round(max(ohms), 1),
            "charge_fc": round(charges[corner.name] * 1e15, 4),
            "feedback": round(sense / (sense + gates[corner.name]), 4),
            "vcmfb_gate_ff": round(gates[corner.name] * 1e15, 2),
            "error_from_vss_mv": round(predicted_error(vcm, sense, refresh, cmfb["clocks"],
                                                       charges[corner.name]) * 1e3, 3),
            "error_from_vdd_mv": round(predicted_error(corner.vdd - vcm, sense, refresh, cmfb["clocks"],
                                                       charges[corner.name]) * 1e3, 3),
        }
    entry = cmfb_cell(switch, unit_side(cmfb, capacitors), chosen, trials, predicted, cmfb)
    entry["vcm"] = vcm
    entry["ranked_first"] = [best["sense_units"], best["refresh_units"]]
    return entry


def cmfb_cell(switch, side, chosen, trials, predicted, cmfb):
    values = {"w_cu": side, "l_cu": side}
    devices = {}
    for name, (plate, net, phase) in SWITCHES.items():
        for kind, model, gate in (("N", NMOS, phase), ("P", PMOS, PHASES[phase])):
            key = f"{name.lower()}{kind.lower()}"
            width, count = (switch["w_n"], switch["nf_n"]) if kind == "N" else (switch["w_p"], switch["nf_p"])
            values.update({f"w_{key}": width, f"l_{key}": switch["l"], f"nf_{key}": count})
            # the schematic draws the NMOS drain and the PMOS source on the plate
            plate_net, other = f"{plate}_p", "outp" if net == "out" else net
            drain, source = (plate_net, other) if kind == "N" else (other, plate_net)
            devices[f"{name}{kind}"] = {"model": model, "w": width, "l": switch["l"], "nf": count,
                                        "finger": switch["finger"], "count": 2, "d": drain, "g": gate,
                                        "s": source, "b": "vss" if kind == "N" else "vdd"}
    devices["CC"] = {"model": MIM, "w": side, "l": side, "count": 2 * chosen["sense_units"], "top": "vcmfb",
                     "bottom": "outp"}
    devices["CR"] = {"model": MIM, "w": side, "l": side, "count": 2 * chosen["refresh_units"], "top": "rg_p",
                     "bottom": "ro_p"}
    return {"ports": list(PORTS), "values": values, "devices": devices,
            "sense_units": chosen["sense_units"], "refresh_units": chosen["refresh_units"],
            "unit_ff": cmfb["unit_ff"], "sense_pf": round(chosen["sense_units"] * cmfb["unit_ff"] / 1000, 6),
            "refresh_pf": round(chosen["refresh_units"] * cmfb["unit_ff"] / 1000, 6),
            "clocks": cmfb["clocks"], "error_mv": cmfb["error_mv"], "splits": trials, "predicted": predicted}
