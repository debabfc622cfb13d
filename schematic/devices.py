"""Devices shared by the cells' hand-written Hdl21 schematics (cells/<cell>/<cell>.schematic.py)."""
import hdl21 as h
from sky130_hdl21 import MosParams
from sky130_hdl21.primitives import PMOS_1p8V_HIGH

# Not among sky130-hdl21's primitives: the W < 0.42 NMOS of the cell rows.
SpecialNfet = h.ExternalModule(
    name="sky130_fd_pr__special_nfet_01v8",
    port_list=[h.Inout(name=n) for n in "dgsb"],
    paramtype=MosParams,
)
Pfet = PMOS_1p8V_HIGH
NP = MosParams(w=0.36, l=0.15)   # the cell rows' minimum NMOS
PP = MosParams(w=0.42, l=0.15)   # the minimum pfet_01v8_hvt


def nfet(d, g, s, b):
    """A minimum cell-row NMOS (W 0.36, L 0.15)."""
    return SpecialNfet(NP)(d=d, g=g, s=s, b=b)


def pfet(d, g, s, b):
    """A minimum PMOS (pfet_01v8_hvt W 0.42, L 0.15)."""
    return Pfet(PP)(d=d, g=g, s=s, b=b)
