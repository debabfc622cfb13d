"""The flip-flop harness: its setup finder on analytic curves, its gates just
inside and just past their limits at tt and ss, each gate with its input removed or
garbled (the re-check's neighbours among them), one corner failing while the other
passes, its min/max selections on unequal inputs in both orders, bad input, and the
kit's dfxtp_1 measured on its own extraction at tt and ss against the kit's Liberty."""
import json
import math
import os
import re
import subprocess
import sys
from types import SimpleNamespace

import pytest

import background

from common.paths import REPO
from harness import checks, power, recheck, report
from harness.sweep import Counts, Point, SweepError, find
from signoff import spicebench as sb
from conftest import one_clear_line

CASES = REPO / "tests/cases"
CURVES = json.loads((CASES / "harness_curves.json").read_text())["curves"]
DFF = "sky130_fd_sc_hd__dfxtp_1"


# ---------------------------------------------------------------- the finder

def curve(c, shift=0.0):
    """measure(x) of an analytic curve, moved right by shift ns."""
    t0 = c["t0"] + shift

    def measure(x):
        if x <= t0:
            return Point(x, offset=x, clk_q=None, captured=False)
        return Point(x, offset=x, clk_q=c["a"] + c["b"] / (x - t0), captured=True)
    return measure


def sweep(c, shift=0.0):
    return find(curve(c, shift), c["lo"], c["hi"], Counts())


def gates(found, c, res):
    """The finder's gates: optimum setup within twice its resolution (the
    tolerance set by the grid) of the known one, minimum D-to-Q within one
    resolution."""
    r = res["resolution"]
    return [checks.abs_gate("setup", found["opt_offset"], c["setup"], 2 * r),
            checks.abs_gate("min D-to-Q", found["min_metric"], c["min_d_to_q"], r)]


@pytest.mark.parametrize("name", ["master-slave", "negative setup"])
def test_closed_forms_in_the_case_file(name):
    c = CURVES[name]
    assert c["setup"] == pytest.approx(c["t0"] + math.sqrt(c["b"]), abs=1e-12)
    assert c["min_d_to_q"] == pytest.approx(c["t0"] + c["a"] + 2 * math.sqrt(c["b"]), abs=1e-12)


@pytest.mark.parametrize("name", ["master-slave", "negative setup"])
def test_finder_returns_the_known_minimum(name):
    c = CURVES[name]
    res = sweep(c)
    # the grid sets the tolerance: a golden-section bracket well below the coarse step
    assert 0 < res["resolution"] < res["coarse_step"] / 10
    assert all(g["ok"] for g in gates(res, c, res)), gates(res, c, res)
    assert res["failure_boundary"] == pytest.approx(c["t0"], abs=res["failure_resolution"])
    assert res["transients"] <= sum(Counts().__dict__.values())


@pytest.mark.parametrize("name", ["master-slave", "negative setup"])
@pytest.mark.parametrize("side", [+1, -1], ids=["later", "earlier"])
def test_minimum_just_inside_the_tolerance_passes(name, side):
    c = CURVES[name]
    res = sweep(c)
    r = res["resolution"]
    moved = sweep(c, side * r / 2)
    assert all(g["ok"] for g in gates(moved, c, res)), gates(moved, c, res)


@pytest.mark.parametrize("name", ["master-slave", "negative setup"])
@pytest.mark.parametrize("side", [+1, -1], ids=["later", "earlier"])
def test_minimum_one_grid_step_past_the_tolerance_fails(name, side):
    c = CURVES[name]
    res = sweep(c)
    tol = 2 * res["resolution"]
    moved = sweep(c, side * (tol + res["coarse_step"]))
    setup, dq = gates(moved, c, res)
    assert not setup["ok"] and not dq["ok"], (setup, dq)


@pytest.mark.parametrize("name", ["minimum below the sweep", "never captures",
                                  "not stable at the top"])
def test_finder_refuses_a_curve_without_a_minimum(name):
    c = CURVES[name]
    with pytest.raises(SweepError, match=c["error"]):
        sweep(c)


def test_regions():
    c = CURVES["master-slave"]
    res = sweep(c)
    limit = 1.1 * res["stable_clk_q"]
    for p in res["points"]:
        want = ("failure" if p["x"] <= c["t0"] else
                "metastable" if p["clk_q"] > limit else "stable")
        assert p["region"] == want, p
    # the 10 % push-out edge: clk_q = 1.1 stable where b / (t - t0) = 1.1 stable - a
    edge = c["t0"] + c["b"] / (limit - c["a"])
    assert res["stable_boundary"] == pytest.approx(edge, abs=res["stable_resolution"])


FLAT_AT = {"high": +1, "low": -1}


@pytest.mark.parametrize("side", ["high", "low"])
def test_flat_top_limit(side):
    """The sweep's upper end is stable where its last two coarse points agree within
    FLAT of the top one: just inside the finder goes on, just past it refuses."""
    from harness.sweep import FLAT
    c = CURVES["master-slave"]
    n = Counts().coarse
    below = c["lo"] + (c["hi"] - c["lo"]) * (n - 2) / (n - 1)     # the finder's own grid
    top = curve(c)(c["hi"]).clk_q
    for margin, ok in ((-EPS, True), (+EPS, False)):
        def measure(x, f=1 + FLAT_AT[side] * (FLAT + margin)):
            p = curve(c)(x)
            if x == below:
                p.clk_q = top * f
            return p
        if ok:
            find(measure, c["lo"], c["hi"], Counts())
        else:
            with pytest.raises(SweepError, match="does not reach the stable region"):
                find(measure, c["lo"], c["hi"], Counts())


def test_pushout_limit():
    """A point whose Clk-to-Q is just past 10 % above the stable one is metastable;
    just inside, stable."""
    from harness.sweep import PUSHOUT
    c = CURVES["master-slave"]
    n = Counts().coarse
    x4 = c["lo"] + (c["hi"] - c["lo"]) * (n - 4) / (n - 1)
    stable = curve(c)(c["hi"]).clk_q
    for margin, region in ((-EPS, "stable"), (+EPS, "metastable")):
        def measure(x, f=(1 + PUSHOUT) * (1 + margin)):
            p = curve(c)(x)
            if x == x4:
                p.clk_q = stable * f
            return p
        res = find(measure, c["lo"], c["hi"], Counts())
        assert next(p for p in res["points"] if p["x"] == x4)["region"] == region


