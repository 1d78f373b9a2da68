Written by make ringamp-gain from the figures in build/ringamp-gain.log
(schematic ringamp on its own, nominal, no mismatch).

```
corner            a1  trip_v  iout_n_ua  iout_p_ua
tt              49.4   0.518       47.4       69.8
ss_cold         56.1   0.488       22.1       37.2
ff_hot          41.0   0.566       72.3      106.5
ss_hot          43.6   0.475       28.8       38.5
ff_hot_low      40.4   0.462       42.7       62.4
ff_cold         50.8   0.562       74.4      121.1
sf              49.2   0.545       49.6       76.6
fs              49.4   0.493       46.3       63.3
ss_cold_bcs     56.9   0.488       20.3       35.4
ff_hot_wcs      40.8   0.566       74.7      109.5
```
