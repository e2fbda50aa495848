v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
postamp.sch - post-amplifier, cascoded emitter-coupled pair
--------------------------------------------------------} 0 -1180 0 0 0.4 0.4 {}
T {----------------------------------------
Cascode bias
----------------------------------------} 0 -980 0 0 0.3 0.3 {}
T {RB 2 kohm: 0.1 to 0.3 mA
into the stack over
supply and corner} 490 -750 0 0 0.2 0.2 {}
T {Q9 and Q10: two 1.3 V_BE multipliers
(8 and 26.7 kohm) put vcp 2.6 V_BE up,
about 0.45 V above the TIA output
level, which is two V_BE, so the pair
keeps 0.4 to 0.46 V V_CE from ss_cold
to ff_hot. A single 2.6 V_BE
multiplier would see 2 V V_CE.} 460 -290 0 0 0.2 0.2 {}
T {C9 1 pF holds
the cascode bases} 620 -680 0 0 0.2 0.2 {}
T {----------------------------------------
Cascoded pair and loads
----------------------------------------} 1000 -980 0 0 0.3 0.3 {}
T {R1 55 ohm: puts the outputs 0.43 V
below vccs, so the driver pair
sits near 0.45 V V_CE} 1490 -760 0 0 0.2 0.2 {}
T {C6 2 pF holds the load top
while the tail node slews} 2020 -720 0 0 0.2 0.2 {}
T {RL 105 ohm: gain 1.7
at 100 MHz into
the driver} 1250 -630 0 0 0.2 0.2 {}
T {RL 105 ohm,
matched to R2} 1850 -630 0 0 0.2 0.2 {}
T {Q7 Nx 4: carries 0.6 to 1 V
between the pair and the loads,
so the pair stays below 1.2 V
in overload} 1220 -470 0 0 0.2 0.2 {}
T {Q8 Nx 4,
matched to Q7} 1820 -470 0 0 0.2 0.2 {}
T {C3 and C4: estimated
routing to the driver} 2160 -320 0 0 0.2 0.2 {}
T {C10 to C12: ca and cb abut
the cascodes, vcp runs to both} 1920 -360 0 0 0.2 0.2 {}
T {C1 and C2: estimated
routing to the TIA} 700 -120 0 0 0.2 0.2 {}
T {Q1 Nx 3: 0.67 mA per Nx
at balance, keeps the
input near 17 fF} 1220 -270 0 0 0.2 0.2 {}
T {Q2 Nx 3, separate
instance for matching} 1820 -270 0 0 0.2 0.2 {}
T {RD 69 ohm between the
emitters: gain and linearity} 1320 -190 0 0 0.2 0.2 {}
T {CD 0.14 pF, 9.6 um square: peaking zero, sized
with RF for the ss_hot bandwidth into the LA and
the peaking at ss_cold} 1320 -60 0 0 0.2 0.2 {}
T {C5 and C8: estimated
routing of ea and eb} 1860 -150 0 0 0.2 0.2 {}
T {----------------------------------------
Tail, 4 mA
----------------------------------------} 1860 -20 0 0 0.3 0.3 {}
T {C7 1 pF local bypass:
the tail steps kick vbn
through the sink C_bc} 500 150 0 0 0.2 0.2 {}
T {Q3 to Q6: Nx 10 at 0.1 mA per Nx,
1 mA each, two per emitter} 1860 70 0 0 0.2 0.2 {}
T {R6 to R9: 200 ohm, ten 2 kohm units
that track the vbn reference} 1860 170 0 0 0.2 0.2 {}
N 0 -800 400 -800 {lab=vccs}
N 400 -800 1400 -800 {lab=vccs}
N 400 -800 400 -740 {lab=vccs}
N 1400 -800 1400 -760 {lab=vccs}
N 1400 -700 1400 -670 {lab=top}
N 400 -680 400 -620 {lab=vcp}
N 1100 -670 1400 -670 {lab=top}
N 1100 -670 1100 -640 {lab=top}
N 1400 -670 1550 -670 {lab=top}
N 1550 -670 1700 -670 {lab=top}
N 1700 -670 2000 -670 {lab=top}
N 1700 -670 1700 -640 {lab=top}
N 400 -620 400 -590 {lab=vcp}
N 400 -620 600 -620 {lab=vcp}
N 600 -620 700 -620 {lab=vcp}
N 700 -620 820 -620 {lab=vcp}
N 820 -620 1000 -620 {lab=vcp}
N 1000 -620 1000 -480 {lab=vcp}
N 160 -590 400 -590 {lab=vcp}
N 160 -590 160 -570 {lab=vcp}
N 400 -590 400 -540 {lab=vcp}
N 1100 -580 1100 -510 {lab=outn}
N 1700 -580 1700 -540 {lab=outp}
N 700 -560 700 -500 {lab=vee}
N 1700 -540 1700 -450 {lab=outp}
N 1700 -540 2180 -540 {lab=outp}
N 2180 -540 2400 -540 {lab=outp}
N 160 -510 300 -510 {lab=bm}
N 300 -510 360 -510 {lab=bm}
N 400 -510 440 -510 {lab=vee}
N 1100 -510 1100 -450 {lab=outn}
N 1100 -510 2080 -510 {lab=outn}
N 2080 -510 2080 -420 {lab=outn}
N 400 -480 400 -440 {lab=dm}
N 1000 -480 1640 -480 {lab=vcp}
N 1000 -480 1000 -420 {lab=vcp}
N 1640 -480 1640 -420 {lab=vcp}
N 160 -450 160 -440 {lab=dm}
N 160 -440 160 -420 {lab=dm}
N 160 -440 320 -440 {lab=dm}
N 320 -440 400 -440 {lab=dm}
N 400 -440 400 -390 {lab=dm}
N 1000 -420 1060 -420 {lab=vcp}
N 1100 -420 1140 -420 {lab=vee}
N 1640 -420 1660 -420 {lab=vcp}
N 1700 -420 1740 -420 {lab=vee}
N 2080 -420 2280 -420 {lab=outn}
N 2280 -420 2400 -420 {lab=outn}
N 1100 -390 1100 -350 {lab=ca}
N 1700 -390 1700 -350 {lab=cb}
N 160 -360 300 -360 {lab=bd}
N 300 -360 360 -360 {lab=bd}
N 400 -360 440 -360 {lab=vee}
N 1100 -350 1100 -310 {lab=ca}
N 1100 -350 1160 -350 {lab=ca}
N 1160 -350 1240 -350 {lab=ca}
N 1700 -350 1700 -310 {lab=cb}
N 1700 -350 1760 -350 {lab=cb}
N 1760 -350 1840 -350 {lab=cb}
N 400 -330 400 300 {lab=vee}
N 160 -300 160 300 {lab=vee}
N 760 -280 820 -280 {lab=inp}
N 820 -280 1060 -280 {lab=inp}
N 1100 -280 1140 -280 {lab=vee}
N 1640 -280 1640 -200 {lab=inn}
N 1640 -280 1660 -280 {lab=inn}
N 1700 -280 1740 -280 {lab=vee}
N 1100 -250 1100 -170 {lab=ea}
N 1700 -250 1700 -170 {lab=eb}
N 760 -200 900 -200 {lab=inn}
N 900 -200 1640 -200 {lab=inn}
N 1100 -170 1100 -140 {lab=ea}
N 1700 -170 1700 -140 {lab=eb}
N 1010 -140 1100 -140 {lab=ea}
N 1100 -140 1100 -80 {lab=ea}
N 1100 -140 1370 -140 {lab=ea}
N 1430 -140 1700 -140 {lab=eb}
N 1700 -140 1700 -80 {lab=eb}
N 1700 -140 1780 -140 {lab=eb}
N 1100 -80 1100 -20 {lab=ea}
N 1100 -80 1370 -80 {lab=ea}
N 1430 -80 1700 -80 {lab=eb}
N 1700 -80 1700 -20 {lab=eb}
N 1100 -20 1100 50 {lab=ea}
N 1100 -20 1300 -20 {lab=ea}
N 1300 -20 1300 50 {lab=ea}
N 1500 -20 1500 50 {lab=eb}
N 1500 -20 1700 -20 {lab=eb}
N 1700 -20 1700 50 {lab=eb}
N 760 80 900 80 {lab=vbn}
N 900 80 1060 80 {lab=vbn}
N 1100 80 1140 80 {lab=vee}
N 1300 80 1340 80 {lab=vee}
N 1500 80 1540 80 {lab=vee}
N 1700 80 1740 80 {lab=vee}
N 1100 110 1100 140 {lab=s1}
N 1300 110 1300 140 {lab=s2}
N 1500 110 1500 140 {lab=s3}
N 1700 110 1700 140 {lab=s4}
N 900 140 900 300 {lab=vee}
N 1100 140 1100 160 {lab=s1}
N 1300 140 1300 160 {lab=s2}
N 1500 140 1500 160 {lab=s3}
N 1700 140 1700 160 {lab=s4}
N 1100 220 1100 300 {lab=vee}
N 1300 220 1300 300 {lab=vee}
N 1500 220 1500 300 {lab=vee}
N 1700 220 1700 300 {lab=vee}
N 0 300 160 300 {lab=vee}
N 160 300 400 300 {lab=vee}
N 400 300 900 300 {lab=vee}
N 900 300 1100 300 {lab=vee}
N 1100 300 1300 300 {lab=vee}
N 1300 300 1500 300 {lab=vee}
N 1500 300 1700 300 {lab=vee}
C {ipin.sym} 760 -280 0 0 {name=p1 lab=inp}
C {ipin.sym} 760 -200 0 0 {name=p2 lab=inn}
C {opin.sym} 2400 -540 0 0 {name=p3 lab=outp}
C {opin.sym} 2400 -420 0 0 {name=p4 lab=outn}
C {ipin.sym} 760 80 0 0 {name=p5 lab=vbn}
C {iopin.sym} 0 -800 0 1 {name=p6 lab=vccs}
C {iopin.sym} 0 300 0 1 {name=p7 lab=vee}
C {sg13g2_pr/rppd.sym} 400 -710 0 0 {name=RB w=1e-6 l=7.44e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 380 -510 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 160 -540 0 0 {name=RM1 w=0.5e-6 l=15.3e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 160 -480 0 0 {name=RM2 w=0.5e-6 l=51.6e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 380 -360 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 160 -390 0 0 {name=RM3 w=0.5e-6 l=15.3e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 160 -330 0 0 {name=RM4 w=0.5e-6 l=51.6e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 700 -590 0 0 {name=C9 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 820 -590 0 0 {name=C12 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1400 -730 0 0 {name=R1 w=10e-6 l=1.85e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1100 -610 0 0 {name=R3 w=10e-6 l=3.77e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1700 -610 0 0 {name=R2 w=10e-6 l=3.77e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 2000 -640 0 0 {name=C6 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 1080 -420 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=4}
C {sg13g2_pr/npn13G2.sym} 1680 -420 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=4}
C {sg13g2_pr/cap_cpara.sym} 2180 -510 0 0 {name=C3 model=cparasitic C=8f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2280 -390 0 0 {name=C4 model=cparasitic C=8f spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 1080 -280 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=3}
C {sg13g2_pr/npn13G2.sym} 1680 -280 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=3}
C {sg13g2_pr/cap_cpara.sym} 1240 -320 0 0 {name=C10 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1840 -320 0 0 {name=C11 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 820 -250 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 900 -170 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1400 -140 3 0 {name=RD w=10e-6 l=2.4e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1400 -80 3 0 {name=CD model=cap_cmim w=9.6e-6 l=9.6e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1010 -110 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1780 -110 0 0 {name=C8 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 1080 80 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=10}
C {sg13g2_pr/rppd.sym} 1100 190 0 0 {name=R6 w=1e-6 l=7.44e-6 model=rppd body=vee spiceprefix=X b=0 m=10}
C {sg13g2_pr/npn13G2.sym} 1280 80 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=10}
C {sg13g2_pr/rppd.sym} 1300 190 0 0 {name=R7 w=1e-6 l=7.44e-6 model=rppd body=vee spiceprefix=X b=0 m=10}
C {sg13g2_pr/npn13G2.sym} 1480 80 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=10}
C {sg13g2_pr/rppd.sym} 1500 190 0 0 {name=R8 w=1e-6 l=7.44e-6 model=rppd body=vee spiceprefix=X b=0 m=10}
C {sg13g2_pr/npn13G2.sym} 1680 80 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=10}
C {sg13g2_pr/rppd.sym} 1700 190 0 0 {name=R9 w=1e-6 l=7.44e-6 model=rppd body=vee spiceprefix=X b=0 m=10}
C {sg13g2_pr/cap_cmim.sym} 900 110 0 0 {name=C7 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 440 -510 0 1 {name=l1 lab=vee}
C {lab_pin.sym} 440 -360 0 1 {name=l2 lab=vee}
C {lab_wire.sym} 320 -440 0 0 {name=l3 sig_type=std_logic lab=dm}
C {lab_wire.sym} 300 -510 0 0 {name=l4 sig_type=std_logic lab=bm}
C {lab_wire.sym} 300 -360 0 0 {name=l5 sig_type=std_logic lab=bd}
C {lab_pin.sym} 700 -500 0 1 {name=l6 lab=vee}
C {lab_pin.sym} 820 -560 0 1 {name=l7 lab=vee}
C {lab_pin.sym} 2000 -610 0 1 {name=l8 lab=vee}
C {lab_wire.sym} 1550 -670 0 0 {name=l9 sig_type=std_logic lab=top}
C {lab_wire.sym} 600 -620 0 0 {name=l10 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1140 -420 0 1 {name=l11 lab=vee}
C {lab_pin.sym} 1740 -420 0 1 {name=l12 lab=vee}
C {lab_pin.sym} 2180 -480 0 1 {name=l13 lab=vee}
C {lab_pin.sym} 2280 -360 0 1 {name=l14 lab=vee}
C {lab_pin.sym} 1240 -290 0 1 {name=l15 lab=vee}
C {lab_pin.sym} 1840 -290 0 1 {name=l16 lab=vee}
C {lab_wire.sym} 1160 -350 0 0 {name=l17 sig_type=std_logic lab=ca}
C {lab_wire.sym} 1760 -350 0 0 {name=l18 sig_type=std_logic lab=cb}
C {lab_pin.sym} 1140 -280 0 1 {name=l19 lab=vee}
C {lab_pin.sym} 1740 -280 0 1 {name=l20 lab=vee}
C {lab_pin.sym} 820 -220 0 1 {name=l21 lab=vee}
C {lab_pin.sym} 900 -140 0 1 {name=l22 lab=vee}
C {lab_wire.sym} 1100 -170 0 0 {name=l23 sig_type=std_logic lab=ea}
C {lab_wire.sym} 1700 -170 0 0 {name=l24 sig_type=std_logic lab=eb}
C {lab_pin.sym} 1010 -80 0 1 {name=l25 lab=vee}
C {lab_pin.sym} 1780 -80 0 1 {name=l26 lab=vee}
C {lab_wire.sym} 1100 140 0 0 {name=l27 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1140 80 0 1 {name=l28 lab=vee}
C {lab_wire.sym} 1300 140 0 0 {name=l29 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1340 80 0 1 {name=l30 lab=vee}
C {lab_pin.sym} 1260 80 0 0 {name=l31 lab=vbn}
C {lab_wire.sym} 1500 140 0 0 {name=l32 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1540 80 0 1 {name=l33 lab=vee}
C {lab_pin.sym} 1460 80 0 0 {name=l34 lab=vbn}
C {lab_wire.sym} 1700 140 0 0 {name=l35 sig_type=std_logic lab=s4}
C {lab_pin.sym} 1740 80 0 1 {name=l36 lab=vee}
C {lab_pin.sym} 1660 80 0 0 {name=l37 lab=vbn}
