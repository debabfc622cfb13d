"""A routed block's timing at every corner, against its committed timing spec.

    python -m block.timing WORK_HOME BLOCK_DIR [--out DIR]

WORK_HOME is a finished OpenROAD-flow-scripts run of the block (`make finish`), BLOCK_DIR
the block's folder, whose timing.toml is the spec (read_spec). At each corner of the
flow (FLOW_RC: tt with the kit's nominal RC, ss with its maximum, ff with its minimum)
one openroad process (block/corner_sta.tcl) loads 6_final.odb with the kit's and the
library's Liberty of that corner and nothing of another, reads the SDC the flow wrote
(6_final.sdc), propagates the clock, extracts the wires with OpenRCX and the kit's rule
file of the corner's RC, and prints what it loaded and its slacks (read_corner).

The run passes when what the flow really used equals the spec (compare: the clock, io
delays, uncertainty, derates and limits of 6_final.sdc, and each corner's libraries and
rule file as the tools report them) and the block meets it (verdict: setup slack >= 0
wherever the spec asks setup, hold slack >= 0 on every register data pin and on the
shift register's chain wherever it asks hold; the chain's stages wired Q to D with no
cell between; the extracted capacitance ordered as the corners' RC). Prints a table;
exit 0 pass, 1 fail, 3 without the kit. Out: DIR (default WORK_HOME/timing), one
folder per corner with its log and SPEF.
"""
import argparse
import math
import os
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from common import jobs, kit
from common.paths import LIB_NAME, library_lib
from common.run import ToolError, run
from orfs.run import flow_dir

HERE = Path(__file__).resolve().parent
CORNER_TCL = HERE / "corner_sta.tcl"
INF = math.inf
EPS = 1e-6       # values equal to well within the SDC's 4 decimals
TOOL_EPS = 1e-3  # ns: slacks printed to 4 decimals by two ways of the same timer

# The flow's corners: each kit Liberty corner with the RC of the kit's OpenRCX rule file
# it is timed with. The spec states the same pairs; compare() holds the two together.
FLOW_RC = {"tt": "nom", "ss": "max", "ff": "min"}
RC_RANK = {"min": 0, "nom": 1, "max": 2}
KIT_LIB_PREFIX = "sky130_fd_sc_hd__"
CHECKS = ("setup", "hold")


def rcx_rules(rc: str) -> Path:
    """The kit's OpenRCX rule file of an RC (min, nom, max): its calibre variant."""
    return kit.kit_root() / f"libs.tech/openlane/rules.openrcx.sky130A.{rc}.calibre"


def flow_corner(corner: str) -> dict:
    """What the flow times a corner with: the kit's Liberty, then the library's, of that
    corner, and the kit's rule file of the corner's RC."""
    return dict(libs=[kit.hd_lib(corner), library_lib(corner)], rcx=rcx_rules(FLOW_RC[corner]))


# ---------------------------------------------------------------- the spec

def _name(v):
    if not isinstance(v, str) or not v.strip():
        raise ValueError("must be a non-empty string")
    return v


def _names(v):
    if not isinstance(v, list) or not all(isinstance(x, str) and x.strip() for x in v):
        raise ValueError("must be a list of non-empty strings")
    if len(set(v)) != len(v):
        raise ValueError("names a port or instance twice")
    return v


def _number(v, least, strict):
    # a bool is an int to Python, never a time
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
        raise ValueError("must be a number")
    if v < least or (strict and v == least):
        raise ValueError(f"must be {'above' if strict else 'at least'} {least}")
    return float(v)


def _rc(v):
    if v not in RC_KINDS:
        raise ValueError(f"must be one of {', '.join(RC_KINDS)}")
    return v


def _checks(v):
    _names(v)
    bad = [x for x in v if x not in CHECKS]
    if bad:
        raise ValueError(f"'{bad[0]}' is not a check (setup, hold)")
    return v


def POSITIVE(v):
    return _number(v, 0.0, True)


def NONNEGATIVE(v):
    return _number(v, 0.0, False)


RC_KINDS = tuple(RC_RANK)

# every key of the spec, by table, with its check; a key not here is an error (a typo
# would otherwise leave a value unstated)
SPEC_KEYS = {
    "": {"design": _name},
    "clock": {"name": _name, "port": _name, "period_ns": POSITIVE,
              "uncertainty_ns": NONNEGATIVE},
    "io": {"inputs": _names, "input_delay_ns": NONNEGATIVE, "outputs": _names,
           "output_delay_ns": NONNEGATIVE, "untimed": _names},
    "limits": {"max_transition_ns": POSITIVE, "max_capacitance_pf": POSITIVE},
    "derate": {"early": POSITIVE, "late": POSITIVE},
    "shift_register": {"stages": _names, "d_pin": _name, "q_pin": _name},
}
CORNER_KEYS = {"liberty": _name, "rc": _rc, "rc_file": _name, "must_meet": _checks}
REQUIRED_CORNERS = tuple(FLOW_RC)


