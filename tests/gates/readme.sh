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

# every file the figures file reads (fig FILEs and const FILEs inside the project), and the
# specification: copied into a fresh root for each case
files=$(python3 - <<'EOF'
import re
fs = {'README.md', 'docs/readme-figures.txt', 'cells/library.txt'}
for ln in open('docs/readme-figures.txt'):
    s = ln.strip()
    if s.startswith('fig '):
        fs.update(s.split('|')[3].split())
    elif s.startswith('const '):
        fs.add(s.split('|')[1].strip())
print(' '.join(sorted(f for f in fs if not f.startswith('$'))))
EOF
)
fresh() {  # NAME: a copy of the inputs in $out/NAME
    local r=$out/$1; mkdir -p "$r/shared"
    for f in $files; do mkdir -p "$r/$(dirname "$f")"; cp "$f" "$r/$f"; done
    cp "$shared/specification.md" "$r/shared/"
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

for dir in up down; do
    v=$([ $dir = up ] && echo "$up" || echo "$down")
    n=past-readme-$dir; fresh $n
    sed -i "${rline}s/| $val % |/| $v % |/" "$out/$n/README.md"
    check $n; rc=$?
    [ $rc = 1 ] && grep -q "^README.md:$rline: figure \"ecrl_and2: balance, extracted\" reads $v %; reports/energy.md:$eline holds $val %" "$out/$n.log" \
        && ok readme/$n "the README's figure $v % against the report's $val %: exit 1, $(head -1 "$out/$n.log")" \
        || bad readme/$n "exit $rc: $(head -3 "$out/$n.log")"
    n=past-report-$dir; fresh $n
    sed -i "${eline}s/| $val % | 10 % asserted |$/| $v % | 10 % asserted |/" "$out/$n/reports/energy.md"
    check $n; rc=$?
    [ $rc = 1 ] && grep -q "^README.md:$rline: figure \"ecrl_and2: balance, extracted\" reads $val %; reports/energy.md:$eline holds $v %" "$out/$n.log" \
        && ok readme/$n "the report's figure $v % against the README's $val %: exit 1, $(head -1 "$out/$n.log")" \
        || bad readme/$n "exit $rc: $(head -3 "$out/$n.log")"
done

# one figure alone differs: the last row of the table (every other row equal)
n=past-last-row; fresh $n
last=$(grep -n '^<!-- figures end -->' README.md | cut -d: -f1); last=$((last - 1))
sed -i "${last}s/^| \([^|]*\) | \([^|]*\) |/| \1 | x\2 |/" "$out/$n/README.md"
check $n; rc=$?
[ $rc = 1 ] && [ "$(grep -c ' reads ' "$out/$n.log")" = 1 ] && grep -q "^README.md:$last: figure" "$out/$n.log" \
    && ok readme/$n "the table's last row alone changed: exit 1, that row alone named" \
    || bad readme/$n "exit $rc: $(head -3 "$out/$n.log")"

# a report row removed, or doubled: no figure read
n=row-missing; fresh $n
sed -i "${eline}d" "$out/$n/reports/energy.md"
past $n "reports/energy.md: no rows where bench=ecrl_and2; corner=mos_tt" "the report's row removed"
n=two-rows; fresh $n
sed -i "${eline}p" "$out/$n/reports/energy.md"
past $n "reports/energy.md: 2 rows where bench=ecrl_and2; corner=mos_tt" "the report's row doubled"
# a report removed; a column renamed; a row garbled (a cell missing)
n=report-missing; fresh $n
rm "$out/$n/reports/block.md"
past $n "reports/block.md: cannot read" "reports/block.md removed"
n=column-missing; fresh $n
sed -i 's/| balance | balance bound |/| balanse | balance bound |/' "$out/$n/reports/energy.md"
past $n "reports/energy.md has no table with the columns bench, corner, balance" "the report's column renamed"
n=garbled; fresh $n
sed -i "${eline}s/| 10 % asserted |$//" "$out/$n/reports/energy.md"
past $n "reports/energy.md:$eline: a table row of" "a report row with a cell missing"
# a count read from a file: one cell more in the library
n=count; fresh $n
echo nokit_cell >> "$out/$n/cells/library.txt"
past $n 'figure "cells in the library" reads [0-9]*; cells/library.txt holds' "a line added to cells/library.txt"

# a figure outside the table: in the README's prose, in cells/library.txt's comments; a const whose
# source no longer holds it; the table's markers gone
n=untied; fresh $n
sed -i 's/^What is not met or not built yet is in one list/What is not met or not built yet (ecrl_and2 6.6 %) is in one list/' "$out/$n/README.md"
l=$(grep -n '(ecrl_and2 6.6 %)' "$out/$n/README.md" | cut -d: -f1)
past $n "^README.md:${l:-none}: figure \"6.6 %\" is neither in the figures table nor a const" "a figure written into the README's prose"
n=untied-bare; fresh $n
sed -i '1a # ecrl_and2: extracted balance 6.7 % mos_tt' "$out/$n/cells/library.txt"
past $n '^cells/library.txt:2: figure "6.7 %" is neither' "a figure in cells/library.txt's comments"
n=const-drift; fresh $n
sed -i 's/within 60 minutes on 2 cores/within 61 minutes on 2 cores/' "$out/$n/shared/specification.md"
past $n 'const "60 minutes": \$SHARED/specification.md does not hold "within 60 minutes on 2 cores"' "the specification's 60 minutes changed in its copy"
n=no-table; fresh $n
sed -i '/^<!-- figures end -->$/d' "$out/$n/README.md"
past $n 'README.md: no single figures table' "the table's end marker removed"
n=no-spec; fresh $n
rm "$out/$n/shared/specification.md"
past $n 'shared/specification.md: cannot read' "the specification missing"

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
