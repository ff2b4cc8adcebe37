import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import amplitude  # noqa: E402


@pytest.fixture(autouse=True)
def fixed_amplitude_code(monkeypatch):
    """Decks built in tests take a given amplitude code rather than searching for one."""
    monkeypatch.setenv("AMP_CODE", "5")
    amplitude.fixed_code.cache_clear()
    yield
    amplitude.fixed_code.cache_clear()
