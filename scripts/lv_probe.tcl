#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# lv_probe.tcl  1.8 V device stress lines for the stage testbench
# ------------------------------------------------------------------------------
# usage: tclsh scripts/lv_probe.tcl [--check]

namespace eval lv_probe {
    variable thin_pattern {^sky130_fd_pr__[np]fet_01v8}
    variable cell_pattern {^sky130_fd_sc_hd__}
    variable begin_save   "* begin generated save lines (scripts/lv_probe.tcl)"
    variable end_save     "* end generated save lines"
    variable begin_stress "* begin generated stress lines (scripts/lv_probe.tcl)"
    variable end_stress   "* end generated stress lines"
}

# ------------------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------------------

# logical lines, with continuations joined and comments dropped
proc lv_probe::lines {text} {
    set joined {}
    foreach raw [split $text \n] {
        set line [string trim $raw]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {[llength $joined] == 0} {
                error "continuation with nothing to continue: '$line'"
            }
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }
    return $joined
}

# dict of subcircuits: name -> {ports {...} instances {{name nodes master} ...}}
proc lv_probe::subcircuits {text} {
    set circuits [dict create]
    set current ""
    foreach line [lines $text] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        set first [lindex $words 0]
        if {$first eq ".subckt"} {
            if {$current ne ""} {
                error "subcircuit [lindex $words 1] opens inside $current"
            }
            set current [lindex $words 1]
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0} break
                lappend ports $word
            }
            dict set circuits $current [dict create ports $ports instances {}]
        } elseif {$first eq ".ends"} {
            if {$current eq ""} {
                error ".ends without .subckt"
            }
            set current ""
        } elseif {$current ne "" && [string index $first 0] eq "x"} {
            set positional {}
            foreach word [lrange $words 1 end] {
                if {[string first = $word] >= 0} break
                lappend positional $word
            }
            if {[llength $positional] < 2} {
                error "instance $first in $current has no master"
            }
            set instance [list $first [lrange $positional 0 end-1] [lindex $positional end]]
            dict with circuits $current {
                lappend instances $instance
            }
        }
    }
    if {$current ne ""} {
        error "subcircuit $current is not closed"
    }
    return $circuits
}

# ------------------------------------------------------------------------------
# Hierarchy
# ------------------------------------------------------------------------------

# terminal node lists of every thin device and kit cell below an instance
proc lv_probe::devices {circuits master path connections} {
    variable thin_pattern
    variable cell_pattern
    if {![dict exists $circuits $master]} {
        error "no subcircuit $master"
    }
    set ports [dict get $circuits $master ports]
    if {[llength $ports] != [llength $connections]} {
        error "$path connects [llength $connections] nodes to the [llength $ports] ports of $master"
    }
    set map [dict create 0 0]
    foreach port $ports node $connections {
        dict set map $port $node
    }
    set found {}
    foreach instance [dict get $circuits $master instances] {
        lassign $instance name nodes child
        set local {}
        foreach node $nodes {
            if {[dict exists $map $node]} {
                lappend local [dict get $map $node]
            } else {
                lappend local "$path.$node"
            }
        }
        if {[regexp $thin_pattern $child] || [regexp $cell_pattern $child]} {
            lappend found $local
        } elseif {[string match sky130_* $child]} {
            continue
        } else {
            lappend found {*}[devices $circuits $child "$path.$name" $local]
        }
    }
    return $found
}

# unique unordered node pairs across the terminals of each device
proc lv_probe::pairs {devices} {
    set seen [dict create]
    foreach nodes $devices {
        set nodes [lsort -unique $nodes]
        foreach a $nodes {
            foreach b $nodes {
                if {[string compare $a $b] < 0} {
                    dict set seen [list $a $b] 1
                }
            }
        }
    }
    return [lsort [dict keys $seen]]
}

proc lv_probe::vector {node} {
    if {$node eq "0"} {
        return 0
    }
    return "v($node)"
}

# ------------------------------------------------------------------------------
# Testbench lines
# ------------------------------------------------------------------------------

proc lv_probe::save_lines {pairs} {
    set nodes {}
    foreach pair $pairs {
        foreach node $pair {
            if {$node ne "0"} {
                lappend nodes "v($node)"
            }
        }
    }
    set nodes [lsort -unique $nodes]
    set lines {}
    for {set i 0} {$i < [llength $nodes]} {incr i 6} {
        lappend lines "save [join [lrange $nodes $i [expr {$i + 5}]] { }]"
    }
    return $lines
}

