* ----------------------------------------------------------------------------
* vco_chain.spice   VCO with its code, tuning line and enable
* ----------------------------------------------------------------------------

.include $ROOT/benches/lib/vco_drive.spice

* VCO and the logic's input load on div8
xvco    iref en vtune vmid b0 b1 b2 b3 b4 outp outn clk div8 vdd 0      caytune_vco
xdivload div8_load div8 vdd 0                                          sg13g2_inv_1
cdivload div8_load 0    2f
