v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {caytune_varactor   PMOS inversion-mode varactor pair with gate bias} -160 -360 0 0 0.4 0.4 {}
C {iopin.sym} -140 -300 0 0 {name=p1 lab=outp}
C {iopin.sym} -140 -280 0 0 {name=p2 lab=outn}
C {ipin.sym} -140 -260 0 0 {name=p3 lab=vtune}
C {ipin.sym} -140 -240 0 0 {name=p6 lab=en}
C {iopin.sym} -140 -220 0 0 {name=p4 lab=vdd}
C {iopin.sym} -140 -200 0 0 {name=p5 lab=vss}
T {coupling 20 x 20 um, 0.6 pF: about 2.5 times the varactor's inverted capacitance} 40 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 -120 0 0 {name=CCP model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -150 0 0 {name=l1 lab=outp}
C {lab_pin.sym} 0 -90 0 0 {name=l2 lab=gp}
C {sg13g2_pr/cap_cmim.sym} 300 -120 0 0 {name=CCN model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -150 0 0 {name=l3 lab=outn}
C {lab_pin.sym} 300 -90 0 0 {name=l4 lab=gn}
T {24 um / 8 fingers, 1 um: two band steps of span on the drawn core, Kvco at code 0 under 150 MHz/V at slow;
source and drain on vtune, n-well on vdd} 40 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 20 0 0 {name=MVP l=1u w=24u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -10 0 1 {name=l5 lab=vtune}
C {lab_pin.sym} -20 20 0 0 {name=l6 lab=gp}
C {lab_pin.sym} 20 50 0 1 {name=l7 lab=vtune}
C {lab_pin.sym} 20 20 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 20 0 0 {name=MVN l=1u w=24u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -10 0 1 {name=l9 lab=vtune}
C {lab_pin.sym} 280 20 0 0 {name=l10 lab=gn}
C {lab_pin.sym} 320 50 0 1 {name=l11 lab=vtune}
C {lab_pin.sym} 320 20 0 1 {name=l12 lab=vdd}
T {rppd 0.5 x 8 um, 4.3 kohm: gate RC 4 ns with 0.9 pF on the gate} 40 120 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 180 0 0 {name=RP w=0.5e-6 l=8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 150 0 0 {name=l13 lab=gp}
C {lab_pin.sym} 0 210 0 0 {name=l14 lab=bias}
C {sg13g2_pr/rppd.sym} 300 180 0 0 {name=RN w=0.5e-6 l=8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 150 0 0 {name=l15 lab=gn}
C {lab_pin.sym} 300 210 0 0 {name=l16 lab=bias}
T {gate bias, vdd / 12: the threshold falls when hot and fast, so the gates sit 0.1 V up
to keep 0.6 to 0.9 V tuning there; 22 k over 2 k, 50 uA, 7 ns to settle at a wake} 640 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 600 -120 0 0 {name=RB1 w=0.5e-6 l=42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -150 0 0 {name=l17 lab=top}
C {lab_pin.sym} 600 -90 0 0 {name=l18 lab=bias}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RB2 w=0.5e-6 l=3.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l19 lab=bias}
C {lab_pin.sym} 600 30 0 0 {name=l20 lab=vss}
T {switch: opens the divider in power-down, where the bias rests at vss} 640 80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 160 0 0 {name=MBS l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 130 0 1 {name=l21 lab=top}
C {lab_pin.sym} 580 160 0 0 {name=l22 lab=enb}
C {lab_pin.sym} 620 190 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 620 160 0 1 {name=l24 lab=vdd}
T {enable inverter} 640 240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=MIP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 580 300 0 0 {name=l26 lab=en}
C {lab_pin.sym} 620 330 0 1 {name=l27 lab=enb}
C {lab_pin.sym} 620 300 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 420 0 0 {name=MIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 390 0 1 {name=l29 lab=enb}
C {lab_pin.sym} 580 420 0 0 {name=l30 lab=en}
C {lab_pin.sym} 620 450 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 620 420 0 1 {name=l32 lab=vss}
