"""Timing points on the bench: one transient per offset.

Each transient: D at its old level, a first clock pulse that loads it into Q,
then D's edge(s) around the capturing clock edge. Times are in units of u,
the cell's stable Clk-to-Q from a first probe, so a slow corner or a slow
cell gets proportionally longer windows and time steps.

  setup, edge e: D makes its e edge x ns before the capturing edge (at the
                 ideal sources); Q must follow it.
  hold, edge e:  D takes its new level 2.5 u before the capturing edge and
                 makes its trailing e edge x ns after it (back to the old
                 level); Q must keep the new level. Hold "rise" is thus the
                 Liberty hold rise_constraint: data rising just after the clock.

All times are measured at the DUT pins at 50 % VDD: offset = Clk - D (setup)
or D - Clk (hold), Clk-to-Q = Q - Clk.
"""
from dataclasses import dataclass

from signoff import spicebench as sb
from . import bench
from .sweep import Counts, Point, SweepError, find

EDGES = ("rise", "fall")
KINDS = ("setup", "hold")

T_INIT = 0.1       # ns: the first (loading) clock edge
PROBE_U = 0.5      # ns: unit of the probe transient, before u is known
PROBE_TMAX = 0.002  # ns: the probe also measures the slews, so its steps are fine
STEPS_PER_U = 40   # maximum time step = u / 40 (8 ps for u = 0.31 ns)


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
    def t_cap(self):
        """The capturing clock edge at the source: D's earliest edge comes 1 u
        after the loading pulse has ended."""
        return T_INIT + self.w_high + self.u + self.setup_range[1] + self._xc + self._xd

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
        d = bench.levels([(tl.t_cap - tl.setup_range[1] + k, new), (tl.t_cap + x + k, old)], old,
                         tl.d_ramp)
    return clk, d


def measures(kind, edge, tl: Timeline, vdd, slews=False):
    vh = vdd / 2
    new = new_level(kind, edge)
    qdir = "rise" if new else "fall"
    quiet = tl.t_cap - tl.setup_range[1]          # the loading pulse has settled
    m = [f"meas tran tclk when v(clk)={vh} rise=2",
         f"meas tran td when v(d)={vh} {edge}=1",
         f"meas tran tq when v(q)={vh} {qdir}=1 td={quiet:.5f}n",
         f"meas tran qpre find v(q) at={tl.t_cap:.5f}n",
         f"meas tran qend find v(q) at={tl.tstop:.5f}n"]
    if slews:
        lo, hi = bench.SLEW_LO * vdd, bench.SLEW_HI * vdd
        m += [f"meas tran clk_rise trig v(clk) val={lo} rise=2 targ v(clk) val={hi} rise=2",
              f"meas tran clk_fall trig v(clk) val={hi} fall=1 targ v(clk) val={lo} fall=1"]
        a, b = (lo, hi) if edge == "rise" else (hi, lo)
        m += [f"meas tran d_{edge} trig v(d) val={a} {edge}=1 targ v(d) val={b} {edge}=1"]
    return m


def point(session, vdd, tl: Timeline, kind, edge, x, slews=False, tmax=None):
    """Simulate one offset; return (Point, raw measures)."""
    clk, d = waves(kind, edge, x, tl)
    tmax = tmax or tl.tmax
    # run two steps past tstop: `find ... at=` fails on the very last time point
    r = session.transient(bench.alters(clk, d, vdd), bench.tran(tl.tstop + 2 * tmax, tmax),
                          measures(kind, edge, tl, vdd, slews))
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
