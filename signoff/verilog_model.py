"""Run a cell's Verilog model (cells/<cell>/<cell>.v) on a vector sequence.

The extracted-netlist simulation compares its samples with these values, so
the Verilog model, not a second copy of the logic, is the reference.
"""
import subprocess
import tempfile
from pathlib import Path

from common.paths import cell_src

PERIOD = 10   # time units per vector; Y is read just before the next vector


def testbench(cell, seq):
    lines = [f"module tb; reg A, B; wire Y; {cell} dut(.A(A), .B(B), .Y(Y));", "initial begin"]
    for a, b in seq:
        lines.append(f"  A = 1'b{a}; B = 1'b{b}; #{PERIOD - 1} $display(\"Y=%b\", Y); #1;")
    lines += ["  $finish;", "end", "endmodule"]
    return "\n".join(lines) + "\n"


def run_model(cell, seq, src=None):
    """Y after each vector of seq, as 0/1 (an X or Z is an error)."""
    src = src or cell_src(cell) / f"{cell}.v"
    with tempfile.TemporaryDirectory() as d:
        tb = Path(d) / "tb.v"
        tb.write_text(testbench(cell, seq))
        comp = subprocess.run(["iverilog", "-o", f"{d}/sim", str(src), str(tb)],
                              capture_output=True, text=True)
        if comp.returncode:
            raise RuntimeError(f"iverilog failed on {src}:\n{comp.stderr}")
        out = subprocess.run(["vvp", "-n", f"{d}/sim"], capture_output=True, text=True).stdout
    ys = [l[2:] for l in out.splitlines() if l.startswith("Y=")]
    if len(ys) != len(seq) or any(y not in ("0", "1") for y in ys):
        raise RuntimeError(f"Verilog model of {cell} gave {ys} for {len(seq)} vectors")
    return [int(y) for y in ys]
