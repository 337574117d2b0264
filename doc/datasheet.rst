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
auxiliary cascode M4 at 40:4 fingers. M4's share develops a voltage on Rfb1
that returns to the gate through Rfb2 and Cfb, the active shunt partial
feedback. The cascode drain is loaded by Rpar (rsil), with Lsh tuning out its
capacitance and carrying the DC, and the series-peaking coil Lse, damped by
Rse, drives the AC-coupled source follower M3 into 50 ohm. Every resistor and
capacitor of the blocks is the kit's. The four coils are lumped models with
Q = 10 at 4 GHz that stay outside the drawn core.

At power-up the trim search sets the trim current I_t = (9 + code)/15 of
I_nom = 150 uA. The vbp diode that sinks I_t has 22 fingers and each copy of
it 24, so 48/11 I_t flows into the diode Mb, which biases M1 and the replica
pair, and 12/11 I_t into the follower's sink bias and the vcas diode. The
replica pair, 26 units of two of M1's fingers a side, sits at vg - dv/2 and
vg + dv/2, where dv = iref Rref is taken from rsil, and the comparator
compares (I(MRb) - I(MRa))/52 with 1.083 iref. The search therefore holds the replica's
gm times an rsil resistance, and since the load Rpar is rsil too, the gain
follows a ratio of like resistors. Every block is drawn from the kit's PCells,
and the four blocks are placed and wired into one hard macro, lna_macro,
whose own extraction every figure of this datasheet comes from unless it says
otherwise.

For a duty-cycled receiver the macro has a standby mode. The request en
enters trim_sar, which drives the macro's pin active. In standby the
reference mirror stays live from the iref pin, every copy of it is cut at its
drain, and the bias lines are pulled to their off rails, so the macro draws
only leakage and keeps its trim code. On wake a switch across Rbias, closed
by trim_sar's pin wake for three clocks, recharges M1's gate.

2. Pins
=======

The pins of the hard macro lna_macro are listed below. The four coils
connect outside the macro, and gate and fbr are joined at Lg's terminal.

=========  =========  ========================================================
Pin        Direction  Description
=========  =========  ========================================================
rf_in      input      RF input, 50 ohm, DC blocked inside
rf_out     output     RF output into 50 ohm, AC coupled
lg_a       analog     Lg to rf_in side (after Cin)
gate       analog     M1's gate, Lg's other terminal
fbr        analog     feedback return, joined to gate outside the macro
ls         analog     source coil Ls to vss
lsh        analog     shunt coil Lsh to vdd, carries the core's DC current
lse_a      analog     series peaking coil Lse, drain side
lse_b      analog     series peaking coil Lse, follower side
iref       input      50 uA reference current, sourced into the pin
code[3:0]  input      trim code from trim_sar, 0 / vdd
strobe     input      comparator latch enable, high for one clock a decision
search     input      high while the search runs, powers the replica pair
cmp        output     comparator decision, 1 when gm is above target, valid
                      while strobe is high
active     input      high to amplify, low for standby, from trim_sar
wake       input      high for the first three clocks of wake, closes the
                      switch across Rbias, from trim_sar
vdd, vss   supply     1.2 V (1.08 to 1.32 V) and ground
=========  =========  ========================================================

The ports of the trim logic trim_sar are listed below. It runs on the chip's
10 MHz clock.

=========  =========  ========================================================
Port       Direction  Description
=========  =========  ========================================================
clk        input      10 MHz clock
rst_n      input      asynchronous reset, active low, starts the search
cmp        input      from the macro
en         input      chip-level request, high for active, synchronised by
                      two flip-flops
code[3:0]  output     trim code, held from the end of the search
strobe     output     comparator latch enable
search     output     high while the search runs
done       output     high once the code is held
active     output     en, or the search in progress, from a flip-flop
wake       output     high for three clocks after each rise of active that
                      leaves standby, from a flip-flop
=========  =========  ========================================================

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

