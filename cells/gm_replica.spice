* ----------------------------------------------------------------------------
* gm_replica.spice   Replica pair of M1 with split Rref
* ----------------------------------------------------------------------------

.subckt gm_replica vg vcas search irefp irefn ia ib vdd vss

* ----------------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------------
* With search low the cascode gates are grounded and the pair draws no
* current. The Rref path stays connected while idle, because opening it
* switched the iref copies in bias_dac and kicked the DAC's mirror line.

xinvp     search_n  search    vdd       vdd  sg13_lv_pmos w=1u   l=0.13u ng=1
xinvn     search_n  search    vss       vss  sg13_lv_nmos w=0.5u l=0.13u ng=1

xcasp     vcas      search_n  cas_gate  vdd  sg13_lv_pmos w=2u   l=0.13u ng=1
xcasn     vcas      search    cas_gate  vss  sg13_lv_nmos w=2u   l=0.13u ng=1
xcasoff   cas_gate  search_n  vss       vss  sg13_lv_nmos w=1u   l=0.13u ng=1

* ----------------------------------------------------------------------------
* Split Rref
* ----------------------------------------------------------------------------
* The iref copy enters at irefp and leaves at irefn, so no net current
* reaches vg. dv = iref x Rref = 50 uA x 2 x 1.2 kOhm, 120 mV at tt.
* Each half is drawn as eight straight stripes in series, and every stripe
* adds its two heads (4.5 Ohm each at w = 1 um). The stripes are therefore
* 20.365 um, which keeps each half at the 1.2 kOhm of one 172 um stripe.

xrrefb1   irefp     rrefb1    vss            rsil w=1u l=20.365u b=0
xrrefb2   rrefb1    rrefb2    vss            rsil w=1u l=20.365u b=0
xrrefb3   rrefb2    rrefb3    vss            rsil w=1u l=20.365u b=0
xrrefb4   rrefb3    rrefb4    vss            rsil w=1u l=20.365u b=0
xrrefb5   rrefb4    rrefb5    vss            rsil w=1u l=20.365u b=0
xrrefb6   rrefb5    rrefb6    vss            rsil w=1u l=20.365u b=0
xrrefb7   rrefb6    rrefb7    vss            rsil w=1u l=20.365u b=0
xrrefb8   rrefb7    vg        vss            rsil w=1u l=20.365u b=0

xrrefa1   vg        rrefa1    vss            rsil w=1u l=20.365u b=0
xrrefa2   rrefa1    rrefa2    vss            rsil w=1u l=20.365u b=0
xrrefa3   rrefa2    rrefa3    vss            rsil w=1u l=20.365u b=0
xrrefa4   rrefa3    rrefa4    vss            rsil w=1u l=20.365u b=0
xrrefa5   rrefa4    rrefa5    vss            rsil w=1u l=20.365u b=0
xrrefa6   rrefa5    rrefa6    vss            rsil w=1u l=20.365u b=0
xrrefa7   rrefa6    rrefa7    vss            rsil w=1u l=20.365u b=0
xrrefa8   rrefa7    irefn     vss            rsil w=1u l=20.365u b=0

* ----------------------------------------------------------------------------
* Replica pair
* ----------------------------------------------------------------------------
* Each side is 52 fingers of M1's 4 um unit in 26 instances, against M1's
* 153 fingers. Every instance has its own source resistor, a copy of the DC
* resistance of Ls (1.206 Ohm) scaled by 153 : 2 fingers. The resistor keeps
* a source net to each instance, so the merged extraction keeps 26 mismatch
* draws a side instead of joining them into one device. Scale the resistors
* with R(Ls).

