# ---------------------------------------------------------------------------
# compare_clocking.py   Clock generator and CMFB against their predictions
# ---------------------------------------------------------------------------

import json
from pathlib import Path

from finsizer import waveforms
from finsizer.compare_common import PENDING, pyplot, read_figures, read_pending, save
from finsizer.errors import FinsizerError

CLOCK_BENCH     = "clock_gen"
CMFB_BENCH      = "cmfb_startup"
SETTLE_BAND_PCT = 10.0
CLOCK_FIGURES   = ["t_settle_ns", "gap_min_ns", "gap_f1d_f2d_ns", "gap_f2d_f1_ns", "delay_ns", "edge_max_ns",
                   "skew_f1_ns", "skew_f2_ns", "order", "phase", "capture", "idd_ua"]
CMFB_FIGURES    = ["cm_error_mv", "cm_error_vss_mv", "cm_error_vdd_mv", "clocks_to_limit_vss", "clocks_to_limit_vdd"]
PLOTTED         = ("clk", "f1", "f1d", "f2", "f2d1", "f2d2")
STARTUP_KEY     = "finsizer:cell:sc_cmfb:startup"


# ---------------------------------------------------------------------------
# Clock generator
# ---------------------------------------------------------------------------

def clock_rows(sizing, schematic, extracted=None, band=SETTLE_BAND_PCT):
    """Per corner T_settle predicted by equation 14 against the schematic's, held to the band, with the
    generator's other figures beside it."""
    try:
        predicted = sizing["clock"]["corners"]
    except (KeyError, TypeError):
        raise FinsizerError("the sizing result holds no predicted clock timing") from None
    rows = []
    for corner, figures in sorted(schematic.items()):
        if corner not in predicted or "t_settle_ns" not in predicted[corner]:
            raise FinsizerError(f"no predicted T_settle of the clock generator at {corner}")
        expected = predicted[corner]["t_settle_ns"]
        error = 100 * (figures["t_settle_ns"] - expected) / expected
        row = {"corner": corner, "predicted": expected, "schematic": figures, "error_pct": error,
               "within": abs(error) <= band, "predicted_gap": predicted[corner].get("gap_ns")}
        if extracted is not None:
            if corner not in extracted:
                raise FinsizerError(f"no extracted run of the clock generator at {corner}")
            row["extracted"] = extracted[corner]
        rows.append(row)
    return rows


