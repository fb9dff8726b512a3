zuphase sizing long chain of extracted cells, fan-out one, ladder of capacitance between the rails of every output, typ_1p20V_25C at 200 MHz
* c_pair stands for a route that runs a pair's two rails on neighbouring tracks.
.param vdd=1.2 per=5n edge=50p c_ground=0.5f c_vpc=0 c_pair=0
.include bias.inc
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include zuphase_cells.spice
.include long1.inc
.include long1_pair.inc
.option num_threads=1
.temp 25
.tran 5p {22.25*per}

* LADDER
* Every step reloads the circuit with its own c_pair, and each step's measures follow its step line in the log.
.control
foreach pair 0.5f 1f 2f 3f
  alterparam c_pair = $pair
  reset
  echo "step c_pair=$pair"
  run
  destroy all
end
quit
.endc
.end