# The pairs go into one list variable, four to a line, and a short loop
# takes the largest difference over the run. The subscripts use vector names
# without underscores, because ngspice expands none inside the brackets.
# A let on a vector that the run lacks fails and keeps its old value, so each
# pair starts from -1, and a pair still at -1 is named and withholds the
# figure. The pair that sets the figure is printed for the record.
proc lv_probe::stress_lines {pairs} {
    set words {}
    foreach pair $pairs {
        lassign $pair a b
        lappend words [vector $a] [vector $b]
    }
    set lines [list "set lv_pairs = ( )"]
    for {set i 0} {$i < [llength $words]} {incr i 8} {
        lappend lines "set lv_pairs = ( \$lv_pairs [join [lrange $words $i [expr {$i + 7}]] { }] )"
    }
    lappend lines \
        "let vmax_lv = 0" \
        "let lv_missing = 0" \
        "let lv_worst = 0" \
        "let lv_index = 0" \
        "let lv_count = \$#lv_pairs" \
        "while lv_index lt lv_count" \
        "  let lvfirst = lv_index + 1" \
        "  let lvsecond = lv_index + 2" \
        "  let stress = -1" \
        "  let stress = vecmax(abs(\$lv_pairs\[\$&lvfirst\] - \$lv_pairs\[\$&lvsecond\]))" \
        "  if stress lt 0" \
        "    echo \"lv_probe: no vector for \$lv_pairs\[\$&lvfirst\] - \$lv_pairs\[\$&lvsecond\]\"" \
        "    let lv_missing = lv_missing + 1" \
        "  end" \
        "  if stress gt vmax_lv" \
        "    let lv_worst = lv_index" \
        "  end" \
        "  let vmax_lv = 0.5 * (vmax_lv + stress + abs(vmax_lv - stress))" \
        "  let lv_index = lv_index + 2" \
        "end" \
        "let lvfirst = lv_worst + 1" \
        "let lvsecond = lv_worst + 2" \
        "echo \"lv_probe: largest across \$lv_pairs\[\$&lvfirst\] - \$lv_pairs\[\$&lvsecond\]\"" \
        "if lv_missing eq 0" \
        "  echo \"vmax_lv_v = \$&vmax_lv\"" \
        "end"
    return $lines
}

# deck text with both generated regions replaced
proc lv_probe::splice {deck pairs} {
    variable begin_save
    variable end_save
    variable begin_stress
    variable end_stress
    set deck [region $deck $begin_save $end_save [save_lines $pairs]]
    return [region $deck $begin_stress $end_stress [stress_lines $pairs]]
}

proc lv_probe::region {text begin end lines} {
    set first [string first $begin $text]
    set last [string first $end $text]
    if {$first < 0 || $last < $first} {
        error "no region '$begin' ... '$end'"
    }
    set head [string range $text 0 [expr {$first + [string length $begin]}]]
    set tail [string range $text $last end]
    return "$head[join $lines \n]\n$tail"
}

# stage instance of the fixture: its nodes and master
proc lv_probe::top_instance {deck name} {
    foreach line [lines $deck] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq $name} {
            return [list [lrange $words 1 end-1] [lindex $words end]]
        }
    }
    error "no instance $name in the fixture"
}

# ------------------------------------------------------------------------------
# Drawn core
# ------------------------------------------------------------------------------

# The stage runs the drawn core from its flat extraction, where an inner net
# keeps a name only if the layout labels it. The layout labels them with
# their schematic paths (xazcd.out2), so a node below the core has one name in
# both netlists, provided that its label is drawn.
proc lv_probe::drawn_labels {layout_text} {
    if {![regexp {\nset net_labels \{([^\}]*)\}} $layout_text -> table]} {
        error "no net_labels table in the layout script"
    }
    set labels {}
    foreach line [split $table \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[llength $line] != 2} {
            error "net_labels line '$line' is not a net and a label"
        }
        lappend labels [string tolower [lindex $line 1]]
    }
    if {[llength $labels] == 0} {
        error "the net_labels table of the layout script is empty"
    }
    return $labels
}

proc lv_probe::check_labels {pairs prefix labels} {
    set missing {}
    foreach pair $pairs {
        foreach node $pair {
            if {![string match $prefix* $node]} continue
            set inner [string range $node [string length $prefix] end]
            if {$inner ni $labels} { lappend missing $inner }
        }
    }
    if {[llength $missing] > 0} {
        error "the drawn core labels no net [join [lsort -unique $missing] {, }]"
    }
}

proc lv_probe::generate {deck fixture netlist_text layout_text} {
    set circuits [subcircuits $netlist_text]
    lassign [top_instance $fixture xstage] nodes master
    set pairs [pairs [devices $circuits $master xstage $nodes]]
    check_labels $pairs xstage.xcore. [drawn_labels $layout_text]
    return [splice $deck $pairs]
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

proc lv_probe::slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc lv_probe::main {arguments} {
    set root [file normalize [file join [file dirname [info script]] ..]]
    set deck_path [file join $root benches stage.sp]
    set deck [slurp $deck_path]
    set fixture [slurp [file join $root benches stage_fixture.spice]]
    set netlist ""
    foreach path [lsort [glob [file join $root spice *.spice]]] {
        append netlist [slurp $path] \n
    }
    set layout [slurp [file join $root layout core.tcl]]
    set updated [generate $deck $fixture $netlist $layout]
    if {[lindex $arguments 0] eq "--check"} {
        if {$updated ne $deck} {
            puts stderr "lv_probe: benches/stage.sp is out of date, run tclsh scripts/lv_probe.tcl"
            exit 1
        }
        return
    }
    set channel [open $deck_path w]
    puts -nonewline $channel $updated
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {lv_probe::main $argv} message]} {
        puts stderr "lv_probe: $message"
        exit 1
    }
}
