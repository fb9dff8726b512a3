zuphase sizing chain of zu_nxor2, fan-out one on its output, one-sided capacitance from A_T to Y_F of zu_nxor2, typ_1p20V_25C at 200 MHz
.param vdd=1.2 per=5n edge=50p c_ground=1.5f c_vpc=0.4f c_out=1.5f c_skew_y_t=0 c_skew_y_f=0 c_skew_vpc=0
.include bias.inc
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include zuphase_cells.spice
.include nxor2_fo1.inc
.include nxor2_skew.inc
.option num_threads=1
.temp 25
.tran 5p {21.25*per}

* PLANTED ASYMMETRY
* The first step has no planted capacitance and is the reference of the others.
.control
foreach skew 0 0.1f 0.2f 0.5f 1f
  alterparam c_skew_y_f = $skew
  reset
  echo "step c_skew_y_f=$skew"
  run
  destroy all
end
quit
.endc
.end
