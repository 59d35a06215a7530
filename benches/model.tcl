#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# model.tcl  real-number model against the transistor stage
# ------------------------------------------------------------------------------

set root [pwd]
source [file join $root scripts model.tcl]

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

proc spit {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# ------------------------------------------------------------------------------
# Simulations
# ------------------------------------------------------------------------------

# one ngspice run in its own folder; its log is returned
proc simulate {name deck} {
    set folder [file join $::folder $name]
    file mkdir $folder
    spit [file join $folder .spiceinit] \
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
    spit [file join $folder $name.sp] $deck
    cd $folder
    set status [catch {exec ngspice -b $name.sp >& run.log} message]
    cd $::root
    set log [deck::read_file [file join $folder run.log]]
    if {$status} {
        error "ngspice failed on $name: [lindex [split $message \n] 0]"
    }
    return $log
}

# a block testbench of the project under the sign-off header and netlist
proc block {name path figures {substitutions {}} {params {}}} {
    set deck [model::adapt [deck::read_file [file join $::root $path]] $::root $::header $::netlist \
                  $::cells $substitutions $params]
    return [model::figures [simulate $name $deck] $figures]
}

# ------------------------------------------------------------------------------
# Setting
# ------------------------------------------------------------------------------

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP
              SIGNOFF_VBAT SIGNOFF_ILOAD} {
    if {![info exists ::env($name)]} {
        fail "$name is not set"
    }
}
set folder  $::env(SIGNOFF_DIR)
set header  $::env(SIGNOFF_HEADER)
set netlist $::env(SIGNOFF_NETLIST)
set corner  $::env(SIGNOFF_CORNER)
set vdd     $::env(SIGNOFF_VDD)
set temp    $::env(SIGNOFF_TEMP)
set vbat    $::env(SIGNOFF_VBAT)
set iload   $::env(SIGNOFF_ILOAD)
set kit_cells [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]

if {[catch {
    set cells [model::defined_cells [deck::read_file $netlist]]
    model::vbat_tag $vbat
} message]} {
    fail $message
}

# ------------------------------------------------------------------------------
# Block testbenches
# ------------------------------------------------------------------------------

# The AZCD and VX detector testbenches instantiate their block alone, which
# the stage holds only inside the drawn core, so they are run on the core.
set azcd_core {
    {xazcd     vx lsg 0 en c0 c1 c2 c3 zc ib vdd18 0 loizcd_azcd}
    {xcore     vx lsg 0 en 0 c0 c1 c2 c3 zc core_vxn core_vxh ib core_ib_vxneg vdd18 0 loizcd_core}
    {xazcd.} {xcore.xazcd.}
}
set vxneg_core {
    {xvxneg    vx en lsg vxn vxh ib vdd18 0 0 loizcd_vxneg}
    {xcore     vx lsg 0 0 en 0 0 0 0 core_zc vxn vxh core_ib_azcd ib vdd18 0 loizcd_core}
    {xvxneg.} {xcore.xvxneg.}
}

# The idle before the peak-current pulses only serves the testbench's idle
# figures, which the model does not use, and is cut to save time. Both VBAT
# ends are run in place of the corner's own.
set ipk_changes {{.param idle    = 6u} {.param idle    = 2u} {.param points  = 1} {.param points  = 2}}

set supplies {2.2 3.3}
set ipk_names {}
foreach tag {_vbat2v2 _vbat3v3} {
    foreach name {ithreshold_ma delay_ns blank_ns ivbat_on_ua ivdd_on_ua ivbat_off_ua ivdd_off_ua} {
        lappend ipk_names $name$tag
    }
}
set azcd_names {ivdd_standby_ua dead_ready_ns dead_vx_min_v}
foreach code {0 4 8 12 15} {
    lappend azcd_names trip_static_code${code}_ma ivdd_on_code${code}_ua
}
foreach code {0 8 15} {
    lappend azcd_names delay_fall_code${code}_ns
}

