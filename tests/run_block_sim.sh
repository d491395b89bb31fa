#!/usr/bin/env bash
# The blocks after extraction (`make block-sim`), once every run of BSIM_POINTS is made:
#  1. the corners of tech/corners.txt are the specification's §3 table, and every target of
#     block/sim/targets.txt quotes the specification's own words in its section, with the limit
#     those words state (a drifted copy fails);
#  2. per design: the extractions' own checks (ports and transistors against the block CDL) catch a
#     CDL without VSS and one with a transistor more, on Magic's netlist and klayout-pex's;
#  3. per design and point: the static reference computes the function (it is what the block is
#     compared with); the second path (klayout-pex) gives the same function verdict as Magic and an
#     energy per cycle within KPEX_WITHIN of Magic's; every run's two maths (senrec measure and
#     ngspice's own integrals) agreed within 1 % (spice/run_block_bench.sh refuses the run otherwise);
#  4. `senrec targets`: every target met or listed in block/sim/unmet.txt, no listed one met; the
#     unmet rows with their measured figures go to BUILD/block/unmet.txt (the CI summary prints them);
#  5. damage: the serial adder with the two rails of u_p's input a exchanged in its Verilog, placed,
#     routed, extracted and simulated like the real one, must fail the block bench's function check;
#  6. reports/block.md (block/report.py) with the simulated figures.
# usage: tests/run_block_sim.sh BUILD "POINTS" DESIGN...
set -u
B=$1 points=$2; shift 2
designs=("$@")
SENREC=${SENREC:-$B/cmake/senrec}
SPEC=${SENREC_SPEC:-../shared/specification.md}
# Magic and klayout-pex extract the same layout with different models of the same capacitances:
# their energy per cycle, energy drawn and recovered fraction must agree within this fraction, which
# a factor of 2 (50 % apart) breaks. Their models of lateral coupling at minimum spacing differ by
# 2x (docs/design.md: two Metal3 lines 0.22 apart, 4.19 fF in Magic, 2.15 fF in klayout-pex), and
# the chain's six straps a row run at that spacing: 36-40 % apart in its energies, 11-29 % in the
# adder's (reports/block.md)
KPEX_WITHIN=0.45
fail=0 n=0 pass=0
ok()  { echo "ok   $*"; n=$((n+1)); pass=$((pass+1)); }
bad() { echo "FAIL $*"; n=$((n+1)); fail=1; }

# 1. the specification's values
if [ ! -f "$SPEC" ]; then bad "specification not found at $SPEC"
else
    if msg=$(python3 tests/check_spec_values.py "$SPEC" tech/corners.txt block/sim/targets.txt spice/targets.txt 2>&1); then
        ok "specification values: $msg (gate spec/inside)"
    else bad "specification values: $msg"; fi
    # drifted copies (tests/cases/block_sim): one corner's Vdd, one target's limit; each named alone
    msg=$(python3 tests/check_spec_values.py "$SPEC" tests/cases/block_sim/corners_drift.txt block/sim/targets.txt 2>&1)
    [ $? = 1 ] && [ "$(echo "$msg" | wc -l)" = 1 ] && echo "$msg" | grep -q "corners_drift.txt:.*1.1, .* differs from specification §3" \
        && ok "specification values: a corner's Vdd drifted is caught: ${msg#*: } (gate spec/past-corner)" || bad "specification values: drifted corner not caught: $msg"
    msg=$(python3 tests/check_spec_values.py "$SPEC" tech/corners.txt tests/cases/block_sim/targets_drift.txt 2>&1)
    [ $? = 1 ] && [ "$(echo "$msg" | wc -l)" = 1 ] && echo "$msg" | grep -q "targets_drift.txt:.*limit 0.6, but specification §8.3 states 0.5" \
        && ok "specification values: a target's limit drifted is caught: ${msg#*: } (gate spec/past-limit)" || bad "specification values: drifted limit not caught: $msg"
    # the cells' targets (spice/targets.txt): a §6 limit drifted, a §6 target naming the wrong column
    msg=$(python3 tests/check_spec_values.py "$SPEC" tech/corners.txt tests/cases/block_sim/targets6_limit.txt 2>&1)
    [ $? = 1 ] && [ "$(echo "$msg" | wc -l)" = 1 ] && echo "$msg" | grep -q "targets6_limit.txt:.*limit 0.8, but specification §6 states 0.75" \
        && ok "specification values: a §6 limit drifted is caught: ${msg#*: } (gate spec/past-limit6)" || bad "specification values: drifted §6 limit not caught: $msg"
    msg=$(python3 tests/check_spec_values.py "$SPEC" tech/corners.txt tests/cases/block_sim/targets6_entry.txt 2>&1)
    [ $? = 1 ] && [ "$(echo "$msg" | wc -l)" = 1 ] && echo "$msg" | grep -q "targets6_entry.txt:.*is not an entry of a table of specification §6" \
        && ok "specification values: a §6 target in the wrong column is caught: ${msg#*: } (gate spec/past-column6)" || bad "specification values: §6 wrong column not caught: $msg"
