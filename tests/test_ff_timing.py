"""ec_dff_c2mos_1's timing views: setup and hold tables from the harness's method at
tt, ss and ff, checked by a bench of their own (signoff/ff_check.py) with its gates
just inside and just past their limits, at the fixed points of signoff/points.py (the
sign-off's cross stage ran it at every point and corner: its rows are read here);
planted faults in the Liberty, each run on the tables' middle point alone (the smallest
part that sees it) beside the same run on the undamaged file; OpenSTA on a reg-to-reg
pair, and bad input."""
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import pytest

import conftest
import libfaults as lf
from common import description
from common.paths import REPO, library_lib
from harness import constraints
from signoff import crosscheck, ff_check, sta_read
from signoff.points import POINTS
from signoff import spicebench as sb
from views import libread, liberty

CELL = "ec_dff_c2mos_1"
DESC = description.of_cell(CELL)
CORNERS = ("tt", "ss", "ff")
EDGES = ("rise", "fall")
EPS = 1e-6
SMALL = (("middle", "middle"),)     # the smallest part of ff_check that sees each fault here


def lib(corner):
    return libread.load(library_lib(corner))


def cell(corner):
    return libread.cell(lib(corner), CELL)


def cli(args, tmp_path, **env):
    e = dict(os.environ, EC_BUILD=str(tmp_path / "build"), **env)
    return subprocess.run([sys.executable, "-m", *map(str, args)], cwd=REPO, env=e,
                          capture_output=True, text=True)


@pytest.fixture(scope="module")
def pex():
    return conftest.signoff_of(CELL).out / f"{CELL}.pex.spice"


# ---------------------------------------------------------------- the committed Liberty

@pytest.mark.parametrize("corner", CORNERS)
def test_liberty_has_setup_and_hold_tables_on_their_own_axes(corner):
    assert libread.corner(lib(corner)) == corner
    tmpl = libread.one(lib(corner), "lu_table_template", liberty.CONSTRAINT_TEMPLATE)
    assert libread.attr(tmpl, "variable_1") == "related_pin_transition"
    assert libread.attr(tmpl, "variable_2") == "constrained_pin_transition"
    c = cell(corner)
    for kind in ("setup", "hold"):
        t = libread.timing(c, "D", "CLK", f"{kind}_rising")
        for e in EDGES:
            i1, i2, v = libread.lut(t, f"{e}_constraint")
            assert i1 == i2 == list(constraints.SLEWS)
            assert i1 != list(liberty.SLEWS)            # not the delay tables' index
            assert len(v) == 3 and all(len(r) == 3 for r in v)
            assert all(-1.0 < x < 1.5 for r in v for x in r)
    # the CLK->Q tables, pin capacitances and leakage per state are there too
    for k in liberty.KINDS:
        libread.lut(libread.timing(c, "Q", "CLK", "rising_edge"), k)
    for pin in ("CLK", "D"):
        p = libread.pin(c, pin)
        assert all(0.0005 < libread.num(p, a) < 0.003 for a in ("rise_capacitance", "fall_capacitance"))
    assert len(libread.groups(c, "leakage_power")) == 8


@pytest.mark.parametrize("corner", CORNERS)
def test_header_states_the_rules(corner):
    head = library_lib(corner).read_text().split("library (", 1)[0]
    assert "minimum-D-to-Q method" in head
    assert "setup = the optimum setup" in head and "no earlier than the 10 % Clk-to-Q push-out edge" in head
    assert "hold  = the 10 % Clk-to-Q push-out edge" in head
    assert "sky130_fd_sc_hd__inv_1 input + 2 fF" in head


def test_setup_is_slower_at_ss_and_fall_is_the_slow_edge():
    """Sense checks a swapped corner or edge would break: at the fastest slews the ss
    setup exceeds tt's, and D falling needs more setup than D rising (the harness
    finds the same on the kit bench)."""
    setup = {c: {e: libread.lut(libread.timing(cell(c), "D", "CLK", "setup_rising"),
                                f"{e}_constraint")[2][0][0]
                 for e in EDGES} for c in CORNERS}
    for e in EDGES:
        assert setup["ss"][e] > setup["tt"][e] > setup["ff"][e]
    for c in CORNERS:
        assert setup[c]["fall"] > setup[c]["rise"]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell,clk", [("ec_dff_c2mos_1", (0.01, 0.5, 1.5)),
                                      ("ec_dff_ppc603_1", (0.01, 0.25, 0.5))])
