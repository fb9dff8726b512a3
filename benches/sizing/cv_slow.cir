zuphase load device C-V, slow_1p08V_125C
.param vdd=1.08 p_level=0.31 n_level=0.71 step=0.05 w_cap=0.50u l_cap=0.48u
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.include cv.inc
.option num_threads=1
.temp 125
.end
