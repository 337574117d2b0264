# UWB Low-Band LNA with Power-Up gm Trim

A low-noise amplifier hard macro for the lower UWB band (3.1 to 4.85 GHz) of an impulse-radio ranging receiver, in IHP SG13G2 on sg13_lv MOS at 1.2 V. The core is a cascode common-source stage with active shunt partial feedback, shunt-series peaking and a source-follower output. At power-up a 4-bit successive-approximation search sets the bias so that gm1 times an rsil resistor is constant, which holds the gain to a ratio of like resistors at the temperature and supply at which the search ran. A standby mode, requested by en through the trim logic, cuts the macro to its leakage and keeps the trim code, and a switch across M1's gate feed brings the gain back within 0.5 dB in well under half a microsecond.

```
              iref   code[3:0]                       strobe   search      cmp
                |        |                              |        |         ^
        +-------v--------v-------+             +-------v--------v---------+--+
        | bias_dac                |   vg       | gm_replica  ->  gm_comparator |
        | cascoded mirror, 4-bit  +------+---->| MRa/MRb at vg -/+ dv/2   latch |
        | DAC (9 + code)/15 I_nom |      |     +------------------^------------+
        +---+-----------+---------+      |                        |
            | vbp       | vcas           | vg                     | trim_sar
            v           v                v                        | (SystemVerilog,
  rf_in  +-------------------------------------------------+       |  10 MHz clock)
 ------->| lna_core: C1, M1 + Ls, M2/M4 cascodes (40:4),   |------> rf_out
         | Rfb1-Rfb2-Cfb feedback, Rpar load tuned by Lsh, |  50 ohm
         | Lse peaking damped by Rse, follower M3          |
         +--------------------------------------------------+
           Lg, Ls, Lsh, Lse: lumped coils (Q = 10), off the drawn core
```

## Results

Every block (lna_core, bias_dac, gm_replica, gm_comparator) is drawn in KLayout from the kit's PCells (layout/, `make layout`), and layout/lna_macro.py places and wires them into the hard macro lna_macro (1283.84 by 162.80 um) and writes its LEF abstract. Each block and the macro pass the kit's DRC with zero errors, match in LVS and hold one row of their own in their configurations of kind analog (signoff/NAME.toml). Every row of signoff/uwb_lna.toml and signoff/crossings.toml simulates the macro's own extraction, the wires between the blocks included, with the parallel fingers of each device merged into one instance (`make merged`), and the kit buffers that stand for the logic's pins. The figures below come from the sign-off run in the clean-clone CI run of commit a1c26e7 (`signoff run` of every configuration: SIGNOFF PASS on the four blocks and the macro, SIGNOFF OPEN on uwb_lna and crossings with only items of signoff/pending failing), the worst over the four corners.

| Figure | Limit | Worst | At |
|---|---|---|---|
| S21, 3.1 to 4.85 GHz | at least 11 dB | 11.12 dB (10.90 dB at the worst of 20 mismatch samples, open) | ss_hot |
| NF, 3.1 to 4.85 GHz, source at 290 K | at most 4.5 dB | 4.14 dB | ss_hot |
| S11, 3.1 to 4.85 GHz | at most -8 dB | -9.00 dB | ss_hot |
| Rollett K / abs(delta), 1 to 12 GHz, codes 0 and 15 | above 1 / below 1 | 21.4 / 0.67 | tt / ss_hot |
| S21 at 4 GHz after the trim, 20 samples a corner | 11 to 15 dB | 12.38 to 13.71 dB | ff_cold, ss_cold |
| S21 at 4 GHz, tt, no mismatch | 13.0 +/- 0.2 dB | 12.98 dB (code 2) | tt |
| Burst gain after power-up and trim | at least 11 dB | 12.87 dB (12.92 dB at tt) | ss_hot |
| Supply power after trim | at most 14 mW at tt | 13.41 mW | tt |
| Standby supply current, 2 us and 3 us after entry | at most 1 uA at tt | 0.393 uA (1.91 uA at ss_hot, printed) | tt |
| Standby current, 2 us less 3 us | within 0.1 uA | 0.039 uA | ss_hot |
| Wake-up to 0.5 dB of the 4 GHz gain | at most 500 ns | 181 ns | ss_hot |
| Model S21 against the transistors at 4 GHz, all 16 codes | within 0.5 dB | 0.255 dB | ss_hot |
| Model IIP3 at code 4, outside the fit | within 1 dB | -0.80 dB | ss_cold |
| In-band S21 ripple | at most 1 dB | 1.94 dB, open (0.98 dB at tt) | ss_hot |
| gm1 R(Rpar), sigma over mean, 20 samples | at most 2.5% | 3.4%, open (2.6% at ff_cold) | tt |
| S21 at 4 GHz, 20 samples, fast MOS, 1.32 V, 105 C, wcs | 11 to 15 dB | 14.48 to 14.84 dB | crossing |
| S21, 3.1 to 4.85 GHz, 20 samples, tt, 1.08 V, 105 C | at least 11 dB | 10.63 dB, open | crossing |
| Tester's trim check on the pins, with its standby step | no failed step | none failed | tt, ss_hot |
| Code after power-up with rst_n released 3 us after vdd and iref, less the settled code | 0 | 0 | every corner and slow, cold crossing |

