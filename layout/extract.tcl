# LVS netlist by default, or with LAYOUT_EXTRACT=pex a flat netlist with the
# capacitance of the wiring, in the schematic's port order, and its .ext file
set cell $env(LAYOUT_CELL)
set mode lvs
if {[info exists env(LAYOUT_EXTRACT)]} {set mode $env(LAYOUT_EXTRACT)}
set work [file normalize build/layout/$mode/$cell]
file delete -force $work
file mkdir $work
cd $work

if {[catch {
    gds read ../../$cell.gds
    load $cell
    select top cell
    extract path .
    if {$mode eq "pex"} {
        # flattened first, so that the .ext names each rppd body as the netlist does
        flatten ${cell}_flat
        load ${cell}_flat
        select top cell
        extract do capacitance
        extract do coupling
        extract no resistance
        extract all
        ext2spice hierarchy off
        ext2spice format ngspice
        ext2spice cthresh 0
        ext2spice subcircuit top on
        ext2spice -o ../$cell.spice ${cell}_flat
    } else {
        # gds read makes every label of the top cell a port, and only the ports are on metal4
        # or metal5; the names of inner nets are on their metal3 tracks
        set names {}
        for {set index [port first]} {$index >= 0} {set index [port $index next]} {
            lappend names [port $index name]
            if {$index == [port last]} break
        }
        foreach name $names {
            findlabel $name
            select area labels
            if {[setlabel layer] eq "metal3"} {port remove}
            select clear
        }
        extract all
        ext2spice lvs
        ext2spice -o $cell.spice $cell
    }
} message]} {
    puts stderr "$cell: $message"
    exit 1
}
quit -noprompt
