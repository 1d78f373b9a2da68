Written by make crossed from build/crossed/BENCH/spec/table.md and values.csv
(schematic; two mismatch samples for the comparator offset and the ringamp rows, none for the rest).

## bias

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Dead-zone bias within 2 mV of its final value after BIAS_EN rises (transistors) | at most 50 | 19.911 | ns | ff_hot_wcs | 14.993 | 19.911 | met on the schematic |

```
row,where,value,unit
bias_startup,ss_hot,19.5654,ns
bias_startup,ff_hot_low,15.1085,ns
bias_startup,ff_cold,15.0959,ns
bias_startup,sf,17.3664,ns
bias_startup,fs,17.3039,ns
bias_startup,ss_cold_bcs,14.9927,ns
bias_startup,ff_hot_wcs,19.911,ns
```

## comparator

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| StrongARM decision at 2 mV overdrive (transistors) | at most 1.2 | 1.094 | ns | ss_cold_bcs | 0.34788 | 1.094 | met on the schematic |
| StrongARM threshold offset at 0.55 V common mode, 3 sigma over fixed-seed mismatch (transistors) | at most 50 | 73.221 | mV | ff_hot_low, 3sigma of 2 samples | -63.505 | 73.221 | missed on the schematic |
| Comparator threshold shift for 60 mV of input common-mode error (transistors) | at most 20 | 23.379 | mV | ff_hot_low | 0.13672 | 23.379 | missed on the schematic |

```
row,where,value,unit
comparator_decision,ss_hot,0.946761,ns
comparator_decision,ff_hot_low,0.571745,ns
comparator_decision,ff_cold,0.347884,ns
comparator_decision,sf,0.566448,ns
comparator_decision,fs,0.548886,ns
comparator_decision,ss_cold_bcs,1.094,ns
comparator_decision,ff_hot_wcs,0.424707,ns
comparator_offset,"ss_hot, 3sigma of 2 samples",-58.08483577989467
comparator_offset,"ss_hot, 3sigma of 2 samples",57.303535779894666
comparator_offset,"ff_hot_low, 3sigma of 2 samples",-63.50454218375917
comparator_offset,"ff_hot_low, 3sigma of 2 samples",73.22134218375918
comparator_offset,"ff_cold, 3sigma of 2 samples",-30.763929223609907
comparator_offset,"ff_cold, 3sigma of 2 samples",23.097879223609908
comparator_offset,"sf, 3sigma of 2 samples",-35.49681171430104
comparator_offset,"sf, 3sigma of 2 samples",29.344441714301038
comparator_offset,"fs, 3sigma of 2 samples",-40.66246899571335
comparator_offset,"fs, 3sigma of 2 samples",35.77964899571335
comparator_offset,"ss_cold_bcs, 3sigma of 2 samples",-45.27175438263153
comparator_offset,"ss_cold_bcs, 3sigma of 2 samples",36.97094438263153
comparator_offset,"ff_hot_wcs, 3sigma of 2 samples",-28.485961664224853
comparator_offset,"ff_hot_wcs, 3sigma of 2 samples",26.82581166422485
comparator_cm_shift,ss_hot,12.3047,mV
comparator_cm_shift,ff_hot_low,23.3789,mV
comparator_cm_shift,ff_cold,7.77344,mV
comparator_cm_shift,sf,2.51953,mV
comparator_cm_shift,fs,1.21094,mV
comparator_cm_shift,ss_cold_bcs,4.90234,mV
comparator_cm_shift,ff_hot_wcs,0.136719,mV
```

