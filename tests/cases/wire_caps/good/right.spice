* right, extracted by Magic
.subckt right g d vss
Cw0 g vss 4f
Cw1 d vss 1.5f
Cw2 g d 0.5f
.ends right
