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

# numpy for the measurements and matplotlib for the datasheet figures. Debian's own python3 refuses
# pip (externally managed), so it takes Debian's packages; any other python3 takes them from PyPI.
python_packages() {
  local stdlib
  stdlib=$(python3 -c 'import sysconfig; print(sysconfig.get_path("stdlib"))')
  if [ -e "$stdlib/EXTERNALLY-MANAGED" ]; then
    apt-get update -q
    apt-get install -y -q python3-numpy python3-matplotlib
  else
    python3 -m pip install -q 'numpy>=1.24' 'matplotlib==3.9.2'
  fi
}
python3 -c 'import numpy, matplotlib' 2>/dev/null || python_packages
python3 -c 'import numpy, matplotlib'

# the EDA tools and the PDK come with the machine image and have no package
for tool in ngspice xschem magic klayout signoff iverilog verilator yosys openroad; do
  command -v "$tool" >/dev/null || { echo "setup: $tool is not installed" >&2; exit 1; }
done
[ -d "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" ] || { echo "setup: no IHP SG13G2 PDK under ${PDK_ROOT:-/opt/pdk}" >&2; exit 1; }
