"""Add the kit's full-width implant bands to a cell in a GDS file.

Magic draws nsdm/psdm/hvtp only as a halo around each diffusion, which
leaves gaps below the 0.38 um implant spacing against a neighbour's implant
(the kit's tap cell, for one). Kit cells carry full-width bands instead; we
add the same bands so our cells abut any kit cell.
"""
import sys

import klayout.db as db

# (layer, datatype): (y0, y1) in um, each spanning the cell's full width
BANDS = {
    (93, 44): (-0.19, 1.015),   # nsdm under the n row and the VGND rail
    (94, 20): (1.355, 2.91),    # psdm over the p row and the VPWR rail
    (78, 44): (1.25, 2.72),     # hvtp: the p devices are pfet_01v8_hvt
}


def add_bands(gds_in, gds_out, cell, width_um):
    ly = db.Layout()
    ly.read(str(gds_in))
    target = ly.cell(cell)
    if target is None:
        raise ValueError(f"{gds_in} has no cell {cell}")
    for (layer, dt), (y0, y1) in BANDS.items():
        li = ly.layer(layer, dt)
        target.shapes(li).insert(db.DBox(0, y0, width_um, y1))
    ly.write(str(gds_out))


if __name__ == "__main__":
    add_bands(sys.argv[1], sys.argv[2], sys.argv[3], float(sys.argv[4]))
