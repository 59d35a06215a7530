#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# model_sweep.tcl  efficiency sweep and start-up of the model
# ------------------------------------------------------------------------------
# usage: tclsh scripts/model_sweep.tcl efficiency|startup RUN CORNER PNG TABLE
#
# RUN is the folder of one run of the model bench at CORNER, which holds the
# parameter files that it wrote from the block testbenches.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts model.tcl]

set loads    {0.5e-3 1e-3 2e-3 3e-3 5e-3 7e-3 10e-3}
set supplies {2.2 3.3}

proc spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc parameters {run supply} {
    set path [file join $run params_[model::vbat_tag $supply].txt]
    if {![file readable $path]} {
        error "no parameter file $path; run the model bench at this corner first"
    }
    return $path
}

# ------------------------------------------------------------------------------
# Efficiency from 0.5 to 10 mA
# ------------------------------------------------------------------------------

proc efficiency {run corner png table {stages {}}} {
    set work [file join $run sweep]
    file mkdir $work
    set image [file join $work loizcd_rnm.vvp]
    model::compile $::root $image

    set rows {}
    foreach load $::loads {
        set row [list [expr {$load * 1e3}]]
        foreach supply $::supplies {
            set folder [file join $work [format "%s_%g" [model::vbat_tag $supply] $load]]
            set point [model::point $image [parameters $run $supply] $folder $corner $supply $load]
            lappend row [dict get $point eff_pct] [dict get $point ioff_ma] [dict get $point peak_ma]
        }
        lappend rows $row
    }

    set text "Efficiency of the timed real-number model at $corner, made by scripts/model_sweep.tcl\n"
    append text "(make model-efficiency CORNER=$corner) from the block-testbench parameters that the\n"
    append text "model bench wrote in $::given.\n\n"
    append text [format "%-8s  %-10s  %-10s  %-10s  %-10s  %-10s  %-10s\n" load_ma \
                     eff_2v2_pct ioff_2v2_ma peak_2v2_ma eff_3v3_pct ioff_3v3_ma peak_3v3_ma]
    set data ""
    foreach row $rows {
        append text [format "%-8.1f  %-10.2f  %-10.2f  %-10.1f  %-10.2f  %-10.2f  %-10.1f\n" {*}$row]
        append data "[join $row { }]\n"
    }
    append text [comparison $run]
    spit $table $text
    spit [file join $work efficiency.dat] $data

    set curves [list "'[file join $work efficiency.dat]' using 1:2 with linespoints lc 1 title 'model, VBAT 2.2 V'" \
                     "'[file join $work efficiency.dat]' using 1:5 with linespoints lc 2 title 'model, VBAT 3.3 V'"]

    # transistor points of a signoff run at the same corner
    if {$stages ne ""} {
        set data ""
        append text "\nTransistor stage (extracted core) from the signoff runs in $stages:\n\n"
        append text [format "%-8s  %-8s  %s\n" load_ma vbat_v eff_pct]
        foreach point [model::stage_points $stages $corner] {
            lassign $point load supply eff
            append text [format "%-8.1f  %-8.1f  %.2f\n" $load $supply $eff]
            append data "$load $supply $eff\n"
        }
        spit $table $text
        spit [file join $work stage.dat] $data
        lappend curves "'[file join $work stage.dat]' using 1:(\$2 < 3 ? \$3 : 1/0) with points pt 7 lc 1 title 'stage, VBAT 2.2 V'" \
                       "'[file join $work stage.dat]' using 1:(\$2 > 3 ? \$3 : 1/0) with points pt 5 lc 2 title 'stage, VBAT 3.3 V'"
    }

    plot [file join $work efficiency.gp] $png \
        "Efficiency at $corner, model sweep and transistor stage" "load (mA)" "efficiency (%)" \
        [list "set logscale x" "set xrange \[0.4:12\]" "set xtics (0.5, 1, 2, 5, 10)" \
              "set key below"] \
        $curves
    puts -nonewline $text
}

# ------------------------------------------------------------------------------
# Start-up from VOUT = 0
# ------------------------------------------------------------------------------

