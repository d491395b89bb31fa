#!/usr/bin/env bash
# The LEF-against-GDS gate (senrec lef-check, specification §2.10: pins on the GDS shapes) at its
# limit: one signal pin rectangle of the library LEF moved by one manufacturing grid step (0.005 um)
# off its shape must fail, naming that pin alone among every pin of every macro; the LEF as written
# (every rectangle exactly on its shape) passes.
# usage: tests/gates/lef.sh SENREC BUILD OUTDIR     (from the project root; writes only under OUTDIR)
set -u
senrec=$1 B=$2 out=$3
rm -rf "$out"; mkdir -p "$out"
fail=0
ok()  { echo "ok   gate $1: $2"; }
bad() { echo "FAIL gate $1: $2"; fail=1; }
cells=$(grep '^MACRO' lib/senrec.lef | awk '{print $2}')
# the first signal pin rectangle of the first macro with a signal pin, moved 0.005 um to the right
awk -v dx=0.005 -f tests/lef_move_pin.awk lib/senrec.lef > "$out/moved.lef" 2> "$out/moved.txt"
read -r macro pin < "$out/moved.txt"
"$senrec" lef-check --lef "$out/moved.lef" --build "$B" $cells > "$out/moved.log" 2>&1; rc=$?
named=$(grep -c "^lef-check: [^ ]* pin " "$out/moved.log")
if [ $rc != 0 ] && grep -q "^lef-check: $macro pin $pin: LEF Metal1 RECT .* is not on the pin's GDS shapes" "$out/moved.log"; then
    ok lef/past "$macro pin $pin 0.005 um off its shape: $(grep -m1 "is not on" "$out/moved.log" | sed 's/^lef-check: //')"
else bad lef/past "exit $rc: $(head -3 "$out/moved.log")"; fi
others=$(grep "^lef-check: [^ ]* pin " "$out/moved.log" | grep -v "^lef-check: $macro pin $pin: " | wc -l)
[ $rc != 0 ] && [ "$named" -ge 1 ] && [ "$others" = 0 ] \
    && ok lef/one-pin "of $(echo $cells | wc -w) macros, only $macro pin $pin named ($named line(s))" \
    || bad lef/one-pin "exit $rc, $others line(s) naming another pin: $(head -3 "$out/moved.log")"
"$senrec" lef-check --lef lib/senrec.lef --build "$B" $cells > "$out/same.log" 2>&1; rc=$?
[ $rc = 0 ] && ok lef/inside "the LEF as written: $(tail -1 "$out/same.log" | sed 's/^lef-check: //')" \
    || bad lef/inside "exit $rc: $(head -3 "$out/same.log")"
exit $fail
