# ---------------------------------------------------------------------------
# compare_common.py   Runs, figures and sign-off reports for compare
# ---------------------------------------------------------------------------

import csv
import hashlib
import math
import os
import re
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from finsizer.corners import read_corners
from finsizer.errors import FinsizerError, read_json

CONFIG      = "signoff/first_integrator.toml"
LIMITS      = "signoff/first_integrator.limits.toml"
PENDING     = "signoff/pending"
SIGNOFF_DIR = "build/signoff/first_integrator"
BUILT       = ("build/sizing/first_integrator.json", "build/spice/.done", "build/gds/.done")
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)
FILE_PATH   = re.compile(r"/?(?:[^\s:/]+/)+([^\s:/]+\.[^\s:/.]+)")
VALUES_HEAD = ["row", "where", "value", "unit", "netlist"]


# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------

def corner_names(limits=LIMITS):
    """Names of the corners of the limits file, in their order."""
    return tuple(corner.name for corner in read_corners(limits))


def corner_order(corner, corners=None):
    """Sort key that keeps the order of the limits file and puts unknown corners last."""
    corners = corners or corner_names()
    return (corners.index(corner) if corner in corners else len(corners), corner)


# ---------------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Sim:
    bench:     str
    corner:    str
    schematic: bool = True
    strict:    bool = True           # an exit of 1 (a missed row, a failed run) fails at once
    config:    str = CONFIG

    @property
    def name(self):
        return f"{self.bench}.{self.corner}" + ("" if self.schematic else ".extracted")

    def folder(self, root):
        """The run folder of the bench at its corner, under the sim's own output folder."""
        return Path(root) / self.name / "spec" / self.bench / self.corner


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


def run_sim(sim, root):
    """One bench at one corner through signoff sim, one ngspice at a time; returns the run folder."""
    command = ["signoff", "sim", str(sim.config), sim.bench, "--corner", sim.corner, "--samples", "0",
               "-j", "1", "--out", str(Path(root) / sim.name)] + (["--schematic"] if sim.schematic else [])
    said = run_signoff(command, sim.strict)
    folder = sim.folder(root)
    if not folder.is_dir():
        raise FinsizerError(f"{folder}: signoff sim made no run folder: {said[-300:]}")
    return folder


def run_sims(sims, root, jobs):
    """Every sim, jobs at a time in the order given; returns {sim: folder} and {sim name: seconds}."""

    if jobs < 1:
        raise FinsizerError(f"--jobs {jobs}: at least one run must be allowed at a time")

    def timed(sim):
        start = time.monotonic()
        folder = run_sim(sim, root)
        return folder, time.monotonic() - start

    with ThreadPoolExecutor(jobs) as pool:
        done = list(pool.map(timed, sims))
    folders = {sim: folder for sim, (folder, _) in zip(sims, done)}
    return folders, {sim.name: round(seconds, 1) for sim, (_, seconds) in zip(sims, done)}


def default_jobs():
    return len(os.sched_getaffinity(0))


# ---------------------------------------------------------------------------
# Figures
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


def log_figures(path, names):
    """{name: value} of one log, in which every wanted name must be printed."""
    path = Path(path)
    if not path.is_file():
        raise FinsizerError(f"{path}: missing")
    values = figure_lines(path.read_text(errors="replace"), names, path)
    for wanted in names:
        if not any(named(name, wanted) for name in values):
            raise FinsizerError(f"{path}: no figure {wanted}")
    return values


def fault_line(text, bench):
    """The first line of a log that tells why a run failed, or None."""
    pattern = rf"(?im)^\s*(?:(?:error|fatal)\b.*|.*timestep too small.*|.*simulation\(s\) aborted.*|{bench}: .*)$"
    found = re.search(pattern, text)
    return found[0].strip() if found else None


def point_folders(folder):
    """{point: run folder} of the point folders of one bench folder."""
    folder = Path(folder)
    points = sorted(path.name for path in folder.iterdir() if path.is_dir()) if folder.is_dir() else []
    if not points:
        raise FinsizerError(f"{folder}: no corner runs of the bench")
    return {point: folder / point for point in points}


def read_figures(folders, names, log="command.log"):
    """{corner: {name: value}} of the logs of one bench, from {corner: run folder} or a bench folder."""
    if not isinstance(folders, dict):
        folders = point_folders(folders)
    return {corner: log_figures(Path(folder) / log, names) for corner, folder in folders.items()}


