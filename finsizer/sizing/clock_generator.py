# ---------------------------------------------------------------------------
# clock_generator.py   Non-overlapping clock generator: gates, sizes, timing
# ---------------------------------------------------------------------------

import functools
import math

from finsizer import equations
from finsizer.errors import FinsizerError
from finsizer.sizing.common import METHOD, NMOS, PMOS, SizingFailure
from finsizer.tables import FINGER_WIDTHS

NAME    = "clock_generator"
PORTS   = ["clk", "d", "f1", "f1b", "f1d", "f1db", "f2", "f2b", "f2d1", "f2d1b", "f2d2", "f2d2b", "vdd", "vss"]
PHASES  = ("1", "1d", "2", "2d1", "2d2")
OUTPUTS = {phase: (f"f{phase}", f"f{phase}b") for phase in PHASES}
LOGIC   = 1.3                 # um, finger of the logic gates
DRIVER  = 4.0                 # um, finger of the output drivers
LENGTH  = 0.35
SERIES  = {"inv": 1, "nand": 2, "nand3": 3}
SIZING_PASSES = 6


# ---------------------------------------------------------------------------
# Gates
# ---------------------------------------------------------------------------

def gates(delay_stages, feedback_pairs, skew_pairs=0):
    """{gate: (kind, output, inputs)} of the generator in signal order.

    x1 and x2 are the cross-coupled NANDs; each delayed phase is the NAND of
    its x and the x delayed by an inverter chain, so only its falling edge is
    delayed. The second NAND of each phase gates F2d1 and F2d2 by q and qb
    and matches the others. Each x NAND takes the other side's delayed x,
    so that F2 starts one gate after F1d has started to fall, and F1 one
    gate after F2d1 and F2d2; pairs of inverters in the feedback add to
    the gap where it is short.
    """
    found = {"IC": ("inv", "clkb", ("clk",))}
    feedback = ("x1d", "x2d")

    # Pairs of inverters on the clk input of x2 hold F2 high for longer after
    # clk falls, and F1 starts later; its rise still waits for F1d.
    net = "clk"
    for pair in range(skew_pairs):
        for half in ("A", "B"):
            out = f"w_{pair + 1}{half.lower()}"
            found[f"W_{pair + 1}{half}"] = ("inv", out, (net,))
            net = out
    found["N1"] = ("nand", "x1", ("clkb", "k2"))
    found["N2"] = ("nand", "x2", (net, "k1"))
    for side in ("1", "2"):
        net = f"x{side}"
        for stage in range(delay_stages):
            out = f"x{side}d" if stage == delay_stages - 1 else f"x{side}_{stage + 1}"
            found[f"D{side}_{stage + 1}"] = ("inv", out, (net,))
            net = out
    found["A1"] = ("nand", "p1", ("x1", "vdd"))
    found["A1D"] = ("nand", "p1d", ("x1", "x1d"))
    found["A2"] = ("nand", "p2", ("x2", "vdd"))
    found["A2D"] = ("nand", "p2d", ("x2", "x2d"))
    found["B1"] = ("nand", "u1", ("p1", "vdd"))
    found["B1D"] = ("nand", "u1d", ("p1d", "vdd"))
    found["B2"] = ("nand", "u2", ("p2", "vdd"))
    found["B2D1"] = ("nand", "u2d1", ("p2d", "q"))
    found["B2D2"] = ("nand", "u2d2", ("p2d", "qb"))

    # output drivers: A is shared, B gives the complement, C and D the phase
    for phase in PHASES:
        true, complement = OUTPUTS[phase]
        tag = phase.upper()
        found[f"O{tag}_A"] = ("inv", f"a{phase}", (f"u{phase}",))
        found[f"O{tag}_B"] = ("inv", complement, (f"a{phase}",))
        found[f"O{tag}_C"] = ("inv", f"c{phase}", (f"a{phase}",))
        found[f"O{tag}_D"] = ("inv", true, (f"c{phase}",))

    # feedback, through pairs of inverters where the gap needs them
    for source in feedback:
        net, side = source, source[1]
        for pair in range(feedback_pairs):
            for half in ("A", "B"):
                out = f"k{side}_{pair + 1}{half.lower()}"
                found[f"E{side}_{pair + 1}{half}"] = ("inv", out, (net,))
                net = out
        found[f"K{side}"] = ("buf", f"k{side}", (net,))

    # d flip-flop: master latch open while clk is low, slave while clk is high.
    # The master's enable has an inverter of its own, whose length places the
    # window in which d must hold still around the rising edge of clk.
    found["MC"] = ("inv", "mce", ("clk",))
    for latch, data, enable, q, qb in (("M", "d", "mce", "mq", "mqb"), ("S", "mq", "clk", "q", "qb")):
        found[f"{latch}1"] = ("nand", f"{latch.lower()}1", (data, enable))
        found[f"{latch}2"] = ("nand", f"{latch.lower()}2", (f"{latch.lower()}1", enable))
        found[f"{latch}3"] = ("nand", q, (f"{latch.lower()}1", qb))
        found[f"{latch}4"] = ("nand", qb, (f"{latch.lower()}2", q))
    return resolve(found)


