v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
los_detector.sch - loss-of-signal detector of the limiter
--------------------------------------------------------} 0 -1400 0 0 0.4 0.4 {}
C {ipin.sym} 0 -1100 0 0 {name=p1 lab=inp}
C {ipin.sym} 0 -1060 0 0 {name=p2 lab=inn}
C {opin.sym} 0 -1020 0 0 {name=p3 lab=los}
C {opin.sym} 0 -980 0 0 {name=p4 lab=rectified}
C {ipin.sym} 0 -940 0 0 {name=p5 lab=filter_in}
C {ipin.sym} 0 -900 0 0 {name=p6 lab=ibias}
C {ipin.sym} 0 -860 0 0 {name=p7 lab=en}
C {iopin.sym} 0 -820 0 0 {name=p8 lab=vccs}
C {iopin.sym} 0 -780 0 0 {name=p9 lab=vee}
T {----------------------------------------
Bias from ibias
----------------------------------------} 400 -1200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -1000 0 0 {name=MPB l=4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -970 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} 400 -1000 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 440 -1030 0 1 {name=l3 lab=vccs}
C {lab_pin.sym} 440 -1000 0 1 {name=l4 lab=vccs}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 -1000 0 0 {name=MPN l=4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 -970 0 1 {name=l5 lab=nbias}
C {lab_pin.sym} 600 -1000 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 640 -1030 0 1 {name=l7 lab=vccs}
C {lab_pin.sym} 640 -1000 0 1 {name=l8 lab=vccs}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 -820 0 0 {name=MNB l=10u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -850 0 1 {name=l9 lab=nbias}
C {lab_pin.sym} 600 -820 0 0 {name=l10 lab=nbias}
C {lab_pin.sym} 640 -790 0 1 {name=l11 lab=vee}
C {lab_pin.sym} 640 -820 0 1 {name=l12 lab=vee}
T {every nmos source is a multiple
of MNB at l = 10u, so the two
rectifier tails match} 400 -760 0 0 0.2 0.2 {}
T {----------------------------------------
Signal rectifier
----------------------------------------} 1000 -1200 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 1020 -1020 0 0 {name=QSP1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1040 -1050 0 1 {name=l13 lab=csig}
C {lab_pin.sym} 1000 -1020 0 0 {name=l14 lab=inp}
C {lab_pin.sym} 1040 -990 0 1 {name=l15 lab=esp1}
C {lab_pin.sym} 1040 -1020 0 1 {name=l16 lab=vee}
C {sg13g2_pr/rppd.sym} 1040 -930 0 0 {name=RSP1 w=0.5e-6 l=0.96e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 -960 0 1 {name=l17 lab=esp1}
C {lab_pin.sym} 1040 -900 0 1 {name=l18 lab=rectified}
C {sg13g2_pr/npn13G2.sym} 1020 -840 0 0 {name=QSN1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1040 -870 0 1 {name=l19 lab=csig}
C {lab_pin.sym} 1000 -840 0 0 {name=l20 lab=inn}
C {lab_pin.sym} 1040 -810 0 1 {name=l21 lab=esn1}
C {lab_pin.sym} 1040 -840 0 1 {name=l22 lab=vee}
C {sg13g2_pr/rppd.sym} 1040 -750 0 0 {name=RSN1 w=0.5e-6 l=0.96e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 -780 0 1 {name=l23 lab=esn1}
C {lab_pin.sym} 1040 -720 0 1 {name=l24 lab=rectified}
C {sg13g2_pr/npn13G2.sym} 1140 -1020 0 0 {name=QSP2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1160 -1050 0 1 {name=l25 lab=csig}
C {lab_pin.sym} 1120 -1020 0 0 {name=l26 lab=inp}
C {lab_pin.sym} 1160 -990 0 1 {name=l27 lab=esp2}
C {lab_pin.sym} 1160 -1020 0 1 {name=l28 lab=vee}
C {sg13g2_pr/rppd.sym} 1160 -930 0 0 {name=RSP2 w=0.5e-6 l=0.96e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 -960 0 1 {name=l29 lab=esp2}
C {lab_pin.sym} 1160 -900 0 1 {name=l30 lab=rectified}
C {sg13g2_pr/npn13G2.sym} 1140 -840 0 0 {name=QSN2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1160 -870 0 1 {name=l31 lab=csig}
C {lab_pin.sym} 1120 -840 0 0 {name=l32 lab=inn}
C {lab_pin.sym} 1160 -810 0 1 {name=l33 lab=esn2}
C {lab_pin.sym} 1160 -840 0 1 {name=l34 lab=vee}
C {sg13g2_pr/rppd.sym} 1160 -750 0 0 {name=RSN2 w=0.5e-6 l=0.96e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 -780 0 1 {name=l35 lab=esn2}
C {lab_pin.sym} 1160 -720 0 1 {name=l36 lab=rectified}
C {sg13g2_pr/npn13G2.sym} 1260 -1020 0 0 {name=QSP3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1280 -1050 0 1 {name=l37 lab=csig}
C {lab_pin.sym} 1240 -1020 0 0 {name=l38 lab=inp}
C {lab_pin.sym} 1280 -990 0 1 {name=l39 lab=esp3}
C {lab_pin.sym} 1280 -1020 0 1 {name=l40 lab=vee}
C {sg13g2_pr/rppd.sym} 1280 -930 0 0 {name=RSP3 w=0.5e-6 l=0.96e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 -960 0 1 {name=l41 lab=esp3}
C {lab_pin.sym} 1280 -900 0 1 {name=l42 lab=rectified}
C {sg13g2_pr/npn13G2.sym} 1260 -840 0 0 {name=QSN3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1280 -870 0 1 {name=l43 lab=csig}
C {lab_pin.sym} 1240 -840 0 0 {name=l44 lab=inn}
C {lab_pin.sym} 1280 -810 0 1 {name=l45 lab=esn3}
C {lab_pin.sym} 1280 -840 0 1 {name=l46 lab=vee}
C {sg13g2_pr/rppd.sym} 1280 -750 0 0 {name=RSN3 w=0.5e-6 l=0.96e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 -780 0 1 {name=l47 lab=esn3}
C {lab_pin.sym} 1280 -720 0 1 {name=l48 lab=rectified}
C {sg13g2_pr/npn13G2.sym} 1380 -1020 0 0 {name=QSP4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1400 -1050 0 1 {name=l49 lab=csig}
C {lab_pin.sym} 1360 -1020 0 0 {name=l50 lab=inp}
C {lab_pin.sym} 1400 -990 0 1 {name=l51 lab=esp4}
C {lab_pin.sym} 1400 -1020 0 1 {name=l52 lab=vee}
C {sg13g2_pr/rppd.sym} 1400 -930 0 0 {name=RSP4 w=0.5e-6 l=0.96e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -960 0 1 {name=l53 lab=esp4}
C {lab_pin.sym} 1400 -900 0 1 {name=l54 lab=rectified}
C {sg13g2_pr/npn13G2.sym} 1380 -840 0 0 {name=QSN4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1400 -870 0 1 {name=l55 lab=csig}
C {lab_pin.sym} 1360 -840 0 0 {name=l56 lab=inn}
C {lab_pin.sym} 1400 -810 0 1 {name=l57 lab=esn4}
C {lab_pin.sym} 1400 -840 0 1 {name=l58 lab=vee}
C {sg13g2_pr/rppd.sym} 1400 -750 0 0 {name=RSN4 w=0.5e-6 l=0.96e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -780 0 1 {name=l59 lab=esn4}
C {lab_pin.sym} 1400 -720 0 1 {name=l60 lab=rectified}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 -760 0 0 {name=MTS l=10u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 -790 0 1 {name=l61 lab=rectified}
C {lab_pin.sym} 1520 -760 0 0 {name=l62 lab=nbias}
C {lab_pin.sym} 1560 -730 0 1 {name=l63 lab=vee}
C {lab_pin.sym} 1560 -760 0 1 {name=l64 lab=vee}
C {sg13g2_pr/cap_cpara.sym} 1680 -1000 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1680 -1030 0 1 {name=l65 lab=inp}
C {lab_pin.sym} 1680 -970 0 1 {name=l66 lab=vee}
C {sg13g2_pr/cap_cpara.sym} 1760 -1000 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1760 -1030 0 1 {name=l67 lab=inn}
C {lab_pin.sym} 1760 -970 0 1 {name=l68 lab=vee}
C {sg13g2_pr/cap_cpara.sym} 1680 -860 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1680 -890 0 1 {name=l69 lab=rectified}
C {lab_pin.sym} 1680 -830 0 1 {name=l70 lab=vee}
T {one 500 ohm emitter resistor per
instance keeps the mismatch draws
apart after extraction} 1020 -680 0 0 0.2 0.2 {}
T {100 uA tail} 1600 -760 0 0 0.2 0.2 {}
T {----------------------------------------
Reference rectifier
----------------------------------------} 2000 -1200 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 2020 -1020 0 0 {name=QRP1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2040 -1050 0 1 {name=l71 lab=cref}
C {lab_pin.sym} 2000 -1020 0 0 {name=l72 lab=refp}
C {lab_pin.sym} 2040 -990 0 1 {name=l73 lab=erp1}
C {lab_pin.sym} 2040 -1020 0 1 {name=l74 lab=vee}
C {sg13g2_pr/rppd.sym} 2040 -930 0 0 {name=RRP1 w=0.5e-6 l=0.96e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2040 -960 0 1 {name=l75 lab=erp1}
C {lab_pin.sym} 2040 -900 0 1 {name=l76 lab=vrr}
C {sg13g2_pr/npn13G2.sym} 2020 -840 0 0 {name=QRN1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2040 -870 0 1 {name=l77 lab=cref}
C {lab_pin.sym} 2000 -840 0 0 {name=l78 lab=refn}
C {lab_pin.sym} 2040 -810 0 1 {name=l79 lab=ern1}
C {lab_pin.sym} 2040 -840 0 1 {name=l80 lab=vee}
C {sg13g2_pr/rppd.sym} 2040 -750 0 0 {name=RRN1 w=0.5e-6 l=0.96e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2040 -780 0 1 {name=l81 lab=ern1}
C {lab_pin.sym} 2040 -720 0 1 {name=l82 lab=vrr}
C {sg13g2_pr/npn13G2.sym} 2140 -1020 0 0 {name=QRP2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2160 -1050 0 1 {name=l83 lab=cref}
C {lab_pin.sym} 2120 -1020 0 0 {name=l84 lab=refp}
C {lab_pin.sym} 2160 -990 0 1 {name=l85 lab=erp2}
C {lab_pin.sym} 2160 -1020 0 1 {name=l86 lab=vee}
C {sg13g2_pr/rppd.sym} 2160 -930 0 0 {name=RRP2 w=0.5e-6 l=0.96e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2160 -960 0 1 {name=l87 lab=erp2}
C {lab_pin.sym} 2160 -900 0 1 {name=l88 lab=vrr}
C {sg13g2_pr/npn13G2.sym} 2140 -840 0 0 {name=QRN2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2160 -870 0 1 {name=l89 lab=cref}
C {lab_pin.sym} 2120 -840 0 0 {name=l90 lab=refn}
C {lab_pin.sym} 2160 -810 0 1 {name=l91 lab=ern2}
C {lab_pin.sym} 2160 -840 0 1 {name=l92 lab=vee}
C {sg13g2_pr/rppd.sym} 2160 -750 0 0 {name=RRN2 w=0.5e-6 l=0.96e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2160 -780 0 1 {name=l93 lab=ern2}
C {lab_pin.sym} 2160 -720 0 1 {name=l94 lab=vrr}
C {sg13g2_pr/npn13G2.sym} 2260 -1020 0 0 {name=QRP3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2280 -1050 0 1 {name=l95 lab=cref}
C {lab_pin.sym} 2240 -1020 0 0 {name=l96 lab=refp}
C {lab_pin.sym} 2280 -990 0 1 {name=l97 lab=erp3}
C {lab_pin.sym} 2280 -1020 0 1 {name=l98 lab=vee}
C {sg13g2_pr/rppd.sym} 2280 -930 0 0 {name=RRP3 w=0.5e-6 l=0.96e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2280 -960 0 1 {name=l99 lab=erp3}
C {lab_pin.sym} 2280 -900 0 1 {name=l100 lab=vrr}
C {sg13g2_pr/npn13G2.sym} 2260 -840 0 0 {name=QRN3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2280 -870 0 1 {name=l101 lab=cref}
C {lab_pin.sym} 2240 -840 0 0 {name=l102 lab=refn}
C {lab_pin.sym} 2280 -810 0 1 {name=l103 lab=ern3}
C {lab_pin.sym} 2280 -840 0 1 {name=l104 lab=vee}
C {sg13g2_pr/rppd.sym} 2280 -750 0 0 {name=RRN3 w=0.5e-6 l=0.96e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2280 -780 0 1 {name=l105 lab=ern3}
C {lab_pin.sym} 2280 -720 0 1 {name=l106 lab=vrr}
C {sg13g2_pr/npn13G2.sym} 2380 -1020 0 0 {name=QRP4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2400 -1050 0 1 {name=l107 lab=cref}
C {lab_pin.sym} 2360 -1020 0 0 {name=l108 lab=refp}
C {lab_pin.sym} 2400 -990 0 1 {name=l109 lab=erp4}
C {lab_pin.sym} 2400 -1020 0 1 {name=l110 lab=vee}
C {sg13g2_pr/rppd.sym} 2400 -930 0 0 {name=RRP4 w=0.5e-6 l=0.96e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 -960 0 1 {name=l111 lab=erp4}
C {lab_pin.sym} 2400 -900 0 1 {name=l112 lab=vrr}
C {sg13g2_pr/npn13G2.sym} 2380 -840 0 0 {name=QRN4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2400 -870 0 1 {name=l113 lab=cref}
C {lab_pin.sym} 2360 -840 0 0 {name=l114 lab=refn}
C {lab_pin.sym} 2400 -810 0 1 {name=l115 lab=ern4}
C {lab_pin.sym} 2400 -840 0 1 {name=l116 lab=vee}
C {sg13g2_pr/rppd.sym} 2400 -750 0 0 {name=RRN4 w=0.5e-6 l=0.96e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 -780 0 1 {name=l117 lab=ern4}
C {lab_pin.sym} 2400 -720 0 1 {name=l118 lab=vrr}
C {sg13g2_pr/sg13_hv_nmos.sym} 2540 -760 0 0 {name=MTR l=10u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2560 -790 0 1 {name=l119 lab=vrr}
C {lab_pin.sym} 2520 -760 0 0 {name=l120 lab=nbias}
C {lab_pin.sym} 2560 -730 0 1 {name=l121 lab=vee}
C {lab_pin.sym} 2560 -760 0 1 {name=l122 lab=vee}
T {matched copy of the signal rectifier} 2020 -680 0 0 0.2 0.2 {}
T {----------------------------------------
Comparison and filter
----------------------------------------} 3000 -1200 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 3020 -900 0 0 {name=RK w=0.5e-6 l=3.85e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3020 -930 0 1 {name=l123 lab=filter_in}
C {lab_pin.sym} 3020 -870 0 1 {name=l124 lab=vrr}
C {sg13g2_pr/rppd.sym} 3200 -1020 0 0 {name=RCS w=0.5e-6 l=7.7e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 -1050 0 1 {name=l125 lab=vccs}
C {lab_pin.sym} 3200 -990 0 1 {name=l126 lab=csig}
C {sg13g2_pr/rppd.sym} 3320 -1020 0 0 {name=RCR w=0.5e-6 l=7.7e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3320 -1050 0 1 {name=l127 lab=vccs}
C {lab_pin.sym} 3320 -990 0 1 {name=l128 lab=cref}
C {sg13g2_pr/cap_cmim.sym} 3200 -880 0 0 {name=CCS model=cap_cmim w=57e-6 l=57e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3200 -910 0 1 {name=l129 lab=vccs}
C {lab_pin.sym} 3200 -850 0 1 {name=l130 lab=csig}
C {sg13g2_pr/cap_cmim.sym} 3320 -880 0 0 {name=CCR model=cap_cmim w=57e-6 l=57e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3320 -910 0 1 {name=l131 lab=vccs}
C {lab_pin.sym} 3320 -850 0 1 {name=l132 lab=cref}
C {sg13g2_pr/cap_cpara.sym} 3020 -780 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3020 -810 0 1 {name=l133 lab=filter_in}
C {lab_pin.sym} 3020 -750 0 1 {name=l134 lab=vee}
T {The comparator works at the collectors because the
rectifier emitters sit too low for a pair with a 0.6 V tail.
RK carries the difference of the two outputs, so the trip
is where it carries nothing.} 3420 -1060 0 0 0.2 0.2 {}
T {4 kohm and 5 pF average the data,
about 20 ns} 3200 -780 0 0 0.2 0.2 {}
T {----------------------------------------
Comparator
----------------------------------------} 3000 -600 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 3020 -420 0 0 {name=QCP1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3040 -450 0 1 {name=l135 lab=dp}
C {lab_pin.sym} 3000 -420 0 0 {name=l136 lab=csig}
C {lab_pin.sym} 3040 -390 0 1 {name=l137 lab=ecp1}
C {lab_pin.sym} 3040 -420 0 1 {name=l138 lab=vee}
C {sg13g2_pr/rppd.sym} 3040 -330 0 0 {name=RCP1 w=0.5e-6 l=1.92e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3040 -360 0 1 {name=l139 lab=ecp1}
C {lab_pin.sym} 3040 -300 0 1 {name=l140 lab=ctail}
C {sg13g2_pr/npn13G2.sym} 3500 -420 0 0 {name=QCN1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3520 -450 0 1 {name=l141 lab=dn}
C {lab_pin.sym} 3480 -420 0 0 {name=l142 lab=cref}
C {lab_pin.sym} 3520 -390 0 1 {name=l143 lab=ecn1}
C {lab_pin.sym} 3520 -420 0 1 {name=l144 lab=vee}
C {sg13g2_pr/rppd.sym} 3520 -330 0 0 {name=RCN1 w=0.5e-6 l=1.92e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3520 -360 0 1 {name=l145 lab=ecn1}
C {lab_pin.sym} 3520 -300 0 1 {name=l146 lab=ctail}
C {sg13g2_pr/npn13G2.sym} 3140 -420 0 0 {name=QCP2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3160 -450 0 1 {name=l147 lab=dp}
C {lab_pin.sym} 3120 -420 0 0 {name=l148 lab=csig}
C {lab_pin.sym} 3160 -390 0 1 {name=l149 lab=ecp2}
C {lab_pin.sym} 3160 -420 0 1 {name=l150 lab=vee}
C {sg13g2_pr/rppd.sym} 3160 -330 0 0 {name=RCP2 w=0.5e-6 l=1.92e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3160 -360 0 1 {name=l151 lab=ecp2}
C {lab_pin.sym} 3160 -300 0 1 {name=l152 lab=ctail}
C {sg13g2_pr/npn13G2.sym} 3620 -420 0 0 {name=QCN2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3640 -450 0 1 {name=l153 lab=dn}
C {lab_pin.sym} 3600 -420 0 0 {name=l154 lab=cref}
C {lab_pin.sym} 3640 -390 0 1 {name=l155 lab=ecn2}
C {lab_pin.sym} 3640 -420 0 1 {name=l156 lab=vee}
C {sg13g2_pr/rppd.sym} 3640 -330 0 0 {name=RCN2 w=0.5e-6 l=1.92e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3640 -360 0 1 {name=l157 lab=ecn2}
C {lab_pin.sym} 3640 -300 0 1 {name=l158 lab=ctail}
C {sg13g2_pr/npn13G2.sym} 3260 -420 0 0 {name=QCP3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3280 -450 0 1 {name=l159 lab=dp}
C {lab_pin.sym} 3240 -420 0 0 {name=l160 lab=csig}
C {lab_pin.sym} 3280 -390 0 1 {name=l161 lab=ecp3}
C {lab_pin.sym} 3280 -420 0 1 {name=l162 lab=vee}
C {sg13g2_pr/rppd.sym} 3280 -330 0 0 {name=RCP3 w=0.5e-6 l=1.92e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3280 -360 0 1 {name=l163 lab=ecp3}
C {lab_pin.sym} 3280 -300 0 1 {name=l164 lab=ctail}
C {sg13g2_pr/npn13G2.sym} 3740 -420 0 0 {name=QCN3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3760 -450 0 1 {name=l165 lab=dn}
C {lab_pin.sym} 3720 -420 0 0 {name=l166 lab=cref}
C {lab_pin.sym} 3760 -390 0 1 {name=l167 lab=ecn3}
C {lab_pin.sym} 3760 -420 0 1 {name=l168 lab=vee}
C {sg13g2_pr/rppd.sym} 3760 -330 0 0 {name=RCN3 w=0.5e-6 l=1.92e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3760 -360 0 1 {name=l169 lab=ecn3}
C {lab_pin.sym} 3760 -300 0 1 {name=l170 lab=ctail}
C {sg13g2_pr/npn13G2.sym} 3380 -420 0 0 {name=QCP4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3400 -450 0 1 {name=l171 lab=dp}
C {lab_pin.sym} 3360 -420 0 0 {name=l172 lab=csig}
C {lab_pin.sym} 3400 -390 0 1 {name=l173 lab=ecp4}
C {lab_pin.sym} 3400 -420 0 1 {name=l174 lab=vee}
C {sg13g2_pr/rppd.sym} 3400 -330 0 0 {name=RCP4 w=0.5e-6 l=1.92e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3400 -360 0 1 {name=l175 lab=ecp4}
C {lab_pin.sym} 3400 -300 0 1 {name=l176 lab=ctail}
C {sg13g2_pr/npn13G2.sym} 3860 -420 0 0 {name=QCN4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3880 -450 0 1 {name=l177 lab=dn}
C {lab_pin.sym} 3840 -420 0 0 {name=l178 lab=cref}
C {lab_pin.sym} 3880 -390 0 1 {name=l179 lab=ecn4}
C {lab_pin.sym} 3880 -420 0 1 {name=l180 lab=vee}
C {sg13g2_pr/rppd.sym} 3880 -330 0 0 {name=RCN4 w=0.5e-6 l=1.92e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3880 -360 0 1 {name=l181 lab=ecn4}
C {lab_pin.sym} 3880 -300 0 1 {name=l182 lab=ctail}
C {sg13g2_pr/rppd.sym} 3040 -520 0 0 {name=RLP w=0.5e-6 l=38.5e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3040 -550 0 1 {name=l183 lab=vccs}
C {lab_pin.sym} 3040 -490 0 1 {name=l184 lab=dp}
C {sg13g2_pr/rppd.sym} 3520 -520 0 0 {name=RLN w=0.5e-6 l=38.5e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3520 -550 0 1 {name=l185 lab=vccs}
C {lab_pin.sym} 3520 -490 0 1 {name=l186 lab=dn}
C {sg13g2_pr/sg13_hv_nmos.sym} 3260 -200 0 0 {name=MTC l=10u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3280 -230 0 1 {name=l187 lab=ctail}
C {lab_pin.sym} 3240 -200 0 0 {name=l188 lab=nbias}
C {lab_pin.sym} 3280 -170 0 1 {name=l189 lab=vee}
C {lab_pin.sym} 3280 -200 0 1 {name=l190 lab=vee}
T {four instances a side for a low offset,
40 uA tail} 3020 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4040 -420 0 0 {name=MC1 l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4060 -450 0 1 {name=l191 lab=cd1}
C {lab_pin.sym} 4020 -420 0 0 {name=l192 lab=dp}
C {lab_pin.sym} 4060 -390 0 1 {name=l193 lab=mtail}
C {lab_pin.sym} 4060 -420 0 1 {name=l194 lab=vee}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 -420 0 0 {name=MC2 l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 -450 0 1 {name=l195 lab=cd2}
C {lab_pin.sym} 4180 -420 0 0 {name=l196 lab=dn}
C {lab_pin.sym} 4220 -390 0 1 {name=l197 lab=mtail}
C {lab_pin.sym} 4220 -420 0 1 {name=l198 lab=vee}
C {sg13g2_pr/sg13_hv_nmos.sym} 4120 -200 0 0 {name=MTM l=10u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4140 -230 0 1 {name=l199 lab=mtail}
C {lab_pin.sym} 4100 -200 0 0 {name=l200 lab=nbias}
C {lab_pin.sym} 4140 -170 0 1 {name=l201 lab=vee}
C {lab_pin.sym} 4140 -200 0 1 {name=l202 lab=vee}
T {MC1 and MC2 are wide so MTM keeps
0.7 V at ss_cold} 4040 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4040 -560 0 0 {name=ML1 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4060 -530 0 1 {name=l203 lab=cd1}
C {lab_pin.sym} 4020 -560 0 0 {name=l204 lab=cd1}
C {lab_pin.sym} 4060 -590 0 1 {name=l205 lab=vccs}
C {lab_pin.sym} 4060 -560 0 1 {name=l206 lab=vccs}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 -560 0 0 {name=ML2 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 -530 0 1 {name=l207 lab=cd2}
C {lab_pin.sym} 4180 -560 0 0 {name=l208 lab=cd1}
C {lab_pin.sym} 4220 -590 0 1 {name=l209 lab=vccs}
C {lab_pin.sym} 4220 -560 0 1 {name=l210 lab=vccs}
C {sg13g2_pr/sg13_hv_pmos.sym} 4360 -560 0 0 {name=MO l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4380 -530 0 1 {name=l211 lab=cmp}
C {lab_pin.sym} 4340 -560 0 0 {name=l212 lab=cd2}
C {lab_pin.sym} 4380 -590 0 1 {name=l213 lab=vccs}
C {lab_pin.sym} 4380 -560 0 1 {name=l214 lab=vccs}
C {sg13g2_pr/sg13_hv_nmos.sym} 4360 -200 0 0 {name=MTO l=10u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4380 -230 0 1 {name=l215 lab=cmp}
C {lab_pin.sym} 4340 -200 0 0 {name=l216 lab=nbias}
C {lab_pin.sym} 4380 -170 0 1 {name=l217 lab=vee}
C {lab_pin.sym} 4380 -200 0 1 {name=l218 lab=vee}
T {----------------------------------------
Threshold current, replica of a gain pair
----------------------------------------} 0 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 20 -300 0 0 {name=RTOP w=0.5e-6 l=270e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 -330 0 1 {name=l219 lab=vccs}
C {lab_pin.sym} 20 -270 0 1 {name=l220 lab=gp}
C {sg13g2_pr/rppd.sym} 20 -200 0 0 {name=RLEV w=0.5e-6 l=23e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 -230 0 1 {name=l221 lab=gp}
C {lab_pin.sym} 20 -170 0 1 {name=l222 lab=gn}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -80 0 0 {name=MLV l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -110 0 1 {name=l223 lab=gn}
C {lab_pin.sym} -20 -80 0 0 {name=l224 lab=nbias}
C {lab_pin.sym} 20 -50 0 1 {name=l225 lab=vee}
C {lab_pin.sym} 20 -80 0 1 {name=l226 lab=vee}
T {RLEV sets the assert level} 60 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 -300 0 0 {name=QGP1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 -330 0 1 {name=l227 lab=dgp}
C {lab_pin.sym} 280 -300 0 0 {name=l228 lab=gp}
C {lab_pin.sym} 320 -270 0 1 {name=l229 lab=egp1}
C {lab_pin.sym} 320 -300 0 1 {name=l230 lab=vee}
C {sg13g2_pr/rppd.sym} 320 -210 0 0 {name=RGP1 w=0.5e-6 l=38.5e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 -240 0 1 {name=l231 lab=egp1}
C {lab_pin.sym} 320 -180 0 1 {name=l232 lab=gtail}
C {sg13g2_pr/npn13G2.sym} 780 -300 0 0 {name=QGN1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 800 -330 0 1 {name=l233 lab=dgn}
C {lab_pin.sym} 760 -300 0 0 {name=l234 lab=gn}
C {lab_pin.sym} 800 -270 0 1 {name=l235 lab=egn1}
C {lab_pin.sym} 800 -300 0 1 {name=l236 lab=vee}
C {sg13g2_pr/rppd.sym} 800 -210 0 0 {name=RGN1 w=0.5e-6 l=38.5e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -240 0 1 {name=l237 lab=egn1}
C {lab_pin.sym} 800 -180 0 1 {name=l238 lab=gtail}
C {sg13g2_pr/npn13G2.sym} 420 -300 0 0 {name=QGP2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 440 -330 0 1 {name=l239 lab=dgp}
C {lab_pin.sym} 400 -300 0 0 {name=l240 lab=gp}
C {lab_pin.sym} 440 -270 0 1 {name=l241 lab=egp2}
C {lab_pin.sym} 440 -300 0 1 {name=l242 lab=vee}
C {sg13g2_pr/rppd.sym} 440 -210 0 0 {name=RGP2 w=0.5e-6 l=38.5e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 -240 0 1 {name=l243 lab=egp2}
C {lab_pin.sym} 440 -180 0 1 {name=l244 lab=gtail}
C {sg13g2_pr/npn13G2.sym} 900 -300 0 0 {name=QGN2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 -330 0 1 {name=l245 lab=dgn}
C {lab_pin.sym} 880 -300 0 0 {name=l246 lab=gn}
C {lab_pin.sym} 920 -270 0 1 {name=l247 lab=egn2}
C {lab_pin.sym} 920 -300 0 1 {name=l248 lab=vee}
C {sg13g2_pr/rppd.sym} 920 -210 0 0 {name=RGN2 w=0.5e-6 l=38.5e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 -240 0 1 {name=l249 lab=egn2}
C {lab_pin.sym} 920 -180 0 1 {name=l250 lab=gtail}
C {sg13g2_pr/npn13G2.sym} 540 -300 0 0 {name=QGP3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 560 -330 0 1 {name=l251 lab=dgp}
C {lab_pin.sym} 520 -300 0 0 {name=l252 lab=gp}
C {lab_pin.sym} 560 -270 0 1 {name=l253 lab=egp3}
C {lab_pin.sym} 560 -300 0 1 {name=l254 lab=vee}
C {sg13g2_pr/rppd.sym} 560 -210 0 0 {name=RGP3 w=0.5e-6 l=38.5e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 -240 0 1 {name=l255 lab=egp3}
C {lab_pin.sym} 560 -180 0 1 {name=l256 lab=gtail}
C {sg13g2_pr/npn13G2.sym} 1020 -300 0 0 {name=QGN3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1040 -330 0 1 {name=l257 lab=dgn}
C {lab_pin.sym} 1000 -300 0 0 {name=l258 lab=gn}
C {lab_pin.sym} 1040 -270 0 1 {name=l259 lab=egn3}
C {lab_pin.sym} 1040 -300 0 1 {name=l260 lab=vee}
C {sg13g2_pr/rppd.sym} 1040 -210 0 0 {name=RGN3 w=0.5e-6 l=38.5e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 -240 0 1 {name=l261 lab=egn3}
C {lab_pin.sym} 1040 -180 0 1 {name=l262 lab=gtail}
C {sg13g2_pr/npn13G2.sym} 660 -300 0 0 {name=QGP4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 680 -330 0 1 {name=l263 lab=dgp}
C {lab_pin.sym} 640 -300 0 0 {name=l264 lab=gp}
C {lab_pin.sym} 680 -270 0 1 {name=l265 lab=egp4}
C {lab_pin.sym} 680 -300 0 1 {name=l266 lab=vee}
C {sg13g2_pr/rppd.sym} 680 -210 0 0 {name=RGP4 w=0.5e-6 l=38.5e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 -240 0 1 {name=l267 lab=egp4}
C {lab_pin.sym} 680 -180 0 1 {name=l268 lab=gtail}
C {sg13g2_pr/npn13G2.sym} 1140 -300 0 0 {name=QGN4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1160 -330 0 1 {name=l269 lab=dgn}
C {lab_pin.sym} 1120 -300 0 0 {name=l270 lab=gn}
C {lab_pin.sym} 1160 -270 0 1 {name=l271 lab=egn4}
C {lab_pin.sym} 1160 -300 0 1 {name=l272 lab=vee}
C {sg13g2_pr/rppd.sym} 1160 -210 0 0 {name=RGN4 w=0.5e-6 l=38.5e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 -240 0 1 {name=l273 lab=egn4}
C {lab_pin.sym} 1160 -180 0 1 {name=l274 lab=gtail}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 -80 0 0 {name=MTG l=10u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -110 0 1 {name=l275 lab=gtail}
C {lab_pin.sym} 600 -80 0 0 {name=l276 lab=nbias}
C {lab_pin.sym} 640 -50 0 1 {name=l277 lab=vee}
C {lab_pin.sym} 640 -80 0 1 {name=l278 lab=vee}
T {I R_E of the replica sets how the
threshold follows temperature} 300 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -380 0 0 {name=MDP l=4u w=160u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -350 0 1 {name=l279 lab=dgp}
C {lab_pin.sym} 1280 -380 0 0 {name=l280 lab=dgp}
C {lab_pin.sym} 1320 -410 0 1 {name=l281 lab=vccs}
C {lab_pin.sym} 1320 -380 0 1 {name=l282 lab=vccs}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 -380 0 0 {name=MDN l=4u w=160u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -350 0 1 {name=l283 lab=dgn}
C {lab_pin.sym} 1440 -380 0 0 {name=l284 lab=dgn}
C {lab_pin.sym} 1480 -410 0 1 {name=l285 lab=vccs}
C {lab_pin.sym} 1480 -380 0 1 {name=l286 lab=vccs}
C {sg13g2_pr/sg13_hv_pmos.sym} 1620 -380 0 0 {name=MRP l=4u w=160u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1640 -350 0 1 {name=l287 lab=refp_out}
C {lab_pin.sym} 1600 -380 0 0 {name=l288 lab=dgp}
C {lab_pin.sym} 1640 -410 0 1 {name=l289 lab=vccs}
C {lab_pin.sym} 1640 -380 0 1 {name=l290 lab=vccs}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 -380 0 0 {name=MRN l=4u w=160u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 -350 0 1 {name=l291 lab=refn_out}
C {lab_pin.sym} 1760 -380 0 0 {name=l292 lab=dgn}
C {lab_pin.sym} 1800 -410 0 1 {name=l293 lab=vccs}
C {lab_pin.sym} 1800 -380 0 1 {name=l294 lab=vccs}
C {sg13g2_pr/sg13_hv_nmos.sym} 1620 -160 0 0 {name=MKP l=10u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 -190 0 1 {name=l295 lab=refp_out}
C {lab_pin.sym} 1600 -160 0 0 {name=l296 lab=nbias}
C {lab_pin.sym} 1640 -130 0 1 {name=l297 lab=vee}
C {lab_pin.sym} 1640 -160 0 1 {name=l298 lab=vee}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 -160 0 0 {name=MKN l=10u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 -190 0 1 {name=l299 lab=refn_out}
C {lab_pin.sym} 1760 -160 0 0 {name=l300 lab=nbias}
C {lab_pin.sym} 1800 -130 0 1 {name=l301 lab=vee}
C {lab_pin.sym} 1800 -160 0 1 {name=l302 lab=vee}
T {MKP and MKN take the mean 10 uA,
so only the replica's difference
flows through the string} 1620 -80 0 0 0.2 0.2 {}
T {----------------------------------------
Threshold string and hysteresis
----------------------------------------} 2000 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 2020 -380 0 0 {name=RMP w=1e-6 l=19.2e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2020 -410 0 1 {name=l303 lab=inp}
C {lab_pin.sym} 2020 -350 0 1 {name=l304 lab=cm}
C {sg13g2_pr/rppd.sym} 2120 -380 0 0 {name=RMN w=1e-6 l=19.2e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2120 -410 0 1 {name=l305 lab=inn}
C {lab_pin.sym} 2120 -350 0 1 {name=l306 lab=cm}
C {sg13g2_pr/rppd.sym} 2260 -420 0 0 {name=RHP w=1e-6 l=18.0e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2260 -450 0 1 {name=l307 lab=refp_out}
C {lab_pin.sym} 2260 -390 0 1 {name=l308 lab=refp_in}
C {sg13g2_pr/rppd.sym} 2260 -340 0 0 {name=RTP w=1e-6 l=59e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2260 -370 0 1 {name=l309 lab=refp_in}
C {lab_pin.sym} 2260 -310 0 1 {name=l310 lab=cm}
C {sg13g2_pr/rppd.sym} 2260 -260 0 0 {name=RTN w=1e-6 l=59e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2260 -290 0 1 {name=l311 lab=cm}
C {lab_pin.sym} 2260 -230 0 1 {name=l312 lab=refn_in}
C {sg13g2_pr/rppd.sym} 2260 -180 0 0 {name=RHN w=1e-6 l=18.0e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2260 -210 0 1 {name=l313 lab=refn_in}
C {lab_pin.sym} 2260 -150 0 1 {name=l314 lab=refn_out}
T {RHP / RTP sets the hysteresis} 2300 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2460 -420 0 0 {name=MSA l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2480 -390 0 1 {name=l315 lab=refp}
C {lab_pin.sym} 2440 -420 0 0 {name=l316 lab=los}
C {lab_pin.sym} 2480 -450 0 1 {name=l317 lab=refp_in}
C {lab_pin.sym} 2480 -420 0 1 {name=l318 lab=vccs}
C {sg13g2_pr/sg13_hv_pmos.sym} 2620 -420 0 0 {name=MSB l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2640 -390 0 1 {name=l319 lab=refp}
C {lab_pin.sym} 2600 -420 0 0 {name=l320 lab=losb}
C {lab_pin.sym} 2640 -450 0 1 {name=l321 lab=refp_out}
C {lab_pin.sym} 2640 -420 0 1 {name=l322 lab=vccs}
C {sg13g2_pr/sg13_hv_pmos.sym} 2460 -240 0 0 {name=MSC l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2480 -210 0 1 {name=l323 lab=refn}
C {lab_pin.sym} 2440 -240 0 0 {name=l324 lab=los}
C {lab_pin.sym} 2480 -270 0 1 {name=l325 lab=refn_in}
C {lab_pin.sym} 2480 -240 0 1 {name=l326 lab=vccs}
C {sg13g2_pr/sg13_hv_pmos.sym} 2620 -240 0 0 {name=MSD l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2640 -210 0 1 {name=l327 lab=refn}
C {lab_pin.sym} 2600 -240 0 0 {name=l328 lab=losb}
C {lab_pin.sym} 2640 -270 0 1 {name=l329 lab=refn_out}
C {lab_pin.sym} 2640 -240 0 1 {name=l330 lab=vccs}
C {sg13g2_pr/cap_cmim.sym} 2780 -400 0 0 {name=CRP model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2780 -430 0 1 {name=l331 lab=refp}
C {lab_pin.sym} 2780 -370 0 1 {name=l332 lab=vee}
C {sg13g2_pr/cap_cmim.sym} 2860 -400 0 0 {name=CRN model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2860 -430 0 1 {name=l333 lab=refn}
C {lab_pin.sym} 2860 -370 0 1 {name=l334 lab=vee}
T {inner taps while LOS is low,
outer taps while it is high} 2460 -140 0 0 0.2 0.2 {}
T {----------------------------------------
Output
----------------------------------------} 4500 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4520 -560 0 0 {name=MNA1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4540 -530 0 1 {name=l335 lab=losb}
C {lab_pin.sym} 4500 -560 0 0 {name=l336 lab=cmp}
C {lab_pin.sym} 4540 -590 0 1 {name=l337 lab=vccs}
C {lab_pin.sym} 4540 -560 0 1 {name=l338 lab=vccs}
C {sg13g2_pr/sg13_hv_pmos.sym} 4660 -560 0 0 {name=MNA2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4680 -530 0 1 {name=l339 lab=losb}
C {lab_pin.sym} 4640 -560 0 0 {name=l340 lab=en}
C {lab_pin.sym} 4680 -590 0 1 {name=l341 lab=vccs}
C {lab_pin.sym} 4680 -560 0 1 {name=l342 lab=vccs}
C {sg13g2_pr/sg13_hv_nmos.sym} 4520 -400 0 0 {name=MNA3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4540 -430 0 1 {name=l343 lab=losb}
C {lab_pin.sym} 4500 -400 0 0 {name=l344 lab=cmp}
C {lab_pin.sym} 4540 -370 0 1 {name=l345 lab=nand}
C {lab_pin.sym} 4540 -400 0 1 {name=l346 lab=vee}
C {sg13g2_pr/sg13_hv_nmos.sym} 4520 -280 0 0 {name=MNA4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4540 -310 0 1 {name=l347 lab=nand}
C {lab_pin.sym} 4500 -280 0 0 {name=l348 lab=en}
C {lab_pin.sym} 4540 -250 0 1 {name=l349 lab=vee}
C {lab_pin.sym} 4540 -280 0 1 {name=l350 lab=vee}
C {sg13g2_pr/sg13_hv_pmos.sym} 4820 -560 0 0 {name=MIP l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4840 -530 0 1 {name=l351 lab=los}
C {lab_pin.sym} 4800 -560 0 0 {name=l352 lab=losb}
C {lab_pin.sym} 4840 -590 0 1 {name=l353 lab=vccs}
C {lab_pin.sym} 4840 -560 0 1 {name=l354 lab=vccs}
C {sg13g2_pr/sg13_hv_nmos.sym} 4820 -400 0 0 {name=MIN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4840 -430 0 1 {name=l355 lab=los}
C {lab_pin.sym} 4800 -400 0 0 {name=l356 lab=losb}
C {lab_pin.sym} 4840 -370 0 1 {name=l357 lab=vee}
C {lab_pin.sym} 4840 -400 0 1 {name=l358 lab=vee}
C {sg13g2_pr/cap_cpara.sym} 4960 -400 0 0 {name=CW5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 4960 -430 0 1 {name=l359 lab=los}
C {lab_pin.sym} 4960 -370 0 1 {name=l360 lab=vee}
T {en gates the flag, so LOS stays low
while the block is disabled} 4520 -200 0 0 0.2 0.2 {}
