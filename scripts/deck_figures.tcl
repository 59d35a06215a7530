# ------------------------------------------------------------------------------
# deck_figures.tcl  figures and files that the decks leave
# ------------------------------------------------------------------------------

namespace eval deck {}

# one value for each name, as "name = number"
proc deck::figures {text names} {
    set found [dict create]
    foreach name $names {
        set values [regexp -all -inline -line "^$name = (\\S+)\\s*$" $text]
        if {[llength $values] != 2} {
            error "expected one line '$name = number', found [expr {[llength $values] / 2}]"
        }
        set value [lindex $values 1]
        if {![string is double -strict $value]} {
            error "'$name' is '$value', not a number"
        }
        dict set found $name $value
    }
    return $found
}

proc deck::read_file {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}