xmra1     drain_a   irefn     source_a1   vss  sg13_lv_nmos w=8u l=0.13u ng=2
xmra2     drain_a   irefn     source_a2   vss  sg13_lv_nmos w=8u l=0.13u ng=2
xmra3     drain_a   irefn     source_a3   vss  sg13_lv_nmos w=8u l=0.13u ng=2
xmra4     drain_a   irefn     source_a4   vss  sg13_lv_nmos w=8u l=0.13u ng=2
xmra5     drain_a   irefn     source_a5   vss  sg13_lv_nmos w=8u l=0.13u ng=2
xmra6     drain_a   irefn     source_a6   vss  sg13_lv_nmos w=8u l=0.13u ng=2
xmra7     drain_a   irefn     source_a7   vss  sg13_lv_nmos w=8u l=0.13u ng=2
xmra8     drain_a   irefn     source_a8   vss  sg13_lv_nmos w=8u l=0.13u ng=2
xmra9     drain_a   irefn     source_a9   vss  sg13_lv_nmos w=8u l=0.13u ng=2
xmra10    drain_a   irefn     source_a10  vss  sg13_lv_nmos w=8u l=0.13u ng=2
xmra11    drain_a   irefn     source_a11  vss  sg13_lv_nmos w=8u l=0.13u ng=2
xmra12    drain_a   irefn     source_a12  vss  sg13_lv_nmos w=8u l=0.13u ng=2
xmra13    drain_a   irefn     source_a13  vss  sg13_lv_nmos w=8u l=0.13u ng=2
xmra14    drain_a   irefn     source_a14  vss  sg13_lv_nmos w=8u l=0.13u ng=2
xmra15    drain_a   irefn     source_a15  vss  sg13_lv_nmos w=8u l=0.13u ng=2
xmra16    drain_a   irefn     source_a16  vss  sg13_lv_nmos w=8u l=0.13u ng=2
xmra17    drain_a   irefn     source_a17  vss  sg13_lv_nmos w=8u l=0.13u ng=2
xmra18    drain_a   irefn     source_a18  vss  sg13_lv_nmos w=8u l=0.13u ng=2
xmra19    drain_a   irefn     source_a19  vss  sg13_lv_nmos w=8u l=0.13u ng=2
xmra20    drain_a   irefn     source_a20  vss  sg13_lv_nmos w=8u l=0.13u ng=2
xmra21    drain_a   irefn     source_a21  vss  sg13_lv_nmos w=8u l=0.13u ng=2
xmra22    drain_a   irefn     source_a22  vss  sg13_lv_nmos w=8u l=0.13u ng=2
xmra23    drain_a   irefn     source_a23  vss  sg13_lv_nmos w=8u l=0.13u ng=2
xmra24    drain_a   irefn     source_a24  vss  sg13_lv_nmos w=8u l=0.13u ng=2
xmra25    drain_a   irefn     source_a25  vss  sg13_lv_nmos w=8u l=0.13u ng=2
xmra26    drain_a   irefn     source_a26  vss  sg13_lv_nmos w=8u l=0.13u ng=2

xrsa1     source_a1   vss       vss            rsil w=1u l=12.13u b=0   $ 92.3 Ohm
xrsa2     source_a2   vss       vss            rsil w=1u l=12.13u b=0
xrsa3     source_a3   vss       vss            rsil w=1u l=12.13u b=0
xrsa4     source_a4   vss       vss            rsil w=1u l=12.13u b=0
xrsa5     source_a5   vss       vss            rsil w=1u l=12.13u b=0
xrsa6     source_a6   vss       vss            rsil w=1u l=12.13u b=0
xrsa7     source_a7   vss       vss            rsil w=1u l=12.13u b=0
xrsa8     source_a8   vss       vss            rsil w=1u l=12.13u b=0
xrsa9     source_a9   vss       vss            rsil w=1u l=12.13u b=0
xrsa10    source_a10  vss       vss            rsil w=1u l=12.13u b=0
xrsa11    source_a11  vss       vss            rsil w=1u l=12.13u b=0
xrsa12    source_a12  vss       vss            rsil w=1u l=12.13u b=0
xrsa13    source_a13  vss       vss            rsil w=1u l=12.13u b=0
xrsa14    source_a14  vss       vss            rsil w=1u l=12.13u b=0
xrsa15    source_a15  vss       vss            rsil w=1u l=12.13u b=0
xrsa16    source_a16  vss       vss            rsil w=1u l=12.13u b=0
xrsa17    source_a17  vss       vss            rsil w=1u l=12.13u b=0
xrsa18    source_a18  vss       vss            rsil w=1u l=12.13u b=0
xrsa19    source_a19  vss       vss            rsil w=1u l=12.13u b=0
xrsa20    source_a20  vss       vss            rsil w=1u l=12.13u b=0
xrsa21    source_a21  vss       vss            rsil w=1u l=12.13u b=0
xrsa22    source_a22  vss       vss            rsil w=1u l=12.13u b=0
xrsa23    source_a23  vss       vss            rsil w=1u l=12.13u b=0
xrsa24    source_a24  vss       vss            rsil w=1u l=12.13u b=0
xrsa25    source_a25  vss       vss            rsil w=1u l=12.13u b=0
xrsa26    source_a26  vss       vss            rsil w=1u l=12.13u b=0

