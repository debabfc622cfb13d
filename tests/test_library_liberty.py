"""The library's Liberty files (lib/ectype_ring__<corner>.lib, every cell in each): read
with the Liberty parser, regenerated from the cells' sign-off within 1 % or 0.5 ps,
limits that agree with the tables, OpenSTA timing every arc of every cell at each
corner, and the gates just inside and just past their limits."""
import os
import subprocess
import sys

import pytest

import libfaults as lf
from common import description
from common.kit import LIB_CORNERS
from common.paths import BUILD, REPO, library_lib
from conftest import LIBRARY, signoff_of
from signoff import library_check
from views import lib_compare, libread, liberty, library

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

def test_max_capacitance_keeps_to_max_transition():
    """ec_c2_1 at tt: its table gives 2.55 ns at 0.1 pF; max_capacitance stops below the
    1.5 ns limit, and no output of any corner's file passes its limit there."""
    cell = libread.cell(libread.load(library_lib("tt")), "ec_c2_1")
    cap = libread.num(libread.pin(cell, "Y"), "max_capacitance")
    assert 0.03 < cap < 0.1
    for c in CORNERS:
        assert library_check.check_limits(libread.load(library_lib(c))) == []


def doubled_max_cap(lib):
    pin = libread.pin(libread.cell(lib, "ec_c2_1"), "Y")
    pin["max_capacitance"] = 2 * libread.num(pin, "max_capacitance")


def test_planted_max_capacitance_doubled_fails(tmp_path):
    p = lf.write(tmp_path, "maxcap", library_lib("tt"), doubled_max_cap)
    bad = library_check.check_limits(libread.load(p))
    assert bad and all("ec_c2_1/Y" in b and "above max_transition" in b for b in bad)
    r = cli(["signoff.library_check", p], tmp_path)
    assert r.returncode == 1 and "FAIL limits" in r.stdout


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("margin,ok", [(-1e-4, True), (+1e-4, False)])
def test_limit_gate_just_inside_and_just_past(edge, margin, ok):
    """A synthetic output whose transition table reaches 1.5 ns at 0.019 pF (at the
    largest input transition): max_capacitance 0.1 fF below passes, 0.1 fF above fails."""
    rows = [[0.1, 0.5, 1.0, 2.0, 3.0]] * 5           # 1.5 ns between 0.008 and 0.03 pF
    loads = liberty.LOADS
    x = loads[2] + (1.5 - 1.0) / (2.0 - 1.0) * (loads[3] - loads[2])
    assert x == pytest.approx(0.019)
    lib = libread.parse(synthetic_lib(edge, rows, x + margin))
    bad = library_check.check_limits(lib)
    assert (bad == []) is ok, bad
    # the characterizer's own choice for such a table lies just inside
    tables = [{f"{edge}_transition": rows}]
    assert x - 1e-4 <= liberty.max_capacitance(tables) <= x


def synthetic_lib(edge, rows, max_cap):
    tab = "\n".join(liberty._table(f"{edge}_transition", liberty.DELAY_TEMPLATE, rows,
                                   liberty.SLEWS, liberty.LOADS))
    return f"""library (t) {{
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
"""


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
