# ---------------------------------------------------------------------------
# conftest.py   Shared fixtures
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from finsizer import tables

ROOT   = Path(__file__).resolve().parents[1]
SIZING = ROOT / "build/sizing/first_integrator.json"


@pytest.fixture(scope="session")
def built():
    """The device tables, swept only where they are missing or stale."""
    folder = ROOT / "build/tables"
    tables.ensure(ROOT / "signoff/first_integrator.limits.toml", folder)
    return folder


@pytest.fixture(scope="session")
def built_sizing():
    """The sizing result that make builds; its absence fails the test."""
    if not SIZING.is_file():
        pytest.fail(f"{SIZING} is missing: run make before make test")
    return SIZING
