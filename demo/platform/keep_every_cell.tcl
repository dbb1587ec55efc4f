# PRE_FLOORPLAN_TCL of the demo block: the wrapper's one-of-each instances (x0, x1, ... in
# gen_multiplier.wrapper) are there so that the routed block uses every library cell; the resizer
# would otherwise remove or resize them (floorplan repair_timing "unbuffer,sizeup", later repair_design
# turns nt_buf_4/nt_buf_8 into nt_buf_2). dont_touch keeps their masters; their nets are still routed.
# global_connect skips dont_touch instances, so their VDD/VSS pins are joined first (as pdn.tcl does).
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set n 0
foreach inst [[ord::get_db_block] getInsts] {
  if {[regexp {^x[0-9]+$} [$inst getName]]} {
    $inst setDoNotTouch 1
    incr n
  }
}
puts "keep_every_cell: $n wrapper instances dont_touch"
