# Harness on the two-input handshake cells

Written by `python -m harness.handshake CELL --report` (harness/handshake.py) from the results of every cell present under build/harness/; do not edit. Each section names the run its figures come from (command and commit).

The method is the flip-flop harness's, from "Comparative Analysis of Master-Slave Latches and Flip-Flops for High-Performance and Low-Power Systems" (Stojanovic and Oklobdzija): its test bench (section III-A, Fig. 12), its power split (section II-A) and PDP (section II-C), and its four 16-cycle patterns (section III-A). In place of the D-to-Clk offset, the offset between the cell's two inputs is swept through zero.

## Bench

- Each input: an ideal PWL source (50 ps ramps) -> `sky130_fd_sc_hd__inv_1` -> `sky130_fd_sc_hd__inv_1` on its own supply -> the cell pin; each driver has an unloaded replica (with its own shaper) in the same transient.
- Each output: through a 0 V source that measures the charge into its load, into one `sky130_fd_sc_hd__inv_1` input plus 2 fF. The cell on its own supply.
- Offset = B's 50 % crossing at its pin less A's. Swept on a fixed grid of 29 points at the sources, 0 and +-5, 10, 20, 30, 40, 50, 60, 80, 100, 150, 200, 300, 400, 500 ps, for both inputs rising (0 -> 1) and both falling (1 -> 0); one transient per point (largest step 4 ps). At each point: the input that moves the output, from the cell's description and the order the inputs reached the pins, and the delay from its 50 % crossing to the output's. A point fails the bench (no figure) if an output does not end within 10 % of VDD of the description's level, moves on the first input where the description holds it, or crosses 50 % both ways.
- The ends are settled: at each end the two outermost points agree within 1%, or the bench fails.
- Patterns (C-elements; an arbiter's cycle is in its section): a cycle's bit is the level both inputs move to in that cycle, A at a quarter period and B 100 ps later (a repeated bit moves no input): alternating `0101010101010101`, all ones `1111111111111111`, all zeros `0000000000000000`, pseudorandom `0000100110101111` (the order-4 de Bruijn sequence), at 4 ns per cycle. 2 warm-up cycles, 16 measured, one more; the window starts and ends in the same state. Every output is checked at 7/8 of every cycle against the description (within 10 % of VDD): a wrong output fails the bench.
- One ngspice session per cell and corner (one thread), at most two at once.
- The test suite (tests/test_handshake.py) re-measures the settled delays at both ends of each sweep (the cell's delay among them) at tt and ss with one plain transient per edge, from a deck of its own (the same kit inverters and load, one supply) and crossing code of its own, and asks for agreement within 10 % or 5 ps; it also runs a copy of ec_c2_1's extraction with one gate cut, which must fail the bench.

## ec_c2_1

Run: `python -m harness.handshake ec_c2_1 --report` at commit f91ab25 (tt, ss). Netlist: the cell's signed-off extraction with parasitic capacitances (`build/ec_c2_1/ec_c2_1.pex.spice`).

### Delay

Ends: the delay at the sweep's two ends, where one input settled long before the other (B first: offset -500 ps; A first: +500 ps), from the input that moves the output ("from"). Least and greatest: over the whole sweep, with the offset where they occur. Offsets and times at the cell pins, 50 % VDD; slews 20-80 %.

| corner | output edge | B first: delay | from | A first: delay | from | least | at offset | greatest | at offset | spread | output slew |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | Y rise | 214.4 | A | 225.1 | B | 214.4 | -396.8 | 232.6 | 2.6 | 18.2 | 168.8 |
| tt | Y fall | 308.6 | A | 334.6 | B | 304.6 | -57.7 | 348.2 | 5.7 | 43.7 | 84.0 |
| ss | Y rise | 398.0 | A | 419.6 | B | 398.0 | -495.1 | 434.8 | -0.3 | 36.8 | 266.7 |
| ss | Y fall | 572.2 | A | 619.9 | B | 568.0 | -146.9 | 649.8 | 10.7 | 81.8 | 150.0 |

Input slews at the pins (20-80 %, ps), at the A-first end: tt A rise 33.3, B rise 38.9, A fall 17.1, B fall 18.9; ss A rise 43.5, B rise 50.0, A fall 24.3, B fall 27.1.

The cell's delay, used for PDP, is the largest settled single-input delay: the delay a user sees when one input comes long after the other, on the slower output edge. tt: **334.6 ps** (Y fall, A first, from B); ss: **619.9 ps** (Y fall, A first, from B).

- Y rise: at every point of the sweep, at every corner, Y moves on the input that reached its pin last. tt: least 214.4 ps at -396.8 ps, greatest 232.6 ps at 2.6 ps, spread 18.2 ps (8.1 % of the larger settled delay); ss: least 398.0 ps at -495.1 ps, greatest 434.8 ps at -0.3 ps, spread 36.8 ps (8.8 % of the larger settled delay).
- Y fall: at every point of the sweep, at every corner, Y moves on the input that reached its pin last. tt: least 304.6 ps at -57.7 ps, greatest 348.2 ps at 5.7 ps, spread 43.7 ps (13.0 % of the larger settled delay); ss: least 568.0 ps at -146.9 ps, greatest 649.8 ps at 10.7 ps, spread 81.8 ps (13.2 % of the larger settled delay).

Delay (ps) against the offset; "pin" is the offset measured at the cell pins, "src" the one set at the sources.

| src | tt pin | tt Y rise | tt pin | tt Y fall | ss pin | ss Y rise | ss pin | ss Y fall |
|---|---|---|---|---|---|---|---|---|
| -500 | -496.8 | 214.4 | -498.0 | 308.6 | -495.1 | 398.0 | -497.0 | 572.2 |
| -400 | -396.8 | 214.4 | -398.0 | 308.4 | -395.1 | 398.3 | -397.0 | 571.7 |
| -300 | -296.8 | 214.5 | -298.0 | 308.1 | -295.1 | 399.2 | -297.0 | 570.8 |
| -200 | -196.8 | 215.1 | -198.0 | 307.5 | -195.1 | 401.7 | -197.0 | 569.1 |
| -150 | -146.8 | 215.8 | -148.0 | 307.0 | -145.0 | 404.2 | -146.9 | 568.0 |
| -100 | -96.7 | 217.4 | -97.9 | 305.9 | -94.5 | 408.5 | -96.6 | 568.4 |
| -80 | -76.5 | 218.5 | -77.7 | 305.2 | -73.9 | 411.1 | -76.4 | 570.8 |
| -60 | -56.0 | 219.9 | -57.7 | 304.6 | -52.6 | 414.5 | -55.8 | 577.7 |
| -50 | -45.6 | 220.9 | -47.5 | 304.7 | -41.6 | 416.7 | -45.2 | 584.4 |
| -40 | -35.0 | 222.1 | -37.2 | 306.1 | -31.5 | 419.4 | -34.6 | 594.3 |
| -30 | -24.4 | 223.7 | -26.7 | 310.6 | -22.0 | 422.8 | -24.4 | 607.1 |
| -20 | -15.0 | 226.1 | -16.4 | 320.1 | -12.9 | 427.0 | -14.9 | 621.7 |
| -10 | -5.9 | 229.9 | -7.0 | 333.5 | -4.4 | 431.9 | -6.0 | 636.2 |
| -5 | -1.8 | 232.3 | -2.6 | 340.6 | -0.3 | 434.8 | -1.8 | 643.2 |
| 0 | 2.6 | 232.6 | 1.5 | 346.5 | 3.6 | 434.1 | 2.3 | 647.7 |
| 5 | 7.1 | 231.4 | 5.7 | 348.2 | 7.6 | 433.3 | 6.4 | 649.5 |
| 10 | 11.4 | 230.6 | 10.2 | 347.5 | 11.9 | 432.4 | 10.7 | 649.8 |
| 20 | 20.9 | 229.7 | 20.0 | 342.0 | 20.9 | 430.9 | 19.9 | 645.5 |
| 30 | 30.7 | 229.0 | 30.5 | 337.3 | 30.5 | 429.4 | 29.8 | 638.3 |
| 40 | 41.7 | 228.4 | 41.0 | 335.3 | 40.5 | 428.1 | 40.3 | 631.8 |
| 50 | 52.3 | 228.0 | 51.3 | 334.7 | 51.4 | 427.1 | 51.0 | 627.4 |
| 60 | 62.7 | 227.7 | 61.4 | 334.5 | 62.6 | 426.3 | 61.6 | 624.9 |
| 80 | 83.0 | 227.2 | 81.5 | 334.5 | 83.8 | 425.3 | 82.1 | 622.7 |
| 100 | 103.1 | 226.8 | 101.6 | 334.5 | 104.2 | 424.5 | 102.2 | 621.7 |
| 150 | 153.1 | 226.2 | 151.7 | 334.5 | 154.5 | 423.0 | 152.6 | 620.4 |
| 200 | 203.1 | 225.7 | 201.7 | 334.5 | 204.5 | 422.0 | 202.6 | 620.1 |
| 300 | 303.0 | 225.3 | 301.7 | 334.6 | 304.4 | 420.6 | 302.6 | 619.9 |
| 400 | 403.0 | 225.2 | 401.7 | 334.6 | 404.4 | 419.9 | 402.6 | 619.9 |
| 500 | 503.0 | 225.1 | 501.7 | 334.6 | 504.3 | 419.6 | 502.6 | 619.9 |

### Power at 250 MHz

Internal = the DUT's supply less the energy charging the output load; local A and B = that input's driver loaded less its unloaded replica; total = their sum. Power in uW (4 significant digits; 0 = below 1 pW), PDP = delay x total power in fJ. All ones and all zeros move no input: their power is the cell's leakage (ngspice's gmin at 1e-15 S, far below its default, which would add more than the leakage).

| corner | pattern | internal | local A | local B | total | PDP |
|---|---|---|---|---|---|---|
| tt | alternating | 3.349 | 1.011 | 1.574 | 5.933 | 1.985 |
| tt | all ones | 8.182e-06 | 0 | 0 | 8.182e-06 | 2.737e-06 |
| tt | all zeros | 4.08e-06 | 0 | 0 | 4.08e-06 | 1.365e-06 |
| tt | pseudorandom | 1.595 | 0.5056 | 0.7882 | 2.889 | 0.9666 |
| ss | alternating | 2.677 | 0.7805 | 1.235 | 4.693 | 2.909 |
| ss | all ones | 6.042e-06 | 0 | 0 | 6.042e-06 | 3.745e-06 |
| ss | all zeros | 5.757e-06 | 0 | 0 | 5.757e-06 | 3.569e-06 |
| ss | pseudorandom | 1.301 | 0.3905 | 0.618 | 2.309 | 1.432 |

Plots (delay against offset): `build/harness/ec_c2_1/ec_c2_1_handshake_tt.png`, `build/harness/ec_c2_1/ec_c2_1_handshake_ss.png`

## ec_c2a_1

Run: `python -m harness.handshake ec_c2a_1 --report` at commit f91ab25 (tt, ss). Netlist: the cell's signed-off extraction with parasitic capacitances (`build/ec_c2a_1/ec_c2a_1.pex.spice`).

### Delay

Ends: the delay at the sweep's two ends, where one input settled long before the other (B first: offset -500 ps; A first: +500 ps), from the input that moves the output ("from"). Least and greatest: over the whole sweep, with the offset where they occur. Offsets and times at the cell pins, 50 % VDD; slews 20-80 %.

| corner | output edge | B first: delay | from | A first: delay | from | least | at offset | greatest | at offset | spread | output slew |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | Y rise | 193.5 | A | 185.9 | B | 185.9 | 499.6 | 195.4 | -0.6 | 9.5 | 169.0 |
| tt | Y fall | 161.9 | A | 165.3 | A | 158.9 | -30.1 | 174.5 | 19.1 | 15.6 | 57.4 |
| ss | Y rise | 347.3 | A | 332.1 | B | 332.1 | 499.5 | 351.2 | -0.6 | 19.1 | 265.8 |
| ss | Y fall | 293.9 | A | 291.8 | A | 289.5 | -60.3 | 310.9 | 18.2 | 21.4 | 104.6 |

Input slews at the pins (20-80 %, ps), at the A-first end: tt A rise 21.1, B rise 20.6, A fall 12.5, B fall 11.9; ss A rise 28.2, B rise 27.7, A fall 17.7, B fall 16.7.

The cell's delay, used for PDP, is the largest settled single-input delay: the delay a user sees when one input comes long after the other, on the slower output edge. tt: **193.5 ps** (Y rise, B first, from A); ss: **347.3 ps** (Y rise, B first, from A).

- Y rise: at every point of the sweep, at every corner, Y moves on the input that reached its pin last. tt: least 185.9 ps at 499.6 ps, greatest 195.4 ps at -0.6 ps, spread 9.5 ps (4.9 % of the larger settled delay); ss: least 332.1 ps at 499.5 ps, greatest 351.2 ps at -0.6 ps, spread 19.1 ps (5.5 % of the larger settled delay).
- Y fall: at every point of the sweep, at every corner, Y moves on A, whichever input came first (B alone never moves it); the other input's offset changes only the delay from A. tt: least 158.9 ps at -30.1 ps, greatest 174.5 ps at 19.1 ps, spread 15.6 ps (9.4 % of the larger settled delay); ss: least 289.5 ps at -60.3 ps, greatest 310.9 ps at 18.2 ps, spread 21.4 ps (7.3 % of the larger settled delay).

Delay (ps) against the offset; "pin" is the offset measured at the cell pins, "src" the one set at the sources.

| src | tt pin | tt Y rise | tt pin | tt Y fall | ss pin | ss Y rise | ss pin | ss Y fall |
|---|---|---|---|---|---|---|---|---|
| -500 | -500.6 | 193.5 | -500.3 | 161.9 | -500.5 | 347.3 | -500.4 | 293.9 |
| -400 | -400.6 | 193.4 | -400.3 | 161.8 | -400.5 | 347.0 | -400.4 | 293.6 |
| -300 | -300.6 | 193.3 | -300.3 | 161.6 | -300.5 | 346.5 | -300.4 | 293.1 |
| -200 | -200.6 | 193.1 | -200.3 | 161.4 | -200.5 | 345.4 | -200.4 | 292.1 |
| -150 | -150.6 | 192.8 | -150.3 | 161.1 | -150.4 | 344.2 | -150.4 | 291.2 |
| -100 | -100.5 | 192.2 | -100.3 | 160.6 | -100.4 | 342.4 | -100.2 | 290.1 |
| -80 | -80.5 | 191.8 | -80.3 | 160.2 | -80.5 | 341.4 | -80.2 | 289.6 |
| -60 | -60.5 | 191.2 | -60.2 | 159.6 | -60.4 | 340.6 | -60.3 | 289.5 |
| -50 | -50.5 | 190.9 | -50.3 | 159.3 | -50.1 | 340.4 | -50.1 | 289.9 |
| -40 | -40.4 | 190.6 | -40.3 | 159.0 | -39.4 | 340.7 | -39.8 | 290.9 |
| -30 | -30.0 | 190.4 | -30.1 | 158.9 | -28.6 | 342.0 | -29.4 | 293.3 |
| -20 | -19.3 | 190.9 | -19.8 | 160.1 | -18.4 | 344.4 | -19.2 | 297.5 |
| -10 | -9.4 | 192.6 | -9.6 | 164.3 | -9.2 | 347.5 | -9.4 | 303.2 |
| -5 | -5.0 | 193.8 | -4.8 | 167.4 | -4.8 | 349.3 | -4.8 | 305.9 |
| 0 | -0.6 | 195.4 | -0.3 | 170.5 | -0.6 | 351.2 | -0.4 | 308.1 |
| 5 | 3.9 | 193.9 | 4.1 | 172.9 | 3.6 | 349.7 | 4.0 | 309.8 |
| 10 | 8.4 | 192.2 | 8.7 | 174.2 | 8.0 | 347.7 | 8.5 | 310.8 |
| 20 | 18.4 | 190.1 | 19.1 | 174.5 | 17.4 | 344.2 | 18.2 | 310.9 |
| 30 | 29.1 | 189.2 | 29.7 | 173.8 | 27.5 | 341.6 | 28.6 | 310.0 |
| 40 | 39.6 | 188.6 | 40.0 | 173.4 | 38.4 | 339.9 | 39.2 | 309.0 |
| 50 | 49.6 | 188.2 | 50.1 | 173.5 | 49.1 | 338.9 | 49.8 | 308.4 |
| 60 | 59.6 | 187.9 | 59.9 | 173.6 | 59.5 | 338.1 | 60.1 | 308.1 |
| 80 | 79.7 | 187.4 | 79.8 | 174.3 | 79.7 | 336.9 | 80.0 | 308.0 |
| 100 | 99.7 | 187.0 | 99.5 | 173.3 | 99.7 | 336.0 | 99.8 | 308.0 |
| 150 | 149.6 | 186.4 | 148.5 | 166.4 | 149.6 | 334.4 | 149.4 | 308.5 |
| 200 | 199.6 | 186.1 | 198.3 | 165.4 | 199.6 | 333.5 | 198.7 | 304.3 |
| 300 | 299.6 | 185.9 | 298.6 | 165.3 | 299.5 | 332.5 | 297.8 | 291.0 |
| 400 | 399.6 | 185.9 | 398.6 | 165.3 | 399.5 | 332.2 | 398.1 | 291.8 |
| 500 | 499.6 | 185.9 | 498.6 | 165.3 | 499.5 | 332.1 | 498.3 | 291.8 |

### Power at 250 MHz

Internal = the DUT's supply less the energy charging the output load; local A and B = that input's driver loaded less its unloaded replica; total = their sum. Power in uW (4 significant digits; 0 = below 1 pW), PDP = delay x total power in fJ. All ones and all zeros move no input: their power is the cell's leakage (ngspice's gmin at 1e-15 S, far below its default, which would add more than the leakage).

