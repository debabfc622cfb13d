"""A second, independent bench for one cell's Liberty entries, by simulation.

    python -m signoff.crosscheck LIB NETLIST CELL [--desc FILE] [--folder DIR] [--parts P,P]

LIB may hold many cells; CELL's group is checked at the corner LIB names
(its default_operating_conditions). It shares no measurement code with the
characterizer (views/liberty.py), the harness or spicebench.parse_blocks:

  points    every table is read at the fixed list of signoff/points.py, the same
            on every cell: its first index value, its last within the pin's
            limit (an input's max_transition, an output's max_capacitance) and
            its middle one on each axis; a delay, transition or output energy
            table (transition x load) at its four corners and its middle, an
            input's own energy (over its transition) at its two ends and its
            middle; a capacitance or a state's leakage is its own point. Every
            point is a table entry. An entry off the list is held by the
            liberty stage (the committed file within 1 % or 0.5 ps of the one
            regenerated: views/lib_compare.py).
  stimulus  every input pin is an ideal source: a linear ramp whose 20-80 % time
            (at the file's slew thresholds and derate) is the point's transition,
            the condition the file's header states for its tables; the source's
            current is the pin's. The cell's VPWR (and VPB) has its own source, so
            its current is the cell's alone; each output drives a capacitor of the
            point's load. (A kit inverter drove the pins before, at a transition
            between table points: at the tables' slow end its edge, not a ramp,
            moved delays by 10-15 ps, past the tolerances.)
            The output tables' events are made by one walk of the input vectors
            (walk(): from a DC start, path_to the first event's state whatever
            the outputs held, then breadth first to each event not yet made, one
            input moving at a time, never into an arbiter's race), the same moves
            at every point, each point one transient: a state reached once serves
            every event from it. Each move is followed by its ramp, STEP, and
            SETTLE_PER_F x the load where an output moves. An input's own events
            (capacitance, own energy) start from DC instead, path_to their state
            and then the edge, one transient each: the state views/liberty.py
            defines for them (the history of floating stack nodes moved an own
            energy by up to 4 x in a walk).
  measures  ngspice writes the waveforms (wrdata); crossings, transitions and
            integrals are computed here with numpy (linear between time
            points, trapezoid integrals), at the file's own thresholds
            (input/output_threshold_pct_*, slew_lower/upper_threshold_pct_*), in
            each move's window [its time - PRE, the next move's - PRE]. Each
            figure is compared with the file's table (views.libread.interp) at
            the MEASURED pin slew and the point's load. A waveform file that is
            empty, ragged, not numbers, not rising in time or ending before its
            run does stops the bench (exit 2), naming the file and line
            (read_wave); a move whose pin made no whole edge fails the rows
            that read it. The transients' steps: see TRTOL.
  rows      every check leaves its rows in its folder (ROWS, read_rows), for the
            tests to read the sign-off's cross stage instead of running it again.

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
            output: cell_rise/fall, rise/fall_transition at each point of POINTS,
            the worst over every stable start state in which the timing_sense's
            input edge makes that output edge (none: a failing row naming the
            edge).
  capacitance  rise/fall_capacitance of every input at the middle transition
            (CAP_POINT): the pin's charge over its edge / VDD, in the pin's state
            (pin_state: of the states where that edge moves no output, the one
            nearest the pin's level before it; the state views/liberty.py
            defines for these entries).
  leakage   every leakage_power group (one with no `when` fails: no state to
            set): its `when` parsed here, the state set by
            a transient, then a Gear transient to LEAK_END at a gmin far below
            the default (LEAK_GMIN); the cell's supply current at the end x VDD,
            settled when the current at LEAK_END/10 agrees within LEAK_SETTLED
            (else a failing row); cell_leakage_power: the mean of the states.
  internal_power  an input pin's rise/fall_power (no related_pin) at its three
            transitions: the cell's VPWR energy over its edge in the pin's state,
            less the state's leakage over the window. An output's group related
            to R, at each point of POINTS: the VPWR energy of the R edge that makes
            the output rise (fall), less C_load x VDD^2 for each output it raises,
            less R's own energy for that edge at the same transition (measured
            here), the worst over start states.
  setup, hold (a cell with a clock): signoff.ff_check's rows (its own two
            sessions and its own tolerance: the true value within -20..+5 ps, at
            the fixed points of every setup and hold table); its CheckError (e.g.
            a table it reads is missing) a failing row.
  min_pulse_width (a cell with a clock): signoff.mpw_check's rows (its own session:
            the clock's high and low pulse at the written width + 5 ps captures, at
            - 20 ps fails or pushes out, at every CLK slew of the table: the first,
            middle and last of its three); its CheckError a failing row.
One ngspice session (single-threaded) runs every transient of this bench (5 walks,
the inputs' own runs and the leakage runs): 0.4-0.8 s of CPU per corner for a
C-element or the arbiter, 1-2 s for a flip-flop, plus ff_check's 5-7 s and
mpw_check's 3 s (signoff.crosscheck on the signed-off extractions at tt, ss and ff).

Tolerances (TOL): a figure passes within max(REL x |table|, ABS) (gate()).
They must fail a table scaled by 0.5 or 2 (100 % / 50 % off the table, at
the smallest table value of each kind too: tests/test_crosscheck.py), rise
and fall swapped (they differ by a third or more at some point of every arc of
our cells), another corner's cell group (ss delays are 1.6-1.9 x tt); a flipped
timing_sense fails by construction (no state makes the edge), setup and hold
swapped in ff_check. They must pass the real files at tt, ss and ff, where
this bench differs from the characterizer by its transient path to a state, its
windows and its step control. The largest differences found on the five cells at
tt, ss and ff, at every point (the module at its own commit, the extractions of
their sign-off):
  delay        REL 0.12, ABS 0.005 ns   found 4.7 % (a flip-flop's CLK->Q fall at
               ff, CLK 1.5 ns, 0.5 fF), 9.0 ps (1.0 % of 0.90 ns)
  transition   REL 0.06, ABS 0.003 ns   found 4.8 % (the same entry's
               fall_transition), 2.7 ps
  capacitance  REL 0.05, ABS 5e-5 pF    found 0.7 %, 0.019 fF
  leakage      REL 0.15, ABS 5e-4 nW    found 0.4 % (both benches read the same
               DC; ABS is 0.3 pA at 1.8 V, far under a state's ~2 pA)
  energy       REL 0.25, ABS 1e-4 pJ    found 5.5 % on entries of 1 fJ and more;
               0.09 fJ (22 %) on a flip-flop's D rise own energy of -0.40 fJ, 0.074
               fJ on entries under 0.4 fJ. ABS keeps a 0.5 fJ entry's halving past
               the limit.
               (This bench found the characterizer taking i(VPWR) at each run's
               last point out as leakage: that point was +-0.26 uA, not pA, and
               moved single entries by up to 43 %; fixed there.)
Exit 0 all pass, 1 a check fails, 2 bad input, 3 nokit.
"""
import argparse
import json
import math
import re
import sys
from collections import deque
from itertools import product
from pathlib import Path

