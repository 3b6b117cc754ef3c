if {[catch {
    read_liberty $::env(DTR_LIB)
    read_verilog $::env(DTR_NETLIST)
    link_design dtr_trim
    read_spef $::env(DTR_SPEF)

    # The SDC takes its port budgets from the built tree, so it is read after the parasitics.
    # The parasitics are then read again, because a load set after them is timed wrongly.
    set ::clock_tree_built 1
    source $::env(DTR_SDC)
    read_spef $::env(DTR_SPEF)

    # CHECKS
    check_setup -verbose
    report_checks -path_delay max -group_path_count 5 -fields {slew cap} -digits 3
    report_checks -path_delay min -group_path_count 5 -fields {slew cap} -digits 3

    # FIGURES
    report_worst_slack -max -digits 4
    report_worst_slack -min -digits 4
} message]} {
    puts "failed: $message"
    exit 1
}