fi

# 2. per design: the extractions' checks (scripts/check_extracted.sh) pass on the CDL and fail on
#    a CDL without the VSS port, and on one with a transistor more, for each extractor
for d in "${designs[@]}"; do
    r=$B/block/$d; cx=$r/cases; rm -rf "$cx"; mkdir -p "$cx"
    awk -v c="$d" 'toupper($1)==".SUBCKT" {on = ($2==c)} on && ($1=="+" || toupper($1)==".SUBCKT") {gsub(/ VSS( |$)/, " ")} {print}' \
        "$r/$d.cdl" > "$cx/no_vss.cdl"
    awk -v c="$d" '{print} toupper($1)==".SUBCKT" && $2=="ecrl_inv" {print "MEXTRA VSS VSS VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1"}
                   toupper($1)==".SUBCKT" && $2=="nsrb_buf" {print "MEXTRA VSS VSS VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1"}' \
        "$r/$d.cdl" > "$cx/one_more.cdl"
    for net in "$r/pex/$d.pex.sp" "$r/kpex/$d.kpex.sp"; do
        x=$(basename "$net")
        if m=$(SENREC=$SENREC bash scripts/check_extracted.sh "$net" $d "$r/$d.cdl" flat 2>&1); then ok "$d: $x: ports and transistors as the CDL ($m) (gate extract/inside-$d-${x%%.sp})"
        else bad "$d: $x: $m"; fi
        m=$(SENREC=$SENREC bash scripts/check_extracted.sh "$net" $d "$cx/no_vss.cdl" flat 2>&1)
        [ $? = 1 ] && echo "$m" | grep -q "extracted pins .* differ" && ok "$d: $x against a CDL without VSS: $m (gate extract/past-port-$d-${x%%.sp})" || bad "$d: $x: a CDL without VSS not caught: $m"
        m=$(SENREC=$SENREC bash scripts/check_extracted.sh "$net" $d "$cx/one_more.cdl" flat 2>&1)
        [ $? = 1 ] && echo "$m" | grep -q "transistors extracted, the schematic has" && ok "$d: $x against a CDL with a transistor more in each ecrl_inv and nsrb_buf: $m (gate extract/past-device-$d-${x%%.sp})" || bad "$d: $x: a transistor more not caught: $m"
    done
done

