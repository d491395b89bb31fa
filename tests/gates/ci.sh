#!/usr/bin/env bash
# The gates of CI itself, each shown failing just past its limit and passing just inside
# (docs/gates.md): the harness at every sweep point (spice/harness.sh), the unmet list
# (scripts/unmet.py: CI's time against specification §9.2, an item of docs/unbuilt.txt that is
# built, a source that did not run), the release's refusal (scripts/release.sh) and the committed
# view compared with the regenerated one (scripts/committed.sh).
# usage: tests/gates/ci.sh SENREC OUTDIR      (from the project root; writes only under OUTDIR)
set -u
senrec=$1 out=$2
rm -rf "$out"; mkdir -p "$out"
C=tests/cases/gates/ci
fail=0
ok()  { echo "ok   gate $1: $2"; }
bad() { echo "FAIL gate $1: $2"; fail=1; }

# --- the harness at every sweep point: synthetic runs of a bench x, one passing, one failing
h=$out/harness
mkdir -p "$h/post/x.mos_tt.1n.none" "$h/post/x.mos_ss.1n.none"
echo PASS > "$h/post/x.mos_tt.1n.none/function"
echo FAIL > "$h/post/x.mos_ss.1n.none/function"
echo "FAIL x mos_ss fault=none: 8 windows, 1 failing; high >= 1.0500 V" > "$h/post/x.mos_ss.1n.none/check.log"
: > "$h/none.txt"; echo x.harness.mos_ss.1n > "$h/listed.txt"; printf 'x.harness.mos_ss.1n\nx.harness.mos_tt.1n\n' > "$h/stale.txt"
harness() { bash spice/harness.sh "$senrec" "$h/post" "$h/out" "$h/$1" x.mos_tt.1n.none x.mos_ss.1n.none > "$h/$1.log" 2>&1; }
harness none.txt; rc=$?
[ $rc = 3 ] && grep -q "UNMET-UNLISTED  x.harness.mos_ss.1n" "$h/none.txt.log" \
    && ok harness/past "one sweep point of two fails, unlisted: exit 3, $(grep -m1 UNMET "$h/none.txt.log" | cut -c1-90)" \
    || bad harness/past "exit $rc: $(cat "$h/none.txt.log")"
harness listed.txt; rc=$?
[ $rc = 0 ] && grep -qx 'x.harness.mos_ss.1n (x, specification §2.4 "pass"): measured FAIL x mos_ss fault=none: 8 windows, 1 failing; high >= 1.0500 V' "$h/out/harness-unmet.txt" \
    && ok harness/inside "the failing point listed: exit 0, its row and figure written for the unmet list" \
    || bad harness/inside "exit $rc: $(cat "$h/listed.txt.log" "$h/out/harness-unmet.txt" 2>&1)"
harness stale.txt; rc=$?
[ $rc = 3 ] && grep -q "STALE           x.harness.mos_tt.1n" "$h/stale.txt.log" \
    && ok harness/stale "a listed point that passes: exit 3 (stale)" || bad harness/stale "exit $rc: $(cat "$h/stale.txt.log")"
rm "$h/post/x.mos_tt.1n.none/function"
harness listed.txt; rc=$?
[ $rc = 3 ] && grep -q "DID-NOT-RUN     x.harness.mos_tt.1n" "$h/listed.txt.log" \
    && ok harness/not-run "a point without a verdict: exit 3 (did not run)" || bad harness/not-run "exit $rc: $(cat "$h/listed.txt.log")"

# --- the unmet list: CI's time on 2 cores (§9.2: 60 minutes), from a build that holds nothing
u=$out/unmet; mkdir -p "$u/build"
unmet() { python3 scripts/unmet.py --build "$u/build" --out "$u/$1.md" "${@:2}" > "$u/$1.log" 2>&1; }
unmet past --wall 3601 --cores 2; rc=$?
[ $rc = 0 ] && grep -q '^| [0-9]* | §9.2 | CI on a clean clone | 60 min 1 s on 2 cores |' "$u/past.md" \
    && ok citime/past "3601 s on 2 cores: the §9.2 row is listed" || bad citime/past "exit $rc: $(grep '§9.2' "$u/past.md"; cat "$u/past.log")"
unmet inside --wall 3600 --cores 2; rc=$?
[ $rc = 0 ] && ! grep -q '§9.2' "$u/inside.md" && ok citime/inside "3600 s on 2 cores: no §9.2 row" \
    || bad citime/inside "exit $rc: $(grep '§9.2' "$u/inside.md")"
unmet cores --wall 3601 --cores 3; rc=$?
[ $rc = 0 ] && ! grep -q '§9.2' "$u/cores.md" && ok citime/cores "3601 s on 3 cores: no §9.2 row (the limit is for 2 cores)" \
    || bad citime/cores "exit $rc"
# ... a source that did not run is a row (the build above holds no target run)
grep -q '| did not run (spice/unmet.txt missing) |' "$u/inside.md" && grep -q '| §2.1 | inv: kit DRC | not run |' "$u/inside.md" \
    && ok unmet/not-run "a build with no runs: the targets and the cells' DRC listed as not run" \
    || bad unmet/not-run "$(head -20 "$u/inside.md")"
