#!/usr/bin/env bash
# The twin-rails check (tests/check_twins.py, as `make twins` runs it) at its limit
# (specification §5.6), on copies of routed plans with twins written into OUTDIR:
#   twins/past         lpal_inv (BUILD) with one mirrored device moved by one placement grid step
#                      (col_pitch): fails naming that device, and no other
#   twins/past-mfg     the same device moved by one manufacturing grid step (mfg_grid): fails the same
#   twins/shape-past   one twin-rail Metal1 shape outside the band moved by mfg_grid: fails naming it
#   twins/inside       the plan unchanged: passes
#   twins/cdl-past, twins/cdl-inside   the same two on tests/cases/cdl/twins.* placed and routed
#                      by `senrec place-route` into OUTDIR (as tests/run_unit.sh does)
# usage: tests/gates/twins.sh BUILD OUTDIR [SENREC]   (run from the project root; writes only under OUTDIR)
set -u
B=${1:?usage: tests/gates/twins.sh BUILD OUTDIR [SENREC]} O=${2:?usage: tests/gates/twins.sh BUILD OUTDIR [SENREC]}
senrec=${3:-$B/cmake/senrec}
rm -rf "$O"; mkdir -p "$O"
fail=0
# copy PLAN to OUT with WHAT moved by STEP um: WHAT = device (the first mirrored device by name)
# or shape (the first twin-rail Metal1 shape wholly outside the band); prints what was moved
move() {  # PLAN OUT WHAT STEP
    python3 - "$@" <<'EOF'
import json, sys
src, out, what, step = sys.argv[1], sys.argv[2], sys.argv[3], float(sys.argv[4])
p = json.load(open(src))
tw = p['twins']
A, band = tw['axis_x'], tw['band_um']
if what == 'device':
    name = sorted(tw['mirror'])[0]
    d = next(d for d in p['devices'] if d['name'] == name)
    old = d['x']
    d['x'] = round(old + step, 6)
    print(f'device {name} x {old} -> {d["x"]}')
else:
    nets = {n for pair in tw['pairs'] for n in pair}
    s = next(s for s in p['shapes'] if s['layer'] == 'Metal1' and s['net'] in nets
             and not (s['box'][0] < A + band and s['box'][2] > A - band))
    old = list(s['box'])
    s['box'] = [round(old[0] + step, 6), old[1], round(old[2] + step, 6), old[3]]
    print(f'Metal1 {s["net"]} {old} -> {s["box"]}')
json.dump(p, open(out, 'w'))
EOF
}
T() { python3 -c "import sys; sys.path.insert(0, 'klayout'); import template; print(template.load()['$1'])"; }
colp=$(T col_pitch) grid=$(T mfg_grid)
# run the check on PLAN: ID PLAN WANT(pass|fail) [MUST EVERY]: a failing run must print an
# offender line holding MUST (fixed string) and every offender line must name the word EVERY
check() {
    local id=$1 plan=$2 want=$3 must=${4:-} every=${5:-} out rc offenders summary
    out=$(python3 tests/check_twins.py "$plan" 2>&1); rc=$?
    echo "$out" > "$O/${id//\//.}.log"
    summary=$(echo "$out" | tail -1 | sed 's/^[^:]*: //')
    offenders=$(echo "$out" | sed '$d' | sed 's/^[^:]*: //')
    if [ $want = pass ]; then
        if [ $rc = 0 ] && [ -z "$offenders" ]; then echo "ok   gate $id: exit 0, $summary"
        else echo "FAIL gate $id: exit $rc, want 0: $(echo "$out" | tr '\n' ' ')"; fail=1; fi
    elif [ $rc != 1 ]; then echo "FAIL gate $id: exit $rc, want 1: $(echo "$out" | tr '\n' ' ')"; fail=1
    elif ! echo "$offenders" | grep -qF -- "$must"; then
        echo "FAIL gate $id: no offender '$must': $(echo "$offenders" | tr '\n' ';')"; fail=1
    elif echo "$offenders" | grep -qvw -- "$every"; then
        echo "FAIL gate $id: an offender other than $every: $(echo "$offenders" | tr '\n' ';')"; fail=1
    else echo "ok   gate $id: exit 1, $(echo "$offenders" | grep -F -- "$must" | head -1) ($summary)"; fi
}
# moved device: "device NAME x OLD -> NEW" -> the offender line check_twins.py prints for it
dev_line() { echo "$1" | awk '{print "device " $2 " at x=" $6}'; }
# lpal_inv, routed in BUILD
P=$B/lpal_inv/lpal_inv.plan.json
if [ ! -s "$P" ]; then
    for id in past past-mfg shape-past inside; do echo "FAIL gate twins/$id: no routed plan $P"; done; fail=1
else
    cp "$P" "$O/lpal_inv.inside.plan.json"
    for c in past:$colp past-mfg:$grid; do
        m=$(move "$P" "$O/lpal_inv.${c%%:*}.plan.json" device "${c#*:}")
        check twins/${c%%:*} "$O/lpal_inv.${c%%:*}.plan.json" fail "$(dev_line "$m")" "$(echo "$m" | cut -d' ' -f2)"
    done
    m=$(move "$P" "$O/lpal_inv.shape-past.plan.json" shape "$grid")
    check twins/shape-past "$O/lpal_inv.shape-past.plan.json" fail "Metal1 $(echo "$m" | cut -d' ' -f2) $(echo "$m" | sed 's/.*-> //'): no mirror image" Metal1
    check twins/inside "$O/lpal_inv.inside.plan.json" pass
fi
# tests/cases/cdl/twins.* placed and routed here
if "$senrec" place-route --cdl tests/cases/cdl/twins.cdl --sizes tests/cases/cdl/twins.yaml --cell c --out "$O/cdl" > "$O/cdl.log" 2>&1 \
   && [ -s "$O/cdl/c.plan.json" ]; then
    m=$(move "$O/cdl/c.plan.json" "$O/cdl.past.plan.json" device "$colp")
    check twins/cdl-past "$O/cdl.past.plan.json" fail "$(dev_line "$m")" "$(echo "$m" | cut -d' ' -f2)"
    check twins/cdl-inside "$O/cdl/c.plan.json" pass
else
    echo "FAIL gate twins/cdl-past: twins.cdl not placed and routed ($(tail -1 "$O/cdl.log"))"
    echo "FAIL gate twins/cdl-inside: twins.cdl not placed and routed"; fail=1
fi
exit $fail
