"""Build the routed 4-stage C-element FIFO block (with one double-height flip-flop beside
it) and sign it off.

    python3 -m block.build OUTDIR [--cell ec_c2_1] [--flipflop ec_dff_c2mos_1] [--util 40]

Stages (each timed; the table is printed and written to OUTDIR/timings.txt):
  netlist   block/fifo4.v with the C-element and the flip-flop mapped onto the chosen cells
            (block/celement.cfg, block/flipflop.cfg)
  openroad  block/flow.tcl: floorplan (single rows and the flip-flop's double rows), taps,
            PDN, check_power_grid of VPWR and VGND, place, global + detailed route, fill,
            DEF, power-pin Verilog (its own sub-stages are timed too)
  merge     ORFS util/def2stream.py under `klayout -zz`: DEF + kit GDS + our cells' GDS
  drc_magic Magic `drc(full)` on the merged GDS, `drc list count total`
  drc_klayout  the kit's sky130A.lydrc, items counted in the lyrdb
  drc_mr    the kit's second deck sky130A_mr.drc (signoff.klayout_drc.mr_drc), top cell fifo4
  extract   Magic extraction to SPICE (ext2spice lvs)
  lvs       signoff.lvs (netgen) against the power-pin Verilog, kit SPICE and our cells'
            reference SPICE

Writes OUTDIR/block_report.txt, which lists every failure; exits 1 on any (route
violations, a power grid check that fails or gave no verdict, a single row without a tap
or a fill cell, a double-height cell off its double row, DRC errors, LVS mismatch, a tool
error, a report or log line missing or unparsed) and 3 (`nokit: ...`) when the kit is
missing.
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
FF_CFG = HERE / "flipflop.cfg"
# Sites of our own (ec_dbl, the double-height site): read after the kit's tech LEF.
SITES_LEF = REPO / "tech" / "ec_sites.lef"
ROW_H = 2.72
FILL_CELLS = ["sky130_fd_sc_hd__fill_1", "sky130_fd_sc_hd__fill_2",
              "sky130_fd_sc_hd__fill_4", "sky130_fd_sc_hd__fill_8"]
TAP_CELL = "sky130_fd_sc_hd__tapvpwrvgnd_1"
SITE_W = 0.46


def flow_home() -> Path:
    return Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))


# ---------------------------------------------------------------- cell choice

def load_section(cfg: Path, name: str) -> dict:
    """One cell's section of celement.cfg or flipflop.cfg, with paths resolved."""
    cp = configparser.ConfigParser()
    if not cp.read(cfg):
        raise SystemExit(f"block.build: no config file {cfg}")
    if name not in cp:
        raise SystemExit(f"block.build: no section [{name}] in {cfg}")
    subst = {"repo": str(REPO), "build": str(BUILD), "hd": str(kit.hd())}
    sec = cp[name]
    files = {k: (Path(sec.get(k, "").format(**subst)) if sec.get(k, "").strip() else None)
             for k in ("lef", "lib", "gds", "spice")}
    missing = [str(p) for p in files.values() if p is not None and not p.exists()]
    if missing:
        raise SystemExit(f"block.build: cell [{name}] of {cfg} is missing {missing} "
                         f"(sign the cell off first: make cell CELL={sec['cell']}, or for a "
                         f"new cell python -m signoff.cell {sec['cell']} --update)")
    pins = {}
    for item in sec["pins"].split():
        k, v = item.split("=")
        pins[k] = v.split(",")
    core = sec.get("core", "").strip()
    return dict(name=name, cell=sec["cell"], pins=pins, site=sec.get("site", "unithd").strip(),
                core=tuple(int(x) for x in core.split("x")) if core else None, **files)


def load_celement(name="ec_c2_1"):
    """The C-element section of block/celement.cfg."""
    return load_section(CFG, name)


def load_flipflop(name="ec_dff_c2mos_1", cfg=None):
    """The flip-flop section of block/flipflop.cfg (or of another file with the same form,
    e.g. a stand-in's views)."""
    return load_section(Path(cfg or FF_CFG), name)


def lef_width(lef: Path, macro: str) -> float:
    """SIZE x of one MACRO in a LEF file, in um."""
    size = lef_sizes(lef.read_text()).get(macro)
    if not size:
        raise SystemExit(f"block.build: no MACRO {macro} in {lef}")
    return size[0]


