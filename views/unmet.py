"""UNMET.md against the library and the mission: the list must be whole and true.

    python -m views.unmet      # one line per problem and exit 1, or the row counts

UNMET.md has two tables. "Figures not met": figure | target | now | where.
"Not built yet": what | kind | where in the mission | mission says | now, where
"mission says" quotes the mission's own words. The checks:
- every folder of cells/ holds its description, so CI signs it off (tests/test_library.py
  signs off every such folder), and cells/planned.txt lists it;
- a cell of cells/planned.txt (the mission's cells) has a row of kind "cell" under
  "Not built yet" exactly when it has no folder;
- no row of either table is listed twice or has an empty column; every "Not built
  yet" row has a known kind and words that are the mission's (../shared/MISSION.md,
  whitespace aside);
- a cell whose sites exceed its floor (stick/floor.py) by a site or more has one
  figure row "<cell> area above floor" whose "now" says "<N> sites, floor <F> sites";
  a cell within a site of its floor has no area row, and one narrower than its floor
  is a problem; an area row names a cell of the library;
- each goal of reports/dff_compare.md (its "Goals" table, which CI regenerates from
  the harness) that is "not met" has a figure row of the same name, and a goal that
  is met has none.
An input that is missing, empty or not read whole (a table line that is not read as
a row) is an error naming its file and line, never a list with less to check.
"""
import re
import sys
from pathlib import Path

from common import description
from common.description import library
from common.errors import FileLineError
from common.paths import CELLS, REPO, REPORTS, SHARED
from stick.floor import floor_of, sites_above
from stick.grammar import parse

FIGURES = ("figure", "target", "now", "where")
NOT_BUILT = ("what", "kind", "where in the mission", "mission says", "now")
TABLES = {"Figures not met": FIGURES, "Not built yet": NOT_BUILT}
KINDS = ("cell", "block", "structure", "view", "proof", "planted fault", "CI check", "next")


class UnmetError(FileLineError):
    """UNMET.md or cells/planned.txt that cannot be read as a list."""


def _read(path):
    """The text of an input file; an absent or unreadable one is an UnmetError naming it
    (never read as empty, which would be a list with nothing to check)."""
    try:
        return Path(path).read_text()
    except OSError as e:
        raise UnmetError(path, 0, f"cannot read: {e.strerror}")


def read_tables(path, text, tables=TABLES):
    """{heading: [(line, {column: text})]} for each table of `tables` ({heading:
    columns}) under its ## heading (UNMET.md's two by default). A table is one block
    of lines: a line in it that holds a '|' but does not start with one, or a row
    after the block has ended, is an error, not a row that drops out unseen."""
    out, heading, columns, ended = {}, None, None, False
    for ln, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("## "):
            heading, columns, ended = line[3:].strip(), None, False
            if heading in tables:
                out[heading] = []
            continue
        if heading not in tables:
            continue
        if not line.startswith("|"):
            if columns is not None and not ended and "|" in line:
                raise UnmetError(path, ln, f"a row of table '{heading}' starts with '|'")
            ended = columns is not None
            continue
        if ended:
            raise UnmetError(path, ln, f"a row after the end of table '{heading}' "
                                       f"(a blank or other line ends a table)")
        cells = [c.strip() for c in line.strip("|").split("|")]
        if columns is None:
            if tuple(cells) != tables[heading]:
                raise UnmetError(path, ln, f"table '{heading}' must have the columns "
                                           f"{' | '.join(tables[heading])}")
            columns = cells
        elif set(line) <= set("|-: "):
            continue
        elif len(cells) != len(columns):
            raise UnmetError(path, ln, f"{len(cells)} columns, table '{heading}' has {len(columns)}")
        else:
            out[heading].append((ln, dict(zip(columns, cells))))
    for h in tables:
        if h not in out:
            raise UnmetError(path, 1, f"no '## {h}' table")
    return out


