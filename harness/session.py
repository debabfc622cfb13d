"""One ngspice session over its pipe: the models load once, then Python sends
each point (new source waveforms, a transient, its measures) and reads the
answers before it chooses the next point.

The batch `.control` loop of signoff/ cannot choose a point from the previous
result; the harness's refinement (bisection, golden section) needs to.
Every command and every answer goes to the session's log in its run folder.
"""
import subprocess
from contextlib import ExitStack
from pathlib import Path

from common import jobs
from signoff import spicebench as sb

class Session:
    """ngspice -p on deck_text, in folder (which gets its .spiceinit: one thread); it
    holds one of the run's job slots (common/jobs.py) while it lives."""

    def __init__(self, folder, deck_text, name="bench"):
        self._slot = ExitStack()
        self._slot.enter_context(jobs.slot())
        self.folder = Path(folder)
        try:
            self.folder.mkdir(parents=True, exist_ok=True)
            (self.folder / ".spiceinit").write_text(sb.SPICEINIT)
            (self.folder / f"{name}.sp").write_text(deck_text)
            self.log = open(self.folder / f"{name}.log", "w")
            self.proc = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=self.folder,
                                         stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                         stderr=subprocess.STDOUT, text=True, bufsize=1)
        except BaseException:
            self._slot.close()
            raise
        self.transients = 0
        self._tag = 0
        try:
            self.send([])   # wait for the deck and its models to load
        except BaseException:
            self.close()
            raise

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
        sb.check_log("\n".join(out), self.folder, Path(self.log.name).name)
        return out

    def transient(self, alters, tran, measures):
        """Set sources, run one transient, return {measure: value or None (failed)}."""
        self.transients += 1
        out = self.send(alters + [tran, "echo @@RUN p"] + measures + ["destroy all"])
        return read_run(out, measures, self.log.name)

    def close(self):
        if self.proc.poll() is None:
            try:
                self.proc.stdin.write("quit\n")
                self.proc.stdin.flush()
            except BrokenPipeError:
                pass
            self.proc.wait()
        self.log.close()
        self._slot.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()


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

