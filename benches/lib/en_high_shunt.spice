* ----------------------------------------------------------------------------
* en_high_shunt.spice   node shunt for operating points with en high
* ----------------------------------------------------------------------------
* The operating point is solved with en high and clk still, where the
* prescaler's TSPC nodes have no defined level and the rppd bodies of the
* extraction hang on 1e15 ohm; at ss and -40 C gmin and source stepping
* failed and ngspice's transient fallback stopped on a time step too small.
* A shunt of 1 pA/V on every node gives them a level. Decks that start from
* power-down carry none, because it would pull the varactor's bias node,
* which leakage of attoamperes holds there, to ground.

.option rshunt=1e12
