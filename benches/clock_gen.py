#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# clock_gen.py   Runner of the clock generator's bench at one corner
# ---------------------------------------------------------------------------

import argparse
import fcntl
import hashlib
import json
import os
import re
import sys
from pathlib import Path

BENCHES = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCHES))

from runner import BenchError, included, load_sizing, number, printed, run_folder, simulate, supply  # noqa: E402

from finsizer import waveforms  # noqa: E402
from finsizer.errors import FinsizerError  # noqa: E402

SIZING      = Path("build/sizing/first_integrator.json")
LOADS       = (Path("build/spice/sampling_branch.spice"), Path("build/spice/tgate_in.spice"),
               Path("build/spice/tgate_ref.spice"), Path("build/spice/sc_cmfb.spice"))
DECK        = BENCHES / "clock_gen.sp"
ENVIRONMENT = ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
PHASES      = ("f1", "f1b", "f1d", "f1db", "f2", "f2b", "f2d1", "f2d1b", "f2d2", "f2d2b")
SIGNALS     = ("clk", "d", *PHASES)
WAVES       = "phases.txt"
STEPS       = 400          # time steps in one period

# The short form, which the sign-off runs, takes 100 steps a period. On the
# extracted generator at tt its gaps, delays, edges and T_settle stayed within
# 0.9 ps of the full form's 400, in three quarters of the time.
FORMS       = {"full": STEPS, "short": 100}

# The bit of each period: equal neighbours make d change just before the
# capturing edge as well as just after it.
BITS        = (1, 1, 0, 0, 1)


# ---------------------------------------------------------------------------
# Sizing result
# ---------------------------------------------------------------------------

def read_sizing(path, corner):
    """Bench settings and the predicted timing of the corner."""
    path = Path(path)
    data = load_sizing(path)
    clock = data.get("clock")
    bench = clock.get("bench") if isinstance(clock, dict) else None
    corners = clock.get("corners") if isinstance(clock, dict) else None
    if not isinstance(bench, dict) or not isinstance(corners, dict):
        raise BenchError(f"{path}: no clock.bench and clock.corners in the sizing result")
    if corner not in corners:
        raise BenchError(f"{path}: clock.corners has no corner {corner!r}")
    return {"period": number(clock, "period_ns", "clock", path) * 1e-9,
            "clk_edge": number(bench, "clk_edge_ns", "clock.bench", path) * 1e-9,
            "route": number(bench, "route_ff", "clock.bench", path) * 1e-15,
            "margin": number(bench, "capture_margin_ns", "clock.bench", path) * 1e-9,
            "predicted": corners[corner]}


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def rises(settings, count):
    """50 % times of the rising clk edges: the first half period low, then one a period."""
    return [settings["period"] / 2 + settings["clk_edge"] / 2 + k * settings["period"] for k in range(count)]


def d_source(settings, bits):
    """PWL of d: the bit of each period from a margin before its capturing edge to a margin after it, and
    the other level in between."""
    edge, margin = settings["clk_edge"], settings["margin"]
    if margin <= edge / 2:
        raise BenchError(f"a capture margin of {margin * 1e9:g} ns is not longer than half the edge of d "
                         f"({edge * 1e9:g} ns)")
    points, level = [(0.0, 1 - bits[0])], 1 - bits[0]
    for moment, bit in zip(rises(settings, len(bits)), bits):
        for when, value in ((moment - margin, bit), (moment + margin, 1 - bit)):
            if value != level:
                points += [(when - edge / 2, level), (when + edge / 2, value)]
                level = value
    text = " ".join(f"{time:.6e} {{{value} * vdd}}" for time, value in points)
    return f"Vd d 0 pwl({text})"


def control(path):
    return [".control",
            "run",
            f"wrdata {path} " + " ".join(f"v({name})" for name in SIGNALS),
            "meas tran idd_a avg i(vddg) from = {period} to = tstop_m",
            "let idd_ua = -1e6 * idd_a",
            "print idd_ua",
            ".endc",
            ".end"]


