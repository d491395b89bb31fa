#!/usr/bin/env bash
# The gates of the senrec commands at their limits (specification §5.6): for each, an input just
# past the limit that must fail for its own reason (the exit code and the message both checked),
# one just inside that must pass, a bound or a measured value that is not a finite number (it must
# fail, never pass), and, where the check covers several ports, keys, pins or cells, a case where
# one alone fails and is the one named.
#   balance   senrec measure --max-balance    MAX_BALANCE of spice/bounds.txt
#   fit       senrec fit --max-residual       MAX_FIT_RESIDUAL of spice/bounds.txt
#   levels    senrec sim-check                0.9 / 0.1 Vdd (specification §2.4)
#   agree     senrec agree --within           the tolerance of spice/second_check.sh (every bench runs it); KPEX_WITHIN of
#                                             tests/run_block_sim.sh
#   verdict   senrec verdict                  DRC 0, LVS match, pin access >= 2 by checker and
#                                             solver alike (specification §2.1-2.3), abutment DRC 0
# The bounds are read from the files production reads them from; the synthetic inputs are built
# at the specification's numbers (balance 10 %, §5.1; fit 30 %, §5.2; levels 0.9 and 0.1 of the
# typical Vdd 1.2 V, §2.4 and §3) plus or minus a small step, so that a bound drifted in a
# production file makes a case fail. Inputs: tests/cases/gates/senrec/ (small), the waves and
# results written here at run time.
# usage: tests/gates/senrec.sh SENREC OUTDIR     (from the project root; writes only under OUTDIR)
set -u
S=${1:?usage: tests/gates/senrec.sh SENREC OUTDIR}
O=${2:?usage: tests/gates/senrec.sh SENREC OUTDIR}
C=tests/cases/gates/senrec
rm -rf "$O"; mkdir -p "$O"
fail=0
# ok, bad, one and case_ (tests/gates/lib.sh): logs under $O, failures set fail
. tests/gates/lib.sh
# a bound read from a production file: one finite number, or every case that needs it fails
bound_of() {  # NAME VALUE FILE ID...
    local name=$1 v=$2 file=$3 id; shift 3
    if [ -z "$v" ] || ! python3 -c "import math, sys; sys.exit(0 if math.isfinite(float(sys.argv[1])) else 1)" "$v" 2>/dev/null; then
        for id in "$@"; do bad "$id" "no single finite $name in $file (got '$(one "$v")')"; done
        return 1
    fi
}

# ---- the bounds, where production reads them ----
MAX_BALANCE=$(sed -n 's/^MAX_BALANCE *= *\([^ #]*\).*/\1/p' spice/bounds.txt)
MAX_FIT=$(sed -n 's/^MAX_FIT_RESIDUAL *= *\([^ #]*\).*/\1/p' spice/bounds.txt)
AGREE_WITHIN=$(grep -ho 'agree --within [^ ]*' spice/second_check.sh | awk '{print $3}' | sort -u)
KPEX_WITHIN=$(sed -n 's/^KPEX_WITHIN=\([^ #]*\).*/\1/p' tests/run_block_sim.sh)
# the specification's numbers the inputs are built at, and the step past and inside them
SPEC_BALANCE=0.10 SPEC_FIT=0.30 SPEC_HIGH=0.9 SPEC_LOW=0.1 VDD=1.2 STEP=0.001
# senrec agree's tolerance in the benches: 1 % (docs/design.md, "The bench's maths twice")
DOC_AGREE=0.01

