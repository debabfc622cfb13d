"""The library's Liberty files (lib/ectype_ring__<corner>.lib, every cell in each): read
with the Liberty parser, regenerated from the cells' sign-off within 1 % or 0.5 ps,
limits that agree with the tables, OpenSTA timing every arc of every cell at each
corner, and the gates just inside and just past their limits. A missing file, cell,
table or report line fails naming it; a fault in one corner's file (ss, ff) or one
arc fails that one alone; each min/max selection is tried on unequal inputs in both
orders. Faults are edits to copies (tests/libfaults.py), synthetic reports stand in
for OpenSTA's where the gate reads a report."""
import json
import os
import subprocess
import sys

import pytest

import libfaults as lf
from common import description
from common.kit import LIB_CORNERS
from common.paths import BUILD, REPO, library_lib
from conftest import LIBRARY, one_clear_line, signoff_of
from signoff import library_check, sta_read
from signoff import spicebench as sb
from views import lib_compare, libread, liberty

CORNERS = tuple(LIB_CORNERS)
EPS = 1e-9


def cli(args, tmp_path, **env):
    e = dict(os.environ, EC_BUILD=str(tmp_path / "build"))
    e.update(env)
    return subprocess.run([sys.executable, "-m", *map(str, args)], cwd=REPO, env=e,
                          capture_output=True, text=True)


# ---------------------------------------------------------------- the committed files

@pytest.mark.parametrize("corner", CORNERS)
def test_one_file_per_corner_holds_every_cell(corner):
    lib = libread.load(library_lib(corner))
    assert libread.corner(lib) == corner
    assert libread.args(lib) == [f"ectype_ring__{LIB_CORNERS[corner]}"]
    assert sorted(libread.cell_names(lib)) == LIBRARY
    for name in LIBRARY:
        cell = libread.cell(lib, name)
        desc = description.of_cell(name)
        # every entry type of every cell: leakage per state and its mean, pin caps,
        # input-pin and per-arc internal power, every arc's tables
        leak = [libread.num(g, "value") for g in libread.groups(cell, "leakage_power")]
        assert len(leak) == len(desc.states()) and all(v > 0 for v in leak)
        assert libread.num(cell, "cell_leakage_power") == pytest.approx(sum(leak) / len(leak))
        for pin in desc.inputs:
            p = libread.pin(cell, pin)
            assert all(0.0003 < libread.num(p, k) < 0.005
                       for k in ("capacitance", "rise_capacitance", "fall_capacitance"))
            ip = libread.internal_power(cell, pin)
            assert {g.group_name for g in ip.groups} == {"rise_power", "fall_power"}
        for arc in desc.arcs():
            t = libread.timing(cell, arc.out, arc.pin)
            assert libread.attr(t, "timing_sense") == arc.sense
            for edge in arc.edges:
                for kind in (f"cell_{edge}", f"{edge}_transition"):
                    assert libread.has(t, kind)
            ip = libread.internal_power(cell, arc.out, arc.pin)
            assert {g.group_name for g in ip.groups} == {f"{e}_power" for e in arc.edges}


@pytest.mark.parametrize("corner", CORNERS)
def test_library_check_passes(corner, tmp_path):
    """Cells, limits and OpenSTA (every arc of every cell timed, power reported)."""
    r = cli(["signoff.library_check", library_lib(corner)], tmp_path)
    assert r.returncode == 0, r.stdout + r.stderr
    assert "ok   sta" in r.stdout


def test_corners_are_in_order():
    """A swapped corner shows: the slow corner's delays and setup above tt's, the fast
    corner's below, for every arc at the middle point."""
    libs = {c: libread.load(library_lib(c)) for c in CORNERS}
    for name in LIBRARY:
        for arc in description.of_cell(name).arcs():
            for edge in arc.edges:
                v = {c: libread.lut(libread.timing(libread.cell(libs[c], name), arc.out, arc.pin),
                                    f"cell_{edge}")[2][2][2] for c in CORNERS}
                assert v["ss"] > v["tt"] > v["ff"], (name, arc.pin, edge, v)


@pytest.mark.parametrize("corner", CORNERS)
def test_library_file_regenerates_from_the_signoff(corner, tmp_path):
    """Every cell signed off in check mode (its own group already compared by its liberty
    stage); the whole file written again from their data equals the committed one
    within 1 % / 0.5 ps, header and all."""
    for cell in LIBRARY:
        signoff_of(cell)
    r = cli(["views.library", "--corner", corner, "--out", tmp_path], tmp_path,
            EC_BUILD=str(BUILD))
    assert r.returncode == 0, r.stdout + r.stderr
    bad = lib_compare.compare(libread.load(library_lib(corner)),
                              libread.load(library_lib(corner, tmp_path)))
    assert bad == []


def test_library_without_a_cells_data_writes_nothing(tmp_path):
    r = cli(["views.library", "--out", tmp_path / "out"], tmp_path)
    assert r.returncode == 2 and "Traceback" not in r.stderr
    assert "no characterization data" in r.stderr and "sign it off first" in r.stderr
    assert not (tmp_path / "out").exists()


# ---------------------------------------------------------------- limits

DESCS = {n: description.of_cell(n) for n in LIBRARY}


def test_max_capacitance_keeps_to_max_transition():
    """ec_c2_1 at tt: its table gives 2.55 ns at 0.1 pF; max_capacitance stops below the
    1.5 ns limit, and no output of any corner's file passes its limit there; every
    table the cells' descriptions imply is there (ec_c2a_1's B->Y rises only)."""
    cell = libread.cell(libread.load(library_lib("tt")), "ec_c2_1")
    cap = libread.num(libread.pin(cell, "Y"), "max_capacitance")
    assert 0.03 < cap < 0.1
    for c in CORNERS:
        assert library_check.check_limits(libread.load(library_lib(c))) == []
        assert library_check.check_tables(libread.load(library_lib(c)), DESCS) == []


def doubled_max_cap(lib):
    """Deliberate test bug: doubles ec_c2_1/Y's max_capacitance, so at that load its
    transition tables go past max_transition."""
    pin = libread.pin(libread.cell(lib, "ec_c2_1"), "Y")
    pin["max_capacitance"] = 2 * libread.num(pin, "max_capacitance")


def test_planted_max_capacitance_doubled_fails(tmp_path):
    p = lf.write(tmp_path, "maxcap", library_lib("tt"), doubled_max_cap)
    bad = library_check.check_limits(libread.load(p))
    assert bad and all("ec_c2_1/Y" in b and "above max_transition" in b for b in bad)
    r = cli(["signoff.library_check", p], tmp_path)
    assert r.returncode == 1 and "FAIL limits" in r.stdout


def tg(lib, cell, out, rel):
    return libread.timing(libread.cell(lib, cell), out, rel)


