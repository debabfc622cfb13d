"""Race-through of a back-to-back flip-flop pair (harness/race.py): the verdict on
synthetic waveforms just inside and just past its limits, rise and fall, one edge of
many; the margin search on synthetic pass/fail functions; the independent re-check's
verdict and its edges; the gate on results (one corner failing fails it); bad input on
the command line. Real runs, one session per cell and corner shared by the tests: every
flip-flop of the library on its signed-off extraction at tt, ss and ff (the gate),
dfxtp_1's extraction for the report; a planted fault in a copy of ec_dff_c2mos_1's
extraction that must fail at tt; and the planted fault of ec_dff_ppc603_1 (a patch to a
copy of its schematic and stick, extracted and checked against the patched schematic)
at tt, ss and ff, caught or listed in UNMET.md."""
import importlib.util
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import hdl21
import pytest

import background
import conftest
from common import description
from common.paths import REPO, REPORTS, cell_build, cell_src
from harness import race
from signoff import spicebench as sb
from signoff.cell import Signoff
from signoff.lvs import lvs
from views import unmet

CELL = "ec_dff_c2mos_1"
SEQ = (0, 0, 1, 0, 1, 1, 0, 0, 1, 1, 0, 1, 0, 0)   # the stated D sequence
EPS = 1e-6    # V
STEP = 0.02   # ns between the points of a synthetic waveform
CQ = 0.3      # ns from a source edge to a synthetic Q's move


# ---------------------------------------------------------------- synthetic waveforms

def changes_of(skew_ps, seq=SEQ):
    """(FF1's, FF2's) Q moves [(time ns, level)] of a pair that works: FF1's Q takes D
    CQ after each edge, FF2's Q takes FF1's Q from before the edge CQ after its own."""
    q1 = [(race.edge_time(k) + CQ, seq[k - 1]) for k in range(1, len(seq) + 1)]
    q2 = [(race.edge_time(k) + skew_ps * 1e-3 + CQ, seq[k - 2]) for k in range(2, len(seq) + 1)]
    return q1, q2


def wave(changes, vdd, end=None, ramp=0.05):
    """Times (s) and volts of a 0/1 wave starting at 0, each move a linear ramp."""
    end = race.t_end() if end is None else end
    t, y = [], []
    for i in range(int(round(end / STEP)) + 1):
        x, lvl, v = i * STEP, 0, 0.0
        for tc, new in sorted(changes):
            if x >= tc + ramp:
                lvl, v = new, float(new)
            elif x > tc:
                v = lvl + (new - lvl) * (x - tc) / ramp
                break
            else:
                v = float(lvl)
                break
        else:
            v = float(lvl)
        t.append(x * 1e-9)
        y.append(v * vdd)
    return t, y


def pair(skew_ps, vdd, q1_changes=None, q2_changes=None, end=None):
    c1, c2 = changes_of(skew_ps)
    t, q1 = wave(q1_changes if q1_changes is not None else c1, vdd, end)
    _, q2 = wave(q2_changes if q2_changes is not None else c2, vdd, end)
    return t, q1, q2


def plant(t, y, x_ns, volts):
    """Deliberate test bug: the waveform takes `volts` at x_ns (a point there, put in
    or changed); its other points stay."""
    x = x_ns * 1e-9
    i = next((j for j, tj in enumerate(t) if tj >= x), len(t))
    if i < len(t) and t[i] == x:
        y[i] = volts
    else:
        t.insert(i, x)
        y.insert(i, volts)


def bad_edges(rows):
    return [r["edge"] for r in rows if not r["ok"]]


def whys(rows):
    return " | ".join(w for r in rows for w in r["why"])


# ---------------------------------------------------------------- the stated bench

def test_sequence_is_the_stated_one_and_covers_both_ways():
    assert race.SEQUENCE == SEQ and race.JUDGED_FROM == 3
    judged = range(3, len(SEQ) + 1)
    moves = [(SEQ[k - 3], SEQ[k - 2], SEQ[k - 1]) for k in judged]    # (Q2, Q1, D) before edge k
    ff1 = [(a, b) for _, a, b in moves if a != b]
    assert ff1.count((0, 1)) == 4 and ff1.count((1, 0)) == 4         # FF1's Q rises 4, falls 4
    ff2 = [(a, b) for a, b, _ in moves if a != b]
    assert ff2.count((0, 1)) == 4 and ff2.count((1, 0)) == 4         # FF2's Q rises 4, falls 4
    for pattern in ((0, 0, 1), (0, 1, 0), (1, 0, 1), (1, 1, 0)):
        assert moves.count(pattern) == 2, pattern
    assert race.sequence_moves() == {("FF1", "rise"): 4, ("FF1", "fall"): 4,
                                     ("FF2", "rise"): 4, ("FF2", "fall"): 4}
    assert race.sequence_moves((0, 0, 1, 1)) == {("FF1", "rise"): 1, ("FF2", "rise"): 1}


def test_sample_times_are_fixed_after_each_edge():
    """Edge 4 (source edge 14 ns) at skew 0 and at 300 ps: FF1 read 0.2 ns before its
    edge and 0.2 ns before the next; FF2 2 ns and 3.8 ns after its own edge."""
    assert race.sample_times(4, 0) == {"q1_before": 13.8, "q1_after": 17.8, "q2_mid": 16.0,
                                       "q2_end": 17.8, "window": (13.8, 17.8)}
    st = race.sample_times(4, 300)
    assert st["q1_before"] == 13.8 and st["q2_mid"] == pytest.approx(16.3)
    assert st["q2_end"] == pytest.approx(18.1) and st["window"] == pytest.approx((14.1, 18.1))
    assert race.t_end() == pytest.approx(2 + 13 * 4 + 2 + 4 + 2)   # past the largest skew


