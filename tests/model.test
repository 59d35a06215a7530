# ------------------------------------------------------------------------------
# model.test  parameters and figures of the real-number model
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts model.tcl]

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

set cases [file join $root tests cases model]
set turnoff_text [slurp [file join $cases turnoffs.log]]

# ------------------------------------------------------------------------------
# Deck figures
# ------------------------------------------------------------------------------

test figures-known {each name is read from its own line} -body {
    set found [model::figures "a_ns = 1.5\nb_ma = -2e-3\nab_ns = 7\n" {a_ns b_ma}]
    list [dict get $found a_ns] [dict get $found b_ma]
} -result {1.5 -2e-3}

test figures-missing {a missing figure fails} -body {
    model::figures "a_ns = 1.5\n" {a_ns b_ma}
} -returnCodes error -result {expected one line 'b_ma = number', found 0}

test figures-twice {a figure printed twice fails} -body {
    model::figures "a_ns = 1.5\na_ns = 1.6\n" {a_ns}
} -returnCodes error -result {expected one line 'a_ns = number', found 2}

test figures-garbled {a value that is no number fails} -body {
    model::figures "a_ns = 1.5x\n" {a_ns}
} -returnCodes error -result {'a_ns' is '1.5x', not a number}

# ------------------------------------------------------------------------------
# Decks under the sign-off header and netlist
# ------------------------------------------------------------------------------

set netlist_text ".subckt loizcd_ipk VX HSG\n.ends\n.SUBCKT Loizcd_Core VX\n.ends\n"

test cells-defined {subcircuits of the netlist in lower case} -body {
    model::defined_cells $netlist_text
} -result {loizcd_ipk loizcd_core}

test adapt-deck {header after the title, netlist cells dropped, the rest resolved} -body {
    set deck [model::adapt [slurp [file join $cases deck.sp]] $root HEAD.spice NET.spice \
                  {loizcd_ipk loizcd_core} {{.param idle = 6u} {.param idle = 2u}} {vbat 2.2} \
                  {KIT.spice}]
    split $deck \n
} -result [list "mini testbench" ".include HEAD.spice" ".include NET.spice" ".param vbat=2.2" \
               ".include KIT.spice" ".include [file join $root spice loizcd_hs.spice]" \
               "* fixture included by the adapted deck" "rfix a 0 1k" "" ".param idle = 2u" \
               "xdut a b loizcd_ipk" ".end" ""]

test adapt-missing-substitution {a substitution that finds nothing fails} -body {
    model::adapt [slurp [file join $cases deck.sp]] $root HEAD.spice NET.spice {} \
        {{xazcd vx} {xcore vx}}
} -returnCodes error -result {deck has no 'xazcd vx' to substitute}

# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

test interpolate-known {a value between two points} -body {
    list [model::interpolate {0 4 8} {1.0 3.0 11.0} 2] [model::interpolate {0 4 8} {1.0 3.0 11.0} 6] \
        [model::interpolate {0 4 8} {1.0 3.0 11.0} 8]
} -result {2.0 7.0 11.0}

test interpolate-outside {a point outside the measured codes fails} -body {
    model::interpolate {0 4 8} {1.0 3.0 11.0} 9
} -returnCodes error -result {9 lies outside 0 to 8}

test interpolate-order {points out of order fail} -body {
    model::interpolate {0 8 4} {1.0 3.0 11.0} 6
} -returnCodes error -result {points are not ascending}

test vbat-tags {both supply ends, and no other} -body {
    list [model::vbat_tag 2.2] [model::vbat_tag 3.3] [catch {model::vbat_tag 3.0}]
} -result {2v2 3v3 1}

