* top.spice   Two blocks joined by vg and ia
.subckt top vdd vss
Xleft   vg ia vss
+       left
Xright  vg ia vss right
.ends top
