# ---------------------------------------------------------------------------
# compare_ota.py   Folded-cascode OTA predictions against its benches
# ---------------------------------------------------------------------------

import json
import math
import re
import textwrap
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from finsizer import modulator
from finsizer.compare_common import (FIGURE_LINE, LIMITS, SIGNOFF_DIR, Sim, corner_names, corner_order, fault_line,
                                     figure_lines, pyplot, refusal, save)
from finsizer.errors import FinsizerError, read_toml

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

OTA_CELL     = "fc_ota"
OTA_HELD     = "tt"                  # corner held to the bands, the others reported
OTA_LOGS     = {"ota_settle": "command.log", "ota_dc": "run.log", "ota_slew": "run.log",
                "ota_noise": "run.log", "ota_ac": "run.log"}          # longest run first
OTA_PRINTED  = {"ota_settle": ("settled_*", "unsettled_largest", "cm_excursion_mv", "gain_db_*", "loop_*"),
                "ota_dc":     ("idd_ma", "gain_min_db", "gain_db_*"),
                "ota_noise":  ("noise_uvrms",),
                "ota_slew":   ("slew_vus", "slew_rise_vus", "slew_fall_vus"),
                "ota_ac":     ("gbw_mhz", "pm_deg")}
BODE_BENCH   = "ota_bode"
BODE_DECK    = "benches/ota_bode.sp"
BODE_CURVE   = "bode.txt"
SETTLE_TABLE = "fractions.txt"
REFUSED      = re.compile(r"^ota_settle: (.+)$", re.M)
STRETCH_NOTE = re.compile(r"^stretch row (\w+), [^:]*: (.*)$")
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
    bench:   str
    corner:  str
    log:     Path
    values:  dict
    fault:   str = None              # the first error line of the run
    refused: str = None              # the reason of a run that ota_settle refused


@dataclass(frozen=True)
class Gap:
    reason:  str                     # why a figure has no value, with the log
    refused: bool = False            # ota_settle refused the run with its own reason


def printed_volts(sign, digits):
    """A voltage of a figure name: m0p85 is -0.85, p0p5 is 0.5, 0p00 is 0."""
    value = float(digits.replace("p", "."))
    return -value if sign == "m" else value


def read_ota_run(folder, bench):
    """The figures that one run of an OTA bench printed; a garbled figure fails, a missing one is left out.

    An error line voids every figure of a deck, as it does in signoff. The
    runner of ota_settle prints its figures only after its simulations have
    ended, so those it printed before it failed still stand. A run of
    ota_settle that printed its own reason and wrote no fraction table was
    refused by the runner, not crashed."""
    path = Path(folder) / OTA_LOGS[bench]
    if not path.is_file():
        raise FinsizerError(f"{path}: missing")
    text = path.read_text(errors="replace")
    values = figure_lines(text, OTA_PRINTED[bench], path)
    fault = fault_line(text, bench)
    if fault and OTA_LOGS[bench] == "run.log":
        values = {}
    reason = REFUSED.search(text) if bench == "ota_settle" else None
    refused = reason[1].strip() if reason and not (path.parent / SETTLE_TABLE).is_file() else None
    return Run(bench, path.parent.name, path, values, fault, refused)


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
    """({figure: value}, {figure: Gap}) of one corner's runs, the gap saying why a figure has no value."""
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
        if run.refused:
            missing[figure.name] = Gap(f"{run.bench} at {run.corner} refused its run: {refusal(run.refused)}; "
                                       f"see {run.log}", refused=True)
        else:
            missing[figure.name] = Gap(f"{run.bench} at {run.corner} gave no {figure.name}" +
                                       (f": {run.fault}" if run.fault else "") + f"; see {run.log}")
    return values, missing


# ---------------------------------------------------------------------------
# Agreement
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


