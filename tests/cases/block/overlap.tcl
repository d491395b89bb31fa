# The placement gate's just-past case: the placed serial adder (2_place.odb, fills included) with
# one cell moved one site left, onto its neighbour; check_placement must fail. Run with RUN set.
read_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
read_lef $::env(SENREC_ROOT)/lib/senrec.lef
read_db $::env(RUN)/2_place.odb
set block [ord::get_db_block]
set x0 [[$block getCoreArea] xMin]
set site [[lindex [$block getRows] 0] getSite]
set step [$site getWidth]
foreach inst [lsort -command {apply {{a b} {string compare [$a getName] [$b getName]}}} [$block getInsts]] {
    if {[string match "FILLER*" [$inst getName]]} continue
    lassign [$inst getLocation] x y
    if {$x > $x0} {
        $inst setLocation [expr {$x - $step}] $y
        puts "moved [$inst getName] one site left, from $x to [expr {$x - $step}]"
        break
    }
}
check_placement -verbose
puts "check_placement passed"
