v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
tia.sch  Shunt-feedback TIA half, cascoded CE with follower
--------------------------------------------------------} 0 -340 0 0 0.4 0.4 {}
T {Q1a/b: Nx 5 each, 4 mA total, picked by the sizing sweep} 0 -120 0 0 0.2 0.2 {}
T {Q1ca: one Nx 10 device, least substrate load on x} 400 -120 0 0 0.2 0.2 {}
T {MP: 2.5 mA into the cascode node, off x; 25 fingers of 20 um as drawn} 800 -120 0 0 0.2 0.2 {}
T {RBP/CBP: 89 k and 1.35 pF keep the mirror noise out of Q1
RBP 0.5 um wide, so its 30 um fits beside MP} 1200 -120 0 0 0.2 0.2 {}
T {RC: 570 ohm, 1.5 mA through Q1c for signal range} 0 180 0 0 0.2 0.2 {}
T {RKP: 190 ohm isolates the MP drain capacitance from k} 1200 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 -200 0 0 {name=RKP w=2e-6 l=1.2e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -230 0 0 {name=l51 lab=kp}
C {lab_pin.sym} 1600 -170 0 0 {name=l52 lab=k}
T {RS/CS: 400 ohm and 2.4 pF, RF load 235 ohm
CS top plate on x, so its bottom-plate load sits on xsh} 400 180 0 0 0.2 0.2 {}
T {Q2/Q2c: Nx 5 follower, cascode keeps Q2 near 0.5 V
Q2c Nx 10: the lower V_BE keeps its V_CE near 1.4 V at 85 C, 2.625 V} 800 180 0 0 0.2 0.2 {}
T {QF/RFE: 1 mA follower sink at 0.2 V} 1200 180 0 0 0.2 0.2 {}
T {RF: 800 ohm feedback, loop crossover above 4.5 GHz at ss_hot
1 % longer than swept, to make up the gain lost to the replica filter} 0 480 0 0 0.2 0.2 {}
T {CCAS/CCASF: 0.6 pF bypass of the cascode bases} 400 480 0 0 0.2 0.2 {}
T {RCAS: 3 k keeps an overloaded half off the shared vcas} 400 520 0 0 0.2 0.2 {}
T {RM: 6.6 k keeps Q2c on, so m stays low when Q2 is cut off} 1600 520 0 0 0.2 0.2 {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=in}
C {iopin.sym} -200 -280 0 0 {name=p2 lab=x}
C {iopin.sym} -200 -260 0 0 {name=p3 lab=e}
C {iopin.sym} -200 -240 0 0 {name=p4 lab=f}
C {iopin.sym} -200 -220 0 0 {name=p5 lab=vcas}
C {iopin.sym} -200 -200 0 0 {name=p6 lab=vcasf}
C {iopin.sym} -200 -180 0 0 {name=p7 lab=vbp}
C {iopin.sym} -200 -160 0 0 {name=p8 lab=vbn}
C {iopin.sym} -200 -140 0 0 {name=p9 lab=vccs}
C {iopin.sym} -200 -120 0 0 {name=p10 lab=vee}
C {sg13g2_pr/npn13G2.sym} 0 -200 0 0 {name=Q1a model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=k}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=vee}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=vee}
C {sg13g2_pr/npn13G2.sym} 200 -200 0 0 {name=Q1b model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 220 -230 0 1 {name=l5 lab=k}
C {lab_pin.sym} 180 -200 0 0 {name=l6 lab=in}
C {lab_pin.sym} 220 -170 0 1 {name=l7 lab=vee}
C {lab_pin.sym} 220 -200 0 1 {name=l8 lab=vee}
C {sg13g2_pr/npn13G2.sym} 400 -200 0 0 {name=Q1ca model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 420 -230 0 1 {name=l9 lab=x}
C {lab_pin.sym} 380 -200 0 0 {name=l10 lab=vcl}
C {lab_pin.sym} 420 -170 0 1 {name=l11 lab=k}
C {lab_pin.sym} 420 -200 0 1 {name=l12 lab=vee}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -200 0 0 {name=MP l=1u w=500u ng=25 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=l17 lab=vccs}
C {lab_pin.sym} 780 -200 0 0 {name=l18 lab=bpf}
C {lab_pin.sym} 820 -170 0 1 {name=l19 lab=kp}
C {lab_pin.sym} 820 -200 0 1 {name=l20 lab=vccs}
C {sg13g2_pr/rhigh.sym} 1200 -200 0 0 {name=RBP w=0.5e-6 l=30e-6 model=rhigh body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -230 0 0 {name=l21 lab=vbp}
C {lab_pin.sym} 1200 -170 0 0 {name=l22 lab=bpf}
C {sg13g2_pr/cap_cmim.sym} 1400 -200 0 0 {name=CBP model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -230 0 0 {name=l23 lab=bpf}
C {lab_pin.sym} 1400 -170 0 0 {name=l24 lab=vccs}
C {sg13g2_pr/rppd.sym} 0 100 0 0 {name=RC w=1e-6 l=1.92e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 70 0 0 {name=l25 lab=vccs}
C {lab_pin.sym} 0 130 0 0 {name=l26 lab=x}
C {sg13g2_pr/rppd.sym} 400 100 0 0 {name=RS w=1e-6 l=1.28e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 70 0 0 {name=l27 lab=vccs}
C {lab_pin.sym} 400 130 0 0 {name=l28 lab=xsh}
C {sg13g2_pr/cap_cmim.sym} 600 100 0 0 {name=CS model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 70 0 0 {name=l29 lab=x}
C {lab_pin.sym} 600 130 0 0 {name=l30 lab=xsh}
C {sg13g2_pr/npn13G2.sym} 800 100 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 820 70 0 1 {name=l31 lab=m}
C {lab_pin.sym} 780 100 0 0 {name=l32 lab=x}
C {lab_pin.sym} 820 130 0 1 {name=l33 lab=e}
C {lab_pin.sym} 820 100 0 1 {name=l34 lab=vee}
C {sg13g2_pr/npn13G2.sym} 1000 100 0 0 {name=Q2c model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1020 70 0 1 {name=l35 lab=vccs}
C {lab_pin.sym} 980 100 0 0 {name=l36 lab=vcasf}
C {lab_pin.sym} 1020 130 0 1 {name=l37 lab=m}
C {lab_pin.sym} 1020 100 0 1 {name=l38 lab=vee}
C {sg13g2_pr/npn13G2.sym} 1200 100 0 0 {name=QF model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1220 70 0 1 {name=l39 lab=e}
C {lab_pin.sym} 1180 100 0 0 {name=l40 lab=vbn}
C {lab_pin.sym} 1220 130 0 1 {name=l41 lab=ef}
C {lab_pin.sym} 1220 100 0 1 {name=l42 lab=vee}
C {sg13g2_pr/rppd.sym} 1400 100 0 0 {name=RFE w=5e-6 l=3.6e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 70 0 0 {name=l43 lab=ef}
C {lab_pin.sym} 1400 130 0 0 {name=l44 lab=vee}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=RF w=1e-6 l=2.84e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 0 {name=l45 lab=f}
C {lab_pin.sym} 0 430 0 0 {name=l46 lab=in}
C {sg13g2_pr/cap_cmim.sym} 400 400 0 0 {name=CCAS model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 370 0 0 {name=l47 lab=vcl}
C {lab_pin.sym} 400 430 0 0 {name=l48 lab=vee}
C {sg13g2_pr/cap_cmim.sym} 600 400 0 0 {name=CCASF model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 370 0 0 {name=l49 lab=vcasf}
C {lab_pin.sym} 600 430 0 0 {name=l50 lab=vee}
T {QK/RK1/RK2: clamps k near 1.2 V when overload cuts Q1 off
2 k and 6.6 k, low enough that QK's base keeps up with k's edge} 1200 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1800 -200 0 0 {name=QK model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1820 -230 0 1 {name=l57 lab=k}
C {lab_pin.sym} 1780 -200 0 0 {name=l58 lab=kb}
C {lab_pin.sym} 1820 -170 0 1 {name=l59 lab=vee}
C {lab_pin.sym} 1820 -200 0 1 {name=l60 lab=vee}
C {sg13g2_pr/rppd.sym} 2000 -200 0 0 {name=RK1 w=0.5e-6 l=3.64e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -230 0 0 {name=l61 lab=k}
C {lab_pin.sym} 2000 -170 0 0 {name=l62 lab=kb}
C {sg13g2_pr/rppd.sym} 2200 -200 0 0 {name=RK2 w=0.5e-6 l=12.73e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 -230 0 0 {name=l63 lab=kb}
C {lab_pin.sym} 2200 -170 0 0 {name=l64 lab=vee}
C {sg13g2_pr/rppd.sym} 1400 400 0 0 {name=RCAS w=0.5e-6 l=5.5e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 370 0 0 {name=l65 lab=vcas}
C {lab_pin.sym} 1400 430 0 0 {name=l66 lab=vcl}
C {sg13g2_pr/rppd.sym} 1600 400 0 0 {name=RM w=0.5e-6 l=12.4e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 370 0 0 {name=l67 lab=m}
C {lab_pin.sym} 1600 430 0 0 {name=l68 lab=vee}
T {CF: about 9 fF across RF, a loop zero for phase margin, sized on the extracted pair} 1800 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 400 0 0 {name=CF model=cap_cmim w=2.4e-6 l=2.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 370 0 0 {name=l69 lab=f}
C {lab_pin.sym} 1800 430 0 0 {name=l70 lab=in}
