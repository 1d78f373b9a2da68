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
     - ``adc_steps`` started with F preset at 0 V and at VDD, and its run
       ``wake_mid``, which wakes at mid-scale levels from a supply ramp and
       after two clocks of power-down (row wake_sample).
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
     - Project row stage1_stress (stress_v <= 1.65 V over every MOS of
       stages 1 and 2, gate to source or drain, with drain-source voltages
       scaled by 1.65/1.5), every corner.
   * - R7
     - The 64-sample record was built partly from wake samples.
     - serious
     - Each segment discards its first three samples.
     - ``adc_record`` (rows record_sndr, model_agreement).
   * - R8
     - The CPU budget assumed a 34 ps average timestep.
     - serious
     - CPU per cycle measured on a two-cycle run, run lengths set from it.
       The converter decks cap the step at 1 ns rather than the 100 ps print
       step, and the record runs in four segments (design notes 5.6).
     - ``adc_cycles`` (CPU seconds per clock cycle of a two-cycle run at
       tt), and the wall time, CPU time and CPU of each sign-off bench that
       CI prints.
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
     - A dummy stage input (``stageload``) loads stage 6 in ``adc``. It was
       first the Cf and Cs of one stage behind 1 kohm of rppd, and is now a
       copy of the mdac's input half-circuits (D3).
     - ``ringamp``, whose stage 2 is loaded by the flash and ``stageload``
       as stage 6 is, and prints the largest drift (rows ringamp_lock and
       ringamp_trip). Not met yet, listed in ``signoff/pending``.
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
     - ``stage1`` figure stress_v over every MOS of stages 1 and 2, taken
       over a run that starts with the clear after ENABLE and includes a
       railed output (row stage1_stress). Met at tt and ss_cold (1.59 V,
       1.60 V), not at ff_hot (1.71 V), listed in ``signoff/pending``.

3 Findings on the first cut
===========================

