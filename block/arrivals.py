"""A routed block's clock-to-output delays, the timer's against its extracted simulation.

    python -m block.arrivals WORK_HOME BLOCK_DIR SIM_DIR [--out DIR] [--corners tt,ss]

WORK_HOME is a finished OpenROAD-flow-scripts run of the block, BLOCK_DIR its folder
(timing.toml, stimulus.txt), SIM_DIR the out folder of block.sim on that run (its
waveforms sim_<corner>/wave_<corner>.dat and Icarus's samples icarus/samples.txt).
Per corner (tt and ss, the corners the simulation runs):

  timer       OpenROAD's timer on 6_final.odb with the corner's Liberty pair and OpenRCX
              rule file, as block.timing's corner runs choose them (flow_corner), set to
              the bench's conditions: the stimulus's load on every output the spec times
              from its clock, the stimulus's edge on every input, every derate 1. For
              each of those ports, the rise and the fall arrival (max path) from the
              clock port's rise (block/arrivals.tcl, read back by read_timer_log).
  simulation  from the waveform, with no code of the timer side: for every rising edge of
              the clock after the port's initialising phase, each 50 %-of-VDD crossing of
              the port before the next rising edge (interpolated) minus the clock's own
              50 % crossing; per port and sense the greatest and the least delay. Icarus's
              samples of the same stimulus say which transitions each cycle must hold.
  compare     the timer's arrival against the simulation's greatest delay, port by port
              and sense by sense: |timer - sim| <= max(REL_TOL x sim, ABS_TOL_NS).

Prints a table; exit 0 pass, 1 fail, 3 without the kit. Out: DIR (default
WORK_HOME/cross), a folder per corner with the timer's log and SPEF, arrivals.json and
arrivals.txt.
"""
import argparse
import bisect
import json
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from block import stimulus as stim_mod
from block import timing
from block.sim import columns, command
from common import jobs, kit
from common.errors import FileLineError
from common.files import write_atomic
from common.run import ToolError, run
from orfs.run import flow_dir
from signoff import spicebench as sb

HERE = Path(__file__).resolve().parent
ARRIVALS_TCL = HERE / "arrivals.tcl"
SENSES = ("rise", "fall")
CORNERS = ("tt", "ss")

# The tolerance of the compare, set from what release1 measured: `python -m block.arrivals
# WORK blocks/release1 WORK/sim` on the run of `python -m block.signoff blocks/release1
# --work WORK` at 348ec3d (this file not yet committed). Over 9 ports x 2 senses,
# (timer - simulation's greatest) / simulation's greatest ran from -12.5 % to -8.3 % at
# tt and from -4.0 % to +0.0 % at ss: the timer is faster than the extracted circuit at
# tt on every port, so no limit under 13 % passes the real run (at 13 % its worst row,
# pout[2] rise, is 6.5 ps inside). At 15 %:
#   - a factor of 2 (+100 %) or a half (-50 %) is far past it on every row;
#   - the timer's rise and fall differ by 14.5 to 16.2 % of the rise at tt and by 13.2
#     to 14.7 % at ss. A rise taken for a fall is past it on all 9 ports at tt (its rise
#     row 23 to 26 % off) and on 7 of 9 at ss; on pout[0] and sout at ss the swapped
#     rows are 14.3 % and 14.0 % off, inside: there rise and fall do not differ enough;
#   - the least taken for the greatest cannot be told on the real waveforms, whose
#     delays of one port and sense differ by at most 42.7 ps (3 %) from cycle to cycle,
#     far inside any limit the real run passes: the made-up delays of
#     tests/test_block_arrivals.py (1.0 and 1.3 ns, in both orders) catch it.
# The 30 ps floor serves delays under 200 ps, which release1 does not have.
REL_TOL = 0.15
ABS_TOL_NS = 0.030
LOAD_EPS = 1e-6      # relative: the pin load the timer holds against the stimulus's
SLEW_EPS = 0.5e-4    # ns: half the last of the 4 decimals the timer prints transitions to


