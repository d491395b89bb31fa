#!/usr/bin/env bash
# The gates' own cases (docs/gates.md): for every gate, inputs just past its limit that must fail
# for their reason and just inside it that must pass, one group a script of tests/gates/, each in its
# run folder BUILD/gates/<group>/ with its log BUILD/gates/<group>.log. Then tests/check_gates.py
# requires every case that docs/gates.md names to have passed in this run's logs (the groups here
# and the other test stages', which tag their cases "gate <id>").
# usage: tests/run_gates.sh SENREC BUILD       (from the project root)
set -u
senrec=$1 B=$2
G=$B/gates
rm -rf "$G"; mkdir -p "$G"
fail=0
group() {  # NAME SCRIPT ARGS...: the script's cases, its log kept; any FAIL or non-zero exit fails
    local name=$1; shift
    bash "$@" > "$G/$name.log" 2>&1; local rc=$?
    cat "$G/$name.log"
    if [ $rc != 0 ]; then echo "FAIL group $name: exit $rc"; fail=1; fi
}
group senrec tests/gates/senrec.sh "$senrec" "$G/senrec"
group dc     tests/gates/dc.sh "$G/dc"
group pins   tests/gates/pins.sh "$B" "$G/pins"
group twins  tests/gates/twins.sh "$B" "$G/twins"
group faults tests/gates/faults.sh "$B" "$G/faults"
group lef    tests/gates/lef.sh "$senrec" "$B" "$G/lef"
group klayout tests/gates/klayout.sh "$B" "$G/klayout"
group ci     tests/gates/ci.sh "$senrec" "$G/ci"
group readme tests/gates/readme.sh "${SHARED:-../shared}" "$G/readme"
group six    tests/gates/six.sh "$senrec" "${SHARED:-../shared}" "$G/six"
group order  tests/gates/order.sh "$senrec" "${SHARED:-../shared}" "$G/order"
group drc-rules tests/gates/drc_rules.sh "$B" "${SHARED:-../shared}" "$G/drc-rules"
group measure-input tests/gates/measure_input.sh "$senrec" "${SHARED:-../shared}" "$G/measure-input"
group second tests/gates/second.sh "$senrec" "${SHARED:-../shared}" "$B" "$G/second"
echo "gates: $(cat "$G"/*.log | grep -c '^ok   gate ') cases pass, $(cat "$G"/*.log | grep -c '^FAIL') fail"
exit $fail
