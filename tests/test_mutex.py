"""ec_mutex_1, the arbiter: its description, its request-skew sweep on the signed-off
extraction (signoff/mutex_sweep.py, the mission's Release 1 proof), the mission's
planted fault (the metastability filter removed), the sweep's limits tried just
past and just inside on each side at tt and ss, its selections (first request,
last rise, narrowest bracket, worst point) on unequal inputs in both orders, and
missing, truncated or garbled waveforms."""
import json
import re
import subprocess
import sys

import numpy as np
import pytest

from common import description
from common.description import DescriptionError
from common.paths import REPO
from signoff import mutex_sweep as ms
from signoff import spicebench as sb
from conftest import extracted_copy, signoff_of

CELL = "ec_mutex_1"
TOML = description.path_of(CELL)
STICK = REPO / "cells" / CELL / f"{CELL}.stick"
EPS = 1e-6


# ---------------------------------------------------------------- description

def test_arbiter_states_and_arcs():
    d = description.of_cell(CELL)
    assert d.kind == "arbiter" and d.rows == 2
    # never two grants; with both requests up the grant holds where it is
    assert sorted(d.states()) == [((0, 0), (0, 0)), ((0, 1), (0, 1)), ((1, 0), (1, 0)),
                                  ((1, 1), (0, 1)), ((1, 1), (1, 0))]
    assert not d.decided((1, 1), (0, 0))            # the race: never driven
    arcs = {(a.pin, a.out): a for a in d.arcs()}
    assert list(arcs[("R1", "G1")].edges) == ["rise", "fall"]
    assert arcs[("R1", "G1")].sense == "positive_unate"
    # the release hands the grant over: R1 falling raises G2 (and R2 falling G1)
    assert list(arcs[("R1", "G2")].edges) == ["rise"]
    assert arcs[("R1", "G2")].edges["rise"] == [((1, 1), (1, 0))]
    assert arcs[("R1", "G2")].sense == "negative_unate"
    assert list(arcs[("R2", "G1")].edges) == ["rise"]


def _edited(tmp_path, old, new):
    text = TOML.read_text()
    assert old in text, old
    p = tmp_path / TOML.name
    p.write_text(text.replace(old, new, 1))
    return p


BROKEN = [
    ("two grants held", "H H : L H : N N", "H H : L H : H H", "raises two grants", 35),
    ("lone request not granted", "H L : - - : H L", "H L : - - : L L", "R1 alone is not granted", 32),
    ("grant role", 'G1   = "output grant"', 'G1   = "output data"', "role grant", 9),
    ("X outside an arbiter", 'kind = "arbiter"', 'kind = "state-holding"', "X (a race) in an arbiter only", 36),
]


@pytest.mark.parametrize("what,old,new,words,line", BROKEN, ids=[b[0] for b in BROKEN])
def test_bad_arbiter_description_names_file_and_line(tmp_path, what, old, new, words, line):
    p = _edited(tmp_path, old, new)
    with pytest.raises(DescriptionError) as e:
        description.load(p, CELL)
    assert words in str(e.value) and f"{p}:{line}:" in str(e.value)


def test_model_gives_x_only_at_the_race():
    """The Verilog model agrees with the description on the extracted simulation's
    stimulus (no race in it) and gives x on both grants when both requests rise from
    no grant at once."""
    from signoff.sim_cell import check_model, stimulus
    from signoff.verilog_model import run_model
    d = description.of_cell(CELL)
    seq = stimulus(d)
    assert all(d.decided(w, s) for (w, s) in zip(seq, [None] + check_model(d, seq)[:-1]) if s)
    got, _ = run_model(d, [(0, 0), (1, 1), (1, 0), (0, 0)])
    assert got == [(0, 0), (None, None), (1, 0), (0, 0)]


# ---------------------------------------------------------------- the sweep on the cell

