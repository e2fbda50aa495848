v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
driver.sch - back-terminated 50 ohm output driver
--------------------------------------------------------} 120 -560 0 0 0.4 0.4 {}
C {ipin.sym} 200 40 0 0 {name=p1 lab=inp}
C {ipin.sym} 900 40 2 0 {name=p2 lab=inn}
C {opin.sym} 900 -150 0 0 {name=p3 lab=outp}
C {opin.sym} 200 -150 2 0 {name=p4 lab=outn}
C {ipin.sym} 960 400 0 0 {name=p5 lab=vbn}
C {iopin.sym} 120 -300 0 1 {name=p6 lab=vccs}
C {iopin.sym} 120 720 0 1 {name=p7 lab=vee}
T {--------------------------------------------------------
Back-termination, cascodes and switching pair
--------------------------------------------------------} 200 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 400 -220 0 0 {name=R2 w=10e-6 l=1.66e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 700 -220 0 0 {name=R1 w=10e-6 l=1.66e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 380 -80 0 0 {name=Q11 model=npn13G2 spiceprefix=X Nx=10}
C {sg13g2_pr/npn13G2.sym} 720 -80 0 1 {name=Q12 model=npn13G2 spiceprefix=X Nx=10}
C {sg13g2_pr/npn13G2.sym} 380 40 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=10}
C {sg13g2_pr/npn13G2.sym} 720 40 0 1 {name=Q2 model=npn13G2 spiceprefix=X Nx=10}
C {sg13g2_pr/rppd.sym} 400 130 0 0 {name=R3 w=40e-6 l=0.5e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 700 130 0 0 {name=R4 w=40e-6 l=0.5e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 550 260 0 0 {name=RT w=20e-6 l=0.88e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 -80 0 0 {name=l1 lab=vccs}
C {lab_pin.sym} 740 -80 0 1 {name=l2 lab=vccs}
C {lab_pin.sym} 400 -80 0 1 {name=l3 lab=vee}
C {lab_pin.sym} 400 40 0 1 {name=l4 lab=vee}
N 700 -80 650 -80 {lab=vee}
C {lab_pin.sym} 650 -80 0 0 {name=l5 lab=vee}
N 700 40 650 40 {lab=vee}
C {lab_pin.sym} 650 40 0 0 {name=l6 lab=vee}
N 400 -190 400 -150 {lab=outn}
N 400 -150 400 -110 {lab=outn}
N 400 -150 300 -150 {lab=outn}
N 300 -150 200 -150 {lab=outn}
N 700 -190 700 -150 {lab=outp}
N 700 -150 700 -110 {lab=outp}
N 700 -150 840 -150 {lab=outp}
N 840 -150 900 -150 {lab=outp}
N 400 -50 400 -20 {lab=ca}
N 400 -20 400 10 {lab=ca}
N 700 -50 700 -20 {lab=cb}
N 700 -20 700 10 {lab=cb}
N 200 40 250 40 {lab=inp}
N 250 40 360 40 {lab=inp}
N 900 40 840 40 {lab=inn}
N 840 40 740 40 {lab=inn}
N 400 70 400 100 {lab=ea}
N 700 70 700 100 {lab=eb}
N 400 160 400 200 {lab=tail}
N 400 200 550 200 {lab=tail}
N 550 200 700 200 {lab=tail}
N 700 200 800 200 {lab=tail}
N 700 160 700 200 {lab=tail}
N 550 200 550 230 {lab=tail}
N 700 -250 700 -300 {lab=vccs}
N 400 -250 400 -300 {lab=vccs}
C {lab_wire.sym} 400 -20 0 0 {name=l7 lab=ca}
C {lab_wire.sym} 700 -20 0 0 {name=l8 lab=cb}
C {lab_wire.sym} 400 85 0 0 {name=l9 lab=ea}
C {lab_wire.sym} 700 85 0 0 {name=l10 lab=eb}
C {lab_wire.sym} 470 200 0 0 {name=l11 lab=tail}
T {R1, R2: 50 ohm, matches the line,
4 mA gives 2.3 V common mode} 480 -280 0 0 0.2 0.2 {}
T {Q11, Q12: Nx 10, base on vccs, hold the pair's collectors
one V_BE below vccs, so the pair sees
vccs minus the input level, about 0.45 V} 940 -110 0 0 0.2 0.2 {}
T {Q1, Q2: Nx 10, separate instances for matching,
0.4 mA per Nx at balance} 940 -20 0 0 0.2 0.2 {}
T {R3, R4: RE 5 ohm, sets the gain near 1.6} 180 222 0 0 0.2 0.2 {}
T {RT 15 ohm: drops 0.12 V of the raised
input level, so the sinks stay below
1.3 V V_CE at ff and 2.625 V} 320 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 -90 0 1 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 840 -90 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 250 100 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 840 100 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 450 10 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 590 10 0 1 {name=C8 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 800 260 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
N 300 -150 300 -120 {lab=outn}
N 840 -150 840 -120 {lab=outp}
N 250 40 250 70 {lab=inp}
N 840 40 840 70 {lab=inn}
N 400 -20 450 -20 {lab=ca}
N 700 -20 590 -20 {lab=cb}
N 800 200 800 230 {lab=tail}
N 300 -60 300 -40 {lab=vee}
C {lab_pin.sym} 300 -40 0 0 {name=l12 lab=vee}
N 840 -60 840 -40 {lab=vee}
C {lab_pin.sym} 840 -40 0 0 {name=l13 lab=vee}
N 250 130 250 150 {lab=vee}
C {lab_pin.sym} 250 150 0 0 {name=l14 lab=vee}
N 840 130 840 150 {lab=vee}
C {lab_pin.sym} 840 150 0 0 {name=l15 lab=vee}
N 590 40 590 60 {lab=vee}
C {lab_pin.sym} 590 60 0 0 {name=l16 lab=vee}
N 800 290 800 310 {lab=vee}
C {lab_pin.sym} 800 310 0 0 {name=l17 lab=vee}
N 450 40 450 60 {lab=vee}
C {lab_pin.sym} 450 60 0 1 {name=l18 lab=vee}
T {C1 to C5, C7, C8: estimated routing
to the post-amplifier and pads,
ca and cb abut the cascodes} 240 360 0 0 0.2 0.2 {}
T {--------------------------------------------------------
Tail, 8 mA
--------------------------------------------------------} 1060 120 0 0 0.3 0.3 {}
N 550 290 550 330 {lab=sink}
N 550 330 1100 330 {lab=sink}
N 1100 330 1260 330 {lab=sink}
N 1260 330 1420 330 {lab=sink}
N 1420 330 1580 330 {lab=sink}
N 1580 330 1740 330 {lab=sink}
N 1740 330 1900 330 {lab=sink}
N 1900 330 2060 330 {lab=sink}
N 2060 330 2220 330 {lab=sink}
N 2220 330 2300 330 {lab=sink}
C {sg13g2_pr/npn13G2.sym} 1080 400 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=10}
C {sg13g2_pr/rppd.sym} 1100 490 0 0 {name=R5 w=1e-6 l=7.44e-6 model=rppd body=vee spiceprefix=X b=0 m=10}
C {lab_pin.sym} 1100 400 0 1 {name=l19 lab=vee}
N 1100 370 1100 330 {lab=sink}
N 1100 430 1100 460 {lab=s1}
N 1100 520 1100 720 {lab=vee}
C {lab_wire.sym} 1100 445 0 0 {name=l20 lab=s1}
N 960 400 1000 400 {lab=vbn}
N 1000 400 1060 400 {lab=vbn}
C {sg13g2_pr/npn13G2.sym} 1240 400 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=10}
C {sg13g2_pr/rppd.sym} 1260 490 0 0 {name=R6 w=1e-6 l=7.44e-6 model=rppd body=vee spiceprefix=X b=0 m=10}
C {lab_pin.sym} 1260 400 0 1 {name=l21 lab=vee}
N 1260 370 1260 330 {lab=sink}
N 1260 430 1260 460 {lab=s2}
N 1260 520 1260 720 {lab=vee}
C {lab_wire.sym} 1260 445 0 0 {name=l22 lab=s2}
C {lab_pin.sym} 1220 400 0 0 {name=l23 lab=vbn}
C {sg13g2_pr/npn13G2.sym} 1400 400 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=10}
C {sg13g2_pr/rppd.sym} 1420 490 0 0 {name=R7 w=1e-6 l=7.44e-6 model=rppd body=vee spiceprefix=X b=0 m=10}
C {lab_pin.sym} 1420 400 0 1 {name=l24 lab=vee}
N 1420 370 1420 330 {lab=sink}
N 1420 430 1420 460 {lab=s3}
N 1420 520 1420 720 {lab=vee}
C {lab_wire.sym} 1420 445 0 0 {name=l25 lab=s3}
C {lab_pin.sym} 1380 400 0 0 {name=l26 lab=vbn}
C {sg13g2_pr/npn13G2.sym} 1560 400 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=10}
C {sg13g2_pr/rppd.sym} 1580 490 0 0 {name=R8 w=1e-6 l=7.44e-6 model=rppd body=vee spiceprefix=X b=0 m=10}
C {lab_pin.sym} 1580 400 0 1 {name=l27 lab=vee}
N 1580 370 1580 330 {lab=sink}
N 1580 430 1580 460 {lab=s4}
N 1580 520 1580 720 {lab=vee}
C {lab_wire.sym} 1580 445 0 0 {name=l28 lab=s4}
C {lab_pin.sym} 1540 400 0 0 {name=l29 lab=vbn}
C {sg13g2_pr/npn13G2.sym} 1720 400 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=10}
C {sg13g2_pr/rppd.sym} 1740 490 0 0 {name=R9 w=1e-6 l=7.44e-6 model=rppd body=vee spiceprefix=X b=0 m=10}
C {lab_pin.sym} 1740 400 0 1 {name=l30 lab=vee}
N 1740 370 1740 330 {lab=sink}
N 1740 430 1740 460 {lab=s5}
N 1740 520 1740 720 {lab=vee}
C {lab_wire.sym} 1740 445 0 0 {name=l31 lab=s5}
C {lab_pin.sym} 1700 400 0 0 {name=l32 lab=vbn}
C {sg13g2_pr/npn13G2.sym} 1880 400 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=10}
C {sg13g2_pr/rppd.sym} 1900 490 0 0 {name=R10 w=1e-6 l=7.44e-6 model=rppd body=vee spiceprefix=X b=0 m=10}
C {lab_pin.sym} 1900 400 0 1 {name=l33 lab=vee}
N 1900 370 1900 330 {lab=sink}
N 1900 430 1900 460 {lab=s6}
N 1900 520 1900 720 {lab=vee}
C {lab_wire.sym} 1900 445 0 0 {name=l34 lab=s6}
C {lab_pin.sym} 1860 400 0 0 {name=l35 lab=vbn}
C {sg13g2_pr/npn13G2.sym} 2040 400 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=10}
C {sg13g2_pr/rppd.sym} 2060 490 0 0 {name=R11 w=1e-6 l=7.44e-6 model=rppd body=vee spiceprefix=X b=0 m=10}
C {lab_pin.sym} 2060 400 0 1 {name=l36 lab=vee}
N 2060 370 2060 330 {lab=sink}
N 2060 430 2060 460 {lab=s7}
N 2060 520 2060 720 {lab=vee}
C {lab_wire.sym} 2060 445 0 0 {name=l37 lab=s7}
C {lab_pin.sym} 2020 400 0 0 {name=l38 lab=vbn}
C {sg13g2_pr/npn13G2.sym} 2200 400 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=10}
C {sg13g2_pr/rppd.sym} 2220 490 0 0 {name=R12 w=1e-6 l=7.44e-6 model=rppd body=vee spiceprefix=X b=0 m=10}
C {lab_pin.sym} 2220 400 0 1 {name=l39 lab=vee}
N 2220 370 2220 330 {lab=sink}
N 2220 430 2220 460 {lab=s8}
N 2220 520 2220 720 {lab=vee}
C {lab_wire.sym} 2220 445 0 0 {name=l40 lab=s8}
C {lab_pin.sym} 2180 400 0 0 {name=l41 lab=vbn}
C {sg13g2_pr/cap_cmim.sym} 1000 460 0 0 {name=C6 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
N 1000 400 1000 430 {lab=vbn}
N 1000 490 1000 720 {lab=vee}
C {sg13g2_pr/cap_cpara.sym} 2300 390 0 0 {name=C9 model=cparasitic C=5f spiceprefix=X}
N 2300 330 2300 360 {lab=sink}
N 2300 420 2300 720 {lab=vee}
C {lab_wire.sym} 950 330 0 0 {name=l42 lab=sink}
T {Q3 to Q10: Nx 10 at 0.1 mA per Nx, 1 mA each} 1100 250 0 0 0.2 0.2 {}
T {R5 to R12: 200 ohm, ten 2 kohm units
that track the vbn reference} 1100 560 0 0 0.2 0.2 {}
T {C6: 1 pF local bypass, the tail steps
kick vbn through the sink C_bc} 880 600 0 0 0.2 0.2 {}
T {C9: sink spans
the eight tails} 2320 430 0 0 0.2 0.2 {}
N 120 -300 400 -300 {lab=vccs}
N 400 -300 700 -300 {lab=vccs}
N 120 720 1000 720 {lab=vee}
N 1000 720 1100 720 {lab=vee}
N 1100 720 1260 720 {lab=vee}
N 1260 720 1420 720 {lab=vee}
N 1420 720 1580 720 {lab=vee}
N 1580 720 1740 720 {lab=vee}
N 1740 720 1900 720 {lab=vee}
N 1900 720 2060 720 {lab=vee}
N 2060 720 2220 720 {lab=vee}
N 2220 720 2300 720 {lab=vee}
