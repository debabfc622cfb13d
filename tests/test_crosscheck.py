"""signoff/crosscheck.py, the second bench of a cell's Liberty entries: its gate just
inside and just past each limit (and LEAK_SETTLED's and SWITCHED's, on synthetic
waveforms), its min/max selections on unequal inputs in both orders, its `when`
parser, state finder and walk on good and bad input, the fixed list of points
(signoff/points.py), the entries a complete cell group must hold (each one removed must
fail, named), garbled waveform and rows files, the CLI on bad input; the sign-off's
cross stage read from the rows it left (every part at every point passed, at tt, ss and
ff: the session's one run of the bench); planted faults in the library's tt, ss and ff
files, each run on the smallest part that must see it (its corner, its part, the
tables' middle point) and failing at the entry it changed while the rest of that run
passes, the same run passing on the undamaged file; and an entry off the list doubled,
which the liberty stage's comparison of committed and regenerated figures fails."""
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from itertools import product
from pathlib import Path

import numpy as np
import pytest

import conftest
import libfaults as lf
from common import description, kit
from common.paths import REPO, library_lib
from signoff import crosscheck as X
from signoff import points as PT
from signoff import spicebench as sb
from views import libread

C2, C2A, FF, MUTEX = "ec_c2_1", "ec_c2a_1", "ec_dff_c2mos_1", "ec_mutex_1"
DESC = {c: description.of_cell(c) for c in conftest.LIBRARY}
CASES = REPO / "tests" / "cases"
STANDIN = CASES / "ec_c2_1_standin.spice"    # a hand netlist: runs that need no sign-off
EPS = 1e-6


def cli(args, tmp_path):
    e = dict(os.environ, EC_BUILD=str(tmp_path / "build"))
    return subprocess.run([sys.executable, "-m", "signoff.crosscheck", *map(str, args)],
                          cwd=REPO, env=e, capture_output=True, text=True)


def pex(cell):
    return conftest.signoff_of(cell).out / f"{cell}.pex.spice"


def tg(lib, related="A", cell=C2, out="Y"):
    return libread.timing(libread.cell(lib, cell), out, related)


# ---------------------------------------------------------------- the gate, no simulation

@pytest.mark.parametrize("kind", sorted(X.TOL))
@pytest.mark.parametrize("part", ["relative", "absolute"])
@pytest.mark.parametrize("side", ["above", "below"])
@pytest.mark.parametrize("entry", ["rise", "fall"])
def test_gate_just_inside_passes_just_past_fails(kind, part, side, entry):
    """Within max(rel x |table|, abs): a table 3x above the crossover has the relative part
    in charge, 3x below it the absolute part. A fall entry is given a negative table (an
    input pin's internal energy can be below zero): the limit is on |table|."""
    rel, ab = X.TOL[kind]
    table = ab / rel * (3.0 if part == "relative" else 1 / 3.0) * (1 if entry == "rise" else -1)
    lim = max(rel * abs(table), ab)
    assert lim == pytest.approx(rel * abs(table) if part == "relative" else ab)
    sign = 1 if side == "above" else -1
    for margin, ok in ((-EPS, True), (+EPS, False)):
        row = X.gate(f"{kind} {entry}", table + sign * lim * (1 + margin), table, kind)
        assert row["ok"] is ok, (margin, row)


def test_gate_fails_a_missing_figure():
    assert not X.gate("delay", None, 0.3, "delay")["ok"]
    assert not X.gate("delay", float("nan"), 0.3, "delay")["ok"]


def test_tolerances_catch_half_and_double():
    """At the smallest table value of its kind in our files, a table scaled by 0.5 or 2
    is past the limit even when the bench is off by the most it was found off (the
    module docstring), in either direction; the true value passes."""
    # kind -> (smallest |table| in our files, the bench's largest difference found: the
    # module docstring; energy on the entries under 0.5 fJ, where the absolute part rules)
    cases = {"delay": (0.05, 0.05), "transition": (0.025, 0.05), "capacitance": (0.001, 0.01),
             "leakage": (0.004, 0.01), "energy": (0.0005, 0.22)}
    for kind, (true, err) in cases.items():
        for m in (true * (1 - err), true * (1 + err)):
            assert X.gate(kind, m, true, kind)["ok"], (kind, m)
            assert not X.gate(kind, m, true * 2, kind)["ok"], (kind, m)
            assert not X.gate(kind, m, true * 0.5, kind)["ok"], (kind, m)


# ---------------------------------------------------------------- `when` strings and states

def test_when_parser_reads_the_files_form():
    d = DESC[C2A]
    assert X.parse_when(d, "!A&!B&!Y") == ((0, 0), (0,))
    assert X.parse_when(d, " A & !B & Y ") == ((1, 0), (1,))
    assert X.parse_when(d, "A&B") == ((1, 1), (1,))     # the output is forced: may be left out
    assert X.parse_when(DESC[FF], "CLK&!D&Q") == ((1, 0), (1,))


@pytest.mark.parametrize("when, words", [
    ("A|B&Y", "cannot read 'A|B'"),
    ("", "cannot read ''"),
    ("A&&Y", "cannot read ''"),
    ("!A&C&Y", "C is no signal pin"),
    ("A&A&B&Y", "A named twice"),
    ("B&Y", "no level for input A"),
    ("A&!B", "the inputs do not set Y"),
    ("!A&B&Y", "not a stable state"),          # A low forces Y low
])
def test_when_parser_bad_input(when, words):
    with pytest.raises(X.CrossError) as e:
        X.parse_when(DESC[C2A], when)
    assert words in str(e.value) and repr(when) in str(e.value)


@pytest.mark.parametrize("cell", [c for c in conftest.LIBRARY if DESC[c].kind != "arbiter"])
def test_every_stable_state_is_reached_from_any_start(cell):
    """path_to's sequence moves one input at a time and ends in the state whatever the
    outputs held at its first vector (the DC start of the transient)."""
    d = DESC[cell]
    for vec, state in d.states():
        path = X.path_to(d, vec, state)
        assert path[-1] == vec
        assert all(sum(a != b for a, b in zip(u, v)) == 1 for u, v in zip(path, path[1:]))
        for start in product((0, 1), repeat=len(d.outputs)):
            s = X.settle(d, path[0], start)
            for u, v in zip(path, path[1:]):
                s = X.move(d, u, v, s)
            assert s == state, (vec, state, path, start)


def test_state_finder_bad_input():
    d = DESC[C2A]
    with pytest.raises(X.CrossError, match=r"not a stable state"):
        X.path_to(d, (0, 1), (1,))
    # a cell that holds at every input: no sequence can set its output
    holder = description.load(CASES / "crosscheck_holder.toml", "holder")
    with pytest.raises(X.CrossError, match=r"holder: no input sequence sets the outputs to \(1,\)"):
        X.path_to(holder, (0,), (1,))


def test_edges_follow_the_timing_sense():
    """A rising output behind a rising A (positive_unate); no state makes it rise behind
    a falling A (the edge a flipped timing_sense claims)."""
    d = DESC[C2]
    assert X.input_edges("combinational", "positive_unate", "rise") == ["rise"]
    assert X.input_edges("combinational", "negative_unate", "rise") == ["fall"]
    assert X.input_edges("rising_edge", "non_unate", "fall") == ["rise"]
    assert X.edge_states(d, "A", "rise", "Y", "rise") == [((0, 1), (0,))]
    assert X.edge_states(d, "A", "fall", "Y", "rise") == []
    assert X.edge_states(DESC[FF], "CLK", "rise", "Q", "fall") == [((0, 0), (1,))]


def test_pin_state_is_the_one_nearest_the_pins_level():
    d = DESC[C2A]
    assert X.pin_state(d, "B", "rise") == ((0, 0), (0,))
    assert X.pin_state(d, "B", "fall") == ((1, 1), (1,))
    assert X.pin_state(DESC[FF], "CLK", "rise") == ((0, 0), (0,))