# ... an item of the unbuilt list that is built is refused as stale; one that is not is a row
unmet stale --unbuilt $C/unbuilt_stale.txt; rc=$?
[ $rc = 3 ] && grep -q "unbuilt_stale.txt:2: readme is built (exists:README.md holds): delete the line" "$u/stale.log" && [ ! -e "$u/stale.md" ] \
    && ok unmet/stale "an unbuilt item whose proof holds: exit 3, named by file:line, no list written" \
    || bad unmet/stale "exit $rc: $(cat "$u/stale.log")"
unmet open --unbuilt $C/unbuilt_open.txt; rc=$?
[ $rc = 0 ] && grep -q '| nokit-views | not built: views for the nokit corner | built |' "$u/open.md" \
    && ok unmet/inside "an unbuilt item whose proof does not hold: listed" || bad unmet/inside "exit $rc: $(cat "$u/open.log")"
# ... the damages that only LVS sees (§2.12): not run is a row; a case that failed is a row of its cell,
# and a cell with devices that no case covered is named (the build above ran none)
grep -q '| §2.12 | damages that only LVS sees | did not run (lvs-only/result.txt missing) |' "$u/inside.md" \
    && ok unmet/lvs-only-not-run "no LVS-only run: the §2.12 row says it did not run" \
    || bad unmet/lvs-only-not-run "$(grep '§2.12' "$u/inside.md")"
mkdir -p "$u/build/lvs-only"
printf 'lvs-tol/past-w-up inv fail MN1 W 0.74 -> 0.7400007474: NOT CAUGHT\nlvs-wl/past-buf-w buf pass MN1 W\nlvs-ports/past-serial_adder-ecrl_inv ecrl_inv pass x\n' \
    > "$u/build/lvs-only/result.txt"
unmet lvsfail; rc=$?
[ $rc = 0 ] && grep -q '| §2.12 | inv: lvs-tol/past-w-up | fails: MN1 W 0.74 -> 0.7400007474: NOT CAUGHT |' "$u/lvsfail.md" \
    && grep -q "| §2.12 | one device's W or L just past the LVS tolerance: inv, tiehi," "$u/lvsfail.md" \
    && grep "| §2.12 | two ports exchanged in the .SUBCKT line a block reads: " "$u/lvsfail.md" | grep -v ecrl_inv | grep -q 'inv, buf,' \
    && ok unmet/lvs-only-fail "a failed LVS-only case is a row of its cell; cells no case covered are named" \
    || bad unmet/lvs-only-fail "exit $rc: $(grep '§2.12' "$u/lvsfail.md"; cat "$u/lvsfail.log")"
rm -rf "$u/build/lvs-only"
# ... §2.9: a library cell counts as in a routed block when a design of block/designs.txt that placed
# it (metrics/place.txt, whatever its instances are named) signed off: DEF, DRT 0, DRC 0, LVS match.
# The first design places ecrl_inv and fill1, the second nsrb_buf and fill4 (as rev_chain6's u1..u6);
# each term of the verdict fails alone in each design, and a garbled DRC result counts as not run
read -r d1 d2 <<< "$(awk '!/^#/ && NF {print $1}' block/designs.txt | head -2 | tr '\n' ' ')"
signed() {  # DESIGN CELL...: a run folder that signed off, placing each CELL
    local r=$u/build/block/$1; rm -rf "$r"; mkdir -p "$r/metrics"; : > "$r/$1.def"
    shift; for c in "$@"; do echo "cell:$c 6"; done > "$r/metrics/place.txt"
    echo "drt_violations 0" > "$r/metrics/route.txt"; echo "0 errors" > "$r/drc.result"; echo match > "$r/lvs.result"
}
notin() {  # LIST CELL...: the no-block row names no CELL
    ! grep '| §2.9 | cells in no routed block: ' "$u/$1.md" | grep -qE "[ ,]($(echo "${@:2}" | tr ' ' '|'))(,| \|)"
}
hasrow() {  # LIST DESIGN WHY CELL...: the design's row with WHY, and the no-block row naming each CELL
    local row; row=$(grep '| §2.9 | cells in no routed block: ' "$u/$1.md")
    grep -qF "| §2.9 | block $2 (block/designs.txt:" "$u/$1.md" && grep "| §2.9 | block $2 " "$u/$1.md" | grep -qF "$3" || return 1
    for c in "${@:4}"; do echo "$row" | grep -qE "[ ,]$c(,| \|)" || return 1; done
    [ "$(grep -c '| §2.9 | block ' "$u/$1.md")" = 1 ]
}
both() { signed "$d1" ecrl_inv fill1; signed "$d2" nsrb_buf fill4; }
both
unmet blocks; rc=$?
[ $rc = 0 ] && notin blocks ecrl_inv fill1 nsrb_buf fill4 && ! grep -q '| §2.9 | block ' "$u/blocks.md" && grep -q '| §2.9 | cells in no routed block: inv, buf,' "$u/blocks.md" \
    && ! grep '| §1.5 | row §1.5: nsrb_buf |' "$u/blocks.md" | grep -q '§2.9' \
    && ok unmet/block-inside "$d1 and $d2 signed off: their cells (nsrb_buf, ecrl_inv, fill1, fill4) in no §2.9 row, nor in their §1 rows' §2.9; inv listed" \
    || bad unmet/block-inside "exit $rc: $(grep -E '§2.9|§1.5 ' "$u/blocks.md"; cat "$u/blocks.log")"
