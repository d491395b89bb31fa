#!/usr/bin/env bash
# Kit LVS of a GDS against a hand-written CDL, judged from the LVS output (its exit code is 0
# even on a mismatch). Writes RESULT: "match" or "mismatch".
# usage: scripts/lvs.sh GDS CDL TOPCELL RUNDIR RESULT [deep]   exit 0 match, 1 mismatch, 2 tool failure
# (deep: the kit's --run_mode=deep, for blocks: its flat mode merges cell labels into top nets)
set -u
gds=$1 cdl=$2 top=$3 dir=$4 result=$5 mode=${6:-}
case $mode in '') ;; deep) mode=--run_mode=deep ;; *) echo "lvs.sh: unknown mode '$mode'" >&2; exit 2 ;; esac
: "${PDK_ROOT:?PDK_ROOT is not set}"
py=${SENREC_KIT_PYTHON:-/opt/eda/bin/python}
[ -x "$py" ] || { echo "lvs.sh: kit python '$py' not found" >&2; exit 2; }
rm -rf "$dir"; mkdir -p "$dir"
# a schematic with no device lines (fill): the kit's LVS cannot compare an empty cell (it fails
# the kit's own sg13g2_fill_2), so the layout is checked for no devices and unshorted rails
if ! grep -qiE '^[[:space:]]*[mxr]' "$cdl"; then
    "$(dirname "$0")/klayout.sh" -r "$(dirname "$0")/../klayout/empty_check.py" \
        -rd gds="$gds" -rd out="$result"
    exit $?
fi
PDK=ihp-sg13g2 "$py" "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py" \
    --layout="$gds" --netlist="$cdl" --topcell="$top" --run_dir="$dir" $mode > "$dir/lvs.log" 2>&1
if grep -q "Netlists match" "$dir/lvs.log" && grep -q "Status.*PASS" "$dir/lvs.log"; then
    echo match > "$result.tmp" && mv "$result.tmp" "$result"; exit 0
elif grep -q "Netlists don't match\|Status.*FAIL\|ERROR : Netlists don't match" "$dir/lvs.log"; then
    echo mismatch > "$result.tmp" && mv "$result.tmp" "$result"
    echo "LVS $top: netlists do not match (see $dir/lvs.log)" >&2; exit 1
fi
echo "lvs.sh: LVS of $top gave no verdict (see $dir/lvs.log)" >&2; exit 2
