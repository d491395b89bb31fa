#!/usr/bin/env bash
# Damage tests: a damaged copy of a good cell must be caught by the named check, for the
# right reason (the pin name, the LVS mismatch, the DRC rule). A damage counts as caught only
# when its check ran and gave its own verdict for that reason: LVS when scripts/lvs.sh exits 1,
# its result file says "mismatch" and the kit's log says the netlists don't match; DRC when
# scripts/drc.sh exits 1 with the named rule in its result; pin access when the checker names
# the pin. A damage that was not made, a check that did not run or gave no verdict (the kit's
# Python missing, no result file, another reason) is a failure, never "caught".
# Writes only under BUILD/faults (reads BUILD/<cell>/<cell>.gds).   usage: tests/run_faults.sh BUILD
set -u
B=$1
K="scripts/klayout.sh"

d=$B/faults; rm -rf "$d"; mkdir -p "$d"
fail=0 made=0 caught=0
# one line a damage: "ok" and its case (docs/gates.md: faults/<damage>) when caught, "FAIL" otherwise
report() {
    local tag; tag=$(echo "$1" | tr 'A-Z' 'a-z' | sed 's/[^a-z0-9]\{1,\}/-/g; s/-$//')
    case "$3" in caught:*) printf 'ok   %-36s %-12s %s (gate faults/%s)\n' "$1" "$2" "$3" "$tag" ;;
                 *) printf 'FAIL %-36s %-12s %s\n' "$1" "$2" "$3" ;; esac
}
printf '     %-36s %-12s %s\n' damage check result
# make a damaged GDS: damage.py must exit 0 and write OUT; else the case fails as not made
damage() {  # NAME GOOD OUT KIND [PIN]
    local name=$1 good=$2 out=$3 kind=$4 pin=${5:-}
    rm -f "$out"
    if $K -r klayout/damage.py -rd gds="$good" -rd out="$out" -rd kind="$kind" ${pin:+-rd pin="$pin"} \
            > "$out.damage.log" 2>&1 && [ -s "$out" ]; then
        return 0
    fi
    report "$name" damage "FAIL: damaged copy not made: $(tail -2 "$out.damage.log" | tr '\n' ' ')"; fail=1
    return 1
}
# LVS of a damaged pair: caught only on the kit's own mismatch verdict
lvs_case() {  # NAME GDS CDL TOP RUNDIR RESULT
    local name=$1 gds=$2 cdl=$3 top=$4 dir=$5 res=$6 rc
    rm -f "$res"
    scripts/lvs.sh "$gds" "$cdl" "$top" "$dir" "$res" > "$res.err" 2>&1; rc=$?
    if [ $rc = 0 ]; then
        report "$name" LVS "NOT CAUGHT (netlists match)"; fail=1
    elif [ $rc = 1 ] && [ "$(cat "$res" 2>/dev/null)" = mismatch ] \
         && grep -q "ERROR : Netlists don't match" "$dir/lvs.log" 2>/dev/null; then
        report "$name" LVS "caught: netlists do not match (kit log: ERROR : Netlists don't match)"
        caught=$((caught+1))
    else
        report "$name" LVS "FAIL: no verdict (lvs.sh exit $rc, result '$(cat "$res" 2>/dev/null)'): $(tail -1 "$res.err")"; fail=1
    fi
}
# 1. one signal pin's Metal2 tracks blocked -> the pin-access checker names that pin
for cp in inv:A ecrl_inv:inb; do
    c=${cp%%:*} p=${cp##*:}; made=$((made+1)); name="$c: pin $p tracks blocked"
    damage "$name" $B/$c/$c.gds $d/$c.block.gds block_pin $p || continue
    $K -r klayout/pin_access.py -rd gds=$d/$c.block.gds -rd out=$d/$c.block.pins 2> $d/$c.block.err; rc=$?
    if [ $rc = 0 ]; then
        report "$name" pin-access "NOT CAUGHT"; fail=1
    elif [ $rc = 1 ] && [ -s $d/$c.block.pins ] && grep -q "^pin access: .*[:;] $p (" $d/$c.block.err; then
        report "$name" pin-access "caught: $(sed 's/.*: //' $d/$c.block.err)"; caught=$((caught+1))
    else
        report "$name" pin-access "FAIL: no verdict naming $p (exit $rc): $(tail -2 $d/$c.block.err | tr '\n' ' ')"; fail=1
    fi
done
# 2. the only contacts of a node removed -> LVS mismatch
c=inv; made=$((made+1))
damage "$c: contacts of Y removed" $B/$c/$c.gds $d/$c.opencont.gds drop_cont Y \
    && lvs_case "$c: contacts of Y removed" $d/$c.opencont.gds cells/$c/$c.cdl $c $d/lvs_open $d/$c.opencont.lvs
# 3. a schematic with two inputs swapped (asymmetric cell) -> LVS mismatch (the kit's LVS exits 0)
c=ecrl_inv; made=$((made+1))
sed 's/^MN1 out in VSS/MN1 out inb VSS/; s/^MN2 outb inb VSS/MN2 outb in VSS/' cells/$c/$c.cdl > $d/$c.swapped.cdl
if cmp -s cells/$c/$c.cdl $d/$c.swapped.cdl; then
    report "$c: in/inb swapped in schematic" damage "FAIL: damaged copy not made (no MN1/MN2 line to swap)"; fail=1
else
    lvs_case "$c: in/inb swapped in schematic" $B/$c/$c.gds $d/$c.swapped.cdl $c $d/lvs_swap $d/$c.swap.lvs
fi
# 4. a Metal1 spacing cut below the rule -> DRC names the Metal1 spacing rule
c=inv; made=$((made+1)); name="$c: Metal1 moved 0.12 um closer"
if damage "$name" $B/$c/$c.gds $d/$c.squeeze.gds squeeze A; then
    rm -f $d/$c.squeeze.drc
    scripts/drc.sh $d/$c.squeeze.gds $c $d/drc_sq $d/$c.squeeze.drc > $d/$c.squeeze.err 2>&1; rc=$?
    if [ $rc = 1 ] && grep -q "[ ,]M1\.b:" $d/$c.squeeze.drc 2>/dev/null; then
        report "$name" DRC "caught: $(cat $d/$c.squeeze.drc)"; caught=$((caught+1))
    elif [ $rc = 0 ] || [ $rc = 1 ]; then
        report "$name" DRC "NOT CAUGHT: no M1.b ($(cat $d/$c.squeeze.drc 2>/dev/null))"; fail=1
    else
        report "$name" DRC "FAIL: no verdict (drc.sh exit $rc): $(tail -1 $d/$c.squeeze.err)"; fail=1
    fi
fi
# 5. a Metal2 jumper removed (ecrl_and2 routes with jumpers) -> LVS mismatch
c=ecrl_and2; made=$((made+1))
damage "$c: one Metal2 jumper removed" $B/$c/$c.gds $d/$c.nojumper.gds drop_jumper \
    && lvs_case "$c: one Metal2 jumper removed" $d/$c.nojumper.gds cells/$c/$c.cdl $c $d/lvs_jumper $d/$c.nojumper.lvs
# 6. a jumper copied onto a Metal2 track that pin a counts -> the checker counts one track fewer
#    (both counts by the checker here, on the good and the damaged GDS)
c=ecrl_and2 p=a; made=$((made+1)); name="$c: jumper on a track of pin $p"
if damage "$name" $B/$c/$c.gds $d/$c.jtrack.gds jumper_on_pin $p; then
    $K -r klayout/pin_access.py -rd gds=$B/$c/$c.gds -rd out=$d/$c.good.pins -rd need=0 2> $d/$c.good.err; rg=$?
    $K -r klayout/pin_access.py -rd gds=$d/$c.jtrack.gds -rd out=$d/$c.jtrack.pins -rd need=0 2> $d/$c.jtrack.err; rb=$?
    good=$(awk -v p=$p '$1==p{print $2}' $d/$c.good.pins 2>/dev/null) bad=$(awk -v p=$p '$1==p{print $2}' $d/$c.jtrack.pins 2>/dev/null)
    if [ $rg != 0 ] || [ $rb != 0 ] || [ -z "$good" ] || [ -z "$bad" ]; then
        report "$name" pin-access "FAIL: no count for $p (checker exit $rg / $rb)"; fail=1
    elif [ "$bad" -eq $((good-1)) ]; then
        report "$name" pin-access "caught: $good -> $bad free tracks"; caught=$((caught+1))
    else
        report "$name" pin-access "NOT CAUGHT ($good -> $bad)"; fail=1
    fi
fi
echo "faults: $caught of $made damaged copies caught"
[ $caught = $made ] || fail=1
exit $fail
