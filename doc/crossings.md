# Crossing corners

BATRIM is signed off at tt, ss_hot, sf_cold, ff_cold and fs_hot. The specification's ranges of
process, supply, temperature and passives also allow combinations that those corners do not cover.
The crossing corners below are such combinations, and each block's shortest bench (loop, step,
linearity, trim and startup) is simulated once at each of them before the corners are closed. CI
does not run them.

| Corner | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| ss_cold | ss | 1.7 V | 0 C | high |
| ff_hot | ff | 1.7 V | 70 C | low |
| fs_hot_high | fs | 1.7 V | 70 C | high |
| sf_cold_low | sf | 1.7 V | 0 C | low |
| ss_hot_low | ss | 1.7 V | 70 C | low |
| ff_cold_high | ff | 1.9 V | 0 C | high |

The cells batrim_stage1 and batrim_stage2 run extracted from their layout (Magic, capacitance only),
and batrim_ref and batrim_bias run from their schematics. The decks hold trim code 13, and the trim
search picks its own code from readings at 27 C and 1.8 V. A condition replaces the corner's own
temperature or sets a bench parameter.

## Results

The figures come from `make crossings` run on 2026-12-26 at commit f5a484e. This page is generated
from that run's values.csv files by doc/crossings.py. A missed figure is printed in bold. Stretch
rows are printed too, but they gate nothing.

| Row | Condition | Limit | ss_cold | ff_hot | fs_hot_high | sf_cold_low | ss_hot_low | ff_cold_high | Result |
|---|---|---|---|---|---|---|---|---|---|
| ugf |  | at least 20 MHz | 24.24 | 36.42 | 22.81 | 38.54 | 39.63 | 22.99 | met |
| phase_margin |  | at least 55 deg | 69.8 | 63.65 | 69.86 | 63.43 | 62.8 | 70.41 | met |
| slew_rise |  | at least 20 V/us | 22.04 | 47.16 | 26.44 | 39.16 | 50.88 | 20.82 | met |
| slew_fall |  | at least 20 V/us | 25.54 | 54.41 | 29.5 | 47.53 | 59.86 | 23.83 | met |
| settle_rise |  | at most 150 ns | 49.15 | 27.16 | 36.65 | 31.53 | 30.67 | 44.15 | met |
| settle_fall |  | at most 150 ns | 39.36 | 26.52 | 37.42 | 25.77 | 24.04 | 33.4 | met |
| track_low |  | -15 to 15 mV | 0.2483 | -0.754 | 0.0797 | -0.308 | -0.2756 | -0.0268 | met |
| track_high |  | -15 to 15 mV | -0.0389 | -0.9235 | -0.3711 | -0.3719 | -0.466 | -0.4081 | met |
| x_floor |  | at least 0.2 V | 0.5042 | 0.4191 | 0.4681 | 0.4518 | 0.4727 | 0.4519 | met |
| x_dip |  | at most 50 mV | 24.72 | 36.84 | 30.8 | 30.02 | 39.75 | 22.78 | met |
| linearity |  | at most 0.3 mV | 0.06804 | 0.05536 | 0.1099 | 0.1961 | 0.1049 | 0.03392 | met |
| linearity_mismatch |  | at most 0.3 mV | not run | not run | not run | not run | not run | not run | not run |
| ibias_trim | 27 C | at most 4 % | 0.882 | 0.81 | 0.8154 | 0.9883 | 1.901 | 0.6373 | met |
| ibias_trim_temp (stretch) | 0 C | at most 8 % | 6.517 | 7.347 | **8.004** missed | **9.099** missed | **10.01** missed | 7.807 | missed at 3 of 6, gates nothing |
| ibias_trim_temp (stretch) | 70 C | at most 8 % | **12.13** missed | **13.24** missed | **9.99** missed | **11.38** missed | **10.4** missed | **10.28** missed | missed at 6 of 6, gates nothing |
| ibias_trim_mismatch |  | at most 4 % | not run | not run | not run | not run | not run | not run | not run |
| startup | tramp = 100n | at most 10 us | 1.253 | 1.466 | 1.185 | 1.001 | 1.124 | 1.114 | met |

Every row that gates the sign-off is met at every crossing corner. The run has no figure for
linearity_mismatch and ibias_trim_mismatch, so those rows were not run.