def test_deck_is_zero_logic_and_two_identical_clock_paths(tmp_path):
    net = tmp_path / "ff.spice"
    net.write_text(".subckt ffx CLK D VGND VNB VPB VPWR Q\n.ends\n")
    kitcells = tmp_path / "kit.spice"
    kitcells.write_text("".join(f".subckt {c} A VGND VNB VPB VPWR {'X' if 'buf' in c else 'Y'}"
                                f"\n.ends\n" for c in set(race.CLOCK_BUFFERS) | {race.Q_LOAD_CELL}))
    text = race.deck(net, "ffx", {"CLK": "CLK", "D": "D", "Q": "Q"}, kitcells, "tt")
    lines = [l.split() for l in text.splitlines() if l.startswith(("X", "C", "V"))]
    on = lambda node: [l[0] for l in lines if node in l[1:-1]]
    assert on("q1") == ["XFF1", "XFF2"]                    # FF1.Q to FF2.D, nothing else
    ff = {l[0]: l[1:] for l in lines if l[0] in ("XFF1", "XFF2")}
    assert ff["XFF1"][0] == "clk1" and ff["XFF2"][0] == "clk2"
    assert ff["XFF1"][1] == "d1" and ff["XFF2"][1] == "q1" and ff["XFF2"][-2] == "q2"
    paths = {s: [l[-1] for l in lines if l[0].startswith(f"XB{s}_")] for s in (1, 2)}
    assert paths[1] == paths[2] == list(race.CLOCK_BUFFERS)
    assert race.clock_pwl(0, 1.8) == race.clock_pwl(0.0, 1.8)     # skew 0: the same source


# ---------------------------------------------------------------- the verdict

@pytest.mark.parametrize("skew", [0, 300])
@pytest.mark.parametrize("vdd", [1.8, 1.6, 1.95])
def test_working_pair_passes(skew, vdd):
    ok, rows = race.judge(*pair(skew, vdd), skew, vdd)
    assert ok, whys(rows)
    assert [r["edge"] for r in rows] == list(range(3, 15)) + ["settled"]


@pytest.mark.parametrize("edge,end_v,kind", [
    (4, 1, "rise"),      # Q2 rose at edge 4 (to FF1's 1 from before it)
    (5, 0, "fall"),      # Q2 fell at edge 5
])
@pytest.mark.parametrize("read", ["q2_mid", "q2_end"])
@pytest.mark.parametrize("vdd", [1.8, 1.6])
def test_q2_read_just_inside_and_just_past_a_clean_level(edge, end_v, kind, read, vdd):
    """A read of Q2 within 10 % of VDD of its rail by EPS passes, past it by EPS fails.
    The end read of an edge is also the next edge's read of Q2 before it: both fail."""
    rail = vdd * end_v
    toward = -1 if end_v else 1
    for margin, ok in ((-EPS, True), (+EPS, False)):
        t, q1, q2 = pair(0, vdd)
        plant(t, q2, race.sample_times(edge, 0)[read], rail + toward * (0.1 * vdd + margin))
        got, rows = race.judge(t, q1, q2, 0, vdd)
        assert got is ok, (kind, margin, whys(rows))
        assert bad_edges(rows) == ([] if ok else [edge] if read == "q2_mid" else [edge, edge + 1])
        if not ok:
            assert "not within 10 % of a rail" in whys(rows)


@pytest.mark.parametrize("edge,kind", [(9, "rise"), (3, "rise"), (7, "fall"), (4, "fall")])
@pytest.mark.parametrize("skew", [0, 250])
def test_one_race_among_many_edges_fails_alone(edge, kind, skew):
    """FF2 takes FF1's new value at one edge (FF1's Q rising, or falling) and is right
    at every other: that edge fails, named; the rest pass."""
    vdd = 1.8
    assert (SEQ[edge - 1] > SEQ[edge - 2]) == (kind == "rise")
    c1, c2 = changes_of(skew)
    u = race.edge_time(edge) + skew * 1e-3 + CQ
    wrong = [(tc, v) for tc, v in c2 if abs(tc - u) > 1e-9] + [(u, SEQ[edge - 1])]
    # from the next edge on FF2 is right again: at that edge it takes SEQ[edge - 1]
    t, q1, q2 = pair(skew, vdd, c1, wrong)
    ok, rows = race.judge(t, q1, q2, skew, vdd)
    assert not ok
    assert bad_edges(rows) == [edge], whys(rows)
    assert "FF2 took FF1's new value" in whys(rows)
    assert race.first_edge(rows) == kind


def test_q2_right_at_the_reads_but_too_late_is_caught_by_the_mid_read():
    """Edge 4, Q2 due to rise: rising 2.5 ns after FF2's edge it is right at the end read
    but not at the mid read (2 ns): it fails."""
    c1, c2 = changes_of(0)
    late = [(tc + 2.2 if abs(tc - (race.edge_time(4) + CQ)) < 1e-9 else tc, v) for tc, v in c2]
    ok, rows = race.judge(*pair(0, 1.8, c1, late), 0, 1.8)
    assert not ok and bad_edges(rows) == [4]


