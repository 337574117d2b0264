* loop bench: phase margin of the active shunt feedback at codes 0 and 15
* ----------------------------------------------------------------------------
* loop.sp   Tian probe in the feedback branch at M1's gate
* ----------------------------------------------------------------------------

.include $ROOT/cells/coil_q10.spice
.include $ROOT/cells/uwb_lna.spice
.include $ROOT/benches/logic/trim_logic.spice

.param hold=1 code_hold=0

* ============================================================================
* Supplies, reference and terminations
* ============================================================================

Vdd     vdd     0  {vdd}
Iref    0       iref  dc 50u
Rshunt  iref    0  10meg
Vclk    clk     0  0
Vrst    rst_n   0  0
Ven     en      0  {vdd}
Rsource rf_in   0  50
Rload   rf_out  0  50

* The feedback returns through its own pin, fbr, which the macro ties to the
* gate. Here the probe sits between the two: v(gate) - v(fbr) = Vprobe.
Xdut    rf_in rf_out iref code0 code1 code2 code3 strobe search cmp active wake fbr gate
+       vdd 0 uwb_lna_open
Vprobe  gate    fbr  dc 0 ac 1
Iinj    0       fbr  dc 0 ac 1

* ============================================================================
* Probe runs
* ============================================================================

.control
set wr_singlescale
set wr_vecnames

alter @Iinj[acmag] = 0
ac dec 40 10meg 100g
let v_return = v(fbr)
let v_forward = v(gate)
wrdata loop_v_code0.txt v_return v_forward
alter @Vprobe[acmag] = 0
alter @Iinj[acmag] = 1
ac dec 40 10meg 100g
let i_probe = -i(Vprobe)
wrdata loop_i_code0.txt i_probe

alterparam code_hold = 15
reset
alter @Iinj[acmag] = 0
ac dec 40 10meg 100g
let v_return = v(fbr)
let v_forward = v(gate)
wrdata loop_v_code15.txt v_return v_forward
alter @Vprobe[acmag] = 0
alter @Iinj[acmag] = 1
ac dec 40 10meg 100g
let i_probe = -i(Vprobe)
wrdata loop_i_code15.txt i_probe
.endc

.end