# ---- balance: senrec measure --max-balance ----
# wave BALANCE FILE [HUGE] (tests/synth.py balance): the spec's one phase-1 line, a triangle current
# on every ramp up; the charge is Q0 in the cycles whose input changed and Q0 (1 +- BALANCE/2) in the
# two repeat classes (1>1 in cycle 2, 0>0 in cycle 4): the figure is BALANCE. HUGE: cycle 2's pulse
# at 1e308 A, a charge out of range
balance_wave() {
    python3 tests/synth.py balance $C/balance.spec "$2" --spread "v(PC):repeat=$1" ${3:+--huge 2}
}
if bound_of MAX_BALANCE "$MAX_BALANCE" spice/bounds.txt balance/past balance/inside balance/nan-bound balance/nan-value; then
    b=$O/balance; mkdir -p "$b"
    past=$(python3 -c "print($SPEC_BALANCE + $STEP)") inside=$(python3 -c "print($SPEC_BALANCE - $STEP)")
    balance_wave "$past" "$b/past.wave"; balance_wave "$inside" "$b/inside.wave"; balance_wave "$inside" "$b/huge.wave" huge
    pc=$(python3 -c "print('%.3f' % (100 * $past))") ic=$(python3 -c "print('%.3f' % (100 * $inside))")
    case_ balance/past 3 "balance $pc % against MAX_BALANCE $MAX_BALANCE" "BALANCE BROKEN syn" "$pc % > bound" -- \
        "$S" measure --spec $C/balance.spec --wave "$b/past.wave" --out "$b/past.result" --max-balance "$MAX_BALANCE"
    case_ balance/inside 0 "balance $ic % against MAX_BALANCE $MAX_BALANCE" "balance ok: $ic % <=" '!BROKEN' -- \
        "$S" measure --spec $C/balance.spec --wave "$b/inside.wave" --out "$b/inside.result" --max-balance "$MAX_BALANCE"
    case_ balance/nan-bound 1 "--max-balance nan" "measure --max-balance is not a finite number: 'nan'" '!balance ok' "@$b/nan-bound.result" -- \
        "$S" measure --spec $C/balance.spec --wave "$b/inside.wave" --out "$b/nan-bound.result" --max-balance nan
    case_ balance/nan-value 3 "one cycle's clock charge out of range (1e308 A), the figure NaN" \
        "BALANCE BROKEN syn mos_tt none: the balance figure is not a finite number" '!balance ok' -- \
        "$S" measure --spec $C/balance.spec --wave "$b/huge.wave" --out "$b/huge.result" --max-balance "$MAX_BALANCE"
fi

