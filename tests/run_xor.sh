#!/usr/bin/env bash
# The XOR check: no senrec cell equals a kit cell, and a renamed copy of a kit cell is caught.
# usage: tests/run_xor.sh BUILD CELL...
set -u
B=$1; shift
kit=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
d=$B/xor; rm -rf "$d"; mkdir -p "$d"
gds=""; for c in "$@"; do gds="$gds $B/$c/$c.gds"; done
fail=0
if scripts/klayout.sh -r klayout/xor_kit.py -rd gds="$gds" -rd kit=$kit -rd out=$d/cells.result; then
    echo "ok   xor: $# senrec cells, none equal to a kit cell (gate xor/inside)"
else
    echo "FAIL xor: a senrec cell equals a kit cell:"; cat $d/cells.result; fail=1
fi
scripts/klayout.sh -r klayout/kit_copy.py -rd kit=$kit -rd cell=sg13g2_inv_1 -rd name=copied -rd out=$d/copied.gds
if scripts/klayout.sh -r klayout/xor_kit.py -rd gds="$d/copied.gds" -rd kit=$kit -rd out=$d/copied.result > /dev/null 2>&1; then
    echo "FAIL xor: a renamed copy of sg13g2_inv_1 was not caught"; fail=1
elif grep -q "copied EQUALS .*sg13g2_inv_1" $d/copied.result; then
    echo "ok   xor caught the renamed kit cell: $(cat $d/copied.result) (gate xor/past)"
else
    echo "FAIL xor: no verdict on the copied cell"; cat $d/copied.result; fail=1
fi
exit $fail
