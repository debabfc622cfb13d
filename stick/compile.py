"""Stick diagram -> Magic .mag.

    python3 -m stick.compile CELL.stick OUT.mag

On any fault in the stick file it prints FILE:LINE: message, exits 1 and
writes nothing (the .mag is written to a temporary name and renamed last).
"""
import os
import sys
import tempfile
from pathlib import Path

from .geometry import build
from .grammar import StickError, parse
from .magic import mag_text


def compile_stick(src, dest):
    st = parse(src)
    text = mag_text(st, build(st))
    dest = Path(dest)
    dest.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=dest.parent, prefix=".", suffix=".mag.tmp")
    try:
        with os.fdopen(fd, "w") as f:
            f.write(text)
        os.replace(tmp, dest)
    finally:
        if os.path.exists(tmp):
            os.unlink(tmp)
    return st


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m stick.compile CELL.stick OUT.mag", file=sys.stderr)
        return 2
    try:
        compile_stick(*argv)
    except StickError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
