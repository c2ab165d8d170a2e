* bands: band table of the core with its buffer load

.include $ROOT/spice/caytune_core.spice
.include $ROOT/spice/caytune_inductor.spice
.include $ROOT/benches/lib/reference.spice
.include $ROOT/benches/lib/bankdrive.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supply and enable
vdd     vdd   0  {vdd}
ven     enr   0  {vdd}
ren     enr   en 1k

* code and tuning, through their source resistance
vc0     c0r   0  0
vc1     c1r   0  0
vc2     c2r   0  0
vc3     c3r   0  0
vc4     c4r   0  0
rc0     c0r   c0 1k
rc1     c1r   c1 1k
rc2     c2r   c2 1k
rc3     c3r   c3 1k
rc4     c4r   c4 1k
vtune   vtr   0  0.6
rtune   vtr   vt 1k

* circuit
xref    iref  vdd vdd                                          bench_reference
xdrive  c0 c1 c2 c3 c4 b0 b1 b2 b3 b4 vdd 0                bench_bankdrive
xcore   outp outn iref en vt b0 b1 b2 b3 b4 vdd 0          caytune_core
xind    outp outn vdd                                      caytune_inductor
xbuf    outp outn en clk vdd 0                             caytune_buffer
cclk    clk   0  10f

* kick from the operating point, sized to start near the final amplitude,
* because the top codes grow slowly and a 10 ns run would read them early
ikick   outp  0  pwl(0 0 0.1n 4m 0.3n 0)

.control
set num_threads=1
option reltol=1e-3
compose levels values 0.3 0.55 0.6 0.65 0.9
let code = 0
while code < 32
  let high = @vdd[dc]
  alter vc0 dc = high*(code - 2*floor(code/2))
  alter vc1 dc = high*(floor(code/2) - 2*floor(code/4))
  alter vc2 dc = high*(floor(code/4) - 2*floor(code/8))
  alter vc3 dc = high*(floor(code/8) - 2*floor(code/16))
  alter vc4 dc = high*floor(code/16)
  let level = 0
  while level < 5
    let tune = levels[level]
    alter vtune dc = tune
    tran 5p 10n 0 5p
    let vd = v(outp) - v(outn)
    meas tran tfirst when vd=0 rise=2 from=4n
    meas tran tlast when vd=0 rise=9 from=4n
    meas tran peak max vd from=4n to=10n
    let freq = 7/(tlast - tfirst)/1e6
    echo "band $&code $&tune $&freq $&peak" >> bands.txt
    destroy all
    let level = level + 1
  end
  let code = code + 1
end
.endc
.end
