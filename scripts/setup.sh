#!/usr/bin/env bash
# Install what the benches, tests and sign-off use
set -euo pipefail
cd "$(dirname "$0")/.."

# system packages
need=()
for tool in make stdbuf patch; do
    command -v "$tool" >/dev/null || need+=("$tool")
done
if [ ${#need[@]} -gt 0 ]; then
    echo "setup: installing system packages for ${need[*]}"
    apt-get update -q
    apt-get install -y -q make coreutils patch
fi

# tools that come with the machine image and have no package
for tool in ngspice signoff iverilog vvp verilator openroad yosys magic netgen klayout; do
    command -v "$tool" >/dev/null || { echo "setup: $tool is not on PATH" >&2; exit 1; }
done

# Python packages, into the interpreter that the benches call
echo "setup: installing Python packages"
python3 -m pip install --quiet --disable-pip-version-check --no-input --no-cache-dir numpy pytest gdstk "cocotb>=2.1"
echo "setup: done"
