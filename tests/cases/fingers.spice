* four fingers of one pair, one of them drawn the other way round, a lone
* transistor, a capacitor and a wire
.subckt pair a b g vss
X0 a g b vss sg13_lv_nmos ad=0.85p pd=5.68u as=0.475p ps=2.88u w=2.5u l=0.13u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=0.5p pd=3.1u as=0.3p ps=2.4u w=2.5u l=0.13u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=0.475p pd=2.88u as=0.85p ps=5.68u w=2.5u l=0.13u pre_layout=0
X5 a g b vss sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.13u pre_layout=0
X3 a b vss vss sg13_lv_nmos ad=0.2p pd=1.8u as=0.3p ps=2.2u w=1u l=0.13u pre_layout=0
X4 a vss cap_cmim l=10.8u w=10.8u
C0 a vss 12.5f
.ends pair