def resolve(found):
    """Replace each buf entry (a plain wire) by its input in the nets of the other gates."""
    wires = {output: inputs[0] for gate, (kind, output, inputs) in found.items() if kind == "buf"}
    return {gate: (kind, output, tuple(wires.get(net, net) for net in inputs))
            for gate, (kind, output, inputs) in found.items() if kind != "buf"}


def devices_of(name, kind, output, inputs):
    """{device: (model, drain, gate, source, bulk)} of one gate."""
    if kind == "inv":
        return {f"{name}_N": (NMOS, output, inputs[0], "vss", "vss"),
                f"{name}_P": (PMOS, output, inputs[0], "vdd", "vdd")}
    # series NMOS from the output down, parallel PMOS
    found, drain = {}, output
    letters = "ABC"[:len(inputs)]
    for index, (letter, net) in enumerate(zip(letters, inputs)):
        source = "vss" if index == len(inputs) - 1 else f"{name.lower()}_m{index + 1}"
        found[f"{name}_N{letter}"] = (NMOS, drain, net, source, "vss")
        drain = source
    for letter, net in zip(letters, inputs):
        found[f"{name}_P{letter}"] = (PMOS, output, net, "vdd", "vdd")
    return found


# ---------------------------------------------------------------------------
# Device terms from the tables
# ---------------------------------------------------------------------------

class Terms:
    """Drive current and capacitances per um of each device kind at one corner."""

    def __init__(self, tables, corner, length, finger):
        self.vdd = corner.vdd
        half = corner.vdd / 2
        self.drive, self.gate, self.drain = {}, {}, {}
        for model in (NMOS, PMOS):
            table = tables(model, corner.name, finger)

            def look(name, vgs, vds):
                return abs(float(table.lookup(name, L=length, VGS=vgs, VDS=vds, VSB=0.0, method=METHOD))) / table.W

            # effective switching current of an inverter (high and low drive points)
            self.drive[model] = (look("id", corner.vdd, half) + look("id", half, corner.vdd)) / 2
            self.gate[model] = look("cgg", half, half)
            self.drain[model] = look("cdd", half, half)


@functools.lru_cache(maxsize=None)
def terms_of(tables, corner, length, finger):
    """Terms of one device length and finger at one corner, looked up once a sizing run."""
    return Terms(tables, corner, length, finger)


def gate_widths(size):
    """(W_N, W_P) of one gate from its size entry."""
    return size["nf_n"] * size["finger"], size["nf_p"] * size["finger"]