Every figure of this section comes from one run, `signoff run
signoff/uwb_lna.toml`, named in each table, with the drawn macro simulated
from its own extraction, the wires between the blocks included, with the
parallel fingers of each device merged into one instance (make merged), and
the kit buffers from the kit's own layout (the run names this view
"configured"). S21, S11 and NF are
taken at the code that the search settled on in the same ngspice run.

4.1 Rows of the Specification
-----------------------------

.. Table rows, generated by doc/make_tables.py from a sign-off run: edit the generator.

The binding rows below come from the sign-off run of the clean-clone CI run of commit 5875406. Where a row has mismatch
samples, the range over the samples is given.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - View
   * - S21, 3.1 to 4.85 GHz (dB)
     - >= 11
     - 12.12
     - 12.71
     - 11.29
     - 12.05
     - configured
   * - NF, 3.1 to 4.85 GHz (dB)
     - <= 4.5
     - 3.31
     - 2.57
     - 4.07
     - 2.67
     - configured
   * - S11, 3.1 to 4.85 GHz (dB)
     - <= -8
     - -10.34
     - -11.22
     - -9.16
     - -12.04
     - configured
   * - Rollett K, 1 to 12 GHz
     - > 1
     - 20.9
     - 33.7
     - 24.6
     - 29.5
     - configured
   * - abs(delta), 1 to 12 GHz
     - < 1
     - 0.58
     - 0.62
     - 0.65
     - 0.56
     - configured
   * - Feedback loop margin (deg)
     - >= 45
     - 180
     - 180
     - 180
     - 180
     - configured
   * - S21 at 4 GHz settled, 20 samples (dB)
     - 11 to 15
     - 12.48 to 13.51
     - 12.95 to 13.77
     - 12.90 to 13.27
     - 12.50 to 13.03
     - configured
   * - Burst gain, function bench (dB)
     - >= 11
     - 12.99
     - 13.46
     - 12.97
     - 12.92
     - configured
   * - Burst gain at tt alone (dB)
     - >= 11
     - 12.99
     - 
     - 
     - 
     - configured
   * - Supply power (mW)
     - <= 14
     - 13.45
     - 
     - 
     - 
     - configured
   * - Model S21 error at 4 GHz (dB)
     - <= 0.5
     - 0.068
     - 0.175
     - 0.251
     - 0.021
     - configured
   * - S21 at 4 GHz, no mismatch (dB)
     - 12.8 to 13.2
     - 13.06
     - 
     - 
     - 
     - configured
   * - Model IIP3 error at code 4 (dB)
     - -1 to 1
     - 0.15
     - -0.81
     - -0.63
     - 0.14
     - configured
   * - NF at ss_hot, project row (dB)
     - <= 4.5
     - 
     - 
     - 4.07
     - 
     - configured
   * - S21 floor, 20 samples (dB)
     - >= 11
     - 11.50 to 12.59
     - 12.12 to 12.94
     - 11.08 to 11.47
     - 11.86 to 12.42
     - configured
   * - In-band S21 ripple (dB)
     - <= 1
     - 0.94
     - 0.82
     - 1.85
     - 0.63
     - configured
   * - gm1 R(Rpar), sigma over mean, 20 samples
     - <= 0.025
     - 0.031
     - 
     - 
     - 0.026
     - configured
   * - Failed steps of the tester's check
     - 0
     - 0
     - 
     - 0
     - 
     - configured

The stretch rows below come from the same run and gate nothing.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - View
   * - NF, 3.1 to 4.85 GHz, stretch (dB)
     - <= 3.5
     - 3.31
     - 2.57
     - 4.07
     - 2.67
     - configured
   * - IIP3 at 4 GHz on the model (dBm)
     - >= -10
     - -7.1
     - -8.0
     - -9.7
     - -3.4
     - configured

.. End of table rows.

The supply power limit holds at tt only. The in-band ripple misses its 1 dB
bound at ss_hot and the spread of gm1 R(Rpar) its 2.5% at tt and ff_cold,
both project rows that stand open in section 10. NF misses its 3.5 dB stretch
at ss_hot, which gates nothing. IIP3 on the model meets its -10 dBm stretch
at every corner.

4.2 Settled Code and Headroom
-----------------------------

