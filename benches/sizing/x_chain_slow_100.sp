zuphase sizing chain of extracted cells, slow_1p08V_125C at 100 MHz
.param vdd=1.08 per=10n edge=50p c_wire=1.5f c_term=3f
.include bias.inc
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.include zuphase_cells.spice
.include chain.inc
.option num_threads=1
.temp 125
.tran 5p {16.25*per}
.end
