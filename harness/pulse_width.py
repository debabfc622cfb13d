"""The least CLK high and low pulse widths of a rising-edge D flip-flop (Liberty
min_pulse_width), at one corner, on its extracted netlist.

    python -m harness.pulse_width NETLIST CELL CORNER [OUT.json]   (prints the tables)

Bench: harness/constraints.py's (CLK and D ideal linear ramps at the DUT pins, Q into
a kit inv_1 input plus 2 fF). One run: the clock rises (a loading edge: Q takes D's
old level), D moves to its new level while the clock is high, the clock falls, stays
low for W_low, rises (the capturing edge), stays high for W_high and falls. Widths are
between the 50 % points of the clock at the pin.

  high pulse: W_low wide (D was set up long before), W_high swept: Q must still take
              the new level when the clock falls W_high after the capturing edge;
  low pulse:  W_high wide, W_low swept: D moved while the clock was high, so the
              master must take it during the low pulse.
A width passes when Q crosses VDD/2 to the new level with Clk-to-Q (capturing edge to
Q, 50 % points) within 10 % of the stable Clk-to-Q, never crosses back, and ends
within 10 % of VDD of the new rail. The stable Clk-to-Q is a run with both pulses
wide (WIDE x u past the ramp); a run with both twice as wide must agree within 1 %.
u comes from a probe with both pulses wide on a generous unit (PROBE_U).

The width at one CLK slew (20-80 %, the ramp's 0-100 % time r = slew / 0.6) is the
least passing width on a fixed grid from r up (GRID points, STEP_U x u apart; u is the
slew's stable Clk-to-Q), refined by BISECT bisections between the last failing and the
first passing point; the passing end is written. A pulse is no narrower than its own
ramp, so that it reaches the rail: where r itself passes, the width is r, as the kit's
dfxtp_1 tables give it at the slow slews (0.8333 ns at 0.5 ns, 2.5 ns at 1.5 ns).
The width of each pulse is the larger over Q rising and Q falling (the worse edge).
The table runs over the constraint tables' CLK slews (constraints.SLEWS, the kit's
index, or those of a flip-flop whose description bounds its clock transition:
views/liberty.py clock_slews); one ngspice session per corner; counts, never seconds,
bound every part. The sweeps' runs (and the run twice as wide) restart from the wide
run of their Q edge (harness/timing.py, "Restarts"; that run kept until LEAD - STEP u
before its capturing rise): a high pulse's runs before that rise, a low pulse's in the
low pulse, each checked against the wide run.
"""
import argparse
import json
import sys
import time
from pathlib import Path

from common import kit
from common.kit import main_guard
from common.paths import cell_build
from common.run import cpu_seconds
from signoff import spicebench as sb
from . import bench, constraints, netlists, timing
from .session import Session

SLEWS = constraints.SLEWS    # ns, 20-80 % CLK transition: the table's index_1
EDGES = ("rise", "fall")     # Q's edge at the capturing clock edge
PULSES = ("high", "low")
PUSHOUT = 0.10               # Clk-to-Q within 10 % of the stable value
SETTLED = bench.SETTLED      # Q ends within 10 % of VDD of its new rail
FLAT = 0.01                  # the stable run and one twice as wide agree within 1 %
WIDE = 4.0                   # x u past the ramp: a wide pulse
PROBE_U = 2.0                # ns: the probe's unit, before u is known (ss, 1.5 ns slew: u 1.1)
GRID, STEP_U = 12, 0.25      # the grid from r: 12 points 0.25 u apart (to r + 2.75 u)
BISECT = 6                   # bisections of the grid step: to u / 256 (1.3 ps at tt)
D_RAMP = bench.EDGE          # ns, D's 0-100 % ramp (D moves far from every clock edge)
STEPS_PER_U = 80             # the largest time step u / 80
T0 = 0.1                     # ns: the loading clock edge's ramp starts


class PulseError(Exception):
    pass


def ramp(slew):
    return bench.full_ramp(slew)


