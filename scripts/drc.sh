#!/usr/bin/env bash
# Kit DRC (full rule set, --no_density only) on one GDS; writes RESULT: "<errors> <rule:count,...>".
# usage: scripts/drc.sh GDS TOPCELL RUNDIR RESULT      exit 0 clean, 1 violations, 2 tool failure
set -u
gds=$1 top=$2 dir=$3 result=$4
: "${PDK_ROOT:?PDK_ROOT is not set}"
py=${SENREC_KIT_PYTHON:-/opt/eda/bin/python}
[ -x "$py" ] || { echo "drc.sh: kit python '$py' not found" >&2; exit 2; }
rm -rf "$dir"; mkdir -p "$dir"
PDK=ihp-sg13g2 "$py" "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py" \
    --path="$gds" --topcell="$top" --run_dir="$dir" --no_density > "$dir/drc.log" 2>&1
db=$(ls "$dir"/*_full.lyrdb 2>/dev/null | head -1)
if [ -z "$db" ]; then echo "drc.sh: no result database for $top (see $dir/drc.log)" >&2; exit 2; fi
summary=$(grep -o "<category>'[^<]*'</category>" "$db" | sed "s/<category>'//; s/'<\/category>//" | sort | uniq -c | awk '{printf "%s%s:%s", (NR>1?",":""), $2, $1}')
n=$(grep -c "<item>" "$db" || true)
echo "$n ${summary:--}" > "$result.tmp" && mv "$result.tmp" "$result"
[ "$n" = 0 ] && exit 0 || { echo "DRC $top: $n error(s): $summary" >&2; exit 1; }