import numpy as np

from common import description, kit
from common.description import MAX_TRANSITION
from common.files import write_atomic
from common.kit import main_guard
from common.paths import cell_build
from common.run import ToolError
from signoff import ff_check, mpw_check
from signoff.points import AXIS, LIMIT_EPS, POINTS, axis_point
from signoff import spicebench as sb
from views import libread

T_START = 0.5e-9            # s: the first move of a run
STEP = 1.5e-9               # s after each move's input ramp ends
SETTLE_PER_F = 200e-9 / 1e-12   # s per F of load after a move that moves an output (0.1 pF: 20 ns)
PRE = 0.2e-9                # s before a move where its window opens
# The runs' step control: the truncation error held to TRTOL and RELTOL (ngspice's
# defaults 7 and 1e-3), so that steps are fine where edges are and long between them,
# none longer than MAX_STEP. Against runs of 0.5 ps steps (the static C-element at tt, every row):
# delays within 0.04 %, transitions 0.25 %, energies 0.14 %, capacitances 0.013 %, at
# 0.035 x their CPU (2 ps steps, the bench's former setting: 0.06 %, at 0.25 x; 100 ps
# steps with the defaults: 25 % off).
TRTOL, RELTOL = 0.3, 3e-6
MAX_STEP = 1e-9             # s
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


# the slew an input pin's capacitance is read at (its own energy: at each of AXIS)
CAP_POINT = "middle"


def slew_axis(lib, cell, pin):
    """(index, limit) of an input pin's transition: index_1 of the first table that reads
    it (a timing group related to it, else its own internal_power), and its max_transition
    (else the file's default_max_transition)."""
    for o in pins_of(cell, "output"):
        for g in libread.timings(cell, o) + libread.groups(libread.pin(cell, o), "internal_power"):
            if libread.attr(g, "related_pin") == pin:
                for k in KINDS + ("rise_power", "fall_power"):
                    if libread.has(g, k):
                        return libread.lut(g, k)[0], pin_limit(lib, cell, pin, "max_transition")
    own = libread.internal_power(cell, pin)
    for k in ("rise_power", "fall_power"):
        if own is not None and libread.has(own, k):
            return libread.lut(own, k)[0], pin_limit(lib, cell, pin, "max_transition")
    return None, None