# Nothing is powered from VOUT, so the load is zero, and the run ends 20 us
# after the set comparator first falls.
proc startup {run corner png table} {
    set work [file join $run startup]
    file mkdir $work
    set image [file join $work loizcd_rnm.vvp]
    model::compile $::root $image

    set text [model::simulate $image [parameters $run 3.3] $work \
                  {+vbat=3.3 +iload=0 +vout=0 +startup +sample_ns=500 +tmax_ns=5e6}]
    set figures [model::startup_figures $text 30]
    dict with figures {}

    set data ""
    foreach {time vout} $samples {
        append data "[expr {$time * 1e-3}] $vout\n"
    }
    spit [file join $work vout.dat] $data
    set data ""
    foreach record $records {
        append data "[expr {[lindex $record 1] * 1e-3}] [expr {[lindex $record 3] * 1e3}]\n"
    }
    spit [file join $work peaks.dat] $data

    set result "Start-up of the timed real-number model from VOUT = 0 at $corner, VBAT 3.3 V, no load,\n"
    append result "made by scripts/model_sweep.tcl (make model-startup CORNER=$corner) from the\n"
    append result "block-testbench parameters that the model bench wrote in $::given.\n\n"
    append result [format "%-32s  %s\n" figure value]
    append result [format "%-32s  %.1f\n" "time to regulation (us)" [expr {$regulated_ns * 1e-3}]]
    append result [format "%-32s  %d\n" "pulses to regulation" $pulses]
    append result [format "%-32s  %.1f\n" "largest peak, first 30 (mA)" [expr {$peak_first * 1e3}]]
    append result [format "%-32s  %.1f\n" "largest peak, whole run (mA)" [expr {$peak * 1e3}]]
    append result [format "%-32s  %d to %d\n" "code, whole run" $code_low $code_high]
    set codes {}
    foreach record [lrange $records 0 29] {
        lappend codes [lindex $record 4]
    }
    set codes [lsort -integer $codes]
    append result [format "%-32s  %d to %d\n" "code, first 30 pulses" [lindex $codes 0] [lindex $codes end]]
    spit $table $result

    plot [file join $work startup.gp] $png \
        "Start-up from VOUT = 0, timed real-number model at $corner, 3.3 V" "time (us)" "VOUT (V)" \
        [list "set y2label 'peak coil current (mA)'" "set y2tics" "set ytics nomirror" \
              "set yrange \[0:2\]" "set y2range \[0:80\]" "set key left top"] \
        [list "'[file join $work vout.dat]' using 1:2 with lines title 'VOUT'" \
              "'[file join $work peaks.dat]' using 1:2 axes x1y2 with points pt 7 ps 0.3 title 'peak per pulse'"]
    puts -nonewline $result
}

# ------------------------------------------------------------------------------
# Plot and comparison
# ------------------------------------------------------------------------------

# the model and the transistor stage at the bench's own point, from its log
proc comparison {run} {
    set path [file join $run command.log]
    if {![file readable $path]} {
        error "no log of the model bench in $run"
    }
    set channel [open $path]
    set log [read $channel]
    close $channel
    set figures [model::figures $log {model_eff_pct stage_eff_pct model_ioff_ma stage_ioff_ma}]
    dict with figures {}
    set text "\nIn the same run, the model and the transistor stage (extracted core) at 3.3 V, 5 mA:\n\n"
    append text [format "%-10s  %-8s  %-8s\n" source eff_pct ioff_ma]
    append text [format "%-10s  %-8.2f  %-8.2f\n" model $model_eff_pct $model_ioff_ma]
    append text [format "%-10s  %-8.2f  %-8.2f\n" stage $stage_eff_pct $stage_ioff_ma]
    return $text
}

proc plot {script png title xlabel ylabel settings plots} {
    set text "set terminal pngcairo size 640,400 font 'sans,10' noenhanced\n"
    append text "set output '$png'\n"
    append text "set title '$title'\n"
    append text "set xlabel '$xlabel'\n"
    append text "set ylabel '$ylabel'\n"
    append text "set grid\n"
    foreach line $settings {
        append text "$line\n"
    }
    append text "plot [join $plots {, }]\n"
    spit $script $text
    exec gnuplot $script
}

if {[llength $argv] ni {5 6} || [lindex $argv 0] ni {efficiency startup}} {
    puts stderr "usage: model_sweep.tcl efficiency|startup RUN CORNER PNG TABLE \[STAGE_RUNS\]"
    exit 1
}
lassign $argv mode given corner png table stages
if {$stages ne "" && $mode ne "efficiency"} {
    puts stderr "model_sweep: stage runs are read by the efficiency sweep alone"
    exit 1
}
set extra [expr {$mode eq "efficiency" ? [list $stages] : {}}]
if {[catch {$mode [file normalize $given] $corner [file normalize $png] $table {*}$extra} message]} {
    puts stderr "model_sweep: $message"
    exit 1
}