# ---------------------------------------------------------------- one point and one pattern, on a made-up session

class FakeSession:
    """Answers every transient with the same measures (a name left out: not parsed)."""

    def __init__(self, values):
        self.values, self.log, self.transients = values, SimpleNamespace(name="fake.log"), 0

    def transient(self, alters, tran, measures):
        self.transients += 1
        return dict(self.values)


VDD = {"tt": 1.8, "ss": 1.6}


def point_values(vdd, edge, **change):
    """A setup point that captured: Q 0.3 ns after CLK, at its new level at the end."""
    new = 1 if edge == "rise" else 0
    v = {"tclk": 2.0e-9, "td": 1.8e-9, "tq": 2.3e-9, "qpre": (1 - new) * vdd, "qend": new * vdd}
    v.update(change)
    return {k: x for k, x in v.items() if x != "unparsed"}


def one_point(vdd, edge, **change):
    from harness import timing
    s = FakeSession(point_values(vdd, edge, **change))
    return timing.point(s, vdd, timing.Timeline(0.3), "setup", edge, 0.2)[0]


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("side", ["high", "low"])
def test_point_old_level_limit(corner, edge, side):
    """Q within 10 % of VDD of D's old level just before the capturing edge: just
    inside the point runs, just past it stops the bench."""
    vdd = VDD[corner]
    old = (0 if edge == "rise" else 1) * vdd
    for margin, ok in ((-EPS, True), (+EPS, False)):
        qpre = old + (1 if side == "high" else -1) * (0.1 + margin) * vdd
        if ok:
            assert one_point(vdd, edge, qpre=qpre).captured
        else:
            with pytest.raises(sb.BenchError, match="Q is not D's old level"):
                one_point(vdd, edge, qpre=qpre)


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("side", ["high", "low"])
def test_point_capture_limit(corner, edge, side):
    """Q within 10 % of VDD of its new rail at the end: captured; just past, not."""
    vdd = VDD[corner]
    new = (1 if edge == "rise" else 0) * vdd
    for margin, captured in ((-EPS, True), (+EPS, False)):
        qend = new + (1 if side == "high" else -1) * (0.1 + margin) * vdd
        p = one_point(vdd, edge, qend=qend)
        assert p.captured is captured and (p.metric < 1) is captured


@pytest.mark.parametrize("drop,how", [("qpre", None), ("qpre", "unparsed"), ("tclk", None),
                                      ("td", "unparsed")])
def test_point_without_its_measure_stops_the_bench(drop, how):
    words = "Q is not D's old level" if drop == "qpre" else "CLK or D did not switch"
    with pytest.raises(sb.BenchError, match=words):
        one_point(1.8, "rise", **{drop: how})


@pytest.mark.parametrize("drop", ["qend", "tq"])
def test_point_without_q_figures_is_not_captured(drop):
    """A point with no Q level at the end, or no Q crossing, counts as a failure to
    capture (an infinite D-to-Q), never as a fast one."""
    p = one_point(1.8, "rise", **{drop: "unparsed"})
    assert not p.captured and p.metric == math.inf


def power_values(pattern, vdd, cycle=None, value=None, drop=None):
    """A good run of one pattern: Q is the bit captured a cycle earlier; Q of `cycle`
    may be set to value, and the measure `drop` left out."""
    bits = power.bits_of(pattern)
    v = {f"q_{s}": -1e-15 for s in power.SUPPLIES}
    v["q_load"] = 1e-16
    v.update({f"qs{k}": bits[k - 1] * vdd for k in range(1, len(bits))})
    if cycle is not None:
        v[f"qs{cycle}"] = value
    return {k: x for k, x in v.items() if k != drop}


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("side", ["high", "low"])
@pytest.mark.parametrize("level", [0, 1])
def test_power_q_check_limit(corner, side, level):
    """Q within 10 % of VDD of the captured bit in every cycle: just past fails,
    naming the cycle."""
    vdd = VDD[corner]
    pattern = power.PATTERNS["alternating"]
    bits = power.bits_of(pattern)
    k = next(k for k in range(1, len(bits)) if bits[k - 1] == level)
    for margin, ok in ((-EPS, True), (+EPS, False)):
        q = level * vdd + (1 if side == "high" else -1) * (0.1 + margin) * vdd
        s = FakeSession(power_values(pattern, vdd, k, q))
        if ok:
            power.run(s, vdd, pattern, power.PERIOD, 0.01)
        else:
            with pytest.raises(sb.BenchError, match=rf"Q is not the captured bit in cycles \[{k}\]"):
                power.run(s, vdd, pattern, power.PERIOD, 0.01)


@pytest.mark.parametrize("drop", ["q_vdut", "q_vckr", "q_load", "qs7"])
def test_power_without_its_measure_fails_naming_it(drop):
    pattern = power.PATTERNS["pseudorandom"]
    s = FakeSession(power_values(pattern, 1.8, drop=drop))
    words = r"cycles \[7\]" if drop == "qs7" else f"power measures failed: \\['{drop}'\\]"
    with pytest.raises(sb.BenchError, match=words):
        power.run(s, 1.8, pattern, power.PERIOD, 0.01)


# ---------------------------------------------------------------- patterns

def test_patterns():
    assert set(power.PATTERNS) == {"alternating", "all ones", "all zeros", "pseudorandom"}
    assert all(len(p) == 16 and set(p) <= {"0", "1"} for p in power.PATTERNS.values())
    pr = power.PATTERNS["pseudorandom"]
    pairs = [pr[i] + pr[(i + 1) % 16] for i in range(16)]
    assert all(pairs.count(t) == 4 for t in ("00", "01", "10", "11"))
    bits = power.bits_of(pr)
    t0, t1 = power.window(power.PERIOD)
    assert t1 - t0 == 16 * power.PERIOD
    # the window starts and ends in the same state: the same bit history
    first = int((t0 - power.PERIOD / 8) / power.PERIOD)
    assert bits[first - 2:first] == bits[first + 14:first + 16]


