"""Liberty view of a cell at one corner, characterized with ngspice from its description.

    python3 -m views.liberty NETLIST CELL OUT.lib [--corner tt|ss|ff] [--area UM2] [--desc FILE]
                             [--data DATA.json]

OUT.lib is a library of this one cell; the characterization data goes to a JSON
file (build/CELL/liberty_CORNER/data.json), from which views/library.py writes
the library's file of the corner holding every cell (lib/ectype_ring__CORNER.lib).

The arcs come from the cell's description (common/description.py): an input
has an arc to an output where an edge of that input alone moves the output,
with the output edges it can cause and the timing sense that follows. Only the
tables of those edges are written (NLDM 5x5 over input transition x output
load: cell_rise/rise_transition, cell_fall/fall_transition).
For each arc edge the bench starts from an input vector that sets the outputs
(the one closest to the arc's start state), moves the side inputs to the start
state at T_SET, then ramps the related pin at T0. Where no vector sets the
outputs (a flip-flop), an .ic on the outputs selects the start state in the
initial solution with the clock low (its output latch holds it there); a state with the clock
high is reached by raising the clock from such a start at T_SET. Where several
side states sensitize the same edge, each is simulated and the table keeps the
larger value at each point (the slower case, for a max-delay STA).

Bench: the related pin is an ideal linear ramp whose 20-80% time is the table's
input transition; each output drives a plain capacitor. Delay 50%-50%,
transition 20-80% (the kit's thresholds, slew_derate 1.0). Input capacitance is
the charge an input ramp (0.1 ns) draws in a state where the outputs hold,
divided by VDD. Leakage is the VPWR current in every stable state of the
description, at the end of a transient long enough to end at DC
(spicebench.DC_END_S), with gmin far below its default (LEAK_GMIN); an .ic on
each output holds the state in the initial solution. A state that the outputs
cannot select (a flip-flop with the clock high: its state is in the master
latch) is reached from one they can along the same path as above.
A flip-flop's clock pin makes one clock cycle before the edge of its capacitance and
own-energy points (the clock of a cell in use never rests long): the DC start leaves the
inner node of an off clocked stack floating, and the PowerPC 603 flip-flop's CLK rise
drew +0.14 fJ from there but returns 0.40 fJ to VPWR after one clock cycle at tt (the
independent bench, which reaches its states by input sequences, measured -0.34 fJ).
Other pins start from the DC state as before (a cycle of the asymmetric C-element's B
moved its energy away from the independent bench's).
Internal energy (internal_power, pJ) is VDD times the charge each point draws from
VPWR over its event (the window's leakage, pA for ns, is left in): on
an input pin, at every table slew in the state of the capacitance ramp (no
output moves); on an output, per arc point, less C_load VDD^2 for a rising
output and less the related pin's own energy of the edge it makes in that start
state (the file's header says why).
max_capacitance keeps every transition table at the largest input slew within
max_transition (MAX_TRANSITION).
All points run in one ngspice session (models loaded once): each point sets its input
waves and loads (alter); the outputs' .ic takes an alterparam and a reset, which rebuilds
the circuit, only where the point's start state differs from the last.

A state-holding cell's state is written as a Liberty statetable (internal
node IQ, output = IQ), the construct the kit uses for its clock-gate latches.
A flip-flop's as an ff group (IQ, IQN; output = IQ) with its clock pin marked
`clock : "true"` and rising_edge arcs, the form of the kit's dfxtp_1; its data
pin gets setup_rising and hold_rising tables from the harness's minimum-D-to-Q
method (harness/constraints.py, which a comment in the file's header states), and its
clock pin a min_pulse_width timing group (rise_constraint: the least high pulse,
fall_constraint: the least low pulse, over the CLK transition) from
harness/pulse_width.py, in the kit's form (dfxtp_1's). Both run over the CLK
transitions constraints.SLEWS (0.01, 0.5, 1.5 ns); a flip-flop whose description states
max_clock_transition M (a cell transparent around a slower clock edge) gets M as its
clock pin's max_transition and the CLK index (0.01, M/2, M) in those tables
(clock_slews), the D index staying constraints.SLEWS.
The library is named after the kit's corner (ectype_ring__tt_025C_1v80) and
operates at the corner's supply and temperature.
"""
import argparse
import json
import math
import sys
from pathlib import Path

from common import description, kit
from common.files import write_atomic
from common.kit import main_guard
from common.lef import lef_sizes
from common.paths import LIB_NAME, cell_build, cell_src, liberty_data
from common.run import cpu_seconds
from signoff import spicebench as sb
from harness import constraints, liberty_sweep, pulse_width
from harness.bench import full_ramp

SLEWS = (0.01, 0.05, 0.2, 0.6, 1.5)         # ns, 20-80% input transition
LOADS = (0.0005, 0.002, 0.008, 0.03, 0.1)    # pF
MID = (2, 2)                                 # the point main() prints
T_SET = 0.1    # ns: the side inputs move to the arc's start state
T0 = 2.0       # ns: the related input starts its ramp
T_PRE, T_BACK = 0.6, 1.2   # ns: a pin's edge and its way back before T0 (levels' cycle)
CAP_SLEW = 0.1  # ns, for the pin capacitance ramps
# ngspice puts gmin (default 1e-12 S) across every junction: at 1.8 V that is pA per
# device, more than the cells' leakage at tt (7.7 pA against 2.3 pA for a C-element).
# Leakage points run with a gmin far below it (at 1e-18 S the figure is the same).
GMIN, LEAK_GMIN = 1e-12, 1e-15
E_LEAD, E_TAIL = 0.05, 0.01   # ns: the energy window starts before T0 and ends before tstop
MAX_TRANSITION = SLEWS[-1]   # ns, every pin's; an output's max_capacitance keeps to it
KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
DELAY_TEMPLATE = "del_1_5_5"
CONSTRAINT_TEMPLATE = "vio_3_3"   # index_1 CLK slew (clock_slews), index_2 D slew (constraints.SLEWS)
WIDTH_TEMPLATE = "width_3"        # index_1 CLK slew (clock_slews)
POWER_IN_TEMPLATE = "power_inputs_5"        # input transition
POWER_OUT_TEMPLATE = "power_outputs_5_5"    # input transition x output load


