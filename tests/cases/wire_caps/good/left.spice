* left, extracted by Magic
.subckt left vg ia vss
Cw0 vg vss 3f
Cw1 ia vss 1f
.ends left
