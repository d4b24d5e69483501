source [file join [file dirname [info script]] figures.tcl]
set reports $::env(FLOW_REPORTS)
read_db $::env(FLOW_RESULTS)/6_final.odb
set block [ord::get_db_block]

# DESIGN RULES
drt::check_drc -output_file $reports/6_final_drc.rpt
set rules [[$block findMarkerCategory DRC] getMarkerCount]

# ANTENNAS
set antennas [check_antennas -report_file $reports/6_final_antennas.rpt]

# UNROUTED NETS
set unrouted 0
foreach net [$block getNets] {
    if { [$net getSigType] in {POWER GROUND} } {
        continue
    }
    set pins [expr { [llength [$net getITerms]] + [llength [$net getBTerms]] }]
    if { $pins > 1 && [$net getWire] eq "NULL" } {
        puts "unrouted net [$net getName]"
        incr unrouted
    }
}

puts "design rules $rules, antennas $antennas, unrouted nets $unrouted"
puts "route_violations = [violation_total $rules $antennas $unrouted]"
