"""Wall time of each stage, for ec_c2_1 and for the routed block. Prints, asserts nothing.

    python -m bench.bench [OUTDIR]     (default build/bench)

The cell runs in check mode (committed views are compared, not rewritten).
"""
import sys
import time
from pathlib import Path

from block import build as block
from common.kit import main_guard
from common.paths import BUILD
from signoff.cell import Signoff


@main_guard
def main(argv):
    out = Path(argv[0]) if argv else BUILD / "bench"
    t0 = time.monotonic()
    cell_times = Signoff("ec_c2_1").run()
    t1 = time.monotonic()
    block.build(out / "block")
    t2 = time.monotonic()
    print("\nstage                       seconds")
    for name, t in cell_times:
        print(f"ec_c2_1 {name:<20}{t:8.2f}")
    print(f"ec_c2_1 {'total':<20}{t1 - t0:8.2f}")
    for line in (out / "block" / "timings.txt").read_text().splitlines()[1:]:
        print(f"block   {line}")
    print(f"block   {'(with python)':<20}{t2 - t1:8.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
