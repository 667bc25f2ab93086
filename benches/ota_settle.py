#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# ota_settle.py   Runner of the integrating-phase bench of the OTA
# ---------------------------------------------------------------------------

import argparse
import math
import os
import subprocess
import sys
from pathlib import Path

BENCHES = Path(__file__).resolve().parent
ROOT    = BENCHES.parent
sys.path.insert(0, str(BENCHES))

from runner import (BenchError, expect, included, load_sizing, number, printed, run_folder, simulate,  # noqa: E402
                    simulate_all)

SIZING          = Path("build/sizing/first_integrator.json")
BRANCH          = (Path("build/spice/sampling_branch.spice"), Path("build/spice/tgate_in.spice"),
                   Path("build/spice/tgate_ref.spice"), Path("build/spice/sc_cmfb.spice"))
DECKS           = {"settle": BENCHES / "ota_settle.sp", "gain": BENCHES / "ota_dc.sp"}
ENVIRONMENT     = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
TIMING_CORNER   = "tt"

STARTS          = (-0.85, 0.0, 0.85)
BITS            = (1, 0)
STEPS           = (0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.75)
GAIN_POINTS     = tuple(round(-1.0 + 0.2 * k, 1) for k in range(11))
FINAL_TOLERANCE = 1e-5        # of the step
STEP_RANGE      = (0.5, 1.5)

# The short form, which the sign-off runs, steps at most 80 ps. The 42
# points of the extracted OTA at tt read their settled fractions within
# 2.1e-4 (9e-5 on average) of a run at 20 ps, the step of the full form, in a
# third of the time. Each starting output runs in its own ngspice process.
FORMS           = {"full": 20e-12, "short": 80e-12}

FRACTIONS       = "fractions.txt"
GAIN            = "gain.txt"
MODULATOR       = [sys.executable, "-m", "finsizer.modulator"]
LOOP_FIGURES    = ("loop_sfdr_db", "loop_sndr_db", "loop_peak_v")

RECORD          = ("point", "v_start", "v_settle", "v_check", "v_final", "cm_peak")


def volts(value):
    """A voltage in a figure name: -0.85 is m0p85, 0.5 is p0p50, 0 is 0p00."""
    sign = "m" if value < 0 else "p" if value > 0 else ""
    return sign + f"{abs(value):.2f}".replace(".", "p")


def gain_name(value):
    sign = "m" if value < 0 else "p" if value > 0 else ""
    return "gain_db_" + sign + f"{abs(value):.1f}".replace(".", "p")


def output_step(bit, step):
    """The differential output step: d = 1 moves v(outp, outn) by -s, d = 0 by +s."""
    return -step if bit else step


def points():
    return [(start, bit, step) for start in STARTS for bit in BITS for step in STEPS]


# ---------------------------------------------------------------------------
# Sizing result
# ---------------------------------------------------------------------------