def key_line(text: str, table: str, key: str = None) -> int:
    """The line of `key = ...` in [table] (or of the [table] header when key is None);
    0 when there is none. Quoted and dotted headers are compared as written unquoted."""
    current = ""
    for n, line in enumerate(text.splitlines(), 1):
        head = re.match(r"^\s*\[\s*([^\[\]]+?)\s*\]", line)
        if head:
            current = head.group(1).replace('"', "").replace(" ", "")
            if key is None and current == table:
                return n
            continue
        if key is not None and current == table and \
                re.match(rf'^\s*"?{re.escape(key)}"?\s*=', line):
            return n
    return 0


class Spec:
    """Errors of one spec file: FILE:LINE: message, or FILE: message with no line."""

    def __init__(self, path: Path, text: str):
        self.path, self.text = path, text

    def error(self, table, key, msg):
        line = key_line(self.text, table, key) or (key_line(self.text, table) if table else 0)
        where = f"{self.path}:{line}" if line else f"{self.path}"
        name = f"{table}.{key}" if table and key else (key or f"[{table}]")
        return ToolError(f"{where}: {name} {msg}")

    def table(self, data, table, keys):
        """The keys of one table, each checked; a missing, unknown or bad key is an error."""
        got = {}
        for key in data:
            if key not in keys:
                raise self.error(table, key, "is not a key of the spec")
        for key, check in keys.items():
            if key not in data:
                raise ToolError(f"{self.path}: no {table + '.' if table else ''}{key}")
            try:
                got[key] = check(data[key])
            except ValueError as e:
                raise self.error(table, key, f"{e} (is {data[key]!r})")
        return got


def read_spec(path) -> dict:
    """The block's timing spec (timing.toml), every key present and of its kind, each of
    the corners tt, ss and ff stated; anything else is a ToolError naming the file and,
    where the key is in it, its line."""
    path = Path(path)
    if not path.is_file():
        raise ToolError(f"{path}: no timing spec")
    text = path.read_text()
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as e:
        m = re.search(r"at line (\d+)", str(e))
        raise ToolError(f"{path}:{m.group(1) if m else 0}: not TOML: {e}")
    s = Spec(path, text)
    top = {k: v for k, v in data.items() if not isinstance(v, dict)}
    spec = dict(path=str(path), **s.table(top, "", SPEC_KEYS[""]))
    for table, keys in SPEC_KEYS.items():
        if not table:
            continue
        if not isinstance(data.get(table), dict):
            raise ToolError(f"{path}: no [{table}] table")
        spec[table] = s.table(data[table], table, keys)
    unknown = [k for k, v in data.items() if isinstance(v, dict) and k not in SPEC_KEYS
               and k != "corners"]
    if unknown:
        raise s.error(unknown[0], None, "is not a table of the spec")
    spec["corners"] = read_corners(s, data.get("corners"))
    spec_sense(s, spec)
    return spec


def read_corners(s: Spec, corners) -> dict:
    if not isinstance(corners, dict):
        raise ToolError(f"{s.path}: no [corners.*] tables")
    for c in REQUIRED_CORNERS:
        if c not in corners:
            raise ToolError(f"{s.path}: no corner {c} ([corners.{c}]): the spec states "
                            f"each of {', '.join(REQUIRED_CORNERS)}")
    out = {}
    for c, body in corners.items():
        if not isinstance(body, dict):
            raise s.error("corners", c, "must be a table")
        out[c] = s.table(body, f"corners.{c}", CORNER_KEYS)
        # the rule file named must be the RC the corner states (a max corner with the
        # min file is a spec at odds with itself)
        if f".{out[c]['rc']}." not in Path(out[c]["rc_file"]).name:
            raise s.error(f"corners.{c}", "rc_file",
                          f"{out[c]['rc_file']} is not a rule file of RC {out[c]['rc']}")
    return out


def spec_sense(s: Spec, spec: dict):
    """Values the key checks cannot see alone: derates on their side of 1 (early ones
    speed paths up, late ones slow them down), a chain of two stages or more, a port
    named once."""
    d = spec["derate"]
    if not d["early"] <= 1.0:
        raise s.error("derate", "early", f"{d['early']} is above 1 (an early derate speeds up)")
    if not d["late"] >= 1.0:
        raise s.error("derate", "late", f"{d['late']} is below 1 (a late derate slows down)")
    if len(spec["shift_register"]["stages"]) < 2:
        raise s.error("shift_register", "stages", "needs two stages or more")
    io = spec["io"]
    seen = {}
    for key in ("inputs", "outputs", "untimed"):
        for p in io[key]:
            if p in seen:
                raise s.error("io", key, f"names {p}, already in io.{seen[p]}")
            seen[p] = key


# ---------------------------------------------------------------- the SDC the flow wrote

