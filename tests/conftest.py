# ---------------------------------------------------------------------------
# conftest.py   Shared fixtures
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

SIZING = Path("build/sizing/first_integrator.json")


@pytest.fixture(scope="session")
def built_sizing():
    """The sizing result that make builds; its absence fails the test."""
    if not SIZING.is_file():
        pytest.fail(f"{SIZING} is missing: run make before make test")
    return SIZING
