"""The flip-flop harness: its setup finder on analytic curves, its gates just
inside and just past their limits, bad input, and the kit's dfxtp_1 measured
on its own extraction at tt and ss against the kit's Liberty."""
import json
import math
import os
import subprocess
import sys

import pytest

from common.paths import REPO
from harness import checks, power, recheck, report
from harness.sweep import Counts, Point, SweepError, find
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


@pytest.mark.parametrize("side", ["high", "low"])
def test_energy_gate(side):
    name = "all-zeros internal energy per cycle (fJ) vs the kit's CLK internal_power rise + fall"
    for margin, ok in ((-EPS, True), (+EPS, False)):
        res, k = synthetic("tt")
        f = checks.ENERGY_FACTOR * (1 + margin) if side == "high" \
            else (1 - margin) / checks.ENERGY_FACTOR
        res["power"]["all zeros"]["energy_per_cycle_fJ"]["internal"] = k["clk_energy_fJ"] * f
        assert verdicts(res)[name] is ok, margin


def test_setup_order_gate():
    name = "optimum setup, D fall > D rise (ns)"
    res, _ = synthetic("tt")
    rise = res["setup"]["rise"]["opt_offset"]
    for fall, ok in ((rise + EPS, True), (rise, False), (rise - 0.02, False)):
        res["setup"]["fall"]["opt_offset"] = fall
        assert verdicts(res)[name] is ok, fall


@pytest.mark.parametrize("pattern", ["pseudorandom", "alternating"])
def test_power_sense_gate(pattern):
    name = f"internal power (uW), {pattern} > all zeros"
    res, _ = synthetic("tt")
    for p, ok in ((10.0 + EPS, True), (10.0, False), (5.0, False)):
        res["power"][pattern]["power_uW"]["internal"] = p
        assert verdicts(res)[name] is ok, p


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


# ---------------------------------------------------------------- the independent re-check's gates

def rechecked(ref_dq=0.41, ref_cq=0.31):
    """A result and re-simulated figures equal to it (neighbours slower)."""
    res = {"corner": "tt", "vdd": 1.8,
           "setup": {e: {"min_metric": ref_dq, "stable_clk_q": ref_cq} for e in ("rise", "fall")}}
    got = {}
    for e in ("rise", "fall"):
        q = 1.8 if e == "rise" else 0.0
        got.update({f"{e}_opt": {"dq": ref_dq, "qend": q},
                    f"{e}_left": {"dq": ref_dq + 0.05, "qend": q},
                    f"{e}_right": {"dq": ref_dq + 0.02, "qend": q},
                    f"{e}_top": {"cq": ref_cq, "qend": q}})
    return res, got


def recheck_row(res, got, start, edge):
    rows = [r for r in recheck.rows(res, got)
            if r["check"].startswith(f"tt: {start}") and f" {edge}," in r["check"]]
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


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("which", ["left", "right"])
def test_recheck_neighbour_gate(edge, which):
    for margin, ok in ((-EPS, True), (+EPS, False)):
        res, got = rechecked()
        got[f"{edge}_{which}"]["dq"] = 0.41 - recheck.tolerance(0.41) - margin
        assert recheck_row(res, got, "fastest neighbour", edge)["ok"] is ok, margin
    res, got = rechecked()
    got[f"{edge}_left"]["dq"] = None     # a neighbour that fails to capture is not faster
    assert recheck_row(res, got, "fastest neighbour", edge)["ok"]
    res, got = rechecked()               # nor one whose Q only glitched across 50 %
    got[f"{edge}_{which}"]["dq"] = 0.1
    got[f"{edge}_{which}"]["qend"] = 1.8 - got[f"{edge}_{which}"]["qend"]
    assert recheck_row(res, got, "fastest neighbour", edge)["ok"]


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


@pytest.mark.parametrize("env", [{"PDK_ROOT": "/nonexistent"}, {"PDK": "nokit"}],
                         ids=["missing kit", "unknown kit"])
def test_nokit(tmp_path, env):
    r = cli([DFF, "--corners", "tt"], tmp_path / "build", **env)
    one_clear_line(r, 3, "nokit")
    assert not no_results(tmp_path / "build")


# ---------------------------------------------------------------- dfxtp_1, tt and ss

@pytest.fixture(scope="module")
def dfxtp(tmp_path_factory):
    """The harness on the kit's dfxtp_1: its Magic extraction and its bare
    netlist, at tt and ss (four sessions, two at a time)."""
    build = tmp_path_factory.mktemp("harness") / "build"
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
    """Planted faults in a result: the minimum D-to-Q halved; the slowest captured
    point of the sweep reported as the minimum; the stable Clk-to-Q doubled."""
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


@pytest.fixture(scope="module")
def c2mos():
    """The harness on ec_dff_c2mos_1's signed-off extraction at tt and ss (into the
    build folder, where `make reports` puts it)."""
    import conftest
    from harness import bench, run
    conftest.signoff_of(C2MOS)
    return {r["corner"]: r for r in run.run_cell(C2MOS, ["tt", "ss"], bench.Spec())}


def test_c2mos_agrees_with_its_independent_resimulation(c2mos):
    for corner in ("tt", "ss"):
        rows = c2mos[corner]["recheck"]
        assert len(rows) == 6 and all(r["ok"] for r in rows), report.checks_text(rows)


def test_committed_comparison_matches_a_fresh_run(c2mos, dfxtp):
    from harness import compare
    _, results, _ = dfxtp
    both = {(DFF, c): results[("extracted", c)] for c in ("tt", "ss")}
    both.update({(C2MOS, c): c2mos[c] for c in ("tt", "ss")})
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
