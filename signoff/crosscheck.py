"""A second, independent bench for one cell's Liberty entries, by simulation.

    python -m signoff.crosscheck LIB NETLIST CELL [--desc FILE] [--folder DIR]

LIB may hold many cells; CELL's group is checked at the corner LIB names
(its default_operating_conditions). It shares no measurement code with the
characterizer (views/liberty.py), the harness or spicebench.parse_blocks:

  stimulus  every input pin is driven by a kit inverter (DRIVER, the kit's
            subckt used by reference) whose input is an ideal PWL source, with
            DRIVER_LOAD at its output and a 0 V source between it and the pin
            (the pin's current). The drivers have their own supply; the cell's
            VPWR (and VPB) its own source, so its current is the cell's alone.
            A state is reached by a transient: an input sequence found from the
            description that sets the outputs whatever the DC start held
            (path_to), one input moving at a time, STEP apart.
  measures  ngspice writes the waveforms (wrdata); crossings, transitions and
            integrals are computed here with numpy (linear between time
            points, trapezoid integrals), at the file's own thresholds
            (input/output_threshold_pct_*, slew_lower/upper_threshold_pct_*).
            Each figure is compared with the file's table interpolated
            (views.libread.interp) at the MEASURED pin slew and the load.
            A waveform file that is empty, ragged, not numbers, not rising
            in time or ending before its run does stops the bench (exit 2),
            naming the file and line (read_wave); a run whose pin made no
            whole edge fails the rows that read it.

What it checks, against the file's entry:
  entries   the description (its arcs with their output edges, its inputs, its
            stable states, its clock) says which entries a complete cell group
            holds (missing()); each one the file lacks is a failing row naming
            it, so a group stripped of a table, or of every one, cannot pass by
            having nothing to compare. A check with no row at all fails.
  clock limit (a cell with a clock; clock_limit()): the clock pin's
            max_transition (else the file's default_max_transition) is the
            description's max_clock_transition (the library's MAX_TRANSITION where
            it states none), and the CLK index (index_1) of every setup and hold
            table and of the min_pulse_width tables ends there: no point past the
            transition the file allows, none of its range left to extrapolation.
  delay, transition  every timing group (combinational, rising_edge) of every
            output: cell_rise/fall, rise/fall_transition, the worst over every
            stable start state in which the timing_sense's input edge makes
            that output edge (none: a failing row naming the edge). One point
            per table: the driver gives a pin slew in the tables' middle region
            (0.05-0.27 ns: inv_1 into DRIVER_LOAD, faster falling than rising),
            and the load is the index_2 value within the output's
            max_capacitance where the group's rise and fall tables differ most
            at the middle slew row (there a swap of the two shows most; a group
            with one edge takes the smallest load).
  capacitance  rise/fall_capacitance of every input: the pin's charge over its
            edge / VDD, in the pin's state (pin_state: of the states where that
            edge moves no output, the one nearest the pin's level before it;
            the state views/liberty.py defines for these entries).
  leakage   every leakage_power group (one with no `when` fails: no state to
            set): its `when` parsed here, the state set by
            a transient, then a Gear transient to LEAK_END at a gmin far below
            the default (LEAK_GMIN); the cell's supply current at the end x VDD,
            settled when the current at LEAK_END/10 agrees within LEAK_SETTLED
            (else a failing row); cell_leakage_power: the mean of the states.
  internal_power  an input pin's rise/fall_power (no related_pin): the cell's
            VPWR energy over its edge in the pin's state, less the state's
            leakage over the window. An output's group related to R: the VPWR
            energy of the R edge that makes the output rise (fall), less
            C_load x VDD^2 for a rising output, less R's own energy for that
            edge (measured here), the worst over start states; at the table's
            smallest load (there the internal part is the largest share of the
            total; at a heavy load it is a small difference of large numbers).
  setup, hold (a cell with a clock): signoff.ff_check's rows (its own two
            sessions and its own tolerance: the true value within -20..+5 ps);
            its CheckError (e.g. a table it reads is missing) a failing row.
  min_pulse_width (a cell with a clock): signoff.mpw_check's rows (its own session:
            the clock's high and low pulse at the written width + 5 ps captures, at
            - 20 ps fails or pushes out, at every CLK slew of the table); its
            CheckError a failing row.
One ngspice session (single-threaded) runs every transient of this bench:
about 20 for a C-element, 5-7 s per corner on one core; 16 for the flip-flop,
11 s, plus ff_check's 25 s and mpw_check's 15 s.

Tolerances (TOL): a figure passes within max(REL x |table|, ABS) (gate()).
They must fail a table scaled by 0.5 or 2 (100 % / 50 % off the table, at
the smallest table value of each kind too: tests/test_crosscheck.py), rise
and fall swapped (at the chosen loads the two differ by a third or more in our
cells), another corner's cell group (ss delays are 1.6-1.9 x tt); a flipped
timing_sense fails by construction (no state makes the edge), setup and hold
swapped in ff_check. They must pass the real files at tt, ss and ff, where
this bench differs from the characterizer by its waveform (an inverter's
with a slow tail, not a linear ramp, at a slew between table points), its
transient path to a state and its windows. The largest differences found on
the three cells at tt, ss and ff:
  delay        REL 0.12, ABS 0.005 ns   found 7 % (the input's tail; at light
               loads and slow ss slews), 32 ps (3.6 % of 0.89 ns)
  transition   REL 0.06, ABS 0.003 ns   found 1.5 %, 0.9 ps
  capacitance  REL 0.05, ABS 5e-5 pF    found 1.2 %, 0.016 fF
  leakage      REL 0.15, ABS 5e-4 nW    found 0.4 % (both benches read the same
               DC; ABS is 0.3 pA at 1.8 V, far under a state's ~2 pA)
  energy       REL 0.25, ABS 1e-4 pJ    found 3.3 % on the C-elements and 14 %
               on the flip-flop (its Q fall_power at every corner): its clock
               energy splits between the CLK edges differently here (a start
               state reached by a transient, not a DC one; rise + fall agree
               within 1 %). ABS keeps a 0.5 fJ entry's halving past the limit.
               (This bench found the characterizer taking i(VPWR) at each run's
               last point out as leakage: that point was +-0.26 uA, not pA, and
               moved single entries by up to 43 %; fixed there.)
Exit 0 all pass, 1 a check fails, 2 bad input, 3 nokit.
"""
import argparse
import math
import re
import sys
from collections import deque
from itertools import product
from pathlib import Path