def read_planned_kinds(path):
    """{cell: (line, kind)} from cells/planned.txt (NAME RELEASE KIND a line, # comments;
    KIND one of the description kinds, the cost class bench/projection.py counts it by)."""
    planned = {}
    for ln, raw in enumerate(_read(path).splitlines(), 1):
        words = raw.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 3 or not words[1].isdigit() or words[2] not in description.KINDS \
                or words[0] in planned:
            raise UnmetError(path, ln, "expected: NAME RELEASE KIND (a cell named once, KIND "
                                       f"one of {', '.join(description.KINDS)})")
        planned[words[0]] = (ln, words[2])
    return planned


def _words(text):
    return " ".join(text.split())


def problems(unmet=REPO / "UNMET.md", planned=CELLS / "planned.txt", cells=CELLS,
             mission=SHARED / "MISSION.md", goals=REPORTS / "dff_compare.md"):
    """Every way UNMET.md disagrees with the library or the mission, as 'FILE:LINE: text'."""
    unmet, planned, cells, mission, goals = map(Path, (unmet, planned, cells, mission, goals))
    if not mission.exists():
        raise UnmetError(mission, 0, "the mission is missing (a copy of shared/ beside the repository)")
    if not cells.is_dir():
        raise UnmetError(cells, 0, "the cells folder is missing")
    tables = read_tables(unmet, _read(unmet))
    kinds = read_planned_kinds(planned)
    plan = {c: ln for c, (ln, _) in kinds.items()}
    said = _words(_read(mission))
    if not said:
        raise UnmetError(mission, 0, "the mission is empty: no row's words can be checked")
    built = library(cells)
    out = []

    for d in sorted(p for p in cells.iterdir() if p.is_dir()):
        if d.name not in built:
            out.append(f"{d}: no description {d.name}.toml, so CI does not sign this cell off")
    for c in built:
        if c not in plan:
            out.append(f"{planned}:1: cells/{c} is not listed: the list names every cell")
        elif kinds[c][1] != description.load(cells / c / f"{c}.toml", c).kind:
            out.append(f"{planned}:{kinds[c][0]}: {c} is listed as a {kinds[c][1]}, but its "
                       f"description says otherwise")

    for heading, key in (("Figures not met", "figure"), ("Not built yet", "what")):
        seen = {}
        for ln, r in tables[heading]:
            if r[key] in seen:
                out.append(f"{unmet}:{ln}: '{r[key]}' is listed twice (line {seen[r[key]]})")
            seen.setdefault(r[key], ln)
            out += [f"{unmet}:{ln}: empty '{col}'" for col, text in r.items() if not text]
    rows = tables["Not built yet"]
    for ln, r in rows:
        if r["kind"] not in KINDS:
            out.append(f"{unmet}:{ln}: kind '{r['kind']}' is not one of {', '.join(KINDS)}")
        quote = r["mission says"]
        words = _words(quote[1:-1])
        # words: a quote of blanks alone would be "in" any text
        if not (len(quote) > 2 and quote[0] == quote[-1] == '"' and words and words in said):
            out.append(f"{unmet}:{ln}: mission says {quote}: not the words of {mission}, in quotes")
    cell_rows = {r["what"]: ln for ln, r in rows if r["kind"] == "cell"}
    for c, ln in cell_rows.items():
        if c in built:
            out.append(f"{unmet}:{ln}: {c} is listed as not built, but cells/{c} is signed off in CI")
        elif c not in plan:
            out.append(f"{unmet}:{ln}: cell {c} is not in {planned}")
    for c, ln in plan.items():
        if c not in built and c not in cell_rows:
            out.append(f"{unmet}: no 'cell' row for {c} ({planned}:{ln}), which has no folder")

    figures = tables["Figures not met"]
    return out + _area_problems(unmet, figures, cells, built) + _goal_problems(unmet, figures, goals)