def test_ff_check_reads_each_cells_fixed_points(cell, clk, corner):
    """ff_check's setup and hold runs sit at the fixed points of signoff/points.py as each
    cell's file writes its tables: the four corners and the middle of CLK x D transition
    (D 0.01, 0.5, 1.5 ns; CLK the same, or for ec_dff_ppc603_1, max_clock_transition 0.5 ns,
    0.01, 0.25, 0.5 ns), every table of the four (setup, hold; D rise, fall) at each, its
    value the table's entry there."""
    lib_ = lib(corner)
    _, _, groups, _ = ff_check.liberty_points(lib_, description.of_cell(cell))
    first, mid, last = clk
    assert [(g["clk"], g["d"]) for g in groups] == [(first, 0.01), (first, 1.5), (last, 0.01),
                                                    (last, 1.5), (mid, 0.5)]
    c = libread.cell(lib_, cell)
    for g in groups:
        assert sorted(g["tables"]) == sorted((k, e) for k in ("setup", "hold") for e in EDGES)
        for kind, e in g["tables"]:
            i1, i2, v = libread.lut(libread.timing(c, "D", "CLK", f"{kind}_rising"), f"{e}_constraint")
            assert g["values"][(kind, e)] == v[i1.index(g["clk"])][i2.index(g["d"])]
    middle, = ff_check.liberty_points(lib_, description.of_cell(cell), SMALL)[2]
    assert (middle["clk"], middle["d"]) == (mid, 0.5)


# ---------------------------------------------------------------- gates, no simulation

def synthetic(vdd=1.8):
    """Liberty points (one group, at CLK 0.5 ns and D 0.5 ns) and re-simulated measures
    that pass every gate."""
    values = {"setup": {"rise": 0.09, "fall": 0.28}, "hold": {"rise": -0.06, "fall": -0.17}}
    clkq = {"rise": (0.2, 0.008, 0.466), "fall": (0.2, 0.008, 0.336)}
    stable = {"rise": 0.44, "fall": 0.35}
    got = {f"g0_stable_{e}": {"cq": stable[e], "qend": vdd if e == "rise" else 0.0} for e in EDGES}
    for kind in ("setup", "hold"):
        for e in EDGES:
            new = (e == "rise") if kind == "setup" else (e != "rise")
            q = "rise" if new else "fall"
            rail = vdd if new else 0.0
            got[f"g0_{kind}_{e}_capture"] = {"cq": stable[q] * 1.05, "qend": rail}
            got[f"g0_{kind}_{e}_miss"] = {"cq": None, "qend": vdd - rail}
    for e in EDGES:
        got[f"clkq_{e}"] = {"cq": clkq[e][2]}
    return values, clkq, got, stable


def group(values):
    tables = [(k, e) for k in ("setup", "hold") for e in EDGES]
    return dict(clk=0.5, d=0.5, points=[("middle", "middle")], tables=tables,
                values={(k, e): values[k][e] for k, e in tables})


def verdict(got, values=None, clkq=None, vdd=1.8, corner="tt"):
    v, c, _, _ = synthetic(vdd)
    rows = ff_check.rows(corner, [group(values or v)], clkq or c, got, vdd)
    return {r["check"]: r["ok"] for r in rows}


def one(verdicts, *words):
    hits = [ok for name, ok in verdicts.items() if all(w in name for w in words)]
    assert len(hits) == 1, (words, list(verdicts))
    return hits[0]


def test_synthetic_passes():
    _, _, got, _ = synthetic()
    assert all(verdict(got).values())
    assert len(verdict(got)) == 10       # setup, hold x 2 edges x capture, miss; CLK->Q x 2


def _q_edge(kind, e):
    new = (e == "rise") if kind == "setup" else (e != "rise")
    return "rise" if new else "fall"


@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("corner", CORNERS)
def test_capture_push_out_limit(kind, edge, corner):
    """At +5 ps, Clk-to-Q just inside 10 % of the stable value passes, just past fails."""
    vdd = sb.CORNERS[corner][1]
    for margin, ok in ((-EPS, True), (+EPS, False)):
        _, _, got, stable = synthetic(vdd)
        got[f"g0_{kind}_{edge}_capture"]["cq"] = stable[_q_edge(kind, edge)] * 1.10 + margin
        v = verdict(got, vdd=vdd, corner=corner)
        assert one(v, f"{kind} D {edge}", "+5 ps") is ok, margin
        assert sum(not x for x in v.values()) == (0 if ok else 1)


