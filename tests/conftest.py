"""Shared helpers. A test marked `built` reads what the builds made; a missing input fails it, never skips it."""
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture
def built():
    """The path of a built file under the repository; the test fails when it is missing."""
    def path(relative: str) -> Path:
        found = ROOT / relative
        if not found.is_file():
            pytest.fail(f"{relative} is missing: run the builds first (make primitives)")
        return found
    return path
