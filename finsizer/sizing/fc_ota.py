# ---------------------------------------------------------------------------
# fc_ota.py   Folded-cascode OTA sized and predicted from the tables
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass, field

import numpy as np

from finsizer.errors import FinsizerError
from finsizer.sizing.common import NMOS, PMOS, SizingFailure

FINGER      = 4.0         # um, finger of the signal devices
SMALL       = 1.3         # um, finger of the bias diodes and legs
BOLTZMANN   = 1.380649e-23
GAMMA       = 1.0         # channel noise factor, short channels
SPAN        = 1.2         # V, VDS and VSB grid of the lookups (inside the tables)
OUTPUTS     = tuple(round(-1.0 + 0.2 * k, 1) for k in range(11))
DC_RANGE    = 0.5
GATE_FINGERS = 6          # largest finger count of a cascode gate diode
METHOD      = "linear"    # thousands of lookups a candidate; pchip would take minutes
FORMS       = {"plain": 0, "recycling": None}

# device: model, drain, gate, source, bulk (schematic xschem/fc_ota.sch)
TOPOLOGY = {
    "MB0":   (NMOS, "iref",      "iref",      "vss",       "vss"),
    "MB1":   (NMOS, "vbp",       "iref",      "vss",       "vss"),
    "MB2":   (NMOS, "vbs",       "iref",      "vss",       "vss"),
    "MB4":   (NMOS, "vbpc",      "iref",      "vss",       "vss"),
    "MPB1":  (PMOS, "tail_ref",  "vbp",       "vdd",       "vdd"),
    "MPB1C": (PMOS, "vbp",       "vbpc",      "tail_ref",  "vdd"),
    "MPB2":  (PMOS, "src_ref",   "vbs",       "vdd",       "vdd"),
    "MPB2C": (PMOS, "vbs",       "vbpc",      "src_ref",   "vdd"),
    "MPB3":  (PMOS, "cmfb_bias", "vbs",       "vdd",       "vdd"),
    "MCR":   (NMOS, "cmfb_bias", "cmfb_bias", "vss",       "vss"),
    "MPB4":  (PMOS, "vbpc",      "vbpc",      "vdd",       "vdd"),
    "MPB5":  (PMOS, "vbnc",      "vbs",       "vdd",       "vdd"),
    "MB5":   (NMOS, "vbnc",      "vbnc",      "vss",       "vss"),
    "M0":    (PMOS, "tail",      "vbp",       "vdd",       "vdd"),
    "M1A":   (PMOS, "ma",        "inp",       "tail",      "tail"),
    "M1B":   (PMOS, "fn",        "inp",       "tail",      "tail"),
    "M2A":   (PMOS, "mb",        "inn",       "tail",      "tail"),
    "M2B":   (PMOS, "fp",        "inn",       "tail",      "tail"),
    "MDUM":  (PMOS, "tail",      "vdd",       "tail",      "tail"),
    "M3A":   (NMOS, "ma",        "ma",        "vss",       "vss"),
    "M3B":   (NMOS, "mb",        "mb",        "vss",       "vss"),
    "M4N":   (NMOS, "fn",        "mb",        "vss",       "vss"),
    "M4P":   (NMOS, "fp",        "ma",        "vss",       "vss"),
    "M5N":   (NMOS, "outn",      "vbnc",      "fn",        "vss"),
    "M5P":   (NMOS, "outp",      "vbnc",      "fp",        "vss"),
    "M6N":   (PMOS, "outn",      "vbpc",      "sn",        "vdd"),
    "M6P":   (PMOS, "outp",      "vbpc",      "sp",        "vdd"),
    "M7N":   (PMOS, "sn",        "vbs",       "vdd",       "vdd"),
    "M7P":   (PMOS, "sp",        "vbs",       "vdd",       "vdd"),
    "MCN":   (NMOS, "fn",        "vcmfb",     "vss",       "vss"),
    "MCP":   (NMOS, "fp",        "vcmfb",     "vss",       "vss"),
}
PORTS = ["inp", "inn", "outp", "outn", "vcmfb", "cmfb_bias", "iref", "vdd", "vss"]


@dataclass
class Device:
    model:  str
    length: float
    nf:     int
    finger: float

    @property
    def width(self):
        return round(self.nf * self.finger, 6)


@dataclass
class Candidate:
    form:     str
    K:        int
    tail:     float                       # A
    bias:     float                       # A, each bias leg
    devices:  dict = field(default_factory=dict)
    targets:  dict = field(default_factory=dict)

    @property
    def name(self):
        kind = "plain" if self.form == "plain" else f"recycling K={self.K}"
        return f"{kind}, I_t {self.tail * 1e6:.0f} uA"

    @property
    def quarter(self):
        """Current of one input device that feeds a folding node."""
        return self.tail / 2 if self.form == "plain" else self.tail / 4

    def branch(self, cascode_ratio, control=0.0):
        """Nominal current of each output branch, with the current of the vcmfb device."""
        if self.form == "plain":
            return cascode_ratio * self.tail / 2
        return (self.K - 1) * self.tail / 4 + control


# ---------------------------------------------------------------------------
# Table helpers
# ---------------------------------------------------------------------------

def look(tables, model, corner, finger, name, length, vgs, vds, vsb=0.0):
    table = tables(model, corner, finger)
    vds = min(max(vds, 0.0), SPAN)
    vsb = min(max(vsb, 0.0), SPAN)
    return float(table.lookup(name, L=length, VGS=vgs, VDS=vds, VSB=vsb, method=METHOD))


