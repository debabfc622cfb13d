"""The routed block working after extraction: ngspice on its Magic-extracted netlist with
parasitic capacitances, each sample compared with Icarus on the routed netlist.

    python -m block.sim WORK_HOME BLOCK_DIR [--out DIR] [--corners tt,ss]

WORK_HOME holds a finished OpenROAD-flow-scripts run of the block (results/sky130hd/
<design>/base/6_final.gds and 6_final.v); BLOCK_DIR is the block's folder, whose
config.mk names the design and whose stimulus.txt (block/stimulus.py) states the drive,
the reads and the expectations. Steps, into DIR (default WORK_HOME/sim):
  - Magic extracts 6_final.gds with parasitic capacitances (ext2spice cthresh 0), kept
    hierarchical so that one instance can be told from another; one run for all corners.
  - Icarus runs 6_final.v with the kit's Verilog models (FUNCTIONAL) and our cells'
    models (cells/<cell>/<cell>.v) on the stimulus and prints each sampled value.
  - Per corner (tt 1.80 V 25 C, ss 1.60 V 100 C; at most two ngspice at once, one thread
    each): ideal PWL sources on the input ports, the stated load on every output, the
    transient of the stated cycles; each output read at its sample times at a clean
    level (above 80 % of VDD is 1, below 20 % is 0, between is undecided: a failure).
Verdict, per corner: every sample equal to Icarus's; each stated pattern read back
bit-exact in parallel and serially; each `tokens` output moving through the same levels
in the same order as its input; an arbiter's grants never both above 50 % of VDD at any
time point of the whole waveform and rising in the stated order. A waveform missing,
empty, garbled or short of a column, a sample not found, a tool's error: a failure
naming it. simulate() returns the figures and failures; DIR/sim_report.txt puts the
corners side by side. Exit 0 on a pass, 1 on any failure, 3 without the kit.
"""
import argparse
import json
import re
import sys
import time
from pathlib import Path

from block import stimulus as stim_mod
from common import kit
from common.errors import FileLineError
from common.files import write_atomic
from common.paths import REPO, cell_src
from common.run import ToolError, run
from orfs.run import flow_dir
from signoff import spicebench as sb
from signoff.magic import magic
from signoff.sim_cell import interp, reaches, read_wave

CLEAN_HI, CLEAN_LO = 0.8, 0.2     # of VDD: a 1 above, a 0 below, undecided between
GRANT_OVERLAP = 0.5               # of VDD: two grants both above it at one time point fail
TSTEP_PS = 10
# The transient's largest step, which bounds the quiet stretches: on release1 at tt,
# 100 ps read every sample within 0.1 mV of 50 ps in about two thirds of the time
# (65 s against 101 s).
MAX_STEP_PS = 100
# The flow's names of the supply nets (sky130hd) and the kit's, and their bench nodes
SUPPLIES = {"VDD": "vdd", "VPWR": "vdd", "VSS": "0", "VGND": "0"}
KIT_PREFIX = "sky130_fd_sc_hd__"
DEVICE_PREFIX = "sky130_fd_pr__"

EXTRACT_TCL = """
gds read {gds}
load {top}
select top cell
extract path {ext}
extract all
ext2spice cthresh 0
ext2spice hierarchy on
ext2spice -p {ext} -o {part}
puts "EC_EXTRACTED"
"""


class SimError(Exception):
    """A step that could not run or gave unreadable output."""


# ---------------------------------------------------------------- extraction

def extract(gds: Path, top: str, out: Path) -> Path:
    """The netlist of cell top of gds with parasitic capacitances: out/<top>.pex.spice.
    Magic writes it under a temporary name, renamed only once Magic says it finished."""
    out.mkdir(parents=True, exist_ok=True)
    final, part = out / f"{top}.pex.spice", out / f"{top}.pex.spice.part"
    for f in (final, part):
        f.unlink(missing_ok=True)
    if not Path(gds).is_file():
        raise SimError(f"no GDS {gds} (has the flow finished?)")
    (out / "ext").mkdir(exist_ok=True)
    text = magic(out, EXTRACT_TCL.format(gds=Path(gds).resolve(), top=top, ext=out / "ext",
                                         part=part), "extract")
    if "EC_EXTRACTED" not in text or not part.is_file() or not part.stat().st_size:
        raise SimError(f"Magic wrote no extracted netlist of {top}; see {out / 'extract.log'}")
    part.replace(final)
    return final