# figures of each block testbench, distinct at the two supplies
proc block_figures {} {
    set switches {ron_hs_2v2_ohm 2.6 ron_hs_3v3_ohm 1.7 ron_ls_2v2_ohm 1.5 ron_ls_3v3_ohm 1.1
                  qg_hs_pc 20.8}
    set ipk {}
    foreach {tag scale} {_vbat2v2 1.0 _vbat3v3 2.0} {
        lappend ipk ithreshold_ma$tag [expr {37.0 * $scale}] delay_ns$tag [expr {8.0 * $scale}] \
            blank_ns$tag [expr {25.0 * $scale}] ivbat_on_ua$tag [expr {87.0 * $scale}] \
            ivdd_on_ua$tag 0.04 ivbat_off_ua$tag 0.02 ivdd_off_ua$tag 0.0
    }
    set drv {t_hs_on_ns 2.0 t_hs_off_ns 1.7 t_ls_on_ns 6.7 t_ls_off_ns 1.6 dead_lh_ns 4.2 qbat_cycle_pc 34.5
             ibat_idle_na 30.0}
    set azcd {ivdd_standby_ua 1.2 dead_ready_ns 10.4 dead_vx_min_v -0.718
              trip_static_code0_ma -1.0 trip_static_code4_ma 4.2 trip_static_code8_ma 9.4
              trip_static_code12_ma 14.4 trip_static_code15_ma 18.2
              ivdd_on_code0_ua 38 ivdd_on_code4_ua 62 ivdd_on_code8_ua 85 ivdd_on_code12_ua 106
              ivdd_on_code15_ua 121 delay_fall_code0_ns 10.0 delay_fall_code8_ns 12.0
              delay_fall_code15_ns 13.4}
    set vxneg_core {vxn_threshold_mv -150.0 vxn_recovery_ns 17.0}
    set vxneg {vxh_threshold_v 1.03 vxn_delay_ns 6.0 vxh_delay_ns 1.9 ivdd_idle_ua 4.0
               ivdd_disabled_ua 0.01}
    set set {vtrip_fall_v 1.698 vtrip_rise_v 1.703 delay_set_ns 156 delay_clear_ns 236
             ivdd_clear_ua 1.1 ivdd_set_ua 1.3 idivider_ua 1.34}
    set cvx {cvx_low_pf 4.5 cvx_high_pf 4.3}
    set ring {vxn_ring_fire_ma 1.125}
    set osc {period_ns 31.25 run_ua 11.0 start_ns 1.2}
    return [list $switches $ipk $drv $azcd $vxneg_core $vxneg $set $cvx $ring $osc]
}

test edge-time {time to an area on a ramp and past its end} -body {
    list [model::edge_time 0.125 1.0 -1.0 0.0] [model::edge_time 1.5 1.0 -1.0 0.0]
} -result {0.5 2.0}

test edge-time-never {an edge that stops above the threshold fails} -body {
    model::edge_time 0.1 1.0 0.1 0.0
} -returnCodes error -result {the edge never passes the threshold}

test ring-area {area of the first dip below 0 V against its closed form} -body {
    list [near [model::ring_area 2e-3 1.7 3e-6 4.5e-12 0.0] 2.43961 1e-4] \
        [expr {[model::ring_area 1e-3 1.7 3e-6 4.5e-12 0.0] < [model::ring_area 2e-3 1.7 3e-6 4.5e-12 0.0]}] \
        [expr {[model::ring_area 2e-3 1.7 3e-6 4.5e-12 -0.15] < [model::ring_area 2e-3 1.7 3e-6 4.5e-12 0.0]}]
} -result {1 1 1}

test parameters-detector {VXN's firing area from the ring, its output delay from the edge} -body {
    set p [model::parameters 1.8 25 3.3 {*}[block_figures]]
    set area [model::ring_area 1.125e-3 1.7 3e-6 4.5e-12 -0.15]
    list [near [dict get $p vxn_area_vns] $area 1e-9] \
        [near [dict get $p vxn_output_ns] [expr {6.0 - [model::edge_time $area 1.175 -0.65 -0.15]}] 1e-9] \
        [near [dict get $p vxn_full_vns] 4.0764706 1e-7] \
        [near [dict get $p vxn_recharge] \
             [expr {(4.0764706 - $area) / (17.0 - [dict get $p vxn_output_ns])}] 1e-7] \
        [expr {[dict get $p vxn_output_ns] > 5.0}]
} -result {1 1 1 1 1}