import numpy as np

from common import description, kit
from common.description import MAX_TRANSITION
from common.kit import main_guard
from common.paths import cell_build
from common.run import ToolError
from harness import netlists
from signoff import ff_check, mpw_check
from signoff import spicebench as sb
from views import libread

DRIVER = "sky130_fd_sc_hd__inv_1"
DRIVER_LOAD = 15e-15        # F at each driver's output: a pin slew near the tables' middle
DRIVER_RAMP = 0.05e-9       # s, 0-100 % of the ideal ramp at the driver's input
STEP = 1.5e-9               # s between the steps of a state-setting sequence, light load
SETTLE_PER_F = 200e-9 / 1e-12   # s per F of load added to each wait (0.1 pF: 20 ns)
TAIL = 3e-9                 # s after the measured edge, light load
PRE = 0.2e-9                # s before the measured edge where the windows open
MAX_STEP = 2e-12            # s, the transient's largest step
LEAK_END = 1.0              # s: the leakage transient ends settled (Gear)
# ngspice's default gmin (1e-12 S across every junction) draws pA at 1.8 V, more than
# the cells leak: the leakage runs take a gmin far below it
LEAK_GMIN = 1e-18
LEAK_SETTLED = (0.02, 0.05e-12)   # current at LEAK_END/10 within 2 % or 0.05 pA
SWITCHED = 0.1              # an output ends within 10 % of VDD of its new rail

# kind -> (relative, absolute in the file's unit): see the docstring
TOL = {"delay": (0.12, 0.005), "transition": (0.06, 0.003), "capacitance": (0.05, 5e-5),
       "leakage": (0.15, 5e-4), "energy": (0.25, 1e-4)}
EDGES = ("rise", "fall")
KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
# what check() measures: delay and transition, pin capacitance, leakage, internal_power,
# a flip-flop's setup and hold (ff_check), its clock's min_pulse_width (mpw_check)
PARTS = ("timing", "capacitance", "leakage", "power", "constraints", "pulse_width")


class CrossError(Exception):
    """Bad input: a file, a cell, a `when` or a state the bench cannot use."""


# ---------------------------------------------------------------- the gate

def gate(check, measured, table, kind):
    """A row: measured within max(rel x |table|, abs) of the table value."""
    rel, ab = TOL[kind]
    lim = max(rel * abs(table), ab)
    ok = measured is not None and math.isfinite(measured) and abs(measured - table) <= lim
    return dict(check=check, measured=float("nan") if measured is None else measured,
                reference=table, limit=f"within {lim:.4g}", ok=ok)


def fail_row(check, why):
    return dict(check=f"{check}: {why}", measured=float("nan"), reference=float("nan"),
                limit=why, ok=False)


# ---------------------------------------------------------------- states

def parse_when(desc, when):
    """(vector, outputs) of a `when` string such as "!A&B&Y": literals joined by '&',
    '!' for low; every input named once; an output left out is taken where the
    inputs force it."""
    lv = {}
    for lit in when.split("&"):
        m = re.fullmatch(r"\s*(!?)\s*([A-Za-z_]\w*)\s*", lit)
        if not m:
            raise CrossError(f"when {when!r}: cannot read {lit.strip()!r} "
                             f"(literals joined by '&', '!' for low)")
        name = m.group(2)
        if name not in desc.inputs + desc.outputs:
            raise CrossError(f"when {when!r}: {name} is no signal pin of {desc.name}")
        if name in lv:
            raise CrossError(f"when {when!r}: {name} named twice")
        lv[name] = 0 if m.group(1) else 1
    missing = [p for p in desc.inputs if p not in lv]
    if missing:
        raise CrossError(f"when {when!r}: no level for input {', '.join(missing)}")
    vec = tuple(lv[p] for p in desc.inputs)
    if all(o in lv for o in desc.outputs):
        state = tuple(lv[o] for o in desc.outputs)
    else:
        forced = {settle(desc, vec, s) for s in product((0, 1), repeat=len(desc.outputs))}
        if len(forced) != 1:
            raise CrossError(f"when {when!r}: the inputs do not set "
                             f"{', '.join(o for o in desc.outputs if o not in lv)}")
        state = forced.pop()
    if (vec, state) not in desc.states():
        raise CrossError(f"when {when!r}: not a stable state of {desc.name}")
    return vec, state


def settle(desc, vec, state):
    """The outputs a level-sensitive cell settles to at vec from state."""
    for _ in range(4):
        n = desc.next(vec, state)
        if None in n:
            raise CrossError(f"{desc.name}: no next state at {vec}, {state}")
        if n == state:
            return n
        state = n
    raise CrossError(f"{desc.name}: outputs do not settle at {vec}")


def move(desc, prev, vec, state):
    """Outputs after the inputs move from prev to vec (a clock edge included)."""
    return settle(desc, vec, desc.step(prev, vec, state))


def path_to(desc, vec, state):
    """The shortest input sequence [v0, ..., vec], one input moving at a time, that
    leaves the outputs at `state` whatever they held at the DC start v0 (a
    breadth-first search over the sets of outputs still possible)."""
    if (tuple(vec), tuple(state)) not in desc.states():
        raise CrossError(f"{desc.name}: {vec} with outputs {state} is not a stable state")
    outs = list(product((0, 1), repeat=len(desc.outputs)))
    goal = (tuple(vec), frozenset([tuple(state)]))
    start = [(v, frozenset(settle(desc, v, s) for s in outs)) for v in desc.vectors()
             if all(desc.decided(v, s) for s in outs)]   # no DC start inside a race
    back = {n: None for n in start}
    todo = deque(start)
    while todo:
        node = todo.popleft()
        if node == goal:
            seq = []
            while node is not None:
                seq.append(node[0])
                node = back[node]
            return seq[::-1]
        v, held = node
        for k in range(len(v)):
            w = v[:k] + (1 - v[k],) + v[k + 1:]
            if not all(desc.decided(w, desc.step(v, w, s)) for s in held):
                continue        # an arbiter's race: never driven
            nxt = (w, frozenset(move(desc, v, w, s) for s in held))
            if nxt not in back:
                back[nxt] = node
                todo.append(nxt)
    raise CrossError(f"{desc.name}: no input sequence sets the outputs to {state} at {vec}")


