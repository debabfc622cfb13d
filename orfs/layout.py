"""Layout checks of a routed design's merged GDS, shared by the recipe's checks
(orfs/check.py, orfs/lvs.py) and the block sign-off (block/): pins drawn as metal,
Magic's drc(full), Magic's extraction for LVS, and netgen against a power-pin netlist."""
import re
from pathlib import Path

import klayout.db as db

from common import kit
from common.run import ToolError
from signoff.lvs import lvs as signoff_lvs
from signoff.magic import magic

# sky130 metals li1, met1..met5: GDS layer numbers, pin and drawing datatypes
METALS, PIN_DT, DRAWING_DT = range(67, 73), 16, 20


def fresh(*paths):
    """Delete what a stage is about to write: an OUTDIR used before must not let an
    earlier run's file stand in for one the tool failed to write."""
    for p in paths:
        p.unlink(missing_ok=True)


def pins_to_drawing(gds: Path, top: str):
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


def drc_magic(out: Path, gds: Path, top: str) -> int:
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


def extract(out: Path, gds: Path, top: str) -> Path:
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


def lvs(out: Path, layout_spice: Path, ref_verilog: Path, cell_spices, top: str,
        subdir="lvs"):
    """signoff.lvs: layout netlist against the power-pin Verilog, read after the kit's
    SPICE and our cells' reference SPICE (cell_spices). Returns (ok, reason)."""
    refs = [str(kit.hd("spice", "sky130_fd_sc_hd.spice")), *map(str, cell_spices)]
    return signoff_lvs(layout_spice, ref_verilog, top, out / subdir, ref_extra=refs)