# ---------------------------------------------------------------- the bench's conditions

SLEW_KEYS = ("slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
             "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall",
             "slew_derate_from_library")
DELAY_KEYS = ("input_threshold_pct_rise", "input_threshold_pct_fall",
              "output_threshold_pct_rise", "output_threshold_pct_fall")


def liberty_thresholds(path) -> dict:
    """The library-level thresholds of a Liberty file (SLEW_KEYS, DELAY_KEYS), read from
    its head, before its first cell. A key missing or stated twice there, or a value that
    is no number, is a ToolError naming the file (and line)."""
    path = Path(path)
    if not path.is_file():
        raise ToolError(f"{path}: no Liberty file")
    got = {}
    with path.open() as f:
        for n, line in enumerate(f, 1):
            if re.match(r"^\s*cell\s*\(", line):
                break
            m = re.match(r"^\s*(\w+)\s*:\s*([^;]*);", line)
            if not m or m.group(1) not in SLEW_KEYS + DELAY_KEYS:
                continue
            key, text = m.groups()
            if key in got:
                raise ToolError(f"{path}:{n}: {key} stated twice")
            try:
                got[key] = float(text.strip().strip('"'))
            except ValueError:
                raise ToolError(f"{path}:{n}: {key} '{text.strip()}' is not a number")
    missing = [k for k in SLEW_KEYS + DELAY_KEYS if k not in got]
    if missing:
        raise ToolError(f"{path}: no {missing[0]} before its first cell")
    return got


def bench_slew(edge_ns: float, libs) -> float:
    """The bench's ideal edge (a straight ramp from 0 to 100 % of VDD in edge_ns) as the
    timer measures a transition: the time between the Liberty's lower and upper slew
    thresholds, over its slew derate. The libraries of a corner must agree, and each
    sense must be the same (a ramp has one slope)."""
    seen = {}
    for lib in libs:
        th = liberty_thresholds(lib)
        for sense in SENSES:
            lo = th[f"slew_lower_threshold_pct_{sense}"]
            hi = th[f"slew_upper_threshold_pct_{sense}"]
            if not 0 <= lo < hi <= 100 or th["slew_derate_from_library"] <= 0:
                raise ToolError(f"{lib}: slew thresholds {lo} and {hi} %, derate "
                                f"{th['slew_derate_from_library']}: not a transition")
            seen[(str(lib), sense)] = edge_ns * (hi - lo) / 100 / th["slew_derate_from_library"]
    values = sorted(set(round(v, 9) for v in seen.values()))
    if len(values) != 1:
        raise ToolError(f"the libraries {', '.join(map(str, libs))} measure transitions "
                        f"differently ({values})")
    return values[0]


def delay_thresholds(libs) -> list:
    """Each library's input and output delay thresholds that are not the 50 % at which
    the simulation times a transition: (library, key, value)."""
    return [(str(lib), k, v) for lib in libs for k, v in liberty_thresholds(lib).items()
            if k in DELAY_KEYS and v != 50.0]


def timed_ports(spec: dict, stim) -> list:
    """The outputs the spec times from its clock (io.outputs, whose patterns are expanded
    over the stimulus's outputs), in the stimulus's order. A pattern that matches no
    output of the stimulus is a ToolError: the port would go unchecked."""
    found = timing.expand(spec["io"]["outputs"], stim.outputs())
    empty = [p for p, got in found.items() if not got]
    if empty:
        raise ToolError(f"{spec['path']}: io.outputs {empty[0]} matches no output of "
                        f"{stim.path}")
    want = {p for got in found.values() for p in got}
    return [p for p in stim.outputs() if p in want]


# ---------------------------------------------------------------- the timer

