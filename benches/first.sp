* first: first search decision, 10 MHz reference, N = 185

.include $ROOT/spice/caytune_core.spice
.include $ROOT/spice/caytune_inductor.spice
.include $ROOT/spice/caytune_prescaler.spice
.include $ROOT/spice/caytune_vco.spice
.include $ROOT/benches/lib/reference.spice
.include $ROOT/benches/lib/bankdrive.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param ref_period=100n n_value=185
.include $ROOT/benches/lib/whole_circuit.spice
.model cal d_cosim simulation="$ROOT/build/cosim/caytune_cal_cosim.so" delay=250p

.save v(ref) v(div8) v(code0) v(code1) v(code2) v(code3) v(code4) v(hold) v(en_in) v(outp) v(outn)

.control
set num_threads=1
* Trapezoidal integration: gear's damping reads the tank 0.2% low at
* reltol 1e-3, where trap at 2e-3 stays within 0.05% of gear at 1e-4.
option reltol=2e-3 method=trap
tran 10p 370n 0 10p
let tank = v(outp) - v(outn)
wrdata trace.txt v(ref) v(div8) v(code0) v(code1) v(code2) v(code3) v(code4) v(hold) v(en_in) tank
.endc
.end
