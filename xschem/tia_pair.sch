v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
tia_pair.sch - signal and replica TIA halves with input sinks
--------------------------------------------------------} -1320 -640 0 0 0.4 0.4 {}
C {iopin.sym} -1320 -180 0 1 {name=p1 lab=in}
C {opin.sym} 160 -180 0 0 {name=p2 lab=xs}
C {opin.sym} 480 400 0 0 {name=p3 lab=xr}
C {opin.sym} 160 -140 0 0 {name=p4 lab=es}
C {ipin.sym} 160 -100 0 1 {name=p5 lab=fs}
C {opin.sym} 160 240 0 0 {name=p6 lab=er}
C {ipin.sym} 160 200 0 1 {name=p7 lab=fr}
C {ipin.sym} -1280 460 0 0 {name=p8 lab=vsink}
C {ipin.sym} -120 520 0 0 {name=p9 lab=vped}
C {ipin.sym} -300 0 0 0 {name=p10 lab=vcas}
C {ipin.sym} -300 80 0 0 {name=p11 lab=vcasf}
C {ipin.sym} -300 140 0 0 {name=p12 lab=vbp}
C {ipin.sym} -130 50 0 1 {name=p13 lab=vbn}
C {ipin.sym} -1320 -320 0 0 {name=p14 lab=vccs}
C {ipin.sym} -1320 960 0 0 {name=p15 lab=vee}
T {--------------------------------------------------------
Signal and replica halves
--------------------------------------------------------} -420 -540 0 0 0.3 0.3 {}
C {tia.sym} 0 -100 0 0 {name=XS}
C {tia.sym} 0 200 2 1 {name=XR}
N -1320 -180 -420 -180 {lab=in}
N -420 -180 -100 -180 {lab=in}
N 100 -180 160 -180 {lab=xs}
N 100 -140 160 -140 {lab=es}
N 100 -100 160 -100 {lab=fs}
N 100 200 160 200 {lab=fr}
N 100 240 160 240 {lab=er}
N -100 -20 -160 -20 {lab=vbn}
N -160 -20 -160 50 {lab=vbn}
N -160 50 -160 120 {lab=vbn}
N -160 120 -100 120 {lab=vbn}
N -160 50 -130 50 {lab=vbn}
N -100 -60 -190 -60 {lab=vbp}
N -190 -60 -190 140 {lab=vbp}
N -190 140 -190 160 {lab=vbp}
N -190 160 -100 160 {lab=vbp}
N -190 140 -300 140 {lab=vbp}
N -100 -100 -220 -100 {lab=vcasf}
N -220 -100 -220 80 {lab=vcasf}
N -220 80 -220 200 {lab=vcasf}
N -220 200 -100 200 {lab=vcasf}
N -220 80 -300 80 {lab=vcasf}
N -100 -140 -250 -140 {lab=vcas}
N -250 -140 -250 0 {lab=vcas}
N -250 0 -250 240 {lab=vcas}
N -250 240 -100 240 {lab=vcas}
N -250 0 -300 0 {lab=vcas}
N 100 -60 200 -60 {lab=vccs}
N 200 -60 200 50 {lab=vccs}
N 200 50 200 160 {lab=vccs}
N 200 160 100 160 {lab=vccs}
N 200 50 300 50 {lab=vccs}
N 300 50 300 -320 {lab=vccs}
C {lab_pin.sym} 100 -20 0 1 {name=l1 lab=vee}
C {lab_pin.sym} 100 120 0 1 {name=l2 lab=vee}
T {XS: signal half, photodiode at in} -80 -260 0 0 0.2 0.2 {}
T {XR: replica half, matched to XS} -80 330 0 0 0.2 0.2 {}
N 100 280 400 280 {lab=xr}
N 400 280 400 400 {lab=xr}
N 400 400 480 400 {lab=xr}
T {xr: replica output unfiltered. Near the TIA loop's crossover x follows
vccs in a way that only the replica itself tracks in magnitude and phase.
A filter to vee, vccs or both let the ripple through} 520 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -300 500 0 0 {name=CREP model=cap_cmim w=12.85e-6 l=12.85e-6 m=1 spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 0 520 0 0 {name=QSP model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 20 620 0 0 {name=RSP w=0.5e-6 l=3.85e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -60 580 0 0 {name=CSP model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 20 520 0 1 {name=l4 lab=vee}
N -100 280 -130 280 {lab=inr}
N -130 280 -130 440 {lab=inr}
N -130 440 -300 440 {lab=inr}
N -300 440 -300 470 {lab=inr}
N -130 440 20 440 {lab=inr}
N 20 440 20 490 {lab=inr}
N -120 520 -60 520 {lab=vped}
N -60 520 -20 520 {lab=vped}
N -60 520 -60 550 {lab=vped}
N 20 550 20 590 {lab=esp}
N -300 530 -300 960 {lab=vee}
N -60 610 -60 960 {lab=vee}
N 20 650 20 960 {lab=vee}
C {lab_wire.sym} -60 440 0 0 {name=l5 lab=inr}
C {lab_wire.sym} 20 565 0 0 {name=l6 lab=esp}
T {CREP: 0.25 pF, the photodiode capacitance} -420 360 0 0 0.2 0.2 {}
T {QSP: pedestal on the replica,
matched to QSA} 90 540 0 0 0.2 0.2 {}
T {CSV, CSB, CSP: 2, 3 and 2 pF keep
the drive noise off the inputs} 60 700 0 0 0.2 0.2 {}
T {--------------------------------------------------------
Input sinks
--------------------------------------------------------} -1300 140 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} -1100 520 0 0 {name=QSA model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} -1080 610 0 0 {name=RSA w=0.5e-6 l=3.85e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} -700 560 0 0 {name=QSB model=npn13G2 spiceprefix=X Nx=4}
C {sg13g2_pr/sg13_hv_pmos.sym} -1220 360 0 0 {name=MPS l=1u w=8.4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -1200 610 0 0 {name=CSV model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} -960 500 0 0 {name=RSO w=1e-6 l=25.1e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -960 630 0 0 {name=CSB model=cap_cmim w=45e-6 l=45e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -780 650 0 1 {name=MSS l=1u w=24u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -580 800 0 1 {name=MSL l=1u w=930u ng=62 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -460 800 0 0 {name=MLD l=1u w=30u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -460 700 0 0 {name=MPL l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -1080 520 0 1 {name=l7 lab=vee}
C {lab_pin.sym} -680 560 0 1 {name=l8 lab=vee}
N -1200 330 -1200 310 {lab=vccs}
C {lab_pin.sym} -1200 310 0 0 {name=l9 lab=vccs}
C {lab_pin.sym} -1240 360 0 0 {name=l10 lab=vbp}
N -440 670 -440 650 {lab=vccs}
C {lab_pin.sym} -440 650 0 0 {name=l11 lab=vccs}
C {lab_pin.sym} -480 700 0 0 {name=l12 lab=vbp}
N -960 660 -960 680 {lab=vee}
C {lab_pin.sym} -960 680 0 0 {name=l13 lab=vee}
N -800 680 -800 700 {lab=vee}
C {lab_pin.sym} -800 700 0 0 {name=l14 lab=vee}
N -1200 360 -1200 330 {lab=vccs}
N -440 700 -440 670 {lab=vccs}
N -800 650 -800 680 {lab=vee}
N -600 800 -600 830 {lab=vee}
N -440 800 -440 830 {lab=vee}
N -420 -180 -420 440 {lab=in}
N -420 440 -680 440 {lab=in}
N -680 440 -1080 440 {lab=in}
N -1080 440 -1080 490 {lab=in}
N -680 440 -680 530 {lab=in}
N -1200 390 -1200 420 {lab=vsink}
N -1200 420 -1200 460 {lab=vsink}
N -1200 460 -1200 520 {lab=vsink}
N -1200 520 -1200 580 {lab=vsink}
N -1200 520 -1120 520 {lab=vsink}
N -1200 460 -1280 460 {lab=vsink}
N -1200 420 -960 420 {lab=vsink}
N -960 420 -960 470 {lab=vsink}
N -1080 550 -1080 580 {lab=esa}
N -1080 640 -1080 720 {lab=sink_e}
N -1080 720 -680 720 {lab=sink_e}
N -680 720 -600 720 {lab=sink_e}
N -600 720 -600 770 {lab=sink_e}
N -680 590 -680 720 {lab=sink_e}
N -960 530 -960 560 {lab=vsb}
N -960 560 -800 560 {lab=vsb}
N -800 560 -720 560 {lab=vsb}
N -960 560 -960 600 {lab=vsb}
N -800 560 -800 620 {lab=vsb}
N -440 730 -440 750 {lab=vlim}
N -440 750 -440 770 {lab=vlim}
N -440 750 -480 750 {lab=vlim}
N -480 750 -480 800 {lab=vlim}
N -480 800 -530 800 {lab=vlim}
N -530 800 -560 800 {lab=vlim}
N -530 800 -530 650 {lab=vlim}
N -530 650 -760 650 {lab=vlim}
N -1200 640 -1200 960 {lab=vee}
N -600 830 -600 960 {lab=vee}
N -440 830 -440 960 {lab=vee}
C {lab_wire.sym} -1080 565 0 0 {name=l15 lab=esa}
C {lab_wire.sym} -900 720 0 0 {name=l16 lab=sink_e}
C {lab_wire.sym} -900 560 0 0 {name=l17 lab=vsb}
C {lab_wire.sym} -600 650 0 0 {name=l18 lab=vlim}
T {QSA: Nx 1 over 2 k,
low-noise sink for
the first 0.2 mA} -1315 560 0 0 0.2 0.2 {}
T {RSO: 6.7 k at 40 uA, vsb sits 0.27 V below vsink,
so QSB stays off at the noise points} -1000 360 0 0 0.2 0.2 {}
T {MPS: 42 uA into vsink, a little above what MSS takes,
so MSF in the offset loop never starves} -1300 260 0 0 0.2 0.2 {}
T {MSS: 40 uA through RSO,
a copy of MLD like MSL} -1000 740 0 0 0.2 0.2 {}
T {QSB: Nx 4, carries the mean
above 0.15 mA} -640 520 0 0 0.2 0.2 {}
T {MPL: one 50 uA unit
of the vbp mirror} -360 690 0 0 0.2 0.2 {}
T {MSL: 31 times MLD, one 62-finger device as drawn
QSA and QSB together stop near 1.45 mA} -900 860 0 0 0.2 0.2 {}
N -1320 -320 300 -320 {lab=vccs}
N -1320 960 -1200 960 {lab=vee}
N -1200 960 -600 960 {lab=vee}
N -600 960 -440 960 {lab=vee}
N -440 960 -300 960 {lab=vee}
N -300 960 -60 960 {lab=vee}
N -60 960 20 960 {lab=vee}
