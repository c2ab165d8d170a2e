* ----------------------------------------------------------------------------
* caytune_vco.spice   VCO: core, inductor, buffer, prescaler
* ----------------------------------------------------------------------------
* outp and outn are the tank nodes, brought out for test only.

.subckt caytune_vco iref en vtune vmid b0 b1 b2 b3 b4 outp outn clk div8 vdd vss
xcore       outp outn iref en vtune vmid b0 b1 b2 b3 b4 vdd vss  caytune_core
xinductor   outp outn vdd                                    caytune_inductor
xbuffer     outp outn en clk vdd vss                         caytune_buffer
xprescaler  clk en div8 vdd vss                              caytune_prescaler
.ends caytune_vco
