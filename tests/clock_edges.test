# ------------------------------------------------------------------------------
# clock_edges.test  oscillator edge figures and post-processing tests
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts clock_edges.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# ------------------------------------------------------------------------------
# Known waves
# ------------------------------------------------------------------------------

# Piecewise-linear level from a list of {time_ns level} steps with 0.2 ns
# edges, starting low.
proc level {steps time} {
    set value 0.0
    foreach step $steps {
        lassign $step at target
        if {$time <= $at} break
        set fraction [expr {min(1.0, ($time - $at) / 0.2)}]
        set value [expr {$value + $fraction * ($target - $value)}]
    }
    return $value
}

# wrdata rows of EN and CLK, 1.8 V high, from their step lists
proc wave {en_steps clk_steps {end 0}} {
    set times {0.0}
    foreach step [concat $en_steps $clk_steps] {
        set at [lindex $step 0]
        lappend times $at [expr {$at + 0.2}]
    }
    if {$end > 0} {
        lappend times $end
    }
    set rows {}
    foreach time [lsort -real -unique $times] {
        set en [expr {1.8 * [level $en_steps $time]}]
        set clk [expr {1.8 * [level $clk_steps $time]}]
        set seconds [expr {$time * 1e-9}]
        lappend rows [format "%.6e %.6e %.6e %.6e" $seconds $en $seconds $clk]
    }
    return [join $rows \n]
}

# CLK of period ns from start to stop, first rising at start, rests low
proc clock_wave {start stop period} {
    set steps {}
    for {set time $start} {$time + $period / 2.0 <= $stop} {set time [expr {$time + $period}]} {
        lappend steps [list $time 1] [list [expr {$time + $period / 2.0}] 0]
    }
    return $steps
}

proc edges_of {text} {
    set waves [clock_edges::read_waves $text]
    set times [dict get $waves time]
    list [clock_edges::crossings $times [dict get $waves en] 0.9] \
         [clock_edges::crossings $times [dict get $waves clk] 0.9] $waves
}

# EN high 100 to 1100 ns, CLK of 30 ns from 110 ns
set en_steps {{100 1} {1100 0}}
set clk_steps [clock_wave 110 1110 30]
lassign [edges_of [wave $en_steps $clk_steps 2000]] en_edges clk_edges waves

# ------------------------------------------------------------------------------
# Reading and crossings
# ------------------------------------------------------------------------------

test crossings-interpolated {a crossing is interpolated between samples} -body {
    set edges [clock_edges::crossings {0 1 2 3} {0 0 1.8 0} 0.9]
    list [lindex $edges 0] [lindex $edges 1]
} -result {{1.5 rise} {2.5 fall}}

test crossings-direction {a falling wave gives a fall first} -body {
    lindex [clock_edges::crossings {0 1 2} {1.8 1.8 0} 0.9] 0 1
} -result fall

test read-columns {a row without four columns fails} -body {
    clock_edges::read_waves "0 0 0 0\n1e-9 0 1e-9\n"
} -returnCodes error -match glob -result {*four columns}

test read-garbled {a row with a word fails} -body {
    clock_edges::read_waves "0 0 0 0\n1e-9 nan 1e-9 0\n"
} -returnCodes error -match glob -result {*not a number}

test read-backwards {time that runs backwards fails} -body {
    clock_edges::read_waves "2e-9 0 2e-9 0\n1e-9 0 1e-9 0\n"
} -returnCodes error -match glob -result {*runs backwards}

test read-empty {an empty file fails} -body {
    clock_edges::read_waves ""
} -returnCodes error -result {wave file holds fewer than two rows}

# ------------------------------------------------------------------------------
# Period and duty
# ------------------------------------------------------------------------------

test period-known {a 30 ns clock gives 30 ns} -body {
    near [clock_edges::period $en_edges $clk_edges] 30e-9 1e-6
} -result 1

test period-double {a 60 ns clock gives 60 ns} -body {
    lassign [edges_of [wave $en_steps [clock_wave 110 1110 60]]] en clk
    near [clock_edges::period $en $clk] 60e-9 1e-6
} -result 1

test period-short {too few periods fail} -body {
    lassign [edges_of [wave $en_steps [clock_wave 110 300 30]]] en clk
    clock_edges::period $en $clk
} -returnCodes error -match glob -result {only * settled CLK rises*}

test duty-known {a 10 ns high phase of a 30 ns period is a third} -body {
    set steps {}
    for {set time 110} {$time < 1100} {incr time 30} {
        lappend steps [list $time 1] [list [expr {$time + 10}] 0]
    }
    lassign [edges_of [wave $en_steps $steps]] en clk
    near [clock_edges::duty $en $clk 30e-9] [expr {1.0 / 3}] 1e-6
} -result 1

# ------------------------------------------------------------------------------
# Start delay
# ------------------------------------------------------------------------------

# two starts from rest, delays 10 and 20 ns in either order
proc two_starts {first second} {
    set en {{100 1} {1100 0} {1500 1} {1700 0}}
    set clk [concat [clock_wave [expr {100 + $first}] 1100 30] [clock_wave [expr {1500 + $second}] 1700 30]]
    lassign [edges_of [wave $en $clk 2000]] en_edges clk_edges
    clock_edges::start_delay $en_edges $clk_edges 30e-9
}

test start-known {a first rise 10 ns after EN is a third of a period} -body {
    near [clock_edges::start_delay $en_edges $clk_edges 30e-9] [expr {1.0 / 3}] 1e-6
} -result 1