# ---------------------------------------------------------------- the CLI on bad input

def one_line(r, words):
    assert r.returncode == 2, r.stdout + r.stderr
    assert "Traceback" not in r.stderr and len(r.stderr.strip().splitlines()) == 1, r.stderr
    assert all(w in r.stderr for w in words), r.stderr


def test_cli_bad_input(tmp_path):
    net = CASES / "ec_c2_1_standin.spice"
    missing = tmp_path / "none.lib"
    one_line(cli([missing, net, C2], tmp_path), [str(missing), "no such Liberty file"])
    notlib = CASES / "crosscheck_not_liberty.lib"
    one_line(cli([notlib, net, C2], tmp_path), [str(notlib), "not Liberty"])
    lib = library_lib("tt")
    one_line(cli([lib, net, "ec_nocell_1"], tmp_path), [str(lib), "ec_nocell_1"])
    one_line(cli([lib, tmp_path / "none.spice", C2], tmp_path), ["none.spice", "no such netlist"])
    bad_when = lf.write(tmp_path, "bad_when", lib, lambda l: lf.set_text(
        libread.groups(libread.cell(l, C2), "leakage_power")[0], "when", "A|B"))
    one_line(cli([bad_when, net, C2], tmp_path), [str(bad_when), "cannot read 'A|B'"])


def test_cli_fails_an_empty_liberty_file(tmp_path):
    empty = tmp_path / "empty.lib"
    empty.write_text("")
    one_line(cli([empty, STANDIN, C2], tmp_path), [str(empty), "not Liberty"])
    with pytest.raises(libread.LibertyError, match="not Liberty"):
        X.check(empty, STANDIN, DESC[C2], tmp_path / "run")


def test_check_fails_a_missing_netlist(tmp_path):
    with pytest.raises(sb.BenchError, match=r"none\.spice: no such netlist"):
        X.check(library_lib("tt"), tmp_path / "none.spice", DESC[C2], tmp_path / "run")


# ---------------------------------------------------------------- entries a cell group must hold

def drop_attrs(group, *names):
    """Deliberate test bug: the simple attributes `names` removed from group."""
    group.attributes = [a for a in group.attributes if a.name not in names]


def drop_related(pin_group, kind, related):
    """Deliberate test bug: the pin's `kind` group (timing, internal_power) related to
    `related` removed (None: the one with no related_pin, an input's own power)."""
    lf.drop(pin_group, lambda g: g.group_name == kind and libread.attr(g, "related_pin") == related)


def a_pin(lib, pin, cell=C2):
    return libread.pin(libread.cell(lib, cell), pin)


def without(kind, where):
    """Deliberate test bug: the `kind` table (or group) inside where(lib) removed."""
    return lambda l: lf.drop(where(l), lambda g: g.group_name == kind)


def power_of(pin, related=None, cell=C2):
    return lambda l: libread.internal_power(libread.cell(l, cell), pin, related)


# name -> (cell, fault on the tt file, the part the entry belongs to, what missing() names)
REMOVED = {
    "A -> Y cell_rise": (C2, without("cell_rise", tg), "timing",
                         ["pin Y: timing related to A (combinational): cell_rise"]),
    "B -> Y fall_transition": (C2, without("fall_transition", lambda l: tg(l, "B")), "timing",
                               ["pin Y: timing related to B (combinational): fall_transition"]),
    "A -> Y timing group": (C2, lambda l: drop_related(a_pin(l, "Y"), "timing", "A"), "timing",
                            ["pin Y: timing related to A (combinational)"]),
    "Y max_capacitance": (C2, lambda l: drop_attrs(a_pin(l, "Y"), "max_capacitance"), "timing",
                          ["pin Y: max_capacitance"]),
    "one-edge arc B -> Y cell_rise": (C2A, without("cell_rise", lambda l: tg(l, "B", C2A)), "timing",
                                      ["pin Y: timing related to B (combinational): cell_rise"]),
    "arbiter R1 -> G2 rise_transition": (MUTEX, without("rise_transition",
                                                        lambda l: tg(l, "R1", MUTEX, "G2")), "timing",
                                         ["pin G2: timing related to R1 (combinational): rise_transition"]),
    "CLK -> Q cell_fall": (FF, without("cell_fall", lambda l: tg(l, "CLK", FF, "Q")), "timing",
                           ["pin Q: timing related to CLK (rising_edge): cell_fall"]),
    "Y power related to B: fall_power": (C2, without("fall_power", power_of("Y", "B")), "power",
                                         ["pin Y: internal_power related to B: fall_power"]),
    "Y power related to A": (C2, lambda l: drop_related(a_pin(l, "Y"), "internal_power", "A"), "power",
                             ["pin Y: internal_power related to A"]),
    "A's own rise_power": (C2, without("rise_power", power_of("A")), "power",
                           ["pin A: internal_power (its own): rise_power"]),
    "B's own internal_power": (C2, lambda l: drop_related(a_pin(l, "B"), "internal_power", None),
                               "power", ["pin B: internal_power (its own)"]),
    "A's rise_capacitance and capacitance": (C2, lambda l: drop_attrs(a_pin(l, "A"), "rise_capacitance",
                                                                      "capacitance"),
                                             "capacitance", ["pin A: rise_capacitance"]),
    # Liberty's capacitance stands for an edge's own where the file gives none
    "A's rise_capacitance alone": (C2, lambda l: drop_attrs(a_pin(l, "A"), "rise_capacitance"),
                                   "capacitance", []),
    "state !A&B&Y's leakage": (C2, lambda l: lf.drop(libread.cell(l, C2), lambda g: g.group_name ==
                                                     "leakage_power" and libread.attr(g, "when") == "!A&B&Y"),
                               "leakage", ['leakage_power when "!A&B&Y"']),
    "cell_leakage_power": (C2, lambda l: drop_attrs(libread.cell(l, C2), "cell_leakage_power"),
                           "leakage", ["cell_leakage_power"]),
    "setup_rising group": (FF, lambda l: lf.drop(a_pin(l, "D", FF), lambda g: g.group_name == "timing"
                                                 and libread.attr(g, "timing_type") == "setup_rising"),
                           "constraints", ["pin D: setup_rising related to CLK"]),
    "hold_rising fall_constraint": (FF, without("fall_constraint", lambda l: libread.timing(
        libread.cell(l, FF), "D", "CLK", "hold_rising")), "constraints",
        ["pin D: hold_rising related to CLK: fall_constraint"]),
    "pin B": (C2, lambda l: lf.drop(libread.cell(l, C2), lambda g: g.group_name == "pin"
                                    and libread.args(g)[0] == "B"), None, ["pin B"]),
}


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
@pytest.mark.parametrize("cell", conftest.LIBRARY)
def test_library_files_hold_every_entry(cell, corner):
    """The committed files are complete: missing() names nothing in them."""
    lib = libread.load(library_lib(corner))
    assert X.missing(libread.cell(lib, cell), DESC[cell]) == []


@pytest.mark.parametrize("name", list(REMOVED))
def test_a_removed_entry_is_named(name):
    """One entry removed from a copy of the tt file: missing() names it and nothing else,
    under its part only."""
    cell, fault, part, words = REMOVED[name]
    group = libread.cell(libread.parse(lf.edited(library_lib("tt"), fault)), cell)
    assert X.missing(group, DESC[cell]) == words
    if part is not None:
        assert X.missing(group, DESC[cell], [p for p in X.PARTS if p != part]) == []


# ---------------------------------------------------------------- a flip-flop's clock transition limit

PPC = "ec_dff_ppc603_1"
FLIPFLOPS = [c for c in conftest.LIBRARY if DESC[c].kind == "flip-flop"]
CLOCK_TABLES = [("D", "setup_rising"), ("D", "hold_rising"), ("CLK", "min_pulse_width")]


