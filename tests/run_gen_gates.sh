#!/usr/bin/env bash
# The width gate of tests/run_gen.sh proves itself on the built generator test cells: with the
# kit's sg13g2_nand2_1 one site narrower than nand2 (3 sites, nand2 at 4) the run fails naming
# nand2; at nand2's own width (the kit's 4) it passes; a row marked unmet for a cell that meets
# the kit fails as stale, and so does an unmet row whose width is not the one measured.
# usage: tests/run_gen_gates.sh SENREC BUILD/gen KIT_LEF
set -u
senrec=$1 GB=$2 kitlef=$3
t=$(mktemp -d); trap 'rm -rf "$t"' EXIT
fail=0
sites=$(awk '$1 == "sites" {print $2}' "$GB/nand2/nand2.stats")
# the kit's nand2_1 SIZE rewritten to SITES sites of 0.48 um
kit_at() { awk -v s="$1" '$1 == "MACRO" {m = $2} m == "sg13g2_nand2_1" && $1 == "SIZE" {$2 = sprintf("%.3f", s * 0.48)} {print}' "$kitlef" > "$t/kit_$1.lef"; }
case_() {  # ID NAME WANT(pass|fail) PATTERN LEF EXPECT
    local id=$1; shift
    local name="$1 (gate gen-width/$id)" want=$2 pat=$3 out rc
    out=$(bash tests/run_gen.sh "$senrec" "$GB" "$4" "$5" "$t/report.md" 2>&1); rc=$?
    if { [ $want = pass ] && [ $rc = 0 ]; } || { [ $want = fail ] && [ $rc != 0 ] && echo "$out" | grep -q -- "$pat"; }; then
        echo "ok   gen gate: $name"
    else
        echo "FAIL gen gate: $name (exit $rc): $(echo "$out" | grep -E 'FAIL' | head -3)"; fail=1
    fi
}
kit_at $((sites - 1)); kit_at "$sites"
case_ past "nand2 one site wider than the kit's cell fails" fail "FAIL nand2: $sites sites, wider than sg13g2_nand2_1 ($((sites - 1)))" "$t/kit_$((sites - 1)).lef" tests/cases/gen/expect.txt
case_ inside "nand2 at the kit's width passes" pass "" "$t/kit_$sites.lef" tests/cases/gen/expect.txt
sed "s/^nand2 .*/nand2 sg13g2_nand2_1 unmet $sites sites: (a stale row)/" tests/cases/gen/expect.txt > "$t/stale.txt"
case_ stale "an unmet row for a cell that meets the kit fails" fail "FAIL nand2: stale unmet row: $sites sites" "$t/kit_$sites.lef" "$t/stale.txt"
sed "s/^nand2 .*/nand2 sg13g2_nand2_1 unmet $((sites + 1)) sites: (measured elsewhere)/" tests/cases/gen/expect.txt > "$t/width.txt"
case_ width-row "an unmet row with another width fails" fail "FAIL nand2: unmet row does not say '$sites sites'" "$t/kit_$((sites - 1)).lef" "$t/width.txt"
exit $fail
