#!/usr/bin/env bash
# Installs what the build and the tests need and is not on the machine yet.
set -euo pipefail

missing_apt=()
for tool in ngspice:ngspice yosys:yosys xschem:xschem rsync:rsync; do
    command -v "${tool%%:*}" >/dev/null || missing_apt+=("${tool##*:}")
done
if [ ${#missing_apt[@]} -gt 0 ]; then
    apt-get update -q
    DEBIAN_FRONTEND=noninteractive apt-get install -y -q "${missing_apt[@]}"
fi

python3 -c 'import numpy' 2>/dev/null || python3 -m pip install -q numpy
python3 -c 'import pytest' 2>/dev/null || python3 -m pip install -q pytest

# signoff comes with the machine and is not packaged anywhere
command -v signoff >/dev/null || { echo "signoff is not installed; the project cannot be signed off without it" >&2; exit 1; }
test -d "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" || { echo "the ihp-sg13g2 kit is not under PDK_ROOT" >&2; exit 1; }
