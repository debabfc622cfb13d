"""Timing points on the bench: one transient per offset.

Each transient: D at its old level, a first clock pulse that loads it into Q,
then D's edge(s) around the capturing clock edge. Times are in units of u,
the cell's stable Clk-to-Q from a first probe, so a slow corner or a slow
cell gets proportionally longer windows and time steps.

  setup, edge e: D makes its e edge x ns before the capturing edge (at the
                 ideal sources); Q must follow it.
  hold, edge e:  D takes its new level hold_lead before the capturing edge
                 (2.5 u at the harness's own ramps) and makes its trailing e
                 edge x ns after it (back to the old level); Q must keep the
                 new level. Hold "rise" is thus the Liberty hold
                 rise_constraint: data rising just after the clock.

All times are measured at the DUT pins at 50 % VDD: offset = Clk - D (setup)
or D - Clk (hold), Clk-to-Q = Q - Clk.

Restarts (on a session with states, harness/session.py). The points of a table point's
sweeps share their waves until their own first edge: the loading pulse and the quiet
stretch after it (a row's setup sweeps, whose timelines differ only in the capturing
edge, until D's edge), and for hold D's first edge too. A Reference simulates such a
stretch once and keeps every node's voltage over it; a point's transient then starts
at a restart time t0 from the reference's voltages there (the DUT's initial solution
holds them), its sources shifted by -t0 and its measures read at their times less t0,
with the same largest step (u / STEPS_PER_U). t0 is the latest of the reference's
restart times (STEP u apart, down from STEP u before its end) that lies LEAD u or more
before the point's waves part from the reference's, its sources steady from SETTLE u
before it to LEAD u after it (the DUT still moves after an edge: a restart there, or at
an edge's start, strays from the reference by mV); of several references, the one with
the latest t0. A D edge that
came before t0 (a setup point far from the edge, from a hold reference) is read from
the ideal source's own corners. Every restarted transient is checked where it still
shares its waves with the reference, STEP u after t0: every node within HELD of the
reference's voltage, else a BenchError (a state of another bench, or one set on the
wrong nodes, never passes). A point that no reference serves runs from the beginning.
"""
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from signoff import spicebench as sb
from . import bench
from .sweep import Counts, Point, SweepError, find

EDGES = ("rise", "fall")
KINDS = ("setup", "hold")

T_INIT = 0.1       # ns: the first (loading) clock edge
PROBE_U = 0.5      # ns: unit of the probe transient, before u is known
PROBE_TMAX = 0.002  # ns: the probe also measures the slews, so its steps are fine
STEPS_PER_U = 40   # maximum time step = u / 40 (8 ps for u = 0.31 ns)
LEAD = 0.5         # x u: a restart begins at least this long before the point's own edge
SETTLE = 1.5       # x u: and at least this long after the last edge of its sources
STEP = 0.25        # x u: the spacing of a reference's restart times
HELD = 1e-3        # V: a restarted transient and its reference agree this well (the check)


@dataclass
class Timeline:
    u: float
    # 0-100 % ramps of the CLK and D sources (ns): the harness's own bench keeps
    # bench.EDGE behind its inverters; the Liberty bench (harness/constraints.py)
    # drives the pins with the table's slews. Every term below that a longer ramp
    # adds is zero at EDGE, so the harness's windows do not depend on it.
    clk_ramp: float = bench.EDGE
    d_ramp: float = bench.EDGE

    @property
    def _xc(self):
        return max(0.0, self.clk_ramp - bench.EDGE)

    @property
    def _xd(self):
        return max(0.0, self.d_ramp - bench.EDGE)

    @property
    def skew(self):
        """D's edges start this much after their nominal time, so that x is the
        offset between the 50 % points of the two source ramps."""
        return (self.clk_ramp - self.d_ramp) / 2

    @property
    def w_high(self):
        return 2 * self.u + self._xc

    @property
    def _widen(self):
        """Each end of a sweep moves out by half the extra ramp time: a slow edge
        moves the failure and stable regions away from zero offset."""
        return (self._xc + self._xd) / 2

    @property
    def setup_range(self):
        return (-1.5 * self.u - self._widen, 2.5 * self.u + self._widen)

    @property
    def hold_range(self):
        return (-2.0 * self.u - self._widen, 2.0 * self.u + self._widen)

    def sweep_range(self, kind):
        return self.setup_range if kind == "setup" else self.hold_range

    @property
    def hold_lead(self):
        """How long before the capturing edge (50 % to 50 %) a hold point's D takes its new
        level: the setup range's end and D's extra ramp time. Its first ramp then ends at
        least 0.5 u - EDGE before the trailing ramp of the sweep's earliest point starts,
        so every point's D reaches the new rail first; with the setup range's end alone, a
        slow D's two ramps overlapped (at D slew 1.5 ns the trailing edge began where the
        first had gone 76 % of its way, and the sweep judged a D that never reached the
        rail). At bench.EDGE it is the setup range's end, as before."""
        return self.setup_range[1] + self._xd

    @property
    def t_cap(self):
        """The capturing clock edge at the source: D's earliest edge (a hold point's first)
        comes 1 u after the loading pulse has ended."""
        return T_INIT + self.w_high + self.u + self.hold_lead + self._xc + self._xd

    @property
    def tstop(self):
        return self.t_cap + 4 * self.u + self._xc + self._xd

    @property
    def tmax(self):
        return self.u / STEPS_PER_U


