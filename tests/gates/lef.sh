#!/usr/bin/env bash
# The LEF-against-GDS gate (senrec lef-check, specification §2.10: pins on the GDS shapes) at its
# limit: one signal pin rectangle of the library LEF moved by one manufacturing grid step (0.005 um)
# off its shape must fail, naming that pin alone among every pin of every macro; the LEF as written
# (every rectangle exactly on its shape) passes. And SYMMETRY (a flip about the y axis only where the
# Activ keeps half of Act.b from both sides): lef-check's cases and klayout/lef_writer.py's.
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

# ---- SYMMETRY: a macro the LEF lets a placer flip about the y axis keeps its Activ (off the tap
#      strips) half of Act.b, 0.105 um, from both sides (lef-check), and lef_writer.py writes Y only
#      then; cells with their device Activ 0.100 um from one side (one grid step past) or 0.105
#      from both (at the limit) ----
#      (and two devices, NMOS and PMOS, whose margins are 0.100 and 0.110 on each side in both
#      orders: the least margin of a side is judged, not the greatest)
fc="flip_l:0.100:0.110 flip_r:0.110:0.100 flip_in:0.105:0.105 flip_np:0.100:0.110:0.110:0.100 flip_pn:0.110:0.100:0.100:0.110"
if ! bash scripts/klayout.sh -r tests/flip_cells.py -rd out="$out/flip" -rd cells="$fc" > "$out/flip_cells.log" 2>&1 \
   || ! bash scripts/klayout.sh -r klayout/lef_writer.py -rd cells="flip_l flip_r flip_in flip_np flip_pn" -rd build="$out/flip" -rd out="$out/flip/w.lef" > "$out/flip_w.log" 2>&1; then
    bad lef-flip/setup "$(tail -3 "$out/flip_cells.log" "$out/flip_w.log")"
fi
sym() { awk -v m="$1" '$1 == "MACRO" {c = $2} c == m && $1 == "SYMMETRY" {$1 = ""; print}' "$out/flip/w.lef" | sed 's/^ *//; s/ *;$//'; }
[ "$(sym flip_l)" = "X" ] && ok lef-writer-flip/past-left "Activ 0.100 um from the left side: SYMMETRY $(sym flip_l)" \
    || bad lef-writer-flip/past-left "Activ 0.100 um from the left side: SYMMETRY '$(sym flip_l)', want X"
[ "$(sym flip_r)" = "X" ] && ok lef-writer-flip/past-right "Activ 0.100 um from the right side: SYMMETRY $(sym flip_r)" \
    || bad lef-writer-flip/past-right "Activ 0.100 um from the right side: SYMMETRY '$(sym flip_r)', want X"
[ "$(sym flip_in)" = "X Y" ] && ok lef-writer-flip/inside "Activ 0.105 um from both sides: SYMMETRY $(sym flip_in)" \
    || bad lef-writer-flip/inside "Activ 0.105 um from both sides: SYMMETRY '$(sym flip_in)', want X Y"
for c in flip_np flip_pn; do
    [ "$(sym $c)" = "X" ] && ok lef-writer-flip/least-$c "NMOS and PMOS Activ 0.100 and 0.110 um from the sides ($c): SYMMETRY $(sym $c)" \
        || bad lef-writer-flip/least-$c "$c: SYMMETRY '$(sym $c)', want X"
done
sed 's/^  SYMMETRY X ;/  SYMMETRY X Y ;/' "$out/flip/w.lef" > "$out/flip/y.lef"
for c in flip_np flip_pn; do
    "$senrec" lef-check --lef "$out/flip/y.lef" --build "$out/flip" $c > "$out/$c.log" 2>&1; rc=$?
    [ $rc != 0 ] && grep -q "^lef-check: $c: SYMMETRY .* keeps 0.100 um from its left side" "$out/$c.log" \
        && grep -q "^lef-check: $c: SYMMETRY .* keeps 0.100 um from its right side" "$out/$c.log" \
        && ok lef-flip/least-$c "NMOS and PMOS 0.100 and 0.110 um from the sides: both sides named at 0.100" \
        || bad lef-flip/least-$c "exit $rc: $(head -3 "$out/$c.log")"
done
for c in flip_l:left flip_r:right; do
    cell=${c%:*} side=${c#*:}
    "$senrec" lef-check --lef "$out/flip/y.lef" --build "$out/flip" $cell > "$out/$cell.log" 2>&1; rc=$?
    [ $rc != 0 ] && grep -q "^lef-check: $cell: SYMMETRY .* keeps 0.100 um from its $side side, under half of Act.b (0.105)" "$out/$cell.log" \
        && ok lef-flip/past-$side "$(grep -m1 SYMMETRY "$out/$cell.log" | sed 's/^lef-check: //')" \
        || bad lef-flip/past-$side "exit $rc: $(head -3 "$out/$cell.log")"
done
"$senrec" lef-check --lef "$out/flip/y.lef" --build "$out/flip" flip_in > "$out/flip_in.log" 2>&1; rc=$?
[ $rc = 0 ] && ok lef-flip/inside "Activ 0.105 um from both sides with SYMMETRY X Y: $(head -1 "$out/flip_in.log" | sed 's/^lef-check: //')" \
    || bad lef-flip/inside "exit $rc: $(head -3 "$out/flip_in.log")"
# the library LEF with inv alone made flippable: inv alone named
awk -v macro=inv -v sym="X Y" -f tests/lef_symmetry.awk lib/senrec.lef > "$out/inv_y.lef"
"$senrec" lef-check --lef "$out/inv_y.lef" --build "$B" $cells > "$out/inv_y.log" 2>&1; rc=$?
n=$(grep -c "SYMMETRY" "$out/inv_y.log")
[ $rc != 0 ] && [ "$n" = 1 ] && grep -q "^lef-check: inv: SYMMETRY .* from its left side" "$out/inv_y.log" \
    && ok lef-flip/one-cell "of $(echo $cells | wc -w) macros only inv made flippable: $(grep -m1 SYMMETRY "$out/inv_y.log" | sed 's/^lef-check: //')" \
    || bad lef-flip/one-cell "exit $rc, $n SYMMETRY line(s): $(head -3 "$out/inv_y.log")"
# a SYMMETRY that is not X or Y: refused at its line
awk -v macro=inv -v sym="X R90" -f tests/lef_symmetry.awk lib/senrec.lef > "$out/r90.lef"
line=$(awk '$1 == "MACRO" {m = $2} m == "inv" && $1 == "SYMMETRY" {print NR}' "$out/r90.lef")
"$senrec" lef-check --lef "$out/r90.lef" --build "$B" $cells > "$out/r90.log" 2>&1; rc=$?
[ $rc != 0 ] && grep -q "$out/r90.lef:$line: SYMMETRY 'R90'" "$out/r90.log" && ok lef-flip/garbage "$(head -1 "$out/r90.log")" \
    || bad lef-flip/garbage "exit $rc: $(head -3 "$out/r90.log")"
exit $fail