def compose(header, netlist, loads, settings, bits, steps=STEPS):
    lines = DECK.read_text().splitlines()
    periods = len(bits) + 1
    values = {"period": settings["period"], "clk_edge": settings["clk_edge"], "route": settings["route"],
              "tstop": periods * settings["period"], "tstep": settings["period"] / steps}
    params = [f".param {name} = {value!r}" for name, value in values.items()]
    params.append(f".csparam tstop_m = {values['tstop']!r}")
    body = [line.replace("{period}", repr(settings["period"])) for line in control(WAVES)]
    return "\n".join([lines[0], *included([header, netlist, *loads]), *params, d_source(settings, bits),
                      *lines[1:], *body]) + "\n"


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def measure(waves, vdd, settings, bits):
    """Figures of the run: gaps, order, phase, capture, settling time, delays and edges."""
    found = {}
    for name in SIGNALS:
        time, values = waves[name]
        found[name] = waveforms.edges(time, values, vdd, name)
    clock = found["clk"]
    clock_rises = [edge for edge in clock if edge.rising]
    clock_falls = [edge for edge in clock if not edge.rising]
    if len(clock_rises) < len(bits) or len(clock_falls) < len(bits):
        raise FinsizerError(f"clk: {len(clock_rises)} rises and {len(clock_falls)} falls, "
                            f"{len(bits)} of each needed")

    after = waveforms.edge_after
    figures = {"gap_f1d_f2d_ns": [], "gap_f2d_f1_ns": [], "gap_f1d_f2_ns": [], "t_settle_ns": [],
               "delay_ns": [], "delay_f2_ns": [], "skew_f1_ns": [], "skew_f2_ns": []}
    order = phase = capture = 1
    for k, bit in enumerate(bits):
        rise, fall = clock_rises[k], clock_falls[k]
        following = clock_rises[k + 1].middle if k + 1 < len(clock_rises) else rise.middle + settings["period"]
        on, off = ("f2d1", "f2d2") if bit else ("f2d2", "f2d1")
        e = {}
        for name, rising in (("f1", False), ("f1b", True), ("f1d", False), ("f1db", True), ("f2", True),
                             ("f2b", False)):
            e[name, "R"] = after(found[name], rise.middle, rising, name, following)
        for name, rising in (("f2", False), ("f2b", True), ("f1", True), ("f1b", False), ("f1d", True),
                             ("f1db", False)):
            e[name, "F"] = after(found[name], fall.middle, rising, name, following + settings["period"] / 2)

        # F1 high while clk is low, F2 after the rising edge once F1 has fallen
        phase &= int(e["f1", "R"].middle < fall.middle and e["f2", "R"].middle < fall.middle
                     and waveforms.in_order(e["f1", "R"], e["f2", "R"]) and e["f1", "F"].middle < following)

        # the DAC phase of the captured bit pulses in this F2, the other one stays low, complements alike
        time, values = waves[off]
        capture &= waveforms.stays(time, values, rise.middle, following, vdd, False)
        time, values = waves[off + "b"]
        capture &= waveforms.stays(time, values, rise.middle, following, vdd, True)
        try:
            e[on, "R"] = after(found[on], rise.middle, True, on, fall.middle)
            e[on + "b", "R"] = after(found[on + "b"], rise.middle, False, on + "b", fall.middle)
            e[on, "F"] = after(found[on], fall.middle, False, on, following)
            e[on + "b", "F"] = after(found[on + "b"], fall.middle, True, on + "b", following)
        except FinsizerError:
            capture = 0
            continue
        time, values = waves[on]
        capture &= waveforms.stays(time, values, e[on, "R"].end, e[on, "F"].start, vdd, True)
        time, values = waves[on + "b"]
        capture &= waveforms.stays(time, values, e[on + "b", "R"].end, e[on + "b", "F"].start, vdd, False)

        # each delayed phase starts to open only after its undelayed one has opened
        order &= waveforms.in_order(e["f1", "R"], e["f1d", "R"]) & waveforms.in_order(e["f1b", "R"], e["f1db", "R"])
        order &= waveforms.in_order(e["f2", "F"], e[on, "F"]) & waveforms.in_order(e["f2b", "F"], e[on + "b", "F"])

        figures["gap_f1d_f2d_ns"].append(min(waveforms.gap(e["f1d", "R"], e[on, "R"]),
                                             waveforms.gap(e["f1db", "R"], e[on + "b", "R"])))
        figures["gap_f2d_f1_ns"].append(min(waveforms.gap(e[on, "F"], e["f1", "F"]),
                                            waveforms.gap(e[on + "b", "F"], e["f1b", "F"])))
        figures["gap_f1d_f2_ns"].append(min(waveforms.gap(e["f1d", "R"], e["f2", "R"]),
                                            waveforms.gap(e["f1db", "R"], e["f2b", "R"])))
        figures["t_settle_ns"].append(waveforms.settle_time([e["f2", "R"].end, e[on, "R"].end], e["f2", "F"]))
        figures["delay_ns"].append(e["f1d", "R"].middle - e["f1", "R"].middle)
        figures["delay_f2_ns"].append(e[on, "F"].middle - e["f2", "F"].middle)
        figures["skew_f1_ns"].append(abs(e["f1d", "F"].middle - e["f1", "F"].middle))
        figures["skew_f2_ns"].append(abs(e[on, "R"].middle - e["f2", "R"].middle))

    if not figures["t_settle_ns"]:
        raise FinsizerError("no period in which a DAC phase pulsed, so no timing can be read")
    result = {name: min(values) * 1e9 for name, values in figures.items() if not name.startswith("skew")}
    result.update({name: max(values) * 1e9 for name, values in figures.items() if name.startswith("skew")})
    result["delay_max_ns"] = max(figures["delay_ns"]) * 1e9
    result["gap_min_ns"] = min(result["gap_f1d_f2d_ns"], result["gap_f2d_f1_ns"])
    result["edge_max_ns"] = max(edge.ramp for name in PHASES for edge in found[name]) * 1e9
    result.update({"order": order, "phase": phase, "capture": capture})
    return result


