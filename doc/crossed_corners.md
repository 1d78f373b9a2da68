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
| StrongARM decision at 2 mV overdrive (transistors) | at most 1.2 | 0.88512 | ns | ss_cold_bcs | 0.26114 | 0.88512 | met on the schematic |
| StrongARM threshold offset at 0.55 V common mode, 3 sigma over fixed-seed mismatch (transistors) | at most 50 | 69.738 | mV | ff_hot_low, 3sigma of 2 samples | -57.873 | 69.738 | missed on the schematic |
| Comparator threshold shift for 60 mV of input common-mode error (transistors) | at most 20 | 15.156 | mV | ss_cold_bcs | 1.9922 | 15.156 | met on the schematic |

```
row,where,value,unit
comparator_decision,ss_hot,0.707196,ns
comparator_decision,ff_hot_low,0.411037,ns
comparator_decision,ff_cold,0.261137,ns
comparator_decision,sf,0.417103,ns
comparator_decision,fs,0.40411,ns
comparator_decision,ss_cold_bcs,0.885119,ns
comparator_decision,ff_hot_wcs,0.295607,ns
comparator_offset,"ss_hot, 3sigma of 2 samples",-56.718885921665915
comparator_offset,"ss_hot, 3sigma of 2 samples",57.01188592166592
comparator_offset,"ff_hot_low, 3sigma of 2 samples",-57.87276649163846
comparator_offset,"ff_hot_low, 3sigma of 2 samples",69.73801649163846
comparator_offset,"ff_cold, 3sigma of 2 samples",-26.16932303663092
comparator_offset,"ff_cold, 3sigma of 2 samples",18.991593036630924
comparator_offset,"sf, 3sigma of 2 samples",-35.15501171430104
comparator_offset,"sf, 3sigma of 2 samples",29.686241714301037
comparator_offset,"fs, 3sigma of 2 samples",-38.102487548193004
comparator_offset,"fs, 3sigma of 2 samples",34.196267548193
comparator_offset,"ss_cold_bcs, 3sigma of 2 samples",-46.08176254159163
comparator_offset,"ss_cold_bcs, 3sigma of 2 samples",38.02515254159164
comparator_offset,"ff_hot_wcs, 3sigma of 2 samples",-24.578809631337528
comparator_offset,"ff_hot_wcs, 3sigma of 2 samples",24.725299631337528
comparator_cm_shift,ss_hot,1.99219,mV
comparator_cm_shift,ff_hot_low,12.3437,mV
comparator_cm_shift,ff_cold,10.0391,mV
comparator_cm_shift,sf,9.21875,mV
comparator_cm_shift,fs,4.08203,mV
comparator_cm_shift,ss_cold_bcs,15.1562,mV
comparator_cm_shift,ff_hot_wcs,3.16406,mV
```

## sequencer

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PH1/PH2 non-overlap, smallest, mapped sequencer (transistors) | at least 0.4 | 1.1825 | ns | ff_cold | 1.1825 | 2.6558 | met on the schematic |
| PH1/PH2 non-overlap, largest, mapped sequencer (transistors) | at most 2 | 2.6819 | ns | ss_hot | 1.1877 | 2.6819 | missed on the schematic |
| PHxE falling ahead of PHx, smallest (transistors) | at least 0.2 | 0.2318 | ns | ff_cold | 0.2318 | 0.5743 | met on the schematic |
| PHxE falling ahead of PHx, largest (transistors) | at most 0.6 | 0.575 | ns | ss_cold_bcs | 0.2326 | 0.575 | met on the schematic |
| Input-switch phase rising after the other parity's LATCH (transistors) | at least 1.5 | 1.5612 | ns | ff_cold | 1.5612 | 3.5154 | met on the schematic |
| Amplification starting after its own LATCH: 1.2 ns decision and 0.3 ns DAC gating (transistors) | at least 1.5 | 1.0622 | ns | ff_cold | 1.0622 | 2.3529 | missed on the schematic |
| PHA rising to the next stage's PHSE falling (transistors) | at least 20 | 21.693 | ns | ss_hot | 21.693 | 23.556 | met on the schematic |
| Input-switch phase rising after the other parity's RA_EN, or CLR in the clear slot (transistors) | at least 0.5 | 0.4324 | ns | ff_cold | 0.4324 | 1.0058 | missed on the schematic |
| LATCH falling after the other parity's RA_EN, or CLR in the clear slot (transistors) | at least 0.5 | 0.536 | ns | ff_cold | 0.536 | 1.2681 | met on the schematic |
| LATCH rising after its own parity's input-switch phase falls (transistors) | at least 0.1 | 0.1153 | ns | ff_cold | 0.1153 | 0.2977 | met on the schematic |

