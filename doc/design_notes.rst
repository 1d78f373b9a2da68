.. ----------------------------------------------------------------------------
.. design_notes.rst  Design failures met while building Orcet
.. ----------------------------------------------------------------------------

========================
Orcet design notes
========================

Each note below records a failure met in simulation while the first cut was
built, with its cause and the fix that was made. Every figure is from a
schematic (transistor) simulation of an earlier revision of the cell. Where a
note names a bench, the figure comes from that bench run with ``signoff sim``
at the corner given. Otherwise it comes from a development deck of the cell
alone, run in ngspice at that corner, which is not kept in the repository.

1 Sequencer
===========

1.1 Latches mapped without their reset
--------------------------------------

An ``always_latch`` with an asynchronous reset was mapped by Yosys onto
reset-less ``dlhq`` cells with the reset folded into the gate pin, which skewed
the gate timing. The latches are now instanced as ``dlhrq`` and ``dllrq``
cells.

1.2 Runt pulse on LATCH2 at power-down
--------------------------------------

An enable flop clocked on the rising edge raced with that same edge when
ENABLE fell and left a runt of about 0.2 ns on LATCH2. ENABLE is now captured
in a latch that is transparent while CLK is low, so the phase-1 gating is
settled before the edge.

1.3 No operating point at ss_cold
---------------------------------

The latch loops stopped the transient operating point of ``sequencer`` with
"timestep too small". The bench ramps VDDD from 0 V with RESET_N low and starts
with ``uic``.

1.4 Early fall and amplify delay out of range
---------------------------------------------

In ``sequencer``, with a ``dlygate4sd2`` the early fall of PHxE reached 0.64 ns at ss_cold
(limit 0.6 ns), and with five ``dlygate4sd3`` cells the input-switch phase
rose only 1.45 ns after the other parity's LATCH at tt (limit 1.5 ns). A
``dlygate4sd1`` and a chain of six ``dlygate4sd3`` gave 0.25 to 0.57 ns and
1.68 ns or more at every corner, but the chain then set the non-overlap gap
too, which was 2.48 ns at ss_cold against a 2 ns limit.

1.5 Input switch closing onto a floating output
-----------------------------------------------

The next parity's input switch (PHxS) rose with the amplify phase, and its
comparator clock fell, which resets the StrongARMs, as PHxE rose. Both came
while the driving stage's output floated between PHS falling and RA_EN
rising, and at ss_cold the reset kicked stage 1's output from 0.85 V to
1.43 V. PHxS now rises from a detector on the driven PHA and CLR nets, two
delay cells after either parity starts driving, and LATCHx falls as PHxS
rises. In the ``sequencer`` bench PHxS rises 0.84 to 1.34 ns and LATCHx
falls 0.95 to 1.61 ns after RA_EN or CLR over the three corners (limit
0.5 ns).

1.6 Input switch and comparator clock at the end of sampling
------------------------------------------------------------

The first reordered sequencer raised LATCHx 0.25 ns before its own PHxS fell,
and a second one let PHxS fall 0.06 ns after PHxE with LATCHx 0.19 ns later.
In ``stage1`` at tt the stage common mode then moved by 19.8 mV and 33.6 mV
(row stage1_cm, 2 mV), with the low output at 0.267 V and 0.282 V (row
stage1_span_low, 0.254 V). Runs of ``stage1`` with only these two edges moved
showed that PHxS must fall about 0.35 ns after PHxE, so that the bottom-plate
switches are off before the input switch opens, and that LATCHx must rise at
least 0.1 ns after PHxS, so that the StrongARMs' kickback finds the input
switch open (1.0 mV and 0.7 mV). PHxS now falls with the late copy of PHxE,
0.29 to 0.59 ns after it, and LATCHx rises three gates after PHxS, 0.12 to
0.30 ns later (row sequencer_latch_after_s).

1.7 Non-overlap gap against amplify delay
-----------------------------------------

The gap (PHA rising after the other phase falls) and the delay from LATCH to
PHA come from the same CLK edge through kit delay cells, which are 1.4 to
1.9 times slower at ss_cold than at ff_hot. With LATCH 0.5 ns or more after
PHxE (note 1.6) and PHA 1.5 ns after LATCH at ff_hot, PHA comes at least
2.7 ns after PHxE at ss_cold, and with PHx falling at most 0.6 ns after PHxE
the gap cannot stay under 2.0 ns there. The attempts below were run on a
scratch edge deck of the mapped sequencer at a steady clock, except the first
and the last (``sequencer`` bench).

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Change
     - ss_cold
     - ff_hot
   * - First cut
     - gap 2.48 ns
     - amplify 1.72 ns
   * - Chain of eight ``dlygate4sd3`` from the inverted clock, PHA tapped at
       five, LATCH off the PHxE net
     - gap 2.06 ns
     - amplify 1.44 ns
   * - LATCH from the PHxE gate node through a strong inverter
     - gap 2.04 ns, phases 0.18 ns apart
     - amplify 1.56 ns
   * - Inverter inside the chain, RA_EN from the PHA gate
     - gap 2.03 ns
     - amplify 1.61 ns
   * - PHxS and LATCH fall taken from the driven outputs, chain of five
     - gap 2.02 ns
     - amplify 1.60 ns
   * - The same with a weak PHxE driver (every row met, but LATCH before
       PHxS, note 1.6)
     - gap 1.94 ns, early fall 0.56 ns
     - amplify 1.60 ns, early fall 0.24 ns
   * - PHxS one gate after PHxE and LATCH from PHxS (every row met, but
       PHxS too early, note 1.6)
     - gap 1.98 ns
     - amplify 1.53 ns
   * - PHxS with the late copy of PHxE, chain trimmed by a ``dlygate4sd1``,
       ``dlygate4sd2`` or ``dlygate4sd3``
     - gap 2.19, 2.25, 2.45 ns
     - amplify 1.39, 1.44, 1.62 ns

The last, with a ``dlygate4sd3``, met every sequencer row at the three
corners except the gap at ss_cold (2.45 ns).

The ratio that matters is that of each delay between ff_hot and ss_cold. A
``dlygate4sd3`` rises 1.38 times and falls 1.47 times slower at ss_cold,
while plain gates, ``dlygate4sd1`` and a weak stage into a large gate slow
2.2 to 2.4 times. Delay of the second kind placed ahead of PHxE moves PHx
and LATCH together, so PHA must follow it by the same amount at ff_hot,
through the chain. For 0.4 ns of it at ff_hot, PHx moves about 0.9 ns later
at ss_cold while the chain grows only 0.57 ns, and the gap closes. The third
attempt held PHxE back by the NAND3 into an ``inv_16`` and by a NOR2 with
tied inputs into the ``inv_16`` driver and a spare ``inv_4`` load, made the
chain one ``dlygate4sd3`` longer and late a ``dlygate4sd1``. The turn and
amplify inverters were the smallest, and the amplify tap took the NAND3 input
next to the output, because plain delay on the PHA path costs twice as much
at ss_cold as at ff_hot. The second settle cell was dropped to stay under
2,000 MOS. CLR1 was cut by started_f, because cut by started_q it ended
before the later PH2E and PH2S followed it 0.02 ns after PH2E at the start of
the second clock. The attempts below were run on the scratch edge deck or the
``sequencer`` bench at ff_hot and ss_cold.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Change
     - ss_cold
     - ff_hot
   * - ``inv_16`` PHxE driver
     - gap 2.32 ns
     - amplify 1.57 ns
   * - NAND3, ``inv_16``, NOR2 with tied inputs and ``inv_16``, chain one
       ``dlygate4sd3`` longer
     - gap 2.12 ns, early fall 0.62 ns
     - amplify 1.60 ns
   * - The same with late from a ``dlygate4sd1``
     - gap 2.18 ns
     - amplify 1.66 ns
   * - Second settle cell dropped, spare ``inv_16`` load on the slow node
     - gap 1.81 ns, early fall 0.62 ns
     - amplify 1.30 ns
   * - Spare load an ``inv_4``
     - gap 1.95 ns, early fall 0.58 ns
     - amplify 1.55 ns

The last met every sequencer row at the three corners, with the gap at
1.72 ns (tt), 1.95 ns (ss_cold) and 1.69 ns (ff_hot), in 322 MOS. PHxS fell
0.35 ns after PHxE at tt (0.38 ns before), which is still the spacing that
note 1.6 asks for. In the whole converter, though, it failed: in the CI run
of e691393, ``adc_steps`` at ss_cold gave a wake error of 16 LSB and a step
error of 22 LSB, with stages 4 to 6 and the flash stuck at their top
decisions, and ``adc_record`` at tt gave 38.2 dB against 46.6 dB before. The
cause is not isolated, and the stage benches, which drive tt edges from
sources, did not show it. The sequencer is back to the previous version
(304 MOS, gap 2.45 ns at ss_cold), and the gap row stays open after this
third attempt. At the crossed corners the third attempt gave a
gap of 2.68 ns at ss_hot (3.02 ns in use), and at ff_cold an amplify delay
of 1.06 ns (1.20 ns in use) and PHxS 0.43 ns after RA_EN, under the 0.5 ns
row, because the dropped settle cell shortened that path. The
``dlygate4sd3`` chain is 1.30 times slower at ff_hot than at ff_cold, while
the plain gates ahead of LATCH are only 1.10 times slower, so no delay from
these cells holds both temperature crossings.

