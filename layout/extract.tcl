# ------------------------------------------------------------------------------
# extract.tcl  flat capacitance extraction with parallel fingers merged
# ------------------------------------------------------------------------------

# Every finger of the drawn core extracts as its own device, 679 in all, and
# the stage then runs about seven times slower than on the schematic. The
# fingers that share all four nets are merged into one device with M, which
# the LVS match merges anyway. The kit scales a device's mismatch by its mult
# parameter, not by M, so each merged device is written with both, as the
# schematic writes its parallel fingers. It then draws the mismatch of its
# fingers in parallel, not the mismatch of one finger.

proc schematic_ports {path name} {
    set channel [open $path]
    set text [string map {"\n+" " "} [read $channel]]
    close $channel
    if {![regexp -line "^\\.subckt\\s+$name\\s+(\[^\n\]*)" $text -> ports]} {
        error "no subcircuit $name in $path"
    }
    return $ports
}

# the netlist's header renamed to the cell and put in the schematic's order,
# and its multipliers written as the schematic writes them
proc reorder {path name ports} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set text [string map {"\n+" " "} $text]
    if {![regexp -line {^\.subckt\s+(\S+)\s+([^\n]*)} $text header flat extracted]} {
        error "no subcircuit in $path"
    }
    if {[lsort $extracted] ne [lsort $ports]} {
        error "extracted ports {$extracted} differ from the schematic's {$ports}"
    }
    set text [string map [list $header ".subckt $name $ports"] $text]
    set text [regsub -line {^\.ends.*$} $text ".ends $name"]
    set text [regsub -all {\sM=(\d+)} $text { mult=\1 m=\1}]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

if {[catch {
    set name loizcd_core
    set output ${name}_merged.spice

    gds read $name.gds
    load $name
    flatten ${name}_flat
    load ${name}_flat
    select top cell

    extract no all
    extract do capacitance
    extract all

    ext2spice lvs
    ext2spice cthresh 0
    ext2spice merge aggressive
    ext2spice -o $output

    reorder $output $name [schematic_ports ../../spice/loizcd_core.spice $name]
} problem]} {
    puts "ERROR $problem"
    file delete -force ${name}_merged.spice
}
quit -noprompt
