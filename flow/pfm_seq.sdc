# ------------------------------------------------------------------------------
# pfm_seq.sdc  timing constraints of the PFM sequencer
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------

# loizcd_osc at its fastest corner, 45 MHz
create_clock -name clk -period 22.222 [get_ports clk]
set_clock_uncertainty 0.5 [get_clocks clk]

# Each comparator clocks its own fast-path flags. The period of these and of
# the handshake clocks below bounds only paths that start and end on the
# same clock, which here are the code's own increment and decrement.
set comparators {ipk zc vxn vxh}
foreach comparator $comparators {
    create_clock -name $comparator -period 22.222 [get_ports $comparator]
}

# set, EN and RST_N come from the analog blocks and the pins, and the outputs
# go to level shifters and comparator enables that no clock samples. They are
# referred to a virtual clock of their own, so that every port and endpoint
# is constrained and the groups below state how each crossing is safe.
create_clock -name analog -period 22.222

set_input_delay  0 -clock analog [get_ports {set en rst_n}]
set_output_delay 0 -clock analog [all_outputs]

# ------------------------------------------------------------------------------
# Sign handshake
# ------------------------------------------------------------------------------

# The first sign flag of a pulse (sign_down on vxn, sign_up on vxh, left_at_zc
# on zc) raises taken, which clocks sign_request, whose output clocks
# sign_step, whose output clocks the code. Each of the three comparators
# gets its own copy of the chain, generated from its port, so that the code
# is timed against the flag that started it. The chains are made only once
# the clock tree is built, because the tree builder stops on a generated
# clock on a register's output and on two clocks on one pin. Until then
# sign_request, sign_step and the code are unclocked.
set handshake {}
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set add {}
    foreach comparator {vxn vxh zc} {
        create_generated_clock -name taken_$comparator -divide_by 1 {*}$add \
            -source [get_ports $comparator] -master_clock $comparator \
            [get_pins {sign_request*/CLK}]
        create_generated_clock -name sign_request_$comparator -divide_by 1 {*}$add \
            -source [get_pins {sign_request*/CLK}] -master_clock taken_$comparator \
            [get_pins {sign_request*/Q}]
        create_generated_clock -name sign_step_$comparator -divide_by 1 {*}$add \
            -source [get_pins {sign_step*/CLK}] -master_clock sign_request_$comparator \
            [get_pins {sign_step*/Q}]
        lappend handshake taken_$comparator sign_request_$comparator sign_step_$comparator
        set add -add
    }

    # Only one comparator starts the handshake of a pulse, because the sign
    # flags lock each other out and hold until the clear.
    set_clock_groups -logically_exclusive -name handshake_start \
        -group [get_clocks *_vxn] \
        -group [get_clocks *_vxh] \
        -group [get_clocks *_zc]

    # Bundled data. The flags reach the code through a few gates, ahead of
    # the code's clock, which trails them by the OR and two clock-to-Q
    # delays, so setup is checked on the edge that sets the flag. The code's
    # hold is against the clear that sign_step starts, not against the
    # flags, which hold until that clear. The clear reaches the flags'
    # outputs through reset-to-Q arcs, which the timer leaves disabled, so
    # that hold is argued with the asynchronous paths and not timed here.
    foreach comparator {vxn vxh zc} {
        set_multicycle_path 0 -setup \
            -from [get_clocks $comparator] -to [get_clocks sign_step_$comparator]
        set_false_path -hold \
            -from [get_clocks $comparator] -to [get_clocks sign_step_$comparator]
    }

    # A flag of another comparator was set one event earlier or is locked out,
    # so it is steady when this chain clocks the code.
    foreach comparator $comparators {
        foreach start {vxn vxh zc} {
            if {$comparator ne $start} {
                set_false_path -from [get_clocks $comparator] \
                    -to [get_clocks sign_step_$start]
            }
        }
    }

    # sign_request and sign_step take sign_clean and a tie, and their clear
    # (sign_release) falls when a pulse starts, events ahead of taken. The
    # flags' clear from sign_step releases only once every flag reads
    # clear, through sign_release, and the next edge that a flag takes
    # belongs to the next pulse.
    set_false_path -from [get_clocks $comparators] \
        -to [get_clocks {taken_* sign_request_*}]
    set_false_path -from [get_clocks {sign_step_*}] -to [get_clocks $comparators]
}

# ------------------------------------------------------------------------------
# Asynchronous crossings
# ------------------------------------------------------------------------------

# The comparators follow the coil, not the ring. Every path from a flag into
# the clk domain passes a two-stage synchroniser (hs_end_sync, ls_end_sync,
# vxn_sync) or a count enable whose count freezes while the enable is held and
# is cleared in idle before it is read again. A pulse start releases the
# flags' clear with every flag's data low, so an edge next to the release
# leaves a flag clear, except hs_done, which ipk's blanking time covers.
set_clock_groups -asynchronous -name comparators_clk \
    -group [get_clocks clk] \
    -group [get_clocks $comparators]

# The flags of one pulse are ordered by the coil (ipk, then vxn as VX falls,
# then zc, then the first excursion on vxn or vxh), with nanoseconds to
# hundreds of nanoseconds between edges. Each flag's data has settled one
# event ahead of its clock, so no pair of comparator clocks is timed. The
# one exception is left_at_zc, which takes the level of vxn on zc, a sample
# that is asynchronous by intent.
set_clock_groups -asynchronous -name comparator_order \
    -group [get_clocks ipk] \
    -group [get_clocks zc] \
    -group [get_clocks vxn] \
    -group [get_clocks vxh]

# sign_request takes sign_clean, which changes only on clk and never near
# taken (the timeouts come before the excursion that they cause, closing
# two clock periods after ls_end). sign_release, which clears sign_request
# and sign_step, falls when a pulse starts, events ahead of taken. The clear
# from sign_step releases once every flag reads clear, so the synchronisers
# see low data. pulse may then take set one clock late, which kick covers,
# and the counts that a clear next to an edge can leave half updated are
# cleared on the next edge with pulse low.
if {[llength $handshake] > 0} {
    set_clock_groups -asynchronous -name handshake_clk \
        -group [get_clocks $handshake] \
        -group [get_clocks clk]
}

# set starts a pulse on its level (kick), which releases the flags' clear
# with their data low, and enters set_sync, whose second stage and the level
# itself must agree before pulse is taken. EN and RST_N stop the oscillator
# (osc_en is low while either is low), so the release of the asynchronous
# resets meets no clock edge, and no sign flag can start the handshake
# while they hold the flags clear. A comparator edge reaches a switch
# through a few gates, and a nanosecond there moves the 40 mA peak by about
# 0.5 mA, while the code cancels the delay at the zero crossing. The AZCD
# reads the code at the next low side, 60 ns or more after it steps.
set_clock_groups -asynchronous -name ports \
    -group [get_clocks analog] \
    -group [get_clocks [concat clk $comparators $handshake]]

# Yosys reports loops through the asynchronous clears (sign_step clears the
# flags, and the cleared flags release sign_step). They close only through
# the registers' clear-to-Q arcs, which the timer leaves disabled, so no
# arc needs set_disable_timing.

# ------------------------------------------------------------------------------
# Boundary
# ------------------------------------------------------------------------------

set_load 0.01 [all_outputs]
