* ----------------------------------------------------------------------------
* bias_dac.spice   Bias mirror with cascoded 4-bit trim DAC
* ----------------------------------------------------------------------------

.subckt bias_dac iref code0 code1 code2 code3 vg vbp vcas irefp irefn icmp
+ active vdd vss

* ----------------------------------------------------------------------------
* Reference mirror
* ----------------------------------------------------------------------------
* Low-voltage cascode. iref drives the cascode gate line and the drop across
* xrbias puts the mirror gate line nmir 0.25 V lower. Every NMOS copy is
* built from 16 um x 4 um fingers at 3.33 uA, each with a 16 um x 1 um
* cascode finger on the iref line.

xrbias    iref     nmir     vss           rppd w=1u l=18u b=0             $ 0.25 V at 50 uA
xmcref    nmir     iref     nref     vss  sg13_lv_nmos w=240u l=1u ng=15
xmref     nref     nmir     vss      vss  sg13_lv_nmos w=240u l=4u ng=15  $ 50 uA

* ----------------------------------------------------------------------------
* Code inverters
* ----------------------------------------------------------------------------

xinv0p    code0_n  code0    vdd      vdd  sg13_lv_pmos w=1u   l=0.13u ng=1
xinv0n    code0_n  code0    vss      vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
xinv1p    code1_n  code1    vdd      vdd  sg13_lv_pmos w=1u   l=0.13u ng=1
xinv1n    code1_n  code1    vss      vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
xinv2p    code2_n  code2    vdd      vdd  sg13_lv_pmos w=1u   l=0.13u ng=1
xinv2n    code2_n  code2    vss      vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
xinv3p    code3_n  code3    vdd      vdd  sg13_lv_pmos w=1u   l=0.13u ng=1
xinv3n    code3_n  code3    vss      vss  sg13_lv_nmos w=0.5u l=0.13u ng=1

* ----------------------------------------------------------------------------
* Trim DAC
* ----------------------------------------------------------------------------
* I_t = (9 + code) / 15 x 3 iref, sunk from the vbp diode. Every bit is
* steered and never switched off. A bit that is not selected dumps its
* current into vdd through an NMOS follower, which holds its cascode drain
* near the vbp level, so the mirror line sees no step when the code changes.
* Fingers are 15.84 um (99 % of the unit), which centres the channel-length
* error of the output mirror on the law. Keep that finger width and scale
* by finger count, since wider fingers carry up to 8 % more current a um.

xmbase    nbase    nmir     vss      vss  sg13_lv_nmos w=427.68u l=4u ng=27 $ 90 uA
xmcbase   cbase    iref     nbase    vss  sg13_lv_nmos w=427.68u l=1u ng=27
xcutbase  vbp      active   cbase    vss  sg13_lv_nmos w=8u   l=0.13u ng=2  $ cut in standby, 8 mV at 90 uA

xmbit0    nbit0    nmir     vss      vss  sg13_lv_nmos w=47.52u l=4u ng=3   $ 10 uA
xmcbit0   cbit0    iref     nbit0    vss  sg13_lv_nmos w=47.52u l=1u ng=3
xcutbit0  obit0    active   cbit0    vss  sg13_lv_nmos w=1u   l=0.13u ng=1
xsbit0    vbp      code0    obit0    vss  sg13_lv_nmos w=6u   l=0.13u ng=1
xdbit0    vdd      code0_n  obit0    vss  sg13_lv_nmos w=6u   l=0.13u ng=1

xmbit1    nbit1    nmir     vss      vss  sg13_lv_nmos w=95.04u l=4u ng=6   $ 20 uA
xmcbit1   cbit1    iref     nbit1    vss  sg13_lv_nmos w=95.04u l=1u ng=6
xcutbit1  obit1    active   cbit1    vss  sg13_lv_nmos w=2u   l=0.13u ng=1
xsbit1    vbp      code1    obit1    vss  sg13_lv_nmos w=12u  l=0.13u ng=2
xdbit1    vdd      code1_n  obit1    vss  sg13_lv_nmos w=12u  l=0.13u ng=2

xmbit2    nbit2    nmir     vss      vss  sg13_lv_nmos w=190.08u l=4u ng=12 $ 40 uA
xmcbit2   cbit2    iref     nbit2    vss  sg13_lv_nmos w=190.08u l=1u ng=12
xcutbit2  obit2    active   cbit2    vss  sg13_lv_nmos w=4u   l=0.13u ng=1
xsbit2    vbp      code2    obit2    vss  sg13_lv_nmos w=24u  l=0.13u ng=4
xdbit2    vdd      code2_n  obit2    vss  sg13_lv_nmos w=24u  l=0.13u ng=4

xmbit3    nbit3    nmir     vss      vss  sg13_lv_nmos w=380.16u l=4u ng=24 $ 80 uA
xmcbit3   cbit3    iref     nbit3    vss  sg13_lv_nmos w=380.16u l=1u ng=24
xcutbit3  obit3    active   cbit3    vss  sg13_lv_nmos w=8u   l=0.13u ng=2
xsbit3    vbp      code3    obit3    vss  sg13_lv_nmos w=48u  l=0.13u ng=8
xdbit3    vdd      code3_n  obit3    vss  sg13_lv_nmos w=48u  l=0.13u ng=8

