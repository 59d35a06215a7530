#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# logic.tcl  sequencer testbenches and reset test in Icarus
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] .. scripts logic_bench.tcl]

proc compile {folder name sources} {
    set image [file join $folder $name.vvp]
    exec iverilog -g2012 -Wall -o $image {*}$sources 2>@1
    return $image
}

proc simulate {folder name image {arguments {}}} {
    set status [catch {exec vvp -n $image {*}$arguments 2>@1} output]
    set log [open [file join $folder $name.log] w]
    puts $log $output
    close $log
    if {$status} {
        error "$name: vvp failed\n$output"
    }
    logic_bench::finished $output
    return $output
}

proc run {folder name sources} {
    return [simulate $folder $name [compile $folder $name $sources]]
}

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

set folder [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "build/logic"}]
file mkdir $folder

# ------------------------------------------------------------------------------
# Cases of the sequencer on the stage model
# ------------------------------------------------------------------------------

# The short low side and the walk to 15 are forced through the AZCD's own
# parameters: a trip far above the coil current with almost no delay ends
# each low side while vxn is still high, and a trip at -20 mA leaves the
# current reversed at every turn-off.
set short_low {azcd_ready_ns 0}
set walk_up {}
for {set code 0} {$code < 16} {incr code} {
    lappend short_low azcd_trip_$code 0.2 azcd_delay_ns_$code 0.5
    lappend walk_up azcd_trip_$code -0.02
}

# The start-up is run again with the ring at 45 MHz, the fast end of its
# range, where the next pulse would start with current left in the coil if
# the sequencer did not wait for vxn to fall.
#
# case          VBAT   VOUT  limit ns  replaced parameters
set model_cases [list \
    regulate      3.3    1.7   200000   {} \
    disable       3.3    1.7   60000    {} \
    short_low     3.3    1.7   20000    $short_low \
    walk_up       3.3    1.7   20000    $walk_up \
    hs_timeout    1.75   1.7   40000    {} \
    startup       3.3    0     40000    {} \
    startup_fast  3.3    0     40000    {f_osc 45e6} \
]
set model_load 5e-3
set model_params tests/cases/model_tt.params

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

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

    set base [slurp $model_params]
    set image [compile $folder pfm_model_tb \
                   {benches/logic/pfm_model_tb.sv model/loizcd_rnm.sv rtl/pfm_seq.sv}]
    set model_checks 0
    set model_failures 0
    foreach {name vbat vout limit replacements} $model_cases {
        set params [file join $folder pfm_model_$name.params]
        set channel [open $params w]
        puts $channel [logic_bench::parameters $base $replacements]
        close $channel
        set output [simulate $folder pfm_model_$name $image \
                        [list +case=$name +params=$params +vbat=$vbat +iload=$model_load \
                             +vout=$vout +limit_ns=$limit \
                             +log=[file join $folder pfm_model_$name.model.log]]]
        foreach line [split $output \n] {
            if {[string match "FAIL*" $line]} {
                puts "$name: $line"
            }
        }
        set count [logic_bench::figure $output checks]
        if {$count == 0} {
            error "the case $name made no check"
        }
        incr model_checks $count
        incr model_failures [logic_bench::figure $output failures]
    }
} message]} {
    puts stderr "logic: $message"
    exit 1
}

puts "model_checks = $model_checks"
puts "model_failures = $model_failures"
puts "checks = [expr {$checks + $model_checks}]"
puts "failures = [expr {$failures + $model_failures}]"
puts "reset_unknowns = $unknowns"