@pytest.mark.parametrize("hold_v,edge", [(1, 11), (0, 9)])
def test_glitch_while_holding(hold_v, edge):
    """Q2 holds at an edge where FF1 moves (edge 11: FF2 holds 1, FF1 falls; edge 9:
    FF2 holds 0, FF1 rises); a 0.1 ns glitch between the reads to just past VDD/2 fails
    (crosses twice), to just inside passes."""
    vdd = 1.8
    assert SEQ[edge - 3] == SEQ[edge - 2] == hold_v != SEQ[edge - 1]
    for margin, ok in ((-EPS, True), (+EPS, False)):
        t, q1, q2 = pair(0, vdd)
        level = vdd / 2 - margin if hold_v else vdd / 2 + margin
        a, b = (race.edge_time(edge) + x for x in (0.5, 0.6))
        for j, tj in enumerate(t):
            if a * 1e-9 <= tj <= b * 1e-9:
                q2[j] = level
        got, rows = race.judge(t, q1, q2, 0, vdd)
        assert got is ok, (margin, whys(rows))
        if not ok:
            assert bad_edges(rows) == [edge] and "crosses VDD/2 2 times" in whys(rows)


def test_ff1_that_does_not_follow_d_fails():
    """FF1 stuck at 0 (and so FF2): FF2 'equals FF1 before the edge' everywhere, yet the
    run fails, since FF1 did not take its D."""
    t, q1, q2 = pair(0, 1.8, [], [])
    ok, rows = race.judge(t, q1, q2, 0, 1.8)
    assert not ok and "FF1's Q after the edge is 0, not its D (1)" in whys(rows)


def test_missing_samples_fail_naming_them():
    """A waveform that stops at 40 ns: every edge with a read after it (edge 10 ends
    at 41.8 ns) and the settled read fail, each naming the sample; the edges before pass."""
    t, q1, q2 = pair(0, 1.8, end=40.0)
    ok, rows = race.judge(t, q1, q2, 0, 1.8)
    assert not ok
    bad = bad_edges(rows)
    assert bad == [10, 11, 12, 13, 14, "settled"]
    assert "no sample of Q2 at 41.800 ns" in whys(rows)
    assert f"no sample of Q1 at {race.settled_time():.3f} ns" in whys(rows)
    ok, rows = race.judge([], [], [], 0, 1.8)
    assert not ok and all(not r["ok"] for r in rows) and "spans nothing" in whys(rows)


def test_settled_read_alone():
    """After the last edge Q2 must settle at D of the edge before it (0): a Q2 that
    moves to 1 after every edge is over fails the settled read alone."""
    c1, c2 = changes_of(0)
    t, q1, q2 = pair(0, 1.8, c1, c2 + [(race.settled_time() - 1.0, 1)])
    ok, rows = race.judge(t, q1, q2, 0, 1.8)
    assert not ok and bad_edges(rows) == ["settled"] and race.first_edge(rows) == "settled"


class FakeSession:
    """Deliberate test bug: a stand-in for harness.session.Session that runs nothing; its
    transient writes what `write` makes of the run (or nothing) and answers `answer`."""
    def __init__(self, write=None, answer=None):
        self.write, self.answer = write, answer

    def __call__(self, folder, deck_text, name="bench"):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.transients, self.proc = 0, SimpleNamespace(pid=os.getpid())
        return self

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        pass

    def send(self, commands):
        return []

    def transient(self, alters, tran, measures):
        self.transients += 1
        if self.write:
            name = measures[0].split()[1]
            self.write(self.folder / name)
        return dict(self.answer or {})


def _wrdata(path, t, q1, q2):
    path.write_text(" time v(q1) v(q2)\n" + "".join(f" {a:.8e} {b:.8e} {c:.8e}\n"
                                                    for a, b, c in zip(t, q1, q2)))


PINS = {"CLK": "CLK", "D": "D", "Q": "Q"}


def _stub(tmp_path):
    net = tmp_path / "x.spice"
    net.write_text(f".subckt {CELL} CLK D VGND VNB VPB VPWR Q\n.ends\n")
    return net


def test_missing_run_fails_naming_it(tmp_path, monkeypatch):
    monkeypatch.setattr(race, "Session", FakeSession())
    with pytest.raises(sb.BenchError, match=r"wave_0\.000ps\.dat: no waveform file"):
        race.run_corner(_stub(tmp_path), CELL, PINS, "tt", tmp_path / "run")
    assert not (tmp_path / "run" / "race.json").exists()


def test_run_that_stops_early_fails_naming_it(tmp_path, monkeypatch):
    short = FakeSession(write=lambda p: _wrdata(p, *pair(0, 1.8, end=30.0)))
    monkeypatch.setattr(race, "Session", short)
    with pytest.raises(sb.BenchError, match=r"wave_0\.000ps\.dat: the waveform ends at"):
        race.run_corner(_stub(tmp_path), CELL, PINS, "tt", tmp_path / "run")
    assert not (tmp_path / "run" / "race.json").exists()


@pytest.mark.parametrize("text,words", [
    (" time v(q1) v(q2)\n 0.0 0.0 0.0\n 1e-9 0.0 garbled\n", r"wave_0\.000ps\.dat:3: not a row"),
    (" time v(q1)\n 0.0 0.0\n 1e-9 0.0\n", r"not the two waveforms"),
    ("", r"no waveform data"),
])
def test_garbled_run_fails_naming_it(tmp_path, monkeypatch, text, words):
    monkeypatch.setattr(race, "Session", FakeSession(write=lambda p: p.write_text(text)))
    with pytest.raises(sb.BenchError, match=words):
        race.run_corner(_stub(tmp_path), CELL, PINS, "tt", tmp_path / "run")
    assert not (tmp_path / "run" / "race.json").exists()


