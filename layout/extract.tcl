# magic -dnull -noconsole -rcfile <kit magicrc> layout/extract.tcl, with LAYOUT_CELL set

set cell $env(LAYOUT_CELL)
file mkdir build/layout/lvs
cd build/layout/lvs

gds read ../$cell.gds
load $cell
select top cell
extract path .
extract all
ext2spice lvs
ext2spice -o $cell.spice $cell
quit -noprompt
