# ------------------------------------------------------------------------------
# logic_bench.test  sequencer testbench figure tests
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts logic_bench.tcl]

set channel [open [file join $root tests cases logic_bench.log]]
set log [read $channel]
close $channel

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

test figure-failures {the failure count of a testbench log} -body {
    logic_bench::figure $log failures
} -result 3

test figure-checks {the check count, not the failure count} -body {
    logic_bench::figure $log checks
} -result 494

test figure-missing {a missing figure fails} -body {
    logic_bench::figure $log reset_unknowns
} -returnCodes error -match glob -result {expected one line*found 0}

test figure-twice {a figure printed twice fails} -body {
    logic_bench::figure "failures = 0\nfailures = 2\n" failures
} -returnCodes error -match glob -result {expected one line*found 2}

test figure-garbled {a figure that is not a count fails} -body {
    logic_bench::figure "failures = x\n" failures
} -returnCodes error -match glob -result {*not a count}

test figure-negative {a negative count fails} -body {
    logic_bench::figure "failures = -1\n" failures
} -returnCodes error -match glob -result {*not a count}

test finished-yes {a log that reached $finish} -body {
    logic_bench::finished $log
} -result {}

test finished-no {a log cut short fails} -body {
    logic_bench::finished "checks = 4\nfailures = 0\n"
} -returnCodes error -result {the testbench did not reach its end}

cleanupTests
