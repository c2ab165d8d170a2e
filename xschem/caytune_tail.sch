v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {caytune_tail   NMOS tail mirror, stepped by b2, b3 and b4} -160 -360 0 0 0.4 0.4 {}
C {ipin.sym} -140 -320 0 0 {name=p1 lab=iref}
C {ipin.sym} -140 -300 0 0 {name=p2 lab=en}
C {ipin.sym} -140 -280 0 0 {name=p8 lab=b2}
C {ipin.sym} -140 -260 0 0 {name=p6 lab=b3}
C {ipin.sym} -140 -240 0 0 {name=p7 lab=b4}
C {iopin.sym} -140 -220 0 0 {name=p3 lab=src}
C {iopin.sym} -140 -200 0 0 {name=p4 lab=vdd}
C {iopin.sym} -140 -180 0 0 {name=p5 lab=vss}
T {series transmission gate: opens iref when en is low,
so the reference stops at the rail; the PMOS half passes the 0.6 V gate level} 40 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -120 0 0 {name=MS l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -150 0 1 {name=l1 lab=iref}
C {lab_pin.sym} -20 -120 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 -90 0 1 {name=l3 lab=gate}
C {lab_pin.sym} 20 -120 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -120 0 0 {name=MSP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -150 0 1 {name=l25 lab=iref}
C {lab_pin.sym} 280 -120 0 0 {name=l26 lab=enb}
C {lab_pin.sym} 320 -90 0 1 {name=l27 lab=gate}
C {lab_pin.sym} 320 -120 0 1 {name=l28 lab=vdd}
T {reference, 4 / 0.5 um: long channel for matching, low enough Vgs for the tail's headroom} 40 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 20 0 0 {name=MR l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -10 0 1 {name=l5 lab=gate}
C {lab_pin.sym} -20 20 0 0 {name=l6 lab=gate}
C {lab_pin.sym} 20 50 0 1 {name=l7 lab=footr}
C {lab_pin.sym} 20 20 0 1 {name=l8 lab=vss}
T {base, 24 fingers of the reference: 2.4 mA, sized for code 0 at fast and cold;
the steps add up to 3.8 mA at code 31} 340 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 20 0 0 {name=MT l=0.5u w=96u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -10 0 1 {name=l9 lab=src}
C {lab_pin.sym} 280 20 0 0 {name=l10 lab=gate}
C {lab_pin.sym} 320 50 0 1 {name=l11 lab=foot}
C {lab_pin.sym} 320 20 0 1 {name=l12 lab=vss}
T {clamp: holds the mirror gate at vss in power-down} 40 120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 180 0 0 {name=MC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 150 0 1 {name=l13 lab=gate}
C {lab_pin.sym} -20 180 0 0 {name=l14 lab=enb}
C {lab_pin.sym} 20 210 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 180 0 1 {name=l16 lab=vss}
T {enable inverter} 340 120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 180 0 0 {name=MIP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 150 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 280 180 0 0 {name=l18 lab=en}
C {lab_pin.sym} 320 210 0 1 {name=l19 lab=enb}
C {lab_pin.sym} 320 180 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=MIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l21 lab=enb}
C {lab_pin.sym} 280 300 0 0 {name=l22 lab=en}
C {lab_pin.sym} 320 330 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 320 300 0 1 {name=l24 lab=vss}
T {b3 step, 4 fingers} 640 -280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=MT3 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l45 lab=d3}
C {lab_pin.sym} 580 -200 0 0 {name=l46 lab=gate}
C {lab_pin.sym} 620 -170 0 1 {name=l47 lab=foot}
C {lab_pin.sym} 620 -200 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -200 0 0 {name=MB3 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -230 0 1 {name=l49 lab=src}
C {lab_pin.sym} 880 -200 0 0 {name=l50 lab=b3}
C {lab_pin.sym} 920 -170 0 1 {name=l51 lab=d3}
C {lab_pin.sym} 920 -200 0 1 {name=l52 lab=vss}
T {b4 step, 8 fingers: with b2 and b3 the current rises 0.2 mA every fourth code,
so no code boundary moves the amplitude, and with it the varactor, by much} 640 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 20 0 0 {name=MT4 l=0.5u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -10 0 1 {name=l29 lab=d4}
C {lab_pin.sym} 580 20 0 0 {name=l30 lab=gate}
C {lab_pin.sym} 620 50 0 1 {name=l31 lab=foot}
C {lab_pin.sym} 620 20 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -120 0 0 {name=MB4 l=0.13u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -150 0 1 {name=l33 lab=src}
C {lab_pin.sym} 580 -120 0 0 {name=l34 lab=b4}
C {lab_pin.sym} 620 -90 0 1 {name=l35 lab=d4}
C {lab_pin.sym} 620 -120 0 1 {name=l36 lab=vss}
T {b2 step, 2 fingers} 640 120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MT2 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l37 lab=d2}
C {lab_pin.sym} 580 300 0 0 {name=l38 lab=gate}
C {lab_pin.sym} 620 330 0 1 {name=l39 lab=foot}
C {lab_pin.sym} 620 300 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 180 0 0 {name=MB2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 150 0 1 {name=l41 lab=src}
C {lab_pin.sym} 580 180 0 0 {name=l42 lab=b2}
C {lab_pin.sym} 620 210 0 1 {name=l43 lab=d2}
C {lab_pin.sym} 620 180 0 1 {name=l44 lab=vss}
T {foot switches: the off mirror leaks 1.5 uA at fast through its drains, and en opens its
sources; 192 / 8 um keeps both feet near 10 mV and at the mirror ratio} 940 120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=MF l=0.13u w=192u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l53 lab=foot}
C {lab_pin.sym} 880 200 0 0 {name=l54 lab=en}
C {lab_pin.sym} 920 230 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 920 200 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 320 0 0 {name=MFR l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 290 0 1 {name=l57 lab=footr}
C {lab_pin.sym} 880 320 0 0 {name=l58 lab=en}
C {lab_pin.sym} 920 350 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 920 320 0 1 {name=l60 lab=vss}