# ---------------------------------------------------------------- gates against the kit's Liberty

def synthetic(corner):
    """A result with the kit's own figures as measurements (slews and load of our bench)."""
    res = {"cell": DFF, "corner": corner, "variant": "extracted",
           "bench": {"q_load_cell": "sky130_fd_sc_hd__inv_1", "q_load_ff": 2.0},
           "slews_ns": {"clk_rise": 0.025, "clk_fall": 0.014, "d_rise": 0.025, "d_fall": 0.014}}
    k = checks.kit_figures(res)
    res["setup"] = {e: {"stable_clk_q": k["clk_q"][e], "opt_offset": k["setup"][e]}
                    for e in ("rise", "fall")}
    zeros = {"energy_per_cycle_fJ": {"internal": k["clk_energy_fJ"]},
             "power_uW": {"internal": 10.0}}
    res["power"] = {"all zeros": zeros,
                    "pseudorandom": {"power_uW": {"internal": 15.0}},
                    "alternating": {"power_uW": {"internal": 19.0}}}
    return res, k


def verdicts(res):
    return {r["check"].split(": ", 1)[1]: r["ok"] for r in checks.kit_checks(res)}


def test_kit_figures_have_the_right_size():
    _, k = synthetic("tt")
    assert 0.25 < k["clk_q"]["rise"] < 0.35 and 0.25 < k["clk_q"]["fall"] < 0.35
    assert 0.0040 < k["load_pF"] < 0.0046
    assert 30 < k["clk_energy_fJ"] < 50


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_synthetic_kit_figures_pass(corner):
    res, _ = synthetic(corner)
    assert all(verdicts(res).values()), verdicts(res)


EPS = 1e-6


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("side", ["high", "low"])
def test_clk_q_gate(corner, edge, side):
    rel = checks.CLKQ_REL[corner]
    name = f"stable Clk-to-Q, Q {edge} (ns) vs the kit's cell_{edge}"
    for margin, ok in ((-EPS, True), (+EPS, False)):   # just inside, just past
        res, k = synthetic(corner)
        f = 1 + (rel + margin) if side == "high" else 1 - (rel + margin)
        res["setup"][edge]["stable_clk_q"] = k["clk_q"][edge] * f
        v = verdicts(res)
        assert v[name] is ok, (margin, v)
        other = "fall" if edge == "rise" else "rise"
        assert v[f"stable Clk-to-Q, Q {other} (ns) vs the kit's cell_{other}"]


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("side", ["high", "low"])
def test_energy_gate(corner, side):
    name = "all-zeros internal energy per cycle (fJ) vs the kit's CLK internal_power rise + fall"
    for margin, ok in ((-EPS, True), (+EPS, False)):
        res, k = synthetic(corner)
        f = checks.ENERGY_FACTOR * (1 + margin) if side == "high" \
            else (1 - margin) / checks.ENERGY_FACTOR
        res["power"]["all zeros"]["energy_per_cycle_fJ"]["internal"] = k["clk_energy_fJ"] * f
        assert verdicts(res)[name] is ok, margin


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_setup_order_gate(corner):
    name = "optimum setup, D fall > D rise (ns)"
    res, _ = synthetic(corner)
    rise = res["setup"]["rise"]["opt_offset"]
    for fall, ok in ((rise + EPS, True), (rise, False), (rise - 0.02, False)):
        res["setup"]["fall"]["opt_offset"] = fall
        assert verdicts(res)[name] is ok, fall


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("pattern", ["pseudorandom", "alternating"])
def test_power_sense_gate(corner, pattern):
    name = f"internal power (uW), {pattern} > all zeros"
    res, _ = synthetic(corner)
    for p, ok in ((10.0 + EPS, True), (10.0, False), (5.0, False)):
        res["power"][pattern]["power_uW"]["internal"] = p
        assert verdicts(res)[name] is ok, p


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_kit_setup_order_gate(corner):
    """The kit's own setup order, fed to the judging function: fall just above rise
    passes, equal or below fails."""
    name = "the kit's setup, fall > rise (ns)"
    res, k = synthetic(corner)
    rise = k["setup"]["rise"]
    for fall, ok in ((rise + EPS, True), (rise, False), (rise - EPS, False)):
        k["setup"]["fall"] = fall
        got = {r["check"].split(": ", 1)[1]: r["ok"] for r in checks.kit_rows(res, k)}
        assert got[name] is ok, fall


@pytest.mark.parametrize("where,value", [
    (("setup", "rise", "stable_clk_q"), None), (("setup", "fall", "opt_offset"), "0.1x"),
    (("power", "all zeros", "energy_per_cycle_fJ", "internal"), float("nan")),
    (("power", "alternating", "power_uW", "internal"), float("inf")),
], ids=["failed measure", "unparsed", "NaN", "infinite"])
def test_kit_gate_without_a_number_fails_naming_it(where, value):
    """A figure that is no number fails its row (never a pass), and says so."""
    res, _ = synthetic("tt")
    d = res
    for key in where[:-1]:
        d = d[key]
    d[where[-1]] = value
    bad = [r for r in checks.kit_checks(res) if not r["ok"]]
    assert len(bad) == 1 and "measured: no number" in bad[0]["why"], bad
    assert "FAIL (measured: no number" in report.checks_text(bad)


@pytest.mark.parametrize("where", [("setup", "rise", "stable_clk_q"), ("setup", "fall"),
                                   ("power", "alternating"), ("slews_ns", "clk_rise")])
def test_kit_gate_without_its_key_fails_naming_it(where):
    res, _ = synthetic("ss")
    d = res
    for key in where[:-1]:
        d = d[key]
    del d[where[-1]]
    with pytest.raises(checks.CheckError, match=where[-1]):
        checks.kit_checks(res)


def test_kit_gate_without_a_kit_figure_fails_naming_it():
    res, k = synthetic("tt")
    del k["clk_q"]["fall"]
    with pytest.raises(checks.CheckError, match="the kit's Liberty has no clk_q.fall"):
        checks.kit_rows(res, k)


