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

# ------------------------------------------------------------------------------
# Parameters of the stage model
# ------------------------------------------------------------------------------

set params "# generated\nf_osc                32000000\n\nazcd_trip_1          0.0003\nazcd_trip_10         0.0119\n"

test parameters-replaced {a value replaced in place, its neighbours kept} -body {
    logic_bench::parameters $params {azcd_trip_1 -0.02}
} -result "# generated\nf_osc                32000000\n\nazcd_trip_1          -0.02\nazcd_trip_10         0.0119\n"

test parameters-none {no replacement leaves the text} -body {
    logic_bench::parameters $params {}
} -result $params

test parameters-unknown {a name that the file lacks fails} -body {
    logic_bench::parameters $params {azcd_trip_2 0.2}
} -returnCodes error -result {parameter 'azcd_trip_2' stands on 0 lines, not one}

test parameters-twice {a name on two lines fails} -body {
    logic_bench::parameters "$params\nf_osc 30e6\n" {f_osc 33e6}
} -returnCodes error -result {parameter 'f_osc' stands on 2 lines, not one}

test parameters-garbled-value {a replacement that is not a number fails} -body {
    logic_bench::parameters $params {f_osc 33MHz}
} -returnCodes error -result {'f_osc' is given '33MHz', not a number}

test parameters-garbled-line {an unreadable line of the file fails} -body {
    logic_bench::parameters "f_osc\n" {}
} -returnCodes error -result {unreadable parameter line 'f_osc'}

cleanupTests
