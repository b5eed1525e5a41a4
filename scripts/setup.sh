#!/usr/bin/env bash
# Installs what the benches, the measurement code and the tests use, on a fresh machine.
set -euo pipefail

export DEBIAN_FRONTEND=noninteractive PIP_NO_CACHE_DIR=1 PIP_DISABLE_PIP_VERSION_CHECK=1

if [ "$(id -u)" = 0 ]; then
    apt-get update -qq
    apt-get install -y -qq make rsync >/dev/null
fi
python3 -m pip install -q numpy pytest matplotlib

# simulators and the sign-off command come with the machine image
missing=""
for tool in ngspice iverilog vvp yosys signoff; do
    command -v "$tool" >/dev/null || missing="$missing $tool"
done
[ -d "${PDK_ROOT:-/opt/pdk}/sky130A" ] || missing="$missing sky130A"
if [ -n "$missing" ]; then
    echo "setup: not found:$missing" >&2
    exit 1
fi