def load_axis(lib, cell, out):
    """(index, limit) of an output's load: index_2 of its first timing (else internal_power)
    table, and its max_capacitance."""
    pg = libread.pin(cell, out)
    for g in libread.timings(cell, out) + libread.groups(pg, "internal_power"):
        for k in KINDS + ("rise_power", "fall_power"):
            if libread.has(g, k):
                i2 = libread.lut(g, k)[1]
                if i2:
                    return i2, libread.num(pg, "max_capacitance")
    return None, None


def pin_limit(lib, cell, pin, name):
    got = libread.num(libread.pin(cell, pin), name)
    return libread.num(lib, f"default_{name}") if got is None else got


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
            + [f"i(vi_{node(p)})" for p in desc.inputs])


# ---------------------------------------------------------------- runs

def node(pin):
    return pin.lower()


def outputs_after(desc, v, w, state):
    """The outputs after the inputs move from v to w, from a known state (None: unknown)."""
    return None if state is None else move(desc, v, w, state)


def walk(desc, events):
    """The moves [(vector before, state before or None, pin)] of one input sequence, one
    input moving at a time, that makes every event (vector, state, pin: that pin's edge
    from that stable state) at least once. From a DC start, path_to the first event's
    state (whatever the outputs held at the start: their state is unknown until the
    sequence sets it); then from the known state the shortest sequence (breadth first,
    never into an arbiter's race) to the start of the nearest event not yet made, that
    event's move, and so on. A move counts for an event wherever it is made."""
    if not events:
        return []
    outs = list(product((0, 1), repeat=len(desc.outputs)))
    todo = list(dict.fromkeys(events))
    seq = path_to(desc, *todo[0][:2])
    held = frozenset(settle(desc, seq[0], s) for s in outs)
    moves = []

    def make(v, s, w):
        pin = desc.inputs[[a != b for a, b in zip(v, w)].index(True)]
        moves.append((v, s, pin))
        if (v, s, pin) in todo:
            todo.remove((v, s, pin))
        return w, move(desc, v, w, s)

    for u, v in zip(seq, seq[1:]):
        pin = desc.inputs[[a != b for a, b in zip(u, v)].index(True)]
        known = next(iter(held)) if len(held) == 1 else None
        moves.append((u, known, pin))
        if known is not None and (u, known, pin) in todo:
            todo.remove((u, known, pin))
        held = frozenset(move(desc, u, v, s) for s in held)
    vec, state = seq[-1], next(iter(held))
    while todo:
        starts = {(v, s) for v, s, _ in todo}
        back, queue, goal = {(vec, state): None}, deque([(vec, state)]), None
        while queue:
            node_ = queue.popleft()
            if node_ in starts:
                goal = node_
                break
            v, s = node_
            for k in range(len(v)):
                w = v[:k] + (1 - v[k],) + v[k + 1:]
                if not desc.decided(w, desc.step(v, w, s)):
                    continue        # an arbiter's race: never driven
                nxt = (w, move(desc, v, w, s))
                if nxt not in back:
                    back[nxt] = node_
                    queue.append(nxt)
        if goal is None:
            v, s, pin = todo[0]
            raise CrossError(f"{desc.name}: no input sequence reaches {v} with outputs {s} "
                             f"from {vec} with {state}")
        path = []
        while goal is not None:
            path.append(goal)
            goal = back[goal]
        for (v, s), (w, _) in zip(path[::-1], path[::-1][1:]):
            vec, state = make(v, s, w)
        pin = next(p for v, s, p in todo if (v, s) == (vec, state))
        i = desc.inputs.index(pin)
        vec, state = make(vec, state, vec[:i] + (1 - vec[i],) + vec[i + 1:])
    return moves


def point_name(point):
    return f"slew {point[0]}, load {point[1]}"


def ramp(slew, edge, th):
    """0-100 % time (s) of a linear ramp whose slew, as the tables' index reads it (s),
    is `slew` at the file's thresholds: slew x derate / (upper - lower)."""
    return slew * th["derate"] / (th[edge]["hi"] - th[edge]["lo"])


def make_walk(desc, key, moves, slews, loads, th):
    """One transient of the moves: slews {pin: s, as the tables read it}, loads {output: F}.
    Each move's input ramp (linear, of the pin's slew) starts at its time; then a wait:
    the ramp, STEP, and SETTLE_PER_F x the load where the move may move an output (its
    state unknown, or an output moves). A move's figures are read in the window
    [time - PRE, next time - PRE]."""
    times, ramps, t = [], [], T_START
    for v, s, pin in moves:
        i = desc.inputs.index(pin)
        r = ramp(slews[pin], "rise" if v[i] == 0 else "fall", th)
        times.append(t)
        ramps.append(r)
        w = v[:i] + (1 - v[i],) + v[i + 1:]
        after = outputs_after(desc, v, w, s)
        moving = after is None or after != s
        t += r + STEP + (SETTLE_PER_F * max(loads.values(), default=0.0) if moving else 0.0)
    return dict(key=key, moves=moves, times=times, ramps=ramps, end=t, loads=loads,
                slews=slews, leak=False)


