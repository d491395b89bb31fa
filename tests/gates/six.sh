#!/usr/bin/env bash
# The data rule of the specification §6 runs (spice/six_data.py: every transition of each input
# equally often over the measured cycles, and the cell alone and the kit's cell given the same data)
# at its limit from both sides: each of the four transitions one more and one fewer than the others,
# one input of two breaking the rule alone (each of the two), two runs that differ in their data or
# in the cycles they measure, and garbled or missing specs, which must be refused, never passed.
# Then the path the runs take (bench.py --data and cmos_bench.py --data write the measure specs
# six_data.py reads; no simulation), the sequences of spice/Makefile KIT6, the given case's table
# (tests/six_case.py table) and the comparison of its figures at its tolerance (tests/six_case.py
# figures, on made-up runs: the real ones are compared in spice/Makefile).
# Inputs: tests/cases/gates/six/ (the measure specs of the §6 runs of ecrl_inv at T = 10 ns, as
# spice/Makefile wrote them); every change is made to a copy under OUTDIR.
# usage: tests/gates/six.sh SENREC SHARED OUTDIR      (from the project root; writes only under OUTDIR)
set -u
senrec=$1 shared=$2 out=$3
C=tests/cases/gates/six
CASE=$shared/cases/c-s6-data
rm -rf "$out"; mkdir -p "$out"
fail=0
ok()  { echo "ok   gate $1: $2"; }
bad() { echo "FAIL gate $1: $2"; fail=1; }
six() { python3 spice/six_data.py "$@" 2>&1; }

# seq ID BITS SKIP WANT_EXIT WANT_COUNTS [WANT_TEXT [NOT_TEXT]]: six_data.py --seq must exit WANT_EXIT,
# print the counts WANT_COUNTS (0>0 0>1 1>0 1>1 per input, '; ' between inputs) and, when failing,
# WANT_TEXT and not NOT_TEXT
seq_() {
    local id=$1 bits=$2 skip=$3 want=$4 counts=$5 text=${6:-} notext=${7:-} o rc
    o=$(six --seq "$bits" --skip "$skip"); rc=$?
    if [ $rc != "$want" ]; then bad "$id" "exit $rc, want $want: $o"
    elif ! grep -qF "transitions 0>0 0>1 1>0 1>1: $counts:" <<< "$o"; then bad "$id" "counts are not $counts: $o"
    elif [ -n "$text" ] && ! grep -qF -- "$text" <<< "$o"; then bad "$id" "exit $rc but not for its reason ($text): $o"
    elif [ -n "$notext" ] && grep -qF -- "$notext" <<< "$o"; then bad "$id" "exit $rc, but it names $notext too: $o"
    else ok "$id" "$bits from cycle $skip: exit $rc, $(tr '\n' ' ' <<< "$o")"; fi
}
seq_ six/inside          001100110 1 0 "2 2 2 2"
seq_ six/inside-two      001100110,011001100 1 0 "2 2 2 2; 2 2 2 2"
seq_ six/past-00-up      0001100110 1 1 "3 2 2 2" "input 1 has 0>0 3, 0>1 2, 1>0 2, 1>1 2"
seq_ six/past-00-down    01100110 1 1 "1 2 2 2"   "input 1 has 0>0 1, 0>1 2, 1>0 2, 1>1 2"
seq_ six/past-01-up      0011001101 1 1 "2 3 2 2" "input 1 has 0>0 2, 0>1 3, 1>0 2, 1>1 2"
seq_ six/past-01-down    11000110 1 1 "2 1 2 2"   "input 1 has 0>0 2, 0>1 1, 1>0 2, 1>1 2"
seq_ six/past-10-up      1001100110 1 1 "2 2 3 2" "input 1 has 0>0 2, 0>1 2, 1>0 3, 1>1 2"
seq_ six/past-10-down    00110011 1 1 "2 2 1 2"   "input 1 has 0>0 2, 0>1 2, 1>0 1, 1>1 2"
seq_ six/past-11-up      0111001100 1 1 "2 2 2 3" "input 1 has 0>0 2, 0>1 2, 1>0 2, 1>1 3"
seq_ six/past-11-down    00100110 1 1 "2 2 2 1"   "input 1 has 0>0 2, 0>1 2, 1>0 2, 1>1 1"
seq_ six/zero            000000000 1 1 "8 0 0 0"  "input 1 has 0>0 8"
seq_ six/alternate       010101010 1 1 "0 4 4 0"  "input 1 has 0>0 0, 0>1 4, 1>0 4, 1>1 0"
# one input of two alone, each of the two: the one that meets the rule must not be named
seq_ six/one-input-a     001100111,011001100 1 1 "2 2 1 3; 2 2 2 2" "(specification §6): input 1 has 0>0 2, 0>1 2, 1>0 1, 1>1 3" "input 2 has"
seq_ six/one-input-b     011001100,001100111 1 1 "2 2 2 2; 2 2 1 3" "(specification §6): input 2 has 0>0 2, 0>1 2, 1>0 1, 1>1 3" "input 1 has"
# the measured window: the same bits from cycle 2 do not qualify (the case's 18-bit sequence does)
seq_ six/past-window     001100110 2 1 "1 2 2 2"  "input 1 has 0>0 1, 0>1 2, 1>0 2, 1>1 2"

