* ----------------------------------------------------------------------------
* lna_macro.spice   LNA hard macro: core, bias, replica and comparator
* ----------------------------------------------------------------------------
* The coils are outside the macro, on its pins. gate is M1's gate at Lg's
* terminal and fbr the feedback return, joined outside so that the loop
* bench can break the loop between them.

.subckt lna_macro rf_in rf_out lg_a gate fbr ls lsh lse_a lse_b iref code0
+ code1 code2 code3 strobe search cmp active wake vdd vss

Xcore   rf_in rf_out lg_a gate ls lsh lse_a lse_b fbr vg vcas vbp active wake
+       vdd vss lna_core
Xbias   iref code0 code1 code2 code3 vg vbp vcas irefp irefn icmp active vdd vss
+       bias_dac
Xrep    vg vcas search irefp irefn ia ib vdd vss
+       gm_replica
Xcmp    ia ib icmp search strobe cmp vdd vss
+       gm_comparator

.ends lna_macro
