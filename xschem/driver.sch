v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
driver.sch  Back-terminated 50 ohm output driver
--------------------------------------------------------} -40 -420 0 0 0.4 0.4 {}
C {ipin.sym} -40 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -40 -260 0 0 {name=p2 lab=inn}
C {opin.sym} -40 -220 0 0 {name=p3 lab=outp}
C {opin.sym} -40 -180 0 0 {name=p4 lab=outn}
C {ipin.sym} -40 -140 0 0 {name=p5 lab=vbn}
C {iopin.sym} -40 -100 0 0 {name=p6 lab=vccs}
C {iopin.sym} -40 -60 0 0 {name=p7 lab=vee}
T {--------------------------------------------------------
Back-termination
--------------------------------------------------------} 320 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 480 -100 0 0 {name=R1 w=10e-6 l=1.66e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 -130 0 1 {name=l1 lab=vccs}
C {lab_pin.sym} 480 -70 0 0 {name=l2 lab=outp}
T {50 ohm: matches the line,
4 mA gives 2.3 V common mode} 530 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 -100 0 0 {name=R2 w=10e-6 l=1.66e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -130 0 1 {name=l3 lab=vccs}
C {lab_pin.sym} 960 -70 0 0 {name=l4 lab=outn}
T {50 ohm, matched to R1} 1010 -170 0 0 0.2 0.2 {}
T {--------------------------------------------------------
Cascodes
--------------------------------------------------------} 320 60 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 480 200 0 0 {name=Q11 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 500 170 0 1 {name=l5 lab=outn}
C {lab_pin.sym} 460 200 0 0 {name=l6 lab=vccs}
C {lab_pin.sym} 500 230 0 1 {name=l7 lab=ca}
C {lab_pin.sym} 500 200 0 1 {name=l8 lab=vee}
T {Nx 10, base on vccs: holds the pair's collectors
one V_BE below vccs, so the pair sees
vccs minus the input level, about 0.45 V} 530 120 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 960 200 0 0 {name=Q12 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 980 170 0 1 {name=l9 lab=outp}
C {lab_pin.sym} 940 200 0 0 {name=l10 lab=vccs}
C {lab_pin.sym} 980 230 0 1 {name=l11 lab=cb}
C {lab_pin.sym} 980 200 0 1 {name=l12 lab=vee}
T {Nx 10, matched to Q11} 1010 120 0 0 0.2 0.2 {}
T {--------------------------------------------------------
Switching pair
--------------------------------------------------------} 320 300 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 480 440 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 500 410 0 1 {name=l13 lab=ca}
C {lab_pin.sym} 460 440 0 0 {name=l14 lab=inp}
C {lab_pin.sym} 500 470 0 1 {name=l15 lab=ea}
C {lab_pin.sym} 500 440 0 1 {name=l16 lab=vee}
T {Nx 10: 0.4 mA per Nx at balance} 530 370 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 960 440 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 980 410 0 1 {name=l17 lab=cb}
C {lab_pin.sym} 940 440 0 0 {name=l18 lab=inn}
C {lab_pin.sym} 980 470 0 1 {name=l19 lab=eb}
C {lab_pin.sym} 980 440 0 1 {name=l20 lab=vee}
T {Nx 10, separate instance for matching} 1010 370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 510 620 0 0 {name=R3 w=40e-6 l=0.5e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 510 590 0 1 {name=l21 lab=ea}
C {lab_pin.sym} 510 650 0 0 {name=l22 lab=tail}
T {RE 5 ohm: sets the gain near 1.6} 560 550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 990 620 0 0 {name=R4 w=40e-6 l=0.5e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 990 590 0 1 {name=l23 lab=eb}
C {lab_pin.sym} 990 650 0 0 {name=l24 lab=tail}
T {RE 5 ohm} 1040 550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 620 0 0 {name=RT w=20e-6 l=0.88e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 590 0 1 {name=l25 lab=tail}
C {lab_pin.sym} 1300 650 0 0 {name=l26 lab=sink}
T {RT 15 ohm: drops 0.12 V of the raised
input level, so the sinks stay below
1.3 V V_CE at ff and 2.625 V} 1350 550 0 0 0.2 0.2 {}
T {--------------------------------------------------------
Tail, 8 mA
--------------------------------------------------------} 1440 300 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 1600 440 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1620 410 0 1 {name=l27 lab=sink}
C {lab_pin.sym} 1580 440 0 0 {name=l28 lab=vbn}
C {lab_pin.sym} 1620 470 0 1 {name=l29 lab=s1}
C {lab_pin.sym} 1620 440 0 1 {name=l30 lab=vee}
C {sg13g2_pr/rppd.sym} 1630 620 0 0 {name=R5 w=1e-6 l=7.44e-6 model=rppd body=vee spiceprefix=X b=0 m=10}
C {lab_pin.sym} 1630 590 0 1 {name=l31 lab=s1}
C {lab_pin.sym} 1630 650 0 0 {name=l32 lab=vee}
C {sg13g2_pr/npn13G2.sym} 2000 440 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 2020 410 0 1 {name=l33 lab=sink}
C {lab_pin.sym} 1980 440 0 0 {name=l34 lab=vbn}
C {lab_pin.sym} 2020 470 0 1 {name=l35 lab=s2}
C {lab_pin.sym} 2020 440 0 1 {name=l36 lab=vee}
C {sg13g2_pr/rppd.sym} 2030 620 0 0 {name=R6 w=1e-6 l=7.44e-6 model=rppd body=vee spiceprefix=X b=0 m=10}
C {lab_pin.sym} 2030 590 0 1 {name=l37 lab=s2}
C {lab_pin.sym} 2030 650 0 0 {name=l38 lab=vee}
C {sg13g2_pr/npn13G2.sym} 2400 440 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 2420 410 0 1 {name=l39 lab=sink}
C {lab_pin.sym} 2380 440 0 0 {name=l40 lab=vbn}
C {lab_pin.sym} 2420 470 0 1 {name=l41 lab=s3}
C {lab_pin.sym} 2420 440 0 1 {name=l42 lab=vee}
C {sg13g2_pr/rppd.sym} 2430 620 0 0 {name=R7 w=1e-6 l=7.44e-6 model=rppd body=vee spiceprefix=X b=0 m=10}
C {lab_pin.sym} 2430 590 0 1 {name=l43 lab=s3}
C {lab_pin.sym} 2430 650 0 0 {name=l44 lab=vee}
C {sg13g2_pr/npn13G2.sym} 2800 440 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 2820 410 0 1 {name=l45 lab=sink}
C {lab_pin.sym} 2780 440 0 0 {name=l46 lab=vbn}
C {lab_pin.sym} 2820 470 0 1 {name=l47 lab=s4}
C {lab_pin.sym} 2820 440 0 1 {name=l48 lab=vee}
C {sg13g2_pr/rppd.sym} 2830 620 0 0 {name=R8 w=1e-6 l=7.44e-6 model=rppd body=vee spiceprefix=X b=0 m=10}
C {lab_pin.sym} 2830 590 0 1 {name=l49 lab=s4}
C {lab_pin.sym} 2830 650 0 0 {name=l50 lab=vee}
C {sg13g2_pr/npn13G2.sym} 3200 440 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 3220 410 0 1 {name=l51 lab=sink}
C {lab_pin.sym} 3180 440 0 0 {name=l52 lab=vbn}
C {lab_pin.sym} 3220 470 0 1 {name=l53 lab=s5}
C {lab_pin.sym} 3220 440 0 1 {name=l54 lab=vee}
C {sg13g2_pr/rppd.sym} 3230 620 0 0 {name=R9 w=1e-6 l=7.44e-6 model=rppd body=vee spiceprefix=X b=0 m=10}
C {lab_pin.sym} 3230 590 0 1 {name=l55 lab=s5}
C {lab_pin.sym} 3230 650 0 0 {name=l56 lab=vee}
C {sg13g2_pr/npn13G2.sym} 3600 440 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 3620 410 0 1 {name=l57 lab=sink}
C {lab_pin.sym} 3580 440 0 0 {name=l58 lab=vbn}
C {lab_pin.sym} 3620 470 0 1 {name=l59 lab=s6}
C {lab_pin.sym} 3620 440 0 1 {name=l60 lab=vee}
C {sg13g2_pr/rppd.sym} 3630 620 0 0 {name=R10 w=1e-6 l=7.44e-6 model=rppd body=vee spiceprefix=X b=0 m=10}
C {lab_pin.sym} 3630 590 0 1 {name=l61 lab=s6}
C {lab_pin.sym} 3630 650 0 0 {name=l62 lab=vee}
C {sg13g2_pr/npn13G2.sym} 4000 440 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 4020 410 0 1 {name=l63 lab=sink}
C {lab_pin.sym} 3980 440 0 0 {name=l64 lab=vbn}
C {lab_pin.sym} 4020 470 0 1 {name=l65 lab=s7}
C {lab_pin.sym} 4020 440 0 1 {name=l66 lab=vee}
C {sg13g2_pr/rppd.sym} 4030 620 0 0 {name=R11 w=1e-6 l=7.44e-6 model=rppd body=vee spiceprefix=X b=0 m=10}
C {lab_pin.sym} 4030 590 0 1 {name=l67 lab=s7}
C {lab_pin.sym} 4030 650 0 0 {name=l68 lab=vee}
C {sg13g2_pr/npn13G2.sym} 4400 440 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 4420 410 0 1 {name=l69 lab=sink}
C {lab_pin.sym} 4380 440 0 0 {name=l70 lab=vbn}
C {lab_pin.sym} 4420 470 0 1 {name=l71 lab=s8}
C {lab_pin.sym} 4420 440 0 1 {name=l72 lab=vee}
C {sg13g2_pr/rppd.sym} 4430 620 0 0 {name=R12 w=1e-6 l=7.44e-6 model=rppd body=vee spiceprefix=X b=0 m=10}
C {lab_pin.sym} 4430 590 0 1 {name=l73 lab=s8}
C {lab_pin.sym} 4430 650 0 0 {name=l74 lab=vee}
T {Q3 to Q10: Nx 10 at 0.1 mA per Nx, 1 mA each} 1650 370 0 0 0.2 0.2 {}
T {R5 to R12: 200 ohm, ten 2 kohm units
that track the vbn reference} 1680 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2880 -200 0 0 {name=C6 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2880 -230 0 1 {name=l75 lab=vbn}
C {lab_pin.sym} 2880 -170 0 0 {name=l76 lab=vee}
T {1 pF local bypass: the tail steps
kick vbn through the sink C_bc} 2930 -270 0 0 0.2 0.2 {}
T {--------------------------------------------------------
Wire loads
--------------------------------------------------------} 1440 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 1600 -200 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1600 -230 0 1 {name=l77 lab=inp}
C {lab_pin.sym} 1600 -170 0 0 {name=l78 lab=vee}
T {estimated routing to the post-amplifier and pads} 1650 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1840 -200 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1840 -230 0 1 {name=l79 lab=inn}
C {lab_pin.sym} 1840 -170 0 0 {name=l80 lab=vee}
C {sg13g2_pr/cap_cpara.sym} 2080 -200 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2080 -230 0 1 {name=l81 lab=outp}
C {lab_pin.sym} 2080 -170 0 0 {name=l82 lab=vee}
C {sg13g2_pr/cap_cpara.sym} 2320 -200 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2320 -230 0 1 {name=l83 lab=outn}
C {lab_pin.sym} 2320 -170 0 0 {name=l84 lab=vee}
C {sg13g2_pr/cap_cpara.sym} 2560 -200 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2560 -230 0 1 {name=l85 lab=tail}
C {lab_pin.sym} 2560 -170 0 0 {name=l86 lab=vee}
C {sg13g2_pr/cap_cpara.sym} 1600 -40 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1600 -70 0 1 {name=l87 lab=ca}
C {lab_pin.sym} 1600 -10 0 0 {name=l88 lab=vee}
C {sg13g2_pr/cap_cpara.sym} 1840 -40 0 0 {name=C8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1840 -70 0 1 {name=l89 lab=cb}
C {lab_pin.sym} 1840 -10 0 0 {name=l90 lab=vee}
C {sg13g2_pr/cap_cpara.sym} 2080 -40 0 0 {name=C9 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2080 -70 0 1 {name=l91 lab=sink}
C {lab_pin.sym} 2080 -10 0 0 {name=l92 lab=vee}
T {ca and cb abut the cascodes; sink spans the eight tails} 1650 -110 0 0 0.2 0.2 {}
