#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# cmfb_startup.py   Runner of the CMFB start-up bench at one corner
# ---------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

BENCHES = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCHES))

from runner import BenchError, included, load_sizing, number, run_folder, simulate, supply  # noqa: E402

from finsizer import waveforms  # noqa: E402
from finsizer.errors import FinsizerError  # noqa: E402

SIZING      = Path("build/sizing/first_integrator.json")
CELLS       = (Path("build/spice/sampling_branch.spice"), Path("build/spice/tgate_in.spice"),
               Path("build/spice/tgate_ref.spice"), Path("build/spice/fc_ota.spice"))
DECK        = BENCHES / "cmfb_startup.sp"
ENVIRONMENT = ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
START       = 2e-9          # t0 of the deck: the first fall of F1
BEFORE      = 50e-12        # read this long before the edge that ends a phase
STEPS       = 250           # time steps in one period
STARTS      = ("vss", "vdd")
TRACE       = "cm_trace.txt"


# ---------------------------------------------------------------------------
# Sizing result
# ---------------------------------------------------------------------------

def read_sizing(path, corner):
    path = Path(path)
    data = load_sizing(path)
    clock = data.get("clock")
    corners = clock.get("corners") if isinstance(clock, dict) else None
    if not isinstance(corners, dict) or corner not in corners:
        raise BenchError(f"{path}: no clock timing of corner {corner!r} in the sizing result")
    cell = data.get("cells", {}).get("sc_cmfb") if isinstance(data.get("cells"), dict) else None
    if not isinstance(cell, dict):
        raise BenchError(f"{path}: no cell sc_cmfb in the sizing result")
    clocks = cell.get("clocks")
    if isinstance(clocks, bool) or not isinstance(clocks, int) or clocks < 2:
        raise BenchError(f"{path}: sc_cmfb.clocks = {clocks!r} is not a whole number of clocks above 1")
    timing, where = corners[corner], f"clock.corners.{corner}"
    return {"period": number(clock, "period_ns", "clock", path) * 1e-9,
            "delay": number(timing, "delay_ns", where, path) * 1e-9,
            "edge": number(timing, "edge_ns", where, path) * 1e-9,
            "tnol": number(timing, "t_nol_ns", where, path) * 1e-9,
            "clocks": clocks, "limit": number(cell, "error_mv", "sc_cmfb", path) * 1e-3,
            "vcm": number(cell, "vcm", "sc_cmfb", path)}


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def compose(header, netlist, cells, settings, vdd):
    lines = DECK.read_text().splitlines()
    stop = START + (settings["clocks"] + 1) * settings["period"]
    values = {name: settings[name] for name in ("period", "delay", "edge", "tnol")}
    values.update({"tmax": settings["period"] / STEPS, "tstop": stop, "vcm": settings["vcm"]})
    params = [f".param {name} = {value!r}" for name, value in values.items()]
    body = [".control"]
    for start, level in zip(STARTS, (0.0, vdd)):
        body += [f"alterparam level = {level!r}", "reset", "run", f"wrdata cm_{start}.txt v(outp) v(outn)"]
    body += [".endc", ".end"]
    return "\n".join([lines[0], *included([header, netlist, *cells]), *params, *lines[1:], *body]) + "\n"


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def instants(settings):
    """The end of F2 and the end of F1 in each clock: just before F2 falls and just before F1 falls again."""
    period, count = settings["period"], settings["clocks"]
    f2 = [START + k * period + period / 2 - BEFORE for k in range(count)]
    f1 = [START + (k + 1) * period - BEFORE for k in range(count)]
    return f2, f1


def figures(waves, settings):
    """{start: (error after the last clock, clock from which it stays within the limit, trace)}."""
    f2, f1 = instants(settings)
    found = {}
    for start, (time, plus, minus) in waves.items():
        at_f2 = waveforms.common_mode_errors(time, plus, minus, settings["vcm"], f2, f"start from {start}")
        at_f1 = waveforms.common_mode_errors(time, plus, minus, settings["vcm"], f1, f"start from {start}")
        worst = [max(abs(a), abs(b)) for a, b in zip(at_f2, at_f1)]
        found[start] = (worst[-1], waveforms.settled_from(worst, settings["limit"]), at_f2, at_f1)
    return found


def lines_of(found, settings):
    lines = []
    for start, (last, settled, _, _) in found.items():
        lines.append(f"cm_error_{start}_mv = {1e3 * last:.5f}")
        lines.append(f"clocks_to_limit_{start} = {settled if settled is not None else settings['clocks'] + 1}")
    lines.append(f"cm_error_mv = {1e3 * max(entry[0] for entry in found.values()):.5f}")
    return lines


def write_trace(path, found):
    rows = ["# common-mode error of the outputs at the end of F2 and of F1 in each clock, cmfb_startup",
            "# clock  " + "  ".join(f"{start}_f2_mv  {start}_f1_mv" for start in found)]
    count = len(next(iter(found.values()))[2])
    for k in range(count):
        rows.append(f"{k + 1:5d}  " + "  ".join(f"{1e3 * entry[2][k]:+.5f}  {1e3 * entry[3][k]:+.5f}"
                                                 for entry in found.values()))
    Path(path).write_text("\n".join(rows) + "\n")


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def run(folder, header, netlist, corner, cells=CELLS, sizing=SIZING):
    settings = read_sizing(sizing, corner)
    simulate(folder, "cmfb_startup", compose(header, netlist, cells, settings, supply(header)))
    try:
        waves = {}
        for start in STARTS:
            found = waveforms.read_wrdata(folder / f"cm_{start}.txt", ["v(outp)", "v(outn)"])
            (time, plus), (_, minus) = found["v(outp)"], found["v(outn)"]
            waves[start] = (time, plus, minus)
        found = figures(waves, settings)
    except FinsizerError as error:
        raise BenchError(str(error)) from None
    write_trace(folder / TRACE, found)
    return lines_of(found, settings)


def main(arguments):
    argparse.ArgumentParser(prog="cmfb_startup.py", description="Start-up of the CMFB.").parse_args(arguments)
    try:
        folder = run_folder(ENVIRONMENT)
        print("\n".join(run(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                            os.environ["SIGNOFF_CORNER"])))
        return 0
    except BenchError as error:
        print(f"cmfb_startup: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