@pytest.mark.parametrize("name,fault,words", [
    ("no fall_transition", lambda l: lf.drop(tg(l, "ec_c2_1", "Y", "A"),
                                             lambda g: g.group_name == "fall_transition"),
     "ec_c2_1: pin Y: combinational timing related to A has no fall_transition table"),
    ("no cell_rise", lambda l: lf.drop(tg(l, "ec_c2a_1", "Y", "B"),
                                       lambda g: g.group_name == "cell_rise"),
     "ec_c2a_1: pin Y: combinational timing related to B has no cell_rise table"),
    ("no timing group", lambda l: lf.drop(libread.pin(libread.cell(l, "ec_mutex_1"), "G2"),
                                          lambda g: libread.attr(g, "related_pin") == "R1"),
     "ec_mutex_1: no timing of pin G2 related to R1 (combinational)"),
    ("no hold fall", lambda l: lf.drop(libread.timing(libread.cell(l, "ec_dff_c2mos_1"), "D", "CLK",
                                                      "hold_rising"),
                                       lambda g: g.group_name == "fall_constraint"),
     "ec_dff_c2mos_1: pin D: hold_rising timing related to CLK has no fall_constraint table"),
])
def test_tables_fail_on_a_missing_table_naming_it(name, fault, words, tmp_path):
    """A table or timing group that the cell's description implies, taken out of one
    cell of the ss file: the tables part fails naming it, and names nothing else (the
    limits check used to skip an absent table kind). ec_c2a_1's B->Y rises only: no
    fall table is missing there in the committed files
    (test_max_capacitance_keeps_to_max_transition)."""
    p = lf.write(tmp_path, name, library_lib("ss"), fault)
    assert library_check.check_tables(libread.load(p), DESCS) == [words]


def no_max_capacitance(lib):
    """Deliberate test bug: ec_c2_1's Y loses its max_capacitance, the load the limit
    check reads its transition tables at."""
    pin = libread.pin(libread.cell(lib, "ec_c2_1"), "Y")
    pin.attributes = [a for a in pin.attributes if a.name != "max_capacitance"]


def test_limits_without_max_capacitance_fail(tmp_path):
    p = lf.write(tmp_path, "no_max_cap", library_lib("ff"), no_max_capacitance)
    assert library_check.check_limits(libread.load(p)) == [
        "ec_c2_1/Y: no max_capacitance or max_transition"]


def test_tables_cell_without_a_description_fails():
    lib = libread.load(library_lib("tt"))
    bad = library_check.check_tables(lib, {n: d for n, d in DESCS.items() if n != "ec_c2_1"})
    assert bad == ["ec_c2_1: no description to say which tables it needs"]


@pytest.mark.parametrize("corner", ["ss", "ff"])
@pytest.mark.parametrize("margin,ok", [(-1e-4, True), (+1e-4, False)])
def test_limits_one_arc_of_one_cell(corner, margin, ok, tmp_path):
    """ec_mutex_1's R2->G2 fall_transition raised so that at G2's max_capacitance and the
    largest input transition it sits 0.1 ps inside or past max_transition; every other
    arc of every cell untouched: that arc alone fails, named."""
    lib = libread.load(library_lib(corner))
    pin = libread.pin(libread.cell(lib, "ec_mutex_1"), "G2")
    cap, limit = libread.num(pin, "max_capacitance"), libread.num(pin, "max_transition")
    i1, i2, v = libread.lut(tg(lib, "ec_mutex_1", "G2", "R2"), "fall_transition")
    add = limit - libread.interp(i1, i2, v, max(i1), cap) + margin
    p = lf.write(tmp_path, "arc", library_lib(corner), lambda l: lf.scale(
        tg(l, "ec_mutex_1", "G2", "R2"), "fall_transition", 1.0, add=add))
    bad = library_check.check_limits(libread.load(p))
    if ok:
        assert bad == []
    else:
        assert len(bad) == 1 and bad[0].startswith("ec_mutex_1/G2 fall_transition from R2"), bad


def synthetic_lib(tables, max_cap):
    """A library of one cell c, its output Y's timing group (related to A) holding the
    given transition tables {kind: rows over SLEWS x LOADS}."""
    tab = "\n".join(line for kind, rows in tables.items() for line in liberty._table(
        kind, liberty.DELAY_TEMPLATE, rows, liberty.SLEWS, liberty.LOADS))
    return libread.parse(f"""library (t) {{
  default_max_transition : 1.5;
  cell (c) {{
    pin (Y) {{
      direction : output;
      max_capacitance : {max_cap:.10f};
      max_transition : 1.5;
      timing () {{
{tab}
        related_pin : "A";
      }}
    }}
  }}
}}
""")


LOW = [[0.01, 0.02, 0.03, 0.04, 0.05]] * 5     # far inside the limit at every load


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("margin,ok", [(-1e-4, True), (+1e-4, False)])
def test_limit_gate_just_inside_and_just_past(edge, margin, ok):
    """A synthetic output whose transition table reaches 1.5 ns at 0.019 pF (at the
    largest input transition): max_capacitance 0.1 fF below passes, 0.1 fF above fails."""
    rows = [[0.1, 0.5, 1.0, 2.0, 3.0]] * 5           # 1.5 ns between 0.008 and 0.03 pF
    loads = liberty.LOADS
    x = loads[2] + (1.5 - 1.0) / (2.0 - 1.0) * (loads[3] - loads[2])
    assert x == pytest.approx(0.019)
    other = "fall" if edge == "rise" else "rise"
    lib = synthetic_lib({f"{edge}_transition": rows, f"{other}_transition": LOW}, x + margin)
    bad = library_check.check_limits(lib)
    assert (bad == []) is ok, bad
    # the characterizer's own choice for such a table lies just inside
    tables = [{f"{edge}_transition": rows}]
    assert x - 1e-4 <= liberty.max_capacitance(tables) <= x


def slew_table(rising):
    """Transition rows over SLEWS whose largest slew's row crosses 1.5 ns at 0.019 pF and
    whose smallest slew's row crosses it at 0.030 pF (rising: transition grows with the
    input's) or at 0.0124 pF (the other way round)."""
    last = [0.1, 0.5, 1.0, 2.0, 3.0]                 # 1.5 ns at 0.019 pF
    first = [0.1, 0.5, 0.8, 1.5, 2.5] if rising else [0.1, 0.5, 1.25, 2.5, 3.5]
    mid = [[(a + b) / 2 for a, b in zip(first, last)]] * 3
    return [first] + mid + [last]


@pytest.mark.parametrize("rising,ok", [(True, False), (False, True)])
def test_limit_gate_reads_the_largest_input_transition(rising, ok):
    """max(i1): a table not flat in slew, max_capacitance 0.1 fF past the largest slew's
    crossing (0.019 pF) and inside the smallest's (0.030 pF): fails; a table the other
    way round (the smallest slew's row crossing first, at 0.0124 pF), max_capacitance
    0.1 fF inside the largest slew's crossing: passes. Reading the smallest input
    transition would turn both verdicts."""
    cap = 0.019 + (1e-4 if rising else -1e-4)
    lib = synthetic_lib({"rise_transition": slew_table(rising), "fall_transition": LOW}, cap)
    bad = library_check.check_limits(lib)
    assert (bad == []) is ok, bad
    if not ok:
        assert "input transition 1.5 ns" in bad[0]


# ---------------------------------------------------------------- the characterizer's selections