def per_finger(tables, device, corner, name, vgs, vds, vsb=0.0):
    """A current, conductance or capacitance of the whole device (all fingers)."""
    table = tables(device.model, corner, device.finger)
    return look(tables, device.model, corner, device.finger, name, device.length, vgs, vds, vsb) \
        * device.nf * device.finger / table.W


def vgs_for(tables, device, corner, current, vds, vsb=0.0):
    """Gate drive that carries a current at a drain voltage (bisection on the table)."""
    low, high = 0.05, 1.55
    if per_finger(tables, device, corner, "id", high, vds, vsb) < current:
        raise FinsizerError(f"{device.model} {device.width}/{device.length} um cannot carry "
                            f"{current * 1e6:.1f} uA at {corner} (VDS {vds:.3f} V)")
    for _ in range(32):
        middle = 0.5 * (low + high)
        if per_finger(tables, device, corner, "id", middle, vds, vsb) < current:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def vgs_at_gmid(tables, model, corner, finger, length, gm_id, vds):
    grid = np.arange(0.15, 1.3, 0.0025)
    values = tables(model, corner, finger).lookup("gm/id", L=length, VGS=grid, VDS=vds, VSB=0.0, method=METHOD)
    if gm_id > np.max(values):
        raise FinsizerError(f"{model} at L = {length} um reaches gm/ID {np.max(values):.1f} /V at {corner}, "
                            f"below the asked {gm_id} /V")
    index = int(np.argmax(values <= gm_id)) if values[0] > gm_id else int(np.argmin(np.abs(values - gm_id)))
    return float(grid[index])


def fingers_for(tables, model, corner, finger, length, current, vgs, vds):
    density = look(tables, model, corner, finger, "id", length, vgs, vds) / tables(model, corner, finger).W
    return max(1, round(current / density / finger))


# ---------------------------------------------------------------------------
# Sizing
# ---------------------------------------------------------------------------

def size_candidate(tables, design, form, K, tail):
    """Widths of every device from gm/ID targets at the sizing corner."""
    ota, levels = design["ota"], design["levels"]
    corner = ota["sizing_corner"]
    candidate = Candidate(form=form, K=K, tail=tail, bias=ota["bias_ua"] * 1e-6)
    bias = candidate.bias
    lengths, gm_id = ota["length_um"], ota["gm_id"]
    devices = candidate.devices

    # the vcmfb devices at the folding nodes and their replica, in whole bias units
    ratio = max(1, round(ota["cmfb_share"] * tail / 4 / bias))
    vgs = vgs_at_gmid(tables, NMOS, corner, SMALL, lengths["cmfb"], gm_id["cmfb"], 0.3)
    replica = Device(NMOS, lengths["cmfb"], fingers_for(tables, NMOS, corner, SMALL, lengths["cmfb"], bias, vgs, vgs),
                     SMALL)
    devices["MCR"] = replica
    devices["MCN"] = devices["MCP"] = Device(NMOS, replica.length, replica.nf * ratio, SMALL)
    control = ratio * bias
    branch = candidate.branch(ota["cascode_ratio"], control)

    def signal(name, model, current, key, vds, finger=FINGER):
        vgs = vgs_at_gmid(tables, model, corner, finger, lengths[key], gm_id[key], vds)
        devices[name] = Device(model, lengths[key], fingers_for(tables, model, corner, finger, lengths[key],
                                                                 current, vgs, vds), finger)
        return vgs

    # input halves, mirror, cascodes
    signal("M1A", PMOS, candidate.quarter, "input", 0.5)
    for name in ("M1B", "M2A", "M2B"):
        devices[name] = devices["M1A"]
    if form == "plain":
        sink = branch + candidate.quarter - control
        signal("M4N", NMOS, sink, "mirror", 0.3)
        devices["M3A"] = Device(NMOS, lengths["mirror"], 1, FINGER)
    else:
        signal("M3A", NMOS, candidate.quarter, "mirror", 0.5)
        devices["M4N"] = Device(NMOS, lengths["mirror"], devices["M3A"].nf * K, FINGER)
    devices["M3B"], devices["M4P"] = devices["M3A"], devices["M4N"]
    signal("M5N", NMOS, branch, "ncascode", 0.3)
    signal("M6N", PMOS, branch, "pcascode", 0.3)
    devices["M5P"], devices["M6P"] = devices["M5N"], devices["M6N"]

    # bias reference, an NMOS diode for iref with equal legs
    leg = Device(NMOS, lengths["bias"], 1, SMALL)
    vgs = vgs_at_gmid(tables, NMOS, corner, SMALL, lengths["bias"], gm_id["bias"], 0.5)
    leg.nf = fingers_for(tables, NMOS, corner, SMALL, lengths["bias"], ota["iref_ua"] * 1e-6, vgs, vgs)
    devices["MB0"] = leg
    legs = Device(NMOS, leg.length, max(1, round(leg.nf * bias / (ota["iref_ua"] * 1e-6))), SMALL)
    for name in ("MB1", "MB2", "MB4"):
        devices[name] = legs

    # tail: an integer multiple of its diode
    vgs = vgs_at_gmid(tables, PMOS, corner, FINGER, lengths["tail"], gm_id["tail"], 0.3)
    diode = Device(PMOS, lengths["tail"], fingers_for(tables, PMOS, corner, FINGER, lengths["tail"], bias, vgs, 0.3),
                   FINGER)
    devices["MPB1"] = diode
    devices["M0"] = Device(PMOS, diode.length, diode.nf * round(tail / bias), FINGER)

    # sources: whole units of the source diode; one unit feeds the replica
    vgs = vgs_at_gmid(tables, PMOS, corner, FINGER, lengths["source"], gm_id["source"], 0.3)
    unit = Device(PMOS, lengths["source"], fingers_for(tables, PMOS, corner, FINGER, lengths["source"], bias, vgs, 0.3),
                  FINGER)
    units = round(branch / bias)
    devices["MPB2"] = devices["MPB3"] = unit
    devices["MPB5"] = Device(PMOS, unit.length, unit.nf * ota["ncascode_diode_legs"], FINGER)
    devices["M7N"] = devices["M7P"] = Device(PMOS, unit.length, unit.nf * units, FINGER)

    # cascodes of the reference diodes at the density of M6
    cascode = devices["M6N"]
    devices["MPB1C"] = devices["MPB2C"] = Device(PMOS, cascode.length, max(1, round(cascode.nf * bias / branch)),
                                                 FINGER)

    # cascode gate diodes, each at the sum of its cascode's drive and the drop it leaves below
    margin = ota["headroom_margin_v"]
    vds_low = abs(look(tables, NMOS, corner, FINGER, "vdsat", lengths["mirror"],
                       vgs_for(tables, devices["M4N"], corner, branch + candidate.quarter - control, 0.3), 0.3)) + margin
    vgs5 = vgs_for(tables, devices["M5N"], corner, branch, 0.3, vds_low)
    vsd_high = abs(look(tables, PMOS, corner, FINGER, "vdsat", lengths["source"],
                        vgs_for(tables, unit, corner, bias, 0.3), 0.3)) + margin
    vsg6 = vgs_for(tables, devices["M6N"], corner, branch, 0.3, vsd_high)
    devices["MB5"] = diode_for(tables, NMOS, corner, lengths["ncascode_diode"], bias * ota["ncascode_diode_legs"],
                               vgs5 + vds_low)
    devices["MPB4"] = diode_for(tables, PMOS, corner, lengths["pcascode_diode"], bias, vsg6 + vsd_high)
    devices["MDUM"] = Device(PMOS, lengths["input"], ota["dummy_fingers"], FINGER)

    candidate.targets = {"vds_fold_v": round(vds_low, 4), "vsd_source_v": round(vsd_high, 4)}
    balance_gates(tables, design, candidate)
    candidate.targets = {"vds_fold_v": round(vds_low, 4), "vsd_source_v": round(vsd_high, 4)}
    return candidate


