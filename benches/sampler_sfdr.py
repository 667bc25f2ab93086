#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# sampler_sfdr.py   Runner of the sampling-branch benches at one corner
# ---------------------------------------------------------------------------

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy

BENCHES = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCHES))

import clock_gen  # noqa: E402
import sampler_fft  # noqa: E402
from runner import (BenchError, expect, load_sizing, number, printed, run_folder, simulate,  # noqa: E402
                    simulate_all, whole)

SIZING          = Path("build/sizing/first_integrator.json")
DECKS           = {"sfdr": BENCHES / "sampler_sfdr.sp", "ref": BENCHES / "sampler_ref.sp"}
ENVIRONMENT     = ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
BITS            = (1, 0)
CS_AGREEMENT    = 1e-9
CHARGES         = "charges.txt"

# Both forms integrate by the trapezoidal rule, which keeps the charge of each
# step. The full form, with steps no longer than the shortest edge, keeps the
# numerical floor of the linear stand-in branch below -130 dB; chgtol = 1e-18
# and abstol = 1e-14 moved the spurs of the extracted branch by 0.2 dB at
# ss_cold and 1.2 dB at tt (near 97 dB) and took twice as long. The short
# form, which the sign-off runs, read the SFDR of the extracted branch at
# ss_cold within 0.05 dB of the full form in a little over half the time. Its
# floor lies near 85 dB to 90 dB, so figures above that read low.
FORMS   = {"full": {"reltol": 3e-4, "edges": 1}, "short": {"reltol": 1e-3, "edges": 16}}
OPTIONS = ".options klu reltol={reltol:g} abstol=1e-13 vntol=1e-7 chgtol=1e-15 method=trap"

WELL     = re.compile(r"^well (\w+) (pw|nw) (a|b) (\S+)\s*$")
JUNCTION = re.compile(r"^junction (\w+) (\w+) (drain|source) (\S+)\s*$")

# the branch as drawn: gates with their devices, and the top-plate switches
GATES         = {"xin_p": "tgate_in", "xr1_p": "tgate_ref", "xr2_p": "tgate_ref",
                 "xin_n": "tgate_in", "xr1_n": "tgate_ref", "xr2_n": "tgate_ref"}
GATE_DEVICES  = {"xmn": "nfet", "xmnb": "nfet", "xmnr": "nfet", "xmp": "pfet", "xmpb": "pfet", "xmpr": "pfet"}
SWITCHES      = {"xf1n_p": "nfet", "xf2n_p": "nfet", "xf1n_n": "nfet", "xf2n_n": "nfet",
                 "xf1p_p": "pfet", "xf2p_p": "pfet", "xf1p_n": "pfet", "xf2p_n": "pfet"}
WELLS         = len(GATES) * 4
JUNCTIONS     = (len(GATES) * len(GATE_DEVICES) + len(SWITCHES)) * 2


# ---------------------------------------------------------------------------
# Sizing result
# ---------------------------------------------------------------------------

def read_sizing(path, corner, tone=True):
    """Deck parameters in SI units: the clock period, Cs units and, for sfdr, the tone. The phases come
    from a run of the clock generator at the corner (clock_gen.simulated_timing)."""
    path = Path(path)
    data = load_sizing(path)

    clock = data.get("clock")
    corners = clock.get("corners") if isinstance(clock, dict) else None
    if not isinstance(corners, dict):
        raise BenchError(f"{path}: no clock corners in the sizing result")
    if corner not in corners:
        raise BenchError(f"{path}: clock.corners has no corner {corner!r} (it has {', '.join(corners) or 'none'})")
    period = number(clock, "period_ns", "clock", path)

    branch = data.get("cells", {}).get("sampling_branch") if isinstance(data.get("cells"), dict) else None
    values = branch.get("values") if isinstance(branch, dict) else None
    if not isinstance(values, dict):
        raise BenchError(f"{path}: no values of cell sampling_branch")
    parameters = {"period": period * 1e-9,
                  "w_cs": number(values, "w_cs", "cells.sampling_branch.values", path),
                  "l_cs": number(values, "l_cs", "cells.sampling_branch.values", path)}
    if tone:
        parameters.update(read_tone(data, period, path))
    return parameters


def with_clocks(parameters, timing, period, edges=1):
    """The parameters with the step that the shortest edge of the simulated phases allows, times edges."""
    if abs(period - parameters["period"]) > 1e-15:
        raise BenchError(f"the clock generator ran at {period:g} s, the sizing result gives {parameters['period']:g} s")
    missing = [name for name in clock_gen.PHASES if name not in timing]
    if missing:
        raise BenchError(f"the clock generator's timing has no phase {missing[0]}")
    for name in clock_gen.PHASES:
        if not all(math.isfinite(value) and value > 0 for value in timing[name][1::2]):
            raise BenchError(f"the clock generator's timing gives {name} the edges {timing[name][1::2]!r}, "
                             f"not positive times")
    edge = min(min(rise, fall) for _, rise, _, fall in timing.values())
    return dict(parameters, edge=edge, tmax=edge * edges)