def test_signed_off_sweep_meets_the_mission():
    """The sign-off's skew stage (tt and ss, extracted netlist) wrote its figures: the
    grid holds at least 41 skews from -100 to +100 ps with 0 and +-1 ps, both grants
    won on either side, no point failed, the PNG exists."""
    s = signoff_of(CELL)
    assert "skew" in s.stages()
    data = json.loads((s.out / "skew" / "skew.json").read_text())
    grid = data["grid_ps"]
    assert len(grid) >= 41 and min(grid) == -100 and max(grid) == 100
    assert {0.0, 1.0, -1.0} <= set(grid)
    assert data["ok"] and set(data["corners"]) == {"tt", "ss"}
    for c, r in data["corners"].items():
        pts = r["points"]
        assert len(pts) == len(grid) + ms.REFINE
        assert not [p for p in pts if p["why"]]
        assert {p["winner"] for p in pts if p["skew_ps"] < -1} == {1}    # R2 first: G2
        assert {p["winner"] for p in pts if p["skew_ps"] > 1} == {0}
        big, slow = ms.worst(pts)
        assert big["overlap_v"] < ms.OVERLAP_FRAC * r["vdd"]
        assert slow["settle_ns"] < ms.SETTLE_NS[c]
    assert (s.out / "skew" / "skew_sweep.png").stat().st_size > 1000


# Deliberate test bug: the mission's planted fault, as an edit of a copy of the stick
# diagram that removes the metastability filter: each grant's pull-up pfet takes its
# source from VPWR instead of the other latch node, so the output stages are plain
# inverters on o1 and o2.
NO_FILTER = [
    ("cont p1 K5 o2\n", "cont p1 K5 VPWR\n"),
    ("pcont A HI o2\nli o2 A,HI K5,HI K5,p1\n", "li VPWR K5,p1 K5,VPWR\n"),
    ("cont p2 K2 o1\n", "cont p2 K2 VPWR\n"),
    ("pcont D UHI o1\nli o1 D,UHI K2,UHI K2,p2\n", "li VPWR K2,p2 K2,VPWR\n"),
]


def test_filter_removed_raises_both_grants(tmp_path):
    """Plain inverters as the output stages: at the balance of the latch both grants
    rise together. The smallest run that must see it is the sweep's one point at skew
    0 (the grid's balance point) at tt: on the faulted copy's extraction that point fails
    for that reason, while the same point of the signed-off cell's sweep (the same bench
    at tt, in its skew.json) passes with its smaller grant under the limit."""
    text = STICK.read_text()
    for old, new in NO_FILTER:
        assert old in text, old
        text = text.replace(old, new, 1)
    text = ("# DELIBERATE TEST BUG (tests/test_mutex.py): the metastability filter removed,\n"
            "# each grant's pull-up pfet on VPWR instead of the other latch node.\n" + text)
    s = extracted_copy(tmp_path, CELL, text)
    ok, results, texts = ms.check(s.out / f"{CELL}.pex.spice", s.desc, tmp_path / "skew",
                                  corners=("tt",), skews=(0.0,))
    assert not ok
    (point,) = [p for p in results["tt"] if p["skew_ps"] == 0.0]
    assert "both grants up" in point["why"], texts["tt"]
    assert point["overlap_v"] >= ms.OVERLAP_FRAC * sb.CORNERS["tt"][1]
    signed = json.loads((signoff_of(CELL).out / "skew" / "skew.json").read_text())
    (same,) = [p for p in signed["corners"]["tt"]["points"] if p["skew_ps"] == 0.0]
    assert not same["why"] and same["overlap_v"] < ms.OVERLAP_FRAC * sb.CORNERS["tt"][1]


# ---------------------------------------------------------------- the judge's limits

T = np.linspace(0.0, ms.T_END_NS * 1e-9, 4001)


def _ramp(t_ns, vdd, width_ns=0.05):
    return np.clip((T - t_ns * 1e-9) / (width_ns * 1e-9), 0.0, 1.0) * vdd


