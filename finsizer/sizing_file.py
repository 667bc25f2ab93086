# ---------------------------------------------------------------------------
# sizing_file.py   Reading the sizing result
# ---------------------------------------------------------------------------

from pathlib import Path

from finsizer.errors import FinsizerError, read_json


def read_sizing(path):
    """The sizing result, with its cells checked for values and devices."""
    path = Path(path)
    data = read_json(path, "no sizing result (run finsizer size first)")
    cells = data.get("cells") if isinstance(data, dict) else None
    if not isinstance(cells, dict) or not cells:
        raise FinsizerError(f"{path}: no cells in the sizing result")
    for name, cell in cells.items():
        if not isinstance(cell, dict) or not isinstance(cell.get("values"), dict) or not isinstance(cell.get("devices"), dict):
            raise FinsizerError(f"{path}: cell {name} lacks its values or devices")
    return data