.. Table headroom, generated by doc/make_tables.py from a sign-off run: edit the generator.

The lna bench of the same run prints, at the settled code of each corner
with no mismatch, the band figures, the margin of Vds over Vdsat of the
core devices and gm1 times R(Rpar). The crossings below the corners are
the runs of make crossings at commit a3bffc9, whose circuits commit 5875406 keeps unchanged.

.. list-table::
   :header-rows: 1

   * - Run
     - Code
     - S21 min (dB)
     - Ripple (dB)
     - NF max (dB)
     - S11 max (dB)
     - M1 (mV)
     - M2 (mV)
     - M3 (mV)
     - Msk (mV)
     - gm1 R(Rpar)
   * - tt
     - 2
     - 12.12
     - 0.94
     - 3.31
     - -10.34
     - 192
     - 566
     - 494
     - 262
     - 10.07
   * - ss_cold
     - 5
     - 12.71
     - 0.82
     - 2.57
     - -11.22
     - 129
     - 532
     - 574
     - 92
     - 10.66
   * - ss_hot
     - 0
     - 11.29
     - 1.85
     - 4.07
     - -9.16
     - 161
     - 471
     - 482
     - 126
     - 11.44
   * - ff_cold
     - 7
     - 12.05
     - 0.63
     - 2.67
     - -12.04
     - 197
     - 641
     - 501
     - 359
     - 9.50
   * - ss_108_cold_wcs
     - 5
     - 12.71
     - 0.82
     - 2.57
     - -11.22
     - 129
     - 532
     - 574
     - 92
     - 10.66
   * - ss_108_cold_bcs
     - 11
     - 11.85
     - 0.58
     - 2.62
     - -11.99
     - 85
     - 514
     - 590
     - 30
     - 9.85
   * - ss_108_hot_wcs
     - 0
     - 11.29
     - 1.85
     - 4.07
     - -9.16
     - 161
     - 471
     - 482
     - 126
     - 11.44
   * - ss_108_hot_bcs
     - 3
     - 11.41
     - 1.11
     - 3.96
     - -9.91
     - 131
     - 465
     - 496
     - 81
     - 10.15
   * - ss_132_cold_wcs
     - 3
     - 12.55
     - 0.87
     - 2.66
     - -11.16
     - 207
     - 712
     - 591
     - 325
     - 10.19
   * - ss_132_cold_bcs
     - 8
     - 12.03
     - 0.61
     - 2.64
     - -12.16
     - 208
     - 648
     - 606
     - 267
     - 9.61
   * - ss_132_hot_wcs
     - 0
     - 12.13
     - 1.78
     - 3.90
     - -9.42
     - 246
     - 616
     - 506
     - 332
     - 12.24
   * - ss_132_hot_bcs
     - 1
     - 11.05
     - 1.11
     - 4.20
     - -9.73
     - 192
     - 670
     - 511
     - 325
     - 9.38
   * - tt_108_cold_wcs
     - 4
     - 12.48
     - 0.81
     - 2.64
     - -11.02
     - 152
     - 498
     - 522
     - 140
     - 10.26
   * - tt_108_cold_bcs
     - 10
     - 11.94
     - 0.58
     - 2.63
     - -11.91
     - 112
     - 473
     - 537
     - 77
     - 9.69
   * - tt_108_hot_wcs
     - 0
     - 11.72
     - 1.78
     - 3.94
     - -9.19
     - 177
     - 423
     - 427
     - 163
     - 11.96
   * - tt_108_hot_bcs
     - 2
     - 11.35
     - 1.07
     - 3.99
     - -9.75
     - 151
     - 430
     - 436
     - 137
     - 9.96
   * - tt_132_cold_wcs
     - 3
     - 12.57
     - 0.88
     - 2.67
     - -11.05
     - 205
     - 694
     - 543
     - 360
     - 10.17
   * - tt_132_cold_bcs
     - 8
     - 12.09
     - 0.62
     - 2.64
     - -12.05
     - 207
     - 629
     - 556
     - 303
     - 9.59
   * - tt_132_hot_wcs
     - 0
     - 12.48
     - 1.71
     - 3.81
     - -9.42
     - 246
     - 587
     - 451
     - 370
     - 12.65
   * - tt_132_hot_bcs
     - 1
     - 11.39
     - 1.06
     - 4.11
     - -9.73
     - 190
     - 646
     - 456
     - 363
     - 9.66
   * - ff_108_cold_wcs
     - 3
     - 12.48
     - 0.79
     - 2.66
     - -11.04
     - 170
     - 479
     - 469
     - 195
     - 10.26
   * - ff_108_cold_bcs
     - 8
     - 11.86
     - 0.57
     - 2.67
     - -11.95
     - 146
     - 446
     - 481
     - 142
     - 9.49
   * - ff_108_hot_wcs
     - 0
     - 12.42
     - 1.74
     - 3.73
     - -9.38
     - 197
     - 379
     - 378
     - 199
     - 13.00
   * - ff_108_hot_bcs
     - 1
     - 11.43
     - 1.08
     - 3.99
     - -9.76
     - 162
     - 414
     - 382
     - 193
     - 10.04
   * - ff_132_cold_wcs
     - 2
     - 12.41
     - 0.88
     - 2.75
     - -10.95
     - 190
     - 714
     - 489
     - 417
     - 9.93
   * - ff_132_cold_bcs
     - 7
     - 12.05
     - 0.63
     - 2.67
     - -12.04
     - 197
     - 641
     - 501
     - 359
     - 9.50
   * - ff_132_hot_wcs
     - 0
     - 13.09
     - 1.68
     - 3.64
     - -9.59
     - 254
     - 557
     - 401
     - 407
     - 13.61
   * - ff_132_hot_bcs
     - 0
     - 11.28
     - 1.07
     - 4.19
     - -9.63
     - 170
     - 667
     - 401
     - 422
     - 9.49
   * - tt_108_cold
     - 7
     - 12.44
     - 0.69
     - 2.58
     - -11.54
     - 133
     - 482
     - 530
     - 106
     - 10.22
   * - tt_108_hot
     - 0
     - 10.99
     - 1.46
     - 4.15
     - -9.26
     - 162
     - 446
     - 427
     - 170
     - 10.24
   * - tt_132_cold
     - 5
     - 12.36
     - 0.75
     - 2.65
     - -11.54
     - 205
     - 668
     - 548
     - 336
     - 9.84
   * - tt_132_hot
     - 0
     - 11.64
     - 1.41
     - 4.07
     - -9.44
     - 206
     - 639
     - 451
     - 377
     - 10.68
   * - tt_iref_low
     - 3
     - 11.97
     - 0.94
     - 3.36
     - -10.28
     - 187
     - 575
     - 493
     - 266
     - 9.88
   * - tt_iref_high
     - 1
     - 12.16
     - 0.94
     - 3.30
     - -10.36
     - 193
     - 564
     - 494
     - 261
     - 10.12
   * - ff_cold_iref_low
     - 9
     - 12.10
     - 0.63
     - 2.66
     - -12.07
     - 199
     - 637
     - 502
     - 357
     - 9.57
   * - ss_hot_iref_high
     - 0
     - 11.91
     - 1.81
     - 3.88
     - -9.36
     - 156
     - 459
     - 487
     - 105
     - 12.28