def _joined(path: Path):
    """(line number, text) of a SPICE file with its + continuations joined."""
    out = []
    for n, line in enumerate(Path(path).read_text().splitlines(), 1):
        if line.startswith("+") and out:
            out[-1] = (out[-1][0], out[-1][1] + " " + line[1:])
        else:
            out.append((n, line))
    return out


def subckts(path: Path) -> dict:
    """{name: {"ports": [...], "lines": [(n, text)]}} of a SPICE file."""
    cells, cur = {}, None
    for n, line in _joined(path):
        tok = line.split()
        if tok and tok[0].lower() == ".subckt":
            cur = cells[tok[1]] = {"ports": tok[2:], "lines": []}
        elif tok and tok[0].lower() == ".ends":
            cur = None
        elif cur is not None and tok:
            cur["lines"].append((n, line))
    return cells


def element_model(tok):
    """The model or subckt of an X line: its last word that is not name=value."""
    words = [w for w in tok[1:] if "=" not in w]
    return words[-1] if words else None


def counts(path: Path, top: str) -> dict:
    """Transistors and capacitors of cell top, every instance expanded; capacitors of
    zero value (Magic writes those under its precision) counted apart."""
    cells = subckts(path)
    if top not in cells:
        raise SimError(f"{path}: no .subckt {top}")
    memo = {}

    def of(name, depth=0):
        if name in memo:
            return memo[name]
        if depth > 50:
            raise SimError(f"{path}: subckt {name} instantiates itself")
        c = dict(devices=0, capacitors=0, zero_capacitors=0)
        for _, line in cells[name]["lines"]:
            tok = line.split()
            first = tok[0][0].upper()
            if first == "C":
                c["capacitors"] += 1
                c["zero_capacitors"] += len(tok) > 3 and tok[3] in ("0", "0f", "0.0")
            elif first == "X":
                m = element_model(tok)
                if m in cells:
                    for k, v in of(m, depth + 1).items():
                        c[k] += v
                elif m and m.startswith(DEVICE_PREFIX):
                    c["devices"] += 1
                else:
                    raise SimError(f"{path}: {tok[0]} is of {m}, neither a subckt of the "
                                   f"file nor a kit device")
        memo[name] = c
        return c

    return of(top)


# ---------------------------------------------------------------- the routed netlist

def _bits_of(name, a, b):
    """name, or its bits name[a] ... name[b] where a range is given."""
    if a is None or a == "":
        return [name]
    step = -1 if int(a) > int(b) else 1
    return [f"{name}[{i}]" for i in range(int(a), int(b) + step, step)]


def verilog_ports(src: Path, top: str) -> dict:
    """{port: direction} of module top of a netlist, buses bit by bit (pout[7] ...
    pout[0]); directions declared in the port list (ANSI) or in the module's body."""
    if not Path(src).is_file():
        raise SimError(f"no routed netlist {src} (has the flow finished?)")
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", Path(src).read_text(), flags=re.S)
    m = re.search(rf"\bmodule\s+{re.escape(top)}\s*\((.*?)\)\s*;(.*?)\bendmodule", text, re.S)
    if not m:
        raise SimError(f"{src}: no module {top}")
    body = {}
    for d, a, b, names in re.findall(r"\b(input|output|inout)\s+(?:wire\s+)?"
                                     r"(?:\[(\d+):(\d+)\]\s*)?([^;]+);", m.group(2)):
        for name in (x.strip() for x in names.split(",")):
            body[name] = (d, _bits_of(name, a, b))
    ports, ansi = {}, None
    for item in (x.strip() for x in m.group(1).split(",") if x.strip()):
        h = re.fullmatch(r"(?:(input|output|inout)\s+)?(?:(?:wire|reg)\s+)?"
                         r"(?:\[(\d+):(\d+)\]\s*)?(\w+)", item)
        if not h:
            raise SimError(f"{src}: module {top}: cannot read the port '{item}'")
        d, a, b, name = h.groups()
        ansi = d or ansi
        if d or (ansi and name not in body):
            ports.update({p: ansi for p in _bits_of(name, a, b)})
        elif name in body:
            ports.update({p: body[name][0] for p in body[name][1]})
        else:
            raise SimError(f"{src}: module {top} declares no direction for {name}")
    if not ports:
        raise SimError(f"{src}: module {top} has no port")
    return ports