# ---- fit: senrec fit --max-residual ----
# results DIR RESIDUAL [nan] (tests/synth.py fit): the sweep of specification §4.3, E = a/T + b
# exactly but for relative deviations that leave the weighted least squares (weights 1/E^2) exact,
# the worst of them at 10 ns (point 2) set to RESIDUAL. nan: 30 ns's energy is nan
fit_results() {
    python3 tests/synth.py fit "$1" "$2" 2 ${3:+nan}
}
if bound_of MAX_FIT_RESIDUAL "$MAX_FIT" spice/bounds.txt fit/past fit/inside fit/nan-value fit/nan-bound; then
    f=$O/fit
    past=$(python3 -c "print($SPEC_FIT + $STEP)") inside=$(python3 -c "print($SPEC_FIT - $STEP)")
    fit_results "$f/past" "$past"; fit_results "$f/inside" "$inside"; fit_results "$f/nan" "$inside" nan
    pc=$(python3 -c "print('%.2f' % (100 * $past))") ic=$(python3 -c "print('%.2f' % (100 * $inside))")
    case_ fit/past 3 "worst residual $pc % against MAX_FIT_RESIDUAL $MAX_FIT" "FIT RESIDUAL BROKEN syn: $pc % > bound" -- \
        "$S" fit --max-residual "$MAX_FIT" --out "$f/past.fit" "$f"/past/*.result
    case_ fit/inside 0 "worst residual $ic % against MAX_FIT_RESIDUAL $MAX_FIT" "max residual $ic %" '!BROKEN' -- \
        "$S" fit --max-residual "$MAX_FIT" --out "$f/inside.fit" "$f"/inside/*.result
    case_ fit/nan-value 1 "e_cycle nan in one result of seven" "syn.3.result:6: value of 'e_cycle' is not a finite number: 'nan'" \
        '!max residual' "@$f/nan.fit" -- \
        "$S" fit --max-residual "$MAX_FIT" --out "$f/nan.fit" "$f"/nan/*.result
    case_ fit/nan-bound 1 "--max-residual nan" "fit --max-residual is not a finite number: 'nan'" '!max residual' "@$f/nan-bound.fit" -- \
        "$S" fit --max-residual nan --out "$f/nan-bound.fit" "$f"/inside/*.result
fi

# ---- levels: senrec sim-check, high >= 0.9 Vdd and low <= 0.1 Vdd in the hold window ----
# levels_wave FILE PIN=LEVEL... (tests/synth.py levels): time 0 .. 40 ns, 1 ns apart; every true rail
# (y, z) high (Vdd) and every complement (yb, zb) 0 during 20 .. 30 ns, and PIN at LEVEL at 25 ns
# (inside the window)
levels_wave() {
    local f=$1; shift
    python3 tests/synth.py levels "$f" "$VDD" "$@"
}
l=$O/levels; mkdir -p "$l"
hp=$(python3 -c "print(round($SPEC_HIGH * $VDD - $STEP, 6))") hi=$(python3 -c "print(round($SPEC_HIGH * $VDD + $STEP, 6))")
lp=$(python3 -c "print(round($SPEC_LOW * $VDD + $STEP, 6))") li=$(python3 -c "print(round($SPEC_LOW * $VDD - $STEP, 6))")
levels_wave "$l/high_past.wave" y="$hp"; levels_wave "$l/high_inside.wave" y="$hi"
levels_wave "$l/low_past.wave" yb="$lp"; levels_wave "$l/low_inside.wave" yb="$li"
levels_wave "$l/one_port.wave" z="$hp"
sim() { "$S" sim-check --windows "$C/$1.windows" --wave "$l/$2.wave" --verilog "$C/$1.verilog"; }
case_ level-high/past 3 "y's minimum $hp V in its hold window, Vdd $VDD" "] y: spice x (min $(printf %.3f "$hp")" \
    "swing below bound: minimum $(printf %.4f "$hp") V, high needs >= 0.9 Vdd" '!] yb:' -- sim port high_past
case_ level-high/inside 0 "y's minimum $hi V, Vdd $VDD" "PASS synthetic" "high >= $(printf %.4f "$hi") V" -- sim port high_inside
case_ level-low/past 3 "yb's maximum $lp V in its hold window, Vdd $VDD" "] yb: spice x (min 0.000/max $(printf %.3f "$lp")" \
    "swing below bound: maximum $(printf %.4f "$lp") V, low needs <= 0.1 Vdd" '!] y:' -- sim port low_past
case_ level-low/inside 0 "yb's maximum $li V, Vdd $VDD" "PASS synthetic" "low <= $(printf %.4f "$li") V" -- sim port low_inside
case_ level/one-port 3 "two ports, z's minimum $hp V, y full swing" "] z: spice x (min $(printf %.3f "$hp")" \
    "1 failing" '!] y:' '!] yb:' '!] zb:' -- sim two_ports one_port
levels_wave "$l/one_port_low.wave" zb="$lp"
case_ level/one-port-low 3 "two ports, zb's maximum $lp V, y/yb and z full swing" "] zb: spice x (min 0.000/max $(printf %.3f "$lp")" \
    "1 failing" '!] y:' '!] yb:' '!] z:' -- sim two_ports one_port_low

# ---- agree: senrec agree --within, the benches' tolerance and the two extractors' ----
# pair DIR NAME KEY=FRACTION...: a.result with e_cycle 1e-13, e_in 5e-13, recovered 0.8, and NAME
# with each KEY that FRACTION below it (relative to the larger, as senrec agree measures)
pair() {
    python3 - "$@" <<'EOF'
import os, sys
d, name, apart = sys.argv[1], sys.argv[2], dict(a.split('=') for a in sys.argv[3:])
os.makedirs(d, exist_ok=True)
a = {'e_cycle': 1e-13, 'e_in': 5e-13, 'recovered': 0.8}
open(os.path.join(d, 'a.result'), 'w').write(''.join('%s %r\n' % kv for kv in a.items()))
with open(os.path.join(d, name), 'w') as f:
    for k, v in a.items():
        x = apart.get(k, '0')
        f.write('%s %s\n' % (k, x if x == 'nan' else repr(v * (1 - float(x)))))
EOF
}
g=$O/agree
if bound_of "agree --within" "$AGREE_WITHIN" "spice/second_check.sh" agree/past agree/inside agree/one-key agree/nan-value; then
    past=$(python3 -c "print($DOC_AGREE + $STEP / 10)") inside=$(python3 -c "print($DOC_AGREE - $STEP / 10)")
    pp=$(python3 -c "print('%.2f' % (100 * $past))") ip=$(python3 -c "print('%.2f' % (100 * $inside))")
    pair "$g" past.result e_cycle="$past"; pair "$g" inside.result e_cycle="$inside"
    pair "$g" one_key.result e_cycle="$(python3 -c "print($DOC_AGREE / 2)")" e_in="$past"
    pair "$g" nan.result e_cycle=nan
    agree() { "$S" agree --within "$AGREE_WITHIN" --keys e_cycle,e_in "$g/a.result" "$g/$1"; }
    case_ agree/past 3 "$pp % apart, --within $AGREE_WITHIN of the benches" "DISAGREE e_cycle:" "$pp % apart" -- agree past.result
    case_ agree/inside 0 "$ip % apart, --within $AGREE_WITHIN" "agree e_cycle:" "$ip % apart" '!DISAGREE' -- agree inside.result
    case_ agree/one-key 3 "two keys, e_in $pp % apart, e_cycle half the tolerance" "DISAGREE e_in:" "agree e_cycle:" '!DISAGREE e_cycle' -- \
        agree one_key.result
    case_ agree/nan-value 1 "e_cycle nan in the second result" "nan.result:1: value of 'e_cycle' is not a finite number: 'nan'" '!agree e_' -- \
        agree nan.result
fi
if bound_of KPEX_WITHIN "$KPEX_WITHIN" tests/run_block_sim.sh kpex/past kpex/inside; then
    past=$(python3 -c "print($KPEX_WITHIN + $STEP)") inside=$(python3 -c "print($KPEX_WITHIN - $STEP)")
    pp=$(python3 -c "print('%.2f' % (100 * $past))") ip=$(python3 -c "print('%.2f' % (100 * $inside))")
    pair "$g" kpex_past.result e_cycle="$past"; pair "$g" kpex_inside.result e_cycle="$inside"
    kpex() { "$S" agree --within "$KPEX_WITHIN" --keys e_cycle,e_in,recovered "$g/a.result" "$g/$1"; }
    case_ kpex/past 3 "Magic and klayout-pex $pp % apart, KPEX_WITHIN $KPEX_WITHIN" "DISAGREE e_cycle:" "$pp % apart" -- kpex kpex_past.result
    case_ kpex/inside 0 "$ip % apart, KPEX_WITHIN $KPEX_WITHIN" "agree e_cycle:" "$ip % apart" '!DISAGREE' -- kpex kpex_inside.result
fi

# ---- verdict: senrec verdict --build DIR [--abut F] CELL... ----
# cell DIR NAME DRC LVS CHECKER SOLVER: a run folder DIR/NAME from the committed stats; DRC and LVS
# name a committed result (verdict/drc.*, verdict/lvs.*) or "-" for none; CHECKER and SOLVER the
# pins "PIN:COUNT,...", "" for a cell without signal pins (an empty file), "-" for no file
V=$C/verdict
cell() {
    local d=$1/$2 p n k tr
    mkdir -p "$d"; cp $V/c.stats "$d/$2.stats"
    [ "$3" != - ] && cp "$V/drc.$3" "$d/drc.result"
    [ "$4" != - ] && cp "$V/lvs.$4" "$d/lvs.result"
    if [ "$5" != - ]; then
        : > "$d/pins.result"
        for p in ${5//,/ }; do
            n=${p#*:}; tr=-; [ "$n" -gt 0 ] && tr=$(seq -s, 0 2 $((2 * n - 2)))  # the checker names its tracks
            echo "${p%%:*} $n $tr" >> "$d/pins.result"
        done
    fi
    if [ "$6" != - ]; then
        : > "$d/$2.pins.solver"
        for p in ${6//,/ }; do echo "${p%%:*} ${p#*:}" >> "$d/$2.pins.solver"; done
    fi
}
vb=$O/verdict
verdict() {  # CASE [--abut F] CELL...: the run folders of case CASE
    local b=$vb/$1; shift
    "$S" verdict --build "$b" "$@"
}
mk() { local id=$1; shift; cell "$vb/$id" "$@"; }
mk drc.past      c one     match a:2,y:2 a:2,y:2
mk drc.inside    c clean   match a:2,y:2 a:2,y:2
mk drc.garbage   c garbage match a:2,y:2 a:2,y:2
mk drc.not-run   c -       match a:2,y:2 a:2,y:2
case_ drc/past 1 "drc.result '$(cat $V/drc.one)'" "c: DRC: 1 error(s): M1.b:1" '!c: LVS' '!c: pin' -- verdict drc.past c
case_ drc/inside 0 "drc.result '$(cat $V/drc.clean)'" "verdict: all 1 cells pass" -- verdict drc.inside c
case_ drc/garbage 1 "drc.result '$(cat $V/drc.garbage)'" "drc.result:1: the error count is not a whole number: 'ERROR:'" '!c: LVS' '!c: pin' -- \
    verdict drc.garbage c
case_ drc/not-run 1 "no drc.result" "c: DRC: not run (no $vb/drc.not-run/c/drc.result)" '!c: LVS' '!c: pin' -- verdict drc.not-run c
mk lvs.past      c clean mismatch a:2,y:2 a:2,y:2
mk lvs.inside    c clean match    a:2,y:2 a:2,y:2
mk lvs.not-run   c clean -        a:2,y:2 a:2,y:2
case_ lvs/past 1 "lvs.result 'mismatch'" "c: LVS: mismatch" '!c: DRC' '!c: pin' -- verdict lvs.past c
case_ lvs/inside 0 "lvs.result 'match'" "verdict: all 1 cells pass" -- verdict lvs.inside c
case_ lvs/not-run 1 "no lvs.result" "c: LVS: not run (no $vb/lvs.not-run/c/lvs.result)" '!c: DRC' '!c: pin' -- verdict lvs.not-run c
mk pins.past     c clean match a:1         a:1
mk pins.inside   c clean match a:2         a:2
mk pins.one-pin  c clean match a:3,b:1,y:3 a:3,b:1,y:3
case_ pins/past 1 "one pin, 1 free track by checker and solver" "c: pin a: 1 free Metal2 track(s), need 2" '!c: DRC' '!c: LVS' '!checker 1' -- \
    verdict pins.past c
case_ pins/inside 0 "one pin, 2 free tracks by checker and solver" "verdict: all 1 cells pass" -- verdict pins.inside c
case_ pins/one-pin 1 "three pins at 3, 1, 3" "c: pin b: 1 free Metal2 track(s), need 2" '!pin a' '!pin y' -- verdict pins.one-pin c
mk checker.past         c clean match a:2,y:3 a:3,y:3
mk checker.inside       c clean match a:3,y:3 a:3,y:3
mk checker.both-missing c clean match -       -
mk checker.one-missing  c clean match -       a:3,y:3
case_ checker/past 1 "pin a: checker 2, solver 3" "c: pin a: checker 2 free track(s), solver 3" '!pin y' '!c: DRC' '!c: LVS' '!need 2' -- \
    verdict checker.past c
case_ checker/inside 0 "checker and solver 3 on both pins" "verdict: all 1 cells pass" -- verdict checker.inside c
case_ checker/both-missing 1 "neither pins.result nor c.pins.solver" "c: pin access (checker): not run (no $vb/checker.both-missing/c/pins.result)" \
    "c: pin access (solver): not run (no $vb/checker.both-missing/c/c.pins.solver)" -- verdict checker.both-missing c
case_ checker/one-missing 1 "no pins.result, the solver's file present" "c: pin access (checker): not run (no $vb/checker.one-missing/c/pins.result)" \
    '!(solver)' -- verdict checker.one-missing c
mk abut c clean match a:2,y:2 a:2,y:2
cp $V/drc.one "$vb/abut/abut_past.result"; cp $V/drc.clean "$vb/abut/abut_inside.result"
case_ abut/past 1 "abutment array drc.result '$(cat $V/drc.one)'" "abutment array: DRC: 1 error(s): M1.b:1" '!c: ' -- \
    verdict abut --abut "$vb/abut/abut_past.result" c
case_ abut/inside 0 "abutment array drc.result '$(cat $V/drc.clean)'" "verdict: all 1 cells pass" -- verdict abut --abut "$vb/abut/abut_inside.result" c
# three cells: c1 passing, c2 with one pin at 1 track, c3 a cell with no signal pin (both pin files
# there and empty, as klayout/pin_access.py and the solver write them): only c2 named
mk verdict.one-cell c1 clean match a:2,y:2 a:2,y:2
mk verdict.one-cell c2 clean match a:2,y:1 a:2,y:1
mk verdict.one-cell c3 clean match ''      ''
case_ verdict/one-cell 1 "c1 passing, c2 with pin y at 1 track, c3 without signal pins (empty pin files)" \
    "c2: pin y: 1 free Metal2 track(s), need 2" "verdict: 1 failure(s)" '!c1: ' '!c3: ' -- verdict verdict.one-cell c1 c2 c3
# ... and once for each other term of the verdict: DRC, LVS, the checker against the solver
mk verdict.one-drc c1 clean match a:2,y:2 a:2,y:2
mk verdict.one-drc c2 one   match a:2,y:2 a:2,y:2
case_ verdict/one-cell-drc 1 "c1 passing, c2 with one DRC error" "c2: DRC: 1 error(s): M1.b:1" "verdict: 1 failure(s)" '!c1: ' -- \
    verdict verdict.one-drc c1 c2
mk verdict.one-lvs c1 clean match    a:2,y:2 a:2,y:2
mk verdict.one-lvs c2 clean mismatch a:2,y:2 a:2,y:2
case_ verdict/one-cell-lvs 1 "c1 passing, c2 an LVS mismatch" "c2: LVS: mismatch" "verdict: 1 failure(s)" '!c1: ' -- \
    verdict verdict.one-lvs c1 c2
mk verdict.one-checker c1 clean match a:2,y:2 a:2,y:2
mk verdict.one-checker c2 clean match a:2,y:2 a:2,y:3
case_ verdict/one-cell-checker 1 "c1 passing, c2's pin y counted 2 by the checker and 3 by the solver" \
    "c2: pin y: checker 2 free track(s), solver 3" "verdict: 1 failure(s)" '!c1: ' -- verdict verdict.one-checker c1 c2
exit $fail