def edge_states(desc, pin, in_edge, out, out_edge):
    """Stable states where pin's in_edge moves out by out_edge."""
    i, k = desc.inputs.index(pin), desc.outputs.index(out)
    pre = 0 if in_edge == "rise" else 1
    want = 1 if out_edge == "rise" else 0
    found = []
    for v, s in desc.states():
        if v[i] != pre or s[k] == want:
            continue
        w = v[:i] + (1 - pre,) + v[i + 1:]
        if move(desc, v, w, s)[k] == want:
            found.append((v, s))
    return found


def quiet_states(desc, pin, edge):
    """Stable states where pin's edge moves no output."""
    i = desc.inputs.index(pin)
    pre = 0 if edge == "rise" else 1
    return [(v, s) for v, s in desc.states() if v[i] == pre
            and move(desc, v, v[:i] + (1 - pre,) + v[i + 1:], s) == s]


def pin_state(desc, pin, edge):
    """The state of a pin's capacitance and own energy: of the quiet states, the one
    with the fewest signals away from the pin's level before the edge (the first in
    counting order on a tie), the characterizer's definition. The energy differs
    between quiet states by up to 2x: the state is part of the entry."""
    pre = 0 if edge == "rise" else 1
    quiet = quiet_states(desc, pin, edge)
    if not quiet:
        return None
    return min(quiet, key=lambda vs: sum(b != pre for b in vs[0] + vs[1]))


def input_edges(timing_type, sense, out_edge):
    """The related pin's edges that can make out_edge, from the file's arc."""
    if timing_type == "rising_edge":
        return ["rise"]
    if sense == "positive_unate":
        return [out_edge]
    if sense == "negative_unate":
        return ["fall" if out_edge == "rise" else "rise"]
    return list(EDGES)


# ---------------------------------------------------------------- the file

_PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}


def unit(text, base):
    """SI factor of a Liberty unit such as "1ns" or "1nW" (base: s, W...)."""
    m = re.fullmatch(r"\s*([\d.]+)\s*([fpnumk]?)%s\s*" % base, str(text), re.I)
    if not m:
        raise CrossError(f"cannot read the unit {text!r}")
    return float(m.group(1)) * _PREFIX[m.group(2).lower()]


def units(lib):
    """The file's units, SI per file unit: time, cap, leakage power, energy."""
    t = unit(libread.attr(lib, "time_unit") or "1ns", "s")
    c = libread.attr(lib, "capacitive_load_unit")       # e.g. [1.0, "pf"]
    cap = unit(f"{c[0]}{str(c[1]).strip(chr(34))}", "f") if c else 1e-12
    p = unit(libread.attr(lib, "leakage_power_unit") or "1nW", "W")
    v = unit(libread.attr(lib, "voltage_unit") or "1V", "V")
    return dict(time=t, cap=cap, leak=p, energy=cap * v * v, volt=v)


def thresholds(lib):
    """Fractions of VDD: delay (input, output) and slew (lower, upper) per edge;
    and slew_derate_from_library."""
    def pct(name, default):
        x = libread.num(lib, name)
        return (default if x is None else x) / 100.0
    th = {}
    for e in EDGES:
        th[e] = dict(inp=pct(f"input_threshold_pct_{e}", 50), out=pct(f"output_threshold_pct_{e}", 50),
                     lo=pct(f"slew_lower_threshold_pct_{e}", 20), hi=pct(f"slew_upper_threshold_pct_{e}", 80))
    th["derate"] = libread.num(lib, "slew_derate_from_library") or 1.0
    return th


def pins_of(cell, direction):
    return [libread.args(p)[0] for p in libread.groups(cell, "pin")
            if libread.attr(p, "direction") == direction]


def middle_load(tg, max_cap=None):
    """The index_2 load, within the output's max_capacitance, where the rise and fall
    tables differ most at the middle slew row (the smaller relative difference of
    delay and transition)."""
    best, where = -1.0, None
    pairs = [("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")]
    kinds = [k for k in KINDS if libread.has(tg, k)]
    if not kinds:
        return None
    i2 = libread.lut(tg, kinds[0])[1]
    for j in range(len(i2)):
        if max_cap is not None and i2[j] > max_cap and j > 0:
            continue
        diffs = []
        for a, b in pairs:
            if libread.has(tg, a) and libread.has(tg, b):
                ra, rb = libread.lut(tg, a)[2], libread.lut(tg, b)[2]
                m = len(ra) // 2
                diffs.append(abs(ra[m][j] - rb[m][j]) / max(abs(ra[m][j]), abs(rb[m][j]), 1e-12))
        score = min(diffs) if diffs else 0.0
        if score > best:
            best, where = score, i2[j]
    return where


# ---------------------------------------------------------------- waveforms

def crossing(t, v, level, rising, after):
    """The first time after `after` where v crosses level in that direction."""
    k0 = int(np.searchsorted(t, after))
    a, b = v[k0:-1], v[k0 + 1:]
    hit = np.nonzero((a < level) & (b >= level) if rising else (a > level) & (b <= level))[0]
    if not len(hit):
        return None
    k = k0 + hit[0]
    return t[k] + (level - v[k]) / (v[k + 1] - v[k]) * (t[k + 1] - t[k])


def slew(t, v, vdd, edge, th, after):
    """20-80 % (the file's thresholds) time of one edge after `after`, or None."""
    lo, hi = th[edge]["lo"] * vdd, th[edge]["hi"] * vdd
    rising = edge == "rise"
    t1 = crossing(t, v, lo if rising else hi, rising, after)
    t2 = crossing(t, v, hi if rising else lo, rising, after)
    return None if t1 is None or t2 is None else t2 - t1


def integral(t, y, t0, t1):
    """Trapezoid integral of y over [t0, t1] (on the transient's own points)."""
    m = (t >= t0) & (t <= t1)
    return float(np.trapezoid(y[m], t[m]))


