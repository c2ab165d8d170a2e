* three-finger pair half, a shorted dummy, a single device and parasitics
.subckt cell a b g vss
X0 a g b vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X3 b b b vss sg13_lv_nmos ad=0.5p pd=3u as=0.3p ps=1u w=2u l=0.13u pre_layout=0
X4 a g b vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.13u pre_layout=0
X5 a b cap_cmim l=6.3u w=6.3u
Cw0 a b 4.75e-15
Cw1 a vss 1.2e-15
.ends cell
