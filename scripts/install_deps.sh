#!/usr/bin/env bash
# Debian packages the build, the logic benches and the plots need, and gdstk from PyPI for the layout; ngspice and signoff come with the machine
set -euo pipefail
missing=()
command -v make >/dev/null 2>&1 || missing+=(make)
command -v g++ >/dev/null 2>&1 || missing+=(g++)
command -v gnuplot >/dev/null 2>&1 || missing+=(gnuplot-nox)
command -v verilator >/dev/null 2>&1 || missing+=(verilator)
command -v iverilog >/dev/null 2>&1 || missing+=(iverilog)
if [ ${#missing[@]} -gt 0 ]; then
  export DEBIAN_FRONTEND=noninteractive
  apt-get update -qq
  apt-get install -y -qq "${missing[@]}" >/dev/null
fi
# the layout script draws with gdstk, from PyPI
python3 -c "import gdstk" 2>/dev/null || python3 -m pip install -q gdstk
for tool in ngspice signoff; do
  command -v "$tool" >/dev/null 2>&1 || { echo "install_deps: $tool is not installed on this machine" >&2; exit 1; }
done