def read_wave(path, end, columns):
    """{column name: array} of a wrdata file written with wr_vecnames and wr_singlescale.
    A file that cannot be the run's whole waveform is a BenchError naming it (and its
    line): empty, a column of `columns` missing, a line ragged or not numbers, a value
    not finite, time not rising from 0, or ending before the run's `end` (s): a
    truncated file would otherwise give windows that hold no edge."""
    lines = Path(path).read_text().splitlines()
    names = lines[0].split() if lines else []
    if not names:
        raise sb.BenchError(f"{path}: empty waveform file (no column names)")
    lost = [c for c in ["time"] + list(columns) if c not in [n.lower() for n in names]]
    if lost:
        raise sb.BenchError(f"{path}:1: no column {', '.join(lost)}")
    rows = []
    for n, line in enumerate(lines[1:], 2):
        f = line.split()
        if len(f) != len(names):
            raise sb.BenchError(f"{path}:{n}: {len(f)} values for {len(names)} columns")
        try:
            rows.append([float(x) for x in f])
        except ValueError:
            raise sb.BenchError(f"{path}:{n}: not a number in {line.strip()[:60]!r}") from None
    if len(rows) < 2:
        raise sb.BenchError(f"{path}: {len(rows)} time points (a waveform needs two)")
    data = np.array(rows)
    bad = np.argwhere(~np.isfinite(data))
    if len(bad):
        k, c = bad[0]
        raise sb.BenchError(f"{path}:{k + 2}: {names[c]} is {data[k, c]}")
    t = data[:, 0]
    back = np.nonzero(np.diff(t) <= 0)[0]
    if t[0] != 0 or len(back):
        k = 2 if t[0] != 0 else back[0] + 3
        raise sb.BenchError(f"{path}:{k}: time does not rise from 0")
    if t[-1] < end * (1 - 1e-6):
        raise sb.BenchError(f"{path}:{len(lines)}: ends at {t[-1]:.4g} s, before the run's "
                            f"end {end:.4g} s (truncated)")
    return {n.lower(): data[:, k] for k, n in enumerate(names)}


def columns(desc):
    """The columns every run's waveform holds (the deck's wrdata vectors)."""
    return ([f"v({node(p)})" for p in desc.inputs + desc.outputs] + ["i(vdut)"]
            + [f"i(vs_{node(p)})" for p in desc.inputs])


# ---------------------------------------------------------------- runs

def node(pin):
    return pin.lower()


def run_times(path, load):
    """Times of the sequence's steps and of the measured edge (s), for a load (F)."""
    wait = STEP + SETTLE_PER_F * load
    steps = [0.5e-9 + k * wait for k in range(len(path) - 1)]
    t0 = (steps[-1] if steps else 0.0) + wait
    return steps, t0, t0 + DRIVER_RAMP + TAIL + SETTLE_PER_F * load


def driver_pwl(levels, times, vdd):
    """PWL text of a driver's input: the inverse of the pin's levels, moving at times."""
    pts, cur = [(0.0, 1 - levels[0])], 1 - levels[0]
    for t, lv in zip(times, levels[1:]):
        if 1 - lv != cur:
            pts += [(t, cur), (t + DRIVER_RAMP, 1 - lv)]
            cur = 1 - lv
    return "[ " + " ".join(f"{t:.6g} {x * vdd:.4g}" for t, x in pts) + " ]"


def make_run(desc, vec, state, pin=None, load=0.0, leak=False):
    """One transient: the sequence to (vec, state), then pin's edge (None: none).
    Its key names what it does, so that two entries needing it share it."""
    bits = "".join(map(str, tuple(vec) + tuple(state)))
    key = f"leak_{bits}" if leak else f"edge_{pin}_{bits}_{load * 1e15:.4g}fF"
    path = path_to(desc, vec, state)
    if pin is not None:
        i = desc.inputs.index(pin)
        path = path + [vec[:i] + (1 - vec[i],) + vec[i + 1:]]
    steps, t0, end = run_times(path if pin is None else path[:-1], load)
    times = steps + ([t0] if pin is not None else [])
    return dict(key=key, vec=vec, state=state, pin=pin, load=load, leak=leak, t0=t0,
                end=LEAK_END if leak else end, path=path, times=times)


def deck(netlist, desc, kitcells, corner, runs):
    """One ngspice session: every run, the leakage runs (Gear) last."""
    vdd = sb.CORNERS[corner][1]
    d = sb.header(corner, netlist, with_hd=False)        # its Vdd feeds the drivers only
    d += f".include {Path(kitcells).resolve()}\nVdut vdut 0 {vdd}\n"
    sig = {}
    for p in desc.inputs:
        n = node(p)
        d += (f"Vi_{n} i_{n} 0 pwl(0 0 1 0)\n"
              + sb.instance_line(kitcells, DRIVER, f"D{n}", {"A": f"i_{n}", "Y": f"d_{n}"}) + "\n"
              + f"Cd_{n} d_{n} 0 {DRIVER_LOAD:.4g}\nVs_{n} d_{n} {n} 0\n")
        sig[p] = n
    for o in desc.outputs:
        sig[o] = node(o)
        d += f"Cl_{node(o)} {node(o)} 0 1e-18\n"
    d += sb.instance_line(netlist, desc.name, "DUT", sig, supply="vdut") + "\n"
    vecs = " ".join(columns(desc))
    d += ".control\nset wr_singlescale\nset wr_vecnames\n"
    for r in sorted(runs, key=lambda r: r["leak"]):
        for k, p in enumerate(desc.inputs):
            w = driver_pwl([v[k] for v in r["path"]], r["times"], vdd)
            d += f"alter @vi_{node(p)}[pwl] = {w}\n"
        for o in desc.outputs:
            d += f"alter cl_{node(o)} = {max(r['load'], 1e-18):.6g}\n"
        if r["leak"]:
            d += (f"option method=gear gmin={LEAK_GMIN:g}\n"
                  f"tran 1p {LEAK_END:g} 0 {LEAK_END / 10:g}\n")
        else:
            d += f"option method=trap\ntran 1p {r['end']:.6g} 0 {MAX_STEP:.3g}\n"
        d += f"wrdata {r['key']}.txt {vecs}\ndestroy all\n"
    return d + ".endc\n.end\n"


def simulate(netlist, desc, corner, runs, folder):
    """Run the session; {key: waves} with the run's columns by name."""
    folder = Path(folder)
    kitcells = netlists.write_kit_subckts([DRIVER], folder / "driver.spice")
    for r in runs:
        (folder / f"{r['key']}.txt").unlink(missing_ok=True)
    sb.run_deck(folder, deck(netlist, desc, kitcells, corner, runs), name="crosscheck")
    return read_waves(folder, desc, runs)


def read_waves(folder, desc, runs):
    """{key: waves} of every run's file in folder (read_wave: each whole, or a BenchError)."""
    out = {}
    for r in runs:
        f = Path(folder) / f"{r['key']}.txt"
        if not f.exists():
            raise sb.BenchError(f"ngspice wrote no {f} (see {folder}/crosscheck.log)")
        out[r["key"]] = read_wave(f, r["end"], columns(desc))
    return out


# ---------------------------------------------------------------- figures of one run

