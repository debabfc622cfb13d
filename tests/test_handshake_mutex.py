"""The handshake harness (harness/handshake.py) on the arbiter ec_mutex_1: its plan
(request and release sweeps, the 4-phase handshake cycle), its gates on made-up
figures just inside and just past each limit (the race window, the grants'
overlap, one grant at the end of a race), the worst figures the report states on
unequal inputs in both orders, and the real cell's extraction at tt and ss: an
independent transient of the settled ends, a netlist with its grant ports swapped
that must fail the bench, and the committed report's section against a fresh run."""
import json
import re
import subprocess
from types import SimpleNamespace

import numpy as np
import pytest

import background

from common import description, kit
from common.paths import REPO
from harness import handshake as hs
from harness import hs_bench as hb
from harness import hs_report, netlists, power, report
from harness.session import Session
from signoff import spicebench as sb
from conftest import one_clear_line
from test_handshake import cli  # the handshake harness's command line

CELL = "ec_mutex_1"
CORNERS = ("tt", "ss")
EPS = 1e-6
REQ, REL = hs.ARBITER.sweeps
VDD = 1.8


def desc():
    return description.of_cell(CELL)


def spec_of(d):
    return hb.Spec(tuple(d.inputs), tuple(d.outputs))


# ---------------------------------------------------------------- the plan

def test_the_arbiter_has_its_plan():
    d = desc()
    assert hs.plan_of(d) is hs.ARBITER
    assert hs.start_of(d, REQ) == (0, 0)
    assert hs.start_of(d, REL) == (1, 0)        # G1 held, R2 waiting


@pytest.mark.parametrize("pattern,first", [("all ones", (1, 0)), ("all zeros", (0, 1))])
def test_a_cycle_is_a_full_handshake_of_both(pattern, first):
    """Samples: the first request's grant, then the hand-over's, then none; in every cycle."""
    d = desc()
    bits = power.bits_of(power.PATTERNS[pattern])
    start, moves, pts = hs.pattern_waves(spec_of(d), hs.ARBITER, bits, hs.ARBITER.period)
    assert start == (0, 0)
    want = hs.expected_outputs(d, start, moves, len(bits), hs.ARBITER.period, hs.ARBITER.samples)
    assert want == [first, first[::-1], (0, 0)] * len(bits)
    for p in ("R1", "R2"):    # each request rises and falls once per cycle
        assert len(pts[p]) == 1 + 4 * len(bits)


def test_alternating_changes_the_winner_every_cycle():
    d = desc()
    bits = power.bits_of(power.PATTERNS["alternating"])
    start, moves, _ = hs.pattern_waves(spec_of(d), hs.ARBITER, bits, hs.ARBITER.period)
    want = hs.expected_outputs(d, start, moves, len(bits), hs.ARBITER.period, hs.ARBITER.samples)
    assert [want[3 * k] for k in range(len(bits))] == [(b, 1 - b) for b in bits]


# ---------------------------------------------------------------- gates on a made-up session

class FakeSession:
    def __init__(self, values):
        self.values, self.log, self.transients = values, SimpleNamespace(name="fake.log"), 0

    def transient(self, alters, tran, measures):
        self.transients += 1
        return {m.split()[2]: self.values(m.split()[2]) for m in measures
                if m.startswith("meas tran ")}


VDDS = {"tt": 1.8, "ss": 1.6}


def request_values(pin_offset_ps, winner, vdd=VDD, **change):
    """One request-sweep point: R1 at the pin at 0.3 ns, R2 pin_offset_ps later; the
    winner rises 250 ps after the earlier request, the loser stays at 0."""
    t1 = 0.3e-9
    t2 = t1 + pin_offset_ps * 1e-12
    v = {"t_r1": t1, "t_r2": t2, "sl_r1": 3e-11, "sl_r2": 3e-11, "overlap": 0.005}
    for g in ("G1", "G2"):
        q = g.lower()
        won = g == winner
        v.update({f"pre_{q}": 0.0, f"end_{q}": vdd if won else 0.0,
                  f"t_{q}": min(t1, t2) + 0.25e-9 if won else None, f"back_{q}": None,
                  f"sl_{q}": 2e-10 if won else None})
    v.update(change)
    return lambda name: v[name]


