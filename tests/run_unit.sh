#!/usr/bin/env bash
# Input-syntax tests: every bad input must exit non-zero with the expected file:line message and
# leave nothing written; the good input must place and route. usage: tests/run_unit.sh SENREC
set -u
senrec=$1
dir=tests/cases/cdl
out=$(mktemp -d)
trap 'rm -rf "$out"' EXIT
fail=0 n=0
expect() {  # NAME WANT_RC PATTERN CMD...
    local name=$1 want=$2 pat=$3; shift 3; n=$((n+1))
    local msg; msg=$("$@" 2>&1); local rc=$?
    if [ $rc != "$want" ]; then echo "FAIL $name: exit $rc, want $want: $msg"; fail=1; return; fi
    case "$msg" in *"$pat"*) echo "ok   $name: $pat";; *) echo "FAIL $name: '$msg' lacks '$pat'"; fail=1;; esac
}
while IFS='|' read -r case cmd want; do
    case=$(echo $case); cmd=$(echo $cmd); want=$(echo "$want" | sed 's/^ *//; s/ *$//')
    [ -z "$case" ] || [ "${case:0:1}" = "#" ] && continue
    n=$((n+1))
    rm -rf "$out/run"
    if [ "$cmd" = check ]; then
        msg=$("$senrec" check-cdl "$dir/$case" 2>&1); rc=$?
    else
        y=${cmd#place }
        msg=$("$senrec" place-route --cdl "$dir/$case" --sizes "$dir/$y" --cell c --out "$out/run" 2>&1); rc=$?
    fi
    if [ $rc = 0 ]; then echo "FAIL $case ($cmd): accepted, want error '$want'"; fail=1; continue; fi
    case "$msg" in *"$want"*) ;; *) echo "FAIL $case ($cmd): message '$msg', want '$want'"; fail=1; continue;; esac
    if [ -e "$out/run" ]; then echo "FAIL $case ($cmd): left output behind"; fail=1; continue; fi
    echo "ok   $case ($cmd): $want"
done < "$dir/expect.txt"
# the library's inverter with its pmos given the nmos's name, placed as the library's cell is
rm -rf "$out/run"
expect "dup_inv.cdl (place cells/inv/inv.yaml)" 1 "dup_inv.cdl:3: device 'MN1' already defined at line 2 in subckt 'inv'" "$senrec" place-route --cdl $dir/dup_inv.cdl --sizes cells/inv/inv.yaml --cell inv --out "$out/run"
[ -e "$out/run" ] && { echo "FAIL dup_inv.cdl: left output behind"; fail=1; }
# senrec spice writes '/' of a flattened name as '_': a name it would write twice is refused
expect "spice_name.cdl (spice)" 1 "spice_name.cdl:3: device 'X1/MN1' would be written as XX1_MN1, the name of device 'X1_MN1' ($dir/spice_name.cdl:7)" "$senrec" spice --cdl $dir/spice_name.cdl --cell c --out "$out/spice.sp"
[ -e "$out/spice.sp" ] && { echo "FAIL spice_name.cdl: left output behind"; fail=1; }
# the good input works end to end (continuations, comments, n/u units, lower-case cards)
if "$senrec" place-route --cdl $dir/good.cdl --sizes $dir/c.yaml --cell c --out "$out/good" > /dev/null 2>&1 \
   && grep -q '"w": "0.600u"' "$out/good/c.plan.json"; then
    echo "ok   good.cdl: placed and routed"; n=$((n+1))
else
    echo "FAIL good.cdl: not placed and routed"; fail=1
fi
# twin rails: the generator input's `twins` reaches the plan, and the mirrored devices sit at
# mirror-image positions (tests/check_twins.py; make test also checks lpal_inv's routed rails)
if "$senrec" place-route --cdl $dir/twins.cdl --sizes $dir/twins.yaml --cell c --out "$out/twins" > /dev/null 2>&1 \
   && python3 tests/check_twins.py "$out/twins/c.plan.json" > "$out/twins.log" 2>&1; then
    echo "ok   twins.cdl: twin rails placed as mirror images"; n=$((n+1))
else
    echo "FAIL twins.cdl: $(cat "$out/twins.log" 2>/dev/null)"; fail=1