def test_max_capacitance_reads_the_largest_slew_and_the_lowest_crossing():
    """views/liberty.max_capacitance on tables not flat in slew: the largest slew's row
    sets it whether that row crosses 1.5 ns first (0.019 pF, the smallest slew's at
    0.030) or last (0.019 pF, the smallest slew's at 0.0124 pF); of two tables, and of a
    rise and a fall table, the lower crossing wins in either order."""
    up, down = slew_table(True), slew_table(False)
    at = pytest.approx(0.019, abs=1e-4)          # floored to 0.1 fF
    assert liberty.max_capacitance([{"rise_transition": up}]) == at
    assert liberty.max_capacitance([{"rise_transition": down}]) == at
    late = [[0.1, 0.5, 0.8, 1.5, 2.5]] * 5        # crosses at 0.030 pF at every slew
    for tables in ([{"rise_transition": up}, {"rise_transition": late}],
                   [{"rise_transition": late}, {"rise_transition": up}],
                   [{"rise_transition": up, "fall_transition": late}],
                   [{"rise_transition": late, "fall_transition": up}]):
        assert liberty.max_capacitance(tables) == at, tables
    assert liberty.max_capacitance([{"rise_transition": late}]) == pytest.approx(0.03, abs=1e-4)


@pytest.mark.parametrize("margin,ok", [(-1e-4, True), (+1e-4, False)])
def test_max_capacitance_refuses_a_table_past_the_limit_at_the_smallest_load(margin, ok):
    """1.5 ns at the smallest load is as far as a table may go: 0.1 ps inside gives that
    load, 0.1 ps past is refused."""
    row = [1.5 + margin, 2.0, 2.5, 3.0, 3.5]
    if ok:
        assert liberty.max_capacitance([{"fall_transition": [row] * 5}]) == liberty.LOADS[0]
    else:
        with pytest.raises(sb.BenchError, match="fall_transition 1.500 ns above 1.5 ns"):
            liberty.max_capacitance([{"fall_transition": [row] * 5}])


def test_max_capacitance_without_a_table_fails():
    with pytest.raises(sb.BenchError, match="no transition table"):
        liberty.max_capacitance([{"cell_rise": LOW}])


def test_worst_keeps_the_slower_start_state():
    """views/liberty.worst: of two start states of one point, the larger delay (in ns),
    in either order."""
    res = {"a": {"dly": 0.2e-9}, "b": {"dly": 0.3e-9}}
    pts = [{"key": "a"}, {"key": "b"}]
    for order in (pts, pts[::-1]):
        assert liberty.worst(res, order, "dly") == pytest.approx(0.3)


def test_power_takes_each_start_states_own_input_edge():
    """An XOR's A->Y rise follows A rising from A=B=0 and A falling from A=B=1; each start
    state's point loses the pin energy of its own edge, and the larger is kept. Taking
    the first state's edge for both (as the code did) would give 1.5 pJ or 0.5 pJ here in
    one order or the other, not 1.0 pJ."""
    xor = description.load(REPO / "tests/cases/lib_xor2.toml")
    (arc,) = [a for a in xor.arcs() if a.pin == "A"]
    pts = liberty.arc_points(xor, arc, "rise", liberty.SLEWS[0], liberty.LOADS[0], "p")
    assert sorted(p["in_edge"] for p in pts) == ["fall", "rise"]
    vdd = 1.8
    e = {"rise": 1.0, "fall": 1.5}                           # pJ from VPWR, per input edge
    res = {p["key"]: {"qdd": -(e[p["in_edge"]] + p["rising"] * p["load"] * vdd ** 2) / vdd * 1e-12}
           for p in pts}
    own = {"rise_power": [0.0] * 5, "fall_power": [1.0] * 5}    # the pin's own energy
    for order in (pts, pts[::-1]):
        assert liberty.point_energy(res, order, vdd, own, 0) == pytest.approx(1.0)
    own = {"rise_power": [0.9] * 5, "fall_power": [0.0] * 5}    # now the fall point is larger
    for order in (pts, pts[::-1]):
        assert liberty.point_energy(res, order, vdd, own, 0) == pytest.approx(1.5)


# ---------------------------------------------------------------- the regeneration gate

def table_lib(kind, value, cap=0.002):
    return libread.parse(f"""library (t) {{
  cell (c) {{
    pin (A) {{ capacitance : {cap:.10f}; }}
    pin (Y) {{
      timing () {{
        {kind} (del) {{ index_1 ("0.1, 0.2"); values ("{value:.9f}, 0.3000000"); }}
        related_pin : "A";
      }}
    }}
  }}
}}
""")


@pytest.mark.parametrize("kind", ["cell_rise", "cell_fall", "rise_transition",
                                  "fall_transition", "rise_constraint", "fall_constraint"])
@pytest.mark.parametrize("size", ["relative", "absolute"])
@pytest.mark.parametrize("side", ["above", "below"])
@pytest.mark.parametrize("margin,ok", [(-1e-6, True), (+1e-6, False)])
def test_regeneration_gate_on_tables(kind, size, side, margin, ok):
    """A table entry within 1 % (a 1 ns entry: 10 ps) or 0.5 ps (a 0.02 ns entry: 1 %
    would be 0.2 ps) of the fresh one passes; just past, on either side, fails."""
    new = 1.0 if size == "relative" else 0.02
    tol = max(lib_compare.REL * new, lib_compare.ABS_NS)
    committed = new + (1 if side == "above" else -1) * (tol + margin)
    bad = lib_compare.compare(table_lib(kind, committed), table_lib(kind, new))
    assert (bad == []) is ok, bad


@pytest.mark.parametrize("side", ["above", "below"])
@pytest.mark.parametrize("margin,ok", [(-1e-6, True), (+1e-6, False)])
def test_regeneration_gate_elsewhere_is_one_percent(side, margin, ok):
    """Any other figure (a pin capacitance, 0.002 pF): 1 % only, no absolute part."""
    new = 0.002
    committed = new * (1 + (1 if side == "above" else -1) * (lib_compare.REL + margin))
    bad = lib_compare.compare(table_lib("cell_rise", 0.5, committed),
                              table_lib("cell_rise", 0.5, new))
    assert (bad == []) is ok, bad


def test_regeneration_gate_sees_structure():
    a = table_lib("cell_rise", 0.5)
    assert lib_compare.compare(a, table_lib("cell_fall", 0.5))        # another table
    assert lib_compare.compare(a, table_lib("cell_rise", 0.5)) == []


def test_lib_compare_cell_mode_and_bad_input(tmp_path):
    tt = library_lib("tt")
    r = cli(["views.lib_compare", tt, tt, "--cell", "ec_c2_1"], tmp_path)
    assert r.returncode == 0, r.stdout
    r = cli(["views.lib_compare", tt, tt, "--cell", "nocell"], tmp_path)
    assert r.returncode == 1 and "no cell nocell" in r.stdout
    junk = tmp_path / "junk.lib"
    junk.write_text("library (x) { cell (y) { area : ; }\n")
    r = cli(["views.lib_compare", junk, tt], tmp_path)
    assert r.returncode == 2 and "junk.lib: not Liberty" in r.stderr and "Traceback" not in r.stderr


