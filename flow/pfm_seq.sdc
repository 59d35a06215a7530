# ------------------------------------------------------------------------------
# pfm_seq.sdc  timing constraints of the PFM sequencer
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

# loizcd_osc at its fastest corner, 45 MHz
create_clock -name clk -period 22.222 [get_ports clk]
set_clock_uncertainty 0.5 [get_clocks clk]

# ------------------------------------------------------------------------------
# Comparator edges
# ------------------------------------------------------------------------------

# ipk, zc, vxn and vxh clock the fast-path flags, and the flags clock the sign
# handshake and the code. They follow the coil, not the ring, so they are
# asynchronous to clk. Every path from them into the clk domain passes a
# two-stage synchroniser (hs_end_sync, ls_end_sync, vxn_sync) or a count
# enable whose count freezes while the enable is held and is cleared in idle
# before it is read again.
create_clock -name comparators -period 22.222 [get_ports {ipk zc vxn vxh}]
set_clock_groups -asynchronous -group {clk} -group {comparators}

# set starts a pulse on its level (kick) and enters set_sync, whose second
# stage and the level itself must agree before the pulse flop is taken.
set_false_path -from [get_ports set]

# EN and RST_N stop the oscillator (osc_en is low while either is low), so the
# release of the asynchronous resets meets no clock edge.
set_false_path -from [get_ports {en rst_n}]

# ------------------------------------------------------------------------------
# Boundary
# ------------------------------------------------------------------------------

# The outputs drive the level shifters and comparator enables of the
# analog blocks, whose own benches take their delays.
set_load 0.01 [all_outputs]
