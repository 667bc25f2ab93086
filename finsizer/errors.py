# ---------------------------------------------------------------------------
# errors.py   Errors reported to the user, and checked file reads
# ---------------------------------------------------------------------------

import json
import tomllib
from pathlib import Path


class FinsizerError(Exception):
    """An error that the command line prints without a traceback."""


def read_text_file(path, missing, parse, kind, errors):
    """Parse one file, failing with its name on a missing or garbled file."""
    path = Path(path)
    try:
        return parse(path.read_text())
    except FileNotFoundError:
        raise FinsizerError(f"{path}: {missing}") from None
    except errors as error:
        raise FinsizerError(f"{path}: not valid {kind} ({error})") from None


def read_toml(path, missing):
    return read_text_file(path, missing, tomllib.loads, "TOML", tomllib.TOMLDecodeError)


def read_json(path, missing):
    return read_text_file(path, missing, json.loads, "JSON", json.JSONDecodeError)
