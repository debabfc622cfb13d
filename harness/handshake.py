"""The flip-flop harness's method on two-input handshake cells (ec_c2_1, ec_c2a_1, ec_mutex_1).

    python -m harness.handshake CELL [--corners tt,ss] [--netlist FILE]
                                     [--description FILE] [--report]

The bench is the flip-flop harness's (harness/hs_bench.py: every input through
a kit shaping and a kit driving inverter, each driver with an unloaded replica;
each output into a kit inverter plus 2 fF). In place of the D-to-Clk sweep, the
offset between the two inputs (B's 50 % crossing at its pin minus A's) is swept
through zero on a fixed grid, for the inputs rising and falling; at each point
the delay from the input that moves the output (for a C-element, the later one)
to the output's 50 % crossing. The sweep's ends, where one input settled long
before the other, give the plain single-input delays; the cell's delay is the
largest of them. Power is split as harness/power.py splits it (internal, the
local power of each input, total) for its four 16-cycle patterns, each a
sequence of handshakes; PDP = delay x total power.

An arbiter (ec_mutex_1) sweeps R2's request after R1's through zero (its winner:
the grant that ends high; inside RACE_WINDOW_PS of zero the description's race
row, X, applies, and only one grant at the end is asserted), then the release of
both requests with G1 held; at every point and in every pattern its two grants
are never up together (the smaller under 0.1 x VDD, as the sign-off's skew sweep
judges). Its pattern cycle is a full 4-phase handshake of both requesters.

What is particular to a cell (its sweeps, how a pattern bit becomes a cycle of
input moves) is a Plan (plan_of); the rest reads the cell's description: its
inputs, outputs and next-state logic, from which every expected output and
which input moves it are derived.

One ngspice session per corner, in its own folder build/harness/CELL/handshake_CORNER/,
at most two at once and never more than the cores. Results:
build/harness/CELL/CELL_handshake_CORNER.json and .png; --report rewrites
reports/harness_handshake.md from the results of every cell present.
Exit 0 done, 2 bad input or a failed bench (one line: `harness: ...`), 3 nokit.
"""
import argparse
import json
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

from common import description, kit
from common.kit import main_guard
from common.paths import BUILD, REPO, cell_src
from common.run import ToolError
from signoff import spicebench as sb
from . import bench, netlists, power
from . import hs_bench as hb
from .session import Session


class HarnessError(Exception):
    pass


# ---------------------------------------------------------------- what is particular to a cell

@dataclass(frozen=True)
class SweepDef:
    """One offset sweep: every input moves from level old to level new. setup:
    source moves (input index, time ns, level) before the sweep, from `start`
    (levels by input, default all old), to bring the cell to a state the inputs
    alone do not set (an arbiter's held grant); the sweep's first edge is then at
    t_first and its measures start there. tail: ns from the later edge to the end."""
    name: str
    old: int
    new: int
    start: tuple = None
    setup: tuple = ()
    t_first: float = None
    tail: float = None


LAG = 0.1   # ns: in a pattern cycle the second input moves this long after the first


def handshake_cycle(inputs, bit, period):
    """A C-element's cycle: both inputs move to `bit`, the first at T/4 and the
    second LAG later (a repeated bit moves nothing). [(pin, time in cycle, level)]."""
    return [(inputs[0], period / 4, bit), (inputs[1], period / 4 + LAG, bit)]


@dataclass(frozen=True)
class Plan:
    sweeps: tuple
    cycle: object        # cycle(inputs, bit, period) -> [(pin, time in cycle ns, level)]
    period: float = power.PERIOD
    samples: tuple = None         # fractions of a cycle where every output is checked
    delay_sweeps: tuple = None    # the sweeps the cell's delay comes from (None: all)
    exclusive: bool = False       # outputs are grants: never two up, a race gives one
    race_window_ps: float = None  # |offset at the pins| under this: a race, where X applies


HANDSHAKE = Plan(sweeps=(SweepDef("rise", 0, 1), SweepDef("fall", 1, 0)), cycle=handshake_cycle)


def arbiter_cycle(inputs, bit, period):
    """A full 4-phase handshake of both requesters: bit 1, R1 requests at T/4 and R2
    LAG later, R1 releases at T/2 (its grant falls, the waiting R2 is granted: the
    hand-over) and R2 at 3T/4; bit 0 the same with R2 first."""
    first, second = (inputs[0], inputs[1]) if bit else (inputs[1], inputs[0])
    return [(first, period / 4, 1), (second, period / 4 + LAG, 1),
            (first, period / 2, 0), (second, 3 * period / 4, 0)]


