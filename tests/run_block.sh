#!/usr/bin/env bash
# Block sign-off (issue 13), after `make block-<design>` for every design:
#  1. each design: legal placement (step 2 ran check_placement), zero detailed-routing violations
#     (step 4), the kit's DRC of the merged GDS clean, the kit's deep LVS matched;
#  2. four damaged copies of each merged GDS (klayout/block_damage.py), each of which the block's
#     LVS must report as a mismatch: a power-clock strap's Via2 removed, two phases' straps
#     exchanged on one row, a Metal3 shape over two strap tracks inside a cell (a short between
#     phases that the router and the DRC do not see: shared/KIT-NOTES.md), a signal wire cut;
#  3. bad input (tests/cases/block, expect.txt): the floorplan step stops with the file:line
#     message and writes no database;
#  4. reports/block.md (block/report.py).
# usage: tests/run_block.sh BUILD DESIGN...
set -u
B=$1; shift
designs=("$@")
K=scripts/klayout.sh
fail=0 n=0 pass=0
ok()  { echo "ok   $*"; n=$((n+1)); pass=$((pass+1)); }
bad() { echo "FAIL $*"; n=$((n+1)); fail=1; }
KINDS="via2_removed straps_swapped m3_in_cell wire_cut"

for d in "${designs[@]}"; do
    r=$B/block/$d
    drt=$(sed -n 's/^drt_violations //p' "$r/metrics/route.txt" 2>/dev/null)
    [ "$drt" = 0 ] && ok "$d: detailed routing, 0 violations" || bad "$d: detailed routing violations: ${drt:-none recorded}"
    drc=$(cat "$r/drc.result" 2>/dev/null)
    [ "${drc%% *}" = 0 ] && ok "$d: kit DRC (--no_density) 0 errors" || bad "$d: kit DRC: ${drc:-no result}"
    lvs=$(cat "$r/lvs.result" 2>/dev/null)
    [ "$lvs" = match ] && ok "$d: kit LVS (deep) matches the CDL from the Verilog" || bad "$d: kit LVS: ${lvs:-no result}"
    dd=$r/damage; rm -rf "$dd"; mkdir -p "$dd"
    for k in $KINDS; do
        $K -r klayout/block_damage.py -rd gds="$r/$d.gds" -rd kind=$k -rd out="$dd/$k.gds" > "$dd/$k.what" 2>&1 \
            || { cat "$dd/$k.what"; echo "no copy" > "$dd/$k.what"; }
    done
done
# the damaged copies' LVS, side by side (one kit LVS a core)
for d in "${designs[@]}"; do for k in $KINDS; do echo "$d $k"; done; done |
    xargs -P "$(env -u OMP_NUM_THREADS nproc)" -n 2 sh -c \
        'r='"$B"'/block/$0; [ -f $r/damage/$1.gds ] && scripts/lvs.sh $r/damage/$1.gds $r/$0.cdl $0 $r/damage/lvs_$1 $r/damage/$1.result deep > /dev/null 2>&1; exit 0'
for d in "${designs[@]}"; do
    r=$B/block/$d
    : > "$r/damage.txt.tmp"
    for k in $KINDS; do
        v=$(cat "$r/damage/$k.result" 2>/dev/null || echo "no-result")
        what=$(sed 's/^block_damage [a-z0-9_]*: //' "$r/damage/$k.what" | head -1)
        echo "$k $v $what" >> "$r/damage.txt.tmp"
        [ "$v" = mismatch ] && ok "$d: damaged ($k) caught by LVS: $what" || bad "$d: damaged ($k) NOT caught: LVS $v ($what)"
    done
    mv "$r/damage.txt.tmp" "$r/damage.txt"
done
# bad input: each case's floorplan stops with its message, nothing written
cases=$PWD/tests/cases/block
while IFS='|' read -r d want; do
    d=$(echo $d); want=$(echo $want); [ -z "$d" ] || [ "${d:0:1}" = "#" ] && continue
    r=$B/block/cases/$d; rm -rf "$r"; mkdir -p "$r"
    if SENREC_BLOCK_DIR=$cases block/run.sh "$r" 1_floorplan openroad -exit -no_init block/flow/1_floorplan.tcl > "$r/err" 2>&1; then
        bad "input $d: the floorplan did not stop"
    elif ! grep -qF "$want" "$r/err"; then bad "input $d: message not '$want':"; head -3 "$r/err"
    elif [ -e "$r/1_floorplan.odb" ]; then bad "input $d: stopped but wrote 1_floorplan.odb"
    else ok "input $d: $(grep -F "$want" "$r/err" | head -1 | sed "s|$PWD/||")"; fi
done < "$cases/expect.txt"
python3 block/report.py "$B" reports/block.md "${designs[@]}" || bad "reports/block.md not written"
echo "block: $pass of $n checks pass"
exit $fail