def clock_max_transition(value, cell=PPC):
    """A fault setting the cell's clock pin's max_transition to value (None: removed)."""
    def fault(lib):
        """Deliberate test bug: the clock pin's max_transition not the one its description
        states (or removed: the file's default_max_transition, 1.5 ns, stands)."""
        pin = libread.pin(libread.cell(lib, cell), DESC[cell].clock)
        drop_attrs(pin, "max_transition")
        if value is not None:
            pin["max_transition"] = value
    return fault


def clock_index_end(value, pin, typ, kind="rise_constraint", cell=PPC):
    """A fault moving the last CLK index point of one table to value."""
    def fault(lib):
        """Deliberate test bug: one setup, hold or min_pulse_width table's CLK index ends
        past (or short of) the clock's max_transition: its last row states another slew."""
        t = libread.timing(libread.cell(lib, cell), pin, DESC[cell].clock, typ)
        i1 = libread.lut(t, kind)[0]
        libread.one(t, kind).set_array("index_1", np.array(i1[:-1] + [value]))
    return fault


def limit_problems(fault, cell=PPC, parts=X.PARTS):
    return X.clock_limit(libread.parse(lf.edited(library_lib("tt"), fault)), DESC[cell], parts)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
@pytest.mark.parametrize("cell", FLIPFLOPS)
def test_committed_clock_limits_hold(cell, corner):
    """Each flip-flop's clock pin states its description's limit (ec_dff_ppc603_1 0.5 ns,
    ec_dff_c2mos_1 the library's 1.5 ns) and its constraint and pulse-width tables' CLK
    index ends there."""
    lib = libread.load(library_lib(corner))
    want = {PPC: 0.5}.get(cell, 1.5)
    assert libread.num(libread.pin(libread.cell(lib, cell), "CLK"), "max_transition") == want
    assert X.clock_limit(lib, DESC[cell]) == []


@pytest.mark.parametrize("value,ok", [(0.5, True), (0.51, False), (0.49, False), (1.5, False),
                                      (None, False)])
def test_clock_max_transition_is_the_descriptions(value, ok):
    """ec_dff_ppc603_1's clock pin: the stated 0.5 ns passes; just past on each side
    (0.51, 0.49), the library's 1.5 ns, or removed (the default 1.5 ns stands) fail,
    named under constraints alone; ec_dff_c2mos_1 in the same file still passes."""
    bad = limit_problems(clock_max_transition(value))
    assert (bad == []) is ok, bad
    if not ok:
        shown = 1.5 if value is None else value
        assert bad == [f"pin CLK: max_transition {shown} ns, not 0.5 ns, its description's "
                       f"max_clock_transition"], bad
        assert limit_problems(clock_max_transition(value), parts=["pulse_width"]) == []
        assert limit_problems(clock_max_transition(value), cell="ec_dff_c2mos_1") == []


def test_without_the_key_the_clock_keeps_the_librarys_limit():
    """ec_dff_c2mos_1 states no max_clock_transition: its clock pin lowered to 0.5 ns fails
    (the library's 1.5 ns is its limit)."""
    bad = limit_problems(clock_max_transition(0.5, "ec_dff_c2mos_1"), cell="ec_dff_c2mos_1")
    assert bad == ["pin CLK: max_transition 0.5 ns, not 1.5 ns, the library's max_transition "
                   "(its description states no max_clock_transition)"], bad


@pytest.mark.parametrize("pin,typ", CLOCK_TABLES)
@pytest.mark.parametrize("kind", ["rise_constraint", "fall_constraint"])
@pytest.mark.parametrize("end,ok", [(0.5, True), (0.51, False), (0.49, False), (1.5, False)])
def test_clock_index_ends_at_the_limit(pin, typ, kind, end, ok):
    """One table's CLK index ending just past the limit (0.51), just short (0.49) or at the
    library's 1.5 ns fails, naming that table alone, under its own part."""
    fault = clock_index_end(end, pin, typ, kind)
    bad = limit_problems(fault)
    assert (bad == []) is ok, bad
    if not ok:
        assert bad == [f"pin {pin}: {typ} related to CLK: {kind}: CLK index ends at {end:g} ns, "
                       f"not 0.5 ns, its description's max_clock_transition"], bad
        part = "pulse_width" if typ == "min_pulse_width" else "constraints"
        assert limit_problems(fault, parts=[p for p in X.PARTS if p != part]) == []


def test_a_cell_without_a_clock_has_no_clock_limit():
    assert X.clock_limit(libread.load(library_lib("tt")), DESC[C2]) == []


def test_check_fails_on_the_clock_limit(monkeypatch, tmp_path):
    """crosscheck.check() turns each problem into a failing row (the simulated benches
    stood in for: they pass), so the sign-off's cross stage fails on it."""
    row = dict(check="stand-in bench", measured=0.0, reference=0.0, limit="", ok=True)
    monkeypatch.setattr(X.ff_check, "check", lambda *a: (True, [row]))
    monkeypatch.setattr(X.mpw_check, "check", lambda *a: (True, [row]))
    for value, ok in ((0.5, True), (1.5, False)):
        p = lf.write(tmp_path, f"limit_{value}", library_lib("tt"), clock_max_transition(value))
        got, rows = X.check(p, STANDIN, DESC[PPC], tmp_path / f"x{value}",
                            ("constraints", "pulse_width"))
        bad = [r["check"] for r in rows if not r["ok"]]
        assert got is ok and bad == ([] if ok else [
            "tt: pin CLK: max_transition 1.5 ns, not 0.5 ns, its description's "
            "max_clock_transition: the clock's transition limit"]), bad


def count_groups(group, kind):
    return sum(g.group_name == kind for g in group.groups) + sum(count_groups(g, kind)
                                                                 for g in group.groups)


@pytest.mark.parametrize("kind", list(X.KINDS) + ["rise_power", "fall_power", "rise_constraint",
                                                  "fall_constraint"])
@pytest.mark.parametrize("cell", conftest.LIBRARY)
def test_a_stripped_table_kind_is_named_at_each_table(cell, kind):
    """Every table of one kind removed from a cell group: one entry named per table the
    file held, each ending in the kind."""
    lib = libread.load(library_lib("tt"))
    held = count_groups(libread.cell(lib, cell), kind)
    group = libread.cell(libread.parse(lf.edited(library_lib("tt"), strip_kind(cell, kind))), cell)
    gone = X.missing(group, DESC[cell])
    assert len(gone) == held and all(g.endswith(f": {kind}") for g in gone), gone
    assert held > 0 or kind.endswith("_constraint") and DESC[cell].kind != "flip-flop"


def no_tables(cell):
    """Deliberate test bug: every timing and internal_power group of the cell removed."""
    return strip_kind(cell, "timing", "internal_power")


def nothing_but_area(cell):
    """Deliberate test bug: the cell group emptied of every pin, table and leakage entry."""
    def fault(lib):
        c = libread.cell(lib, cell)
        c.groups = []
        drop_attrs(c, *[a.name for a in c.attributes if a.name != "area"])
    return fault


def failed_checks(rows):
    return [r["check"] for r in rows if not r["ok"]]


def test_check_fails_a_cell_group_with_no_tables(tmp_path):
    """No timing or internal_power group left: every one the description implies is a
    failing row, and the bench runs nothing (no arc or energy left to measure)."""
    p = lf.write(tmp_path, "no_tables", library_lib("tt"), no_tables(C2))
    ok, rows = X.check(p, STANDIN, DESC[C2], tmp_path / "run", ("timing", "power"))
    assert not ok
    assert failed_checks(rows) == [f"tt: {w}: missing from the cell group" for w in (
        "pin Y: timing related to A (combinational)", "pin Y: internal_power related to A",
        "pin Y: timing related to B (combinational)", "pin Y: internal_power related to B",
        "pin A: internal_power (its own)", "pin B: internal_power (its own)")]
    assert not list((tmp_path / "run").glob("*.txt"))