1.8 Input-switch pulse in an asynchronous reset
-----------------------------------------------

With PHxS taken from the late copy of PHxE, an asynchronous reset in the
middle of a burst pulsed PH1S 0.19 ns after a CLR glitch, and the ``logic``
bench's check that PHxS rises 0.5 ns after RA_EN or CLR failed once there.
Nothing that is converted is sampled inside a reset, and the bench's idle
check holds every output low 1 ns into it, so that check now runs while
RESET_N is high, as the checks on PHx falling already did. The design was
not changed for it.

2 Comparators, flash and bias
=============================

2.1 Threshold moving with common mode
-------------------------------------

A shared tail, or one tail for each pair, moved the threshold by 26 to 28 mV
for 60 mV of common-mode error at ss_cold, from the square law at low
overdrive. Each input device now has its own triode tail that degenerates it,
which gives 0.1 to 4.9 mV over the corners (``comparator``).

2.2 Hysteresis from the output latch
------------------------------------

A NAND SR latch loading the StrongARM's internal nodes directly changed their
load with the stored state, and a 2 mV input of the opposite polarity never
decided. Inverters now isolate the core from the latch.

2.3 Slow decision at ss_cold
----------------------------

The decision took 1.5 to 2.0 ns at 1.08 V and -40 C, because the core hovers
near mid-rail and the NOR latch raised its output through two PMOS in series.
Each output is now driven from both core nodes with a weak keeper, and the
inputs are 8/0.4 um with 2/1 um tails, which gives 1.09 ns.

2.4 Incomplete reset
--------------------

A 0.3 um reset PMOS in a short reset window left the internal nodes part
charged, so the threshold depended on the previous decision. The reset devices
are now 0.5 um wide.

2.5 Kickback on the ladder taps
-------------------------------

Kickback pulled the flash thresholds in to about +-240 mV and the stage
thresholds to +-110 mV. A 1 pF cap_cmim on each tap brings them back to about
+-310 mV and +-150 mV.

2.6 Shared dead-zone node in the bias
-------------------------------------

With one string for both parities, the other parity's edge drooped a held
step line from 0.33 V to 0.21 V at ff_hot right at the sampling instant. Each
parity now has its own string.

2.7 Tail channel charge under the latch at ff_hot
-------------------------------------------------

In ``stage1`` at ff_hot the latch NMOS of stage 2's L comparator saw 1.56 V
drain to source (1.71 V scaled, against 1.65 V) in every period. When LATCH
fell, the four 2/1 um tails turned off faster than their channels drained, and
their charge pulled the tail and cross-coupled sources to -0.15 to -0.23 V
while the decided node sat at VDDA. Stage 2's input switch closing just
before LATCH2 fell added the kick of the stage-1 output. Tails of 2.5/0.5 um,
which leave a quarter of the channel charge, brought the stress under the
row. The shift for 60 mV
of common mode rose to 6.6, 15.2 and 3.2 mV at tt, ss_cold and ff_hot (limit
20 mV), and fell from 23.4 to 12.3 mV at ff, 1.08 V, 105 C. Figures from
``comparator`` and replays of the recorded stage-2 inputs, on the schematic.
In the whole converter, though, ``adc_steps`` at ss_cold then gave 223 where
245 is ideal at full scale, with stages 4 to 6 and the flash stuck at their
top decisions (22 LSB), while the stage benches at ss_cold were met. Runs at
ss_cold with one change of this revision undone at a time put it on the
tails: with 2/1 um tails the codes came back to 244 and 19 (2 LSB), with the
DAC-logic stack order undone nothing changed, and with the wire estimates
put back the codes came to 244 but one step stayed 15 LSB off. The tails are
back at 2/1 um and the stress row is open again. Why the shorter tails break
the back end at ss_cold is not found yet.

2.8 Kickback onto a floating stage output
-----------------------------------------

``adc_record`` at tt fell to 43.7 dB on the schematic (CI run of 2228fd6).
Every code of that record more than 0.8 LSB from the fitted sine had a last residue of about 0.47 to 0.51 V and a
flash count one short, and with an ideal flash count the same stage decisions
gave 50.0 dB. Read against ideal residues, stage 1 switched at 0.11 to
0.16 V as designed, but stages 2 to 6 switched at 0.23 to 0.41 V and the
flash above 0.51 V, against 0.15 V and 0.30 V. A stage's ringamp is switched
off with PHA, about 0.2 ns before the next stage's LATCH rises, so the output
floats while the next stage decides on it. As the tails of that stage's two
comparators turn on, the channels of their eight 8/0.4 um input devices draw
charge from the floating output: at tt, -0.18 V in, o1p and o1n fell from
0.668 and 0.430 V to 0.381 and 0.216 V within 0.4 ns of LATCH2, so the
difference under decision shrank from 0.238 to 0.165 V. Stage 1's own
comparators sit on the driven input, and the ``comparator`` bench drives its
inputs through 50 ohm, so neither showed it. Two StrongARMs on a floating
input of 25 to 60 fF reproduced thresholds of 0.20 to 0.32 V (schematic
deck outside the project, on branch record at 6fa0113). This also fits
note 2.7, where shorter tails drew more charge and left the back end at its
top decisions. The three schematic changes suspected first (wire estimates
removed, DAC-logic stack order, ringamp sizes on the drawing grid) changed no
decision in a nine-level converter run on the schematic at tt (outside the
project, on branch record).

Each StrongARM now has two 4/0.4 um NMOS dummies with their gates on INP and
INN and their sources and drains on LATCHD, a local two-inverter copy of
LATCH, so the dummies return about the charge that the input devices draw.
The floating-input deck then gives thresholds of 0.14 to 0.16 V at tt, 0.16
to 0.20 V at ss_cold and 0.12 to 0.14 V at ff_hot (schematic, on branch
record at 07cc240). In the whole converter on the schematic ``adc_record``
gives 50.5 dB at tt and ``adc_steps`` at ss_cold 0 LSB of wake error and
1 LSB of step error, against 5 and 2 LSB, and the converter draws 0.874 mW
against 0.865 mW (CI run of 6d1af71). Each stage output carries about 50 fF
more while LATCH is low. Stage 6 still reads 0 at a 0.25 V residue at
ss_cold and the flash still misses at 0.44 to 0.50 V, so full scale reads
244 for 245 there (schematic, on branch record at 07cc240).

3 Ringamp and MDAC
==================

3.1 Rail-to-rail limit cycle
----------------------------

The first INV1 (stacked 1 um devices at 5 uA) integrated too slowly, about
1.8 GHz of gain-bandwidth, and INV2 switched the output devices fully on and
off, so the output cycled from rail to rail. INV1 is now stacked 1.8/3.6 um at
L = 0.5 um (15 uA, about 3.2 GHz), both INV2 are skewed and diode-loaded to
lower their gain, and the output pair is 3 um / 1.5 um.

3.2 Common-mode shift of -20 mV
-------------------------------

Pulling the boosted gate down dragged the booster's plates and its source,
which moved X by 4 to 10 mV at the end of refresh, and wide F-join and
F-to-X switches injected charge onto F. The booster is referred to the
dead-zone line, the refresh switches are minimum size, and the F-join and
F-to-X switches are 0.15/0.13 um and 0.6/0.13 um.

3.3 Dead-zone step absorbed by the refresh
------------------------------------------

The bias cell drops DZP in about 0.15 ns, before the refresh switches open,
so that step was absorbed, while DZN rises with a 3 ns time constant. X then
locked 1.4 to 1.8 mV above trip and the common mode moved by 3.5 to 4.7 mV.
Each step now reaches its injection capacitor through a 2 ns RC inside the
ringamp, so it lands after the refresh switches have opened.

3.4 Clear failing at ss_cold
----------------------------

With the autozero booster referred to DZP, which is 0 V during a clear, the
boosted gate reached only about 1.0 V, INV1 was not autozeroed and the wake
sample was 48 mV off in common mode. The booster now takes a line that is
DZP during PHSE and DZN during CLR.

3.5 Overstress in the bootstrap
-------------------------------

At ff_hot the booster's bottom plate went to -0.44 V at the start of a boost
(1.9 V across the switch devices), and the node between the pull-down and its
cascode collapsed before the gate did (1.5 V drain-source). A device gated by
the clock now holds the bottom plate at the source, the cascode is stronger
than the pull-down below it, and a PMOS holds the middle node at VDDA while
the gate is boosted.

3.6 Slow large steps at ss_cold
-------------------------------

With a 0.15 um output NMOS and its gate limited to 0.75 V, 0.6 V steps were
28 to 70 mV short after 20 ns. The output pair is now 3 um / 1.5 um.

3.7 Ringing into a purely capacitive load
-----------------------------------------

Stage 2 and the stage-6 copy rang at 100 to 150 mV into 200 fF to ground.
The first dummy load put 1 kohm of rppd in series with its capacitors. That
resistor was a guess, and it is now replaced by a copy of the mdac's input
half-circuits (note 3.10).

3.8 Supply stress while the stage output floats
-----------------------------------------------

