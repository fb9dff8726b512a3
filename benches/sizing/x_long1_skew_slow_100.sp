zuphase sizing long chain of extracted cells, fan-out one, one-sided capacitance on every true rail, slow_1p08V_125C at 100 MHz
.param vdd=1.08 per=10n edge=50p c_ground=0.5f c_vpc=0 c_skew_vpc=0 c_skew_ground=0
.include bias.inc
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.include zuphase_cells.spice
.include long1.inc
.include long1_skew.inc
.option num_threads=1
.temp 125
.tran 5p {22.25*per}

* PLANTED ASYMMETRY
* The first step has no planted capacitance and is the reference of the others.
.control
foreach skew 0 0.05f 0.1f 0.2f 0.5f
  alterparam c_skew_vpc = $skew
  reset
  echo "step c_skew_vpc=$skew"
  run
  destroy all
end
alterparam c_skew_vpc = 0
foreach skew 0.2f 0.5f 1f
  alterparam c_skew_ground = $skew
  reset
  echo "step c_skew_ground=$skew"
  run
  destroy all
end
quit
.endc
.end