def _closest(candidates, target):
    """The first candidate with the fewest bits different from target."""
    return min(candidates, key=lambda c: sum(a != b for a, b in zip(c, target)))


def dc_path(desc, vec, state):
    """Input vectors from the bench's DC start to vec with the outputs at `state`:
    [a vector that sets the outputs (the closest to vec), vec]; where none does,
    [vec] if the .ic on the outputs selects the state there; else (a flip-flop, clock high)
    vec with the clock low and a next_state that keeps the state, the clock
    raised, then vec (one input moving at each step)."""
    forcing = desc.forcing(state)
    if forcing:
        return [_closest(forcing, vec), vec]
    if desc.dc_selects(vec):
        return [vec]
    low = desc.capturing(state)
    if not low:
        raise sb.BenchError(f"{desc.path}: no way to set the outputs to {state}")
    u = _closest(low, vec)
    path = [u, desc.clock_high(u), vec]
    return [v for i, v in enumerate(path) if i == 0 or v != path[i - 1]]


def cap_state(desc, pin, edge):
    """A stable state where an edge of pin leaves every output where it is, closest to
    all inputs and outputs at the pin's level before the edge."""
    i, pre = desc.inputs.index(pin), 0 if edge == "rise" else 1
    cands = [(v, s) for v, s in desc.states() if v[i] == pre
             and desc.step(v, v[:i] + (1 - pre,) + v[i + 1:], s) == s]
    if not cands:
        raise sb.BenchError(f"{desc.path}: no state where {pin} {edge}s and the outputs hold")
    n = len(desc.inputs) + len(desc.outputs)
    best = _closest([v + s for v, s in cands], (pre,) * n)
    return best[:len(desc.inputs)], best[len(desc.inputs):]


def levels(desc, pin, vec, state, cycle=False):
    """Per input: (level at t=0, after T_SET, between T_PRE and T_BACK, after T0). vec
    holds pin before its edge. cycle: pin makes its edge and goes back once before T0
    (where the way back also leaves the outputs where they are), so that a node the DC
    start leaves floating (the inner node of an off clocked stack) holds the charge that
    it holds when the cell is in use."""
    path = dc_path(desc, vec, state)
    if len(path) > 2:
        raise sb.BenchError(f"{desc.path}: {vec} with outputs {state} takes more than one "
                            f"step from the DC start {path[0]}")
    init = path[0]
    i = desc.inputs.index(pin)
    flip = vec[:i] + (1 - vec[i],) + vec[i + 1:]
    back = cycle and desc.step(vec, flip, state) == state and desc.step(flip, vec, state) == state
    return {p: (init[k], vec[k], flip[k] if back else vec[k], flip[k])
            for k, p in enumerate(desc.inputs)}


def leak_point(desc, key, vec, state):
    """Leakage at DC in one stable state: the end of a transient long enough to end at
    DC, from the start of dc_path (see the docstring). Not an op with a .nodeset: at
    ff, -40 C Newton fails there and gmin stepping lands a latch in either state."""
    path = dc_path(desc, vec, state)
    steps = path + [path[-1]] * (3 - len(path))      # at t=0, after T_SET, after T0
    steps.insert(2, steps[1])                        # no cycle between T_PRE and T_BACK
    return dict(key=key, mode="leak", state=state,
                levels={p: tuple(s[k] for s in steps) for k, p in enumerate(desc.inputs)})


def t_stop(trf, load):
    """End of a point's transient (ns): its input ramp, then time for the output into
    `load` to settle."""
    return T0 + trf + 3.0 + 250.0 * load


def energy_pj(r, vdd):
    """The supply energy of one point's event (pJ): VDD times the charge drawn from it
    over the window (i(vdd) is negative while it sources). The leakage over the window
    (pA for a few ns) is left in: below 1e-5 of the figures. (The current at the end of
    the window is no leakage reading: up to 0.26 uA at a flip-flop's last time step.)"""
    return -vdd * r["qdd"] * 1e12


def wave(levels, trf):
    """Corner points (ns, 0/1) of one input of a point: levels (at t = 0, after T_SET,
    between T_PRE and T_BACK, after T0), each move a 0.02 ns ramp, the last one trf."""
    a, b, pre, c = levels
    return [(0.0, a), (T_SET, a), (T_SET + 0.02, b), (T_PRE, b), (T_PRE + 0.02, pre),
            (T_BACK, pre), (T_BACK + 0.02, b), (T0, b), (T0 + trf, c)]