def test_clk_q_gate_at_a_corner_without_a_limit_fails():
    """ff has no Clk-to-Q limit: its rows fail, naming that, rather than being skipped."""
    res, k = synthetic("tt")
    res["corner"] = "ff"
    rows = [r for r in checks.kit_rows(res, k) if "stable Clk-to-Q" in r["check"]]
    assert len(rows) == 2 and not any(r["ok"] for r in rows)
    assert all("no limit for corner ff" in r["why"] for r in rows)


def with_recheck(res):
    """A result with a passing re-check of its own corner."""
    r, got = rechecked(corner=res["corner"])
    res["recheck"] = recheck.rows(r, got)
    return res


@pytest.mark.parametrize("bad", ["tt", "ss"])
@pytest.mark.parametrize("what", ["kit", "recheck"])
def test_one_corner_fails_while_the_other_passes(bad, what):
    """Results at tt and ss: one figure of one corner just past its limit fails that
    corner's row alone, and the whole verdict."""
    results = [with_recheck(synthetic(c)[0]) for c in ("tt", "ss")]
    r = next(x for x in results if x["corner"] == bad)
    if what == "kit":
        k = synthetic(bad)[1]
        r["setup"]["rise"]["stable_clk_q"] = k["clk_q"]["rise"] * (1 + checks.CLKQ_REL[bad] + EPS)
    else:
        res, got = rechecked(corner=bad)
        got["fall_top"]["cq"] += recheck.tolerance(0.31) + EPS
        r["recheck"] = recheck.rows(res, got)
    rows = report.all_checks(results)
    assert report.verdict([x for x in rows if x["check"].startswith("tt" if bad == "ss" else "ss")])
    failed = [x["check"] for x in rows if not x["ok"]]
    assert len(failed) == 1 and failed[0].startswith(f"{bad}: "), failed
    assert not report.verdict(rows)


def test_a_result_without_its_recheck_fails():
    """An extracted result whose re-check rows are absent or empty is not a pass; the
    bare kit netlist, which is not re-checked, adds no row."""
    results = [with_recheck(synthetic(c)[0]) for c in ("tt", "ss")]
    results[1]["recheck"] = []
    del results[0]["recheck"]
    bare = dict(synthetic("tt")[0], variant="bare", recheck=[])
    rows = report.all_checks(results + [bare])
    failed = [r for r in rows if not r["ok"]]
    assert [r["check"] for r in failed] == [
        "tt extracted: the independent re-simulation", "ss extracted: the independent re-simulation"]
    assert all(r["why"] == "the result holds no re-check row" for r in failed)
    assert "| - | - | - | FAIL (the result holds no re-check row) |" in report.checks_text(failed)
    assert not report.verdict([]) and "no check ran" in report.checks_text([])


@pytest.mark.parametrize("slower", ["rise", "fall"])
def test_flipflop_delay_is_the_worse_minimum(slower):
    """The delay that feeds PDP and the PDP goal: the larger of the two minimum D-to-Q,
    whichever edge it is on."""
    from harness.run import flipflop_delay
    setup = {"rise": {"min_metric": 0.30}, "fall": {"min_metric": 0.30}}
    setup[slower]["min_metric"] = 0.34
    assert flipflop_delay(setup) == 0.34


def test_report_comparison():
    """A committed figure may differ from a fresh one by 1 % or two units of its
    last printed digit, whichever is larger; counts and words not at all."""
    a = "| tt | rise | 311.4 | 0.41 | 142 |\n"
    assert report.differences(a, a) == []
    assert report.differences(a, a.replace("311.4", "314.4")) == []       # 0.96 %
    assert report.differences(a, a.replace("311.4", "314.6")) != []       # 1.03 %
    assert report.differences(a, a.replace("311.4", "308.4")) == []       # -0.97 %
    assert report.differences(a, a.replace("311.4", "308.2")) != []       # -1.04 %
    assert report.differences(a, a.replace("0.41", "0.43")) == []         # 2 units
    assert report.differences(a, a.replace("0.41", "0.44")) != []         # 3 units, 7 %
    assert report.differences(a, a.replace("0.41", "0.38")) != []
    assert report.differences(a, a.replace("142", "143")) != []           # counts exact
    assert report.differences(a, a.replace("rise", "fall")) != []
    # a committed report that is empty or cut short never agrees
    b = a + "| ss | fall | 402.0 | 0.50 | 150 |\n"
    assert report.differences("", b) != [] and report.differences(b[:len(a)], b) != []
    assert report.differences(b, b[:-12]) != []


# ---------------------------------------------------------------- the independent re-check's gates

def rechecked(ref_dq=0.41, ref_cq=0.31, corner="tt"):
    """A result and re-simulated figures equal to it (neighbours slower)."""
    vdd = 1.8 if corner == "tt" else 1.6
    res = {"corner": corner, "vdd": vdd,
           "setup": {e: {"min_metric": ref_dq, "stable_clk_q": ref_cq} for e in ("rise", "fall")}}
    got = {}
    for e in ("rise", "fall"):
        q = vdd if e == "rise" else 0.0
        got.update({f"{e}_opt": {"dq": ref_dq, "qend": q},
                    f"{e}_left": {"dq": ref_dq + 0.05, "qend": q},
                    f"{e}_right": {"dq": ref_dq + 0.02, "qend": q},
                    f"{e}_top": {"cq": ref_cq, "qend": q}})
    return res, got


