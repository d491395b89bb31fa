#!/usr/bin/env bash
# Cells flipped about the y axis (FN) beside unflipped ones, as OpenROAD's optimize_mirroring places
# them: every ordered pair of the library's cells N beside FN, FN beside N, and the same in rows
# mirrored about the x axis (FS beside S, S beside FS) (tests/flip_pairs.py;
# the given case c-abut-flip, whose pairs are among them), the kit's DRC on it, and each DRC item
# placed at its abutment (tests/flip_judge.py): an item must lie where the LEF forbids the flip
# (SYMMETRY without Y), else the LEF allows an orientation the kit's DRC refuses. Then the judge's
# own cases, and the abutment array's mixed rows (klayout/abut.py) on two cells with the LEF as
# written and with a copy that lets a placer flip inv.
# usage: tests/run_flip.sh BUILD "CASE CELLS" CELL...        (from the project root)
set -u
B=$1 named=$2; shift 2
d=$B/flip; rm -rf "$d"; mkdir -p "$d"
fail=0
ok()  { echo "ok   $1"; }
bad() { echo "FAIL $1"; fail=1; }
kl=scripts/klayout.sh
# a copy of the LEF whose inv may be flipped about the y axis
awk -v macro=inv -v sym="X Y" -f tests/lef_symmetry.awk lib/senrec.lef > $d/inv_y.lef
if cmp -s lib/senrec.lef $d/inv_y.lef; then bad "flip: inv's SYMMETRY is X Y in lib/senrec.lef already (no copy to damage)"; fi

# ---- the pairs, the kit's DRC and the verdict ----
if ! $kl -r tests/flip_pairs.py -rd cells="$*" -rd build=$B -rd out=$d/flip > $d/pairs.log 2>&1; then
    bad "flip: tests/flip_pairs.py failed: $(tail -3 $d/pairs.log)"; exit 1
fi
cat $d/pairs.log
bash scripts/drc.sh $d/flip.gds flip $d/drc $d/drc.result; rc=$?
if [ $rc = 2 ] || [ ! -s $d/drc.result ]; then bad "flip: the kit's DRC did not run (exit $rc)"; exit 1; fi
echo "flip: the kit's DRC: $(cat $d/drc.result)"
rdb=$(ls $d/drc/*_full.lyrdb | head -1)
judge() {  # LEF RDB LOG
    $kl -r tests/flip_judge.py -rd rdb="$2" -rd placed=$d/flip.json -rd lef="$1" -rd cells="$named" > "$3" 2>&1
}
judge lib/senrec.lef "$rdb" $d/judge.log && ok "gate flip/inside: the LEF as written: $(grep -v '^flip: every' $d/judge.log | tr '\n' ' ')" \
    || { bad "gate flip/inside: $(cat $d/judge.log)"; }
cat $d/judge.log
# the judge's own cases: a LEF that lets a placer flip inv; no result database; a garbled one
judge $d/inv_y.lef "$rdb" $d/past.log; rc=$?
[ $rc != 0 ] && grep -q "the LEF lets a placer flip inv" $d/past.log \
    && ok "gate flip/past: the LEF copy with inv SYMMETRY X Y: $(grep -m1 '^FAIL' $d/past.log)" \
    || bad "gate flip/past: exit $rc: $(tail -3 $d/past.log)"
judge lib/senrec.lef $d/none.lyrdb $d/none.log; rc=$?
[ $rc != 0 ] && grep -q "no such file" $d/none.log && ok "gate flip/no-rdb: $(tail -1 $d/none.log)" \
    || bad "gate flip/no-rdb: exit $rc: $(tail -3 $d/none.log)"
head -c 2000 "$rdb" > $d/cut.lyrdb
judge lib/senrec.lef $d/cut.lyrdb $d/cut.log; rc=$?
[ $rc != 0 ] && ok "gate flip/garbage: a result database cut after 2000 bytes: $(tail -1 $d/cut.log)" \
    || bad "gate flip/garbage: exit $rc: $(tail -3 $d/cut.log)"

# ---- the abutment array's mixed rows: inv and fill1 with the LEF as written (fill1 flipped beside
#      inv, as the LEF allows) and with inv flippable too (inv FN beside inv N: Act.b) ----
for v in inside past; do
    lef=lib/senrec.lef; [ $v = past ] && lef=$d/inv_y.lef
    $kl -r klayout/abut.py -rd cells="inv fill1" -rd build=$B -rd lef=$lef -rd out=$d/abut_$v.gds > $d/abut_$v.log 2>&1 \
        || { bad "gate abut-mixed/$v: klayout/abut.py failed: $(tail -3 $d/abut_$v.log)"; continue; }
    bash scripts/drc.sh $d/abut_$v.gds abut $d/abut_$v $d/abut_$v.result; rc=$?
    if [ $rc = 2 ]; then bad "gate abut-mixed/$v: the kit's DRC did not run"; continue; fi
    res=$(cat $d/abut_$v.result); rows=$(sed 's/^abut: //' $d/abut_$v.log)
    if [ $v = inside ]; then
        [ $rc = 0 ] && ok "gate abut-mixed/inside: inv, fill1 with the LEF as written ($rows): DRC $res" \
            || bad "gate abut-mixed/inside: DRC $res ($rows)"
    else
        [ $rc = 1 ] && echo "$res" | grep -q "Act.b" \
            && ok "gate abut-mixed/past: inv, fill1 with inv flippable ($rows): DRC $res" \
            || bad "gate abut-mixed/past: DRC $res ($rows), want Act.b items"
    fi
done
exit $fail