if {[catch {
    set switches [block switches benches/blocks/switches.sp \
                      {ron_hs_2v2_ohm ron_hs_3v3_ohm ron_ls_2v2_ohm ron_ls_3v3_ohm qg_hs_pc}]
    set ipk [block ipk benches/blocks/ipk.sp $ipk_names $ipk_changes]
    set detector [block vxneg_core benches/blocks/vxneg_core.sp {vxn_threshold_mv vxn_recovery_ns}]
    set vxneg [block vxneg benches/blocks/vxneg.sp \
                   {vxh_threshold_v vxn_delay_ns vxh_delay_ns ivdd_idle_ua ivdd_disabled_ua} \
                   $vxneg_core]
    set osc [block osc benches/blocks/osc.sp {period_ns run_ua start_ns}]
    set set [block set benches/blocks/set.sp \
                 {vtrip_fall_v vtrip_rise_v delay_set_ns delay_clear_ns ivdd_clear_ua ivdd_set_ua
                  idivider_ua}]
    foreach supply $supplies {
        set tag [model::vbat_tag $supply]
        set drv($supply) [block drv_$tag benches/blocks/drv.sp \
                              {t_hs_on_ns t_hs_off_ns t_ls_on_ns t_ls_off_ns qbat_cycle_pc
                               ibat_idle_na dead_hl_ns dead_lh_ns} \
                              {} [list vbat $supply]]
        set azcd($supply) [block azcd_$tag benches/blocks/azcd.sp $azcd_names $azcd_core \
                               [list vbat $supply]]
        set cvx($supply) [block cvx_$tag benches/model/cvx.sp {cvx_low_pf cvx_high_pf} {} \
                              [list vbat $supply]]
        set c_vx [expr {[dict get $cvx($supply) cvx_low_pf] * 1e-12}]
        set ring($supply) [block ring_$tag benches/model/vxn_ring.sp vxn_ring_fire_ma {} \
                               [list vbat $supply cvx $c_vx]]
        set parameters($supply) [model::parameters $vdd $temp $supply $switches $ipk $drv($supply) \
                                     $azcd($supply) $detector $vxneg $set $cvx($supply) \
                                     $ring($supply) $osc]
        model::write_parameters $parameters($supply) [file join $folder params_$tag.txt]
    }
} message]} {
    fail $message
}

# ------------------------------------------------------------------------------
# Model with the sequencer in Icarus
# ------------------------------------------------------------------------------

set image [file join $folder loizcd_rnm.vvp]
if {[catch {model::compile $root $image} message]} {
    fail "iverilog: $message"
}

# The logic power that the efficiency counts comes from the sequencer's own
# activity log in each model run, clock edges and flop toggles priced by
# the kit's Liberty as in the stage testbench.
proc run_model {name supply load} {
    set tag [model::vbat_tag $supply]
    return [model::point $::image [file join $::folder params_$tag.txt] [file join $::folder $name] \
                $::corner $supply $load]
}

if {[catch {
    set point [run_model model_point $vbat $iload]
    foreach supply $supplies {
        set light($supply) [run_model model_1ma_[model::vbat_tag $supply] $supply 1e-3]
    }
    set eff_1ma [model::worst [list [dict get $light(2.2) eff_pct] [dict get $light(3.3) eff_pct]]]
} message]} {
    fail $message
}

# ------------------------------------------------------------------------------
# Transistor stage at the same point
# ------------------------------------------------------------------------------

# The deck is the stage's own, with its fixture inlined and its post script
# run in its folder, as the stage rows take it.
if {[catch {
    set deck [model::adapt [deck::read_file [file join $root benches stage.sp]] $root $header $netlist \
                  $cells {} {} [list $kit_cells]]
    set log [simulate stage $deck]
    set stage_ioff [dict get [model::figures $log ioff_mean_ma] ioff_mean_ma]
    set stage_code [dict get [model::figures $log code_final] code_final]
    set status [catch {
        exec env SIGNOFF_DIR=[file join $folder stage] tclsh [file join $root benches stage_post.tcl]
    } post]
    spit [file join $folder stage post.log] $post
    if {$status} {
        error "stage post script: $post"
    }
    set stage_eff [dict get [model::figures $post eff_pct] eff_pct]
} message]} {
    fail $message
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

puts [format "ioff_diff_ma = %.4f" [expr {[dict get $point ioff_ma] - $stage_ioff}]]
puts [format "model_ioff_ma = %.4f" [dict get $point ioff_ma]]
puts [format "stage_ioff_ma = %.4f" $stage_ioff]
puts [format "model_peak_ma = %.3f" [dict get $point peak_ma]]
puts [format "model_code_final = %d" [dict get $point code_final]]
puts [format "stage_code_final = %d" $stage_code]
puts [format "model_eff_pct = %.3f" [dict get $point eff_pct]]
puts [format "stage_eff_pct = %.3f" $stage_eff]
puts [format "model_eff_1ma_2v2_pct = %.3f" [dict get $light(2.2) eff_pct]]
puts [format "model_eff_1ma_3v3_pct = %.3f" [dict get $light(3.3) eff_pct]]
puts [format "eff_1ma_pct = %.3f" $eff_1ma]
puts [format "c_vx_pf = %.3f" [dict get $cvx($vbat) cvx_low_pf]]
puts [format "vxn_ring_fire_ma = %.3f" [dict get $ring($vbat) vxn_ring_fire_ma]]