def new_level(kind, edge):
    """The level Q must take at the capturing edge."""
    if kind == "setup":
        return 1 if edge == "rise" else 0
    return 0 if edge == "rise" else 1      # hold: the trailing edge goes back to the old level


def waves(kind, edge, x, tl: Timeline):
    """Corner points of the CLK and D source waves for one point."""
    new = new_level(kind, edge)
    old = 1 - new
    clk = bench.levels([(T_INIT, 1), (T_INIT + tl.w_high, 0), (tl.t_cap, 1)], 0, tl.clk_ramp)
    k = tl.skew
    if kind == "setup":
        d = bench.levels([(tl.t_cap - x + k, new)], old, tl.d_ramp)
    else:
        d = bench.levels([(tl.t_cap - tl.hold_lead + k, new), (tl.t_cap + x + k, old)], old,
                         tl.d_ramp)
    return clk, d


def measures(kind, edge, tl: Timeline, vdd, slews=False, t0=0.0, d_measured=True):
    """The point's measures; t0: a restart's time (its run has no loading pulse);
    d_measured False: D's edge came before t0 (its time is the source's own, crossing())."""
    vh = vdd / 2
    new = new_level(kind, edge)
    qdir = "rise" if new else "fall"
    quiet = max(tl.t_cap - tl.setup_range[1] - t0, 0.0)   # the loading pulse has settled
    m = [f"meas tran tclk when v(clk)={vh} rise={1 if t0 else 2}"]
    m += [f"meas tran td when v(d)={vh} {edge}=1"] if d_measured else []
    m += [f"meas tran tq when v(q)={vh} {qdir}=1 td={quiet:.5f}n",
          f"meas tran qpre find v(q) at={tl.t_cap - t0:.5f}n",
          f"meas tran qend find v(q) at={tl.tstop - t0:.5f}n"]
    if slews:
        lo, hi = bench.SLEW_LO * vdd, bench.SLEW_HI * vdd
        m += [f"meas tran clk_rise trig v(clk) val={lo} rise=2 targ v(clk) val={hi} rise=2",
              f"meas tran clk_fall trig v(clk) val={hi} fall=1 targ v(clk) val={lo} fall=1"]
        a, b = (lo, hi) if edge == "rise" else (hi, lo)
        m += [f"meas tran d_{edge} trig v(d) val={a} {edge}=1 targ v(d) val={b} {edge}=1"]
    return m


def run(session, alters, tstop, tmax, measures, after=()):
    """One transient to two steps past tstop (ns: `find ... at=` fails on the very last
    time point), at most tmax per step, ending on a whole number of steps (bench.tran).
    ngspice 45 can still stop there with "timestep too small" on a last step of 1e-24 s
    (its time a rounding away from the end); where it does so past tstop, past every time
    the measures read, the transient runs again to half a step further."""
    tran = bench.tran(tstop + 2 * tmax, tmax)
    for again in (False, True):
        try:
            return session.transient(alters, tran, measures, *([after] if after else []))
        except sb.BenchError as e:
            at = re.search(r"timestep too small; time = (\S+),", "\n".join(session.last), re.I)
            if again or "timestep too small" not in str(e) or not at \
                    or float(at.group(1)) * 1e9 < tstop:
                raise
            w = tran.split()
            tran = f"tran {w[1]} {float(w[2][:-1]) + float(w[1][:-1]) / 2:.5f}n 0 {w[4]}"


def shift(pts, t0):
    """Corner points of a wave from t0 on, moved to start at 0 (its level at t0 first)."""
    return [(0.0, level(pts, t0))] + [(t - t0, v) for t, v in pts if t > t0 + 1e-9]