## sequencer

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PH1/PH2 non-overlap, smallest, mapped sequencer (transistors) | at least 0.4 | 1.3179 | ns | ff_cold | 1.3179 | 2.9985 | met on the schematic |
| PH1/PH2 non-overlap, largest, mapped sequencer (transistors) | at most 2 | 3.021 | ns | ss_hot | 1.3264 | 3.021 | missed on the schematic |
| PHxE falling ahead of PHx, smallest (transistors) | at least 0.2 | 0.2533 | ns | ff_cold | 0.2533 | 0.5985 | met on the schematic |
| PHxE falling ahead of PHx, largest (transistors) | at most 0.6 | 0.6004 | ns | ss_hot | 0.2536 | 0.6004 | missed on the schematic |
| Input-switch phase rising after the other parity's LATCH (transistors) | at least 1.5 | 1.9305 | ns | ff_cold | 1.9305 | 4.3882 | met on the schematic |
| Amplification starting after its own LATCH: 1.2 ns decision and 0.3 ns DAC gating (transistors) | at least 1.5 | 1.1993 | ns | ff_cold | 1.1993 | 2.7027 | missed on the schematic |
| PHA rising to the next stage's PHSE falling (transistors) | at least 20 | 21.347 | ns | ss_hot | 21.347 | 23.405 | met on the schematic |
| Input-switch phase rising after the other parity's RA_EN, or CLR in the clear slot (transistors) | at least 0.5 | 0.668 | ns | ff_cold | 0.668 | 1.538 | met on the schematic |
| LATCH falling after the other parity's RA_EN, or CLR in the clear slot (transistors) | at least 0.5 | 0.7716 | ns | ff_cold | 0.7716 | 1.7974 | met on the schematic |
| LATCH rising after its own parity's input-switch phase falls (transistors) | at least 0.1 | 0.1153 | ns | ff_cold | 0.1153 | 0.2981 | met on the schematic |

```
row,where,value,unit
sequencer_gap_min,ss_hot,2.9985,ns
sequencer_gap_min,ff_hot_low,2.2593,ns
sequencer_gap_min,ff_cold,1.3179,ns
sequencer_gap_min,sf,1.9412,ns
sequencer_gap_min,fs,1.9318,ns
sequencer_gap_min,ss_cold_bcs,2.4261,ns
sequencer_gap_min,ff_hot_wcs,1.7565,ns
sequencer_gap_max,ss_hot,3.021,ns
sequencer_gap_max,ff_hot_low,2.2711,ns
sequencer_gap_max,ff_cold,1.3264,ns
sequencer_gap_max,sf,1.9563,ns
sequencer_gap_max,fs,1.9434,ns
sequencer_gap_max,ss_cold_bcs,2.4477,ns
sequencer_gap_max,ff_hot_wcs,1.7648,ns
sequencer_early_min,ss_hot,0.5985,ns
sequencer_early_min,ff_hot_low,0.3903,ns
sequencer_early_min,ff_cold,0.2533,ns
sequencer_early_min,sf,0.3775,ns
sequencer_early_min,fs,0.3843,ns
sequencer_early_min,ss_cold_bcs,0.5811,ns
sequencer_early_min,ff_hot_wcs,0.2845,ns
sequencer_early_max,ss_hot,0.6004,ns
sequencer_early_max,ff_hot_low,0.3908,ns
sequencer_early_max,ff_cold,0.2536,ns
sequencer_early_max,sf,0.3781,ns
sequencer_early_max,fs,0.3847,ns
sequencer_early_max,ss_cold_bcs,0.5818,ns
sequencer_early_max,ff_hot_wcs,0.2847,ns
sequencer_s_after_latch,ss_hot,4.3882,ns
sequencer_s_after_latch,ff_hot_low,3.2747,ns
sequencer_s_after_latch,ff_cold,1.9305,ns
sequencer_s_after_latch,sf,2.8396,ns
sequencer_s_after_latch,fs,2.8333,ns
sequencer_s_after_latch,ss_cold_bcs,3.5992,ns
sequencer_s_after_latch,ff_hot_wcs,2.5316,ns
sequencer_amp_after_latch,ss_hot,2.7027,ns
sequencer_amp_after_latch,ff_hot_low,2.0743,ns
sequencer_amp_after_latch,ff_cold,1.1993,ns
sequencer_amp_after_latch,sf,1.762,ns
sequencer_amp_after_latch,fs,1.7457,ns
sequencer_amp_after_latch,ss_cold_bcs,2.1233,ns
sequencer_amp_after_latch,ff_hot_wcs,1.6219,ns
sequencer_window,ss_hot,21.3467,ns
sequencer_window,ff_hot_low,22.3135,ns
sequencer_window,ff_cold,23.4048,ns
sequencer_window,sf,22.6424,ns
sequencer_window,fs,22.6529,ns
sequencer_window,ss_cold_bcs,21.9367,ns
sequencer_window,ff_hot_wcs,22.9331,ns
sequencer_s_after_ra_en,ss_hot,1.538,ns
sequencer_s_after_ra_en,ff_hot_low,1.1016,ns
sequencer_s_after_ra_en,ff_cold,0.668,ns
sequencer_s_after_ra_en,sf,0.9899,ns
sequencer_s_after_ra_en,fs,0.983,ns
sequencer_s_after_ra_en,ss_cold_bcs,1.3367,ns
sequencer_s_after_ra_en,ff_hot_wcs,0.8355,ns
sequencer_reset_after_ra_en,ss_hot,1.7974,ns
sequencer_reset_after_ra_en,ff_hot_low,1.2583,ns
sequencer_reset_after_ra_en,ff_cold,0.7716,ns
sequencer_reset_after_ra_en,sf,1.1547,ns
sequencer_reset_after_ra_en,fs,1.137,ns
sequencer_reset_after_ra_en,ss_cold_bcs,1.6148,ns
sequencer_reset_after_ra_en,ff_hot_wcs,0.9454,ns
sequencer_latch_after_s,ss_hot,0.2866,ns
sequencer_latch_after_s,ff_hot_low,0.1754,ns
sequencer_latch_after_s,ff_cold,0.1153,ns
sequencer_latch_after_s,sf,0.1682,ns
sequencer_latch_after_s,fs,0.1844,ns
sequencer_latch_after_s,ss_cold_bcs,0.2981,ns
sequencer_latch_after_s,ff_hot_wcs,0.1249,ns
```