def recheck_row(res, got, start, edge):
    rows = [r for r in recheck.rows(res, got)
            if r["check"].startswith(f"{res['corner']}: {start}") and f" {edge}," in r["check"]]
    assert len(rows) == 1
    return rows[0]


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("figure", ["D-to-Q at the optimum", "stable Clk-to-Q"])
@pytest.mark.parametrize("size", ["relative", "absolute"])
@pytest.mark.parametrize("side", ["high", "low"])
def test_recheck_figure_gate(edge, figure, size, side):
    # 0.41 ns: the 1 % tolerance (4.1 ps) rules; 0.1 ns: the 2 ps one does
    ref = 0.41 if size == "relative" else 0.10
    tol = recheck.tolerance(ref)
    assert tol == pytest.approx(0.0041 if size == "relative" else 0.002)
    point, measure = ("opt", "dq") if figure.startswith("D-to-Q") else ("top", "cq")
    for margin, ok in ((-EPS, True), (+EPS, False)):
        res, got = rechecked(ref, ref)
        got[f"{edge}_{point}"][measure] = ref + (1 if side == "high" else -1) * (tol + margin)
        assert recheck_row(res, got, figure, edge)["ok"] is ok, margin


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("which", ["left", "right"])
def test_recheck_neighbour_gate(corner, edge, which):
    """Either neighbour just faster than the minimum less its tolerance fails (the
    smaller of the two is compared: it fails whichever side is the faster one)."""
    for margin, ok in ((-EPS, True), (+EPS, False)):
        res, got = rechecked(corner=corner)
        got[f"{edge}_{which}"]["dq"] = 0.41 - recheck.tolerance(0.41) - margin
        assert recheck_row(res, got, "fastest neighbour", edge)["ok"] is ok, margin


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("which", ["left", "right"])
@pytest.mark.parametrize("side", ["high", "low"])
def test_recheck_neighbour_capture_limit(corner, edge, which, side):
    """A fast neighbour whose Q ends just inside 10 % of VDD of its new rail captured
    (and so fails the gate); just past, it did not capture and is not faster."""
    for margin, counted in ((-EPS, True), (+EPS, False)):
        res, got = rechecked(corner=corner)
        vdd, new = res["vdd"], res["vdd"] if edge == "rise" else 0.0
        got[f"{edge}_{which}"]["dq"] = 0.1
        got[f"{edge}_{which}"]["qend"] = new + (1 if side == "high" else -1) * (0.1 + margin) * vdd
        assert recheck_row(res, got, "fastest neighbour", edge)["ok"] is not counted, margin


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_recheck_neighbour_that_did_not_capture_is_not_faster(edge):
    res, got = rechecked()
    old = 0.0 if edge == "rise" else 1.8
    got[f"{edge}_left"] = {"dq": None, "qend": old}      # Q stayed at its old level
    assert recheck_row(res, got, "fastest neighbour", edge)["ok"]
    got[f"{edge}_right"]["dq"] = 0.1                       # nor one whose Q only glitched
    got[f"{edge}_right"]["qend"] = old
    row = recheck_row(res, got, "fastest neighbour", edge)
    assert not row["ok"] and row["why"] == "measured: neither neighbour captured D: nothing to compare"


def _drop(got, run, m, how):
    """Deliberate test bug: the re-simulation's figure m of run made absent (the run,
    or the measure), failed (None) or unparsable (a word)."""
    if how == "run":
        del got[run]
    elif how == "measure":
        del got[run][m]
    else:
        got[run][m] = None if how == "failed" else "nan0"


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("how", ["run", "measure", "failed", "unparsed"])
def test_recheck_both_neighbours_missing_fails_naming_them(edge, how):
    """With both neighbours' figures absent nothing shows the optimum is a minimum:
    the gate fails and names both (it used to pass)."""
    res, got = rechecked()
    for side in ("left", "right"):
        _drop(got, f"{edge}_{side}", "dq" if how != "run" else None, how)
    row = recheck_row(res, got, "fastest neighbour", edge)
    assert not row["ok"] and row["measured"] is None
    m = "qend" if how == "run" else "dq"
    for side in ("left", "right"):
        assert f"the re-simulation gave no {m} for {edge}_{side}" in row["why"], row["why"]


@pytest.mark.parametrize("which", ["left", "right"])
@pytest.mark.parametrize("m", ["dq", "qend"])
def test_recheck_one_neighbour_missing_fails_naming_it(which, m):
    """One neighbour's D-to-Q or Q level absent fails too: the other alone is not enough."""
    res, got = rechecked()
    _drop(got, f"fall_{which}", m, "measure")
    row = recheck_row(res, got, "fastest neighbour", "fall")
    assert not row["ok"] and row["why"] == f"measured: the re-simulation gave no {m} for fall_{which}"
    assert recheck_row(res, got, "fastest neighbour", "rise")["ok"]


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("figure,run,m", [("D-to-Q at the optimum", "opt", "dq"),
                                          ("stable Clk-to-Q", "top", "cq")])
@pytest.mark.parametrize("how", ["run", "measure", "failed", "unparsed"])
def test_recheck_figure_missing_fails_naming_it(edge, figure, run, m, how):
    res, got = rechecked()
    _drop(got, f"{edge}_{run}", m, how)
    row = recheck_row(res, got, figure, edge)
    assert not row["ok"] and f"the re-simulation gave no {m} for {edge}_{run}" in row["why"]
    other = "fall" if edge == "rise" else "rise"
    assert recheck_row(res, got, figure, other)["ok"]


def test_recheck_of_a_result_without_its_figure_names_it():
    res, got = rechecked(corner="ss")
    del res["setup"]["fall"]["stable_clk_q"]
    with pytest.raises(checks.CheckError, match="the ss result has no setup.fall.stable_clk_q"):
        recheck.rows(res, got)


def recheck_log(dq=4.1e-10, cq=3.1e-10):
    """The re-simulation's log as ngspice prints it: a block per run, measures as
    `name = value`."""
    L = []
    for e in ("rise", "fall"):
        q = 1.8 if e == "rise" else 0.0
        for t, d in (("opt", dq), ("left", dq + 5e-11), ("right", dq + 2e-11), ("top", 6e-10)):
            L += [f"@@RUN {e}_{t}", f"dq                  =  {d:.6e} targ=  2.3e-09 trig=  1.9e-09",
                  f"cq                  =  {cq:.6e} targ=  2.3e-09 trig=  2.0e-09",
                  f"qend                =  {q:.6e}"]
    return "\n".join(L) + "\n"


def test_recheck_reads_its_log():
    got = recheck.figures(recheck_log(), "recheck.log")
    assert got["fall_opt"]["dq"] == pytest.approx(0.41) and got["rise_top"]["cq"] == pytest.approx(0.31)
    assert got["rise_left"]["qend"] == pytest.approx(1.8)
    res, _ = rechecked()
    assert report.verdict(recheck.rows(res, got))


