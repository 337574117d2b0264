* ----------------------------------------------------------------------------
* gm_comparator.spice   Mirror-subtraction current comparator with latch
* ----------------------------------------------------------------------------

.subckt gm_comparator ia ib icmp search strobe cmp vdd vss

* ----------------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------------

xinvp     search_n  search    vdd       vdd  sg13_lv_pmos w=1u   l=0.13u ng=1
xinvn     search_n  search    vss       vss  sg13_lv_nmos w=0.5u l=0.13u ng=1

* Pull the mirror gates to vdd while idle to cut the leakage of the wide
* PMOS diodes.
xoffa     ia        search    vdd       vdd  sg13_lv_pmos w=1u   l=0.13u ng=1
xoffb     ib        search    vdd       vdd  sg13_lv_pmos w=1u   l=0.13u ng=1

* ----------------------------------------------------------------------------
* Subtraction mirrors
* ----------------------------------------------------------------------------
* N = 52, the replica's fingers a side. The node sum receives I(MRb) / N and
* loses I(MRa) / N and a x iref. The diodes carry about 0.65 uA/um at the
* trip, so that their Vsg leaves the side b replica cascode in saturation at
* 1.08 V at the slow corners (about 20 mV to spare at ss_hot). At half this
* width that cascode sat 30 to 50 mV into triode there.

xmpb      ib        ib        vdd       vdd  sg13_lv_pmos w=4160u l=1u ng=208 $ 2.7 mA at the trip
xmpbo     sum       ib        vdd       vdd  sg13_lv_pmos w=80u   l=1u ng=4
xmpa      ia        ia        vdd       vdd  sg13_lv_pmos w=4160u l=1u ng=208
xmpao     mirror_a  ia        vdd       vdd  sg13_lv_pmos w=80u   l=1u ng=4

xmna      mirror_a  mirror_a  vss       vss  sg13_lv_nmos w=8u   l=8u ng=1
xmnao     sum       mirror_a  vss       vss  sg13_lv_nmos w=8u   l=8u ng=1

xswref    sum       search    icmp      vss  sg13_lv_nmos w=4u   l=0.13u ng=1
xsumoff   sum       search_n  vss       vss  sg13_lv_nmos w=1u   l=0.13u ng=1

* While idle, a x iref is dumped into vdd rather than cut, so that its copy
* in bias_dac stays in saturation and does not kick the DAC's mirror line
* when search rises. The follower holds icmp near its active level. This
* costs a x iref (52 uA) of idle current.
xicmpdump vdd       search_n  icmp      vss  sg13_lv_nmos w=2u   l=0.13u ng=1

* ----------------------------------------------------------------------------
* Preamplifier
* ----------------------------------------------------------------------------

xpre1p    pre       sum       vdd       vdd  sg13_lv_pmos w=1u   l=0.13u ng=1
xpre1n    pre       sum       vss       vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
xpre2p    pre_n     pre       vdd       vdd  sg13_lv_pmos w=1u   l=0.13u ng=1
xpre2n    pre_n     pre       vss       vss  sg13_lv_nmos w=0.5u l=0.13u ng=1

* ----------------------------------------------------------------------------
* Latch
* ----------------------------------------------------------------------------
* Both sides are precharged high while strobe is low. When strobe rises the
* side whose input is high is pulled down first and the pair regenerates.

xrstp     latch     strobe    vdd       vdd  sg13_lv_pmos w=1u   l=0.13u ng=1
xrstn     latch_n   strobe    vdd       vdd  sg13_lv_pmos w=1u   l=0.13u ng=1
xlatp     latch     latch_n   vdd       vdd  sg13_lv_pmos w=1u   l=0.13u ng=1
xlatpn    latch_n   latch     vdd       vdd  sg13_lv_pmos w=1u   l=0.13u ng=1
xlatn     latch     latch_n   foot      vss  sg13_lv_nmos w=1u   l=0.13u ng=1
xlatnn    latch_n   latch     foot_n    vss  sg13_lv_nmos w=1u   l=0.13u ng=1
xinp      foot      pre       tail      vss  sg13_lv_nmos w=1u   l=0.13u ng=1
xinn      foot_n    pre_n     tail      vss  sg13_lv_nmos w=1u   l=0.13u ng=1
xtail     tail      strobe    vss       vss  sg13_lv_nmos w=2u   l=0.13u ng=1

* ----------------------------------------------------------------------------
* Output
* ----------------------------------------------------------------------------
* cmp is low during reset and holds the decision until strobe falls.

xoutp     cmp       latch_n   vdd       vdd  sg13_lv_pmos w=2u   l=0.13u ng=1
xoutn     cmp       latch_n   vss       vss  sg13_lv_nmos w=1u   l=0.13u ng=1

.ends gm_comparator
