"""Every cell of the library (each folder of cells/ with a description) signs off,
and the flow's code knows no cell by name."""
import re

import pytest

from common.paths import REPO
from conftest import LIBRARY, signoff_of


def test_library_has_its_cells():
    assert {"ec_c2_1", "ec_c2a_1"} <= set(LIBRARY)


@pytest.mark.parametrize("cell", LIBRARY)
def test_cell_signs_off(cell):
    s = signoff_of(cell)
    assert [t[0] for t in s.times] == s.stages()
    assert all(wall >= 0 and cpu >= 0 for _, wall, cpu in s.times)


def test_no_cell_name_in_the_flow():
    """Adding a cell of a known kind is a new folder and nothing else: the stick
    compiler, sign-off and views code must not name any cell of the library."""
    names = re.compile("|".join(map(re.escape, LIBRARY)))
    hits = [f"{p.relative_to(REPO)}:{i}" for d in ("stick", "signoff", "views")
            for p in sorted((REPO / d).glob("*.py"))
            for i, line in enumerate(p.read_text().splitlines(), 1) if names.search(line)]
    assert not hits, f"cell names in flow code: {hits}"
