# ---------------------------------------------------------------------------
# tgate.py   Bulk-switched transmission gates F1d, F2d1 and F2d2
# ---------------------------------------------------------------------------

import math

from finsizer.sizing.common import NMOS, PMOS, SizingFailure, fingers, ron_curve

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
# Widths
# ---------------------------------------------------------------------------

def gate_widths(gate, w_n, ratio, up=True):
    """N and P fingers for an NMOS width, the PMOS by equation 11 on the NMOS fingers."""
    nf_n, w_n = fingers(w_n, gate["finger_um"], up)
    nf_p, w_p = fingers(ratio * w_n, gate["finger_um"], up)
    return {"w_n": w_n, "nf_n": nf_n, "w_p": w_p, "nf_p": nf_p}


def size_gate(tables, design, corners, ratio, target, voltages):
    """Widths that hold the highest on-resistance over all corners to target / margin.

    Returns the widths and the corner of the highest on-resistance.
    """
    gate = design["tgate"]
    length, finger = gate["length_um"], gate["finger_um"]
    probe = 10.0
    worst, worst_corner = 0.0, None
    for corner in corners:
        curve = ron_curve(tables, corner.name, corner.vdd, finger, probe, ratio * probe, length, voltages)
        if any(math.isinf(r) for r in curve):
            off = [v for v, r in zip(voltages, curve) if math.isinf(r)]
            raise SizingFailure(f"the gate is off at {off[0]:.3f} V to {off[-1]:.3f} V at {corner.name}, "
                                f"so no width meets {target:.1f} ohm", best=None)
        if max(curve) > worst:
            worst, worst_corner = max(curve), corner

    best = gate_widths(gate, probe * worst * gate["margin"] / target, ratio)
    if max(best["w_n"], best["w_p"]) > gate["width_max_um"]:
        scale = gate["width_max_um"] / max(best["w_n"], best["w_p"])
        best = gate_widths(gate, best["w_n"] * scale, ratio, up=False)
        curve = ron_curve(tables, worst_corner.name, worst_corner.vdd, finger, best["w_n"], best["w_p"], length,
                          voltages)
        best["ron_max_ohm"] = max(curve)
        raise SizingFailure(f"meeting {target:.1f} ohm at {worst_corner.name} needs more than "
                            f"width_max_um = {gate['width_max_um']} um", best=best)
    return best, worst_corner.name


# ---------------------------------------------------------------------------
# Cell
# ---------------------------------------------------------------------------

def tgate_cell(widths, design):
    gate, bulk = design["tgate"], design["tgate"]["bulk_switch"]
    length = gate["length_um"]
    sizes = {"n": (widths["w_n"], length, widths["nf_n"]), "p": (widths["w_p"], length, widths["nf_p"])}
    values, devices = {}, {}
    for name, suffix, model, d, g, s, b, well in TGATE_DEVICES:
        # bulk switches stay at their fixed size, not sized from the tables
        w, l, nf = sizes.get(suffix, (bulk["w_um"], bulk["l_um"], 1))
        values.update({f"w_{suffix}": w, f"l_{suffix}": l, f"nf_{suffix}": nf})
        devices[name] = {"model": model, "w": w, "l": l, "nf": nf, "count": 1,
                         "d": d, "g": g, "s": s, "b": b, "well": well}
    return {"ports": list(TGATE_PORTS), "values": values, "devices": devices}