def level(pts, t):
    """A wave's level at t (ns) from its corner points, as ngspice reads a PWL source: on
    the first segment that ends after t, the last level after the last corner (so also
    where two ramps overlap and the times go back: a hold point whose trailing edge
    starts before its first edge ends)."""
    for (ta, va), (tb, vb) in zip(pts, pts[1:]):
        if tb > t:
            return va if tb == ta else va + (t - ta) * (vb - va) / (tb - ta)
    return pts[-1][1]


def crossing(pts, frac, direction):
    """The first time (ns) a wave of 0/1 levels crosses frac in direction (rise, fall)
    between its corner points (a linear ramp: where ngspice's measure finds it), or None."""
    for (ta, va), (tb, vb) in zip(pts, pts[1:]):
        if (direction == "rise" and va < frac <= vb) or (direction == "fall" and va > frac >= vb):
            return ta + (frac - va) / (vb - va) * (tb - ta)
    return None


def steady(pts, a, b):
    """Whether a wave keeps one level from a to b (ns)."""
    v = level(pts, a)
    return all(abs(level(pts, t) - v) < 1e-9 for t in [b] + [p[0] for p in pts if a < p[0] < b])


def parting(pairs):
    """When the waves of each (a, b) pair first differ (ns; inf where none does): both are
    linear between the corners of either, so they part at the last corner time at which
    every pair agrees before the first at which one does not."""
    times = sorted({p[0] for a, b in pairs for p in a + b})
    for k, t in enumerate(times):
        if any(abs(level(a, t) - level(b, t)) > 1e-9 for a, b in pairs):
            return times[k - 1] if k else 0.0
    return math.inf


def from_start(session, clk, d, vdd):
    """A session with states: hold the deck's own operating point at the sources' levels
    at t = 0 (a transient from the beginning)."""
    if getattr(session, "nodes", None):
        held_at = lambda pts: [(0.0, pts[0][1]), (1.0, pts[0][1])]
        session.set_state(session.free_state(bench.alters(held_at(clk), held_at(d), vdd)))


class Reference:
    """One simulated stretch of a bench (the module's docstring): its CLK and D waves, its
    node voltages over time (t ns, v [time, node]) until t_end (ns), and the unit u (ns)
    of its restart times (STEP u apart, down from STEP u before t_end)."""

    def __init__(self, clk, d, t, v, t_end, u):
        self.clk, self.d, self.t, self.v, self.t_end, self.u = clk, d, t, v, t_end, u

    @classmethod
    def read(cls, path, n, clk, d, t_end, u, t0=0.0):
        """The Reference of a run that wrote its n node voltages to path (Session.waves);
        t0: the time the run restarted at (its times are from there)."""
        t, v = read_waves(path, n)
        t = t + t0
        if t[-1] < t_end:
            raise sb.BenchError(f"{path}: the reference ends at {t[-1]:.4g} ns, before "
                                f"{t_end:.4g} ns")
        return cls(clk, d, t, v, t_end, u)

    def at(self, t):
        """The node voltages at t (ns), interpolated between the reference's time points."""
        return tuple(float(np.interp(t, self.t, self.v[:, k])) for k in range(self.v.shape[1]))

    def restart(self, clk, d):
        """The restart time (ns) of a run of waves clk and d, or None: the latest restart
        time LEAD u or more before the run's waves part from these (and STEP u or more
        before t_end) within steady sources from SETTLE u before it to LEAD u after it
        (the DUT still moves after an edge, and a restart there, or at an edge's start,
        strays from the reference by mV)."""
        part = parting([(self.clk, clk), (self.d, d)])
        step, settle, top = STEP * self.u, SETTLE * self.u, self.t_end - STEP * self.u
        want = min(part - LEAD * self.u, top)
        t0 = top - max(math.ceil((top - want) / step - 1e-9), 0) * step
        while t0 - settle >= self.t[0]:
            # steady LEAD u on, too: a restart at a shared edge's start strays as far
            if steady(clk, t0 - settle, t0 + LEAD * self.u) and \
                    steady(d, t0 - settle, t0 + LEAD * self.u):
                return t0
            t0 -= step
        return None


def run_reference(session, vdd, clk, d, t_end, tmax, u, refs=()):
    """Simulate a stretch to t_end (ns): restarted from the latest of refs that serves
    it, else from the beginning; its Reference."""
    path = session.folder / "reference.txt"
    if path.exists():
        path.unlink()
    ref, t0 = latest(refs, clk, d)
    if ref is None:
        t0 = 0.0
        from_start(session, clk, d, vdd)
        run(session, bench.alters(clk, d, vdd), t_end, tmax, [], after=session.waves(path.name))
    else:
        restart(session, vdd, ref, t0, clk, d, t_end, tmax, [], after=session.waves(path.name))
    return Reference.read(path, len(session.nodes), clk, d, t_end, u, t0)


