* ----------------------------------------------------------------------------
* logic_cells.spice   synthesised logic on the VCO's supply
* ----------------------------------------------------------------------------
* The logic is the Yosys netlist of sg13g2 standard cells, clocked from lclk,
* which the deck defines, and set by a reset pulse before en rises. Its code
* outputs are loaded like the bank drivers' inputs. 1 MHz reference, N = 2000.
* The logic's own supply is vdd_logic, which the deck ties to vdd through a
* sense source.

vref    ref_s   0       pulse(0 {vdd} 500n 1n 1n 499n 1u)
rref    ref_s   ref     50
vrst    rst_s   0       pwl(0 {vdd} 0.5n {vdd} 0.6n 0 1n 0 1.1n {vdd})
rrst    rst_s   rst_n   1k
rrecal  0       recal   1k

* N = 2000 = 011111010000
rn11    0       n11     1k
rn10    vdd     n10     1k
rn9     vdd     n9      1k
rn8     vdd     n8      1k
rn7     vdd     n7      1k
rn6     vdd     n6      1k
rn5     0       n5      1k
rn4     vdd     n4      1k
rn3     0       n3      1k
rn2     0       n2      1k
rn1     0       n1      1k
rn0     0       n0      1k

xcal    ref lclk rst_n en_in recal n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11
+       lcode0 lcode1 lcode2 lcode3 lcode4 lhold ldone vdd_logic 0     caytune_cal
xload0  lload0  lcode0  vdd 0                                          sg13g2_inv_1
xload1  lload1  lcode1  vdd 0                                          sg13g2_inv_1
xload2  lload2  lcode2  vdd 0                                          sg13g2_inv_1
xload3  lload3  lcode3  vdd 0                                          sg13g2_inv_1
xload4  lload4  lcode4  vdd 0                                          sg13g2_inv_1
xloadh  lloadh  lhold   vdd 0                                          sg13g2_inv_1
xloadd  lloadd  ldone   vdd 0                                          sg13g2_inv_1