# ---------------------------------------------------------------- the margin search

def test_search_finds_the_edge_by_grid_and_count():
    res = race.search(lambda s: s <= 640)
    assert res["margin"] == pytest.approx(632.8125) and res["first_fail"] == pytest.approx(640.625)
    assert [p[0] for p in res["points"][:4]] == [0, 250, 500, 750]
    assert len(res["points"]) == 4 + 5                  # the grid up to its first fail, 5 halvings
    assert all(ok == (s <= 640) for s, ok in res["points"])
    assert not res["beyond_grid"]


@pytest.mark.parametrize("a,b", [(300, 700), (700, 300)])
def test_search_larger_edge_larger_margin_both_orders(a, b):
    """Two pairs with unequal limits, in both orders: each margin is its own limit's
    (a search that returned the smallest passing point, 0, or the first grid point past
    it would fail)."""
    ma = race.search(lambda s: s < a)["margin"]
    mb = race.search(lambda s: s < b)["margin"]
    assert a - 7.8125 <= ma < a and b - 7.8125 <= mb < b
    assert (ma < mb) == (a < b)


def test_search_grid_edge_cases():
    at0 = race.search(lambda s: False)
    assert at0["margin"] is None and at0["first_fail"] == 0 and len(at0["points"]) == 1
    everywhere = race.search(lambda s: True)
    assert everywhere["margin"] == 2000 and everywhere["beyond_grid"]
    assert everywhere["first_fail"] is None
    assert len(everywhere["points"]) == 9                # the grid 0 to 2000 ps by 250, no halving
    on_point = race.search(lambda s: s < 500)            # fails exactly at a grid point
    assert 500 - 7.8125 <= on_point["margin"] < 500 and on_point["first_fail"] <= 500
    just_at_0 = race.search(lambda s: s < 1)             # passes at 0 only
    assert 0 <= just_at_0["margin"] < 7.8125 and just_at_0["margin"] is not None
    last = race.search(lambda s: s < 1990)               # fails only at the grid's top
    assert 1980 <= last["margin"] < 1990 and not last["beyond_grid"]


def test_search_takes_the_first_passing_range_in_either_grid_order():
    """Passes at 0 and 500 ps and above but fails at 250: the margin is below 250 (every
    skew from 0 to it passed), whichever order the grid is given in."""
    fn = lambda s: not (200 <= s < 400)
    for grid in (race.GRID_PS, tuple(reversed(race.GRID_PS))):
        res = race.search(fn, grid)
        assert 200 - 7.8125 <= res["margin"] < 200


# ---------------------------------------------------------------- the re-check's verdict

def test_recheck_skews():
    res = {"margin": 335.9375, "beyond_grid": False}
    assert race.recheck_skews(res) == pytest.approx((315.9375, 355.9375))
    assert race.recheck_skews({"margin": 10.0, "beyond_grid": False}) == (0, 30.0)
    assert race.recheck_skews({"margin": None, "beyond_grid": False}) == (None, 0)
    assert race.recheck_skews({"margin": 2000, "beyond_grid": True}) == (1980, None)


@pytest.mark.parametrize("limiting", ["rise", "fall"])
def test_recheck_verdict(limiting):
    other = "fall" if limiting == "rise" else "rise"
    res = {"limiting_edge": limiting}
    hold = {"rise": True, "fall": True}
    fails = dict(hold, **{limiting: False})
    assert race.recheck_verdict(res, hold, fails)[0]
    assert race.recheck_verdict(res, hold, {"rise": False, "fall": False})[0]
    ok, why = race.recheck_verdict(res, hold, hold)                     # nothing fails above
    assert not ok and "both edges hold above" in why[0]
    ok, why = race.recheck_verdict(res, fails, fails)                   # fails below
    assert not ok and f"below the margin: {limiting}" in why[0]
    ok, why = race.recheck_verdict(res, hold, dict(hold, **{other: False}))   # the other edge
    assert not ok and f"limiting edge ({limiting}) holds" in why[0]
    assert race.recheck_verdict(res, None, fails)[0]                    # failed at 0: above only
    assert race.recheck_verdict(res, hold, None)[0]                     # beyond the grid


def test_recheck_sequence_takes_the_four_states_of_the_search():
    """The re-check's D sequence takes the pair through every state (Q2, Q1, D) before an
    edge where FF1's Q moves that the search's does: FF1 rising with FF2 at 0 (001) and at
    1 (101), falling with FF2 at 0 (010) and at 1 (110). With 001 and 010 alone the
    re-check held at 184.1 ps on ec_dff_ppc603_1's planted fault at tt, where the search
    failed at 101 from 171.9 ps."""
    def states(seq):
        return {(seq[k - 3], seq[k - 2], seq[k - 1]) for k in range(3, len(seq) + 1)
                if seq[k - 2] != seq[k - 1]}
    assert race.RC_D[:2] == (0, 0)                          # two edges load 0
    assert states(race.RC_D) == states(race.SEQUENCE) == {(0, 0, 1), (1, 0, 1), (0, 1, 0),
                                                          (1, 1, 0)}


def rc_answer(vdd=1.8, wrong=()):
    """ngspice's measures of a re-check run of a working pair: FF1's Q after edge k at
    D of edge k, FF2's at D of edge k - 1; the names in `wrong` at the other rail."""
    d = race.RC_D
    got = {f"m{k}": vdd * d[k - 1] for k in range(1, len(d) + 1)}
    got.update({f"z{k}": vdd * d[k - 2] for k in range(2, len(d) + 1)})
    return {k: (vdd - v if k in wrong else v) for k, v in got.items()}


