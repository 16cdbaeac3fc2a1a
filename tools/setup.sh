#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# setup.sh  Packages the benches and tests import
# ----------------------------------------------------------------------------
set -euo pipefail

for tool in ngspice xschem signoff; do
    command -v "$tool" >/dev/null || { echo "setup.sh: $tool is not on PATH" >&2; exit 1; }
done

# xschem refuses to start without this folder
mkdir -p "${HOME:-/tmp}/.xschem"

python3 -c "import numpy, pytest, matplotlib" 2>/dev/null \
    || python3 -m pip install --quiet numpy pytest matplotlib
