* a continuation line
.subckt bad d g s b
X1 d g s b sg13_lv_nmos ad=1p pd=2u as=1p ps=2u
+ w=4u l=0.13u pre_layout=0
.ends
