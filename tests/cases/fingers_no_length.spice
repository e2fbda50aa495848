* broken, extracted by Magic
.subckt broken a g vss
X0 a g vss vss sg13_hv_nmos ad=2p pd=10u as=1p ps=5u w=4u pre_layout=0
.ends broken
