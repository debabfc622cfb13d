"""ec_dff_c2mos_1's timing views: setup and hold tables from the harness's method at
tt and ss, checked by a bench of their own (signoff/ff_check.py) with its gates
just inside and just past their limits, planted faults in the Liberty, OpenSTA
on a reg-to-reg pair, and bad input."""
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import pytest

import conftest
from common import description
from common.paths import REPO, cell_lib
from harness import constraints
from signoff import ff_check, sta_read
from views import libread, liberty

CELL = "ec_dff_c2mos_1"
DESC = description.of_cell(CELL)
CORNERS = ("tt", "ss")
EDGES = ("rise", "fall")
EPS = 1e-6


def lib_text(corner):
    return cell_lib(CELL, corner).read_text()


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
    text = lib_text(corner)
    assert libread.corner(text) == corner
    tmpl = libread.one(text, "lu_table_template", liberty.CONSTRAINT_TEMPLATE)
    assert libread.attr(tmpl, "variable_1") == "related_pin_transition"
    assert libread.attr(tmpl, "variable_2") == "constrained_pin_transition"
    cell = libread.cell(text, CELL)
    for kind in ("setup", "hold"):
        t = libread.timing(cell, "D", "CLK", f"{kind}_rising")
        for e in EDGES:
            i1, i2, v = libread.lut(t, f"{e}_constraint")
            assert i1 == i2 == list(constraints.SLEWS)
            assert i1 != list(liberty.SLEWS)            # not the delay tables' index
            assert len(v) == 3 and all(len(r) == 3 for r in v)
            assert all(-1.0 < x < 1.5 for r in v for x in r)
    # the CLK->Q tables, pin capacitances and leakage per state are there too
    for k in liberty.KINDS:
        libread.lut(libread.timing(cell, "Q", "CLK", "rising_edge"), k)
    for pin in ("CLK", "D"):
        p = libread.one(cell, "pin", pin)
        assert all(0.0005 < float(libread.attr(p, a)) < 0.003
                   for a in ("rise_capacitance", "fall_capacitance"))
    assert len(list(libread.groups(cell, "leakage_power"))) == 8


@pytest.mark.parametrize("corner", CORNERS)
def test_header_states_the_rules(corner):
    head = lib_text(corner).split("library (", 1)[0]
    assert "minimum-D-to-Q method" in head
    assert "setup = the optimum setup" in head and "no earlier than the 10 % Clk-to-Q push-out edge" in head
    assert "hold  = the 10 % Clk-to-Q push-out edge" in head
    assert "sky130_fd_sc_hd__inv_1 input + 2 fF" in head


def test_setup_is_slower_at_ss_and_fall_is_the_slow_edge():
    """Sense checks a swapped corner or edge would break: at the fastest slews the ss
    setup exceeds tt's, and D falling needs more setup than D rising (the harness
    finds the same on the kit bench)."""
    setup = {c: {e: libread.lut(libread.timing(libread.cell(lib_text(c), CELL), "D", "CLK",
                                               "setup_rising"), f"{e}_constraint")[2][0][0]
                 for e in EDGES} for c in CORNERS}
    for e in EDGES:
        assert setup["ss"][e] > setup["tt"][e]
    for c in CORNERS:
        assert setup[c]["fall"] > setup[c]["rise"]


# ---------------------------------------------------------------- gates, no simulation

def synthetic(vdd=1.8):
    """Liberty points and re-simulated measures that pass every gate."""
    values = {"setup": {"rise": 0.09, "fall": 0.28}, "hold": {"rise": -0.06, "fall": -0.17}}
    clkq = {"rise": (0.2, 0.008, 0.466), "fall": (0.2, 0.008, 0.336)}
    stable = {"rise": 0.44, "fall": 0.35}
    got = {f"stable_{e}": {"cq": stable[e], "qend": vdd if e == "rise" else 0.0} for e in EDGES}
    for kind in ("setup", "hold"):
        for e in EDGES:
            new = (e == "rise") if kind == "setup" else (e != "rise")
            q = "rise" if new else "fall"
            rail = vdd if new else 0.0
            got[f"{kind}_{e}_capture"] = {"cq": stable[q] * 1.05, "qend": rail}
            got[f"{kind}_{e}_miss"] = {"cq": None, "qend": vdd - rail}
    for e in EDGES:
        got[f"clkq_{e}"] = {"cq": clkq[e][2]}
    return values, clkq, got, stable


