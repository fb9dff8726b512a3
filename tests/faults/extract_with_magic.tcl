# Used only by the fault entry nbuf_load_removed in signoff/zuphase.toml.
# signoff extract refuses a layout that fails LVS, so the cells named in CELLS
# are extracted here by Magic alone, from build/mag into build/extracted.
if {![info exists env(CELLS)] || [string trim $env(CELLS)] eq ""} {
    puts stderr "extract_with_magic: set CELLS to the cell names"
    exit 2
}
set build [file normalize build]

crashbackups stop
drc off
path search [file join $build mag]
file mkdir [file join $build extracted]

foreach cell $env(CELLS) {
    set layout [file join $build mag $cell.mag]
    set netlist [file join $build extracted $cell.spice]
    file delete -force $netlist [file join $build mag $cell.ext]
    if {[catch {
        if {![file exists $layout]} {
            error "no layout build/mag/$cell.mag"
        }
        load $cell
        select top cell
        extract all

        # The cell is flat, so hierarchy on writes the same netlist as off, but without
        # the "$ **FLOATING" comments on capacitors to the substrate, which the
        # symmetry reader refuses.
        ext2spice format ngspice
        ext2spice hierarchy on
        ext2spice subcircuit top on
        ext2spice cthresh 0
        ext2spice -o $netlist
        if {![file exists $netlist]} {
            error "ext2spice wrote no build/extracted/$cell.spice"
        }
    } message]} {
        puts stderr "extract_with_magic $cell: $message"
        exit 1
    }
    puts "wrote build/extracted/$cell.spice"
}
quit -noprompt
