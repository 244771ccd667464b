* one width without a number
X0 a g b vss sg13_lv_nmos ad=0.85p pd=5.68u as=0.475p ps=2.88u w=wide l=0.13u pre_layout=0
