# ---------------------------------------------------------------------------
# compare.py   Predicted figures against ngspice
# ---------------------------------------------------------------------------

import importlib.util
import json
import math
import re
import shutil
import subprocess
import textwrap
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from finsizer import modulator
from finsizer.errors import FinsizerError, read_json, read_toml
from finsizer.sizing_file import read_sizing

CONFIG    = "signoff/first_integrator.toml"
LIMITS    = "signoff/first_integrator.limits.toml"
BENCH     = "tgate_ron"
BAND_PCT  = 15.0
FIGURE    = re.compile(r"^\s*ron_(in|ref)_(\d+)\s*=\s*(\S+)\s*$", re.M)
CELLS     = {"in": "tgate_in", "ref": "tgate_ref"}

SFDR_BENCH   = "sampler_sfdr"
SFDR_HELD    = ("tt", "ss_cold")     # corners held to the band, the others reported
SFDR_BAND_DB = 5.0
REF_BENCH    = "sampler_ref"
JUNCTION_MAX = 1.0                   # uA; the smallest forward current of design-review finding R1 is 4.5 uA
FIGURE_LINE  = re.compile(r"^(\w+) = (\S+)\s*$", re.M)
FILE_PATH    = re.compile(r"(?:/[^\s:/]+)+/([^\s:/]+)")
JOBS         = 3                     # parallel ngspice runs of one signoff sim


# ---------------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------------

def run_signoff(command, strict=True):
    """Run one signoff command and return what it printed.

    With strict off, an exit of 1 (a missed row or a failed run) is left to
    the reader of the runs, and only a configuration error fails here."""
    if shutil.which("signoff") is None:
        raise FinsizerError("signoff is not on PATH")
    print(f"finsizer compare: {' '.join(command)}", flush=True)
    result = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    said = (result.stdout + result.stderr).strip()
    if result.returncode != 0 and (strict or result.returncode != 1):
        raise FinsizerError(f"{' '.join(command)} failed (exit {result.returncode}): {said[-500:]}")
    return said


def signoff_sim(bench, schematic):
    """Run one bench through signoff sim, at the nominal corners; returns the folder of its runs."""
    run_signoff(["signoff", "sim", CONFIG, bench, "--samples", "0", "-j", str(JOBS)]
                + (["--schematic"] if schematic else []))
    return Path(f"build/signoff/first_integrator.sim.{bench}/spec/{bench}")


def simulate(schematic):
    """Run the on-resistance bench at every corner through signoff sim."""
    return read_runs(signoff_sim(BENCH, schematic))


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


# ---------------------------------------------------------------------------
# Sampling branch
# ---------------------------------------------------------------------------

def named(name, wanted):
    """A figure's name against a wanted name, which may end in * for a prefix."""
    return name == wanted or (wanted.endswith("*") and name.startswith(wanted[:-1]))


def figure_lines(text, names, path):
    """{name: value} of the 'name = value' lines whose name is one of names; a garbled value fails."""
    values = {}
    for name, value in FIGURE_LINE.findall(text):
        if not any(named(name, wanted) for wanted in names):
            continue
        try:
            values[name] = float(value)
        except ValueError:
            raise FinsizerError(f"{path}: {name} = {value!r} is not a number") from None
        if not math.isfinite(values[name]):
            raise FinsizerError(f"{path}: {name} = {value!r} is not a finite number")
    return values


def read_figures(folder, names, log="command.log"):
    """{corner: {name: value}} from each corner's log of a command bench; every name must be there."""
    folder = Path(folder)
    corners = sorted(path.name for path in folder.iterdir() if path.is_dir()) if folder.is_dir() else []
    if not corners:
        raise FinsizerError(f"{folder}: no corner runs of the bench")
    found = {}
    for corner in corners:
        path = folder / corner / log
        if not path.is_file():
            raise FinsizerError(f"{path}: missing")
        values = figure_lines(path.read_text(errors="replace"), names, path)
        for wanted in names:
            if not any(named(name, wanted) for name in values):
                raise FinsizerError(f"{path}: no figure {wanted}")
        found[corner] = values
    return found


def sfdr_agreement(sizing, simulated, held=SFDR_HELD, band=SFDR_BAND_DB):
    """Rows of (corner, predicted, schematic, extracted, error dB, held, within) for the branch's SFDR."""
    try:
        predicted = sizing["cells"]["sampling_branch"]["predicted"]
    except KeyError:
        raise FinsizerError("the sizing result holds no predicted SFDR of the sampling branch") from None
    for corner in held:
        if corner not in simulated:
            raise FinsizerError(f"no simulated SFDR of the sampling branch at {corner}")
    rows = []
    for corner, figures in simulated.items():
        if corner not in predicted:
            raise FinsizerError(f"no predicted SFDR of the sampling branch at {corner}")
        error = predicted[corner]["sfdr_db"] - figures["sfdr_db"]
        rows.append({"corner": corner, "predicted": predicted[corner]["sfdr_db"], "schematic": figures["sfdr_db"],
                     "error_db": error, "held": corner in held,
                     "within": abs(error) <= band if corner in held else None})
    return rows


