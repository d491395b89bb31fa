#!/bin/sh
# run_cmos.sh SENREC DIR CMOS_BENCH_ARGS..: one static CMOS bench in the folder DIR: the deck
# (spice/cmos_bench.py with the arguments given), ngspice (one thread), senrec measure, and the
# second code path: ngspice's own measurements (DIR/meas.txt) combined by spice/second.py, every
# figure of senrec measure's held to it within 1 % (senrec agree).
# Exit 0 when the output switched and the two paths agree; 2 otherwise, the log saying which.
set -u
senrec=$1 dir=$2; shift 2
here=$(cd "$(dirname "$0")" && pwd)
rm -rf "$dir" && mkdir -p "$dir" || exit 2
python3 "$here/cmos_bench.py" "$@" --dir "$dir" || { echo "cmos_bench.py failed: $dir"; exit 2; }
sh "$here/spiceinit.sh" > "$dir/.spiceinit" || exit 2
(cd "$dir" && ngspice -b deck.sp > ngspice.log 2>&1) || { echo "ngspice failed: $dir/ngspice.log"; exit 2; }
"$senrec" measure --spec "$dir/measure.txt" --wave "$dir/wave.txt" --out "$dir/measure.result" > "$dir/measure.log" 2>&1 \
    || { cat "$dir/measure.log"; echo "senrec measure failed: $dir"; exit 2; }
cat "$dir/measure.log"
grep -q '^delay_count [1-9]' "$dir/measure.result" || { echo "no output transition: $dir"; exit 2; }
sh "$here/second_check.sh" "$senrec" "$dir" || exit 2
