* core_netlist.spice   Extracted-style netlist for the device look-ups
.subckt other casc lg_b ls vss
XM9 casc lg_b ls vss sg13_lv_nmos w=4u l=0.13u
.ends
.subckt lna_core casc lg_b ls lse_a lse_b vcas fb vdd vss
X0 casc lg_b ls vss sg13_lv_nmos w=4u l=0.13u ng=1
X1 lse_a vcas casc vss
+ sg13_lv_nmos w=8u l=0.13u ng=2
X2 lse_a vcas casc vss sg13_lv_pmos w=8u l=0.13u
X3 casc vcas lse_a vss sg13_lv_nmos w=4u l=0.13u ng=1
X11 lse_a n1 vss rsil l=10u w=2u
X12 n2 n1 vss rsil l=10u w=2u
X13 n2 vdd vss rsil l=10u w=2u
X14 lse_a n3 vss rsil l=10u w=1u
X15 n3 lse_b vss rsil l=10u w=1u
X16 vdd fb vss rsil l=10u w=1u
X17 fb tap vss rppd l=10u w=1u
.ends lna_core
