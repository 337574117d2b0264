* dac bench: trim DAC current into the bias diode at codes 0, 6 and 15
* ----------------------------------------------------------------------------
* dac_current.sp   Trim DAC law of bias_dac on its loads
* ----------------------------------------------------------------------------

.include $ROOT/benches/logic/trim_logic.spice

* code held from DC sources behind the kit buffers
.param hold=1 code_hold=0

* 48/11 I_t into Mb, and I_t = (9 + code)/15 of I_nom = 150 uA
.csparam vg_full_ua={48 / 11 * 150}

* ============================================================================
* Supplies and reference
* ============================================================================

Vdd     vdd     0  {vdd}
Iref    0       iref  dc 50u
Rshunt  iref    0  10meg
Vclk    clk     0  0
Vrst    rst_n   0  0
Rcmp    cmp     0  100k

* active tied to vdd, out of standby
Xdut    iref code0 code1 code2 code3 vg vbp vcas irefp irefn icmp vdd vdd 0 bias_dac

* ============================================================================
* Loads
* ============================================================================
* Each output sees the devices of the next stage, copied from lna_core,
* gm_replica and gm_comparator with search low. The current into Mb is read
* through Vmeas.

* Mb and Rsb of lna_core
Vmeas   vg      vg_mb  0
XMb     vg_mb   vg_mb  sb    0    sg13_lv_nmos  w=48u   l=0.13u  ng=12
XRsb    sb      0      0          rsil          w=4u    l=7.52u  b=0

* sink diode of lna_core on vbp
XMsp    vsk     vbp    vdd   vdd  sg13_lv_pmos  w=240u  l=1u     ng=24
XMsd    vsk     vsk    ssd   0    sg13_lv_nmos  w=24u   l=0.5u   ng=6
XRsd    ssd     0      0          rsil          w=1u    l=51.65u b=0

* split Rref of gm_replica
XRrefb  irefp   vg     0          rsil          w=1u    l=172u   b=0
XRrefa  vg      irefn  0          rsil          w=1u    l=172u   b=0

* idle dump of the comparator reference
XMdump  vdd     vdd    icmp  0    sg13_lv_nmos  w=2u    l=0.13u  ng=1

* ============================================================================
* Codes
* ============================================================================

.control
op
let vg_current_code0_ua = 1e6 * i(Vmeas)
print vg_current_code0_ua

alterparam code_hold = 6
reset
op
let vg_current_code6_ua = 1e6 * i(Vmeas)
print vg_current_code6_ua

alterparam code_hold = 15
reset
op
let vg_current_code15_ua = 1e6 * i(Vmeas)
print vg_current_code15_ua

let vg_nominal_ua = vg_full_ua
print vg_nominal_ua
.endc

.end
