# Orcet

Orcet is an 8-bit, 20 MS/s pipelined ADC for a microcontroller, built on IHP SG13G2 with sg13_lv MOS at 1.2 V, cap_cmim and rppd. Six 1.5-bit stages are followed by a 2-bit flash. Every stage is a pseudo-differential, float-sampled, flip-around MDAC with a gain of 2, and each half of every stage is driven by a three-inverter ring amplifier whose dead-zone is stored on capacitors and whose first inverter's trip point is cancelled on the sampling capacitor. The sub-ADCs are StrongARM comparators, an rppd string sets the dead-zone bias, and one SystemVerilog sequencer mapped to sg13g2_stdcell makes the non-overlapping phases and sequences ENABLE for power saving. Codes are aligned by a redundant-sign-digit sum. No trim is applied.

## 1 Block diagram

```
 VINP,VINN ──► stage 1 ──► stage 2 ──► ... ──► stage 6 ──► flash ──► F2..F0
                 │ H1 L1      │ H2 L2             │ H6 L6      ▲
                 ▼            ▼                   ▼            │ REF_HI, REF_LO
              raw decisions {H, L} of each stage and F ──► RSD sum (measure/, model)

 stage     = mdac (Cf, Cs_a, Cs_b per half, bootstrapped switches) + 2 ringamps + 2 strongarms
 bias      = rppd string setting the dead-zone step, off in power-down
 sequencer = SystemVerilog on sg13g2_stdcell: phases, comparator clocks, ringamp enables, clear
```

The output code is N = 126 + F + Σ d_k·2^(7−k), clipped to 0..255, with d_k = H_k + L_k − 1.

## 2 Results