class Model:
    """Stage delays and edges of the sized gates at one corner."""

    def __init__(self, tables, corner, topology, sizes, loads, generator):
        self.corner, self.topology, self.sizes = corner, topology, sizes
        wire = generator["wire_ff"] * 1e-15
        self.junction = generator["drain_ff_per_um"] * 1e-15
        route = generator["route_ff"] * 1e-15
        self.terms = {}
        for size in sizes.values():
            key = (size["l"], size["finger"])
            if key not in self.terms:
                self.terms[key] = terms_of(tables, corner, *key)
        self.load = {}
        for gate, (kind, output, inputs) in topology.items():
            self.load[output] = self.self_load(gate) + wire + loads.get(output, 0.0) + (route if output in loads else 0.0)
        for gate, (kind, output, inputs) in topology.items():
            for net in inputs:
                if net in self.load:
                    self.load[net] += self.input_cap(gate)
        for net, value in loads.items():
            if net not in self.load:
                raise FinsizerError(f"the load on {net} has no gate of the generator to drive it")

    def term(self, gate):
        size = self.sizes[gate]
        return self.terms[size["l"], size["finger"]]

    def input_cap(self, gate):
        w_n, w_p = gate_widths(self.sizes[gate])
        terms = self.term(gate)
        return w_n * terms.gate[NMOS] + w_p * terms.gate[PMOS]

    def self_load(self, gate):
        kind = self.topology[gate][0]
        w_n, w_p = gate_widths(self.sizes[gate])
        terms = self.term(gate)
        pull_ups = SERIES[kind]
        # the tables hold the intrinsic drain capacitance; the junctions are added per um
        return w_n * (terms.drain[NMOS] + self.junction) + pull_ups * w_p * (terms.drain[PMOS] + self.junction)

    def transition(self, gate, rising, start, edge_in):
        """(t50, edge) of the gate's output after an input transition at start with edge_in (s)."""
        kind, output, _ = self.topology[gate]
        w_n, w_p = gate_widths(self.sizes[gate])
        terms = self.term(gate)
        if rising:
            current = w_p * terms.drive[PMOS]
        else:
            current = w_n * terms.drive[NMOS] / SERIES[kind]
        full = self.load[output] * terms.vdd / current
        return start + full / 2 + edge_in / 6, full


# ---------------------------------------------------------------------------
# Timing of one corner
# ---------------------------------------------------------------------------

def chain(model, events, gate_names, source, rising):
    """Walk inverters from a source event; each stage inverts the sense."""
    time, edge = events[source]
    for gate in gate_names:
        rising = not rising
        time, edge = model.transition(gate, rising, time, edge)
        events[model.topology[gate][1]] = (time, edge)
    return rising


def driver(model, events, phase, rising_u):
    """The output drivers of one phase after its u node moved (rising_u True when u rises)."""
    tag = phase.upper()
    a = f"a{phase}"
    events[a] = model.transition(f"O{tag}_A", not rising_u, *events[f"u{phase}"])
    events[OUTPUTS[phase][1]] = model.transition(f"O{tag}_B", rising_u, *events[a])
    events[f"c{phase}"] = model.transition(f"O{tag}_C", rising_u, *events[a])
    events[OUTPUTS[phase][0]] = model.transition(f"O{tag}_D", not rising_u, *events[f"c{phase}"])


def half_cycle(model, delay_stages, feedback_pairs, skew_pairs, clock_edge, rising_clk):
    """Events {net: (t50, edge)} after one clk edge at t = 0. rising_clk: the edge that ends F1."""
    events = {"clk": (0.0, clock_edge)}
    if rising_clk:
        leaving, entering, x_leave, x_enter, delayed_leave = "1", "2", "x1", "x2", ("1d",)
    else:
        leaving, entering, x_leave, x_enter, delayed_leave = "2", "1", "x2", "x1", ("2d1",)
    events["clkb"] = model.transition("IC", not rising_clk, *events["clk"])

    skew = [f"W_{pair + 1}{half}" for pair in range(skew_pairs) for half in ("A", "B")]
    chain(model, events, skew, "clk", rising_clk)
    clock_x2 = model.topology[skew[-1]][1] if skew else "clk"

    # the phase that ends: x rises, its undelayed phase falls at once
    source = "clkb" if rising_clk else clock_x2
    events[x_leave] = model.transition(f"N{leaving}", True, *events[source])
    events[f"p{leaving}"] = model.transition(f"A{leaving}", False, *events[x_leave])
    events[f"u{leaving}"] = model.transition(f"B{leaving}", True, *events[f"p{leaving}"])
    driver(model, events, leaving, True)

    # its delayed phase falls after the chain
    chain(model, events, [f"D{leaving}_{k + 1}" for k in range(delay_stages)], x_leave, True)
    events[f"p{leaving}d"] = model.transition(f"A{leaving}D", False, *events[f"{x_leave}d"])
    for phase in delayed_leave:
        gate = {"1d": "B1D", "2d1": "B2D1"}[phase]
        events[f"u{phase}"] = model.transition(gate, True, *events[f"p{leaving}d"])
        driver(model, events, phase, True)

    # feedback: the delayed x has risen, the other x falls
    source = f"{x_leave}d"
    names = [f"E{leaving}_{pair + 1}{half}" for pair in range(feedback_pairs) for half in ("A", "B")]
    chain(model, events, names, source, True)
    last = model.topology[names[-1]][1] if names else source
    events[x_enter] = model.transition(f"N{entering}", False, *events[last])

    # the next phase and its delayed copies rise together
    events[f"p{entering}"] = model.transition(f"A{entering}", True, *events[x_enter])
    events[f"p{entering}d"] = model.transition(f"A{entering}D", True, *events[x_enter])
    events[f"u{entering}"] = model.transition(f"B{entering}", False, *events[f"p{entering}"])
    driver(model, events, entering, False)
    delayed = ("1d",) if entering == "1" else ("2d1",)
    for phase in delayed:
        gate = {"1d": "B1D", "2d1": "B2D1"}[phase]
        events[f"u{phase}"] = model.transition(gate, False, *events[f"p{entering}d"])
        driver(model, events, phase, False)
    return events


