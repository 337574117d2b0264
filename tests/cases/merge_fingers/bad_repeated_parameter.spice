* a parameter given twice
.subckt bad d g s b
X1 d g s b sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=4u l=0.13u ad=2p pre_layout=0
.ends
