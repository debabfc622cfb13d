"""Gates: a harness figure against a limit, and the harness's checks against the
kit's own Liberty (for a kit flip-flop, measured on its extraction).

Each gate returns a row {check, measured, reference, limit, ok}. Together the
checks catch a factor of 2 (Clk-to-Q, energy), a swapped edge (setup order,
and rise/fall Clk-to-Q each against its own table) and a min taken for a max
(the sense of the power patterns).
"""

from common import kit
from views import libread

CLKQ_REL = {"tt": 0.15, "ss": 0.20}   # stable Clk-to-Q against the kit's table
ENERGY_FACTOR = 1.5                    # all-zeros energy against CLK internal_power


def rel_gate(check, measured, reference, rel):
    ok = abs(measured - reference) <= rel * abs(reference)
    return dict(check=check, measured=measured, reference=reference,
                limit=f"within {rel:.0%}", ok=ok)


def factor_gate(check, measured, reference, factor):
    ok = reference / factor <= measured <= reference * factor
    return dict(check=check, measured=measured, reference=reference,
                limit=f"within a factor {factor}", ok=ok)


def greater_gate(check, measured, reference):
    return dict(check=check, measured=measured, reference=reference,
                limit="greater", ok=measured > reference)


def abs_gate(check, measured, reference, tol):
    ok = abs(measured - reference) <= tol
    return dict(check=check, measured=measured, reference=reference,
                limit=f"within {tol:.4g}", ok=ok)


def kit_figures(res):
    """The kit Liberty's figures at this result's bench: Clk-to-Q (ns) interpolated
    at the measured CLK rise slew and the Q load, setup (ns) at the measured
    CLK and D slews, CLK internal energy (fJ, rise at the rise slew + fall at the
    fall slew)."""
    lib = libread.load(kit.hd_lib(res["corner"]))
    cell = libread.cell(lib, res["cell"])
    b, sl = res["bench"], res["slews_ns"]
    load_cell = libread.cell(lib, b["q_load_cell"])
    load = libread.num(libread.pin(load_cell, "A"), "capacitance") \
        + b["q_load_ff"] * 1e-3
    arc = libread.timing(cell, "Q", "CLK", "rising_edge")
    clk_q = {e: libread.interp(*libread.lut(arc, f"cell_{e}"), sl["clk_rise"], load)
             for e in ("rise", "fall")}
    setup_arc = libread.timing(cell, "D", "CLK", "setup_rising")
    setup = {e: libread.interp(*libread.lut(setup_arc, f"{e}_constraint"), sl["clk_rise"],
                               sl[f"d_{e}"]) for e in ("rise", "fall")}
    ip = libread.internal_power(cell, "CLK")
    clk_energy = sum(libread.interp(*libread.lut(ip, f"{e}_power"), sl[f"clk_{e}"])
                     for e in ("rise", "fall")) * 1e3    # pJ -> fJ
    return {"load_pF": load, "clk_q": clk_q, "setup": setup, "clk_energy_fJ": clk_energy}


def kit_checks(res):
    """Rows of the checks for one result of a kit cell's extraction."""
    corner = res["corner"]
    k = kit_figures(res)
    rows = []
    if corner in CLKQ_REL:
        for e in ("rise", "fall"):
            rows.append(rel_gate(f"{corner}: stable Clk-to-Q, Q {e} (ns) vs the kit's cell_{e}",
                                 res["setup"][e]["stable_clk_q"], k["clk_q"][e],
                                 CLKQ_REL[corner]))
    rows.append(greater_gate(f"{corner}: optimum setup, D fall > D rise (ns)",
                             res["setup"]["fall"]["opt_offset"],
                             res["setup"]["rise"]["opt_offset"]))
    rows.append(greater_gate(f"{corner}: the kit's setup, fall > rise (ns)",
                             k["setup"]["fall"], k["setup"]["rise"]))
    rows.append(factor_gate(f"{corner}: all-zeros internal energy per cycle (fJ) vs the "
                            f"kit's CLK internal_power rise + fall",
                            res["power"]["all zeros"]["energy_per_cycle_fJ"]["internal"],
                            k["clk_energy_fJ"], ENERGY_FACTOR))
    zeros = res["power"]["all zeros"]["power_uW"]["internal"]
    for pat in ("pseudorandom", "alternating"):
        rows.append(greater_gate(f"{corner}: internal power (uW), {pat} > all zeros",
                                 res["power"][pat]["power_uW"]["internal"], zeros))
    return rows
