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
Every bench but the power-up bench starts the search with the bias at its
operating point. The power-up sequence of section 5.1 reaches the same code
at every corner (row powerup_code), so these figures hold for a part powered
up as that section gives.

4.1 Rows of the Specification
-----------------------------

.. Table rows, generated by doc/make_tables.py from a sign-off run: edit the generator.

The binding rows below come from the sign-off run of the clean-clone CI run of commit a1c26e7. Where a row has mismatch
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
     - 12.01
     - 12.66
     - 11.12
     - 12.02
     - configured
   * - NF, 3.1 to 4.85 GHz (dB)
     - <= 4.5
     - 3.36
     - 2.61
     - 4.14
     - 2.71
     - configured
   * - S11, 3.1 to 4.85 GHz (dB)
     - <= -8
     - -10.15
     - -11.01
     - -9.00
     - -11.82
     - configured
   * - Rollett K, 1 to 12 GHz
     - > 1
     - 21.4
     - 34.3
     - 25.0
     - 30.2
     - configured
   * - abs(delta), 1 to 12 GHz
     - < 1
     - 0.59
     - 0.63
     - 0.67
     - 0.57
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
     - 12.44 to 13.41
     - 12.75 to 13.71
     - 12.76 to 13.21
     - 12.38 to 12.94
     - configured
   * - Burst gain, function bench (dB)
     - >= 11
     - 12.92
     - 13.40
     - 12.87
     - 12.87
     - configured
   * - Burst gain at tt alone (dB)
     - >= 11
     - 12.92
     - 
     - 
     - 
     - configured
   * - Supply power (mW)
     - <= 14
     - 13.41
     - 
     - 
     - 
     - configured
   * - Model S21 error at 4 GHz (dB)
     - <= 0.5
     - 0.069
     - 0.173
     - 0.255
     - 0.023
     - configured
   * - S21 at 4 GHz, no mismatch (dB)
     - 12.8 to 13.2
     - 12.98
     - 
     - 
     - 
     - configured
   * - Model IIP3 error at code 4 (dB)
     - -1 to 1
     - 0.16
     - -0.80
     - -0.66
     - 0.15
     - configured
   * - NF at ss_hot, project row (dB)
     - <= 4.5
     - 
     - 
     - 4.14
     - 
     - configured
   * - S21 floor, 20 samples (dB)
     - >= 11
     - 11.43 to 12.48
     - 11.90 to 12.92
     - 10.90 to 11.34
     - 11.77 to 12.35
     - configured
   * - In-band S21 ripple (dB)
     - <= 1
     - 0.98
     - 0.80
     - 1.94
     - 0.61
     - configured
   * - gm1 R(Rpar), sigma over mean, 20 samples
     - <= 0.025
     - 0.034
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
   * - Standby current (uA)
     - <= 1
     - 0.393
     - 
     - 
     - 
     - configured
   * - Standby current, 2 us less 3 us (uA)
     - -0.1 to 0.1
     - 0.036
     - 0.036
     - 0.039
     - 0.038
     - configured
   * - Wake-up to 0.5 dB (ns)
     - <= 500
     - 161
     - 81
     - 181
     - 102
     - configured
   * - Code after power-up less settled code
     - 0
     - 0
     - 0
     - 0
     - 0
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
     - 3.36
     - 2.61
     - 4.14
     - 2.71
     - configured
   * - IIP3 at 4 GHz on the model (dBm)
     - >= -10
     - -7.1
     - -7.9
     - -9.6
     - -3.3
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
the runs of make crossings at commit 06142dc.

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
     - 12.01
     - 0.98
     - 3.36
     - -10.15
     - 191
     - 567
     - 494
     - 262
     - 10.05
   * - ss_cold
     - 5
     - 12.66
     - 0.80
     - 2.61
     - -11.01
     - 129
     - 532
     - 574
     - 92
     - 10.64
   * - ss_hot
     - 0
     - 11.12
     - 1.94
     - 4.14
     - -9.00
     - 161
     - 472
     - 481
     - 126
     - 11.40
   * - ff_cold
     - 7
     - 12.02
     - 0.61
     - 2.71
     - -11.82
     - 197
     - 642
     - 501
     - 359
     - 9.49
   * - ss_108_cold_wcs
     - 5
     - 12.66
     - 0.80
     - 2.61
     - -11.01
     - 129
     - 532
     - 574
     - 92
     - 10.64
   * - ss_108_cold_bcs
     - 11
     - 11.83
     - 0.56
     - 2.65
     - -11.77
     - 85
     - 514
     - 590
     - 30
     - 9.83
   * - ss_108_hot_wcs
     - 0
     - 11.12
     - 1.94
     - 4.14
     - -9.00
     - 161
     - 472
     - 481
     - 126
     - 11.40
   * - ss_108_hot_bcs
     - 3
     - 11.28
     - 1.17
     - 4.01
     - -9.72
     - 131
     - 466
     - 496
     - 81
     - 10.13
   * - ss_132_cold_wcs
     - 3
     - 12.52
     - 0.84
     - 2.70
     - -10.95
     - 207
     - 713
     - 591
     - 326
     - 10.16
   * - ss_132_cold_bcs
     - 8
     - 12.00
     - 0.59
     - 2.67
     - -11.95
     - 207
     - 649
     - 606
     - 268
     - 9.59
   * - ss_132_hot_wcs
     - 0
     - 11.97
     - 1.87
     - 3.97
     - -9.26
     - 246
     - 617
     - 506
     - 332
     - 12.21
   * - ss_132_hot_bcs
     - 2
     - 11.58
     - 1.13
     - 4.03
     - -9.83
     - 213
     - 629
     - 516
     - 305
     - 10.15
   * - tt_108_cold_wcs
     - 4
     - 12.42
     - 0.81
     - 2.68
     - -10.81
     - 152
     - 499
     - 522
     - 141
     - 10.25
   * - tt_108_cold_bcs
     - 10
     - 11.91
     - 0.55
     - 2.66
     - -11.69
     - 112
     - 473
     - 536
     - 77
     - 9.67
   * - tt_108_hot_wcs
     - 0
     - 11.56
     - 1.86
     - 4.00
     - -9.03
     - 177
     - 424
     - 427
     - 163
     - 11.93
   * - tt_108_hot_bcs
     - 2
     - 11.22
     - 1.14
     - 4.05
     - -9.57
     - 151
     - 430
     - 436
     - 138
     - 9.93
   * - tt_132_cold_wcs
     - 3
     - 12.54
     - 0.84
     - 2.72
     - -10.85
     - 205
     - 695
     - 543
     - 360
     - 10.15
   * - tt_132_cold_bcs
     - 8
     - 12.06
     - 0.60
     - 2.68
     - -11.84
     - 206
     - 629
     - 556
     - 303
     - 9.58
   * - tt_132_hot_wcs
     - 0
     - 12.32
     - 1.80
     - 3.87
     - -9.26
     - 245
     - 589
     - 451
     - 370
     - 12.62
   * - tt_132_hot_bcs
     - 1
     - 11.25
     - 1.12
     - 4.18
     - -9.55
     - 189
     - 647
     - 456
     - 364
     - 9.64
   * - ff_108_cold_wcs
     - 3
     - 12.39
     - 0.82
     - 2.71
     - -10.82
     - 170
     - 479
     - 469
     - 196
     - 10.24
   * - ff_108_cold_bcs
     - 8
     - 11.83
     - 0.54
     - 2.71
     - -11.72
     - 146
     - 446
     - 481
     - 143
     - 9.48
   * - ff_108_hot_wcs
     - 0
     - 12.26
     - 1.82
     - 3.80
     - -9.21
     - 197
     - 380
     - 377
     - 200
     - 12.97
   * - ff_108_hot_bcs
     - 1
     - 11.30
     - 1.14
     - 4.05
     - -9.58
     - 161
     - 415
     - 382
     - 194
     - 10.02
   * - ff_132_cold_wcs
     - 2
     - 12.38
     - 0.85
     - 2.79
     - -10.74
     - 189
     - 715
     - 489
     - 417
     - 9.91
   * - ff_132_cold_bcs
     - 7
     - 12.02
     - 0.61
     - 2.71
     - -11.82
     - 197
     - 642
     - 501
     - 359
     - 9.49
   * - ff_132_hot_wcs
     - 0
     - 12.93
     - 1.77
     - 3.70
     - -9.43
     - 254
     - 558
     - 401
     - 408
     - 13.58
   * - ff_132_hot_bcs
     - 0
     - 11.14
     - 1.14
     - 4.25
     - -9.46
     - 170
     - 668
     - 401
     - 422
     - 9.46
   * - tt_108_cold
     - 7
     - 12.40
     - 0.66
     - 2.62
     - -11.32
     - 133
     - 483
     - 530
     - 106
     - 10.20
   * - tt_108_hot
     - 0
     - 10.84
     - 1.54
     - 4.21
     - -9.10
     - 162
     - 447
     - 427
     - 171
     - 10.21
   * - tt_132_cold
     - 5
     - 12.32
     - 0.73
     - 2.69
     - -11.32
     - 204
     - 669
     - 548
     - 337
     - 9.83
   * - tt_132_hot
     - 0
     - 11.49
     - 1.49
     - 4.13
     - -9.27
     - 206
     - 640
     - 451
     - 378
     - 10.65
   * - tt_iref_low
     - 3
     - 11.86
     - 0.99
     - 3.41
     - -10.08
     - 187
     - 576
     - 493
     - 267
     - 9.86
   * - tt_iref_high
     - 1
     - 12.05
     - 0.98
     - 3.35
     - -10.16
     - 192
     - 565
     - 494
     - 261
     - 10.09
   * - ff_cold_iref_low
     - 9
     - 12.07
     - 0.60
     - 2.70
     - -11.84
     - 199
     - 637
     - 502
     - 357
     - 9.56
   * - ss_hot_iref_high
     - 0
     - 11.75
     - 1.89
     - 3.94
     - -9.19
     - 156
     - 460
     - 487
     - 105
     - 12.25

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

