# ---------------------------------------------------------------------------
# errors.py   Errors reported to the user
# ---------------------------------------------------------------------------


class FinsizerError(Exception):
    """An error that the command line prints without a traceback."""
