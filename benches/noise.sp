* noise: tank and varactor bias noise at the core's bias point, code 16, 0.6 V

.include $ROOT/spice/caytune_core.spice
.include $ROOT/spice/caytune_prescaler.spice
.include $ROOT/spice/caytune_inductor.spice
.include $ROOT/benches/lib/reference.spice
.include $ROOT/benches/lib/bankdrive.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supply, enable, code 16, tuning
vdd     vdd     0       {vdd}
ven     en_s    0       {vdd}
ren     en_s    en      1k
vc4     c4r     0       {vdd}
rc4     c4r     c4      1k
rc0     0       c0      1k
rc1     0       c1      1k
rc2     0       c2      1k
rc3     0       c3      1k
vtune   vtr     0       0.6
rtune   vtr     vt      1k

* hold reference
vmid    vmr     0       0.6
rmid    vmr     vm      100

* circuit down to the prescaler
xref    iref    vdd vdd                                                    bench_reference
xdrive  c0 c1 c2 c3 c4 b0 b1 b2 b3 b4 vdd 0                             bench_bankdrive
xcore   outp outn iref en vt vm b0 b1 b2 b3 b4 vdd 0                    caytune_core
xind    outp outn vdd                                                  caytune_inductor
xbuf    outp outn en clk vdd 0                                         caytune_buffer
.include $ROOT/benches/lib/prescaler_load.spice

.include $ROOT/benches/lib/en_high_shunt.spice

* test current into the tank, and the rppd noise check
itank   outp    outn    dc 0 ac 1
itest   rtest   0       dc 0 ac 1
xrtest  rtest   0       0       rppd w=0.5e-6 l=8e-6 b=0 m=1
ikick   outp    0       pwl(0 0 0.1n 4m 0.3n 0)

.control
set num_threads=1

* frequency, amplitude and tuning gain from runs at 0.55 and 0.65 V, timed
* as in the bands bench; the tank is taken at their mean
alter vtune dc = 0.55
tran 5p 10n 0 5p
let vd = v(outp) - v(outn)
meas tran tfirst when vd=0 rise=2 from=4n
meas tran tlast when vd=0 rise=9 from=4n
meas tran peak max vd from=4n to=10n
let freq = 7/(tlast - tfirst)
set flow = "$&freq"
set plow = "$&peak"
destroy all
alter vtune dc = 0.65
tran 5p 10n 0 5p
let vd = v(outp) - v(outn)
meas tran tfirst when vd=0 rise=2 from=4n
meas tran tlast when vd=0 rise=9 from=4n
meas tran peak max vd from=4n to=10n
let freq = 7/(tlast - tfirst)
let gain = ($flow - freq)/0.1
let fmean = ($flow + freq)/2
let pmean = ($plow + peak)/2
echo "tank $&fmean $&pmean" > noise.txt
echo "kvco $&gain" >> noise.txt
set fosc = "$&fmean"
destroy all
alter vtune dc = 0.6

* rppd alone at 10 MHz, then the tank at its frequency
noise v(rtest) itest lin 1 10e6 10e6
let rout = onoise_spectrum
let rin = inoise_spectrum
echo "rppd $&rout $&rin" >> noise.txt
destroy all
noise v(outp,outn) itank lin 1 $fosc $fosc
let tin = inoise_spectrum
echo "core $&tin $fosc" >> noise.txt
destroy all

* varactor bias at 1 MHz: the bias node, with vmid's source apart, then a gate
noise v(xcore.xvaractor.bias) itest lin 1 1e6 1e6 1
let btotal = onoise_spectrum
let bvmid = onoise_rmid
echo "bias $&btotal $&bvmid" >> noise.txt
destroy all
noise v(xcore.xvaractor.gp) itest lin 1 1e6 1e6 1
let gtotal = onoise_spectrum
echo "gate $&gtotal" >> noise.txt
.endc
.end
