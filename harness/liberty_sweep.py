"""The Liberty finder: the setup and hold figures that harness/sweep.py's finder gives
a Liberty table point, from about a third of its transients.

The harness's finder (sweep.find) simulates a fixed coarse grid of 15 offsets, bisects
the failure edge 5 times and the 10 % push-out edge 6 times from the grid's points,
and golden-sections the minimum of D-to-Q (10 points): 36 transients a sweep. A
Liberty table uses two of its figures: the push-out edge (every hold entry, and the
setup entries where the optimum lies below it) and the optimum setup at or above
that edge (sweep.liberty_setup). This finder gives both, on the same grid:

  top       the two highest grid points, as in sweep.find: the stable Clk-to-Q, its
            flatness check and the 10 % limit;
  seek      points that close in on the push-out edge from a hint (the neighbouring
            table point's edge, passed by harness/constraints.py) by doubling steps,
            then by the exponential push-out between the points nearest the edge,
            with Brent's safeguard (the middle, where two steps have not halved the
            bracket), until a stable and an unstable point lie within TOL, or a
            captured unstable point and a stable one within SPAN (the edge is then
            interpolated between them: the push-out's logarithm linear in x);
  emulate   sweep.find's own failure and push-out bisections on its own grid, where
            a point is simulated only when its region cannot be read from points
            already simulated: capture and the push-out are monotone in the offset,
            so a point above a stable point is stable, one below a failed point
            fails; a point farther than ETA from an interpolated edge takes the
            edge's side. The failure bisection matters only while its bracket may
            hold the push-out edge (its points are then the push-out bisection's
            ends), and it stops once its bracket lies below the edge; the push-out
            bisection stops once its bracket is narrower than TOL, so the edge is
            sweep.find's to within TOL;
  minimum   setup only: the least D-to-Q at or above the edge. One point EDGE_STEP
            above the lowest stable point: if D-to-Q rises there, the edge is the
            answer (sweep.liberty_setup takes the edge when the optimum lies below
            it); else three points around a guess (the neighbour's distance of the
            minimum above the edge, or MIN_GUESS) and the vertex of the parabola
            through the least simulated point and its two neighbours, stepping out
            where the least point is at an end (at most MIN_POINTS in all).

The golden section of sweep.find is not repeated: its answer moves within the flat
bottom of D-to-Q, which the vertex finds as well (reports/constraint_finder.md
compares the two on ec_dff_c2mos_1).

Should a simulated point contradict monotonicity (a capture below a failure, a stable
point below an unstable one), or the seek find no unstable point, the sweep falls back
to sweep.find itself on the same points (simulated ones are not run again), and its
figures say so. Counts, never seconds, bound every part.
"""
import math

from .sweep import (Counts, Point, SweepError, FLAT, PUSHOUT, find, liberty_hold,
                    liberty_setup)

TOL = 0.00025          # ns: the push-out edge to this (a bracket of simulated points)
SPAN = 0.003           # ns: a captured unstable and a stable point this close: interpolate
ETA = 0.0001           # ns: an offset this far from an interpolated edge takes its side
SEEK = 12              # the seek's points, at most
EDGE_STEP = 0.0005     # ns: the minimum's first point above the lowest stable one
MIN_H = 0.004          # x stable Clk-to-Q: half the spacing of the parabola's points
MIN_GUESS = 0.025      # x stable Clk-to-Q: the minimum's distance above the edge, unhinted
MIN_POINTS = 6         # the minimum's points, at most
LAMBDA = 0.015         # x stable Clk-to-Q: the push-out's decay length, before one is fitted
SAME = 1e-9            # ns: offsets closer than this are one point (decks write 1e-5 ns)


class NotMonotone(Exception):
    pass