for d in "$d1" "$d2"; do
    if [ "$d" = "$d1" ]; then own="ecrl_inv fill1" other="nsrb_buf fill4"; else own="nsrb_buf fill4" other="ecrl_inv fill1"; fi
    for term in def drt drc lvs place garbled; do
        both; r=$u/build/block/$d
        case $term in
            def) rm "$r/$d.def"; why="no routed DEF" ;;
            drt) echo "drt_violations 1" > "$r/metrics/route.txt"; why="detailed routing 1 violations" ;;
            drc) echo "1 errors" > "$r/drc.result"; why="kit DRC 1 errors" ;;
            lvs) echo mismatch > "$r/lvs.result"; why="kit LVS mismatch" ;;
            place) rm "$r/metrics/place.txt"; why="no cell counted by the place step" ;;
            garbled) echo "errors" > "$r/drc.result"; why="kit DRC errors" ;;
        esac
        unmet "block-$term-$d"; rc=$?
        # shellcheck disable=SC2086
        [ $rc = 0 ] && hasrow "block-$term-$d" "$d" "$why" $own && notin "block-$term-$d" $other \
            && ok "unmet/block-$term-$d" "$d alone with $why: its row, and its cells ($own) in the no-block row; $other not" \
            || bad "unmet/block-$term-$d" "exit $rc: $(grep '§2.9' "$u/block-$term-$d.md"; cat "$u/block-$term-$d.log")"
    done
done
rm -rf "$u/build/block"

# --- the CI summary's verdict: a build where no stage ran fails (zero runs never match zero expected)
mkdir -p "$out/empty"
UNMET_MD=$out/empty/unmet.md bash scripts/ci_summary.sh "$out/empty" inv > "$out/summary.log" 2>&1; rc=$?
[ $rc != 0 ] && grep -q "^unmet figures" "$out/summary.log" \
    && ok summary/not-run "a build where nothing ran: the summary fails (exit $rc) and still prints the unmet list" \
    || bad summary/not-run "exit $rc: $(tail -3 "$out/summary.log")"

# --- the release: refused while the list holds one row, cut when it holds none
r=$out/release
bash scripts/release.sh $C/unmet_one.md "$r/one" > "$r.one.log" 2>&1; rc=$?
[ $rc = 3 ] && grep -q "holds 1 unmet row" "$r.one.log" && grep -q "1 §9.2 CI on a clean clone" "$r.one.log" && [ ! -e "$r/one" ] \
    && ok release/past "one unmet row: refused, the row named, nothing written" || bad release/past "exit $rc: $(cat "$r.one.log")"
bash scripts/release.sh $C/unmet_none.md "$r/none" > "$r.none.log" 2>&1; rc=$?
[ $rc = 0 ] && ls "$r/none"/senrec-*.tar.gz > /dev/null 2>&1 \
    && ok release/inside "no unmet row: $(cat "$r.none.log" | sed "s|$out/||")" || bad release/inside "exit $rc: $(cat "$r.none.log")"
bash scripts/release.sh "$r/nolist.md" "$r/nolist" > "$r.nolist.log" 2>&1; rc=$?
[ $rc = 1 ] && [ ! -e "$r/nolist" ] && ok release/not-run "no unmet list: refused ($(head -1 "$r.nolist.log" | sed "s|$out/||"))" \
    || bad release/not-run "exit $rc: $(cat "$r.nolist.log")"

# --- a committed view against the regenerated one: one coordinate 0.005 um off fails, equal passes
if git rev-parse --git-dir > /dev/null 2>&1 && git cat-file -e HEAD:lib/senrec.lef 2>/dev/null; then
    git show HEAD:lib/senrec.lef > "$out/same.lef"
    awk -v dx=0.005 -f tests/lef_move_pin.awk "$out/same.lef" > "$out/off.lef" 2> /dev/null
    bash scripts/committed.sh lib/senrec.lef "$out/off.lef" > "$out/off.log" 2>&1; rc=$?
    [ $rc = 1 ] && grep -q "differs from the committed" "$out/off.log" \
        && ok committed/past "one LEF pin rectangle moved 0.005 um: $(head -1 "$out/off.log" | sed "s|$out/||")" || bad committed/past "exit $rc: $(cat "$out/off.log")"
    bash scripts/committed.sh lib/senrec.lef "$out/same.lef" > "$out/same.log" 2>&1; rc=$?
    [ $rc = 0 ] && ok committed/inside "the committed LEF itself: equal" || bad committed/inside "exit $rc: $(cat "$out/same.log")"
else
    bad committed/past "not a git checkout with lib/senrec.lef committed"
fi
exit $fail