def tcl_words(s: str) -> list:
    """The words of one Tcl command: {braced} (braces taken off), [bracketed] (kept
    whole), "quoted" (quotes taken off) or bare. Unbalanced text is a ValueError."""
    words, i, n = [], 0, len(s)
    while i < n:
        if s[i].isspace():
            i += 1
            continue
        if s[i] in "{[":
            close = "}" if s[i] == "{" else "]"
            depth, j = 0, i
            while j < n:
                if s[j] == s[i]:
                    depth += 1
                elif s[j] == close:
                    depth -= 1
                    if depth == 0:
                        break
                j += 1
            if j >= n:
                raise ValueError(f"no closing '{close}'")
            words.append(s[i + 1:j] if s[i] == "{" else s[i:j + 1])
            i = j + 1
        elif s[i] == '"':
            j = s.find('"', i + 1)
            if j < 0:
                raise ValueError("no closing '\"'")
            words.append(s[i + 1:j])
            i = j + 1
        else:
            j = i
            while j < n and not s[j].isspace():
                if s[j] in "{}[]\"":
                    raise ValueError(f"'{s[j]}' inside a bare word")
                j += 1
            words.append(s[i:j])
            i = j
        if i < n and not s[i].isspace():
            raise ValueError(f"text '{s[i:i + 10]}' right after a word")
    return words


def sdc_commands(text: str, where) -> list:
    """(line, text) of every command of an SDC file, comments and blank lines left out;
    a line ending in a backslash goes on to the next."""
    out, pending, start = [], "", 0
    for n, line in enumerate(text.splitlines(), 1):
        if not pending and (not line.strip() or line.lstrip().startswith("#")):
            continue
        if not pending:
            start = n
        if line.rstrip().endswith("\\"):
            pending += line.rstrip()[:-1] + " "
            continue
        out.append((start, pending + line))
        pending = ""
    if pending:
        raise ToolError(f"{where}:{start}: the file ends inside a continued command")
    return out


def sdc_objects(word: str):
    """(kind, names) of an object argument: [get_ports {a b}], [get_clocks c],
    [current_design], or a bare list of names (clocks by name)."""
    if not word.startswith("["):
        return "names", word.split()
    inner = tcl_words(word[1:-1])
    if not inner:
        raise ValueError("an empty [ ]")
    cmd, args = inner[0], inner[1:]
    if cmd == "current_design" and not args:
        return "design", []
    if cmd in ("get_ports", "get_clocks") and args and not any(a.startswith("-") for a in args):
        return cmd[4:], [x for a in args for x in a.split()]
    raise ValueError(f"an object '{word}' this reader does not know")


def _value(word: str) -> float:
    v = float(word)
    if not math.isfinite(v):
        raise ValueError(f"'{word}' is not a finite number")
    return v


def _options(words, flags=(), valued=()):
    """Options (flags True, valued ones their word) and the positional words; an option
    this command does not take is a ValueError."""
    opts, pos, i = {}, [], 0
    while i < len(words):
        w = words[i]
        if re.match(r"^-[A-Za-z_]", w):
            if w in flags:
                opts[w] = True
            elif w in valued and i + 1 < len(words):
                opts[w] = words[i + 1]
                i += 1
            else:
                raise ValueError(f"option {w} this reader does not take")
        else:
            pos.append(w)
        i += 1
    return opts, pos


def _want(pos, count, what):
    if len(pos) != count:
        raise ValueError(f"expected {what}")


def _clocks_of(word):
    kind, names = sdc_objects(word)
    if kind not in ("names", "clocks"):
        raise ValueError(f"'{word}' is not a clock")
    return names


def _sdc_clock(sdc, words):
    opts, pos = _options(words, valued=("-name", "-period"))
    _want(pos, 1, "one port object")
    kind, ports = sdc_objects(pos[0])
    if kind != "ports" or "-period" not in opts:
        raise ValueError("a clock needs -period and [get_ports ...]")
    name = opts.get("-name", ports[0])
    sdc["clocks"].setdefault(name, []).append(dict(period=_value(opts["-period"]), ports=ports))


def _sdc_uncertainty(sdc, words):
    _, pos = _options(words, flags=("-setup", "-hold"))
    _want(pos, 2, "a value and the clocks")
    for c in _clocks_of(pos[1]):
        sdc["uncertainty"].setdefault(c, []).append(_value(pos[0]))


def _sdc_propagated(sdc, words):
    _, pos = _options(words)
    _want(pos, 1, "the clocks")
    sdc["propagated"] += _clocks_of(pos[0])


def _sdc_io(key):
    def parse(sdc, words):
        opts, pos = _options(words, flags=("-add_delay", "-min", "-max"), valued=("-clock",))
        _want(pos, 2, "a value and the ports")
        kind, ports = sdc_objects(pos[1])
        if kind != "ports" or "-clock" not in opts:
            raise ValueError("a delay needs -clock and [get_ports ...]")
        clock = _clocks_of(opts["-clock"])
        for p in ports:
            sdc[key].setdefault(p, []).append(dict(clock=clock, value=_value(pos[0])))
    return parse


