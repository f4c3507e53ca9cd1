import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cases.synthetic import write_raw  # noqa: E402


@pytest.fixture
def raw_of(tmp_path):
    """Write synthetic waveforms to a raw file in tmp_path and return its path."""
    def write(waves, name="case.raw"):
        time, vectors = waves
        return write_raw(tmp_path / name, time, vectors)
    return write
