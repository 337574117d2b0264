* a finger and its mirror, which shares the drain from the other side
.subckt mirror d g s b
X1 d g s b sg13_lv_pmos ad=1p pd=2u as=3p ps=6u w=10u l=1u pre_layout=0
X2 s g d b sg13_lv_pmos ad=5p pd=10u as=9p ps=18u w=10u l=1u pre_layout=0
.ends
