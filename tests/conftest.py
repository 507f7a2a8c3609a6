# ----------------------------------------------------------------------------
# conftest.py : shared paths and the kit location
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
MAPS = ROOT / "maps"
REAL_MAPS = ("mim_2x2", "mim_4x4", "mim_8x8")

# .spiceinit of every ngspice run folder
SPICEINIT = """\
set ngbehavior=hsa
set num_threads=1
set rndseed=1
"""

# the checkout under test comes first
sys.path.insert(0, str(ROOT))

from pipsah import tech  # noqa: E402


@pytest.fixture
def pdk_root():
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        pytest.fail("PDK_ROOT is not set, the kit cannot be found")
    return Path(root)


@pytest.fixture
def kit(pdk_root):
    return tech.load("sky130A")