def deck(netlist, desc, points, corner):
    """One session; points: list of dicts with key, mode ('arc', 'cap' or 'leak') and,
    for arc and cap, pin, levels, slew, load, out and edges. Each point sets its input
    waves and loads (alter); a reset (which rebuilds the circuit) only where the outputs'
    .ic changes."""
    vdd = sb.CORNERS[corner][1]
    d = sb.header(corner, netlist, with_hd=False)
    d += ".param " + " ".join(f"n{o.lower()}=0" for o in desc.outputs) + "\n"
    for p in (x.lower() for x in desc.inputs):
        d += f"V{p} {p} 0 pwl(0 0 1n 0)\n"
    sig = {p: p.lower() for p in desc.inputs + desc.outputs}
    d += sb.instance_line(netlist, desc.name, "DUT", sig) + "\n"
    for o in (x.lower() for x in desc.outputs):
        # .ic holds the output's state in a transient's initial solution (a .nodeset
        # does not: at ff, -40 C Newton fails and gmin stepping forgets it)
        d += f"Cl{o} {o} 0 1f\n.ic v({o})={{n{o}}}\n"
    d += ".control\n"
    held = None
    for pt in points:
        lv, state = pt["levels"], pt["state"]
        if state != held:
            for o, b in zip(desc.outputs, state):
                d += f"alterparam n{o.lower()}={b * vdd}\n"
            d += "reset\n"
            held = state
        trf = full_ramp(pt.get("slew", CAP_SLEW))
        for p, levels in lv.items():     # levels() and leak_point()'s four
            pts = " ".join(f"{t:.10g}n {v * vdd:.10g}" for t, v in wave(levels, trf))
            d += f"alter @v{p.lower()}[pwl] = [ {pts} ]\n"
        for o in (x.lower() for x in desc.outputs):
            d += f"alter cl{o} = {pt.get('load', LOADS[0]):.6g}p\n"
        d += f"echo @@RUN {pt['key']}\n"
        if pt["mode"] == "leak":
            d += (f"option gmin={LEAK_GMIN}\n" + sb.dc_end_tran() + f"option gmin={GMIN}\n"
                  + "let last = length(time) - 1\nlet ileak = i(vdd)[last]\n"
                  + "".join(f"let op_{o.lower()} = v({o.lower()})[last]\n" for o in desc.outputs))
            d += "print ileak " + " ".join(f"op_{o.lower()}" for o in desc.outputs) + "\n"
            continue
        tstop = t_stop(trf, pt.get("load", LOADS[0]))
        d += f"tran 1p {tstop:.4f}n 0 {max(2.0, min(20.0, trf * 1000 / 20)):.1f}p\n"
        # supply energy over the event: the charge from T0 - E_LEAD to the end (all settled)
        d += f"meas tran qdd integ i(vdd) from={T0 - E_LEAD}n to={tstop - E_TAIL:.4f}n\n"
        r = pt["pin"].lower()
        if pt["mode"] == "arc":
            y, e_in, e_out = pt["out"].lower(), pt["in_edge"], pt["edge"]
            d += (f"meas tran dly trig v({r}) val={vdd / 2} {e_in}=1 "
                  f"targ v({y}) val={vdd / 2} {e_out}=1\n")
            lo, hi = 0.2 * vdd, 0.8 * vdd
            if e_out == "rise":
                d += f"meas tran tr trig v({y}) val={lo} rise=1 targ v({y}) val={hi} rise=1\n"
            else:
                d += f"meas tran tr trig v({y}) val={hi} fall=1 targ v({y}) val={lo} fall=1\n"
        else:
            d += f"meas tran q integ i(v{r}) from={T0 - 0.05}n to={T0 + trf + 0.5:.4f}n\n"
            for o in (x.lower() for x in desc.outputs):
                d += (f"meas tran max_{o} max v({o}) from={T_SET}n to={tstop:.4f}n\n"
                      f"meas tran min_{o} min v({o}) from={T_SET}n to={tstop:.4f}n\n")
    d += ".endc\n.end\n"
    return d


def simulate(netlist, desc, points, folder, corner):
    """Run points in one ngspice session; return {key: {measure: value}}."""
    log = sb.run_deck(folder, deck(netlist, desc, points, corner), name="char")
    res = sb.parse_blocks(log, where=f"{folder}/char.log")
    bad = [(k, m) for k, v in res.items() for m, x in v.items() if x is None]
    missing = [p["key"] for p in points if p["key"] not in res]
    # a point whose block lacks one of its measures (a lost line) is named, never
    # left for a KeyError later
    lost = [(p["key"], m) for p in points if p["key"] in res
            for m in point_measures(p, desc) if m not in res[p["key"]]]
    if bad or missing or lost:
        raise sb.BenchError(f"measures failed in {folder}/char.log: {bad[:5]} missing "
                            f"{missing[:5]} lost {lost[:5]}")
    return res


def point_measures(pt, desc):
    """The measures deck() asks of one point, by its mode."""
    outs = [o.lower() for o in desc.outputs]
    if pt["mode"] == "leak":
        return ["ileak"] + [f"op_{o}" for o in outs]
    if pt["mode"] == "arc":
        return ["qdd", "dly", "tr"]
    return ["qdd", "q"] + [f"{m}_{o}" for o in outs for m in ("max", "min")]


def arc_points(desc, arc, edge, slew, load, tag):
    """One point per start state that sensitizes this arc edge."""
    i = desc.inputs.index(arc.pin)
    pts = []
    for c, (v, s) in enumerate(arc.edges[edge]):
        w = v[:i] + (1 - v[i],) + v[i + 1:]
        n = desc.step(v, w, s)
        pts.append(dict(key=f"{tag}_{c}", mode="arc", pin=arc.pin, out=arc.out, edge=edge,
                        in_edge="rise" if v[i] == 0 else "fall", slew=slew, load=load,
                        levels=levels(desc, arc.pin, v, s), state=s,
                        # outputs the event moves: 2 where an arbiter hands its grant over
                        moved=sum(a != b for a, b in zip(s, n)),
                        rising=sum(b > a for a, b in zip(s, n))))
    return pts


