#!/usr/bin/env bash
# The pin-access checker (klayout/pin_access.py, need = 2 free Metal2 tracks per signal pin) at
# its limits on real cells (specification §2.3, §5.6), on damaged copies made by klayout/damage.py:
#   pins-gds/past        inv's pin A left with 1 free track (Metal2 blockers): fails naming A
#   pins-gds/inside      inv's pin A left with 2: passes
#   pins-gds/one-pin     ecrl_inv's inb left with 1, every other pin untouched: fails naming inb only
#   pins-gds/one-pin-inside  ecrl_inv's out left with 2 (a blocker on its own track): passes,
#                        every other pin untouched
#   pins-space/past      a Metal2 blocker 0.205 um from the wire of one of A's tracks (M2.b 0.21):
#                        that track is no longer counted
#   pins-space/inside    the blocker 0.21 um away: the track is still counted, every count unchanged
# Every signal pin of ecrl_inv lands on tracks 2 and 4 and a Metal2 blocker takes a track from every
# pin that lands on it, so one-pin takes inb's landing on track 4 away instead (damage cut_landing).
# usage: tests/gates/pins.sh BUILD OUTDIR      (run from the project root; writes only under OUTDIR)
set -u
B=${1:?usage: tests/gates/pins.sh BUILD OUTDIR} O=${2:?usage: tests/gates/pins.sh BUILD OUTDIR}
K=scripts/klayout.sh
rm -rf "$O"; mkdir -p "$O"
fail=0
FAILED() { echo "FAIL gate $1: $2"; fail=1; }
row() { awk -v p="$2" '$1 == p' "$1"; }                      # FILE PIN -> "pin count tracks"
others_same() {  # GOOD DAMAGED PIN: every row but PIN's equal in both -> prints the differing rows
    diff <(awk -v p="$3" '$1 != p' "$1") <(awk -v p="$3" '$1 != p' "$2") | grep '^[<>]' | tr '\n' ' '
}
# the good counts, by the checker
for c in inv ecrl_inv; do
    if ! $K -r klayout/pin_access.py -rd gds="$B/$c/$c.gds" -rd out="$O/$c.good.pins" -rd need=0 2> "$O/$c.good.err" \
       || [ ! -s "$O/$c.good.pins" ]; then
        echo "FAIL gate pins-gds: the checker gave no counts for the good $c ($(tail -1 "$O/$c.good.err"))"; exit 1
    fi
done
# damaged copy: CELL ID KIND ARGS... -> $O/ID.gds and the damage's own line in $O/ID.damage
damage() {
    local c=$1 id=$2 kind=$3; shift 3
    local args=() a; for a in "$@"; do args+=(-rd "$a"); done
    rm -f "$O/$id.gds"
    $K -r klayout/damage.py -rd gds="$B/$c/$c.gds" -rd out="$O/$id.gds" -rd kind="$kind" "${args[@]}" > "$O/$id.damage" 2>&1 \
        && [ -s "$O/$id.gds" ] && return 0
    FAILED "${id//./\/}" "damaged copy not made: $(tr '\n' ' ' < "$O/$id.damage")"; return 1
}
# the checker at need = 2 on a damaged copy: sets rc, msg (its stderr) and the rows in $O/ID.pins
check() { $K -r klayout/pin_access.py -rd gds="$O/$1.gds" -rd out="$O/$1.pins" 2> "$O/$1.err"; rc=$?; msg=$(cat "$O/$1.err"); }
kept() { sed -n 's/.*kept \[\([^]]*\)\].*/\1/p' "$O/$1.damage" | tr -d ' '; }

