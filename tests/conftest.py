import sys
from pathlib import Path

import pytest

# run from anywhere: the repo root holds the stage packages
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from signoff.cell import Signoff  # noqa: E402


@pytest.fixture(scope="session")
def signed_off():
    """ec_c2_1 rebuilt from its stick diagram through every sign-off stage, in
    check mode (committed LEF and Liberty must match), into build/ec_c2_1.
    The extracted netlist, GDS and reference SPICE it leaves are what the
    simulation and block tests use."""
    s = Signoff("ec_c2_1")
    s.times = s.run()
    return s
