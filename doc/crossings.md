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

The figures come from `make crossings` run on 2026-12-25 at commit b6fad85. This page is generated
from that run's values.csv files by doc/crossings.py. A missed figure is printed in bold. Stretch
rows are printed too, but they gate nothing.

| Row | Condition | Limit | ss_cold | ff_hot | fs_hot_high | sf_cold_low | ss_hot_low | ff_cold_high | Result |
|---|---|---|---|---|---|---|---|---|---|
| ugf |  | at least 20 MHz | 22.65 | 34.85 | 21.31 | 36.54 | 36.6 | 22.75 | met |
| phase_margin |  | at least 55 deg | 71.69 | 65.69 | 71.76 | 65.73 | 65.34 | 71.75 | met |
| slew_rise |  | at least 20 V/us | 21.81 | 47.4 | 25.92 | 39.13 | 48.66 | 22.4 | met |
| slew_fall |  | at least 20 V/us | 23.94 | 49.55 | 27.18 | 43.17 | 51.39 | 24.31 | met |
| settle_rise |  | at most 150 ns | 45.3 | 29.26 | 42.53 | 33.93 | 28.94 | 44.18 | met |
| settle_fall |  | at most 150 ns | 47.3 | 28.54 | 42.32 | 27.88 | 26.96 | 46.86 | met |
| track_low |  | -15 to 15 mV | 0.2045 | -0.8397 | 0.3051 | -0.2423 | -0.1859 | -0.1113 | met |
| track_high |  | -15 to 15 mV | 0.1082 | -0.5974 | -0.1614 | -0.0967 | -0.1751 | -0.3077 | met |
| x_floor |  | at least 0.2 V | 0.5335 | 0.454 | 0.5034 | 0.4815 | 0.5114 | 0.4775 | met |
| x_dip |  | at most 50 mV | 24.58 | 38.27 | 30.44 | 30.64 | 37.79 | 26.11 | met |
| linearity |  | at most 0.3 mV | 0.07778 | 0.165 | 0.2502 | 0.1896 | 0.09969 | 0.02399 | met |
| linearity_mismatch |  | at most 0.3 mV | not run | not run | not run | not run | not run | not run | not run |
| ibias_trim | 27 C | at most 4 % | 0.882 | 0.81 | 0.8154 | 0.9883 | 1.901 | 0.6373 | met |
| ibias_trim_temp (stretch) | 0 C | at most 8 % | 6.517 | 7.347 | **8.004** missed | **9.099** missed | **10.01** missed | 7.807 | missed at 3 of 6, gates nothing |
| ibias_trim_temp (stretch) | 70 C | at most 8 % | **12.13** missed | **13.24** missed | **9.99** missed | **11.38** missed | **10.4** missed | **10.28** missed | missed at 6 of 6, gates nothing |
| ibias_trim_mismatch |  | at most 4 % | not run | not run | not run | not run | not run | not run | not run |
| startup | tramp = 100n | at most 10 us | 1.256 | 1.466 | 1.186 | 1.009 | 1.12 | 1.116 | met |

Every row that gates the sign-off is met at every crossing corner. The run has no figure for
linearity_mismatch and ibias_trim_mismatch, so those rows were not run.