fi
# composed cells (senrec compose, tests/cases/compose): the part routed, two of it joined on
# Metal3 into c2, each pin keeping two free Metal2 tracks; bad generator inputs named, nothing written
C=tests/cases/compose
mkdir -p "$out/build/parts"
if "$senrec" place-route --cdl $C/cells/parts/pinv.cdl --sizes $C/cells/parts/pinv.yaml --cell pinv --out "$out/build/parts/pinv" > /dev/null 2>&1 \
   && "$senrec" compose --cdl $C/cells/c2/c2.cdl --sizes $C/cells/c2/c2.yaml --cell c2 --cells $C/cells --build "$out/build" --out "$out/c2" > /dev/null 2>&1 \
   && grep -q '"layer": "Metal3", "net": "x"' "$out/c2/c2.plan.json" && grep -q '"layer": "Via2", "net": "x"' "$out/c2/c2.plan.json" \
   && awk '$2 < 2 {bad=1} END {exit bad || NR != 2}' "$out/c2/c2.pins.solver"; then
    echo "ok   compose: c2 from two pinv parts, x joined on Metal3, pins a and y keep 2 tracks"; n=$((n+1))
else
    echo "FAIL compose: c2 not composed"; fail=1
fi
# a mirrored part: its devices placed mirrored, the join still made
if "$senrec" compose --cdl $C/cells/c2/c2.cdl --sizes $C/mirror.yaml --cell c2 --cells $C/cells --build "$out/build" --out "$out/c2m" > /dev/null 2>&1 \
   && [ "$(grep -c '"mirror": true' "$out/c2m/c2.plan.json")" -ge 2 ] && grep -q '"layer": "Metal3", "net": "x"' "$out/c2m/c2.plan.json"; then
    echo "ok   compose: c2 with part 2 mirrored"; n=$((n+1))
else
    echo "FAIL compose: mirrored part"; fail=1
fi
while IFS='|' read -r y want; do
    y=$(echo $y); want=$(echo "$want" | sed 's/^ *//; s/ *$//')
    [ -z "$y" ] || [ "${y:0:1}" = "#" ] && continue
    n=$((n+1)); rm -rf "$out/cbad"
    msg=$("$senrec" compose --cdl $C/cells/c2/c2.cdl --sizes $C/$y --cell c2 --cells $C/cells --build "$out/build" --out "$out/cbad" 2>&1); rc=$?
    if [ $rc = 0 ]; then echo "FAIL compose $y: accepted, want '$want'"; fail=1; continue; fi
    case "$msg" in *"$want"*) ;; *) echo "FAIL compose $y: message '$msg', want '$want'"; fail=1; continue;; esac
    [ -e "$out/cbad" ] && { echo "FAIL compose $y: left output behind"; fail=1; continue; }
    echo "ok   compose $y: $want"