| corner | pattern | internal | local A | local B | total | PDP |
|---|---|---|---|---|---|---|
| tt | alternating | 2.729 | 0.637 | 0.5794 | 3.946 | 0.7636 |
| tt | all ones | 8.184e-06 | 0 | 0 | 8.184e-06 | 1.584e-06 |
| tt | all zeros | 4.07e-06 | 0 | 0 | 4.07e-06 | 7.877e-07 |
| tt | pseudorandom | 1.285 | 0.3185 | 0.2897 | 1.894 | 0.3664 |
| ss | alternating | 2.084 | 0.4965 | 0.5084 | 3.089 | 1.073 |
| ss | all ones | 5.229e-06 | 0 | 0 | 5.229e-06 | 1.816e-06 |
| ss | all zeros | 4.813e-06 | 0 | 0 | 4.813e-06 | 1.671e-06 |
| ss | pseudorandom | 1.017 | 0.2483 | 0.2543 | 1.52 | 0.5277 |

Plots (delay against offset): `build/harness/ec_c2a_1/ec_c2a_1_handshake_tt.png`, `build/harness/ec_c2a_1/ec_c2a_1_handshake_ss.png`

## ec_mutex_1

Run: `python -m harness.handshake ec_mutex_1 --report` at commit d393e70 (tt, ss). Netlist: the cell's signed-off extraction with parasitic capacitances (`build/ec_mutex_1/ec_mutex_1.pex.spice`).

