"""The paper's timing method on one sweep, independent of any simulator.

A sweep moves one data edge against the capturing clock edge. x is the
requested offset (larger x = the data edge further from trouble: more setup,
or more hold); measure(x) returns a Point with the offset measured between the
DUT's pins, the Clk-to-Q delay and whether Q settled at its new level.

Regions (the paper's Fig. 3), with these criteria:
  failure     Q does not settle within 10 % of VDD of its new rail by the end
              of the transient;
  metastable  Q settles, but Clk-to-Q exceeds the stable value by more than 10 %;
  stable      otherwise. The stable value is Clk-to-Q at the sweep's upper end,
              where the last two coarse points must agree within 1 %.

The figure of merit is offset + Clk-to-Q: for a setup sweep that is D-to-Q,
whose minimum is the delay, at the optimum setup; for a hold sweep it is
hold + Clk-to-Q, minimized "the same way".

Point counts are fixed (Counts): a coarse grid, then bisection of the failure
edge and of the 10 % push-out edge, then a golden-section search of the
minimum between its coarse neighbours. No limit is in seconds.
"""
import math
from dataclasses import asdict, dataclass

PUSHOUT = 0.10      # metastable: Clk-to-Q above (1 + PUSHOUT) x stable
FLAT = 0.01         # the upper end is stable: its last two coarse points within 1 %
GOLD = (math.sqrt(5) - 1) / 2


class SweepError(Exception):
    """The sweep cannot give a number (no stable point, minimum at its boundary...)."""


@dataclass
class Counts:
    coarse: int = 15
    edge: int = 5
    stable: int = 4
    minimum: int = 10


@dataclass
class Point:
    x: float                 # requested offset, ns
    offset: float = None     # measured between the DUT pins, ns
    clk_q: float = None      # ns; None when Q never crossed 50 %
    captured: bool = False   # Q settled at its new rail
    region: str = ""

    @property
    def metric(self):
        if not self.captured or self.clk_q is None or self.offset is None:
            return math.inf
        return self.offset + self.clk_q


def _bisect(at, bad, good, count, ok):
    """count bisection steps between x=bad (ok false) and x=good (ok true)."""
    for _ in range(count):
        mid = (bad + good) / 2
        if ok(at(mid)):
            good = mid
        else:
            bad = mid
    return bad, good


def _golden(at, a, b, count):
    """Golden-section search of metric on [a, b] with count evaluations;
    returns the final bracket."""
    if count < 2:
        return a, b
    c, d = b - GOLD * (b - a), a + GOLD * (b - a)
    fc, fd = at(c).metric, at(d).metric
    for _ in range(count - 2):
        if fc <= fd:
            b, d, fd = d, c, fc
            c = b - GOLD * (b - a)
            fc = at(c).metric
        else:
            a, c, fc = c, d, fd
            d = a + GOLD * (b - a)
            fd = at(d).metric
    return a, b


def find(measure, lo, hi, counts=Counts()):
    """Run the sweep on [lo, hi]; return a dict of its figures and points."""
    pts = {}

    def at(x):
        if x not in pts:
            p = measure(x)
            p.x = x
            pts[x] = p
        return pts[x]

    coarse = [lo + (hi - lo) * i / (counts.coarse - 1) for i in range(counts.coarse)]
    for x in coarse:
        at(x)
    if not any(pts[x].captured for x in coarse):
        raise SweepError("no stable point in the sweep: Q never settled at its new level")
    top, below = pts[coarse[-1]], pts[coarse[-2]]
    if not (top.captured and below.captured) or \
            abs(top.clk_q - below.clk_q) > FLAT * top.clk_q:
        raise SweepError("the sweep does not reach the stable region at its upper end")
    stable = top.clk_q
    limit = (1 + PUSHOUT) * stable

    def is_stable(p):
        return p.captured and p.clk_q <= limit

    # failure edge: between the highest failing coarse point and the one above it
    failing = [x for x in coarse if not pts[x].captured]
    fail_edge = None
    if failing:
        i = coarse.index(failing[-1])
        fail_edge = _bisect(at, coarse[i], coarse[i + 1], counts.edge, lambda p: p.captured)
    # 10 % push-out edge: between the highest non-stable point and the one above it
    xs = sorted(pts)
    unstable = [x for x in xs if not is_stable(pts[x])]
    stable_edge = None
    if unstable:
        i = xs.index(unstable[-1])
        stable_edge = _bisect(at, xs[i], xs[i + 1], counts.stable, is_stable)

    # minimum of offset + Clk-to-Q, between the coarse-or-refined neighbours of the best point
    xs = sorted(pts)
    best = min(xs, key=lambda x: pts[x].metric)
    k = xs.index(best)
    if k == len(xs) - 1:
        raise SweepError("minimum at the sweep boundary (upper end): widen the sweep")
    if k == 0:
        raise SweepError("minimum at the sweep boundary (lower end): widen the sweep")
    a, b = _golden(at, xs[k - 1], xs[k + 1], counts.minimum)
    best = min(pts, key=lambda x: pts[x].metric)
    opt = pts[best]

    for p in pts.values():
        p.region = "failure" if not p.captured else ("stable" if is_stable(p) else "metastable")
    return {
        "stable_clk_q": stable,
        "min_metric": opt.metric,
        "opt_x": best,
        "opt_offset": opt.offset,
        "clk_q_at_opt": opt.clk_q,
        "opt_region": opt.region,
        "resolution": b - a,
        # the lowest offset known to capture, and the lowest known to be stable
        "failure_boundary": pts[fail_edge[1]].offset if fail_edge else None,
        "failure_resolution": fail_edge[1] - fail_edge[0] if fail_edge else None,
        "stable_boundary": pts[stable_edge[1]].offset if stable_edge else None,
        "stable_resolution": stable_edge[1] - stable_edge[0] if stable_edge else None,
        "range": [lo, hi],
        "coarse_step": (hi - lo) / (counts.coarse - 1),
        "transients": len(pts),
        # each point with its figure of merit (D-to-Q for a setup sweep; None on failure)
        "points": [{**asdict(pts[x]), "metric": pts[x].metric if pts[x].captured else None}
                   for x in sorted(pts)],
    }


def liberty_setup(s):
    """The setup that goes to Liberty, from a setup sweep's figures: the optimum
    setup (the offset at the minimum D-to-Q), but no earlier than the 10 %
    push-out edge. STA adds the table's stable Clk-to-Q after the clock edge, which
    holds only where Q is not pushed out past 10 %; the paper's optimum can lie
    inside that metastable zone (its Fig. 4)."""
    return max(v for v in (s["opt_offset"], s["stable_boundary"]) if v is not None)


def liberty_hold(h):
    """The hold that goes to Liberty, from a hold sweep's figures: its 10 % push-out
    edge, the end of the paper's hold zone (Fig. 4: a late data transition may come
    after it). The minimum of hold + Clk-to-Q, found the way the optimum setup is,
    lies later still where Q is stable (7 to 30 ps on ec_dff_c2mos_1): it is
    reported beside this, not used. With no unstable point in the sweep, the minimum."""
    return h["stable_boundary"] if h["stable_boundary"] is not None else h["opt_offset"]