done < $C/expect.txt
# a malformed CDL of the composed cell or of a part is refused as place-route refuses it: the
# cell's own (two devices of one name), then a part's (the copy of pinv.cdl with its pmos given
# the nmos's name, and a copy that lacks the part's subckt)
rm -rf "$out/cbad"
expect "compose: two devices of one name in the cell" 1 "dup_c2.cdl:5: device 'MN1' already defined at line 3 in subckt 'c2'" "$senrec" compose --cdl $C/dup_c2.cdl --sizes $C/cells/c2/c2.yaml --cell c2 --cells $C/cells --build "$out/build" --out "$out/cbad"
[ -e "$out/cbad" ] && { echo "FAIL compose: dup_c2.cdl left output behind"; fail=1; }
mkdir -p "$out/pcells/parts" "$out/pcells/c2" && cp $C/cells/c2/* "$out/pcells/c2/"
sed 's/^MP /MN /' $C/cells/parts/pinv.cdl > "$out/pcells/parts/pinv.cdl"
expect "compose: two devices of one name in a part" 1 "pcells/parts/pinv.cdl:4: device 'MN' already defined at line 3 in subckt 'pinv'" "$senrec" compose --cdl $C/cells/c2/c2.cdl --sizes $C/cells/c2/c2.yaml --cell c2 --cells "$out/pcells" --build "$out/build" --out "$out/cbad"
sed 's/pinv/pinw/' $C/cells/parts/pinv.cdl > "$out/pcells/parts/pinv.cdl"
expect "compose: a part's CDL without its subckt" 1 "pcells/parts/pinv.cdl:5: no .SUBCKT 'pinv' in the file (it defines pinw)" "$senrec" compose --cdl $C/cells/c2/c2.cdl --sizes $C/cells/c2/c2.yaml --cell c2 --cells "$out/pcells" --build "$out/build" --out "$out/cbad"
[ -e "$out/cbad" ] && { echo "FAIL compose: a bad part CDL left output behind"; fail=1; }
n=$((n+1)); rm -rf "$out/cbad"
msg=$("$senrec" compose --cdl $C/cells/c2/c2.cdl --sizes $C/cells/c2/c2.yaml --cell c2 --cells $C/cells --build "$out/nobuild" --out "$out/cbad" 2>&1)
case "$msg" in *"plan $out/nobuild/parts/pinv/pinv.plan.json not built"*) echo "ok   compose: an unbuilt part named";; *) echo "FAIL compose: unbuilt part: '$msg'"; fail=1;; esac
# a missing tool is named
if PATH=/nonexistent /bin/bash scripts/setup.sh > "$out/setup.log" 2>&1; then
    echo "FAIL setup.sh: passed with an empty PATH"; fail=1
elif grep -q "'cmake' not found" "$out/setup.log"; then
    echo "ok   setup.sh names a missing tool"; n=$((n+1))
else
    echo "FAIL setup.sh: no message naming the missing tool"; fail=1
fi
# measurement maths (senrec measure / fit) on synthetic inputs in tests/cases/measure
m=tests/cases/measure
expect "measure: balanced clock charge" 0 "balance ok: 0.000 %" "$senrec" measure --spec $m/balanced.spec --wave $m/balanced.wave --out "$out/mb" --max-balance 0.10
expect "measure: energy of the synthetic pulse" 0 "E/cycle 12.000 fJ" "$senrec" measure --spec $m/balanced.spec --wave $m/balanced.wave --out "$out/mb2"
expect "measure: unbalanced clock charge" 3 "BALANCE BROKEN" "$senrec" measure --spec $m/unbalanced.spec --wave $m/unbalanced.wave --out "$out/mu" --max-balance 0.10
expect "measure: balance bound without every input combination" 1 "uncovered.spec: the balance bound needs every input combination in a measured cycle (from cycle 1); missing: 0" "$senrec" measure --spec $m/uncovered.spec --wave $m/balanced.wave --out "$out/mc" --max-balance 0.10
[ -e "$out/mc" ] && { echo "FAIL measure: uncovered spec left output"; fail=1; }
expect "measure: unknown key" 1 "bad_key.txt:4: unknown key 'colour'" "$senrec" measure --spec $m/bad_key.txt --wave $m/balanced.wave --out "$out/mk"
[ -e "$out/mk" ] && { echo "FAIL measure: bad spec left output"; fail=1; }
expect "measure: malformed line" 1 "bad_line.txt:4: malformed 'line' line" "$senrec" measure --spec $m/bad_line.txt --wave $m/balanced.wave --out "$out/ml"
expect "fit: a/T + b data within 30 %" 0 "max residual 6.22 %" "$senrec" fit --max-residual 0.30 --out "$out/fa" $m/adiabatic.*.result
expect "fit: energy growing with T" 3 "FIT RESIDUAL BROKEN" "$senrec" fit --max-residual 0.30 --out "$out/fc" $m/crowbar.*.result
expect "fit: result without energy" 1 "bad_result.result:6: no 'e_cycle' line" "$senrec" fit --out "$out/fb" $m/bad_result.result $m/adiabatic.0.result
[ -e "$out/fb" ] && { echo "FAIL fit: bad input left output"; fail=1; }
# cells/outside.txt: every cell folder in exactly one of the two lists, a status and a reason
o=tests/cases/outside
expect "outside: good list" 0 "" "$senrec" report-cells --build $o/build --outside $o/good.txt --cells-dir $o/cells --out "$out/og" a
grep -q '^| c | no-layout | - | - | - | - | another reason |$' "$out/og" || { echo "FAIL outside: good list not in the report"; fail=1; }
expect "outside: bad status" 1 "bad_status.txt:2: status must be laid-out or no-layout" "$senrec" report-cells --build $o/build --outside $o/bad_status.txt --cells-dir $o/cells --out "$out/ob" a
expect "outside: unlisted folder" 1 "missing.txt: cell folder 'c' is in neither the library list nor this file" "$senrec" report-cells --build $o/build --outside $o/missing.txt --cells-dir $o/cells --out "$out/om" a
expect "outside: in both lists" 1 "both.txt:1: 'a' is in the library list too" "$senrec" report-cells --build $o/build --outside $o/both.txt --cells-dir $o/cells --out "$out/o2" a
expect "outside: no reason" 1 "noreason.txt:1: no reason given for 'b'" "$senrec" report-cells --build $o/build --outside $o/noreason.txt --cells-dir $o/cells --out "$out/on" a
for x in ob om o2 on; do [ -e "$out/$x" ] && { echo "FAIL outside: bad list left $x"; fail=1; }; done
# the block's power-clock straps (tech/template.txt strap_tracks): the composed c2's Metal3 keeps
# M3.b from every strap; a template whose strap misses the power-clock bars, or that names a track
# twice, is refused with its file:line
n=$((n+1))
if python3 -c "
import json, sys
sys.path.insert(0, 'klayout')
import template
t = template.load('tech/template.txt')
ys = [t['m1_offset'] + k * t['m1_pitch'] for k in t['strap_tracks']]
lo, hi = min(ys) - t['strap_width'] / 2 - t['m3_space'], max(ys) + t['strap_width'] / 2 + t['m3_space']
m3 = [s['box'] for s in json.load(open(sys.argv[1]))['shapes'] if s['layer'] == 'Metal3']
sys.exit(0 if m3 and all(b[3] <= lo + 1e-6 or b[1] >= hi - 1e-6 for b in m3) else 1)" "$out/c2/c2.plan.json"; then
    echo "ok   compose: c2's Metal3 keeps clear of the straps"
else
    echo "FAIL compose: c2's Metal3 within the straps' keep-out (or none)"; fail=1
fi
sed 's/^strap_tracks .*/strap_tracks 1 2 3 4 5 6/' tech/template.txt > "$out/t_span.txt"
sed 's/^strap_tracks .*/strap_tracks 3 4 4 5 6 7/' tech/template.txt > "$out/t_twice.txt"
line=$(grep -n '^strap_tracks' tech/template.txt | cut -d: -f1)
expect "straps: a strap off the bars" 1 "t_span.txt:$line: strap_tracks: track 1: its Via2 does not land on the power-clock bar" env SENREC_TEMPLATE="$out/t_span.txt" "$senrec" strap-check --gds none.gds --cell none
expect "straps: a track named twice" 1 "t_twice.txt:$line: strap_tracks: '4' is not a distinct whole Metal3 track" env SENREC_TEMPLATE="$out/t_twice.txt" "$senrec" strap-check --gds none.gds --cell none
# place-route's ladder (docs/design.md): a cell that no rung routes is refused with its CDL's
# file:line, every rung tried and the nets in conflict, and nothing is written; the good input
# records the rung that routed it; the narrow channel pitch of the template is checked as a
# generator input's is (0.39 just under the rules' 0.395 refused, 0.395 accepted)
expect "ladder: nothing routes" 1 "unroutable.cdl:4: cell c could not be routed; rungs tried: plain (6 placements, 6 proved unroutable); plain-narrow (6 placements, 6 proved unroutable); plain+1 (6 placements, 6 proved unroutable); jumpers (2 placements, 2 proved unroutable); knots (20 placements, 20 proved unroutable); knots-narrow (20 placements, 20 proved unroutable); plain+2..4 (18 placements, 18 proved unroutable); knots-wider (10 placements, 10 proved unroutable); in conflict at placement 1 (10 sites): connect flag, connect flagb against the rules m1-neighbour, poly-neighbour" "$senrec" place-route --cdl $dir/unroutable.cdl --sizes $dir/unroutable.yaml --cell c --out "$out/unr"
[ -e "$out/unr" ] && { echo "FAIL ladder: the unroutable cell left output"; fail=1; }
n=$((n+1))
if grep -q '"stage": "plain", "ladder": "plain (1 placement, routed)", "channel_pitch": "grid"' "$out/good/c.plan.json" \
   && grep -qx 'stage plain' "$out/good/c.stats" && grep -qx 'ladder plain (1 placement, routed)' "$out/good/c.stats"; then
    echo "ok   ladder: the plan and the stats name the rung that routed good.cdl"
