# The helpers the gate scripts tests/gates/senrec.sh and second.sh share (sourced from the project
# root). The script sets O (its run folder, where each case's output is kept) and fail=0.
ok()  { echo "ok   gate $1: $2"; }
bad() { echo "FAIL gate $1: $2"; fail=1; }
one() { tr '\n' ' ' <<< "$1" | tr -s ' ' | sed 's/ $//'; }

# case ID WANT_RC WHAT PATTERN... -- CMD...: the command must exit WANT_RC and its output (stdout
# and stderr) hold every PATTERN (fixed strings); a PATTERN "!TEXT" must not be in it, and a PATTERN
# "@PATH" names a file the command must not have written. The ok line shows the output's line
# holding the first PATTERN.
case_() {
    local id=$1 want=$2 what=$3; shift 3
    local pats=() p out rc
    while [ $# -gt 0 ] && [ "$1" != -- ]; do pats+=("$1"); shift; done
    shift
    out=$("$@" 2>&1); rc=$?
    echo "$out" > "$O/${id//\//.}.log"
    if [ "$rc" != "$want" ]; then bad "$id" "$what: exit $rc, want $want: $(one "$out")"; return; fi
    for p in "${pats[@]}"; do
        if [ "${p:0:1}" = '@' ]; then
            [ -e "${p:1}" ] && { bad "$id" "$what: exit $rc, but ${p:1} was written: $(one "$out")"; return; }
        elif [ "${p:0:1}" = '!' ]; then
            grep -qF -- "${p:1}" <<< "$out" && { bad "$id" "$what: exit $rc, but the output shows '${p:1}': $(one "$out")"; return; }
        else
            grep -qF -- "$p" <<< "$out" || { bad "$id" "$what: exit $rc, but no '$p' in: $(one "$out")"; return; }
        fi
    done
    ok "$id" "$what: exit $rc, $(grep -m1 -F -- "${pats[0]}" <<< "$out" | sed 's/^ *//')"
}
