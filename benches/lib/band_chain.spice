* ----------------------------------------------------------------------------
* band_chain.spice   core, buffer and prescaler, kicked from its operating point
* ----------------------------------------------------------------------------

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

* hold reference
vmid    vmr   0  0.6
rmid    vmr   vm 100

* circuit
xref    iref  vdd vdd                                          bench_reference
xdrive  c0 c1 c2 c3 c4 b0 b1 b2 b3 b4 vdd 0                bench_bankdrive
xcore   outp outn iref en vt vm b0 b1 b2 b3 b4 vdd 0       caytune_core
xind    outp outn vdd                                      caytune_inductor
xbuf    outp outn en clk vdd 0                             caytune_buffer
.include $ROOT/benches/lib/prescaler_load.spice

* kick from the operating point, sized to start near the final amplitude,
* because the top codes grow slowly and a 10 ns run would read them early
ikick   outp  0  pwl(0 0 0.1n 4m 0.3n 0)
