* sleep: power-down current with the code retained, by block

.include $ROOT/spice/caytune_core.spice
.include $ROOT/spice/caytune_inductor.spice
.include $ROOT/spice/caytune_prescaler.spice
.include $ROOT/benches/lib/reference.spice
.include $ROOT/benches/lib/bankdrive.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/build/flow/caytune_cal.spice

* ----------------------------------------------------------------------------
* Supply, one sense source per block
* ----------------------------------------------------------------------------

vdd       vdd   0             {vdd}
vlogic    vdd   vdd_logic     0
vdrivers  vdd   vdd_drivers   0
vcore     vdd   vdd_core      0
vtap      vdd   vdd_tap       0
vbuffer   vdd   vdd_buffer    0
vdivider  vdd   vdd_divider   0

* The bench's mirror sits on its own rail, so the iref pin is sensed apart.
* What leaks through the opened reference switch is chip current.
vbias     vbias 0             {vdd}
xref      iref_m vdd vbias                                             bench_reference
viref     iref_m iref         0

* ----------------------------------------------------------------------------
* Code, tuning line and enable
* ----------------------------------------------------------------------------

vc0     c0r     0       0
vc1     c1r     0       0
vc2     c2r     0       0
vc3     c3r     0       0
vc4     c4r     0       0
rc0     c0r     c0      1k
rc1     c1r     c1      1k
rc2     c2r     c2      1k
rc3     c3r     c3      1k
rc4     c4r     c4      1k
xdrive  c0 c1 c2 c3 c4 b0 b1 b2 b3 b4 vdd_drivers 0                    bench_bankdrive

vset    set_s   0       0.6
rset    set_s   vtune   1k
cfilter vtune   0       10p

* The hold reference is chip current too, so it is sensed.
vmid    vmid_s  0       0.6
rmid    vmid_s  vmid_r  100
vvmid   vmid_r  vmid    0

ven     en_s    0       0
ren     en_s    en_in   1k
xenbuf  en      en_in   vdd 0                                          sg13g2_buf_2

* ----------------------------------------------------------------------------
* VCO, blocks on their own supplies
* ----------------------------------------------------------------------------

* These are the instances of caytune_vco, placed one by one so that each
* block's supply can be sensed. A unit test compares them with the
* subcircuit. The varactor's wells leak into vtune, which is sensed too.
xcore      outp outn iref en vtune_core vmid b0 b1 b2 b3 b4 vdd_core 0     caytune_core
vvtune     vtune_core vtune 0
xinductor  outp outn vdd_tap                                           caytune_inductor
xbuffer    outp outn en clk vdd_buffer 0                               caytune_buffer
xprescaler clk en div8 vdd_divider 0                                   caytune_prescaler

xdivload div8_load div8 vdd 0                                          sg13g2_inv_1
cdivload div8_load 0    2f

* ----------------------------------------------------------------------------
* Logic, set by its reset pulse and clocked by div8
* ----------------------------------------------------------------------------

.include $ROOT/benches/lib/logic_cells.spice
vlclk   div8    lclk    0

.save i(vdd) i(viref) i(vlogic) i(vdrivers) i(vcore) i(vtap) i(vvtune)
+     i(vvmid) i(vbuffer) i(vdivider) v(clk) v(div8)

.control
set num_threads=1
tran 1n 40n 0 1n

* A failed measure keeps its old value, so each starts from an impossible one.
foreach name supply reference logic drivers core tap varactor hold buffer divider clkmax divmax
  let $name = 10
end
meas tran supply    avg i(vdd)       from=30n to=40n
meas tran reference avg i(viref)     from=30n to=40n
meas tran logic     avg i(vlogic)    from=30n to=40n
meas tran drivers   avg i(vdrivers)  from=30n to=40n
meas tran core      avg i(vcore)     from=30n to=40n
meas tran tap       avg i(vtap)      from=30n to=40n
meas tran varactor  avg i(vvtune)    from=30n to=40n
meas tran hold      avg i(vvmid)     from=30n to=40n
meas tran buffer    avg i(vbuffer)   from=30n to=40n
meas tran divider   avg i(vdivider)  from=30n to=40n
meas tran clkmax    max v(clk)       from=30n to=40n
meas tran divmax    max v(div8)      from=30n to=40n

let failed = 0
foreach name supply reference logic drivers core tap varactor hold buffer divider clkmax divmax
  if abs($name) > 5
    let failed = 1
  end
end
if failed
  echo "sleep: a measure failed"
  quit 1
end
if clkmax > 0.1
  echo "sleep: clk is not held low"
  quit 1
end
if divmax > 0.1
  echo "sleep: div8 is not held low"
  quit 1
end

* Current into the iref pin leaves the chip through the tail, so it counts
* with vdd. The tank's tap feeds the pair, and what passes the pair leaks
* through the tail's mirror. The core's own vdd pin feeds the bank's switch
* bias, the tail's enable inverter and the varactor's wells, which leak into
* vtune. The fixtures (enable buffer, input loads) stay in the total. The
* figure adds what the varactor's bias draws from the hold reference, whichever
* way it flows.
let vmid_ua      = abs(hold)*1e6
let idd_ua       = (reference - supply)*1e6 + vmid_ua
let logic_ua     = logic*1e6
let drivers_ua   = drivers*1e6
let tail_ua      = (reference + tap)*1e6
let varactor_ua  = varactor*1e6
let bank_ua      = (core - varactor)*1e6
let buffer_ua    = buffer*1e6
let prescaler_ua = divider*1e6
let fixtures_ua  = idd_ua - vmid_ua - logic_ua - drivers_ua - tail_ua - varactor_ua - bank_ua
+                  - buffer_ua - prescaler_ua
print idd_ua
print logic_ua
print drivers_ua
print tail_ua
print bank_ua
print varactor_ua
print vmid_ua
print buffer_ua
print prescaler_ua
print fixtures_ua
.endc
.end
