* ----------------------------------------------------------------------------
* whole_circuit.spice   VCO, bank drivers, hold switch and logic
* ----------------------------------------------------------------------------
* The deck sets ref_period, ref_delay and n_value, and gives the d_cosim
* model, cal, with the library's path. 4 x count then compares the frequency
* with N in units of the reference frequency. en rises at 5 ns while ref is
* high, so a stale ref level would shorten the first window. ref_delay moves
* every reference edge later, up to one div8 period.

* supply and reference current
vdd     vdd     0       {vdd}
vhigh   high    0       {vdd}
xref    iref    vdd vdd                                                    bench_reference

* reference clock, reset and enable, through their source impedance
vref    ref_s   0       pulse({vdd} 0 {0.7*ref_period+ref_delay} 100p 100p {ref_period/2-100p} {ref_period})
rref    ref_s   ref     50
vrst    rst_s   0       pwl(0 {vdd} 1n {vdd} 1.1n 0 3n 0 3.1n {vdd})
rrst    rst_s   rst_n   1k
ven     en_s    0       pwl(0 0 5n 0 5.1n {vdd})
ren     en_s    en_in   1k
xenbuf  en      en_in   vdd 0                                          sg13g2_buf_2
rrecal  0       recal   1k

* divide ratio, one level per bit of n_value
.func   n_bit(k) {floor(n_value/pow(2, k)) - 2*floor(n_value/pow(2, k+1))}
vn11    n11_s   0       {vdd*n_bit(11)}
vn10    n10_s   0       {vdd*n_bit(10)}
vn9     n9_s    0       {vdd*n_bit(9)}
vn8     n8_s    0       {vdd*n_bit(8)}
vn7     n7_s    0       {vdd*n_bit(7)}
vn6     n6_s    0       {vdd*n_bit(6)}
vn5     n5_s    0       {vdd*n_bit(5)}
vn4     n4_s    0       {vdd*n_bit(4)}
vn3     n3_s    0       {vdd*n_bit(3)}
vn2     n2_s    0       {vdd*n_bit(2)}
vn1     n1_s    0       {vdd*n_bit(1)}
vn0     n0_s    0       {vdd*n_bit(0)}
rn11    n11_s   n11     1k
rn10    n10_s   n10     1k
rn9     n9_s    n9      1k
rn8     n8_s    n8      1k
rn7     n7_s    n7      1k
rn6     n6_s    n6      1k
rn5     n5_s    n5      1k
rn4     n4_s    n4      1k
rn3     n3_s    n3      1k
rn2     n2_s    n2      1k
rn1     n1_s    n1      1k
rn0     n0_s    n0      1k

* VCO with a seeded start current into one tank node, sized as in
* vco_chain.spice
xvco    iref en vtune vmid b0 b1 b2 b3 b4 outp outn clk div8 vdd 0      caytune_vco
inoise  outp    0       trrandom(2 100p 0 0.76u 0)

* logic input load on div8
xdivload div8_load div8 vdd 0                                          sg13g2_inv_1
cdivload div8_load 0    2f

* bank drivers, non-inverting kit buffers
xdrive  code0 code1 code2 code3 code4 b0 b1 b2 b3 b4 vdd 0              bench_bankdrive

* hold reference, which the hold switch also puts on vtune
vmid    vmid_s  0       0.6
rmid    vmid_s  vmid    100

* hold switch: kit transmission gate
xholdb  hold_b  hold    vdd 0                                          sg13g2_inv_1
xtgn    vtune   hold    vmid  0    sg13_lv_nmos w=2u l=0.13u ng=1
xtgp    vtune   hold_b  vmid  vdd  sg13_lv_pmos w=4u l=0.13u ng=1
cfilter vtune   0       10p

* calibration logic through d_cosim; each vector takes its top bit first
abridge [n11 n10 n9 n8 n7 n6 n5 n4 n3 n2 n1 n0 recal en_in rst_n div8 ref]
+       [dn11 dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 drecal den drst ddiv8 dref]
+       tologic
acal    [dn11 dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 drecal den drst ddiv8 dref]
+       [ddone dhold dcode4 dcode3 dcode2 dcode1 dcode0] cal
aout    [ddone dhold dcode4 dcode3 dcode2 dcode1 dcode0]
+       [done hold code4 code3 code2 code1 code0] toanalog
cdone   done    0       5f

.model  tologic  adc_bridge in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=40p fall_delay=40p
.model  toanalog dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f
+                           t_rise=80p t_fall=80p
