# The flip-flops' hold tables and the constraint bench's tolerance

What failed: CI at cfe9088 stopped at `ec_dff_ppc603_1`'s cross stage (signoff/crosscheck.py,
the independent setup and hold bench of signoff/ff_check.py): at ss, CLK slew 0.01 ns and
D slew 1.5 ns, the hold of D rising was -302.1 ps in the committed Liberty, and 5 ps after it
(-297.1 ps) the independent bench saw Q pushed out to 0.42069 ns, past its limit of 0.4205
ns (10 % over its stable 0.3823 ns). The cell did not sign off, and the tests that read its
sign-off failed with it.

What was wrong: the characterizer's bench (harness/constraints.py on harness/timing.py)
ran at ngspice's default relative tolerance (1e-3). With D ramping over 2.5 ns (1.5 ns
20-80 %) Q's push-out changes slowly with D's offset, so a small error in Clk-to-Q moves
the 10 % point by picoseconds. The same point at several tolerances, each from the
sign-off's extraction, one session each:

`python -m bench.constraint_point ec_dff_ppc603_1 ss --reltol 1e-3 1e-4 1e-5 1e-6 1e-7`
(the table point alone; at 3219967, on core 0 while the machine's other cores ran CI):

| kind | D edge | CLK slew (ns) | D slew (ns) | reltol 1e-3 (ps) | reltol 1e-4 (ps) | reltol 1e-5 (ps) | reltol 1e-6 (ps) | reltol 1e-7 (ps) |
|---|---|---|---|---|---|---|---|---|
| setup | rise | 0.01 | 1.5 | 915.0 | 915.0 | 915.0 | 915.0 | 915.1 |
| setup | fall | 0.01 | 1.5 | 961.6 | 963.9 | 961.7 | 961.7 | 961.7 |
| hold | rise | 0.01 | 1.5 | -302.0 | -302.0 | -293.1 | -293.1 | -293.1 |
| hold | fall | 0.01 | 1.5 | 630.6 | 630.6 | 630.6 | 630.6 | 630.7 |
| transients | | | | 51 | 53 | 47 | 49 | 51 |
| ngspice CPU (s) | | | | 8.9 | 10.6 | 7.3 | 7.9 | 8.9 |

The whole corner in one session, as the sign-off runs it (its sweeps start from their
neighbours' edges, so a table point's figure depends on the ones before it):
`python -m bench.constraint_point ec_dff_ppc603_1 ss --whole --reltol 1e-3 1e-5 1e-6`
(at 3219967, on core 1, the same load):

| kind | D edge | CLK slew (ns) | D slew (ns) | reltol 1e-3 (ps) | reltol 1e-5 (ps) | reltol 1e-6 (ps) |
|---|---|---|---|---|---|---|
| setup | rise | 0.01 | 0.01 | 181.8 | 181.0 | 183.0 |
| setup | rise | 0.01 | 0.5 | 433.4 | 435.3 | 435.2 |
| setup | rise | 0.01 | 1.5 | 915.4 | 915.4 | 915.4 |
| setup | rise | 0.5 | 0.01 | 357.7 | 364.0 | 362.3 |
| setup | rise | 0.5 | 0.5 | 623.2 | 622.4 | 622.5 |
| setup | rise | 0.5 | 1.5 | 1105.0 | 1105.0 | 1105.0 |
| setup | rise | 1.5 | 0.01 | 659.6 | 659.8 | 659.6 |
| setup | rise | 1.5 | 0.5 | 946.1 | 946.1 | 946.1 |
| setup | rise | 1.5 | 1.5 | 1556.4 | 1556.4 | 1556.2 |
| setup | fall | 0.01 | 0.01 | 227.2 | 227.2 | 227.2 |
| setup | fall | 0.01 | 0.5 | 467.6 | 467.6 | 467.6 |
| setup | fall | 0.01 | 1.5 | 962.1 | 962.0 | 962.1 |
| setup | fall | 0.5 | 0.01 | 18.5 | 18.6 | 18.5 |
| setup | fall | 0.5 | 0.5 | 271.0 | 271.1 | 271.6 |
| setup | fall | 0.5 | 1.5 | 771.1 | 771.1 | 771.5 |
| setup | fall | 1.5 | 0.01 | -103.7 | -101.2 | -103.0 |
| setup | fall | 1.5 | 0.5 | 161.5 | 162.4 | 161.5 |
| setup | fall | 1.5 | 1.5 | 616.7 | 616.7 | 617.1 |
| hold | rise | 0.01 | 0.01 | -52.1 | -51.2 | -51.2 |
| hold | rise | 0.01 | 0.5 | -210.5 | -209.2 | -209.2 |
| hold | rise | 0.01 | 1.5 | -302.1 | -297.6 | -293.2 |
| hold | rise | 0.5 | 0.01 | -232.8 | -232.8 | -233.7 |
| hold | rise | 0.5 | 0.5 | -493.9 | -493.9 | -493.9 |
| hold | rise | 0.5 | 1.5 | -770.3 | -770.3 | -770.3 |
| hold | rise | 1.5 | 0.01 | -445.6 | -447.2 | -448.0 |
| hold | rise | 1.5 | 0.5 | -720.3 | -720.3 | -720.3 |
| hold | rise | 1.5 | 1.5 | -1300.4 | -1300.3 | -1300.3 |
| hold | fall | 0.01 | 0.01 | 8.5 | 8.5 | 8.5 |
| hold | fall | 0.01 | 0.5 | 162.7 | 162.7 | 162.7 |
| hold | fall | 0.01 | 1.5 | 630.8 | 630.8 | 630.8 |
| hold | fall | 0.5 | 0.01 | 118.2 | 118.2 | 118.2 |
| hold | fall | 0.5 | 0.5 | -63.8 | -63.8 | -63.8 |
| hold | fall | 0.5 | 1.5 | 37.6 | 37.6 | 37.6 |
| hold | fall | 1.5 | 0.01 | 217.9 | 217.9 | 217.9 |
| hold | fall | 1.5 | 0.5 | -55.3 | -55.3 | -55.3 |
| hold | fall | 1.5 | 1.5 | -235.6 | -235.6 | -235.6 |
| transients | | | | 456 | 456 | 457 |
| ngspice CPU (s) | | | | 40.4 | 47.6 | 38.3 |

At 1e-5 the point alone agrees with 1e-6 and 1e-7 but the whole corner's run does not
(-297.6 ps against -293.2 ps); at 1e-6 both give -293.2 ps. The bench now runs at 1e-6
(`constraints.RELTOL`). The CPU figures above were taken beside two CI runs on the same
machine and are not a comparison of cost; the Liberty stage's cost is below.

A second fault of the same bench, found while reading it: a hold point's D took its new
level the setup range's end (2.5 u plus half the extra ramp time) before the clock, and
made its trailing edge at the offset, so with a slow D the two ramps overlapped: at D slew
1.5 ns and the -302 ps point the trailing ramp began where the first had gone 76 % of its
way, and the sweep's lower points overlapped more. The first edge now comes `hold_lead`
before the clock (harness/timing.py), which ends its ramp at least 0.5 u - 50 ps before the
trailing ramp of the sweep's lowest point starts, and equals the old lead at the harness's
own 50 ps ramps (tests/test_restart.py,
test_hold_waves_reach_the_rail_before_the_trailing_edge, which fails on the old code at
12 of its 18 cases). At the failing point it moved the figure by less than 0.01 ps: the
tolerance was the cause.

After both, at 3219967 (`python -m signoff.cell ec_dff_c2mos_1 ec_dff_ppc603_1 --update`,
then `python -m views.library`): every cross-stage row of both flip-flops passes at tt, ss
and ff (109 a corner). The failing point is now -293.2 ps; the independent bench's +5 ps
run (-288.2 ps) gives 0.42012 ns against the limit of 0.4205 ns, its -20 ps run 0.42176
ns, pushed out as it must be. Clk-to-Q moved 0.57 ps over those 8.9 ps of offset: at this
point the table holds the +5 ps margin by 0.4 ps of Clk-to-Q, and any bench error of that
size moves the figure by about 5 ps. That margin is not widened here (the cross stage's
+5 ps and -20 ps are its rule).

How far the tables moved from the committed files of cfe9088 (`python -m views.lib_moves
lib/ectype_ring__CORNER.lib build/CELL/CELL__CORNER.lib --cell CELL`, the committed file
against the new build, before `views.library` rewrote lib/): only the setup and hold
tables changed; largest change per table kind:

| cell | corner | setup rise | setup fall | hold rise | hold fall | min_pulse_width |
|---|---|---|---|---|---|---|
| ec_dff_c2mos_1 | tt | 0.5 ps | 2.8 ps | 0.6 ps | 2.1 ps | 0.9 ps |
| ec_dff_c2mos_1 | ss | 0.7 ps | 1.6 ps | 1.4 ps | 2.4 ps | 0.1 ps |
| ec_dff_c2mos_1 | ff | 0.2 ps | 0.2 ps | 0.3 ps | 0.9 ps | 0.6 ps |
| ec_dff_ppc603_1 | tt | 0.3 ps | 0.5 ps | 1.7 ps | 2.2 ps | 0.5 ps |
| ec_dff_ppc603_1 | ss | 5.0 ps | 0.9 ps | 8.9 ps | 1.3 ps | 0.2 ps |
| ec_dff_ppc603_1 | ff | 3.3 ps | 0.0 ps | 0.0 ps | 1.4 ps | 0.2 ps |

Every other entry of the two flip-flops moved by less than 0.001 % (delays, transitions,
power, capacitance, leakage), but for the clock's min_pulse_width, whose bench is the same
deck and so also runs at 1e-6: at most 0.9 ps (ec_dff_c2mos_1 at tt, 0.26 % of it). The
C-elements and the arbiter did not change. These moves come from correcting the bench,
not from making it faster: the issue's rule for speed work (every entry within 1 % or 0.5
ps) is not theirs to meet, and 12 of the 24 constraint tables have an entry past it.