def masters(src: Path, top: str) -> set:
    """Cell names instantiated in module top of a routed netlist."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", Path(src).read_text(), flags=re.S)
    m = re.search(rf"\bmodule\s+{re.escape(top)}\b.*?\bendmodule", text, re.S)
    body = m.group(0) if m else ""
    return set(re.findall(r"^\s*([A-Za-z_]\w*)\s+[\\A-Za-z_][^\s(]*\s*\(", body, re.M)) - \
        {"input", "output", "inout", "wire", "assign", "module"}


def model_files(src: Path, top: str) -> list:
    """The Verilog models 6_final.v needs: the kit's library and primitives where it uses
    a kit cell, and each of our cells' own model; a cell without one is a SimError."""
    files, kit_used = [], False
    for cell in sorted(masters(src, top)):
        if cell.startswith(KIT_PREFIX):
            kit_used = True
            continue
        f = cell_src(cell) / f"{cell}.v"
        if not f.is_file():
            raise SimError(f"{src}: no Verilog model of {cell} ({f})")
        files.append(f)
    if kit_used:
        files = [kit.hd("verilog", "primitives.v"), kit.hd("verilog", "sky130_fd_sc_hd.v")] + files
    return files


def vlog_time(ps: int) -> str:
    return f"{ps / 1000:.3f}"


def testbench(stim, top: str, ports: dict) -> str:
    """Icarus testbench: the inputs move at the stimulus's times, each sample printed as
    `EC_SAMPLE <ps> <port> <value>` at its time (never on an input's edge: the reader
    sees to that)."""
    names = sorted({p.split("[")[0] for p in ports})
    width = {n: [int(p[len(n) + 1:-1]) for p in ports if p.startswith(n + "[")] for n in names}
    decl = []
    for n in names:
        d = next(ports[p] for p in ports if p == n or p.startswith(n + "["))
        rng = f"[{max(width[n])}:{min(width[n])}] " if width[n] else ""
        decl.append(f"  {'reg' if d == 'input' else 'wire'} {rng}{n};")
    events = []
    for p in stim.inputs():
        events += [(t, 0, f"{p} = 1'b{lvl};") for t, lvl in stim.events(p)]
    events += [(s.ps, 1, f'$display("EC_SAMPLE {s.ps} {s.port} %b", {s.port});')
               for s in stim.samples]
    body, now = [], 0
    for t, _, text in sorted(events):
        if t > now:
            body.append(f"    #{vlog_time(t - now)};")
            now = t
        body.append(f"    {text}")
    conn = ", ".join(f".{n}({n})" for n in names)
    return "\n".join(["`timescale 1ns / 1ps", "module ec_sim_tb;", *decl,
                      f"  {top} dut ({conn});", "  initial begin", *body,
                      "    #1 $finish;", "  end", "endmodule", ""])


def read_samples(text: str, stim, where) -> dict:
    """{(ps, port): 0, 1 or None (x, z)} from Icarus's EC_SAMPLE lines; a sample printed
    twice, not at all, or garbled is a SimError naming where."""
    got = {}
    for line in text.splitlines():
        if not line.startswith("EC_SAMPLE"):
            continue
        m = re.fullmatch(r"EC_SAMPLE (\d+) (\S+) ([01xzXZ])", line.strip())
        if not m:
            raise SimError(f"{where}: garbled sample line '{line.strip()}'")
        key = (int(m.group(1)), m.group(2))
        if key in got:
            raise SimError(f"{where}: {key[1]} at {key[0] / 1000:g} ns printed twice")
        got[key] = int(m.group(3)) if m.group(3) in "01" else None
    for s in stim.samples:
        if (s.ps, s.port) not in got:
            raise SimError(f"{where}: no value of {s.port} at {s.ps / 1000:g} ns")
    return got