# The arbiter's request sweep runs on this long after the later request: near zero
# offset the latch resolves from the simulation's own noise, as slowly as the
# sign-off's skew sweep allows (its settle bound at ss is 15 ns; its runs end at 20 ns).
ARBITER_TAIL = 20.0
# Half the grid's smallest step: only the grid's zero point is inside. There the two
# requests count as rising together (the description's race: X X), so no winner is
# expected; everywhere else the earlier request at the pins must win. The sign-off's
# skew sweep puts the latch's balance far inside (it bisects to it).
RACE_WINDOW_PS = 2.5
# The release sweep starts from G1 granted with R2 waiting: R1 requests at 0.2 ns,
# R2 at 1.2 ns (after G1 has risen at ss), both release from 2.2 ns on.
RELEASE = SweepDef("release", 1, 0, start=(0, 0), setup=((0, 0.2, 1), (1, 1.2, 1)),
                   t_first=2.2)
# The samples sit just before each move of the cycle (T/2, 3T/4, the next T/4 + T):
# held grant, handed-over grant, none. 8 ns, not 4: at ss the hand-over's grant is
# not within 10 % of its rail a quarter of 4 ns after the release (see the report).
ARBITER = Plan(sweeps=(SweepDef("request", 0, 1, tail=ARBITER_TAIL), RELEASE),
               cycle=arbiter_cycle, period=8.0, samples=(15 / 32, 23 / 32, 31 / 32),
               delay_sweeps=("request",), exclusive=True, race_window_ps=RACE_WINDOW_PS)
# kind -> plan
PLANS = {"state-holding": HANDSHAKE, "arbiter": ARBITER}


def plan_of(desc):
    if len(desc.inputs) != 2:
        raise HarnessError(f"{desc.name} has {len(desc.inputs)} inputs "
                           f"({' '.join(desc.inputs)}): the handshake harness takes two")
    if desc.kind not in PLANS:
        raise HarnessError(f"{desc.name} is a {desc.kind} cell: the handshake harness has a "
                           f"plan for {', '.join(PLANS)} only")
    return PLANS[desc.kind]


def settled_state(desc, vec):
    """The outputs the inputs `vec` set, whatever they were."""
    states = {s for v, s in desc.states() if v == tuple(vec)}
    if len(states) != 1:
        raise HarnessError(f"{desc.name}: inputs {vec} do not set the outputs alone")
    return states.pop()


def start_of(desc, sw):
    """(input levels, outputs) where the sweep's edges begin: its setup moves stepped
    through the description from `start`."""
    vec = list(sw.start if sw.start is not None else [sw.old] * len(desc.inputs))
    state = settled_state(desc, vec)
    for i, _, lvl in sorted(sw.setup, key=lambda m: m[1]):
        vec[i] = lvl
        state = desc.next(tuple(vec), state)
    if vec != [sw.old] * len(desc.inputs) or None in state:
        raise HarnessError(f"{desc.name}: sweep {sw.name}'s setup leaves {vec} {state}")
    return state


def after_each(desc, old, new, order, state=None):
    """Outputs before, after the first input of `order` moves alone, after both
    (from `state`, default the one the inputs at old set alone)."""
    vec = [old] * len(desc.inputs)
    states = [settled_state(desc, vec) if state is None else state]
    for pin in order:
        vec[desc.inputs.index(pin)] = new
        states.append(desc.next(tuple(vec), states[-1]))
    return states


# ---------------------------------------------------------------- the offset sweep

# Offsets (ps) between the inputs at the sources, each taken with both signs:
# dense near zero, where the two inputs interact, sparse towards the ends. The
# ends reach 500 ps: at ss, B's fall still slows ec_c2a_1's falling Y 300 ps
# after A's (until Y has settled), and the ends must be settled (SETTLED_REL).
OFFSETS_PS = (0, 5, 10, 20, 30, 40, 50, 60, 80, 100, 150, 200, 300, 400, 500)
T_FIRST = 0.2    # ns: the earlier input's source edge
TAIL = 2.0       # ns after the later input's source edge: every output settles
TMAX = 0.004     # ns: the largest time step of a sweep transient
SETTLED_REL = 0.01   # the two outermost points of each end agree this well: settled