def point(values, x=0.0, sw=None, vdd=VDD):
    d = desc()
    return hs.sweep_point(FakeSession(values), vdd, spec_of(d), d, sw or REQ, x, hs.ARBITER)


@pytest.mark.parametrize("sign", [+1, -1])
def test_race_window_limit(sign):
    """Inside the window (pins within RACE_WINDOW_PS) the later request may win; just
    past it the earlier must, and the later winning fails the bench."""
    for margin, ok in ((-EPS, True), (+EPS, False)):
        off = sign * (hs.RACE_WINDOW_PS + margin)
        later = "G2" if off > 0 else "G1"
        vals = request_values(off, later)
        if ok:
            p = point(vals)
            assert p["race"] and list(p["outputs"]) == [later]
            assert p["outputs"][later]["delay"] == pytest.approx(0.25)
            assert p["outputs"][later]["trigger"] == ("R1" if off > 0 else "R2")
        else:
            with pytest.raises(sb.BenchError, match="ends at"):
                point(vals)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("sw", [REQ, REL], ids=["request", "release"])
def test_overlap_limit(corner, sw):
    """The smaller grant under 0.1 x VDD: just inside passes, just past fails."""
    vdd = VDDS[corner]
    for margin, ok in ((-EPS, True), (+EPS, False)):
        ov = (hs.OVERLAP_FRAC + margin) * vdd
        if sw is REQ:
            vals = request_values(100.0, "G1", vdd, overlap=ov)
        else:
            vals = release_values(100.0, vdd, overlap=ov)
        if ok:
            assert point(vals, 0.1, sw, vdd)["overlap"] == ov
        else:
            with pytest.raises(sb.BenchError, match="both grants up"):
                point(vals, 0.1, sw, vdd)


def release_values(pin_offset_ps, vdd=VDD, **change):
    """A release point: G1 falls 180 ps after R1's release; G2 pulses (ends low)."""
    t1 = 2.3e-9
    v = {"t_r1": t1, "t_r2": t1 + pin_offset_ps * 1e-12, "sl_r1": 2e-11, "sl_r2": 2e-11,
         "overlap": 0.004, "pre_g1": vdd, "end_g1": 0.0, "t_g1": t1 + 0.18e-9,
         "back_g1": None, "sl_g1": 6e-11, "pre_g2": 0.0, "end_g2": 0.0}
    v.update(change)
    return lambda name: v[name]


def test_release_point_g1_falls_on_r1():
    for off, x in ((100.0, 0.1), (-100.0, -0.1)):
        p = point(release_values(off), x, REL)
        assert list(p["outputs"]) == ["G1"] and p["outputs"]["G1"]["trigger"] == "R1"
        assert p["outputs"]["G1"]["delay"] == pytest.approx(0.18)


@pytest.mark.parametrize("ends", [(VDD, VDD), (0.0, 0.0), (0.5 * VDD, 0.0)],
                         ids=["both", "none", "half"])
def test_a_race_must_end_with_exactly_one_grant(ends):
    vals = request_values(0.0, "G1", end_g1=ends[0], end_g2=ends[1])
    with pytest.raises(sb.BenchError, match="not exactly one grant"):
        point(vals)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("winner", ["G1", "G2"])
@pytest.mark.parametrize("which", ["winner", "loser"])
def test_race_end_levels_limit(corner, winner, which):
    """The winner above 90 % of VDD and the loser under 10 %: just inside passes."""
    vdd = VDDS[corner]
    hi, lo = 1 - hs.bench.SETTLED, hs.bench.SETTLED
    w, l = f"end_{winner.lower()}", "end_g1" if winner == "G2" else "end_g2"
    for margin, ok in ((EPS, True), (-EPS, False)):
        ends = {"winner": {w: (hi + margin) * vdd, l: (lo - EPS) * vdd},
                "loser": {w: (hi + EPS) * vdd, l: (lo - margin) * vdd}}[which]
        vals = request_values(0.0, winner, vdd, **ends)
        if ok:
            p = point(vals, vdd=vdd)
            assert p["race"] and list(p["outputs"]) == [winner]
        else:
            with pytest.raises(sb.BenchError, match="not exactly one grant"):
                point(vals, vdd=vdd)


def test_a_loser_that_crossed_half_fails():
    vals = request_values(50.0, "G1", t_g2=0.5e-9)
    with pytest.raises(sb.BenchError, match="G2 crossed 50 % and came back"):
        point(vals, 0.05)


