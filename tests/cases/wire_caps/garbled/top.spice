* top, extracted by Magic
.subckt top vdd vss
X0 ia vg vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=0.13u pre_layout=0
Cw0 vg vss 10f
Cw1 vg ia 2e-15
Cw2 ia vss 5.0e-1x5
Cw3 vdd vss 100f
.ends top
