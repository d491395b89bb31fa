#!/usr/bin/env bash
# Inconsistent input to senrec measure and senrec fit, and to their second code path
# (spice/second.py's spec reader and fit): each refused with the file, the line and the
# inconsistency named, a non-zero exit and no result left (an earlier run's result at the output
# is removed); consistent input gives its figures.
#   case-*         the given case c-measure-input, every run of its README's table: the refused
#                  ones refused by senrec and by second.py; the two runs with figures held to the
#                  README's figures (senrec agree)
#   spec-*         tests/cases/measure-input/*.spec: the spec of the given case c-delay-ka with one
#                  change each, its second line saying what must happen ("# expect: measured" or
#                  "# expect: refused at line N: TEXT"); senrec measure on c-delay-ka's wave and
#                  second.py's parse_spec each held to it
#   fit-*          results of the given case c-measure-input's sweep with one result of another
#                  cell, a key given twice, a key missing, a ramp time given twice, or the odd
#                  result first; senrec fit and second.py fit must both refuse them
# usage: tests/gates/measure_input.sh SENREC SHARED OUTDIR   (from the project root; writes only under OUTDIR)
set -u
S=${1:?usage: tests/gates/measure_input.sh SENREC SHARED OUTDIR}
SHARED=${2:?usage: tests/gates/measure_input.sh SENREC SHARED OUTDIR}
O=${3:?usage: tests/gates/measure_input.sh SENREC SHARED OUTDIR}
CASE=$SHARED/cases/c-measure-input
KA=$SHARED/cases/c-delay-ka
OWN=tests/cases/measure-input
rm -rf "$O"; mkdir -p "$O"
O=$(cd "$O" && pwd)
fail=0
# ok, bad, one and case_ (tests/gates/lib.sh): logs under $O, failures set fail
. tests/gates/lib.sh
for f in "$CASE/README.md" "$KA/spec.txt" "$KA/wave.txt"; do
    [ -f "$f" ] || { bad measure-input/case-files "the given cases' file $f is missing"; exit 1; }
done

# second.py's spec reader (control() reads every bench's spec through it): exit 2 and its message
second_spec() {  # SPEC
    python3 - "$1" <<'EOF'
import sys
sys.path.insert(0, 'spice')
import second
try:
    second.parse_spec(open(sys.argv[1]).read().splitlines(), sys.argv[1])
except second.Bad as e:
    print('second.py: %s' % e)
    sys.exit(2)
print('second.py: spec read')
EOF
}
# an earlier run's result at OUT, which a refused run must remove
stale() { echo "e_cycle 1e-15" > "$1"; }
# a spec both readers must refuse with WANT (senrec measure on c-delay-ka's wave, exit 1, the
# earlier result removed; second.py, exit 2): refused_spec ID SECOND_ID WHAT WANT SPEC
refused_spec() {
    local id=$1 id2=$2 what=$3 want=$4 spec=$5
    stale "$O/$id.result"
    case_ "measure-input/$id" 1 "senrec measure, $what" "$want" '!E/cycle' "@$O/$id.result" \
        -- "$S" measure --spec "$spec" --wave "$KA/wave.txt" --out "$O/$id.result"
    case_ "measure-input/$id2" 2 "second.py's spec reader, $what" "$want" -- second_spec "$spec"
}
# results both fits must refuse, senrec fit with WANT (exit 1) and second.py fit with WANT2 (exit
# 2), neither leaving a result: refused_fit ID SECOND_ID WHAT WANT WANT2 RESULT...
refused_fit() {
    local id=$1 id2=$2 what=$3 want=$4 want2=$5; shift 5
    stale "$O/$id.result"; stale "$O/$id.second"
    case_ "measure-input/$id" 1 "senrec fit, $what" "$want" '!E = ' "@$O/$id.result" -- "$S" fit --out "$O/$id.result" "$@"
    case_ "measure-input/$id2" 2 "second.py fit, $what" "$want2" "@$O/$id.second" \
        -- python3 spice/second.py fit --out "$O/$id.second" "$@"
}