def _sdc_derate(sdc, words):
    opts, pos = _options(words, flags=("-early", "-late"))
    _want(pos, 1, "one value and nothing else (a derate of part of the paths)")
    if len(opts) != 1:
        raise ValueError("one of -early or -late")
    sdc["derate"]["early" if "-early" in opts else "late"].append(_value(pos[0]))


def _sdc_design_limit(key):
    def parse(sdc, words):
        _, pos = _options(words)
        _want(pos, 2, "a value and [current_design]")
        if sdc_objects(pos[1])[0] != "design":
            raise ValueError(f"{key} on '{pos[1]}', not on the design")
        sdc[key].append(_value(pos[0]))
    return parse


def _sdc_design(sdc, words):
    _, pos = _options(words)
    _want(pos, 1, "one design name")
    sdc["design"].append(pos[0])


SDC_COMMANDS = {
    "current_design": _sdc_design,
    "create_clock": _sdc_clock,
    "set_clock_uncertainty": _sdc_uncertainty,
    "set_propagated_clock": _sdc_propagated,
    "set_input_delay": _sdc_io("input_delay"),
    "set_output_delay": _sdc_io("output_delay"),
    "set_timing_derate": _sdc_derate,
    "set_max_transition": _sdc_design_limit("max_transition"),
    "set_max_capacitance": _sdc_design_limit("max_capacitance"),
}


def parse_sdc(text: str, where) -> dict:
    """Every command of the SDC the flow wrote; a command this reader does not know, or
    one of its forms it does not take, is a ToolError at its line (never skipped: a
    skipped command would be a constraint nobody compared)."""
    sdc = dict(design=[], clocks={}, uncertainty={}, propagated=[], input_delay={},
               output_delay={}, derate={"early": [], "late": []}, max_transition=[],
               max_capacitance=[])
    for line, cmd in sdc_commands(text, where):
        try:
            words = tcl_words(cmd)
            if words[0] not in SDC_COMMANDS:
                raise ValueError(f"command {words[0]} this reader does not know")
            SDC_COMMANDS[words[0]](sdc, words[1:])
        except ValueError as e:
            raise ToolError(f"{where}:{line}: unparsed SDC command '{cmd.strip()}' ({e})")
    return sdc


# ---------------------------------------------------------------- one corner's run

def _slack(word):
    return INF if word == "INF" else float(word)


def _rb_lib(out, f):
    name, path = f[1:]
    out["libs"].append(dict(name=name, file=path))


def _rb_units(out, f):
    time, cap = f[1:]
    out["units"] = (float(time), float(cap))


def _rb_clock(out, f):
    name, period = f[1:]
    out["clocks"][name] = _slack(period)


def _rb_port(out, f):
    name, direction = f[1:]
    out["ports"][name] = direction


def _rb_rcx(out, f):
    (path,) = f[1:]
    out["rcx"].append(path)


def _rb_cap(out, f):
    (cap,) = f[1:]
    out["cap_ff"] = float(cap)


def _rb_reg(out, f):
    inst, master, pin, setup, hold = f[1:]
    out["regs"].append(dict(inst=inst, master=master, pin=pin, setup=_slack(setup),
                            hold=_slack(hold)))


def _rb_chainpin(out, f):
    inst, pin, net = f[1:]
    out["chain_nets"][f"{inst}/{pin}"] = net


def _rb_chain_hold(out, f):
    (slack,) = f[1:]
    out["chain_hold"] = _slack(slack)


def _rb_slack(out, f):
    setup, hold = f[1:]
    out["setup_ws"], out["hold_ws"] = _slack(setup), _slack(hold)


def _rb_drv(out, f):
    slew, cap = f[1:]
    out["slew_violations"], out["cap_violations"] = int(slew), int(cap)


def _rb_done(out, f):
    if len(f) != 1:
        raise ValueError("EC_DONE takes nothing")
    out["done"] = True


READBACK = {"EC_LIB": _rb_lib, "EC_UNITS": _rb_units, "EC_CLOCK": _rb_clock,
            "EC_PORT": _rb_port, "EC_RCX": _rb_rcx, "EC_CAP": _rb_cap, "EC_REG": _rb_reg,
            "EC_CHAINPIN": _rb_chainpin, "EC_CHAIN_HOLD": _rb_chain_hold,
            "EC_SLACK": _rb_slack, "EC_DRV": _rb_drv, "EC_DONE": _rb_done}
# what a finished run must have printed: key of the readback, the line that sets it
REQUIRED_LINES = (("libs", "EC_LIB"), ("units", "EC_UNITS"), ("clocks", "EC_CLOCK"),
                  ("ports", "EC_PORT"), ("rcx", "EC_RCX"), ("cap_ff", "EC_CAP"),
                  ("regs", "EC_REG"), ("chain_nets", "EC_CHAINPIN"),
                  ("chain_hold", "EC_CHAIN_HOLD"), ("setup_ws", "EC_SLACK"),
                  ("slew_violations", "EC_DRV"), ("done", "EC_DONE"))