test dip-area {area of a trapezoid dip below the threshold} -body {
    list [near [model::dip_area -0.15 -0.85 1.0 5.0] 4.0764706 1e-7] [model::dip_area -0.5 -1.0 2.0 1.0]
} -result {1 1.0}

test dip-area-never {a dip that stays above the threshold fails} -body {
    model::dip_area -0.15 -0.1 1.0 5.0
} -returnCodes error -result {the dip never passes the threshold}

test parameters-diode {junction voltage from the corner temperature} -body {
    set cold [model::parameters 1.8 -40 3.3 {*}[block_figures]]
    set hot  [model::parameters 1.8 85 3.3 {*}[block_figures]]
    list [near [dict get $cold v_thermal] 0.020087 1e-3] [near [dict get $hot v_thermal] 0.030863 1e-3] \
        [dict get $hot i_body]
} -result {1 1 35e-3}

test parameters-supply {each supply takes its own figures} -body {
    set low  [model::parameters 1.8 25 2.2 {*}[block_figures]]
    set high [model::parameters 1.8 25 3.3 {*}[block_figures]]
    list [dict get $low ron_hs] [dict get $high ron_hs] [dict get $low ron_ls] [dict get $high ron_ls] \
        [expr {[dict get $low ipk_threshold] * 1e3}] [expr {[dict get $high ipk_threshold] * 1e3}] \
        [dict get $low ipk_blank_ns] [dict get $high ipk_delay_ns]
} -result {2.6 1.7 1.5 1.1 37.0 74.0 25.0 16.0}

test parameters-units {units and signs of the model's parameters} -body {
    set p [model::parameters 1.8 25 3.3 {*}[block_figures]]
    list [near [dict get $p v_body] 0.718 1e-9] [near [dict get $p c_vx] 4.5e-12 1e-9] \
        [near [dict get $p q_drive] 34.5e-12 1e-9] [near [dict get $p vxn_threshold] -0.15 1e-9] \
        [near [dict get $p ipk_ivbat_on] 174e-6 1e-9] [near [dict get $p set_ivdd] 1.2e-6 1e-9] \
        [near [dict get $p divider_i] 1.34e-6 1e-9] [near [dict get $p dead_lh_ns] 4.2 1e-9] \
        [dict get $p vdd18]
} -result {1 1 1 1 1 1 1 1 1.8}

test parameters-oscillator {the clock and its current come from the oscillator testbench} -body {
    set p [model::parameters 1.8 25 3.3 {*}[block_figures]]
    list [near [dict get $p f_osc] 32e6 1e-9] [near [dict get $p i_osc] 11e-6 1e-9] \
        [dict get $p t_osc_start_ns]
} -result {1 1 1.2}

test parameters-oscillator-missing {a missing oscillator figure fails} -body {
    set figures [block_figures]
    lset figures 9 [dict remove [lindex $figures 9] period_ns]
    model::parameters 1.8 25 3.3 {*}$figures
} -returnCodes error -match glob -result {key "period_ns" not known*}

test parameters-codes {every code from the five measured trips and three delays} -body {
    set p [model::parameters 1.8 25 3.3 {*}[block_figures]]
    list [near [dict get $p azcd_trip_0] -1.0e-3 1e-9] [near [dict get $p azcd_trip_2] 1.6e-3 1e-9] \
        [near [dict get $p azcd_trip_15] 18.2e-3 1e-9] [near [dict get $p azcd_delay_ns_4] 11.0 1e-9] \
        [near [dict get $p azcd_ivdd_on_10] 95.5e-6 1e-9] [dict exists $p azcd_trip_16]
} -result {1 1 1 1 1 0}

