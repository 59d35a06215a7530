# ------------------------------------------------------------------------------
# model.tcl  block-bench decks, parameters and figures of the model
# ------------------------------------------------------------------------------

namespace eval model {}

source [file join [file dirname [info script]] logic_energy.tcl]
source [file join [file dirname [info script]] deck_figures.tcl]

# ------------------------------------------------------------------------------
# Board and testbench constants
# ------------------------------------------------------------------------------

# These belong to the board and to the stage testbench, not to a block: the
# coil and capacitors of the specification, the package of the fixture, its
# IBIAS source, and the delays of its bridges and co-simulation (0.15 ns in,
# 0.5 ns plus half of a 0.2 ns edge out). The damper is taken at its design
# value of about 1 kohm.
set model::board {
    l_coil          3e-6
    l_package       1e-9
    r_coil          0.314
    c_out           4.7e-6
    r_esr           0.01
    c_in            10e-6
    r_source        0.05
    r_vbat_package  0.02
    r_pgnd_package  0.02
    r_vx_package    0.02
    i_reference     1e-6
    t_in_ns         0.15
    t_out_ns        0.6
    r_damp          1000
}

# ------------------------------------------------------------------------------
# Figures printed by a deck
# ------------------------------------------------------------------------------

# figures of a deck, one value for each name
interp alias {} model::figures {} deck::figures

# ------------------------------------------------------------------------------
# Decks under the sign-off header and netlist
# ------------------------------------------------------------------------------

# Subcircuits that the netlist defines, in lower case
proc model::defined_cells {netlist} {
    set cells {}
    foreach {match name} [regexp -all -inline -line -nocase {^\s*\.subckt\s+(\S+)} $netlist] {
        lappend cells [string tolower $name]
    }
    return $cells
}

# Deck lines with the corner include dropped, the includes of cells that the
# netlist defines dropped, other project files inlined and $ROOT resolved.
proc model::adapt_lines {lines root cells} {
    set out {}
    foreach line $lines {
        if {[regexp {^\.include\s+corner\.spice\s*$} $line]} {
            continue
        }
        if {[regexp {^\.include\s+(?:\$ROOT/)?spice/(\w+)\.spice\s*$} $line -> cell]} {
            if {[string tolower $cell] in $cells} {
                continue
            }
            lappend out ".include [file join $root spice $cell.spice]"
            continue
        }
        if {[regexp {^\.include\s+\$ROOT/(\S+)\s*$} $line -> path]} {
            set channel [open [file join $root $path]]
            set text [read $channel]
            close $channel
            lappend out {*}[adapt_lines [split $text \n] $root $cells]
            continue
        }
        lappend out [string map [list {$ROOT} $root] $line]
    }
    return $out
}

# A block deck for the model: its title line, then the header, the netlist,
# any parameter overrides and extra includes, then the deck itself after
# the text substitutions. cells are those that the netlist defines.
proc model::adapt {text root header netlist cells {substitutions {}} {params {}} {includes {}}} {
    foreach {old new} $substitutions {
        if {[string first $old $text] < 0} {
            error "deck has no '$old' to substitute"
        }
        set text [string map [list $old $new] $text]
    }
    set lines [split $text \n]
    set out [list [lindex $lines 0] ".include $header" ".include $netlist"]
    foreach {name value} $params {
        lappend out ".param $name=$value"
    }
    foreach path $includes {
        lappend out ".include $path"
    }
    lappend out {*}[adapt_lines [lrange $lines 1 end] $root $cells]
    return [join $out \n]
}

# ------------------------------------------------------------------------------
# Parameters from the block testbenches
# ------------------------------------------------------------------------------

# piecewise-linear value at x from ascending points
proc model::interpolate {xs ys x} {
    if {[llength $xs] != [llength $ys] || [llength $xs] < 2} {
        error "interpolation needs two or more points"
    }
    set last [expr {[llength $xs] - 1}]
    for {set k 0} {$k < $last} {incr k} {
        if {[lindex $xs [expr {$k + 1}]] <= [lindex $xs $k]} {
            error "points are not ascending"
        }
    }
    if {$x < [lindex $xs 0] || $x > [lindex $xs $last]} {
        error "$x lies outside [lindex $xs 0] to [lindex $xs $last]"
    }
    for {set k 0} {$k < $last} {incr k} {
        set x0 [lindex $xs $k]
        set x1 [lindex $xs [expr {$k + 1}]]
        if {$x <= $x1} {
            set y0 [lindex $ys $k]
            set y1 [lindex $ys [expr {$k + 1}]]
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / double($x1 - $x0)}]
        }
    }
}

