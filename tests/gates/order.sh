#!/usr/bin/env bash
# Every worst, least or greatest value that senrec judges or reports, on unequal inputs in both
# orders: the item that decides the figure is evaluated first in one case and last in the other,
# the other items differ from it and from each other, and the figure itself is checked, so that
# taking the last item, the first, or the least for the greatest gives a wrong figure or verdict.
#   order-balance/case-*   the given case c-balance-order: each of its files run with MAX_BALANCE
#                          of spice/bounds.txt (its README's bound must equal it), the figure and
#                          verdict its README's table gives
#   order-balance/*        senrec measure --max-balance (specification §5.1, the worst phase and
#                          history class): the class or phase past or inside 10 % first, then last,
#                          beside one at 5 %; the figure, its phase and the verdict; spice/second.py
#                          (the second code path) on the same planted charges: the same figure
#   order-fit/*            senrec fit --max-residual (§5.2, the worst point): the worst residual
#                          at the fastest or the slowest point, the results given fastest first and
#                          slowest first; C from the slowest point's clock charge; second.py fit
#   order-delay/*          the greatest delay of senrec measure and of second.py: the longest
#                          delay in the first cycle, then in the last; second.py's delay of a static
#                          bench (the least of the inputs' that is not negative) with the least
#                          first, then last
#   order-levels/*         senrec sim-check's worst high and low levels (§2.4, reported in
#                          docs/circuits.md): the lowest high (highest low) on the first or the last
#                          port, window and, in resolve mode, window, just past and inside
#                          0.9 / 0.1 Vdd, beside a passing one that is not at the rail
#   order-pins/*           the least pin access of senrec verdict and report-cells (reports/cells.md,
#                          both of its tables): the fewest tracks on the first or the last pin by name
# The inputs are built by tests/synth.py from the specs and windows of tests/cases/gates/order/.
# usage: tests/gates/order.sh SENREC SHARED OUTDIR      (from the project root; writes only under OUTDIR)
set -u
S=${1:?usage: tests/gates/order.sh SENREC SHARED OUTDIR}
SHARED=${2:?usage: tests/gates/order.sh SENREC SHARED OUTDIR}
O=${3:?usage: tests/gates/order.sh SENREC SHARED OUTDIR}
C=tests/cases/gates/order
CASE=$SHARED/cases/c-balance-order
rm -rf "$O"; mkdir -p "$O"
O=$(cd "$O" && pwd)
fail=0
# ok, bad, one and case_ (tests/gates/lib.sh): logs under $O, failures set fail
. tests/gates/lib.sh
MAX_BALANCE=$(sed -n 's/^MAX_BALANCE *= *\([^ #]*\).*/\1/p' spice/bounds.txt)
MAX_FIT=$(sed -n 's/^MAX_FIT_RESIDUAL *= *\([^ #]*\).*/\1/p' spice/bounds.txt)
# the specification's numbers the inputs are built at, the step past and inside them, the level of
# the item that is not the worst
SPEC_BALANCE=0.10 SPEC_FIT=0.30 SPEC_HIGH=0.9 SPEC_LOW=0.1 VDD=1.2 STEP=0.001 OTHER_BALANCE=0.05
num() { awk "BEGIN { printf \"%.6g\\n\", $1 }"; }           # EXPR -> its value to 6 digits
fmt() { awk "BEGIN { printf \"$1\\n\", $2 }"; }              # FORMAT EXPR
# figure FILE KEY...: "KEY = VALUE." for each KEY of a result file (VALUE to 6 digits), or "no KEY"
figure() {
    local f=$1 k; shift
    for k in "$@"; do
        awk -v k="$k" '$1 == k { printf "%s = %.6g.\n", k, $2; found = 1; exit } END { if (!found) print "no " k }' "$f"
    done
}