# ---- the given case ----
sweep=() six=()
for k in 0 1 2 3 4 5 6; do sweep+=("$CASE/sweep$k.result"); done
for k in 0 1 3 4 5 6; do six+=("$CASE/sweep$k.result"); done
# the figures of its table's two runs that give them: "e_cycle X fJ, e_in Y fJ, delay Z ns (.. within W %)"
# and "a A, b B, C X F (..), worst residual R": README OUTDIR writes OUTDIR/measure.expected,
# fit.expected and within; a row missing or given twice, or a figure not found once, exits 2
expected() {
    python3 - "$1" "$2" <<'EOF'
import re, sys
rows = [l for l in open(sys.argv[1]) if l.startswith('|')]
def bad(msg):
    print('%s: %s' % (sys.argv[1], msg))
    sys.exit(2)
def row(first):
    got = [l for l in rows if l.split('|')[1].strip() == first]
    if len(got) != 1:
        bad('%d table rows for %s, want one' % (len(got), first))
    return got[0].split('|')[3]
def num(text, pat, what):
    m = re.findall(pat, text)
    if len(m) != 1:
        bad('%s found %d times in %r' % (what, len(m), text))
    return float(m[0])
m = row('`../c-delay-ka/spec.txt`')
w = num(m, r'within ([0-9.]+) %', 'the tolerance') / 100
f = row('sweep0..sweep6')
with open(sys.argv[2] + '/measure.expected', 'w') as out:
    out.write('e_cycle %r\ne_in %r\ndelay_mean %r\n' % (num(m, r'e_cycle ([0-9.]+) fJ', 'e_cycle') * 1e-15,
              num(m, r'e_in ([0-9.]+) fJ', 'e_in') * 1e-15, num(m, r'delay ([0-9.]+) ns', 'delay') * 1e-9))
with open(sys.argv[2] + '/fit.expected', 'w') as out:
    out.write('a %r\nb %r\nC %r\nresidual %r\n' % (num(f, r'\ba ([0-9.e+-]+),', 'a'), num(f, r'\bb ([0-9.e+-]+),', 'b'),
              num(f, r'\bC ([0-9.e+-]+) F', 'C'), num(f, r'worst residual ([0-9.e+-]+)\b', 'the residual')))
open(sys.argv[2] + '/within', 'w').write('%r\n' % w)
print('expected figures read')
EOF
}
# the README garbled: the figures are refused, never taken from what is left
g=$O/garbled; mkdir -p "$g/a" "$g/b" "$g/c"
grep -v '^| `../c-delay-ka/spec.txt`' "$CASE/README.md" > "$g/no-row.md"
case_ measure-input/case-readme-no-row 2 "the README without the row of c-delay-ka's spec" '0 table rows for `../c-delay-ka/spec.txt`' \
    "@$g/a/within" -- expected "$g/no-row.md" "$g/a"
{ cat "$CASE/README.md"; grep '^| sweep0..sweep6 |' "$CASE/README.md"; } > "$g/twice.md"
case_ measure-input/case-readme-row-twice 2 "the README with the row of sweep0..sweep6 twice" "2 table rows for sweep0..sweep6" \
    "@$g/b/within" -- expected "$g/twice.md" "$g/b"
sed '/^| sweep0..sweep6 |/s/C [0-9.e+-]* F/C F/' "$CASE/README.md" > "$g/no-C.md"
case_ measure-input/case-readme-no-figure 2 "the README's fit row without its C" "C found 0 times" \
    "@$g/c/within" -- expected "$g/no-C.md" "$g/c"
expected "$CASE/README.md" "$O" > "$O/case.log" 2>&1
if [ $? = 0 ]; then
    W=$(cat "$O/within")
    # senrec agree reads a figure's first value: the result's own keys, the README's the same names
    "$S" measure --spec "$KA/spec.txt" --wave "$KA/wave.txt" --out "$O/measure.result" > "$O/measure.log" 2>&1
    case_ measure-input/case-measure 0 "c-delay-ka's spec on its wave: the README's e_cycle, e_in and delay within its $W" \
        "agree delay_mean" '!DISAGREE' -- "$S" agree --within "$W" --keys e_cycle,e_in,delay_mean "$O/measure.expected" "$O/measure.result"
    "$S" fit --out "$O/fit.result" "${sweep[@]}" > "$O/fit.log" 2>&1
    python3 spice/second.py fit --out "$O/fit.second" "${sweep[@]}" > "$O/fit.second.log" 2>&1
    # the planted residual is 0: a floor of 1e-9 (a relative error of the fit's arithmetic)
    case_ measure-input/case-fit 0 "senrec fit over sweep0..sweep6: the README's a, b, C and worst residual" \
        "agree C" '!DISAGREE' -- "$S" agree --within 0.001 --keys a,b,C,residual:1e-9 "$O/fit.expected" "$O/fit.result"
    case_ measure-input/case-fit-second 0 "second.py fit over sweep0..sweep6: the README's a, b, C and worst residual" \
        "agree C" '!DISAGREE' -- "$S" agree --within 0.001 --keys a,b,C,residual:1e-9 "$O/fit.expected" "$O/fit.second"
