#!/usr/bin/env bash
# Damage tests: a damaged copy of a good cell must be caught by the named check, for the
# right reason (the pin name, the LVS mismatch, the DRC rule). usage: tests/run_faults.sh BUILD
set -u
B=$1
K="scripts/klayout.sh"

d=$B/faults; rm -rf "$d"; mkdir -p "$d"
fail=0 made=0 caught=0
report() { printf '%-34s %-16s %s\n' "$1" "$2" "$3"; }
printf '%-34s %-16s %s\n' damage check result
# 1. one signal pin's Metal2 tracks blocked -> the pin-access checker names that pin
for cp in inv:A ecrl_inv:inb; do
    c=${cp%%:*} p=${cp##*:}; made=$((made+1))
    $K -r klayout/damage.py -rd gds=$B/$c/$c.gds -rd out=$d/$c.block.gds -rd kind=block_pin -rd pin=$p
    if $K -r klayout/pin_access.py -rd gds=$d/$c.block.gds -rd out=$d/$c.block.pins 2> $d/$c.block.err; then
        report "$c: pin $p tracks blocked" pin-access "NOT CAUGHT"; fail=1
    elif grep -q "pin access: .*\b$p (" $d/$c.block.err; then
        report "$c: pin $p tracks blocked" pin-access "caught: $(cat $d/$c.block.err | sed 's/.*: //')"; caught=$((caught+1))
    else
        report "$c: pin $p tracks blocked" pin-access "failed for another reason: $(cat $d/$c.block.err)"; fail=1
    fi
done
# 2. the only contacts of a node removed -> LVS mismatch
c=inv; made=$((made+1))
$K -r klayout/damage.py -rd gds=$B/$c/$c.gds -rd out=$d/$c.opencont.gds -rd kind=drop_cont -rd pin=Y
if scripts/lvs.sh $d/$c.opencont.gds cells/$c/$c.cdl $c $d/lvs_open $d/$c.opencont.lvs 2>/dev/null; then
    report "$c: contacts of Y removed" LVS "NOT CAUGHT"; fail=1
elif [ "$(cat $d/$c.opencont.lvs 2>/dev/null)" = mismatch ]; then
    report "$c: contacts of Y removed" LVS "caught: netlists do not match"; caught=$((caught+1))
else
    report "$c: contacts of Y removed" LVS "no verdict"; fail=1
fi
# 3. a schematic with two inputs swapped (asymmetric cell) -> LVS mismatch (the kit's LVS exits 0)
c=ecrl_inv; made=$((made+1))
sed 's/^MN1 out in VSS/MN1 out inb VSS/; s/^MN2 outb inb VSS/MN2 outb in VSS/' cells/$c/$c.cdl > $d/$c.swapped.cdl
if scripts/lvs.sh $B/$c/$c.gds $d/$c.swapped.cdl $c $d/lvs_swap $d/$c.swap.lvs 2>/dev/null; then
    report "$c: in/inb swapped in schematic" LVS "NOT CAUGHT"; fail=1
else
    report "$c: in/inb swapped in schematic" LVS "caught: $(cat $d/$c.swap.lvs)"; caught=$((caught+1))
fi
# 4. a Metal1 spacing cut below the rule -> DRC names the Metal1 spacing rule
c=inv; made=$((made+1))
$K -r klayout/damage.py -rd gds=$B/$c/$c.gds -rd out=$d/$c.squeeze.gds -rd kind=squeeze -rd pin=A
scripts/drc.sh $d/$c.squeeze.gds $c $d/drc_sq $d/$c.squeeze.drc 2>/dev/null
if grep -q "M1.b" $d/$c.squeeze.drc 2>/dev/null; then
    report "$c: Metal1 moved 0.12 um closer" DRC "caught: $(cat $d/$c.squeeze.drc)"; caught=$((caught+1))
else
    report "$c: Metal1 moved 0.12 um closer" DRC "NOT CAUGHT ($(cat $d/$c.squeeze.drc 2>/dev/null))"; fail=1
fi
# 5. a Metal2 jumper removed (ecrl_and2 routes with jumpers) -> LVS mismatch
c=ecrl_and2; made=$((made+1))
$K -r klayout/damage.py -rd gds=$B/$c/$c.gds -rd out=$d/$c.nojumper.gds -rd kind=drop_jumper
if scripts/lvs.sh $d/$c.nojumper.gds cells/$c/$c.cdl $c $d/lvs_jumper $d/$c.nojumper.lvs 2>/dev/null; then
    report "$c: one Metal2 jumper removed" LVS "NOT CAUGHT"; fail=1
elif [ "$(cat $d/$c.nojumper.lvs 2>/dev/null)" = mismatch ]; then
    report "$c: one Metal2 jumper removed" LVS "caught: netlists do not match"; caught=$((caught+1))
else
    report "$c: one Metal2 jumper removed" LVS "no verdict"; fail=1
fi
# 6. a jumper copied onto a Metal2 track that pin a counts -> the checker counts one track fewer
c=ecrl_and2 p=a; made=$((made+1))
$K -r klayout/damage.py -rd gds=$B/$c/$c.gds -rd out=$d/$c.jtrack.gds -rd kind=jumper_on_pin -rd pin=$p
$K -r klayout/pin_access.py -rd gds=$d/$c.jtrack.gds -rd out=$d/$c.jtrack.pins -rd need=0
good=$(awk -v p=$p '$1==p{print $2}' $B/$c/pins.result) bad=$(awk -v p=$p '$1==p{print $2}' $d/$c.jtrack.pins)
if [ -n "$good" ] && [ -n "$bad" ] && [ "$bad" -eq $((good-1)) ]; then
    report "$c: jumper on a track of pin $p" pin-access "caught: $good -> $bad free tracks"; caught=$((caught+1))
else
    report "$c: jumper on a track of pin $p" pin-access "NOT CAUGHT ($good -> $bad)"; fail=1
fi
echo "faults: $caught of $made damaged copies caught"
exit $fail