def icarus(verilog: Path, top: str, stim, out: Path) -> dict:
    """Each sample's value in Icarus's run of the routed netlist (zero-delay kit models
    but for their flip-flops' UNIT_DELAY, 1 ns; release1 has none of those)."""
    out.mkdir(parents=True, exist_ok=True)
    (out / "samples.txt").unlink(missing_ok=True)
    ports = verilog_ports(verilog, top)
    tb = out / "tb.v"
    tb.write_text(testbench(stim, top, ports))
    files = [str(f) for f in model_files(verilog, top)] + [str(Path(verilog).resolve()), str(tb)]
    run(["iverilog", "-g2005", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", "ec_sim_tb",
         "-o", "tb.vvp", *files], out, "iverilog.log")
    text = run(["vvp", "-n", "tb.vvp"], out, "vvp.log")
    got = read_samples(text, stim, out / "vvp.log")
    write_atomic(out / "samples.txt", "".join(f"{t} {p} {'x' if v is None else v}\n"
                                              for (t, p), v in sorted(got.items())))
    return got


# ---------------------------------------------------------------- ngspice

def node(port: str) -> str:
    """The bench node of a port: pout[3] -> p_pout_3_, free of the brackets that
    ngspice's vector expressions use for indexing."""
    return "p_" + re.sub(r"\W", "_", port).lower()


def bench_nodes(sub_ports: list, ports: dict, where) -> list:
    """The Xdut line's nodes in the extracted subckt's port order. Every port of the
    routed netlist must be a port of the extraction and each other extracted port a
    supply; two ports on one bench node are refused."""
    missing = [p for p in ports if p not in sub_ports]
    if missing:
        raise SimError(f"{where}: the extracted block has no port {missing[0]} (a pin "
                       f"label lost?)")
    nodes = []
    for p in sub_ports:
        if p in ports:
            nodes.append(node(p))
        elif p in SUPPLIES:
            nodes.append(SUPPLIES[p])
        else:
            raise SimError(f"{where}: extracted port {p} is neither a port of the routed "
                           f"netlist nor a supply ({', '.join(SUPPLIES)})")
    signal = [n for n in nodes if n.startswith("p_")]
    if len(set(signal)) != len(signal):
        raise SimError(f"{where}: two ports share a bench node")
    return nodes


def pwl(events, vdd, edge_ps) -> str:
    """PWL text of [(ps, level)]: each move an edge of edge_ps from its time."""
    pts = [(0, events[0][1])]
    for (t, lvl), (_, before) in zip(events[1:], events):
        pts += [(t, before), (t + edge_ps, lvl)]
    return "pwl(" + " ".join(f"{t / 1000:g}n {lvl * vdd:g}" for t, lvl in pts) + ")"


def deck(netlist: Path, top: str, sub_ports: list, ports: dict, stim, corner: str) -> str:
    vdd = sb.CORNERS[corner][1]
    nodes = bench_nodes(sub_ports, ports, netlist)
    d = sb.header(corner, netlist, with_hd=False)
    d += "".join(f"V{node(p)} {node(p)} 0 {pwl(stim.events(p), vdd, stim.edge_ps)}\n"
                 for p in stim.inputs())
    d += f"Xdut {' '.join(nodes)} {top}\n"
    d += "".join(f"C{node(p)} {node(p)} 0 {stim.load_ff:g}f\n" for p in stim.outputs())
    vecs = " ".join(f"v({node(p)})" for p in stim.inputs() + stim.outputs())
    d += (".control\nset wr_singlescale\nset wr_vecnames\n"
          f"tran {TSTEP_PS}p {stim.tstop_ps / 1000:g}n 0 {MAX_STEP_PS}p\n"
          f"wrdata wave_{corner}.dat {vecs}\n.endc\n.end\n")
    return d


