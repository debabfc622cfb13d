"""LVS of a finished OpenROAD-flow-scripts run that used the library's recipe.

    make -f $FLOW_HOME/Makefile DESIGN_CONFIG=config.mk ec-lvs     (after `make finish`)

The flow's own `make lvs` fails on sky130hd as installed (its KLayout deck cannot read a
resistor of the cells' CDL), so the recipe brings its own: the layout is 6_final.gds
through Magic's extraction (the kit's magicrc); the reference is a flat power-pin
netlist that openroad writes from 6_final.def (the same DEF the GDS was streamed from;
write_verilog of a hierarchical 6_final.odb does not match even without our cells),
read after the kit's sky130_fd_sc_hd.spice and our cells' reference SPICE (EC_SPICE);
netgen compares them with the kit's setup. It prints netgen's verdict and exits 1 on a
mismatch, a property error (a W or L past the setup's tolerance) or anything missing.

It reads the flow's variables from the environment, as ORFS exports them to the
recipe's targets: RESULTS_DIR, OBJECTS_DIR, DESIGN_NAME, TECH_LEF, SC_LEF,
ADDITIONAL_LEFS; and EC_SPICE, set by orfs/ectype_ring.mk. Work files go to
OBJECTS_DIR/ec_lvs.
"""
import os
import shutil
import sys
from pathlib import Path

from orfs.layout import extract, fresh, lvs as netgen_lvs, pins_to_drawing
from common import kit
from common.run import ToolError, run

NETLIST_TCL = """\
foreach lef {{{lefs}}} {{ read_lef $lef }}
read_def {def_path}
write_verilog -include_pwr_gnd {out}
exit
"""


def env(name: str) -> str:
    """A flow variable the recipe's target was given; missing or empty is an error."""
    value = os.environ.get(name, "").strip()
    if not value:
        raise ToolError(f"{name} is not set: run this as the recipe's target "
                        f"(make -f $FLOW_HOME/Makefile DESIGN_CONFIG=... ec-lvs)")
    return value


def flow_lefs() -> list:
    """The LEFs the flow read, in its order: tech, standard cells, ADDITIONAL_LEFS."""
    return [env("TECH_LEF"), env("SC_LEF"), *os.environ.get("ADDITIONAL_LEFS", "").split()]


def need(path: Path, what: str) -> Path:
    if not Path(path).is_file():
        raise ToolError(f"no {what} {path} (has `make finish` run?)")
    return Path(path)


def netlist_from_def(out: Path, def_path: Path, top: str, lefs: list) -> Path:
    """The flat power-pin Verilog of def_path, written by openroad."""
    v = out / f"{top}_pwr.v"
    fresh(v)
    tcl = out / "netlist.tcl"
    tcl.write_text(NETLIST_TCL.format(lefs=" ".join(map(str, lefs)), def_path=def_path, out=v))
    run(["openroad", "-exit", "-no_init", "-no_splash", str(tcl)], cwd=out, log="netlist.log")
    if not v.is_file():
        raise ToolError(f"openroad wrote no netlist {v}, see {out / 'netlist.log'}")
    return v


def ec_lvs(results: Path, out: Path, top: str, lefs: list, cell_spices: list):
    """(ok, reason): 6_final.gds of results against the netlist of 6_final.def."""
    gds_in = need(results / "6_final.gds", "final GDS")
    def_in = need(results / "6_final.def", "final DEF")
    for s in cell_spices:
        need(Path(s), "cell reference SPICE")
    if out.exists():
        shutil.rmtree(out)          # nothing of an earlier run may stand in for this one
    out.mkdir(parents=True)
    gds = out / f"{top}.gds"
    shutil.copyfile(gds_in, gds)
    # the flow writes pins on the pin datatype only; Magic reads them as metal once
    # they are on the drawing datatype too
    pins_to_drawing(gds, top)
    verilog = netlist_from_def(out, def_in, top, lefs)
    layout = extract(out, gds, top)
    return netgen_lvs(out, layout, verilog, cell_spices, top=top)


@kit.main_guard
def main(argv=None):
    try:
        results = Path(env("RESULTS_DIR"))
        out = Path(env("OBJECTS_DIR")) / "ec_lvs"
        ok, reason = ec_lvs(results, out, env("DESIGN_NAME"), flow_lefs(),
                            env("EC_SPICE").split())
    except ToolError as e:
        print(f"ec-lvs: FAIL: {e}", file=sys.stderr)
        return 1
    print(f"ec-lvs: {'PASS' if ok else 'FAIL'}: {reason} (report {out / 'lvs' / 'lvs.report'})")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
