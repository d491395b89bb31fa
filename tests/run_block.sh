#!/usr/bin/env bash
# Block sign-off, after `make block-<design>` for every design:
#  1. each design: legal placement (step 2 ran check_placement), the instances flipped about the y
#     axis in its DEF as many as step 2 counted and none whose LEF forbids it, zero detailed-routing violations
#     (step 4), supply pins (VDD and VSS pins in the DEF, ports of the block's CDL), the kit's DRC of
#     the merged GDS clean, the kit's deep LVS matched;
#  2. five damaged copies of each merged GDS (klayout/block_damage.py), each of which the block's
#     LVS must report as a mismatch: a power-clock strap's Via2 removed, two phases' straps
#     exchanged on one row, a Metal3 shape over two strap tracks inside a cell (a short between
#     phases that the router and the DRC do not see: shared/KIT-NOTES.md), a signal wire cut, the
#     block's VDD pin removed (the CDL has VDD/VSS as ports, so the deep LVS compares them);
#  3. the gates' own cases (docs/gates.md; each line tagged "gate <id>"): the serial adder's DEF
#     without its VSS pin, and its CDL without its VSS port, must fail the supply-pin check; the
#     serial adder's DEF with u_x flipped about the y axis (FN) must be named as a flip its LEF
#     forbids; the placed serial adder with a cell of each row kind flipped and a fill flipped must
#     come out of block/flow/unflip.tcl with the two cells put back and the fill left
#     (tests/cases/block/unflip.tcl), and with only the fill flipped nothing put back; the placed
#     serial adder with one cell moved one site onto its neighbour must fail check_placement (tests/cases/block/overlap.tcl); the route step with the detailed router stopped after its first
#     iteration (one violation left on rev_chain6) must fail and write no DEF; the kit's DRC of a
#     merged GDS with two lone Metal2 bars 0.205 apart (M2.b 0.21) must report one error, and
#     0.21 apart none; the library LEF with a Metal3 obstruction in ecrl_inv 0.205 from the strap
#     of track 3 must stop the power step, and 0.21 from it (M3.b) must not (the clean blocks are
#     the just-inside case of every other gate); ecrl_inv's power-clock bar cut to end 0.005
#     short of the Via2 landings of tracks 5 and 6 must stop it, and ending at them must not;
#  4. bad input (tests/cases/block, expect.txt): the floorplan step stops with the file:line
#     message and writes no database;
#  5. reports/block.md (block/report.py).
# usage: tests/run_block.sh BUILD DESIGN...
set -u
B=$1; shift
designs=("$@")
K=scripts/klayout.sh
fail=0 n=0 pass=0
ok()  { echo "ok   $*"; n=$((n+1)); pass=$((pass+1)); }
bad() { echo "FAIL $*"; n=$((n+1)); fail=1; }
KINDS="via2_removed straps_swapped m3_in_cell wire_cut vdd_pin_removed"
# a strap gate's case: steps 1-3 of the serial adder on an altered library LEF (DIR/senrec.lef),
# which must stop the power step with GREP's message (PAST = 1) or pass (PAST = 0)
lef_gate() {  # DIR PAST GREP LABEL
    local r=$1 past=$2 want=$3 label=$4 rc
    ( for st in 1_floorplan 2_place 3_power; do
          SENREC_LIB_LEF=$r/senrec.lef block/run.sh "$r" $st openroad -exit -no_init block/flow/$st.tcl || exit 1
      done ) > "$r/err" 2>&1; rc=$?
    if [ "$past" = 1 ]; then
        if [ $rc != 0 ] && grep -q "$want" "$r/err" && [ ! -e "$r/3_power.odb" ]; then ok "$label stops the power step"
        else bad "$label: rc $rc, $(tail -1 "$r/err")"; fi
    elif [ $rc = 0 ]; then ok "$label: power step passes"
    else bad "$label failed: $(tail -1 "$r/err")"; fi
}