def clock_report(rows, band=SETTLE_BAND_PCT):
    lines = [f"# Clock generator: T_settle by equation 14 against clock_gen (band {band:g} %)", "",
             "| corner | predicted T_settle ns | schematic ns | error % | within | extracted ns | "
             "gap ns (sch / ext) | order | phase | capture | idd uA (sch / ext) |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        sch, ext = row["schematic"], row.get("extracted") or {}
        value = (lambda figures, name, digits=3: f"{figures[name]:.{digits}f}" if name in figures else "-")
        lines.append(f"| {row['corner']} | {row['predicted']:.3f} | {sch['t_settle_ns']:.3f} | "
                     f"{row['error_pct']:+.2f} | {'yes' if row['within'] else 'NO'} | {value(ext, 't_settle_ns')} | "
                     f"{sch['gap_min_ns']:.3f} / {value(ext, 'gap_min_ns')} | "
                     f"{int(sch['order'])}{'/' + value(ext, 'order', 0) if ext else ''} | "
                     f"{int(sch['phase'])}{'/' + value(ext, 'phase', 0) if ext else ''} | "
                     f"{int(sch['capture'])}{'/' + value(ext, 'capture', 0) if ext else ''} | "
                     f"{sch['idd_ua']:.0f} / {value(ext, 'idd_ua', 0)} |")
    return "\n".join(lines) + "\n"


def plot_phases(run, path, periods=2):
    """The phases of the tt schematic run over two periods after the first."""
    from clock_gen import SIGNALS, WAVES
    waves = waveforms.read_wrdata(Path(run) / WAVES, [f"v({name})" for name in SIGNALS])
    plt = pyplot()
    figure, axes = plt.subplots(len(PLOTTED), 1, figsize=(8, 7), sharex=True)
    time = waves["v(clk)"][0]
    period = 15.625e-9
    window = (time >= period) & (time <= (1 + periods) * period)
    for axis, name in zip(axes, PLOTTED):
        axis.plot(time[window] * 1e9, waves[f"v({name})"][1][window], lw=1.0)
        axis.set_ylabel(name, rotation=0, labelpad=18)
        axis.set_yticks([0, 1.5])
        axis.grid(alpha=0.3)
    axes[-1].set_xlabel("time (ns)")
    axes[0].set_title("clock_generator phases, schematic, tt (clock_gen run of finsizer compare)")
    save(figure, path)


# ---------------------------------------------------------------------------
# CMFB
# ---------------------------------------------------------------------------

def cmfb_rows(sizing, schematic=None, extracted=None):
    """Per corner the common-mode error after the start-up clocks, predicted, schematic and extracted,
    against the design's error limit; the extracted figure stands where there is one.

    Either set of runs may be left out; where both are given, both must hold
    the same corners."""
    try:
        cell = sizing["cells"]["sc_cmfb"]
        predicted, limit = cell["predicted"], cell["error_mv"]
    except (KeyError, TypeError):
        raise FinsizerError("the sizing result holds no sc_cmfb with its predictions and error_mv") from None
    if schematic is None and extracted is None:
        raise FinsizerError("no start-up run of sc_cmfb")
    rows = []
    for corner in sorted(schematic if schematic is not None else extracted):
        if corner not in predicted:
            raise FinsizerError(f"no predicted start-up error of sc_cmfb at {corner}")
        guess = max(predicted[corner]["error_from_vss_mv"], predicted[corner]["error_from_vdd_mv"])
        row = {"corner": corner, "predicted": guess, "limit": limit}
        if schematic is not None:
            row["schematic"] = schematic[corner]["cm_error_mv"]
        if extracted is not None:
            if corner not in extracted:
                raise FinsizerError(f"no extracted start-up run of sc_cmfb at {corner}")
            row["extracted"] = extracted[corner]["cm_error_mv"]
        worst = row.get("extracted", row.get("schematic"))
        row["met"] = worst <= limit
        rows.append(row)
    return rows


def hold_startup(rows, pending=PENDING):
    """Adds the pending reason to each start-up row that misses the limit; fails where the pending list
    holds no row for it, or holds one while every corner meets the limit."""
    listed = read_pending(pending)
    missed = [row for row in rows if not row["met"]]
    if not missed and STARTUP_KEY in listed:
        raise FinsizerError(f"sc_cmfb meets {rows[0]['limit']:g} mV at every corner, so {pending} must drop "
                            f"its row {STARTUP_KEY}")
    for row in missed:
        if STARTUP_KEY not in listed:
            worst = row.get("extracted", row.get("schematic"))
            raise FinsizerError(f"sc_cmfb at {row['corner']}: the common-mode error after the start-up clocks is "
                                f"{worst:.2f} mV against {row['limit']:g} mV, and {pending} holds no row "
                                f"{STARTUP_KEY}")
        row["pending"] = listed[STARTUP_KEY]
    return rows


def cmfb_report(rows):
    lines = ["# sc_cmfb: output common mode after the start-up clocks, worst of the vss and vdd starts", "",
             "| corner | predicted mV | schematic mV | extracted mV | limit mV | met |", "|---|---|---|---|---|---|"]
    for row in rows:
        schematic = f"{row['schematic']:.2f}" if "schematic" in row else "-"
        extracted = f"{row['extracted']:.2f}" if "extracted" in row else "-"
        met = "yes" if row["met"] else f"NO, listed in {PENDING}" if "pending" in row else "NO"
        lines.append(f"| {row['corner']} | {row['predicted']:.2f} | {schematic} | {extracted} | "
                     f"{row['limit']:g} | {met} |")
    return "\n".join(lines) + "\n"


def plot_startup(run, path):
    """Output common mode of the tt schematic run from both rails, and its error at the end of each clock."""
    from cmfb_startup import STARTS, TRACE
    plt = pyplot()
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(8, 6))
    for start in STARTS:
        found = waveforms.read_wrdata(Path(run) / f"cm_{start}.txt", ["v(outp)", "v(outn)"])
        time, plus = found["v(outp)"]
        minus = found["v(outn)"][1]
        upper.plot(time * 1e9, (plus + minus) / 2, lw=0.8, label=f"start at {start}")
    upper.set_ylabel("(outp + outn)/2 (V)")
    upper.set_xlabel("time (ns)")
    upper.legend()
    upper.grid(alpha=0.3)
    rows = [line.split() for line in (Path(run) / TRACE).read_text().splitlines() if not line.startswith("#")]
    clocks = [int(row[0]) for row in rows]
    for column, label in ((1, "vss, end of F2"), (2, "vss, end of F1"), (3, "vdd, end of F2"), (4, "vdd, end of F1")):
        lower.semilogy(clocks, [max(abs(float(row[column])), 1e-3) for row in rows], marker=".", lw=0.8, label=label)
    lower.axhline(5.0, color="k", lw=0.8, ls="--")
    lower.set_xlabel("clock")
    lower.set_ylabel("|common-mode error| (mV)")
    lower.legend(fontsize=8)
    lower.grid(alpha=0.3, which="both")
    upper.set_title("sc_cmfb start-up from both rails, schematic, tt (cmfb_startup run of finsizer compare)")
    save(figure, path)


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def compare_clocking(sizing, out, clock=None, cmfb=None, pending=PENDING):
    """The clock generator and the CMFB start-up, the reports and the plots.

    clock and cmfb are each (schematic runs, extracted runs), either being
    {corner: run folder} or None; a whole pair of None leaves the cell out.
    The sign-off holds the extracted generator to its rows at every corner,
    and the band of equation 14 applies to the schematic."""
    import sys
    sys.path.insert(0, str(Path("benches").resolve()))
    out = Path(out)
    clocks, startup = [], []

    if clock is not None:
        schematic_runs, extracted_runs = clock
        schematic = read_figures(schematic_runs, CLOCK_FIGURES)
        extracted = read_figures(extracted_runs, CLOCK_FIGURES) if extracted_runs is not None else None
        if "tt" in schematic_runs:
            plot_phases(schematic_runs["tt"], out / "clock_phases.png")
        clocks = clock_rows(sizing, schematic, extracted)

    if cmfb is not None:
        schematic_runs, extracted_runs = cmfb
        schematic = read_figures(schematic_runs, CMFB_FIGURES) if schematic_runs is not None else None
        extracted = read_figures(extracted_runs, CMFB_FIGURES) if extracted_runs is not None else None
        if schematic_runs is not None and "tt" in schematic_runs:
            plot_startup(schematic_runs["tt"], out / "cmfb_startup.png")
        startup = cmfb_rows(sizing, schematic, extracted)

    # a missed start-up is written to the reports before it fails
    failure = None
    if startup:
        try:
            hold_startup(startup, pending)
        except FinsizerError as error:
            failure = error
    (out / "clocking.json").write_text(json.dumps({"clock": clocks, "cmfb": startup}, indent=1) + "\n")
    (out / "clocking.md").write_text("\n".join(part for part in (clocks and clock_report(clocks),
                                                                startup and cmfb_report(startup)) if part))
    for row in clocks:
        state = "within the band" if row["within"] else "OUTSIDE the band"
        print(f"finsizer compare: T_settle at {row['corner']} predicted {row['predicted']:.3f} ns, schematic "
              f"{row['schematic']['t_settle_ns']:.3f} ns ({row['error_pct']:+.1f} %), {state}")
    for row in startup:
        schematic = f" schematic {row['schematic']:.2f} mV" if "schematic" in row else ""
        extracted = f" extracted {row['extracted']:.2f} mV" if "extracted" in row else ""
        state = "" if row["met"] else f" (NOT MET, listed in {pending} as {STARTUP_KEY})" if "pending" in row \
            else " (NOT MET)"
        print(f"finsizer compare: sc_cmfb common-mode error at {row['corner']} after the start-up clocks"
              f"{schematic}{extracted} against {row['limit']:g} mV{state}")
    if failure is not None:
        raise failure
    return clocks, startup