def test_check_and_cli_fail_an_empty_cell_group(tmp_path):
    """A cell group with no pins nor leakage: each missing entry named, exit 1."""
    p = lf.write(tmp_path, "empty_cell", library_lib("tt"), nothing_but_area(C2))
    ok, rows = X.check(p, STANDIN, DESC[C2], tmp_path / "run")
    assert not ok and all(not r["ok"] for r in rows)
    names = failed_checks(rows)
    for w in ("pin A", "pin B", "pin Y", 'leakage_power when "!A&B&Y"', "cell_leakage_power"):
        assert f"tt: {w}: missing from the cell group" in names, names
    r = cli([p, STANDIN, C2, "--folder", tmp_path / "cli"], tmp_path)
    assert r.returncode == 1, r.stdout + r.stderr
    lines = r.stdout.strip().splitlines()
    assert lines[-1] == "crosscheck: FAIL" and all(s.startswith("FAIL") for s in lines[:-1]), r.stdout
    assert len(lines) == len(rows) + 1 and "Traceback" not in r.stderr


def test_check_with_no_row_fails(tmp_path):
    """A check that finds nothing of its parts to measure (a cell with no clock, asked for
    its constraints only) fails, and says so."""
    ok, rows = X.check(library_lib("tt"), STANDIN, DESC[C2], tmp_path / "run", ("constraints",))
    assert not ok and failed_checks(rows) == ["tt: ec_c2_1: no entry of the parts constraints "
                                              "to check"]


def test_leakage_without_when_or_value_fails(tmp_path):
    """A leakage_power group with no `when` (no state to set) is a failing row, as is one
    with no value."""
    def one_group_no_when(lib):
        """Deliberate test bug: ec_c2_1 keeps one leakage_power group, its `when` removed."""
        c = libread.cell(lib, C2)
        first = libread.groups(c, "leakage_power")[0]
        lf.drop(c, lambda g: g.group_name == "leakage_power" and g is not first)
        drop_attrs(first, "when")
    p = lf.write(tmp_path, "no_when", library_lib("tt"), one_group_no_when)
    ok, rows = X.check(p, STANDIN, DESC[C2], tmp_path / "run", ("leakage",))
    names = failed_checks(rows)
    assert not ok and "tt: leakage_power with no when (nW): no when: no state to set" in names
    assert len(names) == len(rows) == 1 + 6 + 1      # that row, six states missing, the cell mean
    fg = X.Figures([], {}, libread.load(library_lib("tt")), DESC[C2], "tt")
    row, = X.leak_rows(dict(kind="leak", whens=[("!A&!B&!Y", None, "leak_000")], cell_value=None), fg)
    assert not row["ok"] and row["check"].endswith("no value")


# ---------------------------------------------------------------- waveform files

VDD = sb.CORNERS["tt"][1]
TT = libread.load(library_lib("tt"))
TH = X.thresholds(TT)


def edge_run(desc, vec, state, pin, load=2e-15, slew=0.1e-9, key=None):
    """A walk of one event (path_to its state from a DC start, then pin's edge), `load` on
    every output, every pin's slew `slew`: (the walk, the run of its last move)."""
    key = key or f"walk_{pin}_{''.join(map(str, tuple(vec) + tuple(state)))}"
    wk = X.make_walk(desc, key, X.walk(desc, [(tuple(vec), tuple(state), pin)]),
                     {p: slew for p in desc.inputs}, {o: load for o in desc.outputs}, TH)
    return wk, X.move_runs(wk, desc)[-1]


def edge_wave(desc, wk, r, delay=0.2e-9, ramp=0.1e-9, pin_ramp=0.1e-9, out_end=None, qdd=0.0,
              qin=0.0, points=4001):
    """Synthetic waveforms of a walk wk whose last move is r, in the columns the deck
    writes: the inputs at r's vector, the pin ramping over pin_ramp from r's time t0; each
    output the move moves ramps from its start level `delay` after t0 over `ramp` to
    out_end (default its new rail); the supply gives qdd over that ramp, the pin's source
    qin over the pin's ramp (C)."""
    t = np.linspace(0.0, wk["end"], points)
    t0, after = r["t0"], X.move(desc, r["path"][-2], r["path"][-1], r["state"])
    w = {"time": t, "i(vdut)": np.where((t >= t0 + delay) & (t <= t0 + delay + ramp), -qdd / ramp, 0.0)}
    for k, p in enumerate(desc.inputs):
        w[f"v({X.node(p)})"] = np.interp(t, [t0, t0 + pin_ramp], [r["vec"][k] * VDD, r["path"][-1][k] * VDD])
        q = qin if p == r["pin"] else 0.0
        w[f"i(vi_{X.node(p)})"] = np.where((t >= t0) & (t <= t0 + pin_ramp), q / pin_ramp, 0.0)
    for k, o in enumerate(desc.outputs):
        a = r["state"][k] * VDD
        b = a if after[k] == r["state"][k] else after[k] * VDD if out_end is None else out_end
        w[f"v({X.node(o)})"] = np.interp(t, [t0 + delay, t0 + delay + ramp], [a, b])
    return w


def leak_wave(desc, r, end, tenth):
    """Synthetic waveforms of a leakage run: the cell draws `tenth` A until LEAK_END/10,
    then moves linearly to `end` A at LEAK_END; signals at the run's state."""
    t = np.array([0.0, X.LEAK_END / 20, X.LEAK_END / 10, X.LEAK_END / 2, X.LEAK_END])
    w = {"time": t, "i(vdut)": -np.array([tenth, tenth, tenth, (tenth + end) / 2, end])}
    for k, p in enumerate(desc.inputs):
        w[f"v({X.node(p)})"] = np.full(len(t), r["vec"][k] * VDD)
        w[f"i(vi_{X.node(p)})"] = np.zeros(len(t))
    for k, o in enumerate(desc.outputs):
        w[f"v({X.node(o)})"] = np.full(len(t), r["state"][k] * VDD)
    return w


def write_wave(path, w, desc):
    """w written as ngspice's wrdata writes it with wr_vecnames and wr_singlescale, in the
    deck's column order."""
    names = ["time"] + X.columns(desc)
    lines = [" ".join(f"{n:<15}" for n in names)]
    lines += [" ".join(f"{x: .8e}" for x in row) for row in zip(*(w[n] for n in names))]
    path.write_text("\n".join(lines) + "\n")
    return path


def a_wave_file(tmp_path):
    d = DESC[C2]
    wk, r = edge_run(d, (0, 1), (0,), "A")
    return wk, write_wave(tmp_path / f"{wk['key']}.txt", edge_wave(d, wk, r, points=201), d)


def test_read_wave_reads_what_ngspice_writes(tmp_path):
    wk, f = a_wave_file(tmp_path)
    w = X.read_wave(f, wk["end"], X.columns(DESC[C2]))
    assert set(w) == {"time"} | set(X.columns(DESC[C2])) and len(w["time"]) == 201
    assert w["time"][-1] == pytest.approx(wk["end"])


