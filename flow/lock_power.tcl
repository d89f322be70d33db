# power of the routed block with the activity of its gate-level run in lock
source [file join [file dirname [info script]] sim_names.tcl]
set results $::env(STA_RESULTS)

read_liberty $::env(STA_LIBERTY)
read_db $results/6_final.odb
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef
plain_names

read_vcd -scope lock_activity/dut $::env(LOCK_VCD)
report_activity_annotation
report_power -digits 6
puts "power finished"