def read_tone(data, period_ns, path):
    tone = data.get("tone")
    frequency = number(tone, "frequency_mhz", "tone", path)
    amplitude = number(tone, "amplitude_v", "tone", path)
    lead_in, samples = (tone.get(key) for key in ("lead_in", "samples"))
    if isinstance(lead_in, bool) or not isinstance(lead_in, int) or lead_in < 0:
        raise BenchError(f"{path}: tone.lead_in = {lead_in!r} is not a whole number of periods")
    if samples != sampler_fft.SAMPLES:
        raise BenchError(f"{path}: tone.samples = {samples!r}, but the FFT takes {sampler_fft.SAMPLES}")
    cycles = frequency * period_ns * samples / 1000.0
    if abs(cycles - sampler_fft.TONE_BIN) > 1e-9:
        raise BenchError(f"{path}: tone.frequency_mhz = {frequency:g} makes {cycles:.6g} cycles in "
                         f"{samples} periods of {period_ns:g} ns, not {sampler_fft.TONE_BIN}")
    return {"fin": frequency * 1e6, "amplitude": amplitude, "lead_in": lead_in, "periods": lead_in + samples}


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

def subcircuits(text):
    """{name: (instances, words)} of each .subckt in lower case: instances maps each X line to its cell or
    model, and words holds the nets of every element line (with some values and models among them)."""
    lines = []
    for line in text.lower().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    found, current = {}, None
    for line in lines:
        words = re.sub(r"'[^']*'|\{[^}]*\}", "", line).split()
        if not words:
            continue
        if words[0] == ".subckt" and len(words) > 1:
            current = found.setdefault(words[1], ({}, set(words[2:])))
        elif words[0] == ".ends":
            current = None
        elif current is not None and not words[0].startswith((".", "*")):
            named = [word for word in words[1:] if "=" not in word]
            current[1].update(named)
            if words[0].startswith("x") and named:
                current[0][words[0]] = named[-1]
    return found


def missing_devices(text):
    """The first device that the junction probes need and the netlist lacks, or None."""
    cells = subcircuits(text)
    if "sampling_branch" not in cells:
        return "no subcircuit sampling_branch"
    branch = cells["sampling_branch"][0]
    for gate, cell in GATES.items():
        if branch.get(gate) != cell:
            return f"no instance {gate} of {cell} in sampling_branch"
        for device, kind in GATE_DEVICES.items():
            if cells.get(cell, ({}, set()))[0].get(device) != f"sky130_fd_pr__{kind}_01v8_lvt":
                return f"no device {device} ({kind}_01v8_lvt) in {cell}"
    for switch, kind in SWITCHES.items():
        if branch.get(switch) != f"sky130_fd_pr__{kind}_01v8_lvt":
            return f"no device {switch} ({kind}_01v8_lvt) in sampling_branch"
    return None


def well_nets(text):
    """(flat, reason): flat is 1 where the wells are nets like xin_p_pw of sampling_branch, 0 where
    they are pw and nw inside each gate; reason says why they cannot be probed, else None."""
    cells = subcircuits(text)
    instances, nets = cells.get("sampling_branch", ({}, set()))
    if all(f"{gate}_{well}" in nets for gate in GATES for well in ("pw", "nw")):
        return 1, None
    for gate, cell in GATES.items():
        if instances.get(gate) != cell or not {"pw", "nw"} <= cells.get(cell, ({}, set()))[1]:
            return 0, f"neither the nets {gate}_pw and {gate}_nw nor an instance {gate} of {cell} with nets pw and nw"
    return 0, None


# ---------------------------------------------------------------------------
# ngspice
# ---------------------------------------------------------------------------

def compose(body, header, netlist, parameters, clocks=(), options=()):
    """The run deck: the body's title, the header, the cells, the parameters, the clock sources and the
    options, then the body."""
    lines = Path(body).read_text().splitlines()
    included = [f'.include "{header}"', f'.include "{netlist}"']
    values = [f".param {name} = {value!r}" for name, value in parameters.items()]
    return "\n".join([lines[0], *included, *values, *clocks, *options, *lines[1:]]) + "\n"


# ---------------------------------------------------------------------------
# sampler_sfdr
# ---------------------------------------------------------------------------

