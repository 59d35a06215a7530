#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# check.tcl  unit tests, sign-off of every configuration, pending list
# ------------------------------------------------------------------------------

set passed 0
set failed 0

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
# The configurations run side by side, each with its own log, so that no
# core idles while one configuration waits on its longest runs.
file delete -force build/check
file mkdir build/check
set configs {}
foreach config [lsort [glob -nocomplain signoff/*.toml]] {
    if {[string match *.limits.toml $config]} continue
    lappend configs $config
}
if {[llength $configs] == 0} {
    puts "==== no configuration in signoff/"
    incr failed
}
set script ""
foreach config $configs {
    set name [file rootname [file tail $config]]
    append script "(signoff run $config > build/check/$name.log 2>&1; echo \$? > build/check/$name.rc) & "
}
append script "wait"
catch {exec sh -c $script}
foreach config $configs {
    set name [file rootname [file tail $config]]
    puts "==== signoff run $config"
    set status 1
    if {[file readable build/check/$name.log]} {
        set channel [open build/check/$name.log]
        puts -nonewline [read $channel]
        close $channel
    }
    if {[file readable build/check/$name.rc]} {
        set channel [open build/check/$name.rc]
        set status [string trim [read $channel]]
        close $channel
    }
    if {$status eq "0"} {
        incr passed
        puts "==== signoff run $config: passed"
    } else {
        incr failed
        puts "==== signoff run $config: failed ($status)"
    }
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
