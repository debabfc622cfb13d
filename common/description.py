"""A cell's plain-text description, cells/<cell>/<cell>.toml: what the flow knows of a cell.

    kind = "state-holding"          # combinational | state-holding | flip-flop | arbiter
    rows = 1                        # height in 2.72 um rows
    kit_peer = "sky130_fd_sc_hd__maj3_1"   # the nearest kit cell (or "2 x CELL", a pair of
                                           # it), for the area report
    [pins]                          # NAME = "DIRECTION ROLE [SUPPLY]"
    A = "input data"
    Y = "output data"
    VPWR = "inout supply power"
    [statetable]                    # next outputs from inputs and outputs, as Liberty writes it
    inputs = "A B"
    state  = "Y"
    table  = '''
    L L : - : L
    H H : - : H
    L H : - : N
    H L : - : N
    '''

A combinational cell gives `[function]` with `Y = "!(A & B)"` (Liberty's operators
! ' & * | + ^, parentheses, 0 and 1) instead of a statetable. A flip-flop gives
`[ff]`, as Liberty's ff group writes it:

    [ff]
    clocked_on = "CLK"              # an input pin of role clock
    next_state = "D"                # a function of the other inputs
    max_clock_transition = 0.5      # optional: ns, 20-80 %, the largest clock transition

its one output takes next_state (evaluated on the inputs before the edge) at
each rising edge of clocked_on and holds at any other time. max_clock_transition
is the largest clock transition the flip-flop is characterized and used at (a cell
that is transparent around a slower edge): the Liberty writes it as the clock pin's
max_transition and runs the constraint and pulse-width tables' CLK index up to it
(views/liberty.py); a number above 2 x MIN_CLOCK_TRANSITION, at most MAX_TRANSITION.
Without it the clock keeps the library's MAX_TRANSITION.

From it the flow derives the stimulus of the extracted simulation, its expected
values, the Liberty arcs and the statetable. Any fault is a DescriptionError
"FILE:LINE: message"; a description is checked whole when it is read, so a
stage never starts on a half-understood cell.
"""
import itertools
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from common.errors import FileLineError
from common.paths import CELLS, cell_src

KINDS = ("combinational", "state-holding", "flip-flop", "arbiter")
DIRECTIONS = ("input", "output", "inout")
ROLES = ("data", "clock", "request", "grant", "supply")
SUPPLIES = ("power", "ground", "nwell", "pwell")
LEVEL = {"L": 0, "H": 1}
# The supplies in the kit's port order (sky130_fd_sc_hd's SPICE: VGND VNB VPB VPWR)
SUPPLY_ORDER = ("ground", "pwell", "nwell", "power")
KIT_SUPPLIES = {"ground": "VGND", "pwell": "VNB", "nwell": "VPB", "power": "VPWR"}
# ns, 20-80 %: the library's max_transition on every pin (views/liberty.py MAX_TRANSITION,
# the delay tables' largest slew; a test keeps the two equal) and the smallest table slew
# (the first point of every CLK index): a max_clock_transition lies above twice the
# smallest, so that the index (smallest, half of it, it) ascends, and at most the largest
MAX_TRANSITION, MIN_CLOCK_TRANSITION = 1.5, 0.01


class DescriptionError(FileLineError):
    """A fault in the file at one line."""


@dataclass
class Pin:
    name: str
    direction: str
    role: str
    supply: str = ""


@dataclass
class Arc:
    """Input `pin` moves output `out`. edges: {out_edge: [(vector, state) start states]},
    the vector holding the pin at its level before the edge. timing_type as Liberty
    writes it: combinational, or rising_edge for a flip-flop's clock."""
    pin: str
    out: str
    edges: dict = field(default_factory=dict)
    sense: str = ""
    timing_type: str = "combinational"