def event(w, r, desc, vdd, th):
    """Figures of a run's measured edge (SI): pin slew, charge and cell energy in
    the window [t0 - PRE, end], and per output its delay, transition and end level."""
    t = w["time"]
    pin = node(r["pin"])
    i = desc.inputs.index(r["pin"])
    in_edge = "rise" if r["vec"][i] == 0 else "fall"
    a, b = r["t0"] - PRE, r["end"]
    t_in = crossing(t, w[f"v({pin})"], th[in_edge]["inp"] * vdd, in_edge == "rise", a)
    f = dict(in_edge=in_edge, slew=slew(t, w[f"v({pin})"], vdd, in_edge, th, a), t_in=t_in,
             charge=integral(t, w[f"i(vs_{pin})"], a, b),
             energy=-vdd * integral(t, w["i(vdut)"], a, b), window=b - a, out={})
    for o in desc.outputs:
        y = w[f"v({node(o)})"]
        k = desc.outputs.index(o)
        e = "rise" if r["state"][k] == 0 else "fall"
        t_out = crossing(t, y, th[e]["out"] * vdd, e == "rise", a)
        f["out"][o] = dict(edge=e, end=y[-1], pre=float(np.interp(r["t0"], t, y)),
                           delay=None if t_out is None or t_in is None else t_out - t_in,
                           transition=slew(t, y, vdd, e, th, a),
                           swing=float(np.max(y[t >= a]) - np.min(y[t >= a])))
    return f


def leak_current(w, desc):
    """(current at the end, at a tenth of the run) of the cell's supply (A, drawn), and
    the outputs' levels at the end (V)."""
    t, i = w["time"], -w["i(vdut)"]
    return (float(i[-1]), float(np.interp(LEAK_END / 10, t, i)),
            [float(w[f"v({node(o)})"][-1]) for o in desc.outputs])


def unset(desc, levels, state, vdd):
    """The outputs whose level (V) is not the state's, as text ('' when all are)."""
    return ", ".join(f"{o} at {v:.3f} V" for o, v, b in zip(desc.outputs, levels, state)
                     if abs(v - b * vdd) > SWITCHED * vdd)


# ---------------------------------------------------------------- the check

def timing_items(cell, desc, out, u, add):
    """One item per output edge of each combinational or rising_edge timing group."""
    items = []
    for tg in libread.timings(cell, out):
        ttype = libread.attr(tg, "timing_type") or "combinational"
        if ttype not in ("combinational", "rising_edge"):
            continue
        rel, sense = libread.attr(tg, "related_pin"), libread.attr(tg, "timing_sense")
        if rel not in desc.inputs:
            raise CrossError(f"timing of {out} related to {rel}: not an input of {desc.name}")
        load = middle_load(tg, libread.num(libread.pin(cell, out), "max_capacitance"))
        for e in EDGES:
            kinds = [k for k in (f"cell_{e}", f"{e}_transition") if libread.has(tg, k)]
            if kinds:
                keys = [add(make_run(desc, v, s, rel, load * u["cap"]))
                        for ie in input_edges(ttype, sense, e)
                        for v, s in edge_states(desc, rel, ie, out, e)]
                items.append(dict(kind="arc", tg=tg, rel=rel, out=out, edge=e, sense=sense,
                                  ttype=ttype, load=load, tables=kinds, keys=keys))
    return items


def arc_of(cell, out, rel):
    """(timing_type, timing_sense) of out's timing group related to rel."""
    for t in libread.timings(cell, out):
        ttype = libread.attr(t, "timing_type") or "combinational"
        if libread.attr(t, "related_pin") == rel and ttype in ("combinational", "rising_edge"):
            return ttype, libread.attr(t, "timing_sense")
    return "combinational", "non_unate"


def out_power_items(cell, desc, out, u, add):
    """One item per edge table of each internal_power group of out with a related_pin,
    at the table's smallest load."""
    items = []
    for ip in libread.groups(libread.pin(cell, out), "internal_power"):
        rel = libread.attr(ip, "related_pin")
        if rel is None:
            continue
        if rel not in desc.inputs:
            raise CrossError(f"internal_power of {out} related to {rel}: not an input of {desc.name}")
        ttype, sense = arc_of(cell, out, rel)
        for e in EDGES:
            if libread.has(ip, f"{e}_power"):
                load = libread.lut(ip, f"{e}_power")[1][0]
                keys = [(ie, add(make_run(desc, v, s, rel, load * u["cap"])))
                        for ie in input_edges(ttype, sense, e)
                        for v, s in edge_states(desc, rel, ie, out, e)]
                items.append(dict(kind="out_power", ip=ip, rel=rel, out=out, edge=e,
                                  load=load, keys=keys))
    return items


def feeds(cell, p, e, parts):
    """True where input p's e edge run (its charge and own energy) feeds an entry of
    the file in parts: p's capacitance, its own e_power, an output's energy related to p."""
    pins = {libread.args(g)[0]: g for g in libread.groups(cell, "pin")}
    if p not in pins:
        return False
    if "capacitance" in parts and cap_of(pins[p], e) is not None:
        return True
    own = libread.internal_power(cell, p)
    return "power" in parts and ((own is not None and libread.has(own, f"{e}_power"))
                                 or any(libread.attr(ip, "related_pin") == p
                                        for o in pins_of(cell, "output")
                                        for ip in libread.groups(pins[o], "internal_power")))


def cap_of(pin_group, e):
    """The pin's e_capacitance, or its capacitance where it gives no e_capacitance."""
    ref = libread.num(pin_group, f"{e}_capacitance")
    return libread.num(pin_group, "capacitance") if ref is None else ref