def ota_agreement(sizing, simulated, extracted=None, held=OTA_HELD, corners=None):
    """Rows of every figure at every simulated corner: predicted, schematic, error, band and verdict.

    simulated is {corner: (values, gaps)} of ota_values. A figure held to its
    band that has no value or no prediction is a miss, with its reason. With
    held None no corner is held, as in the run of the other corners."""
    predicted = ota_predictions(sizing)
    if held is not None and held not in simulated:
        raise FinsizerError(f"no simulation of {OTA_CELL} at {held}")
    extracted = extracted or {}
    order = corners or corner_names()
    rows = []
    for figure in OTA_FIGURES:
        for corner in sorted(simulated, key=lambda name: corner_order(name, order)):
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
            is_held = corner == held and figure.band is not None
            error, reason = None, None
            if measured is None:
                gap = missing.get(figure.name, Gap(f"no {figure.name} at {corner}"))
                verdict, reason = ("refused" if gap.refused else "no value"), gap.reason
            elif guess is None:
                verdict, reason = "no prediction", f"the sizing result gives no {figure.name} at {corner}"
            else:
                error = ota_error(figure, guess, measured)
                if not is_held:
                    verdict = "reported"
                elif abs(error) <= figure.band:
                    verdict = "within"
                else:
                    verdict = "outside"
                    reason = (f"predicted {guess:.4g}, schematic {measured:.4g} {figure.unit}".rstrip() +
                              f": {error:+.2f} {figure.error} off, against a band of {figure.band:g} {figure.error}")
            after = extracted.get(figure.name) if corner == held else None
            rows.append({"figure": figure.name, "bench": figure.bench, "unit": figure.unit, "corner": corner,
                         "predicted": guess, "schematic": measured, "error": error, "error_unit": figure.error,
                         "band": figure.band, "held": is_held, "within": verdict == "within" if is_held else None,
                         "verdict": verdict, "reason": reason,
                         "extracted": None if after is None else after["value"],
                         "extracted_at": None if after is None else after["where"]})
    return rows


def no_values(rows):
    """The reason of every figure that a run crashed or voided; a run that ota_settle refused is not one."""
    return [f"{row['figure']}: {row['reason']}" for row in rows if row["verdict"] == "no value"]


# ---------------------------------------------------------------------------
# Extracted figures
# ---------------------------------------------------------------------------

def ota_rows_of_limits(path=LIMITS):
    """{figure: row name} of the specification's rows that an OTA bench measures."""
    found = {}
    for row in read_toml(path, "no such limits file").get("spec", []):
        bench, _, name = str(row.get("figure", "")).partition(".")
        if bench in OTA_LOGS and row.get("name"):
            found[name] = row["name"]
    return found


def ota_extracted(report, path, limits=LIMITS):
    """{figure: {row, value, where}} of the OTA rows that the sign-off measured on the extracted OTA.

    report is the sign-off's report.json as read from path. A row without a
    figure (every run of its bench failed) is left out, and the report
    says so; a row that the report does not hold fails. A stretch row is
    told in a note of the spec check, not as an item."""
    figures = report.get("figures", {}) if isinstance(report, dict) else {}
    spec = report.get("checks", {}).get("spec", {}) if isinstance(report, dict) else {}
    texts = {item.get("name"): str(item.get("text", "")) for item in spec.get("items", []) if isinstance(item, dict)}
    for note in spec.get("notes", []):
        stretch = STRETCH_NOTE.match(str(note))
        if stretch:
            texts[stretch[1]] = stretch[2]
    found = {}
    for figure, row in ota_rows_of_limits(limits).items():
        if row not in texts:
            raise FinsizerError(f"{path}: no item or stretch note of row {row} under the spec check")
        value = figures.get(f"spec.{row}")
        if value is None:
            continue
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FinsizerError(f"{path}: figure spec.{row} = {value!r} is not a finite number")
        where = re.search(r"\) at (.+?)(?:; |$)", texts[row])
        if not where:
            raise FinsizerError(f"{path}: the text of row {row} names no corner: {texts[row]!r}")
        found[figure] = {"row": row, "value": float(value), "where": where[1]}
    return found


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def number(value, digits=4):
    return "" if value is None else f"{value:.{digits}g}"


