v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
tia.sch - shunt-feedback TIA half, cascoded CE with follower
--------------------------------------------------------} -760 -760 0 0 0.4 0.4 {}
C {iopin.sym} -760 200 0 1 {name=p1 lab=in}
C {opin.sym} 1480 -60 0 0 {name=p2 lab=x}
C {opin.sym} 1690 -40 0 0 {name=p3 lab=e}
C {ipin.sym} -300 0 0 1 {name=p4 lab=f}
C {ipin.sym} 960 -160 0 0 {name=p5 lab=vcas}
C {ipin.sym} 1440 -300 0 0 {name=p6 lab=vcasf}
C {ipin.sym} 400 20 0 0 {name=p7 lab=vbp}
C {ipin.sym} 1500 30 0 0 {name=p8 lab=vbn}
C {ipin.sym} -760 -500 0 0 {name=p9 lab=vccs}
C {ipin.sym} -760 400 0 0 {name=p10 lab=vee}
T {--------------------------------------------------------
Input stage and clamp
--------------------------------------------------------} -740 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -520 60 0 0 {name=RF w=1e-6 l=2.6e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -380 60 0 0 {name=CF model=cap_cmim w=2.4e-6 l=2.4e-6 m=1 spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} -100 200 0 0 {name=Q1a model=npn13G2 spiceprefix=X Nx=5}
C {sg13g2_pr/npn13G2.sym} 100 200 0 0 {name=Q1b model=npn13G2 spiceprefix=X Nx=5}
C {sg13g2_pr/rppd.sym} 260 150 0 0 {name=RK1 w=0.5e-6 l=3.64e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 260 260 0 0 {name=RK2 w=0.5e-6 l=12.73e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 420 200 0 0 {name=QK model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} -80 200 0 1 {name=l1 lab=vee}
C {lab_pin.sym} 120 200 0 1 {name=l2 lab=vee}
C {lab_pin.sym} 440 200 0 1 {name=l3 lab=vee}
N -760 200 -600 200 {lab=in}
N -600 200 -160 200 {lab=in}
N -160 200 -120 200 {lab=in}
N -600 200 -600 120 {lab=in}
N -600 120 -520 120 {lab=in}
N -520 120 -380 120 {lab=in}
N -380 120 -380 90 {lab=in}
N -520 120 -520 90 {lab=in}
N -160 200 -160 300 {lab=in}
N -160 300 40 300 {lab=in}
N 40 300 40 200 {lab=in}
N 40 200 80 200 {lab=in}
N -520 30 -520 0 {lab=f}
N -520 0 -380 0 {lab=f}
N -380 0 -380 30 {lab=f}
N -380 0 -300 0 {lab=f}
N -80 170 -80 80 {lab=k}
N -80 80 120 80 {lab=k}
N 120 80 260 80 {lab=k}
N 260 80 440 80 {lab=k}
N 440 80 600 80 {lab=k}
N 600 80 1120 80 {lab=k}
N 120 170 120 80 {lab=k}
N 260 80 260 120 {lab=k}
N 440 80 440 170 {lab=k}
N 260 180 260 200 {lab=kb}
N 260 200 260 230 {lab=kb}
N 260 200 400 200 {lab=kb}
C {lab_wire.sym} 0 80 0 0 {name=l4 lab=k}
C {lab_wire.sym} 340 200 0 0 {name=l5 lab=kb}
T {RF: 740 ohm feedback, 2.6 um: bandwidth into the LA
at ss_hot, taken from spare transimpedance and noise} -740 -150 0 0 0.2 0.2 {}
T {CF: about 9 fF across RF, a loop zero for phase margin,
sized on the extracted pair} -740 -80 0 0 0.2 0.2 {}
T {Q1a/b: Nx 5 each, 4 mA total,
picked by the sizing sweep} -50 320 0 0 0.2 0.2 {}
T {QK/RK1/RK2: clamps k near 1.2 V when overload cuts Q1 off
2 k and 6.6 k, low enough that QK's base keeps up with k's edge} 500 200 0 0 0.2 0.2 {}
T {--------------------------------------------------------
Current injection
--------------------------------------------------------} 300 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 -120 0 0 {name=MP l=1u w=500u ng=25 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 480 -190 2 0 {name=CBP model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 480 -50 2 0 {name=RBP w=0.5e-6 l=30e-6 model=rhigh body=vee spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RKP w=2e-6 l=1.2e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
N 480 -160 480 -120 {lab=bpf}
N 480 -120 480 -80 {lab=bpf}
N 480 -120 560 -120 {lab=bpf}
N 480 -20 480 20 {lab=vbp}
N 480 20 400 20 {lab=vbp}
N 600 -90 600 -30 {lab=kp}
N 600 30 600 80 {lab=k}
N 600 -120 600 -150 {lab=vccs}
C {lab_wire.sym} 520 -120 0 0 {name=l6 lab=bpf}
C {lab_wire.sym} 600 -60 0 0 {name=l7 lab=kp}
T {RBP/CBP: 89 k and 1.35 pF keep the mirror noise out of Q1
RBP 0.5 um wide, so its 30 um fits beside MP} 60 -150 0 0 0.2 0.2 {}
T {MP: 2.5 mA into the cascode node, off x
25 fingers of 20 um as drawn} 710 -190 0 0 0.2 0.2 {}
T {RKP: 190 ohm isolates the MP drain
capacitance from k} 720 -20 0 0 0.2 0.2 {}
T {--------------------------------------------------------
Cascode and load
--------------------------------------------------------} 860 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 1100 0 0 0 {name=Q1ca model=npn13G2 spiceprefix=X Nx=10}
C {sg13g2_pr/rppd.sym} 1120 -220 0 0 {name=RC w=1e-6 l=1.92e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1340 -220 2 0 {name=CS model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1340 -360 0 0 {name=RS w=1e-6 l=1.28e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1000 -70 0 0 {name=RCAS w=0.5e-6 l=5.5e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 940 30 0 0 {name=CCAS model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1120 0 0 1 {name=l8 lab=vee}
C {lab_pin.sym} 940 60 0 0 {name=l9 lab=vee}
N 1120 30 1120 80 {lab=k}
N 1120 -190 1120 -120 {lab=x}
N 1120 -120 1120 -30 {lab=x}
N 1120 -120 1340 -120 {lab=x}
N 1340 -120 1440 -120 {lab=x}
N 1440 -120 1580 -120 {lab=x}
N 1340 -190 1340 -120 {lab=x}
N 1440 -120 1440 -60 {lab=x}
N 1440 -60 1480 -60 {lab=x}
N 1340 -330 1340 -250 {lab=xsh}
N 940 0 1000 0 {lab=vcl}
N 1000 0 1080 0 {lab=vcl}
N 1000 -40 1000 0 {lab=vcl}
N 1000 -100 1000 -160 {lab=vcas}
N 1000 -160 960 -160 {lab=vcas}
C {lab_wire.sym} 1340 -280 0 0 {name=l10 lab=xsh}
C {lab_wire.sym} 1040 0 0 0 {name=l11 lab=vcl}
T {Q1ca: one Nx 10 device,
least substrate load on x} 1190 10 0 0 0.2 0.2 {}
T {RC: 570 ohm, 1.5 mA through Q1c
for signal range} 920 -300 0 0 0.2 0.2 {}
T {RS/CS: 400 ohm and 2.4 pF,
RF load 235 ohm. CS top plate on x,
so its bottom-plate load sits on xsh.
RS returns to vee, since to vccs it put
supply ripple on x above the loop crossover} 1390 -480 0 0 0.2 0.2 {}
T {CCAS/CCASF: 0.6 pF bypass
of the cascode bases} 900 110 0 0 0.2 0.2 {}
T {RCAS: 3 k keeps an overloaded half
off the shared vcas} 760 -100 0 0 0.2 0.2 {}
T {--------------------------------------------------------
Follower
--------------------------------------------------------} 1420 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 1600 -300 0 0 {name=Q2c model=npn13G2 spiceprefix=X Nx=10}
C {sg13g2_pr/npn13G2.sym} 1600 -120 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=5}
C {sg13g2_pr/npn13G2.sym} 1600 30 0 0 {name=QF model=npn13G2 spiceprefix=X Nx=10}
C {sg13g2_pr/rppd.sym} 1620 120 0 0 {name=RFE w=5e-6 l=3.6e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1800 -150 0 0 {name=RM w=0.5e-6 l=12.4e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1500 -240 0 0 {name=CCASF model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1620 -300 0 1 {name=l12 lab=vee}
C {lab_pin.sym} 1620 -120 0 1 {name=l13 lab=vee}
C {lab_pin.sym} 1620 30 0 1 {name=l14 lab=vee}
C {lab_pin.sym} 1500 -210 0 0 {name=l15 lab=vee}
N 1440 -300 1500 -300 {lab=vcasf}
N 1500 -300 1580 -300 {lab=vcasf}
N 1500 -300 1500 -270 {lab=vcasf}
N 1620 -270 1620 -210 {lab=m}
N 1620 -210 1620 -150 {lab=m}
N 1620 -210 1800 -210 {lab=m}
N 1800 -210 1800 -180 {lab=m}
N 1620 -90 1620 -40 {lab=e}
N 1620 -40 1620 0 {lab=e}
N 1620 -40 1690 -40 {lab=e}
N 1500 30 1580 30 {lab=vbn}
N 1620 60 1620 90 {lab=ef}
C {lab_wire.sym} 1720 -210 0 0 {name=l16 lab=m}
C {lab_wire.sym} 1620 75 0 0 {name=l17 lab=ef}
T {Q2/Q2c: Nx 5 follower, cascode keeps Q2 near 0.5 V
Q2c Nx 10: the lower V_BE keeps its V_CE near 1.4 V at 85 C, 2.625 V} 1960 -330 0 0 0.2 0.2 {}
T {RM: 6.6 k keeps Q2c on, so m stays low
when Q2 is cut off} 1960 -170 0 0 0.2 0.2 {}
T {QF/RFE: 1 mA follower sink at 0.2 V} 1960 40 0 0 0.2 0.2 {}
N 480 -220 480 -500 {lab=vccs}
N 600 -150 600 -500 {lab=vccs}
N 1120 -250 1120 -300 {lab=vccl}
N 1120 -300 1230 -300 {lab=vccl}
N 1120 -360 1120 -500 {lab=vccs}
C {sg13g2_pr/rppd.sym} 1120 -330 0 0 {name=RQ w=10e-6 l=0.77e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1230 -270 0 0 {name=CQ model=cap_cmim w=32e-6 l=32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1230 -240 0 0 {name=l19 lab=vee}
C {lab_wire.sym} 1180 -300 0 0 {name=l20 lab=vccl}
T {RQ/CQ: 20 ohm and 1.5 pF, a 5 GHz supply filter for RC,
so that less ripple reaches x. RC loses 30 mV} 760 -420 0 0 0.2 0.2 {}
C {lab_pin.sym} 1340 -390 0 0 {name=l18 lab=vee}
N 1620 -330 1620 -500 {lab=vccs}
N -760 -500 480 -500 {lab=vccs}
N 480 -500 600 -500 {lab=vccs}
N 600 -500 1120 -500 {lab=vccs}
N 1120 -500 1340 -500 {lab=vccs}
N 1340 -500 1620 -500 {lab=vccs}
N -80 230 -80 400 {lab=vee}
N 120 230 120 400 {lab=vee}
N 260 290 260 400 {lab=vee}
N 440 230 440 400 {lab=vee}
N 1620 150 1620 400 {lab=vee}
N 1800 -120 1800 400 {lab=vee}
N -760 400 -80 400 {lab=vee}
N -80 400 120 400 {lab=vee}
N 120 400 260 400 {lab=vee}
N 260 400 440 400 {lab=vee}
N 440 400 1620 400 {lab=vee}
N 1620 400 1800 400 {lab=vee}
