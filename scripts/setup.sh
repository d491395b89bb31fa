#!/usr/bin/env bash
# First-use set-up: checks every tool the flow calls and installs what the project imports.
# Each missing piece is named with what to do; exit 1 if anything is missing.
set -u
miss=0
need() { command -v "$1" >/dev/null 2>&1 || { echo "setup: '$1' not found on PATH ($2)" >&2; miss=1; }; }
need cmake "C++ build"
need g++ "C++17 compiler"
need klayout "layout assembly and checks"
need ngspice "circuit benches"
need magic "parasitic extraction (scripts/extract.sh)"
need iverilog "Verilog models"
need vvp "Verilog models"
need python3 "bench scripts"
need openroad "block placement and routing (block/flow, make block)"
: "${PDK_ROOT:=/opt/pdk}"
[ -d "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout" ] || { echo "setup: IHP SG13G2 kit not found under PDK_ROOT=$PDK_ROOT" >&2; miss=1; }
[ -x /opt/eda/bin/python ] || { echo "setup: /opt/eda/bin/python (kit DRC/LVS python with klayout) not found" >&2; miss=1; }
[ -f /opt/or-tools/lib/cmake/ortools/ortoolsConfig.cmake ] || { echo "setup: OR-Tools CP-SAT not found in /opt/or-tools (the solver the generator links)" >&2; miss=1; }
python3 -c 'import yaml' 2>/dev/null || python3 -m pip install --quiet PyYAML || { echo "setup: PyYAML missing and not installable" >&2; miss=1; }
python3 -c 'import matplotlib' 2>/dev/null || python3 -m pip install --quiet matplotlib || { echo "setup: matplotlib (plots of reports/energy.md) missing and not installable" >&2; miss=1; }
[ $miss = 0 ] && echo "setup: all tools present"
exit $miss