def ota_report(rows, extracted_asked=False, held=OTA_HELD, limits=LIMITS):
    at_held = [row for row in rows if row["corner"] == held]
    measured = ota_rows_of_limits(limits)
    lines = []
    if at_held:
        lines += [f"# {OTA_CELL}: predictions against ngspice on the schematic at {held}", "",
                  "| figure | unit | predicted | schematic | error | band | verdict | extracted (worst corner) |",
                  "|---|---|---|---|---|---|---|---|"]
    for row in at_held:
        error = "" if row["error"] is None else f"{row['error']:+.2f} {row['error_unit']}"
        band = "" if row["band"] is None else f"{row['band']:g} {row['error_unit']}"
        if row["extracted"] is not None:
            after = f"{number(row['extracted'])} at {row['extracted_at']}"
        elif not extracted_asked:
            after = "not asked"
        else:
            after = "no figure" if row["figure"] in measured else "no row"
        lines.append(f"| {row['figure']} | {row['unit']} | {number(row['predicted'])} | {number(row['schematic'])} | "
                     f"{error} | {band} | {row['verdict']} | {after} |")

    corners = list(dict.fromkeys(row["corner"] for row in rows))
    title = f"only {held} is banded" if at_held else "reported, none is banded"
    lines += ([""] if lines else []) + [f"# {OTA_CELL}: predicted / schematic at every corner run ({title})", "",
                                        "| figure | " + " | ".join(corners) + " |", "|---" * (len(corners) + 1) + "|"]
    for figure in dict.fromkeys(row["figure"] for row in rows):
        cells = []
        for corner in corners:
            row = next(row for row in rows if row["figure"] == figure and row["corner"] == corner)
            cells.append(f"{number(row['predicted'])} / {number(row['schematic']) or row['verdict']}")
        lines.append(f"| {figure} | " + " | ".join(cells) + " |")

    banded = [row for row in at_held if row["held"]]
    misses = [row for row in banded if not row["within"]]
    if at_held:
        lines += ["", f"{len(banded) - len(misses)} of {len(banded)} banded figures within their band at {held}."]
    if misses:
        lines += ["", "Misses:", ""] + [f"- {row['figure']}: {row['reason']}" for row in misses]
    others = [row for row in rows if row not in misses and row["verdict"] in ("no value", "refused")]
    if others:
        lines += ["", "Figures without a value:", ""] + \
                 [f"- {row['figure']} at {row['corner']}, {row['verdict']}: {row['reason']}" for row in others]
    if extracted_asked:
        lines += ["", f"Extracted figures are the worst corner of each row in {SIGNOFF_DIR}/report.json."]
    elif at_held:
        lines += ["", "The extracted figures were not asked for (--extracted)."]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def ota_sims(corners):
    """The OTA benches at the corners on the schematic, longest first; their failures are read from the logs."""
    return [Sim(bench, corner, strict=False) for bench in OTA_LOGS for corner in corners]


def bode_sim(root):
    """The Bode deck at the held corner, through a configuration written under root."""
    return Sim(BODE_BENCH, OTA_HELD, strict=False, config=str(bode_config(root)))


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
# Plots
# ---------------------------------------------------------------------------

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
    order = corner_names()
    for index, corner in enumerate(sorted(runs, key=lambda name: corner_order(name, order))):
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
# Command
# ---------------------------------------------------------------------------

def compare_ota(sizing, out, folders, bode_folder=None, extracted=None, held=OTA_HELD, seconds=None):
    """The OTA benches against the predictions, the Bode deck and the loop at the held corner;
    writes ota.md, ota.json and the plots, and fails where a run gave no value.

    folders is {corner: {bench: run folder}}, extracted the ota_extracted
    figures of the sign-off or None where they were not asked for."""
    start = time.monotonic()
    predicted = ota_predictions(sizing)
    runs = {corner: {bench: read_ota_run(folder, bench) for bench, folder in benches.items()}
            for corner, benches in folders.items()}
    simulated = {corner: ota_values(corner_runs) for corner, corner_runs in runs.items()}
    held = held if held in runs else None
    rows = ota_agreement(sizing, simulated, extracted, held)
    plot_gain(runs, predicted, out / "fc_ota_gain.png")

    # held corner: Bode deck, settled fractions and the loop
    bode, figures = None, {}
    if held is not None:
        if bode_folder is None:
            raise FinsizerError(f"no run of {BODE_BENCH} at {held}")
        bode = read_bode_figures(bode_folder)
        plot_bode(read_bode(bode_folder / BODE_CURVE), predicted[held]["gbw_mhz"], bode, out / "fc_ota_bode.png")
        settle = runs[held]["ota_settle"]
        fractions_path = settle.log.parent / SETTLE_TABLE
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

    total = round(time.monotonic() - start + sum((seconds or {}).values()), 1)
    data = {"rows": rows, "bode": bode, "loop": figures, "extracted_asked": extracted is not None,
            "seconds": {"runs": seconds or {}, "total": total}}
    (out / "ota.json").write_text(json.dumps(data, indent=1) + "\n")
    (out / "ota.md").write_text(ota_report(rows, extracted is not None, held))
    print_ota(rows, held, out)
    failed = no_values(rows)
    if failed:
        raise FinsizerError(f"{len(failed)} OTA figures without a value:\n  " + "\n  ".join(failed))
    return rows


def print_ota(rows, held, out):
    banded = [row for row in rows if row["held"]]
    misses = [row for row in banded if not row["within"]]
    if held is not None:
        print(f"finsizer compare: {len(banded) - len(misses)} of {len(banded)} OTA figures within their band "
              f"at {held}; report in {out / 'ota.md'}")
    else:
        corners = ", ".join(dict.fromkeys(row["corner"] for row in rows))
        print(f"finsizer compare: OTA figures at {corners} reported; report in {out / 'ota.md'}")
    for row in misses:
        print(f"finsizer compare: OTA miss: {row['figure']} at {row['corner']}: {row['reason']}")
    for row in rows:
        if row["verdict"] == "refused" and row not in misses:
            print(f"finsizer compare: OTA refused: {row['figure']} at {row['corner']}: {row['reason']}")