class Points:
    """The sweep's simulated points (x -> Point), what they tell of other offsets, and
    the count of transients of each part."""

    def __init__(self, measure):
        self.measure = measure
        self.pts = {}
        self.top = self.limit = None      # stable Clk-to-Q and the 10 % limit (ns)
        self.estimate = None              # an interpolated push-out edge (ns)
        self.part = "top"
        self.parts = {}

    def sim(self, x, check=True):
        """The point at x: one simulated within SAME, else a new transient, counted
        under the current part and (check) held to monotonicity."""
        for y, p in self.pts.items():
            if abs(x - y) < SAME:
                return p
        p = self.measure(x)
        p.x = x
        self.pts[x] = p
        self.parts[self.part] = self.parts.get(self.part, 0) + 1
        if check:
            self._monotone()
        return p

    @property
    def margin(self):
        """The push-out at the 10 % limit (ns)."""
        return self.limit - self.top

    def stable_p(self, p):
        return p.captured and p.clk_q is not None and p.clk_q <= self.limit

    def push(self, p):
        """Clk-to-Q above the stable one (ns); infinite for a point that failed."""
        return p.clk_q - self.top if p.captured and p.clk_q is not None else math.inf

    def _monotone(self):
        xs = sorted(self.pts)
        cap = [self.pts[x].captured for x in xs]
        if any(a and not b for a, b in zip(cap, cap[1:])):
            raise NotMonotone("a point captures below one that fails")
        if self.limit is not None:
            st = [self.stable_p(self.pts[x]) for x in xs]
            if any(a and not b for a, b in zip(st, st[1:])):
                raise NotMonotone("a stable point lies below an unstable one")

    def known(self, x, pred):
        """pred at x, read from the simulated points (monotone in x), or None."""
        for y, p in self.pts.items():
            if (y <= x or abs(x - y) < SAME) and pred(p):
                return True
            if (y >= x or abs(x - y) < SAME) and not pred(p):
                return False
        return None

    def captured(self, x):
        k = self.known(x, lambda p: p.captured)
        return k if k is not None else self.sim(x).captured

    def stable(self, x):
        k = self.known(x, self.stable_p)
        if k is not None:
            return k
        if self.estimate is not None and abs(x - self.estimate) > ETA:
            return x > self.estimate
        return self.stable_p(self.sim(x))

    def bracket(self):
        """(highest unstable, lowest stable) simulated offset; either may be None."""
        xl = max((x for x, p in self.pts.items() if not self.stable_p(p)), default=None)
        xh = min((x for x, p in self.pts.items() if self.stable_p(p)), default=None)
        return xl, xh

    def offset(self, x):
        """The offset measured between the pins at x: a simulated point's own, else x
        moved as much as at the nearest simulated point (the sources are ideal ramps,
        so the two differ by a constant within the interpolation of crossings)."""
        near = min(self.pts, key=lambda y: abs(y - x))
        p = self.pts[near]
        return p.offset if abs(near - x) < SAME else x + (p.offset - near)

    def metric(self, x):
        p = self.pts[x]
        return p.offset + p.clk_q


def interpolate(s, x1, x2):
    """Where Clk-to-Q reaches the limit between captured points x1 < x2: the push-out's
    logarithm linear in x, or Clk-to-Q itself where a push-out is not positive."""
    p1, p2 = s.push(s.pts[x1]), s.push(s.pts[x2])
    if p1 > 0 and p2 > 0 and p1 != p2:
        return x1 + (x2 - x1) * math.log(p1 / s.margin) / math.log(p1 / p2)
    c1, c2 = s.pts[x1].clk_q, s.pts[x2].clk_q
    return x1 + (x2 - x1) * (c1 - s.limit) / (c1 - c2)


def stable_side_estimate(s, xh, lam, floor):
    """The edge extrapolated from the two lowest stable points at or above xh whose
    push-out exceeds floor (exponential push-out), or from one with decay length lam;
    None without such a point."""
    near = sorted(x for x, p in s.pts.items()
                  if s.stable_p(p) and x >= xh - SAME and s.push(p) > floor)[:2]
    if len(near) == 2 and s.push(s.pts[near[0]]) > s.push(s.pts[near[1]]):
        return interpolate(s, *near)
    if near:
        return near[0] + lam * math.log(s.push(s.pts[near[0]]) / s.margin)
    return None


def propose(s, xl, xh, lam):
    """The next offset inside the bracket (xl unstable, xh stable)."""
    w = xh - xl
    if s.pts[xl].captured:
        e = interpolate(s, xl, xh)
        # the far end of the bracket to within SPAN / 4 of the estimate
        x = e - SPAN / 4 if e - xl > xh - e else e + SPAN / 4
    else:
        e = stable_side_estimate(s, xh, lam, s.margin / 5)
        # just below the edge, inside the window where Q is captured but pushed out
        x = (xl + xh) / 2 if e is None else e - SPAN / 4
    if not xl + 0.02 * w < x < xh - 0.02 * w:
        x = (xl + xh) / 2
    return x


