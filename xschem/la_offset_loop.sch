v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------
la_offset_loop.sch - offset-cancellation loop of the LA
------------------------------------------------} 0 -1000 0 0 0.4 0.4 {}
C {ipin.sym} 0 -760 0 1 {name=p1 lab=sp}
C {ipin.sym} 0 -700 0 1 {name=p2 lab=sn}
C {opin.sym} 0 -640 0 0 {name=p3 lab=cp}
C {opin.sym} 0 -580 0 0 {name=p4 lab=cn}
C {ipin.sym} 0 -520 0 1 {name=p5 lab=ibias}
C {ipin.sym} 0 -460 0 1 {name=p6 lab=en}
C {iopin.sym} 0 -400 0 1 {name=p7 lab=vccs}
C {iopin.sym} 0 -340 0 1 {name=p8 lab=vee}
T {----------------------------------------
Bias from ibias
----------------------------------------} 400 -800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 -560 0 0 {name=MPR l=4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 440 -560 420 -560 {lab=ibias}
C {lab_pin.sym} 420 -560 0 0 {name=l1 lab=ibias}
N 480 -590 480 -610 {lab=vccs}
C {lab_pin.sym} 480 -610 0 1 {name=l2 lab=vccs}
N 480 -530 480 -510 {lab=ibias}
C {lab_pin.sym} 480 -510 0 1 {name=l3 lab=ibias}
N 480 -560 500 -560 {lab=vccs}
C {lab_pin.sym} 500 -560 0 1 {name=l4 lab=vccs}
T {reference diode, 5 uA, as
ibias is shared with the
equal diode of los_detector} 520 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 -560 0 0 {name=MPN l=4u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 740 -560 720 -560 {lab=ibias}
C {lab_pin.sym} 720 -560 0 0 {name=l5 lab=ibias}
N 780 -590 780 -610 {lab=vccs}
C {lab_pin.sym} 780 -610 0 1 {name=l6 lab=vccs}
N 780 -530 780 -510 {lab=nbias}
C {lab_pin.sym} 780 -510 0 1 {name=l7 lab=nbias}
N 780 -560 800 -560 {lab=vccs}
C {lab_pin.sym} 800 -560 0 1 {name=l8 lab=vccs}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 -380 0 0 {name=MNR l=8u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 740 -380 720 -380 {lab=nbias}
C {lab_pin.sym} 720 -380 0 0 {name=l9 lab=nbias}
N 780 -410 780 -430 {lab=nbias}
C {lab_pin.sym} 780 -430 0 1 {name=l10 lab=nbias}
N 780 -350 780 -330 {lab=vee}
C {lab_pin.sym} 780 -330 0 1 {name=l11 lab=vee}
N 780 -380 800 -380 {lab=vee}
C {lab_pin.sym} 800 -380 0 1 {name=l12 lab=vee}
T {2 uA into the
nmos reference} 820 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 -560 0 0 {name=MPC l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1040 -560 1020 -560 {lab=vbc}
C {lab_pin.sym} 1020 -560 0 0 {name=l13 lab=vbc}
N 1080 -590 1080 -610 {lab=vccs}
C {lab_pin.sym} 1080 -610 0 1 {name=l14 lab=vccs}
N 1080 -530 1080 -510 {lab=vbc}
C {lab_pin.sym} 1080 -510 0 1 {name=l15 lab=vbc}
N 1080 -560 1100 -560 {lab=vccs}
C {lab_pin.sym} 1100 -560 0 1 {name=l16 lab=vccs}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 -380 0 0 {name=MNB l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1040 -380 1020 -380 {lab=nbias}
C {lab_pin.sym} 1020 -380 0 0 {name=l17 lab=nbias}
N 1080 -410 1080 -430 {lab=vbc}
C {lab_pin.sym} 1080 -430 0 1 {name=l18 lab=vbc}
N 1080 -350 1080 -330 {lab=vee}
C {lab_pin.sym} 1080 -330 0 1 {name=l19 lab=vee}
N 1080 -380 1100 -380 {lab=vee}
C {lab_pin.sym} 1100 -380 0 1 {name=l20 lab=vee}
T {1 uA, holds M3 and M4
about 0.25 V from vccs} 1120 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 -200 0 0 {name=MPQ l=4u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
N 440 -200 420 -200 {lab=ibias}
C {lab_pin.sym} 420 -200 0 0 {name=l21 lab=ibias}
N 480 -230 480 -250 {lab=vccs}
C {lab_pin.sym} 480 -250 0 1 {name=l22 lab=vccs}
N 480 -170 480 -150 {lab=vbq}
C {lab_pin.sym} 480 -150 0 1 {name=l23 lab=vbq}
N 480 -200 500 -200 {lab=vccs}
C {lab_pin.sym} 500 -200 0 1 {name=l24 lab=vccs}
C {sg13g2_pr/npn13G2.sym} 460 -20 0 0 {name=QD model=npn13G2 spiceprefix=X Nx=1}
N 480 -50 480 -70 {lab=vbq}
C {lab_pin.sym} 480 -70 0 1 {name=l25 lab=vbq}
N 440 -20 420 -20 {lab=vbq}
C {lab_pin.sym} 420 -20 0 0 {name=l26 lab=vbq}
N 480 10 480 30 {lab=ed}
C {lab_pin.sym} 480 30 0 1 {name=l27 lab=ed}
N 480 -20 500 -20 {lab=vee}
C {lab_pin.sym} 500 -20 0 1 {name=l28 lab=vee}
C {sg13g2_pr/rppd.sym} 480 120 0 0 {name=RD w=0.5e-6 l=76.9e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
N 480 90 480 70 {lab=ed}
C {lab_pin.sym} 480 70 0 1 {name=l29 lab=ed}
N 480 150 480 170 {lab=vee}
C {lab_pin.sym} 480 170 0 1 {name=l30 lab=vee}
T {10 uA tail reference,
40 kohm, 0.4 V} 540 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 820 -120 0 0 {name=RLEV w=0.5e-6 l=264.4e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
N 820 -150 820 -170 {lab=vccs}
C {lab_pin.sym} 820 -170 0 1 {name=l31 lab=vccs}
N 820 -90 820 -70 {lab=vlevel}
C {lab_pin.sym} 820 -70 0 1 {name=l32 lab=vlevel}
C {sg13g2_pr/rppd.sym} 820 60 0 0 {name=RLOW w=0.5e-6 l=216.3e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
N 820 30 820 10 {lab=vlevel}
C {lab_pin.sym} 820 10 0 1 {name=l33 lab=vlevel}
N 820 90 820 110 {lab=vee}
C {lab_pin.sym} 820 110 0 1 {name=l34 lab=vee}
T {Divider puts vlevel at 0.45 of vccs,
the bases near vccs - 0.5 V. A current
set from nbias would let the bases reach
vccs before the tail bias at start-up.} 860 -40 0 0 0.2 0.2 {}
T {----------------------------------------
Sense low-pass
----------------------------------------} 1400 -800 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1480 -560 0 0 {name=RLP w=0.5e-6 l=96.2e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
N 1480 -590 1480 -610 {lab=sp}
C {lab_pin.sym} 1480 -610 0 1 {name=l35 lab=sp}
N 1480 -530 1480 -510 {lab=spf}
C {lab_pin.sym} 1480 -510 0 1 {name=l36 lab=spf}
C {sg13g2_pr/rppd.sym} 1680 -560 0 0 {name=RLN w=0.5e-6 l=96.2e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
N 1680 -590 1680 -610 {lab=sn}
C {lab_pin.sym} 1680 -610 0 1 {name=l37 lab=sn}
N 1680 -530 1680 -510 {lab=snf}
C {lab_pin.sym} 1680 -510 0 1 {name=l38 lab=snf}
C {sg13g2_pr/cap_cmim.sym} 1580 -380 0 0 {name=CLP model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
N 1580 -410 1580 -430 {lab=spf}
C {lab_pin.sym} 1580 -430 0 1 {name=l39 lab=spf}
N 1580 -350 1580 -330 {lab=snf}
C {lab_pin.sym} 1580 -330 0 1 {name=l40 lab=snf}
T {50 kohm and 1 pF, pole near 1.6 MHz,
fifty times the loop crossover} 1400 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1480 -200 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
N 1480 -230 1480 -250 {lab=sp}
C {lab_pin.sym} 1480 -250 0 1 {name=l41 lab=sp}
N 1480 -170 1480 -150 {lab=vee}
C {lab_pin.sym} 1480 -150 0 1 {name=l42 lab=vee}
C {sg13g2_pr/cap_cpara.sym} 1680 -200 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
N 1680 -230 1680 -250 {lab=sn}
C {lab_pin.sym} 1680 -250 0 1 {name=l43 lab=sn}
N 1680 -170 1680 -150 {lab=vee}
C {lab_pin.sym} 1680 -150 0 1 {name=l44 lab=vee}
T {sp and sn wires, 5f} 1440 -120 0 0 0.2 0.2 {}
T {----------------------------------------
Error amplifier
----------------------------------------} 2100 -800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2160 40 0 0 {name=M1 l=10u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2140 40 2120 40 {lab=spf}
C {lab_pin.sym} 2120 40 0 0 {name=l45 lab=spf}
N 2180 10 2180 -10 {lab=d1}
C {lab_pin.sym} 2180 -10 0 1 {name=l46 lab=d1}
N 2180 70 2180 90 {lab=s1}
C {lab_pin.sym} 2180 90 0 1 {name=l47 lab=s1}
N 2180 40 2200 40 {lab=vee}
C {lab_pin.sym} 2200 40 0 1 {name=l48 lab=vee}
C {sg13g2_pr/sg13_hv_nmos.sym} 2560 40 0 0 {name=M2 l=10u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2540 40 2520 40 {lab=snf}
C {lab_pin.sym} 2520 40 0 0 {name=l49 lab=snf}
N 2580 10 2580 -10 {lab=d2}
C {lab_pin.sym} 2580 -10 0 1 {name=l50 lab=d2}
N 2580 70 2580 90 {lab=s2}
C {lab_pin.sym} 2580 90 0 1 {name=l51 lab=s2}
N 2580 40 2600 40 {lab=vee}
C {lab_pin.sym} 2600 40 0 1 {name=l52 lab=vee}
T {W L 100 um2 a side,
weak inversion} 2220 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2380 140 0 0 {name=RDEG w=0.5e-6 l=808.8e-6 model=rhigh body=vee spiceprefix=X b=0 m=1}
N 2380 110 2380 90 {lab=s1}
C {lab_pin.sym} 2380 90 0 1 {name=l53 lab=s1}
N 2380 170 2380 190 {lab=s2}
C {lab_pin.sym} 2380 190 0 1 {name=l54 lab=s2}
T {2.2 Mohm between the sources
sets Gm near 0.8 uS with no
DC drop} 2300 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2160 260 0 0 {name=MT1 l=32u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2140 260 2120 260 {lab=nbias}
C {lab_pin.sym} 2120 260 0 0 {name=l55 lab=nbias}
N 2180 230 2180 210 {lab=s1}
C {lab_pin.sym} 2180 210 0 1 {name=l56 lab=s1}
N 2180 290 2180 310 {lab=vee}
C {lab_pin.sym} 2180 310 0 1 {name=l57 lab=vee}
N 2180 260 2200 260 {lab=vee}
C {lab_pin.sym} 2200 260 0 1 {name=l58 lab=vee}
C {sg13g2_pr/sg13_hv_nmos.sym} 2560 260 0 0 {name=MT2 l=32u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2540 260 2520 260 {lab=nbias}
C {lab_pin.sym} 2520 260 0 0 {name=l59 lab=nbias}
N 2580 230 2580 210 {lab=s2}
C {lab_pin.sym} 2580 210 0 1 {name=l60 lab=s2}
N 2580 290 2580 310 {lab=vee}
C {lab_pin.sym} 2580 310 0 1 {name=l61 lab=vee}
N 2580 260 2600 260 {lab=vee}
C {lab_pin.sym} 2600 260 0 1 {name=l62 lab=vee}
T {0.25 uA tails, long for matching} 2250 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 -560 0 0 {name=M3 l=20u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2140 -560 2120 -560 {lab=ibias}
C {lab_pin.sym} 2120 -560 0 0 {name=l63 lab=ibias}
N 2180 -590 2180 -610 {lab=vccs}
C {lab_pin.sym} 2180 -610 0 1 {name=l64 lab=vccs}
N 2180 -530 2180 -510 {lab=d1}
C {lab_pin.sym} 2180 -510 0 1 {name=l65 lab=d1}
N 2180 -560 2200 -560 {lab=vccs}
C {lab_pin.sym} 2200 -560 0 1 {name=l66 lab=vccs}
C {sg13g2_pr/sg13_hv_pmos.sym} 2560 -560 0 0 {name=M4 l=20u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2540 -560 2520 -560 {lab=ibias}
C {lab_pin.sym} 2520 -560 0 0 {name=l67 lab=ibias}
N 2580 -590 2580 -610 {lab=vccs}
C {lab_pin.sym} 2580 -610 0 1 {name=l68 lab=vccs}
N 2580 -530 2580 -510 {lab=d2}
C {lab_pin.sym} 2580 -510 0 1 {name=l69 lab=d2}
N 2580 -560 2600 -560 {lab=vccs}
C {lab_pin.sym} 2600 -560 0 1 {name=l70 lab=vccs}
T {0.5 uA fold sources,
long for matching} 2250 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 -380 0 0 {name=M6 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2140 -380 2120 -380 {lab=vbc}
C {lab_pin.sym} 2120 -380 0 0 {name=l71 lab=vbc}
N 2180 -410 2180 -430 {lab=d1}
C {lab_pin.sym} 2180 -430 0 1 {name=l72 lab=d1}
N 2180 -350 2180 -330 {lab=n1}
C {lab_pin.sym} 2180 -330 0 1 {name=l73 lab=n1}
N 2180 -380 2200 -380 {lab=vccs}
C {lab_pin.sym} 2200 -380 0 1 {name=l74 lab=vccs}
C {sg13g2_pr/sg13_hv_pmos.sym} 2560 -380 0 0 {name=M7 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2540 -380 2520 -380 {lab=vbc}
C {lab_pin.sym} 2520 -380 0 0 {name=l75 lab=vbc}
N 2580 -410 2580 -430 {lab=d2}
C {lab_pin.sym} 2580 -430 0 1 {name=l76 lab=d2}
N 2580 -350 2580 -330 {lab=vint}
C {lab_pin.sym} 2580 -330 0 1 {name=l77 lab=vint}
N 2580 -380 2600 -380 {lab=vccs}
C {lab_pin.sym} 2600 -380 0 1 {name=l78 lab=vccs}
T {fold cascodes} 2280 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2160 -200 0 0 {name=M8 l=40u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2140 -200 2120 -200 {lab=n1}
C {lab_pin.sym} 2120 -200 0 0 {name=l79 lab=n1}
N 2180 -230 2180 -250 {lab=n1}
C {lab_pin.sym} 2180 -250 0 1 {name=l80 lab=n1}
N 2180 -170 2180 -150 {lab=vee}
C {lab_pin.sym} 2180 -150 0 1 {name=l81 lab=vee}
N 2180 -200 2200 -200 {lab=vee}
C {lab_pin.sym} 2200 -200 0 1 {name=l82 lab=vee}
C {sg13g2_pr/sg13_hv_nmos.sym} 2560 -200 0 0 {name=M9 l=40u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2540 -200 2520 -200 {lab=n1}
C {lab_pin.sym} 2520 -200 0 0 {name=l83 lab=n1}
N 2580 -230 2580 -250 {lab=vint}
C {lab_pin.sym} 2580 -250 0 1 {name=l84 lab=vint}
N 2580 -170 2580 -150 {lab=vee}
C {lab_pin.sym} 2580 -150 0 1 {name=l85 lab=vee}
N 2580 -200 2600 -200 {lab=vee}
C {lab_pin.sym} 2600 -200 0 1 {name=l86 lab=vee}
T {output mirror,
long for matching} 2250 -150 0 0 0.2 0.2 {}
T {----------------------------------------
Integrator
----------------------------------------} 2900 -800 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 2960 -380 0 0 {name=CINT model=cap_cmim w=164e-6 l=164e-6 m=1 spiceprefix=X}
N 2960 -410 2960 -430 {lab=vint}
C {lab_pin.sym} 2960 -430 0 1 {name=l87 lab=vint}
N 2960 -350 2960 -330 {lab=vlevel}
C {lab_pin.sym} 2960 -330 0 1 {name=l88 lab=vlevel}
T {40 pF from vint to vlevel, so a
discharged integrator is the
balanced state. Sets the 27 kHz
crossover at tt with RDEG and the
LA's 45 dB (58 kHz at ff_cold).} 3000 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2960 -200 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
N 2960 -230 2960 -250 {lab=vint}
C {lab_pin.sym} 2960 -250 0 1 {name=l89 lab=vint}
N 2960 -170 2960 -150 {lab=vee}
C {lab_pin.sym} 2960 -150 0 1 {name=l90 lab=vee}
T {vint wire, 5f} 3000 -180 0 0 0.2 0.2 {}
T {----------------------------------------
Base followers and correction pair
----------------------------------------} 3500 -800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3560 -560 0 0 {name=MFP l=4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3540 -560 3520 -560 {lab=ibias}
C {lab_pin.sym} 3520 -560 0 0 {name=l91 lab=ibias}
N 3580 -590 3580 -610 {lab=vccs}
C {lab_pin.sym} 3580 -610 0 1 {name=l92 lab=vccs}
N 3580 -530 3580 -510 {lab=bp}
C {lab_pin.sym} 3580 -510 0 1 {name=l93 lab=bp}
N 3580 -560 3600 -560 {lab=vccs}
C {lab_pin.sym} 3600 -560 0 1 {name=l94 lab=vccs}
C {sg13g2_pr/sg13_hv_pmos.sym} 3960 -560 0 0 {name=MFN l=4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3940 -560 3920 -560 {lab=ibias}
C {lab_pin.sym} 3920 -560 0 0 {name=l95 lab=ibias}
N 3980 -590 3980 -610 {lab=vccs}
C {lab_pin.sym} 3980 -610 0 1 {name=l96 lab=vccs}
N 3980 -530 3980 -510 {lab=bn}
C {lab_pin.sym} 3980 -510 0 1 {name=l97 lab=bn}
N 3980 -560 4000 -560 {lab=vccs}
C {lab_pin.sym} 4000 -560 0 1 {name=l98 lab=vccs}
T {5 uA each} 3650 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 3460 -460 0 0 {name=RPP w=0.5e-6 l=367.6e-6 model=rhigh body=vee spiceprefix=X b=0 m=1}
N 3460 -490 3460 -510 {lab=vccs}
C {lab_pin.sym} 3460 -510 0 1 {name=l99 lab=vccs}
N 3460 -430 3460 -410 {lab=bp}
C {lab_pin.sym} 3460 -410 0 1 {name=l100 lab=bp}
C {sg13g2_pr/rhigh.sym} 4060 -460 0 0 {name=RPN w=0.5e-6 l=367.6e-6 model=rhigh body=vee spiceprefix=X b=0 m=1}
N 4060 -490 4060 -510 {lab=vccs}
C {lab_pin.sym} 4060 -510 0 1 {name=l101 lab=vccs}
N 4060 -430 4060 -410 {lab=bn}
C {lab_pin.sym} 4060 -410 0 1 {name=l102 lab=bn}
T {1 Mohm pull-ups hold the bases near
vlevel + 0.7 V while ibias rises, to
keep QP and QN below 1.5 V V_CE on
the EN ramp} 4140 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3560 -380 0 0 {name=MSP l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3540 -380 3520 -380 {lab=vint}
C {lab_pin.sym} 3520 -380 0 0 {name=l103 lab=vint}
N 3580 -410 3580 -430 {lab=bp}
C {lab_pin.sym} 3580 -430 0 1 {name=l104 lab=bp}
N 3580 -350 3580 -330 {lab=vee}
C {lab_pin.sym} 3580 -330 0 1 {name=l105 lab=vee}
N 3580 -380 3600 -380 {lab=bp}
C {lab_pin.sym} 3600 -380 0 1 {name=l106 lab=bp}
C {sg13g2_pr/sg13_hv_pmos.sym} 3960 -380 0 0 {name=MSN l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3940 -380 3920 -380 {lab=vlevel}
C {lab_pin.sym} 3920 -380 0 0 {name=l107 lab=vlevel}
N 3980 -410 3980 -430 {lab=bn}
C {lab_pin.sym} 3980 -430 0 1 {name=l108 lab=bn}
N 3980 -350 3980 -330 {lab=vee}
C {lab_pin.sym} 3980 -330 0 1 {name=l109 lab=vee}
N 3980 -380 4000 -380 {lab=bn}
C {lab_pin.sym} 4000 -380 0 1 {name=l110 lab=bn}
T {pmos followers keep the 0.1 uA
base current off vint, where it
would be a 0.1 V offset} 3620 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3560 -120 0 0 {name=QP model=npn13G2 spiceprefix=X Nx=1}
N 3580 -150 3580 -170 {lab=cp}
C {lab_pin.sym} 3580 -170 0 1 {name=l111 lab=cp}
N 3540 -120 3520 -120 {lab=bp}
C {lab_pin.sym} 3520 -120 0 0 {name=l112 lab=bp}
N 3580 -90 3580 -70 {lab=ep}
C {lab_pin.sym} 3580 -70 0 1 {name=l113 lab=ep}
N 3580 -120 3600 -120 {lab=vee}
C {lab_pin.sym} 3600 -120 0 1 {name=l114 lab=vee}
C {sg13g2_pr/npn13G2.sym} 3960 -120 0 0 {name=QN model=npn13G2 spiceprefix=X Nx=1}
N 3980 -150 3980 -170 {lab=cn}
C {lab_pin.sym} 3980 -170 0 1 {name=l115 lab=cn}
N 3940 -120 3920 -120 {lab=bn}
C {lab_pin.sym} 3920 -120 0 0 {name=l116 lab=bn}
N 3980 -90 3980 -70 {lab=ecn}
C {lab_pin.sym} 3980 -70 0 1 {name=l117 lab=ecn}
N 3980 -120 4000 -120 {lab=vee}
C {lab_pin.sym} 4000 -120 0 1 {name=l118 lab=vee}
C {sg13g2_pr/rppd.sym} 3580 20 0 0 {name=REP w=1e-6 l=3.85e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
N 3580 -10 3580 -30 {lab=ep}
C {lab_pin.sym} 3580 -30 0 1 {name=l119 lab=ep}
N 3580 50 3580 70 {lab=tail}
C {lab_pin.sym} 3580 70 0 1 {name=l120 lab=tail}
C {sg13g2_pr/rppd.sym} 3980 20 0 0 {name=REN w=1e-6 l=3.85e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
N 3980 -10 3980 -30 {lab=ecn}
C {lab_pin.sym} 3980 -30 0 1 {name=l121 lab=ecn}
N 3980 50 3980 70 {lab=tail}
C {lab_pin.sym} 3980 70 0 1 {name=l122 lab=tail}
T {1 kohm, 0.1 mA a side at balance,
full steering at 0.2 mA} 3640 80 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3560 240 0 0 {name=QT1 model=npn13G2 spiceprefix=X Nx=1}
N 3580 210 3580 190 {lab=tail}
C {lab_pin.sym} 3580 190 0 1 {name=l123 lab=tail}
N 3540 240 3520 240 {lab=vbq}
C {lab_pin.sym} 3520 240 0 0 {name=l124 lab=vbq}
N 3580 270 3580 290 {lab=et1}
C {lab_pin.sym} 3580 290 0 1 {name=l125 lab=et1}
N 3580 240 3600 240 {lab=vee}
C {lab_pin.sym} 3600 240 0 1 {name=l126 lab=vee}
C {sg13g2_pr/npn13G2.sym} 3960 240 0 0 {name=QT2 model=npn13G2 spiceprefix=X Nx=1}
N 3980 210 3980 190 {lab=tail}
C {lab_pin.sym} 3980 190 0 1 {name=l127 lab=tail}
N 3940 240 3920 240 {lab=vbq}
C {lab_pin.sym} 3920 240 0 0 {name=l128 lab=vbq}
N 3980 270 3980 290 {lab=et2}
C {lab_pin.sym} 3980 290 0 1 {name=l129 lab=et2}
N 3980 240 4000 240 {lab=vee}
C {lab_pin.sym} 4000 240 0 1 {name=l130 lab=vee}
C {sg13g2_pr/rppd.sym} 3580 380 0 0 {name=RT1 w=1e-6 l=13.1e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
N 3580 350 3580 330 {lab=et1}
C {lab_pin.sym} 3580 330 0 1 {name=l131 lab=et1}
N 3580 410 3580 430 {lab=vee}
C {lab_pin.sym} 3580 430 0 1 {name=l132 lab=vee}
C {sg13g2_pr/rppd.sym} 3980 380 0 0 {name=RT2 w=1e-6 l=13.1e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
N 3980 350 3980 330 {lab=et2}
C {lab_pin.sym} 3980 330 0 1 {name=l133 lab=et2}
N 3980 410 3980 430 {lab=vee}
C {lab_pin.sym} 3980 430 0 1 {name=l134 lab=vee}
T {two 0.1 mA units, 3.4 kohm
for the density step from QD} 3640 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4260 -120 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
N 4260 -150 4260 -170 {lab=cp}
C {lab_pin.sym} 4260 -170 0 1 {name=l135 lab=cp}
N 4260 -90 4260 -70 {lab=vee}
C {lab_pin.sym} 4260 -70 0 1 {name=l136 lab=vee}
C {sg13g2_pr/cap_cpara.sym} 4400 -120 0 0 {name=CW5 model=cparasitic C=10f spiceprefix=X}
N 4400 -150 4400 -170 {lab=cn}
C {lab_pin.sym} 4400 -170 0 1 {name=l137 lab=cn}
N 4400 -90 4400 -70 {lab=vee}
C {lab_pin.sym} 4400 -70 0 1 {name=l138 lab=vee}
T {cp and cn wires, 10f} 4240 -40 0 0 0.2 0.2 {}
T {----------------------------------------
Start-up boost
----------------------------------------} 4700 -800 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 4760 -560 0 0 {name=RDLY w=0.5e-6 l=735e-6 model=rhigh body=vee spiceprefix=X b=0 m=1}
N 4760 -590 4760 -610 {lab=en}
C {lab_pin.sym} 4760 -610 0 1 {name=l139 lab=en}
N 4760 -530 4760 -510 {lab=dly}
C {lab_pin.sym} 4760 -510 0 1 {name=l140 lab=dly}
C {sg13g2_pr/cap_cmim.sym} 4760 -380 0 0 {name=CDLY model=cap_cmim w=82e-6 l=82e-6 m=1 spiceprefix=X}
N 4760 -410 4760 -430 {lab=dly}
C {lab_pin.sym} 4760 -430 0 1 {name=l141 lab=dly}
N 4760 -350 4760 -330 {lab=vee}
C {lab_pin.sym} 4760 -330 0 1 {name=l142 lab=vee}
T {2 Mohm and 10 pF, boost
ends 9 to 20 us after EN} 4820 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5060 -560 0 0 {name=MIP l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 5040 -560 5020 -560 {lab=dly}
C {lab_pin.sym} 5020 -560 0 0 {name=l143 lab=dly}
N 5080 -590 5080 -610 {lab=vccs}
C {lab_pin.sym} 5080 -610 0 1 {name=l144 lab=vccs}
N 5080 -530 5080 -510 {lab=boost}
C {lab_pin.sym} 5080 -510 0 1 {name=l145 lab=boost}
N 5080 -560 5100 -560 {lab=vccs}
C {lab_pin.sym} 5100 -560 0 1 {name=l146 lab=vccs}
C {sg13g2_pr/sg13_hv_nmos.sym} 5060 -380 0 0 {name=MIN l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 5040 -380 5020 -380 {lab=dly}
C {lab_pin.sym} 5020 -380 0 0 {name=l147 lab=dly}
N 5080 -410 5080 -430 {lab=boost}
C {lab_pin.sym} 5080 -430 0 1 {name=l148 lab=boost}
N 5080 -350 5080 -330 {lab=vee}
C {lab_pin.sym} 5080 -330 0 1 {name=l149 lab=vee}
N 5080 -380 5100 -380 {lab=vee}
C {lab_pin.sym} 5100 -380 0 1 {name=l150 lab=vee}
T {long to limit
crowbar current} 5120 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5060 -160 0 0 {name=MBS l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 5040 -160 5020 -160 {lab=boost}
C {lab_pin.sym} 5020 -160 0 0 {name=l151 lab=boost}
N 5080 -190 5080 -210 {lab=s2}
C {lab_pin.sym} 5080 -210 0 1 {name=l152 lab=s2}
N 5080 -130 5080 -110 {lab=s1}
C {lab_pin.sym} 5080 -110 0 1 {name=l153 lab=s1}
N 5080 -160 5100 -160 {lab=vee}
C {lab_pin.sym} 5100 -160 0 1 {name=l154 lab=vee}
T {Shorts RDEG while boost is high, so
the integrator slews at the tail
current and the loop crosses near
0.2 MHz while the offset is large.} 5120 -100 0 0 0.2 0.2 {}
