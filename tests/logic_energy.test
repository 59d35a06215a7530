# ------------------------------------------------------------------------------
# logic_energy.test  logic energy and stage post-processing tests
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts logic_energy.tcl]

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

set mini [slurp [file join $root tests cases mini.lib]]
set activity_text [slurp [file join $root tests cases activity.log]]

# ------------------------------------------------------------------------------
# Liberty energies
# ------------------------------------------------------------------------------

test liberty-clock {flop clock energy is rise plus fall at the first entry} -body {
    near [dict get [logic_energy::energies $mini] clock] 4.0e-14 1e-9
} -result 1

test liberty-toggle {output toggle uses the table related to CLK} -body {
    near [dict get [logic_energy::energies $mini] toggle] 1.8e-14 1e-9
} -result 1

test liberty-gate {clock gate energy per input cycle} -body {
    near [dict get [logic_energy::energies $mini] gate] 4.0e-14 1e-9
} -result 1

test liberty-femtofarad {a femtofarad load unit scales by 1e-3} -body {
    set text [string map {{"pf"} {"ff"}} $mini]
    near [dict get [logic_energy::energies $text] clock] 4.0e-17 1e-9
} -result 1

test liberty-missing-cell {a missing cell fails} -body {
    logic_energy::energies [string map {dlclkp_1 dlclkp_2} $mini]
} -returnCodes error -match glob -result {no group matching*dlclkp_1*}

test liberty-garbled-value {a value that is no number fails} -body {
    logic_energy::energies [string map {0.0150000000 x0.015} $mini]
} -returnCodes error -match glob -result {no values in rise table}

test liberty-unclosed {an unclosed group fails} -body {
    logic_energy::energies [string range $mini 0 end-40]
} -returnCodes error -match glob -result {*not closed}

test liberty-no-unit {a missing unit fails} -body {
    logic_energy::energies [string map {voltage_unit volts} $mini]
} -returnCodes error -result {no voltage_unit}

# ------------------------------------------------------------------------------
# Activity log
# ------------------------------------------------------------------------------

test activity-window {clock edges, cycles and toggles are counted inside the window} -body {
    set counts [logic_energy::activity $activity_text 100 200]
    list [dict get $counts clocks] [dict get $counts cycles] [dict get $counts toggles] \
        [dict get $counts timeouts] [dict get $counts flops]
} -result {2 4 5 1 24}

test activity-later-window {a later window counts the later events} -body {
    set counts [logic_energy::activity $activity_text 250 400]
    list [dict get $counts clocks] [dict get $counts cycles] [dict get $counts toggles]
} -result {1 1 5}

test activity-no-cycle {a window without an oscillator cycle fails} -body {
    logic_energy::activity $activity_text 210 290
} -returnCodes error -result {activity log has no oscillator cycle in the window}

test activity-garbled-cycle {a garbled cycle line fails} -body {
    logic_energy::activity [string map {{125.000 cycle} {125.000 cycles}} $activity_text] 0 400
} -returnCodes error -match glob -result {unreadable activity line*cycles*}

test activity-garbled {an unreadable line fails} -body {
    logic_energy::activity "$activity_text\n250.0 clok\n" 0 400
} -returnCodes error -match glob -result {unreadable activity line*}

test activity-no-flops {a log without its flop count fails} -body {
    logic_energy::activity [string map {{flops 24} {}} $activity_text] 0 400
} -returnCodes error -result {activity log has no flop count}

test activity-codes {pulse numbers and codes in log order} -body {
    logic_energy::codes "flops 25\n10.0 pulse 1 code 7\n20.0 toggle 2\n30.0 pulse 2 code 6\n"
} -result {{1 7} {2 6}}

test activity-no-pulse {a log without pulses has no codes} -body {
    logic_energy::codes "flops 25\n10.0 clock\n"
} -returnCodes error -result {activity log has no pulse}

test energy-total {clock, toggle and gate energies add up} -body {
    set counts [logic_energy::activity $activity_text 100 200]
    set energies [dict create clock 4.0e-14 toggle 1.8e-14 gate 4.0e-14]
    near [logic_energy::total $energies $counts] 2.17e-12 1e-9
} -result 1

