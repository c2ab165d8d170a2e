* ----------------------------------------------------------------------------
* wake_chain.spice   core, inductor, buffer and first divider stage
* ----------------------------------------------------------------------------
* Stages two and three of the prescaler are left out. The first stage is the
* buffer's whole load, and the rest runs at a half and a quarter of the rate
* without loading the tank.

.include $ROOT/benches/lib/vco_drive.spice

* VCO down to its first divider stage
xcore   outp outn iref en vtune b0 b1 b2 b3 b4 vdd 0                   caytune_core
xind    outp outn vdd                                                  caytune_inductor
xbuf    outp outn en clk vdd 0                                         caytune_buffer
xstage1 clk en div2 vdd 0                                              caytune_tspc

* next stage's clock input and wire, estimated
cdiv2   div2    0       3f
cclk    clk     0       2f