@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("corner", CORNERS)
def test_miss_push_out_limit(kind, edge, corner):
    """At -20 ps, a Q that captures with Clk-to-Q just past 10 % passes (pushed out),
    just inside fails (the table is too pessimistic)."""
    vdd = sb.CORNERS[corner][1]
    for margin, ok in ((+EPS, True), (-EPS, False)):
        _, _, got, stable = synthetic(vdd)
        q = _q_edge(kind, edge)
        got[f"g0_{kind}_{edge}_miss"] = {"cq": stable[q] * 1.10 + margin,
                                      "qend": vdd if q == "rise" else 0.0}
        v = verdict(got, vdd=vdd, corner=corner)
        assert one(v, f"{kind} D {edge}", "-20 ps") is ok, margin
        assert sum(not x for x in v.values()) == (0 if ok else 1)


@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("vdd", [1.8, 1.6, 1.95])       # tt, ss, ff supplies
def test_settled_limit(kind, edge, vdd):
    """Q captured = within 10 % of VDD of its new rail: just inside and just past,
    at +5 ps (must capture) and at -20 ps (must not)."""
    q = _q_edge(kind, edge)
    rail = vdd if q == "rise" else 0.0
    toward = -1 if q == "rise" else 1          # from the rail into the swing
    for margin, captured in ((-EPS, True), (+EPS, False)):
        qend = rail + toward * (0.1 * vdd + margin)
        _, _, got, stable = synthetic(vdd)
        got[f"g0_{kind}_{edge}_capture"]["qend"] = qend
        assert one(verdict(got, vdd=vdd), f"{kind} D {edge}", "+5 ps") is captured
        got[f"g0_{kind}_{edge}_miss"] = {"cq": stable[q], "qend": qend}
        assert one(verdict(got, vdd=vdd), f"{kind} D {edge}", "-20 ps") is (not captured)


@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("size", ["relative", "absolute"])
@pytest.mark.parametrize("side", ["high", "low"])
@pytest.mark.parametrize("corner", CORNERS)
def test_clkq_tolerance(edge, size, side, corner):
    """CLK->Q within 5 % (a 0.466 ns table) or 2 ps (a 0.02 ns table), either side: the
    larger of the two, each the larger in one case (max(rel, abs) as min would fail)."""
    table = 0.466 if size == "relative" else 0.02
    tol = max(ff_check.CLKQ_REL * table, ff_check.CLKQ_ABS)
    assert tol == pytest.approx(0.0233 if size == "relative" else 0.002)
    vdd = sb.CORNERS[corner][1]
    for margin, ok in ((-EPS, True), (+EPS, False)):
        v, c, got, _ = synthetic(vdd)
        c = dict(c, **{edge: (0.2, 0.008, table)})
        got[f"clkq_{edge}"]["cq"] = table + (1 if side == "high" else -1) * (tol + margin)
        verdicts = verdict(got, clkq=c, vdd=vdd, corner=corner)
        assert one(verdicts, f"{corner}: CLK->Q cell_{edge}") is ok, margin
        assert sum(not x for x in verdicts.values()) == (0 if ok else 1)


def test_missing_stable_point_is_a_bench_error():
    _, _, got, _ = synthetic()
    got["g0_stable_rise"]["cq"] = None
    with pytest.raises(ff_check.CheckError, match="long setup"):
        verdict(got)


RUNS = [f"g0_stable_{e}" for e in EDGES] + [f"g0_{k}_{e}_{t}" for k in ("setup", "hold")
                                             for e in EDGES for t in ("capture", "miss")] \
    + [f"clkq_{e}" for e in EDGES]


def test_every_run_is_read():
    _, _, got, _ = synthetic()
    assert sorted(got) == sorted(RUNS)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("run", RUNS)
def test_absent_run_fails_naming_it(run, corner):
    """A run the log lacks (its block lost): a CheckError naming the corner and the
    run, never a miss that passes."""
    _, _, got, _ = synthetic()
    del got[run]
    with pytest.raises(ff_check.CheckError, match=f"^{corner}: run {run}: not in the ngspice log"):
        verdict(got, vdd=sb.CORNERS[corner][1], corner=corner)


@pytest.mark.parametrize("run", [r for r in RUNS if not r.startswith("clkq")])
@pytest.mark.parametrize("measure", ["cq", "qend"])
def test_absent_measure_fails_naming_the_run(run, measure):
    """A run without its Clk-to-Q (neither a value nor 'failed') or its final Q level:
    the miss runs' cq = None would otherwise pass as 'Q did not capture'."""
    _, _, got, _ = synthetic()
    del got[run][measure]
    with pytest.raises(ff_check.CheckError, match=f"tt: run {run}: no {measure} measure"):
        verdict(got)


