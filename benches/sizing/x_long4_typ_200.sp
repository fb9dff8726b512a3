zuphase sizing long chain of extracted cells, fan-out four with no route, typ_1p20V_25C at 200 MHz
* c_route is Metal2 of minimum width between two quiet neighbours at minimum pitch, from Magic's extraction with the kit's tech.
.param vdd=1.2 per=5n edge=50p route=0 c_route=0.462f c_ground={route*c_route} c_vpc=0
.include bias.inc
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include zuphase_cells.spice
.include long4.inc
.option num_threads=1
.temp 25
.tran 5p {22.25*per}
.end
