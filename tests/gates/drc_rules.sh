#!/usr/bin/env bash
# The kit's DRC as scripts/drc.sh runs it must hold the kit's full rule set (specification §2.1:
# run_drc.py, full rule set, --no_density only): scripts/drc.sh refuses (exit 2, no result) a run
# whose result database does not list the rules of scripts/kit_drc_rules.tsv, each with its value
# (scripts/drc_rules.py check).
#   c-feol-drc/*   the given case c-feol-drc (its README read for the damage and the kit's answer):
#                  a GatPoly rectangle on the field of a copy of build/inv/inv.gds, placed from the
#                  GDS (tests/feol_damage.py), through scripts/drc.sh: the README's count and rule
#                  (2, Gat.b); at the kit's Gat.b space (sg13g2_tech_default.json) clean; through a
#                  copy of drc.sh with --no_feol planted: refused, and the kit's own database of
#                  that run holds the README's count for the reduced set (0)
#   planted-*      copies of scripts/drc.sh, each with one deliberate test fault planted
#                  (tests/cases/drc-rules/*.sed: another rule set asked of run_drc.py), on
#                  build/inv/inv.gds: refused with the rules that did not run or ran beyond the list
#   kit            the kit's run_drc.py run here directly (not through drc.sh), --no_density alone,
#                  on build/inv/inv.gds: its database lists the rules of scripts/kit_drc_rules.tsv
#   db-*, ref-*    scripts/drc_rules.py check on the database of build/inv (make's run) and on copies
#                  with one rule left out, one added, one listed twice, one value changed; the
#                  database or the list missing or garbled
# The kit runs (seven, about 45 s of one core each) go in parallel, by nproc.
# usage: tests/gates/drc_rules.sh BUILD SHARED OUTDIR   (from the project root; writes only under OUTDIR)
set -u
B=${1:?usage: tests/gates/drc_rules.sh BUILD SHARED OUTDIR}
SHARED=${2:?usage: tests/gates/drc_rules.sh BUILD SHARED OUTDIR}
O=${3:?usage: tests/gates/drc_rules.sh BUILD SHARED OUTDIR}
: "${PDK_ROOT:?PDK_ROOT is not set}"
CASE=$SHARED/cases/c-feol-drc/README.md
REF=scripts/kit_drc_rules.tsv
KITJSON=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json
py=${SENREC_KIT_PYTHON:-/opt/eda/bin/python}
rm -rf "$O"; mkdir -p "$O"
O=$(cd "$O" && pwd)
fail=0
# ok, bad, one and case_ (tests/gates/lib.sh): logs under $O, failures set fail
. tests/gates/lib.sh
for f in "$CASE" "$B/inv/inv.gds" "$REF" "$KITJSON"; do
    [ -f "$f" ] || { bad drc-rules/files "input $f is missing"; exit 1; }
