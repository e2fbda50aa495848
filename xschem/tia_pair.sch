v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
tia_pair.sch  Signal and replica TIA halves with input sinks
--------------------------------------------------------} 0 -400 0 0 0.4 0.4 {}
T {XS: signal half, photodiode at in} -100 -150 0 0 0.2 0.2 {}
T {XR: replica half, matched to XS} 300 -150 0 0 0.2 0.2 {}
T {CREP: 0.25 pF, the photodiode capacitance} 600 -150 0 0 0.2 0.2 {}
C {iopin.sym} -300 -360 0 0 {name=p1 lab=in}
C {iopin.sym} -300 -340 0 0 {name=p2 lab=xs}
C {iopin.sym} -300 -320 0 0 {name=p3 lab=xr}
C {iopin.sym} -300 -300 0 0 {name=p4 lab=es}
C {iopin.sym} -300 -280 0 0 {name=p5 lab=fs}
C {iopin.sym} -300 -260 0 0 {name=p6 lab=er}
C {iopin.sym} -300 -240 0 0 {name=p7 lab=fr}
C {iopin.sym} -300 -220 0 0 {name=p8 lab=vsink}
C {iopin.sym} -300 -200 0 0 {name=p9 lab=vped}
C {iopin.sym} -300 -180 0 0 {name=p10 lab=vcas}
C {iopin.sym} -300 -160 0 0 {name=p11 lab=vcasf}
C {iopin.sym} -300 -140 0 0 {name=p12 lab=vbp}
C {iopin.sym} -300 -120 0 0 {name=p13 lab=vbn}
C {iopin.sym} -300 -100 0 0 {name=p14 lab=vccs}
C {iopin.sym} -300 -80 0 0 {name=p15 lab=vee}
C {tia.sym} 0 0 0 0 {name=XS}
C {lab_pin.sym} -100 -80 0 0 {name=l1 lab=in}
C {lab_pin.sym} -100 -40 0 0 {name=l2 lab=vcas}
C {lab_pin.sym} -100 0 0 0 {name=l3 lab=vcasf}
C {lab_pin.sym} -100 40 0 0 {name=l4 lab=vbp}
C {lab_pin.sym} -100 80 0 0 {name=l5 lab=vbn}
C {lab_pin.sym} 100 -80 0 1 {name=l6 lab=xs}
C {lab_pin.sym} 100 -40 0 1 {name=l7 lab=es}
C {lab_pin.sym} 100 0 0 1 {name=l8 lab=fs}
C {lab_pin.sym} 100 40 0 1 {name=l9 lab=vccs}
C {lab_pin.sym} 100 80 0 1 {name=l10 lab=vee}
C {tia.sym} 400 0 0 0 {name=XR}
C {lab_pin.sym} 300 -80 0 0 {name=l11 lab=inr}
C {lab_pin.sym} 300 -40 0 0 {name=l12 lab=vcas}
C {lab_pin.sym} 300 0 0 0 {name=l13 lab=vcasf}
C {lab_pin.sym} 300 40 0 0 {name=l14 lab=vbp}
C {lab_pin.sym} 300 80 0 0 {name=l15 lab=vbn}
C {lab_pin.sym} 500 -80 0 1 {name=l16 lab=xrf}
C {lab_pin.sym} 500 -40 0 1 {name=l17 lab=er}
C {lab_pin.sym} 500 0 0 1 {name=l18 lab=fr}
C {lab_pin.sym} 500 40 0 1 {name=l19 lab=vccs}
C {lab_pin.sym} 500 80 0 1 {name=l20 lab=vee}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=CREP model=cap_cmim w=12.85e-6 l=12.85e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l21 lab=inr}
C {lab_pin.sym} 700 30 0 0 {name=l22 lab=vee}
T {--------------------------------------------------------
Input sinks
--------------------------------------------------------} -100 150 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 300 0 0 {name=QSA model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 270 0 1 {name=l31 lab=in}
C {lab_pin.sym} -20 300 0 0 {name=l32 lab=vsink}
C {lab_pin.sym} 20 330 0 1 {name=l33 lab=esa}
C {lab_pin.sym} 20 300 0 1 {name=l34 lab=vee}
T {Nx 1 over 2 k, low-noise sink for the first 0.2 mA} 40 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 150 300 0 0 {name=RSA w=0.5e-6 l=3.85e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 270 0 0 {name=l35 lab=esa}
C {lab_pin.sym} 150 330 0 0 {name=l36 lab=sink_e}
C {sg13g2_pr/rppd.sym} 400 300 0 0 {name=RSO w=1e-6 l=25.1e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 270 0 0 {name=l37 lab=vsink}
C {lab_pin.sym} 400 330 0 0 {name=l38 lab=vsb}
T {6.7 k at 40 uA: vsb sits 0.27 V below vsink, so QSB stays off at the noise points} 440 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 100 0 0 {name=MPS l=1u w=8.4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 130 0 1 {name=l39 lab=vsink}
C {lab_pin.sym} 680 100 0 0 {name=l40 lab=vbp}
C {lab_pin.sym} 720 70 0 1 {name=l41 lab=vccs}
C {lab_pin.sym} 720 100 0 1 {name=l42 lab=vccs}
T {42 uA into vsink, a little above what MSS takes, so MSF never starves} 740 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 500 0 0 {name=MSS l=1u w=24u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 470 0 1 {name=l43 lab=vsb}
C {lab_pin.sym} 680 500 0 0 {name=l44 lab=vlim}
C {lab_pin.sym} 720 530 0 1 {name=l45 lab=vee}
C {lab_pin.sym} 720 500 0 1 {name=l46 lab=vee}
T {40 uA through RSO, a copy of MLD like MSL} 740 430 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 300 0 0 {name=QSB model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 1020 270 0 1 {name=l47 lab=in}
C {lab_pin.sym} 980 300 0 0 {name=l48 lab=vsb}
C {lab_pin.sym} 1020 330 0 1 {name=l49 lab=sink_e}
C {lab_pin.sym} 1020 300 0 1 {name=l50 lab=vee}
T {Nx 4, carries the mean above 0.15 mA} 1040 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 300 0 0 {name=MPL l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 330 0 1 {name=l51 lab=vlim}
C {lab_pin.sym} 1280 300 0 0 {name=l52 lab=vbp}
C {lab_pin.sym} 1320 270 0 1 {name=l53 lab=vccs}
C {lab_pin.sym} 1320 300 0 1 {name=l54 lab=vccs}
T {one 50 uA unit of the vbp mirror} 1340 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 500 0 0 {name=MLD l=1u w=30u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 470 0 1 {name=l55 lab=vlim}
C {lab_pin.sym} 1280 500 0 0 {name=l56 lab=vlim}
C {lab_pin.sym} 1320 530 0 1 {name=l57 lab=vee}
C {lab_pin.sym} 1320 500 0 1 {name=l58 lab=vee}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 500 0 0 {name=MSL l=1u w=930u ng=62 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 470 0 1 {name=l59 lab=sink_e}
C {lab_pin.sym} 1580 500 0 0 {name=l60 lab=vlim}
C {lab_pin.sym} 1620 530 0 1 {name=l61 lab=vee}
C {lab_pin.sym} 1620 500 0 1 {name=l62 lab=vee}
T {31 times MLD, one 62-finger device as drawn: QSA and QSB together stop near 1.45 mA} 1640 430 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 700 0 0 {name=QSP model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 670 0 1 {name=l63 lab=inr}
C {lab_pin.sym} -20 700 0 0 {name=l64 lab=vped}
C {lab_pin.sym} 20 730 0 1 {name=l65 lab=esp}
C {lab_pin.sym} 20 700 0 1 {name=l66 lab=vee}
T {pedestal on the replica, matched to QSA} 40 630 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 150 700 0 0 {name=RSP w=0.5e-6 l=3.85e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 670 0 0 {name=l67 lab=esp}
C {lab_pin.sym} 150 730 0 0 {name=l68 lab=vee}
C {sg13g2_pr/cap_cmim.sym} 400 700 0 0 {name=CSV model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 670 0 0 {name=l69 lab=vsink}
C {lab_pin.sym} 400 730 0 0 {name=l70 lab=vee}
C {sg13g2_pr/cap_cmim.sym} 550 700 0 0 {name=CSB model=cap_cmim w=45e-6 l=45e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 550 670 0 0 {name=l71 lab=vsb}
C {lab_pin.sym} 550 730 0 0 {name=l72 lab=vee}
C {sg13g2_pr/cap_cmim.sym} 700 700 0 0 {name=CSP model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 670 0 0 {name=l73 lab=vped}
C {lab_pin.sym} 700 730 0 0 {name=l74 lab=vee}
T {CSV, CSB, CSP: 2, 3 and 2 pF keep the drive noise off the inputs} 400 630 0 0 0.2 0.2 {}
T {RXF/CXF: 264 ohm and 1.95 pF, 310 MHz low-pass on the replica output
keeps its noise out of the post-amplifier. CXF returns to vee,
because the TIA loop holds x steady against vee, not vccs} 900 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=RXF w=4e-6 l=3.8e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -30 0 0 {name=l75 lab=xrf}
C {lab_pin.sym} 900 30 0 0 {name=l76 lab=xr}
C {sg13g2_pr/cap_cmim.sym} 1100 0 0 0 {name=CXF model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l77 lab=xr}
C {lab_pin.sym} 1100 30 0 0 {name=l78 lab=vee}
