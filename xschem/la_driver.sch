v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
la_driver.sch - CML output driver, 50 ohm back-terminated
--------------------------------------------------------} 0 -400 0 0 0.4 0.4 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 -260 0 0 {name=p2 lab=inn}
C {opin.sym} -300 -220 0 0 {name=p3 lab=outp}
C {opin.sym} -300 -180 0 0 {name=p4 lab=outn}
C {ipin.sym} -300 -140 0 0 {name=p5 lab=vbn}
C {iopin.sym} -300 -100 0 1 {name=p6 lab=vccs}
C {iopin.sym} -300 -60 0 1 {name=p7 lab=vee}
T {--------------------------------------------------------
Back-termination and switching pair
--------------------------------------------------------} 0 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 -140 0 0 {name=RP w=10e-6 l=1.66e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -170 0 1 {name=l1 lab=vccs}
C {lab_pin.sym} 0 -110 0 1 {name=l2 lab=outp}
C {sg13g2_pr/rppd.sym} 120 -140 0 0 {name=RN w=10e-6 l=1.66e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 -170 0 1 {name=l3 lab=vccs}
C {lab_pin.sym} 120 -110 0 1 {name=l4 lab=outn}
T {RP, RN: 50 ohm to vccs, 6 mA a side puts
the outputs 0.3 V below vccs} 0 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 320 -140 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 340 -170 0 1 {name=l5 lab=outn}
C {lab_pin.sym} 300 -140 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 340 -110 0 1 {name=l7 lab=emitter_p}
C {lab_pin.sym} 340 -140 0 1 {name=l8 lab=vee}
C {sg13g2_pr/npn13G2.sym} 480 -140 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 500 -170 0 1 {name=l9 lab=outp}
C {lab_pin.sym} 460 -140 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 500 -110 0 1 {name=l11 lab=emitter_n}
C {lab_pin.sym} 500 -140 0 1 {name=l12 lab=vee}
C {sg13g2_pr/rppd.sym} 340 -20 0 0 {name=RE1 w=40e-6 l=1.28e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 -50 0 1 {name=l13 lab=emitter_p}
C {lab_pin.sym} 340 10 0 1 {name=l14 lab=tail}
C {sg13g2_pr/rppd.sym} 500 -20 0 0 {name=RE2 w=40e-6 l=1.28e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -50 0 1 {name=l15 lab=emitter_n}
C {lab_pin.sym} 500 10 0 1 {name=l16 lab=tail}
C {sg13g2_pr/rppd.sym} 660 -20 0 0 {name=RT w=20e-6 l=0.66e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 -50 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 660 10 0 1 {name=l18 lab=sink}
T {Q1, Q2: Nx 6, 1 mA per Nx at balance, kept small
because their input capacitance loads the last stage.
RE1, RE2: 10 ohm, trade spare gain for bandwidth} 320 -260 0 0 0.2 0.2 {}
T {RT: 12 ohm drops 0.14 V, so the sink stays
below 1.5 V of V_CE when an input sits at vccs} 660 40 0 0 0.2 0.2 {}
T {--------------------------------------------------------
Tail, 12 mA
--------------------------------------------------------} 0 160 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 300 0 0 {name=QT1 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 20 270 0 1 {name=l19 lab=sink}
C {lab_pin.sym} -20 300 0 0 {name=l20 lab=vbn}
C {lab_pin.sym} 20 330 0 1 {name=l21 lab=sink_e1}
C {lab_pin.sym} 20 300 0 1 {name=l22 lab=vee}
C {sg13g2_pr/rppd.sym} 20 400 0 0 {name=RT1 w=1e-6 l=7.44e-6 model=rppd body=vee spiceprefix=X b=0 m=10}
C {lab_pin.sym} 20 370 0 1 {name=l23 lab=sink_e1}
C {lab_pin.sym} 20 430 0 1 {name=l24 lab=vee}
C {sg13g2_pr/npn13G2.sym} 160 300 0 0 {name=QT2 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 180 270 0 1 {name=l25 lab=sink}
C {lab_pin.sym} 140 300 0 0 {name=l26 lab=vbn}
C {lab_pin.sym} 180 330 0 1 {name=l27 lab=sink_e2}
C {lab_pin.sym} 180 300 0 1 {name=l28 lab=vee}
C {sg13g2_pr/rppd.sym} 180 400 0 0 {name=RT2 w=1e-6 l=7.44e-6 model=rppd body=vee spiceprefix=X b=0 m=10}
C {lab_pin.sym} 180 370 0 1 {name=l29 lab=sink_e2}
C {lab_pin.sym} 180 430 0 1 {name=l30 lab=vee}
C {sg13g2_pr/npn13G2.sym} 320 300 0 0 {name=QT3 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 340 270 0 1 {name=l31 lab=sink}
C {lab_pin.sym} 300 300 0 0 {name=l32 lab=vbn}
C {lab_pin.sym} 340 330 0 1 {name=l33 lab=sink_e3}
C {lab_pin.sym} 340 300 0 1 {name=l34 lab=vee}
C {sg13g2_pr/rppd.sym} 340 400 0 0 {name=RT3 w=1e-6 l=7.44e-6 model=rppd body=vee spiceprefix=X b=0 m=10}
C {lab_pin.sym} 340 370 0 1 {name=l35 lab=sink_e3}
C {lab_pin.sym} 340 430 0 1 {name=l36 lab=vee}
C {sg13g2_pr/npn13G2.sym} 480 300 0 0 {name=QT4 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 500 270 0 1 {name=l37 lab=sink}
C {lab_pin.sym} 460 300 0 0 {name=l38 lab=vbn}
C {lab_pin.sym} 500 330 0 1 {name=l39 lab=sink_e4}
C {lab_pin.sym} 500 300 0 1 {name=l40 lab=vee}
C {sg13g2_pr/rppd.sym} 500 400 0 0 {name=RT4 w=1e-6 l=7.44e-6 model=rppd body=vee spiceprefix=X b=0 m=10}
C {lab_pin.sym} 500 370 0 1 {name=l41 lab=sink_e4}
C {lab_pin.sym} 500 430 0 1 {name=l42 lab=vee}
C {sg13g2_pr/npn13G2.sym} 640 300 0 0 {name=QT5 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 660 270 0 1 {name=l43 lab=sink}
C {lab_pin.sym} 620 300 0 0 {name=l44 lab=vbn}
C {lab_pin.sym} 660 330 0 1 {name=l45 lab=sink_e5}
C {lab_pin.sym} 660 300 0 1 {name=l46 lab=vee}
C {sg13g2_pr/rppd.sym} 660 400 0 0 {name=RT5 w=1e-6 l=7.44e-6 model=rppd body=vee spiceprefix=X b=0 m=10}
C {lab_pin.sym} 660 370 0 1 {name=l47 lab=sink_e5}
C {lab_pin.sym} 660 430 0 1 {name=l48 lab=vee}
C {sg13g2_pr/npn13G2.sym} 800 300 0 0 {name=QT6 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 820 270 0 1 {name=l49 lab=sink}
C {lab_pin.sym} 780 300 0 0 {name=l50 lab=vbn}
C {lab_pin.sym} 820 330 0 1 {name=l51 lab=sink_e6}
C {lab_pin.sym} 820 300 0 1 {name=l52 lab=vee}
C {sg13g2_pr/rppd.sym} 820 400 0 0 {name=RT6 w=1e-6 l=7.44e-6 model=rppd body=vee spiceprefix=X b=0 m=10}
C {lab_pin.sym} 820 370 0 1 {name=l53 lab=sink_e6}
C {lab_pin.sym} 820 430 0 1 {name=l54 lab=vee}
C {sg13g2_pr/npn13G2.sym} 960 300 0 0 {name=QT7 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 980 270 0 1 {name=l55 lab=sink}
C {lab_pin.sym} 940 300 0 0 {name=l56 lab=vbn}
C {lab_pin.sym} 980 330 0 1 {name=l57 lab=sink_e7}
C {lab_pin.sym} 980 300 0 1 {name=l58 lab=vee}
C {sg13g2_pr/rppd.sym} 980 400 0 0 {name=RT7 w=1e-6 l=7.44e-6 model=rppd body=vee spiceprefix=X b=0 m=10}
C {lab_pin.sym} 980 370 0 1 {name=l59 lab=sink_e7}
C {lab_pin.sym} 980 430 0 1 {name=l60 lab=vee}
C {sg13g2_pr/npn13G2.sym} 1120 300 0 0 {name=QT8 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1140 270 0 1 {name=l61 lab=sink}
C {lab_pin.sym} 1100 300 0 0 {name=l62 lab=vbn}
C {lab_pin.sym} 1140 330 0 1 {name=l63 lab=sink_e8}
C {lab_pin.sym} 1140 300 0 1 {name=l64 lab=vee}
C {sg13g2_pr/rppd.sym} 1140 400 0 0 {name=RT8 w=1e-6 l=7.44e-6 model=rppd body=vee spiceprefix=X b=0 m=10}
C {lab_pin.sym} 1140 370 0 1 {name=l65 lab=sink_e8}
C {lab_pin.sym} 1140 430 0 1 {name=l66 lab=vee}
C {sg13g2_pr/npn13G2.sym} 1280 300 0 0 {name=QT9 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1300 270 0 1 {name=l67 lab=sink}
C {lab_pin.sym} 1260 300 0 0 {name=l68 lab=vbn}
C {lab_pin.sym} 1300 330 0 1 {name=l69 lab=sink_e9}
C {lab_pin.sym} 1300 300 0 1 {name=l70 lab=vee}
C {sg13g2_pr/rppd.sym} 1300 400 0 0 {name=RT9 w=1e-6 l=7.44e-6 model=rppd body=vee spiceprefix=X b=0 m=10}
C {lab_pin.sym} 1300 370 0 1 {name=l71 lab=sink_e9}
C {lab_pin.sym} 1300 430 0 1 {name=l72 lab=vee}
C {sg13g2_pr/npn13G2.sym} 1440 300 0 0 {name=QT10 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1460 270 0 1 {name=l73 lab=sink}
C {lab_pin.sym} 1420 300 0 0 {name=l74 lab=vbn}
C {lab_pin.sym} 1460 330 0 1 {name=l75 lab=sink_e10}
C {lab_pin.sym} 1460 300 0 1 {name=l76 lab=vee}
C {sg13g2_pr/rppd.sym} 1460 400 0 0 {name=RT10 w=1e-6 l=7.44e-6 model=rppd body=vee spiceprefix=X b=0 m=10}
C {lab_pin.sym} 1460 370 0 1 {name=l77 lab=sink_e10}
C {lab_pin.sym} 1460 430 0 1 {name=l78 lab=vee}
C {sg13g2_pr/npn13G2.sym} 1600 300 0 0 {name=QT11 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1620 270 0 1 {name=l79 lab=sink}
C {lab_pin.sym} 1580 300 0 0 {name=l80 lab=vbn}
C {lab_pin.sym} 1620 330 0 1 {name=l81 lab=sink_e11}
C {lab_pin.sym} 1620 300 0 1 {name=l82 lab=vee}
C {sg13g2_pr/rppd.sym} 1620 400 0 0 {name=RT11 w=1e-6 l=7.44e-6 model=rppd body=vee spiceprefix=X b=0 m=10}
C {lab_pin.sym} 1620 370 0 1 {name=l83 lab=sink_e11}
C {lab_pin.sym} 1620 430 0 1 {name=l84 lab=vee}
C {sg13g2_pr/npn13G2.sym} 1760 300 0 0 {name=QT12 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1780 270 0 1 {name=l85 lab=sink}
C {lab_pin.sym} 1740 300 0 0 {name=l86 lab=vbn}
C {lab_pin.sym} 1780 330 0 1 {name=l87 lab=sink_e12}
C {lab_pin.sym} 1780 300 0 1 {name=l88 lab=vee}
C {sg13g2_pr/rppd.sym} 1780 400 0 0 {name=RT12 w=1e-6 l=7.44e-6 model=rppd body=vee spiceprefix=X b=0 m=10}
C {lab_pin.sym} 1780 370 0 1 {name=l89 lab=sink_e12}
C {lab_pin.sym} 1780 430 0 1 {name=l90 lab=vee}
T {QT1 to QT12: Nx 10 vbn units, 1 mA each} 0 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 300 0 0 {name=CB model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 270 0 1 {name=l91 lab=vbn}
C {lab_pin.sym} 2000 330 0 1 {name=l92 lab=vee}
T {CB: 1 pF, the tail steps kick
vbn through the sink C_bc} 2000 360 0 0 0.2 0.2 {}
T {--------------------------------------------------------
Wire loads
--------------------------------------------------------} 0 520 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 660 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 630 0 1 {name=l93 lab=outp}
C {lab_pin.sym} 0 690 0 1 {name=l94 lab=vee}
C {sg13g2_pr/cap_cpara.sym} 120 660 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 120 630 0 1 {name=l95 lab=outn}
C {lab_pin.sym} 120 690 0 1 {name=l96 lab=vee}
C {sg13g2_pr/cap_cpara.sym} 240 660 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 240 630 0 1 {name=l97 lab=inp}
C {lab_pin.sym} 240 690 0 1 {name=l98 lab=vee}
C {sg13g2_pr/cap_cpara.sym} 360 660 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 360 630 0 1 {name=l99 lab=inn}
C {lab_pin.sym} 360 690 0 1 {name=l100 lab=vee}
C {sg13g2_pr/cap_cpara.sym} 480 660 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 480 630 0 1 {name=l101 lab=sink}
C {lab_pin.sym} 480 690 0 1 {name=l102 lab=vee}
T {CW1, CW2: routing to the pads} 0 740 0 0 0.2 0.2 {}