class Timeline:
    """Times (ns, 50 % points at the pins) of one run, for unit u and CLK ramp r."""

    def __init__(self, u, r):
        self.u, self.r = u, r
        self.t_load = T0 + r / 2                       # the loading rise
        self.t_d = self.t_load + r / 2 + 2 * u         # D moves: the loading edge is over
        self.t_fall = self.t_d + D_RAMP + 2 * u + r / 2   # the clock falls, D long settled
        self.wide = r + WIDE * u

    def times(self, w_low, w_high):
        """The capturing rise, the last fall and the run's end."""
        t_cap = self.t_fall + w_low
        t_end = t_cap + w_high + self.r / 2 + 3 * self.u
        return t_cap, t_cap + w_high, t_end

    @property
    def tmax(self):
        return self.u / STEPS_PER_U


def clock_points(tl, w_low, w_high):
    """Corner points (ns, 0/1) of the clock: rise, fall, rise after w_low, fall after
    w_high, each ramp r centred on its 50 % time. A width below r is no full pulse."""
    if min(w_low, w_high) < tl.r - 1e-9:
        raise PulseError(f"a pulse of {min(w_low, w_high):.4f} ns is narrower than its "
                         f"ramp {tl.r:.4f} ns")
    t_cap, t_last, _ = tl.times(w_low, w_high)
    pts = [(0.0, 0)]
    for t, lv in ((tl.t_load, 1), (tl.t_fall, 0), (t_cap, 1), (t_last, 0)):
        a, b = (t - tl.r / 2, 1 - lv), (t + tl.r / 2, lv)
        if abs(a[0] - pts[-1][0]) > 1e-6:     # at w == r a ramp starts where the last ends
            pts.append(a)
        pts.append(b)
    return pts


def data_points(tl, new):
    return bench.levels([(tl.t_d, new)], 1 - new, D_RAMP)


def measures(tl, new, w_low, w_high, vdd, t0=0.0):
    """Clk-to-Q of the capturing edge, a crossing back, Q before the low pulse and at
    the end; t0: a restart's time (its run has no loading edge; Q before the low pulse is
    read at its start where that comes earlier: the reference's own run held it)."""
    vh = vdd / 2
    up, back = ("rise", "fall") if new else ("fall", "rise")
    _, _, t_end = tl.times(w_low, w_high)
    td = max(tl.t_d - t0, 0.0)
    return [f"meas tran tclk when v(clk)={vh} rise={1 if t0 else 2}",
            f"meas tran tq when v(q)={vh} {up}=1 td={td:.5f}n",
            f"meas tran tback when v(q)={vh} {back}=1 td={td:.5f}n",
            f"meas tran qpre find v(q) at={max(tl.t_fall - tl.r / 2 - t0, 0.0):.5f}n",
            f"meas tran qend find v(q) at={t_end - t0:.5f}n"]


def run(s, vdd, tl, new, w_low, w_high, ref=None, waves=None):
    """One run: {"clk_q": ns or None, "captured": Q took and kept the new level, "held":
    a restart's check}. ref: the wide run's Reference (harness/timing.py), from which the
    run restarts where it serves it; waves: a file to write the run's node voltages to."""
    t_end = tl.times(w_low, w_high)[2]
    clk, d = clock_points(tl, w_low, w_high), data_points(tl, new)
    t0 = None if ref is None else ref.restart(clk, d)
    if t0 is None:
        timing.from_start(s, clk, d, vdd)
        r = timing.run(s, bench.alters(clk, d, vdd), t_end, tl.tmax,
                       measures(tl, new, w_low, w_high, vdd), s.waves(waves) if waves else ())
    else:
        r = timing.restart(s, vdd, ref, t0, clk, d, t_end, tl.tmax,
                           measures(tl, new, w_low, w_high, vdd, t0))
    qpre, qend = r.get("qpre"), r.get("qend")
    if qpre is None or abs(qpre - (1 - new) * vdd) > SETTLED * vdd:
        raise PulseError(f"Q is not at D's old level {1 - new} before the low pulse (Q = "
                         f"{qpre} V): is this a rising-edge D flip-flop? (see {s.log.name})")
    if r.get("tclk") is None or qend is None:
        raise PulseError(f"no capturing clock edge or no final Q level (see {s.log.name})")
    clk_q = (r["tq"] - r["tclk"]) * 1e9 if r.get("tq") is not None else None
    captured = clk_q is not None and r.get("tback") is None \
        and abs(qend - new * vdd) <= SETTLED * vdd
    out = {"w_low": w_low, "w_high": w_high, "clk_q": clk_q, "captured": captured}
    if "held" in r:
        out["held"] = r["held"]
    return out


