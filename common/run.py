"""Run an EDA tool in a folder, keep its log, and fail with a readable message. Each run
holds one of the run's job slots (common/jobs.py): never more tools at once than cores."""
import os
import resource
import subprocess
from pathlib import Path

from common import jobs


class ToolError(Exception):
    pass


def run(cmd, cwd: Path, log: str, check=True, env=None, stdin=None):
    """Run cmd in cwd, writing stdout+stderr to cwd/log; return the text."""
    cwd = Path(cwd)
    cwd.mkdir(parents=True, exist_ok=True)
    # the tool runs in this slot; one of our own tools it starts may run in it too
    env = dict(os.environ if env is None else env, **{jobs.INHERITED: "1"})
    try:
        with jobs.slot():
            p = subprocess.run(cmd, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                               text=True, env=env, input=stdin)
    except FileNotFoundError as e:
        raise ToolError(f"{cmd[0]}: not installed ({e})")
    (cwd / log).write_text(p.stdout)
    if check and p.returncode != 0:
        tail = "\n".join(p.stdout.splitlines()[-15:])
        raise ToolError(f"{' '.join(map(str, cmd[:3]))}... exited {p.returncode}; "
                        f"log {cwd / log}:\n{tail}")
    return p.stdout


def cpu_seconds(own=True):
    """CPU seconds of the children this process has waited for (the tools it ran, with
    their own children), and of the process itself unless own is False."""
    kids = resource.getrusage(resource.RUSAGE_CHILDREN)
    t = kids.ru_utime + kids.ru_stime
    if own:
        me = resource.getrusage(resource.RUSAGE_SELF)
        t += me.ru_utime + me.ru_stime
    return t
