.. ----------------------------------------------------------------------------
.. design_review.rst  Findings of the plan review and their cover
.. ----------------------------------------------------------------------------

=========================
Orcet plan review findings
=========================

1 Findings of the first review
==============================

The plan was reviewed before design work by reviewers who had no part in it.
Each finding below is listed with its failing case, its severity, the fix now
in the design and the bench or test that covers it. A cover marked *pending*
exists as a bench but its row is not met yet, and it is listed in
``signoff/pending``.

The figures in the failing cases are the reviewers' hand estimates from the
plan, not simulations. Figures in the cover column come from schematic runs of
the named bench.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Dead-zone residue booked for one half only. With VOS = 40 mV and
       A1 = 25, the halves stop at opposite edges and the error jumps by
       1.5 LSB at the H threshold.
     - serious
     - Residue budgeted as 2.2 VOS / A1 <= 1.0 mV, A1 >= 50, self-referenced
       dead-zone of 20 mV.
     - ``stage1`` with mirrored inputs of both signs at +-5 mV about 0 and
       +-10 mV about +-0.15 V (row stage1_error); ``ringamp`` under mismatch
       (rows ringamp_lock, ringamp_trip).
   * - R2
     - SNDR budget had no residue term; at the worst corner 44.0 dB.
     - serious
     - Residue budgeted and carried by the model as a function of input.
     - ``model`` (row model_sndr) and row model_agreement. Not built yet,
       listed in ``signoff/pending``.
   * - R3
     - Node F never initialised, so the wake sample is 6.7 LSB off after
       power-down at ss.
     - serious
     - Each parity's first amplify slot after ENABLE is a clear (CLR).
     - ``adc_steps`` started with F preset at 0 V and at VDD (row
       wake_sample).
   * - R4
     - Four-input StrongARM thresholds move with common mode, and the old
       H/L decode disagreed with the DAC where thresholds crossed.
     - serious
     - Long-channel input pairs, drift <= 2 mV per stage, d = H + L - 1.
     - ``stage1`` (figure out_cm_mv, row stage1_cm); ``comparator`` over
       0.50 to 0.65 V common mode (row comparator_cm_shift); decode tests in
       ``tests/test_codes.py``.
   * - R5
     - A comparator's input was overwritten 0.6 ns into a 1.2 ns decision.
     - serious
     - Input switches use PH1S and PH2S, which rise at least 1.5 ns after
       the other parity's LATCH.
     - ``sequencer`` bench on kit transistors (row sequencer_s_after_latch);
       logic bench edge-order checks (row logic_bench); ``adc_steps`` at
       ss_cold.
   * - R6
     - Boosted gate lines exceeded the device ratings (1.94 V at 1.32 V).
     - serious
     - Cascoded pull-downs, wells on the boosted node, bootstraps referred
       to the switch's own source.
     - Project rows stage1_stress and adc_stress (stress_v <= 1.65 V with
       drain-source voltages scaled by 1.65/1.5), every corner.
   * - R7
     - The 64-sample record was built partly from wake samples.
     - serious
     - Each segment discards its first three samples.
     - ``adc_record`` (rows record_sndr, model_agreement).
   * - R8
     - The CPU budget assumed a 34 ps average timestep.
     - serious
     - CPU per cycle measured on a two-cycle run, run lengths set from it.
     - ``adc_cycles`` (CPU seconds per clock cycle of a two-cycle run at
       tt), the CPU time that ``adc_steps`` and ``adc_record`` print for each
       run, and the wall time that CI prints.
   * - R9
     - The DAC could switch before the comparator decided.
     - minor
     - Amplification starts after the decision plus the DAC gating delay;
       DAC switches break before make.
     - ``sequencer`` bench (row sequencer_amp_after_latch); ``stage1`` inputs
       on the thresholds.
   * - R10
     - Capacitor mismatch and reference IR drop missing from the error
       budget.
     - minor
     - Ladder at about 10 uA, errors and full scale from VRP and VRN at the
       pins, tones at -0.5 dBFS.
     - ``stage1`` and the mismatch run of ``ringamp``.

2 Cases of the second review
============================

A second reading of the plan raised four more cases. Each was checked with
the shortest run that could show it, and each held for the plan. The figures
in the failing cases are again hand estimates from the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Stage 6 drives only the flash, about 100 fF against 250 fF for the
       other stages, so its ringamps could overshoot the dead-zone and keep
       oscillating while step_codes and record_sndr still pass.
     - serious
     - A dummy sampling network (``stageload``, the Cf and Cs of one stage
       behind 1 kohm of rppd) loads stage 6 in ``adc``.
     - ``ringamp`` runs a copy loaded by the flash and one ``stageload`` as
       well as stage 1 loaded by stage 2, and prints the larger drift (rows
       ringamp_lock and ringamp_trip). Not met yet, listed in
       ``signoff/pending``.
   * - S2
     - The ringamp had no port to autozero INV1 during the clear, so F was
       written off trip and a full-scale wake sample clipped by 7 LSB at
       ss_cold.
     - serious
     - ``ringamp`` has a CLR port that closes INV1's autozero with PHSE or
       CLR, its boosted gate referred to the step line that is high in
       each slot.
     - ``adc_steps`` wakes at +-0.55 V (0.92 of full scale) in both signs,
       with F preset at 0 V and at VDD (row wake_sample).
   * - S3
     - The lock row passed a ringamp that crept toward its target or stopped
       far from it, because only the excursion over the last 5 ns was
       judged.
     - serious
     - Each mismatch sample also reports how far each X ends from its own
       autozeroed trip point.
     - ``ringamp`` figure x_error_mv, project row ringamp_trip (at most
       0.5 mV, 8 samples at every corner). Not met yet, listed in
       ``signoff/pending``.
   * - S4
     - The stress row let a drain-source voltage of 1.6 V pass against the
       1.5 V rating, and no run measured stress after ENABLE.
     - serious
     - Drain-source voltages are scaled by 1.65/1.5 before the maximum is
       taken.
     - ``stage1`` figure stress_v, taken over a run that starts with the
       clear after ENABLE and includes a railed output (row stage1_stress).
       Not met yet (1.69 to 1.80 V), listed in ``signoff/pending``.