def passes(p, stable):
    return p["captured"] and p["clk_q"] <= (1 + PUSHOUT) * stable


def stable_clk_q(s, vdd, r):
    """The probe (both pulses wide on the unit PROBE_U; its time steps are coarse), then
    u (the larger Clk-to-Q of the two Q edges) and the stable value per edge at WIDE u,
    which must agree with the run twice as wide within FLAT (the same steps). Returns
    (timeline, {edge: ns}, runs, {edge: the wide run's Reference}) (References only on a
    session with states)."""
    probe_tl = Timeline(PROBE_U, r)
    probe = {e: run(s, vdd, probe_tl, e == "rise", probe_tl.wide, probe_tl.wide) for e in EDGES}
    if not all(p["captured"] for p in probe.values()):
        raise PulseError(f"Q does not follow D with wide pulses at CLK ramp {r:.4f} ns")
    u = max(p["clk_q"] for p in probe.values())
    if u > PROBE_U:
        raise PulseError(f"Clk-to-Q {u:.3f} ns is above the probe's unit {PROBE_U} ns")
    tl = Timeline(u, r)
    stable, runs, refs = {}, list(probe.values()), {}
    for e in EDGES:
        path = s.folder / "reference.txt"
        if path.exists():
            path.unlink()
        a = run(s, vdd, tl, e == "rise", tl.wide, tl.wide, waves=path.name if s.nodes else None)
        if s.nodes:
            # the wide run until LEAD - STEP u before its capturing rise: the sweeps' runs
            # restart from it (high: before that rise; low: in the low pulse)
            refs[e] = timing.Reference.read(
                path, len(s.nodes), clock_points(tl, tl.wide, tl.wide), data_points(tl, e == "rise"),
                tl.t_fall + tl.wide - tl.r / 2 - (timing.LEAD - timing.STEP) * tl.u, tl.u)
        b = run(s, vdd, tl, e == "rise", 2 * tl.wide, 2 * tl.wide, refs.get(e))
        runs += [a, b]
        if not (a["captured"] and b["captured"]) \
                or abs(a["clk_q"] - b["clk_q"]) > FLAT * b["clk_q"]:
            raise PulseError(f"Q {e}: Clk-to-Q {a['clk_q']} ns with wide pulses is not "
                             f"{b['clk_q']} ns with pulses twice as wide (within {FLAT:.0%}) "
                             f"at CLK ramp {r:.4f} ns")
        stable[e] = a["clk_q"]
    return tl, stable, runs, refs


def least_width(ok, lo, step, grid=GRID, bisect=BISECT):
    """The least passing width: ok(w) on lo, lo + step, ... (grid points) until one
    passes, then bisect times between it and the point below. Returns (width, bracket):
    bracket (failing, passing), or (None, lo) where lo passes. Passing is taken as
    monotone in the width (a wider pulse is no harder)."""
    for k in range(grid):
        if ok(lo + k * step):
            break
    else:
        raise PulseError(f"no passing width up to {lo + (grid - 1) * step:.4f} ns")
    if k == 0:
        return lo, (None, lo)
    bad, good = lo + (k - 1) * step, lo + k * step
    for _ in range(bisect):
        mid = (bad + good) / 2
        if ok(mid):
            good = mid
        else:
            bad = mid
    return good, (bad, good)


