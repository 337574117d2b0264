* the same two fingers in the other order
.subckt pair d g s b
X2 d g s b sg13_lv_nmos ad=2p pd=4u as=5p ps=10u w=4u l=0.13u pre_layout=0
X1 d g s b sg13_lv_nmos ad=1p pd=2u as=3p ps=6u w=4u l=0.13u pre_layout=0
X3 d s b rsil l=20u w=1u
.ends