else
    echo "FAIL ladder: no rung recorded for good.cdl"; fail=1
fi
line=$(grep -n '^channel_pitch_narrow' tech/template.txt | cut -d: -f1)
sed 's/^channel_pitch_narrow .*/channel_pitch_narrow 0.39/' tech/template.txt > "$out/t_narrow.txt"
sed 's/^channel_pitch_narrow .*/channel_pitch_narrow 0.395/' tech/template.txt > "$out/t_narrow_ok.txt"
expect "ladder: narrow pitch under the rules (gate pitch/past)" 1 "t_narrow.txt:$line: channel_pitch_narrow 0.390 is outside 0.395 .. 0.420" env SENREC_TEMPLATE="$out/t_narrow.txt" "$senrec" place-route --cdl $dir/good.cdl --sizes $dir/c.yaml --cell c --out "$out/nar"
expect "ladder: narrow pitch at the rules' limit (gate pitch/inside)" 0 "rung plain" env SENREC_TEMPLATE="$out/t_narrow_ok.txt" "$senrec" place-route --cdl $dir/good.cdl --sizes $dir/c.yaml --cell c --out "$out/nar_ok"
# the recovered fraction of specification §5.5 (1 - E / drawn) beside returned / up on the ramps:
# a synthetic line whose parts are known (tests/cases/measure/recovered.spec)
expect "measure: recovered fraction and ramp return" 0 "E/cycle 4.201 fJ (drawn 7.201, recovered 41.7 %; ramps up 6.000, returned 3.000 (50.0 %), holds 1.201, lows 0.000" "$senrec" measure --spec $m/recovered.spec --wave $m/recovered.wave --out "$out/mr"
# senrec agree (two code paths within a tolerance): 1.99 % apart within 2 %, 2.01 % past it, and a
# result without the key named by file:line
g=tests/cases/targets
expect "agree: 1.99 % apart within 2 % (gate agree-cmd/inside)" 0 "agree e_cycle" "$senrec" agree --within 0.02 --keys e_cycle,e_in $g/a.result $g/b_inside.result
expect "agree: 2.01 % apart past 2 % (gate agree-cmd/past)" 3 "DISAGREE e_cycle: 1e-13 against 9.799e-14, 2.01 % apart" "$senrec" agree --within 0.02 --keys e_cycle,e_in $g/a.result $g/b_past.result
expect "agree: a key missing" 1 "b_nokey.result:1: no 'e_cycle' line" "$senrec" agree --within 0.02 --keys e_cycle $g/a.result $g/b_nokey.result
# its rows (--rows: "KEY NAME V.."), floors (--floor, KEY:FLOOR) and their bad inputs
printf 'data 0>1 1e-14 2e-15 3\n' > "$out/rows_a.result"; printf 'data 0>1 1e-14 2e-15\n' > "$out/rows_b.result"
printf 'data 0>1 1e-14 2e-15 3\ndata 0>1 1e-14 2e-15 3\n' > "$out/rows_twice.result"
expect "agree: rows of different lengths" 1 "rows_b.result:1: row 'data 0>1' has 2 values" "$senrec" agree --within 0.01 --rows data "$out/rows_a.result" "$out/rows_b.result"
expect "agree: a row given twice" 1 "rows_twice.result:2: row 'data 0>1' given twice" "$senrec" agree --within 0.01 --rows data "$out/rows_a.result" "$out/rows_twice.result"
expect "agree: equal rows" 0 "agree data 0>1 [3]: 3 against 3" "$senrec" agree --within 0.01 --rows data "$out/rows_a.result" "$out/rows_a.result"
expect "agree: a negative floor" 1 "--floor must not be negative" "$senrec" agree --within 0.01 --floor -1 --keys e_cycle $g/a.result $g/a.result
expect "agree: a key's floor not a number" 1 "agree --keys e_cycle:x: the floor: 'x' is not a number" "$senrec" agree --within 0.01 --keys e_cycle:x $g/a.result $g/a.result
# senrec targets (the specification's targets against the unmet list): synthetic runs of design d
# with each kind of target at its limit (met) and just past it (unmet), one at a time
runs() {  # DIR FUNCTION E(1u)/E(10n) E(10n)/E(static) RECOVERED
    rm -rf "$1"; local s=$1/d/sim
    mkdir -p $s/magic.c.10n $s/magic.c.1u $s/static.c.10n $s/magic.c.150n
    echo "$2" > $s/magic.c.10n/function
    echo "e_cycle 1e-13" > $s/magic.c.10n/measure.result
    echo "e_cycle $3e-13" > $s/magic.c.1u/measure.result
    echo "e_cycle $(python3 -c "print(1 / $4)")e-13" > $s/static.c.10n/measure.result
    echo "recovered $5" > $s/magic.c.150n/measure.result
}
tg() {  # NAME WANT_RC PATTERN UNMET-LIST
    expect "targets: $1" "$2" "$3" "$senrec" targets --targets $g/targets.txt --runs "$out/runs" --unmet $g/$4 --out "$out/unmet.txt"
}
runs "$out/runs" PASS 1 0.999 0.95
tg "every target at its limit (gate targets/at-limit)" 0 "targets: 4, consistent with the unmet list" none.txt
grep -q . "$out/unmet.txt" && { echo "FAIL targets: unmet rows written though every target is met"; fail=1; }
runs "$out/runs" PASS 1.001 0.999 0.95
tg "E ratio just past <= 1, unlisted (gate targets/le-past)" 3 "UNMET-UNLISTED  d.e_le (d): magic.c.1u:e_cycle / magic.c.10n:e_cycle <= 1, measured 1.001" none.txt
tg "E ratio just past <= 1, listed (gate targets/listed)" 0 "unmet           d.e_le" e_le.txt
grep -q '^d.e_le (d, specification §8.2 "E(1 us) <= E(10 ns)"): measured 1.001' "$out/unmet.txt" || { echo "FAIL targets: the unmet row lacks its figure"; fail=1; }
runs "$out/runs" PASS 1 1 0.95
tg "strict < at equality (gate targets/lt-past)" 3 "UNMET-UNLISTED  d.below (d): magic.c.10n:e_cycle / static.c.10n:e_cycle < 1, measured 1" none.txt
runs "$out/runs" PASS 1 0.999 0.9499
tg "recovered just under >= 0.95 (gate targets/ge-past)" 3 "UNMET-UNLISTED  d.rec (d): magic.c.150n:recovered >= 0.95, measured 0.9499" none.txt
runs "$out/runs" FAIL 1 0.999 0.95
tg "function failed (gate targets/function-past)" 3 "UNMET-UNLISTED  d.fn (d): function magic.c.10n" none.txt
runs "$out/runs" PASS 1 0.999 0.95
tg "a listed target met, stale (gate targets/stale)" 3 "STALE           d.e_le" e_le.txt
rm -rf "$out/runs/d/sim/magic.c.150n"
tg "a run missing (gate targets/not-run)" 3 "DID-NOT-RUN     d.rec (d): magic.c.150n:recovered >= 0.95, measured no run" none.txt
expect "targets: bad operator" 1 "bad_op.txt:2: operator must be <=, <, >= or >, got '=<'" "$senrec" targets --targets $g/bad_op.txt --runs "$out/runs" --unmet $g/none.txt --out "$out/ub"
expect "targets: unknown target listed" 1 "unknown.txt:2: no target d.zz in" "$senrec" targets --targets $g/targets.txt --runs "$out/runs" --unmet $g/unknown.txt --out "$out/uu"
for x in ub uu; do [ -e "$out/$x" ] && { echo "FAIL targets: bad input left $x"; fail=1; }; done
# block bench specs (spice/block_bench.py, spice/blockspec.py): each bad one stops with its
# file:line and writes no run folder; a corner that is not in tech/corners.txt is named
b=tests/cases/block_sim
while IFS='|' read -r y want; do
    y=$(echo $y); want=$(echo "$want" | sed 's/^ *//; s/ *$//')
    [ -z "$y" ] || [ "${y:0:1}" = "#" ] && continue
    rm -rf "$out/bb"
    expect "block bench: $y" 1 "$want" python3 spice/block_bench.py $b/$y --netlist none.sp --corner typ_1p20V_25C --out "$out/bb"
    [ -e "$out/bb" ] && { echo "FAIL block bench $y: left a run folder"; fail=1; }
done < $b/expect.txt
expect "block bench: unknown corner" 1 "tech/corners.txt: no corner nokit_corner" python3 spice/block_bench.py block/sim/serial_adder.yaml --netlist none.sp --corner nokit_corner --out "$out/bb"
echo "unit: $n cases, $([ $fail = 0 ] && echo all passed || echo FAILURES)"
exit $fail
