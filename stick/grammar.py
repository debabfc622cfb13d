"""Parse a stick diagram (.stick) into plain records, with file:line errors.

The grammar is documented in stick/GRAMMAR.md. Parsing knows nothing about
geometry: it checks tokens, counts, numbers, names and grids, and returns a
Stick whose lists keep the source line of every statement.
"""
from dataclasses import dataclass, field
from pathlib import Path

UNIT = 0.005            # um: the manufacturing grid, and Magic's internal unit
SLOT = 46               # 0.23 um in units: half a placement site
DEVICES = {"nfet_01v8": "n", "pfet_01v8_hvt": "p"}
RAILS = {"VGND": 0, "VPWR": 544}   # rail centres in units (2.72 um cell)
NUDGES = {"left": -4, "right": 4}  # poly contact shift, 0.02 um


class StickError(Exception):
    def __init__(self, path, line, msg):
        super().__init__(f"{path}:{line}: {msg}")


@dataclass
class Stmt:
    line: int
    args: tuple


@dataclass
class Stick:
    path: str
    name: str = ""
    sites: int = 0
    pins: list = field(default_factory=list)          # signal pins, inputs then outputs
    outputs: list = field(default_factory=list)
    pin_lines: dict = field(default_factory=dict)     # signal pin -> line declaring it
    levels: dict = field(default_factory=dict)       # name -> y units
    rows: dict = field(default_factory=dict)         # name -> (kind, w units, y units, line)
    diffs: list = field(default_factory=list)        # Stmt(row, from, to)
    gates: list = field(default_factory=list)        # Stmt(slot, net)
    conts: list = field(default_factory=list)        # Stmt(row, slot, net, pad h|v)
    pconts: list = field(default_factory=list)       # Stmt(slot, y, net, nudge)
    bridges: list = field(default_factory=list)      # Stmt(from, to, y, net)
    paths: list = field(default_factory=list)        # Stmt(layer, net, [(slot, y)])
    vias: list = field(default_factory=list)         # Stmt(net, slot, y)
    pinlabels: list = field(default_factory=list)    # Stmt(name, slot, y)


def _units(text, path, line, what):
    """A length in um that must sit on the 0.005 um grid."""
    try:
        v = float(text)
    except ValueError:
        raise StickError(path, line, f"{what} '{text}' is not a number")
    u = round(v / UNIT)
    if abs(u * UNIT - v) > 1e-9:
        raise StickError(path, line, f"{what} {text} um is off the 0.005 um grid")
    return u


def _slot(text, path, line, what="slot"):
    """A horizontal position: a whole number of 0.23 um slots."""
    try:
        return int(text)
    except ValueError:
        raise StickError(path, line, f"{what} '{text}' is off the grid (a whole number of 0.23 um slots)")


def _height(st, text, line):
    """A named height: a level, a row (its contact line), or a rail."""
    if text in st.levels:
        return st.levels[text]
    if text in st.rows:
        return st.rows[text][2]
    if text in RAILS:
        return RAILS[text]
    raise StickError(st.path, line, f"unknown level '{text}'")


def _point(st, text, line):
    if text.count(",") != 1:
        raise StickError(st.path, line, f"point '{text}' must be SLOT,LEVEL")
    s, lv = text.split(",")
    return (_slot(s, st.path, line), _height(st, lv, line))


def _expect(toks, n, path, line, usage):
    if len(toks) != n:
        raise StickError(path, line, f"expected: {usage}")


