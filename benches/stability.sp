* stability bench: Rollett K and delta at trim codes 0 and 15
* ----------------------------------------------------------------------------
* stability.sp   Rollett K and delta, lowest and highest codes
* ----------------------------------------------------------------------------

.include $ROOT/cells/coil_q10.spice
.include $ROOT/cells/uwb_lna.spice
.include $ROOT/benches/logic/trim_logic.spice

* code held from DC sources behind the kit buffers
.param hold=1 code_hold=0

* ============================================================================
* Supplies, reference and ports
* ============================================================================

Vdd     vdd     0  {vdd}
Iref    0       iref  dc 50u
Rshunt  iref    0  10meg
Vclk    clk     0  0
Vrst    rst_n   0  0
Ven     en      0  {vdd}
Vport1  rf_in   0  dc 0 ac 1 portnum 1 z0 50
Vport2  rf_out  0  dc 0 portnum 2 z0 50

Xdut    rf_in rf_out iref code0 code1 code2 code3 strobe search cmp active wake vdd 0
+       uwb_lna

* ============================================================================
* Sweeps
* ============================================================================

.control
set wr_singlescale
set wr_vecnames

op
let supply_ma_code0 = -1000 * i(Vdd)
print supply_ma_code0
sp lin 111 1g 12g
wrdata stability_code0.txt S_1_1 S_2_1 S_1_2 S_2_2

alterparam code_hold = 15
reset
op
let supply_ma_code15 = -1000 * i(Vdd)
print supply_ma_code15
sp lin 111 1g 12g
wrdata stability_code15.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc

.end