def flip_flop(model, clock_edge):
    """Time of q after the rising clk edge: the slave's first NAND, then its output pair."""
    time, edge = model.transition("S1", False, 0.0, clock_edge)
    time, edge = model.transition("S3", True, time, edge)
    return model.transition("S4", False, time, edge)[0]


def capture_window(model, clock_edge):
    """(close, settle) of the master latch: when its enable falls after the rising clk edge, and how long a
    change of d takes to pass its first NAND and settle the cross-coupled pair."""
    close = model.transition("MC", False, 0.0, clock_edge)[0]
    time, edge = model.transition("M1", False, 0.0, clock_edge)
    time, edge = model.transition("M3", True, time, edge)
    settle = model.transition("M4", False, time, edge)[0]
    return close, settle


def corner_figures(model, period, delay_stages, feedback_pairs, skew_pairs, clock_edge):
    """Predicted figures of one corner (ns), with the DAC bit d = 1.

    T_settle and the tracking time follow equation 14, Ts/2 - t_nol - t_r -
    t_f, read on the edges as the bench reads them: from the end of the later
    rise of the phase and its delayed copy to the start of the phase's fall,
    less that fall. A phase held longer than half a period counts as such.
    """
    rise = half_cycle(model, delay_stages, feedback_pairs, skew_pairs, clock_edge, True)
    fall = half_cycle(model, delay_stages, feedback_pairs, skew_pairs, clock_edge, False)
    half = period / 2

    def start(event):
        return event[0] - event[1] / 2

    def end(event):
        return event[0] + event[1] / 2

    f1_fall, f1d_fall, f2_rise, f2d_rise = rise["f1"], rise["f1d"], rise["f2"], rise["f2d1"]
    f2_fall, f2d_fall = fall["f2"], fall["f2d1"]
    f1_rise = fall["f1"]
    gap_1 = min(start(f2d_rise) - end(f1d_fall), start(rise["f2d1b"]) - end(rise["f1db"]))
    gap_2 = min(start(f1_rise) - end(f2d_fall), start(fall["f1b"]) - end(fall["f2d1b"]))
    t_nol = f2_rise[0] - f1_fall[0]
    edges = [event[1] for events in (rise, fall) for phase in PHASES if phase != "2d2"
             for event in (events[OUTPUTS[phase][0]], events[OUTPUTS[phase][1]])]
    figures = {
        "delay_ns": f1d_fall[0] - f1_fall[0],
        "delay_f2_ns": f2d_fall[0] - f2_fall[0],
        "edge_ns": max(edges),
        "t_nol_ns": t_nol,
        "gap_f1d_f2d_ns": gap_1,
        "gap_f2d_f1_ns": gap_2,
        "gap_ns": min(gap_1, gap_2),
        "t_settle_ns": start((half + f2_fall[0], f2_fall[1])) - max(end(f2_rise), end(f2d_rise)) - f2_fall[1],
        "t_track_ns": start((period + f1_fall[0], f1_fall[1])) - max(end((half + f1_rise[0], f1_rise[1])),
                                                                      end((half + fall["f1d"][0], fall["f1d"][1])))
                      - f1_fall[1],
        "f1_fall_ns": f1_fall[0], "f2_rise_ns": f2_rise[0],
        "f2_fall_ns": half + f2_fall[0], "f1_rise_ns": half + f1_rise[0],
        "q_ns": flip_flop(model, clock_edge),
    }
    close, settle = capture_window(model, clock_edge)
    figures["capture_close_ns"], figures["capture_settle_ns"] = close, settle
    return {key: round(value * 1e9, 4) for key, value in figures.items()}