def worst(res, pts, measure):
    """The largest value of a measure over the start states of one point (in ns)."""
    return max(res[p["key"]][measure] for p in pts) * 1e9


def arc_energy(res, pts, vdd, own):
    """The largest internal energy (pJ) over the start states of one arc point: the
    supply energy of the event less C VDD^2 for each output it raises (each output has
    the point's load; STA counts that as switching power) and less the related pin's
    own energy `own` (STA adds it on every edge of the pin), shared equally among the
    outputs the event moves (STA adds each moving output's arc, so an arbiter's
    hand-over, one grant falling as the other rises, is counted once in all)."""
    return max((energy_pj(res[p["key"]], vdd) - p["rising"] * p["load"] * vdd * vdd - own)
               / p["moved"] for p in pts)


def point_energy(res, pts, vdd, pin_power, i):
    """arc_energy of one arc point, each start state less the related pin's own energy of
    the edge it makes there (pin_power: {"rise_power": [...], "fall_power": [...]} over
    SLEWS; i the point's slew). Not the first state's edge for all: in a non-unate arc
    (an XOR's A->Y) one output edge follows a rising input in one start state and a
    falling one in another, and STA adds the pin's energy of the edge that happened."""
    return max(arc_energy(res, [p for p in pts if p["in_edge"] == e], vdd,
                          pin_power[f"{e}_power"][i])
               for e in sorted({p["in_edge"] for p in pts}))


def max_capacitance(tables):
    """The largest load (pF, down to 0.1 fF) at which every transition table of an output,
    at the largest input transition, stays within MAX_TRANSITION; the largest table load
    if they all do."""
    present = [(tab, kind) for tab in tables for kind in ("rise_transition", "fall_transition")
               if kind in tab]
    if not present:
        raise sb.BenchError("no transition table to set max_capacitance from")
    cap = LOADS[-1]
    for tab, kind in present:
        row = tab[kind][-1]             # the largest input transition (SLEWS ascend)
        for j, t in enumerate(row):
            if t > MAX_TRANSITION:
                if j == 0:
                    raise sb.BenchError(f"{kind} {t:.3f} ns above {MAX_TRANSITION} ns "
                                        f"at the smallest load")
                x = LOADS[j - 1] + (MAX_TRANSITION - row[j - 1]) / (t - row[j - 1]) \
                    * (LOADS[j] - LOADS[j - 1])
                cap = min(cap, math.floor(x * 1e4) / 1e4)
                break
    return cap


def clock_slews(desc):
    """A flip-flop's CLK index of the constraint and pulse-width tables (ns, 20-80 %):
    constraints.SLEWS, or where its description states max_clock_transition M, three
    points to M: (the smallest of constraints.SLEWS, M / 2, M)."""
    m = desc.max_clock_transition
    return constraints.SLEWS if m is None else (constraints.SLEWS[0], m / 2, m)


def clock_max_transition(desc):
    """The clock pin's max_transition: the description's max_clock_transition, else the
    library's MAX_TRANSITION."""
    return desc.max_clock_transition or MAX_TRANSITION


def axes(c):
    """(CLK index, D index) of constraints data (constraints.characterize's); data
    written before the two were separate holds one "slews" for both."""
    return (c["clk_slews"], c["d_slews"]) if "clk_slews" in c else (c["slews"], c["slews"])


