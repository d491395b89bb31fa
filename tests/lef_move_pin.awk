# A LEF with the first signal pin rectangle of the first macro that has one moved dx um to the
# right (the LEF-against-GDS gate's damage: tests/run_lef.sh 1 um, tests/gates/lef.sh and
# tests/gates/ci.sh one grid step); "MACRO PIN" of the moved rectangle goes to standard error.
# usage: awk -v dx=0.005 -f tests/lef_move_pin.awk IN.lef > OUT.lef 2> MOVED.txt
BEGIN { done = 0 }
$1 == "MACRO" { m = $2 }
/^  PIN / { pin = $2 }
/USE SIGNAL/ { sig = 1 }
/^  END / { sig = 0 }
/^        RECT/ && sig && !done {
    printf "        RECT %.3f %s %.3f %s ;\n", $2 + dx, $3, $4 + dx, $5; done = 1
    print m " " pin > "/dev/stderr"; next
}
{ print }
