* trip bench: gm_comparator decisions just above and just below its threshold
* ----------------------------------------------------------------------------
* comparator_trip.sp   Comparator decisions either side of the trip
* ----------------------------------------------------------------------------

* The threshold is I(ib) - I(ia) = 52 icmp. margin sets the step from it,
* as a fraction of the threshold.
.param ia_dc=520u icmp_dc=50u margin=0.02

* ============================================================================
* Supplies, enable and strobe
* ============================================================================
* search is held high behind a kit buffer. strobe rises at 200 ns through
* 100 ohm with 1 ns edges, and cmp is read 90 ns later.

Vdd      vdd        0  {vdd}
Vsearch  search_in  0  {vdd}
Xsearch  search     search_in  vdd  0  sg13g2_buf_1
Vstrobe  strobe_in  0  pulse(0 {vdd} 200n 1n 1n 98n 400n)
Rstrobe  strobe_in  strobe  100

Xdut     ia ib icmp search strobe cmp vdd 0 gm_comparator

* ============================================================================
* Inputs from copies of the replica cascodes and the icmp cascode
* ============================================================================
* Each cascode copy carries a bench current from its source, so the
* comparator sees the drain capacitance and output resistance that drive
* it in the macro. The cascode gates share one rppd divider near vcas.

XRtop    vdd    casg   0          rppd          w=0.5u   l=8.65u   b=0
XRbot    casg   0      0          rppd          w=0.5u   l=14.42u  b=0

XMca     ia     casg   sa    0    sg13_lv_nmos  w=60u    l=0.13u   ng=20
Ia       sa     0      dc {ia_dc}
Rsa      sa     0      10meg
XMcb     ib     casg   sb    0    sg13_lv_nmos  w=340u   l=0.13u   ng=85
Ib       sb     0      dc {ia_dc + 52 * icmp_dc * (1 + margin)}
Rsb      sb     0      10meg
XMccmp   icmp   casg   ncmp  0    sg13_lv_nmos  w=260u   l=1u      ng=16
Icmp     ncmp   0      dc {icmp_dc}
Rcmp     ncmp   0      10meg

* ============================================================================
* Load
* ============================================================================
* cmp drives the input of the kit buffer in front of trim_sar.

Xcmpload logic_cmp  cmp  vdd  0  sg13g2_buf_1

* ============================================================================
* Decisions
* ============================================================================

.control
tran 0.2n 290n
let cmp_above_v = v(cmp)[length(time) - 1]
print cmp_above_v

alterparam margin = -0.02
reset
tran 0.2n 290n
let cmp_below_v = v(cmp)[length(time) - 1]
print cmp_below_v

let trip_vdd_v = v(vdd)[length(time) - 1]
print trip_vdd_v
.endc

.end