@pytest.mark.parametrize("run", [r for r in RUNS if not r.startswith("clkq")])
def test_failed_final_q_level_fails_naming_the_run(run):
    _, _, got, _ = synthetic()
    got[run]["qend"] = None
    with pytest.raises(ff_check.CheckError, match=f"tt: run {run}: no final Q level"):
        verdict(got)


@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("corner", CORNERS)
def test_miss_without_a_crossing_must_end_away_from_the_new_rail(kind, edge, corner):
    """A miss run whose Clk-to-Q measure failed (Q never crossed VDD/2 after D moved)
    passes only where Q ended outside 10 % of VDD of its new rail: Q already there
    decided nothing. Just outside passes, just inside fails."""
    vdd = sb.CORNERS[corner][1]
    q = _q_edge(kind, edge)
    rail = vdd if q == "rise" else 0.0
    toward = -1 if q == "rise" else 1
    for margin, ok in ((+EPS, True), (-EPS, False)):
        _, _, got, _ = synthetic(vdd)
        got[f"g0_{kind}_{edge}_miss"] = {"cq": None, "qend": rail + toward * (0.1 * vdd + margin)}
        v = verdict(got, vdd=vdd, corner=corner)
        assert one(v, f"{kind} D {edge}", "-20 ps") is ok, margin
        assert sum(not x for x in v.values()) == (0 if ok else 1)


@pytest.mark.parametrize("edge", EDGES)
def test_failed_clkq_measure_is_a_failed_row(edge):
    """CLK->Q whose measure failed: a failing row, printed (as nan), not a crash."""
    v, c, got, _ = synthetic()
    got[f"clkq_{edge}"]["cq"] = None
    rows = ff_check.rows("tt", [group(v)], c, got, 1.8)
    bad = [r for r in rows if not r["ok"]]
    assert [r["check"].split(" at ")[0] for r in bad] == [f"tt: CLK->Q cell_{edge}"]
    assert f"FAIL tt: CLK->Q cell_{edge}" in ff_check.text(rows) and "nan" in ff_check.text(rows)


def test_constraint_log_with_a_lost_measure_line_fails(tmp_path):
    """The parse ff_check.simulate makes of its constraint log: a miss run whose cq line
    (its 'failed') is lost names the run and the measure."""
    log = ("@@RUN setup_rise_miss\n"
           " meas tran cq trig v(c) val=0.9 rise=2 targ v(qq) val=0.9 rise=1 td=4.8n failed!\n"
           "qend                =  4.252471e-08\n")
    assert sb.parse_blocks(log, ("cq", "qend"))["setup_rise_miss"] == {"cq": None, "qend": 4.252471e-08}
    with pytest.raises(sb.BenchError, match="constraints.log: run setup_rise_miss: no cq measure"):
        sb.parse_blocks(log.replace(" failed!", ""), ("cq", "qend"), tmp_path / "constraints.log")


# ---------------------------------------------------------------- planted faults

def d_timing(lib, kind):
    return libread.timing(libread.cell(lib, CELL), "D", "CLK", kind)


def swap_setup_and_hold(lib):
    """Deliberate test bug: the setup tables labelled hold and the hold tables setup."""
    s, h = d_timing(lib, "setup_rising"), d_timing(lib, "hold_rising")
    lf.set_text(s, "timing_type", "hold_rising")
    lf.set_text(h, "timing_type", "setup_rising")


def halve_setup(lib):
    """Deliberate test bug: both setup tables at half their value (too optimistic)."""
    for kind in ("rise_constraint", "fall_constraint"):
        lf.scale(d_timing(lib, "setup_rising"), kind, 0.5)


FAULTS = {
    "setup and hold swapped": swap_setup_and_hold,
    # Deliberate test bug: the setup table of D rising labelled D falling, and back
    "D rise and fall swapped": lambda lib: lf.swap_groups(
        d_timing(lib, "setup_rising"), "rise_constraint", "fall_constraint"),
    "setup halved": halve_setup,
}


def test_signoff_cross_stage_passed_setup_hold_and_clk_q():
    """The sign-off's cross stage (the session's one run of ff_check per corner, on the
    fresh Liberty the liberty stage held within 1 % / 0.5 ps of the committed file) passed
    every setup, hold and CLK->Q row, at every fixed point: its rows, read from the file it
    left."""
    for corner in CORNERS:
        got, parts, points, rows = crosscheck.read_rows(
            conftest.signoff_of(CELL).out / f"crosscheck_{corner}")
        assert (got, parts, points) == (corner, crosscheck.PARTS, POINTS)
        ff = [r for r in rows if " setup D " in r["check"] or " hold D " in r["check"]
              or "CLK->Q cell_" in r["check"]]
        assert len(ff) == 5 * 2 * 2 * 2 + 2 and all(r["ok"] for r in ff), \
            ff_check.text([r for r in ff if not r["ok"]])


