#!/bin/sh
# run_block_bench.sh SPEC PATH CORNER T OUTDIR [NETLIST]: one run of a block bench.
#   PATH magic | kpex | schematic: the block on NETLIST (spice/block_bench.py); static: the block's
#   static reference from the kit's cells (spice/static_ref.py).
# Generates the deck, runs ngspice (one thread), then
#   senrec sim-check  the outputs in every hold window against the design's function and the levels
#                     (>= 0.9 Vdd, <= 0.1 Vdd): OUTDIR/function holds PASS or FAIL, OUTDIR/check.log why
#   senrec measure    energy per cycle, drawn, recovered fraction, ramps/holds: OUTDIR/measure.result
#   senrec agree      every figure of senrec measure against ngspice's own measurements of the same
#                     run (meas.txt, combined by spice/second.py into OUTDIR/second.result), within
#                     1 %: two code paths on the same run (OUTDIR/agree.log)
# Exit 0 when the run was made, checked and measured (a function failure is recorded, not an exit:
# tests/run_block_sim.sh judges it), 2 when the run itself broke, 3 when the two maths disagree.
set -u
spec=$1 path=$2 corner=$3 T=$4 out=$5 netlist=${6:-}
here=$(cd "$(dirname "$0")" && pwd); root=$(dirname "$here")
senrec=${SENREC:-$root/build/cmake/senrec}
rm -rf "$out"; mkdir -p "$out" || exit 2
case $path in
    static) python3 "$here/static_ref.py" "$spec" --corner "$corner" --T "$T" --out "$out" || exit 2 ;;
    magic|kpex|schematic) python3 "$here/block_bench.py" "$spec" --netlist "$netlist" --corner "$corner" --T "$T" --out "$out" || exit 2 ;;
    *) echo "run_block_bench.sh: unknown path $path (magic, kpex, schematic, static)" >&2; exit 2 ;;
esac
sh "$here/spiceinit.sh" > "$out/.spiceinit" || exit 2
(cd "$out" && OMP_NUM_THREADS=1 ngspice -b deck.sp > ngspice.log 2>&1) || { echo "ngspice failed: $out/ngspice.log"; exit 2; }
[ -s "$out/wave.txt" ] && [ -s "$out/meas.txt" ] || { echo "no waves or integrals: $out/ngspice.log"; exit 2; }
"$senrec" sim-check --windows "$out/windows.txt" --wave "$out/wave.txt" --verilog "$out/expect.txt" \
    --result "$out/check.result" > "$out/check.log" 2>&1
rc=$?
case $rc in 0) echo PASS > "$out/function" ;; 3) echo FAIL > "$out/function" ;; *) cat "$out/check.log"; exit 2 ;; esac
"$senrec" measure --spec "$out/measure.txt" --wave "$out/wave.txt" --out "$out/measure.result" > "$out/measure.log" 2>&1 \
    || { cat "$out/measure.log"; exit 2; }
sh "$here/second_check.sh" "$senrec" "$out" > "$out/second_check.log" 2>&1
arc=$?
[ $arc = 0 ] || [ $arc = 3 ] || { cat "$out/second_check.log"; exit 2; }
echo "$(basename "$out"): $(cat "$out/function"), $(tail -1 "$out/check.log" | cut -c1-160)"
[ $arc = 0 ] || { cat "$out/second_check.log"; exit 3; }
touch "$out/done"
