"""The Liberty finder (harness/liberty_sweep.py) on analytic Clk-to-Q curves
(tests/cases/liberty_curves.json): the same Liberty figures as the harness's finder
(sweep.find with sweep.liberty_setup and sweep.liberty_hold) from far fewer points, the
curves' closed forms, the order of its choices, its fallback, its errors, and the
hints harness/constraints.py gives it. No simulator runs here."""
import json
import math

import pytest

from common.paths import REPO
from harness import liberty_sweep as ls
from harness.constraints import COUNTS, Hints
from harness.sweep import Point, SweepError, find, liberty_hold, liberty_setup

CURVES = json.loads((REPO / "tests/cases/liberty_curves.json").read_text())["curves"]
KINDS = ("setup", "hold")
# the curves moved right by these (ns): edges at many places on the sweep's grid
SHIFTS = [k * 0.0131 for k in range(9)]
PS = 1e-3


def measure_of(c, shift=0.0, count=None):
    """measure(x) of a curve moved right by shift; count, a list, gets each x run."""
    t0 = c["t0"] + shift

    def measure(x):
        if count is not None:
            count.append(x)
        if x <= t0:
            return Point(x, offset=x, clk_q=None, captured=False)
        return Point(x, offset=x, clk_q=c["a"] + c["b"] / (x - t0), captured=True)
    return measure


def edge_of(c, shift):
    """The closed-form push-out edge of the curve moved right by shift (its top point,
    and so its limit, moves too)."""
    top = c["a"] + c["b"] / (c["hi"] - c["t0"] - shift)
    return c["t0"] + shift + c["b"] / (1.1 * top - c["a"])


def d_to_q(c, shift, x):
    t0 = c["t0"] + shift
    return x + c["a"] + c["b"] / (x - t0)


def old(c, shift, kind):
    r = find(measure_of(c, shift), c["lo"], c["hi"], COUNTS)
    return (liberty_setup(r) if kind == "setup" else liberty_hold(r)), r


def new(c, shift, kind, **kw):
    return ls.find_liberty(measure_of(c, shift), c["lo"], c["hi"], kind, COUNTS, **kw)


def test_closed_forms_in_the_case_file():
    for c in CURVES.values():
        top = c["a"] + c["b"] / (c["hi"] - c["t0"])
        assert c["edge"] == pytest.approx(c["t0"] + c["b"] / (1.1 * top - c["a"]), abs=1e-9)
        assert c["opt"] == pytest.approx(c["t0"] + math.sqrt(c["b"]), abs=1e-9)


@pytest.mark.parametrize("name", CURVES)
@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("hint", ["none", "above", "below"])
def test_same_figures_as_the_harness_finder(name, kind, hint):
    """At every shift: the push-out edge within 0.5 ps of sweep.find's (the hold, and
    the setup where the optimum lies below the edge); the setup above the edge within
    0.5 ps of sweep.find's or at a D-to-Q within 0.1 ps of the curve's least."""
    c = CURVES[name]
    for shift in SHIFTS:
        h = {"none": None, "above": c["edge"] + shift + 0.010,
             "below": c["edge"] + shift - 0.030}[hint]
        want, r = old(c, shift, kind)
        got = new(c, shift, kind, hint=h)
        assert got["fallback"] is None
        assert abs(got["stable_boundary"] - r["stable_boundary"]) <= 0.5 * PS, (shift, got, r)
        if kind == "hold" or c["opt"] < c["edge"]:
            assert abs(got["liberty"] - want) <= 0.5 * PS, (shift, got["liberty"], want)
        else:
            least = d_to_q(c, shift, c["opt"] + shift)
            assert abs(got["liberty"] - want) <= 0.5 * PS or \
                d_to_q(c, shift, got["liberty"]) <= least + 0.1 * PS, (shift, got, want)


