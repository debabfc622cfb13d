"""A block's stimulus file (blocks/<block>/stimulus.txt): what the extracted block is
driven with, when its outputs are read, and what it must do.

One statement a line; `#` starts a comment; times in ns (on a 1 ps grid), loads in fF.

    period NS                 one clock cycle
    cycles N                  the transient runs N periods
    edge NS                   rise and fall of every ideal source (0 to 100 %)
    load FF                   capacitance on every output port
    clock PORT NS             the clock: low at 0, rises NS into every cycle, falls at the
                              start of the next
    clocked PORT BITS...      one level a cycle, taken at the cycle's start (spaces between
                              digits are ignored; exactly N of them)
    timed PORT L@NS L@NS ...  self-timed input: level L from NS on; the first at 0, each a
                              move (a level other than the one before)
    part NAME after NS : PORTS
                              outputs of one part of the block and the end of its
                              initialising phase: no sample of them at or before NS
    sample every NS : PORTS   read PORTS NS into every cycle, wherever that time lies
                              after their part's initialising phase
    sample at NS NS ... : PORTS
                              read PORTS at these times
    pattern BITS in PORT from C : BUS SERIAL
                              BITS are shifted in at PORT in cycles C, C+1, ...; after the
                              last of them BUS reads them bit-exact (its first port the
                              first bit in), and SERIAL gives them one a cycle from then on
    tokens IN OUT from NS     each move of IN after NS is a token; OUT's moves after NS
                              must be the same levels in the same order
    arbiter R R : G G order G G ...
                              two requests never moving within REQUEST_GAP_NS of each
                              other, their grants never both above half the supply, and
                              the grants rising in the stated order

A port is a name or name[i]; name[a:b] stands for every bit from a to b in that order.
Every fault is a StimulusError `FILE:LINE: message`, raised before anything runs.
"""
import re
from dataclasses import dataclass, field
from pathlib import Path

from common.errors import FileLineError

# Requests of an arbiter closer than this are a race, which the request-skew sweep
# (signoff/mutex_sweep.py) covers; this test drives none.
REQUEST_GAP_NS = 1.0

_PORT = re.compile(r"^([A-Za-z_]\w*)(?:\[(\d+)(?::(\d+))?\])?$")


class StimulusError(FileLineError):
    """A fault in the stimulus file at one line (0: the file as a whole)."""


@dataclass
class Sample:
    ps: int
    port: str
    part: str
    cycle: int = None        # the cycle of a `sample every` read
    line: int = 0


@dataclass
class Pattern:
    bits: list
    port: str
    start: int               # the cycle of the first bit
    bus: list
    serial: str
    line: int

    def parallel_cycle(self):
        """The cycle after whose clock edge BUS holds the whole pattern."""
        return self.start + len(self.bits) - 1

    def serial_cycles(self):
        return [self.parallel_cycle() + i for i in range(len(self.bits))]


@dataclass
class Tokens:
    inp: str
    out: str
    from_ps: int
    line: int


@dataclass
class Arbiter:
    requests: list
    grants: list
    order: list
    line: int