# specs: the runs' own (inside), two runs that differ (past), garbled (refused, exit 2)
spec_() {  # ID WANT_EXIT WANT_TEXT FILE...
    local id=$1 want=$2 text=$3 o rc; shift 3
    o=$(six "$@"); rc=$?
    if [ $rc != "$want" ]; then bad "$id" "exit $rc, want $want: $o"
    elif ! grep -qF -- "$text" <<< "$o"; then bad "$id" "exit $rc but not for its reason ($text): $o"
    else ok "$id" "exit $rc: $(tr '\n' ' ' <<< "$o")"; fi
}
spec_ six/same-inside 0 'meets specification §6' $C/ecrl_inv.txt $C/kit_inv.txt
# the kit's run given other data that also meets the rule: not the same data
sed '/^cycledata/d' $C/kit_inv.txt > "$out/other.txt"
i=0; for b in 0 1 1 0 0 1 1 0 0; do echo "cycledata $i $b" >> "$out/other.txt"; i=$((i+1)); done
spec_ six/same-past-data 1 "$out/other.txt:$(grep -n '^cycledata 1 ' "$out/other.txt" | cut -d: -f1): cycle 1 carries 1, but $C/ecrl_inv.txt carries 0: not the same data" \
    $C/ecrl_inv.txt "$out/other.txt"
sed 's/^skip 1$/skip 2/' $C/kit_inv.txt > "$out/skip2.txt"
spec_ six/same-past-skip 1 "$out/skip2.txt:$(grep -n '^skip' "$out/skip2.txt" | cut -d: -f1): measured cycles 2..8, but $C/ecrl_inv.txt measures 1..8: not the same data" \
    $C/ecrl_inv.txt "$out/skip2.txt"
# one bit of the cell's run changed (its data no longer meets the rule, and differs from the kit's)
sed 's/^cycledata 8 0$/cycledata 8 1/' $C/ecrl_inv.txt > "$out/bit.txt"
spec_ six/past-spec 1 'input 1 has 0>0 2, 0>1 2, 1>0 1, 1>1 3' "$out/bit.txt" $C/kit_inv.txt
sed 's/^cycledata 3 1$/cycledata 3 2/' $C/ecrl_inv.txt > "$out/garbled.txt"
spec_ six/garbled-bit 2 "$out/garbled.txt:$(grep -n '^cycledata 3 ' "$out/garbled.txt" | cut -d: -f1): cycledata needs" "$out/garbled.txt"
sed 's/^cycledata 3 1$/cycledata 3 10/' $C/ecrl_inv.txt > "$out/width.txt"
spec_ six/garbled-width 2 "$out/width.txt:$(grep -n '^cycledata 3 ' "$out/width.txt" | cut -d: -f1): cycle 3 has 2 bits" "$out/width.txt"
sed '/^cycledata 4 /d' $C/ecrl_inv.txt > "$out/missing.txt"
spec_ six/missing-cycle 2 'no cycledata for the cycle(s) 4' "$out/missing.txt"
sed '/^skip /d' $C/ecrl_inv.txt > "$out/noskip.txt"
spec_ six/no-skip 2 "$out/noskip.txt: no skip line" "$out/noskip.txt"
{ cat $C/ecrl_inv.txt; echo 'cycledat 9 1'; } > "$out/unknown.txt"
spec_ six/unknown-line 2 "$out/unknown.txt:$(wc -l < "$out/unknown.txt"): unknown line" "$out/unknown.txt"
{ cat $C/ecrl_inv.txt; echo 'cycledata 4 0'; } > "$out/twice.txt"
spec_ six/cycle-twice 2 "$out/twice.txt:$(wc -l < "$out/twice.txt"): cycle 4 given twice" "$out/twice.txt"
: > "$out/empty.txt"
spec_ six/empty 2 "$out/empty.txt: no skip line" "$out/empty.txt"
spec_ six/no-file 2 "$out/absent.txt: cannot read" "$out/absent.txt"