@pytest.mark.parametrize("name", CURVES)
@pytest.mark.parametrize("kind", KINDS)
def test_figures_match_the_closed_forms(name, kind):
    """The push-out edge at most one bracket above the closed form: the bracket the
    grid's bisection ends on (its 64th part of a grid step, finer where the failure
    bisection narrowed it, and no finer than TOL); the setup at the larger of the edge
    and the optimum."""
    c = CURVES[name]
    for shift in SHIFTS:
        got = new(c, shift, kind)
        edge = edge_of(c, shift)
        res = got["stable_resolution"]
        assert min(ls.TOL, got["coarse_step"] / 64) / 2 <= res <= got["coarse_step"] / 64 + 1e-12
        assert edge - 0.01 * PS <= got["stable_boundary"] <= edge + res + 0.01 * PS, (shift, got)
        if kind == "setup" and c["opt"] > c["edge"]:
            assert got["liberty"] == pytest.approx(c["opt"] + shift, abs=0.5 * PS), (shift, got)
        else:
            assert got["liberty"] == got["stable_boundary"]


def test_a_third_of_the_harness_finders_transients():
    """Counted, never timed: over every curve, kind and shift, sweeps hinted 10 ps above
    their edge (as a neighbouring table point's edge hints them) take at most a third
    of sweep.find's points, and unhinted ones (the table's first point) at most half."""
    old_n = hinted = unhinted = 0
    for c in CURVES.values():
        for kind in KINDS:
            for shift in SHIFTS:
                xs = []
                find(measure_of(c, shift, xs), c["lo"], c["hi"], COUNTS)
                old_n += len(set(xs))
                hinted += new(c, shift, kind, hint=edge_of(c, shift) + 0.01)["transients"]
                unhinted += new(c, shift, kind)["transients"]
    assert hinted <= old_n / 3 and unhinted <= old_n / 2, (hinted, unhinted, old_n)


def test_setup_is_the_larger_of_the_edge_and_the_optimum_in_either_order():
    """Optimum above the edge: the optimum; below it: the edge. A min taken for the max
    (or the edge always, or the optimum always) fails one of the two."""
    above, below = CURVES["minimum above the edge"], CURVES["minimum below the edge"]
    assert above["opt"] > above["edge"] and below["opt"] < below["edge"]
    a = new(above, 0.0, "setup")
    assert a["min_found"] == "vertex" and a["liberty"] == a["opt_offset"] > a["stable_boundary"]
    assert a["liberty"] == pytest.approx(above["opt"], abs=0.3 * PS)
    b = new(below, 0.0, "setup")
    assert b["min_found"] == "edge" and b["liberty"] == b["stable_boundary"]
    assert 0 <= b["liberty"] - below["edge"] <= b["stable_resolution"]


def test_least_d_to_q_is_the_least_not_the_greatest():
    """On D-to-Q with its least inside the three points and with the least at either
    end (the finder steps out toward it), the vertex is at the least, whichever side
    the greater points lie."""
    for opt in (0.100, 0.103, 0.097, 0.093):
        def measure(x):
            # a stable point everywhere above 0.05; D-to-Q = 0.4 + 50 (x - opt)^2 + x - x
            return Point(x, offset=x, clk_q=0.4 + 50 * (x - opt) ** 2 - x + 0.1, captured=True)
        s = ls.Points(measure)
        s.top, s.limit = 0.3, 10.0            # every point stable
        s.sim(0.05)
        x, m, how = ls.least_d_to_q(s, guess=0.1)
        assert how == "vertex" and x == pytest.approx(opt, abs=1e-6), (opt, x)
        assert m == pytest.approx(0.5, abs=1e-9)


def test_parabola_vertex():
    assert ls.parabola_vertex([(0, 1), (1, 0), (2, 1)]) == pytest.approx((1, 0))
    assert ls.parabola_vertex([(0, 4), (1, 1), (3, 1)]) == pytest.approx((2, 0))
    assert ls.parabola_vertex([(0, 0), (1, 1), (2, 0)]) is None     # opens downward


def test_bracket_is_the_highest_unstable_and_the_lowest_stable_point():
    """Simulated in either order, the bracket is the same pair."""
    c = CURVES["minimum below the edge"]
    xs = [-0.2, 0.17, 0.19, 0.5]
    for order in (xs, xs[::-1]):
        s = ls.Points(measure_of(c))
        s.top, s.limit = 0.3125, 1.1 * 0.3125
        for x in order:
            s.sim(x)
        assert s.bracket() == (0.17, 0.19)


