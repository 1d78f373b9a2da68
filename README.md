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

RESULTS_TABLE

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
| `spice/` | SPICE levels above them: stage, adc |
| `rtl/`, `flow/` | sequencer and its mapping to kit cells |
| `benches/` | ngspice decks and the whole-converter bench script |
| `measure/` | RSD sum, alignment, SNDR, wake and step errors |
| `tests/` | pytest tests; `tests/cases/` holds inputs the project writes |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | plan review findings and design notes |
