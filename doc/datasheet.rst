..
   ----------------------------------------------------------------------------
   datasheet.rst   UWB low-band LNA macro datasheet
   ----------------------------------------------------------------------------

=================================================
UWB Low-Band LNA with Power-Up gm Trim: Datasheet
=================================================

1. Description
==============

The macro is a low-noise amplifier for the lower UWB band, 3.1 to 4.85 GHz, in
IHP SG13G2, built on sg13_lv MOS at 1.2 V. M1 is a common-source device with a
source coil Ls and a pi input match (pad capacitor C1, series coil Lg, M1's
gate capacitance). Its drain current splits between the main cascode M2 and an
auxiliary cascode M4 at 46:4 fingers (the plan's 10:1 rounded to whole
fingers, 11.5:1). M4's share develops a voltage on Rfb1
that returns to the gate through Rfb2 and Cfb, the active shunt partial
feedback. The cascode drain is loaded by Rpar (rsil) with Lsh tuning out its
capacitance, and the series-peaking coil Lse, damped by Rse, drives the
AC-coupled source follower M3 into 50 ohm. Every resistor and capacitor of the
blocks is the kit's, and the four coils are lumped models with Q = 10 at 4 GHz
that stay outside the drawn core.

At power-up the trim search sets the bias current I_t = (9 + code)/15 x 100 uA
into the diode Mb, which biases M1 and the replica pair. The replica pair sits
at vg - dv/2 and vg + dv/2, where dv = iref Rref is taken from an rsil resistor,
and the comparator compares (I(MRb) - I(MRa))/16 with 0.903 iref. The search
therefore holds the replica's gm times an rsil resistor, and since the load is
rsil too, the gain follows a ratio of like resistors.

2. Pins
=======

The pins of the analog macro uwb_lna are listed below.

=========  =========  ========================================================
Pin        Direction  Description
=========  =========  ========================================================
rf_in      input      RF input, 50 ohm, DC blocked inside
rf_out     output     RF output into 50 ohm, AC coupled
iref       input      50 uA reference current, sourced into the pin
code[3:0]  input      trim code from trim_sar, 0 / vdd
strobe     input      comparator latch enable, high for one clock a decision
search     input      high while the search runs, powers the replica pair
cmp        output     comparator decision, 1 when gm is above target
vdd, vss   supply     1.2 V (1.08 to 1.32 V) and ground
=========  =========  ========================================================

The trim logic trim_sar has the ports clk (10 MHz), rst_n (asynchronous,
active low), cmp, code[3:0], strobe, search and done.

3. Operating Conditions
=======================

The macro is specified over the conditions below. The corners of the
sign-off run combine them as the locked limits give.

=========  ========  =======  ===========  ================
Corner     MOS       vdd (V)  Temp. (C)    Passives
=========  ========  =======  ===========  ================
tt         typical   1.20     27           typical
ss_cold    slow      1.08     -40          wcs
ss_hot     slow      1.08     105          wcs
ff_cold    fast      1.32     -40          bcs
=========  ========  =======  ===========  ================

4. Characteristics
==================

Every figure below comes from one run, `signoff run signoff/uwb_lna.toml`
on the cells of commit 78f7738, and from the schematic (no layout is drawn).
S21, S11 and NF are taken at the code that the search settled on in the same
ngspice run. The worst value of each row over its corners is given first,
then the value at each corner.

4.1 Rows of the Specification
-----------------------------

The binding rows are listed below with their limits.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - Status
   * - S21, 3.1 to 4.85 GHz (dB)
     - >= 11
     - 12.57
     - 12.06
     - 11.17
     - 12.39
     - met
   * - NF, 3.1 to 4.85 GHz (dB)
     - <= 4.5
     - 3.40
     - 2.70
     - 4.37
     - 2.90
     - met
   * - S11, 3.1 to 4.85 GHz (dB)
     - <= -8
     - -10.39
     - -11.37
     - -8.49
     - -12.82
     - met
   * - Rollett K, 1 to 12 GHz
     - > 1
     - 27.4
     - 42.8
     - 27.2
     - 34.2
     - met
   * - abs(delta), 1 to 12 GHz
     - < 1
     - 0.49
     - 0.56
     - 0.56
     - 0.39
     - met
   * - Feedback loop margin (deg)
     - >= 45
     - 180
     - 180
     - 180
     - 180
     - met
   * - S21 at 4 GHz settled, 20 samples (dB)
     - 11 to 15
     - 12.56 to 13.57
     - 12.27 to 12.70
     - 11.51 to 12.28
     - 12.18 to 12.91
     - met
   * - Burst gain, function bench (dB)
     - >= 11
     - 13.04
     - 12.37
     - 11.97
     - 12.58
     - met
   * - Supply power (mW)
     - <= 14 at tt
     - 11.22
     - 10.43
     - 6.91
     - 18.36
     - met
   * - Model S21 error at 4 GHz (dB)
     - <= 0.5
     - 0.12
     - 0.08
     - 0.20
     - 0.00
     - met
   * - S21 at 4 GHz, no mismatch (dB)
     - 13.0 +/- 0.2 at tt
     - 13.10
     -  
     -  
     -  
     - met