def test_points_read_from_monotone_neighbours_are_not_run():
    c = CURVES["minimum below the edge"]
    runs = []
    s = ls.Points(measure_of(c, count=runs))
    s.top, s.limit = 0.3125, 1.1 * 0.3125
    s.sim(-0.2)      # fails
    s.sim(0.3)       # stable
    assert s.captured(-0.3) is False and s.stable(0.6) is True and s.captured(0.4) is True
    assert s.stable(-0.25) is False
    assert runs == [-0.2, 0.3]
    s.stable(0.1)    # between them: run
    assert runs == [-0.2, 0.3, 0.1]


def test_a_curve_that_is_not_monotone_falls_back_to_the_harness_finder():
    """Clk-to-Q with a ripple of 4 ps every 0.7 ps (no flip-flop should have one, but a
    bench's time steps can add a small one): the unhinted setup sweep simulates a stable
    point below an unstable one, and gives sweep.find's own figures, saying why, its
    simulated points reused. (The finder checks monotonicity only on the points it
    simulates: a ripple between them goes unseen, and the hinted sweeps here miss it.)"""
    c = CURVES["minimum below the edge"]
    base = measure_of(c)

    def measure(x):
        p = base(x)
        if p.captured:
            p.clk_q += 0.004 * math.sin(2 * math.pi * x / 0.0007)
        return p

    r = find(measure, c["lo"], c["hi"], COUNTS)
    got = ls.find_liberty(measure, c["lo"], c["hi"], "setup", COUNTS)
    assert got["fallback"] == "a stable point lies below an unstable one"
    assert got["liberty"] == liberty_setup(r) and got["parts"]["fallback"] > 0
    assert got["transients"] == len({p["x"] for p in r["points"]} | set(
        x for x in (p["x"] for p in got["points"])))


@pytest.mark.parametrize("name,words", [("never captures", "no stable point"),
                                        ("not stable at the top", "does not reach the stable region")])
def test_curves_without_an_answer_give_the_harness_finders_error(name, words):
    c = json.loads((REPO / "tests/cases/harness_curves.json").read_text())["curves"][name]
    with pytest.raises(SweepError, match=words):
        find(measure_of(c), c["lo"], c["hi"], COUNTS)
    for kind in KINDS:
        with pytest.raises(SweepError, match=words):
            new(c, 0.0, kind)


@pytest.mark.parametrize("name", CURVES)
@pytest.mark.parametrize("where", ["near the bottom", "near the top"])
def test_a_hint_far_from_the_edge_still_finds_it(name, where):
    """A hint just above the sweep's lowest offset (every point up to the edge fails or
    is pushed out) or just below its stable top: the doubling steps bracket the edge
    within the seek's count, and the hold is sweep.find's."""
    c = CURVES[name]
    top = c["lo"] + (c["hi"] - c["lo"]) * (COUNTS.coarse - 2) / (COUNTS.coarse - 1)
    hint = c["lo"] + 0.001 if where == "near the bottom" else top - 0.001
    got = new(c, 0.0, "hold", hint=hint)
    assert got["fallback"] is None and got["parts"]["seek"] <= ls.SEEK
    assert abs(got["liberty"] - old(c, 0.0, "hold")[0]) <= 0.5 * PS


def test_a_hint_outside_the_sweep_is_ignored():
    c = CURVES["minimum below the edge"]
    want = new(c, 0.0, "hold")["liberty"]
    for hint in (c["lo"] - 1, c["hi"] + 1):
        assert new(c, 0.0, "hold", hint=hint)["liberty"] == want


# ---------------------------------------------------------------- the hints of constraints.py

def hints_with(edges):
    h = Hints()
    h.edges.update(edges)
    return h


def test_hint_inside_the_table_adds_the_two_neighbours_moves():
    h = hints_with({("setup", "rise", 0, 0): 0.10, ("setup", "rise", 0, 1): 0.18,
                    ("setup", "rise", 1, 0): 0.06})
    assert h.edge("setup", "rise", 1, 1) == pytest.approx(0.14)
    assert h.edge("setup", "rise", 0, 0) is None