def columns(path: Path, wanted: list) -> tuple:
    """(times s, {port: [V]}) of a waveform file written by deck(); a missing, empty or
    garbled file, or a port without its column, is a BenchError naming the file."""
    t, rows = read_wave(path)       # its rules: a header of names, then rows of numbers
    head = next(l.split() for l in Path(path).read_text().splitlines() if l.strip())
    cols = {}
    for p in wanted:
        name = f"v({node(p)})"
        if name not in head[1:]:
            raise sb.BenchError(f"{path}: no column {name} (port {p})")
        k = head.index(name) - 1
        cols[p] = [r[k] for r in rows]
    return t, cols


# ---------------------------------------------------------------- judging

def level(v: float, vdd: float):
    """1 above CLEAN_HI of vdd, 0 below CLEAN_LO, None (undecided) between."""
    return 1 if v > CLEAN_HI * vdd else 0 if v < CLEAN_LO * vdd else None


def sample_rows(stim, volts: dict, want: dict, vdd: float, corner: str):
    """Rows (ps, port, volts, level, Icarus) and failures: every sample must be at a clean
    level and equal to Icarus's value (an x or z there fails too)."""
    rows, bad = [], []
    for s in stim.samples:
        v, ref = volts[(s.ps, s.port)], want[(s.ps, s.port)]
        lvl = level(v, vdd)
        rows.append((s.ps, s.port, v, lvl, ref))
        where = f"{corner}: {s.port} at {s.ps / 1000:g} ns"
        if lvl is None:
            bad.append(f"{where}: {v:.3f} V, undecided (between {CLEAN_LO:.0%} and "
                       f"{CLEAN_HI:.0%} of {vdd:g} V)")
        elif ref is None:
            bad.append(f"{where}: Icarus gives x")
        elif lvl != ref:
            bad.append(f"{where}: {v:.3f} V reads {lvl}, Icarus {ref}")
    return rows, bad


def pattern_reads(p, levels: dict):
    """(parallel bits, serial bits) of a pattern from the sampled levels by (port, cycle)."""
    par = [levels.get((b, p.parallel_cycle())) for b in p.bus]
    ser = [levels.get((p.serial, c)) for c in p.serial_cycles()]
    return par, ser


def bits_text(bits):
    return "".join("?" if b is None else str(b) for b in bits)


def pattern_failures(p, levels: dict, corner: str) -> list:
    par, ser = pattern_reads(p, levels)
    want = bits_text(p.bits)
    bad = []
    if par != p.bits:
        bad.append(f"{corner}: read-back of {want} at {p.bus[0]}..{p.bus[-1]} after cycle "
                   f"{p.parallel_cycle()}: {bits_text(par)}")
    if ser != p.bits:
        bad.append(f"{corner}: serial read-back of {want} at {p.serial} in cycles "
                   f"{p.serial_cycles()[0]}-{p.serial_cycles()[-1]}: {bits_text(ser)}")
    return bad


def moves(t: list, y: list, vdd: float, after_s: float):
    """(level at after_s, [(time, level)] of each move after it): a move is a pass from
    one clean level to the other (a swing that turns back before it is none). A level
    at after_s that is not clean gives (None, [])."""
    k = next((i for i, x in enumerate(t) if x >= after_s), None)
    if k is None:
        return None, []
    start = cur = level(y[k], vdd)
    if cur is None:
        return None, []
    out = []
    for x, v in zip(t[k:], y[k:]):
        lvl = level(v, vdd)
        if lvl is not None and lvl != cur:
            out.append((x, lvl))
            cur = lvl
    return start, out


def token_failures(want: list, got: list, name: str, corner: str) -> list:
    """An output's moves (levels in order) must be its input's: none lost, none added,
    none out of order."""
    if got == want:
        return []
    return [f"{corner}: {name} moved through {' '.join(map(str, got)) or 'nothing'}, "
            f"not its input's tokens {' '.join(map(str, want))}"]


def overlap(t: list, a: list, b: list):
    """(the greatest of min(a, b) over the time points, its time): the most two grants
    were both up at once."""
    k = max(range(len(t)), key=lambda i: min(a[i], b[i]))
    return min(a[k], b[k]), t[k]


