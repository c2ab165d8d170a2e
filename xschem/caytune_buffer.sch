v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {caytune_buffer   tank to full-swing clock, self-biased inverters} -160 -460 0 0 0.4 0.4 {}
C {ipin.sym} -140 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -140 -380 0 0 {name=p2 lab=inn}
C {ipin.sym} -140 -360 0 0 {name=p3 lab=en}
C {opin.sym} -140 -340 0 0 {name=p4 lab=clk}
C {iopin.sym} -140 -320 0 0 {name=p5 lab=vdd}
C {iopin.sym} -140 -300 0 0 {name=p6 lab=vss}
T {coupling, cmim 9 x 9 um (123 fF)
Large against the stage-1 input, so 80% of the tank swing reaches the gate at typical.
The bottom plate (MINUS) faces the tank, where its parasitic costs no swing.} 40 -380 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 -300 0 0 {name=CCP model=cap_cmim w=9e-6 l=9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -330 0 0 {name=l1 lab=gp}
C {lab_pin.sym} 0 -270 0 0 {name=l2 lab=inp}
C {sg13g2_pr/cap_cmim.sym} 300 -300 0 0 {name=CCN model=cap_cmim w=9e-6 l=9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -330 0 0 {name=l3 lab=gn}
C {lab_pin.sym} 300 -270 0 0 {name=l4 lab=inn}
T {feedback, rppd 0.5 x 40 um (20.7 kohm)
Holds stage 1 at its trip point with 75 deg of loop phase margin at the slow corner.
A longer resistor gives less margin, because it damps the stage-1 output less.} 40 -220 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 -140 0 0 {name=RFP w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -170 0 0 {name=l5 lab=gp}
C {lab_pin.sym} 0 -110 0 0 {name=l6 lab=o1p}
C {sg13g2_pr/rppd.sym} 300 -140 0 0 {name=RFN w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -170 0 0 {name=l7 lab=gn}
C {lab_pin.sym} 300 -110 0 0 {name=l8 lab=o1n}
T {stage 1, 6 / 12 um
Sized for gain at 2 GHz on the 11 uA it draws at the slow corner (129 uA at typical).
Its gate sets most of the 30 fF that each side puts on the tank.} 40 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 20 0 0 {name=MP1P l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -10 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -20 20 0 0 {name=l10 lab=gp}
C {lab_pin.sym} 20 50 0 1 {name=l11 lab=o1p}
C {lab_pin.sym} 20 20 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 20 0 0 {name=MP1N l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -10 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 280 20 0 0 {name=l14 lab=gn}
C {lab_pin.sym} 320 50 0 1 {name=l15 lab=o1n}
C {lab_pin.sym} 320 20 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 180 0 0 {name=MN1P l=0.13u w=6u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 150 0 1 {name=l17 lab=o1p}
C {lab_pin.sym} -20 180 0 0 {name=l18 lab=gp}
C {lab_pin.sym} 20 210 0 1 {name=l19 lab=f1p}
C {lab_pin.sym} 20 180 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 180 0 0 {name=MN1N l=0.13u w=6u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 150 0 1 {name=l21 lab=o1n}
C {lab_pin.sym} 280 180 0 0 {name=l22 lab=gn}
C {lab_pin.sym} 320 210 0 1 {name=l23 lab=f1n}
C {lab_pin.sym} 320 180 0 1 {name=l24 lab=vss}
T {footer, 18 um
Three times the NMOS, so that it barely moves the trip point.
It opens when en is low and cuts the bias current.} 40 260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 340 0 0 {name=MF1P l=0.13u w=18u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 310 0 1 {name=l25 lab=f1p}
C {lab_pin.sym} -20 340 0 0 {name=l26 lab=en}
C {lab_pin.sym} 20 370 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 20 340 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 340 0 0 {name=MF1N l=0.13u w=18u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 310 0 1 {name=l29 lab=f1n}
C {lab_pin.sym} 280 340 0 0 {name=l30 lab=en}
C {lab_pin.sym} 320 370 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 320 340 0 1 {name=l32 lab=vss}
T {clamp, 0.3 um
Holds the stage-1 output at vdd when en is low,
and the gate as well through the feedback resistor.} 40 420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MC1P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} -20 500 0 0 {name=l34 lab=en}
C {lab_pin.sym} 20 530 0 1 {name=l35 lab=o1p}
C {lab_pin.sym} 20 500 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 500 0 0 {name=MC1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 280 500 0 0 {name=l38 lab=en}
C {lab_pin.sym} 320 530 0 1 {name=l39 lab=o1n}
C {lab_pin.sym} 320 500 0 1 {name=l40 lab=vdd}
T {stage 2, 4 / 8 um, footer 12 um on vdd
The same current density as stage 1, so that its trip point matches the bias it receives.} 40 580 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=MP2P l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} -20 660 0 0 {name=l42 lab=o1p}
C {lab_pin.sym} 20 690 0 1 {name=l43 lab=o2p}
C {lab_pin.sym} 20 660 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 660 0 0 {name=MP2N l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 630 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 280 660 0 0 {name=l46 lab=o1n}
C {lab_pin.sym} 320 690 0 1 {name=l47 lab=o2n}
C {lab_pin.sym} 320 660 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 820 0 0 {name=MN2P l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 790 0 1 {name=l49 lab=o2p}
C {lab_pin.sym} -20 820 0 0 {name=l50 lab=o1p}
C {lab_pin.sym} 20 850 0 1 {name=l51 lab=f2p}
C {lab_pin.sym} 20 820 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 820 0 0 {name=MN2N l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 790 0 1 {name=l53 lab=o2n}
C {lab_pin.sym} 280 820 0 0 {name=l54 lab=o1n}
C {lab_pin.sym} 320 850 0 1 {name=l55 lab=f2n}
C {lab_pin.sym} 320 820 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 980 0 0 {name=MF2P l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 950 0 1 {name=l57 lab=f2p}
C {lab_pin.sym} -20 980 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 20 1010 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 20 980 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 980 0 0 {name=MF2N l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 950 0 1 {name=l61 lab=f2n}
C {lab_pin.sym} 280 980 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 320 1010 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 320 980 0 1 {name=l64 lab=vss}
T {stage 3, 4 / 8 um
Restores full swing, at fanout 2.5 into the driver.} 40 1060 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1140 0 0 {name=MP3P l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1110 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} -20 1140 0 0 {name=l66 lab=o2p}
C {lab_pin.sym} 20 1170 0 1 {name=l67 lab=o3p}
C {lab_pin.sym} 20 1140 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1140 0 0 {name=MP3N l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1110 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 280 1140 0 0 {name=l70 lab=o2n}
C {lab_pin.sym} 320 1170 0 1 {name=l71 lab=o3n}
C {lab_pin.sym} 320 1140 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=MN3P l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l73 lab=o3p}
C {lab_pin.sym} -20 1300 0 0 {name=l74 lab=o2p}
C {lab_pin.sym} 20 1330 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 20 1300 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1300 0 0 {name=MN3N l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1270 0 1 {name=l77 lab=o3n}
C {lab_pin.sym} 280 1300 0 0 {name=l78 lab=o2n}
C {lab_pin.sym} 320 1330 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 320 1300 0 1 {name=l80 lab=vss}
T {latch, 1 / 2 um, cross-coupled on o3p and o3n
Pulls the two sides' stage-3 outputs to opposite edges, so clk keeps a 50% duty where the
stages are slow and offset (slow corner, -40 C, 2.35 GHz), and holds clk at a rail until the
tank swing flips it: the prescaler never sees a mid-rail clock while the tank starts.
Its NMOS sit on a 3 um footer on en, because both o3 nodes are high in power-down.} 640 1060 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1140 0 0 {name=MLPP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1110 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 580 1140 0 0 {name=l108 lab=o3n}
C {lab_pin.sym} 620 1170 0 1 {name=l109 lab=o3p}
C {lab_pin.sym} 620 1140 0 1 {name=l110 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1300 0 0 {name=MLNP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1270 0 1 {name=l111 lab=o3p}
C {lab_pin.sym} 580 1300 0 0 {name=l112 lab=o3n}
C {lab_pin.sym} 620 1330 0 1 {name=l113 lab=flp}
C {lab_pin.sym} 620 1300 0 1 {name=l114 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1140 0 0 {name=MLPN l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1110 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 880 1140 0 0 {name=l116 lab=o3p}
C {lab_pin.sym} 920 1170 0 1 {name=l117 lab=o3n}
C {lab_pin.sym} 920 1140 0 1 {name=l118 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1300 0 0 {name=MLNN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1270 0 1 {name=l119 lab=o3n}
C {lab_pin.sym} 880 1300 0 0 {name=l120 lab=o3p}
C {lab_pin.sym} 920 1330 0 1 {name=l121 lab=fln}
C {lab_pin.sym} 920 1300 0 1 {name=l122 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1460 0 0 {name=MFLP l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1430 0 1 {name=l123 lab=flp}
C {lab_pin.sym} 580 1460 0 0 {name=l124 lab=en}
C {lab_pin.sym} 620 1490 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 620 1460 0 1 {name=l126 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1460 0 0 {name=MFLN l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1430 0 1 {name=l127 lab=fln}
C {lab_pin.sym} 880 1460 0 0 {name=l128 lab=en}
C {lab_pin.sym} 920 1490 0 1 {name=l129 lab=vss}
C {lab_pin.sym} 920 1460 0 1 {name=l130 lab=vss}
T {clk driver, 10 / 20 um
33 ps edges at the slow corner into 8 fF of wire and the prescaler gate.
clk is low when en is low.} 40 1380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1460 0 0 {name=MP4P l=0.13u w=20u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1430 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} -20 1460 0 0 {name=l82 lab=o3p}
C {lab_pin.sym} 20 1490 0 1 {name=l83 lab=clk}
C {lab_pin.sym} 20 1460 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1460 0 0 {name=MP4N l=0.13u w=20u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1430 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 280 1460 0 0 {name=l86 lab=o3n}
C {lab_pin.sym} 320 1490 0 1 {name=l87 lab=clkd}
C {lab_pin.sym} 320 1460 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1620 0 0 {name=MN4P l=0.13u w=10u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1590 0 1 {name=l89 lab=clk}
C {lab_pin.sym} -20 1620 0 0 {name=l90 lab=o3p}
C {lab_pin.sym} 20 1650 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 20 1620 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1620 0 0 {name=MN4N l=0.13u w=10u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1590 0 1 {name=l93 lab=clkd}
C {lab_pin.sym} 280 1620 0 0 {name=l94 lab=o3n}
C {lab_pin.sym} 320 1650 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 320 1620 0 1 {name=l96 lab=vss}
T {dummy load
The prescaler's first stage as a 1 / 2 um gate on clkd,
so that both chains are alike.} 340 1700 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1940 0 0 {name=MPL l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1910 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 280 1940 0 0 {name=l100 lab=clkd}
C {lab_pin.sym} 320 1970 0 1 {name=l101 lab=clkl}
C {lab_pin.sym} 320 1940 0 1 {name=l102 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2100 0 0 {name=MNL l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2070 0 1 {name=l103 lab=clkl}
C {lab_pin.sym} 280 2100 0 0 {name=l104 lab=clkd}
C {lab_pin.sym} 320 2130 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 320 2100 0 1 {name=l106 lab=vss}