def supply_current(model, period):
    """Mean supply current (A): every net but one of the two DAC phases is charged once a period."""
    idle = {"f2d2", "f2d2b", "u2d2", "a2d2", "c2d2", "qb", "q", "mq", "mqb", "m1", "m2", "s1", "s2"}
    # the flip-flop's clock nets toggle every period, its data nets with d
    charge = sum(load for net, load in model.load.items() if net not in idle) * model.corner.vdd
    return charge / period


# ---------------------------------------------------------------------------
# Sizes
# ---------------------------------------------------------------------------

def sized(kind, width, ratio, length=LENGTH):
    """A gate of inverter-equivalent NMOS width: a NAND doubles its series NMOS, the PMOS follows the
    drive ratio; whole driver fingers above one driver finger, logic fingers below, one at least."""
    width_n = max(width, LOGIC) * SERIES[kind]
    finger = DRIVER if width_n > DRIVER else LOGIC
    nf_n = max(1, math.ceil(width_n / finger - 1e-9))
    nf_p = max(1, math.ceil(ratio * nf_n / SERIES[kind] - 1e-9))
    return {"nf_n": nf_n, "nf_p": nf_p, "finger": finger, "l": length}


def equivalent(size, kind):
    """Inverter-equivalent NMOS width of a sized gate (um)."""
    return size["nf_n"] * size["finger"] / SERIES[kind]


def switch_loads(tables, corner, cells):
    """Gate capacitance (F) that the branch and the CMFB put on each phase net, at half the supply."""
    half = corner.vdd / 2
    loads = {}

    def add(net, device, count):
        # the 1 um bulk switches are not tabulated; the nearest finger width stands in per um
        finger = device.get("finger") or (device["w"] / device["nf"])
        finger = min(FINGER_WIDTHS, key=lambda listed: abs(listed - finger))
        table = tables(device["model"], corner.name, finger)
        cgg = float(table.lookup("cgg", L=device["l"], VGS=half, VDS=0.0, VSB=0.0, method=METHOD))
        loads[net] = loads.get(net, 0.0) + cgg * device["w"] / table.W * count

    branch = cells["sampling_branch"]
    for device in branch["devices"].values():
        if "g" in device:
            add(device["g"], device, device["count"])
    for instance, gate_cell in branch["instances"].items():
        nets = INSTANCE_NETS[instance.upper()]
        for device in cells[gate_cell]["devices"].values():
            if device["g"] in nets:
                add(nets[device["g"]], device, 1)
    for device in cells.get("sc_cmfb", {}).get("devices", {}).values():
        if "g" in device:
            add(device["g"], device, device["count"])
    return loads


# tgate instances of the branch: the gate's en and enb nets
INSTANCE_NETS = {
    "XIN_P": {"en": "f1d", "enb": "f1db"}, "XIN_N": {"en": "f1d", "enb": "f1db"},
    "XR1_P": {"en": "f2d1", "enb": "f2d1b"}, "XR1_N": {"en": "f2d1", "enb": "f2d1b"},
    "XR2_P": {"en": "f2d2", "enb": "f2d2b"}, "XR2_N": {"en": "f2d2", "enb": "f2d2b"},
}


def size_gates(tables, reference, topology, sizes, loads, design, ratio):
    """Every gate for its load: the output drivers for the edge target, the delay chains as drawn at their
    smallest, the others at the fanout. The loads change with the sizes, so the pass is repeated."""
    generator = design["clock_generator"]
    edge = design["clock"]["edge_ns"] * 1e-9
    fanout = generator["fanout"]
    flop = {name for latch in ("M", "S") for name in (f"{latch}{k}" for k in range(1, 5))} | {"MC"}
    finals = {f"O{phase.upper()}_{stage}" for phase in PHASES for stage in ("B", "D")}
    for _ in range(SIZING_PASSES):
        model = Model(tables, reference, topology, sizes, loads, generator)
        for gate, (kind, output, _) in topology.items():
            terms = model.term(gate)
            unit = terms.gate[NMOS] + ratio * terms.gate[PMOS]
            if gate in finals:
                own = model.self_load(gate) / max(equivalent(sizes[gate], kind), 1e-9)
                width = (model.load[output] - model.self_load(gate)) * reference.vdd / \
                    (edge * terms.drive[NMOS] - own * reference.vdd)
                if width <= 0:
                    raise SizingFailure(f"no driver of {output} reaches the edge of {edge * 1e9:g} ns", best=None)
            else:
                width = model.load[output] / ((generator["flop_fanout"] if gate in flop else fanout) * unit)
            sizes[gate] = sized(kind, width, ratio, sizes[gate]["l"])
    return sizes