done
# the merged result database the kit's run_drc.py left in a run folder, or nothing
db_of() { ls "$1"/*_full.lyrdb 2>/dev/null | head -1; }
inv_db=$(db_of "$B/inv/drc")
[ -n "$inv_db" ] || { bad drc-rules/files "no result database of make's DRC run in $B/inv/drc"; exit 1; }

# the given case's README: "GAP WIDTH Y0 Y1 CELL COUNT RULE REDUCED", or exit 1 naming what is missing
read_case() {  # README
    python3 - "$1" <<'EOF'
import re, sys
path = sys.argv[1]
text = ' '.join(open(path, encoding='utf-8').read().split())
want = {
    'the rectangle': r"right edge \+ ([0-9.]+) um\) to \(\+ ([0-9.]+) um\), y ([0-9.]+) to ([0-9.]+) um",
    'the cell': r"a copy of the library's `([A-Za-z0-9_]+)` GDS",
    'the full set\'s answer': r"--no_density`: ([0-9]+) items, category ([A-Za-z0-9.]+)",
    'the reduced set\'s answer': r"with `--no_feol` added: ([0-9]+) items",
}
got = {}
for what, rx in want.items():
    m = re.findall(rx, text)
    if len(m) != 1:
        sys.exit(f'{path}: {what} is not stated once ({len(m)} matches of /{rx}/)')
    got[what] = m[0] if isinstance(m[0], tuple) else (m[0],)
g0, g1, y0, y1 = (float(v) for v in got['the rectangle'])
if not (0 < g0 < g1 and float(y0) < float(y1)):
    sys.exit(f'{path}: the rectangle x +{g0} to +{g1}, y {y0} to {y1} is not a rectangle')
print(g0, round(g1 - g0, 6), y0, y1, got['the cell'][0], *got["the full set's answer"],
      got["the reduced set's answer"][0])
EOF
}
# a run kept for judging: its output in DIR/out, its exit status in DIR/rc; ran shows them again with
# the result file's content in [] (a run that was never made exits 99)
ran() {  # RUNDIR RESULT
    cat "$1/out"; echo "result: [$(cat "$2" 2>/dev/null || echo none)]"; return "$(cat "$1/rc" 2>/dev/null || echo 99)"
}
run_bg() {  # DIR CMD...
    local d=$1; shift
    mkdir -p "$d"
    ( "$@" > "$d/out" 2>&1; echo $? > "$d/rc" ) &
    while [ "$(jobs -rp | wc -l)" -ge "$np" ]; do wait -n; done
}
# a copy of scripts/drc.sh (with drc_rules.py and the list beside it) with a planted fault:
# $O/planted/NAME/drc.sh, or exit 1 when the fault changes nothing in the script
plant() {  # NAME
    local d=$O/planted/$1
    mkdir -p "$d"
    cp scripts/drc_rules.py "$REF" "$d/"
    sed -f "tests/cases/drc-rules/$1.sed" scripts/drc.sh > "$d/drc.sh"
    ! cmp -s scripts/drc.sh "$d/drc.sh"
}
# the result of a refused run must be gone: an earlier one is placed first
stale() { echo "stale result" > "$1"; }
np=$(env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)

# ---- the given case's README, and garbled copies of it ----
if ! spec=$(read_case "$CASE" 2>&1); then bad c-feol-drc/readme "$spec"; exit 1; fi
read -r gap width y0 y1 cell want_n want_rule want_reduced <<< "$spec"
grep -v "right edge + " "$CASE" > "$O/readme-no-rect.md"
sed 's/: 2 items, category Gat.b/: items, category Gat.b/' "$CASE" > "$O/readme-no-count.md"
case_ c-feol-drc/readme-no-rect 1 "the case's README without its rectangle" "the rectangle is not stated once" -- read_case "$O/readme-no-rect.md"
case_ c-feol-drc/readme-no-count 1 "the case's README without the full set's count" "the full set's answer is not stated once" -- read_case "$O/readme-no-count.md"
gat_b=$(python3 -c "import json,sys; print(json.load(open(sys.argv[1]))['drc_rules']['Gat_b'])" "$KITJSON") \
    || { bad c-feol-drc/files "no Gat_b in $KITJSON"; exit 1; }

# ---- the damaged copies (placed from the GDS) ----
kl=scripts/klayout.sh
damage() {  # GAP OUT
    $kl -r tests/feol_damage.py -rd gds="$B/$cell/$cell.gds" -rd cell="$cell" -rd out="$2" \
        -rd gap="$1" -rd width="$width" -rd y0="$y0" -rd y1="$y1"
}
for g in "$gap" "$gat_b"; do
    if ! at=$(damage "$g" "$O/$cell.gap$g.gds" 2>&1); then bad c-feol-drc/damage "tests/feol_damage.py at gap $g: $at"; exit 1; fi
    echo "c-feol-drc: gap $g um: GatPoly edge, rectangle x0 x1 y0 y1 (um): $at"
done

# ---- the kit runs, in parallel ----
stale "$O/past.result"; stale "$O/inside.result"; stale "$O/no_feol.result"
run_bg "$O/run/past"   bash scripts/drc.sh "$O/$cell.gap$gap.gds" "$cell" "$O/drc_past" "$O/past.result"
run_bg "$O/run/inside" bash scripts/drc.sh "$O/$cell.gap$gat_b.gds" "$cell" "$O/drc_inside" "$O/inside.result"
for f in no_feol disable_extra_rules table_main antenna; do
    plant $f || bad "drc-rules/plant-$f" "tests/cases/drc-rules/$f.sed changes nothing in scripts/drc.sh"
done
run_bg "$O/run/no_feol" bash "$O/planted/no_feol/drc.sh" "$O/$cell.gap$gap.gds" "$cell" "$O/drc_no_feol" "$O/no_feol.result"
for f in disable_extra_rules table_main antenna; do
    stale "$O/$f.result"
    run_bg "$O/run/$f" bash "$O/planted/$f/drc.sh" "$B/inv/inv.gds" inv "$O/drc_$f" "$O/$f.result"
done
mkdir -p "$O/drc_kit"
run_bg "$O/run/kit" env PDK=ihp-sg13g2 "$py" "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py" \
    --path="$B/inv/inv.gds" --topcell=inv --run_dir="$O/drc_kit" --no_density
wait

# ---- the given case through scripts/drc.sh ----
case_ c-feol-drc/past 1 "the case's rectangle (gap $gap um) through scripts/drc.sh: the README's $want_n $want_rule" \
    "result: [$want_n $want_rule:$want_n]" -- ran "$O/run/past" "$O/past.result"
case_ c-feol-drc/inside 0 "the rectangle at the kit's Gat.b space ($gat_b um) through scripts/drc.sh: clean" \
    "result: [0 -]" -- ran "$O/run/inside" "$O/inside.result"
case_ c-feol-drc/no-feol 2 "the case through a copy of scripts/drc.sh with --no_feol planted: refused" \
    "rules did not run" "@$O/no_feol.result" -- ran "$O/run/no_feol" "$O/no_feol.result"
items() { local db; db=$(db_of "$1"); [ -n "$db" ] || { echo "no database in $1"; return 2; }; echo "items: [$(grep -c "<item>" "$db")]"; }
case_ c-feol-drc/no-feol-unseen 0 "the kit's database of the --no_feol run holds the README's count for the reduced set" \
    "items: [$want_reduced]" -- items "$O/drc_no_feol"

# ---- other rule sets planted in drc.sh, on inv ----
case_ drc-rules/planted-disable_extra_rules 2 "--disable_extra_rules (no sg13g2_maximal deck): refused" \
    "rules did not run" "@$O/disable_extra_rules.result" -- ran "$O/run/disable_extra_rules" "$O/disable_extra_rules.result"
case_ drc-rules/planted-table_main 2 "--table=main (the kit's table mode): refused" \
    "rules did not run" "@$O/table_main.result" -- ran "$O/run/table_main" "$O/table_main.result"
case_ drc-rules/planted-antenna 2 "--antenna (rules beyond --no_density alone): refused" \
    "rule(s) ran beyond the list" "Ant.a" "@$O/antenna.result" -- ran "$O/run/antenna" "$O/antenna.result"

# ---- the list against the kit's own run ----
kit_db=$(db_of "$O/drc_kit")
case_ drc-rules/kit 0 "the kit's run_drc.py --no_density alone, run here, lists the rules of $REF" \
    "the kit's full rule set, " -- python3 scripts/drc_rules.py check "${kit_db:-$O/drc_kit/none}" "$REF"
grep -v "^Gat\.b	" "$REF" > "$O/ref-drop.tsv"
case_ drc-rules/kit-list-short 1 "the list without Gat.b against the kit's run" \
    "1 rule(s) ran beyond the list: Gat.b" -- python3 scripts/drc_rules.py check "${kit_db:-$O/drc_kit/none}" "$O/ref-drop.tsv"

# ---- scripts/drc_rules.py check on make's database of inv and on copies of it ----
db_edit() {  # OUT PYTHON-EXPR over the category elements list `cs` of root `r` (ElementTree)
    python3 - "$inv_db" "$1" "$2" <<'EOF'
import copy, sys, xml.etree.ElementTree as ET
t = ET.parse(sys.argv[1]); r = t.getroot(); cats = r.find('categories'); cs = cats.findall('category')
byname = {c.findtext('name'): c for c in cs}
exec(sys.argv[3])
t.write(sys.argv[2], encoding='utf-8', xml_declaration=True)
EOF
}
db_edit "$O/db-drop.lyrdb"  "cats.remove(byname['Gat.b'])"
db_edit "$O/db-extra.lyrdb" "n = copy.deepcopy(byname['Gat.b']); n.find('name').text = 'Gat.zz'; cats.append(n)"
db_edit "$O/db-twice.lyrdb" "cats.append(copy.deepcopy(byname['Gat.b']))"
db_edit "$O/db-value.lyrdb" "d = byname['Gat.b'].find('description'); assert '0.18' in d.text; d.text = d.text.replace('0.18', '0.17')"
db_edit "$O/db-empty.lyrdb" "[cats.remove(c) for c in cs]"
head -c 2000 "$inv_db" > "$O/db-cut.lyrdb"
chk() { python3 scripts/drc_rules.py check "$@"; }
case_ drc-rules/db-inside 0 "make's database of inv" "the kit's full rule set, 862 rules" -- chk "$inv_db" "$REF"
case_ drc-rules/db-drop 1 "Gat.b left out" "1 of the kit's 862 rules did not run: Gat.b" -- chk "$O/db-drop.lyrdb" "$REF"
case_ drc-rules/db-extra 1 "a rule Gat.zz added" "1 rule(s) ran beyond the list: Gat.zz" "!did not run" -- chk "$O/db-extra.lyrdb" "$REF"
case_ drc-rules/db-twice 1 "Gat.b listed twice" "1 rule(s) ran twice: Gat.b" "!did not run" -- chk "$O/db-twice.lyrdb" "$REF"
case_ drc-rules/db-value 1 "Gat.b's value 0.17 for 0.18" "rule Gat.b ran as" "!did not run" -- chk "$O/db-value.lyrdb" "$REF"
case_ drc-rules/db-empty 2 "a database without a rule" "no rule at all" -- chk "$O/db-empty.lyrdb" "$REF"
case_ drc-rules/db-cut 2 "a database cut short" "not a readable result database" -- chk "$O/db-cut.lyrdb" "$REF"
case_ drc-rules/db-none 2 "no database" "not a readable result database" -- chk "$O/none.lyrdb" "$REF"
first=$(grep -n -m1 -v '^#' "$REF" | cut -d: -f1)
sed "${first}s/\t/ /" "$REF" > "$O/ref-tab.tsv"
{ cat "$REF"; grep -m1 "^Gat\.b	" "$REF"; } > "$O/ref-twice.tsv"
n_ref=$(wc -l < "$REF")
case_ drc-rules/ref-garbled 2 "the list's first rule without its tab" "$O/ref-tab.tsv:$first: want RULE<tab>DESCRIPTION" -- chk "$inv_db" "$O/ref-tab.tsv"
case_ drc-rules/ref-twice 2 "Gat.b listed twice in the list" "$O/ref-twice.tsv:$((n_ref + 1)): rule Gat.b listed twice" -- chk "$inv_db" "$O/ref-twice.tsv"
case_ drc-rules/ref-none 2 "no list" "drc_rules: $O/none.tsv" -- chk "$inv_db" "$O/none.tsv"
exit $fail
