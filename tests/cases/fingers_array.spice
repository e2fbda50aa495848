* array, extracted by Magic
.subckt array a b g vdd vss
X0 a g vss vss sg13_hv_nmos ad=2p pd=10u as=1p ps=5u w=4u l=1u pre_layout=0
X1 vss g a vss sg13_hv_nmos ad=3p pd=12u as=4p ps=14u w=4u l=1u pre_layout=0
X2 a g vss vss sg13_hv_nmos ad=2p pd=10u as=1p ps=5u w=4u l=1u pre_layout=0
X3 a b vss vss sg13_hv_nmos ad=2p pd=10u as=1p ps=5u w=4u l=1u pre_layout=0
X4 a g vss vss sg13_hv_nmos ad=2p pd=10u as=1p ps=5u w=2u l=1u pre_layout=0
X5 vdd g a vdd sg13_hv_pmos ad=2p pd=10u as=2p ps=10u w=8u l=1u pre_layout=0
X6 a g vss vss npn13g2 nx=2
X7 a b vss rppd l=2u w=1u b=0
Cw0 a b 1.5e-16
.ends array