# the path of the runs: bench.py and cmos_bench.py write the specs (no simulation)
KITSP=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
gen() {  # DIR BENCH [--data ..]: bench.py's measure spec of the extracted-free (schematic) bench
    local d=$out/$1 b=$2; shift 2
    python3 spice/bench.py spice/benches/$b.yaml --corner typ_1p20V_25C --out "$d" --senrec "$senrec" "$@" > "$d.log" 2>&1
}
kit() {  # DIR CELL PIN.. -- DATA..: cmos_bench.py's measure spec
    local d=$out/$1 cell=$2 a=(); shift 2
    while [ "$1" != -- ]; do a+=(--drive "$1"); shift; done; shift
    for x in "$@"; do a+=(--data "$x"); done
    python3 spice/cmos_bench.py --netlist "$KITSP" --cell "$cell" "${a[@]}" --out "$([ "$cell" = sg13g2_inv_1 ] && echo Y || echo X)" \
        --corner typ_1p20V_25C --dir "$d" > "$d.log" 2>&1
}
if gen bench-own ecrl_inv; then
    spec_ six/bench-own 1 'does not meet specification §6' "$out/bench-own/measure.txt"
else bad six/bench-own "bench.py failed: $(cat "$out/bench-own.log")"; fi
if gen bench-inv ecrl_inv --data 001100110 && kit kit-inv sg13g2_inv_1 A -- 001100110; then
    spec_ six/bench-data 0 'meets specification §6' "$out/bench-inv/measure.txt" "$out/kit-inv/measure.txt"
else bad six/bench-data "a bench was not written: $(cat "$out/bench-inv.log" "$out/kit-inv.log")"; fi
if gen bench-and2 ecrl_and2 --data 001100110 --data 011001100 && kit kit-and2 sg13g2_and2_1 A B -- 001100110 011001100; then
    spec_ six/bench-data-two 0 'meets specification §6' "$out/bench-and2/measure.txt" "$out/kit-and2/measure.txt"
else bad six/bench-data-two "a bench was not written: $(cat "$out/bench-and2.log" "$out/kit-and2.log")"; fi
if gen bench-count ecrl_and2 --data 001100110; then bad six/bench-count "bench.py took one --data for two data inputs"
elif grep -q '1 --data for 2 data inputs' "$out/bench-count.log"; then ok six/bench-count "refused: $(cat "$out/bench-count.log")"
else bad six/bench-count "refused, but not for its reason: $(cat "$out/bench-count.log")"; fi

# the sequences the §6 runs use (spice/Makefile KIT6): each meets the rule from cycle 1 (bench.py's skip)
kit6=$(sed -n 's/^KIT6 *:= *//p' spice/Makefile)
[ -n "$kit6" ] || bad six/kit6 "no KIT6 line in spice/Makefile"
for k in $kit6; do
    d=$(cut -d: -f4 <<< "$k")
    o=$(six --seq "$d" --skip 1); rc=$?
    [ $rc = 0 ] && ok six/kit6 "$(cut -d: -f1 <<< "$k"): $o" || bad six/kit6 "exit $rc: $o"
done

# the given case: its table against six_data.py
python3 tests/six_case.py table "$CASE"; rc=$?
[ $rc = 0 ] || bad six-case/table "tests/six_case.py table $CASE: exit $rc"

