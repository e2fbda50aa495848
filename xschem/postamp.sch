v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
postamp.sch  Post-amplifier, cascoded emitter-coupled pair
--------------------------------------------------------} -40 -420 0 0 0.4 0.4 {}
C {ipin.sym} -40 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -40 -260 0 0 {name=p2 lab=inn}
C {opin.sym} -40 -220 0 0 {name=p3 lab=outp}
C {opin.sym} -40 -180 0 0 {name=p4 lab=outn}
C {ipin.sym} -40 -140 0 0 {name=p5 lab=vbn}
C {iopin.sym} -40 -100 0 0 {name=p6 lab=vccs}
C {iopin.sym} -40 -60 0 0 {name=p7 lab=vee}
T {--------------------------------------------------------
Loads
--------------------------------------------------------} 320 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 480 -200 0 0 {name=R1 w=10e-6 l=1.85e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 -230 0 1 {name=l1 lab=vccs}
C {lab_pin.sym} 480 -170 0 0 {name=l2 lab=top}
T {R1 55 ohm: puts the outputs 0.43 V below vccs,
so the driver pair sits near 0.45 V V_CE} 530 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -200 0 0 {name=C6 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -230 0 1 {name=l3 lab=top}
C {lab_pin.sym} 1200 -170 0 0 {name=l4 lab=vee}
T {2 pF holds the load top while the tail node slews} 1250 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 480 0 0 0 {name=R2 w=10e-6 l=3.77e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 -30 0 1 {name=l5 lab=top}
C {lab_pin.sym} 480 30 0 0 {name=l6 lab=outp}
T {RL 105 ohm: gain 1.7 at 100 MHz into the driver} 530 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 0 0 0 {name=R3 w=10e-6 l=3.77e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -30 0 1 {name=l7 lab=top}
C {lab_pin.sym} 960 30 0 0 {name=l8 lab=outn}
T {RL 105 ohm, matched to R2} 1010 -70 0 0 0.2 0.2 {}
T {--------------------------------------------------------
Cascodes
--------------------------------------------------------} 320 90 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 480 220 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 500 190 0 1 {name=l9 lab=outn}
C {lab_pin.sym} 460 220 0 0 {name=l10 lab=vcp}
C {lab_pin.sym} 500 250 0 1 {name=l11 lab=ca}
C {lab_pin.sym} 500 220 0 1 {name=l12 lab=vee}
T {Nx 4: carries 0.6 to 1 V between the pair and
the loads, so the pair stays below 1.2 V in overload} 530 150 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 960 220 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 980 190 0 1 {name=l13 lab=outp}
C {lab_pin.sym} 940 220 0 0 {name=l14 lab=vcp}
C {lab_pin.sym} 980 250 0 1 {name=l15 lab=cb}
C {lab_pin.sym} 980 220 0 1 {name=l16 lab=vee}
T {Nx 4, matched to Q7} 1010 150 0 0 0.2 0.2 {}
T {--------------------------------------------------------
Input pair
--------------------------------------------------------} 320 330 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 480 460 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 500 430 0 1 {name=l17 lab=ca}
C {lab_pin.sym} 460 460 0 0 {name=l18 lab=inp}
C {lab_pin.sym} 500 490 0 1 {name=l19 lab=ea}
C {lab_pin.sym} 500 460 0 1 {name=l20 lab=vee}
T {Nx 3: 0.67 mA per Nx at balance,
keeps the input near 17 fF} 530 390 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 960 460 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 980 430 0 1 {name=l21 lab=cb}
C {lab_pin.sym} 940 460 0 0 {name=l22 lab=inn}
C {lab_pin.sym} 980 490 0 1 {name=l23 lab=eb}
C {lab_pin.sym} 980 460 0 1 {name=l24 lab=vee}
T {Nx 3, separate instance for matching} 1010 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 510 640 0 0 {name=RD w=10e-6 l=2.4e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 510 610 0 1 {name=l25 lab=ea}
C {lab_pin.sym} 510 670 0 0 {name=l26 lab=eb}
T {RD 69 ohm between the emitters: gain and linearity} 560 570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 990 640 0 0 {name=CD model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 990 610 0 1 {name=l27 lab=ea}
C {lab_pin.sym} 990 670 0 0 {name=l28 lab=eb}
T {CD 0.15 pF: peaking zero for the ss_hot bandwidth} 1040 570 0 0 0.2 0.2 {}
T {--------------------------------------------------------
Tail, 4 mA
--------------------------------------------------------} 1440 330 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 1600 460 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1620 430 0 1 {name=l29 lab=ea}
C {lab_pin.sym} 1580 460 0 0 {name=l30 lab=vbn}
C {lab_pin.sym} 1620 490 0 1 {name=l31 lab=s1}
C {lab_pin.sym} 1620 460 0 1 {name=l32 lab=vee}
C {sg13g2_pr/rppd.sym} 1630 640 0 0 {name=R6 w=1e-6 l=7.44e-6 model=rppd body=vee spiceprefix=X b=0 m=10}
C {lab_pin.sym} 1630 610 0 1 {name=l33 lab=s1}
C {lab_pin.sym} 1630 670 0 0 {name=l34 lab=vee}
C {sg13g2_pr/npn13G2.sym} 2000 460 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 2020 430 0 1 {name=l35 lab=ea}
C {lab_pin.sym} 1980 460 0 0 {name=l36 lab=vbn}
C {lab_pin.sym} 2020 490 0 1 {name=l37 lab=s2}
C {lab_pin.sym} 2020 460 0 1 {name=l38 lab=vee}
C {sg13g2_pr/rppd.sym} 2030 640 0 0 {name=R7 w=1e-6 l=7.44e-6 model=rppd body=vee spiceprefix=X b=0 m=10}
C {lab_pin.sym} 2030 610 0 1 {name=l39 lab=s2}
C {lab_pin.sym} 2030 670 0 0 {name=l40 lab=vee}
C {sg13g2_pr/npn13G2.sym} 2400 460 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 2420 430 0 1 {name=l41 lab=eb}
C {lab_pin.sym} 2380 460 0 0 {name=l42 lab=vbn}
C {lab_pin.sym} 2420 490 0 1 {name=l43 lab=s3}
C {lab_pin.sym} 2420 460 0 1 {name=l44 lab=vee}
C {sg13g2_pr/rppd.sym} 2430 640 0 0 {name=R8 w=1e-6 l=7.44e-6 model=rppd body=vee spiceprefix=X b=0 m=10}
C {lab_pin.sym} 2430 610 0 1 {name=l45 lab=s3}
C {lab_pin.sym} 2430 670 0 0 {name=l46 lab=vee}
C {sg13g2_pr/npn13G2.sym} 2800 460 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 2820 430 0 1 {name=l47 lab=eb}
C {lab_pin.sym} 2780 460 0 0 {name=l48 lab=vbn}
C {lab_pin.sym} 2820 490 0 1 {name=l49 lab=s4}
C {lab_pin.sym} 2820 460 0 1 {name=l50 lab=vee}
C {sg13g2_pr/rppd.sym} 2830 640 0 0 {name=R9 w=1e-6 l=7.44e-6 model=rppd body=vee spiceprefix=X b=0 m=10}
C {lab_pin.sym} 2830 610 0 1 {name=l51 lab=s4}
C {lab_pin.sym} 2830 670 0 0 {name=l52 lab=vee}
T {Q3 to Q6: Nx 10 at 0.1 mA per Nx, 1 mA each, two per emitter} 1650 390 0 0 0.2 0.2 {}
T {R6 to R9: 200 ohm, ten 2 kohm units
that track the vbn reference} 1680 570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2880 -200 0 0 {name=C7 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2880 -230 0 1 {name=l53 lab=vbn}
C {lab_pin.sym} 2880 -170 0 0 {name=l54 lab=vee}
T {1 pF local bypass: the tail steps
kick vbn through the sink C_bc} 2930 -270 0 0 0.2 0.2 {}
T {--------------------------------------------------------
Cascode bias
--------------------------------------------------------} 320 760 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 480 900 0 0 {name=RB w=1e-6 l=7.44e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 870 0 1 {name=l55 lab=vccs}
C {lab_pin.sym} 480 930 0 0 {name=l56 lab=vcp}
T {RB 2 kohm: 0.1 to 0.3 mA into the stack
over supply and corner} 530 830 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 960 900 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 980 870 0 1 {name=l57 lab=vcp}
C {lab_pin.sym} 940 900 0 0 {name=l58 lab=bm}
C {lab_pin.sym} 980 930 0 1 {name=l59 lab=dm}
C {lab_pin.sym} 980 900 0 1 {name=l60 lab=vee}
C {sg13g2_pr/rppd.sym} 1120 900 0 0 {name=RM1 w=0.5e-6 l=15.3e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 870 0 1 {name=l61 lab=vcp}
C {lab_pin.sym} 1120 930 0 0 {name=l62 lab=bm}
C {sg13g2_pr/rppd.sym} 1280 900 0 0 {name=RM2 w=0.5e-6 l=51.6e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 870 0 1 {name=l63 lab=bm}
C {lab_pin.sym} 1280 930 0 0 {name=l64 lab=dm}
C {sg13g2_pr/npn13G2.sym} 960 1140 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 980 1110 0 1 {name=l65 lab=dm}
C {lab_pin.sym} 940 1140 0 0 {name=l66 lab=bd}
C {lab_pin.sym} 980 1170 0 1 {name=l67 lab=vee}
C {lab_pin.sym} 980 1140 0 1 {name=l68 lab=vee}
C {sg13g2_pr/rppd.sym} 1120 1140 0 0 {name=RM3 w=0.5e-6 l=15.3e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 1110 0 1 {name=l69 lab=dm}
C {lab_pin.sym} 1120 1170 0 0 {name=l70 lab=bd}
C {sg13g2_pr/rppd.sym} 1280 1140 0 0 {name=RM4 w=0.5e-6 l=51.6e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 1110 0 1 {name=l71 lab=bd}
C {lab_pin.sym} 1280 1170 0 0 {name=l72 lab=vee}
T {Q9 and Q10: two 1.3 V_BE multipliers (8 and 26.7 kohm)
put vcp 2.6 V_BE up, about 0.45 V above the TIA
output level, which is two V_BE, so the pair keeps
0.4 to 0.46 V V_CE from ss_cold to ff_hot.
A single 2.6 V_BE multiplier would see 2 V V_CE.} 1340 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 900 0 0 {name=C9 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2200 870 0 1 {name=l73 lab=vcp}
C {lab_pin.sym} 2200 930 0 0 {name=l74 lab=vee}
T {1 pF holds the cascode bases} 2250 830 0 0 0.2 0.2 {}
T {--------------------------------------------------------
Wire loads
--------------------------------------------------------} 1440 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 1600 -200 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1600 -230 0 1 {name=l75 lab=inp}
C {lab_pin.sym} 1600 -170 0 0 {name=l76 lab=vee}
T {estimated routing to the TIA and driver} 1650 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1840 -200 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1840 -230 0 1 {name=l77 lab=inn}
C {lab_pin.sym} 1840 -170 0 0 {name=l78 lab=vee}
C {sg13g2_pr/cap_cpara.sym} 2080 -200 0 0 {name=C3 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 2080 -230 0 1 {name=l79 lab=outp}
C {lab_pin.sym} 2080 -170 0 0 {name=l80 lab=vee}
C {sg13g2_pr/cap_cpara.sym} 2320 -200 0 0 {name=C4 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 2320 -230 0 1 {name=l81 lab=outn}
C {lab_pin.sym} 2320 -170 0 0 {name=l82 lab=vee}
C {sg13g2_pr/cap_cpara.sym} 2560 -200 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2560 -230 0 1 {name=l83 lab=ea}
C {lab_pin.sym} 2560 -170 0 0 {name=l84 lab=vee}
C {sg13g2_pr/cap_cpara.sym} 2700 -200 0 0 {name=C8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2700 -230 0 1 {name=l85 lab=eb}
C {lab_pin.sym} 2700 -170 0 0 {name=l86 lab=vee}
C {sg13g2_pr/cap_cpara.sym} 1600 -40 0 0 {name=C10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1600 -70 0 1 {name=l87 lab=ca}
C {lab_pin.sym} 1600 -10 0 0 {name=l88 lab=vee}
C {sg13g2_pr/cap_cpara.sym} 1840 -40 0 0 {name=C11 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1840 -70 0 1 {name=l89 lab=cb}
C {lab_pin.sym} 1840 -10 0 0 {name=l90 lab=vee}
C {sg13g2_pr/cap_cpara.sym} 2080 -40 0 0 {name=C12 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2080 -70 0 1 {name=l91 lab=vcp}
C {lab_pin.sym} 2080 -10 0 0 {name=l92 lab=vee}
T {ca and cb abut the cascodes; vcp runs to both} 1650 -110 0 0 0.2 0.2 {}