def overlap_failures(t, a, b, names, vdd, corner) -> list:
    v, at = overlap(t, a, b)
    if v > GRANT_OVERLAP * vdd:
        return [f"{corner}: {names[0]} and {names[1]} both above {GRANT_OVERLAP:.0%} of VDD "
                f"at {at * 1e9:.3f} ns ({v:.3f} V the lower)"]
    return []


def grant_order(rises: dict) -> list:
    """Grant names in the order of their rises; rises: {grant: [times]}."""
    return [g for _, g in sorted((x, g) for g, xs in rises.items() for x in xs)]


def order_failures(got: list, want: list, corner: str) -> list:
    if got == want:
        return []
    return [f"{corner}: grants rose in the order {' '.join(got) or '(none)'}, not "
            f"{' '.join(want)}"]


def judge(stim, t, cols, want, vdd, corner, src="the waveform"):
    """(figures, sample rows, failures) of one corner's waveform (src: its file, for the
    messages); a waveform that ends before the transient's end is a BenchError."""
    reaches(t, stim.tstop_ps * 1e-12, src)
    volts = {}
    for s in stim.samples:
        try:
            volts[(s.ps, s.port)] = interp(t, cols[s.port], s.ps * 1e-12)
        except (ValueError, IndexError) as e:
            raise sb.BenchError(f"{corner}: no sample of {s.port} at {s.ps / 1000:g} ns: {e}")
    rows, bad = sample_rows(stim, volts, want, vdd, corner)
    levels = {(s.port, s.cycle): level(volts[(s.ps, s.port)], vdd)
              for s in stim.samples if s.cycle is not None}
    fig = dict(vdd=vdd, samples=len(rows), bad_samples=len(bad))
    for p in stim.patterns:
        bad += pattern_failures(p, levels, corner)
        par, ser = pattern_reads(p, levels)
        fig[f"pattern {bits_text(p.bits)} at {p.bus[0]}..{p.bus[-1]}, {p.serial}"] = dict(
            parallel=bits_text(par), serial=bits_text(ser))
    for tk in stim.tokens:
        start, mv = moves(t, cols[tk.out], vdd, tk.from_ps * 1e-12)
        want_mv = stim.moves_after(tk.inp, tk.from_ps)
        if start is None:
            bad.append(f"{corner}: {tk.out} is at no clean level at {tk.from_ps / 1000:g} ns")
        got = [lvl for _, lvl in mv]
        bad += token_failures(want_mv, got, tk.out, corner)
        fig[f"tokens {tk.inp} -> {tk.out}"] = dict(input=bits_text(want_mv), output=bits_text(got))
    for a in stim.arbiters:
        g1, g2 = a.grants
        bad += overlap_failures(t, cols[g1], cols[g2], a.grants, vdd, corner)
        after = stim.parts[stim.part_of(g1)][0] * 1e-12
        rises = {}
        for g in a.grants:
            start, mv = moves(t, cols[g], vdd, after)
            if start is None:
                bad.append(f"{corner}: {g} is at no clean level at {after * 1e9:g} ns")
            rises[g] = [x for x, lvl in mv if lvl == 1]
        order = grant_order(rises)
        bad += order_failures(order, a.order, corner)
        v, at = overlap(t, cols[g1], cols[g2])
        fig[f"arbiter {g1} {g2}"] = dict(order=" ".join(order), greatest_overlap_v=round(v, 4),
                                         at_ns=round(at * 1e9, 3))
    return fig, rows, bad


def run_corner(netlist: Path, top: str, stim, want: dict, ports: dict, out: Path,
               corner: str):
    """(figures, rows, failures) of one corner: deck, ngspice, waveform, verdict. The
    corner's earlier waveform is deleted first, never read."""
    folder = Path(out) / f"sim_{corner}"
    wave = folder / f"wave_{corner}.dat"
    wave.unlink(missing_ok=True)
    sub_ports = sb.subckt_ports(netlist, top)
    d = deck(netlist, top, sub_ports, ports, stim, corner)
    t0 = time.monotonic()
    sb.run_deck(folder, d, name=f"sim_{corner}")
    seconds = round(time.monotonic() - t0, 1)
    t, cols = columns(wave, stim.inputs() + stim.outputs())
    fig, rows, bad = judge(stim, t, cols, want, sb.CORNERS[corner][1], corner, wave)
    fig["ngspice_seconds"] = seconds
    return fig, rows, bad


