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

# ------------------------------------------------------------------------------
# Labels of the drawn core
# ------------------------------------------------------------------------------

set layout_labels [lv_probe::slurp [file join $root tests cases lv_labels.tcl]]

test labels-known {the layout table gives its labels in lower case} -body {
    lv_probe::drawn_labels $layout_labels
} -result {xazcd.en_b xazcd.out2 xvxneg.vxn_stack}

test labels-no-table {a layout script without the table fails} -body {
    lv_probe::drawn_labels [string map {net_labels other_table} $layout_labels]
} -returnCodes error -result {no net_labels table in the layout script}

test labels-garbled {a table line that is not a net and a label fails} -body {
    lv_probe::drawn_labels [string map {{xAZCD.out2} {xAZCD.out2 extra}} $layout_labels]
} -returnCodes error -match glob -result {net_labels line 'out2 *' is not a net and a label}

test labels-cover {pairs inside the core pass when every inner node is labelled} -body {
    lv_probe::check_labels {{a b} {a xstage.xcore.xazcd.out2} {xstage.xcore.xvxneg.vxn_stack b}} \
        xstage.xcore. [lv_probe::drawn_labels $layout_labels]
} -result {}

test labels-unlabelled {an inner node of the core without a label fails} -body {
    lv_probe::check_labels {{a xstage.xcore.xazcd.out2} {xstage.xcore.xazcd.tail b} {xstage.xcorex c}} \
        xstage.xcore. [lv_probe::drawn_labels $layout_labels]
} -returnCodes error -result {the drawn core labels no net xazcd.tail}

test labels-drawn {the stage probes inside the core exactly the labelled nets} -body {
    set labels [lv_probe::drawn_labels [lv_probe::slurp [file join $root layout core.tcl]]]
    set deck [lv_probe::slurp [file join $root benches stage.sp]]
    set probed [lsort -unique [regexp -all -inline {xstage\.xcore\.[a-z0-9_.]+} $deck]]
    expr {[lmap node $probed {string range $node 13 end}] eq [lsort $labels]}
} -result 1

test stale-deck {the stage testbench holds the current generated lines} -body {
    exec tclsh [file join $root scripts lv_probe.tcl] --check
} -result {}

# ------------------------------------------------------------------------------
# Stress figure in ngspice
# ------------------------------------------------------------------------------

# Two node pairs with known peak differences, 1.2 V and 0.7 V, in both orders.
proc stress_run {pairs {report figure}} {
    set folder [makeDirectory stress_run]
    set deck [list "* stress figure test" \
        "va a 0 pwl(0 0 1u 1.5 2u 0)" "vb b 0 0.3" \
        "vc c 0 pwl(0 0 1u -0.2 2u 0)" "vd d 0 0.5" \
        "ra a 0 1k" "rb b 0 1k" "rc c 0 1k" "rd d 0 1k" \
        ".control" "tran 10n 2u" {*}[lv_probe::stress_lines $pairs] ".endc" ".end"]
    set path [file join $folder stress.sp]
    set channel [open $path w]
    puts $channel [join $deck \n]
    close $channel
    set output [exec ngspice -b $path 2>@1]
    set missing [regexp -all -inline -line {^lv_probe: no vector.*$} $output]
    if {[llength $missing] > 0} {
        error [join $missing \n]
    }
    if {$report eq "pair"} {
        if {![regexp -line {^lv_probe: largest across (.*)$} $output -> pair]} {
            error "no pair in ngspice output"
        }
        return $pair
    }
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

test stress-pair-first {the pair that sets the figure is named, first in the list} -body {
    stress_run {{a b} {c d}} pair
} -result {v(a) - v(b)}

test stress-pair-second {the pair that sets the figure is named, second in the list} -body {
    stress_run {{c d} {a b}} pair
} -result {v(a) - v(b)}

test stress-missing {a pair on a node the run lacks is named and withholds the figure} -body {
    stress_run {{a b} {c absent} {c d}}
} -returnCodes error -result {lv_probe: no vector for v(c) - v(absent)}

test stress-missing-only {a missing node alone prints no figure} -body {
    set folder [makeDirectory stress_missing]
    set path [file join $folder stress.sp]
    set channel [open $path w]
    puts $channel [join [list "* missing vector" "va a 0 1" "ra a 0 1k" ".control" "tran 10n 100n" \
        {*}[lv_probe::stress_lines {{a absent}}] ".endc" ".end"] \n]
    close $channel
    regexp -line {^vmax_lv_v} [exec ngspice -b $path 2>@1]
} -result 0

cleanupTests