def test_recheck_reads_every_edge(tmp_path):
    s = FakeSession(answer=rc_answer())(tmp_path, "")
    assert race.recheck_run(s, 100, 1.8) == {"rise": True, "fall": True}


@pytest.mark.parametrize("edge,state,kind", [(3, "001", "rise"), (5, "101", "rise"),
                                             (4, "010", "fall"), (7, "110", "fall")])
def test_recheck_one_wrong_race_edge_fails_its_kind_alone(tmp_path, edge, state, kind):
    """FF2 wrong after one race edge, right at every other: that edge's kind fails, the
    other holds (101 alone is the planted fault's failure above its margin)."""
    d = race.RC_D
    assert "".join(map(str, d[edge - 3:edge])) == state
    s = FakeSession(answer=rc_answer(wrong={f"z{edge}"}))(tmp_path, "")
    other = "fall" if kind == "rise" else "rise"
    assert race.recheck_run(s, 100, 1.8) == {kind: False, other: True}


def test_recheck_lost_or_wrong_measures_fail(tmp_path):
    good = rc_answer()
    assert set(good) == {f"m{k}" for k in range(1, 8)} | {f"z{k}" for k in range(2, 8)}
    s = FakeSession(answer=rc_answer(wrong={"z3", "z4", "z5", "z7"}))(tmp_path, "")
    assert race.recheck_run(s, 100, 1.8) == {"rise": False, "fall": False}
    for k in good:
        s = FakeSession(answer={n: (None if n == k else v) for n, v in good.items()})(tmp_path, "")
        with pytest.raises(sb.BenchError, match=f"measure {k} failed"):
            race.recheck_run(s, 100, 1.8)
    for k in [n for n in good if n.startswith("m")]:
        s = FakeSession(answer=rc_answer(wrong={k}))(tmp_path, "")
        with pytest.raises(sb.BenchError, match=f"FF1 did not follow D .* after edge {k[1:]}"):
            race.recheck_run(s, 100, 1.8)
    for k in ("z2", "z6"):         # FF1's Q holds at these edges: no race, a broken pair
        s = FakeSession(answer=rc_answer(wrong={k}))(tmp_path, "")
        with pytest.raises(sb.BenchError, match=f"FF2 did not take FF1's steady Q at edge {k[1]}"):
            race.recheck_run(s, 100, 1.8)


# ---------------------------------------------------------------- the report

def _result(corner, margin, first_fail, edge="fall", rc_ok=True):
    return {"corner": corner, "passes_at_0": margin is not None, "margin": margin,
            "first_fail": first_fail, "beyond_grid": False, "limiting_edge": edge,
            "fails_at_0": [] if margin is not None else ["skew 0 ps, edge 4: planted"],
            "transients": 8, "cpu_seconds": 20.0,
            "recheck": {"ok": rc_ok, "why": [], "below_ps": None, "above_ps": 0.0,
                        "below": None, "above": {"rise": True, "fall": False},
                        "transients": 1, "cpu_seconds": 5.0}}


def test_report_states_the_run_the_sequence_and_the_buffers():
    out = {CELL: {"source": "signed-off", "netlist": "x", "extract_cpu": 0.0,
                  "results": [_result("tt", 335.9, 343.8), _result("ss", None, 0)]}}
    text = race.report(out, "python -m harness.race X --report", "abc1234", ["harness/race.py"])
    assert "`python -m harness.race X --report` at commit abc1234" in text
    assert "harness/race.py from the working tree" in text
    assert "0 0 1 0 1 1 0 0 1 1 0 1 0 0" in text
    assert "FF1's Q rises at 4 and falls at 4, FF2's Q rises at 4 and falls at 4" in text
    assert "sky130_fd_sc_hd__clkbuf_1 -> sky130_fd_sc_hd__clkbuf_1" in text
    assert f"| {CELL} | tt | yes | 335.9 | 343.8 | fall |" in text
    assert f"| {CELL} | ss | NO | fails at 0 |" in text
    assert "- ec_dff_c2mos_1 ss: skew 0 ps, edge 4: planted" in text
    assert not race.passed(out)
    out[CELL]["results"] = [_result("tt", 335.9, 343.8)]
    assert race.passed(out)
    out[CELL]["results"] = [_result("tt", 335.9, 343.8, rc_ok=False)]
    assert not race.passed(out)


# ---------------------------------------------------------------- the command line

def cli(args, tmp_path, **env):
    e = dict(os.environ, EC_BUILD=str(tmp_path / "build"), **env)
    return subprocess.run([sys.executable, "-m", "harness.race", *map(str, args)], cwd=REPO,
                          env=e, capture_output=True, text=True)


def _report_state():
    p = REPORTS / "race.md"
    return p.read_bytes() if p.exists() else None


