"""Writing a file whole: a failed or concurrent run never leaves a half-written one."""
import os
from pathlib import Path


def write_atomic(dest, text):
    """Write text to dest through a temporary file of this process beside it, renamed
    over dest: a reader (another cell's sign-off, say) sees the old file or the new."""
    dest = Path(dest)
    dest.parent.mkdir(parents=True, exist_ok=True)
    tmp = dest.with_name(f"{dest.name}.{os.getpid()}.tmp")
    tmp.write_text(text)
    os.replace(tmp, dest)
