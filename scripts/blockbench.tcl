#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# blockbench.tcl  run one block testbench at one corner
# ------------------------------------------------------------------------------
# usage: tclsh scripts/blockbench.tcl DECK CORNER [seed=N] [NAME=VALUE ...]

# corner table
# name      process  temp  vdd18  vbat  res   cap
set corners {
    tt        tt       25    1.80   3.0   nom   nom
    ss_hot    ss       85    1.71   2.2   high  high
    ss_cold   ss      -40    1.71   2.2   high  high
    ff_cold   ff      -40    1.89   3.3   low   low
    ff_hot_lv ff       85    1.71   2.2   low   low
    ss_res_lo ss       25    1.80   3.0   low   low
    ff_res_hi ff       25    1.80   3.0   high  high
}

proc die {message} {
    puts stderr "blockbench: $message"
    exit 1
}

if {[llength $argv] < 2} {
    die "usage: blockbench.tcl DECK CORNER \[NAME=VALUE ...\]"
}
lassign $argv deck corner

# seed=N draws one fixed mismatch sample, the rest become parameters
set seed ""
set overrides {}
foreach pair [lrange $argv 2 end] {
    if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.+)$} $pair -> key value]} {
        die "override '$pair' is not NAME=VALUE"
    }
    if {$key eq "seed"} {
        if {![string is integer -strict $value] || $value < 1} {
            die "seed must be a positive integer, not '$value'"
        }
        set seed $value
    } else {
        lappend overrides $key $value
    }
}

if {![info exists ::env(PDK_ROOT)]} {
    die "PDK_ROOT is not set"
}
set combined [file join $::env(PDK_ROOT) sky130A libs.tech combined]
if {![file isdirectory $combined]} {
    die "no combined model library under $combined"
}
if {![file readable $deck]} {
    die "no deck $deck"
}

set found 0
foreach {name process temp vdd vbat res cap} $corners {
    if {$name eq $corner} {
        set found 1
        break
    }
}
if {!$found} {
    die "unknown corner $corner"
}

# run folder
set root  [pwd]
set block [file rootname [file tail $deck]]
set run   [file join $root build blocks $block-$corner]
if {$seed ne ""} {
    append run -seed$seed
}
file delete -force $run
file mkdir $run

set init [open [file join $run .spiceinit] w]
puts $init "set ngbehavior=hsa"
puts $init "set ng_nomodcheck"
puts $init "set num_threads=1"
close $init

# corner header
# A mismatch sample follows the kit's tt_mm, ss_mm and ff_mm sections, with
# the corner's own resistor and capacitor parameters in place of nominal.
set rescap [dict get {nom typical low low high high} $res]__cap_[dict get {nom typical low low high high} $cap]
set header [open [file join $run corner.spice] w]
puts $header "* corner $corner"
if {$seed eq ""} {
    puts $header ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"
} else {
    puts $header "* mismatch sample, seed $seed"
    puts $header ".param MC_MM_SWITCH=1 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"
}
foreach part [list parameters_fet_$process parameters_res_$res parameters_cap_$cap \
                  models_global models_fet models_bjt models_diodes models_resistors models_capacitors] {
    puts $header ".include $combined/continuous/$part.spice"
}
puts $header ".include $combined/corners/$process.spice"
puts $header ".include $combined/corners/$process/specialized_cells.spice"
if {$seed ne ""} {
    puts $header ".include $combined/rescap/res_$rescap.spice"
    puts $header ".include $combined/rescap/res_${rescap}__lin.spice"
    puts $header ".option seed=$seed"
}
puts $header ".temp $temp"
puts $header ".param vdd=$vdd vbat=$vbat"
foreach {key value} $overrides {
    puts $header ".param $key=$value"
}
close $header

file link -symbolic [file join $run spice] [file join $root spice]
file link -symbolic [file join $run rtl] [file join $root rtl]

# Decks that signoff also runs carry no corner include and name the project
# as $ROOT, so the header goes in after their title line.
set channel [open $deck]
set text [read $channel]
close $channel
if {![regexp -line {^\.include\s+corner\.spice} $text]} {
    set lines [split $text \n]
    set text [join [linsert $lines 1 ".include corner.spice"] \n]
}
set text [string map [list {$ROOT} $root] $text]
set copy [file join $run [file tail $deck]]
set channel [open $copy w]
puts -nonewline $channel $text
close $channel

cd $run
set status [catch {exec ngspice -b $copy >@ stdout 2>@ stderr} message]
if {$status} {
    die "ngspice failed on $deck at $corner: $message"
}
