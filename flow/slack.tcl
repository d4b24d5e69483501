source [file join [file dirname [info script]] figures.tcl]
set corner $::env(FLOW_CORNER)
set reports $::env(FLOW_REPORTS)

# ONE CORNER, ROUTED PARASITICS
read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_RESULTS)/6_final.odb
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set sta_recovery_removal_checks_enabled 1

# CONSTRAINED DESIGN
check_setup -verbose > $reports/check_setup_$corner.rpt
if { [file size $reports/check_setup_$corner.rpt] > 0 } {
    error "check_setup found problems at the $corner corner, see $reports/check_setup_$corner.rpt"
}

# PATHS
foreach {kind delay} {setup max hold min} {
    report_checks -path_delay $delay -group_path_count 5 -sort_by_slack \
        -format full_clock_expanded -fields {slew cap input_pins} > $reports/${kind}_$corner.rpt
}

# WORST SLACK
set setup [sta::worst_slack -max]
set hold [sta::worst_slack -min]
puts [format "%s corner: worst setup %.3f ns, worst hold %.3f ns" $corner $setup $hold]
puts [format "slack_%s_ns = %.4f" $corner [corner_slack $setup $hold]]
