#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# check.tcl  unit tests, sign-off of every configuration, pending list
# ------------------------------------------------------------------------------

set passed 0
set failed 0

proc run {label command} {
    puts "==== $label"
    set status [catch {exec {*}$command >@ stdout 2>@ stderr}]
    if {$status} {
        incr ::failed
        puts "==== $label: failed"
    } else {
        incr ::passed
        puts "==== $label: passed"
    }
}

# unit tests
puts "==== unit tests"
set status [catch {exec tclsh tests/all.tcl 2>@1} output]
puts $output
if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total unit_passed skipped unit_failed]} {
    puts "==== unit tests: no summary line"
    incr failed
} else {
    incr passed $unit_passed
    incr failed $unit_failed
    if {$skipped > 0} {
        puts "==== unit tests: $skipped skipped, counted as failed"
        incr failed $skipped
    }
}

# every configuration in signoff/
foreach config [lsort [glob -nocomplain signoff/*.toml]] {
    if {[string match *.limits.toml $config]} continue
    run "signoff run $config" [list signoff run $config]
}

# open items
puts "==== signoff/pending"
if {[file readable signoff/pending]} {
    set channel [open signoff/pending]
    puts [read $channel]
    close $channel
} else {
    puts "no signoff/pending"
    incr failed
}

puts "check: $passed passed, $failed failed"
exit [expr {$failed > 0}]