def move_runs(wk, desc):
    """The moves of a walk as runs: each a dict with the run's key (WALK#k), its vector
    and state before, its pin, the vectors before and after (path), its time (t0), its
    window [a, b] and the walk's output loads."""
    out = []
    for k, (v, s, pin) in enumerate(wk["moves"]):
        i = desc.inputs.index(pin)
        t0 = wk["times"][k]
        b = wk["times"][k + 1] - PRE if k + 1 < len(wk["times"]) else wk["end"]
        out.append(dict(key=f"{wk['key']}#{k}", walk=wk["key"], vec=v, state=s, pin=pin,
                        path=[v, v[:i] + (1 - v[i],) + v[i + 1:]], t0=t0, a=t0 - PRE, b=b,
                        loads=wk["loads"], leak=False))
    return out


def leak_run(desc, vec, state):
    """One transient to a stable state (the path's moves STEP apart, 0.1 ns ramps), then
    held (Gear) to LEAK_END."""
    key = "leak_" + "".join(map(str, tuple(vec) + tuple(state)))
    path = path_to(desc, vec, state)
    times = [T_START + k * STEP for k in range(len(path) - 1)]
    return dict(key=key, vec=tuple(vec), state=tuple(state), path=path, times=times,
                ramps=[LEAK_RAMP] * len(times), end=LEAK_END, leak=True)


LEAK_RAMP = 0.1e-9          # s, the leakage runs' input ramps


def source_pwl(levels, times, ramps, vdd):
    """PWL text of an input: its levels, each move's ramp starting at its time."""
    pts, cur = [(0.0, levels[0])], levels[0]
    for t, r, lv in zip(times, ramps, levels[1:]):
        if lv != cur:
            pts += [(t, cur), (t + r, lv)]
            cur = lv
    return "[ " + " ".join(f"{t:.6g} {x * vdd:.4g}" for t, x in pts) + " ]"


def levels_of(run, desc, k):
    """Input k's level at the start and after each move of a run."""
    if run["leak"]:
        return [v[k] for v in run["path"]]
    first = run["moves"][0][0]
    return [first[k]] + [(1 - v[k]) if p == desc.inputs[k] else v[k] for v, _, p in run["moves"]]


def deck(netlist, desc, corner, runs):
    """One ngspice session: every walk (trap, truncation error held to TRTOL and RELTOL),
    then every leakage run (Gear, ngspice's default tolerances). Each input pin is an
    ideal source (its current is the pin's), the outputs plain capacitors."""
    section, vdd, temp = sb.CORNERS[corner]
    d = (f"* crosscheck bench, corner {corner}\n{kit.spice_section(section)}.temp {temp}\n"
         f".include {Path(netlist).resolve()}\nVdut vdut 0 {vdd}\n")
    sig = {}
    for p in desc.inputs:
        d += f"Vi_{node(p)} {node(p)} 0 pwl(0 0 1 0)\n"
        sig[p] = node(p)
    for o in desc.outputs:
        sig[o] = node(o)
        d += f"Cl_{node(o)} {node(o)} 0 1e-18\n"
    d += sb.instance_line(netlist, desc.name, "DUT", sig, supply="vdut") + "\n"
    vecs = " ".join(columns(desc))
    d += ".control\nset wr_singlescale\nset wr_vecnames\n"
    for r in sorted(runs, key=lambda r: r["leak"]):
        for k, p in enumerate(desc.inputs):
            d += (f"alter @vi_{node(p)}[pwl] = "
                  f"{source_pwl(levels_of(r, desc, k), r['times'], r['ramps'], vdd)}\n")
        for o in desc.outputs:
            d += f"alter cl_{node(o)} = {max(r.get('loads', {}).get(o, 0.0), 1e-18):.6g}\n"
        if r["leak"]:
            d += (f"option method=gear trtol=7 reltol=1e-3 gmin={LEAK_GMIN:g}\n"
                  f"tran 1p {LEAK_END:g} 0 {LEAK_END / 10:g}\n")
        else:
            d += (f"option method=trap trtol={TRTOL:g} reltol={RELTOL:g}\n"
                  f"tran 1p {r['end']:.12g} 0 {MAX_STEP:.3g}\n")
        d += f"wrdata {r['key']}.txt {vecs}\ndestroy all\n"
    return d + ".endc\n.end\n"


