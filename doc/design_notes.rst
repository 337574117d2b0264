..
   ----------------------------------------------------------------------------
   design_notes.rst   Design failures met, their causes and fixes
   ----------------------------------------------------------------------------

==============================
UWB Low-Band LNA: Design Notes
==============================

1. Failures and Fixes
=====================

Each failure met while the blocks were designed is listed with its cause and
its fix.

1.1 Search stuck at code 0 in ngspice
-------------------------------------

The first co-simulation of trim_sar in d_cosim settled at code 0 whatever the
comparator said. d_cosim maps the first node of each bridge list onto the most
significant bit of the wrapper's vector, so the clock had landed on cmp. The
wrapper's vectors were reordered to {clk, rst_n, cmp} and
{done, search, strobe, code[3:0]} with the first node as the top bit.

1.2 Two rising clock edges a period in Icarus
---------------------------------------------

With the adc bridge's two thresholds apart, a clock edge passed through X, and
Icarus counts both 0 to X and X to 1 as rising edges, so the search ran twice
as fast as the clock. Both thresholds of the input bridge were set to vdd/2.

1.3 One search per ngspice run
------------------------------

Icarus under d_cosim runs only once in an ngspice process ("This VVP
simulation has already run and can not be reused"). Every bench therefore runs
exactly one search transient, first, and holds the settled code afterwards
through DC sources behind the same kit buffers, which need no Icarus.

1.4 Trimmed gain fell 2.2 dB at ss_hot
--------------------------------------

The first core held gm1 times R(rsil) under an emulated trim, yet S21 at
4 GHz ran from 11.5 dB at ss_hot to 15.0 dB at ff_cold. The load was a low-Q
tank (Lsh resonating with about 220 fF at the cascode drain), so its
transimpedance did not rise with rsil as gm1 fell, and the follower lost
1.4 dB at ss_hot because gm3 follows the trimmed current down. The second
core puts a resistor across the tank so that the resistive part dominates,
and it was sized under the real trim criterion (the replica's current
difference over dv = iref Rref) rather than under gm1 R. The corner spread at
4 GHz came down to about 0.9 dB in the emulation.

1.5 First trim decision wrong at ss_cold
----------------------------------------

The first trim blocks switched the reference copies, the comparator reference
and the DAC bits on and off. Each switch kicked the weak-inversion mirror line
of bias_dac, where 0.3 mV is about 1% of every copy, and the DAC current needed
more than 100 ns to recover, so the first decision after search rose was wrong
at ss_cold. The Rref path now stays connected, the comparator reference is
dumped into vdd while idle, the DAC is cascoded and steers unused bits into
vdd, and a follower clamp with an RC filter on the reference cascode keeps the
comparator's sum node from pulling the mirror line. Every decision of the
settle sequence is right at the four corners and within a quarter of a step of
the trip at ss_cold and tt.

1.6 DAC compressed at code 15
-----------------------------

The first vbp unit (sg13_lv_pmos w=10u l=1u ng=2) needed 0.85 to 0.92 V of Vsg
at 100 uA, which left no room for a DAC cascode, and code 15 gave 121 to
150 uA in place of 160 uA at 1.08 V. The unit was widened sixteen times
(w=160u l=1u ng=16), which leaves 0.52 V above ground at ss_cold for the
cascoded DAC. Every code now lies within -3.5% to +2.7% of its ideal value at
1.08 V.

1.7 Trim spread over mismatch
-----------------------------

With four 8 um instances a side, the replica pair alone gave 5.3% of gm1 at
one sigma at ff_cold, and the total over 20 seeds came out between 3.8% and
5.0% depending on the draw, against a budget of 4.7%. The pair was doubled to
eight instances a side and the comparator ratio raised to 16, giving 2.4% at tt
and 2.8% at ff_cold over 20 seeds (2.3% and 2.7% over 60). Those figures came
from netlists with one instance a finger, which understate the kit's dl and dw
draws (section 1.23). The pair was later taken to 26 units a side, as
section 1.26 describes.

1.8 Cascode gates floating at RF
--------------------------------

When the core was first wired to bias_dac, S21 at 4 GHz fell from 13.1 dB in
the core's own bench to 6.7 dB in the macro. The core's bench had held vcas
with an ideal source, but bias_dac makes vcas from a current into rppd and a
diode, which is kiloohms at RF, so the gates of M2 and M4 followed the drain
swing through their overlap capacitance. A 4 pF cap_cmim from vcas to vss was
added inside the core. Since the core is drawn, the planted fault
(tests/faults/vcas_no_decoupling.patch) leaves the decap's bottom plate
unconnected in the schematic and the layout alike, so that LVS still matches
and the function row catches the floating vcas (9.63 dB at tt, extracted
core, signoff sim).

1.9 Search one code low after the core changed
----------------------------------------------

With the second core (M1 153 fingers, Mb 3 fingers on 55.1 ohm) the search
settled at code 5 at tt. The replica's source resistors were rescaled to
10.3 ohm (1.081 ohm times 153/16), and the comparator fraction a was raised
from 0.8925 to 0.903, which puts the trip at tt about half a code above
code 6. vcas was raised to 0.94 V at tt by lengthening xrcas to 11.3 um, as the
second core needs 0.95 V.

1.10 Follower sink in triode at slow MOS with bcs passives
-----------------------------------------------------------

At slow MOS, bcs passives, 105 C and 1.08 V the band floor read 10.93 dB at
code 8. M1's Vds margin of 90 mV was a lesser term: the sink Msk had 133 mV of
Vds against 273 mV of Vdsat, so it loaded the 50 ohm output. Msk was doubled
to 216 fingers (36 I_t) and Rsk cut to 10.2 ohm, so that its drop is about
0.1 V at the 8 mA of the slow, cold crossing. The lna bench now prints the
margins of M3 and Msk beside those of M1 and M2.

1.11 Wider follower sloped the band
-----------------------------------

M3 at 32 and 44 fingers raised S21 at 4 GHz by 1.5 to 1.8 dB but loaded the
series-peaked node, so the band sloped (14.6 dB at 3.1 GHz against 13.2 dB
at 4.85 GHz at tt) and, with the trim holding 4 GHz, the ss_hot floor fell.
M3 stays at 22 fingers, and the headroom of the slow, cold crossing comes
from Msk and Rsk.

1.12 Cin under the MIM size limit
---------------------------------

Cut to 3 pF, Cin moved S11 at ss_hot from -8.5 to -6.2 dB at the same Lg,
and still cost 0.44 dB of S11 and 0.07 dB of NF after Lg and C1 were
re-centred. Cin is 8.3 pF in one 74.5 um square MIM (5550 um2), under MIM.g.

1.13 Plate of Cc on the follower gate
-------------------------------------

With the MIM bottom plates estimated on the schematic (8.34 aF/um2), the
16.8 fF plate of Cc on g3 cost 0.53 dB of the ss_hot floor and 0.18 dB of NF,
and re-centring Lse recovered under 0.1 dB. Cfb and Cout were turned over, so
that their plates sit on fbc and on the follower source, where they cost
under 0.02 dB. Cc keeps its plate on g3, which stays the most sensitive node
of the core.

1.14 DAC scaled by finger width read 24% high
---------------------------------------------

I_nom was first raised to 150 uA by widening the DAC fingers to 23.76 um.
Every code came out 24% high, because the kit's model gives about 8% more
current a micrometre at the wider finger. The DAC keeps its 15.84 um finger
and is scaled by finger count (base 27, bits 3, 6, 12 and 24 fingers), and
the comparator copy xmcmp was moved to 16 fingers near the same width, with
its fraction set by simulation instead of by the width ratio.

1.15 Supply power over 14 mW at tt
----------------------------------

With Rpar at 130 ohm the function bench read 14.38 mW at tt. Every change
that flattens the ss_hot band lowers the gain per current, so the trim raises
I_t at tt, and a code step costs about 1.1 mW there. Rpar went back to
142 ohm and I_nom up to 150 uA, so that ss_hot rests on the code 0 rail with
gm above its target, which holds its floor and NF without current at tt.

1.16 Benches settled one code apart
-----------------------------------

With the trip near a code boundary the function bench settled at code 4 and
the lna bench at code 3. The comparator copy was scanned on the lna bench at
tt and set to 248.8 um, in the middle of code 2.

1.17 vcas copy in triode at -40 C and 1.08 V
--------------------------------------------

The PMOS copy of I_t that feeds vcas runs out of Vsd at -40 C and 1.08 V and
delivers about 19% less than I_t at the slow, cold crossing. It was left so,
because vcas then limits itself below the supply and M1 keeps 98 mV of
margin there, against 82 mV before.

1.18 Layout traps
-----------------

The kit's PCells and decks met the layout with the traps below, each fixed in
the layout scripts.

* The nmos PCell leaves every gate finger unconnected, so the scripts draw
  the poly bars and contacts.
* The PCell floors w/ng to 5 nm (285.1/18 gives 15.835 um), so gate
  extensions drawn at the unrounded height left 5 nm poly notches (Gat.b).
  The scripts round the same way.
* The rsil PCell has no bends, so every long rsil is a row of straight
  stripes in series, each with its own l. LVS adds them, and the extracted
  netlist carries the heads of every stripe (xrcas simulates about 2.5%
  high).
* A bent rppd read about 1.2 um longer a bend in LVS, so every rppd is drawn
  straight.
* PMOS PCells 0.5 um apart left a pSD notch (pSD.b), an L-shaped nwell left
  an nBuLay notch (NBL.b), and one ntap on a wide PMOS broke LU.a. The PMOS
  devices stand 1.0 um apart, the nwell is widened, and Msp has a tap on each
  side.
* A TopMetal1 tab stacked down onto its own MIM's bottom plate shorted vg to
  vss. Tab stacks are kept clear of the plates.
* Resistors placed by fixed offsets overlapped (fb shorted to lse_a). Every
  resistor is placed from the bounding box of the one before.

1.19 Rref read 5% high once drawn
---------------------------------

The first drawn gm_replica passed LVS, but its replica row read dv 5.2% high,
which would have moved the trip by about 1.5 codes. The rsil PCell has no
bends, so each half of Rref was drawn as eight stripes of 21.5 um, and every
stripe carries two heads of about 4.5 ohm at w = 1 um that the single 172 um
stripe of the schematic did not have. Each half is now eight stripes of
20.365 um in the schematic and the layout alike, which keeps it at 1.2 kohm.
The replica row (I(MRb) - I(MRa) of the drawn pair against the schematic's,
within 1%) caught it, which LVS could not, because resistor bodies are not
compared.

1.20 Comparator fault lost once the comparator was drawn
--------------------------------------------------------

The planted comparator fault was a width typo in the schematic of
gm_comparator (xmpbo 44 um for 40 um). With the comparator simulated from its
layout the patched schematic no longer reached any bench, so the fault would
have gone uncaught. The mirrors are single PCells whose fingers share one
width, so a width typo cannot be drawn. The fault is now a finger count,
patched in the schematic and the layout script alike and rebuilt with make
layout. The layout spreads the output's drain columns evenly by count, so
that the patched layout still matches. With N = 52 and the wider diodes of
section 1.28 the patch gives xmpbo eight fingers for four, and the settle bench at tt
reads code 0 and 10.43 dB at 4 GHz on a patched copy (signoff sim, merged
extracted netlists), against the 12.8 dB floor of s21_typical.

1.21 Logic bench assumed a gain that rises with code
----------------------------------------------------

Once the logic bench read the parameters of the four corners, it failed six
checks at ss_hot, where the model's gain falls from code 9 to code 15. The
transistors agree (S21 at 4 GHz of 16.20 dB at code 8 and 15.77 dB at code
15, model bench at ss_hot). Its cause at the top codes was not traced,
because the search rests on code 0 there. The search compares the replica's gm, which keeps rising
with current, so only the threshold sweep at tt needs a rising gain. The
bench now checks the rise at tt and a finite gain at every corner.

1.22 cmp read after strobe fell
-------------------------------

The first tester bench read cmp after strobe fell and always saw 0, because
the latch precharges and cmp returns low when strobe falls. trim_sar samples
cmp on that same edge, where the buffered cmp still holds. The tester bench
now reads cmp 2 ns before strobe falls, and the datasheet tells the tester to
do the same.

1.23 Band floor under 11 dB once each device drew its mismatch once
---------------------------------------------------------------------

With the fingers of each extracted device merged (section 4.3), the kit's
mismatch draws dl (2 nm) and dw (4 nm) once for each device, as it does for a
schematic device of many fingers. With one instance a finger those two draws
had been averaged over the fingers. On the merged netlists the band floor at
ss_hot read 10.99 dB at sample 5 of s21_band_ss_hot_mismatch (signoff sim of
the lna bench, 20 samples, design of commit dcc4c52), against 11.09 dB with
one instance a finger. ss_hot rests on code 0, where the trim cannot raise
gm1 any further. The vbp diode of bias_dac now has 22 fingers in place of
24, so that every 24-finger copy (into Mb, the core's follower sink and the
vcas diode) carries 12/11 I_t. The attempts are in section 2.5.

1.24 Layout builds collided in make -j
--------------------------------------

make -j4 all failed at bias_dac with "no PCell ptap1 in SG13_dev". The kit's
PCell library writes /tmp/bondpad_code_pre.py as it loads, so two KLayout
runs at once found the file half written. The Makefile draws the cells one
at a time (.NOTPARALLEL on layout and merged).

1.25 Parameter files named the merged cells schematics
------------------------------------------------------

signoff heads a configured netlist with 'CELL, extracted by the project' and
then the cell's name, where Magic's netlist had 'CELL, extracted by Magic'
on the line right above .subckt. model/characterise.py read only that line,
so the first parameter files written from merged netlists named every drawn
block a schematic. It now reads every comment line above .subckt, and a test
case holds the configured heading.

1.26 Replica drawn once a side on the merged netlists
-----------------------------------------------------

The merge of section 4.3 joins instances that share every terminal, so the
eight replica instances of each side, on one shared source resistor, became
one device of 16 fingers with one dl and dw draw. The replica then took about
nine tenths of the settled variance (section 4.2). The pair is now 26 units a
side of two fingers of M1's 4 um unit, drawn ABBA with dummies at both ends,
and each unit has its own source resistor (rsil, 92.2 ohm, the 1.206 ohm of
Ls scaled by 153/2) standing under it, so that the merged netlist keeps 26
draws a side. N rose with the fingers a side to 52, so the fraction a did not
move. Extraction renames the units' source nets, so the settle bench finds a
unit by its drain and gate. With mismatch in the pair alone, the replica
bench's I(MRb) - I(MRa) spreads 1.07% at one sigma at tt over 20 samples,
against 3.31% for the earlier pair (scratch configuration on the merged
netlists, not kept).

1.27 Replica row held to typed-in values
----------------------------------------

The row of gm_replica held the drawn pair to schematic currents typed into
benches/rfmeas.py, so a change of the pair left the row checking stale
numbers. `make replica-reference` now runs the replica bench on the
schematic at each corner of the block's configuration and writes
benches/replica_reference.txt, which says that it is generated and carries
a sha256 fingerprint of cells/gm_replica.spice and benches/replica_gm.sp.
The row fails, naming the target, when the file is missing, garbled, lacks
the corner or no longer matches its sources.

1.28 Replica cascode in triode at 1.08 V
----------------------------------------

With the 52-finger pair, side b carries about 2.7 mA near the trip. The
comparator's input diodes at 2080 um left the side b cascode xmcb 30 mV
into triode at ss_cold and 49 mV at ss_hot at the last strobe (settle bench,
which now prints the margins of both cascodes, merged extracted netlists).
MRb kept about 150 mV, so the current read was right, but the cascode no
longer isolated MRb's drain. Both diodes and both copies were doubled in
width (4160 um and 80 um, N still 52), which gives 26 mV at ss_cold, 21 mV
at ss_hot and 105 mV at tt with the codes unchanged. gm_comparator grew from
342 by 62 um to 635 by 62 um.

1.29 Model IIP3 the same at every code
--------------------------------------

The model held one cubic term a corner, taken at the settled code, while the
transistors' IIP3 moves by up to 6 dB over the codes at ss_hot, and the
agreement row compared S21 only at the settled code, a fit point at ss_hot.
The cubic term is now fitted like the gain and NF laws, from low power
sweeps at codes 0, 8 and 15 in the same ngspice run, and the model bench
compares S21 at all 16 codes and IIP3 at code 4, outside the fit (section
4.1).

1.30 NMOS wake-up switch off at ss_cold
--------------------------------------

The switch across Rbias was first an NMOS with its gate at vdd. vg sits at
0.53 to 0.64 V over the corners, so at ss_cold, 1.08 V, the switch has
0.45 V of gate drive against a threshold raised by its source at vg, and a
10 um device read 311 kohm (op of a lone switch on the kit's corner models,
vg from the settle bench of the sign-off run of commit 5875406), far above
the 10 kohm that it must bypass. A PMOS with its gate pulled to vss and its
well on vdd reads 1.8 to 2.8 kohm at 20 um at all four corners, so XMwake is
a 40 um PMOS (0.9 to 1.4 kohm, 10 to 15 ns with the gate node's 10.7 pF).

1.31 An undriven en put the macro in standby
--------------------------------------------

ngspice does not flag a node that only a bridge reads, and it read the new
en input as 0. A logic-only deck without a source on en let active fall one
clock after done, before the function bench's burst. Every bench that runs
the logic now drives en (benches/rfbench.py, macro_cards).

1.32 Slack group with a space in its name
-----------------------------------------

The max delay on en adds an OpenSTA path group named "path delay", which the
flow's slack reader took for an unreadable line, so the flow's figures
failed although the flow was clean. The reader now takes a group name of
several words, with tests of a report where that group is the worst at one
corner and not at the other.

1.33 Macro vss vias over the blocks' rings
------------------------------------------

The macro's first DRC run gave 159 V1.a, 159 M2.c1 and 732 V1.b errors along
the bottom of the blocks, where the vss stacks of the assembly script put
Via1 cuts over the blocks' own rings, which carry Via1 cuts of the core's
Metal2 vss strap. The stacks' cuts now stay outside the blocks' outlines and
only Metal1 and Metal2 reach over the rings.

1.34 Standby read at the bench's wait
-------------------------------------

On the merged extracted blocks at tt the standby current fell from 0.88 uA
0.5 us after active fell to 0.52, 0.39 and 0.36 uA at 1, 2 and 3 us (scratch
deck of the blocks' netlists at code 2, active from a PWL source). The flat
part, 0.30 uA at tt, is the off-state leakage of the 864 um sink Msk under
the follower M3, whose gate stays at vdd through Rg3. The falling part is
pref in bias_dac, whose diode charges its own gate towards vdd in
subthreshold once xcutpsink opens, so its current falls about as 1/t. The
standby rows therefore read the current 2 us and 3 us after active falls,
and the flat row bounds their difference to 0.1 uA. With the vsk pull-down
off its net (the planted fault standby_vsk_open), the standby bench reads
5.46 uA at 2 us and 3.73 uA at 3 us at tt.

1.35 Wake bench too slow with a continuous tone
-----------------------------------------------

The first wake bench ran a continuous 4 GHz tone for 1.1 us and had not
finished after 25 minutes at tt on one thread (the blocks' merged
extractions), beyond CI's budget. Bursts of 3 ns every 20 ns took 14
minutes and read 142 ns of wake-up at tt (signoff sim of the wake bench at
tt, merged extraction of the macro, reltol 1e-4). Each burst costs about
8 s on one thread at reltol 1e-4 and 3 s at 1e-3, against 48 s for the
whole search. The bench now runs 2.5 ns bursts every 20 ns at reltol 1e-3,
each read over its last nanosecond. At 1e-3 the burst gain reads about
0.15 dB under 1e-4 (12.77 against 12.92 dB at tt, scratch run of the same
deck), before standby and after it alike, and the last burst of every
record so far lands within 0.05 dB of the reference.

1.36 Layout traps of the standby devices
----------------------------------------

The cut switches of bias_dac stand over their copies' cascodes, each taking
the cascode drain on a short Metal3 riser and giving the output riser at the
drain column where the copy's output left before, so no output line grew.
The first DRC run found pSD.b between the last xmvg unit and the vbp pull-up
(0.5 um, moved to 1 um) and a Metal3 notch where xcutpsink's output riser came
0.57 um from xmpref's drop of the same net (the switch moved to the first
drain column). LVS then failed once, because the Metal2 active line started
right of the moved switch's gate. In lna_core the wake-up PMOS sits in its own
well between Rbias and the M1 array, and its drains add 6.1 fF of wiring to
M1's gate (54.7 to 60.8 fF, Magic's extraction of lna_core), 4.9 fF of it to
vg through the interleaved drain and source columns. With its own off-state
capacitance, 19.0 fF at 4 GHz at tt (.ac of the extracted switch with its
gate at vdd and both sides at 0.6 V), the switch adds about 25 fF to M1's
gate, against about 1.4 pF of M1 itself.

1.37 Gain overshoot on wake
---------------------------

With a continuous 4 GHz tone on the blocks' merged extractions (scratch deck,
code held at 2, active and wake from PWL sources), the gain overshoots by up
to 1.37 dB about 100 ns after active rises, then settles within 0.5 dB
156 to 164 ns after it at tt, ss_hot and ss_cold. The cascode drains of the
reference copies sit at vss behind their open cut switches, and the step
when the switches close kicks the iref line, so vbp dips and vg overshoots
for that time. Opening the wake switch costs at most 0.18 dB, which decays
through Rbias. The wake-up stays well inside 500 ns, so no device was
resized. A PMOS pull-up of pref, gated like the vbp pull-up, would also
remove the falling tail of the standby current (section 1.34). It was not
added, because the flat row holds at every corner and crossing without it.

