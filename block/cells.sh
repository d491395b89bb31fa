#!/usr/bin/env bash
# The cells a block design instantiates (block/DESIGN.v: lines "cell instance (..."), one per line.
#   block/cells.sh DESIGN
sed -n 's/^ *\([a-z][a-z0-9_]*\) \+[a-zA-Z_][a-zA-Z0-9_]* *(.*/\1/p' "$(dirname "$0")/$1.v" | grep -v '^module$' | sort -u
