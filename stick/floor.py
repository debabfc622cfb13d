"""The floor of a cell: the least width that the kit's rules allow for its device rows as drawn.

    python -m stick.floor CELL.stick     # each row's order and floor, then the cell's

Each device row is read from the stick diagram as drawn: its diffusion strips, and
along each strip, left to right, its diffusion contacts (C) and the gates that cross
it (G). Neighbours along a strip are at least this far apart, centre to centre, and
a strip's end element at least this far from the cell edge (the kit rule values are
in RULES, the one place they are written):

    C-G    half licon.1 + licon.11a + half poly.1a            0.21 um
    G-G    poly.1a + poly.2 (stacked gates, no contact)       0.36 um
    C-C    licon.1 + licon.2                                  0.34 um
    C|     half licon.1 + licon.5 + half difftap.3            0.26 um
    G|     half poly.1a + poly.7 + half difftap.3             0.46 um

A gate drawn longer than poly.1a ('l' in the stick file) adds its extra length to its
strip. Half of difftap.3 at each end lets the cell abut another at the full diffusion
spacing; two strips of one row are difftap.3 apart (two halves). A row's floor is
the sum along it, the cell's floor its widest row's, rounded up to whole sites.

Not modelled, so the floor is a lower bound for the drawn order of devices: poly
contacts and their pads, li1 and met1 straps, vias and pins, the alignment of one
gate through several rows (each row is taken alone), poly end caps, wells and
implants, and a strip with neither contact nor gate (it adds nothing). A cell
narrower than its floor cannot be drawn clean; one wider may need its extra width
for exactly those things.
"""
import math
import sys
from dataclasses import dataclass

from .geometry import SITE as SITE_W          # a placement site, 0.46 um, in units
from .grammar import UNIT, StickError, parse

# um, by the kit's rule names (sky130A.lydrc); tests/test_floor.py reads the same
# rules from the installed deck and compares
RULES = {
    "licon.1": 0.17,     # licon width (square)
    "licon.2": 0.17,     # licon spacing
    "licon.5": 0.04,     # diffusion enclosure of licon
    "licon.11a": 0.05,   # licon to gate, inside areaid.standardc
    "poly.1a": 0.15,     # gate length (poly width)
    "poly.2": 0.21,      # poly spacing
    "poly.7": 0.25,      # diffusion past a gate (source/drain length)
    "difftap.3": 0.27,   # diffusion spacing
}


def _u(rule):
    """A rule value in units of 0.005 um."""
    return round(RULES[rule] / UNIT)


def _half(rule):
    return _u(rule) / 2


# least centre-to-centre steps between neighbours, and from an end element to the edge
_CONTACT_TO_GATE = _half("licon.1") + _u("licon.11a") + _half("poly.1a")
STEP = {
    ("C", "G"): _CONTACT_TO_GATE,
    ("G", "C"): _CONTACT_TO_GATE,
    ("G", "G"): _u("poly.1a") + _u("poly.2"),
    ("C", "C"): _u("licon.1") + _u("licon.2"),
}
END = {
    "C": _half("licon.1") + _u("licon.5") + _half("difftap.3"),
    "G": _half("poly.1a") + _u("poly.7") + _half("difftap.3"),
}


@dataclass
class RowFloor:
    row: str
    line: int            # the row's statement in the stick file
    order: str           # its strips' elements, e.g. "C G C G G C | G C"
    width: float         # units


@dataclass
class Floor:
    rows: list           # RowFloor, in the stick file's order

    @property
    def widest(self):
        return max(self.rows, key=lambda r: r.width)

    @property
    def width(self):
        """units of 0.005 um"""
        return self.widest.width

    @property
    def um(self):
        return self.width * UNIT

    @property
    def sites(self):
        """the floor rounded up to whole sites"""
        return math.ceil(self.width / SITE_W - 1e-9)


def strip_order(st, row, x0, x1):
    """The contacts and gates along one strip of `row` (x0..x1), left to right. Things
    drawn at one position count once (two there is a drawing fault that the compiler
    names at its line), a gate before a contact."""
    at = {c.args[1]: "C" for c in st.conts if c.args[0] == row and x0 <= c.args[1] <= x1}
    at.update({g.args[0]: "G" for g in st.gates
               if (not g.args[2] or row in g.args[2]) and x0 <= g.args[0] <= x1})
    return "".join(at[x] for x in sorted(at))


def strip_width(order, longer=0):
    """The least length of a strip with these elements, end halves of difftap.3 included;
    `longer`: units by which its gates together exceed poly.1a (a gate drawn with 'l')."""
    if not order:
        return 0
    return END[order[0]] + sum(STEP[p] for p in zip(order, order[1:])) + END[order[-1]] + longer


def longer_gates(st, row, x0, x1):
    """Units by which the gates across one strip exceed the rule's length together."""
    return sum(g.args[3] - _u("poly.1a") for g in st.gates
               if (not g.args[2] or row in g.args[2]) and x0 <= g.args[0] <= x1)


def floor_of(st):
    """The floor of a parsed stick diagram (stick.grammar.Stick)."""
    rows = []
    for name, (_, _, _, line) in st.rows.items():
        strips = sorted(d.args[1:] for d in st.diffs if d.args[0] == name)
        orders = [strip_order(st, name, a, b) for a, b in strips]
        rows.append(RowFloor(name, line, " | ".join(" ".join(o) for o in orders),
                             sum(strip_width(o, longer_gates(st, name, a, b))
                                 for o, (a, b) in zip(orders, strips))))
    if not rows:
        raise StickError(st.path, st.cell_line, "no 'row' statement: a cell needs device rows")
    return Floor(rows)


def check(st, floor=None):
    """A cell drawn narrower than its floor is a StickError at its 'cell' line."""
    f = floor or floor_of(st)
    w = f.widest
    if st.sites * SITE_W < f.width:
        raise StickError(st.path, st.cell_line,
                         f"cell {st.name} is {st.sites} sites ({st.sites * SITE_W * UNIT:.2f} um) "
                         f"wide, narrower than the floor of its device rows: row {w.row} (line "
                         f"{w.line}) needs {f.um:.3f} um, {f.sites} sites (stick/floor.py)")
    return f


def sites_above(sites, floor):
    """How many whole sites a cell of `sites` sites is above its floor."""
    return sites - floor.sites


def main(argv):
    if len(argv) != 1:
        print("usage: python -m stick.floor CELL.stick", file=sys.stderr)
        return 2
    try:
        st = parse(argv[0])
        f = floor_of(st)
    except StickError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    for r in f.rows:
        print(f"row {r.row:4} {r.width * UNIT:6.3f} um   {r.order}")
    print(f"{st.name}: floor {f.um:.3f} um = {f.sites} sites (row {f.widest.row}); "
          f"drawn {st.sites} sites")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
