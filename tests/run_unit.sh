#!/usr/bin/env bash
# Input-syntax tests: every bad input must exit non-zero with the expected file:line message and
# leave nothing written; the good input must place and route. usage: tests/run_unit.sh SENREC
set -u
senrec=$1
dir=tests/cases/cdl
out=$(mktemp -d)
trap 'rm -rf "$out"' EXIT
fail=0 n=0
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
# the good input works end to end (continuations, comments, n/u units, lower-case cards)
if "$senrec" place-route --cdl $dir/good.cdl --sizes $dir/c.yaml --cell c --out "$out/good" > /dev/null 2>&1 \
   && grep -q '"w": "0.600u"' "$out/good/c.plan.json"; then
    echo "ok   good.cdl: placed and routed"; n=$((n+1))
else
    echo "FAIL good.cdl: not placed and routed"; fail=1
fi
# a missing tool is named
if PATH=/nonexistent /bin/bash scripts/setup.sh > "$out/setup.log" 2>&1; then
    echo "FAIL setup.sh: passed with an empty PATH"; fail=1
elif grep -q "'cmake' not found" "$out/setup.log"; then
    echo "ok   setup.sh names a missing tool"; n=$((n+1))
else
    echo "FAIL setup.sh: no message naming the missing tool"; fail=1
fi
echo "unit: $n cases, $([ $fail = 0 ] && echo all passed || echo FAILURES)"
exit $fail
