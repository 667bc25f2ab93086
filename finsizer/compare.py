# ---------------------------------------------------------------------------
# compare.py   Predicted figures against ngspice
# ---------------------------------------------------------------------------

import json
import math
import re
import shutil
import subprocess
from pathlib import Path

from finsizer.errors import FinsizerError
from finsizer.sizing_file import read_sizing

CONFIG    = "signoff/first_integrator.toml"
BENCH     = "tgate_ron"
RUNS      = Path("build/signoff/first_integrator.sim.tgate_ron/spec/tgate_ron")
BAND_PCT  = 15.0
FIGURE    = re.compile(r"^\s*ron_(in|ref)_(\d+)\s*=\s*(\S+)\s*$", re.M)
CELLS     = {"in": "tgate_in", "ref": "tgate_ref"}


# ---------------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------------

def simulate(schematic):
    """Run the on-resistance bench at every corner through signoff sim."""
    if shutil.which("signoff") is None:
        raise FinsizerError("signoff is not on PATH")
    command = ["signoff", "sim", CONFIG, BENCH] + (["--schematic"] if schematic else [])
    result = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        raise FinsizerError(f"{' '.join(command)} failed (exit {result.returncode}): "
                            f"{(result.stdout + result.stderr).strip()[-500:]}")
    return read_runs(RUNS)


def read_runs(folder):
    """{cell: {corner: {millivolts: ohm}}} from the logs of one bench run."""
    folder = Path(folder)
    corners = sorted(path.name for path in folder.iterdir() if path.is_dir()) if folder.is_dir() else []
    if not corners:
        raise FinsizerError(f"{folder}: no corner runs of the bench")
    found = {cell: {} for cell in CELLS.values()}
    for corner in corners:
        log = folder / corner / "run.log"
        if not log.is_file():
            raise FinsizerError(f"{log}: missing")
        for cell in found.values():
            cell[corner] = {}
        for kind, millivolts, value in FIGURE.findall(log.read_text(errors="replace")):
            try:
                ohm = float(value)
            except ValueError:
                raise FinsizerError(f"{log}: ron_{kind}_{millivolts} = {value!r} is not a number") from None
            if not math.isfinite(ohm) or ohm <= 0:
                raise FinsizerError(f"{log}: ron_{kind}_{millivolts} = {value!r} is not a positive resistance")
            found[CELLS[kind]][corner][int(millivolts)] = ohm
    return found


# ---------------------------------------------------------------------------
# Agreement
# ---------------------------------------------------------------------------

def agreement(sizing, schematic, extracted=None, band=BAND_PCT):
    """Rows of (cell, corner, volts, predicted, schematic, extracted, error %, within band)."""
    rows = []
    for cell, entry in sizing["cells"].items():
        if cell not in schematic:
            continue
        for corner, curve in entry["predicted"].items():
            simulated = schematic[cell].get(corner)
            if simulated is None:
                raise FinsizerError(f"no simulation of {cell} at corner {corner}")
            for volts, predicted in zip(curve["v"], curve["ron_ohm"]):
                millivolts = round(volts * 1000)
                if millivolts not in simulated:
                    raise FinsizerError(f"no simulated on-resistance of {cell} at {corner}, {volts} V")
                measured = simulated[millivolts]
                after = extracted[cell][corner].get(millivolts) if extracted else None
                if predicted is None:
                    error, within = math.inf, False
                else:
                    error = 100.0 * (predicted - measured) / measured
                    within = abs(error) <= band
                rows.append({"cell": cell, "corner": corner, "v": volts, "predicted": predicted,
                             "schematic": measured, "extracted": after, "error_pct": error, "within": within})
    if not rows:
        raise FinsizerError("no cell of the sizing result has a simulated on-resistance")
    return rows


def report(rows, band=BAND_PCT):
    lines = [f"# On-resistance: equation 10 against ngspice (band {band:g} %)", "",
             "| cell | corner | V | predicted ohm | schematic ohm | extracted ohm | error % | within |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        predicted = "off" if row["predicted"] is None else f"{row['predicted']:.1f}"
        extracted = "" if row["extracted"] is None else f"{row['extracted']:.1f}"
        lines.append(f"| {row['cell']} | {row['corner']} | {row['v']:.3f} | {predicted} | {row['schematic']:.1f} | "
                     f"{extracted} | {row['error_pct']:+.1f} | {'yes' if row['within'] else 'NO'} |")
    misses = [row for row in rows if not row["within"]]
    lines += ["", f"{len(rows) - len(misses)} of {len(rows)} points within {band:g} %."]
    return "\n".join(lines) + "\n"


def plot(rows, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    cells = sorted({row["cell"] for row in rows})
    corners = list(dict.fromkeys(row["corner"] for row in rows))
    figure, axes = plt.subplots(1, len(cells), figsize=(6 * len(cells), 4.2), squeeze=False)
    for axis, cell in zip(axes[0], cells):
        for index, corner in enumerate(corners):
            colour = f"C{index}"
            chosen = [row for row in rows if row["cell"] == cell and row["corner"] == corner]
            volts = [row["v"] for row in chosen]
            axis.plot(volts, [row["predicted"] if row["predicted"] is not None else math.nan for row in chosen],
                      "-", color=colour, label=f"{corner} equation 10")
            axis.plot(volts, [row["schematic"] for row in chosen], "o", color=colour, markersize=3,
                      label=f"{corner} schematic")
            if any(row["extracted"] is not None for row in chosen):
                axis.plot(volts, [row["extracted"] if row["extracted"] is not None else math.nan for row in chosen],
                          "x", color=colour, markersize=4, label=f"{corner} extracted")
        axis.set_title(cell)
        axis.set_xlabel("terminal voltage (V)")
        axis.set_ylabel("on-resistance (ohm)")
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=110)
    plt.close(figure)


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def main(arguments):
    sizing = read_sizing(arguments.sizing)
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)

    schematic = simulate(schematic=True)
    extracted = simulate(schematic=False) if arguments.extracted else None
    rows = agreement(sizing, schematic, extracted)

    (out / "ron.json").write_text(json.dumps(rows, indent=1) + "\n")
    (out / "ron.md").write_text(report(rows))
    plot(rows, out / "ron.png")
    misses = [row for row in rows if not row["within"]]
    print(f"finsizer compare: {len(rows) - len(misses)} of {len(rows)} on-resistance points within {BAND_PCT:g} %; "
          f"report in {out / 'ron.md'}")
    for row in misses:
        print(f"finsizer compare: outside the band: {row['cell']} {row['corner']} {row['v']:.3f} V "
              f"predicted {row['predicted']} ohm, schematic {row['schematic']:.1f} ohm ({row['error_pct']:+.1f} %)")
