# ------------------------------------------------------------------------------
# plot_turnoff.test  turn-off currents read from the stage log
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. scripts plot_turnoff.tcl]

test currents-known {every pulse in order, other lines skipped} -body {
    plot_turnoff::currents "ioff_ma = 1.5\npulse 1 turnoff_ma -2.5\npulse 2 turnoff_ma 3.25\nvout_mean_v = 1.7\n"
} -result {{1 -2.5} {2 3.25}}

test currents-sign {a negative current keeps its sign} -body {
    lindex [plot_turnoff::currents "pulse 7 turnoff_ma -0.5\n"] 0 1
} -result {-0.5}

test currents-ngspice-index {an index printed with decimals is read as its integer} -body {
    plot_turnoff::currents "pulse 3.000 turnoff_ma 1.0\n"
} -result {{3 1.0}}

test currents-none {a log without pulses fails} -body {
    plot_turnoff::currents "ioff_ma = 1.5\n"
} -returnCodes error -result {log has no turn-off current}

test currents-garbled {a garbled pulse line fails} -body {
    plot_turnoff::currents "pulse 1 turnoff_ma failed\n"
} -returnCodes error -result {unreadable line 'pulse 1 turnoff_ma failed'}

cleanupTests
