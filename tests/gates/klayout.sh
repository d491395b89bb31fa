#!/usr/bin/env bash
# A KLayout script that stops is a failure: KLayout exits 0, printing nothing, on
# `raise SystemExit('text')`, so the scripts stop through template.fail (message, exit 1) and
# scripts/klayout.sh passes the status on. Shown on the template's numbers, which every script
# reads: the pin-access checker on inv's GDS with one template number that is not a number, or not
# finite, must exit 1 naming its file:line; with the template itself it runs.
# usage: tests/gates/klayout.sh BUILD OUTDIR      (from the project root; writes only under OUTDIR)
set -u
B=$1 out=$2
rm -rf "$out"; mkdir -p "$out"
fail=0
ok()  { echo "ok   gate $1: $2"; }
bad() { echo "FAIL gate $1: $2"; fail=1; }
line=$(grep -n '^m2_pitch' tech/template.txt | cut -d: -f1)
sed 's/^m2_pitch .*/m2_pitch 0.48x/' tech/template.txt > "$out/t_word.txt"
sed 's/^m2_pitch .*/m2_pitch nan/' tech/template.txt > "$out/t_nan.txt"
run() {  # NAME TEMPLATE
    SENREC_TEMPLATE=$2 scripts/klayout.sh -r klayout/pin_access.py -rd gds="$B/inv/inv.gds" -rd out="$out/$1.pins" > "$out/$1.log" 2>&1
}
run word "$out/t_word.txt"; rc=$?
[ $rc = 1 ] && grep -q "t_word.txt:$line: value of m2_pitch is not a number" "$out/word.log" && [ ! -e "$out/word.pins" ] \
    && ok klayout-exit/past "a template number '0.48x': exit 1, $(grep -m1 'is not a number' "$out/word.log" | sed "s|$out/||")" \
    || bad klayout-exit/past "exit $rc: $(tail -2 "$out/word.log")"
run nan "$out/t_nan.txt"; rc=$?
[ $rc = 1 ] && grep -q "t_nan.txt:$line: value of m2_pitch is not a finite number" "$out/nan.log" && [ ! -e "$out/nan.pins" ] \
    && ok klayout-exit/nan "a template number 'nan': exit 1, $(grep -m1 'finite' "$out/nan.log" | sed "s|$out/||")" \
    || bad klayout-exit/nan "exit $rc: $(tail -2 "$out/nan.log")"
run same tech/template.txt; rc=$?
[ $rc = 0 ] && [ -s "$out/same.pins" ] && ok klayout-exit/inside "the template itself: exit 0, $(tr '\n' ' ' < "$out/same.pins")" \
    || bad klayout-exit/inside "exit $rc: $(tail -2 "$out/same.log")"
exit $fail
