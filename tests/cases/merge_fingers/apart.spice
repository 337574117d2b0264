* five devices that differ from the first in one thing each, so none merge
.subckt apart d g s b g2 b2
X1 d g s b sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=4u l=0.13u pre_layout=0
X2 d g s b sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=4u l=0.26u pre_layout=0
X3 d g s b sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=2u l=0.13u pre_layout=0
X4 d g2 s b sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=4u l=0.13u pre_layout=0
X5 d g s b2 sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=4u l=0.13u pre_layout=0
X6 d g s b sg13_lv_pmos ad=1p pd=2u as=1p ps=2u w=4u l=0.13u pre_layout=0
.ends
