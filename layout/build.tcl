# Draws the cells named in LAYOUT_CELLS, leaves before the assemblies that place them,
# and writes each to build/gds

source layout/draw.tcl

if {[catch {
    foreach cell $::env(LAYOUT_CELLS) {
        source layout/$cell.tcl
        draw_$cell
        refresh_resistors
        load $cell
        select top cell
        puts "$cell: [box values] um"
        gds write build/gds/$cell.gds
    }
} message]} {
    puts "Error: $message"
}
quit -noprompt
