# Step 2, place: global and detailed placement, then optimize_mirroring as a user's flow runs it
# (OpenROAD-flow-scripts' detail_place does): it flips cells about the y axis (MY, R180) where that
# shortens wires, without reading the LEF's SYMMETRY, so unflip.tcl puts back every cell whose LEF
# says SYMMETRY X (a senrec cell with transistors); legal (check_placement), gaps filled with
# fill4/fill2/fill1 (no tap cells: every senrec cell carries its own ptap1/ntap1).
source [file dirname [info script]]/common.tcl
step_start place
read_db $run/1_floorplan.odb
set block [ord::get_db_block]
global_placement -skip_io -density [expr {[lindex [design_row $design] 1] + 0.1}]
detailed_placement
optimize_mirroring
source [file dirname [info script]]/unflip.tcl
metric place mirrored $senrec_flipped
metric place unflipped $senrec_unflipped
check_placement -verbose
filler_placement {fill4 fill2 fill1}
check_placement -verbose
set count [dict create]
foreach inst [$block getInsts] { dict incr count [[$inst getMaster] getName] }
foreach m [lsort [dict keys $count]] { metric place cell:$m [dict get $count $m] }
write_db $run/2_place.odb
