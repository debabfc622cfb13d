"""The floor of a cell (stick/floor.py): worked by hand, read from the kit's deck, and a
gate that refuses a cell drawn narrower than its device rows allow."""
import re
import subprocess
import sys

import pytest

from common.kit import kit_root
from common.paths import REPO
from stick import floor
from stick.grammar import StickError, UNIT, parse

CASES = REPO / "tests" / "cases"
TOL = 0.005     # um


def test_hand_worked_case():
    """tests/cases/floor_hand.stick: two strips in one row, a strip ending on a gate,
    contacts side by side, stacked gates, gates on some rows only (its comment works it)."""
    f = floor.floor_of(parse(CASES / "floor_hand.stick"))
    by_row = {r.row: r for r in f.rows}
    assert by_row["n"].order == "C G G C C G | G C"
    assert by_row["p"].order == "C G G G G C"
    assert abs(by_row["n"].width * UNIT - 2.98) < TOL
    assert abs(by_row["p"].width * UNIT - 2.02) < TOL
    assert abs(f.um - 2.98) < TOL and f.widest.row == "n" and f.sites == 7


@pytest.mark.parametrize("cell,um,sites", [
    # 8 contact-to-gate steps of 0.21, 2 stacked-gate steps of 0.36, 0.26 at each end
    ("ec_dff_c2mos_1", 2.92, 7),
    # upper rows: 8 contact-to-gate steps, 1 stacked-gate step, a break between two
    # strips (0.26 each side) and 0.26 at each end
    ("ec_dff_ppc603_1", 3.08, 7),
    # 10 contact-to-gate steps, 1 stacked-gate step
    ("ec_c2_1", 2.98, 7),
    # 8 contact-to-gate steps
    ("ec_c2a_1", 2.20, 5),
])
def test_library_floors_by_hand(cell, um, sites):
    f = floor.floor_of(parse(REPO / "cells" / cell / f"{cell}.stick"))
    assert abs(f.um - um) < TOL and f.sites == sites


def test_rule_values_are_the_kit_decks():
    """Each rule value is the one that the kit's sky130A.lydrc writes for that rule name."""
    deck = (kit_root() / "libs.tech/klayout/drc/sky130A.lydrc").read_text()
    for rule, um in floor.RULES.items():
        m = re.search(rf'\.output\("{re.escape(rule)}", "{re.escape(rule)} :[^"]*: ([\d.]+)um"\)', deck)
        assert m, f"{rule} not in the kit deck"
        assert float(m.group(1)) == um, f"{rule}: deck {m.group(1)} um, floor.RULES {um} um"


def _floor(width_units):
    return floor.Floor([floor.RowFloor("n", 1, "C G C", width_units)])


@pytest.mark.parametrize("over,ok", [(0, True), (1, False)], ids=["at the floor", "0.005 um past"])
def test_narrower_than_floor_gate(over, ok):
    st = parse(REPO / "cells/ec_c2a_1/ec_c2a_1.stick")           # 6 sites
    f = _floor(st.sites * floor.SITE_W + over)
    if ok:
        floor.check(st, f)
    else:
        with pytest.raises(StickError, match="narrower than the floor"):
            floor.check(st, f)


@pytest.mark.parametrize("rows", [("n", "p"), ("p", "n")], ids=["n first", "p first"])
def test_one_row_past_the_cell_width_fails_naming_it(rows):
    """ec_c2a_1 (6 sites) over two rows: one exactly 6 sites, the other 0.005 um more;
    the gate names the wider row, whichever comes first."""
    st = parse(REPO / "cells/ec_c2a_1/ec_c2a_1.stick")
    w = st.sites * floor.SITE_W
    f = floor.Floor([floor.RowFloor(rows[0], 1, "C G C", w), floor.RowFloor(rows[1], 2, "C G C", w + 1)])
    with pytest.raises(StickError, match=f"row {rows[1]} \\(line 2\\) needs 2.765 um, 7 sites"):
        floor.check(st, f)