### Bench of the arbiter

The bench above, with requests R1, R2 as inputs and grants G1, G2 as outputs; offset = R2's 50 % crossing at its pin less R1's, on the same 29-point grid. Where it differs:

- Request sweep: both requests rise from no grant, R2 offset after R1; each transient runs 20 ns past the later request (near zero offset the latch resolves slowly). The winner is the grant that ends high; the delay is from the earlier request's 50 % crossing to the winner's. Outside +-2.5 ps at the pins (half the grid's smallest step: the grid's zero point alone is inside) the description, read in the order the requests reached the pins, names the winner: the earlier request's grant. Inside, the requests count as rising together, the description's race (X X): no winner is expected, but exactly one grant must end above 90 % of VDD and the other under 10 %.
- At every point of both sweeps and in every pattern, the smaller grant stays under 0.1 x VDD at every time point (the sign-off's skew sweep's limit), and in the request sweep the losing grant never reaches 50 %. A point or pattern that fails any check fails the bench (no figure).
- Release sweep: R1's source rises at 0.2 ns and R2's at 1.2 ns (G1 granted, R2 waiting), then both fall, R2 offset after R1, from 2.2 ns on. G1 falls on R1's release at every point. When R1 releases first, G2 is handed the grant and loses it again on R2's release; that pulse is checked only against the overlap limit and for ending low. The hand-over's delay is not a figure of this sweep: Liberty's arcs R1->G2 and R2->G1 time it, and the patterns check it.
- Patterns: a cycle is a full 4-phase handshake of both requesters. Bit 1: R1 requests at a quarter period, R2 100 ps later; R1 releases at half the period (its grant falls, the waiting R2 is granted: the hand-over), R2 at three quarters. Bit 0: the same with R2 first. So all ones: R1 always wins; all zeros: R2 always wins. Every grant is checked at 15/32, 23/32, 31/32 of every cycle (just before each release and before the next request), within 10 % of VDD of the description's level. The period is 8 ns, not the C-elements' 4 ns: at ss a grant rises within 10 % of VDD more slowly than a quarter of 4 ns, less the sample's margin, allows. A trial at 4 ns failed the grant check at ss (that run is not kept).

