#!/usr/bin/env bash
# The damage tests (tests/run_faults.sh) count a damage as caught only when its check ran:
# with the kit's Python pointing at nothing, the kit's LVS and DRC cannot run, so no LVS or DRC
# damage may be reported caught and the run must fail. Runs against a scratch build folder in
# OUTDIR that holds symlinks to the cell folders run_faults.sh reads (its output goes to
# OUTDIR/build/faults; BUILD is only read).
# usage: tests/gates/faults.sh BUILD OUTDIR      (run from the project root)
set -u
B=${1:?usage: tests/gates/faults.sh BUILD OUTDIR} O=${2:?usage: tests/gates/faults.sh BUILD OUTDIR}
B=$(cd "$B" && pwd)
for c in inv ecrl_inv ecrl_and2; do
    [ -s "$B/$c/$c.gds" ] || { echo "FAIL gate faults/check-not-run: no $B/$c/$c.gds to damage"; exit 1; }
done
rm -rf "$O/build"; mkdir -p "$O/build"
for c in inv ecrl_inv ecrl_and2; do ln -s "$B/$c" "$O/build/$c"; done
SENREC_KIT_PYTHON=/nonexistent bash tests/run_faults.sh "$O/build" > "$O/faults.log" 2>&1; rc=$?
kit=$(grep -cE '^.* (LVS|DRC) +' "$O/faults.log")
bad=$(grep -E '^.* (LVS|DRC) +caught' "$O/faults.log")
noverdict=$(grep -cE '^.* (LVS|DRC) +FAIL: no verdict' "$O/faults.log")
notmade=$(grep -E ' damage +FAIL' "$O/faults.log")
if [ -n "$bad" ]; then
    echo "FAIL gate faults/check-not-run: reported caught without the check: $(echo "$bad" | tr -s ' ' | tr '\n' ';')"; exit 1
elif [ $rc = 0 ]; then
    echo "FAIL gate faults/check-not-run: run_faults.sh exit 0 with the kit's Python missing (see $O/faults.log)"; exit 1
elif [ -n "$notmade" ]; then
    echo "FAIL gate faults/check-not-run: a damaged copy was not made, so its check was not asked: $(echo "$notmade" | tr -s ' ' | tr '\n' ';')"; exit 1
elif [ "$kit" = 0 ] || [ "$noverdict" != "$kit" ]; then
    echo "FAIL gate faults/check-not-run: $kit LVS/DRC case(s), $noverdict of them 'no verdict' (see $O/faults.log)"; exit 1
fi
echo "ok   gate faults/check-not-run: kit Python /nonexistent: exit $rc, $kit LVS/DRC damages all 'no verdict', none caught ($(grep '^faults:' "$O/faults.log"))"