def restart(session, vdd, ref, t0, clk, d, tstop, tmax, measures, after=()):
    """One transient of waves clk and d restarted at t0 (ns) from ref, to tstop: its
    sources shifted by -t0 (measures: already shifted), checked against ref STEP u after
    t0 (held); {measure: value}, with "held" the check's largest difference (V). after:
    commands on its results (Session.waves)."""
    step = STEP * ref.u
    part = parting([(ref.clk, clk), (ref.d, d)])
    if t0 + step > min(part, ref.t_end) + 1e-9:
        raise sb.BenchError(f"a restart at {t0:.5f} ns checked at {t0 + step:.5f} ns: the "
                            f"reference ends or parts from the run at {min(part, ref.t_end):.5f} "
                            f"ns (see {session.log.name})")
    session.set_state(ref.at(t0))
    check = [f"meas tran c{k} find v({n}) at={step:.6f}n" for k, n in enumerate(session.nodes)]
    r = run(session, bench.alters(shift(clk, t0), shift(d, t0), vdd), tstop - t0, tmax,
            measures + check, after)
    r["held"] = held(session, ref, t0, step, r)
    return r


def latest(refs, clk, d):
    """(reference, restart time) of the latest restart of waves clk and d among refs, or
    (None, None) where none serves them."""
    best = (None, None)
    for ref in refs:
        t0 = ref.restart(clk, d)
        if t0 is not None and (best[1] is None or t0 > best[1]):
            best = (ref, t0)
    return best


def row_reference(session, vdd, tl: Timeline, edge, t_cap):
    """The stretch the setup sweeps of a row of table points share (timelines that differ
    only in t_cap; t_cap the latest): the loading pulse, then CLK low and D at its old
    level until LEAD - STEP u before t_cap."""
    clk = bench.levels([(T_INIT, 1), (T_INIT + tl.w_high, 0)], 0, tl.clk_ramp)
    d = bench.levels([], 1 - new_level("setup", edge), tl.d_ramp)
    return run_reference(session, vdd, clk, d, t_cap - (LEAD - STEP) * tl.u, tl.tmax, tl.u)


def hold_reference(session, vdd, tl: Timeline, edge, refs=()):
    """The stretch a hold sweep's points share: the loading pulse and D's first edge, until
    LEAD - STEP u before the capturing edge (restarted from refs, the row's, before that
    edge)."""
    new = new_level("hold", edge)
    clk, _ = waves("hold", edge, 0.0, tl)
    d = bench.levels([(tl.t_cap - tl.hold_lead + tl.skew, new)], 1 - new, tl.d_ramp)
    return run_reference(session, vdd, clk, d, tl.t_cap - (LEAD - STEP) * tl.u, tl.tmax, tl.u,
                         refs)


