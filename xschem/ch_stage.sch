v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
ch_stage.sch - Cherry-Hooper gain stage, emitter-follower feedback
--------------------------------------------------------} 0 -400 0 0 0.4 0.4 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 -260 0 0 {name=p2 lab=inn}
C {opin.sym} -300 -220 0 0 {name=p3 lab=outp}
C {opin.sym} -300 -180 0 0 {name=p4 lab=outn}
C {opin.sym} -300 -140 0 0 {name=p5 lab=follower_p}
C {ipin.sym} -300 -100 0 0 {name=p6 lab=feedback_p}
C {opin.sym} -300 -60 0 0 {name=p7 lab=follower_n}
C {ipin.sym} -300 -20 0 0 {name=p8 lab=feedback_n}
C {iopin.sym} -300 20 0 1 {name=p9 lab=loadp}
C {iopin.sym} -300 60 0 1 {name=p10 lab=loadn}
C {ipin.sym} -300 100 0 0 {name=p11 lab=vbn}
C {iopin.sym} -300 140 0 1 {name=p12 lab=vccs}
C {iopin.sym} -300 180 0 1 {name=p13 lab=vee}
T {--------------------------------------------------------
Transconductance pair
--------------------------------------------------------} 0 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 -140 0 0 {name=QA1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -170 0 1 {name=l1 lab=loadn}
C {lab_pin.sym} -20 -140 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 -110 0 1 {name=l3 lab=ea1}
C {lab_pin.sym} 20 -140 0 1 {name=l4 lab=vee}
C {sg13g2_pr/rppd.sym} 20 -40 0 0 {name=REA1 w=2e-6 l=1.28e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 -70 0 1 {name=l5 lab=ea1}
C {lab_pin.sym} 20 -10 0 1 {name=l6 lab=tail_gm}
C {sg13g2_pr/cap_cmim.sym} 90 -40 0 0 {name=CEA1 model=cap_cmim w=3.5e-6 l=3.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 90 -70 0 1 {name=l7 lab=ea1}
C {lab_pin.sym} 90 -10 0 1 {name=l8 lab=tail_gm}
C {sg13g2_pr/npn13G2.sym} 180 -140 0 0 {name=QA2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 200 -170 0 1 {name=l9 lab=loadn}
C {lab_pin.sym} 160 -140 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 200 -110 0 1 {name=l11 lab=ea2}
C {lab_pin.sym} 200 -140 0 1 {name=l12 lab=vee}
C {sg13g2_pr/rppd.sym} 200 -40 0 0 {name=REA2 w=2e-6 l=1.28e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -70 0 1 {name=l13 lab=ea2}
C {lab_pin.sym} 200 -10 0 1 {name=l14 lab=tail_gm}
C {sg13g2_pr/cap_cmim.sym} 270 -40 0 0 {name=CEA2 model=cap_cmim w=3.5e-6 l=3.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 270 -70 0 1 {name=l15 lab=ea2}
C {lab_pin.sym} 270 -10 0 1 {name=l16 lab=tail_gm}
C {sg13g2_pr/npn13G2.sym} 360 -140 0 0 {name=QA3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 380 -170 0 1 {name=l17 lab=loadn}
C {lab_pin.sym} 340 -140 0 0 {name=l18 lab=inp}
C {lab_pin.sym} 380 -110 0 1 {name=l19 lab=ea3}
C {lab_pin.sym} 380 -140 0 1 {name=l20 lab=vee}
C {sg13g2_pr/rppd.sym} 380 -40 0 0 {name=REA3 w=2e-6 l=1.28e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 380 -70 0 1 {name=l21 lab=ea3}
C {lab_pin.sym} 380 -10 0 1 {name=l22 lab=tail_gm}
C {sg13g2_pr/cap_cmim.sym} 450 -40 0 0 {name=CEA3 model=cap_cmim w=3.5e-6 l=3.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 450 -70 0 1 {name=l23 lab=ea3}
C {lab_pin.sym} 450 -10 0 1 {name=l24 lab=tail_gm}
C {sg13g2_pr/npn13G2.sym} 540 -140 0 0 {name=QA4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 560 -170 0 1 {name=l25 lab=loadn}
C {lab_pin.sym} 520 -140 0 0 {name=l26 lab=inp}
C {lab_pin.sym} 560 -110 0 1 {name=l27 lab=ea4}
C {lab_pin.sym} 560 -140 0 1 {name=l28 lab=vee}
C {sg13g2_pr/rppd.sym} 560 -40 0 0 {name=REA4 w=2e-6 l=1.28e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 -70 0 1 {name=l29 lab=ea4}
C {lab_pin.sym} 560 -10 0 1 {name=l30 lab=tail_gm}
C {sg13g2_pr/cap_cmim.sym} 630 -40 0 0 {name=CEA4 model=cap_cmim w=3.5e-6 l=3.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 630 -70 0 1 {name=l31 lab=ea4}
C {lab_pin.sym} 630 -10 0 1 {name=l32 lab=tail_gm}
C {sg13g2_pr/npn13G2.sym} 760 -140 0 0 {name=QB1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 780 -170 0 1 {name=l33 lab=loadp}
C {lab_pin.sym} 740 -140 0 0 {name=l34 lab=inn}
C {lab_pin.sym} 780 -110 0 1 {name=l35 lab=eb1}
C {lab_pin.sym} 780 -140 0 1 {name=l36 lab=vee}
C {sg13g2_pr/rppd.sym} 780 -40 0 0 {name=REB1 w=2e-6 l=1.28e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 -70 0 1 {name=l37 lab=eb1}
C {lab_pin.sym} 780 -10 0 1 {name=l38 lab=tail_gm}
C {sg13g2_pr/cap_cmim.sym} 850 -40 0 0 {name=CEB1 model=cap_cmim w=3.5e-6 l=3.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 850 -70 0 1 {name=l39 lab=eb1}
C {lab_pin.sym} 850 -10 0 1 {name=l40 lab=tail_gm}
C {sg13g2_pr/npn13G2.sym} 940 -140 0 0 {name=QB2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 960 -170 0 1 {name=l41 lab=loadp}
C {lab_pin.sym} 920 -140 0 0 {name=l42 lab=inn}
C {lab_pin.sym} 960 -110 0 1 {name=l43 lab=eb2}
C {lab_pin.sym} 960 -140 0 1 {name=l44 lab=vee}
C {sg13g2_pr/rppd.sym} 960 -40 0 0 {name=REB2 w=2e-6 l=1.28e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -70 0 1 {name=l45 lab=eb2}
C {lab_pin.sym} 960 -10 0 1 {name=l46 lab=tail_gm}
C {sg13g2_pr/cap_cmim.sym} 1030 -40 0 0 {name=CEB2 model=cap_cmim w=3.5e-6 l=3.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1030 -70 0 1 {name=l47 lab=eb2}
C {lab_pin.sym} 1030 -10 0 1 {name=l48 lab=tail_gm}
C {sg13g2_pr/npn13G2.sym} 1120 -140 0 0 {name=QB3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1140 -170 0 1 {name=l49 lab=loadp}
C {lab_pin.sym} 1100 -140 0 0 {name=l50 lab=inn}
C {lab_pin.sym} 1140 -110 0 1 {name=l51 lab=eb3}
C {lab_pin.sym} 1140 -140 0 1 {name=l52 lab=vee}
C {sg13g2_pr/rppd.sym} 1140 -40 0 0 {name=REB3 w=2e-6 l=1.28e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 -70 0 1 {name=l53 lab=eb3}
C {lab_pin.sym} 1140 -10 0 1 {name=l54 lab=tail_gm}
C {sg13g2_pr/cap_cmim.sym} 1210 -40 0 0 {name=CEB3 model=cap_cmim w=3.5e-6 l=3.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1210 -70 0 1 {name=l55 lab=eb3}
C {lab_pin.sym} 1210 -10 0 1 {name=l56 lab=tail_gm}
C {sg13g2_pr/npn13G2.sym} 1300 -140 0 0 {name=QB4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1320 -170 0 1 {name=l57 lab=loadp}
C {lab_pin.sym} 1280 -140 0 0 {name=l58 lab=inn}
C {lab_pin.sym} 1320 -110 0 1 {name=l59 lab=eb4}
C {lab_pin.sym} 1320 -140 0 1 {name=l60 lab=vee}
C {sg13g2_pr/rppd.sym} 1320 -40 0 0 {name=REB4 w=2e-6 l=1.28e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 -70 0 1 {name=l61 lab=eb4}
C {lab_pin.sym} 1320 -10 0 1 {name=l62 lab=tail_gm}
C {sg13g2_pr/cap_cmim.sym} 1390 -40 0 0 {name=CEB4 model=cap_cmim w=3.5e-6 l=3.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1390 -70 0 1 {name=l63 lab=eb4}
C {lab_pin.sym} 1390 -10 0 1 {name=l64 lab=tail_gm}
T {QA1 to QB4: Nx 1, four instances a side, each with its own
RE so that each keeps its own mismatch draw in extraction} 0 -260 0 0 0.2 0.2 {}
T {RE 200 ohm at 0.8 mA sets about 14.7 dB with the
feedback. CE 20 fF lifts the slow corners near 15 GHz.
A larger CE adds peaking at ff_cold} 0 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 -40 0 0 {name=RG w=2e-6 l=1.66e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 -70 0 1 {name=l65 lab=tail_gm}
C {lab_pin.sym} 1560 -10 0 1 {name=l66 lab=sink_gm}
C {sg13g2_pr/npn13G2.sym} 1720 -140 0 0 {name=QT1 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 1740 -170 0 1 {name=l67 lab=sink_gm}
C {lab_pin.sym} 1700 -140 0 0 {name=l68 lab=vbn}
C {lab_pin.sym} 1740 -110 0 1 {name=l69 lab=sink_gm_e1}
C {lab_pin.sym} 1740 -140 0 1 {name=l70 lab=vee}
C {sg13g2_pr/rppd.sym} 1740 -40 0 0 {name=RT1 w=1e-6 l=7.44e-6 model=rppd body=vee spiceprefix=X b=0 m=8}
C {lab_pin.sym} 1740 -70 0 1 {name=l71 lab=sink_gm_e1}
C {lab_pin.sym} 1740 -10 0 1 {name=l72 lab=vee}
T {QT1: 0.8 mA from vbn units. RG 250 ohm drops 0.2 V,
so QT1 stays below 1.5 V of V_CE when one input
sits at vccs in limiting (ff_cold)} 1560 -260 0 0 0.2 0.2 {}
T {--------------------------------------------------------
Loads, cross pair and transimpedance pair
--------------------------------------------------------} 0 160 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=RLP w=2e-6 l=1.43e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 1 {name=l73 lab=vccs}
C {lab_pin.sym} 0 330 0 1 {name=l74 lab=loadp}
C {sg13g2_pr/rppd.sym} 120 300 0 0 {name=RLN w=2e-6 l=1.43e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 270 0 1 {name=l75 lab=vccs}
C {lab_pin.sym} 120 330 0 1 {name=l76 lab=loadn}
T {RLP, RLN: 220 ohm. Besides the gm current they carry
about 0.9 mA of DC through RF, which sets their size} 0 360 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1400 300 0 0 {name=QXP model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 270 0 1 {name=l77 lab=loadp}
C {lab_pin.sym} 1380 300 0 0 {name=l78 lab=loadn}
C {lab_pin.sym} 1420 330 0 1 {name=l79 lab=cross_p}
C {lab_pin.sym} 1420 300 0 1 {name=l80 lab=vee}
C {sg13g2_pr/npn13G2.sym} 1560 300 0 0 {name=QXN model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1580 270 0 1 {name=l81 lab=loadn}
C {lab_pin.sym} 1540 300 0 0 {name=l82 lab=loadp}
C {lab_pin.sym} 1580 330 0 1 {name=l83 lab=cross_n}
C {lab_pin.sym} 1580 300 0 1 {name=l84 lab=vee}
C {sg13g2_pr/rppd.sym} 1420 400 0 0 {name=RXP w=2e-6 l=0.51e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1420 370 0 1 {name=l85 lab=cross_p}
C {lab_pin.sym} 1420 430 0 1 {name=l86 lab=tail_cross}
C {sg13g2_pr/rppd.sym} 1580 400 0 0 {name=RXN w=2e-6 l=0.51e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1580 370 0 1 {name=l87 lab=cross_n}
C {lab_pin.sym} 1580 430 0 1 {name=l88 lab=tail_cross}
C {sg13g2_pr/npn13G2.sym} 1760 300 0 0 {name=QT2 model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 1780 270 0 1 {name=l89 lab=tail_cross}
C {lab_pin.sym} 1740 300 0 0 {name=l90 lab=vbn}
C {lab_pin.sym} 1780 330 0 1 {name=l91 lab=tail_cross_e1}
C {lab_pin.sym} 1780 300 0 1 {name=l92 lab=vee}
C {sg13g2_pr/rppd.sym} 1780 400 0 0 {name=RT2 w=1e-6 l=7.44e-6 model=rppd body=vee spiceprefix=X b=0 m=3}
C {lab_pin.sym} 1780 370 0 1 {name=l93 lab=tail_cross_e1}
C {lab_pin.sym} 1780 430 0 1 {name=l94 lab=vee}
T {QXP, QXN: a degenerated cross-coupled pair at 0.3 mA.
Its negative conductance, about 3.7 mS a side, cancels
part of RL and RF and lifts the local loop gain to 5 to 10 dB.
Keep it below 1/RL + 1/RF at every corner, or the stage latches} 1400 480 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 320 300 0 0 {name=QC model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 340 270 0 1 {name=l95 lab=outp}
C {lab_pin.sym} 300 300 0 0 {name=l96 lab=loadn}
C {lab_pin.sym} 340 330 0 1 {name=l97 lab=tail_tia}
C {lab_pin.sym} 340 300 0 1 {name=l98 lab=vee}
C {sg13g2_pr/npn13G2.sym} 480 300 0 0 {name=QD model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 500 270 0 1 {name=l99 lab=outn}
C {lab_pin.sym} 460 300 0 0 {name=l100 lab=loadp}
C {lab_pin.sym} 500 330 0 1 {name=l101 lab=tail_tia}
C {lab_pin.sym} 500 300 0 1 {name=l102 lab=vee}
C {sg13g2_pr/rppd.sym} 640 300 0 0 {name=RCP w=4e-6 l=2.82e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 270 0 1 {name=l103 lab=vccs}
C {lab_pin.sym} 640 330 0 1 {name=l104 lab=outp}
C {sg13g2_pr/rppd.sym} 760 300 0 0 {name=RCN w=4e-6 l=2.82e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 760 270 0 1 {name=l105 lab=vccs}
C {lab_pin.sym} 760 330 0 1 {name=l106 lab=outn}
T {QC, QD: Nx 3 gives 1.5 dB more loop gain than Nx 2.
RCP, RCN: 200 ohm at 1.2 mA a side puts
the outputs 0.24 V below vccs} 320 400 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 300 0 0 {name=QT3 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 920 270 0 1 {name=l107 lab=tail_tia}
C {lab_pin.sym} 880 300 0 0 {name=l108 lab=vbn}
C {lab_pin.sym} 920 330 0 1 {name=l109 lab=tail_tia_e1}
C {lab_pin.sym} 920 300 0 1 {name=l110 lab=vee}
C {sg13g2_pr/rppd.sym} 920 400 0 0 {name=RT3 w=1e-6 l=7.44e-6 model=rppd body=vee spiceprefix=X b=0 m=8}
C {lab_pin.sym} 920 370 0 1 {name=l111 lab=tail_tia_e1}
C {lab_pin.sym} 920 430 0 1 {name=l112 lab=vee}
C {sg13g2_pr/npn13G2.sym} 1060 300 0 0 {name=QT4 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 1080 270 0 1 {name=l113 lab=tail_tia}
C {lab_pin.sym} 1040 300 0 0 {name=l114 lab=vbn}
C {lab_pin.sym} 1080 330 0 1 {name=l115 lab=tail_tia_e2}
C {lab_pin.sym} 1080 300 0 1 {name=l116 lab=vee}
C {sg13g2_pr/rppd.sym} 1080 400 0 0 {name=RT4 w=1e-6 l=7.44e-6 model=rppd body=vee spiceprefix=X b=0 m=8}
C {lab_pin.sym} 1080 370 0 1 {name=l117 lab=tail_tia_e2}
C {lab_pin.sym} 1080 430 0 1 {name=l118 lab=vee}
C {sg13g2_pr/npn13G2.sym} 1220 300 0 0 {name=QT5 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 1240 270 0 1 {name=l119 lab=tail_tia}
C {lab_pin.sym} 1200 300 0 0 {name=l120 lab=vbn}
C {lab_pin.sym} 1240 330 0 1 {name=l121 lab=tail_tia_e3}
C {lab_pin.sym} 1240 300 0 1 {name=l122 lab=vee}
C {sg13g2_pr/rppd.sym} 1240 400 0 0 {name=RT5 w=1e-6 l=7.44e-6 model=rppd body=vee spiceprefix=X b=0 m=8}
C {lab_pin.sym} 1240 370 0 1 {name=l123 lab=tail_tia_e3}
C {lab_pin.sym} 1240 430 0 1 {name=l124 lab=vee}
T {QT3 to QT5: 2.4 mA} 900 200 0 0 0.2 0.2 {}
T {--------------------------------------------------------
Feedback followers
--------------------------------------------------------} 0 620 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 760 0 0 {name=QFP model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 730 0 1 {name=l125 lab=vccs}
C {lab_pin.sym} -20 760 0 0 {name=l126 lab=outp}
C {lab_pin.sym} 20 790 0 1 {name=l127 lab=follower_p}
C {lab_pin.sym} 20 760 0 1 {name=l128 lab=vee}
C {sg13g2_pr/npn13G2.sym} 160 760 0 0 {name=QFN model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 180 730 0 1 {name=l129 lab=vccs}
C {lab_pin.sym} 140 760 0 0 {name=l130 lab=outn}
C {lab_pin.sym} 180 790 0 1 {name=l131 lab=follower_n}
C {lab_pin.sym} 180 760 0 1 {name=l132 lab=vee}
C {sg13g2_pr/rppd.sym} 20 880 0 0 {name=RSP w=2e-6 l=0.74e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 850 0 1 {name=l133 lab=follower_p}
C {lab_pin.sym} 20 910 0 1 {name=l134 lab=sink_p}
C {sg13g2_pr/rppd.sym} 180 880 0 0 {name=RSN w=2e-6 l=0.74e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 180 850 0 1 {name=l135 lab=follower_n}
C {lab_pin.sym} 180 910 0 1 {name=l136 lab=sink_n}
C {sg13g2_pr/npn13G2.sym} 400 800 0 0 {name=QT6 model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 420 770 0 1 {name=l137 lab=sink_p}
C {lab_pin.sym} 380 800 0 0 {name=l138 lab=vbn}
C {lab_pin.sym} 420 830 0 1 {name=l139 lab=sink_p_e1}
C {lab_pin.sym} 420 800 0 1 {name=l140 lab=vee}
C {sg13g2_pr/rppd.sym} 420 900 0 0 {name=RT6 w=1e-6 l=7.44e-6 model=rppd body=vee spiceprefix=X b=0 m=6}
C {lab_pin.sym} 420 870 0 1 {name=l141 lab=sink_p_e1}
C {lab_pin.sym} 420 930 0 1 {name=l142 lab=vee}
C {sg13g2_pr/npn13G2.sym} 560 800 0 0 {name=QT7 model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 580 770 0 1 {name=l143 lab=sink_p}
C {lab_pin.sym} 540 800 0 0 {name=l144 lab=vbn}
C {lab_pin.sym} 580 830 0 1 {name=l145 lab=sink_p_e2}
C {lab_pin.sym} 580 800 0 1 {name=l146 lab=vee}
C {sg13g2_pr/rppd.sym} 580 900 0 0 {name=RT7 w=1e-6 l=7.44e-6 model=rppd body=vee spiceprefix=X b=0 m=5}
C {lab_pin.sym} 580 870 0 1 {name=l147 lab=sink_p_e2}
C {lab_pin.sym} 580 930 0 1 {name=l148 lab=vee}
C {sg13g2_pr/npn13G2.sym} 760 800 0 0 {name=QT8 model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 780 770 0 1 {name=l149 lab=sink_n}
C {lab_pin.sym} 740 800 0 0 {name=l150 lab=vbn}
C {lab_pin.sym} 780 830 0 1 {name=l151 lab=sink_n_e1}
C {lab_pin.sym} 780 800 0 1 {name=l152 lab=vee}
C {sg13g2_pr/rppd.sym} 780 900 0 0 {name=RT8 w=1e-6 l=7.44e-6 model=rppd body=vee spiceprefix=X b=0 m=6}
C {lab_pin.sym} 780 870 0 1 {name=l153 lab=sink_n_e1}
C {lab_pin.sym} 780 930 0 1 {name=l154 lab=vee}
C {sg13g2_pr/npn13G2.sym} 920 800 0 0 {name=QT9 model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 940 770 0 1 {name=l155 lab=sink_n}
C {lab_pin.sym} 900 800 0 0 {name=l156 lab=vbn}
C {lab_pin.sym} 940 830 0 1 {name=l157 lab=sink_n_e2}
C {lab_pin.sym} 940 800 0 1 {name=l158 lab=vee}
C {sg13g2_pr/rppd.sym} 940 900 0 0 {name=RT9 w=1e-6 l=7.44e-6 model=rppd body=vee spiceprefix=X b=0 m=5}
C {lab_pin.sym} 940 870 0 1 {name=l159 lab=sink_n_e2}
C {lab_pin.sym} 940 930 0 1 {name=l160 lab=vee}
C {sg13g2_pr/rppd.sym} 1120 800 0 0 {name=RFP w=2e-6 l=5.89e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 770 0 1 {name=l161 lab=feedback_p}
C {lab_pin.sym} 1120 830 0 1 {name=l162 lab=loadn}
C {sg13g2_pr/rppd.sym} 1240 800 0 0 {name=RFN w=2e-6 l=5.89e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 770 0 1 {name=l163 lab=feedback_n}
C {lab_pin.sym} 1240 830 0 1 {name=l164 lab=loadp}
T {QT6 to QT9: 1.1 mA a side. About 0.9 mA of it is the
V_BE / RF current of RFP and RFN, the rest biases QFP, QFN} 400 980 0 0 0.2 0.2 {}
T {RSP, RSN: 130 ohm drop 0.14 V, so the sinks stay
below 1.5 V of V_CE when an output sits at vccs (ff_cold)} 0 980 0 0 0.2 0.2 {}
T {follower_x and feedback_x are tied outside
in use and split only by the loop probe} 1120 700 0 0 0.2 0.2 {}
T {--------------------------------------------------------
Wire loads and vbn bypass
--------------------------------------------------------} 1500 620 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 1500 780 0 0 {name=CW1 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 1500 750 0 1 {name=l165 lab=loadp}
C {lab_pin.sym} 1500 810 0 1 {name=l166 lab=vee}
C {sg13g2_pr/cap_cpara.sym} 1620 780 0 0 {name=CW2 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 1620 750 0 1 {name=l167 lab=loadn}
C {lab_pin.sym} 1620 810 0 1 {name=l168 lab=vee}
C {sg13g2_pr/cap_cpara.sym} 1740 780 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1740 750 0 1 {name=l169 lab=outp}
C {lab_pin.sym} 1740 810 0 1 {name=l170 lab=vee}
C {sg13g2_pr/cap_cpara.sym} 1860 780 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1860 750 0 1 {name=l171 lab=outn}
C {lab_pin.sym} 1860 810 0 1 {name=l172 lab=vee}
C {sg13g2_pr/cap_cmim.sym} 2000 780 0 0 {name=CB model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 750 0 1 {name=l173 lab=vbn}
C {lab_pin.sym} 2000 810 0 1 {name=l174 lab=vee}
T {CW1 to CW4: estimated routing, outp and outn
reach the next stage and the LOS taps} 1500 860 0 0 0.2 0.2 {}
