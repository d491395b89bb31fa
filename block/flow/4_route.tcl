# Step 4, route: global and detailed routing of the signal nets on Metal2..Metal5 (the
# power-clock straps and VDD/VSS are special wiring, obstacles to the router), then the DEF.
source [file dirname [info script]]/common.tcl
step_start route
read_db $run/3_power.odb
set block [ord::get_db_block]
set_routing_layers -signal Metal2-Metal5
global_route -verbose
set_thread_count 1
# SENREC_DRT_END_ITER (tests only: the gate's just-past case) stops the detailed router early
set iters [expr {[info exists ::env(SENREC_DRT_END_ITER)] ? [list -droute_end_iter $::env(SENREC_DRT_END_ITER)] : {}}]
file delete -force $run/4_route.drc.rpt
detailed_route -output_drc $run/4_route.drc.rpt -verbose 0 {*}$iters
# violations left after the last iteration: the report's "violation type" entries, and the
# router's own markers (category DRC) as a second count; the two must agree
set n 0
if {[file exists $run/4_route.drc.rpt]} {
    set f [open $run/4_route.drc.rpt]
    while {[gets $f line] >= 0} { if {[string match "violation type:*" [string trim $line]]} { incr n } }
    close $f
}
set markers 0
foreach c [$block getMarkerCategories] { if {[$c getName] eq "DRC"} { set markers [$c getMarkerCount] } }
if {$markers != $n} { puts stderr "route: $design: the report lists $n violation(s), the router's markers $markers"; exit 1 }
# wire length of the signal nets as routed (report_wire_length's table, summed)
report_wire_length -net * -detailed_route -file $run/4_route.wirelength.csv
set len 0.0
set f [open $run/4_route.wirelength.csv]
gets $f
while {[gets $f line] >= 0} {
    if {[llength $line] >= 3} { set len [expr {$len + [lindex $line 2]}] }
}
close $f
metric route drt_violations $n
metric route wire_length_um [format %.2f $len]
if {$n > 0} { puts stderr "route: $design: $n detailed-routing violation(s) left ($run/4_route.drc.rpt)"; exit 1 }
write_db $run/4_route.odb
write_def $run/$design.def