def missing(cell, desc, parts=PARTS):
    """The entries of the parts that a complete cell group of desc holds and this one
    lacks, each named. From the description: its timing groups and tables
    (desc.timing_tables(): per arc cell_EDGE and EDGE_transition), per arc an
    internal_power group related to the input with EDGE_power; the output's
    max_capacitance (it bounds the bench's load); per input its rise and fall
    capacitance and its own internal_power with rise_power and fall_power; a
    leakage_power group for every stable state and cell_leakage_power; for a
    flip-flop, setup_rising and hold_rising on its data pin with rise_constraint and
    fall_constraint, and min_pulse_width on its clock pin with both. What
    views/liberty.py writes for the cell."""
    pins = {libread.args(g)[0]: g for g in libread.groups(cell, "pin")}
    gone = [f"pin {p}" for p in desc.inputs + desc.outputs if p not in pins]

    def group(pin, name, where, **attrs):
        """The pin's `name` group whose attributes are attrs (None: absent), or None."""
        for g in libread.groups(pins[pin], name) if pin in pins else []:
            if all((libread.attr(g, a) or ("combinational" if a == "timing_type" else None)) == v
                   for a, v in attrs.items()):
                return g
        if pin in pins:
            gone.append(where)
        return None

    def tables(g, kinds, where):
        gone.extend(f"{where}: {k}" for k in kinds if g is not None and not libread.has(g, k))

    timing = desc.timing_tables()
    for arc in desc.arcs():
        if "timing" in parts:
            where = f"pin {arc.out}: timing related to {arc.pin} ({arc.timing_type})"
            tables(group(arc.out, "timing", where, related_pin=arc.pin, timing_type=arc.timing_type),
                   timing[(arc.pin, arc.out, arc.timing_type)], where)
        if "power" in parts:
            where = f"pin {arc.out}: internal_power related to {arc.pin}"
            tables(group(arc.out, "internal_power", where, related_pin=arc.pin),
                   [f"{e}_power" for e in arc.edges], where)
    if "timing" in parts:
        gone += [f"pin {o}: max_capacitance" for o in desc.outputs
                 if o in pins and libread.num(pins[o], "max_capacitance") is None]
    for p in [p for p in desc.inputs if p in pins]:
        if "capacitance" in parts:
            gone += [f"pin {p}: {e}_capacitance" for e in EDGES if cap_of(pins[p], e) is None]
        if "power" in parts:
            where = f"pin {p}: internal_power (its own)"
            tables(group(p, "internal_power", where, related_pin=None),
                   [f"{e}_power" for e in EDGES], where)
    if "leakage" in parts:
        have = {parse_when(desc, str(w)) for w in
                (libread.attr(g, "when") for g in libread.groups(cell, "leakage_power"))
                if w is not None}
        gone += [f'leakage_power when "{desc.when(v, s)}"' for v, s in desc.states()
                 if (v, s) not in have]
        if libread.num(cell, "cell_leakage_power") is None:
            gone.append("cell_leakage_power")
    if "constraints" in parts:
        for (rel, pin, typ), kinds in timing.items():
            if typ in ("setup_rising", "hold_rising"):
                where = f"pin {pin}: {typ} related to {rel}"
                tables(group(pin, "timing", where, related_pin=rel, timing_type=typ), kinds, where)
    if "pulse_width" in parts and desc.clock is not None:
        where = f"pin {desc.clock}: min_pulse_width related to {desc.clock}"
        tables(group(desc.clock, "timing", where, related_pin=desc.clock,
                     timing_type="min_pulse_width"), ["rise_constraint", "fall_constraint"], where)
    return gone


LIMIT_EPS = 1e-6    # ns: the writer's index and limits agree to its 7 decimals


def clock_limit(lib, desc, parts=PARTS):
    """Problems of a flip-flop's clock transition limit (none for a cell without a
    clock), each named: the clock pin's max_transition (else the file's
    default_max_transition) must be the description's max_clock_transition (the
    library's MAX_TRANSITION where it states none); the CLK index (index_1) of each
    setup and hold table (part constraints) and of each min_pulse_width table (part
    pulse_width) must end at it. A table it cannot find is missing()'s to name."""
    if desc.clock is None or not {"constraints", "pulse_width"} & set(parts):
        return []
    cell = libread.cell(lib, desc.name)
    want = desc.max_clock_transition or MAX_TRANSITION
    said = "its description's max_clock_transition" if desc.max_clock_transition else \
        "the library's max_transition (its description states no max_clock_transition)"
    bad = []
    if "constraints" in parts:
        pins = [g for g in libread.groups(cell, "pin") if libread.args(g)[0] == desc.clock]
        got = libread.num(pins[0], "max_transition") if pins else None
        got = libread.num(lib, "default_max_transition") if got is None else got
        if got is None or abs(got - want) > LIMIT_EPS:
            bad.append(f"pin {desc.clock}: max_transition {got} ns, not {want:g} ns, {said}")
    tables = [(desc.data_pin, f"{k}_rising", "constraints") for k in ("setup", "hold")] + \
        [(desc.clock, "min_pulse_width", "pulse_width")]
    for pin, typ, part in tables:
        if part not in parts:
            continue
        try:
            t = libread.timing(cell, pin, desc.clock, typ)
        except libread.LibertyError:
            continue
        for k in ("rise_constraint", "fall_constraint"):
            if not libread.has(t, k):
                continue
            try:
                end = max(libread.lut(t, k)[0])
            except libread.LibertyError as e:     # a garbled table: a row, never a crash
                bad.append(f"pin {pin}: {typ} related to {desc.clock}: {e}")
                continue
            if abs(end - want) > LIMIT_EPS:
                bad.append(f"pin {pin}: {typ} related to {desc.clock}: {k}: CLK index ends at "
                           f"{end:g} ns, not {want:g} ns, {said}")
    return bad


def plan(lib, desc, u, parts=PARTS):
    """The file's entries of the given parts to check (items) and the runs they need,
    each run once."""
    cell = libread.cell(lib, desc.name)
    runs, items = {}, []

    def add(run):
        runs.setdefault(run["key"], run)
        return run["key"]

    for out in pins_of(cell, "output"):
        if out not in desc.outputs:
            raise CrossError(f"output pin {out} of the file is not an output of {desc.name}")
        if "timing" in parts:
            items += timing_items(cell, desc, out, u, add)
        if "power" in parts:
            items += out_power_items(cell, desc, out, u, add)
    if "capacitance" in parts or "power" in parts:     # the pin's charge and own energy
        for p, e in product(desc.inputs, EDGES):
            if feeds(cell, p, e, parts):
                vs = pin_state(desc, p, e)
                key = add(make_run(desc, *vs, p, 0.0)) if vs else None
                items.append(dict(kind="pin", pin=p, edge=e, key=key, parts=parts))
    if "power" in parts:             # the start states' leakage, taken out of the energies
        for r in list(runs.values()):
            if r["pin"] is not None:
                add(make_run(desc, r["vec"], r["state"], leak=True))
    if "leakage" in parts:
        whens = []
        for g in libread.groups(cell, "leakage_power"):
            when, value = libread.attr(g, "when"), libread.num(g, "value")
            if when is None:        # the cell's leakage in no named state: no state to set
                whens.append((None, value, None))
                continue
            v, s = parse_when(desc, str(when))
            whens.append((when, value, add(make_run(desc, v, s, leak=True))))
        items.append(dict(kind="leak", whens=whens,
                          cell_value=libread.num(cell, "cell_leakage_power")))
    return list(runs.values()), items


