# magic -dnull -noconsole -rcfile <kit magicrc> layout/build.tcl, with LAYOUT_CELLS set

set here [file dirname [file normalize [info script]]]
source [file join $here lib.tcl]
file mkdir build/layout
cd build/layout
gds readonly false
cif ostyle gdsii

foreach cell $env(LAYOUT_CELLS) {
    source [file join $here $cell.tcl]
    lassign [${cell}::draw] width height
    puts "$cell: [expr {$width * 0.005}] x [expr {$height * 0.005}] um"
    load $cell
    select top cell
    save $cell
    gds write $cell.gds
}
quit -noprompt