def drive_ratio(tables, corner):
    """PMOS to NMOS width for equal switching current, at the driver finger."""
    terms = terms_of(tables, corner, LENGTH, DRIVER)
    return terms.drive[NMOS] / terms.drive[PMOS]


def least_pairs(build, timing, delay_stages, drawn, wanted, generator):
    """The least feedback pairs above the drawn ones that give every corner its gap, or None."""
    for pairs in range(drawn + 1, generator["feedback_pairs_max"] + 1):
        for delay_length in generator["delay_lengths_um"]:
            topology, sizes = build(delay_stages, pairs, delay_length, generator["cross_lengths_um"][0])
            figures = timing(topology, sizes, delay_stages, pairs)
            if min(entry["gap_ns"] for entry in figures.values()) >= wanted:
                return pairs
    return None


def figures_key(trial, reference):
    """Rank of a fitting trial: the longest settling time at the slowest corner first."""
    return -min(figures["t_settle_ns"] for figures in trial["figures"].values())


def size_generator(tables, design, corners, cells, delay_stages=None, feedback_pairs=None):
    """Sizes, topology and the predicted timing of every corner."""
    generator, clock = design["clock_generator"], design["clock"]
    period = 1e-6 / clock["frequency_mhz"]
    clock_edge = generator["clk_edge_ns"] * 1e-9
    reference = corners[0]
    ratio = drive_ratio(tables, reference)
    loads = {corner.name: switch_loads(tables, corner, cells) for corner in corners}
    drawn = (generator["delay_stages"], generator["feedback_pairs"])
    delay_stages = drawn[0] if delay_stages is None else delay_stages
    feedback_pairs = drawn[1] if feedback_pairs is None else feedback_pairs

    skew_pairs = generator["skew_pairs"]

    def build(stages, pairs, delay_length, cross_length, capture_length=LENGTH):
        topology = gates(stages, pairs, skew_pairs)
        sizes = {gate: sized(kind, LOGIC, ratio) for gate, (kind, _, _) in topology.items()}
        for gate in topology:
            if gate.startswith("D") and "_" in gate:
                sizes[gate] = sized("inv", LOGIC, ratio, delay_length)
        for gate in ("N1", "N2"):
            sizes[gate] = sized("nand", LOGIC, ratio, cross_length)
        sizes["MC"] = sized("inv", LOGIC, ratio, capture_length)
        size_gates(tables, reference, topology, sizes, loads[reference.name], design, ratio)
        return topology, sizes

    def timing(topology, sizes, stages, pairs):
        figures = {}
        for corner in corners:
            model = Model(tables, corner, topology, sizes, loads[corner.name], generator)
            figures[corner.name] = corner_figures(model, period, stages, pairs, skew_pairs, clock_edge)
            figures[corner.name]["idd_ua"] = round(supply_current(model, period) * 1e6, 2)
        return figures

    # The cross-coupled NANDs are lengthened until every corner has its gap;
    # the delay chains keep the shortest length that reaches the delay.
    wanted = clock["gap_ns"] * generator["gap_margin"]
    trials = []
    for delay_length in generator["delay_lengths_um"]:
        for cross_length in generator["cross_lengths_um"]:
            topology, sizes = build(delay_stages, feedback_pairs, delay_length, cross_length)
            figures = timing(topology, sizes, delay_stages, feedback_pairs)
            gap = min(figures[name]["gap_ns"] for name in figures)
            trials.append({"delay_length": delay_length, "cross_length": cross_length, "gap": gap,
                           "delay": figures[reference.name]["delay_ns"], "topology": topology, "sizes": sizes,
                           "figures": figures})
            if gap >= wanted:
                break
    for trial in trials:
        trial["delay"] = min(trial["delay"], trial["figures"][reference.name]["delay_f2_ns"])
    fitting = [trial for trial in trials if trial["gap"] >= wanted and trial["delay"] >= clock["delay_ns"]]
    if not fitting:
        best = max(trials, key=lambda trial: trial["gap"])
        short = []
        if best["gap"] < wanted:
            short.append(f"a gap of {best['gap']:.3f} ns at best against {wanted:.3f} ns")
        if best["delay"] < clock["delay_ns"]:
            short.append(f"a delay of {best['delay']:.3f} ns against {clock['delay_ns']:g} ns")
        if not short:
            short.append("no trial with both the gap and the delay")
        needed = least_pairs(build, timing, delay_stages, feedback_pairs, wanted, generator)
        raise SizingFailure(f"the clock generator reaches {' and '.join(short)}"
                            + (f"; {needed} feedback pairs would give the gap, and "
                               f"[clock_generator] feedback_pairs draws {feedback_pairs}" if needed else ""),
                            best=None)
    chosen = min(fitting, key=lambda trial: figures_key(trial, reference))
    delay_length, cross_length = chosen["delay_length"], chosen["cross_length"]

    # the master's enable: the length that leaves d the most slack on both sides of the edge
    margin = generator["capture_margin_ns"]
    captures = []
    for capture_length in generator["capture_lengths_um"]:
        topology, sizes = build(delay_stages, feedback_pairs, delay_length, cross_length, capture_length)
        figures = timing(topology, sizes, delay_stages, feedback_pairs)
        slack = min(min(margin + entry["capture_close_ns"] - entry["capture_settle_ns"],
                        margin - entry["capture_close_ns"]) for entry in figures.values())
        captures.append((slack, capture_length, topology, sizes, figures))
    slack, capture_length, topology, sizes, figures = max(captures, key=lambda entry: entry[0])
    for entry in figures.values():
        entry["capture_slack_ns"] = round(min(margin + entry["capture_close_ns"] - entry["capture_settle_ns"],
                                              margin - entry["capture_close_ns"]), 4)

    return {"topology": topology, "sizes": sizes, "figures": figures, "delay_length_um": delay_length,
            "cross_length_um": cross_length, "capture_length_um": capture_length, "trials": [{key: trial[key] for key in ("delay_length", "cross_length",
                                                                                  "gap", "delay")}
                                                      for trial in trials],
            "ratio": ratio, "delay_stages": delay_stages, "feedback_pairs": feedback_pairs,
            "loads_ff": {name: {net: round(value * 1e15, 2) for net, value in sorted(entry.items())}
                         for name, entry in loads.items()},
            "period_ns": period * 1e9, "reference": reference.name}