def auto_core(ce: dict, ff: dict):
    """(rows, sites) for a cell with no `core` in celement.cfg: two rows (one double row)
    holding the four C-elements and four inv_1, the flip-flop across both rows, 5 spare
    sites per row, and the taps: one per row, two when the row is wider than 14 um
    (flow.tcl then puts one at each end). A sweep with a stand-in flip-flop of 7 sites
    routed at 37 to 39 and 42 to 46 sites, not at 40 and 41 (global route congestion
    by the pins on the left edge)."""
    w_c = lef_width(ce["lef"] or kit.hd("lef", "sky130_fd_sc_hd.lef"), ce["cell"])
    w_i = lef_width(kit.hd("lef", "sky130_fd_sc_hd.lef"), "sky130_fd_sc_hd__inv_1")
    logic = 4 * round(w_c / SITE_W) + 4 * round(w_i / SITE_W)
    sites = -(-logic // 2) + round(lef_width(ff["lef"], ff["cell"]) / SITE_W) + 5
    return 2, sites + (1 if sites * SITE_W > 14.0 else 0)


def map_cell(text: str, src_cell: str, pins, sec: dict, count: int) -> str:
    """text with each src_cell instance rewritten for the cell of config section sec."""
    inst = re.compile(r"\b%s\s+(\w+)\s*\(([^;]*)\)\s*;" % src_cell, re.S)

    def repl(m):
        conns = dict(re.findall(r"\.(\w+)\s*\(\s*([\w\[\]]+)\s*\)", m.group(2)))
        out = []
        for pin in pins:
            for target in sec["pins"][pin]:
                out.append(f".{target}({conns[pin]})")
        return f"{sec['cell']} {m.group(1)} ({', '.join(out)});"

    mapped, n = inst.subn(repl, text)
    if n != count:
        raise SystemExit(f"block.build: expected {count} {src_cell} instances, found {n}")
    return mapped


def map_netlist(src: Path, ce: dict, ff: dict) -> str:
    """block/fifo4.v with the ec_c2_1 and ec_dff_c2mos_1 instances rewritten for the
    chosen cells."""
    text = map_cell(src.read_text(), "ec_c2_1", ("A", "B", "Y"), ce, 4)
    return map_cell(text, "ec_dff_c2mos_1", ("CLK", "D", "Q"), ff, 1)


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


def fresh(*paths):
    """Delete what a stage is about to write: an OUTDIR used before must not let an
    earlier run's file stand in for one the tool failed to write."""
    for p in paths:
        p.unlink(missing_ok=True)


def timed(timer, name, fn, *a, **k):
    t = time.monotonic()
    try:
        return fn(*a, **k)
    finally:
        timer.add(name, time.monotonic() - t)


def openroad(out: Path, verilog: Path, cells: list, fp: dict, timer):
    """block/flow.tcl on the mapped netlist; cells are the config sections of our cells
    (their LEF, Liberty and, for a double-height cell, its site)."""
    env = dict(os.environ)
    env.update(PDK_ROOT=str(kit.kit_root().parent), FLOW_HOME=str(flow_home()),
               EC_VERILOG=str(verilog), EC_TOP=TOP, EC_OUT=str(out), EC_SITES_LEF=str(SITES_LEF),
               EC_CELL_LEF=" ".join(str(c["lef"]) for c in cells if c["lef"]),
               # one library file holds every cell: read it once
               EC_CELL_LIB=" ".join(dict.fromkeys(str(c["lib"]) for c in cells if c["lib"])),
               EC_ADDITIONAL_SITES=" ".join(sorted({c["site"] for c in cells} - {"unithd"})),
               **{k: str(v) for k, v in fp.items() if v is not None})
    fresh(out / f"{TOP}.def", out / f"{TOP}_pwr.v", out / "route_drc.rpt")
    try:
        log = run(["openroad", "-exit", "-no_init", "-threads", "2", str(HERE / "flow.tcl")],
                  cwd=out, log="openroad.log", env=env)
    except ToolError as e:
        text = (out / "openroad.log").read_text() if (out / "openroad.log").exists() else ""
        noacc = sorted(set(re.findall(r"No access point for (\S+ \(\S+\))", text)))
        if noacc:
            raise ToolError(f"detailed_route found no access point for {', '.join(noacc)}: "
                            f"the pin cannot be reached from met1 in the cell's LEF "
                            f"(log {out / 'openroad.log'})") from e
        raise
    info = read_flow_log(log, out / "openroad.log", timer)
    info["route_violations"] = route_violations(out / "route_drc.rpt", info.pop("drvs"))
    return info


def read_flow_log(log: str, where, timer=None) -> dict:
    """The EC_ lines flow.tcl prints: stage times, the power-grid verdict per net
    (power_grid {net: "ok" | "fail ..."}), die and core boxes, and the router's count of
    violations (drvs). A line that does not parse, or a missing die, core or count, is a
    ToolError naming it (where: the log's path, for the message)."""
    info = {"power_grid": {}}
    for n, line in enumerate(log.splitlines(), 1):
        f = line.split()
        if not f or not f[0].startswith("EC_"):
            continue
        try:
            if f[0] == "EC_STAGE":
                if timer is not None:
                    timer.add("  or:" + f[1], float(f[2]))
            elif f[0] == "EC_PGRID":
                # a net with two verdicts keeps the first that is not ok
                if info["power_grid"].get(f[1], "ok") == "ok":
                    info["power_grid"][f[1]] = " ".join(f[2:])
            elif f[0] in ("EC_DIE", "EC_CORE"):
                box = [float(x) for x in f[1:]]
                if len(box) != 4:
                    raise ValueError("not 4 numbers")
                info[f[0][3:].lower()] = box
            elif f[0] == "EC_ROUTE_DRVS":
                (count,) = f[1:]
                info["drvs"] = int(count)
        except (ValueError, IndexError) as e:
            raise ToolError(f"{where}:{n}: unparsed line '{line.strip()}' ({e})")
    missing = [tag for k, tag in (("die", "EC_DIE"), ("core", "EC_CORE"),
                                  ("drvs", "EC_ROUTE_DRVS")) if k not in info]
    if missing:
        raise ToolError(f"{where}: flow.tcl printed no {', '.join(missing)} line")
    return info


ROUTE_RECORD = ("violation type:", "srcs:", "bbox")


def route_violations(rpt: Path, drvs: int) -> int:
    """Violations detailed_route left: the larger of its own count (drvs, printed by
    flow.tcl) and the records of its report rpt (one "violation type:" line each). A
    missing report, or a line of it that belongs to no record, is a ToolError: an empty
    report is read as zero only when the file is there."""
    if not rpt.is_file():
        raise ToolError(f"detailed_route wrote no report {rpt}")
    records = 0
    for n, line in enumerate(rpt.read_text().splitlines(), 1):
        s = line.strip()
        if not s:
            continue
        if not s.startswith(ROUTE_RECORD):
            raise ToolError(f"{rpt}:{n}: unparsed line '{s}'")
        records += s.startswith("violation type:")
    return max(records, drvs)


def power_grid_failures(pg: dict) -> list:
    """check_power_grid must have said ok for both nets; a net with no verdict line, or
    any other verdict, is a failure naming the net."""
    return [f"check_power_grid {net}: {pg[net]}" if net in pg else
            f"check_power_grid {net}: no verdict line"
            for net in ("VPWR", "VGND") if pg.get(net) != "ok"]


def merge_gds(out: Path, cells: list) -> Path:
    """DEF + kit GDS + our cells' GDS -> OUTDIR/fifo4.gds, through ORFS's def2stream.py."""
    fh = flow_home()
    lefs = [kit.hd("techlef", "sky130_fd_sc_hd__nom.tlef"), SITES_LEF,
            kit.hd("lef", "sky130_fd_sc_hd.lef")]
    lefs += [c["lef"] for c in cells if c["lef"]]
    lyt = out / "klayout.lyt"
    fresh(lyt, out / f"{TOP}.gds")
    run([sys.executable, str(fh / "util/generate_klayout_tech.py"),
         "--template", str(fh / "platforms/sky130hd/sky130hd.lyt"), "--output", str(lyt),
         "--lef-files", *map(str, lefs), "--reference-dir", str(out)],
        cwd=out, log="klayout_tech.log")
    gdss = [str(kit.hd("gds", "sky130_fd_sc_hd.gds"))]
    gdss += [str(c["gds"]) for c in cells if c["gds"]]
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


def pins_to_drawing(gds: Path, top: str = TOP):
    """Copy every metal pin shape (datatype 16) of cell top onto the drawing datatype (20).

    def2stream writes the block's IO and power pins on the pin datatype only. They are
    real metal, and sky130A.lydrc and Magic count them as such, but sky130A_mr.drc counts
    only datatype 20: a route ending at a pin then leaves a short stub there (m3.6,
    met3 minimum area). Drawing the pins as metal is the truth, not a waiver."""
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    if cell is None:
        raise ToolError(f"{gds}: no cell {top}")
    for layer in METALS:
        pin = ly.find_layer(layer, PIN_DT)
        if pin is not None:
            cell.shapes(ly.layer(layer, DRAWING_DT)).insert(cell.shapes(pin))
    ly.write(str(gds))


def drc_magic(out: Path, gds: Path, top: str = TOP) -> int:
    """Magic drc(full) errors in cell top of gds (Magic's own count)."""
    text = magic(out, f"""
gds read {gds}
load {top}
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
    return magic_drc_count(text, out / "magic_drc.log")


def magic_drc_count(text: str, where) -> int:
    """The count Magic printed on its one EC_MAGIC_DRC line; no such line, two of them,
    or one that is not a whole number is a ToolError (where: the log, for the message)."""
    lines = re.findall(r"^EC_MAGIC_DRC\b(.*)$", text, re.M)
    if len(lines) != 1 or not re.fullmatch(r"\s*\d+\s*", lines[0]):
        raise ToolError(f"Magic DRC printed {len(lines)} count lines "
                        f"({'; '.join(l.strip() for l in lines) or 'none'}), not one whole "
                        f"number, see {where}")
    return int(lines[0])


def drc_klayout(out: Path, gds: Path) -> int:
    """Items of the kit's sky130A.lydrc with its front-end rules on (signoff.klayout_drc,
    the same run-time copy of the deck as a cell's sign-off)."""
    return len(klayout_drc(gds, out / "drc_klayout"))


def drc_mr(out: Path, gds: Path) -> int:
    """Items of sky130A_mr.drc (feol, beol, offgrid on): it counts only the drawing
    datatype of each metal and checks rules sky130A.lydrc lacks."""
    return len(mr_drc(gds, out / "drc_mr", top=TOP))


def extract(out: Path, gds: Path, top: str = TOP) -> Path:
    """Magic's LVS netlist of cell top of gds, OUT/<top>_extracted.spice. `extract no all`
    leaves out the capacitances, which `ext2spice lvs` does not write anyway: on ORFS's
    gcd the same netlist came in 5 s instead of 5 minutes."""
    sp = out / f"{top}_extracted.spice"
    fresh(sp)
    (out / "ext").mkdir(exist_ok=True)
    magic(out, f"""
gds read {gds}
load {top}
select top cell
extract path {out / 'ext'}
extract no all
extract all
ext2spice lvs
ext2spice -p {out / 'ext'} -o {sp}
""", "magic_extract")
    if not sp.exists():
        raise ToolError(f"Magic extraction wrote no netlist, see {out / 'magic_extract.log'}")
    return sp


def lvs(out: Path, layout_spice: Path, ref_verilog: Path, cell_spices, subdir="lvs",
        top: str = TOP):
    """signoff.lvs: layout netlist against the power-pin Verilog, read after the kit's
    SPICE and our cells' reference SPICE (cell_spices). Returns (ok, reason)."""
    refs = [str(kit.hd("spice", "sky130_fd_sc_hd.spice")), *map(str, cell_spices)]
    return signoff_lvs(layout_spice, ref_verilog, top, out / subdir, ref_extra=refs)


# ---------------------------------------------------------------- main

def build(out: Path, cell="ec_c2_1", rows=None, sites=None, util=None,
          margin_x=0.46, margin_y=0.0, flipflop="ec_dff_c2mos_1", ff_cfg=None):
    """Run every stage into out; return the result dict (also written to block_report.*).

    The core is rows x sites of unithd (default: `core` of the cell's section in
    celement.cfg, else auto_core), or sized by util (percent) when util is given; rows
    must be a whole number of double rows. flipflop is a section of ff_cfg (default
    block/flipflop.cfg)."""
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    timer = Timer()
    ce = load_celement(cell)
    ff = load_flipflop(flipflop, ff_cfg)
    cells = [ce, ff]
    kit.kit_root()
    t_all = time.monotonic()

    verilog = out / f"{TOP}.v"
    timed(timer, "netlist", lambda: verilog.write_text(map_netlist(HERE / "fifo4.v", ce, ff)))
    if not (rows and sites):
        rows, sites = ce["core"] or auto_core(ce, ff)
    fp = (dict(EC_CORE_UTIL=util) if util else
          dict(EC_CORE_ROWS=rows, EC_CORE_SITES=sites, EC_MARGIN_X=margin_x, EC_MARGIN_Y=margin_y))
    info = timed(timer, "openroad", openroad, out, verilog, cells, fp, timer)
    placed = double_height_placement(out / f"{TOP}.def", {ff["cell"]})
    gds = timed(timer, "merge", merge_gds, out, cells)
    drc_m = timed(timer, "drc_magic", drc_magic, out, gds)
    drc_k = timed(timer, "drc_klayout", drc_klayout, out, gds)
    drc_r = timed(timer, "drc_mr", drc_mr, out, gds)
    sp = timed(timer, "extract", extract, out, gds)
    spices = [str(c["spice"]) for c in cells if c["spice"]]
    ok, final = timed(timer, "lvs", lvs, out, sp, out / f"{TOP}_pwr.v", spices)
    timer.add("total", time.monotonic() - t_all)

    die, core = info["die"], info["core"]
    dw, dh = die[2] - die[0], die[3] - die[1]
    cw, ch = core[2] - core[0], core[3] - core[1]
    counts = cell_counts(out / f"{TOP}.def")
    res = dict(
        celement=ce["cell"], config=ce["name"], flipflop=ff["cell"], cell_spices=spices,
        die_um=[dw, dh], die_area_um2=round(dw * dh, 4),
        core_um=[cw, ch], core_area_um2=round(cw * ch, 4),
        cells=counts, route_violations=info["route_violations"],
        power_grid=info["power_grid"], double_height=placed,
        drc_magic=drc_m, drc_klayout=drc_k, drc_mr=drc_r, lvs=final, lvs_ok=ok,
        timings={n.strip(): round(s, 3) for n, s in timer.rows})
    res["failures"] = failures(res)
    res["pass"] = not res["failures"]
    write_report(out, res, timer)
    return res


def failures(r: dict) -> list:
    """Every reason the block fails, each naming what failed; empty when it passes. A
    figure that is missing (None or absent) fails like a wrong one."""
    out = []
    if r.get("route_violations") != 0:
        out.append(f"route violations: {r.get('route_violations')} (limit 0)")
    out += power_grid_failures(r.get("power_grid") or {})
    placed = r.get("double_height") or []
    if len(placed) != 1:
        out.append(f"double height: {len(placed)} flip-flop instances found, not 1")
    out += [f"double height: {placement_line(p)}" for p in placed if not p["ok"]]
    for key, deck in (("drc_magic", "Magic drc(full)"), ("drc_klayout", "KLayout sky130A.lydrc"),
                      ("drc_mr", "KLayout sky130A_mr.drc")):
        if r.get(key) != 0:
            out.append(f"DRC {deck}: {r.get(key)} items (limit 0)")
    if r.get("lvs_ok") is not True:
        out.append(f"LVS: {r.get('lvs', 'no verdict')}")
    cells = r.get("cells") or {}
    for kind in ("tap", "fill"):
        rows = cells.get(f"rows_without_{kind}")
        if rows is None:
            out.append(f"rows without {kind}: not counted")
        out += [f"row {row} has no {kind} cell" for row in rows or []]
    if not cells.get("rows"):
        out.append("no unithd row in the DEF")
    return out


def def_rows(text: str) -> list:
    """ROW lines of a DEF: dicts of name, site, x, y (dbu), orient, count, step."""
    return [dict(name=m[0], site=m[1], x=int(m[2]), y=int(m[3]), orient=m[4], count=int(m[5]),
                 step=int(m[6]))
            for m in re.findall(r"^ROW\s+(\S+)\s+(\S+)\s+(-?\d+)\s+(-?\d+)\s+(\S+)\s+DO\s+(\d+)"
                                r"\s+BY\s+\d+\s+STEP\s+(\d+)", text, re.M)]


def followpins(text: str) -> dict:
    """{net: [(x0, x1, y)]}: the met1 followpin rails of each special net, in dbu."""
    spec = text[text.index("\nSPECIALNETS"):text.index("END SPECIALNETS")]
    rails = {}
    for net in re.split(r"\n\s+- ", spec)[1:]:
        name = net.split()[0]
        rails[name] = [(min(int(a), int(c)), max(int(a), int(c)), int(b))
                       for a, b, c, _ in re.findall(
                           r"met1 \d+ \+ SHAPE FOLLOWPIN \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)",
                           net)]
    return rails


def double_height_placement(def_path: Path, masters, ground="VGND", power="VPWR",
                            site="unithd") -> list:
    """Where each instance of a double-height cell (masters) sits in the routed DEF, and
    whether that is right: on a row at its y whose site is not `site` (the single rows'
    site), on a site of that row, in N or FS (the cell's VGND rails then lie on the row's outer
    edges), and the PDN's met1 rails under it are the ground net at its bottom and top
    edges and the power net in its middle (ORFS's sky130hd names them VSS and VDD)."""
    text = def_path.read_text()
    units = re.search(r"UNITS DISTANCE MICRONS (\d+)", text)
    if not units or "\nSPECIALNETS" not in text or "END COMPONENTS" not in text:
        raise ToolError(f"{def_path}: no UNITS, SPECIALNETS or COMPONENTS")
    units = int(units.group(1))
    rows = def_rows(text)
    rails = followpins(text)
    comp = text[text.index("COMPONENTS"):text.index("END COMPONENTS")]
    h = round(2 * ROW_H * units)   # double height

    def rail(net, x, y):
        return any(x0 <= x < x1 and y_ == y for x0, x1, y_ in rails.get(net, []))

    found = []
    for inst, master, x, y, orient in re.findall(
            r"^\s*-\s+(\S+)\s+(\S+)[^;]*?\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(\S+)", comp, re.M):
        if master not in masters:
            continue
        x, y = int(x), int(y)
        row = next((r for r in rows if r["y"] == y and r["site"] != site
                    and r["x"] <= x < r["x"] + r["count"] * r["step"]
                    and (x - r["x"]) % r["step"] == 0), None)
        rails_ok = rail(ground, x, y) and rail(ground, x, y + h) and rail(power, x, y + h // 2)
        found.append(dict(inst=inst, master=master, x_um=x / units, y_um=y / units,
                          orient=orient, row=row["name"] if row else None,
                          site=row["site"] if row else None, rails_ok=rails_ok,
                          ok=bool(row) and orient in ("N", "FS") and rails_ok))
    return found


def cell_counts(def_path: Path) -> dict:
    """Instances by kind, and the unithd rows (by name) lacking a tap or a fill cell, from
    the routed DEF. A DEF without COMPONENTS, or with a component line that does not
    parse (fewer placed components read than COMPONENTS declares), is a ToolError."""
    text = def_path.read_text()
    m = re.search(r"^COMPONENTS\s+(\d+)\s*;(.*?)^END COMPONENTS", text, re.M | re.S)
    if not m:
        raise ToolError(f"{def_path}: no COMPONENTS section")
    comps = re.findall(r"^\s*-\s+\S+\s+(\S+)[^;]*?\(\s*(-?\d+)\s+(-?\d+)\s*\)",
                       m.group(2), re.M)
    if len(comps) != int(m.group(1)):
        raise ToolError(f"{def_path}: COMPONENTS {m.group(1)}, but {len(comps)} placed "
                        f"components read")
    rows = [r for r in def_rows(text) if r["site"] == "unithd"]   # taps and fill go here
    kinds = {"tap": 0, "fill": 0, "logic": 0, "total": 0}
    per_row = {r["name"]: set() for r in rows}
    for master, x, y in comps:
        kind = "tap" if master == TAP_CELL else "fill" if master in FILL_CELLS else "logic"
        kinds[kind] += 1
        kinds["total"] += 1
        for r in rows:
            if r["y"] == int(y) and r["x"] <= int(x) < r["x"] + r["count"] * r["step"]:
                per_row[r["name"]].add(kind)
    kinds["rows"] = len(rows)
    kinds["rows_without_tap"] = [r["name"] for r in rows if "tap" not in per_row[r["name"]]]
    kinds["rows_without_fill"] = [r["name"] for r in rows if "fill" not in per_row[r["name"]]]
    return kinds


def placement_line(p: dict) -> str:
    return (f"{p['inst']} ({p['master']}) at ({p['x_um']:.3f}, {p['y_um']:.3f}) um {p['orient']}, "
            f"row {p['row']} ({p['site']}), rails VGND/VPWR/VGND {'yes' if p['rails_ok'] else 'NO'}"
            f": {'ok' if p['ok'] else 'WRONG'}")


def write_report(out: Path, r: dict, timer: Timer):
    c = r["cells"]
    lines = [
        f"block {TOP}: 4-stage C-element FIFO control and a double-height flip-flop",
        f"C-element cell      {r['celement']} (config [{r['config']}])",
        f"flip-flop cell      {r['flipflop']}",
        f"die                 {r['die_um'][0]:.3f} x {r['die_um'][1]:.3f} um = {r['die_area_um2']:.3f} um2",
        f"core                {r['core_um'][0]:.3f} x {r['core_um'][1]:.3f} um = {r['core_area_um2']:.3f} um2",
        f"cells               {c['total']} ({c['logic']} logic, {c['tap']} tap, {c['fill']} fill)"
        f" in {c['rows']} rows",
        f"rows without tap    {len(c['rows_without_tap'])}  without fill {len(c['rows_without_fill'])}"
        + (f"  (tap: {' '.join(c['rows_without_tap'])}; fill: {' '.join(c['rows_without_fill'])})"
           if c["rows_without_tap"] or c["rows_without_fill"] else ""),
        *[f"double height       {placement_line(p)}" for p in r["double_height"]],
        *([] if r["double_height"] else ["double height       no instance found: WRONG"]),
        f"route violations    {r['route_violations']}",
        *[f"check_power_grid    {net} {r['power_grid'].get(net, 'no verdict')}"
          for net in ("VPWR", "VGND")],
        f"DRC Magic drc(full) {r['drc_magic']}",
        f"DRC KLayout sky130A {r['drc_klayout']} (kit deck, FEOL switched on)",
        f"DRC KLayout MR      {r['drc_mr']} (kit sky130A_mr.drc, feol beol offgrid)",
        f"LVS netgen          {r['lvs']}",
        f"result              {'PASS' if r['pass'] else 'FAIL'}",
        *[f"  fails: {f}" for f in r["failures"]],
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
    ap.add_argument("--rows", type=int,
                    help="core rows of unithd, even: whole double rows (default: celement.cfg core)")
    ap.add_argument("--sites", type=int, help="core width in unithd sites")
    ap.add_argument("--margin-x", type=float, default=0.46, help="die margin left and right, um")
    ap.add_argument("--margin-y", type=float, default=0.0,
                    help="die margin below and above, um (rows snap to 2.72 um steps)")
    ap.add_argument("--util", type=float, default=None,
                    help="size the core by utilization (percent) instead of rows x sites")
    ap.add_argument("--flipflop", default="ec_dff_c2mos_1", help="section of the flip-flop config")
    ap.add_argument("--ff-cfg", help="flip-flop config file (default block/flipflop.cfg)")
    a = ap.parse_args(argv)
    try:
        r = build(Path(a.outdir), a.cell, a.rows, a.sites, a.util, a.margin_x, a.margin_y,
                  a.flipflop, a.ff_cfg)
    except ToolError as e:
        print(f"block.build: {e}", file=sys.stderr)
        return 1
    return 0 if r["pass"] else 1


if __name__ == "__main__":
    sys.exit(main())
