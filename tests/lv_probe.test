# ------------------------------------------------------------------------------
# lv_probe.test  1.8 V device stress generator tests
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts lv_probe.tcl]

set mini [lv_probe::slurp [file join $root tests cases lv_mini.spice]]

proc mini_pairs {text} {
    set circuits [lv_probe::subcircuits $text]
    lv_probe::pairs [lv_probe::devices $circuits top xstage {d1 d2 d3}]
}

# ------------------------------------------------------------------------------
# Hierarchy
# ------------------------------------------------------------------------------

test pairs-known {thin devices only, ports mapped, inner nodes named by path} -body {
    mini_pairs $mini
} -result {{0 d3} {0 xstage.xsub.inner} {d1 d2} {d1 xstage.n1} {d2 xstage.n1} {d3 xstage.xsub.inner}}

test pairs-thick-ignored {a thick device adds no pair} -body {
    set text [string map {sky130_fd_pr__pfet_01v8 sky130_fd_pr__pfet_g5v0d10v5} $mini]
    mini_pairs $text
} -result {{d1 d2} {d1 xstage.n1} {d2 xstage.n1}}

test unknown-master {an instance of a missing subcircuit fails} -body {
    mini_pairs [string map {{xsub n1 c sub} {xsub n1 c other}} $mini]
} -returnCodes error -result {no subcircuit other}

test port-count {a wrong port count fails} -body {
    mini_pairs [string map {{xsub n1 c sub} {xsub n1 sub}} $mini]
} -returnCodes error -match glob -result {xstage.xsub connects 1 nodes*}

test unclosed {an unclosed subcircuit fails} -body {
    lv_probe::subcircuits [string map {{.ends sub} {}} $mini]
} -returnCodes error -result {subcircuit sub is not closed}

test outside-core {pairs on nodes inside the core are left out, its pins kept} -body {
    lv_probe::outside {{a b} {a xstage.xcore.n1} {xstage.xcore.n2 b} {xstage.xcorex c}} xstage.xcore.
} -result {{a b} {xstage.xcorex c}}

test stale-deck {the stage testbench holds the current generated lines} -body {
    exec tclsh [file join $root scripts lv_probe.tcl] --check
} -result {}

# ------------------------------------------------------------------------------
# Stress figure in ngspice
# ------------------------------------------------------------------------------

# Two node pairs with known peak differences, 1.2 V and 0.7 V, in both orders.
proc stress_run {pairs} {
    set folder [makeDirectory stress_run]
    set deck [list "* stress figure test" \
        "va a 0 pwl(0 0 1u 1.5 2u 0)" "vb b 0 0.3" \
        "vc c 0 pwl(0 0 1u -0.2 2u 0)" "vd d 0 0.5" \
        "ra a 0 1k" "rb b 0 1k" "rc c 0 1k" "rd d 0 1k" \
        ".control" "tran 10n 2u" {*}[lv_probe::stress_lines $pairs] \
        {echo "vmax_lv_v = $&vmax_lv"} ".endc" ".end"]
    set path [file join $folder stress.sp]
    set channel [open $path w]
    puts $channel [join $deck \n]
    close $channel
    set output [exec ngspice -b $path 2>@1]
    if {![regexp -line {^vmax_lv_v = (\S+)$} $output -> value]} {
        error "no figure in ngspice output"
    }
    return [format %.3f $value]
}

test stress-first-larger {the larger pair first} -body {
    stress_run {{a b} {c d}}
} -result 1.200

test stress-second-larger {the larger pair second} -body {
    stress_run {{c d} {a b}}
} -result 1.200

test stress-ground {a pair with ground uses the node alone} -body {
    stress_run {{0 d}}
} -result 0.500

cleanupTests