def sfdr_limit(path=LIMITS):
    """The least SFDR of the specification's sfdr row."""
    rows = [row for row in read_toml(path, "no such limits file").get("spec", []) if row.get("name") == "sfdr"]
    if len(rows) != 1 or not isinstance(rows[0].get("min"), (int, float)):
        raise FinsizerError(f"{path}: no sfdr row with a min")
    return float(rows[0]["min"])


def hold_extracted(rows, extracted, limit):
    """Adds the extracted SFDR to the rows; fails where a corner is missing or below the limit.

    The sign-off runs the sfdr row only on its mismatch samples at tt, so
    this check holds the extracted branch to the row at every corner."""
    for row in rows:
        if row["corner"] not in extracted:
            raise FinsizerError(f"no extracted SFDR of the sampling branch at {row['corner']}")
        row["extracted"] = extracted[row["corner"]]["sfdr_db"]
    low = min(rows, key=lambda row: row["extracted"])
    if low["extracted"] < limit:
        raise FinsizerError(f"the extracted sampling branch gives {low['extracted']:.2f} dB of SFDR at "
                            f"{low['corner']}, under the {limit:g} dB of the sfdr row")
    return rows


def junction_rows(simulated, limit=JUNCTION_MAX):
    """Per corner the largest forward current of any well junction, the highest well voltage, and the currents.

    Fails where a junction conducts limit or more forward: a forward-biased
    well would carry the charge of the bottom plate away."""
    rows = []
    for corner, figures in simulated.items():
        junctions = {name: value for name, value in figures.items() if name.startswith("junction_")}
        wells = {name: value for name, value in figures.items() if name.startswith("well_")}
        if not junctions or not wells:
            raise FinsizerError(f"{REF_BENCH} at {corner} printed no junction currents or well voltages")
        worst = max(junctions, key=junctions.get)
        well = max(wells, key=wells.get)
        if junctions[worst] >= limit:
            raise FinsizerError(f"{REF_BENCH} at {corner}: {worst} = {junctions[worst]:.4g} uA forward, "
                                f"at or above {limit:g} uA")
        rows.append({"corner": corner, "junction": worst[len("junction_"):-len("_ua")], "junction_ua": junctions[worst],
                     "well": well[len("well_"):-len("_mv")], "well_mv": wells[well],
                     "idd_mean_ua": figures["idd_mean_ua"], "idd_peak_ua": figures["idd_peak_ua"],
                     "charge_error_pct": figures["charge_error_pct"],
                     "charge_error_diff_pct": figures["charge_error_diff_pct"],
                     "charge_linearity_pct": figures["charge_linearity_pct"]})
    return rows


def branch_report(sfdr, junctions, band=SFDR_BAND_DB):
    lines = [f"# Sampling branch: tracking model against sampler_sfdr on the schematic (band {band:g} dB)", "",
             "| corner | predicted dB | schematic dB | extracted dB | error dB | held | within |",
             "|---|---|---|---|---|---|---|"]
    for row in sfdr:
        within = "" if row["within"] is None else ("yes" if row["within"] else "NO")
        extracted = "" if row.get("extracted") is None else f"{row['extracted']:.1f}"
        lines.append(f"| {row['corner']} | {row['predicted']:.1f} | {row['schematic']:.1f} | {extracted} | "
                     f"{row['error_db']:+.1f} | {'yes' if row['held'] else 'no'} | {within} |")
    lines += ["", "# Real references on the schematic (sampler_ref)", "",
              "| corner | largest forward junction | uA | highest well | mV | idd mean uA | idd peak uA | "
              "charge error % | differential % | linearity % |", "|---|---|---|---|---|---|---|---|---|---|"]
    for row in junctions:
        lines.append(f"| {row['corner']} | {row['junction']} | {row['junction_ua']:.3g} | {row['well']} | "
                     f"{row['well_mv']:.0f} | {row['idd_mean_ua']:.2f} | {row['idd_peak_ua']:.0f} | "
                     f"{row['charge_error_pct']:.2f} | {row['charge_error_diff_pct']:.3f} | "
                     f"{row['charge_linearity_pct']:.4f} |")
    return "\n".join(lines) + "\n"