def simulate(netlist, desc, corner, runs, folder):
    """Run the session; {key: waves} with the run's columns by name."""
    folder = Path(folder)
    for r in runs:
        (folder / f"{r['key']}.txt").unlink(missing_ok=True)
    sb.run_deck(folder, deck(netlist, desc, corner, runs), name="crosscheck")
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


# ---------------------------------------------------------------- figures of one move

def event(w, r, desc, vdd, th):
    """Figures of a move (SI), in its window [a, b]: the pin's slew, its charge and the
    cell's energy over the window, and per output its delay, transition, level at the
    move (pre) and at the window's end, and its swing in the window."""
    a, b = r["a"], r["b"]
    m = w["time"] <= b * (1 + 1e-9)
    t = w["time"][m]
    pin = node(r["pin"])
    i = desc.inputs.index(r["pin"])
    in_edge = "rise" if r["vec"][i] == 0 else "fall"
    t_in = crossing(t, w[f"v({pin})"][m], th[in_edge]["inp"] * vdd, in_edge == "rise", a)
    f = dict(in_edge=in_edge, slew=slew(t, w[f"v({pin})"][m], vdd, in_edge, th, a), t_in=t_in,
             charge=integral(t, w[f"i(vi_{pin})"][m], a, b),
             energy=-vdd * integral(t, w["i(vdut)"][m], a, b), window=b - a, out={})
    inside = t >= a
    for k, o in enumerate(desc.outputs):
        y = w[f"v({node(o)})"][m]
        pre = float(np.interp(r["t0"], t, y))
        e = "rise" if (r["state"][k] if r["state"] is not None else round(pre / vdd)) == 0 else "fall"
        t_out = crossing(t, y, th[e]["out"] * vdd, e == "rise", a)
        f["out"][o] = dict(edge=e, end=float(y[-1]), pre=pre,
                           delay=None if t_out is None or t_in is None else t_out - t_in,
                           transition=slew(t, y, vdd, e, th, a),
                           swing=float(np.max(y[inside]) - np.min(y[inside])))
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

def timing_items(cell, desc, out, points=POINTS):
    """Per output edge of each combinational or rising_edge timing group, one item per
    point of POINTS: its events (every start state where the group's input edge makes
    that output edge), read at the point's walk."""
    items = []
    for tg in libread.timings(cell, out):
        ttype = libread.attr(tg, "timing_type") or "combinational"
        if ttype not in ("combinational", "rising_edge"):
            continue
        rel, sense = libread.attr(tg, "related_pin"), libread.attr(tg, "timing_sense")
        if rel not in desc.inputs:
            raise CrossError(f"timing of {out} related to {rel}: not an input of {desc.name}")
        for e in EDGES:
            kinds = [k for k in (f"cell_{e}", f"{e}_transition") if libread.has(tg, k)]
            if kinds:
                events = [(v, s, rel) for ie in input_edges(ttype, sense, e)
                          for v, s in edge_states(desc, rel, ie, out, e)]
                items += [dict(kind="arc", tg=tg, rel=rel, out=out, edge=e, sense=sense,
                               ttype=ttype, tables=kinds, point=pt, events=events)
                          for pt in points]
    return items


def arc_of(cell, out, rel):
    """(timing_type, timing_sense) of out's timing group related to rel."""
    for t in libread.timings(cell, out):
        ttype = libread.attr(t, "timing_type") or "combinational"
        if libread.attr(t, "related_pin") == rel and ttype in ("combinational", "rising_edge"):
            return ttype, libread.attr(t, "timing_sense")
    return "combinational", "non_unate"


def out_power_items(cell, desc, out, points=POINTS):
    """Per edge table of each internal_power group of out with a related_pin, one item
    per point of POINTS: its events ((input edge, event) of every start state)."""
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
                events = [(ie, (v, s, rel)) for ie in input_edges(ttype, sense, e)
                          for v, s in edge_states(desc, rel, ie, out, e)]
                items += [dict(kind="out_power", ip=ip, rel=rel, out=out, edge=e, point=pt,
                               events=events) for pt in points]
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