The supply ramp and search of the function bench at tt, with iref at its
value from the start, are shown below.

.. image:: plots/trim_search.png

All five plots are made by doc/plots/make_plots.py from the tables of the
run, and their titles name the run and the view.

5. Trim
=======

5.1 Sequence
------------

rst_n must be held low until vdd and iref have been at their values for at
least 3 us. The gate of the cascode that carries the comparator's reference
current follows the iref line through a 92 kohm, 4 pF filter, whose time
constant is 0.37 us at nominal values and about 0.5 us at ss_cold, and a
search that starts while it settles compares against a moving reference and
settles below its code. With rst_n released 200 ns after vdd and iref
reached their values, the search at ss_cold settled on code 3 against
code 5 (power-up bench on the macro's extraction, signoff sim at commit
bfa5325).

The power-up bench ramps vdd and iref together from zero in 20 ns, releases
rst_n 3 us later and runs the search. It compares the code with the code
that the same corner reaches with its bias at the operating point from the
start.

.. Table powerup, generated by doc/make_tables.py from a sign-off run: edit the generator.

The power-up bench of the sign-off run of the clean-clone CI run of commit a1c26e7 gives the codes below, with no mismatch.

.. list-table::
   :header-rows: 1

   * - Run
     - Wait (ns)
     - Settled code
     - Code after power-up
   * - tt
     - 3000
     - 2
     - 2
   * - ss_cold
     - 3000
     - 5
     - 5
   * - ss_hot
     - 3000
     - 0
     - 0
   * - ff_cold
     - 3000
     - 7
     - 7