def fft_module():
    path = Path("benches/sampler_fft.py")
    spec = importlib.util.spec_from_file_location("sampler_fft", path)
    if spec is None or not path.is_file():
        raise FinsizerError(f"{path}: the FFT post script is missing")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def plot_spectra(folder, corners, path):
    """The differential charge's spectrum (d = 1) of each corner's run, in dB against the tone."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fft = fft_module()
    figure, axes = plt.subplots(1, len(corners), figsize=(5.5 * len(corners), 3.8), squeeze=False)
    for axis, corner in zip(axes[0], corners):
        charges = fft.read_charges(Path(folder) / corner / "charges.txt")
        samples = fft.sequence(charges, 1)
        amplitude = np.abs(np.fft.rfft(samples))[1:]
        level = 20 * np.log10(np.maximum(amplitude, 1e-300) / amplitude[0])
        axis.bar(np.arange(1, len(level) + 1), level + 160, bottom=-160, width=0.6)
        axis.set_ylim(-160, 5)
        axis.set_title(f"{corner}, d = 1, schematic")
        axis.set_xlabel("bin (1 MHz each)")
        axis.set_ylabel("dB against the tone")
        axis.grid(True, alpha=0.3)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=110)
    plt.close(figure)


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
# OTA: figures
# ---------------------------------------------------------------------------

OTA_CELL     = "fc_ota"
OTA_HELD     = "tt"                  # corner held to the bands, the others reported
OTA_CORNERS  = ("tt", "ss_hot", "ss_cold", "ff_cold")
OTA_JOBS     = 3
OTA_RUNS     = "ota_runs"
OTA_LOGS     = {"ota_settle": "command.log", "ota_dc": "run.log", "ota_noise": "run.log",
                "ota_slew": "run.log", "ota_ac": "run.log"}          # longest run first
OTA_PRINTED  = {"ota_settle": ("settled_*", "unsettled_largest", "cm_excursion_mv", "gain_db_*", "loop_*"),
                "ota_dc":     ("idd_ma", "gain_min_db", "gain_db_*"),
                "ota_noise":  ("noise_uvrms",),
                "ota_slew":   ("slew_vus", "slew_rise_vus", "slew_fall_vus"),
                "ota_ac":     ("gbw_mhz", "pm_deg")}
BODE_BENCH   = "ota_bode"
BODE_DECK    = "benches/ota_bode.sp"
BODE_CURVE   = "bode.txt"
SIGNOFF_JSON = "build/signoff/first_integrator/report.json"
GAIN_RANGE   = 0.5                   # V, differential output range of the dc_gain row
SETTLED      = re.compile(r"^settled_(m|p)?(\d+p\d+)_(m|p)(\d+p\d+)$")
GAIN_POINT   = re.compile(r"^gain_db_(m|p)?(\d+p\d+)$")


@dataclass(frozen=True)
class Figure:
    name:  str                       # key of the prediction and of the report
    bench: str
    unit:  str
    band:  float = None              # None: reported beside, not banded
    error: str = "dB"                # dB or deg: a difference; %: against the schematic


OTA_FIGURES = (
    Figure("gain_min_db",       "ota_dc",     "dB",    3.0,  "dB"),
    Figure("gbw_mhz",           "ota_ac",     "MHz",   20.0, "%"),
    Figure("pm_deg",            "ota_ac",     "deg",   7.0,  "deg"),
    Figure("slew_vus",          "ota_slew",   "V/us",  20.0, "%"),
    Figure("idd_ma",            "ota_dc",     "mA",    10.0, "%"),
    Figure("unsettled_largest", "ota_settle", "",      30.0, "%"),
    Figure("loop_sfdr_db",      "ota_settle", "dB",    5.0,  "dB"),
    Figure("noise_uvrms",       "ota_noise",  "uVrms", None, "%"),
    Figure("loop_sndr_db",      "ota_settle", "dB",    None, "dB"),
    Figure("loop_peak_v",       "ota_settle", "V",     None, "%"),
)


@dataclass(frozen=True)
class Run:
    bench:  str
    corner: str
    log:    Path
    values: dict
    fault:  str = None               # the first error line of the run


def printed_volts(sign, digits):
    """A voltage of a figure name: m0p85 is -0.85, p0p5 is 0.5, 0p00 is 0."""
    value = float(digits.replace("p", "."))
    return -value if sign == "m" else value


def fault_line(text, bench):
    """The first line of a log that tells why a run failed, or None."""
    pattern = rf"(?im)^\s*(?:(?:error|fatal)\b.*|.*timestep too small.*|.*simulation\(s\) aborted.*|{bench}: .*)$"
    found = re.search(pattern, text)
    return found[0].strip() if found else None


def read_ota_run(folder, bench):
    """The figures that one run of an OTA bench printed; a garbled figure fails, a missing one is left out.

    An error line voids every figure of a deck, as it does in signoff. The
    runner of ota_settle prints its figures only after its simulations have
    ended, so those it printed before it failed still stand."""
    path = Path(folder) / OTA_LOGS[bench]
    if not path.is_file():
        raise FinsizerError(f"{path}: missing")
    text = path.read_text(errors="replace")
    values = figure_lines(text, OTA_PRINTED[bench], path)
    fault = fault_line(text, bench)
    if fault and OTA_LOGS[bench] == "run.log":
        values = {}
    return Run(bench, path.parent.name, path, values, fault)


def settled_points(values):
    """{(start, output step): settled fraction} of the settled_* figures of ota_settle."""
    found = {}
    for name, value in values.items():
        match = SETTLED.match(name)
        if match:
            found[printed_volts(match[1], match[2]), printed_volts(match[3], match[4])] = value
    return found


def unsettled_largest(settled):
    """(unsettled fraction, start, step) of the worst point of the largest step, over starts and polarities.

    A fraction above 1 is an overshoot, and counts by its distance from 1."""
    if not settled:
        raise FinsizerError("no settled fraction to take the largest step from")
    largest = max(abs(step) for _, step in settled)
    chosen = [(abs(1.0 - fraction), start, step) for (start, step), fraction in settled.items()
              if abs(abs(step) - largest) < 1e-9]
    return max(chosen, key=lambda point: point[0])


def gain_points(values):
    """{differential output: gain in dB} of the gain_db_* figures of ota_dc."""
    found = {}
    for name, value in values.items():
        match = GAIN_POINT.match(name)
        if match:
            found[printed_volts(match[1], match[2])] = value
    return dict(sorted(found.items()))


def ota_values(runs):
    """({figure: value}, {figure: reason}) of one corner's runs, the reason saying why a figure has no value."""
    values, missing = {}, {}
    for figure in OTA_FIGURES:
        run = runs.get(figure.bench)
        if run is None:
            raise FinsizerError(f"no run of {figure.bench} for {figure.name}")
        if figure.name == "unsettled_largest":
            settled = settled_points(run.values)
            value = unsettled_largest(settled)[0] if settled else None
        else:
            value = run.values.get(figure.name)
        if value is not None:
            values[figure.name] = value
            continue
        missing[figure.name] = f"{run.bench} at {run.corner} gave no {figure.name}" + \
                               (f": {run.fault}" if run.fault else f"; see {run.log}")
    return values, missing