# the supply pins of a design: VDD and VSS pins in its DEF, and ports of its CDL (sets sp, ports)
supply() {  # DEF CDL DESIGN
    sp=$(grep -cE '^ +- (VDD|VSS) \+ NET (VDD|VSS) \+ SPECIAL \+ DIRECTION INOUT' "$1" 2>/dev/null)
    ports=$(awk -v c="$3" 'toupper($1)==".SUBCKT" {on = ($2==c); if (on) for(i=3;i<=NF;i++) print $i; next} $1=="+" && on {for(i=2;i<=NF;i++) print $i; next} {on=0}' "$2" 2>/dev/null | grep -cxE 'VDD|VSS')
    [ "$sp" = 2 ] && [ "$ports" = 2 ]
}
# the instances of a DEF flipped about the y axis (FN, S): sets nf (their count) and badf (those whose
# LEF macro lacks SYMMETRY Y, which no placer may flip so)
flipped() {  # DEF LEF
    read -r nf badf <<< "$(awk 'NR == FNR { if ($1 == "MACRO") m = $2
                                           if ($1 == "SYMMETRY" && m != "") { y[m] = 0; for (i = 2; i <= NF; i++) if ($i == "Y") y[m] = 1 }
                                           next }
        /^COMPONENTS/ {on = 1; next} /^END COMPONENTS/ {on = 0}
        on { line = line " " $0
             if ($0 ~ /;[ \t]*$/) { n = split(line, t, " "); o = ""
                 for (i = 1; i <= n; i++) if (t[i] == ")") { o = t[i + 1]; break }
                 if (o == "FN" || o == "S") { c++; if (!y[t[3]]) bad = bad " " t[2] "(" t[3] "," o ")" }
                 line = "" } }
        END { print c + 0, bad }' "$2" "$1" 2>/dev/null)"
}
# a design's flips: OpenROAD's own count of the cells optimize_mirroring flipped (DPL-0020 in the
# place log; no such line when none, so the log must hold the un-flip step's line) equal to those
# the un-flip step left flipped and put back (metrics/place.txt, reports/block.md), the DEF's
# flipped instances as many as it left, and none the LEF forbids; sets why
flipcheck() {  # RUN DESIGN
    local m u om=
    m=$(sed -n 's/^mirrored //p' "$1/metrics/place.txt" 2>/dev/null)
    u=$(sed -n 's/^unflipped //p' "$1/metrics/place.txt" 2>/dev/null)
    if grep -q "^senrec unflip:" "$1/2_place.log" 2>/dev/null; then
        om=$(sed -n 's/.*DPL-0020\] Mirrored \([0-9]*\) instances.*/\1/p' "$1/2_place.log"); om=${om:-0}; fi
    flipped "$1/$2.def" lib/senrec.lef
    why="optimize_mirroring flipped ${om:-?} instance(s) about the y axis (its log), the place step left ${m:-?} and put back ${u:-?}; ${nf:-?} flipped in the DEF; forbidden by the LEF:${badf:- none}"
    [ -n "$m" ] && [ -n "$u" ] && [ -n "$om" ] && [ "$nf" = "$m" ] && [ "$om" = $((m + u)) ] && [ -z "$badf" ]
}
for d in "${designs[@]}"; do
    r=$B/block/$d
    flipcheck "$r" $d && ok "$d: $why (gate flipped/inside-$d)" || bad "$d: $why"
    drt=$(sed -n 's/^drt_violations //p' "$r/metrics/route.txt" 2>/dev/null)
    [ "$drt" = 0 ] && ok "$d: detailed routing, 0 violations (gate drt/inside-$d)" || bad "$d: detailed routing violations: ${drt:-none recorded}"
    supply "$r/$d.def" "$r/$d.cdl" $d && ok "$d: supply pins VDD and VSS in the DEF and ports of the block CDL (gate supply/inside-$d)" \
        || bad "$d: supply pins: $sp of VDD/VSS in the DEF's PINS, $ports of them ports of $r/$d.cdl"
    drc=$(cat "$r/drc.result" 2>/dev/null)
    [ "${drc%% *}" = 0 ] && ok "$d: kit DRC (--no_density) 0 errors (gate block-drc/design-$d)" || bad "$d: kit DRC: ${drc:-no result}"
    lvs=$(cat "$r/lvs.result" 2>/dev/null)
    [ "$lvs" = match ] && ok "$d: kit LVS (deep) matches the CDL from the Verilog (gate block-lvs/inside-$d)" || bad "$d: kit LVS: ${lvs:-no result}"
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
        [ "$v" = mismatch ] && ok "$d: damaged ($k) caught by LVS: $what (gate block-lvs/past-$d-$k)" || bad "$d: damaged ($k) NOT caught: LVS $v ($what)"
    done
    mv "$r/damage.txt.tmp" "$r/damage.txt"
