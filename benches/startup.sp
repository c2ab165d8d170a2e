* startup: start-up at code 31 with mismatch

.include $ROOT/spice/caytune_core.spice
.include $ROOT/spice/caytune_prescaler.spice
.include $ROOT/spice/caytune_inductor.spice
.include $ROOT/benches/lib/reference.spice
.include $ROOT/benches/lib/bankdrive.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param ten=5n noise_step=100p
.include $ROOT/benches/lib/wake_chain.spice

.save v(en_in) v(outp) v(outn)

.control
set num_threads=1
option reltol=1e-3
let high = @vdd[dc]
alter vc0 dc = high
alter vc1 dc = high
alter vc2 dc = high
alter vc3 dc = high
alter vc4 dc = high
tran 10p 115n 0 10p
let tank = v(outp) - v(outn)
wrdata startup.txt v(en_in) tank
.endc
.end
