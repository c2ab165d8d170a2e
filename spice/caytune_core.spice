* ----------------------------------------------------------------------------
* caytune_core.spice   tank core: pair, tail, bank, varactor
* ----------------------------------------------------------------------------

.subckt caytune_core outp outn iref en vtune vmid b0 b1 b2 b3 b4 vdd vss
xpair      outp outn src vss                      caytune_pair
xtail      iref en b2 b3 b4 src vdd vss           caytune_tail
xbank      outp outn b0 b1 b2 b3 b4 vdd vss       caytune_bank
xvaractor  outp outn vtune vmid en vdd vss        caytune_varactor
.ends caytune_core