def balance_gates(tables, design, candidate):
    """Finger counts of the cascode gate diodes with the most headroom left at the worst corner.

    Each diode trades the device below its cascode against the cascode
    itself, and the window between them is some 30 mV wide at ss_hot, so
    the count is searched over the headroom corners rather than set at one.
    """
    from finsizer.corners import read_corners

    ota = design["ota"]
    corners = [c for c in read_corners(design.get("limits", "signoff/first_integrator.limits.toml"))
               if c.name in ota["headroom_corners"]]
    pairs = {"MB5": (("M4N", "MCN", "M5N"), DC_RANGE / -2), "MPB4": (("M7N", "M6N"), DC_RANGE / 2)}

    def worst(name, length, nf):
        candidate.devices[name] = Device(candidate.devices[name].model, length, nf, SMALL)
        members, offset = pairs[name]
        least = math.inf
        for corner in corners:
            try:
                point = operating_point(tables, design, candidate, corner)
            except FinsizerError:
                return -math.inf
            for row in headroom(tables, candidate, point, corner.name, DC_RANGE):
                if row["device"] in members and abs(row["out_v"] - (point["vcm"] + offset)) < 1e-6:
                    least = min(least, row["margin_v"])
        return least

    for name in pairs:
        choices = [(length, nf) for length in ota["gate_diode_lengths_um"] for nf in range(1, GATE_FINGERS + 1)]
        best = max(choices, key=lambda choice: worst(name, *choice))
        worst(name, *best)


def diode_for(tables, model, corner, length, current, vgs):
    nf = fingers_for(tables, model, corner, SMALL, length, current, vgs, vgs)
    return Device(model, length, nf, SMALL)


# ---------------------------------------------------------------------------
# Operating point at a corner
# ---------------------------------------------------------------------------