def grid():
    return sorted({s * x / 1000 for x in OFFSETS_PS for s in (1, -1)})


def source_times(x, t_first=T_FIRST):
    """Source edges of the first and second input for offset x (second - first, ns)."""
    return t_first + max(0.0, -x), t_first + max(0.0, x)


def tstop(sw=None):
    t_first = T_FIRST if sw is None or sw.t_first is None else sw.t_first
    tail = TAIL if sw is None or sw.tail is None else sw.tail
    return t_first + max(OFFSETS_PS) / 1000 + tail


def need(r, names, log):
    """The measures, or the bench fails naming those ngspice did not give."""
    missing = [n for n in names if r.get(n) is None]
    if missing:
        raise sb.BenchError(f"ngspice gave no value for {', '.join(missing)} (see {log})")
    return [r[n] for n in names]


def ns(seconds):
    return None if seconds is None else seconds * 1e9


def _dir(old, new):
    return "rise" if new > old else "fall"


def overlap_measures(desc, t0, t1):
    """The larger of the smaller grant over [t0, t1] (ns): both grants' overlap."""
    g1, g2 = (f"v({hb.out_node(o)})" for o in desc.outputs)
    return [f"let lowgrant = {g1} * ({g1} lt {g2}) + {g2} * ({g1} ge {g2})",
            f"meas tran overlap max lowgrant from={t0:.5f}n to={t1:.5f}n"]


def check_overlap(r, vdd, where, log):
    ov, = need(r, ["overlap"], log)
    if ov >= OVERLAP_FRAC * vdd:
        raise sb.BenchError(f"{where}: both grants up, the smaller reaches {ov:.3f} V "
                            f"(limit {OVERLAP_FRAC * vdd:.3f} V) (see {log})")
    return ov


# The smaller grant's limit, as the sign-off's skew sweep (signoff/mutex_sweep.py) has it.
OVERLAP_FRAC = 0.1


def sweep_measures(spec, sw, moves, vdd, t_check, t_end):
    vh, lo, hi = vdd / 2, bench.SLEW_LO * vdd, bench.SLEW_HI * vdd
    e = _dir(sw.old, sw.new)
    a, b = (lo, hi) if e == "rise" else (hi, lo)
    # after a setup, crossings count from the sweep's first edge only
    td = "" if sw.t_first is None else f" td={sw.t_first:.5f}n"
    m = []
    for p in spec.inputs:
        n, p = hb.node(p), p.lower()
        m += [f"meas tran t_{p} when v({n})={vh} {e}=1{td}",
              f"meas tran sl_{p} trig v({n}) val={a} {e}=1{td} targ v({n}) val={b} {e}=1{td}"]
    for o, (s0, s1) in moves.items():
        n, o = hb.out_node(o), o.lower()
        m += [f"meas tran pre_{o} find v({n}) at={t_check:.5f}n",
              f"meas tran end_{o} find v({n}) at={t_end:.5f}n"]
        if s1 != s0:
            oe, back = ("rise", "fall") if s1 > s0 else ("fall", "rise")
            oa, ob = (lo, hi) if oe == "rise" else (hi, lo)
            m += [f"meas tran t_{o} when v({n})={vh} {oe}=1{td}",
                  f"meas tran back_{o} when v({n})={vh} {back}=1{td}",
                  f"meas tran sl_{o} trig v({n}) val={oa} {oe}=1{td} targ v({n}) val={ob} {oe}=1{td}"]
    return m