# ---------------------------------------------------------------------------
# OTA: agreement
# ---------------------------------------------------------------------------

def ota_predictions(sizing):
    """{corner: predicted figures} of the OTA in the sizing result."""
    try:
        predicted = sizing["cells"][OTA_CELL]["predicted"]
    except (KeyError, TypeError):
        raise FinsizerError(f"the sizing result holds no predictions of {OTA_CELL}") from None
    if not isinstance(predicted, dict) or OTA_HELD not in predicted:
        raise FinsizerError(f"the sizing result holds no prediction of {OTA_CELL} at {OTA_HELD}")
    return predicted


def ota_error(figure, predicted, simulated):
    """The prediction's error against the schematic: a difference in dB or deg, or a percentage."""
    if figure.error == "%":
        return 100.0 * (predicted - simulated) / simulated if simulated else math.inf
    return predicted - simulated


def corner_order(corner):
    return (OTA_CORNERS.index(corner) if corner in OTA_CORNERS else len(OTA_CORNERS), corner)


def ota_agreement(sizing, simulated, extracted=None):
    """Rows of every figure at every simulated corner: predicted, schematic, error, band and verdict.

    simulated is {corner: (values, reasons)} of ota_values. A figure held to its
    band that has no value or no prediction is a miss, with its reason."""
    predicted = ota_predictions(sizing)
    if OTA_HELD not in simulated:
        raise FinsizerError(f"no simulation of {OTA_CELL} at {OTA_HELD}")
    extracted = extracted or {}
    rows = []
    for figure in OTA_FIGURES:
        for corner in sorted(simulated, key=corner_order):
            values, missing = simulated[corner]
            if not isinstance(predicted.get(corner), dict):
                raise FinsizerError(f"no prediction of {OTA_CELL} at corner {corner}")
            if figure.name not in predicted[corner]:
                raise FinsizerError(f"the prediction of {OTA_CELL} at {corner} holds no {figure.name}")
            guess, measured = predicted[corner][figure.name], values.get(figure.name)
            if guess is not None and (isinstance(guess, bool) or not isinstance(guess, (int, float))
                                      or not math.isfinite(guess)):
                raise FinsizerError(f"the prediction of {OTA_CELL} at {corner} gives {figure.name} = {guess!r}, "
                                    f"not a finite number")
            held = corner == OTA_HELD and figure.band is not None
            error, reason = None, None
            if measured is None:
                verdict, reason = "no value", missing.get(figure.name, f"no {figure.name} at {corner}")
            elif guess is None:
                verdict, reason = "no prediction", f"the sizing result gives no {figure.name} at {corner}"
            else:
                error = ota_error(figure, guess, measured)
                if not held:
                    verdict = "reported"
                elif abs(error) <= figure.band:
                    verdict = "within"
                else:
                    verdict = "outside"
                    reason = (f"predicted {guess:.4g}, schematic {measured:.4g} {figure.unit}".rstrip() +
                              f": {error:+.2f} {figure.error} off, against a band of {figure.band:g} {figure.error}")
            after = extracted.get(figure.name) if corner == OTA_HELD else None
            rows.append({"figure": figure.name, "bench": figure.bench, "unit": figure.unit, "corner": corner,
                         "predicted": guess, "schematic": measured, "error": error, "error_unit": figure.error,
                         "band": figure.band, "held": held, "within": verdict == "within" if held else None,
                         "verdict": verdict, "reason": reason,
                         "extracted": None if after is None else after["value"],
                         "extracted_at": None if after is None else after["where"]})
    return rows


def ota_rows_of_limits(path=LIMITS):
    """{figure: row name} of the specification's rows that an OTA bench measures."""
    found = {}
    for row in read_toml(path, "no such limits file").get("spec", []):
        bench, _, name = str(row.get("figure", "")).partition(".")
        if bench in OTA_LOGS and row.get("name"):
            found[name] = row["name"]
    return found


