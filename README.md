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

The figures below come from `signoff sim signoff/orcet.toml BENCH --corner C` runs of the schematic (transistors, with estimated wire loads) made while the first cut was built, at the three corners of the specification: tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C) and ff_hot (1.32 V, 105 C). No layout is drawn yet and the real-number model is not built, so no figure is extracted or from the model. Rows marked *pending* are not met and stand in `signoff/pending` with their reason.

| Row | Limit | tt | ss_cold | ff_hot | Bench | Status |
|---|---|---|---|---|---|---|
| stage1_error | ≤ 2.0 mV | 0.89 | 1.08 | 1.20 | stage1 | met |
| stage1_span_low | ≤ 0.254 V | 0.250 | 0.250 | 0.252 | stage1 | met |
| stage1_span_high | ≥ 0.846 V | 0.849 | 0.849 | 0.850 | stage1 | met |
| ringamp_lock (8 samples) | ≤ 0.5 mV | 1.55 | 41.3 | 0.08 | ringamp | pending |
| bias_startup | ≤ 50 ns | 17.3 | 19.2 | 15.5 | bias | met |
| wake_sample | ≤ 1 LSB | 0 | 0 | 0 | adc_steps | met |
| step_codes | ≤ 1 LSB | 0 | 0 | 1 | adc_steps | met |
| pd_current | ≤ 20 µA | | | 12.2 | adc_pd | met |
| power | ≤ 1.0 mW | 0.588 | | | adc_record | met |
| record_sndr (64 samples) | ≥ 45 dB | 49.6 | | | adc_record | met |
| model_agreement | ≤ 1.5 dB | | | | adc_record | pending (no model) |
| model_sndr | ≥ 45 dB | | | | model | pending (no model) |
| stage1_stress (project) | ≤ 1.65 V | 1.74 | 1.69 | 1.80 | stage1 | pending |
| stage1_cm (project) | ≤ 2.0 mV | 1.94 | 1.30 | 1.32 | stage1 | met |
| ringamp_trip (project, 8 samples) | ≤ 0.5 mV | 1.36 | 6.46 | 2.17 | ringamp | pending |
| comparator_decision (project) | ≤ 1.2 ns | 0.54 | 1.09 | 0.43 | comparator | met |
| comparator_cm_shift (project) | ≤ 20 mV | 0.84 | 4.90 | 0.14 | comparator | met |
| sequencer_gap_max (project) | ≤ 2.0 ns | 1.97 | 2.48 | 1.77 | sequencer | pending |
| sequencer_window (project) | ≥ 20 ns | 22.7 | 22.0 | 23.0 | sequencer | met |
| logic_bench, logic_reset | 0 | 0, 0 | | | logic | met |

The other sequencer rows (gap at least 0.4 ns, early fall 0.2 to 0.6 ns, input-switch phase at least 1.5 ns after the other parity's LATCH, amplification at least 1.5 ns after its own LATCH) are met at every corner. The stock OpenROAD flow of the sequencer, the model, the drawn stage core and the four planted faults are not built yet and are listed as pending.

A two-cycle whole-converter run at tt (`adc_cycles`) cost 105 s of CPU per clock cycle on a loaded machine. In the CI run of `.ci/run` on a fresh clone (8 cores, all benches side by side) each of the eight 14-cycle record segments took about 1,280 s, each `adc_steps` run about 1,150 s, and the whole run 1,719 s. The converter holds 1,924 MOS devices: six stages of 255 (mdac 99, two ringamps of 50, two StrongARMs of 28), the flash 85, the bias 15 and the mapped sequencer 294. That is over the plan's 1,400.

## 3 Use

Set up once, then run the main job (netlists, logic mapping and the whole sign-off):

    python3 -m pip install -r requirements.txt
    make signoff

Run the tests of the measurement code:

    make test

`make all` builds every netlist from source into `build/`. One bench at one corner runs with `signoff sim signoff/orcet.toml BENCH --corner tt`.

## 4 Tools

The project needs the tools below on the PATH and the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.

| Tool | Used for |
|---|---|
| signoff | the project's sign-off (`signoff run signoff/orcet.toml`); only a last line of SIGNOFF PASS is signed off |
| ngspice 45 | every transistor simulation, with the kit's OSDI models |
| xschem | netlists of the leaf cells |
| Yosys with read_slang | mapping the sequencer to sg13g2_stdcell |
| Icarus Verilog | the logic bench and the reset test |
| Python 3 with NumPy and pytest | the measurement code, the whole-converter benches and the tests |

## 5 Files

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: ringamp, mdac, bootswitch, strongarm, flash, bias |
| `tools/` | generators of the leaf schematics and of the stage1 and ringamp decks (`make generate`) |
| `spice/` | SPICE levels above them: stage, adc |
| `rtl/`, `flow/` | sequencer and its mapping to kit cells |
| `benches/` | ngspice decks and the whole-converter bench script |
| `measure/` | RSD sum, alignment, SNDR, wake and step errors |
| `tests/` | pytest tests; `tests/cases/` holds inputs the project writes |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | plan review findings and design notes |