def test_lib_compare_missing_file_fails_naming_it(tmp_path):
    for args in ([tmp_path / "gone.lib", library_lib("tt")], [library_lib("tt"), tmp_path / "gone.lib"]):
        r = cli(["views.lib_compare", *args], tmp_path)
        one_clear_line(r, 2, "gone.lib: no such Liberty file")


@pytest.mark.parametrize("where", ["committed", "new"])
@pytest.mark.parametrize("name,fault,words", [
    ("no cell", lambda l: lf.drop(l, lambda g: g.group_name == "cell"
                                  and libread.args(g)[0] == "ec_mutex_1"), "cell(ec_mutex_1)"),
    ("no table", lambda l: lf.drop(tg(l, "ec_c2a_1", "Y", "A"), lambda g: g.group_name == "cell_fall"),
     "cell_fall(del_1_5_5)"),
    ("no timing", lambda l: lf.drop(libread.pin(libread.cell(l, "ec_dff_c2mos_1"), "D"),
                                    lambda g: libread.attr(g, "timing_type") == "hold_rising"),
     "timing() [related_pin CLK, timing_type hold_rising]"),
])
def test_lib_compare_missing_group_fails_naming_it(where, name, fault, words, tmp_path):
    """A cell group, a table or a timing group that one file has and the other lacks: a
    difference that names it, whichever file lacks it."""
    full = libread.load(library_lib("tt"))
    cut = libread.load(lf.write(tmp_path, name, library_lib("tt"), fault))
    bad = lib_compare.compare(*((cut, full) if where == "committed" else (full, cut)))
    other = "new" if where == "committed" else "committed"
    assert len(bad) == 1 and f"only in the {other} file: {words}" in bad[0] \
        and f"only in the {where} file: none" in bad[0], bad


@pytest.mark.parametrize("bad_corner", ["ss", "ff"])
def test_lib_compare_names_the_one_corner_off(bad_corner, tmp_path):
    """One corner's new file off (at ss: ec_c2a_1's B->Y cell_rise 2 % up; at ff: the
    flip-flop's hold rise_constraint 1 ps up, twice the absolute part), the other corners'
    files as written back unchanged: that corner alone fails, and the run names it."""
    faults = {"ss": lambda l: lf.scale(tg(l, "ec_c2a_1", "Y", "B"), "cell_rise", 1.02),
              "ff": lambda l: lf.scale(libread.timing(libread.cell(l, "ec_dff_c2mos_1"), "D", "CLK",
                                                      "hold_rising"), "rise_constraint", 1.0, add=0.001)}
    for c in CORNERS:
        new = lf.write(tmp_path, c, library_lib(c), *([faults[c]] if c == bad_corner else []))
        r = cli(["views.lib_compare", library_lib(c), new], tmp_path)
        if c == bad_corner:
            assert r.returncode == 1 and f"at {c}): " in r.stdout and "figures off" in r.stdout, r.stdout
            cell = "ec_c2a_1" if c == "ss" else "ec_dff_c2mos_1"
            assert all(f"cell({cell})" in line for line in r.stdout.splitlines()
                       if line.startswith("Liberty figure off")), r.stdout
        else:
            assert r.returncode == 0 and f"at {c}): within 1% / 0.5 ps" in r.stdout, r.stdout


# ---------------------------------------------------------------- OpenSTA reports (sta_read)

FF = description.of_cell("ec_dff_c2mos_1")
C2 = description.of_cell("ec_c2_1")


def c2_report(arr_max, arr_min, garble=None):
    """A synthetic sta report of the ec_c2_1 pair, shaped as sta_read's script prints it
    (max path with slews, min path without), arrival times as given; garble: (text,
    replacement) applied to it."""
    paths = []
    for kind, a in (("max", arr_max), ("min", arr_min)):
        paths.append(f"""Startpoint: in1 (input port clocked by vclk)
Endpoint: out (output port clocked by vclk)
Path Group: vclk
Path Type: {kind}

   0.1852    0.1852 ^ u1/Y (ec_c2_1)
   0.2497    {a:.4f} ^ u2/Y (ec_c2_1)
             {a:.4f}   data arrival time

             0.0000   data required time
            {-a:.4f}   data arrival time
-------------------------------------------------------------
             {a:.4f}   slack (MET)
""")
    text = "\n\n".join(paths)
    return text.replace(*garble) if garble else text


def width_lines(lib):
    """sta_read's min pulse width part (after its @@WIDTH mark) as OpenSTA prints it: the
    clock pins of u1 and u2, low and high, each required width the file's
    min_pulse_width table at the clock's slew."""
    t = libread.timing(libread.cell(lib, "ec_dff_c2mos_1"), "CLK", "CLK", "min_pulse_width")
    w = {p: libread.interp(*libread.lut(t, k), sta_read.CLK_SLEW)
         for p, k in (("high", "rise_constraint"), ("low", "fall_constraint"))}
    return ["@@WIDTH", " " * 39 + "Required     Actual",
            "Pin" + " " * 38 + "Width      Width      Slack", "-" * 69] + [
        f"{i + '/CLK (' + p + ')':<40}{w[p]:.5f}    5.00000    {5 - w[p]:.5f} (MET)"
        for p in ("low", "high") for i in ("u1", "u2")]


def ff_report(setup, hold, d_slew=0.05648, edge="v", status="MET", garble=None):
    """A synthetic sta report of the flip-flop pair's setup (max) and hold (min) checks at
    u2/D, shaped as sta_read's clocked script prints it: library setup time -setup,
    library hold time +hold (ns), D arriving with `edge` (v falls, ^ rises) and slew
    d_slew, then the clock's min pulse widths as the tt file states them (width_lines);
    garble: (text, replacement) applied to it."""
    parts = []
    for kind, delay, t in (("setup", "max", -setup), ("hold", "min", hold)):
        parts.append(f"""Startpoint: u1 (rising edge-triggered flip-flop clocked by clk)
Endpoint: u2 (rising edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: {delay}

              0.05000    0.00000    0.00000 ^ u1/CLK (ec_dff_c2mos_1)
   0.00136 {d_slew:10.8f}    0.24021    0.24021 {edge} u1/Q (ec_dff_c2mos_1)
           {d_slew:10.8f}    0.00000    0.24021 {edge} u2/D (ec_dff_c2mos_1)
                                    0.24021   data arrival time

                                    0.00000 ^ u2/CLK (ec_dff_c2mos_1)
                       {t:11.8f}    0.00000   library {kind} time
                                   -0.24021   data arrival time
-----------------------------------------------------------------------------------
                                    0.33144   slack ({status if kind == 'hold' else 'MET'})
""")
    widths = width_lines(libread.load(library_lib("tt")))
    text = "\n\n".join(parts) + "\n" + "\n".join(widths) + "\n"
    return text.replace(*garble) if garble else text


def table_at(lib, kind, edge, d_slew):
    cell = libread.cell(lib, "ec_dff_c2mos_1")
    t = libread.lut(libread.timing(cell, "D", "CLK", f"{kind}_rising"), f"{edge}_constraint")
    return libread.interp(*t, sta_read.CLK_SLEW, d_slew)


