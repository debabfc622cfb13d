"""Build the routed 4-stage C-element FIFO block and sign it off.

    python3 -m block.build OUTDIR [--cell ec_c2_1] [--util 40]

Stages (each timed; the table is printed and written to OUTDIR/timings.txt):
  netlist   block/fifo4.v with the C-element mapped onto the chosen cell (block/celement.cfg)
  openroad  block/flow.tcl: floorplan, taps, PDN, place, global + detailed route, fill, DEF,
            power-pin Verilog (its own sub-stages are timed too)
  merge     ORFS util/def2stream.py under `klayout -zz`: DEF + kit GDS + our cell GDS
  drc_magic Magic `drc(full)` on the merged GDS, `drc list count total`
  drc_klayout  the kit's sky130A.lydrc, items counted in the lyrdb
  drc_mr    the kit's second deck sky130A_mr.drc (signoff.klayout_drc.mr_drc), top cell fifo4
  extract   Magic extraction to SPICE (ext2spice lvs)
  lvs       signoff.lvs (netgen) against the power-pin Verilog, kit SPICE and our cell's
            reference SPICE

Writes OUTDIR/block_report.txt; exits 1 on any failure (route violations, DRC errors,
LVS mismatch, tool error) and 3 (`nokit: ...`) when the kit is missing.
All outputs stay in OUTDIR: nothing is written into the repository.
"""
import argparse
import configparser
import json
import os
import re
import sys
import time
from pathlib import Path

import klayout.db as db

from common import kit
from common.lef import lef_sizes
from common.paths import REPO, BUILD
from common.run import run, ToolError
from signoff.klayout_drc import klayout_drc, mr_drc
from signoff.lvs import lvs as signoff_lvs
from signoff.magic import magic

HERE = Path(__file__).resolve().parent
TOP = "fifo4"
CFG = HERE / "celement.cfg"
FILL_CELLS = ["sky130_fd_sc_hd__fill_1", "sky130_fd_sc_hd__fill_2",
              "sky130_fd_sc_hd__fill_4", "sky130_fd_sc_hd__fill_8"]
TAP_CELL = "sky130_fd_sc_hd__tapvpwrvgnd_1"
SITE_W = 0.46


def flow_home() -> Path:
    return Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))


# ---------------------------------------------------------------- C-element choice

def load_celement(name="ec_c2_1"):
    """The C-element section of block/celement.cfg, with paths resolved."""
    cp = configparser.ConfigParser()
    cp.read(CFG)
    if name not in cp:
        raise SystemExit(f"block.build: no section [{name}] in {CFG}")
    subst = {"repo": str(REPO), "build": str(BUILD), "hd": str(kit.hd())}
    sec = cp[name]
    files = {k: (Path(sec.get(k, "").format(**subst)) if sec.get(k, "").strip() else None)
             for k in ("lef", "lib", "gds", "spice")}
    missing = [str(p) for p in files.values() if p is not None and not p.exists()]
    if missing:
        raise SystemExit(f"block.build: cell [{name}] is missing {missing} "
                         f"(sign the cell off first: make cell CELL={sec['cell']})")
    pins = {}
    for item in sec["pins"].split():
        k, v = item.split("=")
        pins[k] = v.split(",")
    core = sec.get("core", "").strip()
    return dict(name=name, cell=sec["cell"], pins=pins,
                core=tuple(int(x) for x in core.split("x")) if core else None, **files)


def lef_width(lef: Path, macro: str) -> float:
    """SIZE x of one MACRO in a LEF file, in um."""
    size = lef_sizes(lef.read_text()).get(macro)
    if not size:
        raise SystemExit(f"block.build: no MACRO {macro} in {lef}")
    return size[0]


