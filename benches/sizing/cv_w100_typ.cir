zuphase load device C-V at W 1.00 um L 0.50 um, typ_1p20V_25C
.param vdd=1.2 p_level=0.35 n_level=0.79 step=0.05 w_cap=1.00u l_cap=0.50u
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include cv.inc
.option num_threads=1
.temp 25
.end