@dataclass
class Description:
    path: Path
    name: str
    kind: str
    rows: int
    pins: dict                       # name -> Pin, in file order
    inputs: list                     # signal inputs, in order
    outputs: list                    # signal outputs, in order
    function: dict = None            # combinational: output -> parsed expression
    table: list = None               # state-holding: [(line, ins, states, nexts, text)]
    table_inputs: list = None
    expressions: dict = None         # output -> Liberty function text
    clock: str = None                # flip-flop: the clocked_on pin
    next_state: tuple = None         # flip-flop: parsed next_state
    ff: dict = None                  # flip-flop: the [ff] texts, for Liberty's ff group
    max_clock_transition: float = None   # flip-flop: ns, its clock's largest transition
    kit_peer: str = ""               # the nearest kit cell, or "N x CELL" (views/area_report.py)

    # ------------------------------------------------------------ logic
    def next(self, vec, state):
        """Next outputs (a tuple of 0/1) from input vector and present outputs.
        vec and state are tuples in the order of self.inputs and self.outputs;
        a state entry may be None (unknown) where the logic does not read it.
        A flip-flop holds at any fixed vector: it moves on an edge only (step)."""
        env = dict(zip(self.inputs, vec))
        if self.clock is not None:
            return tuple(state)
        if self.function is not None:
            return tuple(_eval(self.function[o], env) for o in self.outputs)
        row = self._row(vec, state)
        if row is None:
            return tuple(None for _ in self.outputs)
        out = []
        for o, s, n in zip(self.outputs, state, row[3]):
            # X: the next state is not decided by the table (an arbiter's race)
            out.append(s if n == "N" else None if n == "X" else LEVEL[n])
        return tuple(out)

    def decided(self, vec, state):
        """True where the description decides every next output from vec and state:
        False only at an arbiter's race (an X row), which no stimulus drives."""
        return None not in self.next(vec, state)

    def _row(self, vec, state):
        env = dict(zip(self.inputs, vec))
        senv = dict(zip(self.outputs, state))
        for row in self.table:
            if all(c == "-" or env[p] == LEVEL[c] for p, c in zip(self.table_inputs, row[1])) and \
               all(c == "-" or (senv[o] is not None and senv[o] == LEVEL[c])
                   for o, c in zip(self.outputs, row[2])):
                return row
        return None

    def step(self, prev, vec, state):
        """Outputs after the inputs move from vector prev (None: none before) to vec.
        A level-sensitive cell reads vec only; a flip-flop takes next_state of prev
        on a rising edge of its clock and holds otherwise."""
        if self.clock is None:
            return self.next(vec, state)
        k = self.inputs.index(self.clock)
        if prev is not None and prev[k] == 0 and vec[k] == 1:
            return (_eval(self.next_state, dict(zip(self.inputs, prev))),)
        return tuple(state)

    def dc_selects(self, vec):
        """True where a .nodeset on the outputs alone selects a held state at DC with
        the inputs at vec: everywhere for a level-sensitive cell (the output is on
        its own feedback loop); for a flip-flop with the clock low only (the output
        latch holds; with the clock high the state sits in the master, out of reach).
        Never for an arbiter: its state is in the latch behind the filter, not on a
        grant (a .nodeset on the grants left both at ss in the other state)."""
        if self.kind == "arbiter":
            return False
        return self.clock is None or vec[self.inputs.index(self.clock)] == 0

    def clock_high(self, vec):
        """vec with a flip-flop's clock at 1."""
        k = self.inputs.index(self.clock)
        return vec[:k] + (1,) + vec[k + 1:]

    def capturing(self, state):
        """A flip-flop's vectors where a .nodeset selects `state` at DC and a rising clock
        edge keeps it: the start from which a bench reaches `state` with the clock high."""
        return [v for v in self.vectors() if self.dc_selects(v)
                and self.step(v, self.clock_high(v), state) == state]

    def vectors(self):
        """Every input vector, in counting order (first input most significant)."""
        return list(itertools.product((0, 1), repeat=len(self.inputs)))

    def states(self):
        """Every stable (vector, outputs) pair: the states the cell can rest in."""
        out = []
        for v in self.vectors():
            for s in itertools.product((0, 1), repeat=len(self.outputs)):
                if self.next(v, s) == s:
                    out.append((v, s))
        return out

    def holding(self, vec):
        """True where the outputs at vec depend on the present outputs (the cell holds)."""
        return len({self.next(vec, s) for s in itertools.product((0, 1), repeat=len(self.outputs))}) > 1

    def arcs(self):
        """Every (input, output) pair where an edge of the input alone moves the output,
        with the output edges it causes, their start states, and the timing sense."""
        arcs = []
        states = self.states()
        for i, p in enumerate(self.inputs):
            for k, o in enumerate(self.outputs):
                arc = Arc(p, o, timing_type="rising_edge" if p == self.clock else "combinational")
                senses = set()
                for v, s in states:
                    w = v[:i] + (1 - v[i],) + v[i + 1:]
                    n = self.step(v, w, s)
                    if n[k] == s[k]:
                        continue
                    out_edge = "rise" if n[k] else "fall"
                    arc.edges.setdefault(out_edge, []).append((v, s))
                    senses.add("positive_unate" if n[k] == w[i] else "negative_unate")
                if arc.edges:
                    arc.sense = senses.pop() if len(senses) == 1 else "non_unate"
                    arc.edges = {e: arc.edges[e] for e in ("rise", "fall") if e in arc.edges}
                    arcs.append(arc)
        return arcs

    def timing_tables(self):
        """{(related pin, pin, timing_type): [table kinds]}: the timing groups a Liberty
        cell group of this cell holds (what views/liberty.py writes). Per arc, cell_EDGE
        and EDGE_transition for each output edge it makes; on a flip-flop's data pin,
        setup_rising and hold_rising with rise_constraint and fall_constraint."""
        out = {(a.pin, a.out, a.timing_type): [k for e in a.edges
                                                for k in (f"cell_{e}", f"{e}_transition")]
               for a in self.arcs()}
        if self.clock is not None:
            for typ in ("setup_rising", "hold_rising"):
                out[(self.clock, self.data_pin, typ)] = ["rise_constraint", "fall_constraint"]
        return out

    def forcing(self, state):
        """Input vectors that set the outputs to `state` whatever they were."""
        return [v for v in self.vectors() if not self.holding(v) and self.next(v, state) == state]

    def when(self, vec, state):
        """A Liberty `when` string for one state, e.g. !A&B&Y."""
        return "&".join(("" if b else "!") + n for n, b in
                        zip(self.inputs + self.outputs, tuple(vec) + tuple(state)))

    def statetable_text(self):
        """Liberty's statetable table string: rows joined by ', '."""
        return ", ".join(r[4] for r in self.table)

    @property
    def supplies(self):
        return {p.supply: p.name for p in self.pins.values() if p.role == "supply"}

    @property
    def data_pin(self):
        """A flip-flop's data input: its first signal input that is not the clock."""
        return next(p for p in self.inputs if p != self.clock)