done
# the gates' just-past cases (and the DRC's at-limit case)
# the supply pins: the serial adder's DEF without its VSS pin, and its CDL without the VSS port
r=$B/block/cases/supply; rm -rf "$r"; mkdir -p "$r"; a=$B/block/serial_adder
grep -vE '^ +- VSS \+ NET VSS \+ SPECIAL' "$a/serial_adder.def" > "$r/no_vss.def" 2>/dev/null
awk 'toupper($1)==".SUBCKT" && $2=="serial_adder" {on = 1} on && ($1=="+" || toupper($1)==".SUBCKT") {gsub(/ VSS( |$)/, " ")} toupper($1)!=".SUBCKT" && $1!="+" {on = 0} {print}' \
    "$a/serial_adder.cdl" > "$r/no_vss.cdl" 2>/dev/null
if supply "$r/no_vss.def" "$a/serial_adder.cdl" serial_adder; then bad "gate supply/past-def: a DEF without its VSS pin passed"
elif [ "$sp" = 1 ] && [ "$ports" = 2 ]; then ok "gate supply/past-def: the DEF without its VSS pin: $sp supply pin in the DEF, fails"
else bad "gate supply/past-def: $sp supply pins in the DEF, $ports ports (want 1, 2)"; fi
if supply "$a/serial_adder.def" "$r/no_vss.cdl" serial_adder; then bad "gate supply/past-cdl: a CDL without its VSS port passed"
elif [ "$sp" = 2 ] && [ "$ports" = 1 ]; then ok "gate supply/past-cdl: the CDL without its VSS port: $ports supply port, fails"
else bad "gate supply/past-cdl: $sp supply pins in the DEF, $ports ports (want 2, 1)"; fi
# a cell flipped about the y axis that its LEF forbids: the serial adder's DEF with u_x (ecrl_and2) FN
r=$B/block/cases/flipped; rm -rf "$r"; mkdir -p "$r"
awk '$1 == "-" && $2 == "u_x" {hit = 1} hit && /\)/ {sub(/\) +(N|FS|FN|S) /, ") FN "); hit = 0} {print}' "$a/serial_adder.def" > "$r/u_x_fn.def" 2>/dev/null
flipped "$r/u_x_fn.def" lib/senrec.lef
[[ "$badf" == *"u_x(ecrl_and2,FN)"* ]] && ok "gate flipped/past: the serial adder's DEF with u_x FN: forbidden by the LEF:$badf" \
    || bad "gate flipped/past: the DEF with u_x FN: nf ${nf:-?}, forbidden '${badf}' (want u_x)"