def read_waves(path, n):
    """(time ns, voltages [time, node]) of a wrdata file (a header line, then rows of time
    and n node voltages); a missing or empty file, a row that does not parse or has
    another count, or times that do not increase, is a BenchError naming FILE:LINE."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as e:
        raise sb.BenchError(f"{path}: no node voltages of the reference ({e})")
    rows = []
    for k, line in enumerate(lines[1:], 2):
        try:
            row = [float(x) for x in line.split()]
        except ValueError:
            row = []
        if len(row) != n + 1 or not all(math.isfinite(x) for x in row):
            raise sb.BenchError(f"{path}:{k}: not time and {n} node voltages: '{line.strip()}'")
        if rows and row[0] <= rows[-1][0]:
            raise sb.BenchError(f"{path}:{k}: the time does not increase")
        rows.append(row)
    if len(rows) < 2:
        raise sb.BenchError(f"{path}: no node voltages of the reference ({len(rows)} rows)")
    a = np.array(rows)
    return a[:, 0] * 1e9, a[:, 1:]


def held(session, ref, t0, step, r):
    """The check of a restarted transient (measures c0, c1, ...): every node within HELD of
    the reference step ns after t0; the largest difference (V)."""
    want = ref.at(t0 + step)
    worst, name = 0.0, None
    for k, n in enumerate(session.nodes):
        got = r.get(f"c{k}")
        if got is None:
            raise sb.BenchError(f"restart at {t0:.5f} ns: no voltage of {n} (see {session.log.name})")
        if abs(got - want[k]) > worst:
            worst, name = abs(got - want[k]), n
    if worst > HELD:
        raise sb.BenchError(f"restart at {t0:.5f} ns: {name} is {worst * 1e3:.3f} mV off the "
                            f"reference {step:.5f} ns later (more than {HELD * 1e3:g} mV):"
                            f" a state of another bench? (see {session.log.name})")
    return worst


def point(session, vdd, tl: Timeline, kind, edge, x, slews=False, tmax=None, refs=()):
    """Simulate one offset; return (Point, raw measures). refs: References of the stretches
    the sweep's points share, from the latest of which the transient restarts where one
    serves it (the module's docstring)."""
    clk, d = waves(kind, edge, x, tl)
    tmax = tmax or tl.tmax
    ref, t0 = latest(refs, clk, d)
    if ref is None:
        from_start(session, clk, d, vdd)
        r = run(session, bench.alters(clk, d, vdd), tl.tstop, tmax,
                measures(kind, edge, tl, vdd, slews))
    else:
        # D's edge before the restart (a setup point far from the edge, restarted from a
        # hold reference, where D is settled): its time is the ideal source's own
        t_d = crossing(d, 0.5, edge)
        early = t_d is not None and t_d < t0
        r = restart(session, vdd, ref, t0, clk, d, tl.tstop, tmax,
                    measures(kind, edge, tl, vdd, slews, t0, d_measured=not early))
        if early:
            r["td"] = (t_d - t0) * 1e-9
    new = new_level(kind, edge)
    qpre, qend = r.get("qpre"), r.get("qend")
    if qpre is None or abs(qpre - (1 - new) * vdd) > bench.SETTLED * vdd:
        raise sb.BenchError(f"Q is not D's old level {1 - new} just before the capturing clock "
                            f"edge (Q = {qpre} V): is this a rising-edge D flip-flop on these "
                            f"pins? (see {session.log.name})")
    if r.get("tclk") is None or r.get("td") is None:
        raise sb.BenchError(f"CLK or D did not switch at the DUT pins (see {session.log.name})")
    captured = qend is not None and abs(qend - new * vdd) <= bench.SETTLED * vdd \
        and r.get("tq") is not None
    offset = (r["tclk"] - r["td"]) if kind == "setup" else (r["td"] - r["tclk"])
    clk_q = (r["tq"] - r["tclk"]) * 1e9 if r.get("tq") is not None else None
    return Point(x, offset=offset * 1e9, clk_q=clk_q, captured=captured), r


def probe(session, vdd, edge, clk_ramp=bench.EDGE, d_ramp=bench.EDGE):
    """A setup point far from the edge on a generous timeline: the stable
    Clk-to-Q that sets u, and the bench's measured slews (ns)."""
    tl = Timeline(PROBE_U, clk_ramp, d_ramp)
    p, r = point(session, vdd, tl, "setup", edge, tl.setup_range[1], slews=True, tmax=PROBE_TMAX)
    if not p.captured:
        raise sb.BenchError(f"Q did not follow D ({edge}) even with a setup of "
                            f"{tl.setup_range[1]} ns (see {session.log.name})")
    slews = {k: r[k] * 1e9 for k in ("clk_rise", "clk_fall", f"d_{edge}") if r.get(k) is not None}
    return p, slews


def sweep_all(session, vdd, counts=Counts(), clk_ramp=bench.EDGE, d_ramp=bench.EDGE):
    """The method on one bench: a probe per D edge (the stable Clk-to-Q sets u, and
    the slews), then a sweep per kind (setup, hold) and D edge. Returns (timeline,
    slews, stable Clk-to-Q by edge, {kind: {edge: the sweep's figures}}); a sweep
    that gives no number raises SweepError("KIND EDGE: why")."""
    slews, stable = {}, {}
    for edge in EDGES:
        p, sl = probe(session, vdd, edge, clk_ramp, d_ramp)
        slews.update(sl)
        stable[edge] = p.clk_q
    tl = Timeline(max(stable.values()), clk_ramp, d_ramp)
    sweeps = {kind: {} for kind in KINDS}
    for kind in KINDS:
        for edge in EDGES:
            try:
                sweeps[kind][edge] = find(lambda x: point(session, vdd, tl, kind, edge, x)[0],
                                          *tl.sweep_range(kind), counts)
            except SweepError as e:
                raise SweepError(f"{kind} {edge}: {e}")
    return tl, slews, stable, sweeps