def operating_point(tables, design, candidate, corner):
    """Node voltages and branch currents that the bias network sets at a corner.

    The legs copy iref exactly, the diodes set the gates, and the currents of
    the tail, the mirror outputs and the sources follow from the tables at
    their own drain voltages. The common-mode loop sets vcmfb so that the
    sources carry what the NMOS side sinks.
    """
    levels, ota = design["levels"], design["ota"]
    d = candidate.devices
    vdd, name = corner.vdd, corner.name
    bias = candidate.bias
    vcmi, vcm = levels["vcmi"], ota["output_cm"]

    # cascode gates
    vbnc = diode_voltage(tables, d["MB5"], name, bias * ota["ncascode_diode_legs"])
    vbpc = vdd - diode_voltage(tables, d["MPB4"], name, bias)

    # reference diodes under their cascodes: the drop below the cascode
    vsg_c = diode_cascode(tables, d["MPB1C"], name, bias, vdd - vbpc)
    vsd_ref = vdd - vbpc - vsg_c

    # tail, iterated with the input pair's drive
    vsg_t = vgs_for(tables, d["MPB1"], name, bias, vsd_ref)
    tail = candidate.tail
    for _ in range(6):
        vsg_in = vgs_for(tables, d["M1A"], name, tail / (2 if candidate.form == "plain" else 4), 0.6)
        node = vcmi + vsg_in
        vsd_tail = vdd - node
        if vsd_tail <= 0.02:
            raise FinsizerError(f"{candidate.name}: the tail has {vsd_tail:.3f} V at {name}")
        tail = per_finger(tables, d["M0"], name, "id", vsg_t, vsd_tail)
    quarter = tail / (2 if candidate.form == "plain" else 4)

    # sources at the reference's drive carry the branch; the cascodes set sn and fn
    vsg_s = vgs_for(tables, d["MPB2"], name, bias, vsd_ref)
    vgs_m = None if candidate.form == "plain" else diode_voltage(tables, d["M3A"], name, quarter)
    sn = vdd - 0.25
    for _ in range(12):
        branch = per_finger(tables, d["M7N"], name, "id", vsg_s, vdd - sn)
        sn_new = vbpc + vgs_for(tables, d["M6N"], name, branch, max(sn - vcm, 0.05), vdd - sn)
        if abs(sn_new - sn) < 1e-5:
            sn = sn_new
            break
        sn = sn_new
    fn = 0.25
    for _ in range(12):
        fn_new = vbnc - vgs_for(tables, d["M5N"], name, branch, max(vcm - fn, 0.05), fn)
        if abs(fn_new - fn) < 1e-5:
            fn = fn_new
            break
        fn = fn_new

    # vcmfb: the vcmfb devices sink what the mirror outputs leave of the branch
    if candidate.form == "plain":
        vgs_m = vgs_at_current_fixed(tables, candidate, design, name, fn)
    sink = per_finger(tables, d["M4N"], name, "id", vgs_m, fn)
    control = branch + quarter - sink
    if control <= 0:
        raise FinsizerError(f"{candidate.name}: the mirror outputs sink {sink * 1e6:.1f} uA against a branch of "
                            f"{branch * 1e6:.1f} uA at {name}, so vcmfb has no range")
    vgs_cm = vgs_for(tables, d["MCN"], name, control, fn)
    cmfb_bias = diode_voltage(tables, d["MCR"], name, bias)

    supply = tail + 2 * branch + (4 + ota["ncascode_diode_legs"]) * bias
    return {"vdd": vdd, "temp": corner.temp, "vcmi": vcmi, "vcm": vcm, "vbnc": vbnc, "vbpc": vbpc, "tail_node": node,
            "vsg_tail": vsg_t, "vsg_in": vsg_in, "vgs_mirror": vgs_m, "vsg_source": vsg_s, "fn": fn, "sn": sn,
            "tail": tail, "quarter": quarter, "sink": sink, "branch": branch, "control": control, "supply": supply,
            "cmfb_bias": cmfb_bias, "vcmfb": vgs_cm}


def vgs_at_current_fixed(tables, candidate, design, corner, fn):
    """Gate drive of the plain form's sinks, which carry their nominal current."""
    ota = design["ota"]
    nominal = candidate.branch(ota["cascode_ratio"]) + candidate.quarter
    return vgs_for(tables, candidate.devices["M4N"], corner, nominal, fn)


def diode_voltage(tables, device, corner, current):
    """Gate-source voltage of a diode-connected device (VDS = VGS)."""
    low, high = 0.05, 1.55
    for _ in range(32):
        middle = 0.5 * (low + high)
        if per_finger(tables, device, corner, "id", middle, middle) < current:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def diode_cascode(tables, device, corner, current, headroom):
    """Drive of a reference cascode, with its drain near the diode below it."""
    return vgs_for(tables, device, corner, current, min(headroom, SPAN) * 0.5, 0.0)


# ---------------------------------------------------------------------------
# Small signal
# ---------------------------------------------------------------------------

def side(tables, candidate, point, corner, out):
    """Output resistance, transconductance and node capacitances of one side at an output level."""
    d, name = candidate.devices, corner
    fn, sn, vdd = point["fn"], point["sn"], point["vdd"]
    quarter, branch = point["quarter"], point["branch"]

    def small(device, vgs, vds, vsb=0.0):
        return {q: per_finger(tables, device, name, q, vgs, vds, vsb)
                for q in ("gm", "gds", "gmbs", "cgg", "cdd", "css", "cgs")}

    vgs5 = point["vbnc"] - fn
    vsg6 = sn - point["vbpc"]
    m1 = small(d["M1B"], point["vsg_in"], point["tail_node"] - fn)
    m4 = small(d["M4N"], point["vgs_mirror"], fn)
    m5 = small(d["M5N"], vgs5, max(out - fn, 0.0), fn)
    m6 = small(d["M6N"], vsg6, max(sn - out, 0.0), vdd - sn)
    m7 = small(d["M7N"], point["vsg_source"], vdd - sn)
    mc = small(d["MCN"], point["vcmfb"], fn)

    r_fold = 1 / (m4["gds"] + m1["gds"] + mc["gds"])
    r_n = 1 / m5["gds"] + r_fold + (m5["gm"] + m5["gmbs"]) * r_fold / m5["gds"]
    r_src = 1 / m7["gds"]
    r_p = 1 / m6["gds"] + r_src + (m6["gm"] + m6["gmbs"]) * r_src / m6["gds"]

    if candidate.form == "plain":
        gm = m1["gm"]
        mirror_pole = None
        c_mirror = 0.0
    else:
        m3 = small(d["M3A"], point["vgs_mirror"], point["vgs_mirror"])
        m1a = small(d["M1A"], point["vsg_in"], point["tail_node"] - point["vgs_mirror"])
        gm = m1["gm"] + m1a["gm"] * m4["gm"] / m3["gm"]
        c_mirror = m3["cgg"] + m4["cgg"] + m3["cdd"] + m1a["cdd"]
        mirror_pole = m3["gm"] / (2 * math.pi * c_mirror)
    c_fold = m4["cdd"] + m1["cdd"] + mc["cdd"] + m5["css"] + m5["cgs"]
    c_source = m7["cdd"] + m6["css"] + m6["cgs"]
    return {"r_out": r_n * r_p / (r_n + r_p), "gm": gm,
            "fold_pole": (m5["gm"] + m5["gmbs"]) / (2 * math.pi * c_fold),
            "source_pole": (m6["gm"] + m6["gmbs"]) / (2 * math.pi * c_source),
            "mirror_pole": mirror_pole, "c_out": m5["cdd"] + m6["cdd"],
            "c_in": 2 * m1["cgg"], "m1": m1, "m4": m4, "m5": m5, "m6": m6, "m7": m7, "mc": mc}


