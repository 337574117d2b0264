..
   ----------------------------------------------------------------------------
   design_review.rst   Review findings of the LNA plan and their fixes
   ----------------------------------------------------------------------------

=====================================
UWB Low-Band LNA: Design Review Table
=====================================

1. Scope
========

The plan was read by reviewers who had only the specification, the plan and
the locked limits, and who worked concrete cases through it by hand from the
kit's model files. No simulation was run for the review, so every number in
the failing cases is an estimate. A second reading of the plan added one more
case (R16). Each row names the fix that the design carries and the row, test or
run that covers it. Rows marked "pending" are covered by a row that is listed
in signoff/pending until it is met. Rows R17 to R19 are changes made to the
plan after the review, each checked by simulation on the cases that the
review worked for the plan.

The plan was revised once the first circuit ran on the schematic at every
corner (re-centred trim range, crossings, drawn lna_core and bias_dac). One
reviewer read the revised plan with the specification, the locked limits,
the notes and the cells, by hand calculation. Its five findings are R20 to
R24.

Rows R25 and R26 are changes made once every block was drawn, each checked
by simulation on the merged extracted netlists.

The revision for the crossings, the trim's accuracy, the assembled macro and
a standby mode was read by one reviewer by hand calculation, with the
measured state of the merged extracted netlists. Its five findings are R27
to R31. R28 to R30 concern the standby mode, which was built after that
reading, with the rows and cases below, all run on the extraction of the
assembled macro.

2. Findings
===========

