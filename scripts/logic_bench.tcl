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