def seek(s, grid, hint, lam, count=SEEK):
    """Close in on the push-out edge (the module's docstring); False where no point
    down to the grid's lowest is unstable."""
    s.part = "seek"
    start = sum(s.parts.values())
    used = lambda: sum(s.parts.values()) - start
    lo, top = grid[0], grid[-2]           # grid[-2] is stable: the flatness check
    if hint is not None and lo < hint < top:
        x, d = hint, 4 * lam
        p = s.sim(x)
        down = s.stable_p(p)
        while used() < count:
            xl, xh = s.bracket()
            if xl is not None and xh < top - SAME:
                break
            if down:
                y = x - d
                e = stable_side_estimate(s, x, lam, s.margin / 20)
                if e is not None and e - SPAN / 4 < x:
                    y = e - SPAN / 4
                y = max(y, lo)
            else:
                y = min(x + d, top)
                if y >= top - SAME:
                    break
            x, d = y, 2 * d
            p = s.sim(x)
            if down and s.stable_p(p) and x <= lo + SAME:
                return False
    if s.bracket()[0] is None and highest_unstable(s, grid[:-1]) < 0:
        return False                      # the grid halved, from its stable top: all stable
    widths = []
    while used() < count:
        xl, xh = s.bracket()
        if xh - xl <= TOL:
            break
        if s.pts[xl].captured and xh - xl <= SPAN:
            s.estimate = interpolate(s, xl, xh)
            break
        widths.append(xh - xl)
        if len(widths) >= 3 and widths[-1] > widths[-3] / 2:
            s.sim((xl + xh) / 2)          # Brent's safeguard
            widths = []
        else:
            s.sim(propose(s, xl, xh, lam))
    return True


def highest_unstable(s, xs):
    """The index of the highest unstable offset of xs (increasing, the last one stable),
    by halving (the push-out is monotone); -1 where none is."""
    lo_i, hi_i = -1, len(xs) - 1
    while hi_i - lo_i > 1:
        mid = (lo_i + hi_i) // 2
        if s.stable(xs[mid]):
            hi_i = mid
        else:
            lo_i = mid
    return lo_i


def emulate(s, grid, counts):
    """sweep.find's failure and push-out bisections on its grid, reading each point
    from the simulated ones where they tell; returns (push-out bracket, failure bracket
    or None)."""
    s.part = "emulate"
    xl, _ = s.bracket()
    members = list(grid)
    # the grid point at or below the edge: if it captures, sweep.find's failure
    # bisection lies lower and adds no point near the push-out edge
    j = max(i for i, x in enumerate(grid) if x <= xl + SAME)
    fail = None
    if j < len(grid) - 1 and not s.captured(grid[j]):
        bad, good = grid[j], grid[j + 1]
        for _ in range(counts.edge):
            if s.known(good, s.stable_p) is False or \
                    (s.estimate is not None and good < s.estimate - ETA):
                break                     # the bracket lies below the push-out edge
            mid = (bad + good) / 2
            members.append(mid)
            if s.captured(mid):
                good = mid
            else:
                bad = mid
        fail = (bad, good)
    xs = sorted(members)
    k = highest_unstable(s, xs)
    if k < 0:
        return None, fail
    bad, good = xs[k], xs[k + 1]
    for _ in range(counts.stable):
        if good - bad <= TOL:
            break
        mid = (bad + good) / 2
        if s.stable(mid):
            good = mid
        else:
            bad = mid
    return (bad, good), fail


def parabola_vertex(pts):
    """(x, y) of the vertex of the parabola through three (x, y); None unless it opens
    upward."""
    (x1, y1), (x2, y2), (x3, y3) = pts
    d = (x1 - x2) * (x1 - x3) * (x2 - x3)
    a = (x3 * (y2 - y1) + x2 * (y1 - y3) + x1 * (y3 - y2)) / d
    b = (x3 * x3 * (y1 - y2) + x2 * x2 * (y3 - y1) + x1 * x1 * (y2 - y3)) / d
    if a <= 0:
        return None
    c = y1 - a * x1 * x1 - b * x1
    return -b / (2 * a), c - b * b / (4 * a)