@pytest.mark.parametrize("cut,words", [
    ("@@RUN fall_top", "re-check of fall: no fall_top.cq"),
    ("@@RUN rise_left", "re-check of rise: no rise_top.cq"),
    ("", "re-check of rise: no rise_opt.dq, rise_top.cq"),
], ids=["cut before the last run", "cut after the first", "empty"])
def test_recheck_log_cut_short_fails_naming_it(cut, words):
    """Deliberate test bug: the re-simulation's log cut short before a run: the bench
    fails naming the figures it lacks."""
    log = recheck_log()
    log = log[:log.index(cut)] if cut else ""
    with pytest.raises(sb.BenchError, match=re.escape(words) + r" \(see recheck.log\)"):
        recheck.figures(log, "recheck.log")


def test_recheck_log_with_a_garbled_measure_fails_naming_it():
    """Deliberate test bug: the Clk-to-Q of run rise_top garbled in the log."""
    log = recheck_log()
    i = log.index("@@RUN rise_top")
    log = log[:i] + log[i:].replace("cq                  =  3.100000e-10", "cq                  =  x3.1", 1)
    with pytest.raises(sb.BenchError) as e:
        recheck.figures(log, "recheck.log")
    assert "rise_top" in str(e.value) and "cq" in str(e.value), e.value


# ---------------------------------------------------------------- bad input

def cli(args, build, **env):
    e = dict(os.environ, EC_BUILD=str(build), **env)
    return subprocess.run([sys.executable, "-m", "harness.run", *map(str, args)], cwd=REPO,
                          env=e, capture_output=True, text=True)


def no_results(build):
    return [p for p in build.rglob("*") if p.suffix in (".json", ".png", ".tmp")]


@pytest.mark.parametrize("args,code,words", [
    ([DFF, "--corners", "tt,xx"], 2, ["harness: unknown corner xx"]),
    (["sky130_fd_sc_hd__nosuch_1"], 2, ["harness: unknown cell sky130_fd_sc_hd__nosuch_1"]),
    (["ec_nosuch_1"], 2, ["harness: unknown cell ec_nosuch_1"]),
    (["nand_no_ff_pins", "--netlist", CASES / "harness_no_flipflop_pins.spice",
      "--corners", "tt"], 2, ["harness_no_flipflop_pins.spice", "has no pin CLK, D, Q"]),
    (["nand_no_ff_pins", "--netlist", CASES / "harness_no_flipflop_pins.spice",
      "--pins", "A,B", "--corners", "tt"], 2, ["--pins wants three names"]),
], ids=["unknown corner", "unknown kit cell", "unknown cell", "no such pins", "bad --pins"])
def test_bad_input_one_line_no_result(tmp_path, args, code, words):
    r = cli(args, tmp_path / "build")
    one_clear_line(r, code, *words)
    assert not no_results(tmp_path / "build")


def test_not_a_flipflop_stops_without_a_result(tmp_path):
    r = cli(["buffer_with_ff_pins", "--netlist", CASES / "harness_buffer.spice",
             "--corners", "tt"], tmp_path / "build")
    one_clear_line(r, 2, "rising-edge D flip-flop")
    assert not no_results(tmp_path / "build")


@pytest.mark.parametrize("failing", ["tt", "ss"])
def test_one_corner_failing_fails_the_run(monkeypatch, failing):
    """tt and ss, one corner's bench failing while the other passes: the run fails
    naming that corner and writes no result. (Each run is replaced by its made-up
    outcome.)"""
    from harness import bench, run

    def run_one(cell, variant, make_netlist, corner, spec, counts):
        if corner == failing:
            raise run.HarnessError(f"{cell} {corner} setup rise: no stable point in the sweep")
        return {"cell": cell, "variant": variant, "corner": corner}
    monkeypatch.setattr(run, "run_one", run_one)
    with pytest.raises(run.HarnessError, match=f"nand_no_ff_pins {failing} setup rise"):
        run.run_cell("nand_no_ff_pins", ["tt", "ss"], bench.Spec(),
                     netlist=CASES / "harness_no_flipflop_pins.spice")
    assert not list(run.out_dir("nand_no_ff_pins").glob("*.json"))


@pytest.mark.parametrize("env", [{"PDK_ROOT": "/nonexistent"}, {"PDK": "nokit"}],
                         ids=["missing kit", "unknown kit"])
def test_nokit(tmp_path, env):
    r = cli([DFF, "--corners", "tt"], tmp_path / "build", **env)
    one_clear_line(r, 3, "nokit")
    assert not no_results(tmp_path / "build")


# ---------------------------------------------------------------- dfxtp_1, tt and ss

@background.fixture()
def dfxtp(folder):
    """The harness on the kit's dfxtp_1: its Magic extraction and its bare
    netlist, at tt and ss (four sessions, two at a time), in the background from the
    session's start (it reads no sign-off; tests/background.py)."""
    build = folder / "build"
    r = cli([DFF, "--corners", "tt,ss"], build)
    print(r.stdout[-6000:])
    out = build / "harness" / DFF
    results = {(p.stem.split("_")[-2], p.stem.split("_")[-1]): json.loads(p.read_text())
               for p in out.glob("*.json")}
    return r, results, out


def test_harness_runs_and_writes_its_views(dfxtp):
    r, results, out = dfxtp
    assert r.returncode == 0, r.stdout[-3000:] + r.stderr
    assert set(results) == {(v, c) for v in ("extracted", "bare") for c in ("tt", "ss")}
    for (v, c), res in results.items():
        assert (out / f"{DFF}_{v}_{c}.png").stat().st_size > 10000
        assert res["transients"] == sum(s["transients"] for k in ("setup", "hold")
                                        for s in res[k].values()) + 2 + len(power.PATTERNS)
        for kind in ("setup", "hold"):
            for s in res[kind].values():
                assert {p["region"] for p in s["points"]} == {"failure", "metastable", "stable"}


def test_extracted_agrees_with_the_kit_liberty(dfxtp):
    _, results, _ = dfxtp
    for corner in ("tt", "ss"):
        rows = checks.kit_checks(results[("extracted", corner)])
        names = {r["check"].split(": ", 1)[1] for r in rows}
        assert len(names) == 7, names          # Clk-to-Q x2, setup order x2, energy, sense x2
        assert all(r["ok"] for r in rows), report.checks_text(rows)


