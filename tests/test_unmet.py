"""UNMET.md holds the whole mission and says the truth about the library (views/unmet.py);
planted copies of it, of cells/ and of cells/planned.txt must each be caught."""
import shutil
import subprocess
import sys

import pytest

from common.description import library
from common.paths import CELLS, REPO, SHARED
from views import unmet

UNMET = REPO / "UNMET.md"
PLANNED = CELLS / "planned.txt"


def test_unmet_is_whole_and_true():
    assert unmet.problems() == []


def test_cli_counts_the_rows():
    p = subprocess.run([sys.executable, "-m", "views.unmet"], cwd=REPO, capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    n_fig, n_built = unmet.counts()
    assert f"UNMET.md: {n_fig} figures not met, {n_built} things not built yet" in p.stdout


def test_every_cell_folder_is_signed_off_in_ci():
    """tests/test_library.py signs off every cell of library(): each folder is one."""
    from conftest import LIBRARY
    assert LIBRARY == library()
    assert sorted(p.name for p in CELLS.iterdir() if p.is_dir()) == LIBRARY


def _copy(tmp_path, old, new, src=UNMET):
    """A copy of src (UNMET.md) in tmp_path with `old` (which must be there) replaced once."""
    text = src.read_text()
    assert old in text, old
    path = tmp_path / src.name
    path.write_text(text.replace(old, new, 1))
    return path


def _without_row(tmp_path, start):
    """A copy of UNMET.md without the row that starts with `start`."""
    line = next(l for l in UNMET.read_text().splitlines(keepends=True) if l.startswith(start))
    return _copy(tmp_path, line, "")


def _row(what, kind="cell"):
    return f'| {what} | {kind} | Release 1: central cells | "ec_c2a_1" | no folder |\n'


def test_built_cell_listed_as_not_built_fails(tmp_path):
    path = _copy(tmp_path, "| ec_dff_ppc603_1 |", _row("ec_c2a_1") + "| ec_dff_ppc603_1 |")
    assert any("ec_c2a_1 is listed as not built, but cells/ec_c2a_1 is signed off" in p
               for p in unmet.problems(unmet=path))


def test_dropped_row_of_an_unbuilt_cell_fails(tmp_path):
    path = _without_row(tmp_path, "| ec_c3_1 | cell")
    assert any("no 'cell' row for ec_c3_1" in p for p in unmet.problems(unmet=path))


def test_cell_row_not_planned_fails(tmp_path):
    path = _copy(tmp_path, "| ec_dff_ppc603_1 |", _row("ec_nothing_1") + "| ec_dff_ppc603_1 |")
    assert any("cell ec_nothing_1 is not in" in p for p in unmet.problems(unmet=path))


def _cells_copy(tmp_path):
    """cells/ as far as the list reads it: each cell's description and stick diagram."""
    cells = tmp_path / "cells"
    for c in library():
        (cells / c).mkdir(parents=True)
        for ext in ("toml", "stick"):
            shutil.copy(CELLS / c / f"{c}.{ext}", cells / c)
    return cells


def test_the_copy_of_cells_passes(tmp_path):
    assert unmet.problems(cells=_cells_copy(tmp_path)) == []


def test_cell_folder_without_description_fails(tmp_path):
    cells = _cells_copy(tmp_path)
    (cells / "ec_latch_1").mkdir()
    (cells / "ec_latch_1" / "ec_latch_1.stick").write_text("cell ec_latch_1 sites 9 rows 1\n")
    assert any("ec_latch_1: no description ec_latch_1.toml, so CI does not sign this cell off" in p
               for p in unmet.problems(cells=cells))


def test_planned_list_without_a_built_cell_fails(tmp_path):
    path = tmp_path / "planned.txt"
    path.write_text(PLANNED.read_text().replace("ec_c2a_1 ", "# ec_c2a_1 ", 1))
    assert any("cells/ec_c2a_1 is not listed" in p for p in unmet.problems(planned=path))


def test_malformed_planned_list_names_file_and_line(tmp_path):
    path = tmp_path / "planned.txt"
    path.write_text("ec_c2_1 1\nec_c2a_1\n")
    with pytest.raises(unmet.UnmetError, match=f"{path}:2: expected: NAME RELEASE"):
        unmet.problems(planned=path)


@pytest.mark.parametrize("old,new,words", [
    ("| ec_dff_sstc_1 | cell |", "| ec_dff_sstc_1 | cel |", "kind 'cel' is not one of"),
    ('"Mutex skew macro."', '"Mutex skew macros."', "not the words of"),
    ('"Mutex skew macro."', "Mutex skew macro.", "not the words of"),
    ("| pad-limited floorplan | next | Next |", "| pad-limited floorplan | next | |", "empty 'where"),
    ("| mutex skew macro |", "| reference inverter ring |", "listed twice"),
], ids=["unknown kind", "words not the mission's", "no quotes", "no place", "twice"])
def test_bad_not_built_row_fails(tmp_path, old, new, words):
    assert any(words in p for p in unmet.problems(unmet=_copy(tmp_path, old, new)))


def test_area_row_of_a_cell_above_its_floor_is_required(tmp_path):
    path = _without_row(tmp_path, "| ec_c2_1 area above floor")
    assert any("ec_c2_1 is 9 sites, its floor 7 sites" in p for p in unmet.problems(unmet=path))


def test_area_row_must_state_sites_and_floor(tmp_path):
    path = _copy(tmp_path, "| 9 sites, floor 7 sites |", "| 9 sites, floor 6 sites |")
    assert any("'now' says '9 sites, floor 7 sites'" in p for p in unmet.problems(unmet=path))


def test_area_row_of_a_cell_at_its_floor_fails(tmp_path):
    row = "| ec_dff_c2mos_1 area above floor | 6 sites | 7 sites, floor 7 sites | stick |\n"
    path = _copy(tmp_path, "| ec_c2_1 area above floor", row + "| ec_c2_1 area above floor")
    assert any("ec_dff_c2mos_1 is 7 sites, within a site of its floor (7 sites): no area row" in p
               for p in unmet.problems(unmet=path))


@pytest.mark.parametrize("old,new,words", [
    ("| figure | target | now | where |", "| figure | target | where |", "must have the columns"),
    ("## Not built yet", "## Not yet built", "no '## Not built yet' table"),
    ("| ec_c3_1 | cell |", "| ec_c3_1 | cell | extra |", "6 columns"),
], ids=["columns", "heading", "row width"])
def test_malformed_unmet_names_file_and_line(tmp_path, old, new, words):
    path = _copy(tmp_path, old, new)
    with pytest.raises(unmet.UnmetError, match=words) as e:
        unmet.problems(unmet=path)
    assert str(e.value).startswith(f"{path}:")


def test_missing_mission_is_a_clear_error(tmp_path):
    with pytest.raises(unmet.UnmetError, match="the mission is missing"):
        unmet.problems(mission=tmp_path / "MISSION.md")
    assert (SHARED / "MISSION.md").exists()


# ---------------------------------------------------------------- goals of the flip-flop comparison

GOALS = REPO / "reports" / "dff_compare.md"


def test_goal_not_met_needs_its_row(tmp_path):
    path = _without_row(tmp_path, "| ec_dff_c2mos_1 PDP pseudorandom at ss |")
    assert any("no figure row 'ec_dff_c2mos_1 PDP pseudorandom at ss'" in p
               for p in unmet.problems(unmet=path))


def test_goal_met_has_no_row(tmp_path):
    path = _copy(tmp_path, "| ec_dff_c2mos_1 PDP pseudorandom at ss |",
                 "| ec_dff_c2mos_1 PDP pseudorandom at tt | at most 0.8 x dfxtp_1 | met | - |\n"
                 "| ec_dff_c2mos_1 PDP pseudorandom at ss |")
    assert any("'ec_dff_c2mos_1 PDP pseudorandom at tt' is met" in p
               for p in unmet.problems(unmet=path))


def test_goal_report_read_as_the_harness_wrote_it(tmp_path):
    rows = unmet.read_goals(GOALS)
    assert [f for _, f, _ in rows] == [f"ec_dff_c2mos_1 PDP pseudorandom at {c}" for c in ("tt", "ss")]
    # a goal the harness finds unmet after a change needs its row at once
    line = next(l for l in GOALS.read_text().splitlines() if l.startswith("| ec_dff_c2mos_1 PDP pseudorandom at tt"))
    path = _copy(tmp_path, line, line.rsplit("| met |", 1)[0] + "| not met |", GOALS)
    assert any("no figure row 'ec_dff_c2mos_1 PDP pseudorandom at tt'" in p
               for p in unmet.problems(goals=path))
    bad = _copy(tmp_path, line, line.rsplit("| met |", 1)[0] + "| maybe |", GOALS)
    with pytest.raises(unmet.UnmetError, match="met' or 'not met"):
        unmet.problems(goals=bad)
