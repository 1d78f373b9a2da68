Written by make ringamp-gain from the figures in build/ringamp-gain.log
(schematic ringamp on its own, nominal, no mismatch).

```
corner            a1  trip_v  iout_n_ua  iout_p_ua
tt              49.6   0.518       47.1       70.2
ss_cold         57.0   0.488       21.4       37.6
ff_hot          41.1   0.565       71.3      107.3
ss_hot          44.2   0.474       27.9       38.8
ff_hot_low      40.7   0.462       42.1       62.9
ff_cold         50.9   0.562       73.5      121.8
sf              49.5   0.545       49.0       77.1
fs              49.6   0.493       45.5       63.8
ss_cold_bcs     57.9   0.488       19.8       35.8
ff_hot_wcs      41.0   0.566       74.1      110.3
```
