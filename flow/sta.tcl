# one corner loaded at a time, as sign-off reads it
source [file join [file dirname [info script]] routed.tcl]
set corner $::env(STA_CORNER)
load_routed
report_parasitic_annotation

# outputs with no net, such as the clock tree's dummy loads, are the only
# drivers that the SPEF may leave out
set unconnected 0
foreach inst [[ord::get_db_block] getInsts] {
    foreach iterm [$inst getITerms] {
        if {[$iterm isOutputSignal] && [$iterm getNet] eq "NULL"} {
            incr unconnected
        }
    }
}
puts "unconnected outputs $unconnected"

# five percent on every cell and net delay
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

puts "corner $corner"
report_checks -path_delay max -group_path_count 1 -digits 4
report_checks -path_delay min -group_path_count 1 -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

if {$corner eq "typical"} {
    report_design_area

    # cells other than fill, and the floorplan's areas
    set block [ord::get_db_block]
    set per_micron [$block getDbUnitsPerMicron]
    set cells 0
    set cell_area 0.0
    foreach inst [$block getInsts] {
        set master [$inst getMaster]
        if {[$master isFiller]} {
            continue
        }
        incr cells
        set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight]}]
    }
    set core [$block getCoreArea]
    set die [$block getDieArea]
    set scale [expr {double($per_micron) * $per_micron}]
    puts "cell count $cells"
    puts [format "cell area %.1f" [expr {$cell_area / $scale}]]
    puts [format "core area %.1f" [expr {double([$core dx]) * [$core dy] / $scale}]]
    puts [format "die area %.1f" [expr {double([$die dx]) * [$die dy] / $scale}]]
}
puts "sta finished"