def simulate_netlist(netlist: Path, top: str, stim, want: dict, ports: dict, out: Path,
                     corners=("tt", "ss")) -> dict:
    """Every corner (two at most at once) of an extracted netlist; a corner that could
    not run is a failure naming it, and the others still run."""
    if not corners:
        raise SimError("no corner to simulate")
    unknown = [c for c in corners if c not in sb.CORNERS]
    if unknown:
        raise SimError(f"unknown corner {unknown[0]} (known: {', '.join(sb.CORNERS)})")

    def one(c):
        try:
            return run_corner(netlist, top, stim, want, ports, out, c)
        except (sb.BenchError, SimError, ToolError, OSError) as e:
            return None, [], [f"{c}: could not simulate: {e}"]

    res = dict(zip(corners, sb.run_parallel([lambda c=c: one(c) for c in corners])))
    return dict(corners={c: r[0] for c, r in res.items() if r[0] is not None},
                rows={c: r[1] for c, r in res.items()},
                failures=[f for r in res.values() for f in r[2]])


# ---------------------------------------------------------------- the whole check

def simulate(work_home, design_name, block_dir, out_dir, corners=("tt", "ss")) -> dict:
    """The block's extracted simulation; the result dict: pass, failures (list of str),
    corners {corner: figures}, extraction {seconds, devices, capacitors, ...}, summary
    (report lines) and report (the text report's path)."""
    kit.kit_root()
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    results = flow_dir(Path(work_home), "results", design_name)
    r = dict(design=design_name, corners={}, failures=[], extraction=None)
    stim = want = ports = netlist = None
    try:
        stim = stim_mod.read(Path(block_dir) / "stimulus.txt")
    except FileLineError as e:
        r["failures"].append(f"stimulus: {e}")
    try:
        t0 = time.monotonic()
        netlist = extract(results / "6_final.gds", design_name, out / "extract")
        r["extraction"] = dict(seconds=round(time.monotonic() - t0, 1), netlist=str(netlist),
                               **counts(netlist, design_name))
        if not r["extraction"]["devices"]:
            netlist = None
            raise SimError(f"{r['extraction']['netlist']}: no transistor in {design_name}")
    except (SimError, ToolError, OSError) as e:
        r["failures"].append(f"extraction: {e}")
    if stim is not None:
        try:
            ports = verilog_ports(results / "6_final.v", design_name)
            missing = [p for p in ports if p not in stim.inputs() + stim.outputs()]
            extra = [p for p in stim.inputs() + stim.outputs() if p not in ports]
            if missing or extra:
                raise SimError(f"{stim.path}: " + (f"no stimulus or part for port {missing[0]}"
                               if missing else f"{extra[0]} is no port of {design_name}"))
            wrong = [p for p in stim.inputs() if ports[p] != "input"] + \
                    [p for p in stim.outputs() if ports[p] != "output"]
            if wrong:
                raise SimError(f"{stim.path}: {wrong[0]} is an {ports[wrong[0]]} of "
                               f"{design_name}, stated the other way")
            want = icarus(results / "6_final.v", design_name, stim, out / "icarus")
        except (SimError, ToolError, OSError) as e:
            r["failures"].append(f"icarus: {e}")
    rows = {}
    if None in (stim, want, netlist):
        r["failures"] += [f"{c}: not simulated (a step before it failed)" for c in corners]
    else:
        try:
            s = simulate_netlist(netlist, design_name, stim, want, ports, out, corners)
            r["corners"], rows = s["corners"], s["rows"]
            r["failures"] += s["failures"]
        except SimError as e:
            r["failures"].append(f"corners: {e}")
    r["pass"] = not r["failures"] and set(r["corners"]) == set(corners)
    r["summary"] = summary(r, corners)
    r["report"] = str(out / "sim_report.txt")
    write_atomic(out / "sim_report.txt", report(r, stim, want, rows, corners))
    write_atomic(out / "sim.json", json.dumps(r, indent=1) + "\n")
    return r


