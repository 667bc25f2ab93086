# ---------------------------------------------------------------------------
# compare_ron.py   Transmission-gate on-resistance against equation 10
# ---------------------------------------------------------------------------

import json
import math
import re
from pathlib import Path

from finsizer.compare_common import fault_line, point_folders, pyplot, save
from finsizer.errors import FinsizerError

BENCH    = "tgate_ron"
LOG      = "run.log"
BAND_PCT = 15.0
FIGURE   = re.compile(r"^\s*ron_(in|ref)_(\d+)\s*=\s*(\S+)\s*$", re.M)
CELLS    = {"in": "tgate_in", "ref": "tgate_ref"}


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def read_runs(folders):
    """{cell: {corner: {millivolts: ohm}}} of the logs, from {corner: run folder} or a bench folder."""
    if not isinstance(folders, dict):
        folders = point_folders(folders)
    if not folders:
        raise FinsizerError(f"no corner runs of {BENCH}")
    found = {cell: {} for cell in CELLS.values()}
    for corner, folder in folders.items():
        log = Path(folder) / LOG
        if not log.is_file():
            raise FinsizerError(f"{log}: missing")
        text = log.read_text(errors="replace")
        fault = fault_line(text, BENCH)
        if fault:
            raise FinsizerError(f"{log}: the run failed: {fault}")
        for cell in found.values():
            cell[corner] = {}
        for kind, millivolts, value in FIGURE.findall(text):
            try:
                ohm = float(value)
            except ValueError:
                raise FinsizerError(f"{log}: ron_{kind}_{millivolts} = {value!r} is not a number") from None
            if not math.isfinite(ohm) or ohm <= 0:
                raise FinsizerError(f"{log}: ron_{kind}_{millivolts} = {value!r} is not a positive resistance")
            found[CELLS[kind]][corner][int(millivolts)] = ohm
        for kind, cell in CELLS.items():
            if not found[cell][corner]:
                raise FinsizerError(f"{log}: no figure ron_{kind}_*")
    return found


# ---------------------------------------------------------------------------
# Agreement
# ---------------------------------------------------------------------------

def agreement(sizing, schematic, extracted=None, band=BAND_PCT):
    """Rows of (cell, corner, volts, predicted, schematic, extracted, error %, within band).

    Where extracted runs are given, every point of the schematic must be in them."""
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
                after = None
                if extracted is not None:
                    after = extracted.get(cell, {}).get(corner, {}).get(millivolts)
                    if after is None:
                        raise FinsizerError(f"no extracted on-resistance of {cell} at {corner}, {volts} V")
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
    plt = pyplot()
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
    save(figure, path)


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def compare_ron(sizing, out, schematic_runs, extracted_runs=None):
    """The schematic runs at every corner against equation 10, with the sign-off's extracted runs beside."""
    schematic = read_runs(schematic_runs)
    extracted = read_runs(extracted_runs) if extracted_runs is not None else None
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
    return rows
