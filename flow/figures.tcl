# FIGURES
proc corner_slack { setup hold } {
    foreach slack [list $setup $hold] {
        if { ![string is double -strict $slack] || abs($slack) >= 1e6 } {
            error "no slack to judge: setup '$setup', hold '$hold'"
        }
    }
    return [expr { min($setup, $hold) }]
}

proc violation_total { args } {
    if { [llength $args] == 0 } {
        error "no violation count"
    }
    set total 0
    foreach count $args {
        if { ![string is integer -strict $count] || $count < 0 } {
            error "not a violation count: '$count'"
        }
        incr total $count
    }
    return $total
}