def run_timer(corner: str, results: Path, spec: dict, ports: list, load_pf: float,
              slew_ns: float, out: Path) -> Path:
    """block/arrivals.tcl at one corner on the run's results; its log. The corner's old
    log and SPEF go first, so a failed run leaves none of a run before it."""
    fc = timing.flow_corner(corner)
    out.mkdir(parents=True, exist_ok=True)
    log, spef = out / "arrivals.log", out / "corner.spef"
    for f in (log, spef, out / "corner.spef.rcx.log"):
        f.unlink(missing_ok=True)
    env = dict(os.environ, EC_LIBS=" ".join(map(str, fc["libs"])),
               EC_ODB=str(results / "6_final.odb"), EC_SDC=str(results / "6_final.sdc"),
               EC_RCX_RULES=str(fc["rcx"]), EC_SPEF=str(spef),
               EC_CLOCK=spec["clock"]["name"], EC_PORTS=" ".join(ports),
               EC_LOAD_PF=f"{load_pf:.6g}", EC_SLEW_NS=f"{slew_ns:.6g}")
    run(["openroad", "-exit", "-no_init", "-no_splash", str(ARRIVALS_TCL)], cwd=out,
        log=log.name, env=env)
    return log


def _number_or_none(word):
    """A finite number, or None for NONE (the timer had none); anything else a ValueError."""
    if word == "NONE":
        return None
    v = float(word)
    if not math.isfinite(v):
        raise ValueError(f"'{word}' is not a finite number")
    return v


def _tl_lib(out, f):
    name, path = f[1:]
    out["libs"].append(dict(name=name, file=path))


def _tl_units(out, f):
    t, cap = f[1:]
    out["units"] = (float(t), float(cap))


def _tl_clock(out, f):
    name, period = f[1:]
    out["clocks"][name] = math.inf if period == "NONE" else float(period)


def _tl_rcx(out, f):
    (path,) = f[1:]
    out["rcx"].append(path)


def _tl_load(out, f):
    port, farad = f[1:]
    out["loads"][port] = _number_or_none(farad)


def _tl_slew(out, f):
    port, rise, fall = f[1:]
    out["slews"][port] = dict(rise=_number_or_none(rise), fall=_number_or_none(fall))


def _tl_arrival(out, f):
    derate, port, sense, ns, start, end = f[1:]
    if derate not in ("sdc", "unit") or sense not in SENSES or end not in SENSES + ("NONE",):
        raise ValueError("derate sdc or unit, sense and end rise or fall")
    key = (derate, port, sense)
    if key in out["arrivals"]:
        raise ValueError(f"{derate} {port} {sense} printed twice")
    out["arrivals"][key] = dict(ns=_number_or_none(ns), start=start, end=end)


def _tl_done(out, f):
    if len(f) != 1:
        raise ValueError("EC_DONE takes nothing")
    out["done"] = True


TIMER_LINES = {"EC_LIB": _tl_lib, "EC_UNITS": _tl_units, "EC_CLOCK": _tl_clock,
               "EC_RCX": _tl_rcx, "EC_LOAD": _tl_load, "EC_SLEW": _tl_slew,
               "EC_ARRIVAL": _tl_arrival, "EC_DONE": _tl_done}
# every kind of line a finished run prints: the readback's key, the line that sets it
TIMER_REQUIRED = (("libs", "EC_LIB"), ("units", "EC_UNITS"), ("clocks", "EC_CLOCK"),
                  ("rcx", "EC_RCX"), ("loads", "EC_LOAD"), ("slews", "EC_SLEW"),
                  ("arrivals", "EC_ARRIVAL"), ("done", "EC_DONE"))


def read_timer_log(text: str, where) -> dict:
    """The EC_ lines of block/arrivals.tcl (timing.read_ec_lines: a line that does not
    parse, of no known kind, after EC_DONE, or a kind missing is a ToolError)."""
    return timing.read_ec_lines(text, where, TIMER_LINES, TIMER_REQUIRED,
                                dict(libs=[], clocks={}, rcx=[], loads={}, slews={},
                                     arrivals={}, log=str(where)), "arrivals.tcl")


