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
* Each side is 16 fingers of M1's 4 um unit in eight instances, against
* M1's 153 fingers. The pair's area sets most of the spread of gm at the
* trip.

xmra1     drain_a   irefn     source_a  vss  sg13_lv_nmos w=8u l=0.13u ng=2
xmra2     drain_a   irefn     source_a  vss  sg13_lv_nmos w=8u l=0.13u ng=2
xmra3     drain_a   irefn     source_a  vss  sg13_lv_nmos w=8u l=0.13u ng=2
xmra4     drain_a   irefn     source_a  vss  sg13_lv_nmos w=8u l=0.13u ng=2
xmra5     drain_a   irefn     source_a  vss  sg13_lv_nmos w=8u l=0.13u ng=2
xmra6     drain_a   irefn     source_a  vss  sg13_lv_nmos w=8u l=0.13u ng=2
xmra7     drain_a   irefn     source_a  vss  sg13_lv_nmos w=8u l=0.13u ng=2
xmra8     drain_a   irefn     source_a  vss  sg13_lv_nmos w=8u l=0.13u ng=2

xmrb1     drain_b   irefp     source_b  vss  sg13_lv_nmos w=8u l=0.13u ng=2
xmrb2     drain_b   irefp     source_b  vss  sg13_lv_nmos w=8u l=0.13u ng=2
xmrb3     drain_b   irefp     source_b  vss  sg13_lv_nmos w=8u l=0.13u ng=2
xmrb4     drain_b   irefp     source_b  vss  sg13_lv_nmos w=8u l=0.13u ng=2
xmrb5     drain_b   irefp     source_b  vss  sg13_lv_nmos w=8u l=0.13u ng=2
xmrb6     drain_b   irefp     source_b  vss  sg13_lv_nmos w=8u l=0.13u ng=2
xmrb7     drain_b   irefp     source_b  vss  sg13_lv_nmos w=8u l=0.13u ng=2
xmrb8     drain_b   irefp     source_b  vss  sg13_lv_nmos w=8u l=0.13u ng=2

* The source resistors copy the DC resistance of Ls (1.206 Ohm) scaled by
* M1 : replica = 153 : 16 fingers, as Rsb does for Mb. Scale both with R(Ls).

xrsa      source_a  vss       vss            rsil w=8u l=11.91u b=0   $ 11.5 Ohm
xrsb      source_b  vss       vss            rsil w=8u l=11.91u b=0   $ 11.5 Ohm

* ----------------------------------------------------------------------------
* Cascodes
* ----------------------------------------------------------------------------
* Each side has its own width, set for its current at the tt trip point, so
* that both replica drains sit at M1's Vds of 0.3 V.

xmca      ia        cas_gate  drain_a   vss  sg13_lv_nmos w=18u  l=0.13u ng=6   $ 160 uA
xmcb      ib        cas_gate  drain_b   vss  sg13_lv_nmos w=104u l=0.13u ng=26  $ 840 uA

.ends gm_replica