1.38 Whole macro woken in 100 ps at the first instant
-----------------------------------------------------

The first clean-clone CI run with the standby mode (commit 534486e) failed
the lna bench of signoff/lna_core.toml at ff_cold with "timestep too small"
on the supply 6 ps into the search transient. The d_cosim outputs read 0 at
the transient's initial point, so the initial solution had the macro in
standby, and trim_sar's reset value raised active a bridge delay later,
waking every block within the bridge's 100 ps edge with vdd already up. The
per-finger extraction at ff_cold could not follow that step, while the
merged netlists did. A supply ramp in the search transient ran that deck
through, but in the next CI run (commit 2a091ab) two of the 20 samples at
tt_108_hot stopped on "time reversal in Icarus Shim VPI", ngspice stepping
back over an instant that d_cosim had already passed to Icarus, so the ramp
was dropped. The d_cosim wrapper now gives active inverted and a bridge with
swapped levels turns it back, so the bridges' first-point 0 reads as active
high, trim_sar's reset value, and the macro is awake from the initial
solution on.

1.39 Power-up search two codes low at ss_cold
---------------------------------------------

Every bench applied iref as a DC source from the first instant, and the
function bench ramped vdd alone, so the bias lines started at their operating
point and no bench ran the datasheet's power-up step. The power-up bench
ramps vdd and iref together from zero in 20 ns. With rst_n released 200 ns
later, as the datasheet then gave, the search at ss_cold settled on code 3,
against code 5 with the bias settled (signoff sim of the power-up bench at
ss_cold on the macro's extraction, commit bfa5325). The cause is the filter on the gate of the
comparator reference's cascode, 92 kohm and 4 pF from the iref line. With
rst_n held low (scratch deck of that bench at ss_cold), ncasc sat 407 mV
under its final value at 0.2 us, 92 mV at 1 us, 13.5 mV at 2 us and 2.0 mV
at 3 us, a time constant of about 0.52 us. The iref line itself
was 5.3 mV low at 1 us. The same deck with rst_n released 0.5 and 1.0 us
after the ramp settled on code 4, and after 1.5 and 2.0 us on code 5.

No circuit was changed. The datasheet now asks for rst_n to be held low for
3 us after vdd and iref have reached their values, and the power-up bench
releases it then. signoff sim at commit 06142dc gave the settled code at the
four corners (2, 5, 0 and 7), with vg at the end of both searches within
8 uV, and make powerup-mismatch at the same commit gave it at ss_cold over
20 samples, whose settled codes run from 3 to 6, with vg within 6.2 uV in
each sample, so the two runs of a sample share their mismatch draw. The
power-up bench runs at every crossing in make crossings (section 3). The
row powerup_code holds the code at the four corners, and
powerup_code_slow_cold at the other slow crossings at -40 C.

2. Attempts at Missed Limits
============================

The band floor (s21_band) and the band noise figure (nf_band) were missed at
ss_hot, both at the 4.85 GHz band edge, until the third attempt. Each attempt
is listed with the figures that it reached.

2.1 Attempt 1: first core
-------------------------

The first core used a low-Q tank load (Rload 78 ohm with Lsh 2.7 nH) and a
bleeder. Under an emulated trim that held gm1 R(rsil), ss_hot reached S21
11.04 dB at the band edge and NF 4.40 dB, but S21 at 4 GHz spread from 11.5 dB
(ss_hot) to 15.0 dB (ff_cold), which the settled window of 11 to 15 dB could
not hold with mismatch. The cause is described in section 1.4.

2.2 Attempt 2: resistive load
-----------------------------

The second core put a 139 ohm rsil across the drain tank, removed the bleeder
and was sized under the replica's own criterion. The corner spread at 4 GHz
fell to about 1 dB. On the whole macro (trim loop on transistors) ss_hot
settled at code 1 and read S21 10.85 dB and NF 4.63 dB at the band edge.
Raising the load to 142.5 ohm centred tt at 12.99 dB and moved ss_hot to
10.95 dB and 4.61 dB (signoff run of the macro, schematic). The residual is
the follower, whose gm3 follows the trimmed current down at ss_hot, and the
droop of the band edge.

2.3 Attempt 3: noise-matched input and flatter band edge
--------------------------------------------------------

The third pass kept the topology and the trim and moved the input match
towards the noise match (Lg 1.905 to 1.65 nH, the input DC block doubled to
hold S11 at 3.1 GHz), cut the series strap of Lsh from 10.3 to 3.1 ohm, raised
Rse to 1.09 kohm with Lse at 5.484 nH for less droop at 4.85 GHz, raised the
feedback resistors for less noise, and took M3 down by two fingers to hold tt
at 13.1 dB. Tried and dropped on the way: more follower current (raises tt
1.7 times as fast as the ss_hot floor, since the sink follows I_t at every
corner), a larger M3 or Rpar (the same), a larger M2 (NF fell to 4.26 dB but
the band edge fell under 11 dB and S11 rose to -8.05 dB) and fewer M4 fingers.
The lna bench then read ss_hot at 11.17 dB band floor and 4.37 dB NF, with S11
at -8.49 dB, the corner that binds all three. Both rows are met in the
sign-off run, with margins of 0.17 dB and 0.13 dB.

2.4 Margin before drawing, on the schematic
-------------------------------------------

The drawn core was to keep at least 0.5 dB on the S21 floor, 0.2 dB on NF and
0.5 dB on S11 at its worst corner. The figures below are S21 floor, NF and
S11 in dB. Attempts 1 and 2 ranked the changes on a scratch deck that held
gm1 R(Rpar) at its tt value in place of the search. Attempt 3 is the lna
bench on the schematic.

=======  ================================================  =====================  ====================
Attempt  Change                                            tt                     ss_hot
=======  ================================================  =====================  ====================
1        M3 32 fingers, Msk 184, Rsk 18 ohm, Cin 3 pF      11.81 / 4.06 / -8.30   9.67 / 5.25 / -7.15
2        M3 22, Msk 216, Rsk 10 ohm, Cin 8.3 pF, Rpar 130  12.38 / 3.19 / -11.01  11.53 / 4.07 / -9.09
3        I_nom 150 uA by finger count, Rpar 142, coils     12.36 / 3.35 / -10.73  12.25 / 3.89 / -9.36
=======  ================================================  =====================  ====================

Attempt 2 drew 13.5 mW at tt. Attempt 3 kept 1.20 dB on the floor (ff_cold),
0.61 dB on NF and 1.36 dB on S11 (ss_hot) on the schematic, with ss_hot on the
code 0 rail and gm above its target.

2.5 Margin on the extracted core
--------------------------------

Drawn and extracted, the core lost most of that margin at the 4.85 GHz edge:
at the schematic's coils the ss_hot floor read 9.85 dB and tt 11.09 dB
(signoff sim, lna bench, extracted lna_core and bias_dac). The attempts to
win it back are listed below with the ss_hot floor, each with S21 at 4 GHz at
tt held inside 12.8 to 13.2 dB.

=======  ==============================================================  ===============
Attempt  Change                                                          ss_hot floor
=======  ==============================================================  ===============
1        Lsh and Lse re-centred                                          10.78 dB
2        all four coils on a 54-point grid                               11.00 dB
3        Cc redrawn at 1.5 and 1.0 pF, coils re-centred (scratch copy)    11.11 dB
4        follower moved under Cc, lse_b and g3 feeds shortened, coils    11.25 dB
=======  ==============================================================  ===============

Attempt 4 kept the coils that the design still has (Lg 1.65, Ls 0.48, Lsh
4.9 and Lse 5.4 nH). It kept 0.25 dB on the floor at ss_hot (11.09 dB at the
worst of 20 mismatch samples), 0.22 dB on NF (4.28 dB) and 0.65 dB on S11. Rse at 600 or 1400 ohm, Rpar at 125 ohm
and M3 at 16 fingers each read lower. A DC-coupled follower (Cc and Rg3
removed, lse_b tied to g3) read 11.60 dB at ss_hot on an edited extracted
netlist, not a drawn layout, but costs the sink 57 mV of margin at ss_cold,
which the slow, cold crossing (60 mV) does not have.

The extracted capacitance of the sensitive nets is compared below with the
ceilings that the schematic's sensitivity gave (Lsh re-centred, ceilings
together over the schematic's 10 fF wire estimates).

=======  ================  ==============  ===================================
Net      Extracted (fF)    Ceiling (fF)    Largest part
=======  ================  ==============  ===================================
lse_a    36.0              60              20.3 to casc (M2's own stripes)
casc     115.2             50              77.6 to ls (M1's own stripes)
lg_b     54.7              35              27.1 to vss (gate bar fringe)
g3       30.2              26.8            23.9 to vss (Cc's bottom plate)
=======  ================  ==============  ===================================

casc, lg_b and g3 exceed their ceilings. Most of casc and lg_b belongs to
the PCells' own stripes and gate bars, which routing does not change.

Once each device drew its mismatch once (section 1.23), the floor at ss_hot
fell to 10.99 dB at the worst of the 20 samples. Three more attempts were
run with the lna bench on the merged netlists (signoff sim, ss_hot, 20
samples, and at tt and the ss_hot_bcs crossing for the side effects):

=======  ==============================================================  ===============
Attempt  Change                                                          ss_hot floor
=======  ==============================================================  ===============
5a       Lg, Lsh and Lse swept about their values                        11.04 dB
5b       xmvg 108 and 112 fingers, Mb's current alone raised             above 11 dB
5c       vbp diode 22 fingers, so every copy carries 12/11 I_t            11.64 dB
=======  ==============================================================  ===============

5a gained 0.05 dB at best: a smaller Lg took S11 at ss_hot to -8.2 dB, and a
larger Lse took S21 at 4 GHz at tt over 13.2 dB. 5b raised M1's current but
not the follower's, whose sink is a copy of vbp, so the search settled lower
at the crossings and the floor at ss_hot_bcs fell to 10.65 dB. 5c raises
every copy together and is the design. It reads 11.85 dB at ss_hot without
mismatch and 11.64 dB at the worst of the 20 samples (sample 7), with NF at
4.09 dB and S11 at -8.81 dB; the lowest floor of the four corners is now
tt's, 11.60 dB. The 0.5 dB margin on the floor is met at every corner. A 21
or 20-finger diode raised S21 at 4 GHz at tt over 13.2 dB or left the search
on code 0 at tt.

2.6 Trim centring and the hot end of the band
---------------------------------------------

The trim range was to be re-centred so that the typical part settles at code
4 or lower, the band flattened to 1 dB of ripple at every corner, and every
corner and crossing held over 20 samples with 0.3 dB to spare. The figures
are floor / ripple / S21 at 4 GHz / NF in dB from the lna bench on the merged
extracted netlists (signoff sim, no mismatch unless stated).

=======  ========================================================  ===========================  ===========================
Attempt  Change                                                    tt                           ss_hot
=======  ========================================================  ===========================  ===========================
1        vbp diode 28 fingers (6/7 I_t a copy), old coils          11.74 / 1.48 / 13.22 / 3.51  10.04 / 2.06 / 12.07 / 4.70
2        coils Lg 1.7, Lsh 5.3, Lse 4.4 nH, a = 1.067, 28 fingers  12.12 / 0.94 / 13.06 / 3.31  10.34 / 1.92 / 12.18 / 4.38
3        diode scanned from 22 to 28 fingers with those coils      in the table below           in the table below
=======  ========================================================  ===========================  ===========================

Attempt 1 (commit 9fec912) put tt on code 4 and ss_hot on its trip instead
of above it. At 105 C with wcs passives R(Rpar) is 1.41 times tt's, so the
trim gives 29% less gm1. The drain tank narrows with it, the follower loses
1.4 dB more than at tt (-7.6 against -6.2 dB from g3 to the output), and NF
follows gm1, so ss_hot missed both s21_band and nf_band. Between attempts 1
and 2, core changes were tried on edited merged netlists with held codes and
not taken: Rse at 0.3 to 3 times, C1, Cc, Msk at 0.6 to 1.6 times, M3 at 22
to 40 fingers, M2 at 24 to 80 fingers with M4 at a tenth, Rfb1 and Rfb2 at
0.8 and 1.25 times, Rpar at 1.03 to 1.07 times and a DC-coupled follower.
None took ss_hot's ripple under 1.6 dB or its floor over 10.5 dB at code 0,
and the flatter sets for tt needed the DC coupling, which leaves the sink of
the slow, cold, bcs crossing 43 mV. Attempt 2 (commit c55d545) tunes the
drain lower and peaks g3 above the band, which flattens tt, ss_cold and
ff_cold to 1 dB or less, and raises a so that tt keeps 13.06 dB.

Attempt 3 held those coils and scanned the vbp diode. Every hot corner with
typical or wcs passives rests on code 0, where the trim cannot act, so the
code 0 current sets both the least floor (ss_hot and typical MOS at 1.08 V
and 105 C) and the most gain (fast MOS at 1.32 V, 105 C, wcs):

=======  ==========  ====================  ====================  ==============================
Diode    tt code     ss_hot floor / NF     tt_108_hot floor      ff_132_hot_wcs S21 at 4 GHz
=======  ==========  ====================  ====================  ==============================
28       5           10.34 / 4.38          not run               13.06
26       4           10.10 / 4.46          not run               13.61
25       3           10.40 / 4.36          not run               13.89
24       3           10.69 / 4.26          not run               14.17
23       2           10.99 / 4.17          not run               14.45
22       2           11.29 / 4.07          10.99                 14.73
=======  ==========  ====================  ====================  ==============================

Every row keeps a = 1.067. At 28 fingers the raised a also lifted ss_hot to
code 1. Only the 22-finger
diode holds ss_hot's floor over 11 dB, and a 21-finger diode would take the
fast, hot, wcs crossing to about 15.0 dB. At code 0 the gain of that crossing
lies 1.66 dB over ss_hot's: 1.0 dB is the process at one current, and
0.65 dB the supply, because the vcas copy is in triode at 1.08 V (section
1.17) and M1's current rises 7% with its Vds from 1.08 to 1.32 V. With
ss_hot's 1.85 dB of ripple that leaves about 0.25 dB of the 11 to 15 dB
window for the margins at both ends. The design keeps the 22-finger diode,
with the typical part on code 2 (within the code 4 or lower that the
centring allows) and a = 1.083, which puts tt's trip in the middle of code 2
(tt stays on code 2 for xmcmp fingers from 15.975 to 16.525 um; 16.25 um is
drawn).

With that design (commit a3bffc9), over 20 samples: the floor reads 11.50 dB
at tt, 12.12 at ss_cold, 11.08 at ss_hot and 11.86 at ff_cold at the worst
sample, so every corner holds 11 dB but ss_hot keeps 0.08 dB, not the 0.3 dB
aimed for. ss_hot's ripple stays at 1.85 dB, and typical MOS and passives
at 1.08 V and 105 C read 10.99 dB without mismatch and 10.80 dB at the worst
of 20 samples, under 11 dB. Both stand in signoff/pending. A trip that rises
with temperature, or a code 0 current that does not rise with the supply,
would open the hot end. Neither was built: Rref and Rpar are both rsil, so
a degeneration of the replica in rsil cancels its own tempco, and the
kit's other resistors move the trip the wrong way.

2.7 Trim spread
---------------

gm1 R(Rpar) was aimed at 2.5% at one sigma at tt and ff_cold over 20
samples. With the 8-unit pair merged into one draw a side it read 4.1% at
tt. The 26-unit pair (section 1.26) cut the replica's own share to 1.1%, and
the figure to 3.6% at tt and 3.0% at ff_cold with the trip near a code edge
(commit 4abfdc5). With the trip centred in code 2 it reads 3.1% at tt and
2.6% at ff_cold (commit a3bffc9). The rest is the code step (about 6% of
gm1 R(Rpar) at tt's code, which the search truncates) and M1's own dl draw,
which the trim does not see (1.9% at a fixed code). 3% is therefore carried
into the worst-sample margins, and the row gm1_rpar_spread stands in
signoff/pending.

3. Crossings
============

The lna, standby, wake and power-up benches run outside CI at every crossing
of the specification's ranges (make crossings: ss, tt and ff MOS, 1.08 and 1.32 V,
-40 and 105 C, wcs and bcs passives, tt with typical passives at the four
supply and temperature ends, and iref 10% off at four corners), from the
corners of signoff/crossings.toml, on the extraction of the drawn macro. S21
and NF are the worst over 3.1 to 4.85 GHz. The standby current is bound at
tt alone, so at the crossings it is only printed.

.. Table crossings, generated by doc/make_tables.py from a sign-off run: edit the generator.

The lna bench gives the figures below at each crossing, in the runs of make crossings at commit 06142dc.

.. list-table::
   :header-rows: 1

   * - Run
     - Code
     - S21 min (dB)
     - S21 4 GHz (dB)
     - Ripple (dB)
     - NF max (dB)
     - S11 max (dB)
     - gm1 R(Rpar)
   * - ss_108_cold_wcs
     - 5
     - 12.66
     - 13.46
     - 0.80
     - 2.61
     - -11.01
     - 10.64
   * - ss_108_cold_bcs
     - 11
     - 11.83
     - 12.39
     - 0.56
     - 2.65
     - -11.77
     - 9.83
   * - ss_108_hot_wcs
     - 0
     - 11.12
     - 12.97
     - 1.94
     - 4.14
     - -9.00
     - 11.40
   * - ss_108_hot_bcs
     - 3
     - 11.28
     - 12.43
     - 1.17
     - 4.01
     - -9.72
     - 10.13
   * - ss_132_cold_wcs
     - 3
     - 12.52
     - 13.36
     - 0.84
     - 2.70
     - -10.95
     - 10.16
   * - ss_132_cold_bcs
     - 8
     - 12.00
     - 12.59
     - 0.59
     - 2.67
     - -11.95
     - 9.59
   * - ss_132_hot_wcs
     - 0
     - 11.97
     - 13.77
     - 1.87
     - 3.97
     - -9.26
     - 12.21
   * - ss_132_hot_bcs
     - 2
     - 11.58
     - 12.70
     - 1.13
     - 4.03
     - -9.83
     - 10.15
   * - tt_108_cold_wcs
     - 4
     - 12.42
     - 13.22
     - 0.81
     - 2.68
     - -10.81
     - 10.25
   * - tt_108_cold_bcs
     - 10
     - 11.91
     - 12.46
     - 0.55
     - 2.66
     - -11.69
     - 9.67
   * - tt_108_hot_wcs
     - 0
     - 11.56
     - 13.34
     - 1.86
     - 4.00
     - -9.03
     - 11.93
   * - tt_108_hot_bcs
     - 2
     - 11.22
     - 12.34
     - 1.14
     - 4.05
     - -9.57
     - 9.93
   * - tt_132_cold_wcs
     - 3
     - 12.54
     - 13.38
     - 0.84
     - 2.72
     - -10.85
     - 10.15
   * - tt_132_cold_bcs
     - 8
     - 12.06
     - 12.65
     - 0.60
     - 2.68
     - -11.84
     - 9.58
   * - tt_132_hot_wcs
     - 0
     - 12.32
     - 14.05
     - 1.80
     - 3.87
     - -9.26
     - 12.62
   * - tt_132_hot_bcs
     - 1
     - 11.25
     - 12.36
     - 1.12
     - 4.18
     - -9.55
     - 9.64
   * - ff_108_cold_wcs
     - 3
     - 12.39
     - 13.20
     - 0.82
     - 2.71
     - -10.82
     - 10.24
   * - ff_108_cold_bcs
     - 8
     - 11.83
     - 12.37
     - 0.54
     - 2.71
     - -11.72
     - 9.48
   * - ff_108_hot_wcs
     - 0
     - 12.26
     - 13.99
     - 1.82
     - 3.80
     - -9.21
     - 12.97
   * - ff_108_hot_bcs
     - 1
     - 11.30
     - 12.41
     - 1.14
     - 4.05
     - -9.58
     - 10.02
   * - ff_132_cold_wcs
     - 2
     - 12.38
     - 13.22
     - 0.85
     - 2.79
     - -10.74
     - 9.91
   * - ff_132_cold_bcs
     - 7
     - 12.02
     - 12.63
     - 0.61
     - 2.71
     - -11.82
     - 9.49
   * - ff_132_hot_wcs
     - 0
     - 12.93
     - 14.64
     - 1.77
     - 3.70
     - -9.43
     - 13.58
   * - ff_132_hot_bcs
     - 0
     - 11.14
     - 12.26
     - 1.14
     - 4.25
     - -9.46
     - 9.46
   * - tt_108_cold
     - 7
     - 12.40
     - 13.07
     - 0.66
     - 2.62
     - -11.32
     - 10.20
   * - tt_108_hot
     - 0
     - 10.84
     - 12.32
     - 1.54
     - 4.21
     - -9.10
     - 10.21
   * - tt_132_cold
     - 5
     - 12.32
     - 13.05
     - 0.73
     - 2.69
     - -11.32
     - 9.83
   * - tt_132_hot
     - 0
     - 11.49
     - 12.94
     - 1.49
     - 4.13
     - -9.27
     - 10.65
   * - tt_iref_low
     - 3
     - 11.86
     - 12.84
     - 0.99
     - 3.41
     - -10.08
     - 9.86
   * - tt_iref_high
     - 1
     - 12.05
     - 13.02
     - 0.98
     - 3.35
     - -10.16
     - 10.09
   * - ff_cold_iref_low
     - 9
     - 12.07
     - 12.68
     - 0.60
     - 2.70
     - -11.84
     - 9.56
   * - ss_hot_iref_high
     - 0
     - 11.75
     - 13.56
     - 1.89
     - 3.94
     - -9.19
     - 12.25

The standby and wake benches of the same runs give the figures below.

.. list-table::
   :header-rows: 1

   * - Run
     - Standby (uA)
     - Change (uA)
   * - ss_108_cold_wcs
     - 0.114
     - 0.036
   * - ss_108_cold_bcs
     - 0.103
     - 0.032
   * - ss_108_hot_wcs
     - 1.914
     - 0.039
   * - ss_108_hot_bcs
     - 1.915
     - 0.039
   * - ss_132_cold_wcs
     - 0.115
     - 0.036
   * - ss_132_cold_bcs
     - 0.104
     - 0.032
   * - ss_132_hot_wcs
     - 2.170
     - 0.039
   * - ss_132_hot_bcs
     - 2.170
     - 0.039
   * - tt_108_cold_wcs
     - 0.131
     - 0.041
   * - tt_108_cold_bcs
     - 0.119
     - 0.037
   * - tt_108_hot_wcs
     - 7.037
     - 0.035
   * - tt_108_hot_bcs
     - 7.042
     - 0.035
   * - tt_132_cold_wcs
     - 0.133
     - 0.041
   * - tt_132_cold_bcs
     - 0.121
     - 0.037
   * - tt_132_hot_wcs
     - 7.967
     - 0.035
   * - tt_132_hot_bcs
     - 7.973
     - 0.035
   * - ff_108_cold_wcs
     - 0.155
     - 0.042
   * - ff_108_cold_bcs
     - 0.143
     - 0.039
   * - ff_108_hot_wcs
     - 22.466
     - 0.032
   * - ff_108_hot_bcs
     - 22.513
     - 0.032
   * - ff_132_cold_wcs
     - 0.162
     - 0.043
   * - ff_132_cold_bcs
     - 0.150
     - 0.038
   * - ff_132_hot_wcs
     - 25.332
     - 0.031
   * - ff_132_hot_bcs
     - 25.384
     - 0.031
   * - tt_108_cold
     - 0.125
     - 0.038
   * - tt_108_hot
     - 7.039
     - 0.035
   * - tt_132_cold
     - 0.128
     - 0.039
   * - tt_132_hot
     - 7.969
     - 0.035
   * - tt_iref_low
     - 0.393
     - 0.036
   * - tt_iref_high
     - 0.393
     - 0.036
   * - ff_cold_iref_low
     - 0.149
     - 0.038
   * - ss_hot_iref_high
     - 1.915
     - 0.039

.. list-table::
   :header-rows: 1

   * - Run
     - Code
     - Wake-up (ns)
   * - ss_108_cold_wcs
     - 5
     - 81
   * - ss_108_cold_bcs
     - 11
     - 281
   * - ss_108_hot_wcs
     - 0
     - 181
   * - ss_108_hot_bcs
     - 3
     - 121
   * - ss_132_cold_wcs
     - 3
     - 141
   * - ss_132_cold_bcs
     - 8
     - 81
   * - ss_132_hot_wcs
     - 0
     - 201
   * - ss_132_hot_bcs
     - 2
     - 161
   * - tt_108_cold_wcs
     - 4
     - 121
   * - tt_108_cold_bcs
     - 10
     - 281
   * - tt_108_hot_wcs
     - 0
     - 181
   * - tt_108_hot_bcs
     - 2
     - 141
   * - tt_132_cold_wcs
     - 3
     - 141
   * - tt_132_cold_bcs
     - 8
     - 81
   * - tt_132_hot_wcs
     - 0
     - 201
   * - tt_132_hot_bcs
     - 1
     - 181
   * - ff_108_cold_wcs
     - 3
     - 121
   * - ff_108_cold_bcs
     - 8
     - 61
   * - ff_108_hot_wcs
     - 0
     - 181
   * - ff_108_hot_bcs
     - 1
     - 161
   * - ff_132_cold_wcs
     - 2
     - 142
   * - ff_132_cold_bcs
     - 7
     - 102
   * - ff_132_hot_wcs
     - 0
     - 181
   * - ff_132_hot_bcs
     - 0
     - 181
   * - tt_108_cold
     - 7
     - 61
   * - tt_108_hot
     - 0
     - 181
   * - tt_132_cold
     - 5
     - 121
   * - tt_132_hot
     - 0
     - 201
   * - tt_iref_low
     - 3
     - 161
   * - tt_iref_high
     - 1
     - 161
   * - ff_cold_iref_low
     - 9
     - 102
   * - ss_hot_iref_high
     - 0
     - 181

The power-up bench of the same runs gives the codes below.

.. list-table::
   :header-rows: 1

   * - Run
     - Wait (ns)
     - Settled code
     - Code after power-up
   * - ss_108_cold_wcs
     - 3000
     - 5
     - 5
   * - ss_108_cold_bcs
     - 3000
     - 11
     - 11
   * - ss_108_hot_wcs
     - 3000
     - 0
     - 0
   * - ss_108_hot_bcs
     - 3000
     - 3
     - 3
   * - ss_132_cold_wcs
     - 3000
     - 3
     - 3
   * - ss_132_cold_bcs
     - 3000
     - 8
     - 8
   * - ss_132_hot_wcs
     - 3000
     - 0
     - 0
   * - ss_132_hot_bcs
     - 3000
     - 2
     - 2
   * - tt_108_cold_wcs
     - 3000
     - 4
     - 4
   * - tt_108_cold_bcs
     - 3000
     - 10
     - 10
   * - tt_108_hot_wcs
     - 3000
     - 0
     - 0
   * - tt_108_hot_bcs
     - 3000
     - 2
     - 2
   * - tt_132_cold_wcs
     - 3000
     - 3
     - 3
   * - tt_132_cold_bcs
     - 3000
     - 8
     - 8
   * - tt_132_hot_wcs
     - 3000
     - 0
     - 0
   * - tt_132_hot_bcs
     - 3000
     - 1
     - 1
   * - ff_108_cold_wcs
     - 3000
     - 3
     - 3
   * - ff_108_cold_bcs
     - 3000
     - 8
     - 8
   * - ff_108_hot_wcs
     - 3000
     - 0
     - 0
   * - ff_108_hot_bcs
     - 3000
     - 1
     - 1
   * - ff_132_cold_wcs
     - 3000
     - 2
     - 2
   * - ff_132_cold_bcs
     - 3000
     - 7
     - 7
   * - ff_132_hot_wcs
     - 3000
     - 0
     - 0
   * - ff_132_hot_bcs
     - 3000
     - 0
     - 0
   * - tt_108_cold
     - 3000
     - 7
     - 7
   * - tt_108_hot
     - 3000
     - 0
     - 0
   * - tt_132_cold
     - 3000
     - 5
     - 5
   * - tt_132_hot
     - 3000
     - 0
     - 0
   * - tt_iref_low
     - 3000
     - 3
     - 3
   * - tt_iref_high
     - 3000
     - 1
     - 1
   * - ff_cold_iref_low
     - 3000
     - 9
     - 9
   * - ss_hot_iref_high
     - 3000
     - 0
     - 0

.. End of table crossings.

At ff_108_cold_bcs, ff_132_cold_bcs, tt_108_cold and tt_132_cold the search
settles one code lower than in the runs of make crossings at commit 9174dcd,
whose search transient began with the macro waking from standby in its
first instant (section 1.38). The difference was not traced further.
ff_132_cold_bcs, which has the conditions of ff_cold, now settles
on code 7 as ff_cold does. The cold crossings hold 0.5 to 0.8 dB of ripple
and settle inside the range, the slow, cold, bcs crossing on code 11. Every crossing at 105 C with
typical or wcs passives rests on code 0. Typical MOS and passives at 1.08 V
and 105 C hold the least floor, and the fast, hot, wcs crossing the most
gain, and both are rows of signoff/crossings.toml over 20 samples. Before
the macro was drawn, the settle bench over 20 samples (signoff sim at commit
a3bffc9, the blocks' own extractions) read 12.13 to 12.89 dB at
ss_132_hot_bcs, the crossing of the lowest S21 at 4 GHz. On the macro the
nominal floor at tt_108_hot fell from 10.99 to 10.84 dB, and no other
crossing went under 11 dB. The crossing rows of the clean-clone CI run of
commit d2a5531 read 10.63 to 11.06 dB at tt_108_hot over 20 samples, and
14.48 to 14.84 dB of settled S21 at ff_132_hot_wcs, 0.16 dB inside the
ceiling. At ss_hot, which is the crossing ss_108_hot_wcs, the band floor
over 20 samples fell to 10.90 dB on the macro (11.08 dB on the blocks' own
extractions), so that project row is now open.

The standby current, bound at tt alone, reaches 25 uA at fast MOS, 1.32 V
and 105 C, all of it leakage: the reading 1 us later differs by at most
0.043 uA at any crossing. The wake-up is at most 281 ns, at slow or typical
MOS, 1.08 V, -40 C and bcs passives, where the search settles on code 10 or
11. make standby-mismatch at commit 8f4ad8c reads the standby current at tt
over 20 samples at 0.390 to 0.396 uA, with 0.035 to 0.036 uA between its two
readings, and the wake-up at ss_hot over 20 samples at 181 to 201 ns.

The power-up search, with rst_n released 3 us after vdd and iref arrive,
reaches the settled code at every crossing, from code 0 at the hot
crossings with typical or wcs passives to code 11 at the slow, cold, bcs
crossing. In the run of make crossings at commit 06142dc the wake bench at
ss_108_cold_bcs ran over its own 15 minute limit on ngspice, with eight
crossings running at once on 8 cores, and gave no figure. It was run again
alone (signoff sim at the same commit), beside the last crossings of the
grid, and read 281 ns in 14.8 minutes, so that bench sits at its limit there
and its time-out is a wall-clock limit that a busier machine can trip. Its
figure in the table above is from that second run.

4. Model and Trim Blocks on the Extracted Layouts
==================================================

4.1 Model
---------

The model bench fits the gain and noise laws at codes 0, 8 and 15. a3/a1 must
not move by more than 10% when a sweep's top point is dropped. An early
sweep of 10 to 40 mV incident (-30 to -18 dBm) reached towards compression
and gave a3/a1 of -90.4 /V^2 at tt, against -86.0 /V^2 from a low sweep, so
the cubic term is taken from -42 to -30 dBm.

The cubic term was first one number a corner, taken at the settled code.
The transistors' IIP3 bends more than once over the code range at the slow
corners. A study outside the bench (one ngspice run a corner at commit
9b142b9: the search, then at every code sp, noise and four tones from -42 to
-30 dBm on 5 ns transients, read from 2 to 4 ns) gave, in dBm from code 0 to
code 15:

=======  ===========================================================================================
Corner   Transistor IIP3, codes 0 to 15 (dBm)
=======  ===========================================================================================
tt       -8.3 -8.1 -7.9 -7.6 -7.3 -7.0 -6.7 -6.4 -6.2 -6.1 -5.9 -5.9 -6.0 -6.2 -6.6 -7.0
ss_cold  -8.8 -8.5 -8.2 -8.0 -7.7 -7.6 -7.6 -7.8 -8.4 -9.2 -10.0 -10.8 -11.3 -11.4 -11.1 -10.2
ss_hot   -10.3 -10.0 -9.9 -9.9 -10.2 -10.6 -11.0 -11.3 -11.2 -10.6 -9.6 -8.2 -6.7 -5.3 -4.7 -5.0
ff_cold  -5.6 -5.3 -5.1 -4.8 -4.6 -4.3 -4.1 -3.8 -3.6 -3.3 -3.0 -2.8 -2.5 -2.3 -2.1 -2.0
=======  ===========================================================================================

Laws through codes 0, 8 and 15 were compared against those figures. Every
quadratic (a3/a1 or IIP3, in x or in code) missed code 4 at ss_hot by 1.2 to
2.6 dB, and 1/(a3/a1) in x by 9.5 dB. IIP3 in dBm as a straight line in x
between neighbouring fit codes cannot overshoot the fitted values and keeps
code 4 within 0.84 dB at every corner (ss_cold the worst), and every code
within 1.8 dB (ss_cold, code 12). That law is the model's. Where a3/a1 would
change sign between two fit codes, a3/a1 itself runs in a straight line
through zero.

The model bench now runs one search, sp at all 16 codes, noise at the fit
codes, a low sweep of three tones (-42, -36 and -30 dBm on 3 ns, read from 2
to 3 ns on the fixed 2 ps step) at codes 0, 4, 8 and 15, and the compression
sweep at the settled code. Against a 3 to 5 ns window the shorter one moves
IIP3 by at most 0.07 dB. model_agreement reads the largest S21 error over
the 16 codes: 0.253 dB at ss_hot (code 3) at commit c044a6d, where the settled
code alone had read under 1e-6 dB. The project row iip3_model_code4 holds the
model's IIP3 at code 4 within 1 dB of the transistors'. The bench takes
about 105 s a corner, against about 75 s with one cubic term. IIP3 less P1dB
lies near 10 dB, against 9.6 dB for a pure cubic.

4.2 Settled spread with the drawn trim blocks
---------------------------------------------

The settle bench was run over the 20 samples of s21_settled with the same
seeds in three views: gm_replica and gm_comparator as schematics (signoff
sim at commit 037ee16 with lna_core and bias_dac extracted, the Rref of the
replica still one stripe a half), every block extracted with one instance a
finger (the sign-off run of commit d07b8ca), and every block extracted with
its fingers merged and the 22-finger vbp diode (signoff sim at the commit
that adopted it). The spreads of S21 at 4 GHz are listed below in dB.

=======  ===========================  ===========================  ===========================
Corner   Schematic trim blocks        Extracted, one a finger      Extracted, merged
=======  ===========================  ===========================  ===========================
tt       12.53 to 13.60, sigma 0.288  13.00 to 13.75, sigma 0.185  12.38 to 13.73, sigma 0.327
ss_cold  12.83 to 13.82, sigma 0.286  13.26 to 13.80, sigma 0.193  12.57 to 14.18, sigma 0.358
ff_cold  12.52 to 13.18, sigma 0.214  12.72 to 13.18, sigma 0.162  12.22 to 13.55, sigma 0.352
ss_hot   not run                      13.03 to 13.32, sigma 0.084  13.58 to 13.95, sigma 0.102
=======  ===========================  ===========================  ===========================

The view with one instance a finger understated the spread: it averaged the
kit's dl and dw draws over the fingers of each device (section 1.23). The
merged view draws them once a device, as the schematic does, and its spread
is as wide as the schematic's or wider (0.352 against 0.214 dB at ff_cold). The merged spread stays inside the 11 to 15 dB
of s21_settled at every corner, with 0.82 dB to spare at ss_cold.

The replica's share was measured by make mismatch-share, which runs the
same bench on the merged netlists with the kit's mismatch switched off
(mm_ok=0) on every device of the blocks left out (signoff/crossings.toml,
signoff sim, 20 samples, same seeds):

=======  ===========================  ===========================  ===========================
Corner   Every block                  gm_replica alone             Every block but gm_replica
=======  ===========================  ===========================  ===========================
tt       12.38 to 13.73, sigma 0.327  12.35 to 13.71, sigma 0.417  12.91 to 13.30, sigma 0.115
ff_cold  12.22 to 13.55, sigma 0.352  12.17 to 13.54, sigma 0.368  12.58 to 13.16, sigma 0.127
=======  ===========================  ===========================  ===========================

The drawn replica takes most of the settled spread: alone it gives a sigma
of 0.42 dB at tt and 0.37 dB at ff_cold, against 0.12 and 0.13 dB from all
the other blocks together, so about nine tenths of the variance is the
replica's. Twenty samples leave a sigma uncertain by about 16%, which is why
the replica alone reads above every block together at tt. The replica's
part is the random mismatch of MRa, MRb and their rsil loads; the kit's
model holds no gradient, so the common-centroid array earns nothing in these
figures. ss_hot rests on code 0, where the trim does not act and the spread
is the core's and Mb's, and it was not run in this study.

The study first had a configuration of its own; it now shares
signoff/crossings.toml, whose netlist folder make mismatch-share sets. After
that change the gm_replica-alone view at tt and the ss_hot_bcs crossing were
run again (signoff sim) and gave the figures above to the digits shown; the
other views were not run again.

With the 26-unit replica, the wider comparator diodes, the coils of
section 2.6 and the trip centred in code 2, the settle bench of the
clean-clone CI run of commit 5875406 reads S21 at 4 GHz from 12.48 to
13.51 dB at tt, 12.95 to 13.77 at ss_cold, 12.90 to 13.27 at ss_hot and
12.50 to 13.03 at ff_cold over the 20 samples.

4.3 Run time
------------

With one MOS instance a finger (1191 in the macro, against about 150 in the
schematics) the settle bench at tt took 82 s, 73 s of it in the transient
(7893 iterations over 2537 time points, 63 s of that in device evaluation),
and the clean-clone CI runs of commits bd2e044 and 1232323 took 33.9 and
29.7 minutes on 8 cores. A looser reltol of 1e-3 only halved the bench and
was not used.

layout/merge_fingers.py now joins the parallel fingers of each device in
the netlist that `signoff extract` writes: fingers of the same model, gate,
bulk, width and length on the same pair of source and drain nets become one
instance of m fingers with the mean of their junction areas and perimeters,
so m times each is their sum; a mirrored finger joins its twin with its
drain and source sides swapped. The four blocks then have 93 MOS instances,
against 1185. signoff
matches each merged netlist against its schematic before it runs it. At tt
and code 2 the AC sweep of the merged netlists gave the same operating point
and S21 within 1e-8 dB of the per-finger netlists, in 1.07 s against 8.0 s.
An earlier merge, whose script was not kept, had read 14.42 dB at 4 GHz
against 13.13 dB; its fault was not traced. The settle bench now takes about
12 s a sample on one core.

The clean-clone CI run of commit 0b25c66 (`.ci/run` with an empty HOME)
passed in 418 s (7.0 minutes) on 8 cores: 245 s for the rows of the macro,
42 s for its planted faults and 72 s for the row of lna_core, whose own
configuration still has signoff extract one instance a finger. Every
configuration ended SIGNOFF PASS, so the 30 minutes that CI aims at hold
with room to spare.

The rows added since (the band floor over 20 samples at every corner, the
model bench at all 16 codes with four power sweeps, and the two rows of
signoff/crossings.toml over 20 samples) took the clean-clone CI run of
commit 5875406 (`.ci/run` with an empty HOME) to 24.0 minutes on 8 cores,
inside the 30 minutes that CI aims at. The spec check of uwb_lna took
911 s of it.

The clean-clone CI run of commit a1c26e7, with the power-up rows added,
took 72.0 minutes on 8 cores, well over the 30 minutes that CI aims at.
Its spec check of uwb_lna took 2926 s, against 21.6 minutes reported for
the run of commit 9c17c6c, and its bench runs added up to about 330
minutes on one core: 104 for the 84 lna runs (55 to 102 s each), 97 for the
81 settle runs, 49 for the model bench, 45 for the wake bench and 10.5 for
the power-up bench at the four corners. The settle bench at tt took 130.6 s
at commit aef6280, before the power-up bench, and 128.8 s at commit
a1c26e7 (signoff sim, both at once on the same machine), so the benches
that were there before run no slower. No earlier commit's whole CI run was
repeated on this machine, so the cause of the longer run was not found.

5. Bench Notes
==============

The kit's resistors were checked once with .noise at ss_hot (105 C), each
w = 1 um and l = 10 um, read open-circuit through a noiseless load. The
output noise density against 4 k T R gives the noise temperatures below, so
each kind makes thermal noise at the circuit's temperature and the NF
measurement needs no correction for them.

=======  ===========  ======================  =================
Kind     R (ohm)      Noise (V per root Hz)   Temperature (K)
=======  ===========  ======================  =================
rsil     108.5        1.505e-9                378.2
rppd     2935         7.829e-9                378.1
rhigh    15533        1.796e-8                376.0
=======  ===========  ======================  =================

The 50 ohm ports of the sp benches are silent in .noise, and ideal resistors
follow the circuit's temperature. A matched 6 dB attenuator therefore reads
F = 1 + (L - 1) T / 290 at -40 C and 105 C to 0.5%, which the project's own
test checks on every CI run.