# ---- balance: the given case ----
# case_rows DIR: "bound X", then "FILE FIGURE EXIT" for each row of the table of DIR/README.md
# (| FILES | lines | item | d | expected |); the verdict words' exit codes and the bound are read
# from its own text ("broken (exit 3)", "ok (exit 0)", "with `--max-balance X`"). Every wave of DIR
# must have its row and every row its wave and spec; else exit 1, naming the file (and line)
case_rows() {
    python3 - "$1" <<'PY'
import os, re, sys
d = sys.argv[1]
path = os.path.join(d, 'README.md')
try:
    text = open(path).read()
except OSError as e:
    sys.exit('%s: cannot read: %s' % (path, e.strerror))
bound = re.findall(r'with `--max-balance ([0-9.]+)`', text)
codes = dict((w, int(c)) for w, c in re.findall(r'\b(broken|ok) \(exit (\d)\)', text))
if len(set(bound)) != 1 or set(codes) != {'broken', 'ok'}:
    sys.exit('%s: no single bound (%s) or no exit codes of broken and ok (%s)' % (path, bound, codes))
print('bound', bound[0])
lines, rows = text.splitlines(), []
for n, line in enumerate(lines, 1):
    cells = [c.strip() for c in line.strip().strip('|').split('|')]
    # a row of the table: five cells, not the header (the line before |---|) nor the separator
    if not line.startswith('|') or len(cells) != 5 or set(line) <= set('|-: ') \
       or (n < len(lines) and lines[n].startswith('|---')):
        continue
    m = re.search(r'([0-9]+\.[0-9]+) %, (broken|ok)\b', cells[4])
    if not m:
        sys.exit('%s:%d: no figure and verdict in %r' % (path, n, cells[4]))
    for ext in ('wave', 'spec'):
        if not os.path.isfile(os.path.join(d, '%s.%s' % (cells[0], ext))):
            sys.exit('%s:%d: no %s.%s beside it' % (path, n, cells[0], ext))
    rows.append(cells[0])
    print(cells[0], m.group(1), codes[m.group(2)])
for w in sorted(os.listdir(d)):
    if w.endswith('.wave') and w[:-5] not in rows:
        sys.exit('%s: %s has no row in its table' % (path, w))
if not rows:
    sys.exit('%s: no row in its table' % path)
PY
}
if ! case_rows "$CASE" > "$O/case.rows" 2> "$O/case.err"; then
    bad order-balance/case-class_first_past "the given case c-balance-order could not be read: $(one "$(cat "$O/case.err")")"
elif ! awk -v b="$MAX_BALANCE" '$1 == "bound" { exit ($2 + 0 == b + 0) ? 0 : 1 }' "$O/case.rows"; then
    bad order-balance/case-class_first_past "the case's bound $(awk '$1 == "bound" {print $2}' "$O/case.rows") is not MAX_BALANCE $MAX_BALANCE of spice/bounds.txt"
else
    while read -r n pc rc; do
        [ "$n" = bound ] && continue
        want="balance ok: $pc % <="; [ "$rc" != 0 ] && want="$pc % > bound"
        case_ "order-balance/case-$n" "$rc" "the given case's $n, MAX_BALANCE $MAX_BALANCE: its README gives $pc %" "$want" -- \
            "$S" measure --spec "$CASE/$n.spec" --wave "$CASE/$n.wave" --out "$O/case.$n.result" --max-balance "$MAX_BALANCE"
    done < "$O/case.rows"
fi
# the case garbled: a row without its figure, a row removed
g=$O/case-garbled; cp -r "$CASE" "$g"; chmod -R u+w "$g"
sed -i '/^| class_first_inside /s/9\.900 %, ok/9.9, ok/' "$g/README.md"
r=$(grep -n '^| class_first_inside ' "$g/README.md" | cut -d: -f1)
case_ order-balance/case-garbled 1 "the case's README with class_first_inside's figure cut to 9.9, no unit" \
    "README.md:$r: no figure and verdict" -- case_rows "$g"
g=$O/case-no-row; cp -r "$CASE" "$g"; chmod -R u+w "$g"; sed -i '/^| phase_last_past /d' "$g/README.md"
case_ order-balance/case-no-row 1 "the case's README without phase_last_past's row" "phase_last_past.wave has no row in its table" -- case_rows "$g"

# The cases below run in two passes: "plan" writes every synthetic input they need as a line of
# $O/synth.jobs (tests/synth.py batch: one Python process for all) and every run of spice/second.py
# as a line of $O/second.jobs; then the inputs are made, the second code path is run, and "check"
# runs senrec on the inputs and checks both.
MODE=plan
: > "$O/synth.jobs"; : > "$O/second.jobs"
job() { echo "$*" >> "$O/synth.jobs"; }
sjob() { echo "$*" >> "$O/second.jobs"; }
# second_ ID OUT WHAT KEY=VALUE...: spice/second.py's run (its output in OUT.log) exited 0 and its
# result OUT holds each value
second_() {
    local id=$1 so=$2 what=$3; shift 3
    local pats=() keys=() kv
    for kv in "$@"; do pats+=("${kv%%=*} = ${kv#*=}."); keys+=("${kv%%=*}"); done
    # (case_ has locals of its own: out, p, rc)
    show_() { cat "$so.log" 2>/dev/null || echo "no $so.log: second.py did not run"; [ -s "$so" ] && figure "$so" "$@"
              grep -q '^exit 0$' "$so.log" 2>/dev/null; }
    case_ "$id" 0 "$what" "${pats[@]}" -- show_ "${keys[@]}"
}

