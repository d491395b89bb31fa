# Step 2, place: global and detailed placement, then optimize_mirroring (a cell flipped about the y
# axis, MY or R180, where that shortens wires and its LEF says SYMMETRY X Y; a senrec cell with
# transistors says SYMMETRY X, so it stays unflipped), legal (check_placement), gaps filled with
# fill4/fill2/fill1 (no tap cells: every senrec cell carries its own ptap1/ntap1).
source [file dirname [info script]]/common.tcl
step_start place
read_db $run/1_floorplan.odb
set block [ord::get_db_block]
global_placement -skip_io -density [expr {[lindex [design_row $design] 1] + 0.1}]
detailed_placement
optimize_mirroring
check_placement -verbose
set mirrored 0
foreach inst [$block getInsts] { if {[$inst getOrient] in {MY R180}} { incr mirrored } }
metric place mirrored $mirrored
filler_placement {fill4 fill2 fill1}
check_placement -verbose
set count [dict create]
foreach inst [$block getInsts] { dict incr count [[$inst getMaster] getName] }
foreach m [lsort [dict keys $count]] { metric place cell:$m [dict get $count $m] }
write_db $run/2_place.odb
