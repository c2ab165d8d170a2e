v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {caytune_pair   cross-coupled NMOS pair} -160 -300 0 0 0.4 0.4 {}
C {iopin.sym} -140 -240 0 0 {name=p1 lab=outp}
C {iopin.sym} -140 -220 0 0 {name=p2 lab=outn}
C {iopin.sym} -140 -200 0 0 {name=p3 lab=src}
C {iopin.sym} -140 -180 0 0 {name=p4 lab=vss}
T {24 um / 12 fingers, 0.13 um: 14 mS each at slow with 1.35 mA,
twice the tank loss at code 31} 80 -150 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -60 0 0 {name=M1 l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l1 lab=outp}
C {lab_pin.sym} -20 -60 0 0 {name=l2 lab=outn}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=src}
C {lab_pin.sym} 20 -60 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -60 0 0 {name=M2 l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -90 0 1 {name=l5 lab=outn}
C {lab_pin.sym} 180 -60 0 0 {name=l6 lab=outp}
C {lab_pin.sym} 220 -30 0 1 {name=l7 lab=src}
C {lab_pin.sym} 220 -60 0 1 {name=l8 lab=vss}