def ota_extracted(path=SIGNOFF_JSON, limits=LIMITS):
    """{figure: {row, value, where}} of the OTA rows that a sign-off run measured on the extracted OTA.

    A row that the run measured only on the schematic, or did not measure, is left out."""
    path = Path(path)
    if not path.is_file():
        return {}
    report = read_json(path, "no sign-off report")
    figures = report.get("figures", {}) if isinstance(report, dict) else {}
    items = report.get("checks", {}).get("spec", {}).get("items", []) if isinstance(report, dict) else []
    texts = {item.get("name"): str(item.get("text", "")) for item in items if isinstance(item, dict)}
    found = {}
    for figure, row in ota_rows_of_limits(limits).items():
        value = figures.get(f"spec.{row}")
        if value is None:
            continue
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FinsizerError(f"{path}: figure spec.{row} = {value!r} is not a finite number")
        where = re.search(r"\) at (.+?)(?:; |$)", texts.get(row, ""))
        found[figure] = {"row": row, "value": float(value), "where": where[1] if where else ""}
    return found


def number(value, digits=4):
    return "" if value is None else f"{value:.{digits}g}"


def ota_report(rows, extracted_asked=False, limits=LIMITS):
    held = [row for row in rows if row["corner"] == OTA_HELD]
    measured = ota_rows_of_limits(limits)
    lines = [f"# {OTA_CELL}: predictions against ngspice on the schematic at {OTA_HELD}", "",
             "| figure | unit | predicted | schematic | error | band | verdict | extracted (worst corner) |",
             "|---|---|---|---|---|---|---|---|"]
    for row in held:
        error = "" if row["error"] is None else f"{row['error']:+.2f} {row['error_unit']}"
        band = "" if row["band"] is None else f"{row['band']:g} {row['error_unit']}"
        if row["extracted"] is not None:
            after = f"{number(row['extracted'])} at {row['extracted_at']}"
        else:
            after = "not run" if row["figure"] in measured else "no row"
        lines.append(f"| {row['figure']} | {row['unit']} | {number(row['predicted'])} | {number(row['schematic'])} | "
                     f"{error} | {band} | {row['verdict']} | {after} |")

    corners = list(dict.fromkeys(row["corner"] for row in rows))
    lines += ["", "# Predicted / schematic at every corner (only tt is banded)", "",
              "| figure | " + " | ".join(corners) + " |", "|---" * (len(corners) + 1) + "|"]
    for figure in dict.fromkeys(row["figure"] for row in rows):
        cells = []
        for corner in corners:
            row = next(row for row in rows if row["figure"] == figure and row["corner"] == corner)
            cells.append(f"{number(row['predicted'])} / {number(row['schematic']) or 'no value'}")
        lines.append(f"| {figure} | " + " | ".join(cells) + " |")

    misses = [row for row in held if row["held"] and not row["within"]]
    lines += ["", f"{len([row for row in held if row['held']]) - len(misses)} of "
                  f"{len([row for row in held if row['held']])} banded figures within their band at {OTA_HELD}."]
    if misses:
        lines += ["", "Misses:", ""] + [f"- {row['figure']}: {row['reason']}" for row in misses]
    others = [row for row in rows if row["corner"] != OTA_HELD and row["verdict"] == "no value"]
    if others:
        lines += ["", "Figures without a value at the other corners:", ""] + \
                 [f"- {row['figure']} at {row['corner']}: {row['reason']}" for row in others]
    if extracted_asked:
        lines += ["", f"Extracted figures are the worst corner of each row in {SIGNOFF_JSON}, where it exists."]
    else:
        lines += ["", "The extracted figures were not asked for (--extracted)."]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# OTA: runs
# ---------------------------------------------------------------------------

def ota_folder(root, bench, corner):
    return Path(root) / f"{bench}.{corner}" / "spec" / bench / corner


def ota_sim(bench, corner, root, config=CONFIG):
    """One bench at one corner on the schematic, through signoff sim; returns the run folder."""
    out = Path(root) / f"{bench}.{corner}"
    said = run_signoff(["signoff", "sim", str(config), bench, "--schematic", "--corner", corner, "--samples", "0",
                        "-j", "1", "--out", str(out)], strict=False)
    folder = ota_folder(root, bench, corner)
    if not folder.is_dir():
        raise FinsizerError(f"{folder}: signoff sim made no run folder: {said[-300:]}")
    return folder


def run_ota_benches(root, corners=OTA_CORNERS, jobs=OTA_JOBS):
    """Every OTA bench at every corner, jobs at a time; returns {corner: {bench: Run}} and {run: seconds}."""

    def timed(pair):
        start = time.monotonic()
        ota_sim(*pair, root)
        return time.monotonic() - start

    pairs = [(bench, corner) for bench in OTA_LOGS for corner in corners]
    with ThreadPoolExecutor(jobs) as pool:
        seconds = list(pool.map(timed, pairs))
    runs = {corner: {} for corner in corners}
    for bench, corner in pairs:
        runs[corner][bench] = read_ota_run(ota_folder(root, bench, corner), bench)
    return runs, {f"{bench}.{corner}": round(taken, 1) for (bench, corner), taken in zip(pairs, seconds)}