## stage1

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Stage-1 settled input-referred error, 20 ns amplification (transistors) | at most 2 | 2.3533 | mV | ss_cold_bcs | 0.7636 | 2.3533 | missed on the schematic |
| Lowest settled half output, within the error row's 4 mV at the output (transistors) | at most 0.254 | 0.25088 | V | ss_cold_bcs | 0.24848 | 0.25088 | met on the schematic |
| Highest settled half output, within the error row's 4 mV at the output (transistors) | at least 0.846 | 0.84707 | V | ss_cold_bcs | 0.84707 | 0.84946 | met on the schematic |
| Largest gate or scaled drain-source voltage in stage 1, from ENABLE and with a railed output (transistors) | at most 1.65 | 1.7193 | V | ff_cold | 1.4472 | 1.7193 | missed on the schematic |
| Largest excursion of stage 1's outputs and X while they float, after PHS has fallen and before PHA rises (transistors) | at most 10 | 7.5427 | mV | sf | 5.3707 | 7.5427 | met on the schematic |
| Common-mode shift of stage 1's output (transistors) | at most 2 | 2.5221 | mV | ss_cold_bcs | 1.2409 | 2.5221 | missed on the schematic |

```
row,where,value,unit
stage1_error,ss_hot,0.91685,mV
stage1_error,ff_hot_low,1.32645,mV
stage1_error,ff_cold,0.9722,mV
stage1_error,sf,0.7636,mV
stage1_error,fs,0.83985,mV
stage1_error,ss_cold_bcs,2.3533,mV
stage1_error,ff_hot_wcs,1.1262,mV
stage1_span_low,ss_hot,0.249796,V
stage1_span_low,ff_hot_low,0.249196,V
stage1_span_low,ff_cold,0.248481,V
stage1_span_low,sf,0.249549,V
stage1_span_low,fs,0.248702,V
stage1_span_low,ss_cold_bcs,0.250882,V
stage1_span_low,ff_hot_wcs,0.249315,V
stage1_span_high,ss_hot,0.84946,V
stage1_span_high,ff_hot_low,0.847889,V
stage1_span_high,ff_cold,0.848467,V
stage1_span_high,sf,0.849111,V
stage1_span_high,fs,0.848645,V
stage1_span_high,ss_cold_bcs,0.84707,V
stage1_span_high,ff_hot_wcs,0.848878,V
stage1_stress,ss_hot,1.5297,V
stage1_stress,ff_hot_low,1.4472,V
stage1_stress,ff_cold,1.7193,V
stage1_stress,sf,1.5871,V
stage1_stress,fs,1.6001,V
stage1_stress,ss_cold_bcs,1.563,V
stage1_stress,ff_hot_wcs,1.7114,V
stage1_float,ss_hot,5.3707,mV
stage1_float,ff_hot_low,6.0184,mV
stage1_float,ff_cold,7.3114,mV
stage1_float,sf,7.5427,mV
stage1_float,fs,7.1181,mV
stage1_float,ss_cold_bcs,6.7247,mV
stage1_float,ff_hot_wcs,6.5585,mV
stage1_cm,ss_hot,2.4383,mV
stage1_cm,ff_hot_low,2.22985,mV
stage1_cm,ff_cold,2.492,mV
stage1_cm,sf,1.24085,mV
stage1_cm,fs,2.17655,mV
stage1_cm,ss_cold_bcs,2.52205,mV
stage1_cm,ff_hot_wcs,1.82435,mV
```

