# power of the routed block with the activity of its gate-level run in lock
source [file join [file dirname [info script]] routed.tcl]
load_routed
plain_names

read_vcd -scope lock_activity/dut $::env(LOCK_VCD)
report_activity_annotation
report_power -digits 6
puts "power finished"