def port_order(inputs, outputs, supplies=KIT_SUPPLIES):
    """A cell's one port order, the kit's convention: the inputs (in pin order), the
    supplies VGND VNB VPB VPWR, the outputs (as sky130_fd_sc_hd's SPICE lists dfxtp_1:
    CLK D VGND VNB VPB VPWR Q). A user's netlist instantiates the cell by position in
    this order, so the schematic, the extraction and the LEF all follow it.
    supplies maps each supply kind to its pin name."""
    return list(inputs) + [supplies[k] for k in SUPPLY_ORDER] + list(outputs)


def ports(desc):
    """The port order of a described cell (port_order of its pins)."""
    return port_order(desc.inputs, desc.outputs, desc.supplies)


# ---------------------------------------------------------------- reading

def path_of(cell):
    return cell_src(cell) / f"{cell}.toml"


def library(cells=CELLS):
    """The library's cells: every folder of cells/ that holds a description."""
    return sorted(p.name for p in Path(cells).iterdir() if (p / f"{p.name}.toml").exists())


def _line(text, pattern, default=1):
    """Line number of the first line matching pattern (for messages)."""
    for i, l in enumerate(text.splitlines(), 1):
        if re.search(pattern, l):
            return i
    return default


def load(path, name=None):
    """Read and check a description; name defaults to the file's stem."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as e:
        raise DescriptionError(path, 0, f"cannot read: {e.strerror}")
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as e:
        m = re.search(r"line (\d+)", str(e))
        raise DescriptionError(path, m.group(1) if m else 1, f"not TOML: {e}")
    name = name or path.stem

    def err(key, msg):
        k = re.escape(key)
        raise DescriptionError(path, _line(text, rf"^\s*(\[{k}\]|{k}\s*=)"), msg)

    known = {"kind", "rows", "kit_peer", "pins", "function", "statetable", "ff"}
    for k in data:
        if k not in known:
            err(k, f"unknown key '{k}' (known: {', '.join(sorted(known))})")
    kind = data.get("kind")
    if kind not in KINDS:
        err("kind", f"kind must be one of {', '.join(KINDS)}, not {kind!r}")
    rows = data.get("rows")
    if not isinstance(rows, int) or isinstance(rows, bool) or rows not in (1, 2):
        err("rows", f"rows must be 1 or 2 (cell rows of 2.72 um), not {rows!r}")
    if not isinstance(data.get("pins"), dict) or not data["pins"]:
        raise DescriptionError(path, _line(text, r"^\s*\[pins\]"), "no [pins] table")
    pins = {}
    for pname, spec in data["pins"].items():
        words = spec.split() if isinstance(spec, str) else []
        if len(words) not in (2, 3) or words[0] not in DIRECTIONS or words[1] not in ROLES:
            err(pname, f"pin {pname}: expected \"DIRECTION ROLE\" with DIRECTION in "
                       f"{'/'.join(DIRECTIONS)} and ROLE in {'/'.join(ROLES)}, not {spec!r}")
        if (words[1] == "supply") != (len(words) == 3) or (len(words) == 3 and words[2] not in SUPPLIES):
            err(pname, f"pin {pname}: a supply pin names one of {'/'.join(SUPPLIES)} "
                       f"(e.g. \"inout supply power\"), other pins do not")
        pins[pname] = Pin(pname, words[0], words[1], words[2] if len(words) == 3 else "")
    supplies = [p.supply for p in pins.values() if p.role == "supply"]
    for s in SUPPLIES:
        if supplies.count(s) != 1:
            raise DescriptionError(path, _line(text, r"^\s*\[pins\]"),
                                   f"needs exactly one supply pin of kind {s}, has {supplies.count(s)}")
    inputs = [p.name for p in pins.values() if p.role != "supply" and p.direction == "input"]
    outputs = [p.name for p in pins.values() if p.role != "supply" and p.direction == "output"]
    if not inputs or not outputs:
        raise DescriptionError(path, _line(text, r"^\s*\[pins\]"), "needs an input and an output pin")
    peer = data.get("kit_peer", "")
    if not isinstance(peer, str) or (peer and not re.fullmatch(r"([2-9] x )?sky130_fd_sc_hd__\w+", peer)):
        err("kit_peer", f"kit_peer must name a sky130_fd_sc_hd cell (or \"N x CELL\", N 2 to 9, "
                        f"for a pair or more of it), not {peer!r}")
    d = Description(path, name, kind, rows, pins, inputs, outputs, kit_peer=peer)

    has_f, has_t = "function" in data, "statetable" in data
    if kind == "flip-flop" or "ff" in data:
        _read_ff(d, data, text, err)
        return d
    if kind == "combinational" and not has_f or kind != "combinational" and not has_t or has_f and has_t:
        err("kind", f"kind {kind} takes " + ("a [function] table" if kind == "combinational"
                                              else "a [statetable]") + " (and not the other)")
    if has_f:
        d.function, d.expressions = {}, {}
        for o in outputs:
            if o not in data["function"]:
                raise DescriptionError(path, _line(text, r"^\s*\[function\]"), f"no function for output {o}")
        for o, expr in data["function"].items():
            if o not in outputs:
                err(o, f"function for {o}, which is not an output pin")
            try:
                d.function[o] = _parse(expr, inputs)
            except ValueError as e:
                err(o, f"function of {o}: {e}")
            d.expressions[o] = expr
    else:
        _read_statetable(d, data["statetable"], text, err)
    return d


def _read_ff(d, data, text, err):
    """The [ff] table of a flip-flop: clocked_on, next_state; its one output is the state."""
    path = d.path
    if d.kind != "flip-flop":
        err("ff", f"an [ff] table belongs to kind flip-flop, not {d.kind}")
    for other in ("function", "statetable"):
        if other in data:
            err(other, f"kind flip-flop takes an [ff] table, not a [{other}]")
    if not isinstance(data.get("ff"), dict):
        err("kind", "kind flip-flop takes an [ff] table (clocked_on, next_state)")
    ff = data["ff"]
    known = ("clocked_on", "next_state", "max_clock_transition")
    for k in ff:
        if k not in known:
            err(k, f"unknown key '{k}' in [ff] (known: {', '.join(known)})")
    for k in ("clocked_on", "next_state"):
        if not isinstance(ff.get(k), str):
            raise DescriptionError(path, _line(text, r"^\s*\[ff\]"), f"[ff] needs '{k}' (a string)")
    if len(d.outputs) != 1:
        raise DescriptionError(path, _line(text, r"^\s*\[pins\]"),
                               f"a flip-flop has one output for now, not {d.outputs}")
    clk = ff["clocked_on"].strip()
    pin = d.pins.get(clk)
    if clk not in d.inputs:
        err("clocked_on", f"clocked_on {clk!r} is not an input pin {d.inputs}")
    if pin.role != "clock":
        err("clocked_on", f"clocked_on {clk} is an input of role {pin.role}, not clock")
    for p in d.inputs:
        if p != clk and d.pins[p].role == "clock":
            err(p, f"pin {p} has role clock, but the flip-flop is clocked_on {clk}")
    try:
        d.next_state = _parse(ff["next_state"], d.inputs)
    except ValueError as e:
        err("next_state", f"next_state: {e}")
    if ("pin", clk) in _leaves(d.next_state):
        err("next_state", f"next_state names the clock {clk}: it is read at the clock's edge")
    d.clock, d.ff = clk, {"clocked_on": clk, "next_state": ff["next_state"]}
    if "max_clock_transition" in ff:
        d.max_clock_transition = _clock_transition(ff["max_clock_transition"], err)


def _clock_transition(v, err):
    """[ff]'s max_clock_transition (ns): a number above 2 x MIN_CLOCK_TRANSITION and at
    most MAX_TRANSITION."""
    if not isinstance(v, (int, float)) or isinstance(v, bool) or v != v:
        err("max_clock_transition", f"max_clock_transition must be a number (ns, 20-80 %), "
                                    f"not {v!r}")
    if not v > 2 * MIN_CLOCK_TRANSITION:
        err("max_clock_transition", f"max_clock_transition {v} ns must be above "
                                    f"{2 * MIN_CLOCK_TRANSITION:g} ns (so that the CLK index "
                                    f"{MIN_CLOCK_TRANSITION:g} ns, half of it, it ascends)")
    if not v <= MAX_TRANSITION:
        err("max_clock_transition", f"max_clock_transition {v} ns must be at most the "
                                    f"library's max_transition {MAX_TRANSITION:g} ns")
    return float(v)


def _leaves(e):
    """Every ('pin', name) and ('const', v) of a parsed function."""
    if e[0] in ("pin", "const"):
        return [e]
    return [x for a in e[1:] for x in _leaves(a)]


def _read_statetable(d, st, text, err):
    path = d.path
    for key in ("inputs", "state", "table"):
        if not isinstance(st.get(key), str):
            raise DescriptionError(path, _line(text, r"^\s*\[statetable\]"), f"[statetable] needs '{key}' (a string)")
    d.table_inputs = st["inputs"].split()
    if sorted(d.table_inputs) != sorted(d.inputs):
        err("inputs", f"statetable inputs {d.table_inputs} are not the input pins {d.inputs}")
    if d.table_inputs != d.inputs:
        err("inputs", f"statetable inputs must be in pin order {d.inputs}")
    if st["state"].split() != d.outputs:
        err("state", f"statetable state {st['state'].split()} must be the output pins {d.outputs}")
    first = _line(text, r"^\s*table\s*=") + 1
    ni, no = len(d.inputs), len(d.outputs)
    d.table = []
    for k, raw in enumerate(st["table"].split("\n")):
        row = raw.split("#", 1)[0].strip()
        if not row:
            continue
        line = first + k - (1 if st["table"].startswith("\n") else 0)
        cols = [c.split() for c in row.split(":")]
        if len(cols) != 3 or [len(c) for c in cols] != [ni, no, no]:
            raise DescriptionError(path, line, f"row '{row}': expected {ni} inputs : {no} states : "
                                               f"{no} next states")
        ins, cur, nxt = cols
        nexts = ("L", "H", "N", "X") if d.kind == "arbiter" else ("L", "H", "N")
        if any(c not in "LH-" for c in ins + cur) or any(c not in nexts for c in nxt):
            raise DescriptionError(path, line, f"row '{row}': inputs and states are L, H or -; "
                                               + ("next states L, H, N (no change) or X (a race)"
                                                  if d.kind == "arbiter" else
                                                  "next states L, H or N (no change); X (a race) "
                                                  "in an arbiter only"))
        d.table.append((line, ins, cur, nxt, f"{' '.join(ins)} : {' '.join(cur)} : {' '.join(nxt)}"))
    if not d.table:
        err("table", "the statetable has no rows")
    # every (inputs, state) must match exactly one row: no gap, no contradiction
    for v in d.vectors():
        for s in itertools.product((0, 1), repeat=no):
            hits = [r for r in d.table if all(c == "-" or LEVEL[c] == x for c, x in zip(r[1] + r[2], v + s))]
            where = " ".join(f"{n}={x}" for n, x in zip(d.inputs + d.outputs, v + s))
            if not hits:
                err("table", f"no statetable row for {where}")
            if len(hits) > 1:
                raise DescriptionError(path, hits[1][0], f"rows at lines {hits[0][0]} and {hits[1][0]} "
                                                         f"both match {where}")
    if d.kind == "arbiter":
        _check_arbiter(d, text, err)


def _check_arbiter(d, text, err):
    """An arbiter: its inputs are requests, its outputs grants, one per request; no
    row that decides the next state raises two grants, and a request alone is granted."""
    path = d.path
    if len(d.inputs) != len(d.outputs) or \
            any(d.pins[p].role != "request" for p in d.inputs) or \
            any(d.pins[p].role != "grant" for p in d.outputs):
        raise DescriptionError(path, _line(text, r"^\s*\[pins\]"),
                               "an arbiter has input pins of role request and as many output "
                               "pins of role grant")
    for v in d.vectors():
        for s in itertools.product((0, 1), repeat=len(d.outputs)):
            if d.decided(v, s) and sum(d.next(v, s)) > 1:
                where = " ".join(f"{n}={x}" for n, x in zip(d.inputs + d.outputs, v + s))
                raise DescriptionError(path, d._row(v, s)[0], f"the statetable raises two "
                                                              f"grants at {where}")
    for i in range(len(d.inputs)):
        alone = tuple(int(k == i) for k in range(len(d.inputs)))
        none = (0,) * len(d.outputs)
        if d.holding(alone) or d.next(alone, none) != alone:
            raise DescriptionError(path, d._row(alone, none)[0], f"request {d.inputs[i]} alone "
                                                                 f"is not granted {d.outputs[i]}")


# ---------------------------------------------------------------- Liberty Boolean functions

def _tokens(expr):
    toks = re.findall(r"\s*([A-Za-z_]\w*|[01]|[!'&*|+^()])", expr)
    if "".join(toks).replace(" ", "") != re.sub(r"\s+", "", expr):
        raise ValueError(f"cannot read {expr!r}")
    return toks


def _parse(expr, names):
    """Parse a Liberty function into nested tuples; names are the allowed inputs."""
    toks = _tokens(expr)
    pos = [0]

    def peek():
        return toks[pos[0]] if pos[0] < len(toks) else None

    def take():
        pos[0] += 1
        return toks[pos[0] - 1]

    def orx():
        e = xor()
        while peek() in ("|", "+"):
            take()
            e = ("|", e, xor())
        return e

    def xor():
        e = andx()
        while peek() == "^":
            take()
            e = ("^", e, andx())
        return e

    def andx():
        e = unary()
        while peek() in ("&", "*") or (peek() not in (None, ")", "|", "+", "^", "'")):
            if peek() in ("&", "*"):
                take()
            e = ("&", e, unary())
        return e

    def unary():
        if peek() == "!":
            take()
            return ("!", unary())
        e = atom()
        while peek() == "'":
            take()
            e = ("!", e)
        return e

    def atom():
        t = take() if peek() is not None else None
        if t == "(":
            e = orx()
            if peek() != ")":
                raise ValueError(f"unbalanced parentheses in {expr!r}")
            take()
            return e
        if t in ("0", "1"):
            return ("const", int(t))
        if t and re.match(r"[A-Za-z_]", t):
            if t not in names:
                raise ValueError(f"{t} is not an input pin")
            return ("pin", t)
        raise ValueError(f"unexpected {t!r} in {expr!r}")

    e = orx()
    if peek() is not None:
        raise ValueError(f"unexpected {peek()!r} in {expr!r}")
    return e


def _eval(e, env):
    op = e[0]
    if op == "const":
        return e[1]
    if op == "pin":
        return env[e[1]]
    if op == "!":
        return 1 - _eval(e[1], env)
    a, b = _eval(e[1], env), _eval(e[2], env)
    return {"&": a & b, "|": a | b, "^": a ^ b}[op]


def of_cell(cell):
    """The description of a cell of the library."""
    return load(path_of(cell), cell)


def load_or_exit(cell, path, prog):
    """For a stage's main(): the description (path, else the cell's own), or its
    FILE:LINE error on stderr and exit 1."""
    try:
        return load(path or path_of(cell), cell)
    except DescriptionError as e:
        print(f"{prog}: {e}", file=sys.stderr)
        raise SystemExit(1)
