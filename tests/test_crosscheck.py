"""signoff/crosscheck.py, the second bench of a cell's Liberty entries: its gate just
inside and just past each limit, its `when` parser and state finder on good and bad
input, the CLI on bad input, and planted faults in the library's tt file, each of
which must fail at the entry it changed while the untouched file passes."""
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from itertools import product

import pytest

import conftest
import libfaults as lf
from common import description
from common.paths import REPO, library_lib
from signoff import crosscheck as X
from views import libread

C2, C2A, FF = "ec_c2_1", "ec_c2a_1", "ec_dff_c2mos_1"
DESC = {c: description.of_cell(c) for c in (C2, C2A, FF)}
CASES = REPO / "tests" / "cases"
EPS = 1e-6


def cli(args, tmp_path):
    e = dict(os.environ, EC_BUILD=str(tmp_path / "build"))
    return subprocess.run([sys.executable, "-m", "signoff.crosscheck", *map(str, args)],
                          cwd=REPO, env=e, capture_output=True, text=True)


def pex(cell):
    return conftest.signoff_of(cell).out / f"{cell}.pex.spice"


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
    # kind -> (smallest |table| in our files, the bench's largest difference found)
    cases = {"delay": (0.05, 0.07), "transition": (0.025, 0.02), "capacitance": (0.001, 0.02),
             "leakage": (0.004, 0.02), "energy": (0.0005, 0.15)}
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


@pytest.mark.parametrize("cell", [C2, C2A, FF])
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


# ---------------------------------------------------------------- planted faults, tt

def tg(lib, related="A", cell=C2, out="Y"):
    return libread.timing(libread.cell(lib, cell), out, related)


def set_num(group, name, factor):
    group[name] = libread.num(group, name) * factor


def swap_setup_and_hold(lib):
    for t in libread.timings(libread.cell(lib, FF), "D"):
        kind = libread.attr(t, "timing_type")
        if kind in ("setup_rising", "hold_rising"):
            lf.set_text(t, "timing_type", "hold_rising" if kind == "setup_rising" else "setup_rising")


def ss_cell_in_tt(lib):
    ss = libread.load(library_lib("ss"))
    k = lib.groups.index(libread.cell(lib, C2))
    lib.groups[k] = libread.cell(ss, C2)


# name -> (cell, fault, parts checked, words every failing row holds)
FAULTS = {
    "cell_rise x0.5": (C2, lambda l: lf.scale(tg(l), "cell_rise", 0.5), ("timing",),
                       ["A -> Y rise", "cell_rise"]),
    "cell_rise x2": (C2, lambda l: lf.scale(tg(l), "cell_rise", 2.0), ("timing",),
                     ["A -> Y rise", "cell_rise"]),
    "cell_rise and cell_fall swapped": (C2, lambda l: lf.swap_groups(tg(l), "cell_rise", "cell_fall"),
                                        ("timing",), ["A -> Y", "cell_"]),
    "timing_sense flipped": (C2, lambda l: lf.set_text(tg(l), "timing_sense", "negative_unate"),
                             ("timing",), ["A -> Y", "no stable state of the description makes Y"]),
    "rise_power x2": (C2, lambda l: lf.scale(libread.internal_power(libread.cell(l, C2), "Y", "A"),
                                             "rise_power", 2.0), ("power",),
                      ["Y rise_power related to A"]),
    "rise_capacitance halved": (C2, lambda l: set_num(libread.pin(libread.cell(l, C2), "A"),
                                                      "rise_capacitance", 0.5),
                                ("capacitance",), ["pin A rise: rise_capacitance"]),
    "leakage doubled": (C2, lambda l: set_num(libread.groups(libread.cell(l, C2), "leakage_power")[0],
                                              "value", 2.0), ("leakage",), ["leakage"]),
    "ss cell group in the tt file": (C2, ss_cell_in_tt, ("timing",), ["tt: ", " -> Y "]),
    "setup and hold swapped": (FF, swap_setup_and_hold, ("constraints",), ["setup", "hold"]),
}


@pytest.fixture(scope="module")
def fault_runs(tmp_path_factory):
    """The untouched tt file (every part) and each faulted copy (the parts its fault
    touches), two ngspice sessions at a time."""
    tmp = tmp_path_factory.mktemp("crosscheck_faults")
    jobs = {"untouched": (C2, library_lib("tt"), X.PARTS)}
    for name, (cell, fault, parts, _) in FAULTS.items():
        jobs[name] = (cell, lf.write(tmp, name, library_lib("tt"), fault), parts)
    for cell in {c for c, _, _ in jobs.values()}:
        pex(cell)                       # the sign-off, once, before the threads

    def one(item):
        name, (cell, path, parts) = item
        return X.check(path, pex(cell), DESC[cell], tmp / name.replace(" ", "_"), parts)

    with ThreadPoolExecutor(max_workers=2) as ex:
        return dict(zip(jobs, ex.map(one, jobs.items())))


def test_untouched_file_passes(fault_runs):
    ok, rows = fault_runs["untouched"]
    assert ok, X.text([r for r in rows if not r["ok"]])
    kinds = " ".join(r["check"] for r in rows)
    for words in ("cell_rise", "fall_transition", "rise_capacitance", "fall_power",
                  "Y rise_power related to B", "leakage_power when", "cell_leakage_power"):
        assert words in kinds, words


@pytest.mark.parametrize("name", list(FAULTS))
def test_planted_fault_fails_at_its_entry(fault_runs, name):
    ok, rows = fault_runs[name]
    failed = [r["check"] for r in rows if not r["ok"]]
    assert not ok and failed, name
    words = FAULTS[name][3]
    assert all(any(w in f for w in words) for f in failed), (name, failed)
    if name != "setup and hold swapped":
        assert all(all(w in f for w in words) for f in failed), (name, failed)


def test_cli_fails_a_planted_fault(tmp_path):
    """A delay table doubled: exit 1, the failing row names the entry."""
    p = lf.write(tmp_path, "double", library_lib("tt"), lambda l: lf.scale(tg(l), "cell_fall", 2.0))
    r = cli([p, pex(C2), C2, "--folder", tmp_path / "run"], tmp_path)
    assert r.returncode == 1, r.stdout + r.stderr
    failed = [line for line in r.stdout.splitlines() if line.startswith("FAIL")]
    assert failed and all("A -> Y fall" in f and "cell_fall" in f for f in failed), r.stdout
    assert r.stdout.rstrip().endswith("crosscheck: FAIL")