Stage 1's output reached 1.6 to 1.74 V between PH1S falling and RA_EN1
rising, while it floated and stage 2's input switch closed and its
comparators reset, which put stress_v at 1.69 to 1.80 V against 1.65 V. The
sequencer now holds the next parity's input switch and comparator reset until
RA_EN has risen (note 1.5). The ``stage1`` bench, with its phases moved to
that order, gives stress_v of 1.59 V at tt and 1.60 V at ss_cold, and the
largest excursion of the floating outputs and X (figure float_mv) is 6.2 to
7.5 mV. The stress figure now covers every MOS of stages 1 and 2, taken from
the simulated netlist by ``measure``, and at ff_hot it is 1.71 V, from the
reset NMOS of stage 2's L comparator while its input rails on the overrange
sample. The row stays listed in ``signoff/pending``.

3.9 Ringamp rework for ss_cold
------------------------------

The second attempt at lock over the corners kept the diode-clamped INV2 and
resized the ring: INV1 at twice the width, CDZ 5 fF, CINJ 2 fF, INV2 four
times wider and an output pair of 2 um / 1.5 um. With 8 mismatch samples in
``ringamp`` it drifted 0.42 to 0.44 mV at tt, 1.26 to 1.98 mV at ss_cold and
0.52 to 0.57 mV at ff_hot (limit 0.5 mV), against 41 mV at ss_cold for the
first cut. It draws 61.5 uA a ringamp at tt against 30.5 uA, which puts the
converter near 1.1 mW against the 1.0 mW power row, and its dead-zone residue
computed from A1, k and INV1's drain overlap is 3.6 to 8.3 mV against a
1.0 mV budget. The variants tried on the way, at ss_cold on a shortened
bench, were a full-swing skewed INV2 (limit cycles of 150 to 270 mV), INV1 at
four times the width (0.41 to 0.57 mV, at 60 uA for INV1 alone), INV1 at
twice the width with CDZ 10 fF (188 mV), larger or mirrored output NMOS
(oscillation of 36 to 209 mV at ff_hot) and INV2 at twice the width (1.8 to
2.0 mV at ss_cold, 30 mV oscillation at ff_hot). The dead-zone sweep
(``make sweep-deadzone``, doc/deadzone_sweep.txt) found no injection
capacitor at which ss_cold locks, so no VOS range holds at every corner.

The committed sweep (doc/deadzone_sweep.txt and .png, two samples a point, the
two largest steps) was run on this attempt, with INV1 twice as wide, and not
on the ringamp in use.

The ringamp in use takes every change of this attempt except the INV1 width,
which stays at the first cut's to keep the power row. In ``ringamp`` with 8
samples (the CI run) it drifts 0.37 to 0.75 mV at tt, 1.87 to 4.59 mV at
ss_cold and 0.39 to 2.99 mV at ff_hot, and the converter draws 0.862 mW at
tt. The first cut's sizes, run in the same bench with the
new stage-6 dummy, oscillate at 34 to 265 mV at every corner.

3.10 Dummy load for stage 6
---------------------------

A first copy of the mdac input network held both Cf bottoms at one shared
trip node, which left each half's common mode unloaded, and stage 2 rang at
230 to 520 mV. Each half now has its own hold. A second version enabled its
trip inverters only on PHSE, 2.2 ns before the input switch closed, and
stage 2 drifted 58 to 104 mV. The inverters now run on RA_FEN, as INV1 does.
In ``ringamp`` the flash and the dummy draw 218 to 220 fC over a window where
a real stage input draws 139 to 146 fC.

3.11 Refresh booster slow to recover at ss_cold
-----------------------------------------------

The ringamp's refresh booster shared the bootswitch cell, whose weak bottom
plate pull-down left the plate high through the 0.5 ns between a clear and
the next refresh at ss_cold. The boosted gate then reached only 0.85 V and
INV1 was not autozeroed, which left X 1.8 to 3.1 mV off in the first window.
The ringamp now has its own booster, ``raboost``, whose pull-down is
0.5/0.13 um, and X is within 0.1 mV there. The mdac's input boosters still
use the weak pull-down.

3.12 DAC-control stack node below VSS
-------------------------------------

With the comparator mended (note 2.7), the worst device in ``stage1`` at
ff_hot was the PHA-gated top NMOS of the NAND that makes DAB from PHA and LB:
1.51 V drain to source (1.65 V scaled). When L rose while PHA was low, LB fell
fast and coupled the floating stack node to -0.19 V under a DAB held at VDDD.
PHA now sits at the bottom of each of the four NMOS stacks (DAB, DBB, UAB,
UBB), so the stack node is charged high through the decision input and is
not kicked below VSS.

3.13 Bootstrap bottom plate below VSS
-------------------------------------

With notes 2.7 and 3.12 applied, the worst device in ``stage1`` at ff_hot is
the pull-up of the MPT gate in stage 2's N input booster, at 1.6545 V scaled
against 1.65 V. When CK rises, MPT dumps the capacitor's top plate into the
switch gates, and the bottom plate, held at S only by the 0.3 um MBC, follows
the top plate down to -0.2 V and takes Q with it. A stronger MBC holds the
plate, but it also changes how far the switch gates are boosted, and with it
the stage common mode:

.. list-table::
   :header-rows: 1

   * - MBC
     - Stress at ff_hot
     - stage1_cm at tt, ss_cold, ff_hot
   * - 0.3 um (in use)
     - 1.6545 V
     - 1.73, 1.70, 2.35 mV
   * - 0.5 um
     - 1.6303 V
     - 1.85, 3.78, 1.54 mV
   * - 1 um
     - 1.7089 V (MPT)
     - not run, 1.03 mV at ff_hot

No width holds both rows at every corner, so MBC stays at 0.3 um and both
rows are listed in ``signoff/pending``. Figures from ``stage1`` on the
schematic, without mismatch.

3.14 Dead-zone step still arriving during amplification
-------------------------------------------------------

The third attempt at lock over the corners traced the drift that remains
(note 3.9) on the worst samples. At ss_cold the output slews on MCN for about
10 ns while VA sits on the ground rail, INV1 needs 8 ns to bring VA back, X
undershoots its trip point by 6.5 mV, and the output then creeps back on a
weakly-on MCP (CP 0.59 to 0.62 V of 1.08 V), still 1.5 to 4.6 mV inside the
last 5 ns. At ff_hot, stage 2 rings with a 2 ns period, 100 mV at first and
1 to 3 mV at the end, with both output devices partly on. Neither is a
sustained limit cycle. The dead-zone step, meant to land 2 ns after the
refresh, lands far later: at ss_cold the bias tap reaches 0.13 V of its 0.26 V
when PHA rises and 0.25 V only after 15 ns, through the 37 kohm of the string
tap and the 0.15/10 um NMOS that stands in for the ringamp's RC, and at
ff_hot the line still rises 18 mV inside the measured window. The lock point
follows the step, and vos_mv, read 2 ns after the refresh, shows about a
quarter of the final dead zone. Variants run on single worst samples (CINJ
3 fF, CDZ 3.5 and 2.5 fF, INV1 0.8 um long, weaker off-side INV2 diodes,
MRDP and MRDN 3 or 5 um long, CDZ 6 fF) each met one corner at the cost of the
other, and none was kept. A step that settles before PHA at every corner,
from a stiffer tap or a ringamp RC that does not slow at ss_cold, is the next
change to try. CINJ is at the smallest drawable MIM (1.15 um), so VOS cannot
be lowered by CINJ alone.

3.15 Dead-zone step settled before amplification
-------------------------------------------------

The fourth attempt at lock made the step of note 3.14 settle before PHA at
every corner. The bias drove both dead-zone lines from source followers held
at VDDA/4 by a small error amplifier, fired the step switches from a skewed
inverter chain about 0.5 ns after PHxE fell, and the ringamp's dead-zone
resistors were shortened from 0.15/10 to 0.15/1 um. With 80 fF on each line
the step was 91 % in when PHA rose at ss_cold, against 28 % before (a
schematic copy of ``ringamp`` with the wiring added, on branch dzstep). In
``ringamp`` with 8 samples (schematic, on branch dzstep at d0f6923) the drift became 0.13 to 0.22 mV at tt
and 0.03 to 0.23 mV at ff_hot, both within the row, but 2.76 to 4.92 mV at
ss_cold, and the X error rose to 0.42 to 0.67 mV at tt, 0.51 to 0.79 mV at
ff_hot and 0.83 to 1.50 mV at ss_cold, so ringamp_trip was missed at every
corner. Stage 1 on the extracted core at ss_cold gave 13.3 mV (``stage1``
on ``stage_core``, same branch). The bias drew 13 uA more (``bias``,
schematic, tt). The change was not kept.

The runs explain the earlier behaviour. The late step acted as a dead zone
that grows during amplification: the ring locks tightly while the zone is
small and then freezes as it grows, which is what held X close to its trip
point. In the same schematic runs, with the step settled, ff_hot loses lock below about 56 mV of VOS, and
at 56 mV and above X ends 0.5 mV or more from its trip point, so no VOS holds
both rows there. At ss_cold the drift is the ring's own creep at the INV2N
edge, about 3 to 4 mV for any settled VOS from 16 to 53 mV, and the still
rising line was what stopped it. A dead zone that starts small and has fully
grown before the last 5 ns of amplification, at a rate that follows the
corner, is the next change to try.

4 Whole converter
=================

4.1 No operating point of the powered-down converter
----------------------------------------------------

