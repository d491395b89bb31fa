#!/bin/sh
# second_check.sh SENREC DIR: a bench run's figures held to the second code path. DIR holds the
# run's measure.result (senrec measure) and meas.txt (ngspice's own measurements, written by the
# deck: spice/second.py control); second.py combines meas.txt into DIR/second.result and senrec
# agree requires every figure of spice/second.py keys and every row of the charge by input
# combination within 1 % (DIR/agree.log).
# --floor 1e-18: two values within 1e-18 of each other agree although more than 1 % apart (a leakage
# energy of 1e-19 J per cycle, or a charge of that size, is nil; its relative difference means
# nothing); every figure a report gives is far above it (energies from 1e-15 J, charges from 1e-15 C).
# Exit 0 they agree; 3 they disagree (agree.log printed); 2 no meas.txt, or one second.py cannot
# read: the comparison could not be made, which is never a pass.
set -u
senrec=$1 dir=$2
here=$(cd "$(dirname "$0")" && pwd)
[ -s "$dir/meas.txt" ] || { echo "no ngspice measurements (meas.txt): $dir/ngspice.log"; exit 2; }
python3 "$here/second.py" figures "$dir/meas.txt" --out "$dir/second.result" > "$dir/second.log" 2>&1 \
    || { cat "$dir/second.log"; echo "the second code path could not read ngspice's measurements: $dir"; exit 2; }
"$senrec" agree --within 0.01 --floor 1e-18 --keys "$(python3 "$here/second.py" keys)" --rows data \
    "$dir/measure.result" "$dir/second.result" > "$dir/agree.log" 2>&1
rc=$?
case $rc in
    0) exit 0 ;;
    3) cat "$dir/agree.log"; echo "senrec measure and the second code path (ngspice's own measurements) disagree: $dir"; exit 3 ;;
    *) cat "$dir/agree.log"; echo "senrec agree could not compare: $dir"; exit 2 ;;
esac