else
    bad measure-input/case-measure "the case's README could not be read: $(one "$(cat "$O/case.log")")"
fi
# the refused runs of its table
for r in "spec_line_twice.txt:10:the current column 'i(v1)' given twice:line-twice" \
         "spec_phase7.txt:10:output phase 7 outside 0..4:phase7"; do
    IFS=: read -r spec line text id <<< "$r"
    refused_spec "case-$id" "case-second-$id" "$spec" "$spec:$line: $text" "$CASE/$spec"
done
for r in corner:2:mos_ss fault:3:dummy vdd:5:1.08; do
    IFS=: read -r key line value <<< "$r"
    refused_fit "case-fit-$key" "case-second-fit-$key" "sweep0, 1, 3..6 and other_$key.result" \
        "other_$key.result:$line: $key $value, but" "other_$key.result: $key $value, but" "${six[@]}" "$CASE/other_$key.result"
done

# ---- the project's spec cases: senrec measure and second.py's reader, each as its second line says ----
n=0
for spec in "$OWN"/*.spec; do
    name=$(basename "$spec" .spec)
    expect=$(sed -n '2s/^# expect: //p' "$spec")
    what=$(sed -n '1s/.*: //p' "$spec")
    n=$((n + 1))
    if [ "$expect" = measured ]; then
        case_ "measure-input/spec-$name" 0 "$what" "E/cycle" \
            -- "$S" measure --spec "$spec" --wave "$KA/wave.txt" --out "$O/spec-$name.result"
        case_ "measure-input/second-spec-$name" 0 "$what" "spec read" -- second_spec "$spec"
    elif [[ $expect =~ ^refused\ at\ line\ ([0-9]+):\ (.+)$ ]]; then
        refused_spec "spec-$name" "second-spec-$name" "$what" "$name.spec:${BASH_REMATCH[1]}: ${BASH_REMATCH[2]}" "$spec"
    else
        bad "measure-input/spec-$name" "$spec: its second line says neither '# expect: measured' nor '# expect: refused at line N: TEXT'"
    fi
done
[ $n -gt 0 ] || bad measure-input/spec-cases "no spec case in $OWN"

# ---- the project's fit cases ----
refused_fit fit-cell second-fit-cell "sweep0, 1, 3..6 and a result of another cell" "other_cell.result:2: cell other, but" \
    "other_cell.result: cell other, but" "${six[@]}" "$OWN/other_cell.result"
refused_fit fit-key-twice second-fit-key-twice "sweep0, 1, 3..6 and a result giving vdd twice" "vdd_twice.result:29: 'vdd' given twice (first on line 6)" \
    "vdd_twice.result: 2 vdd lines" "${six[@]}" "$OWN/vdd_twice.result"
refused_fit fit-no-key second-fit-no-key "sweep0, 1, 3..6 and a result without its corner" "no_corner.result:27: no 'corner' line" \
    "no_corner.result: 0 corner lines" "${six[@]}" "$OWN/no_corner.result"
refused_fit fit-T-twice second-fit-T-twice "sweep0..6 and sweep3 again" "sweep3.result:4: T 3e-08 given already by $CASE/sweep3.result" \
    "sweep3.result: T 3e-08 given already by $CASE/sweep3.result" "${sweep[@]}" "$CASE/sweep3.result"
refused_fit fit-odd-first second-fit-odd-first "other_corner.result first, then sweep0, 1, 3..6" "sweep0.result:2: corner none, but $CASE/other_corner.result:2 has mos_ss" \
    "sweep0.result: corner none, but $CASE/other_corner.result has mos_ss" "$CASE/other_corner.result" "${six[@]}"
exit $fail