def read_sfdr(text, path, periods):
    """(Cs in pF, {bit: {period: (charge_p, charge_n)}}) from the log of the two runs."""
    names = ["bit", "cs_pf", *["k", "charge_p", "charge_n"] * periods] * len(BITS)
    values = expect(printed(text, path, {"bit", "cs_pf", "k", "charge_p", "charge_n"}), path, names)

    found, capacitance, size = {}, {}, len(names) // len(BITS)
    for run, bit in enumerate(BITS):
        chunk = values[run * size:(run + 1) * size]
        whole(chunk[0], path, "bit", bit)
        capacitance[bit] = chunk[1]
        found[bit] = {}
        for period in range(periods):
            k, charge_p, charge_n = chunk[2 + 3 * period:5 + 3 * period]
            whole(k, path, "k", period)
            found[bit][period] = (charge_p, charge_n)

    # the d = 0 run must be the same mismatch sample as the d = 1 run
    first, second = (capacitance[bit] for bit in BITS)
    if not all(math.isfinite(value) and value > 0 for value in (first, second)):
        raise BenchError(f"{path}: Cs = {first!r} and {second!r} pF are not capacitances")
    if abs(second - first) > CS_AGREEMENT * first:
        raise BenchError(f"{path}: Cs = {first!r} pF with d = 1 but {second!r} pF with d = 0, "
                         f"so the runs are not the same circuit")
    return first, found