# VBAT as the tag of the two-supply testbenches
proc model::vbat_tag {vbat} {
    if {abs($vbat - 2.2) < 1e-6} {
        return 2v2
    }
    if {abs($vbat - 3.3) < 1e-6} {
        return 3v3
    }
    error "the model's supply-dependent figures are measured at 2.2 and 3.3 V, not $vbat V"
}

# Area in V ns below threshold of the first dip of a ring that starts at
# 0 V with current in amperes leaving VX, against vout through the coil
# inductance and the node capacitance.
proc model::ring_area {current vout inductance capacitance threshold} {
    set omega [expr {1.0 / sqrt($inductance * $capacitance)}]
    set swing [expr {sqrt($inductance / $capacitance) * $current}]
    set amplitude [expr {hypot($vout, $swing)}]
    set phase [expr {atan2($swing, $vout)}]
    set steps 2000
    set dt [expr {2.0 * $phase / $omega / $steps}]
    set area 0.0
    for {set k 0} {$k < $steps} {incr k} {
        set v [expr {$vout - $amplitude * cos($omega * ($k + 0.5) * $dt - $phase)}]
        if {$v < $threshold} {
            set area [expr {$area + ($threshold - $v) * $dt * 1e9}]
        }
    }
    return $area
}

# Area in V ns below threshold of a dip from 0 V to floor volts, with
# edges of edge ns and flat ns at the floor
proc model::dip_area {threshold floor edge flat} {
    set depth [expr {$threshold - $floor}]
    if {$depth <= 0 || $threshold >= 0} {
        error "the dip never passes the threshold"
    }
    set below [expr {$edge * $depth / -$floor}]
    return [expr {$depth * $flat + $depth * $below}]
}

# Time in ns from the threshold crossing until area V ns lies below the
# threshold, on an edge of slope V/ns that stops at floor volts.
proc model::edge_time {area slope floor threshold} {
    set depth [expr {$threshold - $floor}]
    if {$depth <= 0 || $slope <= 0} {
        error "the edge never passes the threshold"
    }
    set ramp [expr {$depth / $slope}]
    set ramp_area [expr {0.5 * $depth * $ramp}]
    if {$area <= $ramp_area} {
        return [expr {sqrt(2.0 * $area / $slope)}]
    }
    return [expr {$ramp + ($area - $ramp_area) / $depth}]
}