def characterize(netlist, desc, folder, corner, constraints_too=True):
    """All tables, capacitances and leakage at one corner: a data dict for write_liberty.
    A flip-flop's setup and hold tables come from the harness's method, in a
    session of their own (harness/constraints.py), its clock's least pulse widths
    from harness/pulse_width.py, in another (constraints_too=False leaves both out,
    for a test of the other entries)."""
    vdd = sb.CORNERS[corner][1]
    arcs = desc.arcs()
    pts, grid = [], {}
    for arc in arcs:
        for edge in arc.edges:
            for i, s in enumerate(SLEWS):
                for j, c in enumerate(LOADS):
                    tag = f"arc_{arc.pin}_{arc.out}_{edge}_{i}_{j}"
                    grid[tag] = arc_points(desc, arc, edge, s, c, tag)
                    pts += grid[tag]
    caps, pin_pts = {}, {}
    for pin in desc.inputs:
        for edge in ("rise", "fall"):
            v, s = cap_state(desc, pin, edge)
            caps[(pin, edge)] = dict(key=f"cap_{pin}_{edge}", mode="cap", pin=pin, state=s,
                                     levels=levels(desc, pin, v, s, cycle=pin == desc.clock))
            pts.append(caps[(pin, edge)])
            for i, sl in enumerate(SLEWS):      # the pin's own energy, outputs still
                pin_pts[(pin, edge, i)] = dict(caps[(pin, edge)], key=f"pow_{pin}_{edge}_{i}",
                                               slew=sl)
                pts.append(pin_pts[(pin, edge, i)])
    leaks = desc.states()
    for k, (v, s) in enumerate(leaks):
        pts.append(leak_point(desc, f"leak_{k}", v, s))
    cpu0 = cpu_seconds(own=False)
    res = simulate(netlist, desc, pts, folder, corner)
    data = {"cell": desc.name, "corner": corner, "vdd": vdd, "arcs": [],
            "cap": {"rise": {}, "fall": {}}, "pin_power": {}, "leak": {},
            # for bench/bench.py: the batch session's points and its ngspice CPU seconds
            "char": {"points": len(pts), "cpu_seconds": cpu_seconds(own=False) - cpu0}}
    for pt in list(caps.values()) + list(pin_pts.values()):
        r = res[pt["key"]]
        for o in desc.outputs:
            if r[f"max_{o.lower()}"] - r[f"min_{o.lower()}"] > 0.5 * vdd:
                raise sb.BenchError(f"{pt['pin']} edge with {o} held: {o} moved ({r})")
    for (pin, edge), pt in caps.items():
        data["cap"][edge][pin] = abs(res[pt["key"]]["q"]) / vdd * 1e12  # pF
        data["pin_power"].setdefault(pin, {})[f"{edge}_power"] = [
            energy_pj(res[f"pow_{pin}_{edge}_{i}"], vdd) for i in range(len(SLEWS))]
    for arc in arcs:
        tab, power = {}, {}
        for edge in arc.edges:
            for kind, m in ((f"cell_{edge}", "dly"), (f"{edge}_transition", "tr")):
                tab[kind] = [[worst(res, grid[f"arc_{arc.pin}_{arc.out}_{edge}_{i}_{j}"], m)
                              for j in range(len(LOADS))] for i in range(len(SLEWS))]
            own = data["pin_power"][arc.pin]
            power[f"{edge}_power"] = [[point_energy(res, grid[f"arc_{arc.pin}_{arc.out}_{edge}_{i}_{j}"],
                                                    vdd, own, i)
                                       for j in range(len(LOADS))] for i in range(len(SLEWS))]
        data["arcs"].append(dict(pin=arc.pin, out=arc.out, tables=tab, power=power,
                                 sense=arc.sense, type=arc.timing_type))
    data["max_cap"] = {o: max_capacitance([a["tables"] for a in data["arcs"] if a["out"] == o])
                       for o in desc.outputs}
    for k, (v, s) in enumerate(leaks):
        r = res[f"leak_{k}"]
        for o, b in zip(desc.outputs, s):
            if abs(r[f"op_{o.lower()}"] - b * vdd) > 0.1 * vdd:
                raise sb.BenchError(f"leakage state {desc.when(v, s)}: DC {o}="
                                    f"{r[f'op_{o.lower()}']:.3f} V")
        data["leak"][desc.when(v, s)] = abs(r["ileak"]) * vdd * 1e9   # nW
    if desc.clock is not None and constraints_too:
        data["constraints"] = constraints.characterize(
            netlist, desc.name, corner, Path(folder) / "constraints",
            clk_slews=clock_slews(desc), pins=ff_pins(desc))
        data["pulse_width"] = pulse_width.characterize(
            netlist, desc.name, corner, Path(folder) / "pulse_width",
            slews=clock_slews(desc), pins=ff_pins(desc))
    return data


def ff_pins(desc):
    """A flip-flop's clock, data and output pins, as the harness names them."""
    return {"CLK": desc.clock, "D": desc.data_pin, "Q": desc.outputs[0]}


# ---------------------------------------------------------------- writing

def _row(vals):
    return ", ".join(f"{v:.7f}" for v in vals)


def _values(rows, sp):
    return (", \\\n" + sp + "       ").join(f'"{_row(r)}"' for r in rows)


def _table(kind, template, rows, index_1, index_2=None, ind=16):
    """A table group: kind ("template") { index_1; [index_2;] values }."""
    sp = " " * ind
    L = [f'{sp}{kind} ("{template}") {{', f'{sp}    index_1("{_row(index_1)}");']
    if index_2 is not None:
        L.append(f'{sp}    index_2("{_row(index_2)}");')
    L += [f'{sp}    values({_values(rows, sp)});', f'{sp}}}']
    return L


def output_function(desc, out, nodes):
    """The Liberty function of an output: its statetable node, the ff's IQ, or its expression."""
    if desc.clock is not None:
        return "IQ"
    return nodes.get(out) or desc.expressions[out]


def internal_nodes(desc):
    """output -> the statetable's internal node (IQ, as the kit names it), if the cell holds."""
    if desc.table is None:
        return {}
    if len(desc.outputs) == 1:
        return {desc.outputs[0]: "IQ"}
    return {o: f"IQ_{o}" for o in desc.outputs}


