# ---------------------------------------------------------------------------
# compare.py   Predicted figures against ngspice
# ---------------------------------------------------------------------------

from pathlib import Path

from finsizer.compare_branch import REF_BENCH, SFDR_BENCH, SFDR_HELD, SFDR_ROW, compare_branch
from finsizer.compare_clocking import CLOCK_BENCH, CMFB_BENCH, compare_clocking
from finsizer.compare_common import SignOff, Sim, corner_names, default_jobs, run_sims
from finsizer.compare_ota import OTA_HELD, OTA_LOGS, bode_sim, compare_ota, ota_extracted, ota_sims
from finsizer.compare_ron import BENCH as RON_BENCH
from finsizer.compare_ron import compare_ron
from finsizer.errors import FinsizerError
from finsizer.sizing_file import read_sizing

RUNS    = "runs"
STAMP   = ".done"
LONGEST = ("ota_settle", "clock_gen", "sampler_sfdr", "ota_dc", "sampler_ref", "ota_slew", "cmfb_startup",
           "ota_noise", "ota_ac", "ota_bode", "tgate_ron")       # from the run times of the sign-off


# ---------------------------------------------------------------------------
# Choice of runs
# ---------------------------------------------------------------------------

def longest_first(sims):
    """The sims in order of their usual run time, so that the short ones fill in at the end."""
    return sorted(sims, key=lambda sim: (LONGEST.index(sim.bench), sim.corner))


def held_runs(corners, root):
    """What the bands hold at tt, and what a check that can fail needs at the other corners."""
    sims = ota_sims([OTA_HELD]) + [bode_sim(root)] + [Sim(SFDR_BENCH, corner) for corner in SFDR_HELD]
    for bench in (RON_BENCH, REF_BENCH, CLOCK_BENCH, CMFB_BENCH):
        sims += [Sim(bench, corner) for corner in corners]
    return longest_first(sims)


def corner_runs(corners):
    """The comparisons that are only reported: the OTA and the branch's SFDR at the corners that
    no band holds, and the extracted CMFB, which the sign-off does not run."""
    sims = ota_sims([corner for corner in corners if corner != OTA_HELD])
    sims += [Sim(SFDR_BENCH, corner) for corner in corners if corner not in SFDR_HELD]
    sims += [Sim(CMFB_BENCH, corner, schematic=False) for corner in corners]
    return longest_first(sims)


def of_bench(folders, bench, schematic=True):
    """{corner: run folder} of one bench's sims."""
    return {sim.corner: folder for sim, folder in folders.items()
            if sim.bench == bench and sim.schematic == schematic}


def ota_folders(folders):
    """{corner: {bench: run folder}} of the OTA benches."""
    found = {}
    for sim, folder in folders.items():
        if sim.bench in OTA_LOGS:
            found.setdefault(sim.corner, {})[sim.bench] = folder
    return found


# ---------------------------------------------------------------------------
# Steps
# ---------------------------------------------------------------------------

def held_steps(sizing, out, folders, seconds, signoff):
    """(name, step) of the comparisons of the held runs, with the sign-off's extracted figures beside."""
    bode = of_bench(folders, "ota_bode").get(OTA_HELD)
    ota_seconds = {name: taken for name, taken in seconds.items() if name.split(".")[0] in OTA_LOGS}
    extracted = signoff is not None
    return [
        ("fc_ota", lambda: compare_ota(sizing, out, ota_folders(folders), bode,
                                       ota_extracted(signoff.report, signoff.path) if extracted else None,
                                       seconds=ota_seconds)),
        ("clock_generator and sc_cmfb", lambda: compare_clocking(
            sizing, out, clock=(of_bench(folders, CLOCK_BENCH), signoff.runs(CLOCK_BENCH, "command.log")
                                if extracted else None),
            cmfb=(of_bench(folders, CMFB_BENCH), None))),
        ("tgate_in and tgate_ref", lambda: compare_ron(sizing, out, of_bench(folders, RON_BENCH),
                                                       signoff.runs(RON_BENCH, "run.log") if extracted else None)),
        ("sampling_branch", lambda: compare_branch(sizing, out, of_bench(folders, SFDR_BENCH),
                                                   of_bench(folders, REF_BENCH),
                                                   signoff.row_values(SFDR_ROW) if extracted else None)),
    ]


def corner_steps(sizing, out, folders, seconds):
    """(name, step) of the comparisons that are only reported."""
    ota_seconds = {name: taken for name, taken in seconds.items() if name.split(".")[0] in OTA_LOGS}
    return [
        ("fc_ota", lambda: compare_ota(sizing, out, ota_folders(folders), held=None, seconds=ota_seconds)),
        ("sc_cmfb", lambda: compare_clocking(sizing, out, cmfb=(None, of_bench(folders, CMFB_BENCH, False)))),
        ("sampling_branch", lambda: compare_branch(sizing, out, of_bench(folders, SFDR_BENCH), held=())),
    ]


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def main(arguments):
    sizing = read_sizing(arguments.sizing)
    out = Path(arguments.out) / ("corners" if arguments.corners else "")
    out.mkdir(parents=True, exist_ok=True)

    # The stamp is removed first, so that a failed run leaves none for make.
    stamp = out / STAMP
    stamp.unlink(missing_ok=True)

    corners = corner_names()
    root = out / RUNS
    signoff = SignOff() if arguments.extracted else None
    sims = corner_runs(corners) if arguments.corners else held_runs(corners, root)
    folders, seconds = run_sims(sims, root, default_jobs() if arguments.jobs is None else arguments.jobs)

    # every step runs, and its failure is told at the end
    if arguments.corners:
        steps = corner_steps(sizing, out, folders, seconds)
    else:
        steps = held_steps(sizing, out, folders, seconds, signoff)
    failures = []
    for name, step in steps:
        try:
            step()
        except FinsizerError as error:
            print(f"finsizer compare: {name} FAILED: {error}", flush=True)
            failures.append(f"{name}: {error}")
    if failures:
        raise FinsizerError(f"{len(failures)} of {len(steps)} comparisons failed:\n" + "\n".join(failures))

    if arguments.extracted or arguments.corners:
        stamp.write_text("written by finsizer compare after every comparison passed\n")
    else:
        print(f"finsizer compare: no {stamp} without --extracted, because make holds the extracted figures too")