def sweep_point(session, vdd, spec, desc, sw, x, plan=HANDSHAKE):
    """One offset x (ns, B's source edge minus A's): measured offset at the pins
    and, for each output that moves, the input that moves it and the delay."""
    a, b = spec.inputs
    t_first = T_FIRST if sw.t_first is None else sw.t_first
    ta, tb = source_times(x, t_first)
    start = sw.start if sw.start is not None else (sw.old,) * len(spec.inputs)
    setup = {p: [(t, lvl) for i, t, lvl in sw.setup if spec.inputs[i] == p] for p in spec.inputs}
    pts = {a: bench.levels(setup[a] + [(ta, sw.new)], start[0]),
           b: bench.levels(setup[b] + [(tb, sw.new)], start[1])}
    order = (a, b) if x >= 0 else (b, a)
    s_start = start_of(desc, sw)
    s0, s1, s2 = after_each(desc, sw.old, sw.new, order, s_start)
    # an arbiter's race: both inputs moving together from s0 leave the outputs open (X),
    # so every output that could move is measured
    racy = plan.exclusive and None in desc.next((sw.new,) * len(spec.inputs), s0)
    moves = {o: (s0[k], 1 - s0[k] if racy else s2[k]) for k, o in enumerate(desc.outputs)}
    t_end = tstop(sw)
    measures = sweep_measures(spec, sw, moves, vdd, max(ta, tb), t_end)
    if plan.exclusive:
        measures += overlap_measures(desc, 0, t_end)
    r = session.transient(hb.alters(spec, pts, vdd), bench.tran(t_end + 2 * TMAX, TMAX), measures)
    log = session.log.name
    t_in = dict(zip(spec.inputs, need(r, [f"t_{p.lower()}" for p in spec.inputs], log)))
    # which input moves each output, in the order the inputs reached the pins
    pin_order = (a, b) if t_in[a] <= t_in[b] else (b, a)
    states = after_each(desc, sw.old, sw.new, pin_order, s_start)
    point = {"x": x, "offset": (t_in[b] - t_in[a]) * 1e9,
             "slews": {p: ns(r.get(f"sl_{p.lower()}")) for p in spec.inputs}, "outputs": {}}
    where = f"{sw.name} sweep, offset {x * 1e3:.0f} ps"
    race = racy and abs(point["offset"]) * 1e3 < plan.race_window_ps
    want = states[2]    # both inputs moved, in the order they reached the pins
    if plan.exclusive:
        point["overlap"] = check_overlap(r, vdd, where, log)
    if race:
        # the description gives X: the cell must still end with exactly one grant
        ends = need(r, [f"end_{o.lower()}" for o in desc.outputs], log)
        high = [o for o, v in zip(desc.outputs, ends) if v > (1 - bench.SETTLED) * vdd]
        low = [o for o, v in zip(desc.outputs, ends) if v < bench.SETTLED * vdd]
        if len(high) != 1 or len(low) != len(desc.outputs) - 1:
            raise sb.BenchError(f"{where}: the race ends with " + ", ".join(
                f"{o} at {v:.3f} V" for o, v in zip(desc.outputs, ends))
                + f", not exactly one grant (see {log})")
        want = tuple(int(o == high[0]) for o in desc.outputs)
        point["race"] = True
    for k, o in enumerate(desc.outputs):
        q = o.lower()
        old_v, new_v = s0[k] * vdd, want[k] * vdd
        pre, end = need(r, [f"pre_{q}", f"end_{q}"], log)
        if abs(end - new_v) > bench.SETTLED * vdd:
            raise sb.BenchError(f"{where}: {o} ends at {end:.3f} V, not {want[k]} (see {log})")
        if not race and s1[k] == s0[k] and abs(pre - old_v) > bench.SETTLED * vdd:
            raise sb.BenchError(f"{where}: {o} moved on the first input alone ({pre:.3f} V) "
                                f"(see {log})")
        if want[k] == s0[k]:
            if racy and r.get(f"t_{q}") is not None:
                raise sb.BenchError(f"{where}: {o} crossed 50 % and came back, a grant that "
                                    f"did not win (see {log})")
            continue
        t_out, = need(r, [f"t_{q}"], log)
        if r.get(f"back_{q}") is not None:
            raise sb.BenchError(f"{where}: {o} crossed 50 % both ways (see {log})")
        # in a race the grant answers the earlier request, as it does outside one
        trigger = pin_order[0] if race or states[1][k] != states[0][k] else pin_order[1]
        point["outputs"][o] = {"trigger": trigger, "delay": (t_out - t_in[trigger]) * 1e9,
                               "slew": ns(r.get(f"sl_{q}"))}
    return point


