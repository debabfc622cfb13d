# Liberty finder against the harness's finder: ec_dff_c2mos_1

Made by `python -m harness.finder_compare` at commit 82b3915: both finders on the signed-off extraction, on the Liberty bench of harness/constraints.py (harness/finder_compare.py says how).
An entry agrees within 0.5 ps; a setup entry set by the optimum may instead lie in the flat bottom of D-to-Q (offsets whose D-to-Q is within 0.1 ps of the least, scanned every 0.2 ps within 6 ps of the harness finder's optimum, both on the scan's running median over 5 points: ngspice's D-to-Q steps by about a picosecond between some neighbouring offsets).

| corner | harness finder transients | Liberty finder transients | largest difference, agreeing entries (ps) | flat | apart |
|---|---|---|---|---|---|
| tt | 1314 | 408 | 0.395 | 2 | 0 |
| ss | 1314 | 446 | 0.472 | 4 | 0 |
| ff | 1314 | 416 | 0.410 | 0 | 0 |

Entries outside the agreement (none 'apart' is the finder's test; ps):

| corner | kind | D edge | CLK slew | D slew | harness | Liberty | difference | verdict | flat range |
|---|---|---|---|---|---|---|---|---|---|
| tt | setup | fall | 0.01 | 0.01 | 205.930 | 206.726 | +0.796 | flat | 202.93 .. 209.53 |
| tt | setup | fall | 0.01 | 1.5 | 661.060 | 663.493 | +2.433 | flat | 660.46 .. 665.86 |
| ss | setup | rise | 0.5 | 0.01 | -10.095 | -9.556 | +0.539 | flat | -11.09 .. -8.89 |
| ss | setup | rise | 0.5 | 1.5 | 399.990 | 400.783 | +0.793 | flat | 398.99 .. 401.59 |
| ss | setup | rise | 1.5 | 1.5 | 257.490 | 258.051 | +0.561 | flat | 257.49 .. 258.69 |
| ss | setup | fall | 0.01 | 1.5 | 967.215 | 967.745 | +0.530 | flat | 963.62 .. 971.62 |
