* ----------------------------------------------------------------------------
* prescaler_load.spice   prescaler on clk, the logic's input on div8
* ----------------------------------------------------------------------------

xpre     clk       en   div8 vdd 0                                     caytune_prescaler
xdivload div8_load div8 vdd 0                                          sg13g2_inv_1
cdivload div8_load 0    2f
