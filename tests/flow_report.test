# ------------------------------------------------------------------------------
# flow_report.test  OpenROAD flow figure tests
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts flow_report.tcl]

proc case {name} {
    set channel [open [file join $::root tests cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# The three case files are cut from the logs and reports that `make flow`
# leaves in build/flow.
set sta [case flow_sta.log]

# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------

test slack-known {the worst of setup and hold of a timing log} -body {
    flow_report::slack $sta
} -result 1.072

test slack-setup-worse {setup below hold} -body {
    flow_report::slack "worst slack max -0.310\nworst slack min 0.045\n"
} -result -0.310

test slack-hold-worse {hold below setup, setup printed first} -body {
    flow_report::slack "worst slack max 2.500\nworst slack min -0.120\n"
} -result -0.120

test slack-hold-first {hold printed ahead of setup} -body {
    flow_report::slack "worst slack min 0.800\nworst slack max 0.650\n"
} -result 0.650

test slack-missing-hold {a log without the hold line fails} -body {
    flow_report::slack "worst slack max 2.500\n"
} -returnCodes error -result {expected one line of worst slack min, found 0}

test slack-empty {an empty log fails} -body {
    flow_report::slack ""
} -returnCodes error -result {expected one line of worst slack max, found 0}

test slack-infinite {a design with no timed path fails} -body {
    flow_report::slack "worst slack max INF\nworst slack min INF\n"
} -returnCodes error -result {worst slack max is 'INF', not a time}

test slack-garbled {a slack that is not a number fails} -body {
    flow_report::slack "worst slack max 1.2.3\nworst slack min 0.100\n"
} -returnCodes error -result {worst slack max is '1.2.3', not a time}

test slack-twice {a slack printed twice fails} -body {
    flow_report::slack "worst slack max 1.000\nworst slack max 2.000\nworst slack min 0.100\n"
} -returnCodes error -result {expected one line of worst slack max, found 2}

# ------------------------------------------------------------------------------
# check_setup
# ------------------------------------------------------------------------------

test setup-clean {an empty check_setup section passes} -body {
    flow_report::setup_clean $sta
} -result {}

test setup-unclocked {an unclocked register fails} -body {
    flow_report::setup_clean "begin check_setup\nWarning: There are 4 unclocked register/latch pins.\n  code\[0\]/CLK\nend check_setup\n"
} -returnCodes error -match glob -result {check_setup found:*unclocked register*}

test setup-missing {a log without the section fails} -body {
    flow_report::setup_clean "worst slack max 1.000\n"
} -returnCodes error -result {no check_setup section}

test setup-cut-short {a section that never ends fails} -body {
    flow_report::setup_clean "begin check_setup\n"
} -returnCodes error -result {no check_setup section}

# ------------------------------------------------------------------------------
# Routing and cells
# ------------------------------------------------------------------------------

test violations-known {the router's final count, not an iteration's} -body {
    flow_report::violations [case flow_route.json]
} -result 0

test violations-some {a count above zero} -body {
    flow_report::violations "{\n\t\"detailedroute__route__drc_errors__iter:3\": 0,\n\t\"detailedroute__route__drc_errors\": 7,\n}"
} -result 7

test violations-missing {metrics without the final count fail} -body {
    flow_report::violations "{\n\t\"detailedroute__route__drc_errors__iter:0\": 113,\n}"
} -returnCodes error -result {expected one line of detailedroute__route__drc_errors, found 0}

test violations-garbled {a count that is not an integer fails} -body {
    flow_report::violations "{\n\t\"detailedroute__route__drc_errors\": \"none\",\n}"
} -returnCodes error -result {detailedroute__route__drc_errors is '"none"', not a count}

test cells-known {the cell count of Yosys's statistics} -body {
    flow_report::cells [case flow_synth_stat.txt]
} -result 153

test cells-missing {statistics without a cell count fail} -body {
    flow_report::cells "      162        - wires\n"
} -returnCodes error -result {expected one line of cells, found 0}

test cells-garbled {a cell count that is not an integer fails} -body {
    flow_report::cells "      1.5E+02 1.66E+03 cells\n"
} -returnCodes error -result {cells is '1.5E+02', not a count}

# ------------------------------------------------------------------------------
# Flow variables
# ------------------------------------------------------------------------------

test variable-known {a variable that make prints} -body {
    flow_report::variable "SLOW_LIB_FILES: /pdk/slow.lib\nFAST_LIB_FILES: /pdk/fast.lib\n" FAST_LIB_FILES
} -result /pdk/fast.lib

test variable-empty {an empty variable fails} -body {
    flow_report::variable "SLOW_RCX_RULES: \n" SLOW_RCX_RULES
} -returnCodes error -result {SLOW_RCX_RULES is empty}

test variable-missing {a variable that make did not print fails} -body {
    flow_report::variable "SLOW_LIB_FILES: /pdk/slow.lib\n" FAST_LIB_FILES
} -returnCodes error -result {expected one line of FAST_LIB_FILES, found 0}

cleanupTests