The figures below come from the whole `signoff run` of `signoff/orcet.toml` and `signoff/stage_core.toml` that `.ci/run` made on a fresh clone of 660b586, at the three corners of the specification: tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C) and ff_hot (1.32 V, 105 C). The drawn stage core also runs at the crossed corners given with its table. The converter's rows come from the schematic, whose drawn leaves carry no wire estimates. The stage core is drawn, and its own rows come from the extracted core. The converter's configuration does not run on the extracted core yet, because the extracted core misses its stage-1 row at ss_cold (design notes 7.15). The power row is also held on the drawn core: `signoff/stage_core.toml` runs the whole converter with the extracted core in all six stages at tt (bench `adc_power`, the record's sine over four samples) and judges it against the same 1.0 mW. With the drawn core in every stage, the converter fails the wake row at ss_cold, where the mid-scale wake after a supply ramp lands 2 LSB from its settled code, and its step codes there are up to 3 LSB from the ideal code, which misses step_codes; at tt and ff_hot both rows read 0 LSB (`make drawn-steps`, which runs `adc_steps` through `benches/drawn.toml`, outside CI, on the layout of the stage-core table below). The real-number model is not built, so no figure comes from a model. Rows marked *pending* are not met and stand in `signoff/pending` with their reason. The `stage1` and `ringamp` benches drive the phases from sources at the mapped sequencer's tt edges at every corner.

| Row | Limit | tt | ss_cold | ff_hot | Bench | Status |
|---|---|---|---|---|---|---|
| stage1_error | ≤ 2.0 mV | 0.80 | 1.63 | 1.37 | stage1 | met |
| stage1_span_low | ≤ 0.254 V | 0.249 | 0.250 | 0.248 | stage1 | met |
| stage1_span_high | ≥ 0.846 V | 0.849 | 0.849 | 0.848 | stage1 | met |
| ringamp_lock (8 samples) | ≤ 0.5 mV | 0.39–0.66 | 1.55–4.41 | 0.23–0.43 | ringamp | pending |
| bias_startup | ≤ 50 ns | 17.3 | 19.2 | 15.5 | bias | met |
| wake_sample | ≤ 1 LSB | 0 | 0 † | 0 | adc_steps | met |
| step_codes | ≤ 1 LSB | 0 | 1 † | 0 | adc_steps | met |
| pd_current | ≤ 20 µA | | | 13.5 | adc_pd | met |
| power | ≤ 1.0 mW | 0.874 | | | adc_record | met |
| power, drawn core in every stage (stage_core) | ≤ 1.0 mW | 0.972 | | | adc_power | met |
| record_sndr (64 samples) | ≥ 45 dB | 50.5 | | | adc_record | met |
| model_agreement, model_sndr | | | | | adc_record, model | pending (no model) |
| stage1_stress (project) | ≤ 1.65 V | 1.59 | 1.59 | 1.71 | stage1 | pending |
| stage1_error_mismatch (project, 8 samples) | ≤ 2.0 mV | 0.83–4.56 | | | stage1 | pending |
| stage1_float (project) | ≤ 10 mV | 7.84 | 7.36 | 6.38 | stage1 | met |
| stage1_cm (project) | ≤ 2.0 mV | 2.16 | 1.93 | 3.05 | stage1 | pending |
| ringamp_trip (project, 8 samples) | ≤ 0.5 mV | 0.20–0.40 | 0.80–1.14 | 0.27–0.47 | ringamp | pending |
| comparator_decision (project) | ≤ 1.2 ns | 0.53 | 1.03 | 0.42 | comparator | met |
| comparator_offset (project, mean ± 3σ of 8 samples) | ≤ 50 mV | −31.6 to 27.6 | | | comparator | met |
| comparator_cm_shift (project) | ≤ 20 mV | 1.11 | 5.37 | 0.39 | comparator | met |
| sequencer_gap_max (project) | ≤ 2.0 ns | 1.95 | 2.45 | 1.76 | sequencer | pending |
| sequencer_amp_after_latch (project) | ≥ 1.5 ns | 1.75 | 2.12 | 1.62 | sequencer | met |
| sequencer_s_after_ra_en (project) | ≥ 0.5 ns | 0.99 | 1.34 | 0.84 | sequencer | met |
| sequencer_reset_after_ra_en (project) | ≥ 0.5 ns | 1.15 | 1.61 | 0.95 | sequencer | met |
| sequencer_latch_after_s (project) | ≥ 0.1 ns | 0.18 | 0.30 | 0.12 | sequencer | met |
| sequencer_window (project) | ≥ 20 ns | 22.6 | 21.9 | 22.9 | sequencer | met |
| logic_bench, logic_reset | 0 | 0, 0 | | | logic | met |

† Schematic figures. With the drawn core in every stage the converter fails the wake row at ss_cold, and the step codes miss by up to 3 LSB (see above).

The other sequencer rows (gap at least 0.4 ns, early fall 0.2 to 0.6 ns, input-switch phase at least 1.5 ns after the other parity's LATCH) are met at every corner. The stock OpenROAD flow of the sequencer, the model and two planted faults (a Cs unit on the wrong decision, a closed non-overlap gap) are not built yet and are listed as pending.

The table below gives the stage core's own rows, on the extracted core, from `signoff/stage_core.toml` in the same CI run: stage1_error (at most 2.0 mV), stage1_span_low (at most 0.254 V) and stage1_span_high (at least 0.846 V). They run at the three corners of the specification and at every crossing of 1.08 V and 1.32 V with -40 C and 105 C for each process with its own passives. The bench's comparators, bias and dummy load are schematics there, as fixtures. Figures in bold miss their row, and the row that misses somewhere is pending. ss_cold misses because the ring has not settled when PH2E falls: the dead-zone step reaches the second inverters late through the wiring of the dead-zone lines and injection nodes, and the ring then stops short by the residue of the dead zone, which the X and F wiring enlarges by lowering the feedback factor. Copies of the netlist meet the row there only with nearly all wiring on the ringamps' nets and the mdac's signal nets taken out (design notes 7.15).

| Corner | Conditions | stage1_error (mV) | stage1_span_low (V) | stage1_span_high (V) |
|---|---|---|---|---|
| tt | tt, 1.2 V, 27 C | 0.99 | 0.251 | 0.8491 |
| ss_cold | ss, 1.08 V, -40 C, wcs | **3.36** | 0.250 | 0.8536 |
| ff_hot | ff, 1.32 V, 105 C, bcs | 1.65 | 0.249 | 0.8471 |
| tt_low_cold | tt, 1.08 V, -40 C | 1.35 | 0.251 | 0.8500 |
| tt_low_hot | tt, 1.08 V, 105 C | 1.86 | 0.249 | 0.8480 |
| tt_high_cold | tt, 1.32 V, -40 C | 0.92 | 0.250 | 0.8494 |
| tt_high_hot | tt, 1.32 V, 105 C | 1.23 | 0.249 | 0.8478 |
| ss_low_hot | ss, 1.08 V, 105 C, wcs | 1.91 | 0.248 | 0.8486 |
| ss_high_cold | ss, 1.32 V, -40 C, wcs | 0.73 | 0.251 | 0.8499 |
| ss_high_hot | ss, 1.32 V, 105 C, wcs | 0.99 | 0.250 | 0.8496 |
| ff_low_cold | ff, 1.08 V, -40 C, bcs | 1.27 | 0.250 | 0.8484 |
| ff_low_hot | ff, 1.08 V, 105 C, bcs | 1.60 | 0.250 | 0.8470 |
| ff_high_cold | ff, 1.32 V, -40 C, bcs | 1.19 | 0.250 | 0.8489 |

The stage core is drawn by the Magic scripts in `layout/` and signs off with no DRC error in the kit's KLayout deck and an LVS match of its 225 devices (199 MOS and 26 MIM capacitors). It is 283.6 µm by 105.1 µm (29,806 µm²), with 1,208 fF of extracted wiring capacitance, and is pictured in `doc/stage_core_layout.png` (made by `make layout-png`). Both planted faults were caught in the CI run: the ringamp's dead-zone step lines swapped (row stage1_error) and a missing gate contact in the mdac (LVS).

The crossed corners (slow and hot, fast at low supply, fast and cold, sf, fs, and each process against the other passive corner) were run once outside sign-off by `make crossed` on the schematic of this revision. Their tables are in `doc/crossed_corners.md` and the rows they miss are summarised in the design notes, section 6, and listed in `signoff/pending`. The dead-zone sweep (`doc/deadzone_sweep.txt`, run by `make sweep-deadzone` at 472aa1f) and the lone ringamp's gain and output current (`doc/ringamp_gain.md`, run by `make ringamp-gain` at a6b4d66) were run outside sign-off on the schematic, with the wire estimates still in the sweep's netlists and out of the gain run's.

The converter holds 2,068 MOS devices: six stages of 267 (mdac 99 with four bootswitches, two ringamps of 50 with their own refresh boosters, two StrongARMs of 34), the flash 103, the bias 15, the stage-6 dummy input 44 and the mapped sequencer 304. `.ci/run` on a fresh clone of 660b586 took 1,994 s of wall time and 235 CPU-minutes on 8 cores, with both verdicts SIGNOFF OPEN and both planted faults caught. CI prints the CPU of each sign-off bench: the extracted `stage1` at its thirteen corners took 59 CPU-minutes, `adc_steps` 50, the converter's `stage1` 37, the record 34, `ringamp` 30, the planted dead-zone fault 10 and `adc_power` 5. The same benches took 345 CPU-minutes and 2,954 s on the host of the run before (86b7ad6), which was over the 45 minutes allowed; this host needed 25 to 46 % less CPU a bench, and the sign-off still runs the planted fault's three `stage1` runs last, on three cores (design notes, section 5). A machine with two cores would need about two hours at these figures, at CI's 120-minute limit.

## 3 Use

Set up once, then run the main job (netlists, logic mapping and every sign-off configuration):

    python3 -m pip install -r requirements.txt
    make signoff

`make signoff` runs `signoff run` whole on each configuration in `signoff/` (`orcet.toml` for the converter, `stage_core.toml` for the drawn stage core and the converter's supply power with it in every stage) and fails unless every verdict is SIGNOFF PASS or SIGNOFF OPEN. The configurations run side by side at one priority. Only SIGNOFF PASS is signed off. CI runs `.ci/run`, which installs what it needs, builds from source, runs `make test` and `make signoff`, and prints the pending list, the wall time, the CPU time and the CPU of each sign-off bench.

The other targets are listed below.

| Target | What it runs |
|---|---|
| `make all` | every netlist into `build/netlist`, the sequencer mapped to kit cells, and the stage core's layout into `build/layout` |
| `make layout` | the Magic scripts in `layout/`, leaves first: bootswitch, raboost, ringamp, mdac, stage_core |
| `make layout-png` | `doc/stage_core_layout.png` from the GDS that Magic writes of the stage core |
| `make test` | the tests of the measurement code |
| `make crossed` | each block's shortest bench at the crossed corners (slow and hot, fast at low supply, fast and cold, sf, fs, passives against transistors), outside sign-off; writes `doc/crossed_corners.md` |
| `make crossed-table` | rewrites `doc/crossed_corners.md` from the last `make crossed` run |
| `make sweep-deadzone` | the dead-zone sweep of the ringamp over five corners, outside sign-off; writes `doc/deadzone_sweep.txt` and `doc/deadzone_sweep.png` |
| `make ringamp-gain` | INV1 gain and output current of a lone schematic ringamp at every corner, outside sign-off; writes `doc/ringamp_gain.md` |
| `make drawn-steps` | the wake and step bench with the extracted stage core in all six stages, at tt, ss_cold and ff_hot, outside sign-off (`benches/drawn.toml`) |
| `make cpu` | a two-cycle whole-converter run at tt that prints CPU seconds per clock cycle |

One bench at one corner runs with `signoff sim signoff/orcet.toml BENCH --corner tt`.

## 4 Tools

The project needs the tools below on the PATH and the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.

| Tool | Used for |
|---|---|
| signoff | the project's sign-off (`signoff run signoff/NAME.toml`); only a last line of SIGNOFF PASS is signed off |
| ngspice 45 | every transistor simulation, with the kit's OSDI models |
| xschem | netlists of the schematics |
| Magic 8.3 | the stage core's layout, with the kit's device generators; extraction and LVS through signoff |
| KLayout (Python module) | the layout picture only (`make layout-png`) |
| Yosys with read_slang | mapping the sequencer to sg13g2_stdcell |
| Icarus Verilog | the logic bench and the reset test |
| Python 3 with NumPy and pytest | the measurement code, the whole-converter benches, the sweep and the tests |
| ImageMagick (`magick`) | the PNG plot of the dead-zone sweep only |

## 5 Files

| Folder | Contents |
|---|---|
| `xschem/` | schematics drawn by hand: ringamp, raboost (its refresh booster), mdac, bootswitch, strongarm, flash, bias, stageload (the dummy stage input after stage 6) and stage_core (mdac with both ringamps) |
| `layout/` | one Magic script for each drawn cell: bootswitch, raboost, ringamp, mdac and stage_core, and the picture script |
| `spice/` | SPICE levels above them: stage, adc |
| `rtl/`, `flow/` | sequencer and its mapping to kit cells |
| `benches/` | ngspice decks, the whole-converter bench script, the dead-zone sweep and the configurations of runs outside sign-off (`outside.toml`, and `drawn.toml` for the converter on the drawn core) |
| `measure/` | RSD sum, alignment, SNDR, wake and step errors, device stress |
| `tests/` | pytest tests; `tests/cases/` holds inputs the project writes, `tests/faults/` the planted faults |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `doc/` | plan review findings, design notes, crossed corners, the dead-zone sweep, the ringamp gain table and the layout picture |
