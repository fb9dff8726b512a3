zuphase sizing pipeline of extracted zu_pmaj3 and zu_nxor2 under the class-1 load, slow_1p08V_125C at 100 MHz
* Written by benches/sizing/decks.tcl. Do not edit.
.param vdd=1.08 per=10n edge=50p c_ground=0.5f c_vpc=0
.include bias.inc
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.include zuphase_cells.spice
.include class1_pipeline.inc
.option num_threads=1
.temp 125
.tran 10p {48.25*per}
.end
