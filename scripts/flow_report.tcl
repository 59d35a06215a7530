# ------------------------------------------------------------------------------
# flow_report.tcl  figures of the sequencer's OpenROAD flow
# ------------------------------------------------------------------------------

namespace eval flow_report {}

# The value of exactly one line of text matching pattern, with one capture
proc flow_report::single {text pattern what} {
    set matches [regexp -all -inline -line $pattern $text]
    set count [expr {[llength $matches] / 2}]
    if {$count != 1} {
        error "expected one line of $what, found $count"
    }
    return [lindex $matches 1]
}

# Worst of setup and hold, from report_worst_slack -max and -min
proc flow_report::slack {text} {
    set worst {}
    foreach kind {max min} {
        set value [single $text "^worst slack $kind (\\S+)\\s*$" "worst slack $kind"]
        # INF, the slack of a design with no timed path, is no pass
        if {![regexp {^-?[0-9]+\.[0-9]+$} $value]} {
            error "worst slack $kind is '$value', not a time"
        }
        if {$worst eq {} || $value < $worst} {
            set worst $value
        }
    }
    return $worst
}

# check_setup prints nothing for a design with every register clocked,
# every endpoint constrained and no loop.
proc flow_report::setup_clean {text} {
    if {![regexp {(?:^|\n)begin check_setup\n(.*?)end check_setup(?:\n|$)} $text -> body]} {
        error "no check_setup section"
    }
    if {[string trim $body] ne {}} {
        error "check_setup found:\n[string trim $body]"
    }
}

# Violations after the last iteration of the detailed router, from its
# metrics file
proc flow_report::violations {text} {
    set value [single $text {"detailedroute__route__drc_errors"\s*:\s*(\S+?),?\s*$} \
        "detailedroute__route__drc_errors"]
    if {![string is integer -strict $value] || $value < 0} {
        error "detailedroute__route__drc_errors is '$value', not a count"
    }
    return $value
}

# Cell count of Yosys's statistics
proc flow_report::cells {text} {
    set value [single $text {^\s*(\S+)\s+\S+\s+cells\s*$} "cells"]
    if {![string is integer -strict $value] || $value <= 0} {
        error "cells is '$value', not a count"
    }
    return $value
}

# A variable of the flow as 'make print-NAME' gives it
proc flow_report::variable {text name} {
    set value [string trim [single $text "^$name: (.*)$" "$name"]]
    if {$value eq {}} {
        error "$name is empty"
    }
    return $value
}
