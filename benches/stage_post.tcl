#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# stage_post.tcl  efficiency and rail current with logic power
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] .. scripts logic_energy.tcl]
source [file join [file dirname [info script]] .. scripts deck_figures.tcl]

proc fail {message} {
    puts stderr "stage_post: $message"
    exit 1
}

proc main {} {
    foreach name {SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    set folder $::env(SIGNOFF_DIR)
    set vdd $::env(SIGNOFF_VDD)

    set deck [deck::figures [deck::read_file [file join $folder run.log]] \
        {window_start_s window_end_s e_bat_j e_vdd_j e_load_j e_cap_j e_cin_j}]
    dict with deck {}
    set seconds [expr {$window_end_s - $window_start_s}]
    if {$seconds <= 0} {
        error "window of $seconds s is empty"
    }

    set liberty [deck::read_file [logic_energy::liberty_path $::env(SIGNOFF_CORNER)]]
    set energies [logic_energy::energies $liberty]
    set activity [logic_energy::activity [deck::read_file [file join $folder logic_activity.log]] \
        [expr {$window_start_s * 1e9}] [expr {$window_end_s * 1e9}]]
    set e_logic [logic_energy::total $energies $activity]

    set e_out [expr {$e_load_j + $e_cap_j}]
    set e_in  [expr {$e_bat_j + $e_cin_j + $e_vdd_j + $e_logic}]
    if {$e_in <= 0} {
        error "input energy $e_in J is not positive"
    }

    puts [format "logic_energy_j = %.6g" $e_logic]
    puts [format "eff_pct = %.4f" [expr {100.0 * $e_out / $e_in}]]
    puts [format "ivdd_ua = %.4f" [expr {1e6 * ($e_vdd_j + $e_logic) / ($vdd * $seconds)}]]
    puts [format "timeouts = %d" [dict get $activity timeouts]]
    puts [format "clock_cycles = %d" [dict get $activity cycles]]
}

if {[catch main message]} {
    fail $message
}