xmrb1     drain_b   irefp     source_b1   vss  sg13_lv_nmos w=8u l=0.13u ng=2
xmrb2     drain_b   irefp     source_b2   vss  sg13_lv_nmos w=8u l=0.13u ng=2
xmrb3     drain_b   irefp     source_b3   vss  sg13_lv_nmos w=8u l=0.13u ng=2
xmrb4     drain_b   irefp     source_b4   vss  sg13_lv_nmos w=8u l=0.13u ng=2
xmrb5     drain_b   irefp     source_b5   vss  sg13_lv_nmos w=8u l=0.13u ng=2
xmrb6     drain_b   irefp     source_b6   vss  sg13_lv_nmos w=8u l=0.13u ng=2
xmrb7     drain_b   irefp     source_b7   vss  sg13_lv_nmos w=8u l=0.13u ng=2
xmrb8     drain_b   irefp     source_b8   vss  sg13_lv_nmos w=8u l=0.13u ng=2
xmrb9     drain_b   irefp     source_b9   vss  sg13_lv_nmos w=8u l=0.13u ng=2
xmrb10    drain_b   irefp     source_b10  vss  sg13_lv_nmos w=8u l=0.13u ng=2
xmrb11    drain_b   irefp     source_b11  vss  sg13_lv_nmos w=8u l=0.13u ng=2
xmrb12    drain_b   irefp     source_b12  vss  sg13_lv_nmos w=8u l=0.13u ng=2
xmrb13    drain_b   irefp     source_b13  vss  sg13_lv_nmos w=8u l=0.13u ng=2
xmrb14    drain_b   irefp     source_b14  vss  sg13_lv_nmos w=8u l=0.13u ng=2
xmrb15    drain_b   irefp     source_b15  vss  sg13_lv_nmos w=8u l=0.13u ng=2
xmrb16    drain_b   irefp     source_b16  vss  sg13_lv_nmos w=8u l=0.13u ng=2
xmrb17    drain_b   irefp     source_b17  vss  sg13_lv_nmos w=8u l=0.13u ng=2
xmrb18    drain_b   irefp     source_b18  vss  sg13_lv_nmos w=8u l=0.13u ng=2
xmrb19    drain_b   irefp     source_b19  vss  sg13_lv_nmos w=8u l=0.13u ng=2
xmrb20    drain_b   irefp     source_b20  vss  sg13_lv_nmos w=8u l=0.13u ng=2
xmrb21    drain_b   irefp     source_b21  vss  sg13_lv_nmos w=8u l=0.13u ng=2
xmrb22    drain_b   irefp     source_b22  vss  sg13_lv_nmos w=8u l=0.13u ng=2
xmrb23    drain_b   irefp     source_b23  vss  sg13_lv_nmos w=8u l=0.13u ng=2
xmrb24    drain_b   irefp     source_b24  vss  sg13_lv_nmos w=8u l=0.13u ng=2
xmrb25    drain_b   irefp     source_b25  vss  sg13_lv_nmos w=8u l=0.13u ng=2
xmrb26    drain_b   irefp     source_b26  vss  sg13_lv_nmos w=8u l=0.13u ng=2

xrsb1     source_b1   vss       vss            rsil w=1u l=12.13u b=0   $ 92.3 Ohm
xrsb2     source_b2   vss       vss            rsil w=1u l=12.13u b=0
xrsb3     source_b3   vss       vss            rsil w=1u l=12.13u b=0
xrsb4     source_b4   vss       vss            rsil w=1u l=12.13u b=0
xrsb5     source_b5   vss       vss            rsil w=1u l=12.13u b=0
xrsb6     source_b6   vss       vss            rsil w=1u l=12.13u b=0
xrsb7     source_b7   vss       vss            rsil w=1u l=12.13u b=0
xrsb8     source_b8   vss       vss            rsil w=1u l=12.13u b=0
xrsb9     source_b9   vss       vss            rsil w=1u l=12.13u b=0
xrsb10    source_b10  vss       vss            rsil w=1u l=12.13u b=0
xrsb11    source_b11  vss       vss            rsil w=1u l=12.13u b=0
xrsb12    source_b12  vss       vss            rsil w=1u l=12.13u b=0
xrsb13    source_b13  vss       vss            rsil w=1u l=12.13u b=0
xrsb14    source_b14  vss       vss            rsil w=1u l=12.13u b=0
xrsb15    source_b15  vss       vss            rsil w=1u l=12.13u b=0
xrsb16    source_b16  vss       vss            rsil w=1u l=12.13u b=0
xrsb17    source_b17  vss       vss            rsil w=1u l=12.13u b=0
xrsb18    source_b18  vss       vss            rsil w=1u l=12.13u b=0
xrsb19    source_b19  vss       vss            rsil w=1u l=12.13u b=0
xrsb20    source_b20  vss       vss            rsil w=1u l=12.13u b=0
xrsb21    source_b21  vss       vss            rsil w=1u l=12.13u b=0
xrsb22    source_b22  vss       vss            rsil w=1u l=12.13u b=0
xrsb23    source_b23  vss       vss            rsil w=1u l=12.13u b=0
xrsb24    source_b24  vss       vss            rsil w=1u l=12.13u b=0
xrsb25    source_b25  vss       vss            rsil w=1u l=12.13u b=0
xrsb26    source_b26  vss       vss            rsil w=1u l=12.13u b=0

* ----------------------------------------------------------------------------
* Cascodes
* ----------------------------------------------------------------------------
* Each side has its own width, set for its current at the tt trip point, so
* that both replica drains sit at M1's Vds of 0.3 V.

xmca      ia        cas_gate  drain_a   vss  sg13_lv_nmos w=60u  l=0.13u ng=20  $ 520 uA
xmcb      ib        cas_gate  drain_b   vss  sg13_lv_nmos w=340u l=0.13u ng=85  $ 2.7 mA

.ends gm_replica
