v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
postamp.sch  Post-amplifier, resistively loaded emitter-coupled pair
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
C {sg13g2_pr/rppd.sym} 480 -200 0 0 {name=R1 w=10e-6 l=4.28e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 -230 0 1 {name=l1 lab=vccs}
C {lab_pin.sym} 480 -170 0 0 {name=l2 lab=top}
T {Rdrop 118 ohm: 4 mA sets the output common mode
and caps the V_CE of a side switched off} 530 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -200 0 0 {name=C6 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -230 0 1 {name=l3 lab=top}
C {lab_pin.sym} 1200 -170 0 0 {name=l4 lab=vee}
T {2 pF holds the load top while the tail node slews.
Without it a full input step lifts the off side
above 1.5 V V_CE at ff_cold} 1250 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 480 0 0 0 {name=R2 w=10e-6 l=2.4e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 -30 0 1 {name=l5 lab=top}
C {lab_pin.sym} 480 30 0 0 {name=l6 lab=outp}
T {RL 69 ohm: gain 1.2 at 100 MHz into the driver} 530 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 0 0 0 {name=R3 w=10e-6 l=2.4e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -30 0 1 {name=l7 lab=top}
C {lab_pin.sym} 960 30 0 0 {name=l8 lab=outn}
T {RL 69 ohm, matched to R2} 1010 -70 0 0 0.2 0.2 {}
T {--------------------------------------------------------
Input pair
--------------------------------------------------------} 320 120 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 480 280 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 500 250 0 1 {name=l9 lab=outn}
C {lab_pin.sym} 460 280 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 500 310 0 1 {name=l11 lab=ea}
C {lab_pin.sym} 500 280 0 1 {name=l12 lab=vee}
T {Nx 4: 0.5 mA per Nx at balance,
keeps the input near 15 fF} 530 210 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 960 280 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 980 250 0 1 {name=l13 lab=outp}
C {lab_pin.sym} 940 280 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 980 310 0 1 {name=l15 lab=eb}
C {lab_pin.sym} 980 280 0 1 {name=l16 lab=vee}
T {Nx 4, separate instance for matching} 1010 210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 510 460 0 0 {name=RD w=10e-6 l=2.4e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 510 430 0 1 {name=l17 lab=ea}
C {lab_pin.sym} 510 490 0 0 {name=l18 lab=eb}
T {RD 69 ohm between the emitters: gain and linearity} 560 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 990 460 0 0 {name=CD model=cap_cmim w=9e-6 l=9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 990 430 0 1 {name=l19 lab=ea}
C {lab_pin.sym} 990 490 0 0 {name=l20 lab=eb}
T {CD 0.12 pF: peaking zero that lifts the channel above 7 GHz at ss_hot} 1040 390 0 0 0.2 0.2 {}
T {--------------------------------------------------------
Tail, 4 mA
--------------------------------------------------------} 1440 120 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 1600 280 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1620 250 0 1 {name=l21 lab=ea}
C {lab_pin.sym} 1580 280 0 0 {name=l22 lab=vbn}
C {lab_pin.sym} 1620 310 0 1 {name=l23 lab=s1}
C {lab_pin.sym} 1620 280 0 1 {name=l24 lab=vee}
T {Q3 to Q6: Nx 10 at 0.1 mA per Nx, 1 mA each, two per emitter} 1650 210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1630 460 0 0 {name=R6 w=1e-6 l=7.44e-6 model=rppd body=vee spiceprefix=X b=0 m=10}
C {lab_pin.sym} 1630 430 0 1 {name=l25 lab=s1}
C {lab_pin.sym} 1630 490 0 0 {name=l26 lab=vee}
T {R6 to R9: 200 ohm, ten 2 kohm units
that track the vbn reference} 1680 390 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2000 280 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 2020 250 0 1 {name=l27 lab=ea}
C {lab_pin.sym} 1980 280 0 0 {name=l28 lab=vbn}
C {lab_pin.sym} 2020 310 0 1 {name=l29 lab=s2}
C {lab_pin.sym} 2020 280 0 1 {name=l30 lab=vee}
C {sg13g2_pr/rppd.sym} 2030 460 0 0 {name=R7 w=1e-6 l=7.44e-6 model=rppd body=vee spiceprefix=X b=0 m=10}
C {lab_pin.sym} 2030 430 0 1 {name=l31 lab=s2}
C {lab_pin.sym} 2030 490 0 0 {name=l32 lab=vee}
C {sg13g2_pr/npn13G2.sym} 2400 280 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 2420 250 0 1 {name=l33 lab=eb}
C {lab_pin.sym} 2380 280 0 0 {name=l34 lab=vbn}
C {lab_pin.sym} 2420 310 0 1 {name=l35 lab=s3}
C {lab_pin.sym} 2420 280 0 1 {name=l36 lab=vee}
C {sg13g2_pr/rppd.sym} 2430 460 0 0 {name=R8 w=1e-6 l=7.44e-6 model=rppd body=vee spiceprefix=X b=0 m=10}
C {lab_pin.sym} 2430 430 0 1 {name=l37 lab=s3}
C {lab_pin.sym} 2430 490 0 0 {name=l38 lab=vee}
C {sg13g2_pr/npn13G2.sym} 2800 280 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 2820 250 0 1 {name=l39 lab=eb}
C {lab_pin.sym} 2780 280 0 0 {name=l40 lab=vbn}
C {lab_pin.sym} 2820 310 0 1 {name=l41 lab=s4}
C {lab_pin.sym} 2820 280 0 1 {name=l42 lab=vee}
C {sg13g2_pr/rppd.sym} 2830 460 0 0 {name=R9 w=1e-6 l=7.44e-6 model=rppd body=vee spiceprefix=X b=0 m=10}
C {lab_pin.sym} 2830 430 0 1 {name=l43 lab=s4}
C {lab_pin.sym} 2830 490 0 0 {name=l44 lab=vee}
C {sg13g2_pr/cap_cmim.sym} 2880 -200 0 0 {name=C7 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2880 -230 0 1 {name=l45 lab=vbn}
C {lab_pin.sym} 2880 -170 0 0 {name=l46 lab=vee}
T {1 pF local bypass: the tail steps
kick vbn through the sink C_bc} 2930 -270 0 0 0.2 0.2 {}
T {--------------------------------------------------------
Wire loads
--------------------------------------------------------} 1440 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 1600 -200 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1600 -230 0 1 {name=l47 lab=inp}
C {lab_pin.sym} 1600 -170 0 0 {name=l48 lab=vee}
T {estimated routing to the TIA and driver} 1650 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1840 -200 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1840 -230 0 1 {name=l49 lab=inn}
C {lab_pin.sym} 1840 -170 0 0 {name=l50 lab=vee}
C {sg13g2_pr/cap_cpara.sym} 2080 -200 0 0 {name=C3 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 2080 -230 0 1 {name=l51 lab=outp}
C {lab_pin.sym} 2080 -170 0 0 {name=l52 lab=vee}
C {sg13g2_pr/cap_cpara.sym} 2320 -200 0 0 {name=C4 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 2320 -230 0 1 {name=l53 lab=outn}
C {lab_pin.sym} 2320 -170 0 0 {name=l54 lab=vee}
C {sg13g2_pr/cap_cpara.sym} 2560 -200 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2560 -230 0 1 {name=l55 lab=ea}
C {lab_pin.sym} 2560 -170 0 0 {name=l56 lab=vee}
C {sg13g2_pr/cap_cpara.sym} 2700 -200 0 0 {name=C8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2700 -230 0 1 {name=l60 lab=eb}
C {lab_pin.sym} 2700 -170 0 1 {name=l61 lab=vee}