def _wave(vdd, winner=0, settle_ns=0.8, glitch_v=0.0, glitch_on=1, end_lo=0.0, late=None,
          early_rise=False):
    """Synthetic waveforms: requests at 0.5 ns (50 % at 0.525 ns; the request `late`, 0
    or 1, 0.4 ns later), the winner's grant reaching 90 % of VDD `settle_ns` after the
    first request (early_rise: after a first pulse to 95 % of VDD at 0.3 ns), the loser
    glitching to glitch_v while the winner is at the same level (so the smaller of the
    two is glitch_v)."""
    r1 = _ramp(0.9 if late == 0 else 0.5, vdd)
    r2 = _ramp(0.9 if late == 1 else 0.5, vdd)
    t50 = 0.525
    rise = t50 + settle_ns - 0.9 * 0.1        # 90 % of a 0.1 ns ramp
    g_win = _ramp(rise, vdd, 0.1)
    if early_rise:
        g_win = np.maximum(g_win, np.where(abs(T - 0.35e-9) < 0.05e-9, 0.95 * vdd, 0.0))
    g_lose = np.full_like(T, end_lo)
    if glitch_v:
        g_lose = np.maximum(g_lose, np.where(abs(T - 0.3e-9) < 0.02e-9, glitch_v, 0.0))
        g_win = np.maximum(g_win, np.where(abs(T - 0.3e-9) < 0.02e-9, glitch_v + 0.05, 0.0))
    g = (g_win, g_lose) if winner == 0 else (g_lose, g_win)
    if glitch_on == 0:       # the glitch on the other grant being the smaller one
        g = (g[1], g[0])
    return T, r1, r2, g[0], g[1]


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("winner", [0, 1])
@pytest.mark.parametrize("side,factor,fails", [("above", 1 + EPS, True), ("below", 1 - EPS, False)])
def test_overlap_limit_just_past_and_inside(corner, winner, side, factor, fails):
    vdd = sb.CORNERS[corner][1]
    p = ms.judge(*_wave(vdd, winner, glitch_v=factor * ms.OVERLAP_FRAC * vdd), vdd, 0.0,
                 ms.SETTLE_NS[corner])
    assert ("both grants up" in p["why"]) is fails
    assert p["winner"] == winner


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("winner", [0, 1])
@pytest.mark.parametrize("side,factor,fails", [("above", 1 + EPS, True), ("below", 1 - EPS, False)])
def test_settle_bound_just_past_and_inside(corner, winner, side, factor, fails):
    vdd = sb.CORNERS[corner][1]
    bound = ms.SETTLE_NS[corner]
    p = ms.judge(*_wave(vdd, winner, settle_ns=factor * bound), vdd, 0.0, bound)
    assert ("settled" in p["why"]) is fails
    assert p["settle_ns"] == pytest.approx(factor * bound, abs=0.01)


@pytest.mark.parametrize("g1_end,g2_end", [(1.0, 1.0), (0.0, 0.0), (0.85, 0.0), (1.0, 0.15)])
def test_not_exactly_one_grant_at_the_end_fails(g1_end, g2_end):
    vdd = 1.8
    t, r1, r2, g1, g2 = _wave(vdd, 0)
    g1 = np.where(T > 3e-9, g1_end * vdd, g1)
    g2 = np.where(T > 3e-9, g2_end * vdd, g2)
    p = ms.judge(t, r1, r2, g1, g2, vdd, 0.0, 4.0)
    assert "not exactly one grant" in p["why"] and p["winner"] is None


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("winner", [0, 1])
@pytest.mark.parametrize("which", ["winner high", "loser low"])
def test_one_grant_at_the_end_limits(corner, winner, which):
    """At the end the winner above 90 % of VDD and the loser under 10 %: just inside
    passes, just past fails (neither then counts as the winner)."""
    vdd = sb.CORNERS[corner][1]
    for margin, ok in ((EPS, True), (-EPS, False)):
        t, r1, r2, g1, g2 = _wave(vdd, winner)
        g = [g1, g2]
        if which == "winner high":
            g[winner] = np.where(T > 3e-9, (ms.END_HI + margin) * vdd, g[winner])
        else:
            g[1 - winner] = np.where(T > 3e-9, (ms.END_LO - margin) * vdd, g[1 - winner])
        p = ms.judge(t, r1, r2, g[0], g[1], vdd, 0.0, ms.SETTLE_NS[corner])
        if ok:
            assert p["why"] == "" and p["winner"] == winner, p
        else:
            assert "not exactly one grant" in p["why"] and p["winner"] is None, p


@pytest.mark.parametrize("late", [0, 1], ids=["R1 late", "R2 late"])
@pytest.mark.parametrize("winner", [0, 1])
def test_settle_counts_from_the_first_request(late, winner):
    """Requests 400 ps apart, in either order: the settle time runs from the earlier
    request's crossing (from the later one it would read 400 ps less)."""
    p = ms.judge(*_wave(1.8, winner, settle_ns=1.0, late=late), 1.8, 0.0, 4.0)
    assert p["settle_ns"] == pytest.approx(1.0, abs=0.01), p
    assert p["pin_skew_ps"] == pytest.approx(400.0 if late == 1 else -400.0, abs=1.0)


