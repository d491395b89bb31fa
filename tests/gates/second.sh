#!/usr/bin/env bash
# The figures of `senrec measure` held to answers found another way, at their limits:
#   ka-case/*  the given case c-delay-ka (a trapezoidal power-clock into 100 kohm and 10 fF, sampled
#              by ngspice; its figures from Ye & Roy §5.1): senrec measure on its wave within the
#              tolerance its README states, and the closed form of spice/ka.py reproducing its
#              figures; each figure moved just past the tolerance (up and down) must be refused and
#              just inside passed; a README, spec or wave garbled or missing must be refused
#   second/*   the second code path of every bench (ngspice's own measurements, meas.txt, combined by
#              spice/second.py; spice/run_bench.sh requires it to agree): a bench run as production
#              runs it passes; with meas.txt removed, cut short or one
#              value emptied by a stand-in for ngspice the run must break (exit 2), never skip the
#              comparison; each compared key moved just past the tolerance (up and down, one key
#              alone) must disagree and just inside agree, with the floors at their limits too
#   mutant/*   deliberate test faults (tests/cases/mutants/*.sed, each a sed edit of a copy of the
#              source of src/ its first line names, built here): every one must be caught by the
#              checks CI runs, the given case (as above), the gate groups order and senrec
#              (tests/gates/order.sh, senrec.sh) or the bench's second code path (run_bench.sh
#              exit 2); the copy built without an edit must pass them all
# The tolerances are read where production reads them (spice/second_check.sh's senrec agree line,
# spice/second.py keys); the case's from its README.
# The bench is ecrl_inv after extraction (BUILD/ecrl_inv/pex/ecrl_inv.pex.sp), mos_tt, T = 10 ns: its
# figures (a balance of 6 %, delays that differ from cycle to cycle) are large enough against the floors
# that a move of 1 % shows.
# usage: tests/gates/second.sh SENREC SHARED BUILD OUTDIR      (from the project root; writes only under OUTDIR)
set -u
S=${1:?usage: tests/gates/second.sh SENREC SHARED BUILD OUTDIR}
SHARED=${2:?usage: tests/gates/second.sh SENREC SHARED BUILD OUTDIR}
B=${3:?usage: tests/gates/second.sh SENREC SHARED BUILD OUTDIR}
O=${4:?usage: tests/gates/second.sh SENREC SHARED BUILD OUTDIR}
PEX=$(cd "$B" && pwd)/ecrl_inv/pex/ecrl_inv.pex.sp
CASE=$SHARED/cases/c-delay-ka
rm -rf "$O"; mkdir -p "$O"
O=$(cd "$O" && pwd)
S=$(cd "$(dirname "$S")" && pwd)/$(basename "$S")
fail=0
# ok, bad, one and case_ (tests/gates/lib.sh): logs under $O, failures set fail
. tests/gates/lib.sh
# a result file with KEY's value moved so that it lies FRAC (relative to the larger, as senrec
# agree measures) above (up) or below (down) the value in REF: move REF OUT KEY up|down FRAC
move() {
    python3 - "$@" <<'EOF'
import sys
ref, out, key, side, frac = sys.argv[1], sys.argv[2], sys.argv[3], sys.argv[4], float(sys.argv[5])
lines = open(ref).read().splitlines()
done = False
for i, l in enumerate(lines):
    t = l.split()
    if t and t[0] == key and not done:
        a = float(t[1])
        # up: b > a, |b - a| / |b| = frac -> b = a / (1 - frac); down: b < a, |b - a| / |a| = frac
        b = a / (1 - frac) if (side == 'up') == (a > 0) else a * (1 - frac)
        lines[i] = '%s %.12g' % (key, b)
        done = True
if not done:
    sys.exit('move: no %s in %s' % (key, ref))
open(out, 'w').write('\n'.join(lines) + '\n')
EOF
}

