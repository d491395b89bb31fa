#!/usr/bin/env bash
# Strap tests. A block straps every power-clock phase on Metal3 along each row
# (tech/template.txt: strap_tracks, strap_width; klayout/straps.py draws them as a block will):
#  1. every cell's GDS keeps its Metal3 m3_space from every strap track and covers each strap's
#     Via2 landing on every power-clock bar (`senrec strap-check`);
#  2. the gate's just-past cases (tests/cases/straps/expect.txt): a Metal3 shape or a bar end a
#     grid step past its limit fails, at the limit and a grid step inside passes, each judged by
#     strap-check and, independently, by the kit's DRC of the strapped copy (M3.b, V2.c1);
#  3. every cell with Metal3 of its own (the composed cells) with the straps drawn over it:
#     kit DRC clean and kit LVS matched against its hand CDL (a short between a cell's Metal3 and
#     a strap is seen by LVS only, shared/KIT-NOTES.md);
#  4. a damaged copy of a composed cell, its PC1 bar tied to another phase's strap track by a
#     Via2 and a Metal3 shape there: strap-check names it and the strapped copy's LVS mismatches.
# usage: tests/run_straps.sh BUILD SENREC COMPOSED_CELLS -- ALL_CELLS
set -u
B=$1 S=$2; shift 2
composed=()
while [ $# -gt 0 ] && [ "$1" != -- ]; do composed+=("$1"); shift; done
shift
cells=("$@")
K=scripts/klayout.sh
d=$B/straps; rm -rf "$d"; mkdir -p "$d"
fail=0 n=0
ok()  { echo "ok   $*"; n=$((n+1)); }
bad() { echo "FAIL $*"; n=$((n+1)); fail=1; }

# 1. every cell
if $S strap-check --build "$B" "${cells[@]}" > "$d/all.log" 2>&1; then ok "$(cat "$d/all.log")"
else bad "strap-check of the cells:"; cat "$d/all.log"; fi

# 2. and 3.: build every copy, then run the kit's DRC/LVS on them in parallel
jobs=()   # "kind name cell gds" lines for the parallel runner
i=0
while IFS='|' read -r cell edit box want drcwant; do
    cell=$(echo $cell); [ -z "$cell" ] || [ "${cell:0:1}" = "#" ] && continue
    edit=$(echo $edit); box=$(echo $box); want=$(echo $want); drcwant=$(echo $drcwant)
    i=$((i+1)); c=$d/case$i
    if [ "$edit" = m3 ]; then kind=(-rd kind=m3_box); else kind=(-rd kind=pc_bar -rd pin="${edit#bar }"); fi
    $K -r klayout/damage.py -rd gds=$B/$cell/$cell.gds -rd out=$c.gds "${kind[@]}" -rd box="$box" || { bad "case $i: no copy"; continue; }
    $K -r klayout/straps.py -rd gds=$c.gds -rd out=$c.strapped.gds > /dev/null
    if $S strap-check --gds $c.gds --cell $cell > $c.check 2>&1; then got=pass; else got=fail; fi
    echo "$cell|$edit|$box|$want|$drcwant|$got" > $c.case
    jobs+=("drc case$i $cell $c.strapped.gds")
done < tests/cases/straps/expect.txt
for c in "${composed[@]}"; do
    $K -r klayout/straps.py -rd gds=$B/$c/$c.gds -rd out=$d/$c.strapped.gds > /dev/null
    jobs+=("drc $c $c $d/$c.strapped.gds" "lvs $c $c $d/$c.strapped.gds")
done
# 4. the damaged copy: the first composed cell with PC1 and another phase
dmg=""
for c in "${composed[@]}"; do
    if grep -q '"PC1"' $B/$c/$c.plan.json && grep -q '"PC2"' $B/$c/$c.plan.json; then dmg=$c; break; fi
done
if [ -n "$dmg" ]; then
    $K -r klayout/damage.py -rd gds=$B/$dmg/$dmg.gds -rd out=$d/$dmg.short.gds -rd kind=pc_on_strap -rd pin=PC1 > $d/$dmg.short.txt
    $K -r klayout/straps.py -rd gds=$d/$dmg.short.gds -rd out=$d/$dmg.short.strapped.gds > /dev/null
    jobs+=("lvs $dmg.short $dmg $d/$dmg.short.strapped.gds")
fi
run_one() {  # kind name cell gds
    local kind=$1 name=$2 cell=$3 gds=$4
    if [ $kind = drc ]; then scripts/drc.sh $gds $cell $d/drc_$name $d/$name.drc > /dev/null 2>&1
    else scripts/lvs.sh $gds cells/$cell/$cell.cdl $cell $d/lvs_$name $d/$name.lvs > /dev/null 2>&1; fi
    return 0
}
export -f run_one; export d
printf '%s\n' "${jobs[@]}" | xargs -P "$(env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)" -L 1 bash -c 'run_one "$@"' _

for f in $(ls $d/case*.case 2>/dev/null | sort -V); do
    IFS='|' read -r cell edit box want drcwant got < $f
    name=$(basename $f .case)
    drc=$(cat $d/$name.drc 2>/dev/null)
    if [ "$drcwant" = clean ]; then [ "${drc%% *}" = 0 ] && drcok=1 || drcok=0
    else case "$drc" in *"$drcwant:"*) drcok=1;; *) drcok=0;; esac; fi
    what="$name $cell $edit [$box]: strap-check $got (want $want), strapped DRC '${drc:-none}' (want $drcwant)"
    tag="gate straps/$([ "$want" = fail ] && echo past || echo inside)-$name"
    if [ "$got" = "$want" ] && [ $drcok = 1 ]; then ok "$what ($tag)"; else bad "$what ($tag)"; cat $d/$name.check; fi
done
for c in "${composed[@]}"; do
    drc=$(cat $d/$c.drc 2>/dev/null) lvs=$(cat $d/$c.lvs 2>/dev/null)
    if [ "${drc%% *}" = 0 ] && [ "$lvs" = match ]; then ok "$c with the six straps drawn: DRC 0, LVS match (gate strap-short/inside-$c)"
    else bad "$c with the six straps drawn: DRC '${drc:-none}', LVS '${lvs:-none}'"; fi
done
if [ -n "$dmg" ]; then
    if $S strap-check --gds $d/$dmg.short.gds --cell $dmg > $d/$dmg.short.check 2>&1; then
        bad "$dmg damaged ($(cat $d/$dmg.short.txt)): strap-check passed it"
    elif [ "$(cat $d/$dmg.short.lvs 2>/dev/null)" = mismatch ]; then
        ok "$dmg damaged ($(cat $d/$dmg.short.txt)): strap-check: $(head -1 $d/$dmg.short.check | sed 's/^strap-check: //'); strapped LVS: mismatch (gate strap-short/past)"
    else
        bad "$dmg damaged: strapped LVS '$(cat $d/$dmg.short.lvs 2>/dev/null)', want mismatch"
    fi
else
    bad "no composed cell with PC1 and PC2 to damage"
fi
echo "straps: $n checks, $([ $fail = 0 ] && echo all pass || echo FAILED)"
exit $fail