def summary(points, out):
    """Figures of one output over one sweep: the two ends (one input settled long
    before the other), the least and the greatest delay and where. An end counts
    only where the output moved at the sweep's outermost point (an arbiter's grant
    moves on one side of zero only: it has one end)."""
    xs = [p["x"] for p in points]
    pts = sorted((p for p in points if out in p["outputs"]), key=lambda p: p["x"])
    if len(pts) < 4:
        raise HarnessError(f"{out} moved at {len(pts)} points of the sweep, too few to summarize")
    d = [p["outputs"][out]["delay"] for p in pts]

    def at(i):
        p = pts[i]
        return {"offset": p["offset"], "delay": d[i], "trigger": p["outputs"][out]["trigger"],
                "slew": p["outputs"][out]["slew"]}

    ends = [(name, i, j) for name, i, j, x in (("B first", 0, 1, min(xs)), ("A first", -1, -2, max(xs)))
            if pts[i]["x"] == x]
    if not ends:
        raise HarnessError(f"{out} moved at neither end of the sweep: no settled delay")
    for name, i, j in ends:
        if abs(d[i] - d[j]) > SETTLED_REL * abs(d[i]):
            raise HarnessError(f"{out}: the sweep's end ({name}) is not settled: "
                               f"{d[j] * 1e3:.1f} ps then {d[i] * 1e3:.1f} ps")
    least, greatest = min(range(len(d)), key=d.__getitem__), max(range(len(d)), key=d.__getitem__)
    return {"ends": {name: at(i) for name, i, _ in ends},
            "least": at(least), "greatest": at(greatest),
            "spread": d[greatest] - d[least]}


def cell_delay(sweeps, names=None):
    """The cell's delay, for PDP: the largest settled single-input delay over every
    sweep (or the sweeps named) and output, the delay a user sees when one input comes
    long after the other."""
    return max(e["delay"] for n, s in sweeps.items() if names is None or n in names
               for o in s["summary"].values() for e in o["ends"].values())


# ---------------------------------------------------------------- power

SAMPLE = 7 / 8   # each output is checked this far into every cycle, after its handshake


def pattern_waves(spec, plan, bits, period):
    """Corner points of each input's source and the input vector's changes in time
    order. Every input starts where the first cycle leaves it, so it moves nothing."""
    moves = sorted((k * period + t, spec.inputs.index(p), lvl) for k, b in enumerate(bits)
                   for p, t, lvl in plan.cycle(spec.inputs, b, period))
    first = {p: lvl for p, _, lvl in sorted(plan.cycle(spec.inputs, bits[0], period),
                                             key=lambda c: c[1])}
    if set(first) != set(spec.inputs):
        raise HarnessError("a pattern's first cycle must set every input")
    start = tuple(first[p] for p in spec.inputs)
    pts = {p: bench.levels([(t, lvl) for t, i, lvl in moves if spec.inputs[i] == p], start[k])
           for k, p in enumerate(spec.inputs)}
    return start, moves, pts


def sample_times(cycles, period, samples=(SAMPLE,)):
    """Where every output is checked (ns), in order: each fraction of every cycle."""
    return [(k + f) * period for k in range(cycles) for f in samples]


def expected_outputs(desc, start, moves, cycles, period, samples=(SAMPLE,)):
    """The outputs at each sample time, stepping the description through every move."""
    times = sample_times(cycles, period, samples)
    vec, state, out, k = list(start), settled_state(desc, start), [], 0
    for t, i, lvl in moves + [(cycles * period, None, None)]:
        while k < len(times) and times[k] <= t:
            out.append(state)
            k += 1
        if i is not None:
            vec[i] = lvl
            state = desc.next(tuple(vec), state)
    return out


def pattern_measures(spec, desc, cycles, period, samples=(SAMPLE,)):
    t0, t1 = power.window(period)
    m = [f"meas tran q_{s} integ i(v{s}) from={t0:.4f}n to={t1:.4f}n" for s in hb.supplies(spec)]
    for o in desc.outputs:
        q, v = o.lower(), hb.meter(o)
        # charge into the output's load while it charges: the positive part of its current
        m += [f"let iq_{q} = i({v}) * (i({v}) gt 0)",
              f"meas tran load_{q} integ iq_{q} from={t0:.4f}n to={t1:.4f}n"]
        m += [f"meas tran s_{q}_{k} find v({hb.out_node(o)}) at={t:.4f}n"
              for k, t in enumerate(sample_times(cycles, period, samples))]
    return m


PATTERN_TMAX = 0.008   # ns