# ---------------------------------------------------------------------------
# Cell
# ---------------------------------------------------------------------------

def generator_cell(found):
    values, devices = {}, {}
    for gate, (kind, output, inputs) in found["topology"].items():
        size = found["sizes"][gate]
        for name, (model, drain, gate_net, source, bulk) in devices_of(gate, kind, output, inputs).items():
            nf = size["nf_n"] if model == NMOS else size["nf_p"]
            width = round(nf * size["finger"], 6)
            key = name.lower()
            values.update({f"w_{key}": width, f"l_{key}": size["l"], f"nf_{key}": nf})
            devices[name] = {"model": model, "w": width, "l": size["l"], "nf": nf, "finger": size["finger"],
                             "count": 1, "d": drain, "g": gate_net, "s": source, "b": bulk}
    gate_list = {gate: {"kind": kind, "output": output, "inputs": list(inputs)}
                 for gate, (kind, output, inputs) in found["topology"].items()}
    return {"ports": list(PORTS), "values": values, "devices": devices, "gates": gate_list,
            "delay_stages": found["delay_stages"], "feedback_pairs": found["feedback_pairs"],
            "delay_length_um": found["delay_length_um"], "cross_length_um": found["cross_length_um"],
            "capture_length_um": found["capture_length_um"],
            "trials": found["trials"], "drive_ratio": round(found["ratio"], 4),
            "loads_ff": found["loads_ff"], "predicted": found["figures"]}


def clock_timing(found, design):
    """The clock section of the sizing result: the generator's predicted timing at every corner."""
    corners = {}
    for name, figures in found["figures"].items():
        corners[name] = dict(figures)
    generator = design["clock_generator"]
    bench = {key: generator[key] for key in ("clk_edge_ns", "route_ff", "capture_margin_ns")}
    return {"period_ns": found["period_ns"], "reference": found["reference"], "bench": bench,
            "source": "clock_generator, predicted from the tables and the loads",
            "gap_min_ns": design["clock"]["gap_ns"], "corners": corners}