def gain_db(tables, candidate, point, corner, differential):
    """Differential small-signal gain at a differential output."""
    vcm = point["vcm"]
    positive = side(tables, candidate, point, corner, vcm + differential / 2)
    negative = side(tables, candidate, point, corner, vcm - differential / 2)
    gain = 0.5 * (positive["gm"] * positive["r_out"] + negative["gm"] * negative["r_out"])
    return 20 * math.log10(gain)


def headroom(tables, candidate, point, corner, swing):
    """VDS - VDSAT of every output-branch device at each end of the swing."""
    d, vdd = candidate.devices, point["vdd"]
    fn, sn, vcm = point["fn"], point["sn"], point["vcm"]
    rows = []
    for out in (vcm - swing / 2, vcm + swing / 2):     # swing: differential peak
        for device, vgs, vds, vsb in (
                ("M4N", point["vgs_mirror"], fn, 0.0),
                ("M5N", point["vbnc"] - fn, out - fn, fn),
                ("M6N", sn - point["vbpc"], sn - out, vdd - sn),
                ("M7N", point["vsg_source"], vdd - sn, 0.0),
                ("MCN", point["vcmfb"], fn, 0.0)):
            vdsat = abs(look(tables, d[device].model, corner, d[device].finger, "vdsat", d[device].length,
                             vgs, max(vds, 0.0), vsb))
            rows.append({"device": device, "out_v": round(out, 4), "vds_v": round(vds, 4),
                         "vdsat_v": round(vdsat, 4), "margin_v": round(vds - vdsat, 4)})
    return rows


# ---------------------------------------------------------------------------
# Figures of one corner
# ---------------------------------------------------------------------------

def ac_figures(tables, candidate, point, corner, load_f):
    centre = side(tables, candidate, point, corner, point["vcm"])
    load = load_f + centre["c_out"]
    gbw = centre["gm"] / (2 * math.pi * load)
    # the sources' node is outside the signal path and leaves only a doublet
    phase = 90.0 - math.degrees(math.atan(gbw / centre["fold_pole"]))
    if centre["mirror_pole"] is not None:
        # the mirror carries K/(K+1) of the signal: a pole with a zero at (K+1) times it
        zero = (candidate.K + 1) * centre["mirror_pole"]
        phase -= math.degrees(math.atan(gbw / centre["mirror_pole"])) - math.degrees(math.atan(gbw / zero))
    return {"gbw_mhz": gbw / 1e6, "pm_deg": phase, "fold_pole_mhz": centre["fold_pole"] / 1e6,
            "source_pole_mhz": centre["source_pole"] / 1e6,
            "mirror_pole_mhz": None if centre["mirror_pole"] is None else centre["mirror_pole"] / 1e6,
            "c_out_pf": centre["c_out"] * 1e12, "c_in_pf": centre["c_in"] * 1e12, "gm_ms": centre["gm"] * 1e3}


def slew_current(candidate, point):
    """Output current available while slewing, both sides together.

    With the pair steered fully, one side sinks (K + 1) I_t/4 and the other,
    whose cascode is off, takes the whole branch, (K - 1) I_t/4 plus the
    current of its vcmfb device.
    """
    if candidate.form == "plain":
        return point["tail"]
    return candidate.K * point["tail"] / 2 + point["control"]


def noise_uvrms(tables, candidate, point, corner, band):
    """Thermal input noise, integrated over the band (flicker noise left out)."""
    centre = side(tables, candidate, point, corner, point["vcm"])
    four_kt = 4 * BOLTZMANN * (point["temp"] + 273.15) * GAMMA
    current = centre["m1"]["gm"] + centre["m4"]["gm"] + centre["m7"]["gm"] + centre["mc"]["gm"]
    if candidate.form != "plain":
        current += candidate.K ** 2 * (centre["m1"]["gm"] + centre["m4"]["gm"] / candidate.K)
    density = 2 * four_kt * current / centre["gm"] ** 2
    return math.sqrt(density * (band[1] - band[0])) * 1e6

# ---------------------------------------------------------------------------
# Integrating phase
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Phase:
    """Half circuit of the integrating phase, every value per side."""
    cs:        float              # F
    ci:        float
    cp:        float              # summing node, with the OTA's input
    cl:        float              # output load, with the OTA's own
    r_switch:  float              # ohm, reference gate and F2 in series
    gm:        float              # S
    current:   float              # A, largest output current while slewing
    gain:      tuple              # (differential outputs, gain in dB)
    edge:      float              # s, rise of the bottom-plate step
    settle:    float              # s, from the end of the edge to the reading