@pytest.mark.parametrize("args,words", [
    (["sky130_fd_sc_hd__nosuch_1"], ["unknown cell sky130_fd_sc_hd__nosuch_1"]),
    (["ec_nosuch_1"], ["unknown cell ec_nosuch_1"]),
    (["ec_c2_1"], ["cells/ec_c2_1/ec_c2_1.toml:", "is a state-holding cell, not a flip-flop"]),
    ([CELL], ["ec_dff_c2mos_1.pex.spice is missing", "sign the cell off first"]),
    ([CELL, "--netlist", "NOFILE.spice"], ["no netlist NOFILE.spice"]),
    ([CELL, "--netlist", "tests/cases/race_no_clk.spice"], ["has no pin CLK"]),
    ([CELL, "--netlist", "tests/cases/harness_buffer.spice"], ["no .subckt ec_dff_c2mos_1"]),
    ([CELL, "--corners", "tt,xx"], ["unknown corner xx"]),
    ([CELL, "--corners", ","], ["no corner given"]),
    ([CELL, "sky130_fd_sc_hd__dfxtp_1", "--netlist", "tests/cases/race_no_clk.spice"],
     ["--netlist names the netlist of one cell"]),
])
def test_bad_input_one_line_nothing_written(tmp_path, args, words):
    before = _report_state()
    r = cli(args + ["--folder", tmp_path / "runs", "--report"], tmp_path)
    conftest.one_clear_line(r, 2, "race:", *words)
    assert not (tmp_path / "runs").exists()
    assert _report_state() == before


@pytest.mark.parametrize("env", [{"PDK_ROOT": "/nonexistent"}, {"PDK": "nokit"}],
                         ids=["no-root", "unknown-kit"])
def test_nokit(tmp_path, env):
    r = cli([CELL, "--folder", tmp_path / "runs"], tmp_path, **env)
    conftest.one_clear_line(r, 3, "nokit")
    assert not (tmp_path / "runs").exists()


# ---------------------------------------------------------------- the gate on results

FLIPFLOPS = [c for c in conftest.LIBRARY if description.of_cell(c).kind == "flip-flop"]
KIT_FF = "sky130_fd_sc_hd__dfxtp_1"


def gate_problems(out, corners=race.CORNERS):
    """Why the race gate fails on run_cells' results (empty: it passes): a cell at each
    corner, in order, and at every one the pair passes at skew 0 and the re-check agrees."""
    why = [] if out else ["no cell was run"]
    for c, o in out.items():
        got = [r["corner"] for r in o["results"]]
        if got != list(corners):
            why.append(f"{c}: corners {', '.join(got)}, not {', '.join(corners)}")
        for r in o["results"]:
            if not race.passed({c: {"results": [r]}}):
                why.append(f"{c} {r['corner']}: " + "; ".join(
                    r["fails_at_0"] + [f"re-check: {w}" for w in r["recheck"]["why"]]))
    return why


def test_the_library_has_its_flip_flops():
    """The gate runs every flip-flop of the library (cells of kind flip-flop): today the
    two, so that an empty list is never a gate passed."""
    assert {"ec_dff_c2mos_1", "ec_dff_ppc603_1"} <= set(FLIPFLOPS)


def _cells(bad_cell=None, bad_corner=None, how=None):
    out = {}
    for c in ("ec_dff_c2mos_1", "ec_dff_ppc603_1"):
        results = []
        for k in race.CORNERS:
            bad = c == bad_cell and k == bad_corner
            if bad and how == "missing":
                continue
            results.append(_result(k, None if bad and how == "fails at 0" else 200.0,
                                   0 if bad and how == "fails at 0" else 207.8,
                                   rc_ok=not (bad and how == "re-check disagrees")))
        out[c] = {"results": results}
    return out


def test_gate_passes_when_every_corner_passes():
    assert gate_problems(_cells()) == []
    assert gate_problems({}) == ["no cell was run"]


@pytest.mark.parametrize("how", ["fails at 0", "re-check disagrees", "missing"])
@pytest.mark.parametrize("corner", race.CORNERS)
@pytest.mark.parametrize("cell", ["ec_dff_c2mos_1", "ec_dff_ppc603_1"])
def test_gate_fails_when_one_corner_fails(cell, corner, how):
    """One cell at one corner fails at skew 0, has a re-check that disagrees, or was not
    run, while every other cell and corner passes: the gate fails, naming that cell."""
    why = gate_problems(_cells(cell, corner, how))
    assert len(why) == 1 and why[0].startswith(f"{cell}"), why
    assert (corner in why[0]) and ("not tt, ss, ff" in why[0]) == (how == "missing"), why


# ---------------------------------------------------------------- real runs

def slow_clock_pullup(text, factor):
    """Deliberate test bug: in a copy of a flip-flop's extracted netlist, the pull-up of
    its second local clock inverter (the pfet whose gate is the net the CLK-gated
    devices drive, with a terminal on VPWR) gets `factor` times its L. The buffered clock
    then rises late after CLK rises: the master's clock-low pull-up (a pfet on that
    buffered clock) stays on past the edge, so the master is transparent late to D
    falling, while the slave's pull-up side (on the inverted clock) opens on time."""
    lines = text.splitlines()
    devs = [(i, l.split()) for i, l in enumerate(lines) if l.startswith("X")]
    clkb = {n for _, d in devs if d[2] == "CLK" for n in (d[1], d[3]) if n not in ("VPWR", "VGND")}
    assert len(clkb) == 1, clkb
    hits = [(i, d) for i, d in devs if d[2] in clkb and "VPWR" in (d[1], d[3])
            and "pfet" in d[5]]
    assert len(hits) == 1, hits
    i, d = hits[0]
    ls = [t for t in d if t.startswith("l=")]
    assert len(ls) == 1
    lines[i] = " ".join(t if not t.startswith("l=") else f"l={float(t[2:]) * factor:g}" for t in d)
    return "\n".join(lines) + "\n", d[0]


@pytest.fixture(scope="module")
def pex():
    return conftest.signoff_of(CELL).out / f"{CELL}.pex.spice"


