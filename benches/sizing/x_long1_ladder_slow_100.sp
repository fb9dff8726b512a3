zuphase sizing long chain of extracted cells, fan-out one, ladder of route load per rail, slow_1p08V_125C at 100 MHz
.param vdd=1.08 per=10n edge=50p c_ground=2f c_vpc=0
.include bias.inc
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.include zuphase_cells.spice
.include long1.inc
.option num_threads=1
.temp 125
.tran 5p {22.25*per}

* LADDER
* Every step reloads the circuit with its own c_ground, and each step's measures follow its step line in the log.
.control
foreach load 6f 10f 14f 18f
  alterparam c_ground = $load
  reset
  echo "step c_ground=$load"
  run
  destroy all
end
quit
.endc
.end