def plan(lib, desc, u, parts=PARTS, points=POINTS):
    """The file's entries of the given parts to check (items) and the transients they
    need (runs), each once: for the outputs' tables one walk per point of POINTS (the
    same moves at each; the point's slews, loads and waits); for each input pin's edge
    one run per slew point (its capacitance at CAP_POINT): path_to its state from a DC
    start, then its edge, the state views/liberty.py defines for these entries (its
    energy moves by up to 4 x with the history of floating stack nodes); the leakage runs.
    points: the points of POINTS read (fewer for a test of a planted fault); the inputs'
    own energies at the transitions they name."""
    cell = libread.cell(lib, desc.name)
    th = thresholds(lib)
    items = []
    for out in pins_of(cell, "output"):
        if out not in desc.outputs:
            raise CrossError(f"output pin {out} of the file is not an output of {desc.name}")
        if "timing" in parts:
            items += timing_items(cell, desc, out, points)
        if "power" in parts:
            items += out_power_items(cell, desc, out, points)
    outputs = [o for o in desc.outputs if o in pins_of(cell, "output")]

    def slews_at(which):
        return {p: axis_point(*slew_or_free(lib, cell, p), which) * u["time"] for p in desc.inputs}

    def loads_at(which):
        loads = {o: 0.0 for o in desc.outputs}
        for o in outputs:
            index, limit = load_axis(lib, cell, o)
            loads[o] = 0.0 if index is None else axis_point(index, limit, which) * u["cap"]
        return loads

    runs, keys = {}, {}
    events = []
    for it in items:
        events += [x for _, x in it["events"]] if it["kind"] == "out_power" else it["events"]
    if events:
        moves = walk(desc, events)
        for pt in points:
            wk = make_walk(desc, "walk_" + "_".join(pt), moves, slews_at(pt[0]), loads_at(pt[1]), th)
            runs[wk["key"]] = wk
            for r in move_runs(wk, desc):
                if r["state"] is not None:
                    keys.setdefault((pt, (r["vec"], r["state"], r["pin"])), r["key"])
    for it in items:
        pt = it["point"]
        if it["kind"] == "arc":
            it["keys"] = [keys[(pt, x)] for x in it["events"]]
        else:
            it["keys"] = [(ie, keys[(pt, x)]) for ie, x in it["events"]]
    pin_keys = {}
    if "capacitance" in parts or "power" in parts:     # the pin's charge and own energy
        for p, e in product(desc.inputs, EDGES):
            if not feeds(cell, p, e, parts):
                continue
            vs = pin_state(desc, p, e)
            for which in AXIS:
                cap = "capacitance" in parts and which == CAP_POINT
                if not (cap or "power" in parts and which in {p[0] for p in points}):
                    continue
                key = None
                if vs:
                    wk = make_walk(desc, f"pin_{node(p)}_{e}_{which}", walk(desc, [(*vs, p)]),
                                   slews_at(which), {o: 0.0 for o in desc.outputs}, th)
                    runs[wk["key"]] = wk
                    key = move_runs(wk, desc)[-1]["key"]
                pin_keys[(p, e, which)] = key
                items.append(dict(kind="pin", pin=p, edge=e, key=key, slew_point=which,
                                  cap=cap, parts=parts))
    for it in items:
        if it["kind"] == "out_power":       # the related pin's own energy at the same slew
            it["own"] = {ie: pin_keys.get((it["rel"], ie, it["point"][0])) for ie in EDGES}
    if "power" in parts:             # the start states' leakage, taken out of the energies
        for r in [m for wk in list(runs.values()) for m in move_runs(wk, desc)]:
            if r["state"] is not None:
                lr = leak_run(desc, r["vec"], r["state"])
                runs.setdefault(lr["key"], lr)
    if "leakage" in parts:
        whens = []
        for g in libread.groups(cell, "leakage_power"):
            when, value = libread.attr(g, "when"), libread.num(g, "value")
            if when is None:        # the cell's leakage in no named state: no state to set
                whens.append((None, value, None))
                continue
            v, s = parse_when(desc, str(when))
            lr = leak_run(desc, v, s)
            whens.append((when, value, runs.setdefault(lr["key"], lr)["key"]))
        items.append(dict(kind="leak", whens=whens,
                          cell_value=libread.num(cell, "cell_leakage_power")))
    return list(runs.values()), items


FREE_SLEW = 0.1     # ns: the slew of a pin that reads no table (its capacitance alone)


def slew_or_free(lib, cell, pin):
    index, limit = slew_axis(lib, cell, pin)
    return ([FREE_SLEW], None) if index is None else (index, limit)


class _Lazy(dict):
    """A dict that computes a missing key's value once (fn(key))."""

    def __init__(self, fn):
        super().__init__()
        self.fn = fn

    def __missing__(self, key):
        self[key] = self.fn(key)
        return self[key]


