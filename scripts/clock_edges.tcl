# ------------------------------------------------------------------------------
# clock_edges.tcl  start, stop and runt figures of a gated clock
# ------------------------------------------------------------------------------

namespace eval clock_edges {}

# ------------------------------------------------------------------------------
# Waveform
# ------------------------------------------------------------------------------

# rows of ngspice's wrdata with two vectors: time en time clk
proc clock_edges::read_waves {text} {
    set times {}
    set en {}
    set clk {}
    set last ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4} {
            error "wave line '$line' does not hold four columns"
        }
        foreach field $fields {
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $field]} {
                error "wave line '$line' holds '$field', not a number"
            }
        }
        lassign $fields time en_value time_again clk_value
        if {$time != $time_again} {
            error "wave line '$line' has two different times"
        }
        if {$last ne "" && $time < $last} {
            error "wave time $time runs backwards"
        }
        set last $time
        lappend times $time
        lappend en $en_value
        lappend clk $clk_value
    }
    if {[llength $times] < 2} {
        error "wave file holds fewer than two rows"
    }
    return [dict create time $times en $en clk $clk]
}

# crossings of threshold as {time rise|fall}, interpolated
proc clock_edges::crossings {times values threshold} {
    set edges {}
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    set high [expr {$previous > $threshold}]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set now [expr {$value > $threshold}]
        if {$now != $high} {
            set fraction [expr {($threshold - $previous) / double($value - $previous)}]
            set at [expr {$previous_time + $fraction * ($time - $previous_time)}]
            lappend edges [list $at [expr {$now ? "rise" : "fall"}]]
            set high $now
        }
        set previous_time $time
        set previous $value
    }
    return $edges
}

proc clock_edges::times_of {edges kind} {
    set found {}
    foreach edge $edges {
        if {[lindex $edge 1] eq $kind} {
            lappend found [lindex $edge 0]
        }
    }
    return $found
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

# Period from the first run of EN: the mean of the periods between the third
# rising CLK edge and the last one before EN falls, which leaves out the two
# periods in which the bias settles.
proc clock_edges::period {en_edges clk_edges} {
    set starts [times_of $en_edges rise]
    set stops [times_of $en_edges fall]
    if {[llength $starts] == 0 || [llength $stops] == 0} {
        error "EN never rises and falls"
    }
    set start [lindex $starts 0]
    set stop ""
    foreach time $stops {
        if {$time > $start} {
            set stop $time
            break
        }
    }
    if {$stop eq ""} {
        error "EN never falls after it rises"
    }
    set rises {}
    foreach time [times_of $clk_edges rise] {
        if {$time > $start && $time < $stop} {
            lappend rises $time
        }
    }
    set rises [lrange $rises 2 end]
    if {[llength $rises] < 11} {
        error "only [llength $rises] settled CLK rises in the first run, 11 needed"
    }
    return [expr {([lindex $rises end] - [lindex $rises 0]) / ([llength $rises] - 1)}]
}

# mean high fraction over the same periods
proc clock_edges::duty {en_edges clk_edges period} {
    set start [lindex [times_of $en_edges rise] 0]
    set high 0.0
    set count 0
    set rise ""
    set seen 0
    foreach edge $clk_edges {
        lassign $edge time kind
        if {$time <= $start} continue
        if {$kind eq "rise"} {
            incr seen
            set rise [expr {$seen > 2 ? $time : ""}]
        } elseif {$rise ne ""} {
            set high [expr {$high + $time - $rise}]
            incr count
            set rise ""
            if {$count == 10} break
        }
    }
    if {$count < 10} {
        error "only $count settled CLK high phases, 10 needed"
    }
    return [expr {$high / ($count * $period)}]
}

# Start delay from rest: from each EN rise that follows at least three
# periods of EN low (or the first) to the first CLK rise after it, in
# periods, the largest of them. An EN rise while the ring is still coming to
# rest meets a clock that has not stopped yet, which the runt count covers.
proc clock_edges::start_delay {en_edges clk_edges period} {
    set rises [times_of $clk_edges rise]
    set worst ""
    set low_from ""
    foreach edge $en_edges {
        lassign $edge start kind
        if {$kind eq "fall"} {
            set low_from $start
            continue
        }
        if {$low_from ne "" && $start - $low_from < 3 * $period} continue
        set first ""
        foreach time $rises {
            if {$time > $start} {
                set first $time
                break
            }
        }
        if {$first eq ""} {
            error "no CLK rise after EN rose at $start s"
        }
        set delay [expr {($first - $start) / $period}]
        if {$worst eq "" || $delay > $worst} {
            set worst $delay
        }
    }
    if {$worst eq ""} {
        error "EN never rises from rest"
    }
    return $worst
}

# Phases of CLK after the first EN rise, as {length high|low}. A low phase
# after the last CLK fall is open and not counted.
proc clock_edges::phases {en_edges clk_edges} {
    set start [lindex [times_of $en_edges rise] 0]
    set phases {}
    set previous ""
    foreach edge $clk_edges {
        lassign $edge time kind
        if {$time <= $start} continue
        if {$previous ne ""} {
            lassign $previous before before_kind
            lappend phases [list [expr {$time - $before}] \
                [expr {$before_kind eq "rise" ? "high" : "low"}]]
        }
        set previous $edge
    }
    return $phases
}

# phases shorter than fraction of the half period
proc clock_edges::runts {phases period fraction} {
    set limit [expr {$fraction * $period / 2.0}]
    set count 0
    foreach phase $phases {
        if {[lindex $phase 0] < $limit} {
            incr count
        }
    }
    return $count
}

# shortest phase as a fraction of the half period
proc clock_edges::shortest {phases period} {
    if {[llength $phases] == 0} {
        error "CLK has no complete phase"
    }
    set least ""
    foreach phase $phases {
        set length [lindex $phase 0]
        if {$least eq "" || $length < $least} {
            set least $length
        }
    }
    return [expr {$least / ($period / 2.0)}]
}

# Rests of EN longer than three periods whose end finds CLK above threshold.
# The end of the wave closes the last rest.
proc clock_edges::rests_high {en_edges waves period threshold} {
    set times [dict get $waves time]
    set clk [dict get $waves clk]
    set count 0
    set rests {}
    set low_from ""
    foreach edge $en_edges {
        lassign $edge time kind
        if {$kind eq "fall"} {
            set low_from $time
        } elseif {$low_from ne ""} {
            lappend rests [list $low_from $time]
            set low_from ""
        }
    }
    if {$low_from ne ""} {
        lappend rests [list $low_from [lindex $times end]]
    }
    foreach rest $rests {
        lassign $rest from to
        if {$to - $from < 3 * $period} continue
        set index [lsearch -sorted -real -bisect $times $to]
        if {[lindex $clk $index] > $threshold} {
            incr count
        }
    }
    return $count
}

# CLK rises more than 1.2 periods after EN fell, while EN is still low: the
# ring may finish one whole period after EN falls in a low phase, never more
proc clock_edges::late_edges {en_edges clk_edges period} {
    set count 0
    foreach time [times_of $clk_edges rise] {
        set en_low_since ""
        foreach edge $en_edges {
            lassign $edge at kind
            if {$at > $time} break
            set en_low_since [expr {$kind eq "fall" ? $at : ""}]
        }
        if {$en_low_since ne "" && $time - $en_low_since > 1.2 * $period} {
            incr count
        }
    }
    return $count
}