def header_comment(corner, entries):
    """What made the file, what its power tables mean and, where it holds a flip-flop,
    the rule behind its setup and hold."""
    cells = ", ".join(f"{d['cell']} (from {d['source']})" for d, _ in entries)
    L = [f"/* {LIB_NAME} at corner {corner} ({kit.LIB_CORNERS[corner]}): generated by "
         f"views/liberty.py and views/library.py; do not edit.",
         f"   Cells: {cells}, each characterized on its extracted netlist with parasitic C.",
         "   Delay 50 %-50 %, transition 20-80 %; ideal linear input ramps, a capacitor as load.",
         "   internal_power (pJ), VDD times the charge the cell draws from VPWR over the event:",
         "     input pin:  the energy of an edge of that pin in a state where no output moves;",
         "     output pin: the energy of an edge of related_pin that moves the output, less the",
         "                 load's C VDD^2 on each output it raises (switching power, counted by",
         "                 STA) and less related_pin's own input-pin energy (STA adds that on",
         "                 every edge of the pin), shared equally among the outputs the edge",
         "                 moves, the larger over the start states that make it.",
         "   max_capacitance: the largest load at which every transition table of the output,",
         f"   at the largest input transition, stays within max_transition ({MAX_TRANSITION} ns)."]
    c = next((d["constraints"] for d, _ in entries if d.get("constraints")), None)
    if c:
        L += ["   Setup and hold of a flip-flop's data pin (harness/constraints.py): the minimum-"
              "D-to-Q method of Stojanovic & Oklobdzija (1999),",
              "   CLK and D ideal ramps at the pins with the tables' 20-80 % "
              f"slews, Q into {c['q_load']}, offsets between 50 % points.",
              "   setup = the optimum setup, the D-to-CLK offset at the minimum D-to-Q, "
              "but no earlier than the 10 % Clk-to-Q push-out edge",
              "           (the CLK->Q tables hold only where Q is not pushed out past 10 %).",
              "   hold  = the 10 % Clk-to-Q push-out edge of the CLK-to-D offset (the end "
              "of the hold zone).",
              "   rise_constraint: D rising (before the clock for setup, just after it for "
              "hold); fall_constraint: D falling.",
              "   Found by harness/liberty_sweep.py: the push-out edge on the harness finder's "
              f"grid to its bisection or within {liberty_sweep.TOL * 1e3:g} ps, the optimum as "
              "the vertex of a parabola through D-to-Q."]
    w = next((d["pulse_width"] for d, _ in entries if d.get("pulse_width")), None)
    if w:
        L += ["   min_pulse_width of a flip-flop's clock (harness/pulse_width.py): the least CLK "
              "pulse, between its 50 % points at the pin, after",
              "   which Q still takes D with Clk-to-Q within 10 % of its stable value "
              "(violation_delay_degrade_pct), the larger over Q rising and Q falling;",
              f"   CLK and D ideal ramps at the pins, Q into {w['q_load']}. rise_constraint: "
              "the high pulse after the capturing edge; fall_constraint:",
              "   the low pulse before it (D moved while CLK was high). A pulse reaches the "
              "rail: no narrower than its ramp's 0-100 % time",
              "   (the CLK transition / 0.6), the kit's dfxtp_1 value at its slow slews. Found "
              f"on a grid of {pulse_width.STEP_U:g} x the stable Clk-to-Q from that",
              f"   floor, then {pulse_width.BISECT} bisections (the passing end is written)."]
    bounded = [desc.name for _, desc in entries if desc.max_clock_transition is not None]
    if bounded:
        L += [f"   Clock pins with a max_transition below {MAX_TRANSITION} ns ({', '.join(bounded)}): "
              "the largest clock transition the cell is characterized and",
              "   used at (a cell transparent around a slower clock edge); its setup, hold and "
              f"min_pulse_width tables run over the CLK transitions {constraints.SLEWS[0]} ns,",
              "   half that limit and the limit."]
    L[-1] += " */"
    return L


def width_group(w, clock, out, ind=12):
    """The clock pin's min_pulse_width timing group (Liberty text lines): rise_constraint
    the least high pulse, fall_constraint the least low pulse, over the CLK slew."""
    sp = " " * ind
    L = [f"{sp}timing () {{"]
    L += _table("fall_constraint", WIDTH_TEMPLATE, [w["low"]], w["slews"], ind=ind + 4)
    L += [f'{sp}    related_output_pin : "{out}";', f'{sp}    related_pin : "{clock}";']
    L += _table("rise_constraint", WIDTH_TEMPLATE, [w["high"]], w["slews"], ind=ind + 4)
    L += [f'{sp}    timing_type : "min_pulse_width";',
          f"{sp}    violation_delay_degrade_pct : {pulse_width.PUSHOUT * 100:.10f};", f"{sp}}}"]
    return L


def constraint_tables(c, ind=16):
    """setup_rising and hold_rising timing groups of the data pin (Liberty text lines)."""
    sp = " " * ind
    L = []
    clk, d = axes(c)
    for kind in ("setup", "hold"):
        L.append(f"{sp[4:]}timing () {{")
        for edge in ("fall", "rise"):
            L += _table(f"{edge}_constraint", CONSTRAINT_TEMPLATE, c[kind][edge], clk, d, ind)
        L += [f'{sp}related_pin : "{c["clock"]}";', f'{sp}timing_type : "{kind}_rising";',
              f"{sp[4:]}}}"]
    return L


