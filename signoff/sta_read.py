"""OpenSTA reads a cell's Liberty file and times a two-instance netlist of it.

    python3 -m signoff.sta_read LIB CELL [--desc FILE]

The kit's sky130_fd_sc_hd tt Liberty is read first, so the cell library is
checked the way a block uses it: beside the kit's, in one STA session.
Netlist (written to build/<cell>/sta/): the output of u1 drives u2's first
input that has an arc to that output (from the cell's description); every
other input is a port. The path in1 -> u1 -> u2 -> out is reported. A
flip-flop's output drives u2's first data input instead, both clocked from one
port clk: the path clk -> u1/CLK -> u1/Q -> u2/D is reported (unconstrained
until the Liberty has setup and hold). Fails (exit 1) on any Error or Warning
from sta, on a missing path, or on a non-positive arrival time.
"""
import argparse
import re
import sys
from pathlib import Path

from common import description, kit
from common.kit import main_guard
from common.paths import cell_build
from common.run import run


def chain(desc):
    """(u1's output, u2's input it drives): an arc's two ends, or for a flip-flop its
    output and first data input (its only arc starts at the clock)."""
    if desc.clock is not None:
        return desc.outputs[0], next(p for p in desc.inputs if p != desc.clock)
    arc = desc.arcs()[0]
    return arc.out, arc.pin


def verilog(desc):
    out, chained = chain(desc)
    clock = [desc.clock] if desc.clock else []      # one port for both instances
    others = [p for p in desc.inputs if p != chained and p not in clock]
    ports = ["in1"] + ["clk"] * len(clock) + [f"s{k}_{p}" for k in (1, 2) for p in others] + ["out"]
    lines = [f"module {desc.name}_pair ({', '.join(ports)});",
             f"  input {', '.join(ports[:-1])};", "  output out;", "  wire n1;"]
    for k, (src, dst) in enumerate((("in1", "n1"), ("n1", "out")), 1):
        conn = [f".{chained}({src})"] + [f".{c}(clk)" for c in clock] \
            + [f".{p}(s{k}_{p})" for p in others] + [f".{out}({dst})"]
        conn += [f".{o}()" for o in desc.outputs if o != out]
        lines.append(f"  {desc.name} u{k} ({', '.join(conn)});")
    return "\n".join(lines) + "\nendmodule\n"


def tcl(kit_lib, lib, vfile, top, desc):
    if desc.clock is not None:
        return clocked_tcl(kit_lib, lib, vfile, top, desc)
    return f"""read_liberty {kit_lib}
read_liberty {Path(lib).resolve()}
read_verilog {vfile}
link_design {top}
create_clock -name vclk -period 10
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
set_input_transition 0.05 [all_inputs]
set_load 0.005 [get_ports out]
report_checks -from [get_ports in1] -to [get_ports out] -path_delay max -fields {{slew cap}} -digits 4
report_checks -from [get_ports in1] -to [get_ports out] -path_delay min -digits 4
"""


def clocked_tcl(kit_lib, lib, vfile, top, desc):
    """A real clock on port clk; the reported path runs from u1's clock pin through
    u1's output to u2's data input."""
    out, chained = chain(desc)
    through = f"-through [get_pins u1/{out}] -through [get_pins u2/{chained}] -unconstrained"
    return f"""read_liberty {kit_lib}
read_liberty {Path(lib).resolve()}
read_verilog {vfile}
link_design {top}
create_clock -name clk -period 10 [get_ports clk]
set_input_delay 0 -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay 0 -clock clk [all_outputs]
set_input_transition 0.05 [all_inputs]
set_load 0.005 [get_ports out]
report_checks {through} -path_delay max -fields {{slew cap}} -digits 4
report_checks {through} -path_delay min -digits 4
"""


def check(lib, desc):
    """Run sta; return (ok, problems, report text)."""
    folder = cell_build(desc.name) / "sta"
    folder.mkdir(parents=True, exist_ok=True)
    top = f"{desc.name}_pair"
    (folder / f"{top}.v").write_text(verilog(desc))
    kit_lib = kit.hd("lib", "sky130_fd_sc_hd__tt_025C_1v80.lib")
    (folder / "read.tcl").write_text(tcl(kit_lib, lib, f"{top}.v", top, desc))
    text = run(["sta", "-no_init", "-no_splash", "-exit", "read.tcl"], folder, "sta.log",
               check=False)
    problems = [l for l in text.splitlines() if re.search(r"\b(Error|Warning)\b", l)]
    # first "data arrival time" of each reported path (the later one is negated)
    arr = []
    for part in text.split("Path Type:")[1:]:
        m = re.search(r"([-0-9.]+)\s+data arrival time", part)
        if m:
            arr.append(float(m.group(1)))
    if len(arr) < 2:
        problems.append("no max/min path reported through u1 and u2")
    elif min(arr) <= 0:
        problems.append(f"non-positive arrival time {arr}")
    for inst in ("u1/", "u2/"):
        if inst not in text:
            problems.append(f"path does not pass through {inst[:-1]}")
    return not problems, problems, text


@main_guard
def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("lib")
    ap.add_argument("cell")
    ap.add_argument("--desc", help="the cell description (default cells/CELL/CELL.toml)")
    a = ap.parse_args(argv)
    kit.kit_root()
    desc = description.load_or_exit(a.cell, a.desc, "sta_read")
    ok, problems, text = check(a.lib, desc)
    print(text)
    for p in problems:
        print("sta_read problem:", p)
    print("sta_read:", "PASS" if ok else "FAIL")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