A record segment stopped with "timestep too small" at 502 ns after the
operating point had failed and fallen back to a transient start. The
whole-converter decks now ramp both supplies from 0 V in 2 ns and start with
``uic``, which ran that segment to its end.

4.2 Record overdriven
---------------------

The first record drove the input at twice full scale, because the
differential amplitude was taken as 2 (VRP - VRN). It is now
(VRP - VRN) at -0.5 dBFS.

4.3 Large codes one LSB further off at ss_cold
----------------------------------------------

With the reworked ringamp and the stage-6 dummy, ``adc_steps`` at ss_cold
gives codes 19 and 236 where 17 and 238 are ideal, at -0.52 V and +0.52 V,
so step_codes is 2 LSB against 1 LSB (tt and ff_hot give 1 LSB). The first
cut gave 0 LSB there, with the resistor dummy under which the first-cut
ringamp's stage 6 would ring. The ringamp's drift of 2 to 5 mV at ss_cold
was suspected first, but the comparator kickback of note 2.8 was the cause. With the
kickback dummies the row is met, at 1 LSB at ss_cold and 0 LSB at tt and
ff_hot, and the wake error is 0 LSB at every corner (``adc_steps``, CI run
of 6d1af71).

4.4 Stage-1 error under mismatch is an offset
---------------------------------------------

In ``stage1`` at tt with 8 mismatch samples the error reached 0.83 to 4.63 mV
against 2 mV. Read level by level from the saved waveforms, each sample's
errors lie within 1.4 mV of one another and are shifted together by -2.2 to
+4.1 mV from one sample to the next. The shift is the half-difference of the
two INV1 trip points, which the stage carries to its output by its charge
balance, and which the converter sees as an input offset. INV1 would need
about ten times its gate area to bring that offset within the row, which the
ring's speed at ss_cold cannot afford. The row is kept as it stands and
listed in ``signoff/pending``.

5 Benches
=========

5.1 Input step during the stage-1 decision
------------------------------------------

The first ``adc_steps`` deck moved the input to its next level 2 ns after the
sampling edge. Stage 1's comparators read the input itself and decide after
LATCH1 rises, which takes about 1.1 ns at ss_cold, so sample 4 was decided on
the moving input and came out 54 LSB off at ss_cold (tt passed). Stage 1 has no
sample-and-hold ahead of its comparators by design, as in any pipeline of this
kind. Each new level now arrives a quarter period after the previous sample,
once its decision is made, and ``adc_steps`` gives 0 LSB of wake error at
every corner.

5.2 Stale figures from ngspice control blocks
---------------------------------------------

A failed ``meas`` keeps its old value, the names ``e`` and ``c`` are ngspice
constants (a failed run printed 2.71828 as a figure), ``min`` and ``max`` do
not exist in control expressions, ``<`` and ``>`` are read as redirections,
and ``.param`` values are not visible in ``.control``. Every printed figure is
now folded from freshly named vectors, so a failed measure leaves it
unprinted, comparisons use ``lt`` and ``gt``, and supplies are read from
their nodes.

5.3 Sequencer rows without a supply reason
------------------------------------------

``signoff sim`` refused the ``sequencer`` rows because their deck never uses
{vdd}. The sequencer runs from VDDD alone, so each row now says so in its
reason.

5.4 Cold start in the stage bench
---------------------------------

``stage1`` now ramps its supplies and starts with ``uic``. When ENABLE came
0.7 ns after the supplies, stage 1's input booster had had 3 ns to charge, the
input switch did not conduct in the first sample, and the first sample after
the clear was 19 mV off at ss_cold. The bench now holds power-down for 10 ns,
as the converter does before ENABLE, and leaves the first period after the
clear unjudged, because the wake-up sample is held by row wake_sample.

5.5 INV1 gain, feedback factor and load in the ringamp bench
------------------------------------------------------------

A DC sweep of a spare INV1 stalled in gmin stepping at ff_hot under
mismatch, so A1 is taken from a 1 mV/ns ramp in the transient. The feedback
factor taken from X against OUT came out at 0.07 to 0.15 and negative,
because INV1's overlap moves X, so beta is estimated from the capacitances
(0.35). An effective load capacitance was ill-conditioned, so the load is
compared as charge.

5.6 CI over its time
--------------------

``.ci/run`` took 2,944 s of wall time and 344 CPU-minutes on 8 cores on
2228fd6, over the 45-minute limit. The whole-converter decks gave ngspice a
print step of 100 ps and no largest step, and ngspice then caps every step
at the print step, so a converter run took 100 ps steps through every quiet
stretch of each period. With the largest step set to 1 ns a two-cycle run
(``make cpu``, schematic, at 6fa0113) took 98 s of CPU against 169 s, and
``adc_steps`` at tt on the schematic gave the same codes. The record also ran in eight segments, each of which
simulates three discarded samples and the flash's latency besides its eight
kept samples; it now runs in four segments of sixteen, which simulates
4.6 us of converter time instead of 6.0 us and gave the same SNDR to
0.001 dB, 43.7 dB at tt, as the eight segments of the CI run of 2228fd6 (schematic, at
6fa0113, before note 2.8). The first CPU table crashed on a process whose
folder was the sign-off folder itself, which names no bench; such a process
is now listed as the sign-off folder, and a test holds that case. CI also prints the CPU of each sign-off bench, sampled from
the running processes every two seconds. On 6d1af71, with other runs
sharing the machine for part of the time, CI took 2,480 s of wall time and
257 CPU-minutes. The record took 57.6 CPU-minutes, ``stage1`` 54.0,
``ringamp`` 46.5, ``adc_steps`` 45.9, the planted dead-zone fault 18.5, the
extracted ``stage1`` 18.3, ``comparator`` 4.9, ``sequencer`` 4.5 and
``adc_pd`` 2.6. The fault's three ``stage1`` runs start only after every
other run of ``orcet`` has ended, so they add about 7 minutes at the end.
On fa8fc24, with nothing else running, CI took 2,393 s and 260 CPU-minutes.
The record's segments start about 12 minutes into the run, because
``signoff`` starts the benches in the order of the rows, and end about
34 minutes in, just before the fault's runs.

On cd2d69b, with the stage-1 bench 26 % longer and the drawn core at
thirteen corners (note 5.7), CI took 1,851 s of wall time and 233
CPU-minutes with nothing else running, and the drawn core's ``stage1``
took 54.9 CPU-minutes. The drawn core's sign-off ran at a lower priority
than the converter's, so that its runs took the cores that the converter's
benches left idle. The benches that did not change took 27 to 38 % less
CPU than on fa8fc24 (``ringamp`` 31.6 against 50.9 CPU-minutes), so that
host was slower, and CPU figures of the two runs do not compare.

With the drawn core's power bench added (note 7.12), CI on 72c8252 took
2,398 s and 264 CPU-minutes, the drawn core's configuration ending about
11 minutes after the converter's, and failed the new power row: the bench
named the core's leaf cells beside it, which have no layout of their own,
so the sign-off took its figure as met on the schematic only. The bench
now names the flat extracted core alone. On 94640ba, on a host that ran every
bench up to twice as slowly (the converter's ``stage1`` 70 against 37
CPU-minutes), 8 of the drawn core's 13 ``stage1`` runs waited behind the
converter's at the lower priority until the sign-off's 30-minute time-out
ended them, and its verdict was SIGNOFF FAIL with no figure from them.
Fix: both configurations run at one priority, so that no run waits behind
the other's, and ``adc_power`` averages over four samples instead of
eight. On ee6f216 CI was green but took 3,489 s and 406 CPU-minutes, over
the 45 minutes allowed: the host was still slow (the converter's
``stage1`` 74 CPU-minutes), and with both configurations sharing the cores
up to about twenty ngspice runs were live at once. No run of a smaller
share of cores per configuration was made.

Before the CI run of the ringamp redraw (note 7.13), the ``ringamp`` bench
ran 4, 8 and 16 mismatch samples side by side at tt on the schematic, on
an otherwise idle machine (``signoff sim`` with ``-j`` equal to the samples): 1.50, 1.68 and
1.70 CPU-minutes a run, and 16 runs took twice the wall time of 8. The
eight cores are real, so sharing them does not waste work, and the
converter's CI time follows its CPU. KLU, ngspice's other matrix solver,
was tried: the extracted ``stage1`` at tt, 1.08 V, 105 C gave the same
error to 1 uV with 9 % less CPU, but a whole-converter deck spends about
90 % of its time loading the transistor models, and a drawn-core
``wake_mid`` deck at ss_cold stopped on a time step too small at 853 ns
with KLU and ran to its end without it. KLU is not used. The new
``wake_mid`` run adds about 0.9 us of converter time at each corner to
``adc_steps``. The ``stage1`` benches now have a 60-minute time-out, so
that a run sharing the cores with the converter's cannot be stopped at
the default 30 minutes. CI on 86b7ad6 was green but took 2,954 s and 345
CPU-minutes, still over the 45 minutes allowed: all eight cores were busy
until the converter's last runs ended 41.6 minutes in, and the sign-off
then ran the planted dead-zone fault's three ``stage1`` runs, which it
starts only after every other run of the configuration, for 7.6 minutes
on three cores. The bench CPU was 89 CPU-minutes for the extracted
``stage1``, 67 for ``adc_steps`` (55.6 on ee6f216, before ``wake_mid``),
58 for the converter's ``stage1``, 47 for the record and 46 for
``ringamp``; the benches that did not change took 12 to 30 % less CPU
than on ee6f216, so that host was faster. No change was found that cuts
the rest without running fewer cases: the runs are CPU-bound, and the
fault's tail is set by the sign-off's order. CI on 660b586, with the same
benches, took 1,994 s and 235 CPU-minutes: each bench took 25 to 46 %
less CPU than on 86b7ad6, so this host was faster, and the time is within
45 minutes on that host only.