## What it costs

`python -m bench.liberty_speed run TREE OUT ec_dff_c2mos_1 ec_dff_ppc603_1` with the trees
of c8e1f29 (the Liberty speed work, before this change; `taskset -c 0,1`) and of 3219967
(`taskset -c 4,5`), both at once, while two CI runs used cores 2, 3, 6 and 7 (the machine's
load about 8), then `python -m bench.liberty_speed report` on the two folders.

| cell | corner | constraint session: CPU s (transients) | its time points (thousands) | pulse-width session: CPU s (transients) | its time points (thousands) |
|---|---|---|---|---|---|
| ec_dff_c2mos_1 | tt | 48.2 (418) -> 58.3 (419) | 223 -> 234 | 13.2 (65) -> 16.5 (65) | 73 -> 77 |
| ec_dff_c2mos_1 | ss | 40.4 (455) -> 62.2 (457) | 188 -> 202 | 14.9 (66) -> 15.4 (66) | 64 -> 68 |
| ec_dff_c2mos_1 | ff | 70.9 (429) -> 75.8 (424) | 352 -> 354 | 18.9 (64) -> 22.0 (65) | 99 -> 103 |
| ec_dff_ppc603_1 | tt | 43.5 (401) -> 52.8 (410) | 264 -> 263 | 9.2 (67) -> 15.7 (67) | 69 -> 72 |
| ec_dff_ppc603_1 | ss | 35.0 (421) -> 47.8 (422) | 199 -> 196 | 12.1 (74) -> 11.3 (74) | 70 -> 74 |
| ec_dff_ppc603_1 | ff | 58.4 (394) -> 67.7 (394) | 359 -> 347 | 10.1 (66) -> 18.5 (66) | 79 -> 82 |

The Liberty stage, three corners (its process and every process it ran, CPU s):
ec_dff_c2mos_1 273.1 -> 316.9 (1.16 x), ec_dff_ppc603_1 220.0 -> 263.9 (1.20 x). The
time points of a session grow by at most 8 % (some fall; the tolerance shortens the steps only where the nodes
move), the CPU of each session more, since each time point takes more Newton iterations.
On this loaded machine c8e1f29's own stage took 273.1 and 220.0 s, against 196.6 and
155.8 s as the least of two runs at 10b2e2e on a quieter one (reports/liberty_speed.md):
the CPU seconds of the same work differ that much with the machine's load. The project's
goal of 150 s a flip-flop was not met before and is further from it now (UNMET.md).

The largest difference of a restarted transient from its reference at its check stays
0.068 mV (limit 1 mV).
