# ---------------------------------------------------------------------------
# compare_branch.py   Sampling branch SFDR and real-reference junctions
# ---------------------------------------------------------------------------

import importlib.util
import json
from pathlib import Path

import numpy as np

from finsizer.compare_common import corner_names, corner_order, pyplot, read_figures, save
from finsizer.errors import FinsizerError

SFDR_BENCH   = "sampler_sfdr"
SFDR_ROW     = "sfdr_corners"        # the sign-off's row of sampler_sfdr at every corner
SFDR_HELD    = ("tt", "ss_cold")     # corners held to the band, the others reported
SFDR_BAND_DB = 5.0
SFDR_NAMES   = ["sfdr_db", "sfdr_d1_db", "sfdr_d0_db"]
REF_BENCH    = "sampler_ref"
REF_NAMES    = ["junction_*", "well_*", "idd_mean_ua", "idd_peak_ua", "charge_error_pct", "charge_error_diff_pct",
                "charge_linearity_pct"]
JUNCTION_MAX = 1.0                   # uA; the smallest forward current of design-review finding R1 is 4.5 uA


# ---------------------------------------------------------------------------
# SFDR
# ---------------------------------------------------------------------------

def sfdr_agreement(sizing, simulated, extracted=None, held=SFDR_HELD, band=SFDR_BAND_DB, corners=None):
    """Rows of (corner, predicted, schematic, extracted, error dB, held, within) for the branch's SFDR.

    simulated is {corner: figures} of the schematic runs and extracted is
    {corner: dB} of the sign-off. A corner with only one of them gets a row
    with the other left empty."""
    try:
        predicted = sizing["cells"]["sampling_branch"]["predicted"]
    except KeyError:
        raise FinsizerError("the sizing result holds no predicted SFDR of the sampling branch") from None
    for corner in held:
        if corner not in simulated:
            raise FinsizerError(f"no simulated SFDR of the sampling branch at {corner}")
    extracted = extracted or {}
    order = corners or corner_names()
    rows = []
    for corner in sorted(set(simulated) | set(extracted), key=lambda name: corner_order(name, order)):
        if corner not in predicted:
            raise FinsizerError(f"no predicted SFDR of the sampling branch at {corner}")
        guess = predicted[corner]["sfdr_db"]
        measured = simulated[corner]["sfdr_db"] if corner in simulated else None
        error = None if measured is None else guess - measured
        rows.append({"corner": corner, "predicted": guess, "schematic": measured, "error_db": error,
                     "held": corner in held, "within": abs(error) <= band if corner in held else None,
                     "extracted": extracted.get(corner)})
    return rows


def least_extracted(rows):
    """The row of the least extracted SFDR; the first in corner order where two are equal."""
    chosen = [row for row in rows if row["extracted"] is not None]
    if not chosen:
        raise FinsizerError("no extracted SFDR of the sampling branch to take the least from")
    return min(chosen, key=lambda row: row["extracted"])


# ---------------------------------------------------------------------------
# Real references
# ---------------------------------------------------------------------------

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


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def number(value, digits=1):
    return "not run" if value is None else f"{value:.{digits}f}"


def branch_report(sfdr, junctions, band=SFDR_BAND_DB):
    lines = [f"# Sampling branch: tracking model against sampler_sfdr on the schematic (band {band:g} dB)", "",
             "| corner | predicted dB | schematic dB | extracted dB | error dB | held | within |",
             "|---|---|---|---|---|---|---|"]
    for row in sfdr:
        within = "" if row["within"] is None else ("yes" if row["within"] else "NO")
        error = "" if row["error_db"] is None else f"{row['error_db']:+.1f}"
        extracted = "" if row["extracted"] is None else f"{row['extracted']:.1f}"
        lines.append(f"| {row['corner']} | {row['predicted']:.1f} | {number(row['schematic'])} | {extracted} | "
                     f"{error} | {'yes' if row['held'] else 'no'} | {within} |")
    if any(row["extracted"] is not None for row in sfdr):
        low = least_extracted(sfdr)
        lines += ["", f"The least extracted SFDR is {low['extracted']:.2f} dB at {low['corner']} "
                      f"(row {SFDR_ROW} of the sign-off, which holds it)."]
    if junctions:
        lines += ["", "# Real references on the schematic (sampler_ref)", "",
                  "| corner | largest forward junction | uA | highest well | mV | idd mean uA | idd peak uA | "
                  "charge error % | differential % | linearity % |", "|---|---|---|---|---|---|---|---|---|---|"]
    for row in junctions:
        lines.append(f"| {row['corner']} | {row['junction']} | {row['junction_ua']:.3g} | {row['well']} | "
                     f"{row['well_mv']:.0f} | {row['idd_mean_ua']:.2f} | {row['idd_peak_ua']:.0f} | "
                     f"{row['charge_error_pct']:.2f} | {row['charge_error_diff_pct']:.3f} | "
                     f"{row['charge_linearity_pct']:.4f} |")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Spectra
