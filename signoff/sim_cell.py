"""Functional check of a two-input C-element netlist against its logic model.

    python3 -m signoff.sim_cell NETLIST CELL OUTDIR [--corners tt,ss]

Bench (one ngspice session per corner, at most two at once): ideal sources ->
kit sky130_fd_sc_hd__inv_1 -> A, B of the cell; Y loaded by a kit inv_1.
The stimulus walks every input change from every reachable (inputs, Y) state,
so 01 and 10 are each held with Y=0 and with Y=1. Y is sampled at 90% of each
vector period and must equal the cell's Verilog model (run in Icarus on the
same vectors; Y=A if A==B else hold) at a clean
level (>90% or <10% of VDD); where the model holds, Y must also never cross
50% of VDD during the whole period. Exit 1 on any mismatch.

Corners: tt = 1.80 V, 25 C; ss = 1.60 V, 100 C (the kit's ss_100C_1v60 point).
"""
import argparse
import re
import sys
from collections import deque
from pathlib import Path

from common import kit
from common.kit import main_guard
from signoff import spicebench as sb
from signoff.verilog_model import run_model

PERIOD_NS = 4.0       # one input vector
EDGE_NS = 0.05        # ideal-source edge before the kit inverters
SAMPLE_AT = 0.9       # fraction of the period where Y is sampled
CLEAN_HI, CLEAN_LO = 0.9, 0.1

VECTORS = ((0, 0), (0, 1), (1, 0), (1, 1))
# (inputs, Y) states that rely on the cell holding: checked at DC as well
HOLD_STATES = (((0, 1), 0), ((0, 1), 1), ((1, 0), 0), ((1, 0), 1))


def c_element(a: int, b: int, y):
    """The cell's logic: Y follows the inputs when they agree, else holds."""
    return a if a == b else y


def model(seq, y0=None):
    """Expected Y after each vector of seq. The first vector must set Y (A==B)
    unless y0 is given."""
    y, out = y0, []
    for a, b in seq:
        y = c_element(a, b, y)
        if y is None:
            raise ValueError("stimulus must start with inputs equal (Y undefined)")
        out.append(y)
    return out


def edges_of(seq, y0=None):
    """Set of covered ((a,b), y_before, (a2,b2)) input changes."""
    ys = model(seq, y0)
    return {(seq[i - 1], ys[i - 1], seq[i]) for i in range(1, len(seq))
            if seq[i] != seq[i - 1]}


def all_edges():
    """Every input change from every reachable state (18 for a 2-input C-element)."""
    states = [(v, y) for v in VECTORS for y in (0, 1) if v[0] != v[1] or v[0] == y]
    return {(v, y, w) for (v, y) in states for w in VECTORS if w != v}


def stimulus():
    """Fixed vector sequence from 00 covering all_edges(): at each step take the
    shortest walk to the nearest state that still has an untaken input change."""
    todo = all_edges()
    seq, state = [(0, 0)], ((0, 0), 0)
    while todo:
        # breadth-first over states, neighbours in a fixed order
        prev = {state: None}
        q, goal = deque([state]), None
        while q and goal is None:
            s = q.popleft()
            for w in VECTORS:
                if w == s[0]:
                    continue
                e = (s[0], s[1], w)
                if e in todo:
                    goal = (s, w)
                    break
                n = (w, c_element(w[0], w[1], s[1]))
                if n not in prev:
                    prev[n] = (s, w)
                    q.append(n)
        s, w = goal
        path = [w]
        while prev[s] is not None:
            s, w2 = prev[s]
            path.append(w2)
        for v in reversed(path):
            todo.discard((state[0], state[1], v))
            seq.append(v)
            state = (v, c_element(v[0], v[1], state[1]))
    return seq


def cut_net(text: str, net: str, instances) -> str:
    """Damage a netlist: on the named device instances, rename node `net` to
    `net`_cut (a new node that none of the other devices touch)."""
    names = {i.upper() for i in instances}
    out = []
    for line in text.splitlines():
        tok = line.split()
        if tok and tok[0].upper() in names:
            # nodes run up to the model name (first token with a letter model)
            # X d g s b model params: the four nodes are tok[1:5]
            nodes = [net + "_cut" if t == net else t for t in tok[1:5]]
            line = " ".join([tok[0]] + nodes + tok[5:])
        out.append(line)
    return "\n".join(out) + "\n"


