#!/usr/bin/env bash
# The README's figures (scripts/readme_figures.py, docs/readme-figures.txt), each shown failing just
# past its limit (a figure that differs from the file it is read from, in either direction and on
# either side: the README's table or the report) and passing just inside (the copy as committed).
# Every case runs on a copy of the README, the figures file, the files they read and the
# specification, under OUTDIR; a missing or garbled input must fail, never pass.
# usage: tests/gates/readme.sh SHARED OUTDIR      (from the project root; writes only under OUTDIR)
set -u
shared=$1 out=$2
rm -rf "$out"; mkdir -p "$out"
fail=0
ok()  { echo "ok   gate $1: $2"; }
bad() { echo "FAIL gate $1: $2"; fail=1; }

# every file the figures file reads (fig FILEs and const FILEs inside the project), and the files of
# the specification's folder it reads (the specification, a given case's README): copied into a
# fresh root for each case
files=$(python3 - <<'EOF'
import sys
sys.path.insert(0, 'scripts')
from readme_figures import read_defs
figs, consts = read_defs('docs/readme-figures.txt')
fs = {'README.md', 'docs/readme-figures.txt', 'cells/library.txt'}
fs.update(f for fig in figs for f in fig[3])
fs.update(c[1] for c in consts)
print(' '.join(sorted(f for f in fs if not f.startswith('$'))))
EOF
)
sfiles=$(python3 - <<'EOF'
import sys
sys.path.insert(0, 'scripts')
from readme_figures import read_defs
figs, consts = read_defs('docs/readme-figures.txt')
fs = {'specification.md'} | {c[1][len('$SHARED/'):] for c in consts if c[1].startswith('$SHARED/')}
print(' '.join(sorted(fs)))
EOF
)
[ -n "$files" ] || { bad readme/setup "docs/readme-figures.txt not read"; exit 1; }
fresh() {  # NAME: a copy of the inputs in $out/NAME
    local r=$out/$1; mkdir -p "$r/shared"
    for f in $files; do mkdir -p "$r/$(dirname "$f")"; cp "$f" "$r/$f"; done
    for f in $sfiles; do mkdir -p "$r/shared/$(dirname "$f")"; cp "$shared/$f" "$r/shared/$f"; done
}
check() {  # NAME [ARGS...]: the check on the copy NAME; its output in $out/NAME.log
    local n=$1; shift
    ( cd "$out/$n" && python3 "$OLDPWD/scripts/readme_figures.py" --check README.md --shared shared \
        --bare cells/library.txt "$@" ) > "$out/$n.log" 2>&1
}
past() {  # NAME PATTERN WHAT: the check on the copy NAME must exit 1 with a line matching PATTERN
    local n=$1 pat=$2 what=$3 rc
    check "$n"; rc=$?
    [ $rc = 1 ] && grep -q -- "$pat" "$out/$n.log" \
        && ok "readme/$n" "$what: exit 1, $(grep -m1 -- "$pat" "$out/$n.log" | cut -c1-110)" \
        || bad "readme/$n" "exit $rc: $(head -3 "$out/$n.log")"
}
# the figure every value case changes: ecrl_and2's balance at mos_tt, its value and lines now
val=$(sed -n 's/^| ecrl_and2: balance, extracted | \([0-9.]*\) % |.*/\1/p' README.md)
rline=$(grep -n '^| ecrl_and2: balance, extracted |' README.md | cut -d: -f1)
eline=$(grep -n "^| ecrl_and2 | mos_tt |.* $val % | 10 % asserted |$" reports/energy.md | cut -d: -f1)
if [ -z "$val" ] || [ -z "$rline" ] || [ -z "$eline" ]; then
    bad readme/setup "ecrl_and2's mos_tt balance not found in README.md ('$val', line '$rline') or reports/energy.md (line '$eline')"
    exit 1
fi
step() {  # VALUE UP|DOWN: the value one step of its last digit away
    python3 -c "import sys; v='$1'; d=len(v.split('.')[1]) if '.' in v else 0; s=10**-d*(1 if '$2'=='UP' else -1); print('%.*f' % (d, float(v)+s))"
}
up=$(step "$val" UP) down=$(step "$val" DOWN)

fresh inside; check inside; rc=$?
[ $rc = 0 ] && grep -q '^readme figures: [0-9]* figures equal' "$out/inside.log" \
    && ok readme/inside "the copy as committed: exit 0, $(cut -c1-90 "$out/inside.log")" \
    || bad readme/inside "exit $rc: $(head -3 "$out/inside.log")"

# one input edited (sed on FILE of the copy), or removed: the check must fail for its reason
edit() {  # NAME FILE SED-SCRIPT|-rm PATTERN WHAT
    fresh "$1"
    if [ "$3" = -rm ]; then rm "$out/$1/$2"; else sed -i "$3" "$out/$1/$2"; fi
    past "$1" "$4" "$5"
}
for dir in up down; do
    v=$([ $dir = up ] && echo "$up" || echo "$down")
    edit past-readme-$dir README.md "${rline}s/| $val % |/| $v % |/" \
        "^README.md:$rline: figure \"ecrl_and2: balance, extracted\" reads $v %; reports/energy.md:$eline holds $val %" \
        "the README's figure $v % against the report's $val %"
    edit past-report-$dir reports/energy.md "${eline}s/| $val % | 10 % asserted |\$/| $v % | 10 % asserted |/" \
        "^README.md:$rline: figure \"ecrl_and2: balance, extracted\" reads $val %; reports/energy.md:$eline holds $v %" \
        "the report's figure $v % against the README's $val %"