@pytest.fixture(scope="module")
def small_runs(pex, tmp_path_factory):
    """ff_check on the smallest part that must see each planted fault (tt, the tables'
    middle point), and the same run on the undamaged file, two at a time."""
    tmp = tmp_path_factory.mktemp("ff_check")
    libs = {"undamaged": library_lib("tt")}
    for name, fault in FAULTS.items():
        libs[name] = lf.write(tmp, name, library_lib("tt"), fault)
    with ThreadPoolExecutor(max_workers=2) as ex:
        return dict(zip(libs, ex.map(
            lambda kv: ff_check.check(kv[1], pex, DESC, tmp / kv[0].replace(" ", "_"), SMALL),
            libs.items())))


def test_undamaged_file_passes_the_small_run(small_runs):
    ok, rows = small_runs["undamaged"]
    assert ok and len(rows) == 2 * 2 * 2 + 2, ff_check.text(rows)
    assert all("CLK slew 0.5 ns, D slew 0.5 ns" in r["check"] for r in rows[:-2])


def test_resimulation_catches_each_planted_fault(small_runs):
    """Each faulted copy fails, at the entries it changed."""
    failed = {k: [r["check"] for r in rows if not r["ok"]] for k, (_, rows) in small_runs.items()}
    for name in FAULTS:
        assert not small_runs[name][0], name
    assert all("setup" in f or "hold" in f for f in failed["setup and hold swapped"])
    assert any("setup D fall" in f and "+5 ps" in f for f in failed["D rise and fall swapped"])
    assert any("setup D rise" in f and "-20 ps" in f for f in failed["D rise and fall swapped"])
    assert all("setup" in f and "+5 ps" in f for f in failed["setup halved"])


def test_ff_check_cli_bad_input(tmp_path, pex):
    """A flip-flop Liberty without setup tables, and a cell that is no flip-flop:
    one clear line, exit 2."""
    # Deliberate test bug: D's timing groups (setup and hold) removed
    p = lf.write(tmp_path, "no_setup", library_lib("tt"), lambda lib: lf.drop(
        libread.pin(libread.cell(lib, CELL), "D"), lambda g: g.group_name == "timing"))
    r = cli(["signoff.ff_check", p, pex, CELL], tmp_path)
    assert r.returncode == 2 and "Traceback" not in r.stderr, r.stderr
    assert "no timing of pin D related to CLK (setup_rising)" in r.stderr
    r = cli(["signoff.ff_check", library_lib("tt"), pex, "ec_c2_1"], tmp_path)
    assert r.returncode == 2 and "not a flip-flop" in r.stderr and "Traceback" not in r.stderr


# ---------------------------------------------------------------- OpenSTA, reg to reg

@pytest.mark.parametrize("corner", CORNERS)
def test_sta_reg_to_reg_hold_met_and_setup_as_the_table(corner, tmp_path):
    r = cli(["signoff.sta_read", library_lib(corner), CELL], tmp_path)
    assert r.returncode == 0, r.stdout + r.stderr
    assert "library setup time" in r.stdout and "library hold time" in r.stdout
    assert r.stdout.count("slack (MET)") == 2


def test_sta_catches_swapped_axes_and_a_hold_violation(tmp_path):
    def swap_axes(lib):
        """Deliberate test bug: the constraint template's two axes swapped."""
        t = libread.one(lib, "lu_table_template", liberty.CONSTRAINT_TEMPLATE)
        lf.set_text(t, "variable_1", "constrained_pin_transition")
        lf.set_text(t, "variable_2", "related_pin_transition")

    def late_hold(lib):
        """Deliberate test bug: every hold value 1 ns larger (the reg-to-reg
        path's hold check is then not met)."""
        for kind in ("rise_constraint", "fall_constraint"):
            lf.scale(d_timing(lib, "hold_rising"), kind, 1.0, add=1.0)

    for name, fault, words in (("axes", swap_axes, "is not the"),
                               ("late", late_hold, "hold not met")):
        p = lf.write(tmp_path, name, library_lib("tt"), fault)
        ok, problems, _ = sta_read.check(p, DESC)
        assert not ok and any(words in x for x in problems), (name, problems)