class Figures:
    """Every move's and leakage run's figures, in SI, and the file's units and thresholds."""

    def __init__(self, runs, waves, lib, desc, corner):
        self.vdd = sb.CORNERS[corner][1]
        self.corner, self.desc = corner, desc
        self.th, self.u = thresholds(lib), units(lib)
        self.runs = {}
        for r in runs:
            for m in ([r] if r["leak"] else move_runs(r, desc)):
                self.runs[m["key"]] = m
        self.ev = _Lazy(lambda k: event(waves[self.runs[k]["walk"]], self.runs[k], desc,
                                        self.vdd, self.th))
        self.leak = {k: leak_current(waves[k], desc) for k, r in self.runs.items() if r["leak"]}

    def energy(self, key):
        """The cell's supply energy of a move's window less its start state's leakage (J)."""
        r, f = self.runs[key], self.ev[key]
        i_leak = self.leak["leak_" + "".join(map(str, r["vec"] + r["state"]))][0]
        return f["energy"] - i_leak * self.vdd * f["window"]

    def slew(self, key):
        """The move's pin slew as the tables' index reads it (file time unit)."""
        return self.transition(self.ev[key]["slew"])

    def transition(self, seconds):
        """A measured transition in the tables' terms: slew_derate_from_library applied
        (table = measured between the slew thresholds / derate), in the file's unit."""
        return seconds / self.th["derate"] / self.u["time"]

    def not_set(self, key):
        """'' when the outputs sat at the move's start state just before its edge."""
        r = self.runs[key]
        pre = [self.ev[key]["out"][o]["pre"] for o in self.desc.outputs]
        return unset(self.desc, pre, r["state"], self.vdd)

    def fault(self, key):
        """Why a move's figures cannot be read ('' when they can): its pin made no whole
        edge (no slew or delay threshold crossed: no slew to read a table at), or the
        walk left an output off the start state."""
        f = self.ev[key]
        if f["slew"] is None or f["t_in"] is None:
            return f"{self.runs[key]['pin']} made no whole {f['in_edge']} edge in run {key}"
        pre = self.not_set(key)
        return f"the sequence did not set the start state: {pre}" if pre else ""


def pin_rows(it, fg, cell):
    """A pin edge's capacitance (at CAP_POINT) and own energy (at its slew point)."""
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
    if ref is not None and it["cap"]:
        cap = abs(fg.ev[k]["charge"]) / fg.vdd / fg.u["cap"]
        rows.append(gate(f"{name}: {e}_capacitance (pF)", cap, ref, "capacitance"))
    ip = libread.internal_power(cell, p)
    if ip is not None and libread.has(ip, f"{e}_power") and "power" in it["parts"]:
        sl = fg.slew(k)
        index = libread.lut(ip, f"{e}_power")[0]
        what = f"{name}: internal {e}_power at slew {sl:.4g} ns (slew {it['slew_point']}) (pJ)"
        ref = libread.interp(index, None, libread.lut(ip, f"{e}_power")[2], sl)
        rows.append(gate(what, fg.energy(k) / fg.u["energy"], ref, "energy"))
    return rows


def arc_rows(it, fg):
    """Delay and transition of one output edge at one point: the worst start state."""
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
    load = fg.runs[it["keys"][0]]["loads"][o] / fg.u["cap"]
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
        what = (f"{name}: {kind} at slew {sl:.4g} ns, load {load:g} pF "
                f"({point_name(it['point'])}) (ns, worst of {len(fs)} states)")
        ref = libread.interp(*libread.lut(it["tg"], kind), sl, load)
        got = vals[n] / fg.u["time"] if m == "delay" else fg.transition(vals[n])
        rows.append(gate(what, got, ref, m))
    return rows


def power_rows(it, fg):
    """An output's internal energy for one edge of its related pin at one point: the worst
    start state, less the related pin's own energy of that edge in the same walk."""
    rel, o, e = it["rel"], it["out"], it["edge"]
    name = f"{fg.corner}: {o} {e}_power related to {rel}"
    if not it["keys"]:
        return [fail_row(name, f"no stable state where {rel} makes {o} {e}")]
    unreached = [fg.fault(k) for _, k in it["keys"] if fg.fault(k)]
    if unreached:
        return [fail_row(name, unreached[0])]
    vals = []
    for ie, k in it["keys"]:
        own = it["own"].get(ie)
        if own is None:
            return [fail_row(name, f"no input energy of {rel} {ie} to take out")]
        if fg.fault(own):
            return [fail_row(name, f"no input energy of {rel} {ie} to take out: {fg.fault(own)}")]
        r = fg.runs[k]
        # each output carries the walk's load; an arbiter's hand-over moves two, and
        # the file shares the event among the outputs it moves (its header says so)
        after = move(fg.desc, r["path"][-2], r["path"][-1], r["state"])
        load = sum(r["loads"][x] for x, a, b in zip(fg.desc.outputs, r["state"], after) if b > a)
        moved = sum(a != b for a, b in zip(r["state"], after))
        vals.append(((fg.energy(k) - load * fg.vdd ** 2 - fg.energy(own)) / moved, fg.slew(k), k))
    energy, sl, k = max(vals)
    load = fg.runs[k]["loads"][o] / fg.u["cap"]
    what = (f"{name} at slew {sl:.4g} ns, load {load:g} pF ({point_name(it['point'])}) "
            f"(pJ, worst of {len(vals)} states)")
    ref = libread.interp(*libread.lut(it["ip"], f"{e}_power"), sl, load)
    return [gate(what, energy / fg.u["energy"], ref, "energy")]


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
    out = []
    for it in items:
        if it["kind"] == "pin":
            out += pin_rows(it, fg, cell)
        elif it["kind"] == "arc":
            out += arc_rows(it, fg)
        elif it["kind"] == "out_power":
            out += power_rows(it, fg)
        else:
            out += leak_rows(it, fg)
    return out