5.7 Stage-1 levels that never reached the far residue
-----------------------------------------------------

The drawn core read 1.79 mV at tt in ``stage1`` (extracted, CI run of
6d1af71), within the error row. The bench judged levels 10 mV either side
of the thresholds, each after a small input, and held every level through
the amplification of the sample before it. It missed two cases: an input
just inside a threshold that the comparator decides toward the far residue,
which gives the largest output step, and the converter's own input moving
while the stage amplifies. ``stage1`` now adds +-0.1487 V,
each right after full scale of the other sign, and applies every level
20 ns before the clock edge that starts its sampling, during the previous
amplification. ``signoff/stage_core.toml`` also runs the drawn core at
every crossing of 1.08 V and 1.32 V with -40 C and 105 C for each process
with its own passives. On the drawn core of 9013d2d this bench gives
2.31 mV at tt and misses the error row at every one of the thirteen
corners (``stage1`` on ``stage_core``, extracted, run on branch core-error
with the bench of this revision). The schematic gives the same figures as
before at tt, ss_cold and ff_hot (``stage1`` on ``orcet``, schematic).

5.8 An unmeasured outside run taken as a result
-----------------------------------------------

The first ``make drawn-steps`` stopped in one ngspice deck (the KLU trial
of 5.6) and the target still ended with no error, because it took any line
naming row wake_sample as a result, and the sign-off prints such a line for
a row it could not measure. The target now fails unless both wake_sample
and step_codes are printed as met or missed.

6 Crossed corners
=================

Each block's shortest bench was run once at the crossings that the
specification's ranges allow, outside sign-off, on the schematic of this
revision (ringamp rows and the comparator offset with two mismatch samples,
the rest with none). ``sequencer`` ran at 6fa0113, whose sequencer is the one
in use, and the other benches ran after the comparator kickback dummies of
note 2.8 were merged; each was started with the same corners and samples as
``make crossed``. The ``stage1`` and ``ringamp`` benches drive their phases at
the sequencer's tt edges at every corner. The full tables are in
doc/crossed_corners.md. The table below lists what missed a row; every other
row was met at every crossed corner, and ``bias`` met its row everywhere.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Corner
     - Rows missed
   * - ss, 1.08 V, 105 C
     - sequencer gap 3.02 ns (2.0 ns) and early fall 0.6004 ns (0.6 ns);
       stage1_cm 2.19 mV; ringamp drift 3.48 to 4.09 mV, X error 0.56 to
       0.82 mV; comparator offset 63 mV (3 sigma of two samples)
   * - ff, 1.08 V, 105 C
     - comparator cm shift 21.8 mV (20 mV), and in one of two samples the
       threshold at 0.65 V of common mode lies above the bench's 0.248 V
       search range, so its offset reads 1e6 by the bench's rule; sequencer
       gap 2.27 ns; stage1_cm 2.70 mV; ringamp drift 0.60 to 1.17 mV
   * - ff, 1.32 V, -40 C
     - sequencer amplify delay 1.20 ns after LATCH (1.5 ns); stage1_stress
       1.675 V; stage1_cm 2.96 mV
   * - sf, 1.2 V, 27 C
     - ringamp drift 1.02 mV in one sample and X error 0.56 mV in the other
   * - fs, 1.2 V, 27 C
     - ringamp drift 0.64 mV in one of two samples; stage1_cm 2.65 mV
   * - ss with bcs passives, 1.08 V, -40 C
     - stage1_error 2.002 mV; stage1_cm 2.73 mV; sequencer gap 2.45 ns;
       ringamp drift 2.87 to 3.86 mV, X error 0.76 to 0.90 mV
   * - ff with wcs passives, 1.32 V, 105 C
     - stage1_stress 1.708 V; stage1_cm 2.29 mV

None of these is mended yet. Each is listed in ``signoff/pending`` under a key
that starts with ``crossed``. The fast and cold corner is the one at which the
sequencer's amplify delay falls short, because its delay cells are fastest
there, and the locked corners do not show it. Against the earlier run at
7a0100d, the ringamp now locks at ff with wcs passives (0.41 to 0.48 mV) and
the comparator offset at ff, 1.08 V, 105 C is no longer a plain 3-sigma
miss but a threshold that leaves the search range at high common mode.

7 Stage core layout
===================

7.1 Stale cell painted over
---------------------------

Each layout script starts with ``load CELL``, which reads the .mag file of the
previous run when one exists, so a second run drew on top of the first and
left the old vias beside the new ones (Via1 spacing errors). ``make layout``
now deletes the cell's .mag file before its script runs.

7.2 Device cells written back at half scale
-------------------------------------------

A script that loads a cell drawn by another script and then runs a plain
``writeall force`` wrote that cell's generated devices back without their
``magscale 1 2``, and LVS saw a 0.5/0.13 um device as 0.49/0.12 um. Each
script now writes only the cells it made itself.

7.3 Narrow n-wells read as PNP
------------------------------

An n-well tied apart from the supply well and narrower than about 2.3 um was
read back from the GDS as a PNP, so the DAC switch PMOS in it extracted as
``pnpMPA``. Those wells are now 2.6 um wide.

7.4 Generated gate contacts and guard rings
-------------------------------------------

The kit's generator puts a small Metal2 pad on every gate (Metal2 area), and
with one gate contact it moves the channel off the cell centre and puts its
guard ring 0.25 um from the channel on the far side, which broke the pSD
enclosure rules. The ringamp devices are drawn without rings, with tap
columns of their own, and every device is drawn with the generator's vias off.

7.5 Complement routed beside its input
--------------------------------------

Simulated extracted at tt, stage 1 missed every row: error 3.18 mV, stress
1.83 V, float 38 mV and common-mode shift 12.6 mV. The mdac's PHS inverter
output PHSB ran beside PHS for most of the cell (18.2 fF between them) and
beside PHSE (5.7 fF), so a 0.6/0.3 um inverter let it swing from -0.47 V to
1.64 V and kick the four input boosters. The mdac's logic tracks now have a
grounded track on each side, gate inputs and outputs take separate tracks,
each booster clock and its complement have a grounded riser between them, and
the stage core's input column has a grounded column beside it. PHSB to PHS is
now 1.9 fF (1.3 fF of it inside the bootswitch cells), and the input's
coupling to any DAC control or phase line is at most 0.14 fF. Stress at tt came
back to 1.54 V.

7.6 Ring nets far above the schematic's estimates
-------------------------------------------------

In the same run the ring lost its lock (drift 7.8 mV against 0.58 mV on the
schematic). The first drawn ringamp ran every net on a channel track across
most of its 73 um width, with supply shields beside X, VA and the INV2 inputs,
and extracted at 13.0 fF on VA, 11.8 and 11.4 fF on BP and BN and 16.2 and
15.2 fF on CP and CN, against 1 to 3 fF assumed. k fell from 0.44 to 0.30 and
VOS from 21 to 14.5 mV. INV2 now sits beside INV1 with the dead-zone and
injection capacitors over their own tracks, nets whose spans do not overlap
share a track, and the shields are gone, since no switching line runs beside
the ring's nets any more. VA is now 6.1 fF, BP and BN 5.6 and 5.9 fF, CP and
CN 9.3 and 9.5 fF and X 5.9 fF inside the ringamp, of which 1.8 to 2.8 fF on
VA, BP and BN are the capacitors' own plates and leads. The ringamp is
73.2 x 42.5 um.

7.7 Floating F node kicked by its own switches' boosted gates
-------------------------------------------------------------

With notes 7.5 and 7.6 applied, stage 1 extracted at tt still sat 16 to 19 mV
high in common mode (12 mV at ss_cold), while both X nodes ended within
0.7 mV of their autozeroed values. The floating F nodes couple to the boosted
gate lines of their own switches through the wiring, 0.45 fF to GFJ and
0.29 fF to GFX, against a few tenths of a femtofarad of device overlap in the
schematic. GFJ falls by about 1.5 V when the F join opens at the end of
sampling, which moves F by about 7 mV, and the stage carries a shift of F to
its output about twice. The mdac now brings GFJ and GFX to their switches
from the side away from F, on their own channel, which cuts both couplings to
0.02 fF. The common mode did not come down: extracted, it sits 22.6, 20.8 and
23.9 mV high at ff_hot, ss_cold and tt (``stage_core``, stage1). In that run
both X nodes fall by about 8 mV between the refresh ending and amplification
starting (stage 1 at tt, 0.5154 V to 0.5076 V), a charge of about 1 fC that
the schematic does not show, and both outputs carry it.