def read_ec_lines(text: str, where, kinds: dict, required, out: dict, script: str) -> dict:
    """The EC_ lines a Tcl script of ours printed, into out: each kind's reader (kinds:
    tag -> reader(out, fields)) files its line. A line that does not parse, an EC_ line
    of no known kind, a line after EC_DONE or a required kind of line missing
    (required: (key of out, tag) pairs) is a ToolError naming the log (where) and line."""
    for n, line in enumerate(text.splitlines(), 1):
        f = line.split()
        if not f or not f[0].startswith("EC_"):
            continue
        try:
            if out.get("done"):
                raise ValueError("after EC_DONE")
            if f[0] not in kinds:
                raise ValueError(f"no line kind {f[0]}")
            kinds[f[0]](out, f)
        except ValueError as e:
            raise ToolError(f"{where}:{n}: unparsed line '{line.strip()}' ({e})")
    missing = [tag for key, tag in required if key not in out or out[key] in ([], {})]
    if missing:
        raise ToolError(f"{where}: {script} printed no {', '.join(missing)}")
    return out


def read_corner(text: str, where) -> dict:
    """The EC_ lines of block/corner_sta.tcl (read_ec_lines)."""
    return read_ec_lines(text, where, READBACK, REQUIRED_LINES,
                         dict(libs=[], clocks={}, ports={}, rcx=[], regs=[], chain_nets={},
                              log=str(where)), "corner_sta.tcl")


def worst(values) -> float:
    """The least (worst) of some slacks; INF when there are none or none is timed."""
    return min(values, default=INF)


def chain_pins(spec: dict) -> list:
    """The shift register's D pins fed by the stage before them: every stage but the first."""
    sr = spec["shift_register"]
    return [f"{s}/{sr['d_pin']}" for s in sr["stages"][1:]]


def figures(rb: dict, spec: dict) -> dict:
    """A corner's figures from its readback, after holding the timer's worst slacks
    against its per-pin ones: the whole block's worst can be no better than any
    register pin's, and the chain's worst is the least of its D pins'. Either way
    round is a ToolError: a max taken for a min somewhere."""
    where = rb["log"]
    regs = rb["regs"]
    for key, check in (("setup_ws", "setup"), ("hold_ws", "hold")):
        least = worst(r[check] for r in regs)
        if rb[key] > least + TOOL_EPS:
            raise ToolError(f"{where}: worst {check} slack {rb[key]} ns is above a register "
                            f"pin's {least} ns")
    pins = set(chain_pins(spec))
    chain = worst(r["hold"] for r in regs if f"{r['inst']}/{r['pin']}" in pins)
    if not (chain == rb["chain_hold"] or abs(chain - rb["chain_hold"]) <= TOOL_EPS):
        raise ToolError(f"{where}: the chain's worst hold slack {rb['chain_hold']} ns is not "
                        f"the least of its D pins' ({chain} ns)")
    lib = [x["name"] for x in rb["libs"] if x["name"].startswith(LIB_NAME + "__")]
    kit_lib = [x["name"] for x in rb["libs"] if x["name"].startswith(KIT_LIB_PREFIX)]
    return dict(corner_lib=" ".join(lib), kit_lib=" ".join(kit_lib),
                rc_file=" ".join(Path(p).name for p in rb["rcx"]), cap_ff=rb["cap_ff"],
                setup_ws=rb["setup_ws"], hold_ws=rb["hold_ws"], chain_hold_ws=rb["chain_hold"],
                reg_setup_ws=worst(r["setup"] for r in regs),
                reg_hold_ws=worst(r["hold"] for r in regs), regs=regs,
                slew_violations=rb["slew_violations"], cap_violations=rb["cap_violations"],
                log=where)


def run_corner(corner: str, results: Path, spec: dict, out: Path) -> dict:
    """block/corner_sta.tcl at one of the flow's corners on the run's results: its
    readback (read_corner). The corner's old log and SPEF go first, so a failed run
    leaves none of a run before it."""
    if corner not in FLOW_RC:
        raise ToolError(f"corner {corner}: the flow has no such corner (it has "
                        f"{', '.join(FLOW_RC)})")
    fc = flow_corner(corner)
    out.mkdir(parents=True, exist_ok=True)
    log, spef = out / "corner_sta.log", out / "corner.spef"
    for f in (log, spef, out / "corner.spef.rcx.log"):
        f.unlink(missing_ok=True)
    sr = spec["shift_register"]
    env = dict(os.environ, EC_LIBS=" ".join(map(str, fc["libs"])),
               EC_ODB=str(results / "6_final.odb"), EC_SDC=str(results / "6_final.sdc"),
               EC_RCX_RULES=str(fc["rcx"]), EC_SPEF=str(spef), EC_CHAIN=" ".join(sr["stages"]),
               EC_CHAIN_D=sr["d_pin"], EC_CHAIN_Q=sr["q_pin"])
    text = run(["openroad", "-exit", "-no_init", "-no_splash", str(CORNER_TCL)], cwd=out,
               log=log.name, env=env)
    return read_corner(text, log)


