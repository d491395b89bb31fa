#!/usr/bin/env bash
# The harness at every sweep point of the cell benches after extraction (specification §2.4: every
# corner and every T of §4.3) as targets of `senrec targets`: one target a run, BENCH.harness.CORNER.T,
# met when the run's `function` file says PASS (spice/Makefile writes it); the runs are linked where
# senrec targets reads them (OUT/harness/BENCH/sim/post.CORNER.T). A point that fails and is not in
# UNMET, or one in UNMET that passes, or a run without a verdict, fails (exit 3); the rows not met
# are written with their figures to OUT/harness-unmet.txt.
# usage: spice/harness.sh SENREC POST OUT UNMET RUN...     (RUN: BENCH.CORNER.T.none, a folder of POST)
set -u
senrec=$1 post=$2 out=$3 unmet=$4; shift 4
post=$(cd "$post" && pwd) || exit 2   # (the links below are absolute)
rm -rf "$out/harness" "$out/harness.targets" && mkdir -p "$out/harness" || exit 2
for d in "$@"; do
    b=${d%%.*}; r=${d#*.}; c=${r%%.*}; t=${r#*.}; t=${t%.none}
    mkdir -p "$out/harness/$b/sim" && ln -s "$post/$d" "$out/harness/$b/sim/post.$c.$t" || exit 2
    echo "$b.harness.$c.$t $b function post.$c.$t | §2.4 | pass"
done > "$out/harness.targets.tmp" && mv "$out/harness.targets.tmp" "$out/harness.targets" || exit 2
"$senrec" targets --targets "$out/harness.targets" --runs "$out/harness" --unmet "$unmet" --out "$out/harness-unmet.txt" \
    > "$out/harness.log" 2>&1; rc=$?
grep -vE '^(met|unmet) ' "$out/harness.log"
exit $rc