def garble(text, how):
    """Deliberate test bug: a waveform file's text damaged one way (`how`)."""
    lines = text.splitlines()
    if how == "empty":
        return ""
    if how == "header only":
        return lines[0] + "\n"
    if how == "a column renamed":
        return text.replace("v(y)", "v(q)", 1)
    if how == "cut mid-line":           # a writer stopped inside line 101
        return "\n".join(lines[:100]) + "\n" + lines[100][:40]
    if how == "cut at a line":          # a writer stopped after line 101
        return "\n".join(lines[:101]) + "\n"
    if how in ("not a number", "nan"):    # on line 10, in v(y), the fourth column
        f = lines[9].split()
        f[3] = "1.8x+00" if how == "not a number" else "nan"
        lines[9] = "  ".join(f)
    if how == "time going back":
        lines[9], lines[10] = lines[10], lines[9]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("how, words", [
    ("empty", ": empty waveform file"),
    ("header only", ": 0 time points"),
    ("a column renamed", ":1: no column v(y)"),
    ("cut mid-line", ":101: 3 values for 7 columns"),
    ("cut at a line", ":101: ends at"),
    ("not a number", ":10: not a number"),
    ("nan", ":10: v(y) is nan"),
    ("time going back", ":11: time does not rise from 0"),
])
def test_a_garbled_waveform_file_stops_the_bench(tmp_path, how, words):
    """read_wave (every run's file goes through it) names the file and its line."""
    wk, f = a_wave_file(tmp_path)
    f.write_text(garble(f.read_text(), how))
    with pytest.raises(sb.BenchError) as e:
        X.read_waves(tmp_path, DESC[C2], [wk])
    assert str(e.value).startswith(f"{f}{words}"), str(e.value)