* ----------------------------------------------------------------------------
* Output mirror
* ----------------------------------------------------------------------------
* The core copies the vbp diode for its follower sink, and xmvcas copies it
* for vcas, so every copy is drawn from the same unit. The diode has two
* fingers fewer than a 24-finger copy, so each copy carries 12/11 I_t. Its
* finger count sets the code 0 current, on which every hot corner with
* typical or wcs passives rests: ss_hot's band floor needs 22 fingers or
* fewer, and fast MOS at 1.32 V, 105 C with wcs passives reaches the 15 dB
* ceiling at 21. A 28-finger diode put the typical part on code 4 and ss_hot
* at 10.3 dB.

xmvbp     vbp      vbp      vdd      vdd  sg13_lv_pmos w=220u l=1u ng=22
xmvg      vg       vbp      vdd      vdd  sg13_lv_pmos w=960u l=1u ng=96  $ 48/11 I_t into Mb

* ----------------------------------------------------------------------------
* Replica and comparator references
* ----------------------------------------------------------------------------
* The comparator reference is the fraction a of iref, set by the width of
* xmcmp and xmccmp alone (a = w / 240 um). Retune it here. tt stays on code 2
* for fingers from 15.975 to 16.525 um, and 16.25 um sits in the middle.

xmcmp     ncmp     nmir     vss      vss  sg13_lv_nmos w=260u l=4u ng=16  $ a = 1.083
xmccmp    ccmp     ncasc    ncmp     vss  sg13_lv_nmos w=260u l=1u ng=16
xcutcmp   icmp     active   ccmp     vss  sg13_lv_nmos w=8u   l=0.13u ng=2

* The icmp cascode leaves saturation whenever the comparator's sum node is
* driven low, and its gate charge kicked the iref line and every DAC cascode
* with it. Its gate is fed from the iref line through an RC filter, so that
* the kick stays on its own node.
xrcasc    iref     ncasc    vss           rppd w=0.5u l=180u b=0          $ 92 kOhm
xccasc    ncasc    vss                    cap_cmim w=51.64u l=51.64u      $ 4 pF

xmrefn    nrefn    nmir     vss      vss  sg13_lv_nmos w=240u l=4u ng=15  $ Rref sink, iref
xmcrefn   crefn    iref     nrefn    vss  sg13_lv_nmos w=240u l=1u ng=15
xcutrefn  irefn    active   crefn    vss  sg13_lv_nmos w=8u   l=0.13u ng=2

xmpsink   npsink   nmir     vss      vss  sg13_lv_nmos w=120u l=4u ng=8   $ iref / 2
xmcpsink  cpsink   iref     npsink   vss  sg13_lv_nmos w=120u l=1u ng=8
xcutpsink pref     active   cpsink   vss  sg13_lv_nmos w=4u   l=0.13u ng=1
xmpref    pref     pref     vdd      vdd  sg13_lv_pmos w=40u  l=2u ng=4   $ 6.25 uA a finger
xmrefp    irefp    pref     vdd      vdd  sg13_lv_pmos w=80u  l=2u ng=8   $ Rref source, iref

* ----------------------------------------------------------------------------
* Cascode bias
* ----------------------------------------------------------------------------
* vcas is a copy of 12/11 I_t through one finger of M2 on a source resistor. The
* finger runs at M2's current density with M2's source-bulk voltage, so M1's
* Vds follows the drop across xrcas. An rsil drop at I_t scales as Id/gm of
* M1 under the trim, which tracks M1's Vdsat.

xmvcas    vcas     vbp      vdd      vdd  sg13_lv_pmos w=240u l=1u ng=24  $ 12/11 I_t
xmcasn    vcas     vcas     ncas     vss  sg13_lv_nmos w=3.45u l=0.13u ng=1 $ M2's current density
xrcas     ncas     vss      vss           rsil w=1u l=420u b=0

* clamp gate
xmcasp    nclamp   pref     vdd      vdd  sg13_lv_pmos w=80u l=2u ng=8    $ 50 uA
xrclamp   nclamp   ncasd    vss           rppd w=0.5u l=6u b=0            $ 0.15 V up
xmcasd    ncasd    ncasd    vss      vss  sg13_lv_nmos w=8u l=0.13u ng=4

* ----------------------------------------------------------------------------
* Compare node clamp
* ----------------------------------------------------------------------------
* When the comparator's sum node falls well below the decision level, the
* icmp copy would leave saturation and pull nmir, and the DAC with it. The
* follower holds icmp near 0.2 V. Near the decision icmp sits at 0.4 V, and
* the follower's leakage moves the trip by less than 0.2 %.

xmclamp   vdd      nclamp   icmp     vss  sg13_lv_nmos w=8u l=0.13u ng=2

* ----------------------------------------------------------------------------
* Standby
* ----------------------------------------------------------------------------
* With active low every copy of the reference mirror is cut at its cascode
* drain by the xcut switches, while the mirror itself keeps its iref current
* and its 150 pF of gate oxide charged, so wake-up does not wait for it.
* vbp is pulled to vdd and vg and vcas to vss, so the PMOS copies, M1, the
* vcas diode and the replica carry no current and no node is left to decay
* through a diode.

xactp     active_n active   vdd      vdd  sg13_lv_pmos w=1u   l=0.13u ng=1
xactn     active_n active   vss      vss  sg13_lv_nmos w=0.5u l=0.13u ng=1

xvbpup    vbp      active   vdd      vdd  sg13_lv_pmos w=4u   l=0.13u ng=1
xvgdown   vg       active_n vss      vss  sg13_lv_nmos w=2u   l=0.13u ng=1
xvcasdown vcas     active_n vss      vss  sg13_lv_nmos w=2u   l=0.13u ng=1

.ends bias_dac