```
row,where,value,unit
sequencer_gap_min,ss_hot,2.6558,ns
sequencer_gap_min,ff_hot_low,2.1255,ns
sequencer_gap_min,ff_cold,1.1825,ns
sequencer_gap_min,sf,1.7729,ns
sequencer_gap_min,fs,1.6634,ns
sequencer_gap_min,ss_cold_bcs,1.917,ns
sequencer_gap_min,ff_hot_wcs,1.6827,ns
sequencer_gap_max,ss_hot,2.6819,ns
sequencer_gap_max,ff_hot_low,2.1318,ns
sequencer_gap_max,ff_cold,1.1877,ns
sequencer_gap_max,sf,1.7779,ns
sequencer_gap_max,fs,1.6776,ns
sequencer_gap_max,ss_cold_bcs,1.9476,ns
sequencer_gap_max,ff_hot_wcs,1.6892,ns
sequencer_early_min,ss_hot,0.5671,ns
sequencer_early_min,ff_hot_low,0.3486,ns
sequencer_early_min,ff_cold,0.2318,ns
sequencer_early_min,sf,0.3427,ns
sequencer_early_min,fs,0.3691,ns
sequencer_early_min,ss_cold_bcs,0.5743,ns
sequencer_early_min,ff_hot_wcs,0.2498,ns
sequencer_early_max,ss_hot,0.5689,ns
sequencer_early_max,ff_hot_low,0.3497,ns
sequencer_early_max,ff_cold,0.2326,ns
sequencer_early_max,sf,0.3443,ns
sequencer_early_max,fs,0.3697,ns
sequencer_early_max,ss_cold_bcs,0.575,ns
sequencer_early_max,ff_hot_wcs,0.2508,ns
sequencer_s_after_latch,ss_hot,3.5154,ns
sequencer_s_after_latch,ff_hot_low,2.7445,ns
sequencer_s_after_latch,ff_cold,1.5612,ns
sequencer_s_after_latch,sf,2.3253,ns
sequencer_s_after_latch,fs,2.225,ns
sequencer_s_after_latch,ss_cold_bcs,2.6607,ns
sequencer_s_after_latch,ff_hot_wcs,2.1488,ns
sequencer_amp_after_latch,ss_hot,2.3529,ns
sequencer_amp_after_latch,ff_hot_low,1.939,ns
sequencer_amp_after_latch,ff_cold,1.0622,ns
sequencer_amp_after_latch,sf,1.59,ns
sequencer_amp_after_latch,fs,1.4777,ns
sequencer_amp_after_latch,ss_cold_bcs,1.6079,ns
sequencer_amp_after_latch,ff_hot_wcs,1.5486,ns
sequencer_window,ss_hot,21.6934,ns
sequencer_window,ff_hot_low,22.4799,ns
sequencer_window,ff_cold,23.5561,ns
sequencer_window,sf,22.8393,ns
sequencer_window,fs,22.9164,ns
sequencer_window,ss_cold_bcs,22.4229,ns
sequencer_window,ff_hot_wcs,23.0349,ns
sequencer_s_after_ra_en,ss_hot,1.0058,ns
sequencer_s_after_ra_en,ff_hot_low,0.7027,ns
sequencer_s_after_ra_en,ff_cold,0.4324,ns
sequencer_s_after_ra_en,sf,0.6423,ns
sequencer_s_after_ra_en,fs,0.641,ns
sequencer_s_after_ra_en,ss_cold_bcs,0.9063,ns
sequencer_s_after_ra_en,ff_hot_wcs,0.5246,ns
sequencer_reset_after_ra_en,ss_hot,1.2681,ns
sequencer_reset_after_ra_en,ff_hot_low,0.8594,ns
sequencer_reset_after_ra_en,ff_cold,0.536,ns
sequencer_reset_after_ra_en,sf,0.8074,ns
sequencer_reset_after_ra_en,fs,0.7951,ns
sequencer_reset_after_ra_en,ss_cold_bcs,1.1841,ns
sequencer_reset_after_ra_en,ff_hot_wcs,0.6349,ns
sequencer_latch_after_s,ss_hot,0.287,ns
sequencer_latch_after_s,ff_hot_low,0.1751,ns
sequencer_latch_after_s,ff_cold,0.1153,ns
sequencer_latch_after_s,sf,0.168,ns
sequencer_latch_after_s,fs,0.1845,ns
sequencer_latch_after_s,ss_cold_bcs,0.2977,ns
sequencer_latch_after_s,ff_hot_wcs,0.1246,ns
```

## stage1

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Stage-1 settled input-referred error, 20 ns amplification (transistors) | at most 2 | 2.1797 | mV | ss_cold_bcs | 0.77175 | 2.1797 | missed on the schematic |
| Lowest settled half output, within the error row's 4 mV at the output (transistors) | at most 0.254 | 0.25317 | V | ss_cold_bcs | 0.2491 | 0.25317 | met on the schematic |
| Highest settled half output, within the error row's 4 mV at the output (transistors) | at least 0.846 | 0.84874 | V | ff_cold | 0.84874 | 0.85349 | met on the schematic |
| Largest gate or scaled drain-source voltage in stage 1, from ENABLE and with a railed output (transistors) | at most 1.65 | 1.674 | V | ff_cold | 1.4006 | 1.674 | missed on the schematic |
| Largest excursion of stage 1's outputs and X while they float, after PHS has fallen and before PHA rises (transistors) | at most 10 | 9.6085 | mV | ff_cold | 5.6968 | 9.6085 | met on the schematic |
| Common-mode shift of stage 1's output (transistors) | at most 2 | 3.8178 | mV | ss_hot | 0.6878 | 3.8178 | missed on the schematic |

