zuphase sizing pipeline of extracted zu_pmaj3 and zu_nxor2 under the class-1 load, typ_1p20V_25C at 200 MHz
* Written by benches/sizing/decks.tcl. Do not edit.
.param vdd=1.2 per=5n edge=50p c_ground=0.5f c_vpc=0
.include bias.inc
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include zuphase_cells.spice
.include class1_pipeline.inc
.option num_threads=1
.temp 25
.tran 5p {48.25*per}
.end