def load_timer_log(path) -> dict:
    """read_timer_log of a log file; a missing one is a ToolError."""
    path = Path(path)
    if not path.is_file():
        raise ToolError(f"{path}: no timer log")
    return read_timer_log(path.read_text(), path)


def timer_figures(rb: dict, corner: str, spec: dict, ports: list, load_pf: float,
                  slew_ns: float):
    """({port: {sense: arrival ns}}, failures) of one corner's readback. Fails: the
    corner's libraries, rule file, units or clock at odds with the spec (block.timing's
    own compare); a load or an input transition other than the bench's; a port or sense
    with no path from the clock's rise, or one the timer ends otherwise; an arrival with
    the derate taken out that is not the SDC-derated one over the spec's late derate."""
    one = dict(spec, corners={corner: spec["corners"][corner]})
    bad = timing.corner_mismatches({corner: rb}, one)
    for p in ports:
        farad = rb["loads"].get(p)
        if farad is None or not math.isclose(farad, load_pf * 1e-12, rel_tol=LOAD_EPS):
            bad.append(f"corner {corner}: the timer's load on {p} is "
                       f"{'none' if farad is None else f'{farad * 1e15:g} fF'}, the "
                       f"bench's {load_pf * 1e3:g} fF")
    clock_port = spec["clock"]["port"]
    for port, slews in rb["slews"].items():
        for sense, v in slews.items():
            if v is None or abs(v - slew_ns) > SLEW_EPS:
                bad.append(f"corner {corner}: the timer's {sense} transition on {port} is "
                           f"{v} ns, the bench's edge {slew_ns:.4f} ns")
    if clock_port not in rb["slews"]:
        bad.append(f"corner {corner}: no input transition on the clock port {clock_port}")
    late = spec["derate"]["late"]
    figs = {}
    for p in ports:
        figs[p] = {}
        for sense in SENSES:
            a, d = rb["arrivals"].get(("unit", p, sense)), rb["arrivals"].get(("sdc", p, sense))
            what = f"corner {corner}: {p} {sense}"
            if a is None or a["ns"] is None:
                bad.append(f"{what}: no path from the rise of {clock_port}")
                continue
            if a["start"] != clock_port or a["end"] != sense:
                bad.append(f"{what}: the timer's path runs from {a['start']} to a {a['end']}, "
                           f"not from {clock_port} to a {sense}")
                continue
            if d is None or d["ns"] is None or abs(d["ns"] - late * a["ns"]) > timing.TOOL_EPS:
                bad.append(f"{what}: {a['ns']:.4f} ns with every derate 1 and "
                           f"{d['ns'] if d else None} ns under the SDC's: not its late "
                           f"derate {late} apart (the derate was not taken out)")
                continue
            figs[p][sense] = a["ns"]
    return figs, bad


def timer_side(corner: str, results: Path, spec: dict, ports: list, load_pf: float,
               edge_ns: float, out: Path):
    """(figures, failures, readback) of the timer at one corner: the bench's edge in the
    corner's libraries' terms, the run, its log read back and judged."""
    libs = timing.flow_corner(corner)["libs"]
    slew = bench_slew(edge_ns, libs)
    log = run_timer(corner, results, spec, ports, load_pf, slew, out)
    rb = load_timer_log(log)
    figs, bad = timer_figures(rb, corner, spec, ports, load_pf, slew)
    bad += [f"corner {corner}: {lib} times delays at {k} {v} %, the simulation at 50 %"
            for lib, k, v in delay_thresholds(libs)]
    rb["slew_ns"] = slew
    return figs, bad, rb


# ---------------------------------------------------------------- the simulation
# Nothing here calls the timer side above: the waveform is read with block.sim's reader
# and every crossing and delay is found by the code below.

