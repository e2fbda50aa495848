v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
la_input.sch - 100 ohm differential input termination
--------------------------------------------------------} 0 -400 0 0 0.4 0.4 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 -260 0 0 {name=p2 lab=inn}
C {iopin.sym} -300 -220 0 1 {name=p3 lab=vccs}
C {iopin.sym} -300 -180 0 1 {name=p4 lab=vee}
T {--------------------------------------------------------
Termination
--------------------------------------------------------} 0 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 -140 0 0 {name=RP w=10e-6 l=1.66e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -170 0 1 {name=l1 lab=inp}
C {lab_pin.sym} 0 -110 0 1 {name=l2 lab=centre}
C {sg13g2_pr/rppd.sym} 120 -140 0 0 {name=RN w=10e-6 l=1.66e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 -170 0 1 {name=l3 lab=inn}
C {lab_pin.sym} 120 -110 0 1 {name=l4 lab=centre}
C {sg13g2_pr/cap_cmim.sym} 280 -140 0 0 {name=CE model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 280 -170 0 1 {name=l5 lab=centre}
C {lab_pin.sym} 280 -110 0 1 {name=l6 lab=vee}
C {sg13g2_pr/cap_cmim.sym} 400 -140 0 0 {name=CS model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -170 0 1 {name=l7 lab=centre}
C {lab_pin.sym} 400 -110 0 1 {name=l8 lab=vccs}
T {RP, RN: 50 ohm, w 10 um, matched to the source} 0 -60 0 0 0.2 0.2 {}
T {CE, CS: 0.6 pF each, hold the centre tap to
both rails so common-mode noise is terminated too} 280 -60 0 0 0.2 0.2 {}
T {--------------------------------------------------------
Wire loads
--------------------------------------------------------} 0 60 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 200 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 170 0 1 {name=l9 lab=inp}
C {lab_pin.sym} 0 230 0 1 {name=l10 lab=vee}
C {sg13g2_pr/cap_cpara.sym} 120 200 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 120 170 0 1 {name=l11 lab=inn}
C {lab_pin.sym} 120 230 0 1 {name=l12 lab=vee}
T {CW1, CW2: pad to first-stage routing} 0 260 0 0 0.2 0.2 {}