.. End of table headroom.

gm1 times R(Rpar) is the product that the trim holds. It stays between 9.4
and 10.7 wherever the search settles inside the range, one code step below
the trip at most, and rises where the search rests on code 0 (every crossing
at 105 C with typical or wcs passives, ss_hot among them), because gm is
above its target there at the smallest current.

4.3 Curves
----------

The curves of the lna bench at each corner are shown below.

.. image:: plots/rf_curves.png

The settled code and S21 at 4 GHz over the 20 mismatch samples of each corner
(settle bench of the same run) are shown below.

.. image:: plots/settled.png

gm1 times R(Rpar) at the corners and crossings of section 4.2 is shown below.

.. image:: plots/gm1_rpar.png

The supply current of vdd against the held code with search low (tester
bench of the same run, tt and ss_hot) is shown below. The power row is judged
at the settled code only.

.. image:: plots/supply_code.png

The power-up and search of the function bench at tt are shown below.

.. image:: plots/trim_search.png

All five plots are made by doc/plots/make_plots.py from the tables of the
run, and their titles name the run and the view.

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
3       strobe rises and the latch resolves, within the clock period
4       strobe falls, cmp is sampled, code[3] is kept or cleared, code[2] set
5 to 9  the same for code[2], code[1] and code[0]
10      code[0] is decided, search falls, done rises
======  ======================================================================