def crossings(t: list, y: list, level: float) -> list:
    """[(time, sense)] of every pass of y through level, the time interpolated linearly
    between the two samples around it; a sample exactly at the level counts as above."""
    out = []
    for i in range(1, len(t)):
        a, b = y[i - 1] - level, y[i] - level
        if (a < 0) == (b < 0):
            continue
        at = t[i - 1] + (t[i] - t[i - 1]) * (-a) / (b - a)
        out.append((at, "rise" if b >= 0 else "fall"))
    return out


def clock_rises(stim) -> list:
    """(start ps, end ps) of every rising edge of the stimulus's clock: from the rise's
    start to the start of the next rise (the last: the transient's end)."""
    starts = [ps for ps, lvl in stim.events(stim.clock[0])[1:] if lvl == 1]
    return list(zip(starts, starts[1:] + [stim.tstop_ps]))


def read_icarus_samples(path) -> dict:
    """{(ps, port): 0, 1 or None (x)} of block.sim's icarus/samples.txt (lines `ps port
    value`); a missing file, a line that does not parse or a sample given twice is a
    ToolError FILE(:LINE)."""
    path = Path(path)
    if not path.is_file():
        raise ToolError(f"{path}: no Icarus samples (has block.sim run?)")
    got = {}
    for n, line in enumerate(path.read_text().splitlines(), 1):
        m = re.fullmatch(r"(\d+) (\S+) ([01x])", line.strip())
        if not m:
            raise ToolError(f"{path}:{n}: not a sample `ps port 0|1|x`: '{line.strip()}'")
        key = (int(m.group(1)), m.group(2))
        if key in got:
            raise ToolError(f"{path}:{n}: {key[1]} at {key[0]} ps given twice")
        got[key] = None if m.group(3) == "x" else int(m.group(3))
    if not got:
        raise ToolError(f"{path}: no sample")
    return got


def expected_move(samples: dict, port: str, start: int, end: int, before: int):
    """The transition Icarus's samples give port on the clock rise at start ps: the sense
    (rise, fall) or None (no move), from its last sample between the rise before (ps)
    and start and its first between start and end. A missing or x sample: a ValueError."""
    times = sorted(ps for ps, p in samples if p == port)
    pre = [ps for ps in times if before < ps < start]
    post = [ps for ps in times if start < ps < end]
    if not pre or not post:
        raise ValueError(f"no Icarus sample of {port} {'before' if not pre else 'after'} "
                         f"the clock rise at {start / 1000:g} ns (within its cycle)")
    a, b = samples[(pre[-1], port)], samples[(post[0], port)]
    if a is None or b is None:
        raise ValueError(f"Icarus gives x for {port} around the clock rise at "
                         f"{start / 1000:g} ns")
    return None if a == b else ("rise" if b else "fall")


def port_delays(t: list, clk: list, y: list, rises: list, vdd: float):
    """[(rise start ps, [(sense, delay ns)])] of one port: for each clock rise, the port's
    crossings of half VDD from the clock's own crossing to the next rise's start, each
    less the clock's crossing. A rise whose clock crossing is not found in the waveform is
    a ValueError naming it."""
    half = vdd / 2
    clk_x = crossings(t, clk, half)
    clk_times = [x for x, _ in clk_x]
    port_x = crossings(t, y, half)
    port_times = [x for x, _ in port_x]
    out = []
    for start, end in rises:
        lo, hi = start * 1e-12, end * 1e-12
        k = bisect.bisect_left(clk_times, lo)
        first = clk_x[k] if k < len(clk_x) and clk_x[k][0] < hi else None
        if first is None or first[1] != "rise":
            raise ValueError(f"the clock does not rise through half VDD after "
                             f"{start / 1000:g} ns in the waveform")
        t0 = first[0]
        i, j = bisect.bisect_left(port_times, t0), bisect.bisect_left(port_times, hi)
        out.append((start, [(s, (x - t0) * 1e9) for x, s in port_x[i:j]]))
    return out


def delay_stats(delays: list):
    """(greatest, least, count) of some delays; (None, None, 0) of none."""
    if not delays:
        return None, None, 0
    return max(delays), min(delays), len(delays)