def run_pattern(session, vdd, spec, desc, plan, pattern, period=None):
    """One pattern: energies (fJ per cycle) and powers (uW), split; every output
    checked at every sample of every cycle against the description."""
    period = period or plan.period
    samples = plan.samples or (SAMPLE,)
    bits = power.bits_of(pattern)
    start, moves, pts = pattern_waves(spec, plan, bits, period)
    want = expected_outputs(desc, start, moves, len(bits), period, samples)
    measures = pattern_measures(spec, desc, len(bits), period, samples)
    if plan.exclusive:
        measures += overlap_measures(desc, 0, len(bits) * period)
    r = session.transient(hb.alters(spec, pts, vdd),
                          bench.tran(len(bits) * period, PATTERN_TMAX), measures)
    log = session.log.name
    q = dict(zip(hb.supplies(spec), need(r, [f"q_{s}" for s in hb.supplies(spec)], log)))
    loads = need(r, [f"load_{o.lower()}" for o in desc.outputs], log)
    for j, o in enumerate(desc.outputs):
        got = need(r, [f"s_{o.lower()}_{k}" for k in range(len(want))], log)
        wrong = sorted({k // len(samples) for k, v in enumerate(got)
                        if abs(v - want[k][j] * vdd) > bench.SETTLED * vdd})
        if wrong:
            raise sb.BenchError(f"pattern {pattern}: {o} is not the description's value in "
                                f"cycles {wrong} (see {log})")
    overlap = check_overlap(r, vdd, f"pattern {pattern}", log) if plan.exclusive else None
    e = {s: -vdd * v * 1e15 for s, v in q.items()}     # supply charge flows in at +: negative
    e_load = sum(vdd * v * 1e15 for v in loads)
    energy = {"internal": e[hb.DUT_SUPPLY] - e_load}
    for p in spec.inputs:
        energy[p] = e[hb.driver_supply(p)] - e[hb.replica_supply(p)]
    energy["total"] = sum(energy.values())
    n = power.CYCLES
    out = {"pattern": pattern, "period_ns": period,
            "energy_per_cycle_fJ": {k: v / n for k, v in energy.items()},
            "power_uW": {k: v / (n * period) for k, v in energy.items()},   # fJ/ns = uW
            "load_energy_per_cycle_fJ": e_load / n}
    if overlap is not None:
        out["overlap_V"] = overlap
    return out


# ---------------------------------------------------------------- one session per corner

def provenance(cell):
    """The commit the figures come from, marked when the harness or the cell differ from it."""
    def git(*a):
        p = subprocess.run(["git", *a], cwd=REPO, capture_output=True, text=True)
        return p.stdout.strip() if p.returncode == 0 else None
    head = git("rev-parse", "--short", "HEAD") or "unknown"
    dirty = git("status", "--porcelain", "--", "harness", "signoff/spicebench.py",
                f"cells/{cell}")
    return head + (" with uncommitted changes" if dirty else "")


def characterize(netlist, desc, corner, folder, spec, plan=None):
    """Every figure of one netlist at one corner, from one ngspice session."""
    plan = plan or plan_of(desc)
    cell, vdd = desc.name, sb.CORNERS[corner][1]
    folder = Path(folder)
    kitcells = netlists.write_kit_subckts(spec.kit_cells(), folder / "kitcells.spice")
    t0 = time.monotonic()
    with Session(folder, hb.deck(netlist, cell, kitcells, corner, spec)) as s:
        load_s = time.monotonic() - t0
        sweeps = {}
        for sw in plan.sweeps:
            pts = [sweep_point(s, vdd, spec, desc, sw, x, plan) for x in grid()]
            moved = sorted({o for p in pts for o in p["outputs"]})
            sweeps[sw.name] = {"old": sw.old, "new": sw.new, "points": pts,
                               "summary": {o: summary(pts, o) for o in moved}}
        delay = cell_delay(sweeps, plan.delay_sweeps)
        pw = {}
        for name, pattern in power.PATTERNS.items():
            pw[name] = run_pattern(s, vdd, spec, desc, plan, pattern)
            pw[name]["pdp_fJ"] = pw[name]["power_uW"]["total"] * delay
        transients = s.transients
    extra = {}
    if desc.kind == "arbiter":
        extra = {"kind": desc.kind, "plan": {
            "samples": list(plan.samples), "race_window_ps": plan.race_window_ps,
            "overlap_frac": OVERLAP_FRAC, "delay_sweeps": list(plan.delay_sweeps),
            "sweeps": {sw.name: asdict(sw) for sw in plan.sweeps}}}
    return {"cell": cell, "netlist": str(netlist), "corner": corner, "vdd": vdd,
            "temp": sb.CORNERS[corner][2], **extra,
            "bench": {**asdict(spec), "edge_ns": bench.EDGE, "period_ns": plan.period,
                      "lag_ns": LAG, "tmax_ns": TMAX, "pattern_tmax_ns": PATTERN_TMAX,
                      "gmin_S": hb.GMIN},
            "sweeps": sweeps, "delay_ns": delay, "power": pw, "transients": transients,
            "seconds": time.monotonic() - t0, "model_load_seconds": load_s}


