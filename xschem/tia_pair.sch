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
T {QSA/RSA: Nx 1 over 2 k, low-noise sink for the first 0.2 mA} -100 200 0 0 0.2 0.2 {}
T {RSO/RSL: 45 k and 120 k hold QSB off below about 0.15 mA} 300 200 0 0 0.2 0.2 {}
T {QSB/RSB: Nx 4 over 30 ohm, carries the mean up to 1.24 mA} 700 200 0 0 0.2 0.2 {}
T {QSP/RSP: pedestal, matched to QSA, 40 uA at vped} -100 500 0 0 0.2 0.2 {}
T {CSV, CSB, CSP: 2, 1 and 2 pF keep the drive noise off the inputs} 300 500 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 300 0 0 {name=QSA model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 270 0 1 {name=l30 lab=in}
C {lab_pin.sym} -20 300 0 0 {name=l31 lab=vsink}
C {lab_pin.sym} 20 330 0 1 {name=l32 lab=esa}
C {lab_pin.sym} 20 300 0 1 {name=l33 lab=vee}
C {sg13g2_pr/rppd.sym} 150 300 0 0 {name=RSA w=0.5e-6 l=3.85e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 270 0 0 {name=l34 lab=esa}
C {lab_pin.sym} 150 330 0 0 {name=l35 lab=vee}
C {sg13g2_pr/rppd.sym} 400 300 0 0 {name=RSO w=0.5e-6 l=86.5e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 270 0 0 {name=l36 lab=vsink}
C {lab_pin.sym} 400 330 0 0 {name=l37 lab=vsb}
C {sg13g2_pr/rppd.sym} 550 300 0 0 {name=RSL w=0.5e-6 l=230.8e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 550 270 0 0 {name=l38 lab=vsb}
C {lab_pin.sym} 550 330 0 0 {name=l39 lab=vee}
C {sg13g2_pr/npn13G2.sym} 800 300 0 0 {name=QSB model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 820 270 0 1 {name=l40 lab=in}
C {lab_pin.sym} 780 300 0 0 {name=l41 lab=vsb}
C {lab_pin.sym} 820 330 0 1 {name=l42 lab=esb}
C {lab_pin.sym} 820 300 0 1 {name=l43 lab=vee}
C {sg13g2_pr/rppd.sym} 950 300 0 0 {name=RSB w=4e-6 l=0.46e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 950 270 0 0 {name=l44 lab=esb}
C {lab_pin.sym} 950 330 0 0 {name=l45 lab=vee}
C {sg13g2_pr/npn13G2.sym} 0 600 0 0 {name=QSP model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 570 0 1 {name=l46 lab=inr}
C {lab_pin.sym} -20 600 0 0 {name=l47 lab=vped}
C {lab_pin.sym} 20 630 0 1 {name=l48 lab=esp}
C {lab_pin.sym} 20 600 0 1 {name=l49 lab=vee}
C {sg13g2_pr/rppd.sym} 150 600 0 0 {name=RSP w=0.5e-6 l=3.85e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 570 0 0 {name=l50 lab=esp}
C {lab_pin.sym} 150 630 0 0 {name=l51 lab=vee}
C {sg13g2_pr/cap_cmim.sym} 400 600 0 0 {name=CSV model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 570 0 0 {name=l52 lab=vsink}
C {lab_pin.sym} 400 630 0 0 {name=l53 lab=vee}
C {sg13g2_pr/cap_cmim.sym} 550 600 0 0 {name=CSB model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 550 570 0 0 {name=l54 lab=vsb}
C {lab_pin.sym} 550 630 0 0 {name=l55 lab=vee}
C {sg13g2_pr/cap_cmim.sym} 700 600 0 0 {name=CSP model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 570 0 0 {name=l56 lab=vped}
C {lab_pin.sym} 700 630 0 0 {name=l57 lab=vee}
T {RXF/CXF: 264 ohm and 1.95 pF, 310 MHz low-pass on the replica output
keeps its noise out of the post-amplifier. CXF returns to vee,
because the TIA loop holds x steady against vee, not vccs} 900 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=RXF w=4e-6 l=3.8e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -30 0 0 {name=l58 lab=xrf}
C {lab_pin.sym} 900 30 0 0 {name=l59 lab=xr}
C {sg13g2_pr/cap_cmim.sym} 1100 0 0 0 {name=CXF model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l60 lab=xr}
C {lab_pin.sym} 1100 30 0 0 {name=l61 lab=vee}