test start-worst-later {the later and slower start is the worst} -body {
    near [two_starts 10 20] [expr {2.0 / 3}] 1e-6
} -result 1

test start-worst-earlier {the earlier and slower start is the worst} -body {
    near [two_starts 20 10] [expr {2.0 / 3}] 1e-6
} -result 1

test start-short-rest {an EN rise after a rest of under three periods is left out} -body {
    set en {{100 1} {1100 0} {1150 1} {1400 0}}
    set clk [concat [clock_wave 110 1100 30] [clock_wave 1175 1400 30]]
    lassign [edges_of [wave $en $clk 2000]] en_edges clk_edges
    near [clock_edges::start_delay $en_edges $clk_edges 30e-9] [expr {1.0 / 3}] 1e-6
} -result 1

test start-missing {a start with no CLK rise fails} -body {
    set en {{100 1} {1100 0} {1500 1} {1700 0}}
    lassign [edges_of [wave $en [clock_wave 110 1100 30] 2000]] en_edges clk_edges
    clock_edges::start_delay $en_edges $clk_edges 30e-9
} -returnCodes error -match glob -result {no CLK rise after EN rose*}

# ------------------------------------------------------------------------------
# Runts, rests and late edges
# ------------------------------------------------------------------------------

test runts-none {a clean clock has no runt} -body {
    clock_edges::runts [clock_edges::phases $en_edges $clk_edges] 30e-9 0.4
} -result 0

test runts-high {a 4 ns high phase at the stop is a runt} -body {
    set clk [concat [clock_wave 110 1100 30] {{1100 1} {1104 0}}]
    lassign [edges_of [wave $en_steps $clk 2000]] en clk_edges
    clock_edges::runts [clock_edges::phases $en $clk_edges] 30e-9 0.4
} -result 1

test runts-low {a 4 ns low phase is a runt too} -body {
    set clk [concat [clock_wave 110 1085 30] {{1089 1} {1104 0}}]
    lassign [edges_of [wave $en_steps $clk 2000]] en clk_edges
    list [clock_edges::runts [clock_edges::phases $en $clk_edges] 30e-9 0.4] \
        [format %.3f [clock_edges::shortest [clock_edges::phases $en $clk_edges] 30e-9]]
} -result {1 0.267}

test runts-limit {a 7 ns phase passes a limit of 6 ns} -body {
    set clk [concat [clock_wave 110 1100 30] {{1100 1} {1107 0}}]
    lassign [edges_of [wave $en_steps $clk 2000]] en clk_edges
    clock_edges::runts [clock_edges::phases $en $clk_edges] 30e-9 0.4
} -result 0

test rests-low {a clock that rests low passes} -body {
    clock_edges::rests_high $en_edges $waves 30e-9 0.9
} -result 0

test rests-high {a clock left high through a rest is counted} -body {
    set clk [concat [clock_wave 110 1100 30] {{1100 1}}]
    lassign [edges_of [wave $en_steps $clk 2000]] en clk_edges clk_waves
    clock_edges::rests_high $en $clk_waves 30e-9 0.9
} -result 1

test late-none {a last rise within a period of EN falling is not late} -body {
    set clk [concat [clock_wave 110 1100 30] {{1120 1} {1135 0}}]
    lassign [edges_of [wave $en_steps $clk 2000]] en clk_edges
    clock_edges::late_edges $en $clk_edges 30e-9
} -result 0

test late-edge {a rise two periods after EN fell is late} -body {
    set clk [concat [clock_wave 110 1100 30] {{1160 1} {1175 0}}]
    lassign [edges_of [wave $en_steps $clk 2000]] en clk_edges
    clock_edges::late_edges $en $clk_edges 30e-9
} -result 1

# ------------------------------------------------------------------------------
# Post-processing
# ------------------------------------------------------------------------------

proc post_case {log text} {
    set folder [makeDirectory osc_post_case]
    set channel [open [file join $folder run.log] w]
    puts -nonewline $channel $log
    close $channel
    if {$text ne ""} {
        set channel [open [file join $folder osc_edges.txt] w]
        puts $channel $text
        close $channel
    } else {
        file delete [file join $folder osc_edges.txt]
    }
    set ::env(SIGNOFF_DIR) $folder
    set status [catch {exec tclsh [file join $::root benches osc_post.tcl] 2>@1} output]
    return [list $status $output]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
        return "missing"
    }
    return $value
}

test post-known {frequency, start and runts of a known clock} -body {
    lassign [post_case "vdd_v = 1.8\n" [wave $en_steps $clk_steps 2000]] status output
    list $status [figure $output freq_mhz] [figure $output start_periods] \
        [figure $output runts] [figure $output rests_high] [figure $output late_edges]
} -result {0 33.3333 0.3333 0 0 0}

test post-threshold {the threshold is half of the deck's VDD18} -body {
    lassign [post_case "vdd_v = 4.0\n" [wave $en_steps $clk_steps 2000]] status output
    set status
} -result 1

test post-missing-wave {a run without the wave file fails} -body {
    lindex [post_case "vdd_v = 1.8\n" ""] 0
} -result 1

test post-missing-vdd {a run log without VDD18 fails} -body {
    lindex [post_case "run_ua = 10\n" [wave $en_steps $clk_steps 2000]] 0
} -result 1

test post-garbled-vdd {a VDD18 that is no number fails} -body {
    lindex [post_case "vdd_v = x1.8\n" [wave $en_steps $clk_steps 2000]] 0
} -result 1

cleanupTests