# The model's parameters at one VBAT and temperature in C, in SI units and
# ns, from the figures of each block testbench (dicts of name and value).
# The body diode is taken as an ideal junction through the drop that the
# AZCD testbench measured at its dead-time current of 35 mA.
proc model::parameters {vdd temp vbat switches ipk drv azcd vxneg_core vxneg set cvx ring osc} {
    set tag [vbat_tag $vbat]
    set p [dict create {*}$model::board vdd18 $vdd]

    # oscillator
    dict set p f_osc [expr {1e9 / [dict get $osc period_ns]}]
    dict set p i_osc [expr {[dict get $osc run_ua] * 1e-6}]
    dict set p t_osc_start_ns [dict get $osc start_ns]

    # switches and drivers
    dict set p ron_hs [dict get $switches ron_hs_${tag}_ohm]
    dict set p ron_ls [dict get $switches ron_ls_${tag}_ohm]
    dict set p v_body [expr {-[dict get $azcd dead_vx_min_v]}]
    dict set p i_body 35e-3
    dict set p v_thermal [expr {8.617333e-5 * ($temp + 273.15)}]
    dict set p c_vx [expr {[dict get $cvx cvx_low_pf] * 1e-12}]
    dict set p q_drive [expr {[dict get $drv qbat_cycle_pc] * 1e-12}]
    dict set p i_drive_idle [expr {[dict get $drv ibat_idle_na] * 1e-9}]
    foreach name {t_hs_on_ns t_hs_off_ns t_ls_on_ns t_ls_off_ns dead_lh_ns} {
        dict set p $name [dict get $drv $name]
    }

    # peak-current comparator
    dict set p ipk_threshold [expr {[dict get $ipk ithreshold_ma_vbat$tag] * 1e-3}]
    dict set p ipk_delay_ns [dict get $ipk delay_ns_vbat$tag]
    dict set p ipk_blank_ns [dict get $ipk blank_ns_vbat$tag]
    dict set p ipk_ivbat_on [expr {[dict get $ipk ivbat_on_ua_vbat$tag] * 1e-6}]
    dict set p ipk_ivbat_off [expr {[dict get $ipk ivbat_off_ua_vbat$tag] * 1e-6}]
    dict set p ipk_ivdd_on [expr {[dict get $ipk ivdd_on_ua_vbat$tag] * 1e-6}]
    dict set p ipk_ivdd_off [expr {[dict get $ipk ivdd_off_ua_vbat$tag] * 1e-6}]

    # AZCD, every code from the measured ones
    set codes {0 4 8 12 15}
    set trips {}
    set currents {}
    foreach code $codes {
        lappend trips [expr {[dict get $azcd trip_static_code${code}_ma] * 1e-3}]
        lappend currents [expr {[dict get $azcd ivdd_on_code${code}_ua] * 1e-6}]
    }
    set delays {}
    foreach code {0 8 15} {
        lappend delays [dict get $azcd delay_fall_code${code}_ns]
    }
    for {set code 0} {$code < 16} {incr code} {
        dict set p azcd_trip_$code [interpolate $codes $trips $code]
        dict set p azcd_delay_ns_$code [interpolate {0 8 15} $delays $code]
        dict set p azcd_ivdd_on_$code [interpolate $codes $currents $code]
    }
    dict set p azcd_ivdd_standby [expr {[dict get $azcd ivdd_standby_ua] * 1e-6}]
    dict set p azcd_ready_ns [dict get $azcd dead_ready_ns]

    # VX detectors
    set threshold [expr {[dict get $vxneg_core vxn_threshold_mv] * 1e-3}]
    set area [ring_area [expr {[dict get $ring vxn_ring_fire_ma] * 1e-3}] 1.7 [dict get $p l_coil] \
                  [dict get $p c_vx] $threshold]
    set output [expr {[dict get $vxneg vxn_delay_ns] - [edge_time $area 1.175 -0.65 $threshold]}]
    if {$output < 0} {
        error "VXN's delay is shorter than the time to fire it"
    }
    # The recovery dip of vxneg_core.sp (5 ns at -0.85 V, 1 ns edges from
    # 0 V) is taken to discharge the drain fully, and the load restores it
    # to the trip in the recovery time less the output delay.
    set full [dip_area $threshold -0.85 1.0 5.0]
    set release [expr {[dict get $vxneg_core vxn_recovery_ns] - $output}]
    if {$full <= $area || $release <= 0} {
        error "VXN's recovery leaves no time or charge for its load"
    }
    dict set p vxn_threshold $threshold
    dict set p vxn_area_vns $area
    dict set p vxn_output_ns $output
    dict set p vxn_full_vns $full
    dict set p vxn_recharge [expr {($full - $area) / $release}]
    dict set p vxh_threshold [dict get $vxneg vxh_threshold_v]
    dict set p vxh_delay_ns [dict get $vxneg vxh_delay_ns]
    dict set p vxneg_ivdd_on [expr {[dict get $vxneg ivdd_idle_ua] * 1e-6}]
    dict set p vxneg_ivdd_off [expr {[dict get $vxneg ivdd_disabled_ua] * 1e-6}]

    # set comparator
    dict set p set_fall_v [dict get $set vtrip_fall_v]
    dict set p set_rise_v [dict get $set vtrip_rise_v]
    dict set p set_delay_ns [dict get $set delay_set_ns]
    dict set p clear_delay_ns [dict get $set delay_clear_ns]
    dict set p set_ivdd [expr {0.5 * ([dict get $set ivdd_clear_ua] + [dict get $set ivdd_set_ua]) * 1e-6}]
    dict set p divider_i [expr {[dict get $set idivider_ua] * 1e-6}]

    return $p
}

proc model::write_parameters {parameters path} {
    set channel [open $path w]
    puts $channel "# generated by benches/model.tcl from the block testbenches"
    dict for {name value} $parameters {
        puts $channel [format "%-20s %.9g" $name $value]
    }
    close $channel
}

# ------------------------------------------------------------------------------
# Model log
# ------------------------------------------------------------------------------

