* ----------------------------------------------------------------------------
* lna_core.spice   Cascode LNA core with active shunt feedback
* ----------------------------------------------------------------------------

.subckt lna_core rf_in rf_out lg_a lg_b ls lsh lse_a lse_b fbr vg vcas vbp active wake
+ vdd vss

* ----------------------------------------------------------------------------
* Input match and DC block
* ----------------------------------------------------------------------------
XC1     rf_in   vss                   cap_cmim  w=7.14u    l=7.14u         $ pad shunt, smallest cmim
XCin    rf_in   lg_a                  cap_cmim  w=74.50u   l=74.50u        $ 8.3 pF, under the 5625 um2 of MIM.g

* cap_cmim has no plate parasitic until extraction, which puts each bottom
* plate (the MINUS pin) on its net. Cfb and Cout face their bottom plates
* away from M1's gate and the output pin.

* ----------------------------------------------------------------------------
* Bias diode and gate feed
* ----------------------------------------------------------------------------
* M1:Mb = 153:12 fingers at one current density. Rsb is the DC resistance
* of Ls (1.206 Ohm at 0.48 nH) times 12.75, so that M1 and Mb share one Vgs.
XMb     vg      vg      sb      vss   sg13_lv_nmos  w=48.00u    l=0.13u   ng=12 $ sigma Vth 1.6 mV
XRsb    sb      vss     vss           rsil    w=4.00u    l=7.52u     b=0 $ 15.4 Ohm
XRbias  vg      lg_b    vss           rppd    w=0.50u    l=19.19u   b=0 $ 10 kOhm
XCvg    vg      vss                   cap_cmim  w=51.64u   l=51.64u

* wake-up switch across Rbias
* M1's gate (Cin, Cfb and M1, about 10.7 pF) recharges through Rbias in 4.2
* tau, 0.45 to 0.55 us. The switch closes for the first clocks of wake. It is
* a PMOS because vg sits at 0.53 to 0.64 V, where an NMOS with its gate at
* 1.08 V has hundreds of kiloohms at ss_cold. 0.9 to 1.4 kOhm on.
XMwake  lg_b    wake_n  vg      vdd   sg13_lv_pmos  w=40.00u    l=0.13u   ng=8
XMwkp   wake_n  wake    vdd     vdd   sg13_lv_pmos  w=1.00u     l=0.13u   ng=1
XMwkn   wake_n  wake    vss     vss   sg13_lv_nmos  w=0.50u     l=0.13u   ng=1

* vcas comes from a diode and a resistor, kiloohms at RF, so it is grounded
* here. Without it the cascode gates float and S21 falls by 6 dB.
XCvcas  vcas    vss                   cap_cmim  w=51.64u   l=51.64u

* ----------------------------------------------------------------------------
* Input device and cascodes
* ----------------------------------------------------------------------------
* M1 carries 51 I_t, M2:M4 = 10:1
XM1     casc    lg_b    ls      vss   sg13_lv_nmos  w=612.00u   l=0.13u   ng=153
XM2     lse_a   vcas    casc    vss   sg13_lv_nmos  w=160.00u   l=0.13u   ng=40
XM4     fb      vcas    casc    vss   sg13_lv_nmos  w=16.00u    l=0.13u   ng=4

* ----------------------------------------------------------------------------
* Active shunt feedback
* ----------------------------------------------------------------------------
XRfb1   vdd     fb      vss           rsil    w=1.00u    l=213.27u   b=0 $ 1.49 kOhm, less noise at the input
XRfb2   fb      fbc     vss           rsil    w=1.00u    l=105.86u   b=0 $ 743 Ohm
XCfb    fbr     fbc                   cap_cmim  w=26.03u   l=26.03u

* ----------------------------------------------------------------------------
* Load and peaking
* ----------------------------------------------------------------------------
* Rpar sets the band gain and tracks rsil, so it holds the gain under the
* trim. Lsh tunes out the drain capacitance near 4 GHz and carries the DC
* current. XRload is only the short strap to the Lsh pad, because a
* higher series resistance costs gain at both band edges at ss_hot.
XRpar   lse_a   vdd     vss           rsil    w=2.00u    l=39.48u    b=0 $ 142 Ohm
XRload  lse_a   lsh     vss           rsil    w=4.00u    l=0.50u     b=0 $ 3.1 Ohm
XRse    lse_a   lse_b   vss           rsil    w=1.00u    l=134.33u   b=0 $ 940 Ohm

* ----------------------------------------------------------------------------
* Source follower
* ----------------------------------------------------------------------------
XCc     lse_b   g3                    cap_cmim  w=44.94u   l=44.94u
XRg3    vdd     g3      vss           rppd    w=0.50u    l=38.65u   b=0
XM3     vdd     g3      src     vss   sg13_lv_nmos  w=88.00u    l=0.13u   ng=22

* sink bias
* XMsp is a 24-finger copy of the 22-finger vbp diode in bias_dac, so it
* carries 12/11 I_t. The sink mirrors its own long-L diode, whose
* degeneration cuts its noise.
XMsp    vsk     vbp     vdd     vdd   sg13_lv_pmos  w=240u      l=1u      ng=24
XMsd    vsk     vsk     ssd     vss   sg13_lv_nmos  w=24.00u    l=0.50u   ng=6
XRsd    ssd     vss     vss           rsil    w=1.00u    l=51.65u    b=0 $ 36 x Rsk
XCsk    vsk     vss                   cap_cmim  w=36.51u   l=36.51u

* standby
* Msd alone would let vsk decay for microseconds with Msk copying it 36 times.
XMskoff vsk     active_n vss    vss   sg13_lv_nmos  w=2.00u     l=0.13u   ng=1
XMactp  active_n active vdd     vdd   sg13_lv_pmos  w=1.00u     l=0.13u   ng=1
XMactn  active_n active vss     vss   sg13_lv_nmos  w=0.50u     l=0.13u   ng=1

* 216:6 mirror
* Rsk is kept near 10 Ohm so that M3, Msk and Rsk fit in 1.08 V with the
* sink still saturated at slow MOS, bcs passives and -40 C, where the sink
* carries about 7 mA. In triode it loads the 50 Ohm output.
XMsk    src     vsk     ssk     vss   sg13_lv_nmos  w=864.00u   l=0.50u   ng=216
XRsk    ssk     vss     vss           rsil    w=20.00u   l=27.90u    b=0 $ 10.2 Ohm

XCout   rf_out  src                   cap_cmim  w=57.74u   l=57.74u

.ends lna_core