def pwl(values, vdd, invert):
    """PWL text for a per-vector 0/1 list, edges of EDGE_NS at each period start."""
    pts, lvl = [], None
    for i, v in enumerate(values):
        v = (1 - v) if invert else v
        t0 = i * PERIOD_NS
        if lvl is None:
            pts.append((0.0, v))
        elif v != lvl:
            pts.append((t0, lvl))
            pts.append((t0 + EDGE_NS, v))
        lvl = v
    return "pwl(" + " ".join(f"{t:.4f}n {v * vdd:.3f}" for t, v in pts) + ")"


def deck(netlist, cell, corner, seq):
    vdd = sb.CORNERS[corner][1]
    tstop = len(seq) * PERIOD_NS
    d = sb.header(corner, netlist, with_hd=True)
    inv = "sky130_fd_sc_hd__inv_1"
    d += f"Van an 0 {pwl([v[0] for v in seq], vdd, True)}\n"
    d += f"Vbn bn 0 {pwl([v[1] for v in seq], vdd, True)}\n"
    d += f"XDA an 0 0 vdd vdd a {inv}\nXDB bn 0 0 vdd vdd b {inv}\n"
    d += sb.instance_line(netlist, cell, "DUT", {"A": "a", "B": "b", "Y": "y"}) + "\n"
    d += f"XLD y 0 0 vdd vdd yl {inv}\n"
    # Static-hold copies: DC inputs that differ, Y started near each level by
    # .nodeset. The initial operating point is a true DC solution, so a cell
    # that holds only by charge on a floating node (keeper missing) cannot keep
    # both levels there, however long the transient would have to run.
    for k, ((a, b), y) in enumerate(HOLD_STATES):
        d += f"Vh{k}a h{k}an 0 {(1 - a) * vdd}\nVh{k}b h{k}bn 0 {(1 - b) * vdd}\n"
        d += f"XH{k}A h{k}an 0 0 vdd vdd h{k}a {inv}\nXH{k}B h{k}bn 0 0 vdd vdd h{k}b {inv}\n"
        d += sb.instance_line(netlist, cell, f"H{k}", {"A": f"h{k}a", "B": f"h{k}b",
                                                        "Y": f"h{k}y"}) + "\n"
        d += f"XH{k}L h{k}y 0 0 vdd vdd h{k}l {inv}\n.nodeset v(h{k}y)={y * vdd}\n"
    d += (".control\nset wr_singlescale\nset wr_vecnames\n"
          f"tran 5p {tstop}n 0 25p\n"
          f"wrdata sim_{corner}.dat v(a) v(b) v(y) "
          + " ".join(f"v(h{k}y)" for k in range(len(HOLD_STATES))) + "\n.endc\n.end\n")
    return d


def read_wave(path):
    t, cols = [], []
    for line in Path(path).read_text().splitlines():
        tok = line.split()
        if not tok or not re.match(r"^[-+0-9.]", tok[0]):
            continue
        vals = [float(x) for x in tok]
        t.append(vals[0])
        cols.append(vals[1:])
    return t, cols


def interp(t, y, x):
    import bisect
    i = bisect.bisect_left(t, x)
    if i <= 0:
        return y[0]
    if i >= len(t):
        return y[-1]
    f = (x - t[i - 1]) / (t[i] - t[i - 1]) if t[i] != t[i - 1] else 0.0
    return y[i - 1] + f * (y[i] - y[i - 1])