def parse(path) -> Stick:
    path = str(path)
    try:
        text = Path(path).read_text()
    except OSError as e:
        raise StickError(path, 0, f"cannot read: {e.strerror}")
    st = Stick(path=path)
    for ln, raw in enumerate(text.splitlines(), 1):
        toks = raw.split("#", 1)[0].split()
        if not toks:
            continue
        kw, a = toks[0], toks[1:]
        if kw == "cell":
            _expect(a, 3, path, ln, "cell NAME sites N")
            if a[1] != "sites":
                raise StickError(path, ln, "expected: cell NAME sites N")
            st.name, st.sites = a[0], _slot(a[2], path, ln, "sites")
        elif kw in ("inputs", "outputs"):
            if not a:
                raise StickError(path, ln, f"expected: {kw} NAME ...")
            st.pins += list(a)
            st.pin_lines.update({n: ln for n in a})
            if kw == "outputs":
                st.outputs += list(a)
        elif kw == "level":
            _expect(a, 2, path, ln, "level NAME Y")
            st.levels[a[0]] = _units(a[1], path, ln, "level")
        elif kw == "row":
            _expect(a, 6, path, ln, "row NAME DEVICE w W y Y")
            if a[1] not in DEVICES:
                raise StickError(path, ln, f"unknown device '{a[1]}' (known: {', '.join(DEVICES)})")
            if a[2] != "w" or a[4] != "y":
                raise StickError(path, ln, "expected: row NAME DEVICE w W y Y")
            st.rows[a[0]] = (DEVICES[a[1]], _units(a[3], path, ln, "width"),
                             _units(a[5], path, ln, "y"), ln)
        elif kw == "diff":
            _expect(a, 3, path, ln, "diff ROW FROM TO")
            if a[0] not in st.rows:
                raise StickError(path, ln, f"unknown row '{a[0]}'")
            st.diffs.append(Stmt(ln, (a[0], _slot(a[1], path, ln), _slot(a[2], path, ln))))
        elif kw == "gate":
            _expect(a, 2, path, ln, "gate SLOT NET")
            st.gates.append(Stmt(ln, (_slot(a[0], path, ln, "gate"), a[1])))
        elif kw == "cont":
            if len(a) not in (3, 4) or (len(a) == 4 and a[3] not in ("h", "v")):
                raise StickError(path, ln, "expected: cont ROW SLOT NET [h|v]")
            if a[0] not in st.rows:
                raise StickError(path, ln, f"unknown row '{a[0]}'")
            pad = a[3] if len(a) == 4 else "v"
            st.conts.append(Stmt(ln, (a[0], _slot(a[1], path, ln), a[2], pad)))
        elif kw == "pcont":
            if len(a) not in (3, 4):
                raise StickError(path, ln, "expected: pcont SLOT LEVEL NET [left|right]")
            nudge = 0
            if len(a) == 4:
                if a[3] not in NUDGES:
                    raise StickError(path, ln, f"unknown nudge '{a[3]}' (left or right)")
                nudge = NUDGES[a[3]]
            st.pconts.append(Stmt(ln, (_slot(a[0], path, ln), _height(st, a[1], ln), a[2], nudge)))
        elif kw == "bridge":
            _expect(a, 4, path, ln, "bridge FROM TO LEVEL NET")
            st.bridges.append(Stmt(ln, (_slot(a[0], path, ln), _slot(a[1], path, ln),
                                        _height(st, a[2], ln), a[3])))
        elif kw in ("li", "m1"):
            if len(a) < 3:
                raise StickError(path, ln, f"expected: {kw} NET POINT POINT ...")
            pts = [_point(st, p, ln) for p in a[1:]]
            for (x0, y0), (x1, y1) in zip(pts, pts[1:]):
                if x0 != x1 and y0 != y1:
                    raise StickError(path, ln, f"{kw} segment {x0},{y0}->{x1},{y1} is not straight")
            st.paths.append(Stmt(ln, (kw, a[0], pts)))
        elif kw == "via":
            _expect(a, 2, path, ln, "via NET SLOT,LEVEL")
            st.vias.append(Stmt(ln, (a[0],) + _point(st, a[1], ln)))
        elif kw == "pin":
            _expect(a, 2, path, ln, "pin NAME SLOT,LEVEL")
            st.pinlabels.append(Stmt(ln, (a[0],) + _point(st, a[1], ln)))
        else:
            raise StickError(path, ln, f"unknown token '{kw}'")
    if not st.name:
        raise StickError(path, 1, "missing 'cell NAME sites N'")
    placed = {p.args[0] for p in st.pinlabels}
    for p in st.pins:
        if p not in placed:
            raise StickError(path, 1, f"missing pin '{p}': declared but never placed")
    for p in st.pinlabels:
        if p.args[0] not in st.pins:
            raise StickError(path, p.line, f"pin '{p.args[0]}' is not declared in 'inputs' or 'outputs'")
    return st
