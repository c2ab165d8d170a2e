* a short extraction-like netlist of caytune_buffer, for tests of buffer_loop.py
.subckt caytune_inverter a y vdd vss
X1 y a vdd vdd sg13_lv_pmos w=2u l=0.13u
X2 y a vss vss sg13_lv_nmos w=1u l=0.13u
.ends
.subckt caytune_buffer inp inn en clk vdd vss
X17 gn inn cap_cmim l=9u w=9u
X71 net_a o1p vss rppd l=13.34u w=0.5u
X72 net_b o1n vss rppd l=13.34u w=0.5u
X93 gp inp cap_cmim l=9u w=9u
X104 gp net_a vss rppd l=26.68u w=0.5u
X106 gn net_b vss rppd l=26.68u w=0.5u
XF1 o1p gp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=6
+ ad=3.8e-13 as=4.8e-13
XF2 o1p gp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=6
XF3 o1p_dummy o1p vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
C0 o1p vss 1.2e-15
.ends