def settle_fractions(phase, starts, steps, tail=40e-9, dt_fast=5e-12, dt_slow=20e-12):
    """Settled fraction of each (start, step) at T_settle, against the step's own final value.

    The bottom plate moves by -step per side (the output rises by step/2 per
    side), the summing node follows through Cs, the output is kicked the
    wrong way through Ci, and the OTA answers with Gm up to its slewing
    current; its finite gain is the gain curve read at the output.
    """
    starts = np.asarray(starts, dtype=float)
    steps = np.asarray(steps, dtype=float)
    start, step = [grid.ravel() for grid in np.meshgrid(starts, steps, indexing="ij")]
    outputs, gains = phase.gain

    def r_out(vy):
        return 10 ** (np.interp(2 * vy, outputs, gains) / 20) / phase.gm

    vy = start / 2
    vx = -vy / (r_out(vy) * phase.gm)
    vb = np.zeros_like(vy)
    state = np.stack([vb, vx, vy])
    det = -(phase.ci + phase.cp) * (phase.ci + phase.cl) + phase.ci ** 2

    def derivative(time, values):
        vb, vx, vy = values
        source = -step * min(time / phase.edge, 1.0)
        flow = (source - vb) / phase.r_switch
        drive = vy / r_out(vy) + phase.current * np.tanh(phase.gm * vx / phase.current)
        dvx = (-flow * (phase.ci + phase.cl) + phase.ci * drive) / det
        dvy = ((phase.ci + phase.cp) * drive - phase.ci * flow) / det
        return np.stack([dvx + flow / phase.cs, dvx, dvy])

    def advance(state, time, stop, dt):
        count = max(1, int(round((stop - time) / dt)))
        dt = (stop - time) / count
        for _ in range(count):
            k1 = derivative(time, state)
            k2 = derivative(time + dt / 2, state + dt / 2 * k1)
            k3 = derivative(time + dt / 2, state + dt / 2 * k2)
            k4 = derivative(time + dt, state + dt * k3)
            state = state + dt / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
            time += dt
        return state

    # RK4 holds for steps below about 2.8 time constants; the switch and Cs set the fastest
    fastest = phase.r_switch * phase.cs * phase.cp / (phase.cs + phase.cp)
    reading = phase.edge + phase.settle
    at_reading = advance(state, 0.0, reading, min(dt_fast, fastest))
    final = advance(at_reading, reading, reading + tail, min(dt_slow, fastest))
    fraction = (at_reading[2] - vy) / (final[2] - vy)
    return fraction.reshape(len(starts), len(steps))


# ---------------------------------------------------------------------------
# Candidate at every corner
# ---------------------------------------------------------------------------

def predict(tables, design, candidate, corners, r_switch):
    """Every predicted figure of one candidate at every corner."""
    from finsizer import modulator

    ota, caps = design["ota"], design["capacitors"]
    figures = {}
    for corner in corners:
        point = operating_point(tables, design, candidate, corner)
        curve = [gain_db(tables, candidate, point, corner.name, out) for out in OUTPUTS]
        inside = [g for out, g in zip(OUTPUTS, curve) if abs(out) <= DC_RANGE + 1e-9] + \
                 [gain_db(tables, candidate, point, corner.name, out) for out in (-DC_RANGE, DC_RANGE)]
        ac = ac_figures(tables, candidate, point, corner.name, ota["load_pf"] * 1e-12)
        slew_load = ota["load_pf"] * 1e-12 + ac["c_out_pf"] * 1e-12 + ota["slew_feedback_pf"] * 1e-12 / 2
        slew = slew_current(candidate, point) / (2 * slew_load) / 1e6 * 2
        phase = Phase(cs=caps["cs_pf"] * 1e-12, ci=caps["ci_pf"] * 1e-12,
                      cp=ota["summing_pf"] * 1e-12 + ac["c_in_pf"] * 1e-12 / 2,
                      cl=(ota["output_pf"] + ota["cmfb_pf"]) * 1e-12 + ac["c_out_pf"] * 1e-12,
                      r_switch=r_switch[corner.name], gm=ac["gm_ms"] * 1e-3,
                      current=slew_current(candidate, point) / 2, gain=(np.array(OUTPUTS), np.array(curve)),
                      edge=ota["edge_ns"] * 1e-9, settle=ota["settle_ns"] * 1e-9)
        starts, steps = ota["starts_v"], signed_steps(ota["steps_v"])
        fractions = settle_fractions(phase, starts, steps)
        table = modulator.FractionTable(path="predicted", starts=np.array(starts, dtype=float),
                                        steps=np.array(steps, dtype=float), fractions=np.clip(fractions, 0, 1))
        gain = modulator.GainCurve(path="predicted", vout=np.array(OUTPUTS), gain_db=np.array(curve))
        try:
            result = modulator.loop(table=table, curve=gain)
            loop_sfdr, loop_sndr, peak = result.sfdr_db, result.sndr_db, result.peak_first
        except FinsizerError as error:
            loop_sfdr = loop_sndr = peak = None
            point["loop_error"] = str(error)
        largest = max(abs(s) for s in steps)
        columns = [k for k, s in enumerate(steps) if abs(abs(s) - largest) < 1e-9]
        figures[corner.name] = {
            "gain_min_db": round(min(inside), 2),
            "gain_curve_db": {f"{out:+.1f}": round(g, 2) for out, g in zip(OUTPUTS, curve)},
            "gbw_mhz": round(ac["gbw_mhz"], 1), "pm_deg": round(ac["pm_deg"], 1),
            "slew_vus": round(slew, 1), "idd_ma": round(point["supply"] * 1e3, 4),
            "noise_uvrms": round(noise_uvrms(tables, candidate, point, corner.name, ota["noise_band_hz"]), 3),
            "settled": {f"{start:+.2f} {step:+.2f}": round(float(fractions[i, j]), 6)
                        for i, start in enumerate(starts) for j, step in enumerate(steps)},
            "unsettled_largest": round(float(max(1 - fractions[i, j] for i in range(len(starts)) for j in columns)), 6),
            "loop_sfdr_db": None if loop_sfdr is None else round(loop_sfdr, 2),
            "loop_sndr_db": None if loop_sndr is None else round(loop_sndr, 2),
            "loop_peak_v": None if peak is None else round(peak, 4),
            "poles_mhz": {key: (None if ac[key] is None else round(ac[key], 1))
                          for key in ("fold_pole_mhz", "source_pole_mhz", "mirror_pole_mhz")},
            "point": {key: (round(value, 6) if isinstance(value, float) else value) for key, value in point.items()},
        }
    return figures


