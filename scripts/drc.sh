#!/usr/bin/env bash
# Kit DRC (full rule set, --no_density only) on one GDS; writes RESULT: "<errors> <rule:count,...>".
# The run must have held the kit's full rule set: the rules its result database lists (each rule it
# checked, with its value) must be those of scripts/kit_drc_rules.tsv (scripts/drc_rules.py check),
# or there is no RESULT and the exit is 2: a run with a rule deck or a rule left out (--no_feol,
# --no_beol, --disable_extra_rules, --table=..., ...) or another rule's value is no DRC of specification §2.1.
# usage: scripts/drc.sh GDS TOPCELL RUNDIR RESULT      exit 0 clean, 1 violations, 2 tool failure
set -u
gds=$1 top=$2 dir=$3 result=$4
here=$(cd "$(dirname "$0")" && pwd)
rm -f "$result" "$result.tmp"
: "${PDK_ROOT:?PDK_ROOT is not set}"
py=${SENREC_KIT_PYTHON:-/opt/eda/bin/python}
[ -x "$py" ] || { echo "drc.sh: kit python '$py' not found" >&2; exit 2; }
rm -rf "$dir"; mkdir -p "$dir"
PDK=ihp-sg13g2 "$py" "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py" \
    --path="$gds" --topcell="$top" --run_dir="$dir" --no_density > "$dir/drc.log" 2>&1
# the kit merges its decks' databases into *_full.lyrdb; a run of one deck leaves only that deck's
db=$(ls "$dir"/*_full.lyrdb 2>/dev/null | head -1)
[ -n "$db" ] || [ "$(ls "$dir"/*.lyrdb 2>/dev/null | wc -l)" != 1 ] || db=$(ls "$dir"/*.lyrdb)
if [ -z "$db" ]; then echo "drc.sh: no result database for $top (see $dir/drc.log)" >&2; exit 2; fi
if ! "$py" "$here/drc_rules.py" check "$db" "$here/kit_drc_rules.tsv" > "$dir/rules.txt" 2>&1; then
    echo "drc.sh: $top: $(cat "$dir/rules.txt")" >&2; exit 2
fi
summary=$(grep -o "<category>'[^<]*'</category>" "$db" | sed "s/<category>'//; s/'<\/category>//" | sort | uniq -c | awk '{printf "%s%s:%s", (NR>1?",":""), $2, $1}')
n=$(grep -c "<item>" "$db" || true)
echo "$n ${summary:--}" > "$result.tmp" && mv "$result.tmp" "$result"
[ "$n" = 0 ] && exit 0 || { echo "DRC $top: $n error(s): $summary" >&2; exit 1; }
