# ---------------------------------------------------------------------------
# netlist.py   xschem netlists with the sizing result filled in
# ---------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

from finsizer.errors import FinsizerError
from finsizer.sizing_file import read_sizing

SCHEMATICS = Path("xschem")
SIZE_KEYS  = ("L", "W", "nf")
NAME       = re.compile(r"[A-Za-z_]\w*$")


def xschem_rcfile():
    root = os.environ.get("PDK_ROOT")
    rcfile = Path(root or "", "sky130A/libs.tech/xschem/xschemrc")
    if not root or not rcfile.is_file():
        raise FinsizerError(f"{rcfile}: the kit's xschemrc is missing (is PDK_ROOT set?)")
    return rcfile


def run_xschem(schematic, folder):
    """Netlist one schematic as a subcircuit into folder and return the text."""
    if shutil.which("xschem") is None:
        raise FinsizerError("xschem is not on PATH")

    # xschem exits without a netlist where HOME has no .xschem folder
    Path.home().joinpath(".xschem").mkdir(parents=True, exist_ok=True)

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    library = SCHEMATICS.resolve()
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(xschem_rcfile()),
               "--tcl", f"set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :{library}",
               "-o", str(folder.resolve()),
               str(Path(schematic).resolve())]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    netlist = folder / (Path(schematic).stem + ".spice")
    if result.returncode != 0 or not netlist.is_file():
        raise FinsizerError(f"{schematic}: xschem wrote no netlist (exit {result.returncode}): "
                            f"{(result.stderr or result.stdout).strip()[-300:]}")
    return netlist.read_text()


# ---------------------------------------------------------------------------
# Hierarchy
# ---------------------------------------------------------------------------

def own_subcircuit(text, cell, source):
    """The cell's own .subckt; the subcircuits of other project cells are dropped.

    Each project cell is netlisted into its own file with its own sizes, and
    the sign-off reads the lower cells from there.
    """
    blocks, current, kept = [], None, []
    for line in text.splitlines():
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt":
            if current is not None:
                raise FinsizerError(f"{source}: .subckt {words[1]} starts inside .subckt {current[0]}")
            current = (words[1], [line])
        elif current is not None:
            current[1].append(line)
            if words[:1] and words[0].lower() == ".ends":
                blocks.append(current)
                current = None
        elif words[:1] and not line.startswith("*"):
            raise FinsizerError(f"{source}: line outside any subcircuit: {line.strip()[:80]}")
    if current is not None:
        raise FinsizerError(f"{source}: .subckt {current[0]} has no .ends")

    cells = {path.stem for path in SCHEMATICS.glob("*.sch")}
    for name, lines in blocks:
        if name == cell:
            kept = lines
        elif name not in cells:
            raise FinsizerError(f"{source}: subcircuit {name} is neither the cell nor a project cell")
    if not kept:
        raise FinsizerError(f"{source}: xschem wrote no .subckt {cell}")
    return "\n".join(kept) + "\n"


# ---------------------------------------------------------------------------
# Name substitution
# ---------------------------------------------------------------------------

def join_continuations(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def fill_sizes(text, values, source):
    """Replace the size names of every device line by their values.

    Fails when a name has no value or a value has no name.
    """
    used, lines = set(), []
    for line in join_continuations(text):
        if line[:1].upper() == "X" and "sky130_fd_pr__" in line:
            def replace(match):
                key, value = match[1], match[2]
                if not NAME.match(value):
                    return match[0]
                if value not in values:
                    raise FinsizerError(f"{source}: size name {value} ({key}) has no value in the sizing result")
                used.add(value)
                return f"{key}={format_value(values[value], value, source)}"
            line = re.sub(rf"(?<=\s)({'|'.join(SIZE_KEYS)})=(\S+)", replace, line)
        lines.append(line)
    unused = sorted(set(values) - used)
    if unused:
        raise FinsizerError(f"{source}: the sizing result gives {', '.join(unused)}, which no device of the schematic names")
    return "\n".join(lines) + "\n"


def format_value(value, name, source):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value != value or value <= 0:
        raise FinsizerError(f"{source}: size {name} = {value!r} is not a positive number")
    return str(int(value)) if float(value).is_integer() and name.startswith("nf") else f"{value:.6g}"


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def netlist_cell(cell, sizing, out, sizing_path):
    schematic = SCHEMATICS / f"{cell}.sch"
    if not schematic.is_file():
        raise FinsizerError(f"{schematic}: no schematic for cell {cell}")
    try:
        values = sizing["cells"][cell]["values"]
    except KeyError:
        raise FinsizerError(f"{sizing_path}: no values for cell {cell}") from None

    raw = run_xschem(schematic, Path("build/netlist") / cell)
    raw = own_subcircuit(raw, cell, schematic)
    text = fill_sizes(raw, values, f"{schematic} with {sizing_path}")
    header = (f"* {cell}.spice: generated by finsizer netlist from {schematic} and {sizing_path}\n")
    target = Path(out) / f"{cell}.spice"
    target.parent.mkdir(parents=True, exist_ok=True)
    if target.is_file() and target.read_text() == header + text:
        return target, False
    target.write_text(header + text)
    return target, True


def main(arguments):
    sizing = read_sizing(arguments.sizing)
    cells = arguments.cells or sorted(sizing["cells"])
    for cell in cells:
        target, written = netlist_cell(cell, sizing, arguments.out, arguments.sizing)
        print(f"finsizer netlist: {target}{'' if written else ' unchanged'}")