class Figures:
    """Every run's figures, in SI, and the file's units and thresholds."""

    def __init__(self, runs, waves, lib, desc, corner):
        self.vdd = sb.CORNERS[corner][1]
        self.corner, self.desc = corner, desc
        self.th, self.u = thresholds(lib), units(lib)
        self.runs = {r["key"]: r for r in runs}
        self.ev = {k: event(waves[k], r, desc, self.vdd, self.th)
                   for k, r in self.runs.items() if r["pin"] is not None}
        self.leak = {k: leak_current(waves[k], desc) for k, r in self.runs.items() if r["leak"]}

    def energy(self, key):
        """The cell's supply energy of a run's event less its start state's leakage (J)."""
        r, f = self.runs[key], self.ev[key]
        i_leak = self.leak["leak_" + "".join(map(str, r["vec"] + r["state"]))][0]
        return f["energy"] - i_leak * self.vdd * f["window"]

    def slew(self, key):
        """The run's pin slew as the tables' index reads it (file time unit)."""
        return self.transition(self.ev[key]["slew"])

    def transition(self, seconds):
        """A measured transition in the tables' terms: slew_derate_from_library applied
        (table = measured between the slew thresholds / derate), in the file's unit."""
        return seconds / self.th["derate"] / self.u["time"]

    def not_set(self, key):
        """'' when the run's outputs sat at its start state just before its edge."""
        r = self.runs[key]
        pre = [self.ev[key]["out"][o]["pre"] for o in self.desc.outputs]
        return unset(self.desc, pre, r["state"], self.vdd)

    def fault(self, key):
        """Why a run's figures cannot be read ('' when they can): its pin made no whole
        edge (no slew or delay threshold crossed: no slew to read a table at), or the
        sequence left an output off the start state."""
        f = self.ev[key]
        if f["slew"] is None or f["t_in"] is None:
            return f"{self.runs[key]['pin']} made no whole {f['in_edge']} edge in run {key}"
        pre = self.not_set(key)
        return f"the sequence did not set the start state: {pre}" if pre else ""


def pin_rows(it, fg, cell):
    """Capacitance and own energy of one pin edge."""
    p, e, k = it["pin"], it["edge"], it["key"]
    name = f"{fg.corner}: pin {p} {e}"
    if k is None:
        return [fail_row(name, f"no stable state where {p} {e}s and no output moves")]
    if fg.fault(k):
        return [fail_row(name, fg.fault(k))]
    if any(o["swing"] > 0.5 * fg.vdd for o in fg.ev[k]["out"].values()):
        return [fail_row(name, f"an output moved in run {k} (expected none)")]
    rows = []
    pg = libread.pin(cell, p)
    ref = cap_of(pg, e)
    if ref is not None and "capacitance" in it["parts"]:
        cap = abs(fg.ev[k]["charge"]) / fg.vdd / fg.u["cap"]
        rows.append(gate(f"{name}: {e}_capacitance (pF)", cap, ref, "capacitance"))
    ip = libread.internal_power(cell, p)
    if ip is not None and libread.has(ip, f"{e}_power") and "power" in it["parts"]:
        sl = fg.slew(k)
        ref = libread.interp(*libread.lut(ip, f"{e}_power"), sl)
        rows.append(gate(f"{name}: internal {e}_power at slew {sl:.4g} ns (pJ)",
                         fg.energy(k) / fg.u["energy"], ref, "energy"))
    return rows


def arc_rows(it, fg):
    """Delay and transition of one output edge: the worst start state."""
    rel, o, e = it["rel"], it["out"], it["edge"]
    name = f"{fg.corner}: {rel} -> {o} {e} ({it['ttype']}, {it['sense']})"
    if not it["keys"]:
        edges = "/".join(input_edges(it["ttype"], it["sense"], e))
        return [fail_row(name, f"no stable state of the description makes {o} {e} "
                               f"on {rel} {edges}")]
    unreached = [fg.fault(k) for k in it["keys"] if fg.fault(k)]
    if unreached:
        return [fail_row(name, unreached[0])]
    fs = [fg.ev[k] for k in it["keys"]]
    rail = fg.vdd if e == "rise" else 0.0
    bad = [f for f in fs if abs(f["out"][o]["end"] - rail) > SWITCHED * fg.vdd]
    if bad:
        return [fail_row(name, f"{o} did not {e} (ended at {bad[0]['out'][o]['end']:.3f} V)")]
    rows = []
    for kind, m in ((f"cell_{e}", "delay"), (f"{e}_transition", "transition")):
        if kind not in it["tables"]:
            continue
        vals = [f["out"][o][m] for f in fs]
        if None in vals:
            rows.append(fail_row(f"{name}: {kind}", "no crossing in the waveform"))
            continue
        n = int(np.argmax(vals))          # the worst state; its pin slew reads the table
        sl = fg.slew(it["keys"][n])
        ref = libread.interp(*libread.lut(it["tg"], kind), sl, it["load"])
        got = vals[n] / fg.u["time"] if m == "delay" else fg.transition(vals[n])
        rows.append(gate(f"{name}: {kind} at slew {sl:.4g} ns, load {it['load']:g} pF "
                         f"(ns, worst of {len(fs)} states)", got, ref, m))
    return rows


def power_rows(it, fg, pin_items):
    """An output's internal energy for one edge of its related pin: the worst start state."""
    rel, o, e = it["rel"], it["out"], it["edge"]
    name = f"{fg.corner}: {o} {e}_power related to {rel}"
    if not it["keys"]:
        return [fail_row(name, f"no stable state where {rel} makes {o} {e}")]
    unreached = [fg.fault(k) for _, k in it["keys"] if fg.fault(k)]
    if unreached:
        return [fail_row(name, unreached[0])]
    vals = []
    for ie, k in it["keys"]:
        own = pin_items.get((rel, ie))
        if own is None:
            return [fail_row(name, f"no input energy of {rel} {ie} to take out")]
        if fg.fault(own):
            return [fail_row(name, f"no input energy of {rel} {ie} to take out: {fg.fault(own)}")]
        r = fg.runs[k]
        # every output carries the run's load; an arbiter's hand-over moves two, and
        # the file shares the event among the outputs it moves (its header says so)
        after = move(fg.desc, r["path"][-2], r["path"][-1], r["state"])
        rising = sum(b > a for a, b in zip(r["state"], after))
        moved = sum(a != b for a, b in zip(r["state"], after))
        vals.append(((fg.energy(k) - rising * r["load"] * fg.vdd ** 2 - fg.energy(own)) / moved,
                     fg.slew(k)))
    energy, sl = max(vals)
    ref = libread.interp(*libread.lut(it["ip"], f"{e}_power"), sl, it["load"])
    return [gate(f"{name} at slew {sl:.4g} ns, load {it['load']:g} pF (pJ, worst of "
                 f"{len(vals)} states)", energy / fg.u["energy"], ref, "energy")]