# One record per low-side opening: number, time in ns, current and peak in
# A, code, battery, 1.8 V and load energies in J, output and input capacitor
# voltages. A run that hit its time limit, or never ended, fails.
proc model::turnoffs {text} {
    set records {}
    set ended 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        set fields [split [regsub -all {\s+} $line " "] " "]
        switch -- [lindex $fields 0] {
            turnoff {
                if {[llength $fields] != 11} {
                    error "unreadable model line '$line'"
                }
                foreach value [lrange $fields 1 end] {
                    if {![string is double -strict $value]} {
                        error "unreadable model line '$line'"
                    }
                }
                set number [lindex $fields 1]
                if {$number != [llength $records] + 1} {
                    error "turn-off $number out of order"
                }
                lappend records [lrange $fields 1 end]
            }
            sample - regulated {}
            end {
                set ended 1
            }
            incomplete {
                error "the model run reached its time limit at [lindex $fields 1] ns"
            }
            default {
                error "unreadable model line '$line'"
            }
        }
    }
    if {!$ended} {
        error "the model run has no end"
    }
    return $records
}

# Start-up figures from a model log run from VOUT = 0: the time in ns when
# the set comparator first fell, the pulses before it, the largest peak in A
# over the first count pulses and over the run, the lowest and highest
# code, and VOUT samples as time in ns and volts.
proc model::startup_figures {text count} {
    set records [turnoffs $text]
    set found [regexp -all -inline -line {^regulated (\S+)\s*$} $text]
    if {[llength $found] != 2 || ![string is double -strict [lindex $found 1]]} {
        error "the model run never reached regulation"
    }
    set regulated [lindex $found 1]
    if {[llength $records] < $count} {
        error "the model made [llength $records] pulses, fewer than $count"
    }
    set pulses 0
    set largest 0.0
    set largest_first 0.0
    set codes {}
    foreach record $records {
        lassign $record number time - peak code
        if {$time <= $regulated} {
            incr pulses
        }
        if {$peak > $largest} {
            set largest $peak
        }
        if {$number <= $count && $peak > $largest_first} {
            set largest_first $peak
        }
        lappend codes $code
    }
    set codes [lsort -integer $codes]
    set samples {}
    foreach line [split $text \n] {
        if {[string match "sample *" $line]} {
            set fields [split [regsub -all {\s+} [string trim $line] " "] " "]
            if {[llength $fields] != 5
                || ![string is double -strict [lindex $fields 1]]
                || ![string is double -strict [lindex $fields 2]]} {
                error "unreadable model line '$line'"
            }
            lappend samples [lindex $fields 1] [lindex $fields 2]
        }
    }
    return [dict create regulated_ns $regulated pulses $pulses peak_first $largest_first \
                peak $largest code_low [lindex $codes 0] code_high [lindex $codes end] \
                samples $samples records $records]
}

# Figures over the turn-offs first to last, the window running from the
# turn-off before first to last, as the stage testbench takes them.
proc model::window {records first last} {
    if {$first < 2 || $last < $first} {
        error "window $first to $last is not valid"
    }
    if {[llength $records] < $last} {
        error "the model made [llength $records] turn-offs, fewer than $last"
    }
    set start [lindex $records [expr {$first - 2}]]
    set end   [lindex $records [expr {$last - 1}]]
    set ioff 0.0
    set peak 0.0
    for {set k [expr {$first - 1}]} {$k < $last} {incr k} {
        set record [lindex $records $k]
        set ioff [expr {$ioff + [lindex $record 2]}]
        set peak [expr {$peak + [lindex $record 3]}]
    }
    set count [expr {$last - $first + 1}]
    lassign $start - t_start - - - bat_start vdd_start load_start cap_start cin_start
    lassign $end   - t_end   - - code bat_end vdd_end load_end cap_end cin_end
    return [dict create \
        ioff_ma    [expr {1e3 * $ioff / $count}] \
        peak_ma    [expr {1e3 * $peak / $count}] \
        code_final $code \
        start_ns   $t_start \
        end_ns     $t_end \
        e_bat      [expr {$bat_end - $bat_start}] \
        e_vdd      [expr {$vdd_end - $vdd_start}] \
        e_load     [expr {$load_end - $load_start}] \
        vcap_start $cap_start \
        vcap_end   $cap_end \
        vcin_start $cin_start \
        vcin_end   $cin_end]
}

