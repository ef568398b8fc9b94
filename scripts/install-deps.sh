#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# install-deps.sh  packages the build and tests need
# ------------------------------------------------------------------------------
# ngspice, Verilator, Icarus, signoff and the kit come with the machine; this
# adds the packages from Debian and PyPI that the project uses on top.

set -euo pipefail

# ------------------------------------------------------------------------------
# Debian packages
# ------------------------------------------------------------------------------
missing=()
for tool in make patch git; do
  command -v "$tool" > /dev/null || missing+=("$tool")
done
if [ ${#missing[@]} -gt 0 ]; then
  apt-get update -q
  DEBIAN_FRONTEND=noninteractive apt-get install -y -q "${missing[@]}"
fi

# ------------------------------------------------------------------------------
# Python packages
# ------------------------------------------------------------------------------
python3 -m pip install -q --disable-pip-version-check pytest numpy

# ------------------------------------------------------------------------------
# Machine tools
# ------------------------------------------------------------------------------
# These can't be installed from a registry, so their absence fails here.
for tool in ngspice verilator iverilog signoff; do
  command -v "$tool" > /dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done
test -d "${PDK_ROOT:-/opt/pdk}/sky130A" || { echo "missing kit: sky130A" >&2; exit 1; }
