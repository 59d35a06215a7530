#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# flow.tcl  sequencer through the stock OpenROAD flow and timed
# ------------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root scripts flow_report.tcl]

set config [file join $root flow config.mk]
set folder [file normalize [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "build/flow"}]]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc text {path} {
    set channel [open $path]
    set content [read $channel]
    close $channel
    return $content
}

# ------------------------------------------------------------------------------
# Tools
# ------------------------------------------------------------------------------

foreach tool {make yosys openroad} {
    if {[auto_execok $tool] eq {}} {
        fail "$tool is not installed"
    }
}
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($name)] || ![file isdirectory $::env($name)]} {
        fail "$name does not name a folder"
    }
}

set make [list make -C $::env(FLOW_HOME) DESIGN_CONFIG=$config WORK_HOME=$folder]

# ------------------------------------------------------------------------------
# Flow to the routed design
# ------------------------------------------------------------------------------

# The stock Makefile rebuilds only what is older than its inputs, and the SDC
# and the RTL are not among them, so every run starts from empty folders.
file mkdir $folder
foreach part {logs objects reports results} {
    file delete -force [file join $folder $part]
}

set log [file join $folder flow.log]
if {[catch {exec {*}$make route >& $log}]} {
    fail "the flow stopped, see $log:\n[join [lrange [split [text $log] \n] end-20 end] \n]"
}

set design  sky130hd/pfm_seq/base
set results [file join $folder results $design]
set reports [file join $folder reports $design]
set logs    [file join $folder logs $design]

# ------------------------------------------------------------------------------
# Timing at each corner, one corner loaded at a time
# ------------------------------------------------------------------------------

if {[catch {exec {*}$make print-SLOW_LIB_FILES print-FAST_LIB_FILES \
                print-SLOW_RCX_RULES print-FAST_RCX_RULES 2>@1} variables]} {
    fail "the flow's corner settings could not be read: $variables"
}

if {[catch {
    foreach corner {slow fast} {
        set upper [string toupper $corner]
        set ::env(FLOW_LIBERTY) [flow_report::variable $variables ${upper}_LIB_FILES]
        set ::env(FLOW_RULES)   [flow_report::variable $variables ${upper}_RCX_RULES]
        set ::env(FLOW_ODB)     [file join $results 5_route.odb]
        set ::env(FLOW_SDC)     [file join $root flow pfm_seq.sdc]
        set ::env(FLOW_SPEF)    [file join $folder $corner.spef]
        set report [file join $folder sta_$corner.log]
        if {[catch {exec openroad -exit -no_init -threads 1 [file join $root flow sta.tcl] >& $report}]} {
            error "timing at the $corner corner stopped, see $report"
        }
        set text [text $report]
        flow_report::setup_clean $text
        set slack($corner) [flow_report::slack $text]
    }

    set violations [flow_report::violations [text [file join $logs 5_2_route.json]]]
    set cells      [flow_report::cells [text [file join $reports synth_stat.txt]]]
} message]} {
    fail $message
}

puts "slack_slow_ns = $slack(slow)"
puts "slack_fast_ns = $slack(fast)"
puts "route_violations = $violations"
puts "cells = $cells"
