# the routed block with plain names, and its typical delays for Icarus
source [file join [file dirname [info script]] sim_names.tcl]
set results $::env(STA_RESULTS)

read_liberty $::env(STA_LIBERTY)
read_db $results/6_final.odb
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef
plain_names

write_verilog $::env(LOCK_DIR)/sugel_ctrl.v
write_sdf -include_typ -digits 4 $::env(LOCK_DIR)/sugel_ctrl.sdf
puts "netlist finished"