def figure_lines(result, predicted):
    lines = [f"{name} = {value:.6g}" for name, value in result.items()]
    settle = predicted.get("t_settle_ns")
    if isinstance(settle, (int, float)) and settle > 0:
        lines.append(f"t_settle_predicted_ns = {settle:.6g}")
        lines.append(f"t_settle_error_pct = {100 * (result['t_settle_ns'] - settle) / settle:.4f}")
    return lines


# ---------------------------------------------------------------------------
# Phase timing for the benches of the branch
# ---------------------------------------------------------------------------

GENERATOR   = Path("build/spice/clock_generator.spice")
PHASE_STORE = Path("build/clock_phases")
TIMING_BITS = (1, 0, 1, 0)
HIGH_FIRST  = ("f1", "f1d", "f2b", "f2d1b", "f2d2b")     # high when a period starts with F1's fall


def phase_timing(waves, vdd, settings, bits=TIMING_BITS):
    """{net: (start, first ramp, flat, second ramp)} of one period of each phase (s), from a run with the
    bits given: the third period (d = 1) for every net but F2d2 and its complement, the fourth (d = 0)
    for those. Each start is taken from the earliest edge of its period, so none is negative."""
    found = {name: waveforms.edges(*waves[name], vdd, name) for name in PHASES + ("clk",)}
    rises = [edge for edge in found["clk"] if edge.rising]
    if len(rises) < len(bits):
        raise FinsizerError(f"clk: {len(rises)} rises, {len(bits)} needed")
    chosen = {2: [name for name in PHASES if not name.startswith("f2d2")],
              3: [name for name in PHASES if not name.startswith("f2d1")]}
    timing = {}
    for k, names in chosen.items():
        if bits[k] != (1 if k == 2 else 0):
            raise FinsizerError(f"the timing run needs d = 1 in period 3 and d = 0 in period 4, not {bits}")
        pairs = {}
        for name in names:
            first = waveforms.edge_after(found[name], rises[k].middle, name not in HIGH_FIRST, name,
                                         rises[k].middle + settings["period"])
            second = waveforms.edge_after(found[name], first.middle, name in HIGH_FIRST, name,
                                          rises[k].middle + settings["period"])
            pairs[name] = (first, second)
        reference = min(first.start for first, _ in pairs.values())
        for name, (first, second) in pairs.items():
            flat = second.start - first.end
            if flat <= 0:
                raise FinsizerError(f"{name}: no flat part between its edges at {first.middle * 1e9:.4f} and "
                                    f"{second.middle * 1e9:.4f} ns")
            timing[name] = (first.start - reference, first.ramp, flat, second.ramp)
    return timing


