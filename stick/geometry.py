"""Turn a parsed stick diagram into rectangles on named layers, and check them.

Sizes are fixed from the sky130 rules (in 0.005 um units) so the stick file
only says where things go. Connectivity checks here catch drawing mistakes
early (a strap to nowhere, two nets touching); DRC and LVS remain the judges.
"""
from dataclasses import dataclass

from .grammar import ROW_H, StickError, show_x

SITE = 92               # 0.46 um
CONT = 17               # half of a 0.17 um licon / mcon
POLY_HW = 15            # half of a 0.15 um gate
DIFF_END = CONT + 8     # diffusion beyond a strip's end contact: 0.04 um enclosure
ENDCAP = 26             # poly past diffusion: 0.13 um
PAD_POLY = (CONT + 10, CONT + 16)   # poly around a poly contact: 0.05 x, 0.08 y
PAD_LI = (CONT + 16, CONT)          # li1 around a poly contact: 0.08 x
PAD_M1 = (CONT + 12, CONT + 6)      # met1 around a via: 0.06 x, 0.03 y
LI_HW = 17              # li1 straps 0.17 um
M1_HW = 14              # met1 straps 0.14 um
RAIL_LI = 17            # li1 rail half height (0.17 um)
RAIL_M1 = 48            # met1 rail half height (0.48 um)
NWELL = (-38, 261, 38, 582)   # x overhang, bottom, x overhang, top
PWELL_TOP = 203


@dataclass(frozen=True)
class Rect:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int
    net: str = ""
    line: int = 0

    def touches(self, o):
        return self.x0 <= o.x1 and o.x0 <= self.x1 and self.y0 <= o.y1 and o.y0 <= self.y1

    def covers(self, x, y):
        return self.x0 <= x <= self.x1 and self.y0 <= y <= self.y1


def box(layer, cx, cy, hx, hy, net="", line=0):
    return Rect(layer, cx - hx, cy - hy, cx + hx, cy + hy, net, line)


def height(st):
    return st.cell_rows * ROW_H


def rail_net(level):
    """The net of a rail level: VGND_TOP is VGND."""
    return "VGND" if level.startswith("VGND") else level


def pcont_poly(p):
    """Half sizes (x, y) of a poly contact's poly pad; 'wide' turns it a quarter turn."""
    return PAD_POLY[::-1] if "wide" in p.args[4] else PAD_POLY


def pcont_li(p):
    """Half sizes (x, y) of a poly contact's li1 pad; 'v' stands it upright."""
    return PAD_LI[::-1] if "v" in p.args[4] else PAD_LI


def bridge_hw(b):
    """Half height of a bridge: a thin one is a plain 0.15 um poly strip."""
    return POLY_HW if b.args[4] else PAD_POLY[1]


