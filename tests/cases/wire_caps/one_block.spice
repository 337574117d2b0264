* one_block.spice   vg reaches the left block alone
.subckt top vdd vss
Xleft   vg ia vss left
Xright  vx ia vss right
.ends top
