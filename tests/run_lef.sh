#!/usr/bin/env bash
# LEF tests: OpenROAD reads the kit's tech LEF and ours with no error; a damaged copy with one
# pin rectangle moved off its shape is caught by `senrec lef-check`; the committed LEF equals
# the one `make` just regenerated. usage: tests/run_lef.sh BUILD
set -u
B=$1
d=$B/lef; rm -rf "$d"; mkdir -p "$d"
fail=0
tech=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
printf 'read_lef %s\nread_lef %s\nputs "macros: [llength [[ord::get_db] getLibs]]"\nexit\n' "$tech" "$PWD/lib/senrec.lef" > $d/read.tcl
openroad -no_init -exit $d/read.tcl > $d/read.log 2>&1
if grep -q "\[ERROR" $d/read.log || ! grep -q "macros:" $d/read.log; then
    echo "FAIL openroad read_lef:"; cat $d/read.log; fail=1
else
    echo "ok   openroad read_lef: $(grep -c '^MACRO' lib/senrec.lef) macros, no error ($(grep -c WARNING $d/read.log) warnings)"
fi
# damage: the first signal pin rectangle of the first macro that has one, moved 1 um to the right
awk -v dx=1.0 -f tests/lef_move_pin.awk lib/senrec.lef > $d/moved.lef 2> $d/moved.txt
cells=$(grep '^MACRO' lib/senrec.lef | awk '{print $2}')
if build/cmake/senrec lef-check --lef $d/moved.lef --build $B $cells > $d/moved.log 2>&1; then
    echo "FAIL lef-check passed a LEF with a pin moved off its shape ($(cat $d/moved.txt))"; fail=1
elif grep -q "is not on the pin's GDS shapes" $d/moved.log; then
    echo "ok   lef-check caught: $(grep -m1 "is not on" $d/moved.log)"
else
    echo "FAIL lef-check failed for another reason:"; cat $d/moved.log; fail=1
fi
# the straps (tests/cases/straps/lef.txt): the LEF alone shows the strap tracks free of Metal3 and
# every power-clock bar covering each strap's Via2 landing; a case at each limit passes, a grid
# step past it fails
if build/cmake/senrec lef-check --lef lib/senrec.lef --straps-only > $d/straps.log 2>&1; then
    echo "ok   lef-check --straps-only: $(tail -1 $d/straps.log | sed 's/^lef-check: //')"
else
    echo "FAIL lef-check --straps-only on lib/senrec.lef:"; cat $d/straps.log; fail=1
fi
i=0
while IFS='|' read -r macro edit rect want; do
    macro=$(echo $macro); [ -z "$macro" ] || [ "${macro:0:1}" = "#" ] && continue
    edit=$(echo $edit); rect=$(echo $rect); want=$(echo $want); i=$((i+1))
    awk -v m="$macro" -v e="$edit" -v r="$rect" '
        $1 == "MACRO" {inm = ($2 == m)} $1 == "PIN" {pin = $2}
        inm && e == "obs" && $1 == "OBS" {print; print "    LAYER Metal3 ;"; print "      RECT " r " ;"; next}
        inm && e == "pin " pin && $1 == "RECT" && !done {print "        RECT " r " ;"; done = 1; next}
        {print}' lib/senrec.lef > $d/strap$i.lef
    if cmp -s lib/senrec.lef $d/strap$i.lef; then echo "FAIL strap case $i: $macro $edit not found"; fail=1; continue; fi
    if build/cmake/senrec lef-check --lef $d/strap$i.lef --straps-only > $d/strap$i.log 2>&1; then got=pass; else got=fail; fi
    if [ $got = $want ]; then echo "ok   strap case $i: $macro $edit [$rect]: $got (gate lef-straps/$([ $want = fail ] && echo past || echo inside)-$i)"
    else echo "FAIL strap case $i: $macro $edit [$rect]: $got, want $want"; cat $d/strap$i.log; fail=1; fi
done < tests/cases/straps/lef.txt
# the committed LEF equals the regenerated one (scripts/committed.sh; its own cases: tests/gates/ci.sh)
if msg=$(bash scripts/committed.sh lib/senrec.lef 2>&1); then echo "ok   lib/senrec.lef equals the committed one"
else echo "FAIL $msg"; fail=1; fi
exit $fail
