# Race-through of back-to-back flip-flops

Made by `python -m harness.race ec_dff_ppc603_1 ec_dff_c2mos_1 sky130_fd_sc_hd__dfxtp_1 --report` at commit d1e6ca1. Each cell on its extracted netlist: ec_dff_ppc603_1 (its signed-off extraction), ec_dff_c2mos_1 (its signed-off extraction), sky130_fd_sc_hd__dfxtp_1 (the harness's own Magic extraction of the kit GDS, parasitic C).

The gate: at every corner the pair passes at skew 0 (the second stage never takes the first stage's new value) and the re-check agrees. The margin is the largest extra clock skew to the second stage that still passes. Transients and ngspice CPU seconds: the race search + the re-check.

| cell | corner | passes at skew 0 | margin (ps) | first failing skew (ps) | FF1's Q edge that fails first | re-check at skew (ps) | transients | ngspice CPU (s) |
|---|---|---|---|---|---|---|---|---|
| ec_dff_ppc603_1 | tt | yes | 218.8 | 226.6 | fall | agrees (198.8: both hold; 238.8: fall fails) | 7 + 2 | 17.3 + 6.9 |
| ec_dff_ppc603_1 | ss | yes | 460.9 | 468.8 | fall | agrees (440.9: both hold; 480.9: fall fails) | 8 + 2 | 19.0 + 7.2 |
| ec_dff_ppc603_1 | ff | yes | 132.8 | 140.6 | fall | agrees (112.8: both hold; 152.8: fall fails) | 7 + 2 | 17.6 + 7.4 |
| ec_dff_c2mos_1 | tt | yes | 335.9 | 343.8 | fall | agrees (315.9: both hold; 355.9: fall fails) | 8 + 2 | 23.4 + 8.1 |
| ec_dff_c2mos_1 | ss | yes | 640.6 | 648.4 | fall | agrees (620.6: both hold; 660.6: fall fails) | 9 + 2 | 25.5 + 8.2 |
| ec_dff_c2mos_1 | ff | yes | 218.8 | 226.6 | fall | agrees (198.8: both hold; 238.8: rise, fall fails) | 7 + 2 | 20.5 + 8.4 |
| sky130_fd_sc_hd__dfxtp_1 | tt | yes | 328.1 | 335.9 | rise | agrees (308.1: both hold; 348.1: rise fails) | 8 + 2 | 22.8 + 8.1 |
| sky130_fd_sc_hd__dfxtp_1 | ss | yes | 570.3 | 578.1 | rise | agrees (550.3: both hold; 590.3: rise fails) | 9 + 2 | 24.9 + 8.2 |
| sky130_fd_sc_hd__dfxtp_1 | ff | yes | 226.6 | 234.4 | rise | agrees (206.6: both hold; 246.6: rise fails) | 7 + 2 | 20.2 + 8.3 |

sky130_fd_sc_hd__dfxtp_1: Magic extraction 2.0 s CPU, once for all corners.

tests/test_race.py runs every flip-flop of the library on its signed-off extraction at tt, ss and ff (the gate), sky130_fd_sc_hd__dfxtp_1's extraction at the three corners, and two planted faults: in a copy of ec_dff_c2mos_1's extraction the pull-up of its second local clock inverter with 10 times its L (after CLK rises the master's pull-up for D low stays on late), which must fail at skew 0 at tt; and tests/patches/ec_dff_ppc603_1_slow_clock_inverter.patch (the local clock inverter of ec_dff_ppc603_1 at L 0.60 um, 4 x) in a copy of its schematic and stick, extracted and checked against the patched schematic, at tt, ss and ff, which UNMET.md lists for as long as the pair of the copy passes at skew 0 at every corner.

## Bench

- D sequence of FF1, the value before each rising edge 1 to 14: 0 0 1 0 1 1 0 0 1 1 0 1 0 0. Edges 1 and 2 load 0 into both stages; over the judged edges 3 to 14 FF1's Q rises at 4 and falls at 4, FF2's Q rises at 4 and falls at 4. D moves 1.6 ns before FF1's clock source edge (the test is of the pair, not of FF1's setup).
- Clock: period 4.0 ns, 50 % duty, first rising edge at 2.0 ns; per stage an ideal source (50 ps ramps) through sky130_fd_sc_hd__clkbuf_1 -> sky130_fd_sc_hd__clkbuf_1 to the CLK pin (kit cells, copied from the kit SPICE at run time). The two paths are identical and their sources the same waveform, FF2's delayed by the extra skew (so the skew at the pins is the skew at the sources): at skew 0 both CLK pins see the same edge, as on one clock net, but for the data-dependent input load of each CLK pin on its own path.
- FF1.Q drives FF2.D alone (zero logic); FF2.Q drives a sky130_fd_sc_hd__inv_1 input plus 2 fF, the load of the library's Liberty bench (FF2's Q is not on the race path). One supply for every cell.
- Verdict at a skew, every edge from 3: FF2's Q read 2 ns and 3.8 ns after FF2's source edge equals FF1's Q read 0.2 ns before the edge (never FF1's new value); in FF2's cycle Q2 crosses VDD/2 once where it changes and never where it holds; FF1's Q follows its D; after the last edge both are read once more at 61.9 ns. A level counts within 10 % of VDD of a rail; a missing sample or a level between fails.
- Margin: extra skew to FF2 on the grid 0 to 2000 ps in steps of 250 ps, walked up to the first failing point, then 5 bisections between the last pass and it (7.8 ps): every skew tried from 0 to the margin passed. A fail at skew 0 fails the corner.
- Re-check, a bench of its own (its own timeline, waveforms and reading by ngspice's meas against VDD/2; the same kit clock buffers and FF2 load): D 0 0 1 0 1 1 0 at 5 ns edges, FF1's Q rising at edges 3 (FF2 must keep 0) and 5 (FF2 must fall from 1 to 0), falling at edges 4 (FF2 must rise from 0 to 1) and 7 (FF2 must keep 1): the four states of the search's sequence. At the margin minus 20 ps every one must hold; at the margin plus 20 ps one must fail, FF1's rise or fall as the search's first failing FF1 edge among them; a corner that fails at skew 0 must fail there too.
- ngspice: one session per cell and corner (one thread), steps of at most 10 ps, 62 ns a transient; a second session for the re-check.
