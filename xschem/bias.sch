v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
bias.sch - bias references, enable buffer and supply header
--------------------------------------------------------} 0 -1000 0 0 0.4 0.4 {}
T {----------------------------------------
Enable buffer and supply header
----------------------------------------} 0 -800 0 0 0.3 0.3 {}
T {minimum inverter,
EN sees only the pad} 40 -440 0 0 0.2 0.2 {}
T {half the
pmos width} 40 180 0 0 0.2 0.2 {}
T {taper x4} 430 -580 0 0 0.2 0.2 {}
T {half the
pmos width} 460 180 0 0 0.2 0.2 {}
T {taper x5, drives the
5 mm header gate} 700 -440 0 0 0.2 0.2 {}
T {long and weak on purpose.
The header gate falls slowly,
so vccs ramps after the
references settle and no HBT
sees a large V_CE during start-up} 740 20 0 0 0.2 0.2 {}
T {in series with M6,
on once iref is
a V_BE up} 700 240 0 0 0.2 0.2 {}
T {weak pull-up,
under 1 uA
against M6} 930 -440 0 0 0.2 0.2 {}
T {W 5 mm: 40 mV at
24 mA at ss_hot} 1140 -440 0 0 0.2 0.2 {}
T {weak, holds vccs
against the leakage
of the open header} 1140 150 0 0 0.2 0.2 {}
T {discharges vccs when
EN is low, because the
open header leaves
it floating} 1340 150 0 0 0.2 0.2 {}
T {takes IREF in standby,
so vbn falls. Off ahead of
the header at start-up, so
the references lead vccs} 1760 100 0 0 0.2 0.2 {}
T {M9 takes IREF only once EN is
low and vccs has drained below
0.7 to 0.8 V. The references then
outlast the supply that they bias,
so no collector stays up at
power-down after its base drive
has gone} 1760 460 0 0 0.2 0.2 {}
T {NOR of vccs and en_buf:
strong nmos, weak pmos,
so it trips low on vccs} 1280 460 0 0 0.2 0.2 {}
T {The header opens only while IREF flows. With IREF
open every collector would rise to the full supply,
so MDT stays off, MDL holds the header gate high
and M8B holds vccs at vee} 700 440 0 0 0.2 0.2 {}
T {----------------------------------------
vbn reference
----------------------------------------} 2000 -800 0 0 0.3 0.3 {}
T {1 pF: dominant pole
of the reference loop} 2020 -180 0 0 0.2 0.2 {}
T {diode in series holds V_CE
of Q1 near one V_BE, also
while Q1 is still starved
at start-up. ref_c and ref_d
are joined in the channel and
opened by the loop-gain testbench} 2040 -560 0 0 0.2 0.2 {}
T {Nx 1 at 0.1 mA, the
density of every sink} 2300 60 0 0 0.2 0.2 {}
T {2 kohm unit, 0.2 V} 2300 160 0 0 0.2 0.2 {}
T {4 kohm: V_CE of Q2 near
1.2 V at ff, 85 C} 2780 -480 0 0 0.2 0.2 {}
T {beta helper for 20 uA
of sink base current} 2780 -300 0 0 0.2 0.2 {}
T {8 kohm: 0.12 mA keeps
vbn near 200 ohm} 2740 250 0 0 0.2 0.2 {}
T {1 pF bypass} 2900 100 0 0 0.2 0.2 {}
T {20f: estimated routing
across the channel} 2900 -20 0 0 0.2 0.2 {}
T {----------------------------------------
vbp
----------------------------------------} 3200 -800 0 0 0.3 0.3 {}
T {two unit sources
at 50 uA} 3360 -580 0 0 0.2 0.2 {}
T {1 pF: holds V_SG
against supply steps} 3570 -480 0 0 0.2 0.2 {}
T {3 kohm: V_CE of
Q3 below 1.5 V} 3360 -180 0 0 0.2 0.2 {}
T {Nx 1 at 0.1 mA} 3380 60 0 0 0.2 0.2 {}
T {2 kohm unit} 3380 240 0 0 0.2 0.2 {}
T {10f: estimated routing} 3520 -220 0 0 0.2 0.2 {}
T {----------------------------------------
vcas and vcasf
----------------------------------------} 3800 -800 0 0 0.3 0.3 {}
T {20 units at 5 uA each,
near weak inversion} 3960 -580 0 0 0.2 0.2 {}
T {5 kohm: V_CE of Q8
near 1.3 V at ff, 85 C} 3960 -180 0 0 0.2 0.2 {}
T {Nx 1 at 0.1 mA} 3980 60 0 0 0.2 0.2 {}
T {2 kohm unit} 3980 240 0 0 0.2 0.2 {}
T {50 units at 5 uA each for 0.25 mA.
The low density keeps it in saturation
with about 0.1 V across it at ss_cold} 4360 -580 0 0 0.2 0.2 {}
T {2.1 kohm: vcasf
0.5 V above vcas
with the cascode
base current drawn} 4110 -330 0 0 0.2 0.2 {}
T {Nx 1 at 0.25 mA} 4380 -120 0 0 0.2 0.2 {}
T {Nx 1, second V_BE
of the stack} 4380 60 0 0 0.2 0.2 {}
T {C4 and C5: 2 pF bypass,
C8 and C9: 10f routing load} 4500 -110 0 0 0.2 0.2 {}
T {----------------------------------------
vped
----------------------------------------} 4900 -800 0 0 0.3 0.3 {}
T {W 8u: 40 uA} 5060 -580 0 0 0.2 0.2 {}
T {Nx 1 at 40 uA} 5080 -40 0 0 0.2 0.2 {}
T {1 kohm, two
2 kohm units} 5080 140 0 0 0.2 0.2 {}
T {10f: estimated routing} 5160 -220 0 0 0.2 0.2 {}
T {----------------------------------------
ibias
----------------------------------------} 5500 -800 0 0 0.3 0.3 {}
T {32 kohm takes 0.32 V off Q7. ibias
sits one V_SG of the offset loop
wide pmos diode below vccs, which
leaves Q7 1.5 V at ff and 85 C
without it} 5780 -300 0 0 0.2 0.2 {}
T {Nx 1 at 10 uA} 5680 -60 0 0 0.2 0.2 {}
T {26 kohm: 0.26 V at 10 uA} 5680 140 0 0 0.2 0.2 {}
T {10f: estimated routing} 5820 -470 0 0 0.2 0.2 {}
N 0 -600 200 -600 {lab=vcc}
N 200 -600 420 -600 {lab=vcc}
N 200 -600 200 -530 {lab=vcc}
N 420 -600 660 -600 {lab=vcc}
N 420 -600 420 -530 {lab=vcc}
N 660 -600 900 -600 {lab=vcc}
N 660 -600 660 -530 {lab=vcc}
N 900 -600 1100 -600 {lab=vcc}
N 900 -600 900 -530 {lab=vcc}
N 1100 -600 1100 -530 {lab=vcc}
N 1500 -600 2720 -600 {lab=vccs}
N 1500 -600 1500 -440 {lab=vccs}
N 2720 -600 3320 -600 {lab=vccs}
N 2720 -600 2720 -450 {lab=vccs}
N 3320 -600 3460 -600 {lab=vccs}
N 3320 -600 3320 -530 {lab=vccs}
N 3460 -600 3920 -600 {lab=vccs}
N 3460 -600 3460 -480 {lab=vccs}
N 3920 -600 4320 -600 {lab=vccs}
N 3920 -600 3920 -530 {lab=vccs}
N 4320 -600 5020 -600 {lab=vccs}
N 4320 -600 4320 -530 {lab=vccs}
N 5020 -600 6000 -600 {lab=vccs}
N 5020 -600 5020 -530 {lab=vccs}
N 200 -530 200 -500 {lab=vcc}
N 420 -530 420 -500 {lab=vcc}
N 660 -530 660 -500 {lab=vcc}
N 900 -530 900 -500 {lab=vcc}
N 1100 -530 1100 -500 {lab=vcc}
N 3320 -530 3320 -500 {lab=vccs}
N 3920 -530 3920 -500 {lab=vccs}
N 4320 -530 4320 -500 {lab=vccs}
N 5020 -530 5020 -500 {lab=vccs}
N 140 -500 160 -500 {lab=en}
N 140 -500 140 -100 {lab=en}
N 360 -500 380 -500 {lab=en_n}
N 360 -500 360 -100 {lab=en_n}
N 600 -500 620 -500 {lab=en_buf}
N 600 -500 600 -100 {lab=en_buf}
N 1040 -500 1040 -200 {lab=header_gate}
N 1040 -500 1060 -500 {lab=header_gate}
N 3260 -500 3280 -500 {lab=vbp}
N 3260 -500 3260 -440 {lab=vbp}
N 3860 -500 3880 -500 {lab=vbp_low}
N 3860 -500 3860 -440 {lab=vbp_low}
N 4260 -500 4260 -400 {lab=vbp_low}
N 4260 -500 4280 -500 {lab=vbp_low}
N 200 -470 200 -100 {lab=en_n}
N 420 -470 420 -100 {lab=en_buf}
N 660 -470 660 -200 {lab=header_gate}
N 900 -470 900 -200 {lab=header_gate}
N 1100 -470 1100 -440 {lab=vccs}
N 3320 -470 3320 -440 {lab=vbp}
N 3920 -470 3920 -440 {lab=vbp_low}
N 4320 -470 4320 -360 {lab=vcasf}
N 5020 -470 5020 -300 {lab=vped}
N 1100 -440 1100 200 {lab=vccs}
N 1100 -440 1500 -440 {lab=vccs}
N 3260 -440 3320 -440 {lab=vbp}
N 3320 -440 3320 -380 {lab=vbp}
N 3860 -440 3920 -440 {lab=vbp_low}
N 3920 -440 3920 -400 {lab=vbp_low}
N 3460 -420 3460 -380 {lab=vbp}
N 3920 -400 3920 -300 {lab=vbp_low}
N 3920 -400 4260 -400 {lab=vbp_low}
N 5620 -400 5620 -330 {lab=ibias}
N 5620 -400 5860 -400 {lab=ibias}
N 5860 -400 5960 -400 {lab=ibias}
N 2720 -390 2720 -320 {lab=helper_c}
N 3320 -380 3320 -300 {lab=vbp}
N 3320 -380 3460 -380 {lab=vbp}
N 2300 -360 2300 -320 {lab=iref}
N 2300 -360 2660 -360 {lab=iref}
N 2660 -360 2660 -250 {lab=iref}
N 4320 -360 4320 -330 {lab=vcasf}
N 4320 -360 4520 -360 {lab=vcasf}
N 4520 -360 4640 -360 {lab=vcasf}
N 4640 -360 4740 -360 {lab=vcasf}
N 2000 -320 2120 -320 {lab=iref}
N 2120 -320 2300 -320 {lab=iref}
N 2300 -320 2300 -300 {lab=iref}
N 2720 -320 2720 -280 {lab=helper_c}
N 2240 -300 2240 -250 {lab=iref}
N 2240 -300 2300 -300 {lab=iref}
N 2300 -300 2300 -280 {lab=iref}
N 3320 -300 3320 -130 {lab=vbp}
N 3320 -300 3540 -300 {lab=vbp}
N 3540 -300 3600 -300 {lab=vbp}
N 3920 -300 3920 -130 {lab=vbp_low}
N 5020 -300 5020 -160 {lab=vped}
N 5020 -300 5200 -300 {lab=vped}
N 5200 -300 5300 -300 {lab=vped}
N 4320 -270 4320 -200 {lab=vcas}
N 5620 -270 5620 -200 {lab=ibias_c}
N 2120 -260 2120 400 {lab=vee}
N 2240 -250 2260 -250 {lab=iref}
N 2300 -250 2340 -250 {lab=vee}
N 2660 -250 2680 -250 {lab=iref}
N 2720 -250 2760 -250 {lab=vee}
N 2300 -220 2300 -180 {lab=ref_d}
N 2720 -220 2720 -100 {lab=vbn}
N 660 -200 660 70 {lab=header_gate}
N 660 -200 780 -200 {lab=header_gate}
N 780 -200 900 -200 {lab=header_gate}
N 900 -200 1040 -200 {lab=header_gate}
N 1040 -200 1040 300 {lab=header_gate}
N 4320 -200 4320 -160 {lab=vcas}
N 4320 -200 4520 -200 {lab=vcas}
N 4520 -200 4640 -200 {lab=vcas}
N 4640 -200 4740 -200 {lab=vcas}
N 5620 -200 5620 -130 {lab=ibias_c}
N 2300 -180 2380 -180 {lab=ref_d}
N 4260 -160 4260 -100 {lab=vcas}
N 4260 -160 4320 -160 {lab=vcas}
N 4320 -160 4320 -130 {lab=vcas}
N 4960 -160 4960 -100 {lab=vped}
N 4960 -160 5020 -160 {lab=vped}
N 5020 -160 5020 -130 {lab=vped}
N 0 -100 140 -100 {lab=en}
N 140 -100 140 300 {lab=en}
N 200 -100 200 270 {lab=en_n}
N 200 -100 300 -100 {lab=en_n}
N 300 -100 360 -100 {lab=en_n}
N 300 -100 300 360 {lab=en_n}
N 360 -100 360 300 {lab=en_n}
N 420 -100 420 270 {lab=en_buf}
N 420 -100 500 -100 {lab=en_buf}
N 500 -100 600 -100 {lab=en_buf}
N 600 -100 600 100 {lab=en_buf}
N 2380 -100 2500 -100 {lab=ref_c}
N 2500 -100 2500 -30 {lab=ref_c}
N 2720 -100 2720 0 {lab=vbn}
N 2720 -100 2940 -100 {lab=vbn}
N 2940 -100 3000 -100 {lab=vbn}
N 4260 -100 4280 -100 {lab=vcas}
N 4320 -100 4360 -100 {lab=vee}
N 4960 -100 4980 -100 {lab=vped}
N 5020 -100 5060 -100 {lab=vee}
N 5620 -100 5660 -100 {lab=vee}
N 3320 -70 3320 0 {lab=vbp_c}
N 3920 -70 3920 0 {lab=low_c}
N 4320 -70 4320 -20 {lab=stack}
N 5020 -70 5020 50 {lab=ped_e}
N 5620 -70 5620 50 {lab=ibias_e}
N 4320 -20 4320 40 {lab=stack}
N 2460 0 2500 0 {lab=vee}
N 2540 0 2720 0 {lab=vbn}
N 2720 0 2720 100 {lab=vbn}
N 3320 0 3320 70 {lab=vbp_c}
N 3920 0 3920 70 {lab=low_c}
N 2500 30 2500 50 {lab=ref_e}
N 4260 40 4260 100 {lab=stack}
N 4260 40 4320 40 {lab=stack}
N 4320 40 4320 70 {lab=stack}
N 2500 50 2500 70 {lab=ref_e}
N 5020 50 5020 70 {lab=ped_e}
N 5620 50 5620 70 {lab=ibias_e}
N 600 100 620 100 {lab=en_buf}
N 660 100 700 100 {lab=vee}
N 2720 100 2720 170 {lab=vbn}
N 2720 100 2860 100 {lab=vbn}
N 3320 100 3360 100 {lab=vee}
N 3920 100 3960 100 {lab=vee}
N 4260 100 4280 100 {lab=stack}
N 4320 100 4360 100 {lab=vee}
N 660 130 660 200 {lab=hdn}
N 2500 130 2500 400 {lab=vee}
N 3320 130 3320 150 {lab=vbp_e}
N 3920 130 3920 150 {lab=low_e}
N 4320 130 4320 400 {lab=vee}
N 5020 130 5020 400 {lab=vee}
N 5620 130 5620 400 {lab=vee}
N 3320 150 3320 170 {lab=vbp_e}
N 3920 150 3920 170 {lab=low_e}
N 2860 160 2860 400 {lab=vee}
N 660 200 660 270 {lab=hdn}
N 1100 200 1100 270 {lab=vccs}
N 1100 200 1300 200 {lab=vccs}
N 1300 200 1300 270 {lab=vccs}
N 2720 230 2720 400 {lab=vee}
N 3320 230 3320 400 {lab=vee}
N 3920 230 3920 400 {lab=vee}
N 140 300 160 300 {lab=en}
N 200 300 200 330 {lab=vee}
N 360 300 380 300 {lab=en_n}
N 420 300 420 330 {lab=vee}
N 660 300 660 330 {lab=vee}
N 1040 300 1060 300 {lab=header_gate}
N 1100 300 1100 330 {lab=vee}
N 1240 300 1240 360 {lab=en_n}
N 1240 300 1260 300 {lab=en_n}
N 1300 300 1300 330 {lab=vee}
N 200 330 200 400 {lab=vee}
N 420 330 420 400 {lab=vee}
N 660 330 660 400 {lab=vee}
N 1100 330 1100 400 {lab=vee}
N 1300 330 1300 400 {lab=vee}
N 300 360 1240 360 {lab=en_n}
N 0 400 200 400 {lab=vee}
N 200 400 420 400 {lab=vee}
N 420 400 660 400 {lab=vee}
N 660 400 1100 400 {lab=vee}
N 1100 400 1300 400 {lab=vee}
N 1300 400 1720 400 {lab=vee}
N 1720 400 2120 400 {lab=vee}
N 2120 400 2500 400 {lab=vee}
N 2500 400 2720 400 {lab=vee}
N 2720 400 2860 400 {lab=vee}
N 2860 400 3320 400 {lab=vee}
N 3320 400 3920 400 {lab=vee}
N 3920 400 4320 400 {lab=vee}
N 4320 400 5020 400 {lab=vee}
N 5020 400 5620 400 {lab=vee}
N 1520 570 1520 590 {lab=ref_release}
N 1520 590 1520 610 {lab=ref_release}
N 1520 590 1600 590 {lab=ref_release}
N 1600 590 1700 590 {lab=ref_release}
N 1700 590 1700 610 {lab=ref_release}
N 1700 640 1700 670 {lab=vee}
N 1520 450 1520 480 {lab=vcc}
N 1460 540 1480 540 {lab=vccs}
N 1460 540 1460 590 {lab=vccs}
N 1460 590 1460 640 {lab=vccs}
N 1460 640 1480 640 {lab=vccs}
N 1520 640 1520 670 {lab=vee}
C {ipin.sym} 2000 -320 0 0 {name=p1 lab=iref}
C {ipin.sym} 0 -100 0 0 {name=p2 lab=en}
C {opin.sym} 6000 -600 0 0 {name=p3 lab=vccs}
C {opin.sym} 4740 -200 0 0 {name=p4 lab=vcas}
C {opin.sym} 4740 -360 0 0 {name=p5 lab=vcasf}
C {opin.sym} 3600 -300 0 0 {name=p6 lab=vbp}
C {opin.sym} 3000 -100 0 0 {name=p7 lab=vbn}
C {opin.sym} 5300 -300 0 0 {name=p8 lab=vped}
C {opin.sym} 5960 -400 0 0 {name=p9 lab=ibias}
C {iopin.sym} 0 -600 0 1 {name=p10 lab=vcc}
C {iopin.sym} 0 400 0 1 {name=p11 lab=vee}
C {iopin.sym} 2380 -100 0 1 {name=p12 lab=ref_c}
C {iopin.sym} 2380 -180 0 0 {name=p13 lab=ref_d}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 -500 0 0 {name=M1 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 300 0 0 {name=M2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -500 0 0 {name=M3 l=0.4u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 300 0 0 {name=M4 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -500 0 0 {name=M5 l=0.4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 100 0 0 {name=M6 l=20u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 300 0 0 {name=MDT l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 -500 0 0 {name=MDL l=40u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 -500 0 0 {name=M7 l=0.4u w=100u ng=10 m=50 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 300 0 0 {name=M8B l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 300 0 0 {name=M8 l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 300 0 0 {name=M9 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 480 0 0 {name=MS3 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 540 0 0 {name=MS1 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 640 0 0 {name=MS2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 640 0 0 {name=MS4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 330 0 1 {name=l50 lab=vee}
C {lab_pin.sym} 1720 300 0 1 {name=l51 lab=vee}
C {lab_pin.sym} 1680 300 0 0 {name=l52 lab=ref_release}
C {lab_pin.sym} 1520 540 0 1 {name=l55 lab=vcc}
C {lab_pin.sym} 1520 450 0 1 {name=l53 lab=vcc}
C {lab_pin.sym} 1520 510 0 1 {name=l61 lab=nor_mid}
C {lab_pin.sym} 1480 480 0 0 {name=l54 lab=en_buf}
C {lab_pin.sym} 1660 640 0 0 {name=l56 lab=en_buf}
C {lab_pin.sym} 1700 670 0 1 {name=l57 lab=vee}
C {lab_pin.sym} 1520 670 0 1 {name=l58 lab=vee}
C {lab_pin.sym} 1460 590 0 0 {name=l59 lab=vccs}
C {lab_wire.sym} 1600 590 0 0 {name=l60 sig_type=std_logic lab=ref_release}
C {sg13g2_pr/npn13G2.sym} 2280 -250 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/cap_cmim.sym} 2120 -290 0 0 {name=C1 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 2520 0 0 1 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 2500 100 0 0 {name=R1 w=1e-6 l=7.44e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 2700 -250 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 2720 -420 0 0 {name=R3 w=1e-6 l=14.88e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2720 200 0 0 {name=R4 w=1e-6 l=30.6e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 2860 130 0 0 {name=C2 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2940 -70 0 0 {name=C6 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 -500 0 0 {name=M10 l=1u w=10u ng=2 m=2 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 3320 -100 0 0 {name=R6 w=1e-6 l=11.3e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 3300 100 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 3320 200 0 0 {name=R5 w=1e-6 l=7.44e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 3460 -450 0 0 {name=C3 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 3540 -270 0 0 {name=C7 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3900 -500 0 0 {name=M13 l=1u w=10u ng=2 m=20 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 3920 -100 0 0 {name=R11 w=1e-6 l=18.9e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 3900 100 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 3920 200 0 0 {name=R10 w=1e-6 l=7.44e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 4300 -500 0 0 {name=M11 l=1u w=10u ng=2 m=50 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 4320 -300 0 0 {name=R7 w=1e-6 l=7.83e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 4300 -100 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 4300 100 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/cap_cmim.sym} 4520 -330 0 0 {name=C4 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4520 -170 0 0 {name=C5 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 4640 -330 0 0 {name=C9 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 4640 -170 0 0 {name=C8 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 5000 -500 0 0 {name=M12 l=1u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 5000 -100 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 5020 100 0 0 {name=R8 w=1e-6 l=7.44e-6 model=rppd body=vee spiceprefix=X b=0 m=2}
C {sg13g2_pr/cap_cpara.sym} 5200 -270 0 0 {name=C10 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/rppd.sym} 5620 -300 0 0 {name=RC7 w=0.5e-6 l=61.3e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 5600 -100 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 5620 100 0 0 {name=R9 w=0.5e-6 l=49.8e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cpara.sym} 5860 -370 0 0 {name=C11 model=cparasitic C=10f spiceprefix=X}
C {lab_wire.sym} 300 -100 0 0 {name=l1 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 700 100 0 1 {name=l2 lab=vee}
C {lab_wire.sym} 500 -100 0 0 {name=l3 sig_type=std_logic lab=en_buf}
C {lab_wire.sym} 660 200 0 0 {name=l4 sig_type=std_logic lab=hdn}
C {lab_pin.sym} 620 300 0 0 {name=l5 lab=iref}
C {lab_pin.sym} 860 -500 0 0 {name=l6 lab=vee}
C {lab_wire.sym} 780 -200 0 0 {name=l7 sig_type=std_logic lab=header_gate}
C {lab_pin.sym} 1720 270 0 1 {name=l8 lab=iref}
C {lab_pin.sym} 2340 -250 0 1 {name=l9 lab=vee}
C {lab_pin.sym} 2460 0 0 0 {name=l10 lab=vee}
C {lab_wire.sym} 2500 50 0 0 {name=l11 sig_type=std_logic lab=ref_e}
C {lab_wire.sym} 2720 -320 0 0 {name=l12 sig_type=std_logic lab=helper_c}
C {lab_pin.sym} 2760 -250 0 1 {name=l13 lab=vee}
C {lab_pin.sym} 2940 -40 0 1 {name=l14 lab=vee}
C {lab_pin.sym} 3280 100 0 0 {name=l15 lab=vbn}
C {lab_pin.sym} 3360 100 0 1 {name=l16 lab=vee}
C {lab_wire.sym} 3320 0 0 0 {name=l17 sig_type=std_logic lab=vbp_c}
C {lab_wire.sym} 3320 150 0 0 {name=l18 sig_type=std_logic lab=vbp_e}
C {lab_pin.sym} 3540 -240 0 1 {name=l19 lab=vee}
C {lab_pin.sym} 3880 100 0 0 {name=l20 lab=vbn}
C {lab_pin.sym} 3960 100 0 1 {name=l21 lab=vee}
C {lab_wire.sym} 3920 -300 0 0 {name=l22 sig_type=std_logic lab=vbp_low}
C {lab_wire.sym} 3920 0 0 0 {name=l23 sig_type=std_logic lab=low_c}
C {lab_wire.sym} 3920 150 0 0 {name=l24 sig_type=std_logic lab=low_e}
C {lab_pin.sym} 4360 -100 0 1 {name=l25 lab=vee}
C {lab_pin.sym} 4360 100 0 1 {name=l26 lab=vee}
C {lab_wire.sym} 4320 -20 0 0 {name=l27 sig_type=std_logic lab=stack}
C {lab_pin.sym} 4520 -300 0 1 {name=l28 lab=vee}
C {lab_pin.sym} 4520 -140 0 1 {name=l29 lab=vee}
C {lab_pin.sym} 4640 -300 0 1 {name=l30 lab=vee}
C {lab_pin.sym} 4640 -140 0 1 {name=l31 lab=vee}
C {lab_pin.sym} 4980 -500 0 0 {name=l32 lab=vbp}
C {lab_pin.sym} 5060 -100 0 1 {name=l33 lab=vee}
C {lab_wire.sym} 5020 50 0 0 {name=l34 sig_type=std_logic lab=ped_e}
C {lab_pin.sym} 5200 -240 0 1 {name=l35 lab=vee}
C {lab_pin.sym} 5580 -100 0 0 {name=l36 lab=vbn}
C {lab_pin.sym} 5660 -100 0 1 {name=l37 lab=vee}
C {lab_wire.sym} 5620 -200 0 0 {name=l38 sig_type=std_logic lab=ibias_c}
C {lab_wire.sym} 5620 50 0 0 {name=l39 sig_type=std_logic lab=ibias_e}
C {lab_pin.sym} 5860 -340 0 1 {name=l40 lab=vee}
