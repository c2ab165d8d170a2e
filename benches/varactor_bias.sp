* varactor_bias: gate bias of the varactors, from power-down to settled

.include $ROOT/spice/caytune_core.spice
.include $ROOT/spice/caytune_inductor.spice

* supply, sensed at the core
vdd     vdd     0       {vdd}
vcore   vdd     vdd_core 0

* en rises at 20 ns, so the run starts in power-down
ven     en_s    0       pwl(0 0 20n 0 20.1n {vdd})
ren     en_s    en      1k

* hold reference through its source resistance, sensed
vmid    vmid_s  0       0.6
rmid    vmid_s  vmid_r  100
vvmid   vmid_r  vmid    0

* tuning line at the hold level
vtune   vt      0       dc 0.6 ac 1

* The core's iref pin is held at vss, so the tail is off and the tank stays
* still while the varactor cell is measured.
xcore   outp outn 0 en vt vmid 0 0 0 0 0 vdd_core 0                     caytune_core
xind    outp outn vdd                                                  caytune_inductor

.control
set num_threads=1
tran 0.5n 200n 0 0.5n

* A failed measure keeps its old value, so each starts from an impossible one.
foreach name sleep held gp80 gn80 gpend gnend supplied
  let $name = 10
end
meas tran sleep    avg i(vvmid)  from=10n to=19n
meas tran held     avg i(vvmid)  from=180n to=200n
meas tran supplied avg i(vcore)  from=180n to=200n
meas tran gp80     find v(xcore.xvaractor.gp) at=100n
meas tran gn80     find v(xcore.xvaractor.gn) at=100n
meas tran gpend    find v(xcore.xvaractor.gp) at=200n
meas tran gnend    find v(xcore.xvaractor.gn) at=200n
let failed = 0
foreach name sleep held gp80 gn80 gpend gnend supplied
  if abs($name) > 5
    let failed = 1
  end
end
if failed
  echo "varactor_bias: a measure failed"
  quit 1
end

* Every current into vmid flows through the replica, so vmid_ua is also the
* replica's current.
let vmid_sleep_na = abs(sleep)*1e9
let vmid_ua       = held*1e6
let generator_ua  = (supplied + held)*1e6
let settle_mv     = max(abs(gp80 - gpend), abs(gn80 - gnend))*1e3
print settle_mv
print vmid_ua
print vmid_sleep_na
print generator_ua

* en held high for the operating point and .noise
let high = @vdd[dc]
alter @ven[pwl] = [ 0 $&high 1u $&high ]
op
let bias_mv = v(xcore.xvaractor.bias)*1e3
print bias_mv

* Noise at 1 MHz. At the bias node the gate resistors' own noise is shunted
* by the generator's low output resistance, so the bias node holds the
* generator and vmid's source; each gate adds its rppd.
noise v(xcore.xvaractor.bias) vtune lin 1 1e6 1e6 1
let source_nv    = onoise_rmid*1e9
let generator_nv = sqrt(onoise_spectrum^2 - onoise_rmid^2)*1e9
print generator_nv
print source_nv
set bias_total = "$&onoise_spectrum"
noise v(xcore.xvaractor.gp) vtune lin 1 1e6 1e6 1
let gate_nv     = onoise_spectrum*1e9
let resistor_nv = sqrt(onoise_spectrum^2 - $bias_total^2)*1e9
print gate_nv
print resistor_nv
.endc
.end