def bode_config(root):
    """A configuration that holds the Bode deck beside the sign-off's own corners."""
    path = Path(root) / f"{BODE_BENCH}.toml"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f'include = "{LIMITS}"\n\n'
                    f'[library]\ncells     = ["{OTA_CELL}"]\nlayout    = ""\nschematic = "build/spice/{{cell}}.spice"\n\n'
                    f'[[bench]]\nname = "{BODE_BENCH}"\ndeck = "{BODE_DECK}"\n')
    return path


def read_bode(path):
    """(frequency, gain dB, phase deg) arrays of the curve that ota_bode writes."""
    path = Path(path)
    if not path.is_file():
        raise FinsizerError(f"{path}: missing")
    rows = []
    for count, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words or words[0] == "frequency":
            continue
        try:
            if len(words) != 3:
                raise ValueError(f"{len(words)} fields, not 3")
            rows.append([float(word) for word in words])
        except ValueError as error:
            raise FinsizerError(f"{path}: line {count} {line.strip()!r} does not parse ({error})") from None
    if len(rows) < 2 or not np.all(np.isfinite(rows)):
        raise FinsizerError(f"{path}: fewer than 2 finite points")
    frequency, gain_db, phase_deg = np.array(rows).T
    return frequency, gain_db, phase_deg


def read_bode_figures(folder):
    """GBW and phase margin that the Bode deck printed, None where it printed none."""
    path = Path(folder) / "run.log"
    if not path.is_file():
        raise FinsizerError(f"{path}: missing")
    values = {}
    for name, value in FIGURE_LINE.findall(path.read_text(errors="replace")):
        if name in ("gbw_mhz", "pm_deg", "bode_points"):
            try:
                values[name] = float(value)
            except ValueError:
                raise FinsizerError(f"{path}: {name} = {value!r} is not a number") from None
    return {name: values.get(name) for name in ("gbw_mhz", "pm_deg", "bode_points")}


def simulated_curves(run):
    """The fraction table and gain curve that ota_settle wrote in its run folder.

    A run that ota_settle refused wrote no table, and its reason stands for it."""
    folder = run.log.parent
    if run.fault and not (folder / "fractions.txt").is_file():
        raise FinsizerError(run.fault)
    return modulator.read_fraction_table(folder / "fractions.txt"), modulator.read_gain_curve(folder / "gain.txt")


def read_fractions(path):
    """{(start, step): fraction} of a fractions.txt of ota_settle, fractions above 1 kept."""
    return {(start, step): fraction for _, _, (start, step, fraction) in modulator.data_lines(path, 3)}


def predicted_settled(predicted, corner):
    """{(start, step): fraction} of the prediction at one corner."""
    found = predicted.get(corner, {}).get("settled")
    if not isinstance(found, dict) or not found:
        raise FinsizerError(f"the prediction of {OTA_CELL} at {corner} holds no settled fractions")
    try:
        return {tuple(float(word) for word in key.split()): float(value) for key, value in found.items()}
    except (TypeError, ValueError):
        raise FinsizerError(f"the settled fractions of {OTA_CELL} at {corner} are not numbers") from None


def predicted_gain(predicted, corner):
    """[(differential output, gain dB)] of the prediction at one corner, rising in output."""
    found = predicted.get(corner, {}).get("gain_curve_db")
    if not isinstance(found, dict) or not found:
        raise FinsizerError(f"the prediction of {OTA_CELL} at {corner} holds no gain curve")
    try:
        return sorted((float(key), float(value)) for key, value in found.items())
    except (TypeError, ValueError):
        raise FinsizerError(f"the gain curve of {OTA_CELL} at {corner} holds a value that is not a number") from None


def predicted_curves(predicted, corner=OTA_HELD):
    """The fraction table and gain curve of one corner's prediction, as the modulator reads them."""
    source = Path(f"{OTA_CELL} prediction at {corner}")
    settled = predicted_settled(predicted, corner)
    starts, steps = sorted({start for start, _ in settled}), sorted({step for _, step in settled})
    if len(settled) != len(starts) * len(steps):
        raise FinsizerError(f"the settled fractions of {OTA_CELL} at {corner} do not fill a grid of starts and steps")
    table = modulator.FractionTable(source, np.array(starts), np.array(steps),
                                    np.array([[settled[start, step] for step in steps] for start in starts]))
    points = predicted_gain(predicted, corner)
    curve = modulator.GainCurve(source, np.array([v for v, _ in points]), np.array([g for _, g in points]))
    return table, curve


def loop_spectrum(table, curve):
    """(frequencies in kHz, power in dB against the tone, LoopResult) of the modulator on two curves.

    The spectrum runs one bin past the 5th harmonic, which lies just above
    the band and still counts in the SFDR."""
    found = modulator.loop(table, curve)
    output = found.result.level * (2.0 * found.result.bits - 1.0)
    power = modulator.power_spectrum(output)
    clock = modulator.Options().clock
    tone = float(np.sum(power[modulator.TONE_BIN - 1:modulator.TONE_BIN + 2]))
    bins = np.arange(1, modulator.HARMONICS[-1] * modulator.TONE_BIN + 2)
    level = 10 * np.log10(np.maximum(power[bins], 1e-300) / tone)
    return bins * clock / len(output) / 1e3, level, found