# ---------------------------------------------------------------------------

def fft_module():
    path = Path("benches/sampler_fft.py")
    spec = importlib.util.spec_from_file_location("sampler_fft", path)
    if spec is None or not path.is_file():
        raise FinsizerError(f"{path}: the FFT post script is missing")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def plot_spectra(folders, path):
    """The differential charge's spectrum (d = 1) of each corner's run, in dB against the tone."""
    plt = pyplot()
    fft = fft_module()
    figure, axes = plt.subplots(1, len(folders), figsize=(5.5 * len(folders), 3.8), squeeze=False)
    for axis, (corner, folder) in zip(axes[0], folders.items()):
        charges = fft.read_charges(Path(folder) / "charges.txt")
        samples = fft.sequence(charges, 1)
        amplitude = np.abs(np.fft.rfft(samples))[1:]
        level = 20 * np.log10(np.maximum(amplitude, 1e-300) / amplitude[0])
        axis.bar(np.arange(1, len(level) + 1), level + 160, bottom=-160, width=0.6)
        axis.set_ylim(-160, 5)
        axis.set_title(f"{corner}, d = 1, schematic")
        axis.set_xlabel("bin (1 MHz each)")
        axis.set_ylabel("dB against the tone")
        axis.grid(True, alpha=0.3)
    save(figure, path)


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def compare_branch(sizing, out, sfdr_runs, ref_runs=None, extracted=None, held=SFDR_HELD):
    """sampler_sfdr on the schematic against the tracking model, with the sign-off's extracted SFDR
    beside it, and sampler_ref's junctions; writes branch.md, branch.json and the spectra."""
    simulated = read_figures(sfdr_runs, SFDR_NAMES)
    sfdr = sfdr_agreement(sizing, simulated, extracted, held)
    plot_spectra(sfdr_runs, out / "sfdr_spectra.png")
    ref = junction_rows(read_figures(ref_runs, REF_NAMES)) if ref_runs is not None else []
    low = least_extracted(sfdr) if extracted else None

    data = {"sfdr": sfdr, "ref": ref,
            "least_extracted": None if low is None else {"corner": low["corner"], "sfdr_db": low["extracted"]}}
    (out / "branch.json").write_text(json.dumps(data, indent=1) + "\n")
    (out / "branch.md").write_text(branch_report(sfdr, ref))
    for row in sfdr:
        state = {None: "reported", True: "within the band", False: "OUTSIDE the band"}[row["within"]]
        schematic = "not run" if row["schematic"] is None else \
                    f"{row['schematic']:.1f} dB ({row['error_db']:+.1f} dB), {state}"
        extracted = "" if row["extracted"] is None else f", extracted {row['extracted']:.1f} dB"
        print(f"finsizer compare: SFDR at {row['corner']} predicted {row['predicted']:.1f} dB, schematic "
              f"{schematic}{extracted}")
    if low is not None:
        print(f"finsizer compare: least extracted SFDR {low['extracted']:.2f} dB at {low['corner']} "
              f"(held by the sign-off's row {SFDR_ROW})")
    if ref:
        print(f"finsizer compare: no well junction at or above {JUNCTION_MAX:g} uA forward; "
              f"report in {out / 'branch.md'}")
    return data
