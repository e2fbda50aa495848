v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {-------------------------------------------------
offset_loop.sch - offset-cancellation loop of the channel
-------------------------------------------------} 0 -1000 0 0 0.4 0.4 {}
T {----------------------------------------
Bias from ibias
----------------------------------------} 0 -800 0 0 0.3 0.3 {}
T {reference diode,
10 uA drawn by
the bias block} 250 -400 0 0 0.2 0.2 {}
T {ibias wire, 5f} 20 -330 0 0 0.2 0.2 {}
T {2 uA into the
nmos reference} 560 -440 0 0 0.2 0.2 {}
T {nmos reference
diode} 560 160 0 0 0.2 0.2 {}
T {diode, holds M3
and M4 about 0.25 V
from vccs} 860 -440 0 0 0.2 0.2 {}
T {1 uA for the
cascode gate} 860 160 0 0 0.2 0.2 {}
T {----------------------------------------
Error amplifier and integrator
----------------------------------------} 1100 -800 0 0 0.3 0.3 {}
T {sp and sn wires, 5f} 1100 170 0 0 0.2 0.2 {}
T {W L 100 um2, 0.7 mV sigma,
weak inversion} 1360 120 0 0 0.2 0.2 {}
T {matched
to M1} 1660 120 0 0 0.2 0.2 {}
T {330 kohm degeneration,
slew kept at 0.5 uA} 1340 190 0 0 0.2 0.2 {}
T {0.5 uA tail} 1500 320 0 0 0.2 0.2 {}
T {0.5 uA fold source,
long for matching} 1960 -560 0 0 0.2 0.2 {}
T {matched to M3} 2260 -560 0 0 0.2 0.2 {}
T {fold cascodes} 2000 -240 0 0 0.2 0.2 {}
T {output mirror,
long for matching} 1980 310 0 0 0.2 0.2 {}
T {matched to M8} 2260 260 0 0 0.2 0.2 {}
T {24 pF integrator, sets the
low cutoff: 65 kHz at
ff_cold and 200 uA} 2380 100 0 0 0.2 0.2 {}
T {----------------------------------------
Integrator clamp
----------------------------------------} 2600 -800 0 0 0.3 0.3 {}
T {5 uA: 4 uA through RCL,
1 uA for MRT} 2860 -560 0 0 0.2 0.2 {}
T {sets the clamp 0.62 V above vped
on the vsink scale, rppd like RSO
so the step tracks the level
shift of the sinks} 2440 -200 0 0 0.2 0.2 {}
T {replica of MSF
at 1 uA} 2860 -280 0 0 0.2 0.2 {}
T {3 uA: MRT
and MRN} 2860 160 0 0 0.2 0.2 {}
T {2.5 uA: MRN
and MR3} 3160 -560 0 0 0.2 0.2 {}
T {copy of MNF at its 2 uA,
bulk at vee as MNF} 3160 -70 0 0 0.2 0.2 {}
T {replica of MCL
at 0.5 uA} 3460 -280 0 0 0.2 0.2 {}
T {0.5 uA
for MR3} 3460 160 0 0 0.2 0.2 {}
T {clamp. W/L 20 keeps it in weak
inversion, so it draws under
40 nA until vint is within 0.1 V
of the clamp level} 3710 40 0 0 0.2 0.2 {}
T {----------------------------------------
Start-up preset
----------------------------------------} 4000 -800 0 0 0.3 0.3 {}
T {800 kohm and 8 pF
start-up delay} 4000 -180 0 0 0.2 0.2 {}
T {en wire, 3f} 3960 -520 0 0 0.2 0.2 {}
T {long to limit
crowbar current} 4360 -440 0 0 0.2 0.2 {}
T {preset switch,
on while hold is high} 4760 20 0 0 0.2 0.2 {}
T {holds vlev low while hold is high,
so MSF keeps vsink near the dark point} 4400 430 0 0 0.2 0.2 {}
T {9 uA for MR2} 5060 -560 0 0 0.2 0.2 {}
T {replica of MNF, 9 uA so the
preset charges CINT quickly} 5060 -300 0 0 0.2 0.2 {}
T {13 uA: MR1
and MR2} 5060 240 0 0 0.2 0.2 {}
T {replica of MSF at
its density, 4 uA} 5240 -40 0 0 0.2 0.2 {}
T {----------------------------------------
Sink drive
----------------------------------------} 5400 -800 0 0 0.3 0.3 {}
T {nmos follower, lifts vint
into the amplifier range} 5560 -360 0 0 0.2 0.2 {}
T {2 uA
for MNF} 5560 240 0 0 0.2 0.2 {}
T {12 uA, covers the divider
and base currents} 5860 -560 0 0 0.2 0.2 {}
T {pmos follower drives
the sink bases} 5860 -60 0 0 0.2 0.2 {}
T {vsink wire, 10f} 5960 -200 0 0 0.2 0.2 {}
T {vped wire, 5f} 2480 -350 0 0 0.2 0.2 {}
N 0 -600 220 -600 {lab=vccs}
N 220 -600 520 -600 {lab=vccs}
N 220 -600 220 -530 {lab=vccs}
N 520 -600 820 -600 {lab=vccs}
N 520 -600 520 -530 {lab=vccs}
N 820 -600 1900 -600 {lab=vccs}
N 820 -600 820 -530 {lab=vccs}
N 1900 -600 2200 -600 {lab=vccs}
N 1900 -600 1900 -530 {lab=vccs}
N 2200 -600 2800 -600 {lab=vccs}
N 2200 -600 2200 -530 {lab=vccs}
N 2800 -600 3100 -600 {lab=vccs}
N 2800 -600 2800 -530 {lab=vccs}
N 3100 -600 4320 -600 {lab=vccs}
N 3100 -600 3100 -530 {lab=vccs}
N 4320 -600 5000 -600 {lab=vccs}
N 4320 -600 4320 -530 {lab=vccs}
N 5000 -600 5500 -600 {lab=vccs}
N 5000 -600 5000 -530 {lab=vccs}
N 5500 -600 5800 -600 {lab=vccs}
N 5500 -600 5500 -280 {lab=vccs}
N 5800 -600 5800 -530 {lab=vccs}
N 220 -530 220 -500 {lab=vccs}
N 520 -530 520 -500 {lab=vccs}
N 820 -530 820 -500 {lab=vccs}
N 1900 -530 1900 -500 {lab=vccs}
N 2200 -530 2200 -500 {lab=vccs}
N 2800 -530 2800 -500 {lab=vccs}
N 3100 -530 3100 -500 {lab=vccs}
N 4320 -530 4320 -500 {lab=vccs}
N 5000 -530 5000 -500 {lab=vccs}
N 5800 -530 5800 -500 {lab=vccs}
N 160 -500 180 -500 {lab=ibias}
N 160 -500 160 -440 {lab=ibias}
N 760 -500 780 -500 {lab=vbc}
N 760 -500 760 -420 {lab=vbc}
N 4260 -500 4280 -500 {lab=dly}
N 4260 -500 4260 -320 {lab=dly}
N 220 -470 220 -440 {lab=ibias}
N 520 -470 520 -200 {lab=nbias}
N 820 -470 820 -420 {lab=vbc}
N 1900 -470 1900 -300 {lab=d1}
N 2200 -470 2200 -260 {lab=d2}
N 2800 -470 2800 -430 {lab=vtop}
N 3100 -470 3100 -400 {lab=vcl}
N 4320 -470 4320 -400 {lab=hold}
N 5000 -470 5000 -330 {lab=vhold}
N 5800 -470 5800 -300 {lab=vsink}
N 0 -440 80 -440 {lab=ibias}
N 80 -440 160 -440 {lab=ibias}
N 160 -440 220 -440 {lab=ibias}
N 3960 -440 4020 -440 {lab=en}
N 4020 -440 4140 -440 {lab=en}
N 4140 -440 4140 -410 {lab=en}
N 2800 -430 2800 -400 {lab=vtop}
N 760 -420 820 -420 {lab=vbc}
N 820 -420 820 -200 {lab=vbc}
N 2680 -400 2800 -400 {lab=vtop}
N 2680 -400 2680 -360 {lab=vtop}
N 2800 -400 2800 -250 {lab=vtop}
N 3100 -400 3100 -300 {lab=vcl}
N 3100 -400 3400 -400 {lab=vcl}
N 3400 -400 3400 -250 {lab=vcl}
N 4320 -400 4320 -330 {lab=hold}
N 4320 -400 4450 -400 {lab=hold}
N 4450 -400 4600 -400 {lab=hold}
N 4600 -400 4600 100 {lab=hold}
N 4140 -350 4140 -320 {lab=dly}
N 4800 -330 4800 -100 {lab=vhold}
N 4800 -330 4940 -330 {lab=vhold}
N 4940 -330 4940 -250 {lab=vhold}
N 4940 -330 5000 -330 {lab=vhold}
N 5000 -330 5000 -280 {lab=vhold}
N 4140 -320 4140 -280 {lab=dly}
N 4140 -320 4200 -320 {lab=dly}
N 4200 -320 4260 -320 {lab=dly}
N 4260 -320 4260 -300 {lab=dly}
N 1320 -300 1320 30 {lab=d1}
N 1320 -300 1500 -300 {lab=d1}
N 1500 -300 1900 -300 {lab=d1}
N 1900 -300 1900 -230 {lab=d1}
N 2460 -300 2560 -300 {lab=vped}
N 2560 -300 2680 -300 {lab=vped}
N 3100 -300 3100 -170 {lab=vcl}
N 4260 -300 4280 -300 {lab=dly}
N 4320 -300 4320 -270 {lab=vee}
N 5800 -300 5800 -130 {lab=vsink}
N 5800 -300 5980 -300 {lab=vsink}
N 5980 -300 6100 -300 {lab=vsink}
N 4320 -270 4320 -250 {lab=vee}
N 1620 -260 1620 30 {lab=d2}
N 1620 -260 1800 -260 {lab=d2}
N 1800 -260 2200 -260 {lab=d2}
N 2200 -260 2200 -230 {lab=d2}
N 2800 -250 2800 -220 {lab=vtop}
N 3400 -250 3400 -220 {lab=vcl}
N 4940 -250 4960 -250 {lab=vhold}
N 5000 -250 5040 -250 {lab=vee}
N 5440 -250 5440 0 {lab=vint}
N 5440 -250 5460 -250 {lab=vint}
N 5500 -250 5540 -250 {lab=vee}
N 2740 -220 2760 -220 {lab=htop}
N 2740 -220 2740 -150 {lab=htop}
N 3340 -220 3360 -220 {lab=gcl}
N 3340 -220 3340 -150 {lab=gcl}
N 5000 -220 5000 -60 {lab=hlow}
N 5500 -220 5500 -100 {lab=vlev}
N 520 -200 520 240 {lab=nbias}
N 820 -200 820 -100 {lab=vbc}
N 1860 -200 1900 -200 {lab=vccs}
N 1940 -200 2050 -200 {lab=vbc}
N 2050 -200 2160 -200 {lab=vbc}
N 2050 -200 2050 -100 {lab=vbc}
N 2200 -200 2240 -200 {lab=vccs}
N 2800 -190 2800 -150 {lab=htop}
N 3400 -190 3400 -150 {lab=gcl}
N 1900 -170 1900 100 {lab=n1}
N 2200 -170 2200 0 {lab=vint}
N 3040 -170 3040 -100 {lab=vcl}
N 3040 -170 3100 -170 {lab=vcl}
N 3100 -170 3100 -130 {lab=vcl}
N 2740 -150 2800 -150 {lab=htop}
N 2800 -150 2800 100 {lab=htop}
N 3340 -150 3400 -150 {lab=gcl}
N 3400 -150 3400 140 {lab=gcl}
N 5200 -150 5200 -120 {lab=vped}
N 5800 -130 5800 -100 {lab=vsink}
N 5140 -120 5160 -120 {lab=hlow}
N 5140 -120 5140 -60 {lab=hlow}
N 820 -100 820 270 {lab=vbc}
N 820 -100 2050 -100 {lab=vbc}
N 3040 -100 3060 -100 {lab=vcl}
N 3100 -100 3140 -100 {lab=vee}
N 4800 -100 4800 130 {lab=vhold}
N 5500 -100 5500 200 {lab=vlev}
N 5500 -100 5760 -100 {lab=vlev}
N 5200 -90 5200 -60 {lab=hlow}
N 3100 -70 3100 100 {lab=htop}
N 5800 -70 5800 400 {lab=vee}
N 5000 -60 5000 140 {lab=hlow}
N 5000 -60 5140 -60 {lab=hlow}
N 5140 -60 5200 -60 {lab=hlow}
N 1100 -20 1220 -20 {lab=sn}
N 1220 -20 1560 -20 {lab=sn}
N 1560 -20 1560 60 {lab=sn}
N 2200 0 2200 270 {lab=vint}
N 2200 0 2340 0 {lab=vint}
N 2340 0 2340 30 {lab=vint}
N 2340 0 3650 0 {lab=vint}
N 3650 0 3650 110 {lab=vint}
N 3650 0 4200 0 {lab=vint}
N 4200 0 4700 0 {lab=vint}
N 4700 0 4700 70 {lab=vint}
N 4700 0 5440 0 {lab=vint}
N 1100 60 1160 60 {lab=sp}
N 1160 60 1280 60 {lab=sp}
N 1320 60 1360 60 {lab=vee}
N 1560 60 1580 60 {lab=sn}
N 1620 60 1660 60 {lab=vee}
N 1320 90 1320 110 {lab=s1}
N 1620 90 1620 110 {lab=s2}
N 2340 90 2340 400 {lab=vee}
N 1900 100 1900 160 {lab=n1}
N 2800 100 2800 140 {lab=htop}
N 2800 100 3100 100 {lab=htop}
N 4600 100 4600 300 {lab=hold}
N 4600 100 4660 100 {lab=hold}
N 4700 100 4740 100 {lab=vee}
N 1320 110 1320 120 {lab=s1}
N 1620 110 1620 120 {lab=s2}
N 3650 110 3650 140 {lab=vint}
N 4700 130 4800 130 {lab=vhold}
N 2800 140 2800 270 {lab=htop}
N 3400 140 3400 270 {lab=gcl}
N 3400 140 3610 140 {lab=gcl}
N 5000 140 5000 270 {lab=hlow}
N 1900 160 1900 270 {lab=n1}
N 1900 160 2000 160 {lab=n1}
N 2000 160 2000 300 {lab=n1}
N 3650 170 3650 400 {lab=vee}
N 1320 180 1320 200 {lab=tail}
N 1620 180 1620 200 {lab=tail}
N 1320 200 1400 200 {lab=tail}
N 1400 200 1470 200 {lab=tail}
N 1470 200 1620 200 {lab=tail}
N 1470 200 1470 270 {lab=tail}
N 4700 200 4700 270 {lab=vlev}
N 4700 200 4900 200 {lab=vlev}
N 4900 200 5500 200 {lab=vlev}
N 5500 200 5500 270 {lab=vlev}
N 460 240 460 300 {lab=nbias}
N 460 240 520 240 {lab=nbias}
N 520 240 520 270 {lab=nbias}
N 520 240 760 240 {lab=nbias}
N 760 240 760 300 {lab=nbias}
N 760 240 1410 240 {lab=nbias}
N 1410 240 1410 300 {lab=nbias}
N 1410 240 2740 240 {lab=nbias}
N 2740 240 2740 300 {lab=nbias}
N 2740 240 3340 240 {lab=nbias}
N 3340 240 3340 300 {lab=nbias}
N 3340 240 4940 240 {lab=nbias}
N 4940 240 4940 300 {lab=nbias}
N 4940 240 5440 240 {lab=nbias}
N 5440 240 5440 300 {lab=nbias}
N 460 300 480 300 {lab=nbias}
N 520 300 520 330 {lab=vee}
N 760 300 780 300 {lab=nbias}
N 820 300 820 330 {lab=vee}
N 1410 300 1430 300 {lab=nbias}
N 1470 300 1470 330 {lab=vee}
N 1900 300 1900 330 {lab=vee}
N 1940 300 2000 300 {lab=n1}
N 2000 300 2160 300 {lab=n1}
N 2200 300 2200 330 {lab=vee}
N 2740 300 2760 300 {lab=nbias}
N 2800 300 2800 330 {lab=vee}
N 3340 300 3360 300 {lab=nbias}
N 3400 300 3400 330 {lab=vee}
N 4600 300 4660 300 {lab=hold}
N 4700 300 4700 330 {lab=vee}
N 4940 300 4960 300 {lab=nbias}
N 5000 300 5000 330 {lab=vee}
N 5440 300 5460 300 {lab=nbias}
N 5500 300 5500 330 {lab=vee}
N 520 330 520 400 {lab=vee}
N 820 330 820 400 {lab=vee}
N 1470 330 1470 400 {lab=vee}
N 1900 330 1900 400 {lab=vee}
N 2200 330 2200 400 {lab=vee}
N 2800 330 2800 400 {lab=vee}
N 3400 330 3400 400 {lab=vee}
N 4700 330 4700 400 {lab=vee}
N 5000 330 5000 400 {lab=vee}
N 5500 330 5500 400 {lab=vee}
N 0 400 520 400 {lab=vee}
N 520 400 820 400 {lab=vee}
N 820 400 1470 400 {lab=vee}
N 1470 400 1900 400 {lab=vee}
N 1900 400 2200 400 {lab=vee}
N 2200 400 2340 400 {lab=vee}
N 2340 400 2800 400 {lab=vee}
N 2800 400 3400 400 {lab=vee}
N 3400 400 3650 400 {lab=vee}
N 3650 400 4700 400 {lab=vee}
N 4700 400 5000 400 {lab=vee}
N 5000 400 5500 400 {lab=vee}
N 5500 400 5800 400 {lab=vee}
C {ipin.sym} 1100 60 0 0 {name=p1 lab=sp}
C {ipin.sym} 1100 -20 0 0 {name=p2 lab=sn}
C {opin.sym} 6100 -300 0 0 {name=p3 lab=vsink}
C {ipin.sym} 2460 -300 0 0 {name=p4 lab=vped}
C {ipin.sym} 0 -440 0 1 {name=p5 lab=ibias}
C {ipin.sym} 3960 -440 0 0 {name=p6 lab=en}
C {iopin.sym} 0 -600 0 1 {name=p7 lab=vccs}
C {iopin.sym} 0 400 0 1 {name=p8 lab=vee}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -500 0 0 {name=MPR l=4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 80 -410 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -500 0 0 {name=MPN l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 300 0 0 {name=MNR l=8u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -500 0 0 {name=MPC l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 300 0 0 {name=MNB l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 60 0 0 {name=M1 l=10u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 60 0 0 {name=M2 l=10u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1160 90 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1220 10 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 1320 150 0 0 {name=R1 w=0.5e-6 l=121u model=rhigh body=vee spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1620 150 0 0 {name=R2 w=0.5e-6 l=121u model=rhigh body=vee spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1450 300 0 0 {name=MNT l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 -500 0 0 {name=M3 l=20u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2180 -500 0 0 {name=M4 l=20u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 -200 0 1 {name=M6 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2180 -200 0 0 {name=M7 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 300 0 1 {name=M8 l=20u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2180 300 0 0 {name=M9 l=20u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2340 60 0 0 {name=CINT model=cap_cmim w=126u l=126u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2780 -500 0 0 {name=MPG l=4u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2680 -330 0 0 {name=RCL w=0.5e-6 l=300u model=rppd body=vee spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 2780 -220 0 0 {name=MRT l=0.5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2780 300 0 0 {name=MNS l=8u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3080 -500 0 0 {name=MPT l=4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3080 -100 0 0 {name=MRN l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3380 -220 0 0 {name=MR3 l=2u w=40u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3380 300 0 0 {name=MNG l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3630 140 0 0 {name=MCL l=2u w=40u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 4140 -380 0 0 {name=RD w=0.5e-6 l=294u model=rhigh body=vee spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 4140 -250 0 0 {name=CD model=cap_cmim w=50u l=107u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 4020 -410 0 0 {name=CW6 model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4300 -500 0 0 {name=MIP l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4300 -300 0 0 {name=MIN l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4680 100 0 0 {name=MSW l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4680 300 0 0 {name=MHV l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4980 -500 0 0 {name=MPH l=4u w=36u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4980 -250 0 0 {name=MR2 l=1u w=45u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4980 300 0 0 {name=MNH l=8u w=52u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 5180 -120 0 0 {name=MR1 l=0.5u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 5480 -250 0 0 {name=MNF l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 5480 300 0 0 {name=MNL l=8u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 5780 -500 0 0 {name=MPF l=4u w=48u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 5780 -100 0 0 {name=MSF l=0.5u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 5980 -270 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2560 -270 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 80 -380 0 1 {name=l1 lab=vee}
C {lab_pin.sym} 480 -500 0 0 {name=l2 lab=ibias}
C {lab_wire.sym} 520 -200 0 0 {name=l3 sig_type=std_logic lab=nbias}
C {lab_wire.sym} 820 -200 0 0 {name=l4 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 1360 60 0 1 {name=l5 lab=vee}
C {lab_pin.sym} 1660 60 0 1 {name=l6 lab=vee}
C {lab_pin.sym} 1160 120 0 1 {name=l7 lab=vee}
C {lab_pin.sym} 1220 40 0 1 {name=l8 lab=vee}
C {lab_wire.sym} 1320 110 0 0 {name=l9 sig_type=std_logic lab=s1}
C {lab_wire.sym} 1620 110 0 0 {name=l10 sig_type=std_logic lab=s2}
C {lab_wire.sym} 1400 200 0 0 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1860 -500 0 0 {name=l12 lab=ibias}
C {lab_pin.sym} 2160 -500 0 0 {name=l13 lab=ibias}
C {lab_pin.sym} 1860 -200 0 0 {name=l14 lab=vccs}
C {lab_pin.sym} 2240 -200 0 1 {name=l15 lab=vccs}
C {lab_wire.sym} 1500 -300 0 0 {name=l16 sig_type=std_logic lab=d1}
C {lab_wire.sym} 1800 -260 0 0 {name=l17 sig_type=std_logic lab=d2}
C {lab_wire.sym} 1900 100 0 0 {name=l18 sig_type=std_logic lab=n1}
C {lab_pin.sym} 2760 -500 0 0 {name=l19 lab=ibias}
C {lab_wire.sym} 2800 -430 0 0 {name=l20 sig_type=std_logic lab=vtop}
C {lab_wire.sym} 2800 140 0 0 {name=l21 sig_type=std_logic lab=htop}
C {lab_pin.sym} 3060 -500 0 0 {name=l22 lab=ibias}
C {lab_pin.sym} 3140 -100 0 1 {name=l23 lab=vee}
C {lab_wire.sym} 3100 -300 0 0 {name=l24 sig_type=std_logic lab=vcl}
C {lab_wire.sym} 3400 140 0 0 {name=l25 sig_type=std_logic lab=gcl}
C {lab_pin.sym} 4140 -220 0 1 {name=l26 lab=vee}
C {lab_pin.sym} 4020 -380 0 1 {name=l27 lab=vee}
C {lab_pin.sym} 4320 -250 0 1 {name=l28 lab=vee}
C {lab_wire.sym} 4200 -320 0 0 {name=l29 sig_type=std_logic lab=dly}
C {lab_pin.sym} 4740 100 0 1 {name=l30 lab=vee}
C {lab_wire.sym} 4450 -400 0 0 {name=l31 sig_type=std_logic lab=hold}
C {lab_wire.sym} 4900 200 0 0 {name=l32 sig_type=std_logic lab=vlev}
C {lab_pin.sym} 4960 -500 0 0 {name=l33 lab=ibias}
C {lab_pin.sym} 5040 -250 0 1 {name=l34 lab=vee}
C {lab_wire.sym} 4800 -100 0 0 {name=l35 sig_type=std_logic lab=vhold}
C {lab_wire.sym} 5000 140 0 0 {name=l36 sig_type=std_logic lab=hlow}
C {lab_pin.sym} 5200 -150 0 1 {name=l37 lab=vped}
C {lab_pin.sym} 5540 -250 0 1 {name=l38 lab=vee}
C {lab_wire.sym} 4200 0 0 0 {name=l39 sig_type=std_logic lab=vint}
C {lab_pin.sym} 5760 -500 0 0 {name=l40 lab=ibias}
C {lab_pin.sym} 5980 -240 0 1 {name=l41 lab=vee}
C {lab_pin.sym} 2560 -240 0 1 {name=l42 lab=vee}