# ---------------------------------------------------------------------------
# OTA: plots
# ---------------------------------------------------------------------------

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(figure, path):
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=110)
    pyplot().close(figure)


def plot_bode(curve, predicted_gbw, bode, path):
    """Differential open-loop gain and phase at tt, with the predicted and simulated GBW."""
    plt = pyplot()
    frequency, gain_db, phase_deg = curve
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7, 6), sharex=True)
    upper.semilogx(frequency, gain_db, color="C0", label="schematic, tt, 2 pF per output")
    lower.semilogx(frequency, phase_deg, color="C0")
    for axis in (upper, lower):
        if predicted_gbw is not None:
            axis.axvline(predicted_gbw * 1e6, color="C1", linestyle="--",
                         label=f"predicted GBW {predicted_gbw:.0f} MHz")
        if bode.get("gbw_mhz") is not None:
            axis.axvline(bode["gbw_mhz"] * 1e6, color="C0", linestyle=":",
                         label=f"simulated GBW {bode['gbw_mhz']:.0f} MHz")
        axis.grid(True, which="both", alpha=0.3)
    upper.axhline(0, color="k", linewidth=0.6)
    upper.set_ylabel("gain (dB)")
    lower.set_ylabel("phase (deg)")
    lower.set_xlabel("frequency (Hz)")
    margin = "" if bode.get("pm_deg") is None else f", phase margin {bode['pm_deg']:.1f} deg"
    upper.set_title(f"{OTA_CELL} open-loop gain v(outp, outn)/v(inp, inn){margin}")
    upper.legend(fontsize=7)
    save(figure, path)


def plot_gain(runs, predicted, path):
    """DC gain against differential output at each corner, simulated (ota_dc) and predicted."""
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(7, 4.5))
    axis.axvspan(-GAIN_RANGE, GAIN_RANGE, color="0.9", label=f"dc_gain row, +-{GAIN_RANGE:g} V")
    for index, corner in enumerate(sorted(runs, key=corner_order)):
        colour = f"C{index}"
        points = gain_points(runs[corner]["ota_dc"].values)
        if points:
            axis.plot(list(points), list(points.values()), "o-", color=colour, markersize=4,
                      label=f"{corner} schematic")
        curve = predicted_gain(predicted, corner)
        axis.plot([v for v, _ in curve], [g for _, g in curve], "--", color=colour, label=f"{corner} predicted")
    axis.set_xlabel("differential output (V)")
    axis.set_ylabel("DC gain (dB)")
    axis.set_title(f"{OTA_CELL} DC gain over the output range")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    save(figure, path)


def plot_settled(fractions, predicted, path, note=None):
    """Settled fraction at T_settle against the output step, one line per start, at tt."""
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(7, 4.5))
    settled = predicted_settled(predicted, OTA_HELD)
    for index, start in enumerate(sorted({start for start, _ in settled})):
        colour = f"C{index}"
        if fractions:
            points = sorted((step, value) for (at, step), value in fractions.items() if abs(at - start) < 1e-9)
            axis.plot([s for s, _ in points], [f for _, f in points], "o-", color=colour, markersize=4,
                      label=f"start {start:+.2f} V schematic")
        points = sorted((step, value) for (at, step), value in settled.items() if at == start)
        axis.plot([s for s, _ in points], [f for _, f in points], "--", color=colour,
                  label=f"start {start:+.2f} V predicted")
    axis.axhline(1.0, color="k", linewidth=0.6)
    axis.set_xlabel("differential output step (V)")
    axis.set_ylabel("settled fraction at T_settle")
    axis.set_title(f"{OTA_CELL} in the integrating phase, {OTA_HELD}")
    if note:
        axis.text(0.02, 0.03, "\n".join(textwrap.wrap(note, 90)), transform=axis.transAxes, fontsize=6)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    save(figure, path)


def plot_loop(simulated, predicted, path):
    """Spectrum of the modulator on the simulated curves at tt, beside the one on the predicted curves.

    simulated and predicted are each (kHz, dB, LoopResult) of loop_spectrum,
    or the reason why the modulator gave no spectrum."""
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(7.5, 4.8))
    title = [f"Behavioural modulator with the curves of {OTA_CELL} at {OTA_HELD}"]
    for label, found, colour in (("simulated curves", simulated, "C0"), ("predicted curves", predicted, "C1")):
        if isinstance(found, str):
            title += textwrap.wrap(f"{label}: refused, {found}", 100)
            continue
        frequency, level, result = found
        figures = f"SFDR {result.sfdr_db:.1f} dB, SNDR {result.sndr_db:.1f} dB"
        axis.plot(frequency, level, color=colour, linewidth=0.8, label=f"{label}: {figures}")
        title.append(f"{label}: {figures}")
    band = modulator.BAND / 1e3
    axis.axvline(band, color="k", linestyle=":", linewidth=0.8, label=f"band edge {band:.0f} kHz")
    for order in modulator.HARMONICS:
        axis.axvline(order * modulator.TONE_BIN * modulator.Options().clock / modulator.LOOP_COUNT / 1e3,
                     color="0.6", linewidth=0.5, linestyle="--")
    axis.set_xlabel("frequency (kHz); harmonics 2 to 5 dashed")
    axis.set_ylabel("power per bin, dB against the tone")
    axis.set_title("\n".join(title), fontsize=8)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, loc="lower left")
    save(figure, path)