done

# one figure alone differs: the last row of the table (every other row equal)
n=past-last-row; fresh $n
last=$(grep -n '^<!-- figures end -->' README.md | cut -d: -f1); last=$((last - 1))
sed -i "${last}s/^| \([^|]*\) | \([^|]*\) |/| \1 | x\2 |/" "$out/$n/README.md"
check $n; rc=$?
[ $rc = 1 ] && [ "$(grep -c ' reads ' "$out/$n.log")" = 1 ] && grep -q "^README.md:$last: figure" "$out/$n.log" \
    && ok readme/$n "the table's last row alone changed: exit 1, that row alone named" \
    || bad readme/$n "exit $rc: $(head -3 "$out/$n.log")"

E=reports/energy.md
# a report row removed, or doubled; a report removed; a column renamed; a row garbled (a cell missing)
edit row-missing $E "${eline}d" "$E: no rows where bench=ecrl_and2; corner=mos_tt" "the report's row removed"
edit two-rows $E "${eline}p" "$E: 2 rows where bench=ecrl_and2; corner=mos_tt" "the report's row doubled"
edit report-missing reports/block.md -rm "reports/block.md: cannot read" "reports/block.md removed"
edit column-missing $E 's/| balance | balance bound |/| balanse | balance bound |/' \
    "$E has no table with the columns bench, corner, balance" "the report's column renamed"
edit garbled $E "${eline}s/| 10 % asserted |\$//" "$E:$eline: a table row of" "a report row with a cell missing"
# a count read from a file: one cell more in the library
edit count cells/library.txt '$a nokit_cell' 'figure "cells in the library" reads [0-9]*; cells/library.txt holds' \
    "a line added to cells/library.txt"
# a figure outside the table: in the README's prose (the line it lands on: the one edited), in
# cells/library.txt's comments; a const whose source no longer holds it; the table's end marker
# gone; the specification missing
l=$(grep -n '^What is not met or not built yet is in one list' README.md | cut -d: -f1)
edit untied README.md 's/^What is not met or not built yet is in one list/What is not met or not built yet (ecrl_and2 6.6 %) is in one list/' \
    "^README.md:${l:-none}: figure \"6.6 %\" is neither in the figures table nor a const" "a figure written into the README's prose"
edit untied-bare cells/library.txt '1a # ecrl_and2: extracted balance 6.7 % mos_tt' \
    '^cells/library.txt:2: figure "6.7 %" is neither' "a figure in cells/library.txt's comments"
edit const-drift shared/specification.md 's/within 60 minutes on 2 cores/within 61 minutes on 2 cores/' \
    'const "60 minutes": \$SHARED/specification.md does not hold "within 60 minutes on 2 cores"' "the specification's 60 minutes changed in its copy"
edit no-table README.md '/^<!-- figures end -->$/d' 'README.md: no single figures table' "the table's end marker removed"
edit no-spec shared/specification.md -rm 'shared/specification.md: cannot read' "the specification missing"

# --write: on a stale table it writes the files' figures (then --check passes); on a garbled report
# it leaves the README as it was
n=write; fresh $n
sed -i "${rline}s/| $val % |/| $up % |/" "$out/$n/README.md"
( cd "$out/$n" && python3 "$OLDPWD/scripts/readme_figures.py" --write README.md --shared shared --bare cells/library.txt ) > "$out/$n.write.log" 2>&1; wrc=$?
check $n; rc=$?
[ $wrc = 0 ] && [ $rc = 0 ] && cmp -s "$out/$n/README.md" README.md \
    && ok readme/$n "--write on a stale row: the committed README again, --check exit 0" \
    || bad readme/$n "write exit $wrc, check exit $rc: $(head -3 "$out/$n.write.log" "$out/$n.log")"
n=write-garbled; fresh $n
sed -i "${rline}s/| $val % |/| $up % |/" "$out/$n/README.md"; cp "$out/$n/README.md" "$out/$n.before"
sed -i "${eline}s/| 10 % asserted |$//" "$out/$n/reports/energy.md"
( cd "$out/$n" && python3 "$OLDPWD/scripts/readme_figures.py" --write README.md --shared shared ) > "$out/$n.log" 2>&1; rc=$?
[ $rc = 1 ] && cmp -s "$out/$n/README.md" "$out/$n.before" && [ ! -e "$out/$n/README.md.tmp" ] \
    && ok readme/$n "--write on a garbled report: exit 1, the README untouched, nothing half-written" \
    || bad readme/$n "exit $rc: $(head -3 "$out/$n.log")"
exit $fail
