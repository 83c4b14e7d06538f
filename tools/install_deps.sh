#!/usr/bin/env bash
# Installs what the build and the tests need and is not on the machine yet.
set -euo pipefail

missing_apt=()
for tool in ngspice:ngspice yosys:yosys xschem:xschem rsync:rsync klayout:klayout netgen:netgen-lvs; do
    command -v "${tool%%:*}" >/dev/null || missing_apt+=("${tool##*:}")
done
if [ ${#missing_apt[@]} -gt 0 ]; then
    apt-get update -q
    DEBIAN_FRONTEND=noninteractive apt-get install -y -q "${missing_apt[@]}"
fi

python3 -c 'import numpy' 2>/dev/null || python3 -m pip install -q numpy
python3 -c 'import pytest' 2>/dev/null || python3 -m pip install -q pytest

# the layout rule script and its tests run on this Python
PYTHON_EXE=${PYTHON_EXE:-/opt/eda/bin/python}
if [ ! -x "$PYTHON_EXE" ]; then
    echo "PYTHON_EXE ($PYTHON_EXE) is not there; set it to a Python with the klayout module" >&2
    exit 1
fi
"$PYTHON_EXE" -c 'import klayout.db' 2>/dev/null || "$PYTHON_EXE" -m pip install -q klayout

# Magic draws the array and extracts it; no package registry we use serves it
command -v magic >/dev/null || { echo "magic is not installed; the array cannot be drawn without it" >&2; exit 1; }

# The model needs Icarus 13 (void casts, real ports); Debian's iverilog 12 stops on it.
for tool in iverilog vvp; do
    command -v "$tool" >/dev/null || { echo "$tool is not installed; the model and logic benches need Icarus Verilog 13" >&2; exit 1; }
done
icarus_major=$(iverilog -V 2>/dev/null | sed -n 's/^Icarus Verilog version \([0-9]*\).*/\1/p' | head -1)
if [ -z "$icarus_major" ] || [ "$icarus_major" -lt 13 ]; then
    echo "iverilog on PATH is version '${icarus_major:-unknown}'; the model needs Icarus Verilog 13 or later" >&2
    exit 1
fi

# the logic's flow: OpenROAD, Yosys with read_slang and the stock flow scripts
command -v openroad >/dev/null || { echo "openroad is not installed; the logic's flow needs it" >&2; exit 1; }
test -f "${FLOW_HOME:-}/Makefile" || { echo "FLOW_HOME (${FLOW_HOME:-unset}) holds no OpenROAD flow Makefile" >&2; exit 1; }

# signoff comes with the machine and is not packaged anywhere
command -v signoff >/dev/null || { echo "signoff is not installed; the project cannot be signed off without it" >&2; exit 1; }
test -d "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" || { echo "the ihp-sg13g2 kit is not under PDK_ROOT" >&2; exit 1; }
