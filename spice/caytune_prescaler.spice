* ----------------------------------------------------------------------------
* caytune_prescaler.spice   divide-by-8 ripple prescaler
* ----------------------------------------------------------------------------

.subckt caytune_prescaler clk en div8 vdd vss

* divider chain
* Stages two and three reuse the first-stage cell. They run at a half and a
* quarter of the input rate, so their extra width costs little current.
Xstage1  clk   en  div2  vdd  vss  caytune_tspc
Xstage2  div2  en  div4  vdd  vss  caytune_tspc
Xstage3  div4  en  div8  vdd  vss  caytune_tspc

.ends caytune_prescaler
