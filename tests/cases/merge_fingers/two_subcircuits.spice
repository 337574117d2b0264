* the same nets in two subcircuits stay apart
.subckt one d g s b
X1 d g s b sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=4u l=0.13u pre_layout=0
.ends
.subckt two d g s b
X1 d g s b sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=4u l=0.13u pre_layout=0
X2 d g s b sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=4u l=0.13u pre_layout=0
.ends