@dataclass
class Stimulus:
    path: Path
    period_ps: int = None
    cycles: int = None
    edge_ps: int = None
    load_ff: float = None
    clock: tuple = None                 # (port, rise ps into the cycle)
    clocked: dict = field(default_factory=dict)     # port -> [level per cycle]
    timed: dict = field(default_factory=dict)       # port -> [(ps, level)]
    parts: dict = field(default_factory=dict)       # name -> (after ps, [ports])
    samples: list = field(default_factory=list)
    patterns: list = field(default_factory=list)
    tokens: list = field(default_factory=list)
    arbiters: list = field(default_factory=list)
    lines: dict = field(default_factory=dict)       # port or key -> line it was stated on

    @property
    def tstop_ps(self):
        return self.period_ps * self.cycles

    def inputs(self):
        return ([self.clock[0]] if self.clock else []) + list(self.clocked) + list(self.timed)

    def outputs(self):
        return [p for _, ports in self.parts.values() for p in ports]

    def part_of(self, port):
        return next((n for n, (_, ports) in self.parts.items() if port in ports), None)

    def events(self, port):
        """[(ps, level)] of an input port: its level at 0, then each move."""
        if self.clock and port == self.clock[0]:
            ev = [(0, 0)]
            for k in range(self.cycles):
                if k:
                    ev.append((k * self.period_ps, 0))
                ev.append((k * self.period_ps + self.clock[1], 1))
            return ev
        if port in self.clocked:
            bits, ev = self.clocked[port], [(0, self.clocked[port][0])]
            ev += [(k * self.period_ps, b) for k, b in enumerate(bits) if k and b != bits[k - 1]]
            return ev
        return list(self.timed[port])

    def moves_after(self, port, ps):
        """Levels an input port moves to after ps, in order."""
        return [lvl for t, lvl in self.events(port)[1:] if t > ps]


def ports_of(text, path, n):
    """The ports a token names: name, name[i], or every bit of name[a:b] from a to b."""
    m = _PORT.match(text)
    if not m:
        raise StimulusError(path, n, f"'{text}' is not a port (name, name[i] or name[a:b])")
    name, a, b = m.groups()
    if a is None:
        return [name]
    if b is None:
        return [f"{name}[{int(a)}]"]
    step = -1 if int(a) > int(b) else 1
    return [f"{name}[{i}]" for i in range(int(a), int(b) + step, step)]


def ps_of(text, path, n, what="a time", unit="ns"):
    """Text in ns (fF) -> whole ps (aF); not a number, negative, or off that grid of a
    thousandth is refused."""
    try:
        v = float(text)
    except ValueError:
        raise StimulusError(path, n, f"'{text}' is not {what} in {unit}")
    ps = round(v * 1000)
    if v < 0 or abs(v * 1000 - ps) > 1e-6:
        raise StimulusError(path, n, f"{what} {text} {unit} is negative or off the grid "
                                     f"of 0.001 {unit}")
    return ps


def _count(text, path, n, what):
    if not re.fullmatch(r"\d+", text) or int(text) < 1:
        raise StimulusError(path, n, f"{what} '{text}' is not a whole number above 0")
    return int(text)


def _split_colon(tok, path, n, key):
    """(words before ':', ports after it); one ':' with ports after it is required."""
    if tok.count(":") != 1 or tok.index(":") == len(tok) - 1:
        raise StimulusError(path, n, f"{key}: give ': PORTS' once, at the end")
    k = tok.index(":")
    ports = [p for t in tok[k + 1:] for p in ports_of(t, path, n)]
    return tok[:k], ports


def _bits(text, path, n):
    if not re.fullmatch(r"[01]+", text):
        raise StimulusError(path, n, f"'{text}' is not a string of 0 and 1")
    return [int(c) for c in text]


