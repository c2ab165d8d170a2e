* ----------------------------------------------------------------------------
* wake_chain.spice   core, inductor and buffer with the prescaler's load
* ----------------------------------------------------------------------------
* The prescaler is replaced by the clock load of its first stage: four gates,
* 4.7 um wide in all, about 10 fF with their overlap. The divider itself does
* not load the tank, and it added about a fifth to the run time.

.include $ROOT/benches/lib/vco_drive.spice

* VCO down to the buffer
xcore   outp outn iref en vtune vmid b0 b1 b2 b3 b4 vdd 0              caytune_core
xind    outp outn vdd                                                  caytune_inductor
xbuf    outp outn en clk vdd 0                                         caytune_buffer

* first prescaler stage and wire, estimated
cstage  clk     0       10f
cwire   clk     0       2f
