* core_top: extracted core alone, code 0 at a tuning voltage of 0.3 V

* The drawn core with its two fixtures: the lumped inductor, which stays
* outside the core, and the buffer's input on outp and outn. Code 0, vtune
* 0.3 V: the top of the covered range (cover_high in the band table).
.include $ROOT/spice/caytune_inductor.spice
.include $ROOT/benches/lib/reference.spice
.include $ROOT/build/xschem/caytune_buffer.spice

vdd     vdd   0  {vdd}
ven     enr   0  {vdd}
ren     enr   en 1k
vtune   vtr   0  0.3
rtune   vtr   vt 1k
vmid    vmr   0  0.6
rmid    vmr   vm 100
* code 0: every bit low
vb0     b0    0  0
vb1     b1    0  0
vb2     b2    0  0
vb3     b3    0  0
vb4     b4    0  0

xref    iref  vdd vdd                                  bench_reference
xcore   outp outn iref en vt vm b0 b1 b2 b3 b4 vdd 0   caytune_core
xind    outp outn vdd                                  caytune_inductor
xbuf    outp outn en clk vdd 0                         caytune_buffer
cclk    clk   0  10f

* from the operating point, with a short kick as the bands bench starts
ikick   outp  0  pwl(0 0 0.1n 4m 0.3n 0)

.control
set num_threads=1
tran 8p 13n 0 8p
let vd = v(outp) - v(outn)
meas tran tfirst when vd=0 rise=2 from=6n
meas tran tlast when vd=0 rise=9 from=6n
meas tran peak max vd from=6n to=13n
if (tlast > tfirst) & (tfirst > 5n) & (peak > 0.05)
  let cover_high = 7/(tlast - tfirst)/1e6
  print cover_high
  print peak
else
  echo "core_top: no oscillation measured (a measure failed)"
  quit 1
end
.endc
.end
