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
create_clock -name ipk -period 22.222 [get_ports ipk]
create_clock -name zc  -period 22.222 [get_ports zc]
create_clock -name vxn -period 22.222 [get_ports vxn]
create_clock -name vxh -period 22.222 [get_ports vxh]

# taken (any sign flag) clocks sign_request, sign_request clocks sign_step
# and sign_step clocks the code. The timer carries no clock through a
# register's clock-to-Q arc, so each stage gets a clock on its own pin.
# Without them the handshake and the code are unclocked.
create_clock -name taken        -period 22.222 [get_pins {sign_request*/CLK}]
create_clock -name sign_request -period 22.222 [get_pins {sign_request*/Q}]
create_clock -name sign_step    -period 22.222 [get_pins {sign_step*/Q}]

# set, EN and RST_N come from the analog blocks and the pins, and the outputs
# go to level shifters and comparator enables that no clock samples. They are
# referred to a virtual clock of their own, so that every port and endpoint
# is constrained and the groups below state how each crossing is safe.
create_clock -name analog -period 22.222

set_input_delay  0 -clock analog [get_ports {set en rst_n}]
set_output_delay 0 -clock analog [all_outputs]

# ------------------------------------------------------------------------------
# Asynchronous crossings
# ------------------------------------------------------------------------------

# The comparators follow the coil, not the ring. Every path from a flag into
# the clk domain passes a two-stage synchroniser (hs_end_sync, ls_end_sync,
# vxn_sync) or a count enable whose count freezes while the enable is held and
# is cleared in idle before it is read again. The flags' clear is released
# by pulse with every flag's data low, so an edge next to the release leaves
# a flag clear, except hs_done, which ipk's blanking time covers.
set_clock_groups -asynchronous -name comparators_clk \
    -group [get_clocks clk] \
    -group [get_clocks {ipk zc vxn vxh}]

# The flags of one pulse are ordered by the coil (ipk, then vxn as VX falls,
# then zc, then the first excursion on vxn or vxh), with nanoseconds to
# hundreds of nanoseconds between edges. Each flag's data has settled one
# event ahead of its clock, so no pair of comparator clocks is timed.
set_clock_groups -asynchronous -name comparator_order \
    -group [get_clocks ipk] \
    -group [get_clocks zc] \
    -group [get_clocks vxn] \
    -group [get_clocks vxh]

# sign_request takes sign_clean, which changes only on clk and never near
# taken (the timeouts come before the excursion that they cause, closing
# two clock periods after ls_end). The code takes the flags as bundled data,
# its clock trailing them by the OR and two clock-to-Q delays. The clear from
# sign_step releases once every flag reads clear, so the synchronisers see
# low data. pulse may then take set one clock late, which kick covers, and
# the counts that a clear next to an edge can leave half updated are
# cleared on the next edge with pulse low.
set_clock_groups -asynchronous -name handshake \
    -group [get_clocks {taken sign_request sign_step}] \
    -group [get_clocks {clk ipk zc vxn vxh}]

# Each handshake stage follows the last by one clock-to-Q delay. The clear
# that sign_step starts ends through sign_release once every flop that it
# clears reads clear, so it lasts at least two reset-to-Q delays and the NOR
# tree, longer than the minimum reset pulse.
set_clock_groups -asynchronous -name handshake_order \
    -group [get_clocks taken] \
    -group [get_clocks sign_request] \
    -group [get_clocks sign_step]

# set starts a pulse on its level (kick), which releases the flags' clear
# with their data low, and enters set_sync, whose second stage and the level
# itself must agree before pulse is taken. EN and RST_N stop the oscillator
# (osc_en is low while either is low), so the release of the asynchronous
# resets meets no clock edge, and no sign flag can start the handshake
# while they hold the flags clear. A comparator edge reaches a switch
# through a few gates, and a nanosecond there moves the 40 mA peak by about
# 0.5 mA, while the code cancels the delay at the zero crossing.
set_clock_groups -asynchronous -name ports \
    -group [get_clocks analog] \
    -group [get_clocks {clk ipk zc vxn vxh taken sign_request sign_step}]

# Yosys reports loops through the asynchronous clears (sign_step clears the
# flags, and the cleared flags release sign_step). They close only through
# the registers' clear-to-Q arcs, which the timer leaves disabled, so no
# arc needs set_disable_timing.

# ------------------------------------------------------------------------------
# Boundary
# ------------------------------------------------------------------------------

set_load 0.01 [all_outputs]