@background.fixture(needs=[(c, "extract") for c in FLIPFLOPS])
def runs(folder):
    """One race run (the search and the re-check, a session each) per cell and corner,
    shared by the tests below, in the background as soon as the flip-flops' extractions
    exist (tests/background.py): every flip-flop of the library on its signed-off
    extraction and dfxtp_1 on the harness's extraction of the kit GDS, at tt, ss and ff.
    The table printed (in the job's log) holds each run's transients and ngspice CPU
    seconds."""
    pexes = {c: cell_build(c) / f"{c}.pex.spice" for c in FLIPFLOPS}
    out = race.run_cells(FLIPFLOPS + [KIT_FF], list(race.CORNERS), folder)
    print(race.table(out))
    return SimpleNamespace(out=out, pexes=pexes, folder=folder)


def check_run(o, folder, cell):
    """Every corner of one cell's runs: the margin's bracket a pass and a fail at most
    250/2**5 ps apart (or every grid point passed), the work fixed by count, the result
    saved."""
    for r in o["results"]:
        points = dict(r["points"])
        assert r["transients"] == len(r["points"]) <= 9 + race.BISECTIONS
        assert r["recheck"]["transients"] <= 2
        if r["passes_at_0"] and not r["beyond_grid"]:
            assert points[r["margin"]] is True and points[r["first_fail"]] is False
            assert 0 < r["first_fail"] - r["margin"] <= 250 / 2 ** 5
            assert r["limiting_edge"] in ("rise", "fall", "none", "settled")
        saved = json.loads((folder / cell / r["corner"] / "race.json").read_text())
        assert saved["margin"] == r["margin"] and saved["recheck"]["ok"] == r["recheck"]["ok"]


@pytest.mark.parametrize("cell", FLIPFLOPS)
def test_race_gate_on_the_signed_off_extraction(runs, cell):
    """The gate: the flip-flop's signed-off extraction passes at skew 0 at tt, ss and ff
    and the independent re-check agrees at each."""
    conftest.signoff_of(cell)           # the extraction the runs read is signed off
    o = runs.out[cell]
    assert o["source"] == "signed-off" and Path(o["netlist"]) == runs.pexes[cell]
    check_run(o, runs.folder, cell)
    why = gate_problems({cell: o})
    assert not why, "\n".join(why)


def test_kit_flip_flop_for_the_report(runs):
    """dfxtp_1 on the harness's extraction of the kit GDS, for the report beside ours:
    at every corner a verdict, and the re-check agrees."""
    o = runs.out[KIT_FF]
    assert o["source"] == "kit" and o["extract_cpu"] > 0
    check_run(o, runs.folder, KIT_FF)
    assert [r["corner"] for r in o["results"]] == list(race.CORNERS)
    assert all(r["recheck"]["ok"] for r in o["results"]), race.table({KIT_FF: o})


def test_planted_late_master_fails(pex, tmp_path):
    """The planted fault (slow_clock_pullup, L x10) in a copy of the extraction, through
    --netlist: the pair fails at skew 0 at tt (FF2 takes FF1's new value where FF1's Q
    falls), exit 1; the re-check agrees that it fails."""
    text, dev = slow_clock_pullup(pex.read_text(), 10)
    bad = tmp_path / f"{CELL}_slow_clk.pex.spice"
    bad.write_text(text)
    r = cli([CELL, "--netlist", bad, "--corners", "tt", "--folder", tmp_path / "runs"], tmp_path)
    assert r.returncode == 1, r.stdout + r.stderr
    assert f"| {CELL} | tt | NO | fails at 0 |" in r.stdout
    res = json.loads((tmp_path / "runs" / CELL / "tt" / "race.json").read_text())
    assert not res["passes_at_0"] and res["limiting_edge"] == "fall" and res["transients"] == 1
    assert res["recheck"]["ok"] and res["recheck"]["above"]["fall"] is False
    assert any("FF2 took FF1's new value" in line for line in res["fails_at_0"])


# ---------------------------------------------------------------- ec_dff_ppc603_1's planted fault

FAULT = "ec_dff_ppc603_1"
FAULT_PATCH = REPO / "tests" / "patches" / f"{FAULT}_slow_clock_inverter.patch"
FAULT_FIGURE = f"{FAULT} race test planted fault"
UNMET = REPO / "UNMET.md"


