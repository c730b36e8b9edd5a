#!/usr/bin/env bash
set -euo pipefail

# packages from Debian
missing=()
for tool in make stdbuf python3 patch; do
  command -v "$tool" >/dev/null || missing+=("$tool")
done
if [ ${#missing[@]} -gt 0 ]; then
  apt-get update -q
  apt-get install -y -q make coreutils python3 patch
fi

# plotting for the datasheet figures, from PyPI
python3 -c 'import matplotlib' 2>/dev/null || python3 -m pip install -q 'matplotlib==3.9.2'

# the EDA tools and the PDK come with the machine image and have no package
for tool in ngspice xschem magic signoff iverilog verilator yosys openroad; do
  command -v "$tool" >/dev/null || { echo "setup: $tool is not installed" >&2; exit 1; }
done
[ -d "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" ] || { echo "setup: no IHP SG13G2 PDK under ${PDK_ROOT:-/opt/pdk}" >&2; exit 1; }
