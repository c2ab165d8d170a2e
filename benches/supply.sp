* supply: active current and frequency at code 0, 0.3 V, with the logic

.include $ROOT/spice/caytune_core.spice
.include $ROOT/spice/caytune_inductor.spice
.include $ROOT/spice/caytune_prescaler.spice
.include $ROOT/spice/caytune_vco.spice
.include $ROOT/benches/lib/reference.spice
.include $ROOT/benches/lib/bankdrive.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/build/flow/caytune_cal.spice
.param ten=0.1n noise_step=100p
.include $ROOT/benches/lib/vco_chain.spice
.include $ROOT/benches/lib/logic_cells.spice
vlogic  vdd     vdd_logic       0

* The logic makes every time step slow, so the VCO is kicked to near its
* final amplitude as en rises, as in the bands bench, and the current and
* frequency are taken from 8 to 12 ns, once both have settled. The logic is
* reset at 1 ns and clocked at the top band's div8 rate from 2 ns.
ikick   outp    0       pwl(0 0 0.3n 0 0.4n 4m 0.6n 0)
vlclk   lclk_s  0       pulse(0 {vdd} 2n 50p 50p 1.7n 3.5n)
rlclk   lclk_s  lclk    50

.save i(vdd) i(vbias) v(outp) v(outn)

.control
set num_threads=1
alter vset dc = 0.3

* Trapezoidal integration at a 10 ps step reads the frequency and current
* within 0.1% of gear at 2.5 ps and reltol 1e-4, in a third of the time.
* Gear at 10 ps reads the frequency 0.5% low.
option reltol=1e-3 method=trap
tran 10p 12n 0 10p

* A failed measure keeps its old value, so each starts from an impossible one.
foreach name ichip ibias swing first last
  let $name = 10
end
meas tran ichip avg i(vdd) from=8n to=12n
meas tran ibias avg i(vbias) from=8n to=12n
meas tran swing pp v(outp) from=8n to=12n
meas tran first when v(outp)=v(outn) rise=1 from=8n
meas tran last  when v(outp)=v(outn) rise=7 from=8n
if (abs(ichip) > 5) or (abs(ibias) > 5) or (swing > 5) or (first > 5) or (last > 5)
  echo "supply: a measure failed"
  quit 1
end
if swing < 0.2
  echo "supply: the VCO is not running"
  quit 1
end

* Code 0 reaches the bank through the real drivers, so this frequency is
* the top of the band table as the logic sets it.
let idd_ma = -(ichip + ibias)*1e3
let cover_high_mhz = 6/(last - first)*1e-6
print idd_ma
print cover_high_mhz
.endc
.end