# each other term of the flip check alone, on a copy of the serial adder's run folder: the place
# step's count of cells left flipped one more than the DEF holds (and than OpenROAD flipped); its
# count put back one more than OpenROAD flipped; OpenROAD's count one more; the un-flip step's line
# missing from the place log
fc=$B/block/cases/flipcheck
for k in left put-back openroad no-unflip; do
    c=$fc/$k; rm -rf "$c"; mkdir -p "$c/metrics"
    cp "$a/serial_adder.def" "$a/2_place.log" "$c/" 2>/dev/null; cp "$a/metrics/place.txt" "$c/metrics/" 2>/dev/null
    case $k in
        left)      awk '$1 == "mirrored" {$2++} {print}' "$a/metrics/place.txt" > "$c/metrics/place.txt" ;;
        put-back)  awk '$1 == "unflipped" {$2++} {print}' "$a/metrics/place.txt" > "$c/metrics/place.txt" ;;
        openroad)  awk 'match($0, /DPL-0020\] Mirrored [0-9]+ /) { n = substr($0, RSTART + 19, RLENGTH - 20) + 1
                                                                   sub(/DPL-0020\] Mirrored [0-9]+ /, "DPL-0020] Mirrored " n " ") } {print}' "$a/2_place.log" > "$c/2_place.log" ;;
        no-unflip) grep -v "^senrec unflip:" "$a/2_place.log" > "$c/2_place.log" ;;
    esac
    if cmp -s "$a/metrics/place.txt" "$c/metrics/place.txt" && cmp -s "$a/2_place.log" "$c/2_place.log"; then
        bad "gate flipped/past-$k: the copy does not differ"
    elif flipcheck "$c" serial_adder; then bad "gate flipped/past-$k: passed: $why"
    else ok "gate flipped/past-$k: fails: $why"; fi
done
# the un-flip step (block/flow/unflip.tcl): a cell of an N row flipped to MY and one of an FS row to
# R180 are put back, a fill flipped to MY (its LEF allows it) is left; with the fill alone flipped,
# nothing is put back (tests/cases/block/unflip.tcl)
for v in "past|0|R0 MX MY |2|the two senrec cells put back (R0, MX), the fill left MY" "inside|1|MY |0|the fill left MY, nothing put back"; do
    IFS='|' read -r k only want nback what <<< "$v"
    r=$B/block/cases/unflip_$k; rm -rf "$r"; mkdir -p "$r"; cp "$B/block/serial_adder/2_place.odb" "$r/" 2>/dev/null
    if [ $only = 1 ]; then export UNFLIP_FILL_ONLY=1; else unset UNFLIP_FILL_ONLY; fi
    SENREC_ROOT=$PWD RUN=$r openroad -exit -no_init tests/cases/block/unflip.tcl > "$r/log" 2>&1; rc=$?
    cases=$(grep "^case " "$r/log" | sed 's/^case //' | tr '\n' ';')
    after=$(grep "^after " "$r/log" | awk '{print $3}' | tr '\n' ' ')
    if [ $rc = 0 ] && [ "$after" = "$want" ] && grep -q "^senrec unflip: $nback instance(s) .* put back, 1 left flipped" "$r/log" \
       && grep -q "^check_placement passed" "$r/log"; then
        ok "gate unflip/$k: $cases $what; check_placement passes"
    else bad "gate unflip/$k: exit $rc, cases: $cases after: $after; $(grep -m1 '^senrec unflip\|rror' "$r/log")"; fi
done
unset UNFLIP_FILL_ONLY
r=$B/block/cases/overlap; rm -rf "$r"; mkdir -p "$r"; cp "$B/block/serial_adder/2_place.odb" "$r/" 2>/dev/null
if SENREC_ROOT=$PWD RUN=$r openroad -exit -no_init tests/cases/block/overlap.tcl > "$r/log" 2>&1; then
    bad "gate placement/past: a cell moved onto its neighbour passed check_placement"
elif grep -q "DPL-0033" "$r/log"; then ok "gate placement/past: $(grep -o 'moved .*' "$r/log"): check_placement fails ($(grep -m1 overlaps "$r/log" | sed 's/^ *//'))"
else bad "gate placement/past: $(tail -2 "$r/log")"; fi
if [ -f "$B/block/rev_chain6/3_power.odb" ]; then
    r=$B/block/cases/drt_past/rev_chain6; rm -rf "$r"; mkdir -p "$r"; cp "$B/block/rev_chain6/3_power.odb" "$r/"
    if SENREC_DRT_END_ITER=1 block/run.sh "$r" 4_route openroad -exit -no_init block/flow/4_route.tcl > "$r/err" 2>&1; then
        bad "gate drt/past: the route with the router stopped early passed"
    elif v=$(grep -o "[0-9]* detailed-routing violation(s) left" "$r/err") && [ ! -e "$r/rev_chain6.def" ] && [ ! -e "$r/4_route.odb" ]; then
        ok "gate drt/past: router stopped after one iteration: $v, no DEF written"
    else bad "gate drt/past: $(tail -2 "$r/err")"; fi