@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("side", [+1, -1])
@pytest.mark.parametrize("margin,ok", [(-1e-6, True), (+1e-6, False)])
def test_sta_constraint_within_tol_ns(kind, edge, side, margin, ok):
    """sta_read's TOL_NS (0.1 ps): a library setup or hold time that is the Liberty table
    (tt) at the reported slews, moved up or down by TOL_NS less or more 1 fs, for D
    rising and falling; the other check exact."""
    lib = libread.load(library_lib("tt"))
    d_slew = 0.05648
    exact = {k: table_at(lib, k, edge, d_slew) for k in ("setup", "hold")}
    exact[kind] += side * (sta_read.TOL_NS + margin)
    text = ff_report(exact["setup"], exact["hold"], d_slew, "^" if edge == "rise" else "v")
    problems = sta_read.report_problems(text, lib, FF)
    assert (problems == []) is ok, problems
    if not ok:
        assert len(problems) == 1 and f"library {kind} time" in problems[0] \
            and f"{edge}_constraint" in problems[0], problems


def test_sta_hold_violated_fails():
    lib = libread.load(library_lib("tt"))
    s, h = (table_at(lib, k, "fall", 0.05648) for k in ("setup", "hold"))
    assert sta_read.report_problems(ff_report(s, h), lib, FF) == []
    problems = sta_read.report_problems(ff_report(s, h, status="VIOLATED"), lib, FF)
    assert problems == ["hold not met u1 -> u2: slack 0.33144 ns"]


@pytest.mark.parametrize("arr,ok", [
    ((0.6434, 0.4349), True),
    ((0.6434, 0.0001), True), ((0.0001, 0.4349), True),      # just inside, either path
    ((0.6434, 0.0), False), ((0.0, 0.4349), False),          # just past, either path
    ((0.6434, -0.1), False), ((-0.1, 0.6434), False),        # unequal, both orders
])
def test_sta_arrival_times_above_zero(arr, ok):
    """sta_read's min(arr): the lesser of the max and the min path's arrival times must be
    above zero, whichever path holds it; max(arr) in its place would pass the last two."""
    problems = sta_read.report_problems(c2_report(*arr), None, C2)
    assert (problems == []) is ok, problems
    if not ok:
        assert problems == [f"non-positive arrival time {list(arr)}"]


@pytest.mark.parametrize("garble,words", [
    (("0.4349   data arrival time", "0.43x9   data arrival time"),
     "min path's data arrival time: unread line '0.43x9   data arrival time'"),
    (("Path Type: min", "Path Type: mim"), "no min path reported"),
    (("0.6434   data arrival time\n", "\n"), "max path's data arrival time: no 'data arrival time' line"),
    (("u1/Y", "uX/Y"), "path does not pass through u1"),
])
def test_sta_unread_or_missing_path_fails_naming_it(garble, words):
    text = c2_report(0.6434, 0.4349)
    assert garble[0] in text
    problems = sta_read.report_problems(text.replace(*garble), None, C2)
    assert any(words in p for p in problems), problems


@pytest.mark.parametrize("garble,words", [
    (("0.24021 v u2/D", "0.2402x v u2/D"), "setup check at u2/D is not reported: unread line"),
    (("library hold time", "library hold tine"),
     "hold check at u2/D is not reported: no 'library hold time' line"),
    (("slack (MET)", "slack (MEH)"), "setup check at u2/D is not reported: unread line"),
    (("Path Type: min", "Path Type: nim"), "no min path reported"),
])
def test_sta_reg_to_reg_unread_or_missing_line_fails_naming_it(garble, words):
    lib = libread.load(library_lib("tt"))
    s, h = (table_at(lib, k, "fall", 0.05648) for k in ("setup", "hold"))
    assert garble[0] in ff_report(s, h)
    problems = sta_read.report_problems(ff_report(s, h, garble=garble), lib, FF)
    assert any(words in p for p in problems), problems


def test_sta_read_missing_or_garbled_lib_fails_naming_it(tmp_path):
    r = cli(["signoff.sta_read", tmp_path / "gone.lib", "ec_c2_1"], tmp_path)
    one_clear_line(r, 2, "gone.lib: no such Liberty file")
    junk = tmp_path / "junk.lib"
    junk.write_text(library_lib("tt").read_text()[:5000])
    r = cli(["signoff.sta_read", junk, "ec_c2_1"], tmp_path)
    one_clear_line(r, 2, "junk.lib: not Liberty")


def negative_rise(lib):
    """Deliberate test bug: ec_c2_1's A->Y cell_rise negated, so a rising path through
    two instances arrives before it starts."""
    lf.scale(tg(lib, "ec_c2_1", "Y", "A"), "cell_rise", -1.0)


def late_hold(lib):
    """Deliberate test bug: the flip-flop's hold tables 1 ns up, so its own CLK->Q no
    longer meets them in a reg-to-reg pair."""
    for kind in ("rise_constraint", "fall_constraint"):
        lf.scale(libread.timing(libread.cell(lib, "ec_dff_c2mos_1"), "D", "CLK", "hold_rising"),
                 kind, 1.0, add=1.0)


@pytest.mark.parametrize("bad_corner,cell,fault,words", [
    ("ss", "ec_c2_1", negative_rise, "non-positive arrival time"),
    ("ff", "ec_dff_c2mos_1", late_hold, "hold not met"),
])
def test_sta_read_names_the_one_corner_off(bad_corner, cell, fault, words, tmp_path):
    """One corner's file faulted, the others written back unchanged: OpenSTA on each, that
    corner alone fails, and its last line names it."""
    for c in CORNERS:
        lib = lf.write(tmp_path, c, library_lib(c), *([fault] if c == bad_corner else []))
        r = cli(["signoff.sta_read", lib, cell], tmp_path)
        last = r.stdout.strip().splitlines()[-1]
        if c == bad_corner:
            assert r.returncode == 1 and words in r.stdout, r.stdout[-1500:]
            assert last.endswith(f"({cell} at {c}): FAIL"), last
        else:
            assert r.returncode == 0 and last.endswith(f"({cell} at {c}): PASS"), r.stdout[-1500:]


# ---------------------------------------------------------------- library_check's STA part

CHECKS = [("ec_c2_1 combinational A->Y", "-from a -to y -path_delay min_max", "u_ec_c2_1/Y (ec_c2_1)"),
          ("ec_dff_c2mos_1 hold_rising CLK->D", "-to d -path_delay min", "library hold time")]


