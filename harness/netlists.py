"""Where the harness gets a flip-flop's netlist.

  a kit cell (sky130_fd_sc_hd__*):
    extracted  the harness's own Magic extraction of the kit GDS, with parasitic
               capacitances (made at run time under build/, never committed);
    bare       the cell's subckt from the kit's SPICE (no wiring parasitics);
  a cell of ours (cells/<cell>/): its signed-off extraction, build/<cell>/<cell>.pex.spice;
  --netlist FILE: that file, as given.
Kit subckts (drivers, loads, the bare DUT) are copied at run time into the
run folder, one file each, so that no two definitions of a name meet.
"""
import re
from pathlib import Path

from common import kit
from common.paths import BUILD, cell_src
from signoff import spicebench as sb
from signoff.magic import magic

KIT_PREFIX = "sky130_fd_sc_hd__"


class UnknownCell(Exception):
    pass


def kit_spice():
    return kit.hd("spice", "sky130_fd_sc_hd.spice")


def kit_subckt(name):
    """The text of `.subckt name ... .ends` in the kit's SPICE."""
    m = re.search(r"^\.subckt %s\s.*?^\.ends" % re.escape(name), kit_spice().read_text(),
                  re.S | re.M | re.I)
    if not m:
        raise UnknownCell(f"unknown cell {name}: not in {kit_spice()}")
    return m.group(0) + "\n"


def write_kit_subckts(names, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(kit_subckt(n) for n in names))
    return path


EXTRACT_TCL = """
gds readonly true
gds read {gds}
load {cell}
select top cell
extract do local
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o {cell}.pex.spice
"""


def extract_kit_cell(cell, folder):
    """Magic extraction of a kit cell from the kit GDS, parasitic C included."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    magic(folder, EXTRACT_TCL.format(gds=kit.hd("gds", "sky130_fd_sc_hd.gds"), cell=cell),
          "extract")
    out = folder / f"{cell}.pex.spice"
    if not out.exists() or ".subckt" not in out.read_text():
        raise sb.BenchError(f"Magic wrote no netlist for {cell} (see {folder}/extract.log)")
    return out


def variants(cell, netlist=None):
    """{variant: how to make its netlist (a callable taking the run folder)}."""
    if netlist:
        path = Path(netlist)
        if not path.exists():
            raise UnknownCell(f"no netlist {path}")
        return {"given": lambda folder: path}
    if cell.startswith(KIT_PREFIX):
        kit_subckt(cell)   # unknown kit cell: an error now, before any run
        return {"extracted": lambda folder: extract_kit_cell(cell, Path(folder) / "extract"),
                "bare": lambda folder: write_kit_subckts([cell], Path(folder) / "bare.spice")}
    if (cell_src(cell)).is_dir():
        pex = BUILD / cell / f"{cell}.pex.spice"

        def ours(folder):
            if not pex.exists():
                raise UnknownCell(f"{pex} is missing: sign the cell off first "
                                  f"(make cell CELL={cell})")
            return pex
        return {"extracted": ours}
    raise UnknownCell(f"unknown cell {cell}: neither a kit cell ({KIT_PREFIX}*) "
                      f"nor a folder in cells/")


def check_pins(netlist, cell, pins):
    """Every named pin must be a port of the netlist's subckt."""
    ports = sb.subckt_ports(netlist, cell)
    missing = [p for p in pins if p.upper() not in {q.upper() for q in ports}]
    if missing:
        raise sb.BenchError(f"{netlist}: .subckt {cell} has no pin {', '.join(missing)} "
                            f"(its pins: {' '.join(ports)})")
