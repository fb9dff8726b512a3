zuphase sizing long chain, fan-out one, load devices of the planned types at W 0.50 um L 0.48 um, slow_1p08V_125C at 100 MHz
.param vdd=1.08 per=10n edge=50p c_ground=1.5f c_vpc=0.4f
.include bias.inc
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.include cells_mc_planned.inc
.include long1.inc
.include recovery.inc
.option num_threads=1
.temp 125
.tran 5p {22.25*per}
.end
