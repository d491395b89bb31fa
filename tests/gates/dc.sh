#!/usr/bin/env bash
# The DC test of the cells with no logic function (spice/dc_check.py) at each of its limits,
# from both sides (specification §5.6): netlists of ideal elements (tests/cases/gates/dc/) run
# through the real dc_check.py and ngspice. A past case must exit 3 with the FAIL line naming
# its test and no other; an inside case must exit 0. Then a NaN or a figure ngspice did not
# print, one at a time, must fail the test that reads it (dc_check.judge).
# usage: tests/gates/dc.sh OUTDIR      (run from the project root; writes only under OUTDIR)
set -u
O=${1:?usage: tests/gates/dc.sh OUTDIR}
C=tests/cases/gates/dc
mkdir -p "$O"
fail=0
# the failure texts of dc_check.py, one per test
declare -A PAT=([current]='supply current [^;]*, not below' [unloaded]='V unloaded, rail' [loaded]='V at 10 uA, rail'
                [cap]='capacitance [^;]* below the schematic' [cap1f]='capacitance [^;]* below 1e-15 F'
                [transistor]='transistor(s) in a fill cell')
# case ID KIND CELL NETLIST SCHEMATIC WANT: WANT is "pass" or the test that must fail alone
case_() {
    local id=$1 kind=$2 cell=$3 net=$4 sch=$5 want=$6 d out rc k others=''
    d=$O/${id//\//.}
    rm -rf "$d"; mkdir -p "$d"
    out=$(python3 spice/dc_check.py --netlist "$C/$net" --cell "$cell" --kind "$kind" --dir "$d" \
          ${sch:+--schematic "$C/$sch"} 2>&1); rc=$?
    echo "$out" > "$d/dc_check.log"
    out=$(echo "$out" | tr '\n' ' ' | sed 's/ $//')
    if [ "$want" = pass ]; then
        if [ $rc = 0 ]; then echo "ok   gate $id: passes ($out)"
        else echo "FAIL gate $id: exit $rc, want 0: $out"; fail=1; fi
        return
    fi
    for k in "${!PAT[@]}"; do
        [ "$k" != "$want" ] && grep -q -- "${PAT[$k]}" <<< "$out" && others="$others $k"
    done
    if [ $rc != 3 ]; then echo "FAIL gate $id: exit $rc, want 3: $out"; fail=1
    elif ! grep -q -- "^FAIL dc .*${PAT[$want]}" <<< "$out"; then echo "FAIL gate $id: exit 3 but the FAIL line does not name the $want test: $out"; fail=1
    elif [ -n "$others" ]; then echo "FAIL gate $id: exit 3 but other tests failed too ($others): $out"; fail=1
    else echo "ok   gate $id: exit 3, $out"; fi
}
case_ dc-current/past        tie1  tiehi current_past.sp         '' current
case_ dc-current/inside      tie1  tiehi current_inside.sp       '' pass
case_ dc-fill/past           fill  fill1 fill_past.sp            '' current
case_ dc-fill/inside         fill  fill1 fill_inside.sp          '' pass
case_ dc-fill/transistor     fill  fill1 fill_transistor.sp      '' transistor
case_ tie-unloaded/past      tie1  tiehi tie1_unloaded_past.sp   '' unloaded
case_ tie-unloaded/inside    tie1  tiehi tie1_unloaded_inside.sp '' pass
case_ tie0-unloaded/past     tie0  tielo tie0_unloaded_past.sp   '' unloaded
case_ tie0-unloaded/inside   tie0  tielo tie0_unloaded_inside.sp '' pass
case_ tie-loaded/past        tie1  tiehi tie1_loaded_past.sp     '' loaded
case_ tie-loaded/inside      tie1  tiehi tie1_loaded_inside.sp   '' pass
case_ tie0-loaded/past       tie0  tielo tie0_loaded_past.sp     '' loaded
case_ tie0-loaded/inside     tie0  tielo tie0_loaded_inside.sp   '' pass
case_ decap/past             decap decap decap_ext_9p9f.sp decap_sch_10f.sp cap
case_ decap/inside           decap decap decap_ext_10f.sp  decap_sch_10f.sp pass
case_ decap-1fF/past         decap decap decap_0p99f.sp    decap_0p99f.sp   cap1f
case_ decap-1fF/inside       decap decap decap_1p01f.sp    decap_1p01f.sp   pass
# NaN and a figure not printed, one figure at a time on otherwise passing figures: the tests that
# read it must fail, and no other (no KeyError, no pass)
nan_() {  # ID KIND FIGURES(python dict) SCHEMATIC(python dict or None) PATTERN
    local id=$1 out
    out=$(python3 - "$2" "$3" "$4" "$5" <<'EOF' 2>&1
import re, sys
sys.path.insert(0, 'spice')
import dc_check
kind, v, s, pat = sys.argv[1], eval(sys.argv[2]), eval(sys.argv[3]), sys.argv[4]
res, fails = dc_check.judge(kind, v, s)
hit = [f for f in fails if re.search(pat, f)]
print(('caught' if hit and len(hit) == len(fails) else 'NOT caught') + ': ' + ('; '.join(fails) or 'no failure'))
EOF
)
    out=$(echo "$out" | tr '\n' ' ' | sed 's/ $//')
    case "$out" in caught:*) echo "ok   gate $id: ${out#caught: }";; *) echo "FAIL gate $id: $out"; fail=1;; esac
}
N="float('nan')"
nan_ dc-nan/supply-current   tie1  "{'ivdd': $N, 'vout': 1.2, 'vload': 1.2}" None 'supply current nan A'
nan_ dc-nan/tie-unloaded     tie1  "{'ivdd': 0.0, 'vout': $N, 'vload': 1.2}" None 'output nan V unloaded'
nan_ dc-nan/tie-loaded       tie0  "{'ivdd': 0.0, 'vout': 0.0, 'vload': $N}" None 'output nan V at 10 uA'
nan_ dc-nan/decap-extracted  decap "{'ivdd': 0.0, 'c': $N}" "{'c': 1e-14}" 'capacitance nan F below'
nan_ dc-nan/decap-schematic  decap "{'ivdd': 0.0, 'c': 1e-14}" "{'c': $N}" 'capacitance .* schematic nan F'
nan_ dc-missing/supply-current fill "{}" None 'supply current: ngspice printed no ivdd'
nan_ dc-missing/tie-unloaded tie1  "{'ivdd': 0.0, 'vload': 1.2}" None 'output unloaded: ngspice printed no vout'
nan_ dc-missing/tie-loaded   tie1  "{'ivdd': 0.0, 'vout': 1.2}" None 'output at 10 uA: ngspice printed no vload'
nan_ dc-missing/decap-extracted decap "{'ivdd': 0.0}" "{'c': 1e-14}" 'capacitance \(extracted\): ngspice printed no c'
nan_ dc-missing/decap-schematic decap "{'ivdd': 0.0, 'c': 1e-14}" "{}" 'capacitance \(schematic\): ngspice printed no c'
exit $fail
