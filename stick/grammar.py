"""Parse a stick diagram (.stick) into plain records, with file:line errors.

The grammar is documented in stick/GRAMMAR.md. Parsing knows nothing about
geometry: it checks tokens, counts, numbers, names and grids, and returns a
Stick whose lists keep the source line of every statement.
"""
from dataclasses import dataclass, field
from pathlib import Path

from common.errors import FileLineError

UNIT = 0.005            # um: the manufacturing grid, and Magic's internal unit
SLOT = 46               # 0.23 um in units: half a placement site
ROW_H = 544             # 2.72 um: one cell row
DEVICES = {"nfet_01v8": "n", "pfet_01v8_hvt": "p"}
NUDGES = {"left": -4, "right": 4}  # poly contact shift, 0.02 um
MIN_GATE_L = 30                     # 0.15 um, poly.1a: a gate's length unless it says 'l'
MAX_NUDGE = 8                      # 0.04 um: the contact still overlaps its gate
# poly contact shapes: "wide" turns the poly pad (0.27 x 0.33 um) a quarter turn,
# "v" the li1 pad (0.33 x 0.17 um); each keeps its 0.08 um overlap in one direction
PCONT_SHAPES = ("wide", "v")


def rails(cell_rows):
    """Rail centres in units: VGND at the bottom, VPWR above it; a double-height
    cell has VPWR in the middle and a second VGND on its top edge."""
    r = {"VGND": 0, "VPWR": ROW_H}
    if cell_rows == 2:
        r["VGND_TOP"] = 2 * ROW_H
    return r


def show_x(x):
    """A horizontal position for messages: its slot, or um when between slots."""
    return f"slot {x // SLOT}" if x % SLOT == 0 else f"x {x * UNIT:g} um"


class StickError(FileLineError):
    """A fault in the file at one line."""


@dataclass
class Stmt:
    line: int
    args: tuple


@dataclass
class Stick:
    path: str
    name: str = ""
    sites: int = 0
    cell_line: int = 1                                # the line of the 'cell' statement
    cell_rows: int = 1                                # height in 2.72 um rows (1 or 2)
    rails: dict = field(default_factory=lambda: rails(1))
    columns: dict = field(default_factory=dict)      # name -> x units
    pins: list = field(default_factory=list)          # signal pins, inputs then outputs
    outputs: list = field(default_factory=list)
    pin_lines: dict = field(default_factory=dict)     # signal pin -> line declaring it
    levels: dict = field(default_factory=dict)       # name -> y units
    rows: dict = field(default_factory=dict)         # name -> (kind, w units, y units, line)
    diffs: list = field(default_factory=list)        # Stmt(row, from, to)
    gates: list = field(default_factory=list)        # Stmt(x, net, rows or () for every row, length)
    conts: list = field(default_factory=list)        # Stmt(row, x, net, pad h|v)
    pconts: list = field(default_factory=list)       # Stmt(x, y, net, nudge, shape options)
    bridges: list = field(default_factory=list)      # Stmt(x from, x to, y, net, thin)
    paths: list = field(default_factory=list)        # Stmt(layer, net, [(x, y)])
    vias: list = field(default_factory=list)         # Stmt(net, x, y)
    pinlabels: list = field(default_factory=list)    # Stmt(name, x, y)
    # every x and y above is in units of 0.005 um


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


def _count(text, path, line, what):
    try:
        return int(text)
    except ValueError:
        raise StickError(path, line, f"{what} '{text}' is not a whole number")


def _x(st, text, line, what="slot"):
    """A horizontal position in units: a whole number of 0.23 um slots, or a column name."""
    if text in st.columns:
        return st.columns[text]
    try:
        return int(text) * SLOT
    except ValueError:
        raise StickError(st.path, line, f"{what} '{text}' is off the grid "
                                        f"(a whole number of 0.23 um slots, or a column name)")


def _height(st, text, line):
    """A named height: a level, a row (its contact line), or a rail."""
    if text in st.levels:
        return st.levels[text]
    if text in st.rows:
        return st.rows[text][2]
    if text in st.rails:
        return st.rails[text]
    raise StickError(st.path, line, f"unknown level '{text}'")


