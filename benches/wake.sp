* wake: wake-up with the code retained, ends of the tail-current groups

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

* group starts hold the largest amplitude and group ends the least,
* code 31 the least of all
compose codes values 0 3 4 15 16 27 28 31
let index = 0
while index < 8
  let code = codes[index]
  alter vc0 dc = high*(code - 2*floor(code/2))
  alter vc1 dc = high*(floor(code/2) - 2*floor(code/4))
  alter vc2 dc = high*(floor(code/4) - 2*floor(code/8))
  alter vc3 dc = high*(floor(code/8) - 2*floor(code/16))
  alter vc4 dc = high*floor(code/16)
  tran 10p 115n 0 10p
  let tank = v(outp) - v(outn)
  set file = wake_{$&code}.txt
  wrdata $file v(en_in) tank
  destroy all
  let index = index + 1
end
.endc
.end