test parameters-missing {a missing block figure fails} -body {
    set figures [block_figures]
    lset figures 3 [dict remove [lindex $figures 3] trip_static_code8_ma]
    model::parameters 1.8 25 3.3 {*}$figures
} -returnCodes error -match glob -result {key "trip_static_code8_ma" not known*}

test parameters-file {the written file holds one name and value a line} -setup {
    set path [makeFile {} parameters.txt]
} -body {
    model::write_parameters [dict create c_vx 4.5e-12 ron_hs 1.7] $path
    lrange [split [slurp $path] \n] 1 2
} -cleanup {
    removeFile parameters.txt
} -result [list [format "%-20s %s" c_vx 4.5e-12] [format "%-20s %s" ron_hs 1.7]]

# ------------------------------------------------------------------------------
# Model log
# ------------------------------------------------------------------------------

test turnoffs-known {every turn-off record in order} -body {
    set records [model::turnoffs $turnoff_text]
    list [llength $records] [lindex $records 1 2] [lindex $records 3 4]
} -result {4 -1.000000e-03 9}

test turnoffs-garbled {a garbled line fails} -body {
    model::turnoffs [string map {"turnoff 3 1400.0000" "turnoff 3 14OO.0000"} $turnoff_text]
} -returnCodes error -match glob -result {unreadable model line*}

test turnoffs-short {a record with a field missing fails} -body {
    model::turnoffs [string map {" 3.299800000" ""} $turnoff_text]
} -returnCodes error -match glob -result {unreadable model line*}

test turnoffs-incomplete {a run that reached its time limit fails} -body {
    model::turnoffs [string map {"end 1601.0000" "incomplete 1601.0000"} $turnoff_text]
} -returnCodes error -result {the model run reached its time limit at 1601.0000 ns}

test turnoffs-no-end {a run with no end fails} -body {
    model::turnoffs [string map {"end 1601.0000" ""} $turnoff_text]
} -returnCodes error -result {the model run has no end}

test turnoffs-order {a missing turn-off fails} -body {
    model::turnoffs [string map {"turnoff 2 " "turnoff 5 "} $turnoff_text]
} -returnCodes error -result {turn-off 5 out of order}

test window-known {means over the judged turn-offs, window from the one before} -body {
    set window [model::window [model::turnoffs $turnoff_text] 2 4]
    list [near [dict get $window ioff_ma] 1.0 1e-9] [near [dict get $window peak_ma] 43.6666667 1e-8] \
        [dict get $window code_final] [dict get $window start_ns] [dict get $window end_ns] \
        [near [dict get $window e_bat] 3e-9 1e-9] [near [dict get $window e_load] 2.7e-9 1e-9]
} -result {1 1 9 1000.0000 1600.0000 1 1}

test window-later {a later window reads the later turn-offs} -body {
    set window [model::window [model::turnoffs $turnoff_text] 4 4]
    list [near [dict get $window ioff_ma] 1.0 1e-9] [dict get $window start_ns]
} -result {1 1400.0000}

test window-short {a run with too few turn-offs fails} -body {
    model::window [model::turnoffs $turnoff_text] 3 6
} -returnCodes error -result {the model made 4 turn-offs, fewer than 6}

set startup_text [slurp [file join $cases startup.log]]

test startup-known {regulation, pulses before it, peaks over the first pulses and the run} -body {
    set figures [model::startup_figures $startup_text 2]
    list [dict get $figures regulated_ns] [dict get $figures pulses] \
        [dict get $figures peak_first] [dict get $figures peak] [dict get $figures code_low] \
        [dict get $figures code_high] [dict get $figures samples]
} -result {1500.0000 3 5.600000e-02 6.200000e-02 7 9 {0.000 0.000000 500.000 0.100000 1500.000 1.703000}}

