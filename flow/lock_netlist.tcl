# the routed block with plain names, and its typical delays for Icarus
source [file join [file dirname [info script]] routed.tcl]
load_routed
plain_names

write_verilog $::env(LOCK_DIR)/sugel_ctrl.v
write_sdf -include_typ -digits 4 $::env(LOCK_DIR)/sugel_ctrl.sdf
puts "netlist finished"
