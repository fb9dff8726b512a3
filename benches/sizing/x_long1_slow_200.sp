zuphase sizing long chain of extracted cells, fan-out one, slow_1p08V_125C at 200 MHz
.param vdd=1.08 per=5n edge=50p c_ground=0.5f c_vpc=0
.include bias.inc
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.include zuphase_cells.spice
.include long1.inc
.option num_threads=1
.temp 125
.tran 5p {22.25*per}
.end