def library_header(corner, descs):
    """The library group's opening: units, thresholds, the corner, a voltage_map for each
    supply pin of the cells (descs), the table templates."""
    vdd, temp = sb.CORNERS[corner][1:]
    cname = kit.LIB_CORNERS[corner]
    L = [f'library ("{LIB_NAME}__{cname}") {{',
         '    technology("cmos");',
         '    delay_model : "table_lookup";',
         '    bus_naming_style : "%s[%d]";',
         '    time_unit : "1ns";',
         '    voltage_unit : "1V";',
         '    leakage_power_unit : "1nW";',
         '    current_unit : "1mA";',
         '    pulling_resistance_unit : "1kohm";',
         '    capacitive_load_unit(1.0000000000, "pf");',
         '    default_cell_leakage_power : 0.0000000000;',
         '    default_fanout_load : 1.0000000000;',
         '    default_inout_pin_cap : 0.0000000000;',
         '    default_input_pin_cap : 0.0000000000;',
         '    default_output_pin_cap : 0.0000000000;',
         f'    default_max_transition : {MAX_TRANSITION:.10f};',
         f'    default_operating_conditions : "{cname}";',
         f'    operating_conditions ("{cname}") {{',
         f'        voltage : {vdd:.10f};',
         '        process : 1.0000000000;',
         f'        temperature : {temp:.9f};',
         '        tree_type : "balanced_tree";',
         '    }',
         '    nom_process : 1.0000000000;',
         f'    nom_temperature : {temp:.9f};',
         f'    nom_voltage : {vdd:.10f};']
    level = {d.supplies[s]: v for d in descs for s, v in
             (("power", vdd), ("nwell", vdd), ("ground", 0.0), ("pwell", 0.0))}
    for net in sorted(level):
        L.append(f'    voltage_map("{net}", {level[net]:.10f});')
    for k in ("input_threshold_pct_fall", "input_threshold_pct_rise",
              "output_threshold_pct_fall", "output_threshold_pct_rise"):
        L.append(f'    {k} : 50.000000000;')
    L.append('    slew_derate_from_library : 1.0000000000;')
    for k, v in (("slew_lower_threshold_pct_fall", 20), ("slew_lower_threshold_pct_rise", 20),
                 ("slew_upper_threshold_pct_fall", 80), ("slew_upper_threshold_pct_rise", 80)):
        L.append(f'    {k} : {v:.9f};')
    for kind, name, variables, n in (
            ("lu_table_template", DELAY_TEMPLATE,
             ("input_net_transition", "total_output_net_capacitance"), 5),
            ("lu_table_template", CONSTRAINT_TEMPLATE,
             ("related_pin_transition", "constrained_pin_transition"), 3),
            ("lu_table_template", WIDTH_TEMPLATE, ("related_pin_transition",), 3),
            ("power_lut_template", POWER_IN_TEMPLATE, ("input_transition_time",), 5),
            ("power_lut_template", POWER_OUT_TEMPLATE,
             ("input_transition_time", "total_output_net_capacitance"), 5)):
        L.append(f'    {kind} ("{name}") {{')
        L += [f'        variable_{k} : "{v}";' for k, v in enumerate(variables, 1)]
        L += [f'        index_{k}("{", ".join(str(x) for x in range(1, n + 1))}");'
              for k in range(1, len(variables) + 1)]
        L.append('    }')
    return L


def power_group(tables, related=None, ind=12):
    """An internal_power group: an input pin's own energy per edge (1-D over SLEWS,
    related None), or an output's for one related pin (2-D, SLEWS x LOADS)."""
    sp = " " * ind
    L = [f"{sp}internal_power () {{"]
    for kind in ("fall_power", "rise_power"):
        if kind not in tables:
            continue
        if related is None:
            L += _table(kind, POWER_IN_TEMPLATE, [tables[kind]], SLEWS, ind=ind + 4)
        else:
            L += _table(kind, POWER_OUT_TEMPLATE, tables[kind], SLEWS, LOADS, ind + 4)
    if related is not None:
        L.append(f'{sp}    related_pin : "{related}";')
    return L + [f"{sp}}}"]


def cell_lines(data, desc):
    """The cell group of one characterized cell."""
    L = []
    w = L.append
    caps, leak = data["cap"], data["leak"]
    sup = desc.supplies          # power, ground, nwell, pwell -> pin name
    w(f'    cell ("{desc.name}") {{')
    for when in sorted(leak):
        w('        leakage_power () {')
        w(f'            value : {leak[when]:.10f};')
        w(f'            when : "{when}";')
        w('        }')
    w(f'        area : {data["area"]:.10f};')
    if leak:
        w(f'        cell_leakage_power : {sum(leak.values()) / len(leak):.10f};')
    if desc.ff:
        w('        ff ("IQ","IQN") {')
        w(f'            clocked_on : "{desc.ff["clocked_on"]}";')
        w(f'            next_state : "{desc.ff["next_state"]}";')
        w('        }')
    pg_pins = {sup["ground"]: ("primary_ground", f'related_bias_pin : "{sup["pwell"]}";'),
               sup["pwell"]: ("pwell", 'physical_connection : "device_layer";'),
               sup["nwell"]: ("nwell", 'physical_connection : "device_layer";'),
               sup["power"]: ("primary_power", f'related_bias_pin : "{sup["nwell"]}";')}
    for pg in sorted(pg_pins):
        typ, extra = pg_pins[pg]
        w(f'        pg_pin ("{pg}") {{')
        w(f'            pg_type : "{typ}";')
        w(f'            {extra}')
        w(f'            voltage_name : "{pg}";')
        w('        }')
    related = (f'            related_ground_pin : "{sup["ground"]}";',
               f'            related_power_pin : "{sup["power"]}";')
    for pin in desc.inputs:
        cr, cf = caps["rise"][pin], caps["fall"][pin]
        w(f'        pin ("{pin}") {{')
        w(f'            capacitance : {(cr + cf) / 2:.10f};')
        if pin == desc.clock:
            w('            clock : "true";')
        w('            direction : "input";')
        w(f'            fall_capacitance : {cf:.10f};')
        L.extend(power_group(data["pin_power"][pin]))
        limit = clock_max_transition(desc) if pin == desc.clock else MAX_TRANSITION
        w(f'            max_transition : {limit:.10f};')
        L.extend(related)
        w(f'            rise_capacitance : {cr:.10f};')
        if data.get("constraints") and pin == desc.data_pin:
            L.extend(constraint_tables({**data["constraints"], "clock": desc.clock}))
        if data.get("pulse_width") and pin == desc.clock:
            L.extend(width_group(data["pulse_width"], desc.clock, desc.outputs[0]))
        w('        }')
    nodes = internal_nodes(desc)
    for node in nodes.values():
        w(f'        pin ("{node}") {{')
        w('            direction : "internal";')
        w(f'            internal_node : "{node}";')
        L.extend(related)
        w('        }')
    for out in desc.outputs:
        arcs = [a for a in data["arcs"] if a["out"] == out]
        w(f'        pin ("{out}") {{')
        w('            direction : "output";')
        w(f'            function : "{output_function(desc, out, nodes)}";')
        for arc in arcs:
            L.extend(power_group(arc["power"], arc["pin"]))
        w(f'            max_capacitance : {data["max_cap"][out]:.10f};')
        w(f'            max_transition : {MAX_TRANSITION:.10f};')
        w(f'            power_down_function : "(!{sup["power"]} + {sup["ground"]})";')
        L.extend(related)
        for arc in arcs:
            w('            timing () {')
            for kind in KINDS:
                if kind in arc["tables"]:
                    L.extend(_table(kind, DELAY_TEMPLATE, arc["tables"][kind], SLEWS, LOADS))
            w(f'                related_pin : "{arc["pin"]}";')
            w(f'                timing_sense : "{arc["sense"]}";')
            w(f'                timing_type : "{arc["type"]}";')
            w('            }')
        w('        }')
    if nodes:
        w(f'        statetable ("{" ".join(desc.table_inputs)}", "{" ".join(nodes.values())}") {{')
        w(f'            table : "{desc.statetable_text()}";')
        w('        }')
    w('    }')
    return L