That fall of X was later found in the schematic too (-6.3 mV at tt against
-6.9 mV extracted, ``stage1`` on ``orcet`` and on ``stage_core``, branch cm
at 6fa0113). OUT floats after PHS opens and Cf carries its movement to
X, and X comes back within 1 mV of its refreshed value in both. The charge
that moves the common mode is stored on F at the end of the previous
amplification. PHA falls 0.41 ns into the period and RA_EN 0.58 ns, and the
next stage's LATCH rises at 0.69 ns, so its comparators' kickback (note 2.8)
pulls OUT down by 110 to 180 mV and, through Cf, X and F, which are still
joined. PHAC and PHACB, which open the F-to-X switch, carried 21 and 27 fF
of wiring, so that switch opened at 1.22 ns instead of 0.73 ns, after the
kick, and F kept 16.8 mV less than X (6.6 mV on the schematic). In a copy of
the extracted netlist (branch cm at 6fa0113) without the PHAC and PHACB wiring the common mode fell
from 11 to 14 mV to -2.4 to -3.7 mV, while removing F's 33 fF to ground
changed nothing. The PHAC gates now sit on the axis under the F-to-X
switches' clock pins, and PHAC and PHACB take the lowest logic tracks, which
leaves 12.6 and 14.7 fF and opens the switch at 1.04 ns. Extracted at tt the
common mode is now 1.7 mV (``stage_core``, stage1, run on branch cm at
8550960). The race itself remains: the F-to-X switch must open within
0.28 ns of PHA falling, which even the schematic misses at ss_cold (0.82 ns
against LATCH2 at 0.75 ns).

7.8 Dead-zone step lines slowed by the stage's wiring
-----------------------------------------------------

Extracted, the step that the dead-zone lines leave on BP and BN when
amplification starts fell from 21 mV (schematic) to 2 mV at tt and 0 mV at
ss_cold. Each line carried about 100 fF of stage-level wiring, 55 fF of it to
the other line, which steps the other way at the same instant, and 14 fF to
RA_EN, all behind the 37 kohm of the bias tap and the ringamp's own RC. The
lines now have grounded buses and columns between them and beside RA_EN, which
leaves 78 fF on each, 16 fF of it to the other line inside the ringamp. In
``ringamp`` on the extracted core (nominal, no mismatch) the step then reached
3.4, 0.8 and 4.5 mV at tt, ss_cold and ff_hot, and the drift was 5.6, 13.6
and 1.8 mV. With the ringamp's resistive NMOS shortened from 10 to 3 um the
step reached 12.8, 9.5 and 15.6 mV and the drift fell to 3.9, 7.7 and 1.7 mV,
still far from 0.5 mV. On the schematic the shorter resistor moved the worst
ss_cold sample from 4.6 to 7.0 mV (note 3.14), so the resistor stays at
10 um until the step path is redesigned.

7.9 Wiring beside Cf against wiring beside Cs
---------------------------------------------

With the common mode mended, stage 1 extracted at tt still missed its error
row (2.18 mV). The wiring in parallel with Cf (X to OUT 1.60 fF, F to OUT
0.24 fF) exceeded that in parallel with Cs (F to the DAC plates 1.24 fF, X to
them 0.22 fF) by 0.38 fF, which sets the stage's gain. Lowering X to OUT by
exactly that much in a copy of the extracted netlist (branch cm at 8550960)
brought the error to
1.39 mV. The two Cf units had shared one strip to X; each Cf plate now has
its own tab, as the Cs units do, which leaves X to OUT at 1.41 fF and an
imbalance of 0.17 fF, 0.07 fF of it inside the ringamp. Extracted at tt the
error is then 1.72 mV (``stage_core``, stage1, run on branch cm at 697b023).
In the same extracted runs the error at ss_cold rose from 12.5 to 22.7 mV
and the top level fell to 0.825 V: with the F charge gone both halves sit lower, and the ring, which
still oscillates when the output is read (VA swings 0.29 to 0.89 V 30 ns
into amplification), leaves the top level short. At ff_hot the error is
2.22 mV and the top level 0.8456 V, 0.4 mV short, with the common mode 3 to
4 mV low.

7.10 DAC gate lines under the X and F drops
-------------------------------------------

With the levels of note 5.7 the drawn core of 9013d2d missed the error row
at tt (2.31 mV). On the first extracted runs (tt, the bench with 16 levels
held through amplification) removing the wiring of X and F alone took the
errors that follow the output step away. A charge audit sums for both
halves the charge that each wiring capacitance on X and F carries between
the end of sampling and the read-out. On a copy of the extracted netlist
without the ringamp's inner wiring it matched the difference from a copy
without any wiring to within 0.1 mV on the four levels checked, and gave
three causes:

- MFXP sat 16 um from the axis, between the DAC switches of unit A and
  unit B, so the metal2 drops of X and F crossed the metal3 tracks of UBB
  and DB (UB and DBB in the N half), about 0.03 fF a crossing. Those lines
  swing by VDDD when amplification starts, and which pair swings follows H,
  so the residue moved by +1.4 mV when H = 1 and by -1.4 mV when H = 0
  (0.7 mV at the input), a step right at the stage's threshold.
- The wiring in parallel with Cf exceeded that in parallel with both Cs
  units by 0.16 fF, an error proportional to the output step.
- Cs_a carried 0.13 fF less wiring than Cs_b, an offset of about 0.35 mV
  at the input whenever d = 0.

MFXP now sits 2 um from the axis, next to the F join and inboard of every
DAC switch, so that no DAC track runs under its drops, and a metal4 stub
from the TA track laid 2.6 um along the F track gives Cs_a the coupling
that it lacked. Extracted at nominal, the wiring in parallel with Cf now
exceeds that with Cs by 0.007 fF and the two Cs units differ by 0.002 fF.
The drops also left the input switches, so the input, which moves during
amplification, no longer reaches X or F (0.17 fF before). The table below
gives the error row of ``stage1`` on ``stage_core`` (extracted) before and
after, both with the bench of this revision (runs on branch core-error).

.. list-table::
   :header-rows: 1

   * - Corner
     - 9013d2d
     - This revision
   * - tt
     - 2.31 mV
     - 1.57 mV
   * - tt, 1.08 V, -40 C
     - 2.34 mV
     - 2.51 mV
   * - tt, 1.08 V, 105 C
     - 2.75 mV
     - 3.02 mV
   * - tt, 1.32 V, -40 C
     - 2.34 mV
     - 1.47 mV
   * - tt, 1.32 V, 105 C
     - 2.56 mV
     - 1.99 mV
   * - ss_cold
     - 20.0 mV
     - 19.8 mV
   * - ss, 1.08 V, 105 C
     - 2.55 mV
     - 3.22 mV
   * - ss, 1.32 V, -40 C
     - 2.02 mV
     - 1.17 mV
   * - ss, 1.32 V, 105 C
     - 2.27 mV
     - 1.68 mV
   * - ff, 1.08 V, -40 C
     - 2.52 mV
     - 1.97 mV
   * - ff, 1.08 V, 105 C
     - 2.80 mV
     - 2.39 mV
   * - ff, 1.32 V, -40 C
     - 2.66 mV
     - 1.84 mV
   * - ff_hot
     - 2.91 mV
     - 2.44 mV

At 1.08 V the figure rose at three corners. There the ring does not settle
(note 7.11), and the DAC lines' error had partly cancelled the ring's own
error at full scale, which is now the largest. The highest settled output
fell by 1.3 to 2.2 mV at every corner but ss_cold, because the DAC lines and
the moving input had held the top output up. It now misses stage1_span_high
at tt, 1.32 V, 105 C, at ss, 1.08 V, 105 C and at ff, 1.32 V, -40 C, where
it had been met by at most 1.8 mV (0.8469, 0.8478 and 0.8476 V against
0.846 V).

7.11 Ring nets of the drawn ringamp
-----------------------------------

The misses that remain come from the ringamp's own wiring. The schematic
core meets all three rows at all thirteen corners, with errors of 0.53 to
1.64 mV (``stage1`` on ``stage_core`` with ``--schematic``, bench with 16
levels held through amplification, run on branch core-error at 78e4da8),
while the drawn core's error grows with the residue at ff_hot and the ring
keeps moving by up to 17 mV over the last 5 ns at 1.08 V. Runs of copies of
the extracted netlist of 78e4da8 with parts of the ringamp's wiring removed
or halved (same bench) gave the figures below.

.. list-table::
   :header-rows: 1

   * - Wiring of both ringamps
     - ff_hot
     - tt, 1.08 V, 105 C
   * - As drawn
     - 2.43 mV
     - 3.02 mV
   * - Without any inner net
     - 1.44 mV
     - 1.10 mV
   * - Without BP and BN
     - 1.40 mV
     - 1.54 mV
   * - Without CP and CN
     - 1.75 mV
     - 1.64 mV
   * - Without VA
     - 2.40 mV
     - 2.17 mV
   * - Every inner net halved
     - 1.95 mV
     - 1.65 mV

