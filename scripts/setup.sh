#!/usr/bin/env bash
# Check the tools (scripts/tools.sh: the versions every figure stands on) and the kit; install this
# checkout of benchwire (editable) and the packages it imports.
# Asks PyPI only for the packages the project imports and for its build backend, flit_core.
set -euo pipefail
cd "$(dirname "$0")/.."
here=$(pwd -P)
PY=${PYTHON:-python3}
bash "$here/scripts/tools.sh"
[ -d "${PDK_ROOT:-/nonexistent}/sky130A" ] || { echo "setup: nokit: sky130A not found under PDK_ROOT='${PDK_ROOT:-}'" >&2; exit 1; }
echo "setup: installing $here into $("$PY" -c 'import sys; print(sys.prefix)')"
"$PY" -m pip install --disable-pip-version-check --no-input --root-user-action=ignore --quiet -e "$here"
where=$("$PY" -c 'import os, benchwire; print(os.path.realpath(os.path.dirname(benchwire.__file__)))')
if [ "$where" != "$here/src/benchwire" ]; then
  echo "setup: python imports benchwire from $where, not from this checkout ($here/src/benchwire)" >&2
  exit 1
fi
"$PY" - <<'PY'
from importlib.metadata import version
names = ["benchwire", "numpy", "scipy", "pandas", "matplotlib", "liberty-parser", "pytest"]
print("setup: installed " + ", ".join(f"{n} {version(n)}" for n in names))
import numpy, scipy, pandas, matplotlib, liberty, pytest  # noqa: E401,F401 - the imports themselves are the check
PY
cli=$(command -v benchwire || true)
[ -n "$cli" ] || { echo "setup: the benchwire command is not on PATH after the install" >&2; exit 1; }
echo "setup: benchwire command $cli; kit $PDK_ROOT/sky130A"
