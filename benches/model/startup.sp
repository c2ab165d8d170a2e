* model start-up: codes 0 and 31 from a small kick after en rises

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/caytune_inductor.spice
.include $ROOT/benches/lib/reference.spice
.include $ROOT/benches/lib/bankdrive.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param ten=2n tkick=4n

* supply, reference and code
vdd     vdd     0       {vdd}
vbias   vbias   0       {vdd}
xref    iref    vdd vbias                                  bench_reference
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
xdrive  c0 c1 c2 c3 c4 b0 b1 b2 b3 b4 vdd 0                bench_bankdrive

* tuning line held at 0.6 V by the loop filter
vset    set_s   0       0.6
rset    set_s   vtune   1k
cfilter vtune   0       10p

* hold reference
vmid    vmid_s  0       0.6
rmid    vmid_s  vmid    100

* enable through a kit buffer
ven     en_s    0       pwl(0 0 {ten} 0 {ten+0.1n} {vdd})
ren     en_s    en_in   1k
xenbuf  en      en_in   vdd 0                              sg13g2_buf_2

* circuit
xcore   outp outn iref en vtune vmid b0 b1 b2 b3 b4 vdd 0  caytune_core
xind    outp outn vdd                                      caytune_inductor
xbuf    outp outn en clk vdd 0                             caytune_buffer
.include $ROOT/benches/lib/prescaler_load.spice

* 6 fC into one side once the tail is biased, a few mV across the tank
ikick   outp    0       pwl(0 0 {tkick} 0 {tkick+0.1n} 30u {tkick+0.3n} 0)

.save v(en_in) v(outp) v(outn) v(clk)

.control
set num_threads=1
option reltol=1e-3
let high = @vdd[dc]
compose codes values 0 31
let index = 0
while index < 2
  let code = codes[index]
  alter vc0 dc = high*(code - 2*floor(code/2))
  alter vc1 dc = high*(floor(code/2) - 2*floor(code/4))
  alter vc2 dc = high*(floor(code/4) - 2*floor(code/8))
  alter vc3 dc = high*(floor(code/8) - 2*floor(code/16))
  alter vc4 dc = high*floor(code/16)
  tran 10p 90n 0 10p
  let tank = v(outp) - v(outn)
  set file = startup_{$&code}.txt
  wrdata $file v(en_in) tank v(clk)
  destroy all
  let index = index + 1
end
.endc
.end