# 3. per design and point
for d in "${designs[@]}"; do
    for x in $points; do
        c=${x%%:*} t=${x#*:}
        s=$B/block/$d/sim
        m=$s/magic.$c.$t k=$s/kpex.$c.$t r=$s/static.$c.$t
        if [ "$(cat "$r/function" 2>/dev/null)" = PASS ]; then ok "$d $c T=$t: static reference computes the function"
        else bad "$d $c T=$t: static reference: $(tail -1 "$r/check.log" 2>/dev/null || echo no run)"; fi
        fm=$(cat "$m/function" 2>/dev/null) fk=$(cat "$k/function" 2>/dev/null)
        if [ -n "$fm" ] && [ "$fm" = "$fk" ]; then ok "$d $c T=$t: function $fm after Magic and after klayout-pex$([ "$fm" = PASS ] && echo " (gate block-function/inside-$d-$c-$t)")"
        else bad "$d $c T=$t: function ${fm:-no run} after Magic, ${fk:-no run} after klayout-pex"; fi
        if a=$("$SENREC" agree --within $KPEX_WITHIN --keys e_cycle,e_in,recovered "$m/measure.result" "$k/measure.result" 2>&1); then
            ok "$d $c T=$t: Magic and klayout-pex: $(echo $a)"
        else bad "$d $c T=$t: Magic and klayout-pex: $(echo $a)"; fi
    done
done

# 4. the targets against the unmet list
mkdir -p "$B/block"
if "$SENREC" targets --targets block/sim/targets.txt --runs "$B/block" --unmet block/sim/unmet.txt \
       --out "$B/block/unmet.txt" > "$B/block/targets.log" 2>&1; then
    ok "targets: $(tail -1 "$B/block/targets.log") ($(grep -c '^met ' "$B/block/targets.log") met, $(grep -c '^unmet ' "$B/block/targets.log") unmet and listed)"
else
    grep -vE '^(met|unmet) ' "$B/block/targets.log"; bad "targets: $(tail -1 "$B/block/targets.log")"
fi

# 5. damage: u_p's input rails exchanged in the serial adder's Verilog (a wiring error that every
#    layout check passes: it is the design the user asked for), caught by the function check
d=serial_adder
if printf '%s\n' "${designs[@]}" | grep -qx $d; then
    dd=$B/block/cases/inputs_swapped; r=$dd/$d
    rm -rf "$dd"; mkdir -p "$r"
    sed 's/ecrl_and2 u_p (.a(a), .ab(ab),/ecrl_and2 u_p (.a(ab), .ab(a),/' block/$d.v > "$dd/$d.v"
    cp block/designs.txt "$dd/designs.txt"
    TL=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
    if cmp -s block/$d.v "$dd/$d.v"; then bad "damage inputs_swapped: the edit did not apply to block/$d.v"
    elif ( for st in 1_floorplan 2_place 3_power 4_route; do
               SENREC_BLOCK_DIR=$dd block/run.sh "$r" $st openroad -exit -no_init block/flow/$st.tcl || exit 1
           done
           block/run.sh "$r" 5_gds scripts/klayout.sh -r klayout/def2gds.py -rd def="$r/$d.def" \
               -rd lefs="$TL $PWD/lib/senrec.lef" -rd build="$B" -rd out="$r/$d.gds" || exit 1
           SENREC_BLOCK_DIR=$dd block/run.sh "$r" cdl openroad -exit -no_init block/flow/cdl.tcl || exit 1
           SENREC=$SENREC scripts/extract.sh "$r/$d.gds" $d "$r/$d.cdl" "$r/pex" flat || exit 1
           SENREC=$SENREC sh spice/run_block_bench.sh block/sim/$d.yaml magic typ_1p20V_25C 10n "$r/sim" "$r/pex/$d.pex.sp" || exit 1
         ) > "$dd/log" 2>&1; then
        if [ "$(cat "$r/sim/function")" = FAIL ]; then ok "damage inputs_swapped (u_p .a/.ab exchanged): block bench fails function: $(tail -1 "$r/sim/check.log" | cut -c1-120) (gate block-function/past)"
        else bad "damage inputs_swapped: the block bench passed the damaged adder"; fi
    else bad "damage inputs_swapped: the damaged block was not built and simulated: $(tail -3 "$dd/log")"; fi
fi

# 6. the report
python3 block/report.py "$B" reports/block.md "${designs[@]}" --sim "$points" || bad "reports/block.md not written"
echo "block-sim: $pass of $n checks pass"
exit $fail