# ---- balance: our own, with the other item unequal and not nil ----
# measure_ ID SPEC D WANT_PHASE SPREAD...: the wave and meas.txt of SPREADs (tests/synth.py), senrec
# measure against MAX_BALANCE (exit and message), its figure and phase; second.py on the same charges
measure_() {
    local id=$1 spec=$2 d=$3 phase=$4; shift 4
    local f=$O/balance/$id x sp=""
    if [ $MODE = plan ]; then
        mkdir -p "$O/balance"
        for x in "$@"; do sp="$sp --spread '$x'"; done
        job balance "$C/$spec" "$f.wave" --meas "$f.meas" $sp
        sjob figures "$f.meas" --out "$f.second"
        return
    fi
    local pc; pc=$(fmt %.3f "100 * $d")
    run_() { "$S" measure --spec "$C/$spec" --wave "$f.wave" --out "$f.result" --max-balance "$MAX_BALANCE"; local rc=$?
             [ -s "$f.result" ] && figure "$f.result" balance balance_phase; return $rc; }
    if awk "BEGIN { exit !($d > $SPEC_BALANCE) }"; then
        case_ "order-balance/$id" 3 "$* against MAX_BALANCE $MAX_BALANCE" "BALANCE BROKEN syn mos_tt none: $pc % > bound" \
            "balance = $(num $d)." "balance_phase = $phase." -- run_
    else
        case_ "order-balance/$id" 0 "$* against MAX_BALANCE $MAX_BALANCE" "balance ok: $pc % <=" \
            "balance = $(num $d)." "balance_phase = $phase." '!BROKEN' -- run_
    fi
    second_ "order-balance/second-$id" "$f.second" "spice/second.py on the same charges: $*" "balance=$(num $d)"
}
balance_cases() {
    local side d
    for side in past inside; do
        d=$(num "$SPEC_BALANCE $([ $side = past ] && echo + || echo -) $STEP")
        # one line of phase 1: the class measure evaluates first (change) and last (repeat)
        measure_ "class-first-$side" balance1.spec "$d" 1 "v(PC):change=$d" "v(PC):repeat=$OTHER_BALANCE"
        measure_ "class-last-$side"  balance1.spec "$d" 1 "v(PC):change=$OTHER_BALANCE" "v(PC):repeat=$d"
        # phases 0 (the input) and 1 (the power-clock), the same class in both
        measure_ "phase-first-$side" balance2.spec "$d" 0 "v(IN):change=$d" "v(PC):change=$OTHER_BALANCE"
        measure_ "phase-last-$side"  balance2.spec "$d" 1 "v(IN):change=$OTHER_BALANCE" "v(PC):change=$d"
    done
}

# ---- fit: the worst residual at the fastest and at the slowest point, given in both orders ----
fit_cases() {
    local f=$O/fit side r at idx d cwant rp order ks ot files
    for side in past inside; do
        r=$(num "$SPEC_FIT $([ $side = past ] && echo + || echo -) $STEP")
        for at in fastest slowest; do
            idx=0; [ $at = slowest ] && idx=6
            d=$f/$at-$side
            if [ $MODE = plan ]; then
                job fit "$d" "$r" $idx
                sjob fit $(for k in 6 5 4 3 2 1 0; do echo "$d/syn.$k.result"; done) --out "$d.second.fit"
                continue
            fi
            # the clock charge differs per point (tests/synth.py): C is the slowest point's over Vdd
            cwant=$(num "2e-14 * 1.6 / 1.2")
            rp=$(fmt %.2f "100 * $r")
            for order in up down; do
                ks="0 1 2 3 4 5 6" ot="fastest first"; [ $order = down ] && ks="6 5 4 3 2 1 0" ot="slowest first"
                files=$(for k in $ks; do echo "$d/syn.$k.result"; done)
                fit_() { "$S" fit --max-residual "$MAX_FIT" --out "$d.$order.fit" $files; local rc=$?
                         [ -s "$d.$order.fit" ] && figure "$d.$order.fit" residual C; return $rc; }
                if [ $side = past ]; then
                    case_ "order-fit/$at-$side-$order" 3 "worst residual $rp % at the $at point, given $ot" \
                        "FIT RESIDUAL BROKEN syn: $rp % > bound" "residual = $(num $r)." "C = $cwant." -- fit_
                else
                    case_ "order-fit/$at-$side-$order" 0 "worst residual $rp % at the $at point, given $ot" \
                        "max residual $rp %" "residual = $(num $r)." "C = $cwant." '!BROKEN' -- fit_
                fi
            done
            # the second code path (numpy's least squares), the slowest point first
            second_ "order-fit/second-$at-$side" "$d.second.fit" "spice/second.py fit, worst residual $rp % at the $at point" \
                "residual=$(num $r)" "C=$cwant"
        done
    done
}