def check_report(delays, hold=-0.0494, power=("3.352154e-06", "8.100000e-08", "3.451249e-11")):
    """A synthetic output of library_check's STA script for CHECKS, shaped as OpenSTA
    prints it: the delay arc's min and max paths with the arc's own delay (delays:
    (min, max), ns, after the 1 ns input delay), the hold check's path, then
    report_power's Total row."""
    L = ["@@CHECK " + CHECKS[0][0]]
    for kind, d in zip(("min", "max"), delays):
        L += [f"Path Type: {kind}", "   0.0000    1.0000 ^ i_ec_c2_1_A (in)",
              f"   {d:.4f}    {1 + d:.4f} ^ u_ec_c2_1/Y (ec_c2_1)",
              f"             {1 + d:.4f}   data arrival time", f"             {9 - d:.4f}   slack (MET)", ""]
    L += ["@@CHECK " + CHECKS[1][0], "Path Type: min",
          "   0.0000    1.0000 ^ u_ec_dff_c2mos_1/D (ec_dff_c2mos_1)",
          "                1.0000   data arrival time",
          f"  {hold:.4f}   {hold:.4f}   library hold time", "                1.0494   slack (MET)", ""]
    L += ["@@POWER", "Group                    Internal    Switching      Leakage        Total",
          "Total                " + " ".join(power) + " 3.433188e-06 100.0%"]
    return "\n".join(L) + "\n"


@pytest.mark.parametrize("delays,ok", [((0.2439, 0.3474), True),
                                       ((0.0001, 0.3474), True), ((0.2439, 0.0001), True),
                                       ((0.0, 0.3474), False), ((0.2439, 0.0), False)])
def test_library_check_arc_delay_above_zero(delays, ok):
    """An arc's own delay on its min or its max path: 0.1 ps passes, zero fails, named
    with its path. (The arrival time holds the 1 ns input delay, so an arc whose one
    edge had a negative delay would still arrive after zero; the check reads the
    arc's own Delay column.) A hold time below zero is no problem."""
    bad = library_check.sta_problems(check_report(delays), CHECKS)
    assert (bad == []) is ok, bad
    if not ok:
        kind = ("min", "max")[delays.index(0.0)]
        assert bad == [f"{CHECKS[0][0]} ({kind}): delay 0.0000 ns"]


@pytest.mark.parametrize("group", [0, 1, 2])
@pytest.mark.parametrize("value,ok", [("1.000000e-20", True), ("0.000000e+00", False)])
def test_library_check_power_above_zero(group, value, ok):
    power = ["3.352154e-06", "8.100000e-08", "3.451249e-11"]
    power[group] = value
    bad = library_check.sta_problems(check_report((0.2, 0.3), power=power), CHECKS)
    assert (bad == []) is ok, bad
    if not ok:
        assert bad == [f"report_power: {('internal', 'switching', 'leakage')[group]} power {value} W"]


@pytest.mark.parametrize("garble,words", [
    (("0.3000    1.3000 ^ u_ec_c2_1/Y", "0.30x0    1.3000 ^ u_ec_c2_1/Y"),
     "ec_c2_1 combinational A->Y (max): unread report line '0.30x0"),
    (("Path Type: min", "Path Type: mix"), "no timed path for ec_c2_1 combinational A->Y: paths"),
    (("@@CHECK ec_dff_c2mos_1", "@@CHEK"), "1 of 2 reports"),
    (("library hold time", "library hold tine"),
     "no timed path for ec_dff_c2mos_1 hold_rising CLK->D (min): no 'library hold time' line"),
    (("-0.0494   -0.0494   library", "-0.04x4   -0.0494   library"),
     "ec_dff_c2mos_1 hold_rising CLK->D (min): unread report line"),
    (("1.0494   slack (MET)", "1.0494   slock"), "no timed path for ec_dff_c2mos_1 hold_rising"),
    (("Total   ", "Sum     "), "report_power printed no Total row"),
    (("Total   ", "Totals  "), "report_power: unread line 'Totals"),
    (("3.451249e-11", "3.45x249e-11"), "report_power: unread line"),
    (("@@POWER", "@@POWR"), "report_power printed no Total row"),
])
def test_library_check_unread_or_missing_report_fails_naming_it(garble, words):
    text = check_report((0.2, 0.3))
    assert library_check.sta_problems(text, CHECKS) == []
    assert garble[0] in text
    bad = library_check.sta_problems(text.replace(*garble, 1), CHECKS)
    assert any(words in b for b in bad), bad


def test_library_check_names_the_one_arc_off_at_ss(tmp_path):
    """OpenSTA on the ss file with ec_c2_1's A->Y cell_rise negated, every other arc and
    corner untouched: the sta part fails on that arc's min path alone."""
    p = lf.write(tmp_path, "negative_rise", library_lib("ss"), negative_rise)
    r = cli(["signoff.library_check", p], tmp_path)
    assert r.returncode == 1 and "FAIL sta" in r.stdout, r.stdout
    named = [l.strip() for l in r.stdout.splitlines() if l.startswith("     ")]
    assert len(named) == 1 and named[0].startswith("ec_c2_1 combinational A->Y (min): delay -"), named


@pytest.mark.parametrize("drop,ok", [(None, True), (0, False), (-1, False)])
def test_library_check_cells_exactly_the_library(drop, ok):
    """The file's cells against the library's: equal passes; one cell fewer in the file,
    or one more in the library, fails naming both lists."""
    lib = libread.load(library_lib("tt"))
    expected = list(LIBRARY) + (["ec_extra_1"] if drop == -1 else [])
    if drop == 0:
        lib = libread.parse(lf.edited(library_lib("tt"), lambda l: lf.drop(
            l, lambda g: g.group_name == "cell" and libread.args(g)[0] == LIBRARY[0])))
    bad = library_check.check_cells(lib, expected)
    assert (bad == []) is ok, bad


# ---------------------------------------------------------------- the library's writer

@pytest.mark.parametrize("text,words", [('{"cell": "ec_c', "not JSON"),
                                        ("CORNER", "not of")])
def test_library_with_garbled_data_writes_nothing(text, words, tmp_path):
    """A cell's characterization data that is not JSON, or is another corner's: one line
    naming the file, exit 2, no file written."""
    from common.paths import liberty_data
    cell = LIBRARY[0]
    path = liberty_data(cell, "tt", tmp_path / "build" / cell)
    path.parent.mkdir(parents=True)
    path.write_text(text if text != "CORNER" else f'{{"cell": "{cell}", "corner": "ss"}}')
    r = cli(["views.library", "--corner", "tt", "--out", tmp_path / "out"], tmp_path)
    one_clear_line(r, 2, str(path), words)
    assert not (tmp_path / "out").exists()


# ---------------------------------------------------------------- a flip-flop's clock transition limit

PPC, C2MOS = "ec_dff_ppc603_1", "ec_dff_c2mos_1"
D_INDEX = [0.01, 0.5, 1.5]