def sim_figures(wave: Path, stim, ports: list, samples: dict, corner: str):
    """({port: {sense: {sim_max, sim_min, n, expected}}}, failures) of one corner's
    waveform. Only the rises after the port's initialising phase count. Every cycle's
    transitions of a port must be the one (or none) that Icarus's samples give it there;
    a waveform missing, garbled, short of a column or cut short is a failure naming it."""
    vdd = sb.CORNERS[corner][1]
    clock = stim.clock[0]
    try:
        t, cols = columns(wave, [clock] + ports)
    except sb.BenchError as e:
        return {}, [f"corner {corner}: simulation: {e}"]
    if t[-1] < stim.tstop_ps * 1e-12 * (1 - 1e-9):
        return {}, [f"corner {corner}: simulation: {wave}: the waveform ends at "
                    f"{t[-1] * 1e9:g} ns, before the transient's {stim.tstop_ps / 1000:g} ns"]
    all_rises = clock_rises(stim)
    figs, bad = {}, []
    for p in ports:
        after = stim.parts[stim.part_of(p)][0]
        # each rise after the phase, with the start of the rise before it (0: none)
        picked = [(r, all_rises[i - 1][0] if i else 0) for i, r in enumerate(all_rises)
                  if r[0] > after]
        rises, befores = [x for x, _ in picked], [b for _, b in picked]
        try:
            cycles = port_delays(t, cols[clock], cols[p], rises, vdd)
        except ValueError as e:
            bad.append(f"corner {corner}: simulation: {wave}: {e}")
            continue
        got = {s: [] for s in SENSES}
        expected = {s: 0 for s in SENSES}
        for (start, moves), before, (_, end) in zip(cycles, befores, rises):
            for s, d in moves:
                got[s].append(d)
            try:
                want = expected_move(samples, p, start, end, before)
            except ValueError as e:
                bad.append(f"corner {corner}: {e}")
                continue
            if want:
                expected[want] += 1
            senses = [s for s, _ in moves]
            if senses != ([want] if want else []):
                bad.append(f"corner {corner}: {p} on the clock rise at {start / 1000:g} ns: "
                           f"the simulation moves {' '.join(senses) or 'not'}, Icarus's "
                           f"samples give {want or 'no move'}")
        figs[p] = {}
        for s in SENSES:
            hi, lo, n = delay_stats(got[s])
            figs[p][s] = dict(sim_max=hi, sim_min=lo, n=n, expected=expected[s])
    return figs, bad


# ---------------------------------------------------------------- the compare

def tolerance(sim_ns: float) -> float:
    return max(REL_TOL * sim_ns, ABS_TOL_NS)


def agrees(timer_ns: float, sim_ns: float) -> bool:
    return abs(timer_ns - sim_ns) <= tolerance(sim_ns)


def compare(timer: dict, sim: dict, ports: list, corner: str):
    """({port: {sense: row}}, failures, notes) of one corner: each port's timer arrival
    against the simulation's greatest delay, sense by sense. A sense the simulation does
    not move is a failure, unless Icarus's samples give none either (then it is absent
    on both sides: a note, and no compare)."""
    rows, bad, notes = {}, [], []
    for p in ports:
        rows[p] = {}
        for s in SENSES:
            tm = timer.get(p, {}).get(s)
            sm = sim.get(p, {}).get(s)
            row = dict(timer=tm, sim_max=None, sim_min=None, n=0, expected=None, ok=False)
            rows[p][s] = row
            what = f"corner {corner}: {p} {s}"
            if sm is None:
                bad.append(f"{what}: no figures from the simulation")
                continue
            row.update(sm)
            if sm["n"] == 0:
                if sm["expected"] == 0:
                    row["ok"] = None
                    notes.append(f"{what}: absent on both sides: the stimulus gives the port "
                                 f"no {s} after its initialising phase (Icarus), and the "
                                 f"simulation has none")
                else:
                    bad.append(f"{what}: no {s} in the simulation (Icarus's samples give "
                               f"{sm['expected']})")
                continue
            if tm is None:
                bad.append(f"{what}: no arrival from the timer")
                continue
            row["limit"] = tolerance(sm["sim_max"])
            row["ok"] = agrees(tm, sm["sim_max"])
            if not row["ok"]:
                bad.append(f"{what}: timer {tm:.4f} ns, simulation's greatest "
                           f"{sm['sim_max']:.4f} ns: {abs(tm - sm['sim_max']) * 1e3:.1f} ps "
                           f"apart, more than "
                           f"{row['limit'] * 1e3:.1f} ps (max({REL_TOL:.0%} of the simulation,"
                           f" {ABS_TOL_NS * 1e3:g} ps))")
    return rows, bad, notes


