# Harness on the two-input handshake cells

Written by `python -m harness.handshake CELL --report` (harness/handshake.py) from the results of every cell present under build/harness/; do not edit. Each section names the run its figures come from (command and commit).

The method is the flip-flop harness's, from "Comparative Analysis of Master-Slave Latches and Flip-Flops for High-Performance and Low-Power Systems" (Stojanovic and Oklobdzija): its test bench (section III-A, Fig. 12), its power split (section II-A) and PDP (section II-C), and its four 16-cycle patterns (section III-A). In place of the D-to-Clk offset, the offset between the cell's two inputs is swept through zero.

## Bench

- Each input: an ideal PWL source (50 ps ramps) -> `sky130_fd_sc_hd__inv_1` -> `sky130_fd_sc_hd__inv_1` on its own supply -> the cell pin; each driver has an unloaded replica (with its own shaper) in the same transient.
- Each output: through a 0 V source that measures the charge into its load, into one `sky130_fd_sc_hd__inv_1` input plus 2 fF. The cell on its own supply.
- Offset = B's 50 % crossing at its pin less A's. Swept on a fixed grid of 29 points at the sources, 0 and +-5, 10, 20, 30, 40, 50, 60, 80, 100, 150, 200, 300, 400, 500 ps, for both inputs rising (0 -> 1) and both falling (1 -> 0); one transient per point (largest step 4 ps). At each point: the input that moves the output, from the cell's description and the order the inputs reached the pins, and the delay from its 50 % crossing to the output's. A point fails the bench (no figure) if an output does not end within 10 % of VDD of the description's level, moves on the first input where the description holds it, or crosses 50 % both ways.
- The ends are settled: at each end the two outermost points agree within 1%, or the bench fails.
- Patterns: a cycle's bit is the level both inputs move to in that cycle, A at a quarter period and B 100 ps later (a repeated bit moves no input): alternating `0101010101010101`, all ones `1111111111111111`, all zeros `0000000000000000`, pseudorandom `0000100110101111` (the order-4 de Bruijn sequence), at 4 ns per cycle. 2 warm-up cycles, 16 measured, one more; the window starts and ends in the same state. Every output is checked at 7/8 of every cycle against the description (within 10 % of VDD): a wrong output fails the bench.
- One ngspice session per cell and corner (one thread), at most two at once.
- The test suite (tests/test_handshake.py) re-measures the settled delays at both ends of each sweep (the cell's delay among them) at tt and ss with one plain transient per edge, from a deck of its own (the same kit inverters and load, one supply) and crossing code of its own, and asks for agreement within 10 % or 5 ps; it also runs a copy of ec_c2_1's extraction with one gate cut, which must fail the bench.

## ec_c2_1

Run: `python -m harness.handshake ec_c2_1 --report` at commit 172a9bf (tt, ss). Netlist: the cell's signed-off extraction with parasitic capacitances (`build/ec_c2_1/ec_c2_1.pex.spice`).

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

Run: `python -m harness.handshake ec_c2a_1 --report` at commit 172a9bf (tt, ss). Netlist: the cell's signed-off extraction with parasitic capacitances (`build/ec_c2a_1/ec_c2a_1.pex.spice`).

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
