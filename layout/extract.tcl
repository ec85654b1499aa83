set cell $env(LAYOUT_CELL)
set work [file normalize build/layout/lvs/$cell]
file delete -force $work
file mkdir $work
cd $work

if {[catch {
    gds read ../../$cell.gds
    load $cell
    select top cell
    extract path .
    extract all
    ext2spice lvs
    ext2spice -o $cell.spice $cell
} message]} {
    puts stderr "$cell: $message"
    exit 1
}
quit -noprompt
