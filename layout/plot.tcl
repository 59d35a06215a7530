# ------------------------------------------------------------------------------
# plot.tcl  picture of the built core for the datasheet
# ------------------------------------------------------------------------------

if {[catch {
    gds read loizcd_core.gds
    load loizcd_core
    select top cell
    expand
    plot pnm loizcd_core.pnm 1000
} problem]} {
    puts "ERROR $problem"
}
quit -noprompt
