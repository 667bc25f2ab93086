# ---------------------------------------------------------------------------
# compare.py   Predicted figures against ngspice
# ---------------------------------------------------------------------------

import importlib.util
import json
import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from finsizer.errors import FinsizerError, read_toml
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


# ---------------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------------

def signoff_sim(bench, schematic):
    """Run one bench through signoff sim, at the nominal corners; returns the folder of its runs."""
    if shutil.which("signoff") is None:
        raise FinsizerError("signoff is not on PATH")
    command = ["signoff", "sim", CONFIG, bench, "--samples", "0"] + (["--schematic"] if schematic else [])
    print(f"finsizer compare: {' '.join(command)}", flush=True)
    result = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        raise FinsizerError(f"{' '.join(command)} failed (exit {result.returncode}): "
                            f"{(result.stdout + result.stderr).strip()[-500:]}")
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
        values = {}
        for name, value in FIGURE_LINE.findall(path.read_text(errors="replace")):
            if not any(named(name, wanted) for wanted in names):
                continue
            try:
                values[name] = float(value)
            except ValueError:
                raise FinsizerError(f"{path}: {name} = {value!r} is not a number") from None
            if not math.isfinite(values[name]):
                raise FinsizerError(f"{path}: {name} = {value!r} is not a finite number")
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
