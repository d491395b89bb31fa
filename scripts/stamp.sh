#!/usr/bin/env bash
# stamp.sh STAGE CMD...: run CMD, append "STAGE start end exit" to $SENREC_TIMES (default
# build/times.log) for the CI summary's wall time per stage; exit with CMD's status.
stage=$1; shift
log=${SENREC_TIMES:-$(dirname "$0")/../build/times.log}
mkdir -p "$(dirname "$log")"
t0=$(date +%s.%N)
"$@"; rc=$?
echo "$stage $t0 $(date +%s.%N) $rc" >> "$log"
exit $rc
