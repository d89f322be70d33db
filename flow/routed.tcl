# the routed block at one Liberty corner, with the flow's parasitics
proc load_routed {} {
    set results $::env(STA_RESULTS)
    read_liberty $::env(STA_LIBERTY)
    read_db $results/6_final.odb
    read_sdc $::env(STA_SDC)
    set_propagated_clock [all_clocks]
    read_spef $results/6_final.spef
}

# Icarus can't read escaped names in an SDF, so every instance and internal
# net whose name is not a plain identifier takes a numbered one; the order is
# by name, so the netlist step and the power step give the same names
proc plain_names {} {
    set block [ord::get_db_block]
    set by_name {apply {{a b} {string compare [$a getName] [$b getName]}}}
    set count 0
    foreach inst [lsort -command $by_name [$block getInsts]] {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} [$inst getName]]} {
            $inst rename "cell_[incr count]"
        }
    }
    set count 0
    foreach net [lsort -command $by_name [$block getNets]] {
        if {[llength [$net getBTerms]] == 0 && ![regexp {^[A-Za-z_][A-Za-z0-9_]*$} [$net getName]]} {
            $net rename "net_[incr count]"
        }
    }
}