def truncating(run_deck, victim):
    """Deliberate test bug: ngspice runs as the bench runs it, then the waveform file
    `victim` in its folder is cut to its first half of lines (a writer stopped early)."""
    def run(folder, deck, name="deck"):
        out = run_deck(folder, deck, name)
        f = Path(folder) / victim
        lines = f.read_text().splitlines()
        f.write_text("\n".join(lines[:len(lines) // 2]) + "\n")
        return out
    return run


def test_check_and_cli_fail_a_truncated_waveform(tmp_path, monkeypatch, capsys):
    """A run's file cut short after ngspice wrote it: check() raises the file's name and
    line, the CLI exits 2 with that one line (the stand-in netlist's four runs of the
    inputs' capacitances: the cell group keeps its capacitances only)."""
    d = DESC[C2]
    p = lf.write(tmp_path, "caps_only", library_lib("tt"),
                 strip_kind(C2, "timing", "internal_power", "leakage_power"))
    lib = libread.load(p)
    runs, _ = X.plan(lib, d, X.units(lib), ("capacitance",))
    assert sorted(r["key"] for r in runs) == [f"pin_{x}_middle" for x in ("a_fall", "a_rise",
                                                                          "b_fall", "b_rise")]
    key = "pin_a_rise_middle"
    monkeypatch.setattr(X.sb, "run_deck", truncating(X.sb.run_deck, f"{key}.txt"))
    with pytest.raises(sb.BenchError, match=rf"{key}\.txt:\d+: ends at .* \(truncated\)"):
        X.check(p, STANDIN, d, tmp_path / "run", ("capacitance",))
    assert not (tmp_path / "run" / X.ROWS).exists()
    assert X.main([str(p), str(STANDIN), C2, "--folder", str(tmp_path / "cli")]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and f"{key}.txt:" in err[0] and "(truncated)" in err[0], err


# ---------------------------------------------------------------- LEAK_SETTLED, SWITCHED

def figures(runs, waves):
    return X.Figures(runs, {r["key"]: w for r, w in zip(runs, waves)}, TT, DESC[C2], "tt")


@pytest.mark.parametrize("part", ["relative", "absolute"])
@pytest.mark.parametrize("side", ["above", "below"])
def test_leak_settled_just_inside_passes_just_past_fails(part, side):
    """The current at LEAK_END/10 within max(2 % of the end current, 0.05 pA) of the end:
    an end current 3x above the crossover has the relative part in charge, 3x below it
    the absolute part; the tenth's current above or below the end's."""
    d = DESC[C2]
    rel, ab = X.LEAK_SETTLED
    end = ab / rel * (3.0 if part == "relative" else 1 / 3.0)
    lim = max(rel * end, ab)
    assert lim == pytest.approx(rel * end if part == "relative" else ab)
    r = X.leak_run(d, (0, 0), (0,))
    for margin, ok in ((-EPS, True), (+EPS, False)):
        tenth = end + (1 if side == "above" else -1) * lim * (1 + margin)
        fg = figures([r], [leak_wave(d, r, end, tenth)])
        value = end * VDD / fg.u["leak"]        # the file holds what was measured
        rows = X.leak_rows(dict(kind="leak", whens=[("!A&!B&!Y", value, r["key"])],
                                cell_value=value), fg)
        assert rows[0]["ok"] is ok and ("not settled" in rows[0]["check"]) is not ok, rows
        assert all(x["ok"] for x in rows) is ok, rows


def timing_group(tables, i1=(0.01, 1.5), i2=(0.0005, 0.1)):
    """A timing group parsed from Liberty text: tables {kind: rows}."""
    def idx(v):
        return '"' + ", ".join(f"{x:g}" for x in v) + '"'
    body = " ".join(f"{k} (t) {{ index_1({idx(i1)}); index_2({idx(i2)}); "
                    f"values({', '.join(idx(r) for r in rows)}); }}" for k, rows in tables.items())
    g = libread.parse(f"library (x) {{ cell (c) {{ pin (Y) {{ timing () {{ {body} }} }} }} }}")
    return libread.timing(libread.cell(g, "c"), "Y", None)


def flat(v, i1=(0.01, 1.5), i2=(0.0005, 0.1)):
    return [[v] * len(i2) for _ in i1]


def arc_item(tg_, edge, keys, point=("first", "first")):
    return dict(kind="arc", tg=tg_, rel="A", out="Y", edge=edge, sense="positive_unate",
                ttype="combinational", tables=[f"cell_{edge}", f"{edge}_transition"],
                keys=keys, point=point)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_switched_just_inside_passes_just_past_fails(edge):
    """An output ending within 10 % of VDD of its new rail has switched: a rising output
    ending just above / below 0.9 VDD, a falling one just below / above 0.1 VDD. The
    file's tables hold what the waveform gives, so only SWITCHED decides."""
    d = DESC[C2]
    (v, s), = X.edge_states(d, "A", edge, "Y", edge)
    wk, r = edge_run(d, v, s, "A")
    rail = VDD if edge == "rise" else 0.0
    for margin, ok in ((-EPS, True), (+EPS, False)):
        off = X.SWITCHED * VDD * (1 + margin)
        fg = figures([wk], [edge_wave(d, wk, r, out_end=rail - off if edge == "rise" else rail + off)])
        y = fg.ev[r["key"]]["out"]["Y"]
        tg_ = timing_group({f"cell_{edge}": flat(y["delay"] / fg.u["time"]),
                            f"{edge}_transition": flat(fg.transition(y["transition"]))})
        rows = X.arc_rows(arc_item(tg_, edge, [r["key"]]), fg)
        assert all(x["ok"] for x in rows) is ok, rows
        assert (len(rows) == 2) if ok else (f"Y did not {edge}" in rows[0]["check"]), rows


def test_a_run_whose_pin_never_moved_fails_its_rows():
    """A waveform in which the pin stays at its level (the edge never came): no pin slew to
    read a table at, so the arc's row and the pin's row fail, naming the run."""
    d = DESC[C2]
    arc, ra = edge_run(d, (0, 1), (0,), "A")
    own, ro = edge_run(d, *X.pin_state(d, "A", "rise"), "A", load=0.0)
    waves = [edge_wave(d, arc, ra), edge_wave(d, own, ro)]
    for w in waves:
        w["v(a)"] = np.zeros_like(w["time"])
    fg = figures([arc, own], waves)
    tg_ = timing_group({"cell_rise": flat(0.1), "rise_transition": flat(0.1)})
    pin = dict(kind="pin", pin="A", edge="rise", key=ro["key"], parts=X.PARTS, cap=True,
               slew_point="middle")
    for row, r in [(x, ra) for x in X.arc_rows(arc_item(tg_, "rise", [ra["key"]]), fg)] + \
                  [(x, ro) for x in X.pin_rows(pin, fg, libread.cell(TT, C2))]:
        assert not row["ok"] and f"A made no whole rise edge in run {r['key']}" in row["check"], row


@pytest.mark.parametrize("level", [0, 1])
@pytest.mark.parametrize("side", ["toward the other rail", "beyond the rail"])
def test_unset_just_inside_passes_just_past_fails(level, side):
    """A state's output level (leakage runs, a move's start) within 10 % of VDD of
    its rail: high and low, off the rail on either side."""
    d = DESC[C2]
    inward = (1 if level == 0 else -1) * (1 if side == "toward the other rail" else -1)
    for margin, ok in ((-EPS, True), (+EPS, False)):
        v = level * VDD + inward * X.SWITCHED * VDD * (1 + margin)
        assert (X.unset(d, [v], (level,), VDD) == "") is ok, (v, margin)


# ---------------------------------------------------------------- min and max selections

def test_arc_rows_take_each_kinds_worst_state_in_either_order():
    """Two start states of one arc: the one with the longer delay has the faster output
    edge. cell_rise takes the longer delay and reads the table at that run's pin slew,
    rise_transition the slower edge at its own run's slew, whichever order they come in.
    The tables rise with slew, so a table read at the other run's slew differs."""
    d = DESC[C2]
    w1, r1 = edge_run(d, (0, 1), (0,), "A", key="walk_1")
    w2, r2 = edge_run(d, (0, 1), (0,), "A", key="walk_2")
    fg = figures([w1, w2], [edge_wave(d, w1, r1, delay=0.2e-9, ramp=0.3e-9, pin_ramp=0.1e-9),
                            edge_wave(d, w2, r2, delay=0.5e-9, ramp=0.1e-9, pin_ramp=0.3e-9)])
    tg_ = timing_group({"cell_rise": [[0.2, 0.2], [0.9, 0.9]], "rise_transition": [[0.1, 0.1], [0.8, 0.8]]})
    ev = {k: fg.ev[k]["out"]["Y"] for k in (r1["key"], r2["key"])}
    assert ev[r2["key"]]["delay"] > ev[r1["key"]]["delay"]
    assert ev[r1["key"]]["transition"] > ev[r2["key"]]["transition"]
    for keys in ([r1["key"], r2["key"]], [r2["key"], r1["key"]]):
        delay, trans = X.arc_rows(arc_item(tg_, "rise", keys), fg)
        assert delay["measured"] == pytest.approx(ev[r2["key"]]["delay"] / 1e-9)
        assert delay["reference"] == pytest.approx(libread.interp(
            *libread.lut(tg_, "cell_rise"), fg.slew(r2["key"]), 0.002))
        assert trans["measured"] == pytest.approx(fg.transition(ev[r1["key"]]["transition"]))
        assert f"at slew {fg.slew(r1['key']):.4g} ns" in trans["check"]


def test_power_rows_take_the_largest_energy_in_either_order():
    """Two start states of one output edge, the second drawing more from VPWR: the row
    holds the larger internal energy (less the load's and the pin's own), at its run's slew."""
    d = DESC[C2]
    w1, r1 = edge_run(d, (0, 1), (0,), "A", key="walk_1")
    w2, r2 = edge_run(d, (0, 1), (0,), "A", key="walk_2")
    wo, own = edge_run(d, *X.pin_state(d, "A", "rise"), "A", load=0.0)
    leaks = [X.leak_run(d, r["vec"], r["state"]) for r in (r1, own)]
    fg = figures([w1, w2, wo] + leaks,
                 [edge_wave(d, w1, r1, qdd=50e-15, pin_ramp=0.1e-9),
                  edge_wave(d, w2, r2, qdd=80e-15, pin_ramp=0.3e-9),
                  edge_wave(d, wo, own, qdd=5e-15)] + [leak_wave(d, r, 0.0, 0.0) for r in leaks])
    ip = libread.parse('library (x) { cell (c) { pin (Y) { internal_power () { related_pin : "A"; '
                       'rise_power (t) { index_1("0.01, 1.5"); index_2("0.0005, 0.1"); '
                       'values("0.01, 0.01", "0.09, 0.09"); } } } } }')
    ip = libread.internal_power(libread.cell(ip, "c"), "Y", "A")

    def internal(k):
        return (fg.energy(k) - r1["loads"]["Y"] * VDD ** 2 - fg.energy(own["key"])) / fg.u["energy"]
    assert internal(r2["key"]) > internal(r1["key"]) > 0
    for keys in ([r1["key"], r2["key"]], [r2["key"], r1["key"]]):
        it = dict(kind="out_power", ip=ip, rel="A", out="Y", edge="rise", point=("first", "first"),
                  keys=[("rise", k) for k in keys], own={"rise": own["key"]})
        row, = X.power_rows(it, fg)
        assert row["measured"] == pytest.approx(internal(r2["key"]))
        assert f"at slew {fg.slew(r2['key']):.4g} ns" in row["check"]


def test_an_outputs_swing_is_its_highest_less_its_lowest():
    """event()'s swing (an output that moves in a capacitance run fails it): a rising and a
    falling output swing by VDD, an output that stays by nothing."""
    d = DESC[C2]
    for (v, s), moves in ((X.edge_states(d, "A", "rise", "Y", "rise")[0], True),
                          (X.edge_states(d, "A", "fall", "Y", "fall")[0], True),
                          (X.pin_state(d, "A", "rise"), False)):
        wk, r = edge_run(d, v, s, "A", load=0.0)
        sw = X.event(edge_wave(d, wk, r), r, d, VDD, TH)["out"]["Y"]["swing"]
        assert sw == pytest.approx(VDD if moves else 0.0, abs=1e-9), (v, s)


# ---------------------------------------------------------------- the fixed list of points

I1 = [0.01, 0.05, 0.2, 0.6, 1.5]
I2 = [0.0005, 0.002, 0.008, 0.03, 0.1]


@pytest.mark.parametrize("index, limit, want", [
    (I1, None, (0.01, 0.2, 1.5)),
    (I1, 1.5, (0.01, 0.2, 1.5)),                  # the limit at the last value: it is in
    (I1, 1.5 - 2 * PT.LIMIT_EPS, (0.01, 0.2, 0.6)),   # just short of it: the one before
    (I1, 1.5 - PT.LIMIT_EPS / 2, (0.01, 0.2, 1.5)),   # within the writer's 7 decimals: in
    (I1, 0.5, (0.01, 0.05, 0.2)),   # ec_dff_ppc603_1's clock: the middle below the last
    (I2, 0.0577, (0.0005, 0.008, 0.03)),          # ec_c2_1's max_capacitance at tt
    (I2, 0.0001, (0.0005, 0.0005, 0.0005)),       # below the first value: the first
    ([0.01, 0.5, 1.5], None, (0.01, 0.5, 1.5)),   # the constraint tables' axes
])
def test_axis_points_are_first_middle_and_last_within_the_limit(index, limit, want):
    assert tuple(PT.axis_point(index, limit, w) for w in PT.AXIS) == (want[0], want[1], want[2])


def test_table_points_are_the_corners_and_the_middle_each_once():
    got = PT.table_points(I1, I2, 1.5, 0.0577)
    assert [k for _, k in got] == [(0, 0), (0, 3), (4, 0), (4, 3), (2, 2)]
    assert [p for p, _ in got] == list(PT.POINTS)
    # a table of one entry: every point is that entry, listed once
    assert PT.table_points([0.1], [0.002], None, None) == [(PT.POINTS[0], (0, 0))]


def all_events(cell):
    """Every event the outputs' tables of a cell read: (vector, state, pin)."""
    d, c = DESC[cell], libread.cell(TT, cell)
    items = [it for o in X.pins_of(c, "output")
             for it in X.timing_items(c, d, o) + X.out_power_items(c, d, o)]
    return d, [x for it in items for x in ([x for _, x in it["events"]]
                                          if it["kind"] == "out_power" else it["events"])]


@pytest.mark.parametrize("cell", conftest.LIBRARY)
def test_the_walk_makes_every_event_from_any_dc_start(cell):
    """walk() moves one input at a time, never into an arbiter's race, and makes every
    event its cell's tables read, from its stated state, whatever the outputs held at
    the DC start; the moves before the state is known are those of path_to."""
    d, events = all_events(cell)
    moves = X.walk(d, events)
    assert moves and set(events) <= {m for m in moves if m[1] is not None}
    for start in product((0, 1), repeat=len(d.outputs)):
        v, s = moves[0][0], X.settle(d, moves[0][0], start)
        for u, known, pin in moves:
            assert u == v and (known is None or known == s), (u, known, pin, s)
            i = d.inputs.index(pin)
            w = v[:i] + (1 - v[i],) + v[i + 1:]
            assert d.decided(w, d.step(v, w, s))
            v, s = w, X.move(d, v, w, s)


def test_a_walk_to_an_unreachable_event_fails():
    holder = description.load(CASES / "crosscheck_holder.toml", "holder")
    with pytest.raises(X.CrossError, match=r"holder: no input sequence sets the outputs"):
        X.walk(holder, [((0,), (1,), holder.inputs[0])])


def test_a_move_of_an_output_waits_for_its_load():
    """make_walk: after a move its ramp and STEP, and SETTLE_PER_F x the load where an output
    moves (or may: its state unknown); the last move's window ends at the walk's end."""
    d = DESC[C2]
    moves = X.walk(d, [((0, 1), (0,), "A")])        # from (0, 0): B rises (quiet), A rises (Y)
    assert [m[2] for m in moves] == ["B", "A"]
    wk = X.make_walk(d, "w", moves, {"A": 0.2e-9, "B": 0.2e-9}, {"Y": 10e-15}, TH)
    r = X.ramp(0.2e-9, "rise", TH)
    assert r == pytest.approx(0.2e-9 / 0.6)
    assert wk["times"][1] - wk["times"][0] == pytest.approx(r + X.STEP)
    assert wk["end"] - wk["times"][1] == pytest.approx(r + X.STEP + X.SETTLE_PER_F * 10e-15)
    assert X.move_runs(wk, d)[-1]["b"] == wk["end"]


# ---------------------------------------------------------------- rows left for the tests

def test_a_check_leaves_its_rows_and_a_bad_rows_file_is_named(tmp_path):
    """check() writes the rows it returns (ROWS, read_rows); a missing or garbled file is
    a CrossError naming it."""
    ok, rows = X.check(library_lib("tt"), STANDIN, DESC[C2], tmp_path / "run", ("constraints",))
    corner, parts, points, got = X.read_rows(tmp_path / "run")
    assert (corner, parts, points) == ("tt", ("constraints",), PT.POINTS)
    assert [r["check"] for r in got] == [r["check"] for r in rows] and not any(r["ok"] for r in got)
    with pytest.raises(X.CrossError, match=r"rows\.json: no rows"):
        X.read_rows(tmp_path)
    (tmp_path / X.ROWS).write_text('{"corner": "tt", "rows": []}\n')
    with pytest.raises(X.CrossError, match=r"rows\.json: not a check's rows"):
        X.read_rows(tmp_path)


# ---------------------------------------------------------------- planted faults, tt, ss, ff

def set_num(group, name, factor):
    """Deliberate test bug: the number `name` of group times factor."""
    group[name] = libread.num(group, name) * factor


def swap_setup_and_hold(lib):
    """Deliberate test bug: the flip-flop's setup_rising and hold_rising groups trade names."""
    for t in libread.timings(libread.cell(lib, FF), "D"):
        kind = libread.attr(t, "timing_type")
        if kind in ("setup_rising", "hold_rising"):
            lf.set_text(t, "timing_type", "hold_rising" if kind == "setup_rising" else "setup_rising")


def ss_cell_in_tt(lib):
    """Deliberate test bug: the tt file's ec_c2_1 group replaced by the ss file's."""
    ss = libread.load(library_lib("ss"))
    k = lib.groups.index(libread.cell(lib, C2))
    lib.groups[k] = libread.cell(ss, C2)


def strip_kind(cell_name, *kinds):
    """Deliberate test bug: every table group named one of kinds removed from the cell."""
    def fault(lib):
        def walk(g):
            lf.drop(g, lambda c: c.group_name in kinds)
            for c in g.groups:
                walk(c)
        walk(libread.cell(lib, cell_name))
    return fault


def leak_of(lib, when, cell=C2):
    return next(g for g in libread.groups(libread.cell(lib, cell), "leakage_power")
                if libread.attr(g, "when") == when)


# name -> (cell, corner, fault, parts checked, words every failing row holds). Each copy
# runs the smallest part that must see its fault: its corner, its part, the tables' middle
# point (SMALL: every one of these faults moves the entries there); the same run on the
# undamaged file passes (test_undamaged_file_passes_the_same_run).
SMALL = (("middle", "middle"),)
FAULTS = {
    "cell_rise x0.5": (C2, "tt", lambda l: lf.scale(tg(l), "cell_rise", 0.5), ("timing",),
                       ["A -> Y rise", "cell_rise"]),
    "cell_rise x2": (C2, "tt", lambda l: lf.scale(tg(l), "cell_rise", 2.0), ("timing",),
                     ["A -> Y rise", "cell_rise"]),
    "cell_rise and cell_fall swapped": (C2, "tt", lambda l: lf.swap_groups(tg(l), "cell_rise",
                                                                          "cell_fall"),
                                        ("timing",), ["A -> Y", "cell_"]),
    "timing_sense flipped": (C2, "tt", lambda l: lf.set_text(tg(l), "timing_sense", "negative_unate"),
                             ("timing",), ["A -> Y", "no stable state of the description makes Y"]),
    "rise_power x2": (C2, "tt", lambda l: lf.scale(libread.internal_power(libread.cell(l, C2), "Y", "A"),
                                                   "rise_power", 2.0), ("power",),
                      ["Y rise_power related to A"]),
    "rise_capacitance halved": (C2, "tt", lambda l: set_num(libread.pin(libread.cell(l, C2), "A"),
                                                            "rise_capacitance", 0.5),
                                ("capacitance",), ["pin A rise: rise_capacitance"]),
    "leakage doubled": (C2, "tt", lambda l: set_num(libread.groups(libread.cell(l, C2),
                                                                   "leakage_power")[0],
                                                    "value", 2.0), ("leakage",), ["leakage"]),
    "ss cell group in the tt file": (C2, "tt", ss_cell_in_tt, ("timing",), ["tt: ", " -> Y "]),
    "setup and hold swapped": (FF, "tt", swap_setup_and_hold, ("constraints",), ["setup", "hold"]),
    # a table kind stripped from the whole cell: the entries named, the rest measured and passing
    "cell_rise stripped": (C2, "tt", strip_kind(C2, "cell_rise"), ("timing",),
                           ["tt: pin Y: timing related to ", "(combinational): cell_rise: "
                            "missing from the cell group"]),
    # ff_check cannot run without it: named, and its error a failing row (nothing simulated)
    "setup_rising stripped": (FF, "tt", REMOVED["setup_rising group"][1], ("constraints",),
                              ["setup_rising"]),
    # one corner's file wrong, one arc of one cell: only that entry fails at that corner
    "ss: B -> Y cell_fall x2": (C2, "ss", lambda l: lf.scale(tg(l, "B"), "cell_fall", 2.0),
                                ("timing",), ["ss: B -> Y fall", "cell_fall"]),
    "ff: one state's leakage doubled": (C2, "ff", lambda l: set_num(leak_of(l, "!A&B&Y"), "value", 2.0),
                                        ("leakage",), ['ff: leakage_power when "!A&B&Y"']),
}
# the smaller runs of the faults, on the undamaged committed file: (cell, corner, parts)
UNDAMAGED = sorted({(cell, corner, parts) for cell, corner, _, parts, _ in FAULTS.values()})


@pytest.fixture(scope="module")
def fault_runs(tmp_path_factory):
    """Each faulted copy and each undamaged file, the smaller run (the parts its fault
    touches at its file's corner, at SMALL), two ngspice sessions at a time."""
    tmp = tmp_path_factory.mktemp("crosscheck_faults")
    jobs = {}
    for name, (cell, corner, fault, parts, _) in FAULTS.items():
        jobs[name] = (cell, lf.write(tmp, name.replace(":", ""), library_lib(corner), fault), parts)
    for cell, corner, parts in UNDAMAGED:
        jobs[(cell, corner, parts)] = (cell, library_lib(corner), parts)
    for cell in {c for c, _, _ in jobs.values()}:
        pex(cell)                       # the sign-off, once, before the threads

    def one(item):
        name, (cell, path, parts) = item
        folder = tmp / ("_".join([cell, path.stem] + list(parts)) if isinstance(name, tuple)
                        else path.stem)
        return X.check(path, pex(cell), DESC[cell], folder, parts, SMALL)

    with ThreadPoolExecutor(max_workers=2) as ex:
        return dict(zip(jobs, ex.map(one, jobs.items())))


@pytest.mark.parametrize("run", UNDAMAGED, ids=["-".join([c, k] + list(p)) for c, k, p in UNDAMAGED])
def test_undamaged_file_passes_the_same_run(fault_runs, run):
    ok, rows = fault_runs[run]
    assert ok and rows, X.text([r for r in rows if not r["ok"]])


def signed_rows(cell, corner):
    """The rows of the sign-off's cross stage at a corner (every part, every point), from
    the file it left (crosscheck.ROWS): the session's one run of the bench."""
    return X.read_rows(conftest.signoff_of(cell).out / f"crosscheck_{corner}")


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
@pytest.mark.parametrize("cell", conftest.LIBRARY)
def test_signoff_cross_stage_checked_every_part_at_every_point(cell, corner):
    """The sign-off's cross stage (its fresh Liberty, which the liberty stage held within
    1 % / 0.5 ps of the committed file) checked every part at every point of the list,
    and every row passed; its rows name every entry kind and every point."""
    got_corner, parts, points, rows = signed_rows(cell, corner)
    assert (got_corner, parts, points) == (corner, X.PARTS, PT.POINTS)
    assert rows and all(r["ok"] for r in rows), X.text([r for r in rows if not r["ok"]])
    kinds = " ".join(r["check"] for r in rows)
    for words in ["cell_rise", "fall_transition", "rise_capacitance", "fall_power", "rise_power related to",
                  "leakage_power when", "cell_leakage_power"] + \
            [f"({X.point_name(p)})" for p in PT.POINTS] + [f"(slew {w})" for w in PT.AXIS]:
        assert words in kinds, words
    if DESC[cell].clock is not None:
        assert "setup D rise" in kinds and "hold D fall" in kinds and "min_pulse_width" in kinds


@pytest.mark.parametrize("name", list(FAULTS))
def test_planted_fault_fails_at_its_entry(fault_runs, name):
    """The faulted copy fails, and every failing row is at the changed entry: the rest of
    the parts checked in that file (its other arcs, states and edges) pass."""
    ok, rows = fault_runs[name]
    failed = [r["check"] for r in rows if not r["ok"]]
    assert not ok and failed, name
    words = FAULTS[name][4]
    assert all(any(w in f for w in words) for f in failed), (name, failed)
    if name != "setup and hold swapped":
        assert all(all(w in f for w in words) for f in failed), (name, failed)
    if name not in ("setup and hold swapped", "ss cell group in the tt file", "setup_rising stripped"):
        assert any(r["ok"] for r in rows), (name, rows)


def test_stripped_kind_fails_once_per_arc(fault_runs):
    """cell_rise gone from both arcs of ec_c2_1: one failing row for each, naming it; the
    arcs' rise_transition and cell_fall still measured."""
    ok, rows = fault_runs["cell_rise stripped"]
    failed = sorted(r["check"] for r in rows if not r["ok"])
    assert failed == [f"tt: pin Y: timing related to {p} (combinational): cell_rise: missing "
                      f"from the cell group" for p in "AB"], failed
    checked = " ".join(r["check"] for r in rows if r["ok"])
    assert "rise_transition" in checked and "cell_fall" in checked, checked


def test_cli_fails_a_planted_fault_and_passes_the_undamaged_file(tmp_path):
    """A delay table doubled, its part alone (--parts timing): exit 1, the failing rows name
    the entry; the same run on the undamaged file exits 0."""
    p = lf.write(tmp_path, "double", library_lib("tt"), lambda l: lf.scale(tg(l), "cell_fall", 2.0))
    r = cli([p, pex(C2), C2, "--folder", tmp_path / "run", "--parts", "timing"], tmp_path)
    assert r.returncode == 1, r.stdout + r.stderr
    failed = [line for line in r.stdout.splitlines() if line.startswith("FAIL")]
    assert failed and all("A -> Y fall" in f and "cell_fall" in f for f in failed), r.stdout
    assert r.stdout.rstrip().endswith("crosscheck: FAIL")
    r = cli([library_lib("tt"), pex(C2), C2, "--folder", tmp_path / "good", "--parts", "timing"],
            tmp_path)
    assert r.returncode == 0 and r.stdout.rstrip().endswith("crosscheck: PASS"), r.stdout + r.stderr
    assert "cell_fall" in r.stdout and "leakage" not in r.stdout


def test_cli_refuses_an_unknown_part(tmp_path):
    one_line(cli([library_lib("tt"), STANDIN, C2, "--parts", "timing,delays"], tmp_path),
             ["--parts timing,delays: not among"])


# ---------------------------------------------------------------- an entry off the list

def double_entry(i, j):
    def fault(lib):
        """Deliberate test bug: one entry (i, j) of ec_c2_1's A -> Y cell_rise table at twice
        its value."""
        t = tg(lib)
        rows = libread.lut(t, "cell_rise")[2]
        rows[i][j] *= 2.0
        lf.set_values(t, "cell_rise", rows)
    return fault


def test_an_entry_off_the_list_doubled_fails_the_liberty_stages_comparison(tmp_path):
    """One value of one table off by 2x at a point the list does not sample (ec_c2_1's
    A -> Y cell_rise at slew index 1, load index 3, in a copy of the committed tt file):
    the cross stage's benches do not read it, and the liberty stage's comparison of the
    committed file with the one the sign-off regenerated (views/lib_compare.py, the cell's
    group within 1 % or 0.5 ps) fails on that entry alone; the undamaged file passes it."""
    c = libread.cell(TT, C2)
    i1, i2, rows = libread.lut(tg(TT), "cell_rise")
    limits = (X.pin_limit(TT, c, "A", "max_transition"), libread.num(libread.pin(c, "Y"), "max_capacitance"))
    sampled = [k for _, k in PT.table_points(i1, i2, *limits)]
    assert (1, 3) not in sampled and (1, 3) != (0, 0), sampled
    damaged = lf.write(tmp_path, "entry_x2", library_lib("tt"), double_entry(1, 3))
    fresh = conftest.signoff_of(C2).lib_of("tt")
    for path, bad in ((library_lib("tt"), []), (damaged, [f"values[{1 * len(i2) + 3}] "
                                                          f"{2 * rows[1][3]:g} against "])):
        r = subprocess.run([sys.executable, "-m", "views.lib_compare", path, fresh, "--cell", C2],
                           cwd=REPO, capture_output=True, text=True)
        off = [line for line in r.stdout.splitlines() if line.startswith("Liberty figure off:")]
        assert r.returncode == (1 if bad else 0), r.stdout + r.stderr
        assert len(off) == len(bad) and all(b in o and "cell_rise(del_1_5_5)" in o
                                            for b, o in zip(bad, off)), off