GOALS = {"Goals": ("figure", "target", "ours", "dfxtp_1", "ratio", "met")}


def read_goals(path):
    """[(line, figure, met)] of the "## Goals" table of a report: at least one row, each
    whole (a table stripped of its rows would hold no goal to check)."""
    text = _read(path)
    out = []
    for ln, r in read_tables(path, text, GOALS)["Goals"]:
        empty = [c for c, v in r.items() if not v]
        if empty:
            raise UnmetError(path, ln, f"empty '{empty[0]}' in a goal row")
        if r["met"] not in ("met", "not met"):
            raise UnmetError(path, ln, "a goal row ends with 'met' or 'not met'")
        out.append((ln, r["figure"], r["met"] == "met"))
    if not out:
        ln = next(i for i, l in enumerate(text.splitlines(), 1) if l.strip() == "## Goals")
        raise UnmetError(path, ln, "the Goals table has no rows")
    return out


def _goal_problems(unmet, figures, goals):
    """A goal not met has its figure row; a goal met has none."""
    if not goals.exists():
        return [f"{goals}: missing (python -m harness.compare writes it)"]
    have = {r["figure"]: ln for ln, r in figures}
    out = []
    for ln, fig, met in read_goals(goals):
        if not met and fig not in have:
            out.append(f"{unmet}: no figure row '{fig}', a goal not met ({goals}:{ln})")
        if met and fig in have:
            out.append(f"{unmet}:{have[fig]}: '{fig}' is met ({goals}:{ln}): no row")
    return out


AREA_ROW = " area above floor"


def _area_problems(unmet, figures, cells, built):
    """A cell a site or more above its floor has its one area row; any other has none,
    and an area row names a cell of the library."""
    out = [f"{unmet}:{ln}: '{r['figure']}': no cell {r['figure'][:-len(AREA_ROW)]} in {cells}"
           for ln, r in figures
           if r["figure"].endswith(AREA_ROW) and r["figure"][:-len(AREA_ROW)] not in built]
    for c in built:
        st = parse(cells / c / f"{c}.stick")
        f = floor_of(st)
        # only the floor's row: "<cell> area", an area goal of reports/dff_compare.md, is
        # checked with the goals
        mine = [(ln, r) for ln, r in figures if r["figure"] == c + AREA_ROW]
        above = sites_above(st.sites, f)
        if above < 0:
            out.append(f"{st.path}:{st.cell_line}: {c} is {st.sites} sites, narrower than its "
                       f"floor of {f.sites} sites (stick/floor.py): it cannot be drawn clean")
        if above >= 1:
            want = f"{st.sites} sites, floor {f.sites} sites"
            # the figures whole: '9 sites' must not be read out of '19 sites'
            said = re.compile(rf"(?<![\w.]){re.escape(want)}")
            ok = [ln for ln, r in mine if r["figure"] == c + AREA_ROW and said.search(r["now"])]
            if len(mine) != 1 or not ok:
                out.append(f"{unmet}: {c} is {st.sites} sites, its floor {f.sites} sites "
                           f"({f.um:.2f} um): one figure row '{c}{AREA_ROW}' whose "
                           f"'now' says '{want}'")
        else:
            out += [f"{unmet}:{ln}: {c} is {st.sites} sites, not a site above its floor "
                    f"({f.sites} sites): no area row" for ln, _ in mine]
    return out


def counts(unmet=REPO / "UNMET.md"):
    """(figures not met, things not built yet): the rows of each table."""
    t = read_tables(unmet, _read(unmet))
    return len(t["Figures not met"]), len(t["Not built yet"])


def main(argv):
    try:
        found = problems()
        n_fig, n_built = counts()
    except FileLineError as e:
        print(f"unmet: {e}", file=sys.stderr)
        return 1
    for p in found:
        print(p, file=sys.stderr)
    if found:
        return 1
    print(f"UNMET.md: {n_fig} figures not met, {n_built} things not built yet")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
