# ------------------------------------------------------------------------------
# loss_breakdown.test  stage loss breakdown tests
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts loss_breakdown.tcl]

set stage_text {.subckt top VBAT VX PGND
xhs VX HSG VBAT
+ switch
xls VX LSG PGND switch
.ends top}

set probes {xhs VBAT high_side xls PGND low_side}

# ------------------------------------------------------------------------------
# Probed netlist
# ------------------------------------------------------------------------------

test probe-known {each probed port gets its own node and a 0 V source} -body {
    losses::probe $stage_text $probes
} -result {.subckt top VBAT VX PGND
xhs VX HSG probe_xhs_vbat switch
xls VX LSG probe_xls_pgnd switch
vprobe_xhs_vbat VBAT probe_xhs_vbat 0
vprobe_xls_pgnd PGND probe_xls_pgnd 0
.ends top}

test probe-missing-instance {a probe on an instance that is not there fails} -body {
    losses::probe $stage_text {xdrv VBAT drivers}
} -returnCodes error -result {no instance xdrv in the stage}

test probe-missing-port {a probe on a node that the instance lacks fails} -body {
    losses::probe $stage_text {xhs VOUT high_side}
} -returnCodes error -result {instance xhs has no node VOUT}

# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

# 100 J in over 1 s, 80 J out, 12 J of named losses and 8 J of the rest
proc known_figures {} {
    dict create window_start_s 1 window_end_s 2 e_bat_j 85 e_cin_j 5 e_vdd_j 9 \
        logic_energy_j 1 e_load_j 79 e_cap_j 1 loss_high_side_j 2 loss_low_side_j 1 \
        loss_drivers_j 0.5 loss_ipk_j 0.25 loss_ipk_vx_j 0.25 loss_core_vx_j 0 \
        loss_damper_j 0 loss_coil_j 0
}

proc lists {figures} {
    dict map {name value} $figures {list $value}
}

proc row {table label} {
    foreach entry $table {
        if {[lindex $entry 0] eq $label} {
            return [format "%.3f %.3f" {*}[lrange $entry 1 2]]
        }
    }
    error "no row $label"
}

test table-efficiency {output over input, with the rail and the input capacitor} -body {
    lindex [row [losses::table [lists [known_figures]]] "all losses"] 1
} -result 20.000

test table-rail {the rail row sums the rail and the logic energy, per second} -body {
    row [losses::table [lists [known_figures]]] "1.8 V rail with logic"
} -result {10000000.000 10.000}

test table-rest {the rest is what the named rows leave of the losses} -body {
    row [losses::table [lists [known_figures]]] "board, package and capacitors"
} -result {6000000.000 6.000}

test table-missing {a missing figure fails} -body {
    losses::table [lists [dict remove [known_figures] e_bat_j]]
} -returnCodes error -result {no figure e_bat_j}

test table-twice {a figure printed twice fails} -body {
    set figures [lists [known_figures]]
    dict lappend figures loss_coil_j 3
    losses::table $figures
} -returnCodes error -result {figure loss_coil_j is printed 2 times}

test table-garbled {a figure that is no number fails} -body {
    set figures [lists [known_figures]]
    dict set figures e_load_j {79x}
    losses::table $figures
} -returnCodes error -result {figure e_load_j is '79x', not a number}

test figures-parse {only whole "name = number" lines are read} -body {
    losses::figures "e_bat_j = 1.5\nmeas e_bat      =  2\n e_cin_j = 3\ne_vdd_j = 4 "
} -result {e_bat_j 1.5 e_vdd_j 4}

# ------------------------------------------------------------------------------
# Energy lines in ngspice
# ------------------------------------------------------------------------------

# 2 V across 10 ohm from VBAT to VX for the 1.5 us window: 0.4 W, 600 nJ. The
# low-side probe sees 1 V across 100 ohm from PGND to VX: 10 mW, 15 nJ.
proc energy_run {} {
    set folder [makeDirectory loss_run]
    lassign [losses::measure_lines $::probes] save lines
    set stage [losses::probe {.subckt top VBAT VX PGND
xhs VX HSG VBAT high
xls VX LSG PGND low
.ends top} $::probes]
    set deck [list "* loss breakdown energy test" $stage \
        ".subckt high vx gate vbat" "r1 vbat vx 10" ".ends high" \
        ".subckt low vx gate pgnd" "r1 pgnd vx 100" ".ends low" \
        "vbat vbat_pin 0 2" "vx vx_pin 0 0" "vpgnd pgnd_pin 0 1" "vout vout_board 0 0" \
        "lcoil vx_pin coil_end 1u" "rcoil coil_end 0 1meg" "xstage vbat_pin vx_pin pgnd_pin top" \
        ".control" $save "tran 10n 2u" "let t_start = 0.5e-6" "let t_end = 2e-6" \
        {*}$lines ".endc" ".end"]
    set path [file join $folder loss.sp]
    set channel [open $path w]
    puts $channel [join $deck \n]
    close $channel
    set figures [losses::figures [exec ngspice -b $path 2>@1]]
    return [format "%.1f %.2f" [expr {1e9 * [losses::single $figures loss_high_side_j]}] \
        [expr {1e9 * [losses::single $figures loss_low_side_j]}]]
}

test energy-known {each probe's energy has its known size and sign} -body {
    energy_run
} -result {600.0 15.00}

cleanupTests
