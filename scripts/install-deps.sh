#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# install-deps.sh  packages the build and tests need
# ------------------------------------------------------------------------------
# ngspice, Verilator, Icarus, signoff and the kit come with the machine; this
# adds the packages from Debian and PyPI that the project uses on top.

set -euo pipefail
cd "$(dirname "$0")/.."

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
# pip runs in a virtual environment under build/, because a system Python may
# be externally managed. The machine's own packages (numpy, klayout) stay
# visible through --system-site-packages.
venv=build/venv
if [ ! -x "$venv/bin/python" ]; then
  rm -rf "$venv"
  # Debian's Python leaves ensurepip, which venv needs, to python3-venv.
  if ! python3 -c "import ensurepip" 2> /dev/null; then
    apt-get update -q
    DEBIAN_FRONTEND=noninteractive apt-get install -y -q python3-venv
  fi
  python3 -m venv --system-site-packages "$venv"
fi
"$venv/bin/python" -m pip install -q --disable-pip-version-check pytest numpy gdstk matplotlib

# ------------------------------------------------------------------------------
# Machine tools
# ------------------------------------------------------------------------------
# These can't be installed from a registry, so their absence fails here.
for tool in ngspice verilator iverilog signoff; do
  command -v "$tool" > /dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done
test -d "${PDK_ROOT:-/opt/pdk}/sky130A" || { echo "missing kit: sky130A" >&2; exit 1; }
