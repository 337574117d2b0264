* macro_flat_core.spice   Flat macro netlist for the core probes
.subckt lna_macro rf_in rf_out lg_a gate fbr ls lsh lse_a lse_b iref code0 code1 code2 code3
+ strobe search cmp active wake vdd vss
X20 xcore_casc gate ls vss sg13_lv_nmos w=4u l=0.13u ng=153
X21 lse_a vcas xcore_casc vss sg13_lv_nmos w=4u l=0.13u ng=40
X22 vdd xcore_g3 xcore_src vss sg13_lv_nmos w=4u l=0.13u ng=22
X23 xcore_src xcore_vsk xcore_ssk vss sg13_lv_nmos w=4u l=0.5u ng=216
X24 xcore_ssk xcore_vsk xcore_src vss sg13_lv_nmos w=4u l=0.5u ng=216
X30 lse_a xcore_n1 vss rsil l=10u w=2u
X31 xcore_n1 vdd vss rsil l=10u w=2u
X32 xbias_vg xbias_vg vss vss sg13_lv_nmos w=4u l=0.13u ng=1
.ends lna_macro
