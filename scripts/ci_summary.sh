#!/usr/bin/env bash
# The CI summary table (end of `make test`): cells rebuilt, DRC-clean, LVS-clean, simulation-
# matched, damage cases caught out of made, and wall time per stage (from build/times.log,
# written by scripts/stamp.sh). usage: scripts/ci_summary.sh BUILD CELL...
# Exit 1 if any count falls short (the stages themselves have already failed the run then).
B=$1; shift
cells=("$@"); n=${#cells[@]}
gds=0 drc=0 lvs=0 pins=0 pex=0
for c in "${cells[@]}"; do
    [ -s "$B/$c/$c.gds" ] && gds=$((gds+1))
    [ "$(cut -d' ' -f1 "$B/$c/drc.result" 2>/dev/null)" = 0 ] && drc=$((drc+1))
    case "$(cat "$B/$c/lvs.result" 2>/dev/null)" in match|empty-ok) lvs=$((lvs+1));; esac
    [ -s "$B/$c/pex/$c.pex.sp" ] && pex=$((pex+1))
done
abut=$(cut -d' ' -f1 "$B/abut/drc.result" 2>/dev/null)
sch=$(ls -d "$B"/spice/*.none/ok 2>/dev/null | wc -l)
# the runs the post-layout Makefile made this time (spice/Makefile writes the list)
exp=$B/spice/post/expected.txt
postb=$(grep -c '\.10n\.none/done$' "$exp" 2>/dev/null); post=0
for f in $(grep '\.10n\.none/done$' "$exp" 2>/dev/null); do [ -e "$f" ] && post=$((post+1)); done
# our static CMOS cells through the same harness (cmos.<cell>.<corner> with a windows file)
for d in "$B"/spice/post/cmos.*.mos_*; do
    [ -f "$d/windows.txt" ] || continue; postb=$((postb+1))
    [ -e "$d/done" ] && grep -q '^PASS' "$d/check.log" 2>/dev/null && post=$((post+1))
done
# cells with no logic: the stated DC test (spice/dc_check.py) on the extracted netlist
dcb=$(grep -c '/dc\..*\.none/done$' "$exp" 2>/dev/null); dc=0
for f in $(grep '/dc\..*\.none/done$' "$exp" 2>/dev/null); do [ -e "$f" ] && dc=$((dc+1)); done
fl=$(grep -h "^faults:" "$B/faults.log" 2>/dev/null | sed 's/faults: \([0-9]*\) of \([0-9]*\).*/\1 \2/')
fc=${fl% *}; fm=${fl#* }
sf=$(ls -d "$B"/spice/*/caught 2>/dev/null | wc -l); sfm=$(ls -d "$B"/spice/*.swap "$B"/spice/*.iso 2>/dev/null | wc -l)
pfm=$(grep -cE '\.(swap|iso|cut|dummy|damaged)/done$' "$exp" 2>/dev/null); pf=0
for f in $(grep -E '\.(swap|iso|cut|dummy|damaged)/done$' "$exp" 2>/dev/null); do [ -e "$f" ] && pf=$((pf+1)); done
lef=$(grep -c "^ok   lef-check caught" "$B/lef-test.log" 2>/dev/null); xor=$(grep -c "^ok   xor caught" "$B/xor.log" 2>/dev/null)
# the power-clock straps (tests/run_straps.sh): every check, and the damaged copy shorted through a strap
st=$(grep -c "^ok " "$B/straps.log" 2>/dev/null); stn=$(grep -cE "^(ok|FAIL) " "$B/straps.log" 2>/dev/null)
sd=$(grep -c "^ok .* damaged" "$B/straps.log" 2>/dev/null)
# the blocks (tests/run_block.sh): sign-off checks, and the damaged copies each caught by LVS
bk=$(grep -c "^ok " "$B/block.log" 2>/dev/null); bkn=$(grep -cE "^(ok|FAIL) " "$B/block.log" 2>/dev/null)
bd=$(grep -c "^ok .* damaged" "$B/block.log" 2>/dev/null); bdn=$(grep -cE "^(ok|FAIL) .*damaged" "$B/block.log" 2>/dev/null)
# the blocks after extraction (tests/run_block_sim.sh): function, second path, targets, damage
bs=$(grep -c "^ok " "$B/block-sim.log" 2>/dev/null); bsn=$(grep -cE "^(ok|FAIL) " "$B/block-sim.log" 2>/dev/null)
bsd=$(grep -c "^ok .*damage" "$B/block-sim.log" 2>/dev/null); bsdn=$(grep -cE "^(ok|FAIL) .*damage" "$B/block-sim.log" 2>/dev/null)
# the damages that only LVS sees (tests/run_lvs_only.sh, specification §2.12)
lo=$(grep -c "^ok " "$B/lvs-only.log" 2>/dev/null); lon=$(grep -cE "^(ok|FAIL) " "$B/lvs-only.log" 2>/dev/null)
# the generator test cells (tests/run_gen.sh): routed from plain generator inputs, DRC, LVS, width
gk=$(grep -v "gen gate" "$B/gen.log" 2>/dev/null | grep -c "^ok "); gkn=$(grep -v "gen gate" "$B/gen.log" 2>/dev/null | grep -cE "^(ok|FAIL) ")
gg=$(grep -c "^ok   gen gate" "$B/gen.log" 2>/dev/null); ggn=$(grep -cE "^(ok|FAIL) +gen gate" "$B/gen.log" 2>/dev/null)
# the README's figures against this run's reports (make readme, scripts/readme_figures.py)
rf=$(sed -n 's/^readme figures: \([0-9]*\) figures equal.*/\1/p' "$B/readme.log" 2>/dev/null)
caught=$(( ${fc:-0} + sf + pf + lef + xor + sd + bd + bsd )); made=$(( ${fm:-0} + sfm + pfm + 3 + bdn + bsdn ))
printf '\n== senrec CI summary ==\n'
printf '%-44s %s\n' "cells rebuilt from source (GDS)" "$gds of $n"
printf '%-44s %s\n' "DRC-clean (run_drc.py --no_density)" "$drc of $n, each holding the kit's $(grep -vc "^#" scripts/kit_drc_rules.tsv) rules; abutment array: ${abut:-?} errors"
printf '%-44s %s\n' "LVS-clean (kit LVS vs hand CDL; fills: empty-ok)" "$lvs of $n"
printf '%-44s %s\n' "extracted (Magic, parasitic C)" "$pex of $n"
printf '%-44s %s\n' "simulation-matched, schematic (tt, ss)" "$sch benches x corners"
printf '%-44s %s\n' "simulation-matched, extracted (tt, ss)" "$post of $postb bench x corner runs"
printf '%-44s %s\n' "DC test, no-logic cells, extracted (tt, ss)" "$dc of ${dcb:-0} runs"
printf '%-44s %s\n' "power-clock straps (strap-check, DRC, LVS)" "${st:-0} of ${stn:-0} checks pass"
printf '%-44s %s\n' "blocks (DRT 0, kit DRC 0, deep LVS, damages)" "${bk:-0} of ${bkn:-0} checks pass (reports/block.md)"
printf '%-44s %s\n' "blocks after extraction (function, kpex, targets)" "${bs:-0} of ${bsn:-0} checks pass (reports/block.md)"
printf '%-44s %s\n' "damages only LVS sees (W/L, port order)" "${lo:-0} of ${lon:-0} checks pass"
printf '%-44s %s\n' "generator test cells (ladder alone, DRC, LVS)" "${gk:-0} of ${gkn:-0} cells pass, width gate ${gg:-0} of ${ggn:-0} cases (reports/generator.md)"
printf '%-44s %s\n' "README figures (equal to this run's reports)" "${rf:-not checked}"
printf '%-44s %s\n' "damage cases caught" "$caught of $made (layout ${fc:-?}/${fm:-?}, schematic $sf/$sfm, post-layout $pf/$pfm, LEF $lef/1, XOR $xor/1, strap short $sd/1, block ${bd:-0}/${bdn:-0}, block bench ${bsd:-0}/${bsdn:-0})"
# per stage, longest wall time first: stage, wall s (first start to last end), summed s, runs; printed
# here and written into build/ci-time.md below
stages=$(awk '{ s=$1; if (!(s in a) || $2 < a[s]) a[s]=$2; if (!(s in z) || $3 > z[s]) z[s]=$3; t[s]+=$3-$2; n[s]++ }
              END { for (s in a) printf "%s %.1f %.1f %d\n", s, z[s]-a[s], t[s], n[s] }' "$B/times.log" 2>/dev/null | sort -k2 -nr)
if [ -n "$stages" ]; then
    printf '\n%-14s %10s %12s %6s\n' stage "wall s" "summed s" runs
    printf '%s\n' "$stages" | awk '{ printf "%-14s %10s %12s %6s\n", $1, $2, $3, $4 }'
fi
# the run's wall time, first stage to last (a clean clone's build/times.log holds this run alone),
# against specification §9.2 (60 minutes on 2 cores), on the cores it had
cores=$(env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
wall=$(awk 'NR == 1 || $2 < a { a = $2 } NR == 1 || $3 > z { z = $3 } END { if (NR) printf "%.0f", z - a }' "$B/times.log" 2>/dev/null)
[ -n "$wall" ] && printf '
wall time, first stage to last: %d min %d s on %d cores (specification §9.2: 60 minutes on 2 cores)
' \
    $((wall / 60)) $((wall % 60)) "$cores"
# the run's time as a file (build/ci-time.md): the commit, date, cores, wall time, its verdict against
# specification §9.2 and the stages; the clean-clone run's copy is committed as reports/ci-time.md
if [ -n "$wall" ]; then
    commit=$(git rev-parse --short HEAD 2>/dev/null || echo none)
    # (reports/ are rewritten by the run itself: a change elsewhere is one the commit does not hold)
    [ -n "$(git status --porcelain --untracked-files=no -- . ':!reports' 2>/dev/null)" ] && commit="$commit (with uncommitted changes)"
    if [ "$cores" -gt 2 ]; then verdict="not judged (§9.2 is for 2 cores)"
    elif [ "$wall" -le 3600 ]; then verdict="within"; else verdict="over"; fi
    {
        printf '# CI time

Written by scripts/ci_summary.sh at the end of `make test` (as build/ci-time.md) from the run'"'"'s
'
        printf 'build/times.log (scripts/stamp.sh: each stage'"'"'s start and end). The copy committed as
'
        printf 'reports/ci-time.md is that of a clean-clone run of `.ci/run` (empty HOME, ../shared beside it),
'
        printf 'copied whole. Wall time: first stage start to last stage end. Specification §9.2: 60 minutes on 2 cores.

'
        printf '| commit | date (UTC) | cores | command | wall | specification §9.2 |
|---|---|---|---|---|---|
'
        printf '| %s | %s | %d | make -j%d test | %d min %d s | %s |

' "$commit" "$(date -u +%F)" "$cores" "$cores" \
            $((wall / 60)) $((wall % 60)) "$verdict"
        printf '| stage | wall s | summed s | runs |
|---|---|---|---|
'
        printf '%s\n' "$stages" | awk '{ printf "| %s | %s | %s | %s |\n", $1, $2, $3, $4 }'
    } > "$B/ci-time.md.tmp" && mv "$B/ci-time.md.tmp" "$B/ci-time.md"
fi
# the one list of unmet figures (specification §9.1): scripts/unmet.py writes reports/unmet.md from
# every source (the cells outside the library, the benches, the targets, the generator's cells, what is
# not built yet, this run's time against §9.2) and it is printed last, a row a line
um=${UNMET_MD:-reports/unmet.md}   # (the gates' own case writes elsewhere)
echo
if python3 scripts/unmet.py --build "$B" --out "$um" ${wall:+--wall "$wall" --cores "$cores"} > "$B/unmet.log" 2>&1; then
    cat "$B/unmet.log"
    unmet_ok=1
else
    cat "$B/unmet.log"; echo "the unmet list was not written (scripts/unmet.py)"; unmet_ok=0
fi
[ -f "$B/spice/unmet.txt" ] || echo "the cells' targets did not run (build/spice/unmet.txt missing)"
# (a count of zero runs is a stage that did not run: it fails, it does not match zero expected)
[ "$unmet_ok" = 1 ] && [ "${rf:-0}" -gt 0 ] && [ "${postb:-0}" -gt 0 ] && [ "${dcb:-0}" -gt 0 ] && [ "${sch:-0}" -gt 0 ] && [ "$made" -gt 0 ] && [ -f "$B/spice/unmet.txt" ] && [ "${bsn:-0}" -gt 0 ] && [ "$bs" = "$bsn" ] && [ "${lon:-0}" -gt 0 ] && [ "$lo" = "$lon" ] && [ "${stn:-0}" -gt 0 ] && [ "$st" = "$stn" ] && [ "${gkn:-0}" -gt 0 ] && [ "$gk" = "$gkn" ] && [ "${ggn:-0}" -gt 0 ] && [ "$gg" = "$ggn" ] && [ "${bkn:-0}" -gt 0 ] && [ "$bk" = "$bkn" ] && [ $gds = $n ] && [ $drc = $n ] && [ $lvs = $n ] && [ "$abut" = 0 ] && [ $post = $postb ] && [ "$dc" = "${dcb:-0}" ] && [ $caught = $made ]
