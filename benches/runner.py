# ---------------------------------------------------------------------------
# runner.py   Helpers shared by the bench runners
# ---------------------------------------------------------------------------

import json
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from finsizer.ngspice import SPICEINIT

FAILURE  = re.compile(r"(?im)^\s*(error|fatal)\b|^\S*error:|timestep too small|simulation\(s\) aborted|"
                      r"no simulations run|no such vector|undefined parameter|is not a valid|unable to open|"
                      r"cannot open|too (few|many) parameters|warning: (upper|lower) limit")
VALUE    = re.compile(r"^(\w+) = (\S+)\s*$")


class BenchError(Exception):
    """A run that cannot give its figures."""


# ---------------------------------------------------------------------------
# Sizing result
# ---------------------------------------------------------------------------

def number(table, key, where, path):
    value = table.get(key) if isinstance(table, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise BenchError(f"{path}: {where}.{key} = {value!r} is not a positive number")
    return float(value)


def load_sizing(path):
    """The sizing result as a dict; a missing or unreadable file fails."""
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise BenchError(f"{path}: no sizing result (run finsizer size first)") from None
    except (OSError, json.JSONDecodeError) as error:
        raise BenchError(f"{path}: not a readable JSON sizing result ({error})") from None
    if not isinstance(data, dict):
        raise BenchError(f"{path}: not a sizing result")
    return data


# ---------------------------------------------------------------------------
# ngspice
# ---------------------------------------------------------------------------

def simulate(folder, name, deck):
    """Run one deck in the folder with one thread and return its standard output."""
    return simulate_all(folder, {name: deck})[name]


def simulate_all(folder, decks):
    """Run the decks {name: text} in the folder side by side, one thread each, and return {name: standard
    output}. Every run ends before the first failure, in the order given, is raised."""
    binary = shutil.which("ngspice")
    if binary is None:
        raise BenchError("ngspice is not on PATH")
    folder = Path(folder)
    if "SPICE_USERINIT_DIR" not in os.environ:
        (folder / ".spiceinit").write_text(SPICEINIT)
    environment = dict(os.environ, OMP_NUM_THREADS="1")

    # start every run, then wait for all
    running = {}
    for name, deck in decks.items():
        (folder / f"{name}.sp").write_text(deck)
        with open(folder / f"{name}.log", "w") as log, open(folder / f"{name}.err", "w") as errors:
            running[name] = subprocess.Popen([binary, "-b", f"{name}.sp"], cwd=folder, env=environment,
                                             stdin=subprocess.DEVNULL, stdout=log, stderr=errors)
    codes = {name: process.wait() for name, process in running.items()}

    found = {}
    for name, code in codes.items():
        log, errors = folder / f"{name}.log", folder / f"{name}.err"
        if code != 0:
            raise BenchError(f"{folder / name}.sp: ngspice exited with {code}; see {log} and {errors}")
        texts = {path: path.read_text(errors="replace") for path in (log, errors)}
        for path, text in texts.items():
            match = FAILURE.search(text)
            if match:
                line = text[text.rfind("\n", 0, match.start()) + 1:].split("\n", 1)[0].strip()
                raise BenchError(f"{path}: ngspice reported '{line}'")
        found[name] = texts[log]
    return found


def included(paths):
    """.include lines of the netlists, each of which must exist."""
    lines = []
    for path in paths:
        if not Path(path).is_file():
            raise BenchError(f"{path}: no such netlist")
        lines.append(f'.include "{Path(path).resolve()}"')
    return lines


def run_folder(names):
    """The run folder of signoff, after the environment that it sets for each corner and sample."""
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; signoff sets them for each corner and sample")
    folder = Path(os.environ["SIGNOFF_DIR"])
    if not folder.is_dir():
        raise BenchError(f"SIGNOFF_DIR = {folder} is not a folder")
    return folder


# ---------------------------------------------------------------------------
# Header
# ---------------------------------------------------------------------------

def supply(header):
    """The bench's supply from the header that signoff writes (.param vdd = ...)."""
    for line in Path(header).read_text().splitlines():
        words = line.replace("=", " = ").split()
        if len(words) >= 4 and words[0].lower() == ".param" and words[1].lower() == "vdd" and words[2] == "=":
            try:
                return float(words[3])
            except ValueError:
                break
    raise BenchError(f"{header}: no '.param vdd = number'")


# ---------------------------------------------------------------------------
# Printed values
# ---------------------------------------------------------------------------

def printed(text, path, names):
    """[(line number, name, value)] of the lines 'name = value' of the given names, in order."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        match = VALUE.match(line)
        if match and match[1] in names:
            try:
                value = float(match[2])
            except ValueError:
                raise BenchError(f"{path}: line {number}: {match[1]} = {match[2]!r} is not a number") from None
            found.append((number, match[1], value))
        elif line.split(" ", 1)[0] in names:
            raise BenchError(f"{path}: line {number}: {line.strip()!r} is not 'name = value'")
    return found


def expect(found, path, names):
    """The values of found, which must hold exactly the names given, in that order."""
    for index, name in enumerate(names):
        if index >= len(found):
            last = found[-1][0] if found else 0
            raise BenchError(f"{path}: the output ends after line {last}; {name} was still to come")
        number, seen, _ = found[index]
        if seen != name:
            raise BenchError(f"{path}: line {number}: {seen} where {name} was to come")
    if len(found) > len(names):
        raise BenchError(f"{path}: line {found[len(names)][0]}: {found[len(names)][1]} after the last value")
    return [value for _, _, value in found]


def whole(value, path, name, expected):
    if value != expected:
        raise BenchError(f"{path}: {name} = {value:g}, not {expected}")