.. End of table powerup.

With the 3 us wait the power-up search also reaches the settled code at
every crossing of the ranges (Design Notes section 3), and over 20 mismatch
samples at ss_cold, where the settled code runs from 3 to 6 (make
powerup-mismatch at commit 06142dc, on the macro's extraction).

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
reset, ten periods of the 10 MHz clock. The code holds until the next
reset, and a reset during the search restarts it. A held code does not
follow temperature. The gain holds at the temperature of the search, so the
search must be run again (a pulse of rst_n) after the die temperature has
moved. A pause of the clock holds the search where it stands, and the search
resumes on the next edge. The search returns the largest code under the
target.

5.2 Tester's Trim Check
-----------------------

The trim is checked on the tester with the logic's pins, in the order below.
cmp is valid only while strobe is high, because the latch precharges when
strobe falls, so it must be read before strobe falls.

1. Apply vdd and iref (50 uA) with rst_n low, and hold rst_n low until both
   have been at their values for at least 3 us. Release it and run the
   10 MHz clock. done must rise 10 clock periods later.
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

The tester bench of the sign-off run of the clean-clone CI run of commit a1c26e7 gives the steps below.

.. list-table::
   :header-rows: 1

   * - Run
     - Code
     - cmp at code
     - cmp at code + 1
     - vdd current (mA)
     - S21 4 GHz (dB)
     - Standby (uA)
     - Failed steps
   * - tt
     - 2
     - 0
     - 1
     - 11.18
     - 12.98
     - 0.301
     - 0
   * - ss_hot
     - 0
     - 1
     - 1
     - 9.10
     - 12.97
     - 1.810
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

The standby bench of the sign-off run of the clean-clone CI run of commit a1c26e7 gives the supply currents below, with no
mismatch, and its wake bench the wake-up.

.. list-table::
   :header-rows: 1

   * - Run
     - Active (mA)
     - Standby at 2 us (uA)
     - Standby at 3 us (uA)
     - Change (uA)
   * - tt
     - 11.24
     - 0.393
     - 0.357
     - 0.036
   * - ss_cold
     - 12.25
     - 0.114
     - 0.078
     - 0.036
   * - ss_hot
     - 9.22
     - 1.914
     - 1.875
     - 0.039
   * - ff_cold
     - 16.20
     - 0.150
     - 0.111
     - 0.038

.. list-table::
   :header-rows: 1

   * - Run
     - Code
     - Gain before (dB)
     - wake pulse (ns)
     - Wake-up (ns)
     - Error at 700 ns (dB)
   * - tt
     - 2
     - 12.76
     - 300
     - 161
     - 0.048
   * - ss_cold
     - 5
     - 13.24
     - 300
     - 81
     - 0.040
   * - ss_hot
     - 0
     - 12.66
     - 300
     - 181
     - 0.052
   * - ff_cold
     - 7
     - 12.46
     - 300
     - 102
     - 0.029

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
The shipped files come from the run that the table below names. Run in
Icarus from the shipped files against the S21 tables of that run's model
bench (the macro's extraction) at all 16 codes, the model gives the largest
errors of the table to 0.001 dB.

.. Table model, generated by doc/make_tables.py from a sign-off run: edit the generator.

The model bench of the sign-off run of the clean-clone CI run of commit a1c26e7 gives the figures below at each corner.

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
     - 12.98
     - 12.92
     - 0.069
     - 3
     - -7.1
     - 0.16
     - -17.7
     - 10.6
   * - ss_cold
     - 5
     - 13.46
     - 13.61
     - 0.173
     - 3
     - -7.9
     - -0.80
     - -17.7
     - 9.7
   * - ss_hot
     - 0
     - 12.97
     - 12.97
     - 0.255
     - 3
     - -9.6
     - -0.66
     - -19.5
     - 9.9
   * - ff_cold
     - 7
     - 12.63
     - 12.63
     - 0.023
     - 3
     - -3.3
     - 0.15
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

.. Table wire_caps, generated by layout/wire_caps.py from the extractions of commit a1c26e7.

.. list-table::
   :header-rows: 1

   * - Net
     - Macro (fF)
     - Blocks (fF)
     - Wires (fF)
   * - vg
     - 239.5
     - 158.7
     - 80.9
   * - vcas
     - 144.2
     - 86.2
     - 57.9
   * - vbp
     - 427.8
     - 360.5
     - 67.3
   * - irefp
     - 85.5
     - 70.3
     - 15.2
   * - irefn
     - 75.1
     - 60.5
     - 14.6
   * - ia
     - 831.8
     - 802.4
     - 29.3
   * - ib
     - 926.5
     - 891.5
     - 35.0
   * - icmp
     - 32.7
     - 25.9
     - 6.8

.. End of table wires.

The drawn blocks, the macro and the results of their own configurations are
listed below. Every figure is from `signoff run` of each configuration in the
clean-clone CI run of commit d2a5531 (extracted layout, one instance a
finger as signoff extracts it), and the row is the worst of tt, ss_hot and
ff_cold.

==============  ===========  ===========  ============  =====================================
Cell            Area (um2)   Wiring (fF)  LVS           Row on the cell alone
==============  ===========  ===========  ============  =====================================
lna_core        52,696       1,150        match         band floor 11.20 dB after the trim
                                                        search, the trim blocks drawn (>= 11)
bias_dac        35,817       3,037        match         DAC current at codes 0, 6 and 15
                                                        within 3.49% of (9 + code)/15 of
                                                        48/11 I_nom (5%)
gm_replica      12,031       487          match         I(MRb) - I(MRa) within 0.00001% of
                                                        the schematic's (1%)
gm_comparator   39,303       1,836        match         2 of 2 decisions right at 2% either
                                                        side of the trip
lna_macro       209,009      6,883        match         Rollett K at least 21.4 at codes 0
                                                        and 15 (> 1), LEF abstract passes
==============  ===========  ===========  ============  =====================================

Every block and the macro have zero DRC errors in the kit's deck, whose density and antenna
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
powerup     vdd and iref ramped together from zero, rst_n released 3 us
            later, search; the same search with the bias at its operating
            point from the start; the two codes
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
not cover were run outside CI with the lna, standby, wake and power-up
benches on the whole grid (make crossings), and their figures are in
section 4.2 and the design notes. The crossings nearest the
limits are rows of signoff/crossings.toml over 20 samples. The extraction is of capacitance only, and the
coils are lumped models.

10. Open Items
==============

The items below stand in signoff/pending, each with its best figure and the
attempts in the design notes.

=============================  ================================================
Item                           State
=============================  ================================================
s21_ripple                     1.94 dB at ss_hot against 1 dB (tt 0.98 dB),
                               three attempts
gm1_rpar_spread                3.4% at tt and 2.6% at ff_cold against 2.5%,
                               3% carried into the worst-sample margins
s21_band_mismatch              10.90 dB at ss_hot at the worst of 20 samples
                               against 11 dB (11.12 dB without mismatch), no
                               attempt on the macro yet
s21_band_tt_108_hot            10.63 dB at the worst of 20 samples at typical
                               MOS, 1.08 V and 105 C against 11 dB, three
                               attempts
NF stretch                     4.14 dB at ss_hot against 3.5 dB, gates nothing
lna_core_port_current          ls and lsh ports of lna_core narrower than the
                               kit's current-density rule for their DC
trim_port_current              ia, ib and comparator vdd ports narrower than
                               the rule for their current during the search
=============================  ================================================

Every hot corner with typical or wcs passives rests on code 0, where the
trim no longer acts, so its gain is held by the code 0 current alone. The
trim target falls with rsil's tempco while the follower and the drain tank
lose gain at 105 C, and the code 0 current rises 7% from 1.08 to 1.32 V,
so the hot end of the 11 to 15 dB window holds only about 0.25 dB to share
between the least floor and the most gain.
