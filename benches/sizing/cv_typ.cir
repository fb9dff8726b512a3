zuphase load device C-V, typ_1p20V_25C
.param vdd=1.2 p_level=0.35 n_level=0.79 step=0.05 w_cap=0.50u l_cap=0.48u
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include cv.inc
.option num_threads=1
.temp 25
.end