# ---- the given case ----
KEYS_CASE=e_cycle,e_in,recovered,q_pc,delay_mean
c=$O/case; mkdir -p "$c"
if python3 spice/ka.py case "$CASE" --out "$c" > "$c/ka.log" 2>&1 && W=$(cat "$c/within") \
   && "$S" measure --spec "$CASE/spec.txt" --wave "$CASE/wave.txt" --out "$c/case.result" > "$c/measure.log" 2>&1; then
    case_ ka-case/figures 0 "senrec measure on the case's wave against its README's figures, within its $W" \
        "agree delay_mean" '!DISAGREE' -- "$S" agree --within "$W" --keys $KEYS_CASE "$c/expected.result" "$c/case.result"
    case_ ka-case/closed-form 0 "spice/ka.py's closed form for the case's R, C and timing against its README's figures" \
        "agree delay_mean" '!DISAGREE' -- "$S" agree --within "$W" --keys $KEYS_CASE "$c/expected.result" "$c/closed.result"
    past=$(python3 -c "print(1.02 * $W)") inside=$(python3 -c "print(0.98 * $W)")
    for k in ${KEYS_CASE//,/ }; do
        for side in up down; do
            move "$c/case.result" "$c/past.$k.$side" "$k" $side "$past"
            move "$c/case.result" "$c/inside.$k.$side" "$k" $side "$inside"
            case_ "ka-case/past-$k-$side" 3 "$k moved $side by 1.02 x the case's tolerance" "DISAGREE $k:" \
                -- "$S" agree --within "$W" --keys $KEYS_CASE "$c/past.$k.$side" "$c/case.result"
            case_ "ka-case/inside-$k-$side" 0 "$k moved $side by 0.98 x the case's tolerance" "agree $k:" '!DISAGREE' \
                -- "$S" agree --within "$W" --keys $KEYS_CASE "$c/inside.$k.$side" "$c/case.result"
        done
    done
else
    bad ka-case/figures "the case could not be read or measured: $(one "$(cat "$c/ka.log" "$c/measure.log" 2>/dev/null)")"
    W=0.005
fi
# garbled or missing: each must be refused (file:line where there is a line)
g=$O/garbled; mkdir -p "$g"
cp -r "$CASE" "$g/no-delay"; chmod -R u+w "$g/no-delay"; sed -i '/^- delay/d' "$g/no-delay/README.md"
case_ ka-case/no-figure 2 "the README without its delay" "does not give delay_mean" -- python3 spice/ka.py case "$g/no-delay" --out "$g/o1"
cp -r "$CASE" "$g/twice"; chmod -R u+w "$g/twice"; grep '^- delay' "$CASE/README.md" >> "$g/twice/README.md"
case_ ka-case/figure-twice 2 "the README giving its delay twice" "delay_mean given twice" -- python3 spice/ka.py case "$g/twice" --out "$g/o2"
cp -r "$CASE" "$g/no-tol"; chmod -R u+w "$g/no-tol"; sed -i 's/^Tolerance for/Said of/' "$g/no-tol/README.md"
case_ ka-case/no-tolerance 2 "the README without its tolerance" "does not give within" -- python3 spice/ka.py case "$g/no-tol" --out "$g/o3"
cp -r "$CASE" "$g/no-spec"; chmod -R u+w "$g/no-spec"; rm "$g/no-spec/spec.txt"
case_ ka-case/no-spec 1 "the case without its spec" "spec.txt: cannot read" -- python3 spice/ka.py case "$g/no-spec" --out "$g/o4"
n=$(wc -l < "$CASE/wave.txt")
head -n $((n * 6 / 10)) "$CASE/wave.txt" > "$g/short.wave"
case_ ka-case/short-wave 1 "the wave cut at 60 % of its lines" "beyond the simulated time" '!E/cycle' \
    -- "$S" measure --spec "$CASE/spec.txt" --wave "$g/short.wave" --out "$g/short.result"
sed '500s/^ *[^ ]*/ 1.0x0e-08/' "$CASE/wave.txt" > "$g/garbled.wave"
case_ ka-case/garbled-wave 1 "a time on line 500 of the wave garbled" "garbled.wave:500" '!E/cycle' \
    -- "$S" measure --spec "$CASE/spec.txt" --wave "$g/garbled.wave" --out "$g/garbled.result"

# ---- the second code path of the benches ----
# the tolerance and floor of production's comparison, and its keys
line=$(grep -o 'agree --within [^ ]* --floor [^ ]*' spice/second_check.sh)
AW=$(awk '{print $3}' <<< "$line") AF=$(awk '{print $5}' <<< "$line")
KEYS=$(python3 spice/second.py keys)
b=$O/bench
SENREC=$S sh spice/run_bench.sh spice/benches/ecrl_inv.yaml mos_tt none "$b" "$PEX" > "$b.log" 2>&1; rc=$?
if [ $rc = 0 ] && ! grep -q DISAGREE "$b/agree.log" && [ "$(grep -c '^agree ' "$b/agree.log")" -ge 12 ]; then
    ok second/inside "ecrl_inv's extracted bench as production runs it: exit 0, $(grep -c '^agree ' "$b/agree.log") comparisons agree within $AW (floor $AF)"
else
    bad second/inside "ecrl_inv's extracted bench: exit $rc: $(one "$(tail -3 "$b.log")")"
fi
# a stand-in for ngspice that runs it and then damages meas.txt (a test fault in this folder only)
shim() {  # NAME SCRIPT: $O/shim/NAME/ngspice
    mkdir -p "$O/shim/$1"
    printf '#!/bin/sh\n# a deliberate test fault: ngspice, then meas.txt %s\n%s "$@"; rc=$?\n%s\nexit $rc\n' \
        "$1" "$(command -v ngspice)" "$2" > "$O/shim/$1/ngspice"
    chmod +x "$O/shim/$1/ngspice"
}
shim removed 'rm -f meas.txt'
shim cut 'head -n 40 meas.txt > m.tmp && mv m.tmp meas.txt'
shim emptied "sed -i '0,/^q /s/^\\(q [^ ]* [^ ]* [^ ]*\\) .*/\\1/' meas.txt"
runs() {  # NAME: run_bench.sh with the stand-in
    PATH=$O/shim/$1:$PATH SENREC=$S sh spice/run_bench.sh spice/benches/ecrl_inv.yaml mos_tt none "$O/b_$1" "$PEX"
}
case_ second/no-meas 2 "meas.txt removed after ngspice" "no ngspice measurements (meas.txt)" -- runs removed
case_ second/cut-meas 2 "meas.txt cut after 40 lines" "second code path could not read" "no end line" -- runs cut
case_ second/empty-value 2 "one charge's value emptied in meas.txt" "second code path could not read" "has 3 fields, expected 4" -- runs emptied
case_ second/no-raw 2 "second.py on a file that is not there" "cannot read" -- python3 spice/second.py figures "$O/none.txt" --out "$O/none.result"
# each key alone just past and just inside the tolerance, both sides (against senrec measure's value)
if [ -s "$b/second.result" ] && [ -s "$b/measure.result" ]; then
    agree_() { "$S" agree --within "$AW" --floor "$AF" --keys "$KEYS" --rows data "$b/measure.result" "$1"; }
    for kf in ${KEYS//,/ }; do
        k=${kf%%:*}
        for side in up down; do
            move "$b/measure.result" "$O/past.$k.$side" "$k" $side "$(python3 -c "print(1.02 * $AW)")"
            move "$b/measure.result" "$O/inside.$k.$side" "$k" $side "$(python3 -c "print(0.98 * $AW)")"
            # the other keys as the second path gave them
            python3 - "$b/second.result" "$O/past.$k.$side" "$O/inside.$k.$side" "$k" <<'EOF'
import sys
sec, past, inside, key = sys.argv[1:]
base = [l for l in open(sec).read().splitlines() if l.split()[0] != key]
for p in (past, inside):
    mine = [l for l in open(p).read().splitlines() if l.split()[0] == key]
    open(p, 'w').write('\n'.join(base + mine) + '\n')
EOF
            case_ "second/past-$k-$side" 3 "$k alone moved $side by 1.02 x $AW" "DISAGREE $k:" -- agree_ "$O/past.$k.$side"
            case_ "second/inside-$k-$side" 0 "$k alone moved $side by 0.98 x $AW" "agree $k:" '!DISAGREE' -- agree_ "$O/inside.$k.$side"
        done
    done
    # a row of the charge by input combination: one value just past, one row missing, one added
    python3 - "$b/second.result" "$O" "$AW" <<'EOF'
import sys
sec, out, w = sys.argv[1], sys.argv[2], float(sys.argv[3])
lines = open(sec).read().splitlines()
rows = [i for i, l in enumerate(lines) if l.startswith('data ')]
i = rows[0]
t = lines[i].split()
for name, f in (('past', 1.02), ('inside', 0.98)):
    l2 = list(lines)
    l2[i] = ' '.join(t[:2] + ['%.12g' % (float(t[2]) / (1 - f * w))] + t[3:])
    open('%s/row.%s' % (out, name), 'w').write('\n'.join(l2) + '\n')
open('%s/row.missing' % out, 'w').write('\n'.join(l for j, l in enumerate(lines) if j != i) + '\n')
open('%s/row.added' % out, 'w').write('\n'.join(lines + ['data 9>9 1e-14 1e-15 1']) + '\n')
EOF
    case_ second/past-row 3 "the first class's charge moved up by 1.02 x $AW" "DISAGREE data" "[1]" -- agree_ "$O/row.past"
    case_ second/inside-row 0 "the first class's charge moved up by 0.98 x $AW" "agree data" '!DISAGREE' -- agree_ "$O/row.inside"
    case_ second/row-missing 3 "a class missing in the second path" "not in $O/row.missing" -- agree_ "$O/row.missing"
    case_ second/row-added 3 "a class only the second path has" "DISAGREE data 9>9" -- agree_ "$O/row.added"
    # the floors: two nil values 0.9 and 1.1 x the floor apart (the relative difference 100 %)
    printf 'e_hold 0\nbalance 0\n' > "$O/nil.a"
    for f in 0.9 1.1; do
        printf 'e_hold %s\nbalance %s\n' "$(python3 -c "print($f * $AF)")" "$(python3 -c "print($f * ${KEYS##*balance:})")" > "$O/nil.$f"
    done
    case_ second/floor-inside 0 "e_hold and balance nil, 0.9 x their floors apart" "within the floor" '!DISAGREE' -- \
        "$S" agree --within "$AW" --floor "$AF" --keys "e_hold,balance:${KEYS##*balance:}" "$O/nil.a" "$O/nil.0.9"
    case_ second/floor-past 3 "e_hold and balance nil, 1.1 x their floors apart" "DISAGREE e_hold" "DISAGREE balance" -- \
        "$S" agree --within "$AW" --floor "$AF" --keys "e_hold,balance:${KEYS##*balance:}" "$O/nil.a" "$O/nil.1.1"
else
    bad second/past-e_cycle-up "no results of the bench run to move"
fi

# ---- deliberate test faults in a copy of senrec ----
m=$O/mutant
mkdir -p "$m/tree"
cp -r src CMakeLists.txt "$m/tree/"
jobs=$(env -u OMP_NUM_THREADS nproc)
if cmake -S "$m/tree" -B "$m/build" -DCMAKE_PREFIX_PATH=/opt/or-tools -DCMAKE_BUILD_TYPE=Release > "$m/cmake.log" 2>&1 \
   && cmake --build "$m/build" -j"$jobs" >> "$m/cmake.log" 2>&1; then
    # NAME [all]: runs the copy through the checks CI runs that could catch a fault in these sources,
    # the cheapest first: the given case c-delay-ka, the gate groups order and senrec (synthetic
    # inputs of known answer, in both orders), ecrl_inv's bench and its second code path; prints
    # what caught it, stopping at the first unless "all" (the copy without an edit must pass each)
    caught() {
        local name=$1 all=${2:-} why=""
        "$m/build/senrec" measure --spec "$CASE/spec.txt" --wave "$CASE/wave.txt" --out "$m/$name.case.result" > "$m/$name.case.log" 2>&1 \
            && "$m/build/senrec" agree --within "$W" --keys $KEYS_CASE "$c/expected.result" "$m/$name.case.result" >> "$m/$name.case.log" 2>&1 \
            || why="the case c-delay-ka ($(grep -m1 DISAGREE "$m/$name.case.log" | cut -d: -f1))"
        [ -n "$why" ] && [ -z "$all" ] && { echo "$why"; return; }
        local g
        for g in order senrec; do
            if [ $g = order ]; then bash tests/gates/order.sh "$m/build/senrec" "$SHARED" "$m/$name.order" > "$m/$name.order.log" 2>&1
            else bash tests/gates/senrec.sh "$m/build/senrec" "$m/$name.senrec" > "$m/$name.senrec.log" 2>&1; fi
            if [ $? != 0 ] || grep -q '^FAIL' "$m/$name.$g.log"; then
                why="${why:+$why; }the gate group $g ($(grep '^FAIL' "$m/$name.$g.log" | sed 's/^FAIL gate \([^:]*\):.*/\1/' | head -3 | tr '\n' ',' | sed 's/,$//'))"
                [ -z "$all" ] && { echo "$why"; return; }
            fi
        done
        SENREC=$m/build/senrec sh spice/run_bench.sh spice/benches/ecrl_inv.yaml mos_tt none "$m/$name.bench" "$PEX" > "$m/$name.bench.log" 2>&1
        local rc=$?
        if [ $rc = 2 ] && grep -q 'disagree' "$m/$name.bench.log"; then
            why="${why:+$why; }ecrl_inv's bench, second code path ($(grep DISAGREE "$m/$name.bench.log" | cut -d: -f1 | tr '\n' ',' | sed 's/,$//'))"
        elif [ $rc != 0 ]; then
            why="${why:+$why; }ecrl_inv's bench broke otherwise (exit $rc)"
        fi
        echo "$why"
    }
    w=$(caught none all)
    if [ -z "$w" ]; then ok mutant/none "the copy built without an edit passes the case, the gate groups order and senrec, and the bench"
    else bad mutant/none "the copy built without an edit fails: $w"; fi
    last=""   # the source the previous edit was made in, restored before the next
    for f in tests/cases/mutants/*.sed; do
        name=$(basename "$f" .sed)
        [ -n "$last" ] && cp "$last" "$m/tree/$last"
        last=$(sed -n '1s/.* in a copy of \(src\/[^ ]*\)$/\1/p' "$f")
        if [ -z "$last" ] || [ ! -f "$last" ]; then
            bad "mutant/$name" "its first line names no source of src/ to edit ('$(sed -n 1p "$f")')"; last=""; continue
        fi
        sed -i -f "$f" "$m/tree/$last"
        if cmp -s "$last" "$m/tree/$last"; then
            bad "mutant/$name" "the edit changed nothing (the source moved on): $(grep -v '^#' "$f")"; continue
        fi
        if ! cmake --build "$m/build" -j"$jobs" > "$m/$name.build.log" 2>&1; then
            bad "mutant/$name" "the copy with the edit does not build: $(tail -2 "$m/$name.build.log" | tr '\n' ' ')"; continue
        fi
        w=$(caught "$name")
        if [ -n "$w" ]; then ok "mutant/$name" "$(sed -n 2p "$f" | sed 's/^# (sed -f), never in the product: //'): caught by $w"
        else bad "mutant/$name" "not caught by the case, the gate groups order and senrec or the bench's second code path: $(grep -v '^#' "$f")"; fi
    done
    [ -n "$last" ] && cp "$last" "$m/tree/$last"
else
    bad mutant/none "the copy of senrec does not build: $(tail -3 "$m/cmake.log" | tr '\n' ' ')"
fi
exit $fail