def clock_sources(timing, period, dac, bit=None):
    """Pulse sources of the ten phases. dac 'held' gives F2d1 an amplitude of d and F2d2 of 1 - d in every
    period, or with a bit of 1 or 0 pulses that bit's phase and holds the other one off; 'alternating' pulses
    F2d1 in even periods and F2d2 in odd ones."""
    if bit not in (None, 0, 1) or (bit is not None and dac != "held"):
        raise BenchError(f"no DAC pattern {dac!r} with bit {bit!r}")
    lines = []
    for name in PHASES:
        start, rise, flat, fall = timing[name]
        low, high = ("{vdd}", "0") if name in HIGH_FIRST else ("0", "{vdd}")
        repeat = period
        if name.startswith("f2d"):
            if dac == "held" and bit is not None:
                if name.startswith("f2d2" if bit else "f2d1"):
                    lines.append(f"V{name} {name} 0 {low}")
                    continue
            elif dac == "held":
                amplitude = "d" if name.startswith("f2d1") else "(1 - d)"
                low, high = (("{vdd}", f"{{vdd - {amplitude} * vdd}}") if name in HIGH_FIRST
                             else ("0", f"{{{amplitude} * vdd}}"))
            elif dac == "alternating":
                repeat = 2 * period
                start += period if name.startswith("f2d2") else 0.0
            else:
                raise BenchError(f"no DAC pattern {dac!r}")
        lines.append(f"V{name} {name} 0 pulse({low} {high} {start!r} {rise!r} {fall!r} {flat!r} {repeat!r})")
    return lines


def deck_key(deck):
    """A digest of a deck and of every file that it includes."""
    digest = hashlib.sha256(deck.encode())
    for path in re.findall(r'(?m)^\.include "([^"]+)"', deck):
        digest.update(Path(path).read_bytes())
    return digest.hexdigest()


def simulated_timing(folder, header, corner, loads=LOADS, sizing=SIZING, generator=GENERATOR, store=PHASE_STORE):
    """Phase timing of the generator's schematic at the corner and sample, from a short run in its own folder.

    The sampling-branch benches of one corner and sample run the same deck, so
    the first run's timing is kept in store under the digest of the deck and
    its netlists, and the others read it; a lock makes a second bench wait for
    the first rather than run the deck again."""
    folder = Path(folder) / "clock_gen"
    folder.mkdir(exist_ok=True)
    settings = read_sizing(sizing, corner)
    deck = compose(header, generator, loads, settings, TIMING_BITS)
    store = Path(store)
    store.mkdir(parents=True, exist_ok=True)
    kept = store / f"{deck_key(deck)}.json"
    with open(kept.with_suffix(".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if kept.is_file():
            try:
                data = json.loads(kept.read_text())
                timing = {name: tuple(float(value) for value in data["timing"][name]) for name in PHASES}
                period = float(data["period"])
            except (ValueError, KeyError, TypeError) as error:
                raise BenchError(f"{kept}: not a kept phase timing ({error!r}); delete it to run the deck again") from None
            (folder / "reused.txt").write_text(f"timing read from {kept}, written by the run in {data['folder']}\n")
            return timing, period
        simulate(folder, "clock_gen", deck)
        try:
            waves = waveforms.read_wrdata(folder / WAVES, [f"v({name})" for name in SIGNALS])
            waves = {name: waves[f"v({name})"] for name in SIGNALS}
            timing = phase_timing(waves, supply(header), settings)
        except FinsizerError as error:
            raise BenchError(str(error)) from None
        partial = kept.with_suffix(".part")
        partial.write_text(json.dumps({"folder": str(folder), "timing": timing, "period": settings["period"]}))
        partial.replace(kept)
        return timing, settings["period"]


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def run(folder, header, netlist, corner, loads=LOADS, sizing=SIZING, bits=BITS, form="full"):
    settings = read_sizing(sizing, corner)
    text = simulate(folder, "clock_gen", compose(header, netlist, loads, settings, bits, FORMS[form]))
    current = [value for _, _, value in printed(text, folder / "clock_gen.log", {"idd_ua"})]
    if len(current) != 1:
        raise BenchError(f"{folder / 'clock_gen.log'}: {len(current)} lines 'idd_ua = number', not one")
    try:
        waves = waveforms.read_wrdata(folder / WAVES, [f"v({name})" for name in SIGNALS])
        waves = {name: waves[f"v({name})"] for name in SIGNALS}
        result = measure(waves, supply(header), settings, bits)
    except FinsizerError as error:
        raise BenchError(str(error)) from None
    result["idd_ua"] = current[0]
    return figure_lines(result, settings["predicted"])


def main(arguments):
    parser = argparse.ArgumentParser(prog="clock_gen.py", description="The clock generator's bench.")
    parser.add_argument("--form", choices=sorted(FORMS), default="full",
                        help="time steps a period: the full form 400, the short form that the sign-off runs 100")
    options = parser.parse_args(arguments)
    try:
        folder = run_folder(ENVIRONMENT)
        lines = run(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_CORNER"],
                    form=options.form)
        print("\n".join(lines))
        return 0
    except BenchError as error:
        print(f"clock_gen: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