def verdict(got, values=None, clkq=None, vdd=1.8):
    v, c, _, _ = synthetic(vdd)
    rows = ff_check.rows("tt", values or v, (0.5, 0.5), clkq or c, got, vdd)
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
def test_capture_push_out_limit(kind, edge):
    """At +5 ps, Clk-to-Q just inside 10 % of the stable value passes, just past fails."""
    for margin, ok in ((-EPS, True), (+EPS, False)):
        _, _, got, stable = synthetic()
        got[f"{kind}_{edge}_capture"]["cq"] = stable[_q_edge(kind, edge)] * 1.10 + margin
        v = verdict(got)
        assert one(v, f"{kind} D {edge}", "+5 ps") is ok, margin
        assert sum(not x for x in v.values()) == (0 if ok else 1)


@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("edge", EDGES)
def test_miss_push_out_limit(kind, edge):
    """At -20 ps, a Q that captures with Clk-to-Q just past 10 % passes (pushed out),
    just inside fails (the table is too pessimistic)."""
    vdd = 1.8
    for margin, ok in ((+EPS, True), (-EPS, False)):
        _, _, got, stable = synthetic()
        q = _q_edge(kind, edge)
        got[f"{kind}_{edge}_miss"] = {"cq": stable[q] * 1.10 + margin,
                                      "qend": vdd if q == "rise" else 0.0}
        assert one(verdict(got), f"{kind} D {edge}", "-20 ps") is ok, margin


@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("vdd", [1.8, 1.6])
def test_settled_limit(kind, edge, vdd):
    """Q captured = within 10 % of VDD of its new rail: just inside and just past,
    at +5 ps (must capture) and at -20 ps (must not)."""
    q = _q_edge(kind, edge)
    rail = vdd if q == "rise" else 0.0
    toward = -1 if q == "rise" else 1          # from the rail into the swing
    for margin, captured in ((-EPS, True), (+EPS, False)):
        qend = rail + toward * (0.1 * vdd + margin)
        _, _, got, stable = synthetic(vdd)
        got[f"{kind}_{edge}_capture"]["qend"] = qend
        assert one(verdict(got, vdd=vdd), f"{kind} D {edge}", "+5 ps") is captured
        got[f"{kind}_{edge}_miss"] = {"cq": stable[q], "qend": qend}
        assert one(verdict(got, vdd=vdd), f"{kind} D {edge}", "-20 ps") is (not captured)


@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("size", ["relative", "absolute"])
@pytest.mark.parametrize("side", ["high", "low"])
def test_clkq_tolerance(edge, size, side):
    """CLK->Q within 5 % (a 0.466 ns table) or 2 ps (a 0.02 ns table), either side."""
    table = 0.466 if size == "relative" else 0.02
    tol = max(ff_check.CLKQ_REL * table, ff_check.CLKQ_ABS)
    assert tol == pytest.approx(0.0233 if size == "relative" else 0.002)
    for margin, ok in ((-EPS, True), (+EPS, False)):
        v, c, got, _ = synthetic()
        c = dict(c, **{edge: (0.2, 0.008, table)})
        got[f"clkq_{edge}"]["cq"] = table + (1 if side == "high" else -1) * (tol + margin)
        verdicts = verdict(got, clkq=c)
        assert one(verdicts, f"CLK->Q cell_{edge}") is ok, margin
        assert sum(not x for x in verdicts.values()) == (0 if ok else 1)


def test_missing_stable_point_is_a_bench_error():
    _, _, got, _ = synthetic()
    got["stable_rise"]["cq"] = None
    with pytest.raises(ff_check.CheckError, match="long setup"):
        verdict(got)


# ---------------------------------------------------------------- planted faults

def swap(text, a, b):
    return text.replace(a, "\0").replace(b, a).replace("\0", b)


def in_timing(text, kind, fn):
    blk = libread.timing(libread.cell(text, CELL), "D", "CLK", kind)
    return text.replace(blk, fn(blk))


