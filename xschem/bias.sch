v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
bias.sch  Bias references, enable buffer and supply header
--------------------------------------------------------} -40 -420 0 0 0.4 0.4 {}
C {ipin.sym} -40 -300 0 0 {name=p1 lab=iref}
C {ipin.sym} -40 -260 0 0 {name=p2 lab=en}
C {opin.sym} -40 -220 0 0 {name=p3 lab=vccs}
C {opin.sym} -40 -180 0 0 {name=p4 lab=vcas}
C {opin.sym} -40 -140 0 0 {name=p5 lab=vcasf}
C {opin.sym} -40 -100 0 0 {name=p6 lab=vbp}
C {opin.sym} -40 -60 0 0 {name=p7 lab=vbn}
C {opin.sym} -40 -20 0 0 {name=p8 lab=vped}
C {iopin.sym} -40 20 0 0 {name=p9 lab=ibias}
C {iopin.sym} -40 60 0 0 {name=p10 lab=vcc}
C {iopin.sym} -40 100 0 0 {name=p11 lab=vee}
C {iopin.sym} -40 140 0 0 {name=p12 lab=ref_c}
C {iopin.sym} -40 180 0 0 {name=p13 lab=ref_d}
T {--------------------------------------------------------
Enable buffer and supply header
--------------------------------------------------------} 320 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -150 0 0 {name=M1 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -120 0 1 {name=l1 lab=en_n}
C {lab_pin.sym} 460 -150 0 0 {name=l2 lab=en}
C {lab_pin.sym} 500 -180 0 1 {name=l3 lab=vcc}
C {lab_pin.sym} 500 -150 0 1 {name=l4 lab=vcc}
T {minimum inverter, EN sees only the pad} 530 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 50 0 0 {name=M2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 20 0 1 {name=l5 lab=en_n}
C {lab_pin.sym} 460 50 0 0 {name=l6 lab=en}
C {lab_pin.sym} 500 80 0 1 {name=l7 lab=vee}
C {lab_pin.sym} 500 50 0 1 {name=l8 lab=vee}
T {half the pmos width} 530 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 -150 0 0 {name=M3 l=0.4u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -120 0 1 {name=l9 lab=en_buf}
C {lab_pin.sym} 940 -150 0 0 {name=l10 lab=en_n}
C {lab_pin.sym} 980 -180 0 1 {name=l11 lab=vcc}
C {lab_pin.sym} 980 -150 0 1 {name=l12 lab=vcc}
T {taper x4} 1010 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 50 0 0 {name=M4 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 20 0 1 {name=l13 lab=en_buf}
C {lab_pin.sym} 940 50 0 0 {name=l14 lab=en_n}
C {lab_pin.sym} 980 80 0 1 {name=l15 lab=vee}
C {lab_pin.sym} 980 50 0 1 {name=l16 lab=vee}
T {half the pmos width} 1010 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 -150 0 0 {name=M5 l=0.4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -120 0 1 {name=l17 lab=header_gate}
C {lab_pin.sym} 1420 -150 0 0 {name=l18 lab=en_buf}
C {lab_pin.sym} 1460 -180 0 1 {name=l19 lab=vcc}
C {lab_pin.sym} 1460 -150 0 1 {name=l20 lab=vcc}
T {taper x5, drives the 5 mm header gate} 1490 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 50 0 0 {name=M6 l=20u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 20 0 1 {name=l21 lab=header_gate}
C {lab_pin.sym} 1420 50 0 0 {name=l22 lab=en_buf}
C {lab_pin.sym} 1460 80 0 1 {name=l23 lab=hdn}
C {lab_pin.sym} 1460 50 0 1 {name=l24 lab=vee}
T {long and weak on purpose. The header gate falls slowly,
so vccs ramps after the references settle and
no HBT sees a large V_CE during start-up} 1490 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -150 0 0 {name=M7 l=0.4u w=100u ng=10 m=50 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -120 0 1 {name=l25 lab=vccs}
C {lab_pin.sym} 1980 -150 0 0 {name=l26 lab=header_gate}
C {lab_pin.sym} 2020 -180 0 1 {name=l27 lab=vcc}
C {lab_pin.sym} 2020 -150 0 1 {name=l28 lab=vcc}
T {W 5 mm: 40 mV at 24 mA at ss_hot} 2050 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 50 0 0 {name=M8 l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 20 0 1 {name=l29 lab=vccs}
C {lab_pin.sym} 1980 50 0 0 {name=l30 lab=en_n}
C {lab_pin.sym} 2020 80 0 1 {name=l31 lab=vee}
C {lab_pin.sym} 2020 50 0 1 {name=l32 lab=vee}
T {discharges vccs when EN is low,
because the open header leaves it floating} 2050 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2480 50 0 0 {name=M9 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2500 20 0 1 {name=l33 lab=iref}
C {lab_pin.sym} 2460 50 0 0 {name=l34 lab=en_n}
C {lab_pin.sym} 2500 80 0 1 {name=l35 lab=vee}
C {lab_pin.sym} 2500 50 0 1 {name=l36 lab=vee}
T {takes IREF when EN is low, so vbn falls.
Driven ahead of the header so that
the references lead vccs at start-up} 2530 -20 0 0 0.2 0.2 {}
T {--------------------------------------------------------
Reference detect
--------------------------------------------------------} 320 -1000 0 0 0.3 0.3 {}
T {The header opens only while IREF flows. With IREF open
every collector would rise to the full supply, so MDT
stays off, MDL holds the header gate high and M8B
holds vccs at vee} 380 -900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 -550 0 0 {name=MDT l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -580 0 1 {name=l141 lab=hdn}
C {lab_pin.sym} 460 -550 0 0 {name=l142 lab=iref}
C {lab_pin.sym} 500 -520 0 1 {name=l143 lab=vee}
C {lab_pin.sym} 500 -550 0 1 {name=l144 lab=vee}
T {in series with M6, on once iref is a V_BE up} 530 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -650 0 0 {name=MDL l=40u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -620 0 1 {name=l145 lab=header_gate}
C {lab_pin.sym} 1180 -650 0 0 {name=l146 lab=vee}
C {lab_pin.sym} 1220 -680 0 1 {name=l147 lab=vcc}
C {lab_pin.sym} 1220 -650 0 1 {name=l148 lab=vcc}
T {weak pull-up, under 1 uA against M6} 1250 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 -550 0 0 {name=M8B l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 -580 0 1 {name=l149 lab=vccs}
C {lab_pin.sym} 1900 -550 0 0 {name=l150 lab=header_gate}
C {lab_pin.sym} 1940 -520 0 1 {name=l151 lab=vee}
C {lab_pin.sym} 1940 -550 0 1 {name=l152 lab=vee}
T {weak, holds vccs against the leakage of the open header} 1970 -620 0 0 0.2 0.2 {}
T {--------------------------------------------------------
vbn reference
--------------------------------------------------------} 320 250 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 480 450 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 500 420 0 1 {name=l37 lab=ref_c}
C {lab_pin.sym} 460 450 0 0 {name=l38 lab=vbn}
C {lab_pin.sym} 500 480 0 1 {name=l39 lab=ref_e}
C {lab_pin.sym} 500 450 0 1 {name=l40 lab=vee}
T {Nx 1 at 0.1 mA, the density of every sink} 530 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 510 630 0 0 {name=R1 w=1e-6 l=7.44e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 510 600 0 1 {name=l41 lab=ref_e}
C {lab_pin.sym} 510 660 0 0 {name=l42 lab=vee}
T {2 kohm unit, 0.2 V} 560 560 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 480 250 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 500 220 0 1 {name=l43 lab=iref}
C {lab_pin.sym} 460 250 0 0 {name=l44 lab=iref}
C {lab_pin.sym} 500 280 0 1 {name=l45 lab=ref_d}
C {lab_pin.sym} 500 250 0 1 {name=l46 lab=vee}
T {diode in series holds V_CE of Q1 near one V_BE,
also while Q1 is still starved at start-up.
ref_c and ref_d are joined in the channel and
opened by the loop-gain testbench} 530 180 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 960 450 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 980 420 0 1 {name=l47 lab=helper_c}
C {lab_pin.sym} 940 450 0 0 {name=l48 lab=iref}
C {lab_pin.sym} 980 480 0 1 {name=l49 lab=vbn}
C {lab_pin.sym} 980 450 0 1 {name=l50 lab=vee}
T {beta helper for 20 uA of sink base current} 1010 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 990 300 0 0 {name=R3 w=1e-6 l=14.88e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 990 270 0 1 {name=l51 lab=vccs}
C {lab_pin.sym} 990 330 0 0 {name=l52 lab=helper_c}
T {4 kohm: V_CE of Q2 near 1.2 V at ff, 85 C} 1040 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 990 630 0 0 {name=R4 w=1e-6 l=30.6e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 990 600 0 1 {name=l53 lab=vbn}
C {lab_pin.sym} 990 660 0 0 {name=l54 lab=vee}
T {8 kohm: 0.12 mA keeps vbn near 200 ohm} 1040 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1360 450 0 0 {name=C1 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1360 420 0 1 {name=l55 lab=iref}
C {lab_pin.sym} 1360 480 0 0 {name=l56 lab=vee}
T {1 pF: dominant pole of the reference loop} 1410 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 450 0 0 {name=C2 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1680 420 0 1 {name=l57 lab=vbn}
C {lab_pin.sym} 1680 480 0 0 {name=l58 lab=vee}
T {1 pF bypass} 1730 380 0 0 0.2 0.2 {}
T {--------------------------------------------------------
vbp
--------------------------------------------------------} 2080 250 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 2240 450 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2260 420 0 1 {name=l59 lab=vbp_c}
C {lab_pin.sym} 2220 450 0 0 {name=l60 lab=vbn}
C {lab_pin.sym} 2260 480 0 1 {name=l61 lab=vbp_e}
C {lab_pin.sym} 2260 450 0 1 {name=l62 lab=vee}
T {Nx 1 at 0.1 mA} 2290 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2270 630 0 0 {name=R5 w=1e-6 l=7.44e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2270 600 0 1 {name=l63 lab=vbp_e}
C {lab_pin.sym} 2270 660 0 0 {name=l64 lab=vee}
T {2 kohm unit} 2320 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2270 300 0 0 {name=R6 w=1e-6 l=11.3e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2270 270 0 1 {name=l65 lab=vbp}
C {lab_pin.sym} 2270 330 0 0 {name=l66 lab=vbp_c}
T {3 kohm: V_CE of Q3 below 1.5 V} 2320 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2720 150 0 0 {name=M10 l=1u w=10u ng=2 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2740 180 0 1 {name=l67 lab=vbp}
C {lab_pin.sym} 2700 150 0 0 {name=l68 lab=vbp}
C {lab_pin.sym} 2740 120 0 1 {name=l69 lab=vccs}
C {lab_pin.sym} 2740 150 0 1 {name=l70 lab=vccs}
T {two unit sources at 50 uA} 2770 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3120 150 0 0 {name=C3 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3120 120 0 1 {name=l71 lab=vccs}
C {lab_pin.sym} 3120 180 0 0 {name=l72 lab=vbp}
T {1 pF: holds V_SG against supply steps} 3170 80 0 0 0.2 0.2 {}
T {--------------------------------------------------------
vcas and vcasf
--------------------------------------------------------} 320 800 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 1600 1750 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 1720 0 1 {name=l73 lab=low_c}
C {lab_pin.sym} 1580 1750 0 0 {name=l74 lab=vbn}
C {lab_pin.sym} 1620 1780 0 1 {name=l75 lab=low_e}
C {lab_pin.sym} 1620 1750 0 1 {name=l76 lab=vee}
T {Nx 1 at 0.1 mA} 1650 1680 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1630 1930 0 0 {name=R10 w=1e-6 l=7.44e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1630 1900 0 1 {name=l77 lab=low_e}
C {lab_pin.sym} 1630 1960 0 0 {name=l78 lab=vee}
T {2 kohm unit} 1680 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1630 1600 0 0 {name=R11 w=1e-6 l=18.9e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1630 1570 0 1 {name=l79 lab=vbp_low}
C {lab_pin.sym} 1630 1630 0 0 {name=l80 lab=low_c}
T {5 kohm: V_CE of Q8 near 1.3 V at ff, 85 C} 1680 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 1750 0 0 {name=M13 l=1u w=10u ng=2 m=20 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 1780 0 1 {name=l81 lab=vbp_low}
C {lab_pin.sym} 1100 1750 0 0 {name=l82 lab=vbp_low}
C {lab_pin.sym} 1140 1720 0 1 {name=l83 lab=vccs}
C {lab_pin.sym} 1140 1750 0 1 {name=l84 lab=vccs}
T {20 units at 5 uA each, near weak inversion} 1170 1680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 950 0 0 {name=M11 l=1u w=10u ng=2 m=50 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 980 0 1 {name=l85 lab=vcasf}
C {lab_pin.sym} 460 950 0 0 {name=l86 lab=vbp_low}
C {lab_pin.sym} 500 920 0 1 {name=l87 lab=vccs}
C {lab_pin.sym} 500 950 0 1 {name=l88 lab=vccs}
T {50 units at 5 uA each for 0.25 mA. The low density
keeps it in saturation with about 0.1 V across it at ss_cold} 530 880 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 510 1150 0 0 {name=R7 w=1e-6 l=7.83e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 510 1120 0 1 {name=l89 lab=vcasf}
C {lab_pin.sym} 510 1180 0 0 {name=l90 lab=vcas}
T {2.1 kohm: vcasf 0.5 V above vcas
with the cascode base current drawn} 560 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 480 1350 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 500 1320 0 1 {name=l91 lab=vcas}
C {lab_pin.sym} 460 1350 0 0 {name=l92 lab=vcas}
C {lab_pin.sym} 500 1380 0 1 {name=l93 lab=stack}
C {lab_pin.sym} 500 1350 0 1 {name=l94 lab=vee}
T {Nx 1 at 0.25 mA} 530 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 480 1550 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 500 1520 0 1 {name=l95 lab=stack}
C {lab_pin.sym} 460 1550 0 0 {name=l96 lab=stack}
C {lab_pin.sym} 500 1580 0 1 {name=l97 lab=vee}
C {lab_pin.sym} 500 1550 0 1 {name=l98 lab=vee}
T {Nx 1, second V_BE of the stack} 530 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1120 1150 0 0 {name=C4 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1120 1120 0 1 {name=l99 lab=vcasf}
C {lab_pin.sym} 1120 1180 0 0 {name=l100 lab=vee}
T {2 pF bypass} 1170 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 1350 0 0 {name=C5 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1440 1320 0 1 {name=l101 lab=vcas}
C {lab_pin.sym} 1440 1380 0 0 {name=l102 lab=vee}
T {2 pF bypass} 1490 1280 0 0 0.2 0.2 {}
T {--------------------------------------------------------
vped
--------------------------------------------------------} 2080 800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 950 0 0 {name=M12 l=1u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 980 0 1 {name=l103 lab=vped}
C {lab_pin.sym} 2220 950 0 0 {name=l104 lab=vbp}
C {lab_pin.sym} 2260 920 0 1 {name=l105 lab=vccs}
C {lab_pin.sym} 2260 950 0 1 {name=l106 lab=vccs}
T {W 8u: 40 uA} 2290 880 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2240 1150 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2260 1120 0 1 {name=l107 lab=vped}
C {lab_pin.sym} 2220 1150 0 0 {name=l108 lab=vped}
C {lab_pin.sym} 2260 1180 0 1 {name=l109 lab=ped_e}
C {lab_pin.sym} 2260 1150 0 1 {name=l110 lab=vee}
T {Nx 1 at 40 uA} 2290 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2270 1330 0 0 {name=R8 w=1e-6 l=7.44e-6 model=rppd body=vee spiceprefix=X b=0 m=2}
C {lab_pin.sym} 2270 1300 0 1 {name=l111 lab=ped_e}
C {lab_pin.sym} 2270 1360 0 0 {name=l112 lab=vee}
T {1 kohm, two 2 kohm units} 2320 1260 0 0 0.2 0.2 {}
T {--------------------------------------------------------
ibias
--------------------------------------------------------} 3040 800 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 3200 1150 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3220 1120 0 1 {name=l113 lab=ibias_c}
C {lab_pin.sym} 3180 1150 0 0 {name=l114 lab=vbn}
C {lab_pin.sym} 3220 1180 0 1 {name=l115 lab=ibias_e}
C {lab_pin.sym} 3220 1150 0 1 {name=l116 lab=vee}
T {Nx 1 at 10 uA} 3250 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3230 1330 0 0 {name=R9 w=0.5e-6 l=49.8e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3230 1300 0 1 {name=l117 lab=ibias_e}
C {lab_pin.sym} 3230 1360 0 0 {name=l118 lab=vee}
T {26 kohm: 0.26 V at 10 uA} 3280 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3230 950 0 0 {name=RC7 w=0.5e-6 l=61.3e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3230 920 0 1 {name=l131 lab=ibias}
C {lab_pin.sym} 3230 980 0 1 {name=l132 lab=ibias_c}
T {32 kohm takes 0.32 V off Q7. ibias sits one V_SG of the
offset loop's wide pmos diode below vccs, which leaves
Q7 1.5 V at ff and 85 C without it} 3280 860 0 0 0.2 0.2 {}
T {--------------------------------------------------------
Wire loads
--------------------------------------------------------} 3680 250 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 3840 450 0 0 {name=C6 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3840 420 0 1 {name=l119 lab=vbn}
C {lab_pin.sym} 3840 480 0 0 {name=l120 lab=vee}
T {estimated routing across the channel} 3890 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4080 450 0 0 {name=C7 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 4080 420 0 1 {name=l121 lab=vbp}
C {lab_pin.sym} 4080 480 0 0 {name=l122 lab=vee}
C {sg13g2_pr/cap_cpara.sym} 4320 450 0 0 {name=C8 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 4320 420 0 1 {name=l123 lab=vcas}
C {lab_pin.sym} 4320 480 0 0 {name=l124 lab=vee}
C {sg13g2_pr/cap_cpara.sym} 4560 450 0 0 {name=C9 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 4560 420 0 1 {name=l125 lab=vcasf}
C {lab_pin.sym} 4560 480 0 0 {name=l126 lab=vee}
C {sg13g2_pr/cap_cpara.sym} 4800 450 0 0 {name=C10 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 4800 420 0 1 {name=l127 lab=vped}
C {lab_pin.sym} 4800 480 0 0 {name=l128 lab=vee}
C {sg13g2_pr/cap_cpara.sym} 5040 450 0 0 {name=C11 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 5040 420 0 1 {name=l129 lab=ibias}
C {lab_pin.sym} 5040 480 0 0 {name=l130 lab=vee}
