#!/bin/sh
# run_bench.sh SPEC CORNER FAULT OUTDIR : generate, simulate (ngspice + Icarus), check.
# Exit: 0 pass, 3 functional failure (sim-check), anything else: the run itself broke.
set -u
spec=$1; corner=$2; fault=$3; out=$4
here=$(cd "$(dirname "$0")" && pwd); root=$(dirname "$here")
senrec=${SENREC:-$root/build/cmake/senrec}
mkdir -p "$out" || exit 2
out=$(cd "$out" && pwd)
python3 "$here/bench.py" "$spec" --corner "$corner" --fault "$fault" --out "$out" --senrec "$senrec" || exit 2
sh "$here/spiceinit.sh" > "$out/.spiceinit" || exit 2
(cd "$out" && ngspice -b deck.sp > ngspice.log 2>&1) || { echo "ngspice failed: $out/ngspice.log"; exit 2; }
grep -qi "error" "$out/ngspice.log" && grep -i "error" "$out/ngspice.log" | head -3
[ -s "$out/wave.txt" ] || { echo "no waves: $out/ngspice.log"; exit 2; }
iverilog -g2005 -o "$out/tb.vvp" "$out/tb.v" "$root/lib/senrec.v" > "$out/iverilog.log" 2>&1 || { cat "$out/iverilog.log"; exit 2; }
(cd "$out" && vvp -n tb.vvp > vvp.log 2>&1) || { cat "$out/vvp.log"; exit 2; }
"$senrec" sim-check --windows "$out/windows.txt" --wave "$out/wave.txt" --verilog "$out/verilog.txt" --result "$out/result.txt"