```
row,where,value,unit
stage1_error,ss_hot,0.8853,mV
stage1_error,ff_hot_low,1.3335,mV
stage1_error,ff_cold,0.97935,mV
stage1_error,sf,0.77175,mV
stage1_error,fs,0.84585,mV
stage1_error,ss_cold_bcs,2.17975,mV
stage1_error,ff_hot_wcs,1.13045,mV
stage1_span_low,ss_hot,0.252897,V
stage1_span_low,ff_hot_low,0.251187,V
stage1_span_low,ff_cold,0.249103,V
stage1_span_low,sf,0.25026,V
stage1_span_low,fs,0.251339,V
stage1_span_low,ss_cold_bcs,0.253167,V
stage1_span_low,ff_hot_wcs,0.249866,V
stage1_span_high,ss_hot,0.853491,V
stage1_span_high,ff_hot_low,0.850077,V
stage1_span_high,ff_cold,0.848738,V
stage1_span_high,sf,0.849916,V
stage1_span_high,fs,0.851843,V
stage1_span_high,ss_cold_bcs,0.851085,V
stage1_span_high,ff_hot_wcs,0.849212,V
stage1_stress,ss_hot,1.5185,V
stage1_stress,ff_hot_low,1.4006,V
stage1_stress,ff_cold,1.674,V
stage1_stress,sf,1.5804,V
stage1_stress,fs,1.5267,V
stage1_stress,ss_cold_bcs,1.5534,V
stage1_stress,ff_hot_wcs,1.6301,V
stage1_float,ss_hot,8.4356,mV
stage1_float,ff_hot_low,5.6968,mV
stage1_float,ff_cold,9.6085,mV
stage1_float,sf,8.1932,mV
stage1_float,fs,8.3765,mV
stage1_float,ss_cold_bcs,8.5767,mV
stage1_float,ff_hot_wcs,7.5193,mV
stage1_cm,ss_hot,3.8178,mV
stage1_cm,ff_hot_low,1.3963,mV
stage1_cm,ff_cold,1.90705,mV
stage1_cm,sf,0.6878,mV
stage1_cm,fs,2.64045,mV
stage1_cm,ss_cold_bcs,3.258,mV
stage1_cm,ff_hot_wcs,1.29255,mV
```

## ringamp

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Ringamp output excursion over the last 5 ns of a 20 ns amplification, fixed-seed mismatch (transistors) | at most 0.5 | 5.3473 | mV | ss_cold_bcs sample 1 | 0.1295 | 5.3473 | missed on the schematic |
| Each X back at its own autozeroed trip point at the end of amplification, fixed-seed mismatch (transistors) | at most 0.5 | 1.2445 | mV | ss_cold_bcs sample 1 | 0.2754 | 1.2445 | missed on the schematic |

```
row,where,value,unit
ringamp_lock,ss_hot sample 1,2.8727,mV
ringamp_lock,ss_hot sample 2,4.4815,mV
ringamp_lock,ff_hot_low sample 1,0.4505,mV
ringamp_lock,ff_hot_low sample 2,1.2446,mV
ringamp_lock,ff_cold sample 1,0.1295,mV
ringamp_lock,ff_cold sample 2,0.1361,mV
ringamp_lock,sf sample 1,0.2704,mV
ringamp_lock,sf sample 2,0.5284,mV
ringamp_lock,fs sample 1,0.7313,mV
ringamp_lock,fs sample 2,0.6268,mV
ringamp_lock,ss_cold_bcs sample 1,5.3473,mV
ringamp_lock,ss_cold_bcs sample 2,2.9985,mV
ringamp_lock,ff_hot_wcs sample 1,1.0911,mV
ringamp_lock,ff_hot_wcs sample 2,2.3678,mV
ringamp_trip,ss_hot sample 1,0.6564,mV
ringamp_trip,ss_hot sample 2,0.7086,mV
ringamp_trip,ff_hot_low sample 1,0.4527,mV
ringamp_trip,ff_hot_low sample 2,0.4337,mV
ringamp_trip,ff_cold sample 1,0.354,mV
ringamp_trip,ff_cold sample 2,0.3155,mV
ringamp_trip,sf sample 1,0.3699,mV
ringamp_trip,sf sample 2,0.5291,mV
ringamp_trip,fs sample 1,0.4383,mV
ringamp_trip,fs sample 2,0.2754,mV
ringamp_trip,ss_cold_bcs sample 1,1.2445,mV
ringamp_trip,ss_cold_bcs sample 2,1.0923,mV
ringamp_trip,ff_hot_wcs sample 1,0.4045,mV
ringamp_trip,ff_hot_wcs sample 2,0.372,mV
```
