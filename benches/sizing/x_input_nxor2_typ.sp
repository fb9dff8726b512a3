zuphase input capacitance of A_T of the extracted zu_nxor2 by charge over swing, typ_1p20V_25C
.param vdd=1.2 step=20p
.include bias.inc
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include zuphase_cells.spice
.option num_threads=1
.temp 25

* SUPPLIES
* VPC is held at the trough, where the N gate holds its outputs high and reads no input.
VDD vdd 0 {vdd}
VSS vss 0 0
VPC vpc 0 0
VBP vbp 0 {vdd-vbp_drop}
VBN vbn 0 {vbn}

* INPUTS
* A_T alone rises through the supply and back, so its charge over swing is the capacitance that
* the rail sees to nets that do not move. A_F and B are held at 0 and 1.
VA a_t 0 PWL(0 0 1n 0 {1n+step} {vdd} 4n {vdd} {4n+step} 0)
XDUT a_t vss vdd vss y_t y_f vdd vss vpc vbp vbn zu_nxor2

.tran 1p 7n
.meas tran charge_rise integ i(VA) from=0.5n to=3.5n
.meas tran charge_fall integ i(VA) from=3.5n to=6.5n
.meas tran input_rise param='-charge_rise/vdd'
.meas tran input_fall param='charge_fall/vdd'
.end
