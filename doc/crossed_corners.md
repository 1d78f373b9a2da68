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
| StrongARM decision at 2 mV overdrive (transistors) | at most 1.2 | 1.0311 | ns | ss_cold_bcs | 0.34601 | 1.0311 | met on the schematic |
| StrongARM threshold offset at 0.55 V common mode, 3 sigma over fixed-seed mismatch (transistors) | at most 50 | 2.6213e+06 | mV | ff_hot_low, 3sigma of 2 samples | -1.6214e+06 | 2.6213e+06 | missed on the schematic |
| Comparator threshold shift for 60 mV of input common-mode error (transistors) | at most 20 | 21.816 | mV | ff_hot_low | 0.39062 | 21.816 | missed on the schematic |

```
row,where,value,unit
comparator_decision,ss_hot,0.969559,ns
comparator_decision,ff_hot_low,0.576176,ns
comparator_decision,ff_cold,0.346011,ns
comparator_decision,sf,0.548918,ns
comparator_decision,fs,0.527057,ns
comparator_decision,ss_cold_bcs,1.0311,ns
comparator_decision,ff_hot_wcs,0.424583,ns
comparator_offset,"ss_hot, 3sigma of 2 samples",-63.10558640112976
comparator_offset,"ss_hot, 3sigma of 2 samples",62.22668640112976
comparator_offset,"ff_hot_low, 3sigma of 2 samples",-1621357.397757623
comparator_offset,"ff_hot_low, 3sigma of 2 samples",2621343.262057623
comparator_offset,"ff_cold, 3sigma of 2 samples",-36.66474892059907
comparator_offset,"ff_cold, 3sigma of 2 samples",25.48314892059907
comparator_offset,"sf, 3sigma of 2 samples",-40.1349863261965
comparator_offset,"sf, 3sigma of 2 samples",32.371276326196494
comparator_offset,"fs, 3sigma of 2 samples",-47.42104398911198
comparator_offset,"fs, 3sigma of 2 samples",40.829233989111984
comparator_offset,"ss_cold_bcs, 3sigma of 2 samples",-49.141882133864016
comparator_offset,"ss_cold_bcs, 3sigma of 2 samples",39.52273213386401
comparator_offset,"ff_hot_wcs, 3sigma of 2 samples",-36.88333224840547
comparator_offset,"ff_hot_wcs, 3sigma of 2 samples",33.75833224840547
comparator_cm_shift,ss_hot,10.7617,mV
comparator_cm_shift,ff_hot_low,21.8164,mV
comparator_cm_shift,ff_cold,7.73437,mV
comparator_cm_shift,sf,3.18359,mV
comparator_cm_shift,fs,0.449219,mV
comparator_cm_shift,ss_cold_bcs,5.37109,mV
comparator_cm_shift,ff_hot_wcs,0.390625,mV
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
| Stage-1 settled input-referred error, 20 ns amplification (transistors) | at most 2 | 2.0017 | mV | ss_cold_bcs | 0.76245 | 2.0017 | missed on the schematic |
| Lowest settled half output, within the error row's 4 mV at the output (transistors) | at most 0.254 | 0.25054 | V | ss_cold_bcs | 0.248 | 0.25054 | met on the schematic |
| Highest settled half output, within the error row's 4 mV at the output (transistors) | at least 0.846 | 0.84738 | V | ff_hot_low | 0.84738 | 0.84896 | met on the schematic |
| Largest gate or scaled drain-source voltage in stage 1, from ENABLE and with a railed output (transistors) | at most 1.65 | 1.7079 | V | ff_hot_wcs | 1.44 | 1.7079 | missed on the schematic |
| Largest excursion of stage 1's outputs and X while they float, after PHS has fallen and before PHA rises (transistors) | at most 10 | 7.8625 | mV | sf | 5.6229 | 7.8625 | met on the schematic |
| Common-mode shift of stage 1's output (transistors) | at most 2 | 2.9627 | mV | ff_cold | 1.6705 | 2.9627 | missed on the schematic |

```
row,where,value,unit
stage1_error,ss_hot,0.90045,mV
stage1_error,ff_hot_low,1.32595,mV
stage1_error,ff_cold,0.96595,mV
stage1_error,sf,0.76245,mV
stage1_error,fs,0.8265,mV
stage1_error,ss_cold_bcs,2.00175,mV
stage1_error,ff_hot_wcs,1.11695,mV
stage1_span_low,ss_hot,0.249043,V
stage1_span_low,ff_hot_low,0.248622,V
stage1_span_low,ff_cold,0.248004,V
stage1_span_low,sf,0.24917,V
stage1_span_low,fs,0.248172,V
stage1_span_low,ss_cold_bcs,0.250543,V
stage1_span_low,ff_hot_wcs,0.248827,V
stage1_span_high,ss_hot,0.84896,V
stage1_span_high,ff_hot_low,0.847383,V
stage1_span_high,ff_cold,0.848188,V
stage1_span_high,sf,0.848899,V
stage1_span_high,fs,0.848278,V
stage1_span_high,ss_cold_bcs,0.848429,V
stage1_span_high,ff_hot_wcs,0.848538,V
stage1_stress,ss_hot,1.5289,V
stage1_stress,ff_hot_low,1.44,V
stage1_stress,ff_cold,1.6746,V
stage1_stress,sf,1.5784,V
stage1_stress,fs,1.5917,V
stage1_stress,ss_cold_bcs,1.5615,V
stage1_stress,ff_hot_wcs,1.7079,V
stage1_float,ss_hot,5.6229,mV
stage1_float,ff_hot_low,6.3598,mV
stage1_float,ff_cold,6.9179,mV
stage1_float,sf,7.8625,mV
stage1_float,fs,7.4876,mV
stage1_float,ss_cold_bcs,7.4609,mV
stage1_float,ff_hot_wcs,6.627,mV
stage1_cm,ss_hot,2.1904,mV
stage1_cm,ff_hot_low,2.7045,mV
stage1_cm,ff_cold,2.96265,mV
stage1_cm,sf,1.6705,mV
stage1_cm,fs,2.65485,mV
stage1_cm,ss_cold_bcs,2.7292,mV
stage1_cm,ff_hot_wcs,2.289,mV
```

## ringamp

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Ringamp output excursion over the last 5 ns of a 20 ns amplification, fixed-seed mismatch (transistors) | at most 0.5 | 4.0905 | mV | ss_hot sample 1 | 0.1159 | 4.0905 | missed on the schematic |
| Each X back at its own autozeroed trip point at the end of amplification, fixed-seed mismatch (transistors) | at most 0.5 | 0.9048 | mV | ss_cold_bcs sample 2 | 0.1834 | 0.9048 | missed on the schematic |

```
row,where,value,unit
ringamp_lock,ss_hot sample 1,4.0905,mV
ringamp_lock,ss_hot sample 2,3.4799,mV
ringamp_lock,ff_hot_low sample 1,1.1675,mV
ringamp_lock,ff_hot_low sample 2,0.6031,mV
ringamp_lock,ff_cold sample 1,0.1159,mV
ringamp_lock,ff_cold sample 2,0.134,mV
ringamp_lock,sf sample 1,1.0152,mV
ringamp_lock,sf sample 2,0.483,mV
ringamp_lock,fs sample 1,0.4691,mV
ringamp_lock,fs sample 2,0.636,mV
ringamp_lock,ss_cold_bcs sample 1,3.8582,mV
ringamp_lock,ss_cold_bcs sample 2,2.8736,mV
ringamp_lock,ff_hot_wcs sample 1,0.4149,mV
ringamp_lock,ff_hot_wcs sample 2,0.4842,mV
ringamp_trip,ss_hot sample 1,0.5598,mV
ringamp_trip,ss_hot sample 2,0.8221,mV
ringamp_trip,ff_hot_low sample 1,0.3356,mV
ringamp_trip,ff_hot_low sample 2,0.3539,mV
ringamp_trip,ff_cold sample 1,0.1834,mV
ringamp_trip,ff_cold sample 2,0.3816,mV
ringamp_trip,sf sample 1,0.3164,mV
ringamp_trip,sf sample 2,0.5585,mV
ringamp_trip,fs sample 1,0.3202,mV
ringamp_trip,fs sample 2,0.2318,mV
ringamp_trip,ss_cold_bcs sample 1,0.7555,mV
ringamp_trip,ss_cold_bcs sample 2,0.9048,mV
ringamp_trip,ff_hot_wcs sample 1,0.1977,mV
ringamp_trip,ff_hot_wcs sample 2,0.4898,mV
```
