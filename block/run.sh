#!/usr/bin/env bash
# One step of the block flow in its run folder, logged and timed:
#   block/run.sh RUN STEP CMD...
# runs CMD with SENREC_ROOT, DESIGN (the run folder's name) and RUN set, its output in RUN/STEP.log,
# its wall time in RUN/metrics/STEP.time (reports/block.md); on failure prints the log's tail and
# exits with CMD's status.
set -u
run=$1 step=$2; shift 2
mkdir -p "$run/metrics"
rm -f "$run/metrics/$step.time"
t0=$(date +%s.%N)
SENREC_ROOT=$(cd "$(dirname "$0")/.." && pwd) DESIGN=$(basename "$run") RUN=$run "$@" > "$run/$step.log" 2>&1
rc=$?
if [ $rc != 0 ]; then
    tail -25 "$run/$step.log" >&2
    echo "block: $(basename "$run"): step $step failed (exit $rc, log $run/$step.log)" >&2
    exit $rc
fi
awk -v a="$t0" -v b="$(date +%s.%N)" 'BEGIN {printf "%.1f\n", b - a}' > "$run/metrics/$step.time"