class _Reader:
    """Reads the statements in file order; checks that need the whole file run after."""

    def __init__(self, path):
        self.path = Path(path)
        self.s = Stimulus(self.path)

    def err(self, n, msg):
        return StimulusError(self.path, n, msg)

    def need(self, n, key, *names):
        for name in names:
            if getattr(self.s, name) is None:
                raise self.err(n, f"{key} before {name.split('_')[0]} is stated")

    def driven(self, port, n):
        if port in self.s.lines:
            raise self.err(n, f"{port} is already stated at line {self.s.lines[port]}")
        self.s.lines[port] = n

    def statement(self, n, tok):
        key, args, s = tok[0], tok[1:], self.s
        scalar = {"period": "period_ps", "cycles": "cycles", "edge": "edge_ps", "load": "load_ff"}
        if key in scalar:
            s.lines[key] = n
            if len(args) != 1:
                raise self.err(n, f"{key} takes one value")
            if getattr(s, scalar[key]) is not None:
                raise self.err(n, f"{key} is stated twice")
            if key == "cycles":
                s.cycles = _count(args[0], self.path, n, "cycles")
            elif key == "load":
                s.load_ff = ps_of(args[0], self.path, n, "a load", "fF") / 1000
            else:
                setattr(s, scalar[key], ps_of(args[0], self.path, n))
                if not getattr(s, scalar[key]):
                    raise self.err(n, f"{key} must be above 0")
        elif key == "clock":
            self.clock(n, args)
        elif key == "clocked":
            self.need(n, key, "cycles")
            if len(args) < 2:
                raise self.err(n, "clocked PORT BITS...")
            port = self.one_port(args[0], n)
            bits = _bits("".join(args[1:]), self.path, n)
            if len(bits) != s.cycles:
                raise self.err(n, f"{len(bits)} levels for {s.cycles} cycles")
            self.driven(port, n)
            s.clocked[port] = bits
        elif key == "timed":
            self.timed(n, args)
        elif key == "part":
            self.part(n, args)
        elif key == "sample":
            self.sample(n, args)
        elif key == "pattern":
            self.pattern(n, args)
        elif key == "tokens":
            if len(args) != 4 or args[2] != "from":
                raise self.err(n, "tokens IN OUT from NS")
            s.tokens.append(Tokens(self.one_port(args[0], n), self.one_port(args[1], n),
                                   ps_of(args[3], self.path, n), n))
        elif key == "arbiter":
            self.arbiter(n, args)
        else:
            raise self.err(n, f"unknown statement '{key}'")

    def one_port(self, text, n):
        p = ports_of(text, self.path, n)
        if len(p) != 1:
            raise self.err(n, f"'{text}' names {len(p)} ports, not one")
        return p[0]

    def clock(self, n, args):
        s = self.s
        self.need(n, "clock", "period_ps")
        if s.clock:
            raise self.err(n, "clock is stated twice")
        if len(args) != 2:
            raise self.err(n, "clock PORT NS")
        port, rise = self.one_port(args[0], n), ps_of(args[1], self.path, n)
        if not 0 < rise < s.period_ps:
            raise self.err(n, f"the clock must rise inside the cycle (0 to "
                              f"{s.period_ps / 1000:g} ns)")
        self.driven(port, n)
        s.clock = (port, rise)

    def timed(self, n, args):
        if len(args) < 2:
            raise self.err(n, "timed PORT L@NS ...")
        port, ev = self.one_port(args[0], n), []
        for a in args[1:]:
            m = re.fullmatch(r"([01])@(\S+)", a)
            if not m:
                raise self.err(n, f"'{a}' is not LEVEL@NS")
            t, lvl = ps_of(m.group(2), self.path, n), int(m.group(1))
            if not ev and t:
                raise self.err(n, f"the first level of {port} must be at 0, not {m.group(2)} ns")
            if ev and t <= ev[-1][0]:
                raise self.err(n, f"{a}: times must increase")
            if ev and lvl == ev[-1][1]:
                raise self.err(n, f"{a}: {port} is at {lvl} already (each entry is a move)")
            ev.append((t, lvl))
        self.driven(port, n)
        self.s.timed[port] = ev

    def part(self, n, args):
        head, ports = _split_colon(args, self.path, n, "part")
        if len(head) != 3 or head[1] != "after":
            raise self.err(n, "part NAME after NS : PORTS")
        if head[0] in self.s.parts:
            raise self.err(n, f"part {head[0]} is stated twice")
        for p in ports:
            self.driven(p, n)
        self.s.parts[head[0]] = (ps_of(head[2], self.path, n), ports)

    def sample(self, n, args):
        s = self.s
        head, ports = _split_colon(args, self.path, n, "sample")
        for p in ports:
            if s.part_of(p) is None:
                raise self.err(n, f"{p} is in no part (state its part first)")
        if len(head) == 2 and head[0] == "every":
            self.need(n, "sample every", "period_ps", "cycles")
            at = ps_of(head[1], self.path, n)
            if not 0 <= at < s.period_ps:
                raise self.err(n, f"sample every {head[1]}: not inside the cycle")
            for p in ports:
                after = s.parts[s.part_of(p)][0]
                s.samples += [Sample(k * s.period_ps + at, p, s.part_of(p), k, n)
                              for k in range(s.cycles) if k * s.period_ps + at > after]
        elif len(head) >= 2 and head[0] == "at":
            times = [ps_of(t, self.path, n) for t in head[1:]]
            for p in ports:
                after = s.parts[s.part_of(p)][0]
                early = [t for t in times if t <= after]
                if early:
                    raise self.err(n, f"{p} read at {early[0] / 1000:g} ns, inside its part's "
                                      f"initialising phase (to {after / 1000:g} ns)")
                s.samples += [Sample(t, p, s.part_of(p), None, n) for t in times]
        else:
            raise self.err(n, "sample every NS : PORTS, or sample at NS ... : PORTS")

    def pattern(self, n, args):
        head, ports = _split_colon(args, self.path, n, "pattern")
        if len(head) != 5 or head[1] != "in" or head[3] != "from" or len(ports) < 2:
            raise self.err(n, "pattern BITS in PORT from CYCLE : BUS SERIAL")
        bits = _bits(head[0], self.path, n)
        if len(ports) != len(bits) + 1:
            raise self.err(n, f"{len(ports) - 1} bus ports for a pattern of {len(bits)} bits")
        start = int(head[4]) if re.fullmatch(r"\d+", head[4]) else None
        if start is None:
            raise self.err(n, f"'{head[4]}' is not a cycle number")
        self.s.patterns.append(Pattern(bits, self.one_port(head[2], n), start,
                                       ports[:-1], ports[-1], n))

    def arbiter(self, n, args):
        k = args.index(":") if args.count(":") == 1 else None
        head, rest = (args[:k], args[k + 1:]) if k is not None else ([], [])
        if len(head) != 2 or len(rest) < 4 or rest[2] != "order":
            raise self.err(n, "arbiter R R : G G order G ...")
        reqs = [self.one_port(r, n) for r in head]
        grants = [self.one_port(g, n) for g in rest[:2]]
        order = [self.one_port(g, n) for g in rest[3:]]
        if set(order) != set(grants):
            raise self.err(n, f"the order must name each of {' '.join(grants)}, and only them")
        self.s.arbiters.append(Arbiter(reqs, grants, order, n))

    def finish(self, last):
        """Checks of the whole file: each needs every statement read."""
        s = self.s
        for name in ("period_ps", "cycles", "edge_ps", "load_ff"):
            if getattr(s, name) is None:
                raise self.err(0, f"no {name.split('_')[0]} statement")
        for port, ev in s.timed.items():
            n = s.lines[port]
            if ev[-1][0] + s.edge_ps >= s.tstop_ps:
                raise self.err(n, f"{port}'s last move does not end before the transient "
                                  f"({s.tstop_ps / 1000:g} ns)")
            close = [b for a, b in zip(ev, ev[1:]) if b[0] - a[0] <= s.edge_ps]
            if close:
                raise self.err(n, f"{port} moves again at {close[0][0] / 1000:g} ns, within "
                                  f"an edge of its last move")
        if s.clock and not s.edge_ps < s.clock[1] < s.period_ps - s.edge_ps:
            raise self.err(s.lines[s.clock[0]], "the clock's rise must lie more than an edge "
                                                "from either end of the cycle")
        if s.period_ps <= 2 * s.edge_ps:
            raise self.err(s.lines["period"], "the period is not longer than two edges")
        seen = {}
        for smp in s.samples:
            self.sample_time_ok(smp)
            if (smp.ps, smp.port) in seen:
                raise self.err(smp.line, f"{smp.port} is read at {smp.ps / 1000:g} ns already "
                                         f"(line {seen[(smp.ps, smp.port)]})")
            seen[(smp.ps, smp.port)] = smp.line
        for p in s.patterns:
            self.pattern_ok(p)
        for t in s.tokens:
            if t.inp not in s.timed:
                raise self.err(t.line, f"tokens: {t.inp} is not a timed input")
            if s.part_of(t.out) is None:
                raise self.err(t.line, f"tokens: {t.out} is in no part")
            if t.from_ps < s.parts[s.part_of(t.out)][0]:
                raise self.err(t.line, f"tokens from {t.from_ps / 1000:g} ns: inside "
                                       f"{t.out}'s initialising phase")
            if not s.moves_after(t.inp, t.from_ps):
                raise self.err(t.line, f"tokens: {t.inp} makes no move after "
                                       f"{t.from_ps / 1000:g} ns")
        for a in s.arbiters:
            self.arbiter_ok(a)
        if not s.parts or not s.samples:
            raise self.err(last, "no part, or no sample: nothing would be compared")

    def sample_time_ok(self, smp):
        s = self.s
        if smp.ps >= s.tstop_ps:
            raise self.err(smp.line, f"{smp.port} read at {smp.ps / 1000:g} ns, at or after "
                                     f"the end ({s.tstop_ps / 1000:g} ns)")
        for port in s.inputs():
            for t, _ in s.events(port)[1:]:
                if t <= smp.ps <= t + s.edge_ps:
                    raise self.err(smp.line, f"{smp.port} read at {smp.ps / 1000:g} ns, on "
                                             f"an edge of {port}")

    def pattern_ok(self, p):
        s, n = self.s, p.line
        if p.port not in s.clocked:
            raise self.err(n, f"pattern: {p.port} is not a clocked input")
        got = s.clocked[p.port][p.start:p.start + len(p.bits)]
        if got != p.bits:
            raise self.err(n, f"pattern: {p.port} carries {''.join(map(str, got))} in cycles "
                              f"{p.start}.., not {''.join(map(str, p.bits))}")
        read = {(x.port, x.cycle) for x in s.samples if x.cycle is not None}
        want = [(b, p.parallel_cycle()) for b in p.bus] + \
               [(p.serial, c) for c in p.serial_cycles()]
        missing = [w for w in want if w not in read]
        if missing:
            raise self.err(n, f"pattern: {missing[0][0]} is not read in cycle {missing[0][1]} "
                              f"(a `sample every` after its initialising phase)")

    def arbiter_ok(self, a):
        s, n = self.s, a.line
        for r in a.requests:
            if r not in s.timed:
                raise self.err(n, f"arbiter: {r} is not a timed input")
        for g in a.grants:
            if s.part_of(g) is None:
                raise self.err(n, f"arbiter: {g} is in no part")
        r1, r2 = (s.events(r)[1:] for r in a.requests)
        gap = round(REQUEST_GAP_NS * 1000)
        near = [(x, y) for x, _ in r1 for y, _ in r2 if abs(x - y) < gap]
        if near:
            raise self.err(n, f"arbiter: {a.requests[0]} at {near[0][0] / 1000:g} ns and "
                              f"{a.requests[1]} at {near[0][1] / 1000:g} ns move within "
                              f"{REQUEST_GAP_NS:g} ns of each other")


def read(path) -> Stimulus:
    """The stimulus of a block, checked whole."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as e:
        raise StimulusError(path, 0, f"cannot read: {e.strerror}")
    r = _Reader(path)
    n = 0
    for n, line in enumerate(text.splitlines(), 1):
        # ':' stands apart, except inside a bus's brackets (pout[7:0])
        tok = re.sub(r":(?![^\[]*\])", " : ", line.split("#", 1)[0]).split()
        if tok:
            r.statement(n, tok)
    r.finish(n)
    return r.s
