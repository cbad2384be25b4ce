# ----------------------------------------------------------------------------
# conftest.py  shared fixtures of the measurement tests
# ----------------------------------------------------------------------------
import shutil
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def case_dir(request):
    """An empty folder under tests/cases/generated for the waveforms a test writes."""
    folder = CASES / "generated" / request.node.name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    return folder