def _point(st, text, line):
    if text.count(",") != 1:
        raise StickError(st.path, line, f"point '{text}' must be SLOT,LEVEL")
    s, lv = text.split(",")
    return (_x(st, s, line), _height(st, lv, line))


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
            usage = "cell NAME sites N [rows 1|2]"
            if len(a) not in (3, 5) or a[1] != "sites" or (len(a) == 5 and a[3] != "rows"):
                raise StickError(path, ln, f"expected: {usage}")
            st.name, st.sites, st.cell_line = a[0], _count(a[2], path, ln, "sites"), ln
            if len(a) == 5:
                st.cell_rows = _count(a[4], path, ln, "rows")
                if st.cell_rows not in (1, 2):
                    raise StickError(path, ln, f"rows {st.cell_rows}: a cell is 1 or 2 rows tall")
            st.rails = rails(st.cell_rows)
        elif kw == "column":
            _expect(a, 2, path, ln, "column NAME X")
            if a[0] in st.columns or a[0].lstrip("-").isdigit():
                raise StickError(path, ln, f"column '{a[0]}': a new name, not a number")
            st.columns[a[0]] = _units(a[1], path, ln, "column")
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
            w = _units(a[3], path, ln, "width")
            if w <= 0:
                raise StickError(path, ln, f"width {a[3]} um: a row must be wider than 0")
            if w % 2:
                # the row is centred on Y (on the grid): an odd number of grid steps
                # would put one edge half a step off it, or draw the row a step narrower
                raise StickError(path, ln, f"width {a[3]} um is an odd number of 0.005 um grid "
                                           f"steps ({w}): a row centred on Y cannot be drawn "
                                           f"that wide; give an even number "
                                           f"({(w - 1) * UNIT:.3f} or {(w + 1) * UNIT:.3f} um)")
            st.rows[a[0]] = (DEVICES[a[1]], w, _units(a[5], path, ln, "y"), ln)
        elif kw == "diff":
            _expect(a, 3, path, ln, "diff ROW FROM TO")
            if a[0] not in st.rows:
                raise StickError(path, ln, f"unknown row '{a[0]}'")
            st.diffs.append(Stmt(ln, (a[0], _x(st, a[1], ln), _x(st, a[2], ln))))
        elif kw == "gate":
            usage = "expected: gate SLOT NET [ROW ...] [l LENGTH]"
            length, rows = MIN_GATE_L, a[2:]
            if "l" in a[2:]:
                k = a.index("l", 2)
                if k != len(a) - 2:
                    raise StickError(path, ln, usage)
                length, rows = _units(a[k + 1], path, ln, "gate length"), a[2:k]
                if length < MIN_GATE_L or length % 2:
                    raise StickError(path, ln, f"gate length {a[k + 1]} um: at least 0.15 um, "
                                               f"an even number of 0.005 um grid steps")
            if len(a) < 2:
                raise StickError(path, ln, usage)
            for r in rows:
                if r not in st.rows:
                    raise StickError(path, ln, f"unknown row '{r}'")
            if len(set(rows)) != len(rows):
                raise StickError(path, ln, "a row named twice")
            st.gates.append(Stmt(ln, (_x(st, a[0], ln, "gate"), a[1], tuple(rows), length)))
        elif kw == "cont":
            if len(a) not in (3, 4) or (len(a) == 4 and a[3] not in ("h", "v")):
                raise StickError(path, ln, "expected: cont ROW SLOT NET [h|v]")
            if a[0] not in st.rows:
                raise StickError(path, ln, f"unknown row '{a[0]}'")
            pad = a[3] if len(a) == 4 else "v"
            st.conts.append(Stmt(ln, (a[0], _x(st, a[1], ln), a[2], pad)))
        elif kw == "pcont":
            usage = "pcont SLOT LEVEL NET [left|right|DX] [wide] [v]"
            if len(a) < 3:
                raise StickError(path, ln, f"expected: {usage}")
            nudge, shape = 0, set()
            for o in a[3:]:
                if o in NUDGES:
                    nudge = NUDGES[o]
                elif o in PCONT_SHAPES:
                    shape.add(o)
                elif o[:1] in "+-" and o[1:2].isdigit():
                    nudge = _units(o, path, ln, "nudge")
                    if abs(nudge) > MAX_NUDGE:
                        raise StickError(path, ln, f"nudge {o} um: at most {MAX_NUDGE * UNIT:g} um, "
                                                   f"so the contact stays on its gate")
                else:
                    raise StickError(path, ln, f"unknown option '{o}' (expected: {usage})")
            st.pconts.append(Stmt(ln, (_x(st, a[0], ln), _height(st, a[1], ln), a[2], nudge,
                                       frozenset(shape))))
        elif kw == "bridge":
            if len(a) not in (4, 5) or (len(a) == 5 and a[4] != "thin"):
                raise StickError(path, ln, "expected: bridge FROM TO LEVEL NET [thin]")
            st.bridges.append(Stmt(ln, (_x(st, a[0], ln), _x(st, a[1], ln),
                                        _height(st, a[2], ln), a[3], len(a) == 5)))
        elif kw in ("li", "m1"):
            if len(a) < 3:
                raise StickError(path, ln, f"expected: {kw} NET POINT POINT ...")
            pts = [_point(st, p, ln) for p in a[1:]]
            for (x0, y0), (x1, y1) in zip(pts, pts[1:]):
                if x0 != x1 and y0 != y1:
                    raise StickError(path, ln, f"{kw} segment from {show_x(x0)}, y {y0 * UNIT:g} um "
                                               f"to {show_x(x1)}, y {y1 * UNIT:g} um is not straight")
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