def spread(rows: dict):
    """(least, greatest) of (timer - simulation's greatest) / simulation's greatest over
    the compared rows of one corner; (None, None) when none was compared."""
    rel = [(r["timer"] - r["sim_max"]) / r["sim_max"] for senses in rows.values()
           for r in senses.values() if r.get("limit") is not None]
    return (min(rel), max(rel)) if rel else (None, None)


# ---------------------------------------------------------------- the whole check

def _inputs(work_home, design, block_dir):
    """The spec, the stimulus, the run's results folder and the timed ports; a bad or
    missing input is a ToolError naming it."""
    spec = timing.read_spec(Path(block_dir) / "timing.toml")
    try:
        stim = stim_mod.read(Path(block_dir) / "stimulus.txt")
    except FileLineError as e:
        raise ToolError(str(e))
    if spec["design"] != design:
        raise ToolError(f"{spec['path']}: design {spec['design']}, not {design}")
    if stim.clock is None or stim.clock[0] != spec["clock"]["port"]:
        raise ToolError(f"{stim.path}: its clock {stim.clock and stim.clock[0]} is not the "
                        f"spec's clock port {spec['clock']['port']}")
    results = flow_dir(Path(work_home), "results", design)
    for f in ("6_final.odb", "6_final.sdc"):
        if not (results / f).is_file():
            raise ToolError(f"no {f} of the flow in {results}")
    return spec, stim, results, timed_ports(spec, stim)


def cross_check(work_home, design, block_dir, sim_dir, out_dir, corners=CORNERS) -> dict:
    """The timer against the extracted simulation at each corner. Returns failures (list
    of str), notes, pass, and corners: {corner: {port: {sense: {timer, sim_max, sim_min,
    n, expected, ok, limit}}}}, times in ns; spread {corner: (least, greatest)}. A bad
    spec, stimulus or run is a ToolError; a corner whose timer or waveform could not be
    read is a failure naming it."""
    known = [c for c in timing.FLOW_RC if c in sb.CORNERS]
    if not corners or any(c not in known for c in corners):
        raise ToolError(f"corners {list(corners)}: each must be one the flow times and the "
                        f"simulation runs ({', '.join(known)})")
    spec, stim, results, ports = _inputs(work_home, design, block_dir)
    out, sim_dir = Path(out_dir), Path(sim_dir)
    load_pf, edge_ns = stim.load_ff / 1000, stim.edge_ps / 1000
    r = dict(design=design, ports=ports, load_ff=stim.load_ff, edge_ns=edge_ns,
             rel_tol=REL_TOL, abs_tol_ns=ABS_TOL_NS, corners={}, spread={}, failures=[],
             notes=[], timer_logs={})
    with ThreadPoolExecutor(max_workers=len(jobs.cpus())) as pool:
        futures = {c: pool.submit(timer_side, c, results, spec, ports, load_pf, edge_ns,
                                  out / c) for c in corners}
    timers = {}
    for c, fut in futures.items():
        try:
            figs, bad, rb = fut.result()
            timers[c] = figs
            r["failures"] += bad
            r["timer_logs"][c] = rb["log"]
        except ToolError as e:
            r["failures"].append(f"corner {c}: timer: {e}")
    samples = None
    try:
        samples = read_icarus_samples(sim_dir / "icarus" / "samples.txt")
    except ToolError as e:
        r["failures"].append(f"simulation: {e}")
    for c in corners:
        sims = {}
        if samples is not None:
            sims, bad = sim_figures(sim_dir / f"sim_{c}" / f"wave_{c}.dat", stim, ports,
                                    samples, c)
            r["failures"] += bad
        rows, bad, notes = compare(timers.get(c, {}), sims, ports, c)
        r["failures"] += bad
        r["notes"] += notes
        r["corners"][c] = rows
        r["spread"][c] = spread(rows)
    r["pass"] = not r["failures"]
    out.mkdir(parents=True, exist_ok=True)
    write_atomic(out / "arrivals.json", json.dumps(r, indent=1) + "\n")
    write_atomic(out / "arrivals.txt", "\n".join(table(r)) + "\n")
    return r


