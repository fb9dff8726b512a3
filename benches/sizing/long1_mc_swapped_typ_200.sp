zuphase sizing long chain, fan-out one, load devices of the swapped types at W 0.50 um L 0.48 um, typ_1p20V_25C at 200 MHz
.param vdd=1.2 per=5n edge=50p c_ground=1.5f c_vpc=0.4f
.include bias.inc
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include cells_mc_swapped.inc
.include long1.inc
.include recovery.inc
.option num_threads=1
.temp 25
.tran 5p {22.25*per}
.end