# ---------------------------------------------------------------------------
# OTA: command
# ---------------------------------------------------------------------------

def refusal(error):
    """The reason of a refused loop run, with each file named without its folder."""
    return FILE_PATH.sub(r"\1", str(error))


def compare_ota(sizing, out, extracted_asked):
    """Runs the OTA benches and the Bode deck, and writes ota.md, ota.json and the plots."""
    start = time.monotonic()
    predicted = ota_predictions(sizing)
    root = out / OTA_RUNS
    runs, seconds = run_ota_benches(root)
    bode_folder = ota_sim(BODE_BENCH, OTA_HELD, root, config=bode_config(root))
    bode = read_bode_figures(bode_folder)

    simulated = {corner: ota_values(corner_runs) for corner, corner_runs in runs.items()}
    extracted = ota_extracted() if extracted_asked else {}
    rows = ota_agreement(sizing, simulated, extracted)

    # plots
    plot_bode(read_bode(bode_folder / BODE_CURVE), predicted[OTA_HELD]["gbw_mhz"], bode, out / "fc_ota_bode.png")
    plot_gain(runs, predicted, out / "fc_ota_gain.png")
    settle = runs[OTA_HELD]["ota_settle"]
    fractions_path = settle.log.parent / "fractions.txt"
    fractions = read_fractions(fractions_path) if fractions_path.is_file() else {}
    plot_settled(fractions, predicted, out / "fc_ota_settled.png",
                 None if fractions else f"ota_settle wrote no {fractions_path}")
    loop = {}
    for label, curves, source in (("simulated", simulated_curves, settle),
                                  ("predicted", predicted_curves, predicted)):
        try:
            loop[label] = loop_spectrum(*curves(source))
        except FinsizerError as error:
            loop[label] = refusal(error)
    plot_loop(loop["simulated"], loop["predicted"], out / "fc_ota_loop.png")

    figures = {label: (found if isinstance(found, str) else
                       {"sfdr_db": found[2].sfdr_db, "sndr_db": found[2].sndr_db, "peak_v": found[2].peak_first})
               for label, found in loop.items()}
    data = {"rows": rows, "bode": bode, "loop": figures, "extracted_asked": extracted_asked,
            "seconds": {"runs": seconds, "total": round(time.monotonic() - start, 1)}}
    (out / "ota.json").write_text(json.dumps(data, indent=1) + "\n")
    (out / "ota.md").write_text(ota_report(rows, extracted_asked))
    return rows, data["seconds"]["total"]


def print_ota(rows, seconds, out):
    held = [row for row in rows if row["held"]]
    misses = [row for row in held if not row["within"]]
    print(f"finsizer compare: {len(held) - len(misses)} of {len(held)} OTA figures within their band at {OTA_HELD} "
          f"({seconds:.0f} s); report in {out / 'ota.md'}")
    for row in misses:
        print(f"finsizer compare: OTA miss: {row['figure']} at {row['corner']}: {row['reason']}")


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def main(arguments):
    sizing = read_sizing(arguments.sizing)
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)

    # OTA: every bench at every corner, held at tt
    rows, seconds = compare_ota(sizing, out, arguments.extracted)
    print_ota(rows, seconds, out)

    # clock generator and CMFB at every corner
    from finsizer.compare_clocking import compare_clocking
    compare_clocking(sizing, out, arguments.extracted)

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

    # sampling branch: SFDR at every corner, the real-reference bench at every corner
    folder = signoff_sim(SFDR_BENCH, schematic=True)
    sfdr = sfdr_agreement(sizing, read_figures(folder, ["sfdr_db", "sfdr_d1_db", "sfdr_d0_db"]))
    plot_spectra(folder, list(SFDR_HELD), out / "sfdr_spectra.png")
    if arguments.extracted:
        hold_extracted(sfdr, read_figures(signoff_sim(SFDR_BENCH, schematic=False), ["sfdr_db"]), sfdr_limit())
    ref = junction_rows(read_figures(signoff_sim(REF_BENCH, schematic=True),
                                     ["junction_*", "well_*", "idd_mean_ua", "idd_peak_ua", "charge_error_pct",
                                      "charge_error_diff_pct", "charge_linearity_pct"]))
    (out / "branch.json").write_text(json.dumps({"sfdr": sfdr, "ref": ref}, indent=1) + "\n")
    (out / "branch.md").write_text(branch_report(sfdr, ref))
    for row in sfdr:
        state = {None: "reported", True: "within the band", False: "OUTSIDE the band"}[row["within"]]
        extracted = "" if row.get("extracted") is None else f", extracted {row['extracted']:.1f} dB"
        print(f"finsizer compare: SFDR at {row['corner']} predicted {row['predicted']:.1f} dB, schematic "
              f"{row['schematic']:.1f} dB ({row['error_db']:+.1f} dB), {state}{extracted}")
    print(f"finsizer compare: no well junction at or above {JUNCTION_MAX:g} uA forward; report in {out / 'branch.md'}")