def netlist_schematic(path, cell, out):
    """The SPICE of the Hdl21 module `cell` of a schematic file (the cell's own or a
    patched copy)."""
    spec = importlib.util.spec_from_file_location(f"schematic_{abs(hash(str(path)))}", path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    with open(out, "w") as f:
        hdl21.netlist(getattr(mod, cell), dest=f, fmt="spice")
    return out


def devices_of(pex, out):
    """The extraction without its parasitic capacitors (netgen counts each as a device):
    the netlist the race runs on, transistor for transistor."""
    lines = Path(pex).read_text().splitlines()
    kept = [l for l in lines if not l.startswith("C")]
    assert all(l[:1] in ("", "*", ".", "+", "X") for l in kept), "an element other than X or C"
    assert len(kept) < len(lines)
    Path(out).write_text("\n".join(kept) + "\n")
    return out


@pytest.fixture(scope="module")
def fault_copy(tmp_path_factory):
    """The patch applied to a copy of cells/ec_dff_ppc603_1/; the copy's stick compiled
    and extracted as the sign-off does; its devices compared in netgen with the patched
    schematic and with the cell's own."""
    root = tmp_path_factory.mktemp("ppc603_fault")
    src = root / "cells" / FAULT
    shutil.copytree(cell_src(FAULT), src)
    p = subprocess.run(["patch", "-p1", "--no-backup-if-mismatch", "-i", str(FAULT_PATCH)],
                       cwd=root, capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    s = Signoff(FAULT, stick=src / f"{FAULT}.stick", out=root / "out")
    s.compile()
    s.extract()
    pex = s.out / f"{FAULT}.pex.spice"
    devices = devices_of(pex, root / "devices.spice")
    refs = {k: netlist_schematic(folder / f"{FAULT}.schematic.py", FAULT, root / f"{k}_ref.spice")
            for k, folder in (("patched", src), ("own", cell_src(FAULT)))}
    return SimpleNamespace(root=root, pex=pex, lvs={k: lvs(devices, ref, FAULT, root / f"lvs_{k}")
                                                    for k, ref in refs.items()})


def test_planted_fault_copy_is_the_patch(fault_copy):
    """The copy's extraction is the patched schematic (netgen), and not the cell's own:
    the fault is exactly what the patch says."""
    assert fault_copy.lvs["patched"] == (True, "circuits match uniquely")
    assert fault_copy.lvs["own"][0] is False, fault_copy.lvs["own"]


def unmet_rows(figure, path=UNMET):
    """The rows of UNMET.md's "Figures not met" whose figure is `figure`."""
    tables = unmet.read_tables(path, Path(path).read_text())
    return [row for _, row in tables["Figures not met"] if row["figure"] == figure]


def fault_problems(results, rows, corners=race.CORNERS):
    """Why the planted fault's race verdicts and UNMET.md disagree (empty: they agree).
    Every corner must have a verdict (a lost corner is no result). The fault is caught
    where the pair of the copy fails at skew 0 at some corner by the race verdict itself:
    then UNMET.md has no row for it; not caught, one row."""
    got = [r["corner"] for r in results]
    if got != list(corners):
        return [f"corners {', '.join(got)}, not {', '.join(corners)}"]
    why = []
    caught = [r["corner"] for r in results if not r["passes_at_0"]]
    if caught and rows:
        why.append(f"caught (fails at skew 0 at {', '.join(caught)}), yet UNMET.md has "
                   f"{len(rows)} row(s) '{FAULT_FIGURE}'")
    if not caught and len(rows) != 1:
        why.append(f"not caught (passes at skew 0 at every corner), and UNMET.md has "
                   f"{len(rows)} rows '{FAULT_FIGURE}' under 'Figures not met', not one")
    return why


@pytest.mark.parametrize("fails_at", [(), ("tt",), ("ss",), ("ff",), ("tt", "ss", "ff")])
@pytest.mark.parametrize("n_rows", [0, 1, 2])
def test_fault_and_unmet_agree(fails_at, n_rows):
    """Caught at any one corner (or all) with no row, or caught nowhere with one row,
    agree; every other pairing is a problem."""
    results = [_result(k, None if k in fails_at else 150.0, 0 if k in fails_at else 157.8)
               for k in race.CORNERS]
    rows = [{"figure": FAULT_FIGURE}] * n_rows
    agree = (n_rows == 0) if fails_at else (n_rows == 1)
    assert (fault_problems(results, rows) == []) is agree


@pytest.mark.parametrize("corner", race.CORNERS)
def test_fault_result_with_a_lost_corner_is_no_result(corner):
    for n_rows in (0, 1):
        rows = [{"figure": FAULT_FIGURE}] * n_rows
        results = [_result(k, 150.0, 157.8) for k in race.CORNERS if k != corner]
        assert fault_problems(results, rows) == [f"corners {', '.join(c for c in race.CORNERS if c != corner)}, not tt, ss, ff"]


def test_unmet_rows_read_the_figures_table(tmp_path):
    """The row is found by its figure column in "Figures not met" alone; a file without
    the table is an error, never no row."""
    assert unmet_rows("ec_dff_c2mos_1 PDP pseudorandom at ss") != []
    assert unmet_rows("ec_dff_hlff_1") == []                # a "Not built yet" row
    bad = tmp_path / "UNMET.md"
    bad.write_text("# nothing\n")
    with pytest.raises(unmet.UnmetError, match="no '## Figures not met' table"):
        unmet_rows(FAULT_FIGURE, bad)
    with pytest.raises(FileNotFoundError):
        unmet_rows(FAULT_FIGURE, tmp_path / "none.md")


def test_planted_slow_clock_inverter(fault_copy, runs, tmp_path):
    """The patched copy's pair at skew 0 at tt, ss and ff, the race verdict alone (one
    transient of the search's bench a corner: whether the pair races is all the fault
    can change; its margin and re-check are the report's): caught (fails at some corner)
    with no row in UNMET.md, or not caught with its row there (a listed miss). The same
    run on the cell's own extraction is the first point of the gate's search (runs),
    which passes at every corner."""
    assert fault_copy.lvs["patched"] == (True, "circuits match uniquely")
    pins = race.pins_of(FAULT)
    results = sb.run_parallel([
        lambda k=k: race.run_corner(fault_copy.pex, FAULT, pins, k, tmp_path / k, grid=(0.0,),
                                    bisections=0, recheck_too=False)
        for k in race.CORNERS])
    for r in results:
        assert r["transients"] == 1 and r["points"] == [(0.0, r["passes_at_0"])]
    own = {r["corner"]: r for r in runs.out[FAULT]["results"]}
    assert all(own[k]["points"][0] == (0.0, True) for k in race.CORNERS)
    why = fault_problems(results, unmet_rows(FAULT_FIGURE))
    assert not why, "\n".join(why)