def run_sfdr(folder, parameters, timing, period, form):
    """Both bits side by side, one ngspice run each, and the FFT of their charges."""
    options = [OPTIONS.format(**FORMS[form])]
    decks = {f"sampler_sfdr_d{bit}": compose(DECKS["sfdr"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                             parameters | {"d": bit},
                                             clock_gen.clock_sources(timing, period, "held", bit), options)
             for bit in BITS}
    texts = simulate_all(folder, decks)
    capacitance, periods = read_sfdr("".join(texts[name] for name in decks), folder / "sampler_sfdr_d*.log",
                                     parameters["periods"])
    charges = folder / CHARGES
    charges.write_text(sampler_fft.format_charges(capacitance, 2 * parameters["amplitude"],
                                                  parameters["lead_in"], periods))
    return sampler_fft.main([str(charges)])


# ---------------------------------------------------------------------------
# sampler_ref
# ---------------------------------------------------------------------------

REFERENCES = {"p": {1: 1.25, 0: 0.25}, "n": {1: 0.25, 0: 1.25}}


def read_ref(text, path, junctions, wells=True):
    """Figures of the real-reference run: charge error, supply current, wells and junctions."""
    found = printed(text, path, {"cs_pf", "periods", "lead_in", "k", "bit", "vin_p", "vin_n", "charge_p",
                                 "charge_n", "idd_mean_ua", "idd_peak_ua"})
    if len(found) < 3:
        raise BenchError(f"{path}: the output ends before Cs, the periods and the lead-in were printed")
    periods, lead_in = int(found[1][2]), int(found[2][2])
    record = ["k", "bit", "vin_p", "vin_n", "charge_p", "charge_n"]
    names = ["cs_pf", "periods", "lead_in", *record * periods, "idd_mean_ua", "idd_peak_ua"]
    values = expect(found, path, names)
    if not all(math.isfinite(value) for value in values):
        raise BenchError(f"{path}: a printed value is not a number ({[v for v in values if not math.isfinite(v)][0]})")
    capacitance = values[0]
    if capacitance <= 0 or not 0 <= lead_in < periods:
        raise BenchError(f"{path}: Cs = {capacitance:g} pF, periods = {periods}, lead_in = {lead_in} do not fit")

    # charge onto each virtual ground against Cs (Vref - Vin), each side and their difference
    worst, differential = (0.0, None, None), 0.0
    rows, measured = [], []
    for period in range(periods):
        k, bit, vin_p, vin_n, charge_p, charge_n = values[3 + 6 * period:9 + 6 * period]
        whole(k, path, "k", period)
        if bit not in BITS:
            raise BenchError(f"{path}: bit = {bit:g} in period {period}")
        if period < lead_in:
            continue
        ideal = {side: capacitance * (REFERENCES[side][int(bit)] - vin) for side, vin in (("p", vin_p), ("n", vin_n))}
        for side, charge in (("p", charge_p), ("n", charge_n)):
            error = abs(charge - ideal[side]) / abs(ideal[side])
            if error >= worst[0]:
                worst = (error, period, side)
        ideal_difference = ideal["p"] - ideal["n"]
        differential = max(differential, abs(charge_p - charge_n - ideal_difference) / abs(ideal_difference))
        rows.append((vin_p - vin_n, 1.0 if bit else -1.0, 1.0))
        measured.append(charge_p - charge_n)

    # The differential charge against a straight line in the input and the
    # DAC sign: gain, offset and the two DAC levels are linear errors of a
    # one-bit loop, and what stays is the charge that depends on the levels.
    if len(rows) < 4 or len({row[0] for row in rows}) < 3 or len({row[1] for row in rows}) < 2:
        raise BenchError(f"{path}: {len(rows)} counted periods with too few input levels and bits for the fit")
    fit = numpy.linalg.lstsq(numpy.array(rows), numpy.array(measured), rcond=None)[0]
    residual = float(numpy.max(numpy.abs(numpy.array(rows) @ fit - numpy.array(measured))))
    linearity = residual / (capacitance * (REFERENCES["p"][1] - REFERENCES["p"][0]))

    lines = [f"cs_pf = {capacitance:.6f}", f"charge_error_pct = {100 * worst[0]:.5f}",
             f"worst charge error in period {worst[1]}, side {worst[2]}",
             f"charge_error_diff_pct = {100 * differential:.5f}",
             f"charge_linearity_pct = {100 * linearity:.5f}",
             f"charge_gain = {fit[0] / -capacitance:.6f}",
             f"idd_mean_ua = {values[-2]:.6g}", f"idd_peak_ua = {values[-1]:.6g}"]
    lines += read_echoed(text, path, WELL, "well", WELLS if wells else 0, "_mv")
    if junctions:
        lines += read_echoed(text, path, JUNCTION, "junction", JUNCTIONS, "_ua")
    return lines


def read_echoed(text, path, pattern, word, count, unit):
    """Figure lines from the echoed peaks that start with word; each must parse, and count must show."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith(word + " "):
            continue
        match = pattern.match(line)
        try:
            value = float(match[4]) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise BenchError(f"{path}: line {number}: {line.strip()!r} does not give a peak")
        name = "_".join(part for part in match.groups()[:3] if part != "device")
        lines.append(f"{word}_{name}{unit} = {value:.6g}")
    if len(lines) != count:
        raise BenchError(f"{path}: {len(lines)} {word} peaks printed, not {count}")
    return lines


def run_ref(folder, parameters, clocks):
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    try:
        text = netlist.read_text()
    except OSError as error:
        raise BenchError(f"{netlist}: cannot be read ({error.strerror})") from None
    devices = missing_devices(text)
    flat, wells = well_nets(text)
    switches = {"junctions": 0 if devices else 1, "wells": 0 if wells else 1, "flat": flat}
    deck = compose(DECKS["ref"], os.environ["SIGNOFF_HEADER"], netlist, parameters | switches, clocks)
    log = simulate(folder, "sampler_ref", deck)

    lines = read_ref(log, folder / "sampler_ref.log", junctions=devices is None, wells=wells is None)
    if wells:
        lines.append(f"well voltages not measured: {netlist} has {wells}")
    if devices:
        lines.append(f"junction currents not measured: {netlist} has {devices}, as an extracted netlist "
                     f"renumbers its devices{'' if wells else '; the well voltages above stand in for them'}")
    print("\n".join(lines))
    return 0


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def main(arguments):
    parser = argparse.ArgumentParser(prog="sampler_sfdr.py", description="The sampling-branch benches.")
    parser.add_argument("mode", nargs="?", choices=sorted(DECKS), default="sfdr")
    parser.add_argument("--form", choices=sorted(FORMS), default="full",
                        help="simulator settings of sampler_sfdr (the sign-off runs the short form)")
    try:
        options = parser.parse_args(arguments)
    except SystemExit as stop:
        return stop.code
    mode = options.mode
    try:
        folder = run_folder(ENVIRONMENT)
        parameters = read_sizing(SIZING, os.environ["SIGNOFF_CORNER"], tone=mode == "sfdr")

        # the phases of the clock generator's schematic at this corner and sample
        timing, period = clock_gen.simulated_timing(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_CORNER"])
        print("clock phases from the clock generator's schematic at this corner: "
              + ", ".join(f"{name} {1e9 * start:.3f}/{1e9 * rise:.3f}/{1e9 * flat:.3f}/{1e9 * fall:.3f}"
                          for name, (start, rise, flat, fall) in timing.items()) + " ns (start/rise/flat/fall)")
        if mode == "sfdr":
            print(f"form {options.form}: {OPTIONS.format(**FORMS[options.form])}, steps up to "
                  f"{FORMS[options.form]['edges']} of the shortest edge")
            parameters = with_clocks(parameters, timing, period, FORMS[options.form]["edges"])
            return run_sfdr(folder, parameters, timing, period, options.form)
        parameters = with_clocks(parameters, timing, period)
        return run_ref(folder, parameters, clock_gen.clock_sources(timing, period, "alternating"))
    except BenchError as error:
        print(f"sampler_{mode}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