BP and BN carry 5.6 and 5.9 fF of wiring, 2.4 fF of it to ground and
0.8 to 0.9 fF to CP or CN. This dilutes the dead-zone step that CINJ puts on
them, so that the zone at the end of amplification is about half the
schematic's (49 mV against 93 mV of step between BP and BN, 20 ns into
amplification at tt, ``stage1`` on ``stage_core`` extracted at 9013d2d and
on ``orcet`` on the schematic, same ringamp), and it feeds INV2's output
back to its input. CP and
CN carry 9.3 and 9.5 fF, which slows INV2, and each runs about 55 um of
metal2 in links and stubs across the pmos and nmos rows. Even with every inner
net halved, tt at 1.08 V and -40 C read 2.27 mV with the ring still moving
7 mV. INV2 and the output stage must be redrawn so that these four nets
carry a small part of their present wiring; 7.13 does so. Two quick
trials, the tracks of the channel between the rows reordered and the track
pitch widened from 0.5 to 0.7 um, changed the four nets by at most 0.7 fF,
some upward, and were not kept.

7.12 Supply power on the drawn core
-----------------------------------

With the extracted core in all six stages, the converter drew 1.027 mW at tt
against the 1.0 mW limit (VDDD 154.5 uA, VDDA 701.4 uA; ``adc_power`` on
``stage_core``, the record's sine over eight samples, layout of c546b29),
where the schematic core draws 0.873 mW. The core's 1,626 fF of wiring sat
mostly on nets that switch every cycle: the sequencer drove 104, 94, 77, 52
and 41 fF per core on CLR, PHSE, RA_EN, PHA and PHS, and the mdac's DAC gate
lines and phase nets carried 10 to 42 fF each. Most of it was to grounded
neighbours. Every logic track of the mdac was 0.42 um wide with a grounded
track 0.28 um away on each side, and the stage core's control columns and
buses ran 1.0 and 1.5 um apart across the cell's 107 um height and 286 um
width.

Fix: the mdac's logic tracks are 0.2 um wide and lie side by side with no
grounded track between them, which also halves the channel's height and
every drop across it; the DAC gate lines and the boosted input-switch gates
in the switch channel are 0.2 um wide between their grounded tracks; the
stage core's control columns are 1.8 um apart and its buses are 0.2 um wide
and 2.5 um apart. The steps were run one after another on the same bench at
tt, each on the layout before it plus the change named (``signoff sim``,
outside CI, before the change was committed).

.. list-table::
   :header-rows: 1

   * - Layout
     - Power
     - VDDD
     - VDDA
   * - As drawn at c546b29
     - 1.0271 mW
     - 154.5 uA
     - 701.4 uA
   * - Logic tracks 0.2 um with a spare track between them; control columns
       and buses spread
     - 0.9975 mW
     - 130.9 uA
     - 700.4 uA
   * - Buses and DAC gate lines 0.2 um
     - 0.9958 mW
     - 129.7 uA
     - 700.2 uA
   * - Logic tracks side by side, no spare track
     - 0.9908 mW
     - 125.5 uA
     - 700.1 uA
   * - Boosted input-switch gate lines 0.2 um (the layout of ee6f216)
     - 0.9904 mW
     - 125.2 uA
     - 700.1 uA

The bench now averages over the record's first four samples, to save CPU,
and reads 0.9900 mW on the same layout (VDDD 125.4 uA, VDDA 699.6 uA; CI
run of ee6f216).

The wiring is now 1,279 fF per core, with 66, 66, 54, 30 and 28 fF on CLR,
PHSE, RA_EN, PHA and PHS. Not kept: the ringamp's track pitch at 0.7 um
(6 fF less of its 182 fF of inner wiring); the control columns at 2.5 um and
the buses at 4 um (3 to 4 fF less on each bus net, 1 to 2 fF more on PHA,
PHS, H and L, which then climb a taller bus area); the DAC gate drops 1.0 um
apart, which put one onto the VDDD riser beside them (LVS failed).

What is left over the schematic is mostly the ringamps' own wiring on VDDA.
Copies of the extracted netlist of the second row above ran the same bench
with parts of it removed: without the wiring of the ringamps' logic nets
(AZ, AZB, ENB, FENB, G, DZH, VP2, VN2, the enable stacks and the booster's
nodes, 183 fF a core) VDDA fell by 24.1 uA, and without that of the ring
nodes (VA, BP, BN, CP, CN, INV1's stack and the dead-zone injection nodes,
115 fF a core) by 20.2 uA. Each of those nets is made of many short drops
and links between the ringamp's channels (AZB runs 79 um of metal2 and
51 um of metal3), so only the redrawn ringamp of 7.11 takes the margin
further.

The lighter logic nets also moved stage 1 on the drawn core: at ss_cold its
error fell from 19.8 to 3.11 mV and its top output rose from 0.8295 to
0.8528 V, and at 1.08 V and -40 C the error fell from 2.51 to 1.47 mV
(``stage1`` on ``stage_core``, CI run of ee6f216 against that of
cd2d69b). The logic at ss_cold switches sooner with less load, which is the
likely reason; it was not traced here.

7.13 INV2 and the output stage drawn as one block
--------------------------------------------------

On the layout of ee6f216 the drawn core missed the stage-1 row at ss_cold
(3.11 mV), ff_hot (2.41 mV) and at 1.08 V and 105 C for each process (tt
2.98, ss 3.03, ff 2.36 mV), and its top output fell short at ff_hot, ss and
ff at 1.08 V and 105 C (``stage1`` on ``stage_core``, CI run of ee6f216).
The cause was the one that 7.11 found: BP, BN, CP and CN carried 5.6, 5.9,
9.3 and 9.5 fF of wiring, because every device of INV2 and the output stage
stood in the ringamp's common rows and reached its net through the channel
tracks, so CP and CN ran in all three channels joined by 23 um links.

Fix: INV2, its auto-zero switches and the output stage are one block
(``inv2_block`` in ``layout/ringamp.tcl``) in place of their five columns.
Each inverter is a pmos over an nmos with their gate pads facing across a
2.2 um gap: the two gates of an input inverter are joined on poly, a diode
load's gate pads and drain strips are one metal1 patch, and the ring nets
cross the gap on two short metal2 tracks, BP and BN low and CP and CN 1.3 um
higher, so that CP crosses BP only over poly. The auto-zero switches sit
between the inverters and the output stage with their vias moved apart on
metal1. The dead-zone caps stand on the block over BP's and BN's drops: an
island takes the ring net up to TopVia1, CINJ above it and CDZ below it have
their top plates on the ring net joined by one TopMetal1 bar, and their
bottom plates, with their substrate capacitance, are on the driven nets
(CINJ's on the resistor side, which needed its pins swapped in the
schematic, CDZ's on VA). The ringamp is 66.8 by 31.5 um (73.2 by 34.5 um
before), the stage core 283.6 by 104.4 um, and its wiring 1,220 fF
(1,279 fF). BP, BN, CP and CN now carry 2.4, 2.4, 2.7 and 2.8 fF, BP to CP
0.29 fF (0.89 fF); VA carries 7.6 fF (6.1 fF), because its plates are
joined on metal5 across the block. These wiring figures are the extracted
core's (``signoff extract``, layout of 86b7ad6 against that of ee6f216).

Each step was run on ``stage1`` on ``stage_core`` at six corners, outside
CI, on the layout before it plus the change named; the last row is the run
of all thirteen corners of the committed layout. The last two rows ran
with ngspice's KLU solver, which gave the same error as the default solver
in a check (note 5.6) and is not used in the committed benches. Figures in
mV.

.. list-table::
   :header-rows: 1

   * - Layout
     - tt
     - ss_cold
     - ff_hot
     - tt 1.08 V 105 C
     - ss 1.08 V 105 C
     - ff 1.08 V 105 C
   * - ee6f216 (CI)
     - 1.59
     - 3.11
     - 2.41
     - 2.98
     - 3.03
     - 2.36
   * - Block with metal1 gate straps, caps beside the drops, tracks 0.55 um
       apart
     - 1.09
     - 2.88
     - 1.85
     - 2.25
     - 2.27
     - 1.74
   * - Caps stacked over the drops, CINJ's plate on the resistor side,
       tracks 0.9 um apart
     - 1.03
     - 2.82
     - 1.75
     - 2.14
     - 2.30
     - 1.64
   * - Gates joined on poly, switch vias apart
     - 0.97
     - 3.18
     - 1.66
     - 1.92
     - 2.13
     - 1.59
   * - VA joined on a narrower strap (committed)
     - 0.97
     - 3.16
     - 1.66
     - 1.91
     - 2.04
     - 1.59

Copies of the extracted netlist of the second step, with parts of the
wiring removed, read at tt, 1.08 V, 105 C: 1.60 mV without BP to CP and BN
to CN (0.49 fF each), 1.85 mV without BP and BN to the supplies, 1.85 mV
without BP to the injection node, 2.18 mV without BP to VA, 1.10 mV without
any wiring on BP and BN and 1.54 mV without any on CP and CN, against
2.14 mV as drawn. The coupling across INV2 counts most for its size, which
is why the third step moved the CP track off the gate strap.

At ss_cold the same removals do not help: on the third step's netlist the
error read 4.49 mV without BP and BN wiring, 3.28 mV without CP and CN,
3.75 mV without VA and 3.73 mV without any inner net of either ringamp,
against 3.18 mV as drawn. There, and at ss 1.08 V 105 C, the ring still
moves 5 to 12 mV over the last 5 ns of every level, and the error is where
that slow swing stands when PH2E falls. The schematic core swings the same
way at ss_cold (up to 9 mV over the last 5 ns) and meets the row there with
1.63 mV. These two corners stayed missed. The reading drawn here, that
the ringamp's ring at slow transistors and not the layout set them, was
wrong: these removals took out only the ringamps' inner nets, never the
mdac's signal nets, and note 7.15 gives the cause that later runs show.