No bench measures the latch's own resolution time; the benches read cmp
before strobe falls, 100 ns after it rises. The search ends 1.0 us after
reset, ten periods of the 10 MHz clock. The code holds until the next reset, and a
reset during the search restarts it. A pause of the clock holds the search
where it stands, and the search resumes on the next edge. The search returns
the largest code under the target.

5.2 Tester's Trim Check
-----------------------

The trim is checked on the tester with the logic's pins, in the order below.
cmp is valid only while strobe is high, because the latch precharges when
strobe falls, so it must be read before strobe falls.

1. Apply vdd and iref (50 uA), hold rst_n low for at least 200 ns, release it
   and run the 10 MHz clock. done must rise 10 clock periods later.
2. Read code[3:0] as the settled code c. A part at code 15 fails, because its
   trip lies beyond the top of the DAC, on the short side, where gm stays
   below its target even at the largest current.
3. With c forced, raise search, wait 200 ns and strobe once. For c from 1 to
   14 cmp must read 0. At code 0 either reading is accepted and logged,
   because the trip may lie below the range, on the side of too much gm.
4. Force c + 1, wait 200 ns and strobe. cmp must read 1.
5. Drop search and measure the supply current of vdd. It has no limit of its
   own and is logged against the curve of section 4.3.
6. Measure S21 at 4 GHz into 50 ohm at c. It must lie within 11 to 15 dB.
7. Lower active and measure the supply current of vdd once it has settled.
   At 27 C it must be at most 1 uA. Raise active again. The bench logs the
   reading at other temperatures without judging it, since the limit is the
   leakage at room temperature.

A part at code 0 therefore passes when its gain is in the window, and a part
whose trip lies beyond code 15 fails. The check is run on transistors by the
tester bench, which runs the search with the logic in the loop and then, in
the same ngspice run, drives the code, search, strobe and active pins through
the kit buffers as the tester would. Step 7 is an operating point with active
low. Its row tester_check counts the failed steps.

.. Table tester, generated by doc/make_tables.py from a sign-off run: edit the generator.

The tester bench of the sign-off run of the clean-clone CI run of commit 5875406 gives the steps below.

.. list-table::
   :header-rows: 1

   * - Run
     - Code
     - cmp at code
     - cmp at code + 1
     - vdd current (mA)
     - S21 4 GHz (dB)
     - Failed steps
   * - tt
     - 2
     - 0
     - 1
     - 11.22
     - 13.06
     - 0
   * - ss_hot
     - 0
     - 1
     - 1
     - 9.13
     - 13.07
     - 0

.. End of table tester.

5.3 Standby
-----------

en is the chip's request, high to amplify. trim_sar passes it through two
flip-flops and drives active high while en is high or the search runs, so
the power-up search runs once whatever en is, a standby request during the
search waits until done, and no pulse of en restarts the search. The code is
held through standby, and no search runs on wake. active follows en two to
three clock periods after en moves. The sequence is listed below.

======================  =====================================================
Event                   Action
======================  =====================================================
en falls                after done, active falls 2 to 3 clocks later
active low              the copies of the reference mirror are cut at their
                        drains, vbp goes to vdd, vg, vcas and the sink's
                        gate vsk go to vss, M1's gate discharges through
                        Rbias
en rises                active rises 2 to 3 clocks later, with wake
wake high (3 clocks)    the PMOS across Rbias joins M1's gate to vg
wake falls              the residual settles through Rbias
======================  =====================================================