@pytest.mark.parametrize("over,above", [(0, 1), (1, 0)], ids=["a site above", "just within a site"])
def test_a_site_above_the_floor_gate(over, above):
    """8 sites over a floor of exactly 7 sites is a site above; 0.005 um more floor rounds
    it up to 8 sites, and the cell is at its floor."""
    assert floor.sites_above(8, _floor(7 * floor.SITE_W + over)) == above


@pytest.mark.parametrize("widths", [(276, 277), (277, 276)], ids=["wider last", "wider first"])
def test_the_floor_is_its_widest_row_in_either_order(widths):
    """Rows of 3 sites and of 0.005 um more (4 sites): the floor is the wider in either
    order, so a floor taken from the narrower row (min for max) would read 3 sites."""
    f = floor.Floor([floor.RowFloor(r, i, "C G C", w) for i, (r, w) in enumerate(zip("np", widths), 1)])
    assert 3 * floor.SITE_W == 276
    assert f.widest.row == "np"[widths.index(277)] and f.width == 277 and f.sites == 4


def test_cell_drawn_narrower_than_its_floor_fails(tmp_path):
    """ec_dff_c2mos_1 in 6 sites: its device rows need 2.92 um, 6 sites are 2.76 um."""
    src = tmp_path / "ec_dff_c2mos_1.stick"
    text = (REPO / "cells/ec_dff_c2mos_1/ec_dff_c2mos_1.stick").read_text()
    src.write_text(text.replace("sites 7 rows 2", "sites 6 rows 2", 1))
    line = next(i for i, l in enumerate(src.read_text().splitlines(), 1) if l.startswith("cell "))
    out = tmp_path / "out.mag"
    p = subprocess.run([sys.executable, "-m", "stick.compile", str(src), str(out)],
                       cwd=REPO, capture_output=True, text=True)
    assert p.returncode == 1
    assert f"{src}:{line}: cell ec_dff_c2mos_1 is 6 sites (2.76 um) wide, narrower than the floor" \
        in p.stderr
    assert "2.920 um, 7 sites" in p.stderr and "Traceback" not in p.stderr
    assert not out.exists() and not list(tmp_path.glob(".*tmp"))


def test_cli_prints_each_row():
    p = subprocess.run([sys.executable, "-m", "stick.floor", str(CASES / "floor_hand.stick")],
                       cwd=REPO, capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    assert "row n     2.980 um   C G G C C G | G C" in p.stdout
    assert "floor_hand: floor 2.980 um = 7 sites (row n); drawn 9 sites" in p.stdout


def test_cli_bad_input_names_file_and_line(tmp_path):
    src = tmp_path / "bad.stick"
    src.write_text((CASES / "floor_hand.stick").read_text().replace("nfet_01v8 ", "nfet_lvt ", 1))
    p = subprocess.run([sys.executable, "-m", "stick.floor", str(src)],
                       cwd=REPO, capture_output=True, text=True)
    line = next(i for i, l in enumerate(src.read_text().splitlines(), 1) if "nfet_lvt" in l)
    assert p.returncode == 1
    assert f"{src}:{line}: unknown device 'nfet_lvt'" in p.stderr and "Traceback" not in p.stderr


def test_area_report_is_current_and_its_check_catches_a_change(tmp_path, monkeypatch):
    """reports/area.md equals a fresh report; a copy with one floor changed fails the check
    that sign-off runs (views.area_report --check)."""
    from views import area_report
    committed = (REPO / "reports" / "area.md").read_text()
    assert area_report.report_text() == committed
    assert "| ec_dff_c2mos_1 | 7 (double) | 2.92 | 7 |" in committed
    monkeypatch.setattr(area_report, "REPORTS", tmp_path)
    (tmp_path / "area.md").write_text(committed)
    assert area_report.main(["--check"]) == 0
    (tmp_path / "area.md").write_text(committed.replace("| 2.92 | 7 |", "| 2.76 | 6 |", 1))
    assert area_report.main(["--check"]) == 1