def read_sizing(path):
    """Deck parameters in SI units: the clock timing of the typical corner."""
    path = Path(path)
    data = load_sizing(path)

    clock = data.get("clock")
    corners = clock.get("corners") if isinstance(clock, dict) else None
    if not isinstance(corners, dict) or TIMING_CORNER not in corners:
        raise BenchError(f"{path}: no clock timing of corner {TIMING_CORNER} in the sizing result")
    where = f"clock.corners.{TIMING_CORNER}"
    timing = corners[TIMING_CORNER]
    delay = number(timing, "delay_ns", where, path)
    edge = number(timing, "edge_ns", where, path)
    t_nol = number(timing, "t_nol_ns", where, path)

    # F1d must be off before F2d1 or F2d2 starts to rise
    if t_nol < delay + edge:
        raise BenchError(f"{path}: {where} has t_nol {t_nol:g} ns below delay {delay:g} ns plus edge {edge:g} ns, "
                         f"so F1d still conducts when F2 rises")

    return {"delay": delay * 1e-9, "edge": edge * 1e-9, "tnol": t_nol * 1e-9}


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def control(starts=STARTS, first=0):
    """The control section: one transient for each point of the starts given, numbered from first, read at
    the start, T_settle and the end of F2."""
    # compose makes a scalar of one value, which cannot be indexed, so a
    # spare 0 follows the starts and the loop stops before it
    lines = [".control",
             "compose starts values " + " ".join(f"{start:g}" for start in starts) + " 0",
             "compose bits values " + " ".join(f"{bit:d}" for bit in BITS),
             "compose steps values " + " ".join(f"{step:g}" for step in STEPS),
             f"let k = {first}",
             "let i = 0",
             f"while i < {len(starts)}",
             "  let j = 0",
             "  while j < length(bits)",
             "    let m = 0",
             "    while m < length(steps)",
             "      let start_v = starts[i]",
             "      let bit = bits[j]",
             "      let step_v = steps[m]",
             "      alterparam start = $&start_v",
             "      alterparam d = $&bit",
             "      alterparam s = $&step_v",
             "      reset",
             "      run",
             "",
             "      let vout = v(outp, outn)",
             "      let cm_error = abs((v(outp) + v(outn)) / 2 - v(vcm))",
             "      meas tran m_start find vout at = $&t_start",
             "      meas tran m_settle find vout at = $&t_read",
             "      meas tran m_check find vout at = $&t_check",
             "      meas tran m_final find vout at = $&t_final",
             "      meas tran m_cm max cm_error from = $&t_start to = $&t_final",
             "      let point = k",
             "      let v_start = m_start",
             "      let v_settle = m_settle",
             "      let v_check = m_check",
             "      let v_final = m_final",
             "      let cm_peak = m_cm",
             *(f"      print {name}" for name in RECORD),
             "",
             "      let k = k + 1",
             "      let m = m + 1",
             "    end",
             "    let j = j + 1",
             "  end",
             "  let i = i + 1",
             "end",
             ".endc",
             ".end"]
    return lines


def settle_deck(header, netlist, branch, parameters, starts=STARTS, first=0):
    lines = DECKS["settle"].read_text().splitlines()
    values = [f".param {name} = {value!r}" for name, value in parameters.items()]
    return "\n".join([lines[0], *included([header, netlist, *branch]), *values, *lines[1:],
                      *control(starts, first)]) + "\n"


def gain_deck(header, netlist):
    lines = DECKS["gain"].read_text().splitlines()
    return "\n".join([lines[0], *included([header, netlist]), *lines[1:]]) + "\n"


# ---------------------------------------------------------------------------
# ngspice output
# ---------------------------------------------------------------------------

def finite(found, path):
    """found, each value of which must be a finite number."""
    for line, name, value in found:
        if not math.isfinite(value):
            raise BenchError(f"{path}: line {line}: {name} = {value} is not a finite number")
    return found


def read_settle(text, path):
    """{(start, bit, step): record} of the settle run, each record a dict of RECORD."""
    grid = points()
    values = expect(finite(printed(text, path, set(RECORD)), path), path, list(RECORD) * len(grid))
    found = {}
    for index, point in enumerate(grid):
        record = dict(zip(RECORD, values[index * len(RECORD):(index + 1) * len(RECORD)]))
        if record["point"] != index:
            raise BenchError(f"{path}: point = {record['point']:g} where point {index} was to come")
        found[point] = record
    return found


def fractions(records, path):
    """{(start, output step): settled fraction} of the records, each checked for a final value and a true step."""
    found = {}
    for (start, bit, step), record in records.items():
        nominal = output_step(bit, step)
        where = f"start {start:+.2f} V, step {nominal:+.2f} V"
        moved = record["v_final"] - record["v_start"]
        if not STEP_RANGE[0] <= moved / nominal <= STEP_RANGE[1]:
            raise BenchError(f"{path}: {where}: the output moved by {moved:+.6f} V, not near the step")
        drift = record["v_final"] - record["v_check"]
        if abs(drift) > FINAL_TOLERANCE * abs(moved):
            raise BenchError(f"{path}: {where}: the output still moved by {drift:+.3e} V at the end of F2, "
                             f"over {FINAL_TOLERANCE:g} of the step")
        found[start, nominal] = (record["v_settle"] - record["v_start"]) / moved
    return found


def unchecked(records):
    """Figure lines of the settled fraction of every point before its checks, which the forms are compared on."""
    lines = []
    for (start, bit, step), record in records.items():
        moved = record["v_final"] - record["v_start"]
        fraction = (record["v_settle"] - record["v_start"]) / moved if moved else math.nan
        lines.append(f"unchecked_{volts(start)}_{volts(output_step(bit, step))} = {fraction:.8f}")
    return lines