@pytest.mark.parametrize("drop", ["overlap", "t_g1", "end_g2", "t_r2"])
def test_missing_measure_fails(drop):
    vals = request_values(50.0, "G1", **{drop: None})
    with pytest.raises(sb.BenchError, match=f"ngspice gave no value for {drop} ") as e:
        point(vals, 0.05)
    assert len(str(e.value).splitlines()) == 1


def pattern_values(grant=None, overlap=0.005, vdd=VDD):
    """A good run of the alternating pattern; grant(k, j, v) may change sample k of grant j."""
    d = desc()
    bits = power.bits_of(power.PATTERNS["alternating"])
    start, moves, _ = hs.pattern_waves(spec_of(d), hs.ARBITER, bits, hs.ARBITER.period)
    want = hs.expected_outputs(d, start, moves, len(bits), hs.ARBITER.period, hs.ARBITER.samples)

    def values(name):
        m = re.fullmatch(r"s_g(\d)_(\d+)", name)
        if m:
            j, k = int(m.group(1)) - 1, int(m.group(2))
            v = want[k][j] * vdd
            return grant(k, j, v) if grant else v
        if name == "overlap":
            return overlap
        return -1e-15 if name.startswith("q_") else 1e-16
    return values


def run_alternating(values, vdd=VDD):
    d = desc()
    return hs.run_pattern(FakeSession(values), vdd, spec_of(d), d, hs.ARBITER,
                          power.PATTERNS["alternating"])


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("side", ["towards the other rail", "past its rail"])
def test_pattern_grant_check_limit(corner, side):
    """Sample 7 (cycle 2, the hand-over's grant) off by 10 % of VDD: inside passes."""
    vdd = VDDS[corner]
    for margin, ok in ((-EPS, True), (+EPS, False)):
        shift = (0.1 + margin) * vdd * (1 if side == "towards the other rail" else -1)
        g = lambda k, j, v: (v - shift if v else v + shift) if k == 7 else v
        if ok:
            run_alternating(pattern_values(g, vdd=vdd), vdd)
        else:
            with pytest.raises(sb.BenchError, match=r"is not the description's value in cycles \[2\]"):
                run_alternating(pattern_values(g, vdd=vdd), vdd)


@pytest.mark.parametrize("corner", CORNERS)
def test_pattern_overlap_limit(corner):
    vdd = VDDS[corner]
    for margin, ok in ((-EPS, True), (+EPS, False)):
        vals = pattern_values(overlap=(hs.OVERLAP_FRAC + margin) * vdd, vdd=vdd)
        if ok:
            assert run_alternating(vals, vdd)["overlap_V"] < hs.OVERLAP_FRAC * vdd
        else:
            with pytest.raises(sb.BenchError, match="pattern 0101010101010101: both grants up"):
                run_alternating(vals, vdd)


# ---------------------------------------------------------------- worst figures, both orders

def grant_points(g1, g2):
    """Request-sweep points: G2 wins left of zero (delays g2), G1 right (delays g1)."""
    n = len(g2)
    pts = [{"x": (k - n) / 10, "offset": (k - n) / 10,
            "outputs": {"G2": {"trigger": "R2", "delay": d, "slew": 0.2}}} for k, d in enumerate(g2)]
    return pts + [{"x": (k + 1) / 10, "offset": (k + 1) / 10,
                   "outputs": {"G1": {"trigger": "R1", "delay": d, "slew": 0.2}}}
                  for k, d in enumerate(g1)]


def request_ends(larger):
    """G1's and G2's delays over a request sweep whose settled ends differ: the larger
    is 0.26 on G1 or 0.27 on G2; the greatest delays (0.9, 1.4) are at the balance."""
    g1, g2 = [0.9, 0.4, 0.3, 0.25, 0.25], [0.25, 0.25, 0.3, 0.4, 1.4]
    if larger == "G1":
        g1[-2:] = [0.26, 0.26]
    else:
        g2[:2] = [0.27, 0.27]
    return g1, g2


