#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# setup.sh    installs the packages the benches and tests use
# ------------------------------------------------------------------------------
set -euo pipefail

export DEBIAN_FRONTEND=noninteractive
apt-get update -qq
apt-get install -y -qq make git >/dev/null
python3 -m pip install --quiet --disable-pip-version-check numpy pytest matplotlib

# tools of the machine image
for tool in ngspice iverilog vvp signoff; do
  command -v "$tool" >/dev/null || { echo "setup: $tool is not installed" >&2; exit 1; }
done
"${PYTHON_EXE:-python3}" -c "import klayout.db" 2>/dev/null || {
  echo "setup: the layout Python (PYTHON_EXE) has no klayout module" >&2; exit 1; }
[ -f "${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined/sky130.lib.spice" ] || {
  echo "setup: sky130A is not under PDK_ROOT" >&2; exit 1; }
