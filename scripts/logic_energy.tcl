# ------------------------------------------------------------------------------
# logic_energy.tcl  logic energy from Liberty and the activity log
# ------------------------------------------------------------------------------

namespace eval logic_energy {}

# Liberty files of the kit cells for each corner of the stage
array set logic_energy::liberty_of {
    tt       sky130_fd_sc_hd__tt_025C_1v80.lib
    ss_hot   sky130_fd_sc_hd__ss_100C_1v60.lib
    ss_cold  sky130_fd_sc_hd__ss_n40C_1v60.lib
    ff_cold  sky130_fd_sc_hd__ff_n40C_1v95.lib
}

proc logic_energy::liberty_path {corner} {
    variable liberty_of
    if {![info exists liberty_of($corner)]} {
        error "no Liberty file for corner '$corner'"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    return [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib $liberty_of($corner)]
}

# ------------------------------------------------------------------------------
# Liberty groups
# ------------------------------------------------------------------------------

# body of the first group whose header matches pattern, searched from start
proc logic_energy::group {text pattern {start 0}} {
    if {![regexp -indices -start $start -- $pattern $text match]} {
        error "no group matching '$pattern'"
    }
    set open [string first "\{" $text [lindex $match 1]]
    if {$open < 0} {
        error "group '$pattern' has no body"
    }
    set depth 0
    set length [string length $text]
    for {set i $open} {$i < $length} {incr i} {
        set character [string index $text $i]
        if {$character eq "\{"} {
            incr depth
        } elseif {$character eq "\}"} {
            incr depth -1
            if {$depth == 0} {
                return [string range $text [expr {$open + 1}] [expr {$i - 1}]]
            }
        }
    }
    error "group '$pattern' is not closed"
}

# every group body whose header matches pattern
proc logic_energy::groups {text pattern} {
    set bodies {}
    set start 0
    while {[regexp -indices -start $start -- $pattern $text match]} {
        set body [group $text $pattern $start]
        lappend bodies $body
        set start [expr {[lindex $match 1] + [string length $body] + 2}]
    }
    return $bodies
}

# first entry of a power table, at the smallest slew and load
proc logic_energy::first_value {body kind} {
    set table [group $body "${kind}_power\\s*\\("]
    if {![regexp {values\s*\(\s*"\s*([-+0-9.eE]+)} $table -> value]} {
        error "no values in $kind table"
    }
    if {![string is double -strict $value]} {
        error "value '$value' of $kind table is not a number"
    }
    return $value
}

# energy unit of the tables in joules (voltage unit times capacitance unit)
proc logic_energy::energy_unit {text} {
    if {![regexp {voltage_unit\s*:\s*"1(m?)V"} $text -> milli]} {
        error "no voltage_unit"
    }
    if {![regexp {capacitive_load_unit\s*\(\s*([0-9.]+)\s*,\s*"(pf|ff)"\s*\)} $text -> scale unit]} {
        error "no capacitive_load_unit"
    }
    set farad [expr {$unit eq "pf" ? 1e-12 : 1e-15}]
    set volt [expr {$milli eq "m" ? 1e-3 : 1.0}]
    return [expr {$scale * $farad * $volt}]
}

# per-event energies in joules: clock (one flop, one cycle), toggle (one
# flop output), gate (the clock gate, one input cycle)
proc logic_energy::energies {text} {
    set unit [energy_unit $text]

    set flop [group $text {cell\s*\(\s*"sky130_fd_sc_hd__dfrtp_1"\s*\)}]
    set clock_pin [group $flop {pin\s*\(\s*"CLK"\s*\)}]
    set power [group $clock_pin {internal_power\s*\(\s*\)}]
    set clock [expr {([first_value $power rise] + [first_value $power fall]) * $unit}]

    set output_pin [group $flop {pin\s*\(\s*"Q"\s*\)}]
    set toggle {}
    foreach power [groups $output_pin {internal_power\s*\(\s*\)}] {
        if {[regexp {related_pin\s*:\s*"CLK"} $power]} {
            set toggle [expr {0.5 * ([first_value $power rise] + [first_value $power fall]) * $unit}]
            break
        }
    }
    if {$toggle eq ""} {
        error "no Q power related to CLK"
    }

    set gate_cell [group $text {cell\s*\(\s*"sky130_fd_sc_hd__dlclkp_1"\s*\)}]
    set gate_pin [group $gate_cell {pin\s*\(\s*"CLK"\s*\)}]
    set power [group $gate_pin {internal_power\s*\(\s*\)}]
    set gate [expr {([first_value $power rise] + [first_value $power fall]) * $unit}]

    return [dict create clock $clock toggle $toggle gate $gate]
}

# ------------------------------------------------------------------------------
# Activity log
# ------------------------------------------------------------------------------

# counts of gated clock edges, oscillator cycles, output toggles and
# timeouts; edges, cycles and toggles inside [start, end] in ns, timeouts
# over the whole run
proc logic_energy::activity {text start end} {
    set flops ""
    set clocks 0
    set cycles 0
    set toggles 0
    set timeouts 0
    set pulses 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {[regexp {^flops (\d+)$} $line -> count]} {
            set flops $count
        } elseif {[regexp {^([0-9.]+) clock$} $line -> time]} {
            if {$time >= $start && $time <= $end} {incr clocks}
        } elseif {[regexp {^([0-9.]+) cycle$} $line -> time]} {
            if {$time >= $start && $time <= $end} {incr cycles}
        } elseif {[regexp {^([0-9.]+) toggle (\d+)$} $line -> time count]} {
            if {$time >= $start && $time <= $end} {incr toggles $count}
        } elseif {[regexp {^([0-9.]+) timeout$} $line]} {
            incr timeouts
        } elseif {[regexp {^([0-9.]+) pulse (\d+) code (\d+)$} $line]} {
            incr pulses
        } else {
            error "unreadable activity line '$line'"
        }
    }
    if {$flops eq ""} {
        error "activity log has no flop count"
    }
    if {$cycles == 0} {
        error "activity log has no oscillator cycle in the window"
    }
    return [dict create flops $flops clocks $clocks cycles $cycles toggles $toggles \
                timeouts $timeouts pulses $pulses]
}

# pulse number and code after each pulse, in the order logged
proc logic_energy::codes {text} {
    set codes {}
    foreach line [split $text \n] {
        if {[regexp {^([0-9.]+) pulse (\d+) code (\d+)$} [string trim $line] -> time pulse code]} {
            lappend codes [list $pulse $code]
        }
    }
    if {[llength $codes] == 0} {
        error "activity log has no pulse"
    }
    return $codes
}

# logic energy in joules of the counted activity; the clock gate takes every
# oscillator cycle, the flops only the gated ones
proc logic_energy::total {energies activity} {
    set clock  [dict get $energies clock]
    set toggle [dict get $energies toggle]
    set gate   [dict get $energies gate]
    return [expr {[dict get $activity clocks] * [dict get $activity flops] * $clock
                  + [dict get $activity toggles] * $toggle
                  + [dict get $activity cycles] * $gate}]
}
