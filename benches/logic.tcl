#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# logic.tcl  sequencer testbench and reset test in Icarus
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] .. scripts logic_bench.tcl]

proc run {folder name sources} {
    set image [file join $folder $name.vvp]
    exec iverilog -g2012 -Wall -o $image {*}$sources 2>@1
    set status [catch {exec vvp -n $image 2>@1} output]
    set log [open [file join $folder $name.log] w]
    puts $log $output
    close $log
    if {$status} {
        error "$name: vvp failed\n$output"
    }
    logic_bench::finished $output
    return $output
}

set folder [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "build/logic"}]
file mkdir $folder

if {[catch {
    set bench [run $folder pfm_seq_tb {benches/logic/pfm_seq_tb.sv rtl/pfm_seq.sv}]
    set reset [run $folder pfm_reset_tb {benches/logic/pfm_reset_tb.sv rtl/pfm_seq.sv}]
    foreach line [split $bench \n] {
        if {[string match "FAIL*" $line]} {
            puts $line
        }
    }
    set checks     [logic_bench::figure $bench checks]
    set failures   [logic_bench::figure $bench failures]
    set unknowns   [logic_bench::figure $reset reset_unknowns]
    if {$checks == 0} {
        error "the testbench made no check"
    }
} message]} {
    puts stderr "logic: $message"
    exit 1
}

puts "checks = $checks"
puts "failures = $failures"
puts "reset_unknowns = $unknowns"