def library_text(corner, entries):
    """A Liberty library at one corner of characterized cells: entries [(data, desc)]
    (data as characterize returns it, with its area and source), in cell-name order."""
    entries = sorted(entries, key=lambda e: e[1].name)
    L = header_comment(corner, entries) + library_header(corner, [d for _, d in entries])
    for data, desc in entries:
        if data["corner"] != corner:
            raise ValueError(f"{desc.name}: data of corner {data['corner']}, not {corner}")
        L += cell_lines(data, desc)
    return "\n".join(L + ["}"]) + "\n"


def lef_area(cell):
    """Area from cells/<cell>/<cell>.lef SIZE W BY H, if that LEF exists."""
    lef = cell_src(cell) / f"{cell}.lef"
    if not lef.exists():
        return None
    size = lef_sizes(lef.read_text()).get(cell)
    return size[0] * size[1] if size else None


@main_guard
def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("netlist")
    ap.add_argument("cell")
    ap.add_argument("out")
    ap.add_argument("--corner", default="tt", choices=sorted(sb.CORNERS))
    ap.add_argument("--area", type=float, help="um2 (default: SIZE of cells/CELL/CELL.lef)")
    ap.add_argument("--desc", help="the cell description (default cells/CELL/CELL.toml)")
    ap.add_argument("--data", help="where to keep the characterization data (JSON; default "
                                   "build/CELL/liberty_CORNER/data.json)")
    a = ap.parse_args(argv)
    kit.kit_root()
    desc = description.load_or_exit(a.cell, a.desc, "views.liberty")
    area = a.area if a.area is not None else lef_area(a.cell)
    if area is None:
        ap.error("no --area and no LEF with SIZE to read it from")
    if not Path(a.netlist).exists():
        ap.error(f"no netlist {a.netlist}")
    folder = cell_build(a.cell) / f"liberty_{a.corner}"
    data = characterize(a.netlist, desc, folder, a.corner)
    # the file name only: the committed view must not depend on where the build folder is
    data.update(area=area, source=Path(a.netlist).name)
    write_atomic(a.data or liberty_data(a.cell, a.corner), json.dumps(data, indent=1) + "\n")
    write_atomic(a.out, library_text(a.corner, [(data, desc)]))
    i, j = MID
    for arc in data["arcs"]:
        tab = arc["tables"]
        print(f"{arc['pin']}->{arc['out']} ({arc['sense']}) " + "  ".join(
            f"{k}[{i}][{j}]={tab[k][i][j] * 1e3:.1f} ps (smallest point {tab[k][0][0] * 1e3:.1f} ps)"
            for k in ("cell_rise", "cell_fall") if k in tab))
        print("   internal energy (fJ) at the middle point: " + "  ".join(
            f"{k} {v[i][j] * 1e3:.2f}" for k, v in arc["power"].items()))
    print("caps (pF):", {e: {p: round(v, 5) for p, v in c.items()} for e, c in data["cap"].items()})
    print("input pin energy (fJ) at the middle slew:", {p: {k: round(v[i] * 1e3, 3) for k, v in e.items()}
                                                        for p, e in data["pin_power"].items()})
    print("leakage (nW):", {k: round(v, 4) for k, v in data["leak"].items()})
    print("max_capacitance (pF):", data["max_cap"])
    c = data.get("constraints")
    if c:   # its sweeps and run time, for the record and bench/bench.py
        for kind in ("setup", "hold"):
            for edge in ("rise", "fall"):
                print(f"{kind} {edge} (ps; rows CLK slew {axes(c)[0]}, columns D slew "
                      f"{axes(c)[1]}): "
                      + " | ".join(" ".join(f"{v * 1e3:.1f}" for v in row) for row in c[kind][edge]))
        print(f"constraints: {c['transients']} transients, {c['seconds']:.0f} s, "
              f"{c['cpu_seconds']:.0f} s of ngspice CPU")
    if data.get("pulse_width"):
        print("\n".join(pulse_width.summary(data["pulse_width"])))
    print("wrote", a.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