The reference mirror keeps its current from the iref pin in standby, not from
vdd, so its gate line does not have to recharge on wake. The standby current
is read 2 us and 3 us after active falls, and the wake-up is the time from
active rising until the 4 GHz burst gain stays within 0.5 dB of its value
before standby, after 2 us of standby.

.. Table standby, generated by doc/make_tables.py from a sign-off run: edit the generator.

.. End of table standby.

6. Blocks
=========

The macro is split into the leaf blocks below, one SPICE file and one layout
script each.

==============  ============================================================
Block           Contents
==============  ============================================================
lna_core        M1 (153 x 4 um), M2 (40 x 4 um) and M4 (4 x 4 um), Mb
                (12 x 4 um on 15.4 ohm), Rfb1 (1.49 kohm), Rfb2 (743 ohm),
                Cfb, Rpar (142 ohm), Rse (940 ohm), the follower M3
                (22 x 4 um) with its sink Msk (216 x 4 um, l = 0.5 um) on
                10.2 ohm, Cin (8.3 pF), C1, Cout, vg and vcas decoupling,
                the wake-up PMOS across Rbias (40 um) and the vsk pull-down
bias_dac        cascoded mirror from iref, cascoded steered 4-bit DAC, vbp
                diode of 22 fingers and its 24-finger copies (Mb's feed,
                vcas copy), Rref and comparator reference copies, a cut
                switch at the drain of every copy, the vbp pull-up and the
                vg and vcas pull-downs
gm_replica      MRa and MRb, 26 units of 2 x 4 um a side in an ABBA array
                with dummies, each unit on its own 92.2 ohm source
                resistor, split Rref of 2 x 8 rsil stripes (1.2 kohm a
                half), own cascodes
gm_comparator   long-L PMOS mirrors with N = 52 (4160 um diodes) in
                common-centroid PCells, subtraction node, clamp,
                preamplifier and strobed latch
lna_macro       the four blocks placed and wired, the hard macro
uwb_lna         lna_macro and the coils Lg 1.7 nH, Ls 0.48 nH, Lsh 5.3 nH
                and Lse 4.4 nH, for the benches
trim_sar        the search state machine and the standby request in
                SystemVerilog
lna_model       real-number model of gain, NF and cubic term against code
==============  ============================================================

7. Model
========

lna_model gives S21, NF and IIP3 against the trim code at one corner. Gain and
NF are quadratics in x = log10((9 + code)/24), fitted to transistor S21 and NF
at 4 GHz at codes 0, 8 and 15. The cubic coefficient a3/a1 is taken from a
transistor power sweep at -42, -36 and -30 dBm at each of the same three
codes, where the cubic law holds (a3/a1 must move by less than 10% when the
top point is dropped). Between two fit codes IIP3 in dBm is a straight line
in x, and IIP3 is 10 log10((4/3) abs(a1/a3) / 100 ohm / 1 mW). A quadratic
through the three codes would overshoot at the slow corners, where the
transistors' IIP3 bends more than once over the code range.

The model bench compares the model's S21 at 4 GHz with the transistors' at
all 16 codes and gives the largest error. It also sweeps code 4, which the
cubic law does not fit, and gives the model's IIP3 there less the
transistors'. A second sweep from -24 to -8 dBm in 4 dB steps at the settled
code gives the input 1 dB compression point on the transistors. A pure cubic
puts it 9.6 dB under IIP3, so the difference shows how far the cubic fit can
be trusted.

Each corner's parameters are read by the model from model/parameters/CORNER.txt,
which make model-parameters writes from the model bench logs of a sign-off
run. The header of each file names the run folder, the commit and the view.

.. Table model, generated by doc/make_tables.py from a sign-off run: edit the generator.

The model bench of the sign-off run of the clean-clone CI run of commit 5875406 gives the figures below at each corner.