The stretch rows are printed and gate nothing. NF on the transistors reaches
3.5 dB or less at tt, ss_cold and ff_cold but 4.37 dB at ss_hot, so the 3.5 dB
stretch is missed there. IIP3 at 4 GHz on the model is -6.3 dBm at tt, -7.7 at
ss_cold, -9.2 at ss_hot and -1.9 at ff_cold, against the stretch of -10 dBm.
The supply power limit holds at tt only. The other corners are listed for
reference.

4.2 Settled Code and Headroom
-----------------------------

The search settles on the codes below (no mismatch), and the lna bench prints
the margin of Vds over Vdsat for M1 and M2 at that code.

==========  ====  ===============  ===========  ============  ===========
Corner      Code  S21 4 GHz (dB)   Model (dB)   M1 margin     M2 margin
==========  ====  ===============  ===========  ============  ===========
tt          6     13.10            13.22        170 mV        619 mV
ss_cold     9     12.48            12.55        143 mV        561 mV
ss_hot      1     12.08            11.88        181 mV        502 mV
ff_cold     14    12.62            12.61        106 mV        771 mV
==========  ====  ===============  ===========  ============  ===========

Over the 20 mismatch samples of each corner the code moves by up to two steps,
and one ss_hot sample settles at code 0.

4.3 Curves
----------

The curves of the lna bench at each corner are shown below, and the power-up
and search of the function bench at tt after them. Both plots are made by
doc/plots/make_plots.py from the tables of the same run.

.. image:: plots/rf_curves.png

.. image:: plots/trim_search.png

5. Trim
=======

5.1 Sequence
------------

After rst_n is released, trim_sar raises search at the first clock edge and
waits one clock for the replica pair and comparator to settle. It then sets
the trial bit, waits one clock for the bias, raises strobe for one clock and
samples cmp at the edge where strobe falls. A bit is kept while cmp is 0 (gm
still below target) and cleared when cmp is 1. The code steps are listed
below, edge 1 being the first rising clock edge after reset.

======  ======================================================================
Edge    Action
======  ======================================================================
1       search rises, the replica and comparator draw current
2       code[3] is set as the trial bit
3       strobe rises, the latch resolves within 0.3 ns
4       strobe falls, cmp is sampled, code[3] is kept or cleared, code[2] set
5 to 9  the same for code[2], code[1] and code[0]
10      code[0] is decided, search falls, done rises
======  ======================================================================

The search ends 1.0 us after reset. The code holds until the next reset, and a
reset during the search restarts it. The search returns the largest code under
the target, and the fraction a = 0.903 places the typical trip about half a
code above code 6, so that the search rounds to the nearest code.

5.2 Tester's Trim Check
-----------------------

The trim is checked on the tester with the logic's pins, in the order below.

1. Apply vdd and iref (50 uA), hold rst_n low for at least 200 ns, release it
   and run the 10 MHz clock. done must rise 10 clock periods later.
2. Read code[3:0]. A code of 0 or 15 means that the target lay outside the
   DAC range, and the part fails.
3. With the code forced to the settled value, raise search, wait 200 ns and
   strobe once: cmp must read 0. Force the settled code plus one, wait 200 ns
   and strobe: cmp must read 1. This proves the trip lies between the two
   codes.
4. Drop search and measure the supply current of vdd. On the typical
   schematic it runs from 6.0 mA at code 0 to 13.9 mA at code 15 at 1.2 V,
   and 9.35 mA at code 6 (stability and function benches of the same run).
5. Measure S21 at 4 GHz into 50 ohm. It must lie within 11 to 15 dB.

6. Blocks
=========