# Efficiency over a window in percent, counting the logic energy, and the
# energy that the input and output capacitors gave up or took inside it.
proc model::efficiency {window e_logic c_in c_out} {
    dict with window {}
    set e_cap [expr {0.5 * $c_out * ($vcap_end * $vcap_end - $vcap_start * $vcap_start)}]
    set e_cin [expr {0.5 * $c_in * ($vcin_start * $vcin_start - $vcin_end * $vcin_end)}]
    set e_in  [expr {$e_bat + $e_cin + $e_vdd + $e_logic}]
    set e_out [expr {$e_load + $e_cap}]
    if {$e_in <= 0} {
        error "input energy $e_in J is not positive"
    }
    if {$e_out <= 0} {
        error "output energy $e_out J is not positive"
    }
    return [expr {100.0 * $e_out / $e_in}]
}

# the lower of two or more efficiencies
proc model::worst {values} {
    if {[llength $values] == 0} {
        error "no efficiency to compare"
    }
    set lowest ""
    foreach value $values {
        if {![string is double -strict $value]} {
            error "efficiency '$value' is not a number"
        }
        if {$lowest eq "" || $value < $lowest} {
            set lowest $value
        }
    }
    return $lowest
}

# judged pulses as in the stage testbench: 17 to 20 from 1 mA, else 3 to 10
proc model::pulses {iload} {
    if {$iload < 1e-3} {
        return {3 10}
    }
    return {17 20}
}

# time limit in ns: a droop to 1.66 V and the pulses at 60 mA of peak
proc model::time_limit_ns {iload vbat pulses} {
    if {$iload <= 0} {
        error "load $iload A is not positive"
    }
    set droop [expr {4.7e-6 * 0.04 / $iload}]
    set burst [expr {$pulses * 0.5 * 3e-6 * 0.06 * 0.06 * (1.0 / ($vbat - 1.7) + 1.0 / 1.7) / $iload}]
    return [expr {1e9 * (20e-6 + $droop + $burst)}]
}

# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------

# the model and its testbench with the sequencer, compiled to image
proc model::compile {root image} {
    exec iverilog -g2012 -o $image [file join $root benches model loizcd_rnm_tb.sv] \
        [file join $root model loizcd_rnm.sv] [file join $root benches cosim pfm_cosim.sv] \
        [file join $root rtl pfm_seq.sv] 2>@1
}

# One run in its own folder, which receives model.log and the sequencer's
# logic_activity.log; returns the model log.
proc model::simulate {image parameters folder arguments} {
    file mkdir $folder
    set here [pwd]
    cd $folder
    set status [catch {exec vvp -n $image +params=$parameters {*}$arguments >& vvp.log} message]
    cd $here
    if {$status} {
        error "vvp failed in $folder: [lindex [split $message \n] 0]"
    }
    set channel [open [file join $folder model.log]]
    set text [read $channel]
    close $channel
    return $text
}

# One regulating point: the window figures, the logic energy from the
# sequencer's own activity and the efficiency, with the clock gate taken on
# every oscillator cycle in the log.
proc model::point {image parameters folder corner vbat iload} {
    lassign [pulses $iload] first last
    set limit [time_limit_ns $iload $vbat $last]
    set text [simulate $image $parameters $folder \
                  [list +vbat=$vbat +iload=$iload +long=$last +tmax_ns=$limit]]
    set window [window [turnoffs $text] $first $last]

    set channel [open [logic_energy::liberty_path $corner]]
    set liberty [read $channel]
    close $channel
    set channel [open [file join $folder logic_activity.log]]
    set activity [logic_energy::activity [read $channel] [dict get $window start_ns] \
                      [dict get $window end_ns]]
    close $channel
    set board [dict create {*}$model::board]
    set e_logic [logic_energy::total [logic_energy::energies $liberty] $activity]
    dict set window e_logic $e_logic
    dict set window eff_pct [efficiency $window $e_logic [dict get $board c_in] [dict get $board c_out]]
    return $window
}

# ------------------------------------------------------------------------------
# Transistor points beside the model's sweep
# ------------------------------------------------------------------------------

# Efficiency of the stage runs that signoff left under folder at the corner,
# as a list of load in mA, VBAT and efficiency in %. Every point must exist.
proc model::stage_points {folder corner} {
    set points {}
    foreach {load milliamps} {0.0005 0.5 0.001 1 0.005 5} {
        foreach supply {2.2 3.3} {
            set path [file join $folder ${corner}_iload_${load}_vbat_$supply post.log]
            if {![file readable $path]} {
                error "no stage run $path"
            }
            set channel [open $path]
            set text [read $channel]
            close $channel
            lappend points [list $milliamps $supply [dict get [figures $text eff_pct] eff_pct]]
        }
    }
    return $points
}