# pins-gds/past and /inside: inv's A left with 1 and 2 free tracks by Metal2 blockers
for n in 1 2; do
    case $n in 1) id=pins-gds/past;; 2) id=pins-gds/inside;; esac; f=${id//\//.}
    damage inv "$f" leave_tracks pin=A n=$n || continue
    check "$f"; r=$(row "$O/$f.pins" A); k=$(kept "$f")
    if [ "$(echo $r | cut -d' ' -f2-)" != "$n $k" ]; then
        FAILED $id "A counted '$r', the damage kept $n track(s) [$k] ($(cat "$O/$f.damage"))"
    elif [ $n = 1 ]; then
        if [ $rc = 1 ] && echo "$msg" | grep -q "[:;] A (1 free Metal2 track(s), need 2)"; then
            echo "ok   gate $id: A left with track $k alone: exit 1, ${msg#pin access: $O/$f.gds: }"
        else FAILED $id "exit $rc, want 1 naming A: $msg"; fi
    elif [ $rc = 0 ]; then
        echo "ok   gate $id: A left with tracks $k: exit 0 ($(paste -sd";" "$O/$f.pins"))"
    else FAILED $id "exit $rc, want 0: $msg"; fi
done

# pins-gds/one-pin: ecrl_inv's inb alone at 1 track
id=pins-gds/one-pin f=pins-gds.one-pin
if damage ecrl_inv $f cut_landing pin=inb n=1; then
    check $f; d=$(others_same "$O/ecrl_inv.good.pins" "$O/$f.pins" inb); named=$(echo "$msg" | grep -o '[a-zA-Z0-9_]* ([0-9]* free' | cut -d' ' -f1 | tr '\n' ' ')
    if [ $rc != 1 ]; then FAILED $id "exit $rc, want 1: $msg"
    elif [ "$named" != "inb " ] || ! echo "$msg" | grep -q "[:;] inb (1 free Metal2 track(s), need 2)"; then FAILED $id "names '$named', want inb alone: $msg"
    elif [ -n "$d" ]; then FAILED $id "other pins changed: $d"
    else echo "ok   gate $id: inb left with track $(kept $f) alone, the other pins untouched: exit 1 naming inb only (${msg#pin access: $O/$f.gds: })"; fi
fi
# pins-gds/one-pin-inside: ecrl_inv's out (3 tracks) left with 2 by a Metal2 blocker on the track only it uses
id=pins-gds/one-pin-inside f=pins-gds.one-pin-inside
if damage ecrl_inv $f leave_tracks pin=out n=2; then
    check $f; d=$(others_same "$O/ecrl_inv.good.pins" "$O/$f.pins" out); r=$(row "$O/$f.pins" out)
    if [ $rc != 0 ]; then FAILED $id "exit $rc, want 0: $msg"
    elif [ "$r" != "out 2 $(kept $f)" ]; then FAILED $id "out counted '$r', the damage kept [$(kept $f)]"
    elif [ -n "$d" ]; then FAILED $id "other pins changed: $d"
    else echo "ok   gate $id: out $(row "$O/ecrl_inv.good.pins" out | cut -d' ' -f2) -> 2 tracks ($(kept $f)), the other pins untouched: exit 0"; fi
fi

# pins-space: a Metal2 blocker 0.205 / 0.21 um right of the wire on inv's track 1 (one of A's)
good_A=$(row "$O/inv.good.pins" A | cut -d' ' -f3)
for dist in 0.205 0.21; do
    case $dist in 0.205) id=pins-space/past;; 0.21) id=pins-space/inside;; esac; f=${id//\//.}
    damage inv "$f" near_track pin=A track=1 dist=$dist side=right || continue
    $K -r klayout/pin_access.py -rd gds="$O/$f.gds" -rd out="$O/$f.pins" -rd need=0 2> "$O/$f.err"; rc=$?
    tr=$(row "$O/$f.pins" A | cut -d' ' -f3); where=$(sed -n 's/.*: Metal2 blocker x \([^,]*\),.*/\1/p' "$O/$f.damage")
    if [ $rc != 0 ] || [ -z "$tr" ]; then FAILED $id "the checker gave no count (exit $rc): $(cat "$O/$f.err")"
    elif ! echo ",$good_A," | grep -q ",1,"; then FAILED $id "track 1 is not one of A's in the good inv ($good_A)"
    elif [ $dist = 0.205 ]; then
        if echo ",$tr," | grep -q ",1,"; then FAILED $id "blocker at x $where, 0.205 um from track 1's wire: track 1 still counted (A: $tr)"
        else echo "ok   gate $id: blocker at x $where, 0.205 um from track 1's wire (M2.b 0.21): A's tracks $good_A -> $tr"; fi
    else
        d=$(diff "$O/inv.good.pins" "$O/$f.pins" | grep '^[<>]' | tr '\n' ' ')
        if ! echo ",$tr," | grep -q ",1,"; then FAILED $id "blocker at x $where, 0.21 um from track 1's wire: track 1 no longer counted (A: $tr)"
        elif [ -n "$d" ]; then FAILED $id "counts changed: $d"
        else echo "ok   gate $id: blocker at x $where, 0.21 um from track 1's wire: track 1 still counted, A's tracks $tr, every count unchanged"; fi
    fi
done
exit $fail