def _ns(v) -> str:
    return "-" if v is None else f"{v:.4f}"


def table(r: dict) -> list:
    from block.signoff import commit     # the checkout's commit, as the sign-off names it
    lines = [f"block.arrivals {r['design']}: made by `{command()}` at commit {commit()}; "
             f"bench load {r['load_ff']:g} fF, edge {r['edge_ns']:g} ns; pass when "
             f"|timer - sim| <= max({r['rel_tol']:.0%} of sim, {r['abs_tol_ns'] * 1e3:g} ps)",
             f"{'corner':<7}{'port':<9}{'sense':<6}{'timer ns':>9}{'sim max':>9}{'sim min':>9}"
             f"{'n':>4}{'diff ps':>9}{'limit ps':>9}  verdict"]
    for c, rows in r["corners"].items():
        for p, senses in rows.items():
            for s, x in senses.items():
                diff = (f"{(x['timer'] - x['sim_max']) * 1e3:+.1f}"
                        if x["timer"] is not None and x["sim_max"] is not None else "-")
                lim = f"{x['limit'] * 1e3:.1f}" if x.get("limit") is not None else "-"
                verdict = {True: "ok", False: "FAIL", None: "absent"}[x["ok"]]
                lines.append(f"{c:<7}{p:<9}{s:<6}{_ns(x['timer']):>9}{_ns(x['sim_max']):>9}"
                             f"{_ns(x['sim_min']):>9}{x['n']:>4}{diff:>9}{lim:>9}  {verdict}")
        lo, hi = r["spread"].get(c, (None, None))
        if lo is not None:
            lines.append(f"{c}: (timer - sim) / sim from {lo:+.1%} to {hi:+.1%}")
    lines += [f"  note: {x}" for x in r["notes"]]
    lines += [f"  fails: {x}" for x in r["failures"]]
    lines.append(f"block.arrivals {r['design']}: {'PASS' if r['pass'] else 'FAIL'}")
    return lines


@kit.main_guard
def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("work", type=Path, help="a finished ORFS run of the block (WORK_HOME)")
    ap.add_argument("block", type=Path, help="the block's folder (timing.toml, stimulus.txt)")
    ap.add_argument("sim", type=Path, help="block.sim's out folder on that run")
    ap.add_argument("--out", type=Path, help="default WORK/cross")
    ap.add_argument("--corners", default=",".join(CORNERS))
    a = ap.parse_args(argv)
    from block.signoff import design_name
    try:
        design = design_name(a.block)
        r = cross_check(a.work.resolve(), design, a.block, a.sim,
                        (a.out or a.work / "cross").resolve(),
                        tuple(c for c in a.corners.split(",") if c))
    except ToolError as e:
        print(f"block.arrivals: FAIL: {e}", file=sys.stderr)
        return 1
    print("\n".join(table(r)))
    return 0 if r["pass"] else 1


if __name__ == "__main__":
    sys.exit(main())