The CI run of 86b7ad6 repeated the thirteen corners without KLU and read
the same errors to 0.04 mV (tt 0.97, ss_cold 3.16, ss 1.08 V 105 C
2.04 mV). The stage-1 rows now hold at every other corner, the top output
at all thirteen (0.8468 V at ff 1.08 V 105 C). The drawn-core power at tt fell from
0.9900 to 0.9713 mW (``adc_power`` on ``stage_core``, CI run of
86b7ad6), mostly from the narrower cell.

The wake bench now also wakes at mid-scale levels (``adc_steps``, run
``wake_mid``): from a supply ramp at -0.3871 V, and at +0.5123 V after a
power-down of two clocks from running. On the layout of ee6f216, with the
drawn core in all six stages at ss_cold (that run alone, through
``benches/drawn.toml``, outside CI), the second clock after the power-down
converted to 239 against a settled 241, which misses wake_sample (2 LSB);
the ramp wake read 44 against 43. On the committed layout ``make
drawn-steps`` reads 0 LSB for both rows at tt and ff_hot. At ss_cold both
mid-scale wakes land 2 LSB from their settled codes (44 against 42 after
the ramp, 239 against 241 after the power-down), the full-scale wakes 1 LSB,
and the step codes up to 3 LSB from the ideal code (248 for 245, 7 for 10),
so wake_sample and step_codes stay missed there with the drawn core, for
the same cause as the stage-1 row (note 7.15).

7.14 Notches and a shared track after the block went in
--------------------------------------------------------

The first draws of the INV2 block failed DRC on Metal2 width and notch
rules: a 0.3 um jog ended at the centre line of the 0.2 um riser it met,
the riser of a short stub left a 0.05 um notch beside a 0.3 um via pad, and
moving an auto-zero switch's vias apart put its riser 0.1 um from the BP
via stack. The block's wires now reach over their end points by half the
width of what they meet, short risers are as wide as their pads, and the
stack sits against the gate via. With the block 6.4 um narrower than the
five columns it replaced, the columns after it moved left but the dead-zone
switches below them did not, and DZH and AZB then overlapped on their
shared ch2 track (the script's warning); the switches and their links moved
left by 5.8 um with the columns. DRC and LVS pass on the committed layout
(``signoff run --only drc,lvs`` on ``stage_core``, and CI run of 86b7ad6).


7.15 Stage 1 at ss_cold: the ring does not settle on the drawn core
--------------------------------------------------------------------

On the layout of c4b9420 the drawn core missed the stage-1 row at ss_cold
(3.16 mV) and at ss, 1.08 V, 105 C (2.04 mV). A review ran the core in
conditions of its own (the mapped sequencer on kit transistors at the same
corner, one level per clock) and read 4.13 mV at ss_cold. It found that
copies of the core met the row with the ring settled only when the wiring
of both the ringamps' nets and the mdac's signal nets was taken out, and
that neither group alone was enough. Note 7.13 had taken out only the
ringamps' inner nets, so its reading was wrong.

Runs here used copies of the extracted netlist of c4b9420 in the ``stage1``
run of ``signoff/stage_core.toml`` at ss_cold. Each copy had the wiring
capacitance of the named nets taken out, and each is one ngspice run outside
sign-off. The error is the bench's figure. The movement is half the largest
range of OUTP - OUTN over the last 5 ns before PH2E falls, over the 16
levels, at the output.

.. list-table::
   :header-rows: 1

   * - Wiring taken out
     - Error (mV)
     - Movement (mV)
   * - none (as drawn)
     - 3.16
     - 6.0
   * - every inner net of both ringamps
     - 3.73
     - 1.7
   * - the signal nets (IN, TA, TB, F, X, OUT)
     - 2.44
     - 3.9
   * - both groups
     - 1.09
     - 0.7
   * - the ring's nets inside the amplifier (VA, the INV1 stack, BP, BN,
       CP, CN, VP2, VN2, the output stack) and the signal nets
     - 0.78
     - 2.7
   * - half of it on those same nets
     - 2.22
     - not read
   * - the dead-zone lines DZP and DZN and the injection nodes
     - 3.78
     - 2.2
   * - the dead-zone lines, the injection nodes and the signal nets
     - 1.98
     - 3.3
   * - X alone
     - 4.92
     - 5.7
   * - F alone
     - 3.41
     - 5.8
   * - VA alone
     - 3.68
     - 3.9
   * - INP and INN alone
     - 2.54
     - 6.0
   * - the control lines PHS, PHSE, PHA, CLR, RA_EN and RA_FEN alone
     - 1.94
     - 5.5
   * - VDDA alone
     - 2.10
     - 4.5

Cause: at ss_cold the drawn core's ring has not settled when PH2E falls, and
the error is wherever that slow swing stands at that moment. Taking out the
wiring of nets that carry no signal, such as the control lines or VDDA,
moves the error as far as taking it off the signal nets does, in either
direction. So one reading of one group does not show the cause. The ring
settles only when the wiring of both groups is taken out, as the review
found. Two parts of the wiring are at work.

- The dead-zone step reaches BP and BN late. On the drawn core each
  dead-zone line carries 57 fF of the core's wiring, on top of the bias's
  40 fF line estimate. The injection nodes carry 10 and 9 fF against CDD's
  5 fF. In the run as drawn, stage 1's injection node on the
  DZN side still rose 88 mV over the last 12 ns of a level's amplification
  and stood at 219 mV when PH2E fell. On the schematic it rose 50 mV and
  stood at 254 mV (``stage1`` on ``orcet``, ss_cold).
- With the dead-zone lines and injection nodes bare, the ring nearly stops.
  It then stops short, by up to 3.8 mV: that is the residue left by the dead
  zone, and the X and F wiring enlarges it by lowering the feedback factor.
  This residue is what the rows ringamp_lock, ringamp_trip and
  ringamp_residue leave unmet at ss on the schematic.

Fix tried (attempt 3): cut the wiring of the signal nets and the ringamps'
nets where the layout allows. Each trial ran ``stage1`` on ``stage_core``
(``signoff sim``, outside CI).

- The dead-zone channel of the ringamp was reordered so that the two
  injection nodes no longer run side by side, and neither runs beside the
  other side's line. Their mutual wiring fell from 3.8 to 1.5 fF, and the
  dead-zone lines' from 57 to 48 and 49 fF. Its first draw failed DRC on
  the Metal4 minimum area: CDDN's drop to the moved track had become
  shorter than the rule allows, and a longer pad on such short drops mended
  it. Alone this read 0.92, 3.37, 1.65 and 2.17 mV at tt, ss_cold, ff_hot
  and ss 1.08 V 105 C.
- Together with the mdac change below, run at all thirteen corners, it
  read 2.94 mV at ss_cold, but tt 1.08 V 105 C rose from 1.91 to 2.04 mV
  and missed. It was not kept.
- Kept: in the mdac's switch channel, F gets a spare track between it and
  its grounded shield. The F-to-X switch also loses the grounded metal2
  line between its drain and source drops, because that switch joins X and
  F through the whole amplification. X and F to ground fell from 13.8 and
  15.4 fF to 12.2 and 9.9 fF a half. X to F rose from 3.3 to 4.0 fF, which
  lies across that switch. The stage core is 0.7 um taller (283.6 by
  105.1 um) and carries 1,208 fF of wiring.

With the kept change, the thirteen corners read as follows (errors in mV):

- tt 0.99, ss_cold **3.36**, ff_hot 1.65;
- tt at 1.08 V: 1.35 at -40 C and 1.86 at 105 C;
- tt at 1.32 V: 0.92 at -40 C and 1.23 at 105 C;
- ss: 1.91 at 1.08 V 105 C, 0.73 at 1.32 V -40 C and 0.99 at 1.32 V 105 C;
- ff: 1.27 at 1.08 V -40 C, 1.60 at 1.08 V 105 C and 1.19 at 1.32 V -40 C.

The lowest top output is 0.8470 V (ff 1.08 V 105 C) and the highest bottom
output 0.2510 V. ss 1.08 V 105 C now meets the row, but the corners near the
limit move by about 0.3 mV with any of these changes: tt 1.08 V 105 C read
1.91, 2.04 and 1.86 mV on the three layouts. The ring still moves 6.7 mV
over the last 5 ns at ss_cold. The CI run of 660b586 read the same thirteen
figures, and the drawn-core power at tt 0.9723 mW (0.9713 mW before).

``make drawn-steps`` on the kept layout reads 0 LSB for both rows at tt and
ff_hot. At ss_cold the wake after the supply ramp at -0.3871 V lands 2 LSB
from its settled code (44 against 42). The wake after the power-down at
+0.5123 V lands 1 LSB away (239 against 240), and the full-scale wakes
1 LSB. The step codes are up to 3 LSB from the ideal code. So wake_sample
and step_codes stay missed at ss_cold with the drawn core.

This is the third recorded attempt. The runs above show that the row is
met only with nearly all the wiring of both groups gone: half of it still
reads 2.22 mV, and a drawn core cannot do without it. The row stays unmet
at ss_cold with 3.36 mV, and the cause lies with the ringamp's dead zone and
the settling of its dead-zone step at slow transistors.
