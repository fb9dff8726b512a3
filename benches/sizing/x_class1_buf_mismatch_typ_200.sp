zuphase sizing long chain of extracted zu_pbuf and zu_nbuf under the class-1 load, device mismatch, typ_1p20V_25C at 200 MHz
* Written by benches/sizing/decks.tcl. Do not edit.
.param vdd=1.2 per=5n edge=50p c_ground=0.5f c_vpc=0
.include bias.inc
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
.include zuphase_cells.spice
.include class1_buf.inc
.option num_threads=1
.temp 25
.tran 5p {43.25*per}

* SAMPLES
* The kit's mismatch library draws every device's threshold, mobility, width and length with agauss.
* Each step sets its seed and reloads the circuit, which draws every device again.
.control
foreach seed 1 2 3 4 5 6 7 8 9 10
  setseed $seed
  reset
  echo "step seed=$seed"
  run
  destroy all
end
quit
.endc
.end
