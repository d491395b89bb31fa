#!/usr/bin/env bash
# Damages that only LVS sees (specification §2.12), each made on a copy of a schematic (the layout
# is the cell's or the block's own, so its DRC and pin access see nothing) and judged by the kit's
# LVS from its output text, for its reason (klayout/lvs_reason.py reads the LVS database: the one
# damaged device differing in the one damaged parameter, or the cell matching while the block that
# connects it by position does not; everything else matching). The cases are planned by
# tests/lvs_only.py (see there): the setup's tolerance on W and L, both sides, just past and just
# inside; one W just past in every other library cell with devices; two ports exchanged in the
# .SUBCKT line each block reads, for every cell with devices in it, beside the same exchange made in
# the instances too (a reorder: must match) and in the cell's own LVS (ports paired by name:
# matches); and the case given in CASEDIR (expected.txt).
# A case whose LVS gave no verdict (the kit's Python missing, no result, no database) fails; it is
# never counted as caught. Writes BUILD/lvs-only/ only: result.txt (ID CELL pass|fail WHAT, read by
# scripts/unmet.py) and one run folder a case. Then its own checks of the judge: the kit's Python
# missing, a database removed, a garbled line of expected.txt: each must fail.
# usage: tests/run_lvs_only.sh BUILD CASEDIR "DESIGN..." CELL...     (from the project root)
set -u
B=$(cd "$1" && pwd) CASE=$2 designs=$3; shift 3
cells="$*"
D=$B/lvs-only
rm -rf "$D"; mkdir -p "$D"
K=scripts/klayout.sh
NP=$(env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
fail=0 n=0 pass=0
ok()  { echo "ok   $*"; n=$((n+1)); pass=$((pass+1)); }
bad() { echo "FAIL $*"; n=$((n+1)); fail=1; }

# plan the cases (the damaged copies are written beside cases.txt)
if ! python3 tests/lvs_only.py "$B" "$D" "$CASE" --designs "$designs" --cells "$cells" 2> "$D/plan.err"; then
    bad "the LVS-only cases were not made: $(cat "$D/plan.err")"
    echo "no cases: the damages that only LVS sees did not run" > "$D/result.txt"
    echo "lvs-only: 0 cases run"; exit 1
fi

# run the kit's LVS of every case, one a core
run() {  # DIR GDS CDL TOP MODE
    echo "$3" > "$1/cdl"
    scripts/lvs.sh "$2" "$3" "$4" "$1/lvs" "$1/lvs.result" $5 > "$1/lvs.err" 2>&1
    echo $? > "$1/lvs.rc"
}
running=0
while IFS='|' read -r id cell mode gds cdl top want reason orig control what; do
    r=$D/${id//\//_}; mkdir -p "$r"
    run "$r" "$gds" "$cdl" "$top" "$mode" &
    running=$((running+1))
    if [ $running -ge "$NP" ]; then wait -n; running=$((running-1)); fi
done < "$D/cases.txt"
wait

# judge one case: sets verdict to pass or fail and prints its line. A damage is caught when the kit's
# LVS says the netlists don't match, the same layout matched the schematic the copy was made from (the
# control), the copy differs from that schematic in the damage alone (tests/lvs_damage.py differs),
# and the LVS database shows that damage as the cause (klayout/lvs_reason.py).
judge() {  # ID CELL TOP WANT REASON ORIG CONTROL WHAT RUNDIR
    local id=$1 cell=$2 top=$3 want=$4 reason=$5 orig=$6 control=$7 what=$8 r=$9 rc res why tag="" cdl diffs expect ctl
    case $id in lvs-tol/*|lvs-wl/*|lvs-ports/*) tag=" (gate $id)" ;; esac
    rc=$(cat "$r/lvs.rc" 2>/dev/null); res=$(cat "$r/lvs.result" 2>/dev/null); cdl=$(cat "$r/cdl" 2>/dev/null)
    verdict=fail
    if [ "$rc" = 0 ] && [ "$res" = match ] && grep -q "Netlists match" "$r/lvs/lvs.log" 2>/dev/null; then
        if [ "$want" = match ]; then ok "$id: $what: LVS matches$tag"; verdict=pass
        else bad "$id: $what: NOT CAUGHT: LVS matches"; fi
    elif [ "$rc" = 1 ] && [ "$res" = mismatch ] && grep -q "Netlists don't match" "$r/lvs/lvs.log" 2>/dev/null; then
        ctl=$(cat "$control" 2>/dev/null)
        case $reason in
            device:*) IFS=: read -r _ c dv p <<< "$reason"; expect="$p $c $dv" ;;
            ports:*) expect="ports ${reason##*:}" ;;
            *) expect="" ;;
        esac
        if [ "$want" = match ]; then bad "$id: $what: LVS does not match (see $r/lvs/lvs.log)"
        elif [ "$reason" = - ]; then ok "$id: $what: caught, LVS: netlists don't match$tag"; verdict=pass
        elif [ "$ctl" != match ]; then bad "$id: $what: no control: the layout against $orig gave '${ctl:-no result}'"
        elif ! diffs=$(python3 tests/lvs_damage.py differs "$orig" "$cdl" 2>&1) || [ "$diffs" != "$expect" ]; then
            bad "$id: $what: the copy differs from $orig in '$(echo $diffs)', not in '$expect' alone"
        elif why=$($K -r klayout/lvs_reason.py -rd lvsdb="$r/lvs/$top.lvsdb" -rd expect="$reason" 2>&1); then
            ok "$id: $what: caught, ${why#lvs_reason: }$tag"; verdict=pass
        else bad "$id: $what: LVS does not match, but not for its reason: ${why#lvs_reason: }"; fi
    else
        bad "$id: $what: no verdict (lvs.sh exit ${rc:-none}, result '${res}'): $(tail -1 "$r/lvs.err" 2>/dev/null)"
    fi
}
: > "$D/result.txt.tmp"
while IFS='|' read -r id cell mode gds cdl top want reason orig control what; do
    judge "$id" "$cell" "$top" "$want" "$reason" "$orig" "$control" "$what" "$D/${id//\//_}"
    echo "$id $cell $verdict $what" >> "$D/result.txt.tmp"
done < "$D/cases.txt"
mv "$D/result.txt.tmp" "$D/result.txt"
cases=$n

# the judge's own checks: each input removed or garbled must fail (run folders under BUILD/lvs-only/self)
S=$D/self; mkdir -p "$S"
first=$(grep -m1 '^lvs-tol/past-w-up|' "$D/cases.txt")
IFS='|' read -r id cell mode gds cdl top want reason orig control what <<< "$first"
if [ -z "$first" ]; then bad "lvs-only/not-run: no lvs-tol/past-w-up case to run again"
else
    # the kit's Python missing: the damage must not count as caught
    mkdir -p "$S/not-run"
    SENREC_KIT_PYTHON=/nonexistent run "$S/not-run" "$gds" "$cdl" "$top" "$mode"
    out=$(judge "$id" "$cell" "$top" "$want" "$reason" "$orig" "$control" "$what" "$S/not-run")
    case $out in "FAIL $id: "*"no verdict"*) ok "gate lvs-only/not-run: the kit's Python missing: no verdict, not caught" ;;
                 *) bad "gate lvs-only/not-run: the kit's Python missing gave: $out" ;; esac
    # the LVS database removed: a mismatch with no reason found is not caught
    cp -r "$D/${id//\//_}" "$S/no-lvsdb"; rm -f "$S/no-lvsdb/lvs/$top.lvsdb"
    out=$(judge "$id" "$cell" "$top" "$want" "$reason" "$orig" "$control" "$what" "$S/no-lvsdb")
    case $out in "FAIL $id: "*"not for its reason"*"no LVS database"*) ok "gate lvs-only/no-lvsdb: the LVS database removed: the reason is not found, not caught" ;;
                 *) bad "gate lvs-only/no-lvsdb: the LVS database removed gave: $out" ;; esac
    # the damage asked to be another device's: the copy does not differ there, so not caught
    out=$(judge "$id" "$cell" "$top" "$want" "${reason%:*:*}:NOSUCH:W" "$orig" "$control" "$what" "$D/${id//\//_}")
    case $out in "FAIL $id: "*"not in 'W $cell NOSUCH' alone"*) ok "gate lvs-only/other-device: the damage asked to be another device's: not caught" ;;
                 *) bad "gate lvs-only/other-device: gave: $out" ;; esac
    # the LVS database asked for another device of the cell: not the reason it shows
    other=$(python3 tests/lvs_damage.py devices "$orig" "$cell" | awk -v d="$(echo "$reason" | cut -d: -f3)" '$1 != d {print $1; exit}')
    if why=$($K -r klayout/lvs_reason.py -rd lvsdb="$D/${id//\//_}/lvs/$top.lvsdb" -rd expect="device:$cell:$other:W" 2>&1); then
        bad "gate lvs-only/reason-other-device: the database gave $other as the reason: $why"
    else ok "gate lvs-only/reason-other-device: the database asked for $other: ${why#lvs_reason: }"; fi
    # no control: the undamaged schematic's LVS result missing, so nothing shows the damage is the cause
    out=$(judge "$id" "$cell" "$top" "$want" "$reason" "$orig" "$S/no-such-result" "$what" "$D/${id//\//_}")
    case $out in "FAIL $id: "*"no control"*) ok "gate lvs-only/no-control: the undamaged schematic's LVS result missing: not caught" ;;
                 *) bad "gate lvs-only/no-control: gave: $out" ;; esac
fi
# a garbled line of the given case's expected.txt stops the plan with its file:line
mkdir -p "$S/garbled"; cp "$CASE"/* "$S/garbled/" 2>/dev/null
printf '\ninv_w745.cdl caught\n' >> "$S/garbled/expected.txt"
ln=$(wc -l < "$S/garbled/expected.txt")
if python3 tests/lvs_only.py "$B" "$S/garbled" "$S/garbled" --designs "$designs" --cells "$cells" > "$S/garbled/err" 2>&1; then
    bad "gate lvs-only/garbled: a garbled expected.txt was planned"
elif grep -q "expected.txt:$ln: expected NAME match|mismatch" "$S/garbled/err"; then ok "gate lvs-only/garbled: $(sed "s|$S/garbled/||" "$S/garbled/err")"
else bad "gate lvs-only/garbled: $(cat "$S/garbled/err")"; fi

echo "lvs-only: $pass of $n checks pass ($cases cases of the kit's LVS)"
exit $fail