def test_hint_along_the_first_row_and_column_extrapolates_or_repeats():
    h = hints_with({("setup", "fall", 0, 0): 0.20, ("setup", "fall", 0, 1): 0.38,
                    ("setup", "fall", 1, 0): 0.10})
    assert h.edge("setup", "fall", 0, 1) == pytest.approx(0.20)
    assert h.edge("setup", "fall", 0, 2) == pytest.approx(0.56)
    assert h.edge("setup", "fall", 2, 0) == pytest.approx(0.0)


def test_hold_hint_on_the_edges_of_the_table_mirrors_the_setup_move():
    h = hints_with({("setup", "rise", 0, 0): 0.05, ("setup", "rise", 0, 1): 0.13,
                    ("hold", "rise", 0, 0): -0.03})
    assert h.edge("hold", "rise", 0, 1) == pytest.approx(-0.11)


def test_hint_without_a_neighbour_is_none():
    h = hints_with({("setup", "rise", 0, 0): None})
    assert h.edge("setup", "rise", 0, 1) is None
    assert h.edge("hold", "rise", 1, 0) is None


# ---------------------------------------------------------------- harness/finder_compare.py's verdict

from harness import finder_compare as fc  # noqa: E402

EPS_NS = 1e-9


@pytest.mark.parametrize("side", [+1, -1], ids=["above", "below"])
def test_compare_agreement_limit(side):
    """Within TOL_PS either way agrees; just past is apart (no flat range given)."""
    tol = fc.TOL_PS * 1e-3
    assert fc.verdict(0.1, 0.1 + side * (tol - EPS_NS)) == "agree"
    assert fc.verdict(0.1, 0.1 + side * (tol + EPS_NS)) == "apart"


@pytest.mark.parametrize("side", ["low", "high"])
def test_compare_flat_range_limit(side):
    """Past TOL_PS, an entry inside the flat range (its ends included) is 'flat'; just
    outside either end, 'apart'."""
    lo, hi = 0.100, 0.103
    edge = lo if side == "low" else hi
    out = -1 if side == "low" else +1
    assert fc.verdict(0.0995 if side == "high" else 0.1035, edge, [lo, hi]) == "flat"
    assert fc.verdict(0.0995 if side == "high" else 0.1035, edge + out * EPS_NS, [lo, hi]) == "apart"


def test_flat_range_is_the_run_around_the_least():
    """D-to-Q within FLAT_PS of the least, contiguous around it: a second dip further
    out is not joined; the least taken for the largest would give another run."""
    ps = 1e-3
    pts = [(0.100, 0.5003), (0.101, 0.50009), (0.102, 0.5000), (0.103, 0.50005),
           (0.104, 0.5002), (0.105, 0.50008)]
    assert fc.flat_range(pts, 0.5000) == [0.101, 0.103]
    for flip in (pts, list(reversed(pts))):
        got = fc.flat_range(sorted(flip), min(m for _, m in flip))
        assert got == [0.101, 0.103]
    assert fc.flat_range(pts, 0.5000 - 2 * fc.FLAT_PS * ps) is None     # nothing that close


def test_flat_range_is_taken_on_the_running_median():
    """A single point a picosecond below its neighbours (ngspice's steps) is not the
    bottom: the running median drops it, in either place and either direction."""
    base = [(0.100 + k * 0.0002, 0.48070 + 0.3 * (k * 0.0002 - 0.0012) ** 2) for k in range(13)]
    for spike_at, size in ((3, -0.001), (9, -0.001), (6, +0.001)):
        pts = [(x, m + (size if k == spike_at else 0.0)) for k, (x, m) in enumerate(base)]
        med, clean = fc.smoothed(pts), fc.smoothed(base)
        assert len(med) == len(pts) - fc.MEDIAN + 1
        # the spike is never the bottom, and the flat range moves by a step at most
        assert min(m for _, m in med) >= min(m for _, m in base) - 1e-12
        a = fc.flat_range(med, min(m for _, m in med))
        b = fc.flat_range(clean, min(m for _, m in clean))
        assert abs(a[0] - b[0]) <= 0.0002 + 1e-12 and abs(a[1] - b[1]) <= 0.0002 + 1e-12, (a, b)
        # without the median, a spike down is the bottom, and the range is that point alone
        if size < 0:
            assert fc.flat_range(pts, min(m for _, m in pts)) == [pts[spike_at][0]] * 2
    assert fc.smoothed(base[:fc.MEDIAN - 1]) == []