def least_d_to_q(s, guess=None, count=MIN_POINTS):
    """The least D-to-Q at or above the push-out edge: (offset x, D-to-Q or None, how),
    how 'edge' (D-to-Q rises just above the lowest stable point), 'vertex' or 'least'
    (the least simulated point, where no parabola fits within the count)."""
    s.part = "minimum"
    xs = min(x for x, p in s.pts.items() if s.stable_p(p))
    s.sim(xs + EDGE_STEP)
    n = 1
    if s.metric(xs + EDGE_STEP) >= s.metric(xs):
        return None, None, "edge"
    h = MIN_H * s.top
    g = guess if guess is not None and guess > xs + h else xs + MIN_GUESS * s.top
    for x in (g - h, g, g + h):
        s.sim(x)
        n += 1
    while True:
        near = sorted(x for x, p in s.pts.items()
                      if xs - SAME <= x <= g + 3 * h and p.captured)
        best = min(near, key=s.metric)
        k = near.index(best)
        if 0 < k < len(near) - 1:
            v = parabola_vertex([(x, s.metric(x)) for x in near[k - 1:k + 2]])
            if v is not None:
                return v[0], v[1], "vertex"
        if n >= count:
            return best, s.metric(best), "least"
        s.sim(best + h if k == len(near) - 1 else max(best - h, xs + EDGE_STEP / 2))
        n += 1
        g = max(g, best + h)


def find_liberty(measure, lo, hi, kind, counts=Counts(), hint=None, min_hint=None, lam=None):
    """The Liberty figures of one sweep on [lo, hi] (measure(x) -> Point, as for
    sweep.find): a dict with 'liberty' (ns: the hold, or the setup at or above the
    push-out edge), the push-out edge and its bracket, the stable Clk-to-Q, for setup
    the least D-to-Q above the edge, the transients of each part and the points.
    hint: an offset near the push-out edge (the neighbouring table point's);
    min_hint: the minimum's expected distance above the edge; lam: the push-out's
    decay length (ns)."""
    s = Points(measure)
    n = counts.coarse
    grid = [lo + (hi - lo) * i / (n - 1) for i in range(n)]
    top, below = s.sim(grid[-1]), s.sim(grid[-2])
    if not top.captured:
        # capture is monotone: no lower point captures either
        raise SweepError("no stable point in the sweep: Q never settled at its new level")
    if not below.captured or abs(top.clk_q - below.clk_q) > FLAT * top.clk_q:
        raise SweepError("the sweep does not reach the stable region at its upper end")
    s.top, s.limit = top.clk_q, (1 + PUSHOUT) * top.clk_q
    lam = lam or LAMBDA * s.top
    try:
        if not seek(s, grid, hint, lam):
            raise NotMonotone("no unstable point down to the sweep's lower end")
        edge, fail = emulate(s, grid, counts)
        if edge is None:
            raise NotMonotone("no unstable point on the grid")
    except NotMonotone as e:
        return fallback(s, lo, hi, kind, counts, str(e))
    bad, good = edge
    res = {"kind": kind, "stable_clk_q": s.top, "stable_boundary": s.offset(good),
           "stable_bracket": [bad, good], "stable_resolution": good - bad,
           "estimate": s.estimate, "failure_bracket": list(fail) if fail else None,
           "opt_offset": None, "min_metric": None, "min_found": None,
           "range": [lo, hi], "coarse_step": (hi - lo) / (n - 1), "fallback": None}
    res["liberty"] = res["stable_boundary"]
    if kind == "setup":
        try:
            x, m, how = least_d_to_q(s, None if min_hint is None else good + min_hint)
        except NotMonotone as e:
            return fallback(s, lo, hi, kind, counts, str(e))
        res["min_found"] = how
        if how != "edge":
            res["opt_offset"], res["min_metric"] = s.offset(x), m
            res["liberty"] = max(res["liberty"], res["opt_offset"])
    return finish(s, res)


def fallback(s, lo, hi, kind, counts, why):
    """sweep.find on the sweep, its simulated points reused (its new ones are counted as
    'fallback' and not held to monotonicity: sweep.find does not assume it); its Liberty
    figure as sweep.liberty_setup or sweep.liberty_hold gives it."""
    s.part = "fallback"

    def measure(x):
        p = s.sim(x, check=False)
        return Point(x, p.offset, p.clk_q, p.captured)     # a copy: find() marks its own
    r = find(measure, lo, hi, counts)
    r = {k: v for k, v in r.items() if k not in ("points", "transients")}
    r.update(kind=kind, fallback=why,
             liberty=liberty_setup(r) if kind == "setup" else liberty_hold(r))
    return finish(s, r)


def finish(s, res):
    res["transients"] = len(s.pts)
    res["parts"] = dict(s.parts)
    res["points"] = [{"x": x, "offset": p.offset, "clk_q": p.clk_q, "captured": p.captured}
                     for x, p in sorted(s.pts.items())]
    return res
