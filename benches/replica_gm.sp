* replica bench: I(MRb) - I(MRa) of gm_replica at the nominal vg and dv
* ----------------------------------------------------------------------------
* replica_gm.sp   Replica current difference on its bias and loads
* ----------------------------------------------------------------------------

* ============================================================================
* Supplies, reference and enable
* ============================================================================

Vdd      vdd        0  {vdd}
Iref     0          iref  dc 50u
Rshunt   iref       0  10meg
Vsearch  search_in  0  {vdd}
Xsearch  search     search_in  vdd  0  sg13g2_buf_1

Xdut     vg vcas search irefp irefn ia ib vdd 0 gm_replica

* ============================================================================
* Bias from copies of bias_dac
* ============================================================================
* The reference diode and its copies are bias_dac's without their cascodes.
* The bias is fixed here and does not follow bias_dac, because the row only
* compares the drawn replica with its own schematic on the same bias. The
* sink onto vbp carries 3 iref.

XMref    iref   iref   0     0    sg13_lv_nmos  w=240u  l=4u     ng=15
XMsink   vbp    iref   0     0    sg13_lv_nmos  w=480u  l=4u     ng=30
XMvbp    vbp    vbp    vdd   vdd  sg13_lv_pmos  w=240u  l=1u     ng=24
XMvg     vg     vbp    vdd   vdd  sg13_lv_pmos  w=960u  l=1u     ng=96

* vcas diode
XMvcas   vcas   vbp    vdd   vdd  sg13_lv_pmos  w=240u  l=1u     ng=24
XMcasn   vcas   vcas   ncas  0    sg13_lv_nmos  w=3.45u l=0.13u  ng=1
XRcas    ncas   0      0          rsil          w=1u    l=420u   b=0

* Rref source and sink, iref each
XMrefn   irefn  iref   0     0    sg13_lv_nmos  w=240u  l=4u     ng=15
XMpsink  pref   iref   0     0    sg13_lv_nmos  w=120u  l=4u     ng=8
XMpref   pref   pref   vdd   vdd  sg13_lv_pmos  w=40u   l=2u     ng=4
XMrefp   irefp  pref   vdd   vdd  sg13_lv_pmos  w=80u   l=2u     ng=8

* ============================================================================
* Loads
* ============================================================================
* Mb and Rsb of lna_core set vg. The replica drains feed the comparator's
* input diodes, read through Vmeasa and Vmeasb.

XMb      vg     vg     sb    0    sg13_lv_nmos  w=48u   l=0.13u  ng=12
XRsb     sb     0      0          rsil          w=4u    l=7.52u  b=0

Vmeasa   diode_a  ia   0
XMpa     diode_a  diode_a  vdd  vdd  sg13_lv_pmos  w=2080u  l=1u  ng=104
Vmeasb   diode_b  ib   0
XMpb     diode_b  diode_b  vdd  vdd  sg13_lv_pmos  w=2080u  l=1u  ng=104

* ============================================================================
* Operating point
* ============================================================================

.control
op
let replica_a_ua = 1e6 * i(Vmeasa)
let replica_b_ua = 1e6 * i(Vmeasb)
let replica_diff_ua = replica_b_ua - replica_a_ua
let replica_dv_mv = 1000 * (v(irefp) - v(irefn))
let replica_vg_v = v(vg)
print replica_a_ua replica_b_ua replica_diff_ua replica_dv_mv replica_vg_v
.endc

.end