The macro is split into the leaf blocks below, one SPICE file each.

==============  ============================================================
Block           Contents
==============  ============================================================
lna_core        M1 (153 x 4 um), M2 (46 x 4 um) and M4 (4 x 4 um), Mb
                (3 x 4 um on 55.1 ohm), Rfb1 (1.49 kohm), Rfb2 (743 ohm),
                Cfb, Rpar (142.5 ohm), Rse (1.09 kohm), the follower M3
                (22 x 4 um) with its sink, C1 and the DC blocks, vg and vcas
                decoupling
bias_dac        cascoded mirror from iref, cascoded steered 4-bit DAC, vbp
                diode (w = 160 um, l = 1 um), vcas stack, Rref and comparator
                reference copies
gm_replica      MRa and MRb, eight 8 um instances a side (1/9.56 of M1), 10.3
                ohm source resistors, split Rref of 2 x 1.2 kohm rsil, own
                cascodes
gm_comparator   long-L PMOS mirrors with N = 16, subtraction node, clamp,
                preamplifier and strobed latch
uwb_lna         the four blocks and the coils Lg 1.65 nH, Ls 0.43 nH,
                Lsh 6.731 nH and Lse 5.484 nH
trim_sar        the search state machine in SystemVerilog
lna_model       real-number model of gain, NF and cubic term against code
==============  ============================================================

7. Model
========

lna_model gives S21, NF and the cubic term against the trim code at one corner.
Gain and NF are quadratics in x = log10((9 + code)/24), the trim current as a
share of code 15, fitted to transistor S21 and NF at 4 GHz at codes 0, 8 and 15
of that corner. The cubic coefficient a3/a1 is fitted to a transistor power
sweep (incident 10 to 40 mV at 4 GHz) at the settled code, and IIP3 follows as
10 log10((4/3) abs(a1/a3) / 100 ohm / 1 mW). The model bench of each corner runs
the search on transistors, fits the model and compares its S21 at the settled
code with the transistors' own.

8. Verification
===============

Every figure of section 4 comes from `signoff run signoff/uwb_lna.toml`, on
the schematic (SPICE netlists with junction areas and estimated wire loads),
with the search transient on transistors and the logic in d_cosim. The benches
are listed below.

==========  ==================================================================
Bench       What it does
==========  ==================================================================
lna         search, then the settled code held in the same run: op, sp and
            noise from 3.1 to 4.85 GHz
stability   sp from 1 to 12 GHz at codes 0 and 15, Rollett K and delta
loop        Tian probe between the feedback return fbr and M1's gate
settle      search, then S21 at 4 GHz at the settled code, with the replica's
            Vds margins and a check that the mismatch draw is kept
function    supply ramp, reset, search on the clock, then a 4 GHz burst from
            50 ohm into 50 ohm, gain and supply power
model       S21 and NF at codes 0, 8 and 15, power sweep, model fit and its
            S21 at the settled code
sar_bench   self-checking bench of trim_sar around lna_model, in Icarus
sar_reset   reset test in Icarus, counting unknown outputs
sar_flow    stock OpenROAD flow of trim_sar, slow and fast corners, 5% derate
==========  ==================================================================

The NF measurement takes the port's own resistance as silent and adds the
source noise at 290 K. It reads a matched 6 dB attenuator as
F = 1 + (L - 1) T / 290 at -40 C and 105 C (tests/test_rfmeas.py).

The following were not done: no layout is drawn, so no DRC, LVS or extraction
was run and every figure is from the schematic. ngspice has no periodic noise
analysis, so the noise of the clocked comparator was not simulated, and the
comparator is unpowered after the search. The crossings of the ranges that the
corners do not cover were run once outside CI with the lna bench. Their
results are in the Design Notes, section 3, and the failing cases in
section 9.

9. Open Items
=============

lna_core and bias_dac are drawn and every row runs on their extracted
netlists, but the figures of section 4 above still come from the schematic
run of commit 78f7738 and have not yet been replaced by those of the
extracted core. The extracted figures are in the README and in the Design
Notes, sections 2.5 and 3. The items below stand in signoff/pending.

=========================  ====================================================
Item                       State
=========================  ====================================================
NF stretch                 4.28 dB at ss_hot against 3.5 dB, gates nothing
S21 floor margin, ss_hot   0.25 dB of the 0.5 dB aimed for, row met
lna_core gain row          judged with replica and comparator as schematics
=========================  ====================================================