def out_dir(cell, root=None):
    return Path(root or BUILD / "harness") / cell


def result_path(cell, corner, root=None):
    return out_dir(cell, root) / f"{cell}_handshake_{corner}.json"


def write_atomic(path, write):
    """write(tmp) then rename: a reader sees the whole file or none."""
    path = Path(path)
    tmp = path.with_name(path.name + ".tmp" + path.suffix)
    write(tmp)
    os.replace(tmp, path)


def resolve(cell, netlist=None, desc_path=None):
    """The description and netlist of a cell, checked before any run."""
    if desc_path is None and not cell_src(cell).is_dir():
        raise HarnessError(f"unknown cell {cell}: no folder cells/{cell} (or give --description)")
    try:
        desc = description.load(desc_path or description.path_of(cell), cell)
    except description.DescriptionError as e:
        raise HarnessError(str(e))
    plan = plan_of(desc)
    path = Path(netlist) if netlist else BUILD / cell / f"{cell}.pex.spice"
    if not path.exists():
        raise HarnessError(f"no netlist {path}" + ("" if netlist else
                           f": sign the cell off first (python -m signoff.cell {cell})"))
    netlists.check_pins(path, cell, desc.inputs + desc.outputs)
    return desc, plan, path


def cores():
    return len(os.sched_getaffinity(0))


def run_cell(cell, corners, netlist=None, desc_path=None, root=None, command=None):
    """The cell at every corner, one session each, at most two at once; every result
    (JSON and PNG) is written only once all corners have passed."""
    for c in corners:
        if c not in sb.CORNERS:
            raise HarnessError(f"unknown corner {c} (known: {', '.join(sb.CORNERS)})")
    if not corners:
        raise HarnessError("no corner given")
    desc, plan, path = resolve(cell, netlist, desc_path)
    spec = hb.Spec(tuple(desc.inputs), tuple(desc.outputs))
    for c in spec.kit_cells():
        netlists.kit_subckt(c)
    out = out_dir(cell, root)
    out.mkdir(parents=True, exist_ok=True)
    for c in corners:   # no stale result may pass for a new one
        result_path(cell, c, root).unlink(missing_ok=True)
    with ThreadPoolExecutor(max_workers=max(1, min(sb.MAX_PARALLEL, cores()))) as ex:
        results = list(ex.map(lambda c: characterize(path, desc, c, out / f"handshake_{c}",
                                                     spec, plan), corners))
    from . import hs_report
    run = {"command": command or f"python -m harness.handshake {cell} --corners "
                                  f"{','.join(corners)}", "commit": provenance(cell)}
    for r in results:
        r["run"] = run
        p = result_path(cell, r["corner"], root)
        write_atomic(p.with_suffix(".png"), lambda t, r=r: hs_report.plot(r, t))
        write_atomic(p, lambda t, r=r: t.write_text(json.dumps(r, indent=1) + "\n"))
    return results


@main_guard
def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cell")
    ap.add_argument("--corners", default="tt,ss")
    ap.add_argument("--netlist", help="default: the cell's signed-off extraction")
    ap.add_argument("--description", help="default: cells/CELL/CELL.toml")
    ap.add_argument("--report", action="store_true",
                    help="rewrite reports/harness_handshake.md from every cell's results")
    a = ap.parse_args(argv)
    kit.kit_root()   # nokit before anything else
    command = "python -m harness.handshake " + " ".join(argv if argv is not None else sys.argv[1:])
    try:
        results = run_cell(a.cell, [c for c in a.corners.split(",") if c], a.netlist,
                           a.description, command=command)
        from . import hs_report
        for r in results:
            print(hs_report.table(r) + "\n")
        if a.report:
            print("wrote", hs_report.write())
    except (HarnessError, netlists.UnknownCell, sb.BenchError, ToolError) as e:
        print(f"harness: {str(e).splitlines()[0]}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