### Delay

Ends: the delay at the sweep's ends, where one request came 500 ps before the other. Least and greatest: over the points where that grant moved, with the offset. Times at the cell pins, 50 % VDD; slews 20-80 %.

| corner | sweep | grant edge | R2 first: delay | from | R1 first: delay | from | least | at offset | greatest | at offset | spread | grant slew at the end |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | request | G1 rise | - | - | 248.5 | R1 | 248.5 | 400.0 | 414.7 | 5.0 | 166.2 | 206.1 |
| tt | request | G2 rise | 248.5 | R2 | - | - | 248.5 | -500.0 | 1392.2 | 0.0 | 1143.7 | 206.1 |
| tt | release | G1 fall | 181.1 | R1 | 186.1 | R1 | 180.5 | -60.0 | 187.8 | 100.4 | 7.3 | 62.7 |
| ss | request | G1 rise | - | - | 467.6 | R1 | 467.6 | 499.9 | 917.5 | 4.8 | 449.9 | 368.1 |
| ss | request | G2 rise | 467.6 | R2 | - | - | 467.6 | -499.9 | 4909.9 | 0.0 | 4442.3 | 368.1 |
| ss | release | G1 fall | 331.3 | R1 | 339.5 | R1 | 330.8 | -150.0 | 343.0 | 200.6 | 12.2 | 109.7 |

