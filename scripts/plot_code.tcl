#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# plot_code.tcl  offset code per pulse from stage activity logs
# ------------------------------------------------------------------------------
# usage: tclsh scripts/plot_code.tcl OUTPUT.png TITLE LABEL=LOG [LABEL=LOG ...]

source [file join [file dirname [info script]] logic_energy.tcl]

proc main {arguments} {
    if {[llength $arguments] < 3} {
        error "usage: plot_code.tcl OUTPUT.png TITLE LABEL=LOG ..."
    }
    lassign $arguments output title
    set folder [file join [file dirname $output] plot_code_data]
    file mkdir $folder

    set plots {}
    set index 0
    foreach pair [lrange $arguments 2 end] {
        set equals [string first = $pair]
        if {$equals < 1} {
            error "'$pair' is not LABEL=LOG"
        }
        set label [string range $pair 0 [expr {$equals - 1}]]
        set path [string range $pair [expr {$equals + 1}] end]
        set channel [open $path]
        set codes [logic_energy::codes [read $channel]]
        close $channel

        set data [file join $folder series$index.dat]
        set channel [open $data w]
        foreach entry $codes {
            puts $channel [join $entry " "]
        }
        close $channel
        lappend plots "'$data' using 1:2 with linespoints title '$label'"
        incr index
    }

    set script [file join $folder plot.gp]
    set channel [open $script w]
    puts $channel "set terminal pngcairo size 640,400 font 'sans,10'"
    puts $channel "set output '$output'"
    puts $channel "set title '$title'"
    puts $channel "set xlabel 'pulse'"
    puts $channel "set ylabel 'offset code during the pulse'"
    puts $channel "set yrange \[-0.5:15.5\]"
    puts $channel "set ytics 0,1,15"
    puts $channel "set grid"
    puts $channel "set key right top"
    puts $channel "plot [join $plots {, }]"
    close $channel
    exec gnuplot $script
    file delete -force $folder
}

if {[catch {main $argv} message]} {
    puts stderr "plot_code: $message"
    exit 1
}