def test_extracted_agrees_with_its_independent_resimulation(dfxtp):
    _, results, _ = dfxtp
    for corner in ("tt", "ss"):
        rows = results[("extracted", corner)]["recheck"]
        assert len(rows) == 6                  # D-to-Q, neighbours, Clk-to-Q, for each edge
        assert all(r["ok"] for r in rows), report.checks_text(rows)
    assert results[("bare", "tt")]["recheck"] == []


def test_resimulation_catches_a_halved_delay_and_a_maximum(dfxtp, tmp_path):
    """Deliberate test bug: planted faults in copies of a result: the minimum D-to-Q
    halved; the slowest captured point of the sweep reported as the minimum; the
    stable Clk-to-Q doubled."""
    _, results, _ = dfxtp
    good = results[("extracted", "tt")]
    halved = json.loads(json.dumps(good))
    halved["setup"]["rise"]["min_metric"] /= 2
    doubled = json.loads(json.dumps(good))
    doubled["setup"]["fall"]["stable_clk_q"] *= 2
    slowest = json.loads(json.dumps(good))
    s = slowest["setup"]["rise"]
    worst = max((p for p in s["points"] if p["captured"]), key=lambda p: p["metric"])
    s["opt_x"], s["min_metric"] = worst["x"], worst["metric"]
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(max_workers=2) as ex:
        got_good, got_slowest = ex.map(lambda a: recheck.simulate(*a),
                                       [(good, tmp_path / "good"), (slowest, tmp_path / "slow")])
    bad = lambda res, got: [r["check"] for r in recheck.rows(res, got) if not r["ok"]]
    assert not bad(good, got_good)
    assert bad(halved, got_good) == ["tt: D-to-Q at the optimum, D rise, re-simulated (ns)"]
    assert bad(doubled, got_good) == ["tt: stable Clk-to-Q, Q fall, re-simulated (ns)"]
    assert "tt: fastest neighbour of the optimum, D rise, re-simulated, is not faster (ns)" \
        in bad(slowest, got_slowest)


def test_bare_netlist_is_faster_than_its_extraction(dfxtp):
    """The kit's SPICE has no wiring parasitics: about 100 ps faster at tt."""
    _, results, _ = dfxtp
    for e in ("rise", "fall"):
        bare = results[("bare", "tt")]["setup"][e]["stable_clk_q"]
        ext = results[("extracted", "tt")]["setup"][e]["stable_clk_q"]
        assert 0.05 < ext - bare < 0.2, (e, bare, ext)


def test_committed_report_matches_a_fresh_run(dfxtp):
    _, results, _ = dfxtp
    committed = report.report_path(DFF).read_text()
    fresh = report.text(DFF, list(results.values()))
    assert not report.differences(committed, fresh), report.differences(committed, fresh)


# ---------------------------------------------------------------- ec_dff_c2mos_1 beside dfxtp_1

C2MOS = "ec_dff_c2mos_1"


@background.fixture(needs=[(C2MOS, "extract")])
def c2mos_runs(folder):
    """The harness on ec_dff_c2mos_1's signed-off extraction at tt and ss (into the
    build folder, where `make reports` puts it).
    In the background as soon as the extraction exists (tests/background.py)."""
    from harness import bench, run
    return {r["corner"]: r for r in run.run_cell(C2MOS, ["tt", "ss"], bench.Spec())}


@pytest.fixture(scope="module")
def c2mos(c2mos_runs):
    """c2mos_runs, the cell signed off."""
    import conftest
    conftest.signoff_of(C2MOS)
    return c2mos_runs


def test_c2mos_agrees_with_its_independent_resimulation(c2mos):
    for corner in ("tt", "ss"):
        rows = c2mos[corner]["recheck"]
        assert len(rows) == 6 and all(r["ok"] for r in rows), report.checks_text(rows)


PPC = "ec_dff_ppc603_1"


@background.fixture(needs=[(PPC, "extract")])
def ppc603_runs(folder):
    """The harness on ec_dff_ppc603_1's signed-off extraction at tt and ss.
    In the background as soon as the extraction exists (tests/background.py)."""
    from harness import bench, run
    return {r["corner"]: r for r in run.run_cell(PPC, ["tt", "ss"], bench.Spec())}


@pytest.fixture(scope="module")
def ppc603(ppc603_runs):
    """ppc603_runs, the cell signed off."""
    import conftest
    conftest.signoff_of(PPC)
    return ppc603_runs


def test_ppc603_agrees_with_its_independent_resimulation(ppc603):
    for corner in ("tt", "ss"):
        rows = ppc603[corner]["recheck"]
        assert len(rows) == 6 and all(r["ok"] for r in rows), report.checks_text(rows)


def test_committed_comparison_matches_a_fresh_run(c2mos, ppc603, dfxtp):
    from harness import compare
    _, results, _ = dfxtp
    both = {(DFF, c): results[("extracted", c)] for c in ("tt", "ss")}
    both.update({(C2MOS, c): c2mos[c] for c in ("tt", "ss")})
    both.update({(PPC, c): ppc603[c] for c in ("tt", "ss")})
    committed = compare.PATH.read_text()
    fresh = compare.text(both)
    assert not report.differences(committed, fresh), report.differences(committed, fresh)
    # the report names its plots, and the harness made them
    for (cell, corner), res in both.items():
        assert report.build_path(res, ".png") in committed


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_pdp_goal_limit(corner):
    """PDP at most 0.8 x dfxtp_1's: just inside met, just past not (ratio, one-sided)."""
    from harness import compare
    (figure, pattern, limit), = compare.GOALS
    ref = 7.744
    for margin, met in ((-EPS, True), (+EPS, False)):
        g = compare.goal_gate(C2MOS, corner, figure, pattern, limit, ref * (limit + margin), ref)
        assert g["met"] is met, margin
        assert g["figure"] == f"{C2MOS} PDP pseudorandom at {corner}"


def test_comparison_needs_its_results(tmp_path):
    """With no harness result, a clear error naming the command to run, exit 2."""
    r = subprocess.run([sys.executable, "-m", "harness.compare"], cwd=REPO,
                       env=dict(os.environ, EC_BUILD=str(tmp_path / "build")),
                       capture_output=True, text=True)
    assert r.returncode == 2 and "Traceback" not in r.stderr, r.stderr
    assert "make harness CELL=" in r.stderr