The first cut was measured whole and the changed plan was read again by a
reviewer who had no part in it. D1 to D3 and D8 come from the measurement,
D4 to D7 from the reading. Figures in the cover column come from schematic
runs of the named bench at the corners given, listed in the README's table of
results.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The ringamp does not lock at ss_cold. All 8 samples drift 14 to
       41 mV over the last 5 ns, because the ring delay (INV1 driving VA into
       the dead-zone capacitors) is long against the output slew.
     - serious
     - Second attempt: CDZ 5 fF, CINJ 2 fF, INV2 four times wider, a
       2 um / 1.5 um output pair and a refresh booster of the ringamp's own
       (``raboost``). INV1 at twice the width was tried and locks closer at
       ss_cold, but the 12 ringamps then overrun the power row, so it stays
       at the first width. The third attempt traced the remaining drift to a
       dead-zone step that lands during amplification rather than before it
       (design notes 3.14 and 7.8) and kept no change. The fourth attempt
       settled that step before amplification, which held tt and ff_hot but
       not ss_cold or the trip row, and was not kept (design notes 3.15).
       With the comparator kickback dummies of D2 the ring meets the row at
       ff_hot, and it is not met at tt and ss_cold, listed in
       ``signoff/pending``.
     - ``ringamp`` with 8 samples at each corner (rows ringamp_lock,
       ringamp_trip); ``make sweep-deadzone`` over ss_cold, ff_hot, ff at
       1.32 V and -40 C, sf and fs.
   * - D2
     - A stage output floats from PHS falling to RA_EN rising while the next
       stage's input switch closes and its comparators reset onto it, which
       kicked o1p to 1.43 V at ss_cold.
     - serious
     - The next parity's PHxS rises and its LATCH falls only after RA_EN or
       CLR has risen, from a detector on the driven nets. The next parity's
       LATCH still rises after RA_EN has fallen, onto the floating output,
       and its comparators' input devices drew charge from it, which
       widened every threshold after stage 1 to about twice its value. Each
       StrongARM now carries input dummies that return that charge (design
       notes 2.8).
     - ``stage1`` figure float_mv (row stage1_float) and row stage1_stress;
       ``adc_steps`` and ``adc_record`` (rows step_codes, record_sndr);
       ``sequencer`` rows sequencer_s_after_ra_en and
       sequencer_reset_after_ra_en; edge-order checks in the ``logic``
       bench (row logic_bench).
   * - D3
     - Stage 6's load was a guessed 1 kohm resistor and four units.
     - serious
     - ``stageload``, a copy of the mdac's input half-circuits run on PH1S
       and PH1E, with each Cf bottom held through its own INV1 copy.
     - ``ringamp``, whose stage 2 is loaded by the flash and ``stageload``
       as stage 6 is, and prints q_stage_fc, q_dummy_fc and load_ratio.
   * - D4
     - Enabling the output pair at PHS falling rings far harder than the
       amplify loop.
     - serious
     - RA_EN stays with PHA; the edge order of D2 removes the kick instead.
     - ``sequencer`` (RA_EN is driven from the PHA gate), ``stage1`` at
       every corner.
   * - D5
     - The residue budget does not close with the measured INV1.
     - serious
     - Not fixed. The residue from the measured A1, k and INV1's drain
       overlap is 3.6 to 8.3 mV against 1.0 mV on the second attempt with
       INV1 twice as wide. It was not recomputed for the width in use, whose
       drain overlap is half as large. A cascoded INV1 has not been
       tried.
     - ``make ringamp-gain`` prints a1 and the output currents of a lone
       schematic ringamp at every corner (doc/ringamp_gain.md); ``ringamp``
       prints k and vos_mv; row stage1_error at every corner and row
       stage1_error_mismatch (8 samples at tt).
   * - D6
     - The clear slot leaves the output floating while the next parity
       samples.
     - minor
     - The same edge order holds in the clear slot, with CLR in place of
       RA_EN.
     - ``stage1``, whose run starts with the clear after ENABLE (row
       stage1_stress, figure float_mv); the ``logic`` bench's clear-slot
       checks.
   * - D7
     - Benches that reach a drawn leaf directly lose its wire loads.
     - minor
     - ``stage_core`` (mdac with both ringamps) is a schematic and a drawn
       cell of its own, and ``stage`` reaches the mdac and ringamps only
       through it. The INV1 gain and output current moved from spare
       ringamps in ``ringamp`` to ``benches/ringamp_gain.sp``, which runs a
       lone schematic ringamp outside sign-off and says so. The wire
       estimates are removed from the drawn leaves.
     - Reading of the decks. ``signoff/stage_core.toml`` simulates the
       extracted core; ``signoff/orcet.toml`` still runs the schematic,
       because the extracted core misses its stage-1 rows (design notes
       7.5 to 7.8).
   * - D8
     - Schematics were grids of labelled devices and benches were written
       by a program.
     - minor
     - Every leaf is drawn by hand in its topology with wires, and
       ``stage1`` and ``ringamp`` are plain decks with control loops. The
       generators are deleted.
     - Reading of the sources; no check judges style.
   * - D9
     - Drawn core settles 2.3 mV off at tt (extracted, 9013d2d), from DAC
       tracks under the X and F drops and excess wiring on Cf.
     - serious
     - MFX inboard of the DAC switches, Cs_a stub (notes 7.10, 7.11).
     - ``stage1`` on ``stage_core``, 13 corners.
   * - D10
     - Drawn core in every stage draws 1.027 mW at tt (c546b29), from
       logic tracks beside grounded tracks.
     - serious
     - Narrow logic tracks side by side, spread control lines (note 7.12).
     - ``adc_power`` on ``stage_core``, row power.
   * - D11
     - Drawn core misses stage 1 at 1.08 V 105 C, ff_hot, ss_cold
       (ee6f216): 5.6 to 9.5 fF on BP, BN, CP, CN.
     - serious
     - INV2 and output stage one block (note 7.13); ss_cold misses (D12).
     - ``stage1`` on ``stage_core``; ``wake_mid``.
   * - D12
     - Drawn core's ring unsettled at ss_cold (c4b9420): late dead-zone
       step, X and F wiring.
     - serious
     - X and F wiring cut (note 7.15); ss_cold still missed, pending.
     - ``stage1`` on ``stage_core``.