@pytest.mark.parametrize("larger", ["G1", "G2"])
@pytest.mark.parametrize("order", ["as swept", "reversed"])
def test_cell_delay_is_the_larger_settled_end_of_the_request_sweep(larger, order):
    """Not the greatest (at zero), and not the release sweep's even where it is larger."""
    pts = grant_points(*request_ends(larger))
    pts = pts if order == "as swept" else pts[::-1]
    req = {o: hs.summary(pts, o) for o in ("G1", "G2")}
    assert set(req["G1"]["ends"]) == {"A first"} and set(req["G2"]["ends"]) == {"B first"}
    assert req["G2"]["greatest"]["delay"] == 1.4 and req["G1"]["greatest"]["delay"] == 0.9
    rel = {"G1": hs.summary([{"x": x, "offset": x, "outputs": {"G1": {
        "trigger": "R1", "delay": 0.5, "slew": 0.1}}} for x in (-0.2, -0.1, 0, 0.1, 0.2)], "G1")}
    sweeps = {"request": {"summary": req}, "release": {"summary": rel}}
    assert hs.cell_delay(sweeps, ("request",)) == (0.26 if larger == "G1" else 0.27)
    assert hs.cell_delay(sweeps) == 0.5


@pytest.mark.parametrize("larger", ["G1", "G2"])
def test_report_names_the_request_sweep_as_the_delay_source(larger):
    """The report's delay source is cell_delay's: the larger settled end of the
    request sweep, even where the release sweep's end is larger still (it used to
    name the release sweep's end there, beside a delay from the request sweep)."""
    pts = grant_points(*request_ends(larger))
    rel = [{"x": x, "offset": x, "outputs": {"G1": {"trigger": "R1", "delay": 0.5, "slew": 0.1}}}
           for x in (-0.2, -0.1, 0, 0.1, 0.2)]
    sweeps = {"request": {"old": 0, "new": 1, "summary": {o: hs.summary(pts, o) for o in ("G1", "G2")}},
              "release": {"old": 1, "new": 0, "summary": {"G1": hs.summary(rel, "G1")}}}
    r = {"sweeps": sweeps, "plan": {"delay_sweeps": list(hs.ARBITER.delay_sweeps)}}
    name, o, end, trig, d = hs_report.delay_source(r)
    assert (name, o) == ("request", larger) and d == hs.cell_delay(sweeps, ("request",))
    assert d == (0.26 if larger == "G1" else 0.27)


@pytest.mark.parametrize("where", ["request", "release"])
def test_report_states_the_largest_overlaps(where):
    """The smaller grant's largest value over the sweeps and over the patterns, on
    unequal figures in both places."""
    pts = lambda big: [{"overlap": v} for v in ((0.001, 0.007, 0.002) if big else (0.003, 0.001))]
    r = {"sweeps": {"request": {"points": pts(where == "request")},
                    "release": {"points": pts(where == "release")}},
         "power": {n: {"overlap_V": v} for n, v in zip(power.PATTERNS, (0.002, 0.006, 0.001, 0.004))}}
    assert hs_report.largest_overlaps(r) == (0.007, 0.006)
    r["power"] = dict(reversed(list(r["power"].items())))
    assert hs_report.largest_overlaps(r) == (0.007, 0.006)


def test_overlap_measure_is_the_smaller_grants_largest(tmp_path):
    """The bench's overlap is computed by ngspice (overlap_measures): on two made-up
    grant waves, the smaller grant's largest value, G1 the smaller in the first window
    (0.3 V under G2's 1 V) and G2 in the second (0.2 V under G1's), not the larger
    grant's (1 V) nor the smaller's least (0 V). One short run with no device models."""
    d = desc()
    g1, g2 = (f"V{o} {hb.out_node(o)} 0 pwl({w})" for o, w in (
        ("G1", "0 0 2n 0 2.01n 0.3 4n 0.3 4.01n 0 11n 0 11.01n 1 15n 1 15.01n 0 20n 0"),
        ("G2", "0 0 1n 0 1.01n 1 5n 1 5.01n 0 12n 0 12.01n 0.2 14n 0.2 14.01n 0 20n 0")))
    deck = ["* the overlap measure on made-up grants", g1, g2,
            f"R1 {hb.out_node('G1')} 0 1k", f"R2 {hb.out_node('G2')} 0 1k",
            ".control", "tran 10p 20n", "echo @@RUN first", *hs.overlap_measures(d, 0, 10),
            "echo @@RUN second", *hs.overlap_measures(d, 10, 20), ".endc", ".end"]
    got = sb.parse_blocks(sb.run_deck(tmp_path, "\n".join(deck) + "\n", name="overlap"))
    assert got["first"]["overlap"] == pytest.approx(0.3, abs=1e-3)
    assert got["second"]["overlap"] == pytest.approx(0.2, abs=1e-3)