def compare_cli(build):
    return subprocess.run([sys.executable, "-m", "harness.compare"], cwd=REPO,
                          env=dict(os.environ, EC_BUILD=str(build)), capture_output=True, text=True)


@pytest.mark.parametrize("text,words", [
    ("", ":1: not JSON"), ('{"power": {"pseudorandom": {"pdp_f', ":1: not JSON"),
    ('{"delay_ns": 0.3}', "has no power"),
    ('{"power": {"pseudorandom": {}}}', "has no power.pseudorandom.pdp_fJ"),
], ids=["empty", "truncated", "no power", "no PDP"])
def test_comparison_refuses_a_garbled_result(tmp_path, text, words):
    """Deliberate test bug: the first result the comparison reads, empty, cut short, or
    without the PDP the goal reads: one line naming the file, exit 2, no report."""
    from harness import compare
    build = tmp_path / "build"
    first = compare.flipflops()[0]
    path = build / "harness" / first / f"{first}_extracted_tt.json"   # run.result_path's
    path.parent.mkdir(parents=True)
    path.write_text(text)
    one_clear_line(compare_cli(build), 2, f"compare: {path}", words)


@pytest.mark.parametrize("failing", ["tt", "ss"])
def test_pdp_goal_one_corner_fails_while_the_other_passes(failing):
    from harness import compare
    (figure, pattern, limit), = compare.GOALS
    ref = 7.744
    pdp = lambda f: {"power": {pattern: {"pdp_fJ": f}}}
    results = {(compare.REFERENCE, c): pdp(ref) for c in compare.CORNERS}
    for c in compare.CORNERS:
        results[(C2MOS, c)] = pdp(ref * (limit + (EPS if c == failing else -EPS)))
    rows = compare.goals(results)
    assert [r["figure"] for r in rows if not r["met"]] == [f"{C2MOS} PDP pseudorandom at {failing}"]
    assert len(rows) == 2


def test_area_goal_limit():
    """Area at most 0.75 x dfxtp_1: just inside met, just past not."""
    from harness import compare
    ref = 20.0192
    for margin, met in ((-EPS, True), (+EPS, False)):
        g = compare.area_goal(PPC, 0.75, ref * (0.75 + margin), ref)
        assert g["met"] is met and g["figure"] == f"{PPC} area", margin


def _ranked(fast, slow):
    """Results of the two ranked cells: (delay ns, PDP fJ) each, at both corners."""
    r = lambda d, p: {"delay_ns": d, "power": {"pseudorandom": {"pdp_fJ": p}}}
    return {(c, k): r(*v) for k in ("tt", "ss") for c, v in ((PPC, fast), (C2MOS, slow))}


@pytest.mark.parametrize("fast,slow,agrees", [
    ((0.356, 3.67), (0.483, 5.98), True),
    ((0.483, 3.67), (0.356, 5.98), False),     # delays in the other order
    ((0.356, 5.98), (0.483, 3.67), False),     # PDPs in the other order
    ((0.483, 5.98), (0.356, 3.67), False),     # both
], ids=["as the paper", "slower", "higher PDP", "both reversed"])
def test_ranking_against_the_paper(fast, slow, agrees):
    from harness import compare
    rows = compare.ranking(_ranked(fast, slow))
    assert [(r["corner"], r["agrees"]) for r in rows] == [("tt", agrees), ("ss", agrees)]


@pytest.mark.parametrize("ours,ref", [(None, 7.7), (5.0, None), (float("nan"), 7.7), (5.0, 0.0)],
                         ids=["ours absent", "dfxtp_1 absent", "NaN", "dfxtp_1 zero"])
def test_pdp_goal_without_a_number_is_not_met(ours, ref):
    from harness import compare
    g = compare.goal_gate(C2MOS, "tt", "PDP", "pseudorandom", 0.8, ours, ref)
    assert g["met"] is False


@pytest.mark.parametrize("opt,edge,setup,hold", [
    (0.060, 0.054, 0.060, 0.054),     # the optimum in the stable region: setup is the optimum
    (0.200, 0.215, 0.215, 0.215),     # the optimum pushed out past 10 %: the edge
    (0.100, None, 0.100, 0.100),      # no unstable point in the sweep: the optimum
], ids=["optimum stable", "optimum pushed out", "no edge"])
def test_liberty_rules(opt, edge, setup, hold):
    """Liberty setup = the later of the optimum and the 10 % edge; Liberty hold = the
    10 % edge of the hold sweep (its minimum of hold + Clk-to-Q is not used)."""
    from harness.sweep import liberty_hold, liberty_setup
    s = {"opt_offset": opt, "stable_boundary": edge}
    assert liberty_setup(s) == setup and liberty_hold(s) == hold


# ---------------------------------------------------------------- one transient's answer

SENT = ["meas tran tq when v(q)=0.9 rise=1", "meas tran qend find v(q) at=5n", "let x = 1"]


@pytest.mark.parametrize("answer, words", [
    ([], "printed no results"),                                        # no @@RUN block
    (["@@RUN p", "qend = 1.79"], "no tq measure"),                     # a line lost
    (["@@RUN p", "tq = 1.2e-10"], "no qend measure"),
    (["@@RUN p", "tq = 1.2e-1O", "qend = 1.79"], "measure tq = '1.2e-1O' is not a number"),
])
def test_session_answer_missing_or_garbled_fails_naming_it(answer, words):
    from harness.session import read_run
    from signoff.spicebench import BenchError
    with pytest.raises(BenchError, match=re.escape(words)):
        read_run(answer, SENT, "bench.log")


def test_session_answer_failed_measure_reads_as_none():
    """ngspice's own 'failed!' line is the only way a measure reads as None (Q did not
    cross): the search takes that for 'did not capture'."""
    from harness.session import read_run
    got = read_run(["@@RUN p", " meas tran tq when v(q)=0.9 rise=1 failed!", "qend = 0.01"],
                   SENT, "bench.log")
    assert got == {"tq": None, "qend": pytest.approx(0.01)}
