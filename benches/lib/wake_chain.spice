* ----------------------------------------------------------------------------
* wake_chain.spice   core, inductor, buffer and prescaler from enable
* ----------------------------------------------------------------------------

.include $ROOT/benches/lib/vco_drive.spice

* VCO down to the buffer
xcore   outp outn iref en vtune vmid b0 b1 b2 b3 b4 vdd 0              caytune_core
xind    outp outn vdd                                                  caytune_inductor
xbuf    outp outn en clk vdd 0                                         caytune_buffer

.include $ROOT/benches/lib/prescaler_load.spice
