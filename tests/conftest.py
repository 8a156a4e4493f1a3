import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
os.environ.setdefault("PDK", "ihp-sg13g2")


@pytest.fixture(scope="session")
def root():
    return ROOT