else bad "gate drt/past: no rev_chain6 run"; fi
g=$B/block/cases/drc_gate; rm -rf "$g"; mkdir -p "$g"
for gap in 0.205 0.21; do
    ( $K -r klayout/block_damage.py -rd gds="$B/block/serial_adder/serial_adder.gds" -rd kind=m2_pair -rd gap=$gap \
          -rd out="$g/m2_$gap.gds" > "$g/m2_$gap.what" 2>&1 &&
      scripts/drc.sh "$g/m2_$gap.gds" serial_adder "$g/drc_$gap" "$g/drc_$gap.result" > /dev/null 2>&1 ) &
done
wait
r1=$(cat "$g/drc_0.205.result" 2>/dev/null); r0=$(cat "$g/drc_0.21.result" 2>/dev/null)
[ "$r1" = "1 M2.b:1" ] && ok "gate block-drc/past: Metal2 0.205 apart: one error ($r1)" || bad "gate block-drc/past: Metal2 0.205 apart: '$r1' (want 1 M2.b:1)"
[ "${r0%% *}" = 0 ] && ok "gate block-drc/inside: Metal2 0.21 apart (the rule): clean" || bad "gate block-drc/inside: Metal2 0.21 apart: '$r0' (want 0)"

for sp in 0.205 0.21; do
    r=$B/block/cases/lef_m3_$sp/serial_adder; rm -rf "$r"; mkdir -p "$r"
    python3 - "$sp" "$r/senrec.lef" <<'PY'
import sys
sys.path.insert(0, 'klayout')
import template
T = template.load()
sp, out = float(sys.argv[1]), sys.argv[2]
k = int(T['strap_tracks'][0])
top = T['m1_offset'] + k * T['m1_pitch'] - T['strap_width'] / 2 - sp  # the obstruction's top edge
lef = open('lib/senrec.lef').read()
i = lef.index('MACRO ecrl_inv')
j = lef.index('  OBS\n', i) + len('  OBS\n')
lef = lef[:j] + f'    LAYER Metal3 ;\n      RECT 1.000 {top - 0.2:.3f} 2.000 {top:.3f} ;\n' + lef[j:]
open(out, 'w').write(lef)
PY
    lef_gate "$r" $([ $sp = 0.205 ] && echo 1 || echo 0) "macro ecrl_inv has Metal3" "gate block-strap-m3/$([ $sp = 0.205 ] && echo past || echo inside): ecrl_inv Metal3 $sp from a strap"
done

for short in 0.005 0; do
    r=$B/block/cases/lef_bar_$short/serial_adder; rm -rf "$r"; mkdir -p "$r"
    python3 - "$short" "$r/senrec.lef" <<'PY'
import re
import sys
sys.path.insert(0, 'klayout')
import template
T = template.load()
short, out = float(sys.argv[1]), sys.argv[2]
y = lambda k: T['m1_offset'] + k * T['m1_pitch']  # noqa: E731
land = T['via2_size'] / 2 + T['via2_endcap']
lo, hi = y(5) - land + short, y(6) + land - short  # the bar of ecrl_inv's PC, 0.005 short of both
lef = open('lib/senrec.lef').read()
i = lef.index('MACRO ecrl_inv')
j = lef.index('  PIN PC\n', i)
k = lef.index('  END PC\n', j)
pin = re.sub(r'RECT (\S+) \S+ (\S+) \S+ ;', lambda m: f'RECT {m.group(1)} {lo:.3f} {m.group(2)} {hi:.3f} ;', lef[j:k])
open(out, 'w').write(lef[:j] + pin + lef[k:])
PY
    lef_gate "$r" $([ $short != 0 ] && echo 1 || echo 0) "does not cover the PC. strap landing" "gate block-strap-bar/$([ $short != 0 ] && echo past || echo inside): ecrl_inv's bar $short short of the Via2 landings"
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
