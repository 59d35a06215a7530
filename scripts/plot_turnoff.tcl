#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# plot_turnoff.tcl  turn-off current and code per pulse by corner
# ------------------------------------------------------------------------------
# usage: tclsh scripts/plot_turnoff.tcl OUTPUT.png TITLE LABEL=RUN_FOLDER ...

source [file join [file dirname [info script]] logic_energy.tcl]

namespace eval plot_turnoff {}

# pulse and turn-off current in mA from the stage deck's log
proc plot_turnoff::currents {text} {
    set currents {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![string match "pulse *" $line]} {
            continue
        }
        if {![regexp {^pulse (\d+)(?:\.0+)? turnoff_ma (\S+)$} $line -> pulse value]
            || ![string is double -strict $value]} {
            error "unreadable line '$line'"
        }
        lappend currents [list $pulse $value]
    }
    if {[llength $currents] == 0} {
        error "log has no turn-off current"
    }
    return $currents
}

proc plot_turnoff::slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc plot_turnoff::main {arguments} {
    if {[llength $arguments] < 3} {
        error "usage: plot_turnoff.tcl OUTPUT.png TITLE LABEL=RUN_FOLDER ..."
    }
    lassign $arguments output title
    set folder [file join [file dirname $output] plot_turnoff_data]
    file mkdir $folder
    try {
        draw $folder $output $title [lrange $arguments 2 end]
    } finally {
        file delete -force $folder
    }
}

proc plot_turnoff::draw {folder output title pairs} {

    set currents {}
    set codes {}
    set index 0
    foreach pair $pairs {
        if {![regexp {^([^=]+)=(.+)$} $pair -> label run]} {
            error "'$pair' is not LABEL=RUN_FOLDER"
        }
        set data [file join $folder current$index.dat]
        set channel [open $data w]
        foreach entry [currents [slurp [file join $run run.log]]] {
            puts $channel [join $entry " "]
        }
        close $channel
        lappend currents "'$data' using 1:2 with linespoints title '$label'"

        set data [file join $folder code$index.dat]
        set channel [open $data w]
        foreach entry [logic_energy::codes [slurp [file join $run logic_activity.log]]] {
            puts $channel [join $entry " "]
        }
        close $channel
        lappend codes "'$data' using 1:2 with linespoints title '$label'"
        incr index
    }

    set script [file join $folder plot.gp]
    set channel [open $script w]
    puts $channel "set terminal pngcairo size 640,560 font 'sans,10'"
    puts $channel "set output '$output'"
    puts $channel "set termoption noenhanced"
    puts $channel "set multiplot layout 2,1 title '$title'"
    puts $channel "set grid"
    puts $channel "set key outside right top"
    puts $channel "set xlabel 'pulse'"
    puts $channel "set ylabel 'turn-off current (mA)'"
    puts $channel "plot [join $currents {, }]"
    puts $channel "set ylabel 'offset code during the pulse'"
    puts $channel "set yrange \[-0.5:15.5\]"
    puts $channel "set ytics 0,1,15"
    puts $channel "plot [join $codes {, }]"
    puts $channel "unset multiplot"
    close $channel
    exec gnuplot $script
}

if {[info exists argv0] && [file tail $argv0] eq "plot_turnoff.tcl"} {
    if {[catch {plot_turnoff::main $argv} message]} {
        puts stderr "plot_turnoff: $message"
        exit 1
    }
}
