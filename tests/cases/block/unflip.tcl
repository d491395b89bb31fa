# The un-flip step's cases (block/flow/unflip.tcl): the placed serial adder (2_place.odb, fills
# included) with, taken in name order, the first cell in an N row (R0) flipped to MY, the first cell
# in an FS row (MX) flipped to R180 (senrec cells whose LEF says SYMMETRY X) and the first fill in an
# N row flipped to MY (fill1/2/4 say SYMMETRY X Y); unflip.tcl must put back the two cells and leave
# the fill flipped, and check_placement must still pass. With UNFLIP_FILL_ONLY=1 only the fill is
# flipped, and nothing must be put back. Run with RUN and SENREC_ROOT set; prints one
# "case NAME MASTER FROM -> TO" line per flip before and one "after NAME ORIENT" line after.
read_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
read_lef $::env(SENREC_ROOT)/lib/senrec.lef
read_db $::env(RUN)/2_place.odb
set block [ord::get_db_block]
set picked {}
set flips {0 R0 MY 0 MX R180 1 R0 MY}
if {[info exists ::env(UNFLIP_FILL_ONLY)]} { set flips {1 R0 MY} }
foreach {fill from to} $flips {
    foreach inst [lsort -command {apply {{a b} {string compare [$a getName] [$b getName]}}} [$block getInsts]] {
        if {[string match "FILLER*" [$inst getName]] != $fill || [$inst getOrient] ne $from} continue
        $inst setLocationOrient $to
        puts "case [$inst getName] [[$inst getMaster] getName] $from -> $to"
        lappend picked $inst
        break
    }
}
if {[llength $picked] != [llength $flips] / 3} { error "unflip case: found [llength $picked] of the [expr {[llength $flips] / 3}] instances to flip" }
source $::env(SENREC_ROOT)/block/flow/unflip.tcl
foreach inst $picked { puts "after [$inst getName] [$inst getOrient]" }
check_placement -verbose
puts "check_placement passed"
