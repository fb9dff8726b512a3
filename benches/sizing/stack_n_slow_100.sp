zuphase sizing stack, three-deep N tree, slow_1p08V_125C at 100 MHz
.param vdd=1.08 per=10n edge=50p c_wire=1f c_term=3f
.param v_switch=0.71
.include bias.inc
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.include zuphase_cells.spice
.include stack_n.inc
.option num_threads=1
.temp 125
.tran 5p {16.25*per}
.end