def ff_data(desc, clk_slews, corner="tt"):
    """Characterization data of a flip-flop in views/liberty.py's form, its figures made
    up (not a cell's): what the writer reads. The constraint and pulse-width tables run
    over clk_slews (index_1) and D_INDEX (index_2), each value moving with both so that
    an index read on the wrong axis, or the template's, interpolates to another value."""
    n, m = len(liberty.SLEWS), len(liberty.LOADS)
    grid = [[0.2 + 0.5 * s + 2 * c for c in liberty.LOADS] for s in liberty.SLEWS]
    table = lambda base: [[base + 0.4 * c - 0.1 * d for d in D_INDEX] for c in clk_slews]
    return {"cell": desc.name, "corner": corner, "area": 17.52, "source": f"{desc.name}.pex.spice",
            "cap": {e: {p: 0.002 for p in desc.inputs} for e in ("rise", "fall")},
            "pin_power": {p: {"rise_power": [0.001] * n, "fall_power": [0.001] * n}
                          for p in desc.inputs},
            "leak": {desc.when(v, s): 0.01 for v, s in desc.states()},
            "arcs": [dict(pin=a.pin, out=a.out, sense=a.sense, type=a.timing_type,
                          tables={k: grid for e in a.edges for k in (f"cell_{e}", f"{e}_transition")},
                          power={f"{e}_power": [[0.002] * m for _ in range(n)] for e in a.edges})
                     for a in desc.arcs()],
            "max_cap": {o: 0.1 for o in desc.outputs},
            "constraints": {"clk_slews": list(clk_slews), "d_slews": D_INDEX,
                            "setup": {"rise": table(0.05), "fall": table(0.12)},
                            "hold": {"rise": table(-0.3), "fall": table(-0.25)},
                            "q_load": "sky130_fd_sc_hd__inv_1 input + 2 fF"},
            "pulse_width": {"slews": list(clk_slews), "high": [0.2 + c for c in clk_slews],
                            "low": [0.3 + 1.2 * c for c in clk_slews],
                            "q_load": "sky130_fd_sc_hd__inv_1 input + 2 fF"}}


def written(cell, clk_slews=None):
    """The writer's library of one flip-flop from ff_data (its CLK index the description's
    unless given), parsed."""
    desc = DESCS[cell]
    data = ff_data(desc, liberty.clock_slews(desc) if clk_slews is None else clk_slews)
    text = liberty.library_text("tt", [(data, desc)])
    return libread.parse(text), text


def test_clock_index_of_each_flip_flop():
    """ec_dff_ppc603_1 states max_clock_transition 0.5 ns: CLK index 0.01, 0.25, 0.5;
    ec_dff_c2mos_1 states none: the kit's 0.01, 0.5, 1.5."""
    assert list(liberty.clock_slews(DESCS[PPC])) == [0.01, 0.25, 0.5]
    assert list(liberty.clock_slews(DESCS[C2MOS])) == [0.01, 0.5, 1.5]
    assert liberty.clock_max_transition(DESCS[PPC]) == 0.5
    assert liberty.clock_max_transition(DESCS[C2MOS]) == 1.5


@pytest.mark.parametrize("cell,limit,clk", [(PPC, 0.5, [0.01, 0.25, 0.5]),
                                            (C2MOS, 1.5, [0.01, 0.5, 1.5])])
def test_writer_puts_the_clock_limit_on_the_clock_pin_and_its_index(cell, limit, clk):
    """A cell with the key: max_transition 0.5 on its clock pin (1.5 on D and Q) and the
    CLK index it states in the setup, hold and min_pulse_width tables, D's index (index_2)
    the kit's; a cell without it: neither (1.5 and the kit's index on both axes)."""
    lib, text = written(cell)
    c = libread.cell(lib, cell)
    assert libread.num(libread.pin(c, "CLK"), "max_transition") == limit
    assert libread.num(libread.pin(c, "D"), "max_transition") == 1.5
    assert libread.num(libread.pin(c, "Q"), "max_transition") == 1.5
    assert libread.num(lib, "default_max_transition") == 1.5
    for kind in ("setup", "hold"):
        for e in ("rise", "fall"):
            i1, i2, v = libread.lut(libread.timing(c, "D", "CLK", f"{kind}_rising"), f"{e}_constraint")
            assert (i1, i2) == (clk, D_INDEX)
            # rows over CLK (each 0.4 x its slew up), columns over D (0.1 x its slew down)
            assert v[2][0] - v[0][0] == pytest.approx(0.4 * (clk[2] - clk[0]), abs=1e-6)
            assert v[0][2] - v[0][0] == pytest.approx(-0.1 * (D_INDEX[2] - D_INDEX[0]), abs=1e-6)
    t = libread.timing(c, "CLK", "CLK", "min_pulse_width")
    for k in ("rise_constraint", "fall_constraint"):
        assert libread.lut(t, k)[0] == clk
    assert ("Clock pins with a max_transition below 1.5 ns (ec_dff_ppc603_1)" in text) is (cell == PPC)
    assert lib_compare.compare(lib, lib) == []


def test_writer_reads_data_of_one_index_for_both_axes():
    """Data written before the CLK and D indexes were separate (one "slews") gives both
    axes, so a cell without the key writes today's tables from it unchanged."""
    desc = DESCS[C2MOS]
    data = ff_data(desc, [0.01, 0.5, 1.5])
    old = dict(data, constraints={k: v for k, v in data["constraints"].items()
                                  if k not in ("clk_slews", "d_slews")} | {"slews": D_INDEX})
    assert liberty.library_text("tt", [(old, desc)]) == liberty.library_text("tt", [(data, desc)])


@pytest.mark.parametrize("cell", [PPC, C2MOS])
def test_sta_reads_the_per_table_clock_index(cell, tmp_path):
    """OpenSTA reads each table's own index_1 (not the template vio_3_3's or width_3's
    1, 2, 3): sta_read's library setup and hold times and required pulse widths, read at
    CLK 0.05 ns on the file's index, pass on the written file of each cell (tables that
    move with the CLK slew: another index would interpolate another value)."""
    lib, text = written(cell)
    path = tmp_path / f"{cell}.lib"
    path.write_text(text)
    r = cli(["signoff.sta_read", path, cell], tmp_path)
    assert r.returncode == 0, r.stdout[-2500:] + r.stderr[-1000:]
    assert "u1/CLK (high)" in r.stdout and "library setup time" in r.stdout
    # the file's index is the made-up function's: at CLK 0.05 ns (between its first two
    # points) the table gives 0.05 + 0.4 x 0.05 - 0.1 x D
    t = libread.timing(libread.cell(lib, cell), "D", "CLK", "setup_rising")
    assert libread.interp(*libread.lut(t, "rise_constraint"), 0.05, 0.3) == \
        pytest.approx(0.05 + 0.4 * 0.05 - 0.1 * 0.3, abs=1e-6)


def data_of(tmp_path, monkeypatch, cell, data):
    """views/library.py's entries() at tt on one cell whose data is `data`."""
    from views import library
    path = tmp_path / "data.json"
    monkeypatch.setattr(library.description, "library", lambda: [cell])
    monkeypatch.setattr(library, "liberty_data", lambda c, corner: path)
    path.write_text(json.dumps(data))
    return library, path