The cell's delay, used for PDP, is the larger of the request sweep's settled ends: the uncontested request-to-grant delay (R1 alone -> G1, R2 alone -> G2). tt: **248.5 ps** (G1, R1 first, from R1); ss: **467.6 ps** (G1, R1 first, from R1).

- tt: at source offset 0 ps (pins 0.0 ps, inside the race window) G2 won, 1392.2 ps after the earlier request: the greatest delay of the sweep, the latch resolving from near its balance. It is a figure of this grid's point, not a bound: nearer the balance it grows without one (`cells/ec_mutex_1/README.md`).
- tt: each settled end against the next point in (400 ps): G1 R1 first 0.0 %, G2 R2 first 0.0 % (the bench's limit 1 %).
- tt: the smaller grant's largest value, over both sweeps: 11.7 mV; over the patterns: 9.8 mV (limit 180 mV).
- ss: at source offset 0 ps (pins 0.0 ps, inside the race window) G2 won, 4909.9 ps after the earlier request: the greatest delay of the sweep, the latch resolving from near its balance. It is a figure of this grid's point, not a bound: nearer the balance it grows without one (`cells/ec_mutex_1/README.md`).
- ss: each settled end against the next point in (400 ps): G1 R1 first 0.9 %, G2 R2 first 0.9 % (the bench's limit 1 %).
- ss: the smaller grant's largest value, over both sweeps: 7.9 mV; over the patterns: 7.2 mV (limit 160 mV).

Delay (ps) against the offset; "pin" is the offset measured at the cell pins, "src" the one set at the sources; "-": that grant did not move.

| src | tt request pin | tt G1 rise | tt G2 rise | tt release pin | tt G1 fall | ss request pin | ss G1 rise | ss G2 rise | ss release pin | ss G1 fall |
|---|---|---|---|---|---|---|---|---|---|---|
| -500 | -500.0 | - | 248.5 | -500.0 | 181.1 | -499.9 | - | 467.6 | -500.0 | 331.3 |
| -400 | -400.0 | - | 248.5 | -400.0 | 181.1 | -399.9 | - | 471.7 | -400.0 | 331.2 |
| -300 | -299.9 | - | 248.5 | -300.0 | 181.0 | -300.0 | - | 502.9 | -300.0 | 331.1 |
| -200 | -199.9 | - | 252.7 | -200.0 | 180.9 | -200.6 | - | 535.6 | -200.0 | 330.9 |
| -150 | -150.0 | - | 268.8 | -150.0 | 180.8 | -150.8 | - | 546.7 | -150.0 | 330.8 |
| -100 | -100.6 | - | 286.5 | -100.0 | 180.6 | -100.9 | - | 553.2 | -100.0 | 331.0 |
| -80 | -80.9 | - | 292.3 | -80.0 | 180.5 | -80.9 | - | 557.5 | -80.0 | 331.4 |
| -60 | -61.1 | - | 296.1 | -60.0 | 180.5 | -60.9 | - | 569.3 | -60.1 | 332.1 |
| -50 | -51.2 | - | 297.8 | -50.0 | 180.5 | -50.7 | - | 580.9 | -50.0 | 332.7 |
| -40 | -41.2 | - | 300.8 | -40.0 | 180.7 | -40.4 | - | 599.2 | -40.0 | 333.6 |
| -30 | -30.8 | - | 309.7 | -30.0 | 181.1 | -30.0 | - | 627.7 | -29.9 | 334.8 |
| -20 | -20.3 | - | 329.4 | -20.0 | 182.1 | -19.8 | - | 676.9 | -19.9 | 336.4 |
| -10 | -9.8 | - | 371.1 | -9.9 | 183.8 | -9.8 | - | 781.9 | -9.9 | 338.0 |
| -5 | -5.0 | - | 414.7 | -4.9 | 184.7 | -4.8 | - | 917.5 | -5.0 | 338.6 |
| 0 | 0.0 | - | 1392.2 | 0.0 | 185.5 | 0.0 | - | 4909.9 | -0.0 | 339.0 |
| 5 | 5.0 | 414.7 | - | 4.9 | 185.9 | 4.8 | 917.5 | - | 4.9 | 339.3 |
| 10 | 9.8 | 371.1 | - | 9.9 | 186.0 | 9.8 | 781.9 | - | 9.9 | 339.4 |
| 20 | 20.3 | 329.4 | - | 20.1 | 186.1 | 19.8 | 676.9 | - | 19.9 | 339.3 |
| 30 | 30.8 | 309.7 | - | 30.2 | 186.0 | 30.0 | 627.7 | - | 30.0 | 339.1 |
| 40 | 41.2 | 300.8 | - | 40.3 | 185.9 | 40.4 | 599.2 | - | 40.1 | 338.9 |
| 50 | 51.2 | 297.8 | - | 50.3 | 186.1 | 50.7 | 580.9 | - | 50.2 | 338.9 |
| 60 | 61.1 | 296.1 | - | 60.3 | 186.3 | 60.9 | 569.3 | - | 60.3 | 338.9 |
| 80 | 80.9 | 292.3 | - | 80.4 | 187.2 | 80.9 | 557.5 | - | 80.3 | 339.2 |
| 100 | 100.6 | 286.5 | - | 100.4 | 187.8 | 100.9 | 553.2 | - | 100.4 | 339.8 |
| 150 | 150.0 | 268.8 | - | 150.2 | 187.6 | 150.8 | 546.7 | - | 150.5 | 341.6 |
| 200 | 199.9 | 252.7 | - | 200.0 | 186.0 | 200.6 | 535.6 | - | 200.6 | 343.0 |
| 300 | 299.9 | 248.5 | - | 299.9 | 186.1 | 300.0 | 502.9 | - | 300.2 | 342.3 |
| 400 | 400.0 | 248.5 | - | 400.0 | 186.1 | 399.9 | 471.7 | - | 399.9 | 339.5 |
| 500 | 500.0 | 248.5 | - | 500.0 | 186.1 | 499.9 | 467.6 | - | 499.8 | 339.5 |

### Power at 125 MHz

Internal = the cell's supply less the energy charging both grants' loads; local R1 and R2 = that request's driver loaded less its unloaded replica; total = their sum. Power in uW (4 significant digits), PDP = delay x total power in fJ. Every cycle of every pattern is one full handshake of each requester, so all ones and all zeros draw power as the others do; the cell being symmetric, the four patterns differ only in which request comes first.

| corner | pattern | internal | local R1 | local R2 | total | PDP |
|---|---|---|---|---|---|---|
| tt | alternating | 5.584 | 0.6664 | 0.6662 | 6.916 | 1.719 |
| tt | all ones | 5.583 | 0.6962 | 0.6365 | 6.916 | 1.719 |
| tt | all zeros | 5.583 | 0.6365 | 0.6962 | 6.916 | 1.719 |
| tt | pseudorandom | 5.583 | 0.6664 | 0.6662 | 6.916 | 1.719 |
| ss | alternating | 4.397 | 0.5457 | 0.5455 | 5.488 | 2.567 |
| ss | all ones | 4.397 | 0.5479 | 0.5434 | 5.488 | 2.567 |
| ss | all zeros | 4.397 | 0.5434 | 0.5479 | 5.488 | 2.567 |
| ss | pseudorandom | 4.397 | 0.5457 | 0.5455 | 5.488 | 2.567 |

The tests (tests/test_handshake_mutex.py) run the harness on the cell at tt and ss, re-measure the request sweep's settled ends with a transient of their own (own deck, waves read and crossed in numpy) within 10 % or 5 ps, and run a copy of the extraction with its two grants swapped (G1 and G2 exchanged in its body, so that port G1 is the second request's grant), which must fail the bench's grant check.

### The sign-off's request-skew sweep

The mission's proof that the two grants are never up together is the sign-off's skew sweep (signoff/mutex_sweep.py; `cells/ec_mutex_1/README.md`), not this harness: R2's source after R1's from -100 to +100 ps, 51 skews and 24 bisections towards the latch's balance, each request through a kit inv_1, each grant into one. Cited from `build/ec_mutex_1/skew/skew.json` (ec_mutex_1.pex.spice, verdict PASS), made by `python -m signoff.mutex_sweep build/ec_mutex_1/ec_mutex_1.pex.spice ec_mutex_1 build/ec_mutex_1/skew --corners tt,ss --desc cells/ec_mutex_1/ec_mutex_1.toml` at commit d393e70.

| corner | skews | worst overlap (smaller grant) | at skew (ps) | slowest settle (first request to the grant's last rise through 90 %) | at skew (ps) | settle bound |
|---|---|---|---|---|---|---|
| tt | 75 | 6.4 mV (0.4 % of VDD; limit 10 %) | 0 | 2.09 ns | -7.89225e-05 | 4 ns |
| ss | 75 | 9.3 mV (0.6 % of VDD; limit 10 %) | 0 | 8.24 ns | -0.00012272 | 15 ns |

Plots (delay against offset): `build/harness/ec_mutex_1/ec_mutex_1_handshake_tt.png`, `build/harness/ec_mutex_1/ec_mutex_1_handshake_ss.png`
