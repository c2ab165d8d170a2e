* ----------------------------------------------------------------------------
* vco_drive.spice   code, tuning line, enable and start current
* ----------------------------------------------------------------------------
* The code sources are set by the deck before en rises at ten, which the deck
* gives with noise_step, as a retained code is. inoise is a seeded start
* current into one tank node: 0.76 uA rms, white to 5 GHz with a 100 ps step,
* is the 10.8 pA/rtHz that the noise bench finds across the tank at typical.
* vbias carries the bench's own reference current.

vdd     vdd     0       {vdd}
vbias   vbias   0       {vdd}
xref    iref    vdd vbias                                              bench_reference

* code, through the non-inverting kit buffers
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
xdrive  c0 c1 c2 c3 c4 b0 b1 b2 b3 b4 vdd 0                             bench_bankdrive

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
xenbuf  en      en_in   vdd 0                                          sg13g2_buf_2

* seeded start current into one tank node
inoise  outp    0       trrandom(2 {noise_step} 0 {0.76u*sqrt(100p/noise_step)} 0)
