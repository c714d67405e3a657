* three fingers of one switch, two of them written drain-first and one source-first, and a shorted dummy
.subckt pair vss a b g
X0 a g b vss sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.50p ps=2.00u w=4u l=0.13u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=0.30p pd=1.00u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0
X3 vss vss vss vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X4 a vss b vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=2u l=0.13u pre_layout=0
X5 a b vss cap_cmim l=17.5u w=17.5u
Cw0 a b 1.5e-15
.ends pair
