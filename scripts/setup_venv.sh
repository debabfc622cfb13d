#!/usr/bin/env bash
# Create /work/main/.venv (the repo's .venv) with the pinned Python packages.
# Idempotent: a marker holding a hash of requirements.txt makes a rerun a no-op.
set -euo pipefail
here="$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)"
repo="$(dirname "$here")"
venv="$repo/.venv"
req="$here/requirements.txt"
marker="$venv/.requirements.sha256"
py="${PYTHON:-python3}"

want="$(sha256sum "$req" | cut -d' ' -f1)"
if [ -x "$venv/bin/python" ] && [ -f "$marker" ] && [ "$(cat "$marker")" = "$want" ]; then
    exit 0
fi

# Hdl21 7.0.0 is tested on 3.11; refuse another interpreter rather than half-work.
"$py" -c 'import sys; sys.exit(sys.version_info[:2] != (3, 11))' \
    || { echo "setup_venv: need Python 3.11 as $py" >&2; exit 1; }

# A venv without a working pip (interrupted create) is rebuilt from scratch.
if ! [ -x "$venv/bin/python" ] || ! "$venv/bin/python" -m pip --version >/dev/null 2>&1; then
    rm -rf "$venv"
    "$py" -m venv "$venv"
fi
rm -f "$marker"
"$venv/bin/python" -m pip install -q --disable-pip-version-check -r "$req"
echo "$want" > "$marker"
echo "setup_venv: $venv ready"
