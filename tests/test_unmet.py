"""UNMET.md holds the whole mission and says the truth about the library (views/unmet.py);
planted copies of it, of cells/ and of cells/planned.txt must each be caught."""
import os
import re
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
    path = _copy(tmp_path, "| ec_dff_hlff_1 |", _row("ec_c2a_1") + "| ec_dff_hlff_1 |")
    assert any("ec_c2a_1 is listed as not built, but cells/ec_c2a_1 is signed off" in p
               for p in unmet.problems(unmet=path))


def test_dropped_row_of_an_unbuilt_cell_fails(tmp_path):
    path = _without_row(tmp_path, "| ec_c3_1 | cell")
    assert any("no 'cell' row for ec_c3_1" in p for p in unmet.problems(unmet=path))


def test_cell_row_not_planned_fails(tmp_path):
    path = _copy(tmp_path, "| ec_dff_hlff_1 |", _row("ec_nothing_1") + "| ec_dff_hlff_1 |")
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


@pytest.mark.parametrize("line", ["ec_c2a_1", "ec_c2a_1 1", "ec_c2a_1 x state-holding",
                                  "ec_c2a_1 1 c-element", "ec_c2a_1 1 state-holding extra",
                                  "ec_c2_1 1 state-holding"])
def test_malformed_planned_list_names_file_and_line(tmp_path, line):
    """A line without its release or kind, an unknown kind, a fourth word or a cell named
    twice: the file and line, and what a line holds."""
    path = tmp_path / "planned.txt"
    path.write_text(f"ec_c2_1 1 state-holding\n{line}\n")
    with pytest.raises(unmet.UnmetError, match=f"{path}:2: expected: NAME RELEASE KIND"):
        unmet.problems(planned=path)


