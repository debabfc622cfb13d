# ec_mutex_1: two-way mutual-exclusion element

Pins R1, R2 (requests), G1, G2 (grants); double height (5.44 um) on the `ec_dbl`
site, 5 sites (2.30 x 5.44 um, 12.51 um2), at its floor (`reports/area.md`). The
kit has no arbiter; a pair of its `nand2_1` (the bare latch, no filter) is 7.51 um2.

- **Circuit** (`ec_mutex_1.schematic.py`, 12 transistors, every device at the
  minimum: nfet_01v8 W 0.36, pfet_01v8_hvt W 0.42, L 0.15):
  - the latch is two cross-coupled NAND2 gates, o1 = !(R1 & o2) and o2 = !(R2 & o1);
  - on each grant, a metastability filter: G1 is an inverter on o1 whose pfet takes
    its source from o2 instead of VPWR (G2 likewise, with o1 and o2 exchanged).
  - A grant can rise only once its node is a pfet threshold below the other. While
    the latch is metastable (o1 = o2) both grants stay low.
- **Layout** (`ec_mutex_1.stick`): the upper tier is the lower tier turned half a
  turn, so both sides extract alike.
- **Behaviour** (`ec_mutex_1.toml`, `ec_mutex_1.v`):
  - a request alone is granted;
  - with both requests up, the grant holds where it is;
  - releasing the granted request hands the grant to the waiting one;
  - two requests that rise together from no grant are a race. The description
    writes that as `X X` and the Verilog model gives x on both grants there; no
    stimulus of the extracted simulation drives it.

## The proof: the request-skew sweep

`signoff/mutex_sweep.py` is the sign-off stage `skew`; its results go to
`build/ec_mutex_1/skew/` (`skew.json` and the plot `skew_sweep.png`).

How it runs:
- It uses the extracted netlist, at tt and at ss.
- Each request comes through a kit `inv_1`, and each grant drives one.
- It first takes 51 skews, from -100 to +100 ps, densest near zero. It then makes
  24 bisections of the skew where the winner changes: the latch's balance, where
  the latch stays metastable longest.

At every point:
- the smaller grant stays under 0.1 x VDD at every instant;
- exactly one grant is up at the end;
- it settles within 4 ns (tt) or 15 ns (ss) of the first request.

The mission's planted fault is the filter removed: plain inverters as the output
stages, made by editing a copy of the stick diagram (`tests/test_mutex.py`). It
fails the sweep at both corners: its two grants reach 0.50 V together at tt and
0.44 V at ss (the sweep at commit `32e6bf4` on the faulted copy's extraction).

Figures from the sign-off's skew stage at commit `32e6bf4` (`Signoff("ec_mutex_1").run(only=["compile", "extract", "skew"])`, the same stage `python -m signoff.cell ec_mutex_1` runs), extracted netlist; skews at the ideal sources:

| corner | worst overlap (smaller grant) | slowest settle (first request to grant) | settle at +100 ps | at +1 ps | at +0.1 ps |
|---|---|---|---|---|---|
| tt | 6.4 mV (0.4 % of VDD) | 2.09 ns, at the balance | 0.38 ns | 0.64 ns | 0.80 ns |
| ss | 9.3 mV (0.6 % of VDD) | 8.24 ns, at the balance | 0.70 ns | 1.54 ns | 2.28 ns |

The settle time grows by about 72 ps (tt) and 320 ps (ss) for each factor e closer
to the balance (from the points at 1 and 0.1 ps). These are the latch's resolution
time constants; at ss (1.60 V, 100 C) it is 4.4 times tt's.
At the balance itself the latch is released by the simulator's own numerical
noise. The slowest settle is therefore a property of this sweep, not a bound on
the cell.

## What Liberty can and cannot say about an arbiter

The per-corner Liberty files (`lib/ectype_ring__*.lib`) give the cell:
- a statetable with two internal nodes (IQ_G1, IQ_G2) and `X X` for the race;
- arcs R1->G1 and R2->G2, both edges (positive_unate): a request without
  contention, and its release;
- arcs R1->G2 and R2->G1, rise only (negative_unate): the hand-over when the
  granted request is released while the other waits;
- pin capacitances, leakage per state, and internal power. An event that moves
  both grants (the hand-over) has its energy shared between the two arcs, so STA
  counts it once.

What Liberty cannot express:
- **The contested grant's delay.** When the requests arrive within the
  resolution window, the grant comes later by an amount that has no bound as the
  skew nears the balance. Each time halving the distance adds about 50 ps at tt
  and 220 ps at ss. No delay table holds that.
- **Mutual exclusion itself.** STA does not read the statetable's meaning.

How a block's STA should treat the cell:
- Treat the two requests as asynchronous to each other: cut timing from one
  requester's domain to the other's grant, for example `set_false_path -from`
  the R2 source `-to` the G1 sink, or a `set_max_delay -datapath_only` budget for
  a self-timed loop.
- Time each request-to-grant path with the tables: uncontested requests, and the
  hand-over on release.
- Where the requests can arrive together, a grant's consumer must wait for it.
  The sweep's slowest settle at the block's corner (above) is the delay this
  sweep measured. The filter guarantees a clean grant, not an early one.
