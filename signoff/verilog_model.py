"""Run a cell's Verilog model (cells/<cell>/<cell>.v) on a vector sequence.

The extracted-netlist simulation takes its expected values from the cell's
description; the Verilog model must agree with the description on the same
vectors, so a wrong model fails before any netlist is simulated.
"""
import re
import subprocess
import tempfile
from pathlib import Path

from common.paths import cell_src

PERIOD = 10   # time units per vector; outputs are read just before the next vector


class ModelError(Exception):
    pass


def ports(src, cell):
    """Signal ports of `module cell (...)`, power pins (under USE_POWER_PINS) left out."""
    try:
        text = Path(src).read_text()
    except OSError as e:
        raise ModelError(f"{src}: cannot read the Verilog model ({e.strerror})")
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.S)
    text = re.sub(r"`ifdef\s+USE_POWER_PINS.*?`endif", "", text, flags=re.S)
    m = re.search(rf"\bmodule\s+{re.escape(cell)}\s*\((.*?)\)\s*;", text, re.S)
    if not m:
        raise ModelError(f"{src}: no module {cell}")
    return [re.split(r"\s+", p.strip())[-1] for p in m.group(1).split(",") if p.strip()]


def testbench(desc, seq):
    ins, outs = desc.inputs, desc.outputs
    conn = ", ".join(f".{p}({p})" for p in ins + outs)
    lines = [f"module tb; reg {', '.join(ins)}; wire {', '.join(outs)};",
             f"{desc.name} dut({conn});", "initial begin"]
    show = " ".join(f"{o}=%b" for o in outs)
    for v in seq:
        sets = " ".join(f"{p} = 1'b{b};" for p, b in zip(ins, v))
        lines.append(f"  {sets} #{PERIOD - 1} $display(\"@ {show}\", {', '.join(outs)}); #1;")
    lines += ["  $finish;", "end", "endmodule"]
    return "\n".join(lines) + "\n"


def run_model(desc, seq, src=None):
    """(outputs after each vector as 0/1 tuples, None for an X or Z, model path); a
    port list that is not the description's signal pins is an error. An X is
    right only where the description does not know the output either (a
    flip-flop before its first clock edge): the caller compares."""
    src = Path(src) if src else cell_src(desc.name) / f"{desc.name}.v"
    got = ports(src, desc.name)
    if sorted(got) != sorted(desc.inputs + desc.outputs):
        raise ModelError(f"{src}: ports {got} are not the signal pins "
                         f"{desc.inputs + desc.outputs} of {desc.path}")
    with tempfile.TemporaryDirectory() as d:
        tb = Path(d) / "tb.v"
        tb.write_text(testbench(desc, seq))
        comp = subprocess.run(["iverilog", "-o", f"{d}/sim", str(src), str(tb)],
                              capture_output=True, text=True)
        if comp.returncode:
            raise ModelError(f"iverilog failed on {src}:\n{comp.stderr}")
        out = subprocess.run(["vvp", "-n", f"{d}/sim"], capture_output=True, text=True).stdout
    rows = [l.split()[1:] for l in out.splitlines() if l.startswith("@ ")]
    vals = [tuple(w.split("=")[1] for w in r) for r in rows]
    if len(vals) != len(seq) or any(x not in ("0", "1", "x", "z") for r in vals for x in r):
        raise ModelError(f"Verilog model {src} gave {vals[:8]} for {len(seq)} vectors")
    return [tuple(int(x) if x in "01" else None for x in r) for r in vals], src