def summary(r: dict, corners) -> list:
    """A few lines for the block's sign-off report."""
    x = r.get("extraction") or {}
    lines = [f"extracted simulation: {'PASS' if r['pass'] else 'FAIL'}"]
    if x:
        lines.append(f"extraction {x['seconds']} s: {x['devices']} transistors, "
                     f"{x['capacitors']} parasitic capacitors ({x['zero_capacitors']} of 0 F)")
    for c in corners:
        f = r["corners"].get(c)
        if f:
            lines.append(f"{c}: ngspice {f['ngspice_seconds']} s, {f['samples']} samples, "
                         f"{f['bad_samples']} unlike Icarus or undecided")
    return lines


def command() -> str:
    """This process's command line, a module of the checkout as `python -m module`."""
    if not sys.argv or not sys.argv[0]:
        return "(unknown)"
    a0 = Path(sys.argv[0]).resolve()
    if a0.name == "__main__.py":
        a0 = a0.parent
    if a0.suffix == ".py" and a0.is_relative_to(REPO):
        name = "python -m " + ".".join(a0.relative_to(REPO).with_suffix("").parts)
    else:
        name = a0.name
    return " ".join([name, *sys.argv[1:]])


def report(r, stim, want, rows, corners) -> str:
    """The text report: figures, then every sample with the corners side by side."""
    from block.signoff import commit     # the checkout's commit, as the sign-off names it
    out = [f"block.sim {r['design']}: {'PASS' if r['pass'] else 'FAIL'} (made by "
           f"`{command()}` at commit {commit()})",
           *r["summary"], ""]
    for c in corners:
        for k, v in (r["corners"].get(c) or {}).items():
            if isinstance(v, dict):
                out.append(f"{c}: {k}: " + ", ".join(f"{a} {b}" for a, b in v.items()))
    out.append(f"(levels: 1 above {CLEAN_HI:.0%}, 0 below {CLEAN_LO:.0%} of VDD, ? between; "
               + ", ".join(f"{c} {sb.CORNERS[c][1]:.2f} V {sb.CORNERS[c][2]:g} C" for c in corners)
               + ")")
    if stim is not None and want is not None:
        out += ["", "  ns     port       Icarus  " + "  ".join(f"{c:>10}" for c in corners)]
        by = {c: {(x[0], x[1]): x for x in rows.get(c, [])} for c in corners}
        for s in sorted(stim.samples, key=lambda s: s.ps):
            ref = want.get((s.ps, s.port))
            cells = []
            for c in corners:
                x = by[c].get((s.ps, s.port))
                cells.append(f"{x[2]:6.3f} {'?' if x[3] is None else x[3]:>2}" if x
                             else f"{'-':>9}")
            out.append(f"{s.ps / 1000:6.1f}  {s.port:<10} {'x' if ref is None else ref:>6}  "
                       + "  ".join(f"{x:>10}" for x in cells))
    out += ["", *[f"FAIL {f}" for f in r["failures"]]]
    return "\n".join(out) + "\n"


@kit.main_guard
def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("work_home", type=Path)
    ap.add_argument("block_dir", type=Path)
    ap.add_argument("--out", type=Path, help="default WORK_HOME/sim")
    ap.add_argument("--corners", default="tt,ss")
    a = ap.parse_args(argv)
    corners = tuple(c for c in a.corners.split(",") if c)
    bad = [c for c in corners if c not in sb.CORNERS]
    if not corners or bad:
        print(f"block.sim: --corners '{a.corners}': "
              + (f"unknown corner {bad[0]}" if bad else "no corner given"), file=sys.stderr)
        return 2
    from block.signoff import design_name
    try:
        design = design_name(a.block_dir)
    except ToolError as e:
        print(f"block.sim: FAIL: {e}", file=sys.stderr)
        return 1
    r = simulate(a.work_home, design, a.block_dir, a.out or a.work_home / "sim", corners)
    print(Path(r["report"]).read_text(), end="")
    return 0 if r["pass"] else 1


if __name__ == "__main__":
    sys.exit(main())