.. list-table::
   :header-rows: 1

   * - Run
     - Code
     - S21 MOS (dB)
     - S21 model (dB)
     - Largest error (dB)
     - At code
     - IIP3 (dBm)
     - IIP3 error, code 4 (dB)
     - P1dB (dBm)
     - IIP3 - P1dB (dB)
   * - tt
     - 2
     - 13.06
     - 13.00
     - 0.068
     - 3
     - -7.1
     - 0.15
     - -17.7
     - 10.6
   * - ss_cold
     - 5
     - 13.53
     - 13.68
     - 0.175
     - 3
     - -8.0
     - -0.81
     - -17.7
     - 9.7
   * - ss_hot
     - 0
     - 13.07
     - 13.07
     - 0.251
     - 3
     - -9.7
     - -0.63
     - -19.5
     - 9.9
   * - ff_cold
     - 7
     - 12.68
     - 12.69
     - 0.021
     - 3
     - -3.4
     - 0.14
     - -14.3
     - 11.0

.. End of table model.

At ss_hot the transistors give less S21 at code 15 than at code 8, so the
fitted gain law bends over above code 9 there. The search settles at code 0
there, and the comparator reads the replica's gm, which rises with current.

8. Layout
=========

Each block is drawn by a KLayout Python script from the kit's PCells
(`make layout`), and is judged in its own configuration of kind analog: the
kit's DRC with zero errors, an LVS match, capacitance extraction and one row
on the block alone, at tt, ss_hot and ff_cold. The layouts are shown below.
Each PNG is made by doc/plots/layout_png.py from the GDS of `make layout`.

.. image:: plots/lna_core_layout.png

.. image:: plots/bias_dac_layout.png

.. image:: plots/gm_replica_layout.png

.. image:: plots/gm_comparator_layout.png

The hard macro lna_macro is placed and wired by layout/lna_macro.py, which
reads the four drawn blocks, places each as an instance and joins them with
straight wires on Metal4 to TopMetal2, every wire written out and sized by
the kit's current-density rule for its current. lna_core sits at the left end
with its RF pins on the macro's edges, bias_dac is mirrored to face one
wiring channel, and gm_replica and gm_comparator sit across that channel.
vdd and vss run as TopMetal2 rails. The macro measures 1283.84 by 162.80 um.

.. image:: plots/lna_macro_layout.png

The build makes the views below. None of them is committed.

===================================  ========================================
View                                 Made by
===================================  ========================================
build/layout/lna_macro.gds           make layout (layout/lna_macro.py)
build/lef/lna_macro.lef              make lef, from the drawn top cell: each
                                     pin on its net's metal, the rest under
                                     OBS on Metal1 to TopMetal2
build/extracted/lna_macro.spice      signoff extract, flat, with the
                                     schematic's net names
build/merged/lna_macro.spice         make merged, parallel fingers merged
cells/lna_macro.spice                the schematic, committed
model/lna_model.sv                   the real-number model, committed
===================================  ========================================

The wires between the blocks add the extracted capacitance below, which the
macro's extraction carries into every row.

.. Table wires, generated by doc/make_tables.py from a sign-off run: edit the generator.

.. End of table wires.

The drawn blocks and the results of their own configurations are listed
below. Every figure is from `signoff run` of each configuration in the
clean-clone CI run of commit 5875406 (extracted layout, one instance a
finger as signoff extracts it), and the row is the worst of tt, ss_hot and
ff_cold.

==============  ===========  ===========  ============  =====================================
Block           Area (um2)   Wiring (fF)  LVS           Row on the block alone
==============  ===========  ===========  ============  =====================================
lna_core        52,696       1,124        match         band floor 11.29 dB after the trim
                                                        search, the trim blocks drawn (>= 11)
bias_dac        35,817       2,973        match         DAC current at codes 0, 6 and 15
                                                        within 3.76% of (9 + code)/15 of
                                                        48/11 I_nom (5%)
gm_replica      12,031       487          match         I(MRb) - I(MRa) within 0.00001% of
                                                        the schematic's (1%)
gm_comparator   39,303       1,836        match         2 of 2 decisions right at 2% either
                                                        side of the trip
==============  ===========  ===========  ============  =====================================

Every block has zero DRC errors in the kit's deck, whose density and antenna
rules were not run.

9. Verification
===============

