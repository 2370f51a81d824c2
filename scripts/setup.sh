#!/usr/bin/env bash
# Install benchwire and its Python dependencies into the current python3 (PyPI only).
set -euo pipefail
cd "$(dirname "$0")/.."
PY=${PYTHON:-python3}
"$PY" -m pip install --quiet --disable-pip-version-check -e . 2>&1 | grep -v "Running pip as the 'root' user" || true
"$PY" -c "import benchwire, numpy, scipy, pandas, matplotlib, liberty, pytest" 
for tool in ngspice magic netgen sta yosys klayout; do
  command -v "$tool" >/dev/null || { echo "setup: $tool is not on PATH" >&2; exit 1; }
done
[ -d "${PDK_ROOT:-/nonexistent}/sky130A" ] || { echo "setup: nokit: sky130A not found under PDK_ROOT='${PDK_ROOT:-}'" >&2; exit 1; }