## ringamp

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Ringamp output excursion over the last 5 ns of a 20 ns amplification, fixed-seed mismatch (transistors) | at most 0.5 | 5.7218 | mV | ss_hot sample 2 | 0.1785 | 5.7218 | missed on the schematic |
| Each X back at its own autozeroed trip point at the end of amplification, fixed-seed mismatch (transistors) | at most 0.5 | 1.2243 | mV | ss_cold_bcs sample 1 | 0.2651 | 1.2243 | missed on the schematic |

```
row,where,value,unit
ringamp_lock,ss_hot sample 1,3.1045,mV
ringamp_lock,ss_hot sample 2,5.7218,mV
ringamp_lock,ff_hot_low sample 1,1.0523,mV
ringamp_lock,ff_hot_low sample 2,1.8246,mV
ringamp_lock,ff_cold sample 1,0.1837,mV
ringamp_lock,ff_cold sample 2,0.1785,mV
ringamp_lock,sf sample 1,0.3241,mV
ringamp_lock,sf sample 2,0.6549,mV
ringamp_lock,fs sample 1,0.6233,mV
ringamp_lock,fs sample 2,0.4853,mV
ringamp_lock,ss_cold_bcs sample 1,4.2913,mV
ringamp_lock,ss_cold_bcs sample 2,2.7273,mV
ringamp_lock,ff_hot_wcs sample 1,1.0978,mV
ringamp_lock,ff_hot_wcs sample 2,2.658,mV
ringamp_trip,ss_hot sample 1,0.7966,mV
ringamp_trip,ss_hot sample 2,0.6396,mV
ringamp_trip,ff_hot_low sample 1,0.4273,mV
ringamp_trip,ff_hot_low sample 2,0.4293,mV
ringamp_trip,ff_cold sample 1,0.3459,mV
ringamp_trip,ff_cold sample 2,0.3253,mV
ringamp_trip,sf sample 1,0.358,mV
ringamp_trip,sf sample 2,0.544,mV
ringamp_trip,fs sample 1,0.4054,mV
ringamp_trip,fs sample 2,0.2651,mV
ringamp_trip,ss_cold_bcs sample 1,1.2243,mV
ringamp_trip,ss_cold_bcs sample 2,0.8979,mV
ringamp_trip,ff_hot_wcs sample 1,0.4025,mV
ringamp_trip,ff_hot_wcs sample 2,0.4066,mV
```