def signed_steps(sizes):
    return sorted([-s for s in sizes] + list(sizes))


# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------

def check_budget(candidate, design):
    """(K + 1) I_t / 2 plus the bias network within the supply row, at the nominal currents."""
    ota = design["ota"]
    bias = (4 + ota["ncascode_diode_legs"]) * candidate.bias
    control = candidate.devices["MCN"].nf / candidate.devices["MCR"].nf * candidate.bias
    if candidate.form == "plain":
        core = candidate.tail + 2 * candidate.branch(ota["cascode_ratio"])
    else:
        core = (candidate.K + 1) * candidate.tail / 2 + 2 * control
    total = core + bias
    if total > ota["supply_ma"] * 1e-3:
        raise SizingFailure(f"{candidate.name}: {'(K + 1) I_t/2 + 2 I_cm' if candidate.form != 'plain' else 'I_t + 2 I_c'} "
                            f"= {core * 1e6:.0f} uA plus {bias * 1e6:.0f} uA of bias is {total * 1e6:.0f} uA, "
                            f"over {ota['supply_ma']} mA", best=None)
    return total


def check_headroom(tables, design, candidate, corners):
    """VSD - VDSAT of the output branches at +-0.5 V, at the corners that the design names."""
    ota = design["ota"]
    rows = []
    for corner in corners:
        if corner.name not in ota["headroom_corners"]:
            continue
        point = operating_point(tables, design, candidate, corner)
        for row in headroom(tables, candidate, point, corner.name, DC_RANGE):
            row["corner"] = corner.name
            rows.append(row)
            if row["margin_v"] < ota["headroom_min_v"]:
                raise SizingFailure(f"{candidate.name}: {row['device']} has {row['margin_v'] * 1e3:.0f} mV over "
                                    f"VDSAT at an output of {row['out_v']} V at {corner.name}, below "
                                    f"{ota['headroom_min_v'] * 1e3:.0f} mV", best=rows)
    return rows


def check_cascode_current(tables, design, candidate, corners):
    """I_c >= 1.1 I_t/2 at every corner, for the plain form."""
    if candidate.form != "plain":
        return []
    rows = []
    for corner in corners:
        point = operating_point(tables, design, candidate, corner)
        ratio = point["branch"] / (point["tail"] / 2)
        rows.append({"corner": corner.name, "ratio": round(ratio, 4)})
        if ratio < design["ota"]["cascode_min_ratio"]:
            raise SizingFailure(f"{candidate.name}: I_c = {ratio:.3f} I_t/2 at {corner.name}, below "
                                f"{design['ota']['cascode_min_ratio']}", best=rows)
    return rows


# ---------------------------------------------------------------------------
# Rows and choice
# ---------------------------------------------------------------------------

def meets(figures, ota):
    """Rows of the OTA that a candidate misses at some corner, as text."""
    misses = []
    for corner, values in figures.items():
        for key, limit, sense in (("gain_min_db", ota["gain_min_db"], 1), ("gbw_mhz", ota["gbw_min_mhz"], 1),
                                  ("pm_deg", ota["pm_min_deg"], 1), ("slew_vus", ota["slew_min_vus"], 1),
                                  ("idd_ma", ota["supply_ma"], -1), ("loop_sfdr_db", ota["loop_sfdr_min_db"], 1)):
            value = values[key]
            if value is None or sense * (value - limit) < 0:
                misses.append(f"{key} {value} at {corner} (limit {limit})")
    return misses


def loop_margin(figures, ota):
    values = [v["loop_sfdr_db"] for v in figures.values()]
    if any(v is None for v in values):
        return -math.inf
    return min(values) - ota["loop_sfdr_min_db"]


def candidates(design):
    """(form, K, I_t) of every candidate: the largest tail that the supply row allows, on the bias grid."""
    ota = design["ota"]
    bias = ota["bias_ua"] * 1e-6
    budget = ota["supply_ma"] * 1e-3 * ota["current_use"] - (4 + ota["ncascode_diode_legs"]) * bias
    rows = []
    for form in ota["forms"]:
        if form == "plain":
            share = 1 + ota["cascode_ratio"]
            rows.append(("plain", 0, math.floor(budget / share / bias) * bias))
        else:
            for K in ota["recycling_k"]:
                share = (K + 1) / 2 + ota["cmfb_share"] / 2
                rows.append(("recycling", K, math.floor(budget / share / bias) * bias))
    return rows


def devices_entry(candidate):
    devices, values = {}, {}
    for name, (model, drain, gate, source, bulk) in TOPOLOGY.items():
        device = candidate.devices[name]
        devices[name] = {"model": model, "w": device.width, "l": device.length, "nf": device.nf,
                         "finger": device.finger, "count": 1, "d": drain, "g": gate, "s": source, "b": bulk}
        tag = name.lower()
        values[f"w_{tag}"], values[f"l_{tag}"], values[f"nf_{tag}"] = device.width, device.length, device.nf
    return devices, values


