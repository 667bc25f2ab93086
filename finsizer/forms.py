# ---------------------------------------------------------------------------
# forms.py   Short forms of the benches against their full forms
# ---------------------------------------------------------------------------

import argparse
import json
import math
import re
import sys
from pathlib import Path

from finsizer.errors import FinsizerError, read_json

RECORD = Path("tests/cases/forms/full_forms.json")
LOG    = "command.log"
LINE   = re.compile(r"^(\w+) = (\S+)\s*$", re.M)

# point of each bench at which the forms are held, and the largest difference
# of each figure (a name ending in * stands for every figure it starts)
POINTS     = {"sampler_sfdr": "ss_cold", "clock_gen": "tt", "ota_settle": "tt"}
TOLERANCES = {
    "sampler_sfdr": {"sfdr_db": 0.3, "sfdr_d1_db": 0.3, "sfdr_d0_db": 0.3},
    "clock_gen":    {"t_settle_ns": 0.002, "gap_min_ns": 0.002, "gap_f1d_f2d_ns": 0.002, "gap_f2d_f1_ns": 0.002,
                     "delay_max_ns": 0.002, "edge_max_ns": 0.002, "order": 0.0, "phase": 0.0, "capture": 0.0},
    "ota_settle":   {"unchecked_*": 3e-4},
}


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def matches(name, wanted):
    return name == wanted or (wanted.endswith("*") and name.startswith(wanted[:-1]))


def read_run(folder, bench, point):
    """{figure: value} that the command bench printed at the point; every figure of TOLERANCES must be there."""
    path = Path(folder) / bench / point / LOG
    try:
        text = path.read_text(errors="replace")
    except FileNotFoundError:
        raise FinsizerError(f"{path}: no run of {bench} at {point}") from None
    found = {}
    for name, value in LINE.findall(text):
        if not any(matches(name, wanted) for wanted in TOLERANCES[bench]):
            continue
        try:
            found[name] = float(value)
        except ValueError:
            raise FinsizerError(f"{path}: {name} = {value!r} is not a number") from None
    for wanted in TOLERANCES[bench]:
        if not any(matches(name, wanted) for name in found):
            raise FinsizerError(f"{path}: no figure {wanted}")
    return found


def tolerance(bench, name):
    return next(limit for wanted, limit in TOLERANCES[bench].items() if matches(name, wanted))


# ---------------------------------------------------------------------------
# Record and comparison
# ---------------------------------------------------------------------------

def record(folder, out=RECORD):
    """Write the full form's figures of each bench at its point, from the spec folder of a signoff sim run."""
    data = {"generated_by": f"python -m finsizer.forms record {folder} {out} (make full-forms)",
            "benches": {bench: {"point": point, "figures": read_run(folder, bench, point)}
                        for bench, point in POINTS.items()}}
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
    return data


def compare(recorded, folder):
    """Rows (bench, point, figure, full, short, difference, tolerance) of the short form's run in folder against
    the recorded full form; fails where a figure is missing, not finite on one side only, or off by more than
    its tolerance."""
    rows, misses = [], []
    for bench, point in POINTS.items():
        entry = recorded.get("benches", {}).get(bench)
        if not isinstance(entry, dict) or entry.get("point") != point or not isinstance(entry.get("figures"), dict):
            raise FinsizerError(f"the record of the full forms holds no {bench} at {point}")
        short = read_run(folder, bench, point)
        for name, full in sorted(entry["figures"].items()):
            if name not in short:
                raise FinsizerError(f"{Path(folder) / bench / point / LOG}: no figure {name} of the full form")
            limit = tolerance(bench, name)
            value = short[name]
            if math.isnan(full) and math.isnan(value):
                difference = 0.0
            else:
                difference = abs(value - full)
            rows.append((bench, point, name, full, value, difference, limit))
            if not difference <= limit:
                misses.append(f"{bench} at {point}: {name} = {value:g} in the short form, {full:g} in the full "
                              f"form, more than {limit:g} apart")
    if misses:
        raise FinsizerError(f"{len(misses)} figures of the short forms are off the full forms: " + "; ".join(misses))
    return rows


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m finsizer.forms",
                                     description="The short forms of the benches against their full forms.")
    parser.add_argument("action", choices=["record", "check"])
    parser.add_argument("folder", help="spec folder of a signoff run (check) or of a full-form signoff sim (record)")
    parser.add_argument("--record", default=str(RECORD))
    options = parser.parse_args(arguments)
    try:
        if options.action == "record":
            record(options.folder, options.record)
            print(f"finsizer forms: {options.record}")
        else:
            rows = compare(read_json(options.record, "no record of the full forms (make full-forms)"), options.folder)
            for bench, point, name, full, short, difference, limit in rows:
                print(f"{bench} {point} {name}: full {full:.6g}, short {short:.6g}, {difference:.3g} of {limit:g}")
    except FinsizerError as error:
        print(f"finsizer forms: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