def test_an_output_at_neither_end_has_no_settled_delay():
    pts = grant_points([0.3] * 5, [0.3] * 4)
    with pytest.raises(hs.HarnessError, match="moved at neither end"):
        hs.summary([p for p in pts if p["x"] != max(q["x"] for q in pts)] +
                   [{"x": 9, "offset": 9, "outputs": {}}, {"x": -9, "offset": -9, "outputs": {}}],
                   "G1")


@pytest.mark.parametrize("order", [1, -1])
def test_skew_worst_on_unequal_points(order):
    pts = [{"skew_ps": s, "overlap_v": o, "settle_ns": t}
           for s, o, t in ((-1, 0.002, 0.6), (0, 0.007, 2.2), (1e-5, 0.004, 2.3), (1, 0.001, 0.5))]
    assert hs_report.skew_worst({"tt": pts[::order]})["tt"] == (0.007, 0, 2.3, 1e-5)
    pts[3]["settle_ns"] = None      # a point that never settled is the slowest
    assert hs_report.skew_worst({"tt": pts[::order]})["tt"][2:] == (None, 1)


def test_skew_citation_absent_says_not_run(tmp_path):
    text = "\n".join(hs_report.skew_lines(CELL, build=tmp_path))
    assert "Not run: there is no `build/ec_mutex_1/skew/skew.json`" in text
    assert " mV" not in text and "ns |" not in text


def skew_json(tmp_path, text):
    """Deliberate test bug: the sign-off's skew.json replaced by text (emptied, cut short,
    a key taken out or its verdict changed), in a build folder of the test's own."""
    path = hs_report.skew_path(CELL, tmp_path)
    path.parent.mkdir(parents=True)
    path.write_text(text)
    return path


def good_skew():
    pts = [{"skew_ps": s, "overlap_v": 0.002, "settle_ns": 0.6} for s in (-1.0, 0.0, 1.0)]
    return {"cell": CELL, "netlist": f"{CELL}.pex.spice", "ok": True, "grid_ps": [-1.0, 0.0, 1.0],
            "refine": 24, "overlap_frac": 0.1, "settle_ns": {"tt": 4.0, "ss": 15.0},
            "run": {"command": "python -m signoff.mutex_sweep", "commit": "abc1234"},
            "corners": {c: {"vdd": VDDS[c], "points": pts} for c in CORNERS}}


@pytest.mark.parametrize("ok,verdict", [(True, "PASS"), (False, "FAIL"), ("yes", "FAIL")])
def test_skew_citation_reads_the_verdict(tmp_path, ok, verdict):
    """The report's verdict of the sign-off's sweep is PASS only for a true ok."""
    skew_json(tmp_path, json.dumps(dict(good_skew(), ok=ok)))
    assert f"verdict {verdict})" in "\n".join(hs_report.skew_lines(CELL, build=tmp_path))


@pytest.mark.parametrize("change,words", [
    ("", ":1: not JSON"), ("cut", r":\d+: not JSON"), ("ok", ": no ok"), ("corners", ": no corners")],
    ids=["empty", "truncated", "no verdict", "no corners"])
