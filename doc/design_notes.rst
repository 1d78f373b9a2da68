.. ----------------------------------------------------------------------------
.. design_notes.rst  Design failures met while building Orcet
.. ----------------------------------------------------------------------------

========================
Orcet design notes
========================

Each note below records a failure met in simulation while the first cut was
built, with its cause and the fix that was made. Figures come from schematic
(transistor) runs of the named bench unless a note says otherwise.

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

With a ``dlygate4sd2`` the early fall of PHxE reached 0.64 ns at ss_cold
(limit 0.6 ns), and with five ``dlygate4sd3`` cells the input-switch phase
rose only 1.45 ns after the other parity's LATCH at tt (limit 1.5 ns). A
``dlygate4sd1`` and a chain of six ``dlygate4sd3`` give 0.25 to 0.57 ns and
1.68 ns or more at every corner. The chain now sets the non-overlap gap as
well, which is 2.48 ns at ss_cold against a 2 ns limit (listed in
``signoff/pending``).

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

