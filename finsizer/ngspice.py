# ---------------------------------------------------------------------------
# ngspice.py   Batch runs of ngspice, one folder and thread each
# ---------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path
from typing import Callable, Optional

from finsizer.errors import FinsizerError

SPICEINIT = """\
set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck
set norefvalue
set numdgt=10
"""

ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|could not find a valid modelname|simulation\(s\) aborted", re.I | re.M)


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise FinsizerError("PDK_ROOT is not set; it must name the folder that holds sky130A")
    library = Path(root, "sky130A/libs.tech/combined/sky130.lib.spice")
    if not library.is_file():
        raise FinsizerError(f"{library}: the sky130A model library is missing")
    return Path(root)


def model_library():
    return pdk_root() / "sky130A/libs.tech/combined/sky130.lib.spice"


def model_lines(process):
    """The .lib card of one process corner of the kit's combined library."""
    return [f".lib {model_library()} {process}"]


@dataclass
class Run:
    name:    str
    folder:  Path
    deck:    str
    collect: Optional[Callable] = None


def ngspice_binary():
    binary = shutil.which("ngspice")
    if binary is None:
        raise FinsizerError("ngspice is not on PATH")
    return binary


def run(job):
    """Run one deck in its own folder and return its log, or what collect makes of it."""
    folder = Path(job.folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(job.deck)

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run([ngspice_binary(), "-b", "deck.sp", "-o", "run.log"], cwd=folder,
                            env=environment, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    log_path = folder / "run.log"
    log = log_path.read_text(errors="replace") if log_path.exists() else ""
    if result.returncode != 0:
        raise FinsizerError(f"{folder}/deck.sp: ngspice exited with {result.returncode}; see {log_path}")
    found = ERROR_LINE.search(log)
    if found:
        line = log[found.start():].split("\n", 1)[0]
        raise FinsizerError(f"{folder}/deck.sp: ngspice reported '{line.strip()}'; see {log_path}")

    # collect in the worker so that parsing overlaps the other runs
    if job.collect is not None:
        return job.collect(folder, log)
    return log


def run_all(jobs, workers=None, label="ngspice"):
    """Run every job over the cores, print progress, and return {name: result of run}."""
    workers = workers or os.cpu_count() or 1
    logs, failures = {}, []
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(run, job): job for job in jobs}
        for count, future in enumerate(as_completed(futures), 1):
            job = futures[future]
            try:
                logs[job.name] = future.result()
                state = "done"
            except FinsizerError as error:
                failures.append(str(error))
                state = "FAILED"
            print(f"{label}: [{count}/{len(jobs)}] {job.name} {state}", file=sys.stderr, flush=True)
    if failures:
        raise FinsizerError("\n".join(failures))
    return logs