def check_wave(t, cols, seq, vdd, exp):
    """Rows (i, a, b, expected, y_sampled, y_min, y_max, ok, why) and pass flag;
    exp is the expected Y after each vector (from the cell's Verilog model)."""
    rows, ok_all = [], True
    ycol = [c[2] for c in cols]
    for i, (a, b) in enumerate(seq):
        t0, t1 = i * PERIOD_NS * 1e-9, (i + 1) * PERIOD_NS * 1e-9
        ys = interp(t, ycol, t0 + SAMPLE_AT * PERIOD_NS * 1e-9)
        win = [ycol[k] for k in range(len(t)) if t0 <= t[k] <= t1] or [ys]
        why = []
        if ys > CLEAN_HI * vdd:
            got = 1
        elif ys < CLEAN_LO * vdd:
            got = 0
        else:
            got = None
            why.append("not a clean level")
        if got is not None and got != exp[i]:
            why.append(f"expected {exp[i]}")
        holding = i > 0 and exp[i] == exp[i - 1]
        if holding:
            if exp[i] == 1 and min(win) < 0.5 * vdd:
                why.append("glitch below VDD/2 while holding")
            if exp[i] == 0 and max(win) > 0.5 * vdd:
                why.append("glitch above VDD/2 while holding")
        ok = not why
        ok_all &= ok
        rows.append((i, a, b, exp[i], ys, min(win), max(win), ok, "; ".join(why)))
    for k, ((a, b), y) in enumerate(HOLD_STATES):
        col = [c[3 + k] for c in cols]
        why = []
        for v in (col[0], col[-1]):
            if not ((y and v > CLEAN_HI * vdd) or (not y and v < CLEAN_LO * vdd)):
                why.append(f"DC hold lost ({v:.3f} V)")
                break
        ok = not why
        ok_all &= ok
        rows.append((f"H{k}", a, b, y, col[-1], min(col), max(col), ok, "; ".join(why)))
    return rows, ok_all


def format_table(corner, rows, ok):
    vdd = sb.CORNERS[corner][1]
    out = [f"corner {corner} ({vdd} V, {sb.CORNERS[corner][2]} C), period {PERIOD_NS} ns, "
           f"sample at {SAMPLE_AT:.0%}",
           f"{'#':>3} {'A':>2} {'B':>2} {'exp':>4} {'Y(V)':>7} {'min':>7} {'max':>7}  result"]
    for i, a, b, e, ys, lo, hi, good, why in rows:
        out.append(f"{i:>3} {a:>2} {b:>2} {e:>4} {ys:7.3f} {lo:7.3f} {hi:7.3f}  "
                   + ("ok" if good else "FAIL " + why))
    bad = sum(1 for r in rows if not r[7])
    out.append(f"{corner}: {'PASS' if ok else 'FAIL'} ({len(rows)} vectors, {bad} bad)")
    return "\n".join(out) + "\n"


def simulate(netlist, cell, outdir, corner, seq=None):
    """Run one corner; return (pass, table text). Writes outdir/sim_<corner>.txt."""
    seq = seq or stimulus()
    exp = run_model(cell, seq)
    outdir = Path(outdir)
    folder = outdir / f"sim_{corner}"
    sb.run_deck(folder, deck(netlist, cell, corner, seq), name=f"sim_{corner}")
    t, cols = read_wave(folder / f"sim_{corner}.dat")
    if not t:
        raise sb.BenchError(f"no waveform in {folder}")
    rows, ok = check_wave(t, cols, seq, sb.CORNERS[corner][1], exp)
    text = format_table(corner, rows, ok)
    (outdir / f"sim_{corner}.txt").write_text(text)
    return ok, text


def check(netlist, cell, outdir, corners=("tt", "ss")):
    """All corners (two ngspice at most at once); return (pass, {corner: text})."""
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    seq = stimulus()
    missing = all_edges() - edges_of(seq)
    if missing:
        raise AssertionError(f"stimulus misses {sorted(missing)}")
    if run_model(cell, seq) != model(seq):
        raise AssertionError(f"the Verilog model of {cell} disagrees with the C-element truth")
    res = sb.run_parallel([lambda c=c: simulate(netlist, cell, outdir, c, seq) for c in corners])
    return all(r[0] for r in res), {c: r[1] for c, r in zip(corners, res)}


@main_guard
def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("netlist")
    ap.add_argument("cell")
    ap.add_argument("outdir")
    ap.add_argument("--corners", default="tt,ss")
    a = ap.parse_args(argv)
    kit.kit_root()  # nokit before any work
    corners = [c for c in a.corners.split(",") if c]
    for c in corners:
        if c not in sb.CORNERS:
            ap.error(f"unknown corner {c} (known: {', '.join(sb.CORNERS)})")
    ok, texts = check(a.netlist, a.cell, a.outdir, corners)
    for c in corners:
        print(texts[c])
    print("sim_cell:", "PASS" if ok else "FAIL")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
