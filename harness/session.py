"""One ngspice session over its pipe: the models load once, then Python sends
each point (new source waveforms, a transient, its measures) and reads the
answers before it chooses the next point.

The batch `.control` loop of signoff/ cannot choose a point from the previous
result; the harness's refinement (bisection, golden section) needs to.
Every command and every answer goes to the session's log in its run folder.

A session made with states=True can start a transient from a saved state (a restart,
harness/timing.py Reference): every node of the circuit that no source drives gets an
.ic line on a parameter of its own, and set_state() sets them (alterparam, then reset,
which rebuilds the circuit from the loaded deck; ngspice solves the transient's initial
operating point with those nodes held, the nodes inside the devices free). The node list
is ngspice's own (an operating point of the deck as given), so that no node is left
out. With states, every transient starts from a state that was set: a run from the
beginning from free_state(), the deck's own operating point at the sources' levels.
"""
import re
import subprocess
from contextlib import ExitStack
from pathlib import Path

from common import jobs
from signoff import spicebench as sb

DIGITS = 15      # significant digits of a printed node voltage (numdgt)


class Session:
    """ngspice -p on deck_text, in folder (which gets its .spiceinit: one thread); it
    holds one of the run's job slots (common/jobs.py) while it lives. states: restarts
    from saved states (the module's docstring)."""

    def __init__(self, folder, deck_text, name="bench", states=False):
        self._slot = ExitStack()
        self._slot.enter_context(jobs.slot())
        self.folder, self.name = Path(folder), name
        self.proc = self.log = None
        self.transients = 0
        self._tag = 0
        self.last = []
        self.nodes, self._state, self._free = [], None, {}
        try:
            self.folder.mkdir(parents=True, exist_ok=True)
            (self.folder / ".spiceinit").write_text(sb.SPICEINIT)
            self.log = open(self.folder / f"{name}.log", "w")
            if states:
                self._start(deck_text)
                self.nodes = self._free_nodes(deck_text)
                self.close_process()
                deck_text = with_states(deck_text, self.nodes)
            self._start(deck_text)
        except BaseException:
            self.close()
            raise

    def _start(self, deck_text):
        (self.folder / f"{self.name}.sp").write_text(deck_text)
        self.proc = subprocess.Popen(["ngspice", "-p", f"{self.name}.sp"], cwd=self.folder,
                                     stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                     stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.send([])   # wait for the deck and its models to load

    def _free_nodes(self, deck_text):
        """The circuit's node voltages that no voltage source sets (ngspice's list after an
        operating point; the nodes inside the devices, m.*, are left to the solver)."""
        driven = {w.split()[1].lower() for w in deck_text.splitlines()
                  if w[:1] in "Vv" and len(w.split()) > 2}
        out = self.send(["op", "display"])
        names = [m.group(1) for m in (re.match(r"\s*(\S+)\s*:\s*voltage,", x) for x in out) if m]
        nodes = [n for n in names if not n.startswith("m.") and n.lower() not in driven]
        if not nodes:
            raise sb.BenchError(f"{self.folder}: ngspice listed no node to hold a state on")
        self.send(["destroy all"])
        return nodes

    def send(self, commands):
        """Send commands; return ngspice's output lines up to our end marker."""
        self._tag += 1
        end = f"@@END{self._tag}"
        text = "\n".join(commands + [f"echo {end}"]) + "\n"
        self.log.write(text)
        try:
            self.proc.stdin.write(text)
            self.proc.stdin.flush()
        except BrokenPipeError:
            pass
        out = []
        for line in self.proc.stdout:
            self.log.write(line)
            if line.strip() == end:
                break
            out.append(line.rstrip("\n"))
        else:
            self.log.flush()
            raise sb.BenchError(f"ngspice stopped in {self.folder} (see {self.log.name})")
        self.log.flush()
        self.last = out
        sb.check_log("\n".join(out), self.folder, Path(self.log.name).name)
        return out

    def transient(self, alters, tran, measures, after=()):
        """Set sources, run one transient, return {measure: value or None (failed)};
        after: commands on its results before they are destroyed (waves())."""
        self.transients += 1
        out = self.send(alters + [tran, "echo @@RUN p"] + measures + list(after) + ["destroy all"])
        return read_run(out, measures, self.log.name)

    def free_state(self, alters):
        """The deck's own operating point with the sources set by alters (their levels at
        t = 0): the state a transient from the beginning starts from (cached by alters)."""
        key = tuple(alters)
        if key not in self._free:
            out = self.send(alters + [f"set numdgt={DIGITS}", "op"]
                            + [f"print v({n})" for n in self.nodes] + ["destroy all"])
            self._free[key] = read_prints(out, self.nodes, self.log.name)
        return self._free[key]

    def set_state(self, values):
        """Hold the nodes at values (volts, in self.nodes' order) in the next transients'
        initial operating point; a reset only where they change."""
        values = tuple(values)
        if len(values) != len(self.nodes):
            raise sb.BenchError(f"{self.log.name}: a state of {len(values)} nodes for "
                                f"{len(self.nodes)}")
        if values != self._state:
            self.send([f"alterparam icv{k}={v:.{DIGITS}g}" for k, v in enumerate(values)]
                      + ["reset"])
            self._state = values

    def waves(self, path):
        """After a transient (before its results are destroyed): write the time and every
        state node's voltage to path (ngspice wrdata); the command lines."""
        return ["set wr_singlescale", "set wr_vecnames",
                f"wrdata {path} " + " ".join(f"v({n})" for n in self.nodes)]

    def close_process(self):
        if self.proc is not None and self.proc.poll() is None:
            try:
                self.proc.stdin.write("quit\n")
                self.proc.stdin.flush()
            except BrokenPipeError:
                pass
            self.proc.wait()
        self.proc = None

    def close(self):
        self.close_process()
        if self.log is not None:
            self.log.close()
        self._slot.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()


def with_states(deck_text, nodes):
    """deck_text with a parameter and an .ic line for each node (before its .end)."""
    lines = "".join(f".param icv{k}=0\n.ic v({n})={{icv{k}}}\n" for k, n in enumerate(nodes))
    head, end = deck_text.rstrip("\n").rsplit("\n", 1)
    if end.strip().lower() != ".end":
        raise sb.BenchError("a deck for states must end with .end")
    return f"{head}\n{lines}{end}\n"


def read_prints(out, nodes, where):
    """The values of `print v(node)` lines, in nodes' order; a node without its line is a
    BenchError naming it."""
    got = {}
    for line in out:
        m = re.match(r"\s*v\((\S+)\)\s*=\s*(\S+)", line)
        if m:
            try:
                got[m.group(1).lower()] = float(m.group(2))
            except ValueError:
                raise sb.BenchError(f"{where}: '{line.strip()}' is not a number")
    missing = [n for n in nodes if n.lower() not in got]
    if missing:
        raise sb.BenchError(f"{where}: no value printed for v({missing[0]})")
    return tuple(got[n.lower()] for n in nodes)


def read_run(out, measures, where):
    """{measure: value or None (ngspice says it failed)} of one transient's answer.
    Every `meas` command sent must come back as a value or as failed: a run with no
    answer, or a measure line lost or garbled, is a BenchError naming it (a lost line
    never reads as a failed measure, which a search would take for "did not capture")."""
    names = [m.split()[2].lower() for m in measures if m.split()[:1] == ["meas"]]
    blocks = sb.parse_blocks("\n".join(out), names, where)
    if "p" not in blocks:
        raise sb.BenchError(f"{where}: ngspice printed no results for this run")
    return blocks["p"]

