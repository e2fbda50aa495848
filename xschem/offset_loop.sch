v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {-------------------------------------------------
offset_loop.sch  offset-cancellation loop of the channel
-------------------------------------------------} 0 -400 0 0 0.4 0.4 {}
T {---- bias from ibias ----} 0 -120 0 0 0.35 0.35 {}
T {reference diode, 10 uA drawn by the bias block} 60 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPR l=4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vccs}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vccs}
T {2 uA into the nmos reference} 480 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 0 0 0 {name=MPN l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 30 0 1 {name=l5 lab=nbias}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 440 -30 0 1 {name=l7 lab=vccs}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=vccs}
T {nmos reference diode} 900 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 0 0 0 {name=MNR l=8u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=nbias}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=nbias}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=vee}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=vee}
T {1 uA for the cascode gate} 1320 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 0 0 0 {name=MNB l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=vbc}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=nbias}
C {lab_pin.sym} 1280 30 0 1 {name=l15 lab=vee}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=vee}
T {diode, holds M3 and M4 about 0.25 V from vccs} 1740 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 0 0 0 {name=MPC l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 30 0 1 {name=l17 lab=vbc}
C {lab_pin.sym} 1660 0 0 0 {name=l18 lab=vbc}
C {lab_pin.sym} 1700 -30 0 1 {name=l19 lab=vccs}
C {lab_pin.sym} 1700 0 0 1 {name=l20 lab=vccs}
T {---- error amplifier and integrator ----} 0 400 0 0 0.35 0.35 {}
T {W L 100 um2, 0.7 mV sigma, weak inversion} 60 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=M1 l=10u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l21 lab=d1}
C {lab_pin.sym} -20 520 0 0 {name=l22 lab=sp}
C {lab_pin.sym} 20 550 0 1 {name=l23 lab=s1}
C {lab_pin.sym} 20 520 0 1 {name=l24 lab=vee}
T {matched to M1} 480 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 520 0 0 {name=M2 l=10u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 490 0 1 {name=l25 lab=d2}
C {lab_pin.sym} 400 520 0 0 {name=l26 lab=sn}
C {lab_pin.sym} 440 550 0 1 {name=l27 lab=s2}
C {lab_pin.sym} 440 520 0 1 {name=l28 lab=vee}
T {330 kohm degeneration, slew kept at 0.5 uA} 900 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 840 520 0 0 {name=R1 w=0.5e-6 l=121u model=rhigh body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 490 0 0 {name=l29 lab=s1}
C {lab_pin.sym} 840 550 0 0 {name=l30 lab=tail}
T {matched to R1} 1320 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1260 520 0 0 {name=R2 w=0.5e-6 l=121u model=rhigh body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 490 0 0 {name=l31 lab=s2}
C {lab_pin.sym} 1260 550 0 0 {name=l32 lab=tail}
T {0.5 uA tail} 1740 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 520 0 0 {name=MNT l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 490 0 1 {name=l33 lab=tail}
C {lab_pin.sym} 1660 520 0 0 {name=l34 lab=nbias}
C {lab_pin.sym} 1700 550 0 1 {name=l35 lab=vee}
C {lab_pin.sym} 1700 520 0 1 {name=l36 lab=vee}
T {0.5 uA fold source, long for matching} 60 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 780 0 0 {name=M3 l=20u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l37 lab=d1}
C {lab_pin.sym} -20 780 0 0 {name=l38 lab=ibias}
C {lab_pin.sym} 20 750 0 1 {name=l39 lab=vccs}
C {lab_pin.sym} 20 780 0 1 {name=l40 lab=vccs}
T {matched to M3} 480 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 780 0 0 {name=M4 l=20u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 810 0 1 {name=l41 lab=d2}
C {lab_pin.sym} 400 780 0 0 {name=l42 lab=ibias}
C {lab_pin.sym} 440 750 0 1 {name=l43 lab=vccs}
C {lab_pin.sym} 440 780 0 1 {name=l44 lab=vccs}
T {fold cascode} 900 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 780 0 0 {name=M6 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 810 0 1 {name=l45 lab=n1}
C {lab_pin.sym} 820 780 0 0 {name=l46 lab=vbc}
C {lab_pin.sym} 860 750 0 1 {name=l47 lab=d1}
C {lab_pin.sym} 860 780 0 1 {name=l48 lab=vccs}
T {fold cascode} 1320 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 780 0 0 {name=M7 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 810 0 1 {name=l49 lab=vint}
C {lab_pin.sym} 1240 780 0 0 {name=l50 lab=vbc}
C {lab_pin.sym} 1280 750 0 1 {name=l51 lab=d2}
C {lab_pin.sym} 1280 780 0 1 {name=l52 lab=vccs}
T {output mirror, long for matching} 1740 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 780 0 0 {name=M8 l=20u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 750 0 1 {name=l53 lab=n1}
C {lab_pin.sym} 1660 780 0 0 {name=l54 lab=n1}
C {lab_pin.sym} 1700 810 0 1 {name=l55 lab=vee}
C {lab_pin.sym} 1700 780 0 1 {name=l56 lab=vee}
T {matched to M8} 60 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1040 0 0 {name=M9 l=20u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l57 lab=vint}
C {lab_pin.sym} -20 1040 0 0 {name=l58 lab=n1}
C {lab_pin.sym} 20 1070 0 1 {name=l59 lab=vee}
C {lab_pin.sym} 20 1040 0 1 {name=l60 lab=vee}
T {24 pF integrator, sets the low cutoff: 65 kHz at ff_cold and 200 uA} 480 960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 1040 0 0 {name=CINT model=cap_cmim w=126u l=126u m=1 spiceprefix=X}
C {lab_pin.sym} 420 1010 0 0 {name=l61 lab=vint}
C {lab_pin.sym} 420 1070 0 0 {name=l62 lab=vee}
T {---- sink drive ----} 0 1440 0 0 0.35 0.35 {}
T {nmos follower, lifts vint into the amplifier's range} 60 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1560 0 0 {name=MNF l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l63 lab=vccs}
C {lab_pin.sym} -20 1560 0 0 {name=l64 lab=vint}
C {lab_pin.sym} 20 1590 0 1 {name=l65 lab=vlev}
C {lab_pin.sym} 20 1560 0 1 {name=l66 lab=vee}
T {2 uA for MNF} 480 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1560 0 0 {name=MNL l=8u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1530 0 1 {name=l67 lab=vlev}
C {lab_pin.sym} 400 1560 0 0 {name=l68 lab=nbias}
C {lab_pin.sym} 440 1590 0 1 {name=l69 lab=vee}
C {lab_pin.sym} 440 1560 0 1 {name=l70 lab=vee}
T {12 uA, covers the divider and base currents} 900 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1560 0 0 {name=MPF l=4u w=48u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1590 0 1 {name=l71 lab=vsink}
C {lab_pin.sym} 820 1560 0 0 {name=l72 lab=ibias}
C {lab_pin.sym} 860 1530 0 1 {name=l73 lab=vccs}
C {lab_pin.sym} 860 1560 0 1 {name=l74 lab=vccs}
T {pmos follower drives the sink bases} 1320 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1560 0 0 {name=MSF l=0.5u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1590 0 1 {name=l75 lab=vee}
C {lab_pin.sym} 1240 1560 0 0 {name=l76 lab=vlev}
C {lab_pin.sym} 1280 1530 0 1 {name=l77 lab=vsink}
C {lab_pin.sym} 1280 1560 0 1 {name=l78 lab=vsink}
T {---- start-up preset ----} 0 1960 0 0 0.35 0.35 {}
T {replica of MSF at its density, 4 uA} 60 2000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2080 0 0 {name=MR1 l=0.5u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2110 0 1 {name=l201 lab=hlow}
C {lab_pin.sym} -20 2080 0 0 {name=l202 lab=hlow}
C {lab_pin.sym} 20 2050 0 1 {name=l203 lab=vped}
C {lab_pin.sym} 20 2080 0 1 {name=l204 lab=vped}
T {replica of MNF, 9 uA so the preset charges CINT quickly} 480 2000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 2080 0 0 {name=MR2 l=1u w=45u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2050 0 1 {name=l205 lab=vhold}
C {lab_pin.sym} 400 2080 0 0 {name=l206 lab=vhold}
C {lab_pin.sym} 440 2110 0 1 {name=l207 lab=hlow}
C {lab_pin.sym} 440 2080 0 1 {name=l208 lab=vee}
T {13 uA: MR1 and MR2 together} 900 2000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 2080 0 0 {name=MNH l=8u w=52u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2050 0 1 {name=l209 lab=hlow}
C {lab_pin.sym} 820 2080 0 0 {name=l210 lab=nbias}
C {lab_pin.sym} 860 2110 0 1 {name=l211 lab=vee}
C {lab_pin.sym} 860 2080 0 1 {name=l212 lab=vee}
T {9 uA for MR2} 1320 2000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 2080 0 0 {name=MPH l=4u w=36u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 2110 0 1 {name=l213 lab=vhold}
C {lab_pin.sym} 1240 2080 0 0 {name=l214 lab=ibias}
C {lab_pin.sym} 1280 2050 0 1 {name=l215 lab=vccs}
C {lab_pin.sym} 1280 2080 0 1 {name=l216 lab=vccs}
T {800 kohm start-up delay} 60 2260 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 2340 0 0 {name=RD w=0.5e-6 l=294u model=rhigh body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2310 0 0 {name=l217 lab=en}
C {lab_pin.sym} 0 2370 0 0 {name=l218 lab=dly}
T {8 pF start-up delay} 480 2260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 2340 0 0 {name=CD model=cap_cmim w=50u l=107u m=1 spiceprefix=X}
C {lab_pin.sym} 420 2310 0 0 {name=l219 lab=dly}
C {lab_pin.sym} 420 2370 0 0 {name=l220 lab=vee}
T {long to limit crowbar current} 900 2260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 2340 0 0 {name=MIP l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 2370 0 1 {name=l221 lab=hold}
C {lab_pin.sym} 820 2340 0 0 {name=l222 lab=dly}
C {lab_pin.sym} 860 2310 0 1 {name=l223 lab=vccs}
C {lab_pin.sym} 860 2340 0 1 {name=l224 lab=vccs}
T {long to limit crowbar current} 1320 2260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 2340 0 0 {name=MIN l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2310 0 1 {name=l225 lab=hold}
C {lab_pin.sym} 1240 2340 0 0 {name=l226 lab=dly}
C {lab_pin.sym} 1280 2370 0 1 {name=l227 lab=vee}
C {lab_pin.sym} 1280 2340 0 1 {name=l228 lab=vee}
T {preset switch, on while hold is high} 1740 2260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 2340 0 0 {name=MSW l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 2310 0 1 {name=l229 lab=vint}
C {lab_pin.sym} 1660 2340 0 0 {name=l230 lab=hold}
C {lab_pin.sym} 1700 2370 0 1 {name=l231 lab=vhold}
C {lab_pin.sym} 1700 2340 0 1 {name=l232 lab=vee}
T {holds vlev low while hold is high, so MSF keeps vsink near the dark point} 2160 2260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 2340 0 0 {name=MHV l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2310 0 1 {name=l233 lab=vlev}
C {lab_pin.sym} 2080 2340 0 0 {name=l234 lab=hold}
C {lab_pin.sym} 2120 2370 0 1 {name=l235 lab=vee}
C {lab_pin.sym} 2120 2340 0 1 {name=l236 lab=vee}
T {---- integrator clamp ----} 0 2520 0 0 0.35 0.35 {}
T {sets the clamp 0.62 V above vped on the vsink scale,
rppd like RSO so the step tracks the level shift of the sinks} 60 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2640 0 0 {name=RCL w=0.5e-6 l=300u model=rppd body=vee spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2610 0 0 {name=l237 lab=vtop}
C {lab_pin.sym} 0 2670 0 0 {name=l238 lab=vped}
T {5 uA: 4 uA through RCL, 1 uA for MRT} 480 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 2640 0 0 {name=MPG l=4u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2670 0 1 {name=l239 lab=vtop}
C {lab_pin.sym} 400 2640 0 0 {name=l240 lab=ibias}
C {lab_pin.sym} 440 2610 0 1 {name=l241 lab=vccs}
C {lab_pin.sym} 440 2640 0 1 {name=l242 lab=vccs}
T {replica of MSF at 1 uA} 900 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 2640 0 0 {name=MRT l=0.5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 2670 0 1 {name=l243 lab=htop}
C {lab_pin.sym} 820 2640 0 0 {name=l244 lab=htop}
C {lab_pin.sym} 860 2610 0 1 {name=l245 lab=vtop}
C {lab_pin.sym} 860 2640 0 1 {name=l246 lab=vtop}
T {3 uA: MRT and MRN} 1320 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 2640 0 0 {name=MNS l=8u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2610 0 1 {name=l247 lab=htop}
C {lab_pin.sym} 1240 2640 0 0 {name=l248 lab=nbias}
C {lab_pin.sym} 1280 2670 0 1 {name=l249 lab=vee}
C {lab_pin.sym} 1280 2640 0 1 {name=l250 lab=vee}
T {copy of MNF at its 2 uA, bulk at vee as MNF} 1740 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 2640 0 0 {name=MRN l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 2610 0 1 {name=l251 lab=vcl}
C {lab_pin.sym} 1660 2640 0 0 {name=l252 lab=vcl}
C {lab_pin.sym} 1700 2670 0 1 {name=l253 lab=htop}
C {lab_pin.sym} 1700 2640 0 1 {name=l254 lab=vee}
T {2.5 uA: MRN and MR3} 60 2820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2900 0 0 {name=MPT l=4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2930 0 1 {name=l255 lab=vcl}
C {lab_pin.sym} -20 2900 0 0 {name=l256 lab=ibias}
C {lab_pin.sym} 20 2870 0 1 {name=l257 lab=vccs}
C {lab_pin.sym} 20 2900 0 1 {name=l258 lab=vccs}
T {replica of MCL at 0.5 uA} 480 2820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 2900 0 0 {name=MR3 l=2u w=40u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2930 0 1 {name=l259 lab=gcl}
C {lab_pin.sym} 400 2900 0 0 {name=l260 lab=gcl}
C {lab_pin.sym} 440 2870 0 1 {name=l261 lab=vcl}
C {lab_pin.sym} 440 2900 0 1 {name=l262 lab=vcl}
T {0.5 uA for MR3} 900 2820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 2900 0 0 {name=MNG l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2870 0 1 {name=l263 lab=gcl}
C {lab_pin.sym} 820 2900 0 0 {name=l264 lab=nbias}
C {lab_pin.sym} 860 2930 0 1 {name=l265 lab=vee}
C {lab_pin.sym} 860 2900 0 1 {name=l266 lab=vee}
T {clamp. W/L 20 keeps it in weak inversion, so it draws
under 40 nA until vint is within 0.1 V of the clamp level} 1320 2820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 2900 0 0 {name=MCL l=2u w=40u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 2930 0 1 {name=l267 lab=vee}
C {lab_pin.sym} 1240 2900 0 0 {name=l268 lab=gcl}
C {lab_pin.sym} 1280 2870 0 1 {name=l269 lab=vint}
C {lab_pin.sym} 1280 2900 0 1 {name=l270 lab=vint}
T {---- wire loads ----} 0 3200 0 0 0.35 0.35 {}
T {sp wire, 5f} 60 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 3120 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 3090 0 0 {name=l125 lab=sp}
C {lab_pin.sym} 0 3150 0 0 {name=l126 lab=vee}
T {sn wire, 5f} 480 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 3120 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 420 3090 0 0 {name=l127 lab=sn}
C {lab_pin.sym} 420 3150 0 0 {name=l128 lab=vee}
T {vsink wire, 10f} 900 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 3120 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 840 3090 0 0 {name=l129 lab=vsink}
C {lab_pin.sym} 840 3150 0 0 {name=l130 lab=vee}
T {vped wire, 5f} 1320 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 3120 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1260 3090 0 0 {name=l131 lab=vped}
C {lab_pin.sym} 1260 3150 0 0 {name=l132 lab=vee}
T {ibias wire, 5f} 1740 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 3120 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1680 3090 0 0 {name=l133 lab=ibias}
C {lab_pin.sym} 1680 3150 0 0 {name=l134 lab=vee}
T {en wire, 3f} 60 3300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 3380 0 0 {name=CW6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 3350 0 0 {name=l135 lab=en}
C {lab_pin.sym} 0 3410 0 0 {name=l136 lab=vee}
C {ipin.sym} -400 0 0 0 {name=p1 lab=sp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=sn}
C {opin.sym} -400 80 0 0 {name=p3 lab=vsink}
C {ipin.sym} -400 120 0 0 {name=p4 lab=vped}
C {iopin.sym} -400 160 0 0 {name=p5 lab=ibias}
C {ipin.sym} -400 200 0 0 {name=p6 lab=en}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vccs}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vee}
