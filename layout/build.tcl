# Every block is drawn in its own folder, since the kit's device cells are
# named by a hash of their parameters and two runs would write the same files.

set here [file dirname [file normalize [info script]]]
set cell $env(LAYOUT_CELL)
set work [file normalize build/layout/$cell]
file delete -force $work
file mkdir $work
cd $work

if {[catch {
    source [file join $here lib.tcl]
    source [file join $here $cell.tcl]
    ${cell}::draw
    load $cell
    select top cell
    writeall force
    gds readonly false
    gds write $cell.magic.gds
    set file [open $cell.dummies w]
    set written {}
    foreach {subckt line} $lay::dummies {
        if {"$subckt $line" ni $written} {lappend written "$subckt $line"}
    }
    puts -nonewline $file [join [lmap line $written {string cat $line \n}] ""]
    close $file
    units microns
    lassign [box values] x1 y1 x2 y2
    puts [format "%s: %.2f x %.2f um, %.0f um2" $cell [expr {$x2 - $x1}] [expr {$y2 - $y1}] \
              [expr {($x2 - $x1) * ($y2 - $y1)}]]
} message]} {
    puts stderr "$cell: $message"
    exit 1
}
quit -noprompt