The findings are listed below with their severity.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Headroom at ss_hot and 1.08 V. The trim holds gm1 Rload, so the drop
       on Rload grows where gm/Id is lowest, leaving about 0.35 V for M1 and
       M2 together.
     - serious
     - The planned fix was a bleeder. The load that was built instead (R19)
       carries M2's current through Lsh and 10.3 ohm, so the drop is under
       0.1 V and no bleeder is needed. On the extracted core M1 keeps 162 mV
       and M2 470 mV above Vdsat at ss_hot, code 0 (lna bench, signoff sim
       at ss_hot, no mismatch).
     - Rows s21_band and function at ss_hot; the Vds margins of M1 and M2
       that the lna bench prints.
   * - R2
     - S21 at ss_hot under 11 dB at 4.85 GHz from untrimmed terms (Rfb2's
       share of the input, the load's RC corner, the follower, Lg loss,
       truncation of the search).
     - serious
     - Follower current follows the trim, load RC corner above the band,
       coil losses in the budget, input and load terms sized to cancel.
     - Rows s21_band and s21_settled at ss_hot and ff_cold.
   * - R3
     - NF near 4.4 to 4.8 dB at tt because M4's channel noise and the
       feedback resistors reach the gate with little division.
     - serious
     - Source coil Ls sets most of the input real part, M1 wider with an
       optional gate-source cap, feedback takes the smaller share.
     - Row nf_band at every corner.
   * - R4
     - A source resistor at the corner's temperature would flatter the hot
       NF and punish the cold one.
     - serious
     - The port's own resistance is silent in .noise and the source noise
       is added at 290 K in the measurement.
     - Test test_matched_attenuator_reads_its_loss_at_its_temperature at
       -40 C and 105 C (F = 1 + (L - 1) T / 290).
   * - R5
     - Trim error too wide for the 11 to 15 dB window over 20 samples at
       ff_cold.
     - serious
     - Larger replica pair (sigma dVth 3 mV or less, four instances a side),
       gates at vg plus and minus dv/2, long-L comparator mirrors, replica
       off after the search.
     - Row s21_settled, 20 samples at each corner, on the drawn replica
       (an ABBA array with dummies) and comparator.
   * - R6
     - The follower driven through Lse shows negative output resistance
       near 9 GHz, so K falls under one.
     - serious
     - Rse damps Lse.
     - Rows rollett_k and rollett_delta at codes 0 and 15.
   * - R7
     - The replica at vg + dv drops into triode at ss_cold on a shared
       cascode.
     - serious
     - Gates at vg plus and minus dv/2, each side with its own cascode.
     - Row s21_settled at ss_cold; replica Vds margins printed by the
       settle bench.
   * - R8
     - The DAC rails where slow MOS meets bcs rsil at -40 C, and at iref
       -10%.
     - serious
     - Moderate inversion for M1 and the replica, and the crossings run
       outside CI before the corners close. The case held for the first
       circuit (slow MOS with bcs passives at -40 C railed at code 15). After
       the headroom repair (R23) that crossing settles at code 10 on the
       extracted core, and ss_hot with iref 10% high rests on code 0 with
       every row met.
     - The eight crossing runs of make crossings on the extracted core,
       recorded in the design notes. None fails a row.
   * - R9
     - The layout would never be judged in a configuration of kind models.
     - serious
     - Drawn cells get their layout key and a configuration of kind analog
       with DRC, LVS and extraction.
     - The configurations of kind analog of lna_core, bias_dac, gm_replica
       and gm_comparator (drc, lvs, pex and one row each), and their layout
       keys in the macro's configuration, so that every binding row runs on
       their extracted netlists.
   * - R10
     - Rollett K cannot show the stability of the internal feedback loop.
     - moderate
     - Locked row on the loop's phase margin from a Tian probe.
     - Row feedback_loop at codes 0 and 15.
   * - R11
     - The search returns the largest code under the target, half a step
       low on average.
     - moderate
     - The comparator fraction places the typical trip half a step above
       the typical code.
     - Rows s21_settled and s21_typical.
   * - R12
     - The locked window assumes a typical of exactly 13.0 dB.
     - moderate
     - The comparator fraction sets the typical S21 at 4 GHz to 13.0 dB.
     - Project row s21_typical (13.0 plus or minus 0.2 dB at tt).
   * - R13
     - The DC resistance of Ls offsets M1 from its replicas by about 3% of
       gm.
     - moderate
     - Scaled copies of that resistance in the sources of Mb and of the
       replicas.
     - Row s21_settled at tt and ff_cold.
   * - R14
     - Without a step limit a search transient would take about 20 minutes.
     - moderate
     - Step limit of 1 ns while no RF runs, RF figures from sp and noise.
     - The CI run time in the README.
   * - R15
     - S11 margin thin at the rsil corners with 0.2 pF at the gate.
     - moderate
     - More capacitance at the gate and an Ls-dominated real part.
     - Row s11_band at every corner.
   * - R16
     - The noise budget used the typical gm1, but the trim cuts gm1 at
       ss_hot where rsil is about 1.4 times typical, which gives about
       4.9 dB at 4.85 GHz.
     - serious
     - The case held for the plan: with the trimmed gm1 the first two cores
       read 4.40 to 4.63 dB at ss_hot and 4.85 GHz. The third core moved the
       input match towards the noise match (shorter Lg, larger feedback
       resistors) and reads 4.37 dB there.
     - Row nf_band at ss_hot, whose worst point is the band edge, and the
       project row nf_ss_hot_band_edge.
   * - R17
     - The cascode gate vcas comes from a current into a resistor and a
       diode, so M2 and M4 had no AC ground and S21 fell from 13.1 to
       6.7 dB when the core was wired to the bias generator.
     - serious
     - A 4 pF cap_cmim from vcas to vss inside the core.
     - Row function_tt, and the planted fault vcas_no_decoupling.
   * - R18
     - The first vbp unit (w = 10 um, l = 1 um) needed 0.85 to 0.92 V of
       Vsg, which left no room for a DAC cascode, and code 15 gave 121 to
       150 uA in place of 160 uA at 1.08 V.
     - serious
     - A sixteen times wider vbp unit and a cascoded, steered DAC.
     - Row s21_settled at ff_cold (code 14 reached, 20 samples).
   * - R19
     - The plan's tank load (Rload with a resonant Lsh) kept its
       transimpedance flat over rsil, so the trim did not hold S21 (11.5 to
       15.0 dB at 4 GHz over the corners).
     - serious
     - Rpar (rsil) across the drain sets the gain, Lsh with 10.3 ohm tunes
       the drain and carries the DC, and the bleeder is removed.
     - Rows s21_settled (20 samples at each corner) and s21_typical.
   * - R20
     - Cin (10,667 um2) breaks the kit's MIM.g limit of 5625 um2, and the
       schematic has no MIM bottom plates, which would put about 89 fF on
       the pad node at RF and move S11 at ss_hot by up to 1.2 dB.
     - serious
     - Every MIM at or under 5625 um2 (Cin 8.3 pF, 5550 um2). The plates
       were estimated on the schematic at 8.34 aF/um2 while the input was
       re-centred (Lg 1.74 nH), Cfb and Cout turned so that their bottom
       plates face fbc and the follower source, and the estimates removed
       once the core was drawn, because extraction adds the plates.
     - The drc check of signoff/lna_core.toml, and row s11_band on the
       extracted core.
   * - R21
     - At the code 0 rail, Mb's own mismatch (sigma Vth 3.1 mV) reaches M1
       untrimmed, about 0.25 dB of S21 at one sigma.
     - serious
     - Mb runs at M1's current density over 12 fingers (sigma Vth 1.6 mV),
       with Rsb scaled to match. ss_hot rests on the code 0 rail with gm
       above its target.
     - Project row s21_band_mismatch (lna bench, 20 samples at
       every corner) and row s21_settled at ss_hot.
   * - R22
     - Re-centring Lsh does not recover the capacitance that the layout adds
       at the cascode drain (about 0.06 dB a 10 fF stays lost), and ss_hot
       had 0.17 dB of margin.
     - serious
     - The band floor at the worst corner was raised by more than 1 dB on
       the schematic (third margin attempt in the design notes), and
       lse_a, casc, lg_b and g3 got capacitance ceilings from the re-tuned
       sensitivity.
     - Row s21_band on the extracted core, and the extracted capacitance of
       each net against its ceiling in the design notes.
   * - R23
     - At slow MOS, bcs passives, -40 C and 1.08 V the follower needs about
       1.18 V, and vcas from iref through rppd leaves M1 about 0.17 V, so
       more DAC range alone is worth only 0.45 dB.
     - serious
     - Rsk's drop cut to about 0.1 V with a wider sink, vcas taken from a
       copy of I_t through one M2 finger on rsil, and I_nom raised to
       150 uA so that this crossing settles at code 10.
     - The Vds margins of M3 and Msk that the lna bench prints, and the
       crossing runs of make crossings in the design notes.
   * - R24
     - A crossing kept as a corner would never run the settled window,
       because s21_settled names its corners in the lock.
     - moderate
     - No crossing fails once the headroom is mended, so none is kept as a
       corner and none needs its own settled row.
     - The crossing runs of make crossings in the design notes.
   * - R25
     - With one MOS instance a finger, the kit's dl and dw draws were
       averaged over the fingers of each device, so mismatch was
       understated (settled sigma at tt 0.185 dB against 0.341 dB once
       merged) and the ss_hot floor over 20 samples read 11.09 dB where it
       was 10.99 dB.
     - serious
     - The fingers of each extracted device are merged into one instance of
       m fingers (layout/merge_fingers.py), and every row of the macro runs
       the merged netlists, which signoff matches against the schematics.
     - Rows s21_band_mismatch and s21_settled on the merged
       netlists, the merge's own tests, and the per-finger against merged
       AC comparison in the design notes.
   * - R26
     - On the merged netlists ss_hot rests on code 0 with the band floor
       under 11 dB, and raising Mb's current alone starves the follower at
       the slow, hot crossing.
     - serious
     - The vbp diode of bias_dac has 22 fingers, so that Mb, the follower
       sink and the vcas diode all carry 12/11 of their earlier current.
     - Rows s21_band_mismatch and power, row dac_law of bias_dac
       against 48/11 I_nom, and the crossing runs of make crossings.
   * - R27
     - Centring the typical part at code 6 rails the slow, cold, bcs
       crossing at code 15, about 11.0 dB on the worst of 20 samples,
       because the crossings need about 3.3:1 of current against the DAC's
       2.67:1.
     - serious
     - The typical part sits on code 2 (a = 1.083, trip in the middle of
       the code), the slow, cold, bcs crossing settles on code 11 and every
       hot corner with typical or wcs passives rests on code 0. A centring at
       code 4 or 5 (28-finger vbp diode) was built and left ss_hot at
       10.34 dB, so the diode stays at 22 fingers.
     - The grid of make crossings and the rows s21_settled_ff_132_hot_wcs
       and s21_band_tt_108_hot of signoff/crossings.toml, the second
       pending (design notes, sections 2.6 and 3).
   * - R28
     - Wake-up from standby takes 0.6 to 0.8 us, as M1's gate recharges
       through Rbias after the reference mirror.
     - serious
     - The reference mirror stays live from the iref pin in standby and
       its copies are cut at their drains. A 40 um PMOS across Rbias,
       closed by trim_sar's wake pin for the first three clocks of wake,
       joins M1's gate to vg (0.9 to 1.4 kohm). Its off-state capacitance
       is in the extracted macro on which the NF and S11 rows run.
     - Row wake_time (at most 500 ns) at every corner, wake bench.
   * - R29
     - A standby request during the search leaves a wrong code, and en
       pulses shorter than the search restart it for ever.
     - serious
     - en enters trim_sar through two flip-flops, and trim_sar drives
       active as en or the search in progress, so a request during the
       search waits until done. The search never reads en, so no pulse
       restarts it, and the code is held through standby.
     - sar_bench cases at the four corners' parameters: en low at reset
       release, en falling at the MSB strobe and rising 2 us later, en
       pulses from 20 to 700 ns, en toggling after done.
   * - R30
     - Standby current read at the bench's wait reads the decay of the
       sink's gate, not the leakage.
     - moderate
     - vsk and vcas are pulled to vss in standby, with vg, and vbp to
       vdd. The current is read 2 us and 3 us after active falls.
     - Rows standby_current (at most 1 uA at tt) and standby_flat (the two
       readings within 0.1 uA) at every corner, standby bench; planted
       fault standby_vsk_open, the vsk pull-down off its net in both
       views, caught by standby_current.
   * - R31
     - Doubling the replica gives about 3.0% of gm1 R(Rpar), over the 2.5%
       aimed for, because dl and dw are drawn once an instance.
     - moderate
     - 26 units a side, each on its own source resistor so that the merged
       netlist keeps 26 draws a side, N = 52, comparator diodes doubled.
       The figure reads 3.1% at tt and 2.6% at ff_cold, the rest being the
       code step and M1's own draw, so 3% is carried into the margins.
     - Row gm1_rpar_spread (pending), the band floor rows over 20 samples
       and s21_settled.
   * - R32
     - vdd and iref arriving together with rst_n released 200 ns later
       settle two codes low at ss_cold while ncasc's 92 kohm, 4 pF filter
       charges.
     - moderate
     - rst_n is held low for 3 us.
     - Rows powerup_code and powerup_code_slow_cold, make powerup-mismatch.
