#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] sizing.tcl]

set here $zu::sizing::here
zu::sizing::write_file [file join $here chain.inc] [zu::sizing::chain_inc]
foreach fanout {1 2 4} {
    zu::sizing::write_file [file join $here long$fanout.inc] [zu::sizing::long_inc $fanout]
}
zu::sizing::write_file [file join $here long1_skew.inc] [zu::sizing::long_skew_inc 1]
zu::sizing::write_file [file join $here long1_pair.inc] [zu::sizing::long_pair_inc 1]
foreach cell [dict keys $zu::sizing::gates] {
    foreach fanout {1 2} {
        zu::sizing::write_file [file join $here [zu::sizing::gate_name $cell $fanout].inc] [zu::sizing::gate_inc $cell $fanout]
    }
}
zu::sizing::write_file [file join $here nxor2_skew.inc] [zu::sizing::gate_skew_inc zu_nxor2]
foreach kind {p n} {
    zu::sizing::write_file [file join $here stack_$kind.inc] [zu::sizing::stack_inc $kind]
}
foreach chain {buf nxor2 pmaj3 pipeline} {
    zu::sizing::write_file [file join $here class1_$chain.inc] [zu::sizing::class_inc $chain]
    foreach corner [dict keys $zu::sizing::class_corners] {
        zu::sizing::write_file [file join $here x_class1_${chain}_$corner.sp] [zu::sizing::class_deck $chain $corner]
    }
}
zu::sizing::write_file [file join $here class1_pipeline.v] [zu::sizing::pipeline_bench]
zu::sizing::write_file [file join $here x_class1_buf_mismatch_typ_200.sp] [zu::sizing::class_deck buf typ_200 {1 2 3 4 5 6 7 8 9 10}]
foreach variant [dict keys $zu::sizing::load_variants] {
    zu::sizing::write_file [file join $here cells_mc_$variant.inc] [zu::sizing::cell_netlist $variant]
}

# The cell netlist is not committed, so it goes to the build folder when one is given.
if {[llength $argv]} {
    set out [lindex $argv 0]
    file mkdir $out
    zu::sizing::write_file [file join $out zuphase_cells.spice] [zu::sizing::cell_netlist]
}