@pytest.mark.parametrize("cell,stale", [(PPC, [0.01, 0.5, 1.5]), (C2MOS, [0.01, 0.25, 0.5])])
def test_library_refuses_data_over_another_clock_index(cell, stale, monkeypatch, tmp_path):
    """views/library.py writes no file from a flip-flop's data characterized over other
    CLK transitions than its description implies (data from before the key, or after it
    went): the error names the file."""
    desc = DESCS[cell]
    library, path = data_of(tmp_path, monkeypatch, cell, ff_data(desc, liberty.clock_slews(desc)))
    assert [d["cell"] for d, _ in library.entries("tt")] == [cell]
    for part in ("constraints", "pulse_width"):
        data = ff_data(desc, liberty.clock_slews(desc))
        bad = ff_data(desc, stale)
        data[part] = bad[part]
        path.write_text(json.dumps(data))
        with pytest.raises(library.MissingData, match=f"{path}: setup, hold and min_pulse_width "
                                                      f"over CLK transitions"):
            library.entries("tt")
    data = ff_data(desc, liberty.clock_slews(desc))
    del data["constraints"]
    path.write_text(json.dumps(data))
    with pytest.raises(library.MissingData, match="a flip-flop's data without its setup and hold"):
        library.entries("tt")


# ---------------------------------------------------------------- the fault helpers say so

def test_fault_helpers_say_what_they_break():
    """Every helper in tests/libfaults.py and every fault of this file starts its docstring
    with "Deliberate test bug:"; the flow's Liberty reader has no fault-maker left."""
    import inspect
    helpers = [f for _, f in inspect.getmembers(lf, inspect.isfunction) if f.__module__ == lf.__name__]
    helpers += [doubled_max_cap, no_max_capacitance, negative_rise, late_hold, broken_function]
    assert len(helpers) >= 9
    for f in helpers:
        assert (f.__doc__ or "").startswith("Deliberate test bug:"), f.__name__
    assert not hasattr(libread, "set_values")


def test_library_check_missing_or_garbled_lib_fails_naming_it(tmp_path):
    r = cli(["signoff.library_check", tmp_path / "gone.lib"], tmp_path)
    one_clear_line(r, 2, "gone.lib: no such Liberty file")
    junk = tmp_path / "junk.lib"
    junk.write_text(library_lib("ff").read_text()[:5000])
    r = cli(["signoff.library_check", junk], tmp_path)
    one_clear_line(r, 2, "junk.lib: not Liberty")


def broken_function(lib):
    """Deliberate test bug: ec_c2_1's Y function names a pin that does not exist, which
    OpenSTA warns about."""
    lf.set_text(libread.pin(libread.cell(lib, "ec_c2_1"), "Y"), "function", "IQQ")


def test_library_check_fails_on_an_sta_warning(tmp_path):
    p = lf.write(tmp_path, "broken_function", library_lib("ff"), broken_function)
    r = cli(["signoff.library_check", p], tmp_path)
    assert r.returncode == 1 and "FAIL sta" in r.stdout, r.stdout
    assert "Warning" in r.stdout and "IQQ" in r.stdout, r.stdout


@pytest.mark.parametrize("values,ok", [('"0.1, 0.2"', True), ('"0.1, 0.2, 0.3"', False),
                                       ('"0.1"', False)])
def test_lut_values_must_match_the_index(values, ok):
    lib = libread.parse(f"""library (t) {{ cell (c) {{ pin (Y) {{ timing () {{
        cell_rise (del) {{ index_1 ("0.1, 0.2"); values ({values}); }} }} }} }} }}
""")
    t = libread.timing(libread.cell(lib, "c"), "Y", None)
    if ok:
        assert libread.lut(t, "cell_rise") == ([0.1, 0.2], None, [[0.1, 0.2]])
    else:
        with pytest.raises(libread.LibertyError, match="values do not match its indexes"):
            libread.lut(t, "cell_rise")


@pytest.mark.parametrize("cell,fault,words", [
    ("ec_dff_c2mos_1", lambda l: lf.drop(libread.timing(libread.cell(l, "ec_dff_c2mos_1"), "D", "CLK",
                                                         "setup_rising"),
                                          lambda g: g.group_name == "rise_constraint"),
     "ec_dff_c2mos_1: pin D: setup_rising timing related to CLK has no rise_constraint table"),
    ("ec_c2_1", lambda l: lf.drop(l, lambda g: g.group_name == "cell"
                                  and libread.args(g)[0] == "ec_c2_1"),
     "no cell (ec_c2_1) group for cell ec_c2_1"),
    ("ec_c2_1", lambda l: lf.drop(tg(l, "ec_c2_1", "Y", "A"), lambda g: g.group_name == "fall_transition"),
     "ec_c2_1: pin Y: combinational timing related to A has no fall_transition table"),
])
def test_sta_read_missing_table_or_cell_fails_naming_it(cell, fault, words, tmp_path):
    """sta_read reads the constraint of the edge the path's D makes (falling at tt): a
    setup rise_constraint taken out used to pass unread. It, a table of the timed arc
    and the cell group each fail, named. (An arc off the path, ec_c2_1's B->Y, is
    library_check's: test_tables_fail_on_a_missing_table_naming_it.)"""
    p = lf.write(tmp_path, "cut", library_lib("tt"), fault)
    r = cli(["signoff.sta_read", p, cell], tmp_path)
    assert r.returncode == 1 and f"sta_read problem: {words}" in r.stdout, r.stdout[-2000:]


# ---------------------------------------------------------------- the characterizer's log

SIM_POINTS = [{"key": "a0", "mode": "arc"}, {"key": "c0", "mode": "cap"},
              {"key": "l0", "mode": "leak"}]
SIM_LOG = {"a0": "qdd = -1e-15\ndly = 5e-11\ntr = 4e-11",
           "c0": "qdd = -1e-16\nq = 2e-16\nmax_y = 1.8\nmin_y = 0\n",
           "l0": "ileak = -1e-12\nop_y = 1.8"}


def sim_log(drop=None):
    """ngspice's char.log for SIM_POINTS; drop = (key, measure) leaves one line out."""
    out = []
    for key, body in SIM_LOG.items():
        out.append(f"@@RUN {key}")
        out += [l for l in body.splitlines() if (key, l.split(" =")[0]) != drop]
    return "\n".join(out) + "\n"


def test_characterizer_reads_every_measure(monkeypatch, tmp_path):
    monkeypatch.setattr(liberty, "deck", lambda *a: "")
    monkeypatch.setattr(sb, "run_deck", lambda *a, **k: sim_log())
    res = liberty.simulate("n.spice", description.of_cell("ec_c2_1"), SIM_POINTS, tmp_path, "tt")
    assert res["a0"]["dly"] == pytest.approx(5e-11) and res["l0"]["op_y"] == pytest.approx(1.8)


@pytest.mark.parametrize("drop", [("a0", "dly"), ("a0", "tr"), ("c0", "q"), ("c0", "min_y"),
                                  ("l0", "ileak"), ("l0", "op_y")])
def test_characterizer_names_a_lost_measure(monkeypatch, tmp_path, drop):
    """A measure line lost from the log (the point's block is there) fails naming the
    point and the measure, before any table is built from it."""
    monkeypatch.setattr(liberty, "deck", lambda *a: "")
    monkeypatch.setattr(sb, "run_deck", lambda *a, **k: sim_log(drop))
    with pytest.raises(sb.BenchError, match=rf"lost \[\('{drop[0]}', '{drop[1]}'\)\]"):
        liberty.simulate("n.spice", description.of_cell("ec_c2_1"), SIM_POINTS, tmp_path, "tt")