def test_planned_kind_that_is_not_the_descriptions_fails(tmp_path):
    path = tmp_path / "planned.txt"
    path.write_text(PLANNED.read_text().replace("ec_mutex_1       1  arbiter",
                                                "ec_mutex_1       1  flip-flop"))
    assert any("ec_mutex_1 is listed as a flip-flop, but its description says otherwise" in p
               for p in unmet.problems(planned=path))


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
    assert any("ec_dff_c2mos_1 is 7 sites, not a site above its floor (7 sites): no area row" in p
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
    assert [f for _, f, _ in rows] == [f"{cell} PDP pseudorandom at {c}"
                                       for cell in ("ec_dff_c2mos_1", "ec_dff_ppc603_1")
                                       for c in ("tt", "ss")] + ["ec_dff_ppc603_1 area"]
    # a goal the harness finds unmet after a change needs its row at once
    line = next(l for l in GOALS.read_text().splitlines() if l.startswith("| ec_dff_c2mos_1 PDP pseudorandom at tt"))
    path = _copy(tmp_path, line, line.rsplit("| met |", 1)[0] + "| not met |", GOALS)
    assert any("no figure row 'ec_dff_c2mos_1 PDP pseudorandom at tt'" in p
               for p in unmet.problems(goals=path))
    bad = _copy(tmp_path, line, line.rsplit("| met |", 1)[0] + "| maybe |", GOALS)
    with pytest.raises(unmet.UnmetError, match="met' or 'not met"):
        unmet.problems(goals=bad)


# ---------------------------------------------------------------- an input missing, empty or garbled

def _line_of(path, start):
    """The number of the first line of `path` that starts with `start`."""
    return next(i for i, l in enumerate(path.read_text().splitlines(), 1) if l.startswith(start))


@pytest.mark.parametrize("name,arg", [("UNMET.md", "unmet"), ("planned.txt", "planned")])
def test_missing_list_names_it(tmp_path, name, arg):
    path = tmp_path / name
    with pytest.raises(unmet.UnmetError, match=f"^{path}:0: cannot read"):
        unmet.problems(**{arg: path})


def test_empty_unmet_names_its_first_table(tmp_path):
    path = tmp_path / "UNMET.md"
    path.write_text("")
    with pytest.raises(unmet.UnmetError, match=f"^{path}:1: no '## Figures not met' table"):
        unmet.problems(unmet=path)


def test_empty_planned_list_names_every_built_cell(tmp_path):
    path = tmp_path / "planned.txt"
    path.write_text("")
    found = unmet.problems(planned=path)
    for c in library():
        assert any(f"cells/{c} is not listed" in p for p in found), c


def test_missing_cells_folder_names_it(tmp_path):
    with pytest.raises(unmet.UnmetError, match=f"^{tmp_path / 'cells'}:0: the cells folder is missing"):
        unmet.problems(cells=tmp_path / "cells")


def test_missing_stick_of_one_cell_names_it(tmp_path):
    from stick.grammar import StickError
    cells = _cells_copy(tmp_path)
    (cells / "ec_c2a_1" / "ec_c2a_1.stick").unlink()
    with pytest.raises(StickError, match=f"^{cells / 'ec_c2a_1' / 'ec_c2a_1.stick'}:0: cannot read"):
        unmet.problems(cells=cells)


def test_empty_mission_is_a_clear_error(tmp_path):
    path = tmp_path / "MISSION.md"
    path.write_text(" \n\n")
    with pytest.raises(unmet.UnmetError, match=f"^{path}:0: the mission is empty"):
        unmet.problems(mission=path)


def test_cli_without_the_mission_says_so_in_one_line(tmp_path):
    """EC_SHARED points the CLI at a shared folder without MISSION.md."""
    p = subprocess.run([sys.executable, "-m", "views.unmet"], cwd=REPO, capture_output=True,
                       text=True, env={**os.environ, "EC_SHARED": str(tmp_path)})
    assert p.returncode == 1 and "Traceback" not in p.stderr
    assert p.stderr.strip() == (f"unmet: {tmp_path / 'MISSION.md'}:0: the mission is missing "
                                f"(a copy of shared/ beside the repository)")


@pytest.mark.parametrize("old,new,at,words", [
    # a figure row that lost a column; a "Not built yet" row that lost one
    ("| 6 sites, floor 5 sites |", "|", "| ec_c2a_1 area", "3 columns, table 'Figures not met' has 4"),
    ("| ec_c3_1 | cell |", "| ec_c3_1 |", "| ec_c3_1", "4 columns, table 'Not built yet' has 5"),
    # a row without its leading '|': Markdown still shows it in the table
    ("| ec_c3_1 | cell |", "ec_c3_1 | cell |", "ec_c3_1", "a row of table 'Not built yet' starts with '|'"),
    # a blank line before a row: Markdown shows the rest as text after the table
    ("| ec_c3_1 | cell |", "\n| ec_c3_1 | cell |", "| ec_c3_1", "a row after the end of table 'Not built yet'"),
], ids=["figure row short", "not-built row short", "no leading bar", "row after the table"])
def test_garbled_row_names_file_and_its_line(tmp_path, old, new, at, words):
    path = _copy(tmp_path, old, new)
    with pytest.raises(unmet.UnmetError, match=re.escape(f"{path}:{_line_of(path, at)}: {words}")):
        unmet.problems(unmet=path)


@pytest.mark.parametrize("old,new,words", [
    ('"Mutex skew macro."', '" "', "not the words of"),
    ("| at most 0.8 x dfxtp_1 | 0.85 x", "|  | 0.85 x", "empty 'target'"),
    ("| ec_dff_c2mos_1 PDP pseudorandom at ss |",
     "| ec_dff_c2mos_1 PDP pseudorandom at ss | at most 0.8 x | 0.85 x | harness |\n"
     "| ec_dff_c2mos_1 PDP pseudorandom at ss |", "listed twice"),
    ("| ec_c2_1 area above floor |",
     "| ec_c3_1 area above floor | its floor | 9 sites, floor 7 sites | stick |\n"
     "| ec_c2_1 area above floor |", "'ec_c3_1 area above floor': no cell ec_c3_1 in"),
], ids=["blank quote", "empty target", "figure twice", "area row of no cell"])
def test_bad_row_is_the_one_problem(tmp_path, old, new, words):
    """Each planted fault in one row is found, and is the only problem of the copy."""
    found = unmet.problems(unmet=_copy(tmp_path, old, new))
    assert len(found) == 1 and words in found[0], found


def test_missing_goal_report_is_a_problem(tmp_path):
    found = unmet.problems(goals=tmp_path / "dff_compare.md")
    assert found == [f"{tmp_path / 'dff_compare.md'}: missing (python -m harness.compare writes it)"]


def _goal_rows():
    """The goal rows of the report, each with its newline."""
    return [l + "\n" for l in GOALS.read_text().splitlines()
            if l.startswith("| ec_") and l.rstrip().endswith(("| met |", "| not met |"))]


def _goal_cells(i, edit):
    """The report's text with goal row i's columns (a list) replaced by edit(columns)."""
    row = _goal_rows()[i]
    cols = edit(row.strip().strip("|").split("|"))
    return GOALS.read_text().replace(row, "|" + "|".join(cols) + "|\n", 1)


@pytest.mark.parametrize("edit,words", [
    (lambda: "", "no '## Goals' table"),
    (lambda: GOALS.read_text().replace("".join(_goal_rows()), ""), "the Goals table has no rows"),
    (lambda: _goal_cells(1, lambda c: c[:4] + c[5:]), "5 columns, table 'Goals' has 6"),
    (lambda: _goal_cells(0, lambda c: c[:2] + [" "] + c[3:]), "empty 'ours' in a goal row"),
], ids=["empty", "no rows", "row short", "empty column"])
def test_garbled_goal_report_names_it(tmp_path, edit, words):
    path = tmp_path / "dff_compare.md"
    path.write_text(edit())
    assert path.read_text() != GOALS.read_text()
    with pytest.raises(unmet.UnmetError, match=f"^{path}:\\d+: {re.escape(words)}"):
        unmet.problems(goals=path)


def test_one_goal_of_two_flipped_is_the_one_problem(tmp_path):
    """The ss goal turned 'met' while its row stays, the tt goal as it was: one problem."""
    ss = _goal_rows()[1]
    assert ss.rstrip().endswith("| not met |")
    path = _copy(tmp_path, ss, ss.replace("| not met |", "| met |"), GOALS)
    assert unmet.problems(goals=path) == [
        f"{UNMET}:{_line_of(UNMET, '| ec_dff_c2mos_1 PDP pseudorandom at ss')}: "
        f"'ec_dff_c2mos_1 PDP pseudorandom at ss' is met ({path}:{_line_of(path, ss[:40])}): no row"]


# ---------------------------------------------------------------- sites just past the floor

def _stick_sites(cells, cell, sites):
    """The copy's stick diagram of `cell` drawn `sites` sites wide (its 'cell' line)."""
    path = cells / cell / f"{cell}.stick"
    text = path.read_text()
    new = re.sub(rf"^cell {cell} sites \d+", f"cell {cell} sites {sites}", text, count=1, flags=re.M)
    assert new != text
    path.write_text(new)


def test_a_cell_one_site_above_its_floor_without_its_row_is_the_one_problem(tmp_path):
    """ec_c2a_1 is 6 sites on a floor of 5: just past; the other cells' rows stay."""
    path = _without_row(tmp_path, "| ec_c2a_1 area above floor")
    assert unmet.problems(unmet=path) == [
        f"{path}: ec_c2a_1 is 6 sites, its floor 5 sites (2.20 um): one figure row "
        f"'ec_c2a_1 area above floor' whose 'now' says '6 sites, floor 5 sites'"]


@pytest.mark.parametrize("with_row", [False, True], ids=["no row", "its row"])
def test_a_cell_widened_one_site_past_its_floor(tmp_path, with_row):
    """ec_mutex_1 drawn 6 sites on its floor of 5 needs its row, and passes with it."""
    cells = _cells_copy(tmp_path)
    _stick_sites(cells, "ec_mutex_1", 6)
    row = "| ec_mutex_1 area above floor | its floor: 5 sites | 6 sites, floor 5 sites | stick |\n"
    path = _copy(tmp_path, "| ec_c2_1 area above floor", row + "| ec_c2_1 area above floor") \
        if with_row else UNMET
    found = unmet.problems(unmet=path, cells=cells)
    assert found == ([] if with_row else [
        f"{UNMET}: ec_mutex_1 is 6 sites, its floor 5 sites (2.30 um): one figure row "
        f"'ec_mutex_1 area above floor' whose 'now' says '6 sites, floor 5 sites'"])


@pytest.mark.parametrize("with_row", [True, False], ids=["its row", "no row"])
def test_a_cell_narrowed_to_its_floor(tmp_path, with_row):
    """ec_c2a_1 drawn 5 sites, its floor: its area row must go, and without it the copy passes."""
    cells = _cells_copy(tmp_path)
    _stick_sites(cells, "ec_c2a_1", 5)
    path = UNMET if with_row else _without_row(tmp_path, "| ec_c2a_1 area above floor")
    found = unmet.problems(unmet=path, cells=cells)
    line = _line_of(UNMET, "| ec_c2a_1 area above floor")
    assert found == ([f"{UNMET}:{line}: ec_c2a_1 is 5 sites, not a site above its floor "
                      f"(5 sites): no area row"] if with_row else [])


def test_a_cell_one_site_below_its_floor_is_the_one_problem(tmp_path):
    """ec_dff_c2mos_1 drawn 6 sites on its floor of 7 cannot be drawn clean."""
    cells = _cells_copy(tmp_path)
    _stick_sites(cells, "ec_dff_c2mos_1", 6)
    stick = cells / "ec_dff_c2mos_1" / "ec_dff_c2mos_1.stick"
    assert unmet.problems(cells=cells) == [
        f"{stick}:{_line_of(stick, 'cell ')}: ec_dff_c2mos_1 is 6 sites, narrower than its "
        f"floor of 7 sites (stick/floor.py): it cannot be drawn clean"]


def test_area_row_sites_are_read_whole(tmp_path):
    """'19 sites, floor 7 sites' holds the words '9 sites, floor 7 sites' but not the figure."""
    path = _copy(tmp_path, "| 9 sites, floor 7 sites |", "| 19 sites, floor 7 sites |")
    assert any("'now' says '9 sites, floor 7 sites'" in p for p in unmet.problems(unmet=path))