The datasheet gives every row at every corner, the standby currents and wake-up at every corner, the power-up codes, the extracted capacitance of the wires between the blocks, the curves, the model's parameters and the tester's check, each from that run, and the whole grid of crossings of the ranges (`make crossings` at commit 06142dc). The model's parameter files in model/parameters come from the same run. The standby rows also hold over 20 mismatch samples (`make standby-mismatch` at commit 8f4ad8c: 0.390 to 0.396 uA at tt, wake-up 181 to 201 ns at ss_hot) and at every crossing (wake-up at most 281 ns). The power-up search, with rst_n released 3 us after vdd and iref reach their values, gives the settled code at every crossing and over 20 mismatch samples at ss_cold (`make powerup-mismatch` at commit 06142dc), where a release 200 ns after them settled two codes low. A held code holds the gain only at the temperature of its search, so the search must be run again after the die temperature has moved (datasheet section 5.1). Every locked row holds at every corner. The open items, printed by CI from signoff/pending, are the band floor over mismatch at ss_hot, the band's ripple at ss_hot, the trim's spread, the band floor at typical MOS, 1.08 V and 105 C, the NF stretch row, and the current density of block ports that the macro's wires meet. The clean-clone CI run of commit a1c26e7 (`.ci/run` with an empty HOME) passed in 72.0 minutes on 8 cores (SIGNOFF PASS on the four blocks and the macro, SIGNOFF OPEN on uwb_lna and crossings with only items of signoff/pending failing, every planted fault caught, 273 tests passed), well over the 30 minutes aimed at. Design Notes section 4.3 gives its bench times.

![S21, S11 and NF at each corner](doc/plots/rf_curves.png)

![lna_macro layout](doc/plots/lna_macro_layout.png)

## Tools

The project needs the sign-off command `signoff`, which is installed on the machine and is not part of this repository. Its last line is the verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item stands in signoff/pending with its reason. The other tools are ngspice 45 (with XSPICE d_cosim), Icarus Verilog, Yosys and the stock OpenROAD flow, the IHP SG13G2 kit under `$PDK_ROOT`, and Python 3 with NumPy and pytest.

## Commands

The whole circuit at the typical corner (power-up, trim search with the logic in the loop, a 4 GHz burst, then the RF sweeps at the settled code):

    make typical

It judges the rows at tt without mismatch; the rows over 20 samples run in the tests.

The tests, which CI runs through `.ci/run`: every configuration in signoff/ through `signoff run`, then the project's own tests:

    make test

`make all` draws the blocks, places and wires them into the hard macro lna_macro and writes its LEF abstract (build/lef/), extracts each block and the macro with `signoff extract` and merges the parallel fingers of every device into one instance (build/merged/; every row of signoff/uwb_lna.toml simulates the macro's). Outside CI, `make crossings` runs the lna, standby, wake and power-up benches on the whole grid of crossings of the ranges (the corners of signoff/crossings.toml, whose rows at the crossings nearest the limits CI runs; `CROSSING_BENCHES=powerup` picks benches), `make standby-mismatch` and `make powerup-mismatch` run the standby rows and the power-up row over 20 mismatch samples, and `make mismatch-share` runs the settle bench with mismatch in some blocks only. `make replica-reference` writes benches/replica_reference.txt, the schematic currents that the replica row of gm_replica holds the drawn pair to; the row fails when the file no longer matches its sources.

After a sign-off run, the model's parameter files, the datasheet's tables and its plots are written from its folder:

    make model-parameters
    make wire-caps
    python3 doc/make_tables.py build/signoff/uwb_lna build/crossings "the sign-off run of commit NNNNNNN" "the runs of make crossings at commit NNNNNNN" build/wire_caps.rst
    make plots

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block, the hard macro lna_macro, the benches' uwb_lna (macro and coils) and the coil model |
| rtl/ | trim_sar and its d_cosim wrapper |
| model/ | the real-number SystemVerilog model lna_model, its bench, its characterisation and the parameters of each corner (`make model-parameters`) |
| benches/ | the ngspice benches and the measurement code, benches/logic the logic's checks and flow |
| layout/ | KLayout scripts of the drawn blocks and of the assembled macro and its LEF, the finger merge and the wire capacitance table |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | datasheet, design review table, design notes and plots |
| tests/ | tests of the project's own measurements, planted faults |