def refusal(error):
    """The reason of a refused run, with each file named without its folder."""
    return FILE_PATH.sub(r"\1", str(error))


# ---------------------------------------------------------------------------
# Sign-off report
# ---------------------------------------------------------------------------

def sha256(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


class SignOff:
    """The extracted figures of a finished sign-off run of the same build.

    The report must be newer than every build stamp and name the files it
    was made from by their current digests, because make does not rebuild
    the sign-off when the layouts change."""

    def __init__(self, folder=SIGNOFF_DIR, built=BUILT, root=".", limits=LIMITS):
        self.folder = Path(folder)
        self.root = Path(root)
        self.path = self.folder / "report.json"
        self.corners = corner_names(limits)
        if not self.path.is_file():
            raise FinsizerError(f"{self.path}: missing; run 'signoff run {CONFIG}' before finsizer compare --extracted")
        report = read_json(self.path, "missing")
        spec = report.get("checks", {}).get("spec") if isinstance(report, dict) else None
        if not isinstance(spec, dict) or not isinstance(spec.get("items"), list) \
                or not isinstance(report.get("figures"), dict) or not isinstance(report.get("inputs"), dict):
            raise FinsizerError(f"{self.path}: no spec check, figures or inputs; not a sign-off report")
        self.report = report
        self.items = {item.get("name"): item for item in spec["items"] if isinstance(item, dict)}
        self.check_age(built)
        self.check_inputs()
        self.values = self.read_values()

    def check_age(self, built):
        made = self.path.stat().st_mtime_ns
        for name in built:
            path = self.root / name
            if not path.is_file():
                raise FinsizerError(f"{path}: missing, so the age of {self.path} cannot be judged")
            if path.stat().st_mtime_ns > made:
                raise FinsizerError(f"{self.path}: older than {path}; run the sign-off again on this build")

    def check_inputs(self):
        for name, digest in self.report["inputs"].items():
            path = self.root / name
            if not path.is_file():
                raise FinsizerError(f"{self.path}: made from {name}, which is missing now")
            if sha256(path) != digest:
                raise FinsizerError(f"{self.path}: made from another {name} than the one built")

    def read_values(self):
        """{row: {where: (value, netlist)}} of spec/values.csv."""
        path = self.folder / "spec" / "values.csv"
        if not path.is_file():
            raise FinsizerError(f"{path}: missing")
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream))
        if not lines or lines[0] != VALUES_HEAD:
            raise FinsizerError(f"{path}: the first line is not {','.join(VALUES_HEAD)}")
        found = {}
        for count, line in enumerate(lines[1:], 2):
            try:
                if len(line) != len(VALUES_HEAD):
                    raise ValueError(f"{len(line)} fields")
                value = float(line[2])
                if not math.isfinite(value):
                    raise ValueError("not finite")
            except ValueError as error:
                raise FinsizerError(f"{path}: line {count} {','.join(line)!r} does not parse ({error})") from None
            found.setdefault(line[0], {})[line[1]] = (value, line[4])
        return found

    def row_values(self, row):
        """{corner: value} of a row at every corner, measured on the extracted netlists."""
        path = self.folder / "spec" / "values.csv"
        found = self.values.get(row, {})
        values = {}
        for corner in self.corners:
            if corner not in found:
                item = self.items.get(row, {})
                raise FinsizerError(f"{path}: no value of row {row} at {corner}" +
                                    (f" ({item['text']})" if item.get("text") else ""))
            value, netlist = found[corner]
            if netlist != "layout":
                raise FinsizerError(f"{path}: row {row} at {corner} was measured on the {netlist}, not the layout")
            values[corner] = value
        return values

    def runs(self, bench, log):
        """{corner: run folder} of a bench at every corner, each holding its log."""
        folders = {}
        for corner in self.corners:
            folder = self.folder / "spec" / bench / corner
            if not (folder / log).is_file():
                raise FinsizerError(f"{folder / log}: missing")
            folders[corner] = folder
        return folders


# ---------------------------------------------------------------------------
# Pending list
# ---------------------------------------------------------------------------

def read_pending(path=PENDING):
    """{key: reason} of the pending list, a key being the first word of each line."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise FinsizerError(f"{path}: cannot be read ({error})") from None
    found = {}
    for count, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split(None, 1)
        if len(words) < 2 or not words[1].strip():
            raise FinsizerError(f"{path}: line {count}: {words[0]} has no reason")
        found[words[0]] = words[1].strip()
    return found


# ---------------------------------------------------------------------------
# Plots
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