def leak_rows(it, fg):
    """Each `when` state's leakage (settled), and the cell's mean."""
    rows, vals = [], []
    rt, at = LEAK_SETTLED
    for when, value, key in it["whens"]:
        name = (f"{fg.corner}: leakage_power when \"{when}\" (nW)" if when is not None
                else f"{fg.corner}: leakage_power with no when (nW)")
        if key is None or value is None:
            rows.append(fail_row(name, "no when: no state to set" if key is None else "no value"))
            continue
        end, tenth, levels = fg.leak[key]
        wrong = unset(fg.desc, levels, fg.runs[key]["state"], fg.vdd)
        if wrong:
            rows.append(fail_row(name, f"the sequence did not set the state: {wrong}"))
            continue
        if abs(end - tenth) > max(rt * abs(end), at):
            rows.append(fail_row(name, f"not settled: {tenth:.4g} A at {LEAK_END / 10:g} s, "
                                       f"{end:.4g} A at {LEAK_END:g} s"))
            continue
        vals.append(end * fg.vdd / fg.u["leak"])
        rows.append(gate(name, vals[-1], value, "leakage"))
    if it["cell_value"] is not None and vals:
        rows.append(gate(f"{fg.corner}: cell_leakage_power, mean of {len(vals)} states (nW)",
                         float(np.mean(vals)), it["cell_value"], "leakage"))
    elif it["cell_value"] is not None:
        rows.append(fail_row(f"{fg.corner}: cell_leakage_power (nW)", "no state's leakage "
                             "to take the mean of"))
    return rows


def rows_of(items, runs, waves, lib, desc, corner):
    """Check rows from the figures of every run."""
    fg = Figures(runs, waves, lib, desc, corner)
    cell = libread.cell(lib, desc.name)
    pin_items = {(it["pin"], it["edge"]): it["key"] for it in items
                 if it["kind"] == "pin" and it["key"] is not None}
    out = []
    for it in items:
        if it["kind"] == "pin":
            out += pin_rows(it, fg, cell)
        elif it["kind"] == "arc":
            out += arc_rows(it, fg)
        elif it["kind"] == "out_power":
            out += power_rows(it, fg, pin_items)
        else:
            out += leak_rows(it, fg)
    return out


def check(lib_path, netlist, desc, folder=None, parts=PARTS):
    """Return (ok, rows) for desc's cell in the Liberty file at lib_path; parts: which
    entries (all by default; fewer for a test of a planted fault, fewer runs)."""
    lib = libread.load(lib_path)
    corner = libread.corner(lib)
    if not Path(netlist).is_file():
        raise sb.BenchError(f"{netlist}: no such netlist")
    folder = Path(folder or cell_build(desc.name) / f"crosscheck_{Path(lib_path).stem}")
    folder.mkdir(parents=True, exist_ok=True)
    gone = missing(libread.cell(lib, desc.name), desc, parts)
    rows = [fail_row(f"{corner}: {g}", "missing from the cell group") for g in gone]
    rows += [fail_row(f"{corner}: {p}", "the clock's transition limit")
             for p in clock_limit(lib, desc, parts)]
    runs, items = plan(lib, desc, units(lib), parts)
    waves = simulate(netlist, desc, corner, runs, folder) if runs else {}
    rows += rows_of(items, runs, waves, lib, desc, corner)
    if desc.clock is not None and "constraints" in parts:
        try:
            rows += ff_check.check(lib_path, netlist, desc, folder / "ff_check")[1]
        except ff_check.CheckError as e:     # e.g. a table it reads is missing: named
            rows.append(fail_row(f"{corner}: setup and hold (signoff.ff_check)", str(e)))
    if desc.clock is not None and "pulse_width" in parts:
        try:
            rows += mpw_check.check(lib_path, netlist, desc, folder / "mpw_check")[1]
        except mpw_check.CheckError as e:    # e.g. the group is missing: named
            rows.append(fail_row(f"{corner}: min_pulse_width (signoff.mpw_check)", str(e)))
    if not rows:        # nothing checked is no pass
        rows = [fail_row(f"{corner}: {desc.name}", f"no entry of the parts {', '.join(parts)} "
                                                   f"to check")]
    return all(r["ok"] for r in rows), rows


text = ff_check.text      # one line per row, as the flip-flop bench prints its own


def named(path, err):
    """An error's text, led by the file's path unless it names the file already."""
    msg = str(err)
    return msg if str(path) in msg or str(Path(path).resolve()) in msg else f"{path}: {msg}"


@main_guard
def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("lib")
    ap.add_argument("netlist")
    ap.add_argument("cell")
    ap.add_argument("--desc", help="the cell description (default cells/CELL/CELL.toml)")
    ap.add_argument("--folder", help="run folder (default build/CELL/crosscheck_<LIB stem>)")
    a = ap.parse_args(argv)
    kit.kit_root()
    try:
        lib = libread.load(a.lib)
        libread.cell(lib, a.cell)
        libread.corner(lib)
        if not Path(a.netlist).exists():
            print(f"crosscheck: {a.netlist}: no such netlist", file=sys.stderr)
            return 2
        desc = description.load(a.desc or description.path_of(a.cell), a.cell)
        ok, rs = check(a.lib, a.netlist, desc, a.folder)
    except (libread.LibertyError, CrossError) as e:      # the file's fault: name it
        print(f"crosscheck: {named(a.lib, e)}", file=sys.stderr)
        return 2
    except (description.DescriptionError, ff_check.CheckError, mpw_check.CheckError,
            sb.BenchError, ToolError) as e:
        # ToolError: ngspice exited early; its message carries the tool's own last lines
        print(f"crosscheck: {e}", file=sys.stderr)
        return 2
    print(text(rs))
    print("crosscheck:", "PASS" if ok else "FAIL")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