def read_gain(text, path):
    """{output voltage: gain in dB} from the ota_dc run."""
    names = [gain_name(value) for value in GAIN_POINTS]
    found = {name: value for _, name, value in finite(printed(text, path, set(names)), path)}
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{path}: no line '{missing[0]} = number'")
    return {value: found[gain_name(value)] for value in GAIN_POINTS}


# ---------------------------------------------------------------------------
# Figures and the loop
# ---------------------------------------------------------------------------

def figures(settled, records, gain):
    """Figure lines of the bench before the loop."""
    lines = [f"settled_{volts(start)}_{volts(step)} = {fraction:.8f}" for (start, step), fraction in settled.items()]
    largest = max(STEPS)
    unsettled = max(abs(1 - fraction) for (start, step), fraction in settled.items() if abs(step) == largest)
    excursion = max(record["cm_peak"] for record in records.values())
    lines += [f"unsettled_largest = {unsettled:.6e}", f"cm_excursion_mv = {1000 * excursion:.4f}"]
    lines += [f"{gain_name(value)} = {gain_db:.4f}" for value, gain_db in gain.items()]
    return lines


def write_curves(folder, settled, gain):
    fractions_path, gain_path = folder / FRACTIONS, folder / GAIN
    rows = [f"{start:+.2f}  {step:+.2f}  {fraction:.8f}" for (start, step), fraction in sorted(settled.items())]
    fractions_path.write_text("# settled fraction of the output step at T_settle, ota_settle\n"
                              "# nominal differential start and output step of each point\n"
                              "# start_v  step_v  fraction\n" + "\n".join(rows) + "\n")
    rows = [f"{value:+.1f}  {gain_db:.4f}" for value, gain_db in sorted(gain.items())]
    gain_path.write_text("# DC gain over the differential output, ota_settle (ota_dc setup)\n"
                         "# vout_v  gain_db\n" + "\n".join(rows) + "\n")
    return fractions_path, gain_path


def loop(fractions_path, gain_path):
    """The lines of the behavioural modulator fed with both curves."""
    done = subprocess.run([*MODULATOR, "--fractions", str(fractions_path), "--gain", str(gain_path)], cwd=ROOT,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True, errors="replace")
    if done.returncode != 0:
        message = (done.stderr.strip() or done.stdout.strip()).splitlines()
        raise BenchError(f"the modulator exited with {done.returncode}: {message[-1] if message else 'no message'}")
    seen = {name for _, name, _ in finite(printed(done.stdout, "the modulator", set(LOOP_FIGURES)), "the modulator")}
    missing = [name for name in LOOP_FIGURES if name not in seen]
    if missing:
        raise BenchError(f"the modulator printed no line '{missing[0]} = number'")
    return [line for line in done.stdout.splitlines() if line.strip()]


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def run(folder, header, netlist, branch, sizing, form="full"):
    parameters = read_sizing(sizing) | {"tmax": FORMS[form]}
    per_start = len(BITS) * len(STEPS)
    decks = {f"ota_settle_{k}": settle_deck(header, netlist, branch, parameters, (start,), k * per_start)
             for k, start in enumerate(STARTS)}
    texts = simulate_all(folder, decks)
    records = read_settle("".join(texts[name] for name in decks), folder / "ota_settle_*.log")
    print("\n".join(unchecked(records)), flush=True)
    settled = fractions(records, folder / "ota_settle_*.log")

    text = simulate(folder, "ota_dc", gain_deck(header, netlist))
    gain = read_gain(text, folder / "ota_dc.log")

    lines = figures(settled, records, gain)
    print("\n".join(lines), flush=True)
    print("\n".join(loop(*write_curves(folder, settled, gain))))
    return 0


def main(arguments):
    parser = argparse.ArgumentParser(prog="ota_settle.py", description="The OTA in the integrating phase.")
    parser.add_argument("--form", choices=sorted(FORMS), default="full",
                        help="longest time step: the full form 20 ps, the short form that the sign-off runs 80 ps")
    parser.add_argument("--branch", action="append", type=Path,
                        help="netlist of the sampling branch, its cells and sc_cmfb, repeatable (default: build/spice)")
    options = parser.parse_args(arguments)
    try:
        folder = run_folder(ENVIRONMENT)
        return run(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], options.branch or BRANCH,
                   SIZING, options.form)
    except BenchError as error:
        print(f"ota_settle: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