# ---- the greatest delay: longest in the first measured cycle, then in the last ----
delay_cases() {
    local y=$O/delay T=1e-8 at ds args x c want_max want_mean
    for at in first last; do
        # delays of cycles 1..7 in tenths of T, all different; the longest 0.45 T in cycle 1 or cycle 7
        if [ $at = first ]; then ds="4.5 1 2 3 1.5 2.5 3.5"; else ds="3.5 1 2 3 1.5 2.5 4.5"; fi
        if [ $MODE = plan ]; then
            mkdir -p "$y"
            args="" c=1
            for x in $ds; do args="$args --delay y:$c=$(num "$x * $T / 10")"; c=$((c + 1)); done
            job balance "$C/delay.spec" "$y/$at.wave" --meas "$y/$at.meas" $args
            sjob figures "$y/$at.meas" --out "$y/$at.second"
            continue
        fi
        want_max=$(num "4.5 * $T / 10") want_mean=$(num "18 * $T / 70")
        dm_() { "$S" measure --spec "$C/delay.spec" --wave "$y/$at.wave" --out "$y/$at.result" \
                && figure "$y/$at.result" delay_max delay_mean delay_count; }
        case_ "order-delay/$at" 0 "seven delays, the longest (0.45 T) in the $at cycle" "delay_max = $want_max." \
            "delay_mean = $want_mean." "delay_count = 7." -- dm_
        second_ "order-delay/second-$at" "$y/$at.second" "spice/second.py, the longest delay in the $at cycle" \
            "delay_max=$want_max" "delay_mean=$want_mean" "delay_count=7"
    done
    # a static CMOS bench's delay in the second code path: from the driven input that crossed last
    # before the output, the least delay that is not negative, among three inputs; least first, then last
    for at in first last; do
        if [ $MODE = plan ]; then
            if [ $at = first ]; then ds="1:1e-10,3e-10,-2e-10 2:2e-10,5e-10,4e-10"; else ds="1:-2e-10,3e-10,1e-10 2:4e-10,5e-10,2e-10"; fi
            job static "$y/static-$at.meas" $ds
            sjob figures "$y/static-$at.meas" --out "$y/static-$at.second"
            continue
        fi
        second_ "order-delay/static-least-$at" "$y/static-$at.second" \
            "spice/second.py, a static bench: three inputs' delays (one negative), the least in the $at place" \
            "delay_mean=1.5e-10" "delay_max=2e-10" "delay_count=2"
    done
}

# ---- levels: senrec sim-check's worst high and low levels ----
hp=$(num "$SPEC_HIGH * $VDD - $STEP") hi=$(num "$SPEC_HIGH * $VDD + $STEP")
lp=$(num "$SPEC_LOW * $VDD + $STEP") li=$(num "$SPEC_LOW * $VDD - $STEP")
ho=$(num "$hi + 0.02") lo=$(num "$li - 0.02")  # the other item: passing, not at the rail
# level_ ID WINDOWS WANT_RC PATTERN DIP...: the wave with the DIPs (tests/synth.py levels), sim-check
level_() {
    local id=$1 win=$2 rc=$3 pat=$4; shift 4
    local l=$O/levels
    if [ $MODE = plan ]; then mkdir -p "$l"; job levels "$l/$id.wave" "$VDD" "$@"; return; fi
    local v=(); [ -f "$C/$win.verilog" ] && v=(--verilog "$C/$win.verilog")
    case_ "order-levels/$id" "$rc" "$win: $*" "$pat" -- "$S" sim-check --windows "$C/$win.windows" --wave "$l/$id.wave" "${v[@]}"
}
hpat() { echo "high >= $(printf %.4f "$1") V"; }
lpat() { echo "low <= $(printf %.4f "$1") V"; }
level_cases() {
    local side rc h l_ mode
    for side in past inside; do
        rc=0 h=$hi l_=$li; [ $side = past ] && rc=3 h=$hp l_=$lp
        # two ports in one window: y is evaluated before z
        level_ "port-first-high-$side" ports $rc "$(hpat $h)" y=$h z=$ho
        level_ "port-last-high-$side"  ports $rc "$(hpat $h)" y=$ho z=$h
        level_ "port-first-low-$side"  ports $rc "$(lpat $l_)" yb=$l_ zb=$lo
        level_ "port-last-low-$side"   ports $rc "$(lpat $l_)" yb=$lo zb=$l_
        # one port in two windows (cycle 0 at 22 ns, cycle 1 at 27 ns), compare and resolve mode
        for mode in windows resolve; do
            level_ "$mode-first-high-$side" $mode $rc "$(hpat $h)" y=$h@22 y=$ho@27
            level_ "$mode-last-high-$side"  $mode $rc "$(hpat $h)" y=$ho@22 y=$h@27
            level_ "$mode-first-low-$side"  $mode $rc "$(lpat $l_)" yb=$l_@22 yb=$lo@27
            level_ "$mode-last-low-$side"   $mode $rc "$(lpat $l_)" yb=$lo@22 yb=$l_@27
        done
    done
}

