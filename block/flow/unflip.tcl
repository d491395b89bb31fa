# Puts back every placed instance that stands flipped about the y axis (MY, or R180 in a row
# mirrored about x) while its LEF macro does not allow it (SYMMETRY without Y): OpenROAD's
# optimize_mirroring (26Q2) flips cells to shorten wires without reading SYMMETRY, and a senrec cell
# with transistors flipped beside an unflipped one breaks Act.b (README, Orientations). The cell
# keeps its place (MY goes back to R0, R180 to MX), so the placement stays legal.
# Sourced with a placed block loaded: block/flow/2_place.tcl after optimize_mirroring, or an
# OpenROAD-flow-scripts flow as POST_DETAIL_PLACE_TCL. Sets senrec_unflipped (the count put back)
# and senrec_flipped (the count left flipped, cells whose LEF allows it).
set senrec_unflipped 0
set senrec_flipped 0
foreach inst [[ord::get_db_block] getInsts] {
    set o [$inst getOrient]
    if {$o ni {MY R180}} continue
    if {[[$inst getMaster] getSymmetryY]} { incr senrec_flipped; continue }
    $inst setLocationOrient [dict get {MY R0 R180 MX} $o]
    incr senrec_unflipped
}
puts "senrec unflip: $senrec_unflipped instance(s) flipped about the y axis against their LEF's SYMMETRY put back, $senrec_flipped left flipped (their LEF allows it)"