def size_ota(tables, design, corners, r_switch):
    """Every candidate with its predictions, and the chosen one's cell entry."""
    ota = design["ota"]
    for key, (low, high) in (("output_cm", ota["output_cm_range"]),):
        if not low <= ota[key] <= high:
            raise FinsizerError(f"[ota] {key} = {ota[key]} V is outside {low} to {high} V")
    vcmi, (low, high) = design["levels"]["vcmi"], ota["vcmi_range"]
    if not low <= vcmi <= high:
        raise FinsizerError(f"[levels] vcmi = {vcmi} V is outside {low} to {high} V")

    report, chosen, ranked = [], None, None
    for form, K, tail in candidates(design):
        entry = {"form": form, "K": K, "tail_ua": round(tail * 1e6, 3)}
        try:
            candidate = size_candidate(tables, design, form, K, tail)
            entry["budget_ua"] = round(check_budget(candidate, design) * 1e6, 3)
            entry["cascode_current"] = check_cascode_current(tables, design, candidate, corners)
            entry["headroom"] = check_headroom(tables, design, candidate, corners)
            entry["predicted"] = predict(tables, design, candidate, corners, r_switch)
            entry["misses"] = meets(entry["predicted"], ota)
            entry["loop_margin_db"] = round(loop_margin(entry["predicted"], ota), 2)
            entry["devices"], _ = devices_entry(candidate)
            entry["targets"] = candidate.targets
        except (SizingFailure, FinsizerError) as error:
            entry["refused"] = str(error)
            report.append(entry)
            continue
        report.append(entry)
        if form in ota["drawn_forms"] and (ranked is None or rank(entry) > rank(ranked[0])):
            ranked = (entry, candidate)
        if form == "recycling" and K == ota.get("drawn_k"):
            chosen = (entry, candidate)

    # the design file may name the K that is drawn, after ngspice has judged the candidates
    if "drawn_k" in ota:
        if chosen is None:
            raise FinsizerError(f"[ota] drawn_k = {ota['drawn_k']} names no recycling candidate that passes the "
                                f"sizing checks")
        chosen[0]["chosen_by"] = "drawn_k of the design file"
        if ranked is not None and ranked[0] is not chosen[0]:
            chosen[0]["ranked_first"] = f"{ranked[0]['form']} K={ranked[0]['K']}"
    else:
        chosen = ranked
        if chosen is not None:
            chosen[0]["chosen_by"] = "predicted margin on loop_sfdr"
    if chosen is None:
        raise FinsizerError("no OTA candidate that the schematic can draw passes the sizing checks: " +
                            "; ".join(f"{e['form']} K={e['K']}: {e.get('refused', e.get('misses'))}" for e in report))
    return report, chosen


def rank(entry):
    """Candidates that meet every other row first, then the larger margin on loop_sfdr."""
    others = [m for m in entry["misses"] if not m.startswith("loop_sfdr_db")]
    return (not others, entry["loop_margin_db"])


def ota_cell(entry, candidate):
    devices, values = devices_entry(candidate)
    return {"ports": PORTS, "values": values, "devices": devices, "form": entry["form"], "K": entry["K"],
            "tail_ua": entry["tail_ua"], "targets": entry["targets"], "predicted": entry["predicted"],
            "headroom": entry["headroom"], "misses": entry["misses"], "chosen_by": entry["chosen_by"],
            "ranked_first": entry.get("ranked_first")}


# ---------------------------------------------------------------------------
# Block entry
# ---------------------------------------------------------------------------

ROWS = {"dc_gain": ("gain_min_db", "min"), "gbw": ("gbw_min_mhz", "min"), "phase_margin": ("pm_min_deg", "min"),
        "slew_rate": ("slew_min_vus", "min"), "supply_current": ("supply_ma", "max"),
        "loop_sfdr": ("loop_sfdr_min_db", "min")}


def read_rows(design, limits_path):
    """The OTA's limits from the specification, into the design's [ota] table."""
    from finsizer.errors import read_toml

    limits = read_toml(limits_path, "no such limits file")
    by_name = {row.get("name"): row for row in limits.get("spec", [])}
    for row, (key, sense) in ROWS.items():
        if row not in by_name or sense not in by_name[row]:
            raise FinsizerError(f"{limits_path}: the specification has no {sense} for row {row}")
        design["ota"][key] = float(by_name[row][sense])


def switch_resistance(tables, design, corners, cells):
    """Reference gate at the worse reference plus F2 at VCMI, at each corner."""
    from finsizer.sizing.common import ron_curve, ron_plain

    levels = design["levels"]
    ref = cells["tgate_ref"]["values"]
    branch = cells["sampling_branch"]["values"]
    resistance = {}
    for corner in corners:
        gate = max(ron_curve(tables, corner.name, corner.vdd, FINGER, ref["w_n"], ref["w_p"], ref["l_n"],
                             [levels["refn"], levels["refp"]]))
        top = ron_plain(tables, corner.name, corner.vdd, FINGER, branch["w_f2n"], branch["w_f2p"], branch["l_f2n"],
                        levels["vcmi"])
        resistance[corner.name] = gate + top
    return resistance


def size_block(design, tables, corners, cells, limits_path):
    """The OTA cell and the list of every candidate."""
    read_rows(design, limits_path)
    r_switch = switch_resistance(tables, design, corners, cells)
    report, (entry, candidate) = size_ota(tables, design, corners, r_switch)
    cell = ota_cell(entry, candidate)
    cell["r_switch_ohm"] = {name: round(value, 2) for name, value in r_switch.items()}
    return cell, report