# ---------------------------------------------------------------- compare and judge

def expand(patterns, ports) -> dict:
    """Each port pattern (only '*' is a wildcard: pout[*] is every bit of pout) -> the
    block's ports it matches, in the block's order."""
    out = {}
    for p in patterns:
        rx = re.compile("^" + re.escape(p).replace(r"\*", ".*") + "$")
        out[p] = [q for q in ports if rx.match(q)]
    return out


def _same(a, b) -> bool:
    return abs(a - b) <= EPS


def io_mismatches(sdc: dict, ports: dict, spec: dict) -> list:
    """The SDC's input and output delays against the spec, port by port: every port the
    spec times has its delay on the spec's clock, no other port has one, every signal
    port is timed or stated self-timed."""
    io, clock = spec["io"], spec["clock"]
    signal = [p for p, d in ports.items() if d in ("input", "output", "bidirect")]
    bad, stated = [], {clock["port"]}
    for key, want_dir, value in (("inputs", "input", io["input_delay_ns"]),
                                 ("outputs", "output", io["output_delay_ns"])):
        got = sdc["input_delay" if key == "inputs" else "output_delay"]
        kind = key[:-1]
        timed = set()
        for pattern, matched in expand(io[key], signal).items():
            if not matched:
                bad.append(f"io.{key}: {pattern} matches no port of the block")
            timed.update(matched)
        for p in sorted(timed):
            stated.add(p)
            if ports[p] != want_dir:
                bad.append(f"io.{key}: port {p} is an {ports[p]}, not an {want_dir}")
            delays = got.get(p, [])
            if not delays:
                bad.append(f"{kind} delay of {p}: none in the SDC, spec {value}")
            for d in delays:
                if not _same(d["value"], value):
                    bad.append(f"{kind} delay of {p}: SDC {d['value']}, spec {value}")
                if d["clock"] != [clock["name"]]:
                    bad.append(f"{kind} delay of {p}: on clock {' '.join(d['clock'])}, "
                               f"spec {clock['name']}")
        bad += [f"{kind} delay of {p}: SDC {got[p][0]['value']} on a port the spec "
                f"{'states self-timed' if p in io['untimed'] else 'does not time'}"
                for p in sorted(set(got) - timed)]
    for p in io["untimed"]:
        if p not in ports:
            bad.append(f"io.untimed: {p} is not a port of the block")
        stated.add(p)
    bad += [f"port {p}: neither timed nor stated self-timed in the spec"
            for p in signal if p not in stated]
    return bad


def _one_value(values, want, what) -> list:
    if not values:
        return [f"{what}: none in the SDC, spec {want}"]
    return [f"{what}: SDC {v}, spec {want}" for v in values if not _same(v, want)]


def sdc_mismatches(sdc: dict, ports: dict, spec: dict) -> list:
    """The SDC the flow wrote against the spec: design, clock, uncertainty, io delays,
    derates, limits."""
    clock, bad = spec["clock"], []
    if sdc["design"] != [spec["design"]]:
        bad.append(f"design: SDC current_design {sdc['design']}, spec {spec['design']}")
    others = sorted(set(sdc["clocks"]) - {clock["name"]})
    bad += [f"clock {c}: in the SDC, not in the spec" for c in others]
    defs = sdc["clocks"].get(clock["name"], [])
    if len(defs) != 1:
        bad.append(f"clock {clock['name']}: {len(defs)} create_clock in the SDC, not one")
    for d in defs:
        bad += _one_value([d["period"]], clock["period_ns"], "clock period")
        if d["ports"] != [clock["port"]]:
            bad.append(f"clock {clock['name']}: on ports {d['ports']}, spec {clock['port']}")
    bad += _one_value(sdc["uncertainty"].get(clock["name"], []), clock["uncertainty_ns"],
                      "clock uncertainty")
    bad += [f"clock uncertainty on {c}: a clock the spec does not have"
            for c in sorted(set(sdc["uncertainty"]) - {clock["name"]})]
    if ports:
        if clock["port"] not in ports:
            bad.append(f"clock.port: {clock['port']} is not a port of the block")
        bad += io_mismatches(sdc, ports, spec)
    else:
        bad.append("io delays: not compared, no corner's run gave the block's ports")
    bad += _one_value(sdc["derate"]["early"], spec["derate"]["early"], "derate early")
    bad += _one_value(sdc["derate"]["late"], spec["derate"]["late"], "derate late")
    bad += _one_value(sdc["max_transition"], spec["limits"]["max_transition_ns"],
                      "max transition")
    bad += _one_value(sdc["max_capacitance"], spec["limits"]["max_capacitance_pf"],
                      "max capacitance")
    return bad


