#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# osc_post.tcl  frequency, start delay and runts of the oscillator
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] .. scripts clock_edges.tcl]
source [file join [file dirname [info script]] .. scripts deck_figures.tcl]

# A phase shorter than this fraction of the half period is a runt.
set runt_fraction 0.4

proc fail {message} {
    puts stderr "osc_post: $message"
    exit 1
}

proc main {} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    set folder $::env(SIGNOFF_DIR)

    set log [deck::read_file [file join $folder run.log]]
    set values [regexp -all -inline -line {^vdd_v = (\S+)\s*$} $log]
    if {[llength $values] != 2} {
        error "expected one line 'vdd_v = number' in run.log"
    }
    set vdd [lindex $values 1]
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "vdd_v is '$vdd', not a positive number"
    }
    set threshold [expr {$vdd / 2.0}]

    set waves [clock_edges::read_waves [deck::read_file [file join $folder osc_edges.txt]]]
    set times [dict get $waves time]
    set en_edges [clock_edges::crossings $times [dict get $waves en] $threshold]
    set clk_edges [clock_edges::crossings $times [dict get $waves clk] $threshold]

    set period [clock_edges::period $en_edges $clk_edges]
    set phases [clock_edges::phases $en_edges $clk_edges]

    puts [format "freq_mhz = %.4f" [expr {1e-6 / $period}]]
    puts [format "duty_pct = %.2f" [expr {100 * [clock_edges::duty $en_edges $clk_edges $period]}]]
    puts [format "start_periods = %.4f" [clock_edges::start_delay $en_edges $clk_edges $period]]
    puts [format "runts = %d" [clock_edges::runts $phases $period $::runt_fraction]]
    puts [format "shortest_phase_pct = %.2f" [expr {100 * [clock_edges::shortest $phases $period]}]]
    puts [format "rests_high = %d" [clock_edges::rests_high $en_edges $waves $period $threshold]]
    puts [format "late_edges = %d" [clock_edges::late_edges $en_edges $clk_edges $period]]
}

if {[catch main message]} {
    fail $message
}