cases() { balance_cases; fit_cases; delay_cases; level_cases; }
cases
if ! python3 tests/synth.py batch "$O/synth.jobs" > "$O/synth.log" 2>&1; then
    bad order-balance/class-first-past "tests/synth.py could not make the inputs: $(one "$(tail -2 "$O/synth.log")")"
fi
# spice/second.py's main on every job, in one process: its output and exit status in OUT.log
python3 - "$O/second.jobs" > "$O/second.log" 2>&1 <<'PY'
import contextlib, io, shlex, sys
sys.path.insert(0, 'spice')
import second
for line in open(sys.argv[1]):
    w = shlex.split(line)
    out, buf, rc = w[w.index('--out') + 1], io.StringIO(), 0
    sys.argv = ['second.py'] + w
    try:
        with contextlib.redirect_stdout(buf), contextlib.redirect_stderr(buf):
            second.main()
    except SystemExit as e:
        rc = e.code if isinstance(e.code, int) else 1
    open(out + '.log', 'w').write(buf.getvalue() + 'exit %d\n' % rc)
PY
MODE=check
cases

# ---- the least pin access: senrec verdict and both tables of senrec report-cells ----
P=$O/pins; mkdir -p "$P/build" "$P/cells/o"
# pins_ CELL CHECKER SOLVER: a run folder with the committed stats, DRC 0, LVS match and pin files "PIN:COUNT,..."
pins_() {
    local d=$P/build/$1 x n tr
    mkdir -p "$d"; cp "$C/c.stats" "$d/$1.stats"; echo '0 -' > "$d/drc.result"; echo match > "$d/lvs.result"
    : > "$d/pins.result"; : > "$d/$1.pins.solver"
    for x in ${2//,/ }; do n=${x#*:}; tr=$(seq -s, 0 2 $((2 * n - 2))); echo "${x%%:*} $n $tr" >> "$d/pins.result"; done
    for x in ${3//,/ }; do echo "${x%%:*} ${x#*:}" >> "$d/$1.pins.solver"; done
}
pins_ first a:2,b:4,y:3 a:2,b:4,y:3      # the fewest tracks on the first pin by name
pins_ last  a:4,b:3,y:2 a:4,b:3,y:2      # ... on the last
pins_ o     a:5,y:3     a:5,y:3          # a cell outside the library: the last of two
printf 'o laid-out a cell for the outside table\n' > "$P/outside.txt"
for at in first last; do
    case_ "order-pins/verdict-$at" 0 "three pins at $(tr '\n' ' ' < "$P/build/$at/pins.result" | awk '{print $2 ", " $5 ", " $8}') tracks" \
        "$(printf '%-12s %-8s %-9s %-10s %s' "$at" clean match 2 yes)" -- "$S" verdict --build "$P/build" "$at"
done
rep_() { "$S" report-cells --build "$P/build" --out "$P/cells.md" --outside "$P/outside.txt" --cells-dir "$P/cells" first last && cat "$P/cells.md"; }
case_ order-pins/report 0 "report-cells: first (2, 4, 3), last (4, 3, 2), outside o (5, 3)" \
    "| first | 3 | 1.440 | 7.2576 | 2 | 0 | match | 2 | yes |" "| last | 3 | 1.440 | 7.2576 | 2 | 0 | match | 2 | yes |" \
    "| o | laid-out | 3 | 0 | match | min 3 (equal) |" -- rep_
exit $fail
