zuphase sizing chain of zu_nxor2, fan-out one on its output, slow_1p08V_125C at 100 MHz
.param vdd=1.08 per=10n edge=50p c_ground=1.5f c_vpc=0.4f c_out=1.5f
.include bias.inc
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.include zuphase_cells.spice
.include nxor2_fo1.inc
.option num_threads=1
.temp 125
.tran 5p {21.25*per}
.end