def halve_setup(text):
    for kind in ("rise_constraint", "fall_constraint"):
        text = liberty.scale_table(text, CELL, "CLK", kind, 0.5, pin="D", timing_type="setup_rising")
    return text


FAULTS = {
    "setup and hold swapped": lambda t: swap(t, '"setup_rising"', '"hold_rising"'),
    "D rise and fall swapped": lambda t: in_timing(
        t, "setup_rising", lambda b: swap(b, "rise_constraint", "fall_constraint")),
    "setup halved": halve_setup,
}


def test_resimulation_passes_and_catches_each_planted_fault(pex, tmp_path):
    """The committed tt Liberty passes; each faulted copy fails, at the entries it changed."""
    libs = {"good": cell_lib(CELL, "tt")}
    for name, fault in FAULTS.items():
        p = tmp_path / f"{name.replace(' ', '_')}.lib"
        p.write_text(fault(lib_text("tt")))
        assert p.read_text() != lib_text("tt")
        libs[name] = p
    with ThreadPoolExecutor(max_workers=2) as ex:
        res = dict(zip(libs, ex.map(
            lambda kv: ff_check.check(kv[1], pex, DESC, tmp_path / kv[0].replace(" ", "_")),
            libs.items())))
    failed = {k: [r["check"] for r in rows if not r["ok"]] for k, (_, rows) in res.items()}
    assert res["good"][0], failed["good"]
    for name in FAULTS:
        assert not res[name][0], name
    assert all("setup" in f or "hold" in f for f in failed["setup and hold swapped"])
    assert any("setup D fall" in f and "+5 ps" in f for f in failed["D rise and fall swapped"])
    assert any("setup D rise" in f and "-20 ps" in f for f in failed["D rise and fall swapped"])
    assert all("setup" in f and "+5 ps" in f for f in failed["setup halved"])


def test_ff_check_cli_bad_input(tmp_path, pex):
    """A flip-flop Liberty without setup tables, and a cell that is no flip-flop:
    one clear line, exit 2."""
    text = lib_text("tt")
    cell = libread.cell(text, CELL)
    bare = text
    for kind in ("setup_rising", "hold_rising"):
        bare = bare.replace(libread.timing(cell, "D", "CLK", kind), "")
    p = tmp_path / "no_setup.lib"
    p.write_text(bare)
    r = cli(["signoff.ff_check", p, pex, CELL], tmp_path)
    assert r.returncode == 2 and "Traceback" not in r.stderr, r.stderr
    assert "no timing of pin D related to CLK (setup_rising)" in r.stderr
    r = cli(["signoff.ff_check", cell_lib("ec_c2_1", "tt"), pex, "ec_c2_1"], tmp_path)
    assert r.returncode == 2 and "not a flip-flop" in r.stderr and "Traceback" not in r.stderr


# ---------------------------------------------------------------- OpenSTA, reg to reg

@pytest.mark.parametrize("corner", CORNERS)
def test_sta_reg_to_reg_hold_met_and_setup_as_the_table(corner, tmp_path):
    r = cli(["signoff.sta_read", cell_lib(CELL, corner), CELL], tmp_path)
    assert r.returncode == 0, r.stdout + r.stderr
    assert "library setup time" in r.stdout and "library hold time" in r.stdout
    assert r.stdout.count("slack (MET)") == 2


def test_sta_catches_swapped_axes_and_a_hold_violation(tmp_path):
    text = lib_text("tt")
    axes = swap(text, 'variable_1 : "related_pin_transition"',
                'variable_1 : "constrained_pin_transition"')
    axes = axes.replace('variable_2 : "constrained_pin_transition"',
                        'variable_2 : "related_pin_transition"', 1)
    late = in_timing(text, "hold_rising", lambda b: re.sub(
        r"values\(([^)]*)\)", lambda m: "values(" + re.sub(
            r"-?\d+\.\d+", lambda x: f"{float(x.group(0)) + 1.0:.7f}", m.group(1)) + ")", b))
    for name, t, words in (("axes", axes, "is not the"), ("late", late, "hold not met")):
        p = tmp_path / f"{name}.lib"
        p.write_text(t)
        ok, problems, _ = sta_read.check(p, DESC)
        assert not ok and any(words in x for x in problems), (name, problems)