def sweep(s, vdd, tl, stable, pulse, edge, ref=None):
    """The least width of one pulse for one Q edge, with its points; ref: the wide run's
    Reference (restarts)."""
    new, pts = edge == "rise", []

    def ok(w):
        w_low, w_high = (w, tl.wide) if pulse == "low" else (tl.wide, w)
        p = run(s, vdd, tl, new, w_low, w_high, ref)
        pts.append(p)
        return passes(p, stable[edge])
    width, bracket = least_width(ok, tl.r, STEP_U * tl.u)
    return {"pulse": pulse, "edge": edge, "width": width, "bracket": list(bracket),
            "stable_clk_q": stable[edge], "points": pts}


def worst(widths):
    """The width of a pulse: the larger over the Q edges (the worse)."""
    return max(widths.values())


def characterize(netlist, cell, corner, folder, slews=SLEWS, pins=None):
    """{"slews", "high": [ns per slew], "low": [...], "edges": {pulse: {edge: [...]}},
    "sweeps", "transients", "seconds", "cpu_seconds", "q_load"} at one corner, one
    ngspice session. slews: the CLK transitions (ns, 20-80 %), the table's index_1.
    pins: the DUT's {"CLK", "D", "Q"} names (default CLK, D, Q)."""
    spec = bench.Spec(pins=pins) if pins else constraints.SPEC
    vdd = sb.CORNERS[corner][1]
    folder = Path(folder)
    netlists.check_pins(netlist, cell, spec.pins.values())
    kitcells = netlists.write_kit_subckts([spec.q_load_cell], folder / "kitcells.spice")
    t0, cpu0 = time.monotonic(), cpu_seconds(own=False)
    edges = {p: {e: [] for e in EDGES} for p in PULSES}
    sweeps = []
    with Session(folder, constraints.deck(netlist, cell, kitcells, corner, spec),
                 name="pulse_width", states=True) as s:
        for slew in slews:
            tl, stable, _, refs = stable_clk_q(s, vdd, ramp(slew))
            for pulse in PULSES:
                for e in EDGES:
                    sw = sweep(s, vdd, tl, stable, pulse, e, refs.get(e))
                    edges[pulse][e].append(sw["width"])
                    sweeps.append({"clk_slew": slew, "ramp": tl.r, "u": tl.u, **sw})
        transients = s.transients
    return {"cell": cell, "corner": corner, "slews": list(slews),
            **{p: [worst({e: edges[p][e][i] for e in EDGES}) for i in range(len(slews))]
               for p in PULSES},
            "edges": edges, "sweeps": sweeps,
            "q_load": f"{spec.q_load_cell} input + {spec.q_load_ff:g} fF",
            "transients": transients, "seconds": time.monotonic() - t0,
            "cpu_seconds": cpu_seconds(own=False) - cpu0}


def summary(res):
    """Lines for a log: the widths per slew and pulse (both Q edges) and the work."""
    L = []
    for p in PULSES:
        L.append(f"min_pulse_width {p} (ps; CLK slews {res['slews']} ns): "
                 + "  ".join(f"{w * 1e3:.1f} (Q rise {r * 1e3:.1f}, Q fall {f * 1e3:.1f})"
                             for w, r, f in zip(res[p], res["edges"][p]["rise"],
                                                res["edges"][p]["fall"])))
    L.append(f"min_pulse_width: {res['transients']} transients, {res['seconds']:.0f} s, "
             f"{res['cpu_seconds']:.0f} s of ngspice CPU")
    return L


@main_guard
def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("netlist")
    ap.add_argument("cell")
    ap.add_argument("corner", choices=sorted(sb.CORNERS))
    ap.add_argument("out", nargs="?", help="write the widths and sweeps as JSON here")
    a = ap.parse_args(argv)
    kit.kit_root()
    if not Path(a.netlist).exists():
        print(f"pulse_width: no netlist {a.netlist}", file=sys.stderr)
        return 2
    try:
        res = characterize(a.netlist, a.cell, a.corner,
                           cell_build(a.cell) / f"pulse_width_{a.corner}")
    except (PulseError, sb.BenchError) as e:
        print(f"pulse_width: {e}", file=sys.stderr)
        return 2
    print("\n".join(summary(res)))
    if a.out:
        Path(a.out).write_text(json.dumps(res, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
