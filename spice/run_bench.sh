#!/bin/sh
# run_bench.sh SPEC CORNER FAULT OUTDIR [NETLIST [NEXT_NETLIST]] : generate, simulate (ngspice +
# Icarus), check, measure. NETLIST: an extracted netlist of the cell (post-layout bench); without
# it, the schematic. NEXT_NETLIST: a pair bench's driven cell extracted, when another cell.
# Environment: BENCH_T ramp time (default 10n); BENCH_DATA the data inputs' bits instead of the
# spec's (comma-separated, one sequence per data input: bench.py --data); MAX_BALANCE a bound on the input-combination
# spread of the power-clock charge (senrec measure --max-balance).
# Every figure of senrec measure is held to the second code path (spice/second.py) on every run.
# Exit: 0 pass, 3 functional failure (sim-check) or a broken balance bound, anything else: the
# run itself broke. The log says which: "FAIL ..." (sim-check) or "BALANCE BROKEN ..." (measure).
set -u
spec=$1; corner=$2; fault=$3; out=$4; netlist=${5:-}; next=${6:-}
here=$(cd "$(dirname "$0")" && pwd); root=$(dirname "$here")
senrec=${SENREC:-$root/build/cmake/senrec}
mkdir -p "$out" || exit 2
out=$(cd "$out" && pwd)
nl=""; [ -n "$netlist" ] && nl="--netlist $netlist"
[ -n "$next" ] && nl="$nl --next-netlist $next"
for d in $(echo "${BENCH_DATA:-}" | tr ',' ' '); do nl="$nl --data $d"; done
python3 "$here/bench.py" "$spec" --corner "$corner" --fault "$fault" --out "$out" --senrec "$senrec" \
    --T "${BENCH_T:-10n}" $nl || exit 2
sh "$here/spiceinit.sh" > "$out/.spiceinit" || exit 2
(cd "$out" && ngspice -b deck.sp > ngspice.log 2>&1) || { echo "ngspice failed: $out/ngspice.log"; exit 2; }
# ngspice's errors, but for the crossings its measurements did not find (an output rail that does
# not rise again after the last cycle: second.py reads the empty value as no crossing)
grep -i "error" "$out/ngspice.log" | grep -v -e ' : out of interval' -e 'no such variable' | head -3
[ -s "$out/wave.txt" ] || { echo "no waves: $out/ngspice.log"; exit 2; }
iverilog -g2005 -o "$out/tb.vvp" "$out/tb.v" "$root/lib/senrec.v" > "$out/iverilog.log" 2>&1 || { cat "$out/iverilog.log"; exit 2; }
(cd "$out" && vvp -n tb.vvp > vvp.log 2>&1) || { cat "$out/vvp.log"; exit 2; }
"$senrec" sim-check --windows "$out/windows.txt" --wave "$out/wave.txt" --verilog "$out/verilog.txt" --result "$out/result.txt"
rc=$?
[ $rc -eq 0 ] || [ $rc -eq 3 ] || exit $rc
mb=""; [ -n "${MAX_BALANCE:-}" ] && mb="--max-balance $MAX_BALANCE"
"$senrec" measure --spec "$out/measure.txt" --wave "$out/wave.txt" --out "$out/measure.result" $mb
mrc=$?
[ $mrc -eq 0 ] || [ $mrc -eq 3 ] || exit $mrc
# the second code path (every bench): ngspice's own measurements of the run (meas.txt, written by the
# deck) combined by spice/second.py into the same figures; senrec measure's must agree within 1 %
# (spice/second_check.sh). A disagreement, or no meas.txt to compare with, breaks the run (exit 2).
sh "$here/second_check.sh" "$senrec" "$out" || exit 2
[ $rc -eq 0 ] && exit $mrc
exit $rc
