#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# loss_breakdown.tcl  stage losses by block at one point
# ------------------------------------------------------------------------------
# usage: tclsh scripts/loss_breakdown.tcl CORNER VBAT ILOAD

namespace eval losses {
    # instance, port and the loss each probe carries
    variable probes {
        xhs    VBAT  high_side
        xls    PGND  low_side
        xdrv   VBAT  drivers
        xipk   VBAT  ipk
        xipk   VX    ipk_vx
        xcore  VX    core_vx
        xdamp  VOUT  damper
    }

    # rows of the table: label and the energy figures it sums
    variable rows {
        "high-side switch"          {loss_high_side_j}
        "low-side switch"           {loss_low_side_j}
        "gate drivers"              {loss_drivers_j}
        "ipk from VBAT and VX"      {loss_ipk_j loss_ipk_vx_j}
        "AZCD and vxneg through VX" {loss_core_vx_j}
        "ring damper"               {loss_damper_j}
        "coil resistance"           {loss_coil_j}
        "1.8 V rail with logic"     {e_vdd_j logic_energy_j}
    }
}

# ------------------------------------------------------------------------------
# Probed stage
# ------------------------------------------------------------------------------

proc losses::probe_name {instance port} {
    return "vprobe_${instance}_[string tolower $port]"
}

# The stage subcircuit with a 0 V source between each probed port and its
# instance, so that the block's current on that port can be read.
proc losses::probe {text probes} {
    set joined {}
    foreach raw [split $text \n] {
        if {[string index $raw 0] eq "+" && [llength $joined] > 0} {
            lset joined end "[lindex $joined end] [string range $raw 1 end]"
        } else {
            lappend joined $raw
        }
    }
    set found [dict create]
    set sources {}
    set lines {}
    foreach line $joined {
        set words [regexp -all -inline {\S+} $line]
        set name [lindex $words 0]
        set changed 0
        foreach {instance port label} $probes {
            if {$name ne $instance} continue
            set position [lsearch -exact [lrange $words 1 end-1] $port]
            if {$position < 0} {
                error "instance $instance has no node $port"
            }
            set node "probe_${instance}_[string tolower $port]"
            lset words [expr {$position + 1}] $node
            lappend sources "[probe_name $instance $port] $port $node 0"
            dict set found "$instance $port" 1
            set changed 1
        }
        if {[string match -nocase .ends* $name]} {
            lappend lines {*}$sources
            set sources {}
        }
        if {$changed} {
            set line [join $words " "]
        }
        lappend lines $line
    }
    foreach {instance port label} $probes {
        if {![dict exists $found "$instance $port"]} {
            error "no instance $instance in the stage"
        }
    }
    return [join $lines \n]
}

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

# Energy lines for each probe. A block's loss is the power it takes from the
# probed port less the power it passes on, so each probe is weighed by the
# voltage from that port to where its current goes.
proc losses::measure_lines {probes} {
    array set across {
        high_side {v(vbat_pin) - v(vx_pin)}
        low_side  {v(pgnd_pin) - v(vx_pin)}
        drivers   {v(vbat_pin) - v(pgnd_pin)}
        ipk       {v(vbat_pin) - v(pgnd_pin)}
        ipk_vx    {v(vx_pin) - v(pgnd_pin)}
        core_vx   {v(vx_pin) - v(pgnd_pin)}
        damper    {v(vout_board) - v(vx_pin)}
    }
    set saves {v(vbat_pin) v(vx_pin) v(pgnd_pin)}
    set lines {}
    foreach {instance port label} $probes {
        set current "i(v.xstage.[probe_name $instance $port])"
        lappend saves $current
        lappend lines "let p_$label = ($across($label)) * $current"
        lappend lines "meas tran loss_$label integ p_$label from=\$&t_start to=\$&t_end"
        lappend lines "echo \"loss_${label}_j = \$&loss_$label\""
    }
    lappend lines "let p_coil = i(lcoil) * i(lcoil) * 0.314"
    lappend lines "meas tran loss_coil integ p_coil from=\$&t_start to=\$&t_end"
    lappend lines "echo \"loss_coil_j = \$&loss_coil\""
    return [list "save [join $saves { }]" $lines]
}

proc losses::deck {stage fixture_path} {
    lassign [measure_lines $losses::probes] save lines
    set include {.include $ROOT/benches/stage_fixture.spice}
    if {[string first $include $stage] < 0} {
        error "the stage deck does not include its fixture"
    }
    set stage [string map [list $include ".include $fixture_path"] $stage]
    set at [string first "\ntran " $stage]
    set end [string last "\n.endc" $stage]
    if {$at < 0 || $end < $at} {
        error "the stage deck has no tran line before .endc"
    }
    set head [string range $stage 0 $at]
    set middle [string range $stage [expr {$at + 1}] $end]
    set tail [string range $stage [expr {$end + 1}] end]
    return "$head$save\n$middle[join $lines \n]\n$tail"
}

# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

# every "name = number" line, as lists of values by name
proc losses::figures {text} {
    set found [dict create]
    foreach {all name value} [regexp -all -inline -line {^(\w+) = (\S+)\s*$} $text] {
        dict lappend found $name $value
    }
    return $found
}

proc losses::single {figures name} {
    if {![dict exists $figures $name]} {
        error "no figure $name"
    }
    set values [dict get $figures $name]
    if {[llength $values] != 1} {
        error "figure $name is printed [llength $values] times"
    }
    set value [lindex $values 0]
    if {![string is double -strict $value]} {
        error "figure $name is '$value', not a number"
    }
    return $value
}

# rows of label, power in uW and share of the input power in %
proc losses::table {figures} {
    variable rows
    foreach name {window_start_s window_end_s e_bat_j e_cin_j e_vdd_j logic_energy_j
                  e_load_j e_cap_j} {
        set $name [single $figures $name]
    }
    set seconds [expr {$window_end_s - $window_start_s}]
    if {$seconds <= 0} {
        error "window of $seconds s is empty"
    }
    set input [expr {$e_bat_j + $e_cin_j + $e_vdd_j + $logic_energy_j}]
    set output [expr {$e_load_j + $e_cap_j}]
    if {$input <= 0} {
        error "input energy $input J is not positive"
    }
    set table {}
    set counted 0.0
    foreach {label names} $rows {
        set energy 0.0
        foreach name $names {
            set energy [expr {$energy + [single $figures $name]}]
        }
        set counted [expr {$counted + $energy}]
        lappend table [list $label [expr {1e6 * $energy / $seconds}] [expr {100 * $energy / $input}]]
    }
    set rest [expr {$input - $output - $counted}]
    lappend table [list "board, package and capacitors" [expr {1e6 * $rest / $seconds}] \
        [expr {100 * $rest / $input}]]
    lappend table [list "all losses" [expr {1e6 * ($input - $output) / $seconds}] \
        [expr {100 * ($input - $output) / $input}]]
    lappend table [list "efficiency" "" [expr {100 * $output / $input}]]
    return $table
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

proc losses::slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc losses::spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc losses::main {arguments} {
    if {[llength $arguments] != 3} {
        error "usage: loss_breakdown.tcl CORNER VBAT ILOAD"
    }
    lassign $arguments corner vbat iload
    set root [file normalize [file join [file dirname [info script]] ..]]
    set folder [file join $root build losses $corner-$vbat-$iload]
    file delete -force $folder
    file mkdir $folder

    set stage [probe [slurp [file join $root spice loizcd_stage.spice]] $losses::probes]
    spit [file join $folder loizcd_stage.spice] $stage
    set fixture [slurp [file join $root benches stage_fixture.spice]]
    set include {.include $ROOT/spice/loizcd_stage.spice}
    if {[string first $include $fixture] < 0} {
        error "the fixture does not include the stage"
    }
    # ngspice reads no $ROOT, which the runner only replaces in the deck itself
    set fixture [string map [list $include ".include [file join $folder loizcd_stage.spice]"] $fixture]
    set fixture [string map [list {$ROOT} $root] $fixture]
    set cells [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set fixture ".include $cells\n$fixture"
    spit [file join $folder stage_fixture.spice] $fixture
    set deck [file join $folder stage_losses.sp]
    spit $deck [deck [slurp [file join $root benches stage.sp]] [file join $folder stage_fixture.spice]]

    # the block runner places its run folder under build/blocks
    cd $root
    set log [exec tclsh scripts/blockbench.tcl [file join build losses $corner-$vbat-$iload stage_losses.sp] \
        $corner vbat=$vbat iload=$iload 2>@1]
    set run [file join $root build blocks stage_losses-$corner]
    spit [file join $run run.log] $log
    set post [exec env SIGNOFF_DIR=$run SIGNOFF_CORNER=$corner \
        SIGNOFF_VDD=[run_vdd $run] tclsh benches/stage_post.tcl]
    set figures [figures "$log\n$post"]

    puts [format "losses at %s, VBAT %s V, load %s A (schematic)" $corner $vbat $iload]
    foreach row [table $figures] {
        lassign $row label power share
        if {$power eq ""} {
            puts [format "%-32s %10s %8.2f %%" $label "" $share]
        } else {
            puts [format "%-32s %8.2f uW %8.2f %%" $label $power $share]
        }
    }
}

# the control supply of the run, as the block runner wrote it for the corner
proc losses::run_vdd {run} {
    set header [slurp [file join $run corner.spice]]
    if {![regexp -line {^\.param vdd=(\S+)} $header -> vdd]} {
        error "no vdd in the corner header of $run"
    }
    return $vdd
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {losses::main $argv} message]} {
        puts stderr "loss_breakdown: $message"
        exit 1
    }
}
