* ----------------------------------------------------------------------------
* uwb_lna.spice   LNA macro with its four coils
* ----------------------------------------------------------------------------

* ============================================================================
* Macro and coils
* ============================================================================
* The feedback return fbr is tied to M1's gate here. The loop bench reaches
* uwb_lna_open instead, to put its Tian probe between the two.

.subckt uwb_lna rf_in rf_out iref code0 code1 code2 code3 strobe search cmp
+       active wake vdd vss
Xopen   rf_in rf_out iref code0 code1 code2 code3 strobe search cmp active wake
+       gate gate vdd vss uwb_lna_open
.ends uwb_lna

* ============================================================================
* Macro with the feedback return apart
* ============================================================================

.subckt uwb_lna_open rf_in rf_out iref code0 code1 code2 code3 strobe search cmp
+       active wake fbr gate vdd vss

Xmacro  rf_in rf_out lg_a gate fbr ls lsh lse_a lse_b iref code0 code1 code2
+       code3 strobe search cmp active wake vdd vss lna_macro

* coils, Q = 10 at 4 GHz
* Lg, Lsh and Lse are centred on the extracted lna_core. Ls keeps 0.48 nH
* because Rsb and the replica's source resistors copy its DC resistance.
Xlg     lg_a    gate    coil_q10  l=1.7n    $ input match, NF at ss_hot
Xls     ls      vss     coil_q10  l=0.48n   $ real part of the input
Xlsh    lsh     vdd     coil_q10  l=5.3n    $ tunes the drain to the low band edge
Xlse    lse_a   lse_b   coil_q10  l=4.4n    $ peaks the follower gate above the band

.ends uwb_lna_open