def _gate_pieces(st, row_span):
    """Each gate statement as a poly piece (x, net, rows, y0, y1, line).
    A gate that lists no rows runs through every row; one that lists rows runs
    through those and on to its own poly contacts and bridges at that x (the
    nearest piece of the same net takes each), so a clocked stack can put one
    net on its nfet and another on its pfet in the same column."""
    pieces = []
    for g in st.gates:
        x, net, rows, length = g.args
        use = rows or tuple(st.rows)
        y0 = min(row_span[r][0] for r in use) - ENDCAP
        y1 = max(row_span[r][1] for r in use) + ENDCAP
        pieces.append([x, net, use, y0, y1, g.line, bool(rows), length // 2])
    ends = [(p.args[0], p.args[1], p.args[2], pcont_poly(p)[1]) for p in st.pconts]
    ends += [(x, b.args[2], b.args[3], bridge_hw(b)) for b in st.bridges for x in b.args[:2]]
    for x, y, net, hy in ends:
        mine = [p for p in pieces if p[0] == x and p[1] == net and p[6]]
        if mine:
            p = min(mine, key=lambda q: max(q[3] - y, y - q[4], 0))
            p[3], p[4] = min(p[3], y - hy), max(p[4], y + hy)
    return [tuple(p[:6]) + (p[7],) for p in pieces]


def build(st):
    """All rectangles of the cell, by layer; raises StickError on drawing faults."""
    err = lambda line, msg: StickError(st.path, line, msg)
    width, top = st.sites * SITE, height(st)
    out = []
    # rows and diffusion strips
    row_span = {n: (y - w // 2, y + w // 2) for n, (k, w, y, _) in st.rows.items()}
    for n, (k, w, y, line) in st.rows.items():
        if row_span[n][0] < 0 or row_span[n][1] > top:
            raise err(line, f"row {n} runs outside the cell")
    strips = []
    for d in st.diffs:
        row, a, b = d.args
        if a >= b:
            raise err(d.line, f"diff {row}: FROM ({show_x(a)}) must be left of TO ({show_x(b)})")
        kind = st.rows[row][0]
        y0, y1 = row_span[row]
        r = Rect(kind + "diff", a - DIFF_END, y0, b + DIFF_END, y1, "", d.line)
        if r.x0 < 0 or r.x1 > width:
            raise err(d.line, "diffusion runs outside the cell")
        strips.append((row, a, b, r))
        out.append(r)
    if not st.rows:
        raise err(1, "no 'row' statement: a cell needs device rows")
    # gates: poly pieces, a transistor where a piece crosses a strip of its rows
    pieces = _gate_pieces(st, row_span)
    for i, (x, net, use, y0, y1, line, hw) in enumerate(pieces):
        for x2, net2, use2, _, _, line2, _ in pieces[:i]:
            if x2 == x and set(use) & set(use2):
                raise err(line, f"second gate at {show_x(x)} in row {sorted(set(use) & set(use2))[0]}")
        out.append(Rect("poly", x - hw, y0, x + hw, y1, net, line))
        crossed = False
        for row, a, b, r in strips:
            if a < x < b and y0 < r.y1 and r.y0 < y1:
                if row not in use:
                    raise err(line, f"gate {net} at {show_x(x)} runs across row {row}, "
                                    f"which it does not list")
                crossed = True
                dev = "scnmos" if r.layer == "ndiff" else "scpmoshvt"
                out.append(Rect(dev, x - hw, r.y0, x + hw, r.y1, net, line))
        if not crossed:
            raise err(line, f"gate at {show_x(x)} crosses no diffusion")

    def poly_at(x, y):
        return [p for p in pieces if p[0] == x and p[3] <= y <= p[4]]

    # diffusion contacts
    for c in st.conts:
        row, x, net, pad = c.args
        y = st.rows[row][2]
        if poly_at(x, y):
            raise err(c.line, f"contact at {show_x(x)} sits on a gate")
        if not any(rw == row and a <= x <= b for rw, a, b, _ in strips):
            raise err(c.line, f"contact at {row} {show_x(x)} is not on a diffusion strip")
        kind = st.rows[row][0]
        out.append(box(kind + "diffc", x, y, CONT, CONT, net, c.line))
        # li1 must overlap the contact by 0.08 um on both sides in one direction
        hx, hy = (PAD_LI[0], CONT) if pad == "h" else (CONT, PAD_LI[0])
        out.append(box("li", x, y, hx, hy, net, c.line))
    # poly bridges and poly contacts
    for b in st.bridges:
        a, z, y, net, _ = b.args
        if a >= z:
            raise err(b.line, f"bridge: FROM ({show_x(a)}) must be left of TO ({show_x(z)})")
        for x in (a, z):
            if not any(p[1] == net for p in poly_at(x, y)):
                raise err(b.line, f"bridge end at {show_x(x)} is not a gate of net {net}")
        hy = bridge_hw(b)
        out.append(Rect("poly", a - POLY_HW, y - hy, z + POLY_HW, y + hy, net, b.line))
    for p in st.pconts:
        x, y, net, nudge, _ = p.args
        on = [q[1] for q in poly_at(x, y)]
        on += [b.args[3] for b in st.bridges if b.args[0] < x < b.args[1] and b.args[2] == y]
        if not on:
            raise err(p.line, f"poly contact at {show_x(x)} is on no gate or bridge")
        if net not in on:
            raise err(p.line, f"poly contact of net {net} on a poly of net {on[0]}")
        x += nudge
        out.append(box("polycont", x, y, CONT, CONT, net, p.line))
        out.append(box("poly", x, y, *pcont_poly(p), net=net, line=p.line))
        out.append(box("li", x, y, *pcont_li(p), net=net, line=p.line))
    # straps
    for s in st.paths:
        layer, net, pts = s.args
        hw = LI_HW if layer == "li" else M1_HW
        for (xa, ya), (xb, yb) in zip(pts, pts[1:]):
            out.append(Rect(layer, min(xa, xb) - hw, min(ya, yb) - hw,
                            max(xa, xb) + hw, max(ya, yb) + hw, net, s.line))
    for v in st.vias:
        net, x, y = v.args
        out.append(box("viali", x, y, CONT, CONT, net, v.line))
        out.append(box("m1", x, y, *PAD_M1, net=net, line=v.line))
    # rails, rail vias, wells: the n-well spans the middle of a double-height cell
    for level, y in st.rails.items():
        net = rail_net(level)
        out.append(Rect("li", 0, y - RAIL_LI, width, y + RAIL_LI, net))
        out.append(Rect("m1", 0, y - RAIL_M1, width, y + RAIL_M1, net))
        for k in range(st.sites):
            out.append(box("viali", SITE // 2 + k * SITE, y, CONT, CONT, net))
    nw_top = NWELL[3] if st.cell_rows == 1 else top - NWELL[1]
    out.append(Rect("nwell", NWELL[0], NWELL[1], width + NWELL[2], nw_top, "VPB"))
    out.append(Rect("pwell", 0, -RAIL_LI, width, PWELL_TOP, "VNB"))
    if st.cell_rows == 2:
        out.append(Rect("pwell", 0, top - PWELL_TOP, width, top + RAIL_LI, "VNB"))
    check(st, out)
    return out


# which layers conduct into which plane, for the net checks
CONDUCTS = {
    "li": ("li", "ndiffc", "pdiffc", "polycont", "viali"),
    "m1": ("m1", "viali"),
    "poly": ("poly", "polycont"),
}


def check(st, rects):
    """Shorts between nets, straps or contacts that reach nothing, pins off their net."""
    err = lambda line, msg: StickError(st.path, line, msg)
    by_plane = {p: [r for r in rects if r.layer in ls] for p, ls in CONDUCTS.items()}
    for plane, rs in by_plane.items():
        for i, a in enumerate(rs):
            for b in rs[i + 1:]:
                if a.net and b.net and a.net != b.net and a.touches(b):
                    line = max(a.line, b.line)
                    raise err(line, f"{plane} short between nets {a.net} and {b.net}")
    # every strap must reach something of its own net (one end may be a pad)
    for s in st.paths:
        layer, net, pts = s.args
        plane = by_plane[layer]
        mine = [r for r in plane if r.line == s.line and r.layer == layer]
        if not any(o.net == net and o not in mine and any(o.touches(m) for m in mine)
                   for o in plane):
            x, y = pts[0]
            raise err(s.line, f"{layer} strap of {net} from {show_x(x)}, y {y / 200:g} um "
                              f"reaches nothing")
    # every contact must reach a li1 strap or a via of its own net; every via a li1 strap
    for r in rects:
        if r.layer in ("ndiffc", "pdiffc", "viali") and r.line:
            way_out = ("li", "viali") if r.layer != "viali" else ("li",)
            others = [o for o in by_plane["li"] if o.line != r.line and o.net == r.net
                      and o.touches(r) and o.layer in way_out]
            if not others:
                raise err(r.line, f"{r.layer} of {r.net} connects to nothing")
    for v in st.vias:
        net, x, y = v.args
        pad = [r for r in by_plane["m1"] if r.line == v.line and r.layer == "m1"][0]
        if not any(o.net == net and o.touches(pad) and o is not pad and o.layer == "m1"
                   for o in by_plane["m1"]):
            raise err(v.line, f"via of {net} reaches no met1 strap")
    for p in st.pinlabels:
        name, x, y = p.args
        if not any(r.layer == "li" and r.net == name and r.covers(x, y)
                   for r in by_plane["li"]):
            raise err(p.line, f"pin {name} is not on li1 of net {name}")