@pytest.mark.parametrize("winner", [0, 1])
def test_settle_is_the_last_rise_of_the_grant(winner):
    """A winning grant that rose through 90 %, fell back and rose again settled at its
    last rise, not its first."""
    bound = ms.SETTLE_NS["tt"]
    p = ms.judge(*_wave(1.8, winner, settle_ns=1.01 * bound, early_rise=True), 1.8, 0.0, bound)
    assert p["settle_ns"] == pytest.approx(1.01 * bound, abs=0.01) and "settled" in p["why"]


def test_a_request_that_never_rose_stops_the_sweep():
    t, r1, r2, g1, g2 = _wave(1.8, 0)
    with pytest.raises(ms.SweepError, match="a request never rose at the pin"):
        ms.judge(t, r1, np.zeros_like(r2), g1, g2, 1.8, 0.0, 4.0)


def test_a_winner_that_never_rose_through_90_percent_fails():
    """Deliberate test bug: the winning grant high from the start (it never rose)."""
    t, r1, r2, g1, g2 = _wave(1.8, 0)
    p = ms.judge(t, r1, r2, np.full_like(g1, 1.8), g2, 1.8, 0.0, 4.0)
    assert "never rose through 90 %" in p["why"] and p["settle_ns"] is None


@pytest.mark.parametrize("narrow", ["left", "right"])
def test_bracket_takes_the_narrowest_change(narrow):
    """Two places where the winner changes, the narrower on either side: the bisection
    goes to the narrower (the widest would be a swap of min and max)."""
    wide, tight = ((-3.0, 1), (-1.0, 0)), ((2.0, 0), (2.5, 1))
    if narrow == "left":
        wide, tight = ((2.0, 1), (4.0, 0)), ((-3.0, 0), (-2.5, 1))
    pts = [dict(skew_ps=s, winner=w) for s, w in wide + tight]
    for order in (pts, pts[::-1]):
        a, b = ms.bracket(order)
        assert (a["skew_ps"], b["skew_ps"]) == (tight[0][0], tight[1][0])


def test_conclude_fails_a_corner_on_any_failing_point():
    good = [dict(skew_ps=float(s), why="") for s in (-1, 0, 1)]
    assert ms.conclude(good, (good[0], good[1]))[0]
    bad = good[:1] + [dict(skew_ps=0.0, why="both grants up")] + good[2:]
    assert not ms.conclude(bad, (good[0], good[2]))[0]
    ok, pts = ms.conclude(good, None)              # the winner never changes
    assert not ok and pts[-1]["why"] == "the winner never changes over the grid"
    assert not ms.conclude([], (None, None))[0]   # no point: nothing passed


@pytest.mark.parametrize("failing", ["tt", "ss"])
def test_one_corner_failing_fails_the_sweep(monkeypatch, failing):
    """tt and ss, one corner failing while the other passes: the sweep fails. (Each
    corner's run is replaced by its made-up verdict.)"""
    monkeypatch.setattr(ms, "run_corner", lambda netlist, desc, outdir, corner, skews:
                        (corner != failing, [], f"{corner}\n"))
    d = description.of_cell(CELL)
    ok, _, texts = ms.check("x.spice", d, "out", ("tt", "ss"))
    assert not ok and set(texts) == {"tt", "ss"}
    monkeypatch.setattr(ms, "run_corner", lambda *a: (True, [], ""))
    assert ms.check("x.spice", d, "out", ("tt", "ss"))[0]
    assert not ms.check("x.spice", d, "out", ())[0]          # no corner: no pass


def test_worst_takes_the_greatest_in_either_order():
    a = dict(skew_ps=-1.0, overlap_v=0.01, settle_ns=0.5)
    b = dict(skew_ps=1.0, overlap_v=0.002, settle_ns=2.0)
    for pts in ([a, b], [b, a]):
        big, slow = ms.worst(pts)
        assert big is a and slow is b
    c = dict(skew_ps=0.0, overlap_v=0.0, settle_ns=None)     # no settle: the slowest
    assert ms.worst([a, c, b])[1] is c


def test_bracket_is_where_the_winner_changes():
    pts = [dict(skew_ps=s, winner=w) for s, w in ((-2, 1), (-1, 1), (1, 0), (2, 0), (0.5, 0))]
    a, b = ms.bracket(pts)
    assert (a["skew_ps"], b["skew_ps"]) == (-1, 0.5)
    assert ms.bracket([dict(skew_ps=s, winner=0) for s in (-1, 1)]) is None