def test_skew_citation_refuses_a_garbled_file(tmp_path, change, words):
    d = good_skew()
    text = json.dumps(d, indent=1)
    if change == "cut":
        text = text[:len(text) // 2]
    elif change:
        del d[change]
        text = json.dumps(d, indent=1)
    path = skew_json(tmp_path, text if change != "" else "")
    with pytest.raises(hs.HarnessError, match=re.escape(str(path)) + words):
        hs_report.skew_lines(CELL, build=tmp_path)


# ---------------------------------------------------------------- bad input, one line

@pytest.mark.parametrize("args,words", [
    ([CELL, "--corners", "tt"], ["harness: no netlist", "sign the cell off first"]),
    ([CELL, "--netlist", "/nonexistent/m.spice"], ["harness: no netlist /nonexistent/m.spice"]),
], ids=["not signed off", "no such netlist"])
def test_missing_input_one_line(tmp_path, args, words):
    one_clear_line(cli(args, tmp_path / "build"), 2, *words)
    assert not [p for p in (tmp_path / "build").rglob("*") if p.suffix in (".json", ".png")]


# ---------------------------------------------------------------- the real cell, tt and ss

@background.fixture(needs=[(CELL, "extract")])
def real_runs(folder):
    """The harness on the extraction at tt and ss, in the background as soon as it exists
    (tests/background.py)."""
    return folder, {r["corner"]: r for r in hs.run_cell(CELL, list(CORNERS), root=folder)}


@pytest.fixture(scope="module")
def real(real_runs):
    """real_runs, the cell signed off."""
    from conftest import signoff_of   # one sign-off per pytest session
    signoff_of(CELL)
    return real_runs


def test_real_figures(real):
    root, res = real
    for corner, r in res.items():
        assert json.loads(hs.result_path(CELL, corner, root).read_text())["delay_ns"] == r["delay_ns"]
        assert r["transients"] == 2 * len(hs.grid()) + len(power.PATTERNS)
        req = r["sweeps"]["request"]
        # the race window holds the grid's zero point only; everywhere else the earlier wins
        assert [p["x"] for p in req["points"] if p.get("race")] == [0.0]
        for p in req["points"]:
            (g,) = p["outputs"]
            if not p.get("race"):
                assert g == ("G1" if p["offset"] > 0 else "G2")
        assert 0.1 < r["delay_ns"] < 1.0
        for pw in r["power"].values():
            assert pw["pdp_fJ"] == pytest.approx(pw["power_uW"]["total"] * r["delay_ns"])
            assert pw["power_uW"]["total"] > 0 and pw["overlap_V"] < 0.1 * r["vdd"]
    assert res["ss"]["delay_ns"] > 1.3 * res["tt"]["delay_ns"]


def independent_deck(netlist, corner):
    """Its own deck: one supply; two copies, R1 500 ps before R2 (..1) and R2 500 ps
    before R1 (..2), each request through two kit inv_1, each grant into a kit inv_1
    plus 2 fF; ngspice writes the waves."""
    section, vdd, temp = sb.CORNERS[corner]
    ports = next(l.split()[2:] for l in netlist.read_text().splitlines()
                 if l.lower().startswith(f".subckt {CELL} "))
    inv = "sky130_fd_sc_hd__inv_1"
    d = [f"* independent check of the handshake harness: {CELL} at {corner}",
         kit.spice_section(section).rstrip("\n"), f".temp {temp}",
         f".include {kit.hd('spice', 'sky130_fd_sc_hd.spice')}", f".include {netlist}",
         f"Vdd vdd 0 {vdd}"]
    for n, first in (("1", "r1"), ("2", "r2")):
        for pin in ("r1", "r2"):
            t = 0.2 + (0 if pin == first else 0.5)
            d += [f"V{pin}{n} s{pin}{n} 0 pwl(0 0 {t}n 0 {t + 0.05}n {vdd})",
                  f"X{pin}s{n} s{pin}{n} 0 0 vdd vdd m{pin}{n} {inv}",
                  f"X{pin}d{n} m{pin}{n} 0 0 vdd vdd {pin}{n} {inv}"]
        conn = {"R1": f"r1{n}", "R2": f"r2{n}", "G1": f"g1{n}", "G2": f"g2{n}", "VPWR": "vdd",
                "VPB": "vdd", "VGND": "0", "VNB": "0"}
        d += [f"XD{n} {' '.join(conn[p.upper()] for p in ports)} {CELL}"]
        for g in ("g1", "g2"):
            d += [f"XL{g}{n} {g}{n} 0 0 vdd vdd {g}l{n} {inv}", f"CL{g}{n} {g}{n} 0 2f"]
    d += [".control", "tran 1p 3n 0 2p",
          "wrdata waves.txt v(r11) v(g11) v(g21) v(r22) v(g12) v(g22)", ".endc", ".end", ""]
    return "\n".join(d)


def crossing(t, v, level):
    """First rise of v through level, linearly interpolated."""
    i = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    assert len(i), "no crossing"
    i = i[0]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def test_settled_ends_agree_with_an_independent_transient(real, tmp_path):
    """R1 alone -> G1 and R2 alone -> G2 (the other request 500 ps later) and the cell's
    delay, against a plain transient of the test's own, within 10 % or 5 ps."""
    _, res = real
    netlist = REPO / "build" / CELL / f"{CELL}.pex.spice"
    for corner in CORNERS:
        f = tmp_path / corner
        f.mkdir()
        (f / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
        (f / "check.sp").write_text(independent_deck(netlist, corner))
        p = subprocess.run(["ngspice", "-b", "check.sp"], cwd=f, capture_output=True, text=True)
        assert p.returncode == 0 and (f / "waves.txt").exists(), p.stdout[-2000:] + p.stderr
        w = np.loadtxt(f / "waves.txt")
        t, half = w[:, 0], sb.CORNERS[corner][1] / 2
        col = lambda k: w[:, 2 * k + 1]
        g1 = (crossing(t, col(1), half) - crossing(t, col(0), half)) * 1e9
        g2 = (crossing(t, col(5), half) - crossing(t, col(3), half)) * 1e9
        assert np.max(col(2)) < 0.1 * half * 2 and np.max(col(4)) < 0.1 * half * 2   # losers low
        sm = res[corner]["sweeps"]["request"]["summary"]
        for got, end in ((g1, sm["G1"]["ends"]["A first"]), (g2, sm["G2"]["ends"]["B first"])):
            assert abs(got - end["delay"]) <= max(0.1 * got, 0.005), (corner, got, end)
        assert abs(max(g1, g2) - res[corner]["delay_ns"]) <= max(0.1 * max(g1, g2), 0.005)


def swapped_grants(folder):
    """Deliberate test bug: a copy of the extraction whose port G1 is the latch's second
    grant and G2 its first (each request raises the other's grant): the names G1 and G2
    exchanged in the body, the .subckt line as it was. (Only
    reordering the .subckt line changes nothing: the benches connect ports by name.)"""
    lines = (REPO / "build" / CELL / f"{CELL}.pex.spice").read_text().splitlines()
    k = next(i for i, l in enumerate(lines) if l.lower().startswith(f".subckt {CELL} "))
    swap = {"G1": "G2", "G2": "G1"}
    body = [re.sub(r"(?<![\w#])(G1|G2)(?![\w#])", lambda m: swap[m.group(1)], l)
            for l in lines[k + 1:]]
    assert body != lines[k + 1:], "no grant net in the extraction's body"
    path = folder / f"{CELL}.spice"
    path.write_text(f"* DELIBERATE TEST BUG (tests/test_handshake_mutex.py): {CELL} with its "
                    "grants G1 and G2 swapped\n" + "\n".join(lines[:k + 1] + body) + "\n")
    return path


def test_swapped_grants_fail_the_bench(real, tmp_path):
    """The sweep stops at its first point on the wrong grant (one line, no result), and
    the pattern's grant check alone catches it too."""
    bad = swapped_grants(tmp_path)
    r = cli([CELL, "--netlist", bad, "--corners", "tt"], tmp_path / "build")
    one_clear_line(r, 2, "harness: request sweep, offset -500 ps: G1 ends at")
    assert not [p for p in (tmp_path / "build").rglob("*") if p.suffix in (".json", ".png")]
    d = desc()
    spec = spec_of(d)
    kitcells = netlists.write_kit_subckts(spec.kit_cells(), tmp_path / "pat" / "kit.spice")
    with Session(tmp_path / "pat", hb.deck(bad, CELL, kitcells, "tt", spec)) as s:
        with pytest.raises(sb.BenchError, match="G1 is not the description's value in cycles"):
            hs.run_pattern(s, 1.8, spec, d, hs.ARBITER, power.PATTERNS["all ones"])


def test_committed_section_matches_a_fresh_run(real):
    """The mutex's section of reports/harness_handshake.md, less its run line and its
    citation of the sign-off's skew sweep, within 1 % or two units of the last digit."""
    root, _ = real
    strip = lambda t: "\n".join(l for l in hs_report.without_skew(t).splitlines()
                                if not l.startswith("Run: "))
    committed = hs_report.sections(hs_report.PATH.read_text())
    fresh = hs_report.sections(hs_report.text(hs_report.results(root)))
    assert CELL in committed, "the committed report has no section for ec_mutex_1"
    diff = report.differences(strip(committed[CELL]), strip(fresh[CELL]))
    assert not diff, diff