def check(lib_path, netlist, desc, folder=None, parts=PARTS, points=POINTS):
    """Return (ok, rows) for desc's cell in the Liberty file at lib_path; parts: which
    entries, points: at which points of POINTS (all by default; fewer for a test of a
    planted fault, fewer runs; the flip-flop benches' at the same points)."""
    lib = libread.load(lib_path)
    corner = libread.corner(lib)
    if not Path(netlist).is_file():
        raise sb.BenchError(f"{netlist}: no such netlist")
    folder = Path(folder or cell_build(desc.name) / f"crosscheck_{Path(lib_path).stem}")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ROWS).unlink(missing_ok=True)
    gone = missing(libread.cell(lib, desc.name), desc, parts)
    rows = [fail_row(f"{corner}: {g}", "missing from the cell group") for g in gone]
    rows += [fail_row(f"{corner}: {p}", "the clock's transition limit")
             for p in clock_limit(lib, desc, parts)]
    runs, items = plan(lib, desc, units(lib), parts, points)
    waves = simulate(netlist, desc, corner, runs, folder) if runs else {}
    rows += rows_of(items, runs, waves, lib, desc, corner)
    if desc.clock is not None and "constraints" in parts:
        try:
            rows += ff_check.check(lib_path, netlist, desc, folder / "ff_check", points)[1]
        except ff_check.CheckError as e:     # e.g. a table it reads is missing: named
            rows.append(fail_row(f"{corner}: setup and hold (signoff.ff_check)", str(e)))
    if desc.clock is not None and "pulse_width" in parts:
        try:
            rows += mpw_check.check(lib_path, netlist, desc, folder / "mpw_check",
                                    tuple(dict.fromkeys(p[0] for p in points)))[1]
        except mpw_check.CheckError as e:    # e.g. the group is missing: named
            rows.append(fail_row(f"{corner}: min_pulse_width (signoff.mpw_check)", str(e)))
    if not rows:        # nothing checked is no pass
        rows = [fail_row(f"{corner}: {desc.name}", f"no entry of the parts {', '.join(parts)} "
                                                   f"to check")]
    plain = [dict(check=str(r["check"]), measured=float(r["measured"]),
                  reference=float(r["reference"]), limit=str(r["limit"]), ok=bool(r["ok"]))
             for r in rows]
    write_atomic(folder / ROWS, json.dumps(dict(corner=corner, parts=list(parts),
                                                points=[list(p) for p in points], rows=plain),
                                           indent=0) + "\n")
    return all(r["ok"] for r in rows), rows


ROWS = "rows.json"     # a check's rows, left in its folder for the tests (read_rows)


def read_rows(folder):
    """(corner, parts, points, rows) of the check a folder holds (ROWS); a missing or
    garbled file is a CrossError naming it."""
    path = Path(folder) / ROWS
    if not path.exists():
        raise CrossError(f"{path}: no rows (the check did not finish)")
    try:
        got = json.loads(path.read_text())
        return (got["corner"], tuple(got["parts"]), tuple(tuple(p) for p in got["points"]),
                got["rows"])
    except (ValueError, KeyError, TypeError) as e:
        raise CrossError(f"{path}: not a check's rows ({e})") from None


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
    ap.add_argument("--parts", default=",".join(PARTS),
                    help=f"the parts checked, comma-separated (default all: {','.join(PARTS)})")
    a = ap.parse_args(argv)
    parts = tuple(a.parts.split(","))
    if not set(parts) <= set(PARTS):
        print(f"crosscheck: --parts {a.parts}: not among {', '.join(PARTS)}", file=sys.stderr)
        return 2
    kit.kit_root()
    try:
        lib = libread.load(a.lib)
        libread.cell(lib, a.cell)
        libread.corner(lib)
        if not Path(a.netlist).exists():
            print(f"crosscheck: {a.netlist}: no such netlist", file=sys.stderr)
            return 2
        desc = description.load(a.desc or description.path_of(a.cell), a.cell)
        ok, rs = check(a.lib, a.netlist, desc, a.folder, parts)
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