Every figure of section 4 comes from `signoff run signoff/uwb_lna.toml` on
the extraction of the drawn macro lna_macro, which holds the four blocks and
the wires between them, with the search transient on transistors and the
logic in d_cosim. The netlist is Magic's flat extraction of the macro with
the parallel fingers of every device merged into one instance of m fingers
(layout/merge_fingers.py, make merged), which signoff matches against the
schematic and which the kit's mismatch model draws once a device, as it does
for the schematic. The blocks keep their own configurations, whose rows
simulate the blocks' own extractions under the macro's schematic. The
benches are listed below.

==========  ==================================================================
Bench       What it does
==========  ==================================================================
lna         search, then the settled code held in the same run: op, sp and
            noise from 3.1 to 4.85 GHz, in-band ripple, Vds margins and
            gm1 R(Rpar)
stability   sp from 1 to 12 GHz at codes 0 and 15, Rollett K and delta
loop        Tian probe between the feedback return fbr and M1's gate
settle      search, then S21 at 4 GHz at the settled code, with the Vds
            margins of the replica pair and its cascodes and a check that
            the mismatch draw is kept
function    supply ramp, reset, search on the clock, then a 4 GHz burst from
            50 ohm into 50 ohm, gain and supply power
model       S21 at every code, NF at codes 0, 8 and 15, low power sweeps at
            codes 0, 4, 8 and 15, a high one at the settled code, the model
            fit, its largest S21 error and its IIP3 error at code 4
tester      search, then the check of section 5.2 on the pins: strobes at the
            settled code and the next, supply current with search low, S21
            at 4 GHz, the supply current at every code from op, and the
            supply current with active low from op
standby     search with en high, en low after done, supply current 2 us and
            3 us after active falls, the code kept
wake        search, 2 us of standby, then en high with 2.5 ns bursts of 4 GHz
            every 20 ns, the time from active rising until the burst gain
            stays within 0.5 dB of its value before standby
sar_bench   self-checking bench of trim_sar around lna_model at the four
            corners' parameters, with mid-search reset, clock pause, stuck
            comparator, en low at reset release, en falling at the MSB
            strobe and rising 2 us later, en pulses shorter than the search
            and en toggling after done
sar_reset   reset test in Icarus, counting unknown outputs
sar_flow    stock OpenROAD flow of trim_sar, slow and fast corners, 5% derate
==========  ==================================================================

The NF measurement takes the port's own resistance as silent and adds the
source noise at 290 K. It reads a matched 6 dB attenuator as
F = 1 + (L - 1) T / 290 at -40 C and 105 C (tests/test_rfmeas.py).

The following were not done. ngspice has no periodic noise analysis, so the
noise of the clocked comparator was not simulated, and the comparator is
unpowered after the search. The crossings of the ranges that the corners do
not cover were run outside CI with the lna bench on the whole grid (make
crossings), and their figures are in section 4.2. The crossings nearest the
limits are rows of signoff/crossings.toml over 20 samples. The extraction is of capacitance only, and the
coils are lumped models.

10. Open Items
==============

The items below stand in signoff/pending, each with its best figure and the
attempts in the design notes.

=============================  ================================================
Item                           State
=============================  ================================================
s21_ripple                     1.85 dB at ss_hot against 1 dB (tt 0.94 dB),
                               three attempts
gm1_rpar_spread                3.1% at tt and 2.6% at ff_cold against 2.5%,
                               3% carried into the worst-sample margins
s21_band_tt_108_hot            10.80 dB at the worst of 20 samples at typical
                               MOS, 1.08 V and 105 C against 11 dB, three
                               attempts
NF stretch                     4.07 dB at ss_hot against 3.5 dB, gates nothing
=============================  ================================================

Every hot corner with typical or wcs passives rests on code 0, where the
trim no longer acts, so its gain is held by the code 0 current alone. The
trim target falls with rsil's tempco while the follower and the drain tank
lose gain at 105 C, and the code 0 current rises 7% from 1.08 to 1.32 V,
so the hot end of the 11 to 15 dB window holds only about 0.25 dB to share
between the least floor and the most gain.
