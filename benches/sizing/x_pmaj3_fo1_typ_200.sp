zuphase sizing chain of extracted cells with zu_pmaj3, fan-out one on its output, typ_1p20V_25C at 200 MHz
.param vdd=1.2 per=5n edge=50p c_ground=0.5f c_vpc=0 c_out=0.5f
.include bias.inc
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include zuphase_cells.spice
.include pmaj3_fo1.inc
.option num_threads=1
.temp 25
.tran 5p {21.25*per}
.end