def test_garbled_or_missing_waveform_fails(tmp_path):
    with pytest.raises(ms.SweepError, match="no waveform"):
        ms.read_wave(tmp_path / "none.txt")
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(ms.SweepError, match="no waveform"):
        ms.read_wave(tmp_path / "empty.txt")
    bad = tmp_path / "bad.txt"
    bad.write_text(" time v(r0) v(r1) v(g0) v(g1)\n 0 0 0 0 0\n 1e-12 0 0 0 zz\n 2e-12 0 0 0 0\n")
    with pytest.raises(ms.SweepError, match="unparsed"):
        ms.read_wave(bad)
    cols = tmp_path / "cols.txt"
    cols.write_text(" time v(r0) v(r1) v(g0)\n 0 0 0 0\n 1e-12 0 0 0\n 2e-12 0 0 0\n")
    with pytest.raises(ms.SweepError, match="columns"):
        ms.read_wave(cols)


HEAD = " time v(r0) v(r1) v(g0) v(g1)\n"


@pytest.mark.parametrize("body,words", [
    (" 0 0 0 0 0\n 1e-12 0 0 0 0\n 2e-12 0 0", ":4: 3 columns, not 5"),
    (" 0 0 0 0 0\n 1e-12 0 0 0 nan\n 2e-12 0 0 0 0\n", ":3: a value that is not finite"),
    (" 0 0 0 0 0\n 1e-12 0 0 1e400 0\n 2e-12 0 0 0 0\n", ":3: a value that is not finite"),
    (" 0 0 0 0 0\n 1e-12 0 0 0 0x\n 2e-12 0 0 0 0\n", ":3: unparsed line"),
    (" 0 0 0 0 0\n\n\n", ": no waveform"),
], ids=["cut mid-line", "NaN", "overflow", "garbled", "one line"])
def test_truncated_or_garbled_waveform_names_its_line(tmp_path, body, words):
    """Deliberate test bug: a waveform file cut short or garbled: the point stops the
    sweep, naming the file and line (a NaN would otherwise pass the overlap limit)."""
    f = tmp_path / "point0.txt"
    f.write_text(HEAD + body)
    with pytest.raises(ms.SweepError, match=re.escape(str(f)) + words):
        ms.read_wave(f)


def test_a_run_that_stopped_early_fails():
    t, r1, r2, g1, g2 = _wave(1.8, 0)
    keep = T < 5e-9
    with pytest.raises(ms.SweepError, match="stopped"):
        ms.judge(t[keep], r1[keep], r2[keep], g1[keep], g2[keep], 1.8, 0.0, 4.0)


def test_cli_without_netlist_fails(tmp_path):
    p = subprocess.run([sys.executable, "-m", "signoff.mutex_sweep", str(tmp_path / "none.spice"),
                        CELL, str(tmp_path / "out")], cwd=REPO, capture_output=True, text=True)
    assert p.returncode == 1 and "no netlist" in p.stderr
    assert not (tmp_path / "out").exists()


def test_not_an_arbiter_is_refused():
    with pytest.raises(ms.SweepError, match="not a two-request arbiter"):
        ms.pins(description.of_cell("ec_c2_1"))


# ---------------------------------------------------------------- energy of a hand-over

def test_arc_energy_shares_an_event_that_moves_two_outputs():
    """views/liberty.arc_energy: each rising output's C VDD^2 and the pin's own energy
    come out, the rest is shared among the outputs the event moves, and the larger
    start state is kept whichever comes first."""
    from views.liberty import arc_energy
    vdd, load, own = 1.8, 0.01, 0.002                       # V, pF, pJ
    res = {"one": {"qdd": -0.08e-12}, "two": {"qdd": -0.09e-12}}   # C drawn from VPWR
    one = dict(key="one", load=load, rising=1, moved=1)     # a lone grant rises
    two = dict(key="two", load=load, rising=1, moved=2)     # hand-over: one falls, one rises
    e_one = vdd * 0.08 - load * vdd ** 2 - own
    e_two = (vdd * 0.09 - load * vdd ** 2 - own) / 2
    assert e_one > e_two
    for pts in ([one, two], [two, one]):
        assert arc_energy(res, pts, vdd, own) == pytest.approx(e_one)
    res["two"]["qdd"] = -0.3e-12                            # now the hand-over is larger
    for pts in ([one, two], [two, one]):
        assert arc_energy(res, pts, vdd, own) == pytest.approx((vdd * 0.3 - load * vdd ** 2 - own) / 2)
