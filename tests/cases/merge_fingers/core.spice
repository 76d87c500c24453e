* two-finger pair, one finger written the other way round, a dummy and a capacitor
.subckt core a b g vdd vss
X0 a g vss vss sg13_lv_nmos ad=1p pd=4u as=2p ps=8u w=2u l=0.5u pre_layout=0
X1 vss g a vss sg13_lv_nmos ad=2p pd=8u as=1p ps=4u w=2u l=0.5u pre_layout=0
X2 b g vss vss sg13_lv_nmos ad=1p pd=4u as=2p ps=8u w=2u l=1u pre_layout=0
X3 vss vss vss vss sg13_lv_nmos ad=1p pd=4u as=0.5n ps=3m w=2u l=0.5u pre_layout=0
X4 a g vdd vdd sg13_lv_pmos ad=1p pd=4u as=2p ps=8u w=4u l=0.5u pre_layout=0
Cw0 a b 1.5e-15
.ends core