# its figures compared at its tolerance, on made-up runs: each figure 2.99 % and 3.01 % off, above and
# below, the other figure equal; a run missing; a run whose data does not meet the rule; the case garbled
read kitE tol ecrlE < <(python3 - "$CASE/README.md" <<'EOF'
import re, sys
t = open(sys.argv[1]).read()
k = re.search(r'\(activity 1/2\): ([0-9.]+) fJ per cycle \(\+- ([0-9.]+) %\)', t)
e = re.search(r'ECRL inverter after extraction[^:]*: ([0-9.]+) fJ', t)
print(k.group(1), k.group(2), e.group(1)) if k and e else print('- - -')
EOF
)
runs() {  # NAME KIT_FACTOR ECRL_FACTOR: RUNS folder with made-up results at factor x the case's figures
    local r=$out/$1
    mkdir -p "$r/ecrl_inv/sim/kit.typ_1p20V_25C.10n" "$r/ecrl_inv/sim/magic.typ_1p20V_25C.10n"
    cp $C/kit_inv.txt "$r/ecrl_inv/sim/kit.typ_1p20V_25C.10n/measure.txt"
    cp $C/ecrl_inv.txt "$r/ecrl_inv/sim/magic.typ_1p20V_25C.10n/measure.txt"
    printf 'cell sg13g2_inv_1\ncorner typ_1p20V_25C\nT 1e-08\ne_cycle %s\n' "$(python3 -c "print($kitE * $2 * 1e-15)")" \
        > "$r/ecrl_inv/sim/kit.typ_1p20V_25C.10n/measure.result"
    printf 'cell ecrl_inv\ncorner typ_1p20V_25C\nT 1e-08\ne_cycle %s\n' "$(python3 -c "print($ecrlE * $3 * 1e-15)")" \
        > "$r/ecrl_inv/sim/magic.typ_1p20V_25C.10n/measure.result"
}
fig_() {  # ID WANT_EXIT WANT_FAILING(kit-inv|ecrl-inv|none|TEXT) RUNS [CASE]
    local id=$1 want=$2 failing=$3 r=$out/$4 cs=${5:-$CASE} o rc
    o=$(python3 tests/six_case.py figures "$cs" "$r" 2>&1); rc=$?
    o=$(sed 's/gate six-case/item six-case/' <<< "$o")   # (the made-up runs' lines are not the case's)
    if [ $rc != "$want" ]; then bad "$id" "exit $rc, want $want: $o"
    elif [ "$failing" = none ] && grep -q '^FAIL' <<< "$o"; then bad "$id" "an item failed: $o"
    elif [ "$want" = 1 ] && { ! grep -q "^FAIL item six-case/$failing:" <<< "$o" || [ "$(grep -c '^FAIL' <<< "$o")" != 1 ]; }; then
        bad "$id" "not $failing alone failing: $o"
    elif [ "$want" = 2 ] && ! grep -qF -- "$failing" <<< "$o"; then bad "$id" "exit 2 but not for its reason ($failing): $o"
    else ok "$id" "exit $rc: $(tr '\n' ' ' <<< "$o")"; fi
}
if [ "$kitE" = - ] || [ "$tol" != 3 ]; then
    bad six-fig/setup "the case's figures were not read, or its tolerance is not 3 %: $kitE $tol $ecrlE"
else
    runs up-in 1.0299 1;   fig_ six-fig/kit-inside-up 0 none up-in
    runs up-out 1.0301 1;  fig_ six-fig/kit-past-up 1 kit-inv up-out
    runs dn-in 0.9701 1;   fig_ six-fig/kit-inside-down 0 none dn-in
    runs dn-out 0.9699 1;  fig_ six-fig/kit-past-down 1 kit-inv dn-out
    runs eup-in 1 1.0299;  fig_ six-fig/ecrl-inside-up 0 none eup-in
    runs eup-out 1 1.0301; fig_ six-fig/ecrl-past-up 1 ecrl-inv eup-out
    runs edn-in 1 0.9701;  fig_ six-fig/ecrl-inside-down 0 none edn-in
    runs edn-out 1 0.9699; fig_ six-fig/ecrl-past-down 1 ecrl-inv edn-out
    runs nan 1 1; sed -i 's/^e_cycle .*/e_cycle nan/' "$out/nan/ecrl_inv/sim/kit.typ_1p20V_25C.10n/measure.result"
    fig_ six-fig/nan 1 kit-inv nan
    runs data 1 1; sed -i 's/^cycledata 8 0$/cycledata 8 1/' "$out/data/ecrl_inv/sim/magic.typ_1p20V_25C.10n/measure.txt"
    fig_ six-fig/data 1 ecrl-inv data
    runs corner 1 1; sed -i 's/^corner .*/corner slow_1p08V_125C/' "$out/corner/ecrl_inv/sim/kit.typ_1p20V_25C.10n/measure.result"
    fig_ six-fig/corner 1 kit-inv corner
    runs gone 1 1; rm "$out/gone/ecrl_inv/sim/magic.typ_1p20V_25C.10n/measure.result"
    fig_ six-fig/not-run 2 'magic.typ_1p20V_25C.10n/measure.result: cannot read' gone
    mkdir -p "$out/case"; sed 's/(+- 3 %)/(3 %)/' "$CASE/README.md" > "$out/case/README.md"
    runs garbled 1 1;      fig_ six-fig/garbled-case 2 'is not there' garbled "$out/case"
fi
exit $fail
