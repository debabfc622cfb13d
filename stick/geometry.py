"""Turn a parsed stick diagram into rectangles on named layers, and check them.

Sizes are fixed from the sky130 rules (in 0.005 um units) so the stick file
only says where things go. Connectivity checks here catch drawing mistakes
early (a strap to nowhere, two nets touching); DRC and LVS remain the judges.
"""
from dataclasses import dataclass

from .grammar import SLOT, RAILS, StickError

HEIGHT = 544            # 2.72 um row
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


def build(st):
    """All rectangles of the cell, by layer; raises StickError on drawing faults."""
    err = lambda line, msg: StickError(st.path, line, msg)
    width = st.sites * SITE
    out = []
    # rows and diffusion strips
    row_span = {n: (y - w // 2, y + w // 2) for n, (k, w, y, _) in st.rows.items()}
    strips = []
    for d in st.diffs:
        row, a, b = d.args
        if a >= b:
            raise err(d.line, f"diff {row} {a} {b}: FROM must be left of TO")
        kind = st.rows[row][0]
        y0, y1 = row_span[row]
        r = Rect(kind + "diff", a * SLOT - DIFF_END, y0, b * SLOT + DIFF_END, y1, "", d.line)
        if r.x0 < 0 or r.x1 > width:
            raise err(d.line, "diffusion runs outside the cell")
        strips.append((row, a, b, r))
        out.append(r)
    if not st.rows:
        raise err(1, "no 'row' statement: a cell needs device rows")
    # gates: one poly column through every row
    gate_net = {}
    ylo = min(s[0] for s in row_span.values()) - ENDCAP
    yhi = max(s[1] for s in row_span.values()) + ENDCAP
    for g in st.gates:
        slot, net = g.args
        if slot in gate_net:
            raise err(g.line, f"second gate at slot {slot}")
        gate_net[slot] = net
        x = slot * SLOT
        out.append(Rect("poly", x - POLY_HW, ylo, x + POLY_HW, yhi, net, g.line))
        crossed = False
        for row, a, b, r in strips:
            if a < slot < b:
                crossed = True
                dev = "scnmos" if r.layer == "ndiff" else "scpmoshvt"
                out.append(Rect(dev, x - POLY_HW, r.y0, x + POLY_HW, r.y1, net, g.line))
        if not crossed:
            raise err(g.line, f"gate at slot {slot} crosses no diffusion")
    # diffusion contacts
    for c in st.conts:
        row, slot, net, pad = c.args
        if slot in gate_net:
            raise err(c.line, f"contact at slot {slot} sits on a gate")
        if not any(rw == row and a <= slot <= b for rw, a, b, _ in strips):
            raise err(c.line, f"contact at {row} slot {slot} is not on a diffusion strip")
        kind = st.rows[row][0]
        x, y = slot * SLOT, st.rows[row][2]
        out.append(box(kind + "diffc", x, y, CONT, CONT, net, c.line))
        # li1 must overlap the contact by 0.08 um on both sides in one direction
        hx, hy = (PAD_LI[0], CONT) if pad == "h" else (CONT, PAD_LI[0])
        out.append(box("li", x, y, hx, hy, net, c.line))
    # poly bridges and poly contacts
    for b in st.bridges:
        a, z, y, net = b.args
        for s in (a, z):
            if gate_net.get(s) != net:
                raise err(b.line, f"bridge end at slot {s} is not a gate of net {net}")
        out.append(Rect("poly", a * SLOT - POLY_HW, y - PAD_POLY[1], z * SLOT + POLY_HW,
                        y + PAD_POLY[1], net, b.line))
    for p in st.pconts:
        slot, y, net, nudge = p.args
        on = gate_net.get(slot)
        if on is None:
            on = next((b.args[3] for b in st.bridges
                       if b.args[0] < slot < b.args[1] and b.args[2] == y), None)
        if on is None:
            raise err(p.line, f"poly contact at slot {slot} is on no gate or bridge")
        if on != net:
            raise err(p.line, f"poly contact of net {net} on a poly of net {on}")
        x = slot * SLOT + nudge
        out.append(box("polycont", x, y, CONT, CONT, net, p.line))
        out.append(box("poly", x, y, *PAD_POLY, net=net, line=p.line))
        out.append(box("li", x, y, *PAD_LI, net=net, line=p.line))
    # straps
    for s in st.paths:
        layer, net, pts = s.args
        hw = LI_HW if layer == "li" else M1_HW
        for (xa, ya), (xb, yb) in zip(pts, pts[1:]):
            out.append(Rect(layer, min(xa, xb) * SLOT - hw, min(ya, yb) - hw,
                            max(xa, xb) * SLOT + hw, max(ya, yb) + hw, net, s.line))
    for v in st.vias:
        net, slot, y = v.args
        out.append(box("viali", slot * SLOT, y, CONT, CONT, net, v.line))
        out.append(box("m1", slot * SLOT, y, *PAD_M1, net=net, line=v.line))
    # rails, rail vias, wells
    for net, y in RAILS.items():
        out.append(Rect("li", 0, y - RAIL_LI, width, y + RAIL_LI, net))
        out.append(Rect("m1", 0, y - RAIL_M1, width, y + RAIL_M1, net))
        for k in range(st.sites):
            out.append(box("viali", SITE // 2 + k * SITE, y, CONT, CONT, net))
    out.append(Rect("nwell", NWELL[0], NWELL[1], width + NWELL[2], NWELL[3], "VPB"))
    out.append(Rect("pwell", 0, -RAIL_LI, width, PWELL_TOP, "VNB"))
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
            raise err(s.line, f"{layer} strap of {net} from {x},{y / 200:g} reaches nothing")
    # every contact and via must reach a strap of its own net
    for r in rects:
        if r.layer in ("ndiffc", "pdiffc", "viali") and r.line:
            others = [o for o in by_plane["li"] if o.line != r.line and o.net == r.net
                      and o.touches(r) and o.layer == "li"]
            if not others:
                raise err(r.line, f"{r.layer} of {r.net} connects to nothing")
    for v in st.vias:
        net, slot, y = v.args
        pad = [r for r in by_plane["m1"] if r.line == v.line and r.layer == "m1"][0]
        if not any(o.net == net and o.touches(pad) and o is not pad and o.layer == "m1"
                   for o in by_plane["m1"]):
            raise err(v.line, f"via of {net} reaches no met1 strap")
    for p in st.pinlabels:
        name, slot, y = p.args
        if not any(r.layer == "li" and r.net == name and r.covers(slot * SLOT, y)
                   for r in by_plane["li"]):
            raise err(p.line, f"pin {name} is not on li1 of net {name}")