test startup-count {a count of four reaches the largest peak} -body {
    dict get [model::startup_figures $startup_text 4] peak_first
} -result 6.200000e-02

test startup-never {a run that never regulated fails} -body {
    model::startup_figures [string map {"regulated 1500.0000" ""} $startup_text] 2
} -returnCodes error -result {the model run never reached regulation}

test startup-garbled-sample {a garbled sample fails} -body {
    model::startup_figures [string map {"sample 500.000 0.100000" "sample 500.000 O.1"} $startup_text] 2
} -returnCodes error -match glob -result {unreadable model line*}

test startup-few {fewer pulses than counted fails} -body {
    model::startup_figures $startup_text 30
} -returnCodes error -result {the model made 4 pulses, fewer than 30}

# ------------------------------------------------------------------------------
# Efficiency
# ------------------------------------------------------------------------------

test efficiency-known {output over input with the 1.8 V rail and logic counted} -body {
    set window [dict create e_bat 1e-8 e_vdd 5e-10 e_load 9e-9 vcap_start 1.7 vcap_end 1.7 \
                    vcin_start 3.3 vcin_end 3.3]
    near [model::efficiency $window 5e-10 10e-6 4.7e-6] 81.8181818 1e-8
} -result 1

test efficiency-capacitors {energy given up by the capacitors inside the window} -body {
    set window [model::window [model::turnoffs $turnoff_text] 2 4]
    near [model::efficiency $window 1e-11 10e-6 4.7e-6] 39.3924943 1e-7
} -result 1

test efficiency-empty {an input energy that is not positive fails} -body {
    set window [dict create e_bat 0 e_vdd 0 e_load 9e-9 vcap_start 1.7 vcap_end 1.7 \
                    vcin_start 3.3 vcin_end 3.3]
    model::efficiency $window 0 10e-6 4.7e-6
} -returnCodes error -match glob -result {input energy * is not positive}

test worst-both-orders {the lower efficiency, whichever comes first} -body {
    list [model::worst {91.5 89.25}] [model::worst {89.25 91.5}]
} -result {89.25 89.25}

test worst-garbled {an efficiency that is no number fails} -body {
    model::worst {91.5 n/a}
} -returnCodes error -result {efficiency 'n/a' is not a number}

test worst-none {no efficiency fails} -body {
    model::worst {}
} -returnCodes error -result {no efficiency to compare}

test pulses-judged {judged pulses as the stage takes them} -body {
    list [model::pulses 0.5e-3] [model::pulses 1e-3] [model::pulses 10e-3]
} -result {{3 10} {17 20} {17 20}}

test stage-points {efficiency of every stage point at the corner, in load and VBAT order} -body {
    model::stage_points [file join $cases stage_points] tt
} -result {{0.5 2.2 91.25} {0.5 3.3 92.25} {1 2.2 93.25} {1 3.3 94.25} {5 2.2 95.25} {5 3.3 96.25}}

test stage-points-missing {a corner without its stage runs fails} -body {
    model::stage_points [file join $cases stage_points] ss_hot
} -returnCodes error -match glob -result {no stage run *ss_hot_iload_0.0005_vbat_2.2/post.log}

test stage-points-garbled {a garbled efficiency fails} -setup {
    set folder [makeDirectory stage_points_garbled]
    foreach load {0.0005 0.001 0.005} {
        foreach supply {2.2 3.3} {
            file mkdir [file join $folder tt_iload_${load}_vbat_$supply]
            set channel [open [file join $folder tt_iload_${load}_vbat_$supply post.log] w]
            puts $channel "eff_pct = 9x.5"
            close $channel
        }
    }
} -body {
    model::stage_points $folder tt
} -cleanup {
    removeDirectory stage_points_garbled
} -returnCodes error -result {'eff_pct' is '9x.5', not a number}

cleanupTests
