"""Power, split the paper's way, for four 16-cycle data patterns.

  internal  the DUT's supply energy, less the energy that charges Q's load
            (VDD x the charge that flows into the load while it charges);
  clock     the clock driver's supply energy, loaded with the DUT, minus its
            unloaded replica's (the same transient);
  data      the same for the data driver.
Output-load energy is excluded. Total = internal + clock + data; power =
energy over the 16 measured cycles / (16 x period). PDP = delay x total power.

The transient runs 2 warm-up cycles, the 16 measured cycles, and one more, with
D = pattern[14:16] + pattern + pattern[0:1], so the energy window (16 periods,
from 1/8 period after a cycle boundary) starts and ends in the same state.
Q is sampled every cycle: it must equal the bit captured one edge earlier.
"""
from signoff import spicebench as sb
from . import bench

PERIOD = 4.0     # ns, both corners (250 MHz)
CYCLES = 16
WARM = 2
# The pseudorandom pattern is the order-4 de Bruijn sequence: every 4-bit
# history occurs once, so all four transitions (00, 01, 10, 11) occur 4 times each.
PATTERNS = {
    "alternating": "0101010101010101",
    "all ones": "1111111111111111",
    "all zeros": "0000000000000000",
    "pseudorandom": "0000100110101111",
}
SUPPLIES = tuple(s for s in bench.SUPPLIES if s != "vsh")   # vsh is not counted


def bits_of(pattern):
    return [int(c) for c in pattern[-WARM:] + pattern + pattern[:1]]


def waves(bits, period):
    """Clock rises at k T + T/2 and falls at (k+1) T; D takes bit k at k T + T/4.
    The last fall is left out: an edge at the transient's very end stalls ngspice."""
    clk = [(k * period + period / 2, 1) for k in range(len(bits))] + \
          [((k + 1) * period, 0) for k in range(len(bits) - 1)]
    d = [(k * period + period / 4, b) for k, b in enumerate(bits)]
    return bench.levels(clk, 0), bench.levels(d, bits[0])


def window(period):
    t0 = WARM * period + period / 8
    return t0, t0 + CYCLES * period


def measures(bits, period):
    t0, t1 = window(period)
    m = [f"meas tran q_{s} integ i(v{s}) from={t0:.4f}n to={t1:.4f}n" for s in SUPPLIES]
    # charge into the Q load while it charges: the positive part of its current
    m += ["let iql = i(vqm) * (i(vqm) gt 0)",
          f"meas tran q_load integ iql from={t0:.4f}n to={t1:.4f}n"]
    # Q just before each D change from cycle 1 on: the bit captured one edge earlier
    m += [f"meas tran qs{k} find v(q) at={k * period + period / 4:.4f}n"
          for k in range(1, len(bits))]
    return m


def run(session, vdd, pattern, period, tmax):
    """One pattern; returns energies (fJ per cycle), powers (uW) and the Q check."""
    bits = bits_of(pattern)
    clk, d = waves(bits, period)
    r = session.transient(bench.alters(clk, d, vdd),
                          bench.tran(len(bits) * period, tmax), measures(bits, period))
    missing = [k for k in [f"q_{s}" for s in SUPPLIES] + ["q_load"] if r.get(k) is None]
    if missing:
        raise sb.BenchError(f"power measures failed: {missing} (see {session.log.name})")
    wrong = [k for k in range(1, len(bits))
             if r.get(f"qs{k}") is None or
             abs(r[f"qs{k}"] - bits[k - 1] * vdd) > bench.SETTLED * vdd]
    if wrong:
        raise sb.BenchError(f"pattern {pattern}: Q is not the captured bit in cycles {wrong} "
                            f"(period {period} ns too short?) (see {session.log.name})")
    # supply charge is negative (current into the + terminal); energy in fJ
    e = {s: -vdd * r[f"q_{s}"] * 1e15 for s in SUPPLIES}
    e_load = vdd * r["q_load"] * 1e15
    energy = {
        "internal": e["vdut"] - e_load,
        "clock": e["vckd"] - e["vckr"],
        "data": e["vdd_d"] - e["vddr"],
    }
    energy["total"] = sum(energy.values())
    per_cycle = {k: v / CYCLES for k, v in energy.items()}
    power = {k: v / (CYCLES * period) for k, v in energy.items()}   # fJ/ns = uW
    return {"pattern": pattern, "period_ns": period,
            "energy_per_cycle_fJ": per_cycle, "power_uW": power,
            "load_energy_per_cycle_fJ": e_load / CYCLES}