def auto_core(ce: dict):
    """(rows, sites) for a cell with no `core` in celement.cfg: two rows holding the four
    C-elements and four inv_1, one tap per row and 5 spare sites per row, which is what
    a sweep found to route with a fill cell in every row."""
    w_c = lef_width(ce["lef"] or kit.hd("lef", "sky130_fd_sc_hd.lef"), ce["cell"])
    w_i = lef_width(kit.hd("lef", "sky130_fd_sc_hd.lef"), "sky130_fd_sc_hd__inv_1")
    logic = 4 * round(w_c / SITE_W) + 4 * round(w_i / SITE_W)
    return 2, -(-logic // 2) + 5


def map_netlist(src: Path, ce: dict) -> str:
    """block/fifo4.v with each ec_c2_1 instance rewritten for the chosen cell."""
    text = src.read_text()
    inst = re.compile(r"\bec_c2_1\s+(\w+)\s*\(([^;]*)\)\s*;", re.S)

    def repl(m):
        conns = dict(re.findall(r"\.(\w+)\s*\(\s*([\w\[\]]+)\s*\)", m.group(2)))
        out = []
        for pin in ("A", "B", "Y"):
            for target in ce["pins"][pin]:
                out.append(f".{target}({conns[pin]})")
        return f"{ce['cell']} {m.group(1)} ({', '.join(out)});"

    mapped, n = inst.subn(repl, text)
    if n != 4:
        raise SystemExit(f"block.build: expected 4 ec_c2_1 instances in {src}, found {n}")
    return mapped


# ---------------------------------------------------------------- stages

class Timer:
    def __init__(self):
        self.rows = []

    def add(self, name, seconds):
        self.rows.append((name, seconds))

    def table(self):
        w = max(len(n) for n, _ in self.rows)
        lines = [f"{'stage':<{w}}  seconds"]
        lines += [f"{n:<{w}}  {s:7.2f}" for n, s in self.rows]
        return "\n".join(lines)


def timed(timer, name, fn, *a, **k):
    t = time.monotonic()
    try:
        return fn(*a, **k)
    finally:
        timer.add(name, time.monotonic() - t)


def openroad(out: Path, verilog: Path, ce: dict, fp: dict, timer):
    env = dict(os.environ)
    env.update(PDK_ROOT=str(kit.kit_root().parent), FLOW_HOME=str(flow_home()),
               EC_VERILOG=str(verilog), EC_TOP=TOP, EC_OUT=str(out),
               EC_CELL_LEF=str(ce["lef"] or ""), EC_CELL_LIB=str(ce["lib"] or ""),
               **{k: str(v) for k, v in fp.items() if v is not None})
    env.setdefault("EC_ADDITIONAL_SITES", "")
    try:
        log = run(["openroad", "-exit", "-no_init", "-threads", "3", str(HERE / "flow.tcl")],
                  cwd=out, log="openroad.log", env=env)
    except ToolError as e:
        text = (out / "openroad.log").read_text() if (out / "openroad.log").exists() else ""
        noacc = sorted(set(re.findall(r"No access point for (\S+ \(\S+\))", text)))
        if noacc:
            raise ToolError(f"detailed_route found no access point for {', '.join(noacc)}: "
                            f"the pin cannot be reached from met1 in the cell's LEF "
                            f"(log {out / 'openroad.log'})") from e
        raise
    info = {}
    for line in log.splitlines():
        f = line.split()
        if not f:
            continue
        if f[0] == "EC_STAGE":
            timer.add("  or:" + f[1], float(f[2]))
        elif f[0] == "EC_DIE":
            info["die"] = [float(x) for x in f[1:5]]
        elif f[0] == "EC_CORE":
            info["core"] = [float(x) for x in f[1:5]]
    rpt = out / "route_drc.rpt"
    info["route_violations"] = (len(re.findall(r"violation type", rpt.read_text()))
                                if rpt.exists() else None)
    m = re.findall(r"Total number of violations\s*=?\s*(\d+)", log)
    if m and info["route_violations"] is not None:
        info["route_violations"] = max(info["route_violations"], int(m[-1]))
    return info


def merge_gds(out: Path, ce: dict) -> Path:
    """DEF + kit GDS + our cell GDS -> OUTDIR/fifo4.gds, through ORFS's def2stream.py."""
    fh = flow_home()
    lefs = [kit.hd("techlef", "sky130_fd_sc_hd__nom.tlef"), kit.hd("lef", "sky130_fd_sc_hd.lef")]
    if ce["lef"]:
        lefs.append(ce["lef"])
    lyt = out / "klayout.lyt"
    run([sys.executable, str(fh / "util/generate_klayout_tech.py"),
         "--template", str(fh / "platforms/sky130hd/sky130hd.lyt"), "--output", str(lyt),
         "--lef-files", *map(str, lefs), "--reference-dir", str(out)],
        cwd=out, log="klayout_tech.log")
    gdss = [str(kit.hd("gds", "sky130_fd_sc_hd.gds"))]
    if ce["gds"]:
        gdss.append(str(ce["gds"]))
    gds = out / f"{TOP}.gds"
    log = run(["klayout", "-zz", "-rd", f"design_name={TOP}",
               "-rd", f"in_def={out / (TOP + '.def')}", "-rd", f"in_files={' '.join(gdss)}",
               "-rd", "seal_file=", "-rd", f"out_file={gds}", "-rd", f"tech_file={lyt}",
               "-rd", "layer_map=", "-r", str(fh / "util/def2stream.py")],
              cwd=out, log="merge.log")
    if "[ERROR]" in log or not gds.exists():
        raise ToolError(f"GDS merge failed, see {out / 'merge.log'}")
    pins_to_drawing(gds)
    return gds


# sky130 metals li1, met1..met5: GDS layer numbers, pin and drawing datatypes
METALS, PIN_DT, DRAWING_DT = range(67, 73), 16, 20


def pins_to_drawing(gds: Path):
    """Copy every top-cell metal pin shape (datatype 16) onto the drawing datatype (20).

    def2stream writes the block's IO and power pins on the pin datatype only. They are
    real metal, and sky130A.lydrc and Magic count them as such, but sky130A_mr.drc counts
    only datatype 20: a route ending at a pin then leaves a short stub there (m3.6,
    met3 minimum area). Drawing the pins as metal is the truth, not a waiver."""
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(TOP)
    for layer in METALS:
        pin = ly.find_layer(layer, PIN_DT)
        if pin is not None:
            top.shapes(ly.layer(layer, DRAWING_DT)).insert(top.shapes(pin))
    ly.write(str(gds))


def drc_magic(out: Path, gds: Path) -> int:
    text = magic(out, f"""
gds read {gds}
load {TOP}
select top cell
drc style drc(full)
drc check
drc catchup
set n [drc list count total]
puts "EC_MAGIC_DRC $n"
set fh [open magic_drc.txt w]
foreach {{why boxes}} [drc listall why] {{ puts $fh "$why: [llength $boxes]" }}
close $fh
""", "magic_drc")
    m = re.findall(r"^EC_MAGIC_DRC (\d+)", text, re.M)
    if not m:
        raise ToolError(f"Magic DRC printed no count, see {out / 'magic_drc.log'}")
    return int(m[-1])


def drc_klayout(out: Path, gds: Path) -> int:
    """Items of the kit's sky130A.lydrc with its front-end rules on (signoff.klayout_drc,
    the same run-time copy of the deck as a cell's sign-off)."""
    return len(klayout_drc(gds, out / "drc_klayout"))


def drc_mr(out: Path, gds: Path) -> int:
    """Items of sky130A_mr.drc (feol, beol, offgrid on): it counts only the drawing
    datatype of each metal and checks rules sky130A.lydrc lacks."""
    return len(mr_drc(gds, out / "drc_mr", top=TOP))


def extract(out: Path, gds: Path) -> Path:
    sp = out / f"{TOP}_extracted.spice"
    (out / "ext").mkdir(exist_ok=True)
    magic(out, f"""
gds read {gds}
load {TOP}
select top cell
extract path {out / 'ext'}
extract all
ext2spice lvs
ext2spice -p {out / 'ext'} -o {sp}
""", "magic_extract")
    if not sp.exists():
        raise ToolError(f"Magic extraction wrote no netlist, see {out / 'magic_extract.log'}")
    return sp


def lvs(out: Path, layout_spice: Path, ref_verilog: Path, ce: dict, subdir="lvs"):
    """signoff.lvs: layout netlist against the power-pin Verilog, read after the kit's
    SPICE and our cell's reference SPICE. Returns (ok, reason)."""
    refs = [str(kit.hd("spice", "sky130_fd_sc_hd.spice"))]
    if ce["spice"]:
        refs.append(str(ce["spice"]))
    return signoff_lvs(layout_spice, ref_verilog, TOP, out / subdir, ref_extra=refs)


# ---------------------------------------------------------------- main

def build(out: Path, cell="ec_c2_1", rows=None, sites=None, util=None,
          margin_x=0.46, margin_y=0.0):
    """Run every stage into out; return the result dict (also written to block_report.*).

    The core is rows x sites of unithd (default: `core` of the cell's section in
    celement.cfg, else auto_core), or sized by util (percent) when util is given."""
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    timer = Timer()
    ce = load_celement(cell)
    kit.kit_root()
    t_all = time.monotonic()

    verilog = out / f"{TOP}.v"
    timed(timer, "netlist", lambda: verilog.write_text(map_netlist(HERE / "fifo4.v", ce)))
    if not (rows and sites):
        rows, sites = ce["core"] or auto_core(ce)
    fp = (dict(EC_CORE_UTIL=util) if util else
          dict(EC_CORE_ROWS=rows, EC_CORE_SITES=sites, EC_MARGIN_X=margin_x, EC_MARGIN_Y=margin_y))
    info = timed(timer, "openroad", openroad, out, verilog, ce, fp, timer)
    gds = timed(timer, "merge", merge_gds, out, ce)
    drc_m = timed(timer, "drc_magic", drc_magic, out, gds)
    drc_k = timed(timer, "drc_klayout", drc_klayout, out, gds)
    drc_r = timed(timer, "drc_mr", drc_mr, out, gds)
    sp = timed(timer, "extract", extract, out, gds)
    ok, final = timed(timer, "lvs", lvs, out, sp, out / f"{TOP}_pwr.v", ce)
    timer.add("total", time.monotonic() - t_all)

    die, core = info["die"], info["core"]
    dw, dh = die[2] - die[0], die[3] - die[1]
    cw, ch = core[2] - core[0], core[3] - core[1]
    counts = cell_counts(out / f"{TOP}.def")
    res = dict(
        celement=ce["cell"], config=ce["name"],
        die_um=[dw, dh], die_area_um2=round(dw * dh, 4),
        core_um=[cw, ch], core_area_um2=round(cw * ch, 4),
        cells=counts, route_violations=info["route_violations"],
        drc_magic=drc_m, drc_klayout=drc_k, drc_mr=drc_r, lvs=final, lvs_ok=ok,
        timings={n.strip(): round(s, 3) for n, s in timer.rows})
    res["pass"] = (res["route_violations"] == 0 and drc_m == 0 and drc_k == 0 and drc_r == 0 and ok
                   and not counts["rows_without_tap"] and not counts["rows_without_fill"])
    write_report(out, res, timer)
    return res


def cell_counts(def_path: Path) -> dict:
    """Instances by kind, and the rows lacking a tap or a fill, from the routed DEF."""
    text = def_path.read_text()
    rows = sorted({int(y) for y in re.findall(r"^ROW\s+\S+\s+\S+\s+-?\d+\s+(-?\d+)", text, re.M)})
    comp = text[text.index("COMPONENTS"):text.index("END COMPONENTS")]
    kinds = {"tap": 0, "fill": 0, "logic": 0, "total": 0}
    per_row = {y: set() for y in rows}
    for master, y in re.findall(r"^\s*-\s+\S+\s+(\S+)[^;]*?\(\s*-?\d+\s+(-?\d+)\s*\)", comp, re.M):
        kind = "tap" if master == TAP_CELL else "fill" if master in FILL_CELLS else "logic"
        kinds[kind] += 1
        kinds["total"] += 1
        per_row.setdefault(int(y), set()).add(kind)
    kinds["rows"] = len(rows)
    kinds["rows_without_tap"] = [y for y in rows if "tap" not in per_row[y]]
    kinds["rows_without_fill"] = [y for y in rows if "fill" not in per_row[y]]
    return kinds


def write_report(out: Path, r: dict, timer: Timer):
    c = r["cells"]
    lines = [
        f"block {TOP}: 4-stage C-element FIFO control",
        f"C-element cell      {r['celement']} (config [{r['config']}])",
        f"die                 {r['die_um'][0]:.3f} x {r['die_um'][1]:.3f} um = {r['die_area_um2']:.3f} um2",
        f"core                {r['core_um'][0]:.3f} x {r['core_um'][1]:.3f} um = {r['core_area_um2']:.3f} um2",
        f"cells               {c['total']} ({c['logic']} logic, {c['tap']} tap, {c['fill']} fill)"
        f" in {c['rows']} rows",
        f"rows without tap    {len(c['rows_without_tap'])}  without fill {len(c['rows_without_fill'])}"
        + (f"  (y dbu: tap {c['rows_without_tap']} fill {c['rows_without_fill']})"
           if c["rows_without_tap"] or c["rows_without_fill"] else ""),
        f"route violations    {r['route_violations']}",
        f"DRC Magic drc(full) {r['drc_magic']}",
        f"DRC KLayout sky130A {r['drc_klayout']} (kit deck, FEOL switched on)",
        f"DRC KLayout MR      {r['drc_mr']} (kit sky130A_mr.drc, feol beol offgrid)",
        f"LVS netgen          {r['lvs']}",
        f"result              {'PASS' if r['pass'] else 'FAIL'}",
        "",
        timer.table(),
        "",
    ]
    (out / "block_report.txt").write_text("\n".join(lines))
    (out / "block_report.json").write_text(json.dumps(r, indent=1) + "\n")
    (out / "timings.txt").write_text(timer.table() + "\n")
    print("\n".join(lines))


@kit.main_guard
def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("outdir")
    ap.add_argument("--cell", default="ec_c2_1", help="section of block/celement.cfg")
    ap.add_argument("--rows", type=int, help="core rows of unithd (default: celement.cfg core)")
    ap.add_argument("--sites", type=int, help="core width in unithd sites")
    ap.add_argument("--margin-x", type=float, default=0.46, help="die margin left and right, um")
    ap.add_argument("--margin-y", type=float, default=0.0,
                    help="die margin below and above, um (rows snap to 2.72 um steps)")
    ap.add_argument("--util", type=float, default=None,
                    help="size the core by utilization (percent) instead of rows x sites")
    a = ap.parse_args(argv)
    try:
        r = build(Path(a.outdir), a.cell, a.rows, a.sites, a.util, a.margin_x, a.margin_y)
    except ToolError as e:
        print(f"block.build: {e}", file=sys.stderr)
        return 1
    return 0 if r["pass"] else 1


if __name__ == "__main__":
    sys.exit(main())
