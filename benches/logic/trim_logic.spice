* ----------------------------------------------------------------------------
* trim_logic.spice   trim_sar in the loop behind kit buffers
* ----------------------------------------------------------------------------
* The d_cosim model loads trim_sar_cosim.vvp from the folder that ngspice runs
* in, so the bench compiles it there first (benches/logic/build_cosim.sh).
* Needs .param vdd, the kit's sg13g2_stdcell.spice and a bench source on en.
* Icarus runs once per ngspice process ("This VVP simulation has already run
* and can not be reused"), so a run holds one search transient and no reset
* may come before it. The held code after it needs no Icarus.
* hold=1 holds code_hold with strobe and search low. hold=2 runs the tester's
* check on the pins: code_hold, a strobe, code_next, a second strobe when
* strobe_next=1, then search falls and code_hold returns. Both hold modes keep
* active high and wake low, and leave en unread.

.param hold=0 code_hold=6 code_next=7 strobe_next=1

* logic threshold for reading the code nets in .control
.csparam logic_threshold={vdd/2}

* ============================================================================
* Logic supply
* ============================================================================
* The buffers take their own supply so that the macro's supply current stays
* free of switching current.

vlogic_supply  vdd_logic  0  {vdd}

* ============================================================================
* Kit buffers
* ============================================================================

xlogic_code0   code0   logic_code0   vdd_logic  0  sg13g2_buf_1
xlogic_code1   code1   logic_code1   vdd_logic  0  sg13g2_buf_1
xlogic_code2   code2   logic_code2   vdd_logic  0  sg13g2_buf_1
xlogic_code3   code3   logic_code3   vdd_logic  0  sg13g2_buf_1
xlogic_strobe  strobe  logic_strobe  vdd_logic  0  sg13g2_buf_1
xlogic_search  search  logic_search  vdd_logic  0  sg13g2_buf_1
xlogic_done    done    logic_done    vdd_logic  0  sg13g2_buf_1
xlogic_active  active  logic_active  vdd_logic  0  sg13g2_buf_1
xlogic_wake    wake    logic_wake    vdd_logic  0  sg13g2_buf_1

* comparator output, also a load in hold
xlogic_cmp     logic_cmp  cmp        vdd_logic  0  sg13g2_buf_1

.if (hold == 1)

* ============================================================================
* Held code
* ============================================================================

vlogic_code0   logic_code0   0  {vdd * (code_hold - 2 * floor(code_hold / 2))}
vlogic_code1   logic_code1   0  {vdd * (floor(code_hold / 2) - 2 * floor(code_hold / 4))}
vlogic_code2   logic_code2   0  {vdd * (floor(code_hold / 4) - 2 * floor(code_hold / 8))}
vlogic_code3   logic_code3   0  {vdd * (floor(code_hold / 8) - 2 * floor(code_hold / 16))}
vlogic_strobe  logic_strobe  0  0
vlogic_search  logic_search  0  0
vlogic_done    logic_done    0  {vdd}
vlogic_active  logic_active  0  {vdd}
vlogic_wake    logic_wake    0  0

.elseif (hold == 2)

* ============================================================================
* Tester's check
* ============================================================================
* search rises at 100 ns. Each strobe comes 200 ns after search or the code
* last moved and lasts 100 ns. Edges are 100 ps, the buffers add their own.

vlogic_code0   logic_code0   0  pwl(0 {vdd * (code_hold - 2 * floor(code_hold / 2))}
+                                   410n {vdd * (code_hold - 2 * floor(code_hold / 2))}
+                                   410.1n {vdd * (code_next - 2 * floor(code_next / 2))}
+                                   720n {vdd * (code_next - 2 * floor(code_next / 2))}
+                                   720.1n {vdd * (code_hold - 2 * floor(code_hold / 2))})
vlogic_code1   logic_code1   0  pwl(0 {vdd * (floor(code_hold / 2) - 2 * floor(code_hold / 4))}
+                                   410n {vdd * (floor(code_hold / 2) - 2 * floor(code_hold / 4))}
+                                   410.1n {vdd * (floor(code_next / 2) - 2 * floor(code_next / 4))}
+                                   720n {vdd * (floor(code_next / 2) - 2 * floor(code_next / 4))}
+                                   720.1n {vdd * (floor(code_hold / 2) - 2 * floor(code_hold / 4))})
vlogic_code2   logic_code2   0  pwl(0 {vdd * (floor(code_hold / 4) - 2 * floor(code_hold / 8))}
+                                   410n {vdd * (floor(code_hold / 4) - 2 * floor(code_hold / 8))}
+                                   410.1n {vdd * (floor(code_next / 4) - 2 * floor(code_next / 8))}
+                                   720n {vdd * (floor(code_next / 4) - 2 * floor(code_next / 8))}
+                                   720.1n {vdd * (floor(code_hold / 4) - 2 * floor(code_hold / 8))})
vlogic_code3   logic_code3   0  pwl(0 {vdd * (floor(code_hold / 8) - 2 * floor(code_hold / 16))}
+                                   410n {vdd * (floor(code_hold / 8) - 2 * floor(code_hold / 16))}
+                                   410.1n {vdd * (floor(code_next / 8) - 2 * floor(code_next / 16))}
+                                   720n {vdd * (floor(code_next / 8) - 2 * floor(code_next / 16))}
+                                   720.1n {vdd * (floor(code_hold / 8) - 2 * floor(code_hold / 16))})
vlogic_strobe  logic_strobe  0  pwl(0 0 300n 0 300.1n {vdd} 400n {vdd} 400.1n 0
+                                   610n 0 610.1n {vdd * strobe_next} 710n {vdd * strobe_next} 710.1n 0)
vlogic_search  logic_search  0  pwl(0 0 100n 0 100.1n {vdd} 720n {vdd} 720.1n 0)
vlogic_done    logic_done    0  {vdd}
vlogic_active  logic_active  0  {vdd}
vlogic_wake    logic_wake    0  0

.else

* ============================================================================
* Search logic in Icarus
* ============================================================================
* Bridge and d_cosim delays default to 1 ns, so they are set here. The input
* bridges switch at one threshold, because an unknown state between two
* thresholds would give Icarus two rising clock edges (0 to x and x to 1).
* The first node of each d_cosim list is the most significant bit of the
* wrapper's vector.

alogic_in    [clk rst_n logic_cmp en]
+            [logic_d_clk logic_d_rst_n logic_d_cmp logic_d_en]     logic_adc
alogic_sar   [logic_d_clk logic_d_rst_n logic_d_cmp logic_d_en]
+            [logic_d_wake logic_d_active_n logic_d_done logic_d_search logic_d_strobe
+             logic_d_code3 logic_d_code2 logic_d_code1 logic_d_code0]  logic_sar
alogic_out   [logic_d_code0 logic_d_code1 logic_d_code2 logic_d_code3
+             logic_d_strobe logic_d_search logic_d_done logic_d_wake]
+            [logic_code0 logic_code1 logic_code2 logic_code3
+             logic_strobe logic_search logic_done logic_wake]  logic_dac

* The wrapper gives active inverted, and this bridge turns it back, so that
* the bridges' first-point 0 reads as active high, trim_sar's reset value.
alogic_act   [logic_d_active_n] [logic_active]                       logic_dac_inverted

.model logic_adc  adc_bridge  in_low={vdd / 2}    in_high={vdd / 2}
+                             rise_delay=50p      fall_delay=50p
.model logic_dac  dac_bridge  out_low=0           out_high={vdd}   out_undef={vdd / 2}
+                             t_rise=100p         t_fall=100p
.model logic_dac_inverted  dac_bridge  out_low={vdd}  out_high=0  out_undef={vdd / 2}
+                             t_rise=100p         t_fall=100p
.model logic_sar  d_cosim     simulation="ivlng"  sim_args=["trim_sar_cosim.vvp"]
+                             delay=100p

.endif