def corner_mismatches(readbacks: dict, spec: dict) -> list:
    """Each corner's libraries, rule file, units and clock, as its run reports them,
    against the spec's corner; a spec corner with no run, or a run of no spec corner."""
    bad = [f"corner {c}: no STA run" for c in spec["corners"] if c not in readbacks]
    bad += [f"corner {c}: timed, but the spec has no such corner"
            for c in readbacks if c not in spec["corners"]]
    for c, rb in readbacks.items():
        want = spec["corners"].get(c)
        if want is None:
            continue
        names = [x["name"] for x in rb["libs"]]
        for need in (KIT_LIB_PREFIX + want["liberty"], f"{LIB_NAME}__{want['liberty']}"):
            if need not in names:
                bad.append(f"corner {c}: Liberty {need} (spec liberty {want['liberty']}) not "
                           f"loaded; loaded {' '.join(names)}")
        bad += [f"corner {c}: Liberty {n} loaded beside the spec's {want['liberty']}"
                for n in names if not n.endswith("__" + want["liberty"])]
        rule = kit.kit_root() / want["rc_file"]
        if [Path(p).resolve() for p in rb["rcx"]] != [rule.resolve()]:
            bad.append(f"corner {c}: OpenRCX read {' '.join(rb['rcx'])}, spec rc_file {rule}")
        # by ratio: the scales themselves are far below any absolute tolerance
        if not (_same(rb["units"][0] / 1e-9, 1.0) and _same(rb["units"][1] / 1e-12, 1.0)):
            bad.append(f"corner {c}: the timer's units are {rb['units'][0]} s and "
                       f"{rb['units'][1]} F, the spec's ns and pF")
        period = rb["clocks"].get(spec["clock"]["name"])
        if period is None or not _same(period, spec["clock"]["period_ns"]) or \
                len(rb["clocks"]) != 1:
            bad.append(f"corner {c}: the timer's clocks {rb['clocks']}, spec "
                       f"{spec['clock']['name']} of {spec['clock']['period_ns']} ns")
    return bad


def compare(flow_sdc_text: str, readbacks: dict, spec: dict, where="6_final.sdc") -> list:
    """Every way what the flow really used differs from the spec: the SDC it wrote
    (parsed; a command that does not parse is a ToolError) and each corner's readback."""
    sdc = parse_sdc(flow_sdc_text, where)
    ports = next((rb["ports"] for rb in readbacks.values()), {})
    return sdc_mismatches(sdc, ports, spec) + corner_mismatches(readbacks, spec)


def _ns(v) -> str:
    return "INF" if v == INF else f"{v:.4f}"


def corner_failures(c: str, fig: dict, spec: dict) -> list:
    """One corner's slacks against the checks the spec asks of it (met: slack >= 0 ns);
    at every corner, every register data pin timed and no design-rule violation."""
    need = spec["corners"][c]["must_meet"] if c in spec["corners"] else []
    bad = [f"corner {c}: {r['inst']}/{r['pin']} ({r['master']}) untimed: setup "
           f"{_ns(r['setup'])}, hold {_ns(r['hold'])}" for r in fig["regs"]
           if r["setup"] == INF or r["hold"] == INF]
    if not fig["regs"]:
        bad.append(f"corner {c}: no register data pin")
    if "setup" in need:
        if not fig["setup_ws"] >= 0:
            bad.append(f"corner {c}: worst setup slack {_ns(fig['setup_ws'])} ns < 0")
        bad += [f"corner {c}: setup slack of {r['inst']}/{r['pin']} {_ns(r['setup'])} ns < 0"
                for r in fig["regs"] if not r["setup"] >= 0]
    if "hold" in need:
        if not fig["hold_ws"] >= 0:
            bad.append(f"corner {c}: worst hold slack {_ns(fig['hold_ws'])} ns < 0")
        bad += [f"corner {c}: hold slack of {r['inst']}/{r['pin']} {_ns(r['hold'])} ns < 0"
                for r in fig["regs"] if not r["hold"] >= 0]
        if fig["chain_hold_ws"] == INF or not fig["chain_hold_ws"] >= 0:
            bad.append(f"corner {c}: shift-register chain hold slack "
                       f"{_ns(fig['chain_hold_ws'])} ns (limit >= 0, timed)")
    for key, limit in (("slew_violations", "max_transition"), ("cap_violations",
                                                               "max_capacitance")):
        if fig[key] != 0:
            bad.append(f"corner {c}: {fig[key]} {limit} violations")
    return bad


def verdict(corners: dict, spec: dict) -> list:
    """Every spec corner judged on its checks; a corner with a check and no figures fails."""
    bad = []
    for c, want in spec["corners"].items():
        if c not in corners:
            bad += [f"corner {c}: {check} not judged: no figures" for check in want["must_meet"]]
            continue
        bad += corner_failures(c, corners[c], spec)
    return bad


