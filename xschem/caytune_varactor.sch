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
C {ipin.sym} -140 -250 0 0 {name=p7 lab=vmid}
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
T {replica: the varactor's length and n-well on vdd, source on vmid, gate and drain on bias, so at
vtune = vmid the varactors sit at its inversion level; 144 um for 0.25 uA/um at 36 uA, the gates' level of 0.1 V at typical} 640 -260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=MRA l=1u w=72u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l17 lab=vmid}
C {lab_pin.sym} 580 -200 0 0 {name=l18 lab=bias}
C {lab_pin.sym} 620 -170 0 1 {name=l33 lab=bias}
C {lab_pin.sym} 620 -200 0 1 {name=l34 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=MRB l=1u w=72u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=l35 lab=vmid}
C {lab_pin.sym} 780 -200 0 0 {name=l36 lab=bias}
C {lab_pin.sym} 820 -170 0 1 {name=l37 lab=bias}
C {lab_pin.sym} 820 -200 0 1 {name=l38 lab=vdd}
T {sink mirror 1:1 in weak inversion, so that it holds its current down to about 60 mV on bias;
rppd 0.5 x 42 um, 22 kohm: 36 uA at typical, under 120 uA from vdd and vmid together at fast, 1.32 V} 640 20 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 600 100 0 0 {name=RREF w=0.5e-6 l=42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 70 0 0 {name=l45 lab=top}
C {lab_pin.sym} 600 130 0 0 {name=l46 lab=refn}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MREF l=1u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=l47 lab=refn}
C {lab_pin.sym} 780 100 0 0 {name=l48 lab=refn}
C {lab_pin.sym} 820 130 0 1 {name=l49 lab=reffoot}
C {lab_pin.sym} 820 100 0 1 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=MSK l=1u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=l51 lab=bias}
C {lab_pin.sym} 980 100 0 0 {name=l52 lab=refn}
C {lab_pin.sym} 1020 130 0 1 {name=l53 lab=sinkfoot}
C {lab_pin.sym} 1020 100 0 1 {name=l54 lab=vss}
T {footers: open both legs in power-down. The replica then holds bias near vmid on leakage alone,
under 1 nA from vmid at fast, 85 C; a clamp on bias would draw the replica's full current from vmid.
2 um: wider footers leak more through the sink, whose gate is then at vss} 640 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -60 0 0 {name=MFR l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -90 0 1 {name=l19 lab=reffoot}
C {lab_pin.sym} 780 -60 0 0 {name=l20 lab=en}
C {lab_pin.sym} 820 -30 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 820 -60 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -60 0 0 {name=MF l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -90 0 1 {name=l41 lab=sinkfoot}
C {lab_pin.sym} 980 -60 0 0 {name=l42 lab=en}
C {lab_pin.sym} 1020 -30 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1020 -60 0 1 {name=l44 lab=vss}
T {switch: opens the reference in power-down} 640 180 0 0 0.25 0.25 {}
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
