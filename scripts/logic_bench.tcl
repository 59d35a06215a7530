# ------------------------------------------------------------------------------
# logic_bench.tcl  figures of the sequencer testbenches
# ------------------------------------------------------------------------------

namespace eval logic_bench {}

# The value of exactly one 'NAME = integer' line of a testbench's output
proc logic_bench::figure {text name} {
    set values [regexp -all -inline -line "^$name = (\\S+)\\s*$" $text]
    if {[llength $values] != 2} {
        error "expected one line '$name = integer', found [expr {[llength $values] / 2}]"
    }
    set value [lindex $values 1]
    if {![string is integer -strict $value] || $value < 0} {
        error "'$name' is '$value', not a count"
    }
    return $value
}

# A testbench that ran to its end says so through $finish.
proc logic_bench::finished {text} {
    if {![regexp -line {\$finish called} $text]} {
        error "the testbench did not reach its end"
    }
}

# A parameter file of the stage model with some values replaced in place.
# Each name must stand on exactly one line of the file, so that a misspelt
# name can not go unnoticed among the model's own.
proc logic_bench::parameters {text replacements} {
    set counts [dict create]
    foreach {name value} $replacements {
        if {![string is double -strict $value]} {
            error "'$name' is given '$value', not a number"
        }
        dict set counts $name 0
    }
    set lines {}
    foreach line [split $text \n] {
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "#"} {
            lappend lines $line
            continue
        }
        set fields [regexp -all -inline {\S+} $trimmed]
        if {[llength $fields] != 2 || ![string is double -strict [lindex $fields 1]]} {
            error "unreadable parameter line '$line'"
        }
        set name [lindex $fields 0]
        if {[dict exists $counts $name]} {
            dict incr counts $name
            set line [format "%-20s %s" $name [dict get $replacements $name]]
        }
        lappend lines $line
    }
    dict for {name count} $counts {
        if {$count != 1} {
            error "parameter '$name' stands on $count lines, not one"
        }
    }
    return [join $lines \n]
}