def chain_failures(rb: dict, spec: dict) -> list:
    """Each stage's Q net must be the next stage's D net: no cell between them."""
    sr, nets, bad = spec["shift_register"], rb["chain_nets"], []
    for a, b in zip(sr["stages"], sr["stages"][1:]):
        q, d = nets.get(f"{a}/{sr['q_pin']}", "NONE"), nets.get(f"{b}/{sr['d_pin']}", "NONE")
        if q == "NONE" or d == "NONE" or q != d:
            bad.append(f"shift register: {a}/{sr['q_pin']} (net {q}) is not wired straight "
                       f"to {b}/{sr['d_pin']} (net {d})")
    return bad


def rc_order_failures(caps: dict, spec: dict) -> list:
    """The total extracted capacitance of each corner ordered as the corners' RC: more
    with max RC than nom, more with nom than min. From the tools' own numbers, so a
    rule file swapped between corners fails even where the names were right."""
    bad, ranked = [], sorted((RC_RANK[spec["corners"][c]["rc"]], c) for c in caps
                             if c in spec["corners"])
    for (r1, c1), (r2, c2) in zip(ranked, ranked[1:]):
        if r2 > r1 and not caps[c2] > caps[c1]:
            bad.append(f"RC order: corner {c2} (RC {spec['corners'][c2]['rc']}) extracted "
                       f"{caps[c2]:.4f} fF, not more than {c1} (RC "
                       f"{spec['corners'][c1]['rc']}) {caps[c1]:.4f} fF")
    return bad


def corner_timing(work_home, design: str, spec: dict, out_dir) -> dict:
    """Every corner of the flow timed on the finished run in work_home (side by side,
    one job per core), compared with the spec and judged. Returns corners (each
    corner's figures), readbacks, mismatches, failures and pass. A missing odb or SDC
    or an SDC that does not parse is a ToolError; a corner that could not run is a
    failure naming it."""
    results = flow_dir(Path(work_home), "results", design)
    sdc = results / "6_final.sdc"
    for f in (results / "6_final.odb", sdc):
        if not f.is_file():
            raise ToolError(f"no {f.name} of the flow in {results}")
    sdc_text = sdc.read_text()
    parse_sdc(sdc_text, sdc)            # before any run: a bad SDC stops here
    out_dir = Path(out_dir)
    with ThreadPoolExecutor(max_workers=len(jobs.cpus())) as pool:
        futures = {c: pool.submit(run_corner, c, results, spec, out_dir / c) for c in FLOW_RC}
    readbacks, failures, corners = {}, [], {}
    for c, fut in futures.items():
        try:
            readbacks[c] = fut.result()
            corners[c] = figures(readbacks[c], spec)
        except ToolError as e:
            readbacks.pop(c, None)
            failures.append(f"corner {c}: STA failed: {e}")
    mismatches = compare(sdc_text, readbacks, spec, where=sdc)
    failures += mismatches + verdict(corners, spec)
    chain = [x for rb in readbacks.values() for x in chain_failures(rb, spec)]
    failures += list(dict.fromkeys(chain))
    failures += rc_order_failures({c: f["cap_ff"] for c, f in corners.items()}, spec)
    for c, f in corners.items():
        f.update(liberty=spec["corners"].get(c, {}).get("liberty"), rc=FLOW_RC[c],
                 must_meet=spec["corners"].get(c, {}).get("must_meet", []))
    return dict(design=design, spec=spec["path"], sdc=str(sdc), corners=corners,
                readbacks=readbacks, mismatches=mismatches, failures=failures,
                **{"pass": not failures})


def table(r: dict) -> list:
    lines = [f"{'corner':<7}{'Liberty':<16}{'RC rule file':<40}{'cap fF':>9}{'setup WS':>10}"
             f"{'hold WS':>10}{'chain hold':>11}  judged on"]
    for c, f in r["corners"].items():
        lines.append(f"{c:<7}{f['liberty'] or '':<16}{f['rc_file']:<40}{f['cap_ff']:>9.2f}"
                     f"{_ns(f['setup_ws']):>10}{_ns(f['hold_ws']):>10}"
                     f"{_ns(f['chain_hold_ws']):>11}  {', '.join(f['must_meet']) or '-'}")
    lines += [f"  fails: {x}" for x in r["failures"]]
    lines.append(f"block.timing {r['design']}: {'PASS' if r['pass'] else 'FAIL'} "
                 f"(slacks in ns; spec {r['spec']})")
    return lines


@kit.main_guard
def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("work", type=Path, help="a finished ORFS run of the block (WORK_HOME)")
    ap.add_argument("block", type=Path, help="the block's folder, holding timing.toml")
    ap.add_argument("--out", type=Path, help="where the corners' runs go (default WORK/timing)")
    a = ap.parse_args(argv)
    try:
        spec = read_spec(a.block / "timing.toml")
        r = corner_timing(a.work.resolve(), spec["design"], spec,
                          (a.out or a.work / "timing").resolve())
    except ToolError as e:
        print(f"block.timing: FAIL: {e}", file=sys.stderr)
        return 1
    print("\n".join(table(r)))
    return 0 if r["pass"] else 1


if __name__ == "__main__":
    sys.exit(main())