test energy-gate-cycles {the clock gate takes every cycle, the flops only gated edges} -body {
    set counts [logic_energy::activity $activity_text 100 200]
    set energies [dict create clock 0 toggle 0 gate 1.0]
    set gate_only [logic_energy::total $energies $counts]
    set energies [dict create clock 1.0 toggle 0 gate 0]
    list $gate_only [logic_energy::total $energies $counts]
} -result {4.0 48.0}

# ------------------------------------------------------------------------------
# Stage post-processing
# ------------------------------------------------------------------------------

proc run_post {folder} {
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_CORNER) tt
    set ::env(SIGNOFF_VDD) 1.8
    set status [catch {exec tclsh [file join $::root benches stage_post.tcl] 2>@1} output]
    return [list $status $output]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
        return "missing"
    }
    return $value
}

proc copy_case {} {
    set folder [makeDirectory stage_post_case]
    foreach name {run.log logic_activity.log} {
        file copy -force [file join $::root tests cases stage_post $name] $folder
    }
    return $folder
}

test post-efficiency {output capacitor energy is output, input capacitor energy is input} -body {
    lassign [run_post [copy_case]] status output
    list $status [near [figure $output eff_pct] [expr {100.0 * 8.1e-7 / 1.03e-6}] 1e-5]
} -result {0 1}

test post-input-capacitor {a missing input capacitor energy fails} -body {
    set folder [copy_case]
    set text [slurp [file join $folder run.log]]
    set channel [open [file join $folder run.log] w]
    puts -nonewline $channel [string map {{e_cin_j = 2e-08} {}} $text]
    close $channel
    lindex [run_post $folder] 0
} -result 1

test post-rail {rail current is the VDD18 energy over the window} -body {
    lassign [run_post [copy_case]] status output
    list $status [near [figure $output ivdd_ua] [expr {1e6 * 1e-8 / (1.8 * 1e-6)}] 1e-3]
} -result {0 1}

test post-timeouts {timeouts are counted over the run} -body {
    lassign [run_post [copy_case]] status output
    list $status [figure $output timeouts]
} -result {0 1}

# the case's log with count oscillator cycles spread over the window
proc set_cycles {folder count} {
    set path [file join $folder logic_activity.log]
    set kept {}
    foreach line [split [slurp $path] \n] {
        if {$line ne "" && ![string match "* cycle" $line]} {
            lappend kept $line
        }
    }
    for {set k 0} {$k < $count} {incr k} {
        lappend kept [format "%.3f cycle" [expr {100.0 + 900.0 * $k / $count}]]
    }
    set channel [open $path w]
    puts $channel [join $kept \n]
    close $channel
}

test post-clock {the clock gate's energy follows the counted oscillator cycles} -body {
    set folder [copy_case]
    set_cycles $folder 32
    set slow [figure [lindex [run_post $folder] 1] logic_energy_j]
    set_cycles $folder 64
    set fast [figure [lindex [run_post $folder] 1] logic_energy_j]
    set liberty [slurp [logic_energy::liberty_path tt]]
    set gate [dict get [logic_energy::energies $liberty] gate]
    near [expr {$fast - $slow}] [expr {32 * $gate}] 1e-3
} -result 1

test post-cycles {the counted cycles are printed} -body {
    lassign [run_post [copy_case]] status output
    list $status [figure $output clock_cycles]
} -result {0 4}

test post-clock-missing {an activity log without oscillator cycles fails} -body {
    set folder [copy_case]
    set_cycles $folder 0
    lindex [run_post $folder] 0
} -result 1

test post-missing-figure {a run log without an energy fails} -body {
    set folder [copy_case]
    set text [slurp [file join $folder run.log]]
    set channel [open [file join $folder run.log] w]
    puts -nonewline $channel [string map {{e_cap_j = 1e-08} {}} $text]
    close $channel
    lindex [run_post $folder] 0
} -result 1

test post-garbled-figure {an energy that is no number fails} -body {
    set folder [copy_case]
    set text [slurp [file join $folder run.log]]
    set channel [open [file join $folder run.log] w]
    puts -nonewline $channel [string map {{e_bat_j = 1e-06} {e_bat_j = nan}} $text]
    close $channel
    lindex [run_post $folder] 0
} -result 1

test post-missing-activity {a run without the activity log fails} -body {
    set folder [copy_case]
    file delete [file join $folder logic_activity.log]
    lindex [run_post $folder] 0
} -result 1

cleanupTests
