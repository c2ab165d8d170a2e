* search: whole five-bit search, 20 MHz reference, N = 94

.include $ROOT/spice/caytune_core.spice
.include $ROOT/spice/caytune_inductor.spice
.include $ROOT/spice/caytune_prescaler.spice
.include $ROOT/spice/caytune_vco.spice
.include $ROOT/benches/lib/reference.spice
.include $ROOT/benches/lib/bankdrive.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param ref_period=50n n_value=94 ref_delay=0
.include $ROOT/benches/lib/whole_circuit.spice
.model cal d_cosim simulation="$ROOT/build/cosim/caytune_cal_cosim.so" delay=250p

.save v(ref) v(div8) v(code0) v(code1) v(code2) v(code3) v(code4) v(hold) v(en_in) v(outp) v(outn)

.control
set num_threads=1
* Trapezoidal integration: gear's damping reads the tank 0.2% low at
* reltol 1e-3, where trap at 2e-3 stays within 0.05% of gear at 1e-4.
option reltol=2e-3 method=trap

* start current stopped at 60 ns
* The tank is at full amplitude by 30 ns at every corner. Each step of
* trrandom is a breakpoint, so left running it cuts the time step every
* 100 ps for the whole run and costs a fifth of the CPU.
stop when time > 60n
tran 10p 850n 0 10p
alter @inoise[trrandom] = [ 2 1 0 0 0 ]
delete all
resume

let tank = v(outp) - v(outn)
wrdata trace.txt v(ref) v(div8) v(code0) v(code1) v(code2) v(code3) v(code4) v(hold) v(en_in) tank
.endc
.end
