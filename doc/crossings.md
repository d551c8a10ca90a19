# Crossing corners

BATRIM is signed off at tt, ss_hot, sf_cold, ff_cold and fs_hot. The specification's ranges of
process, supply, temperature and passives also allow combinations that those corners do not cover.
The crossing corners below are such combinations, and each block's shortest bench (loop, step,
linearity, trim, wake and startup) is simulated once at each of them before the corners are closed.
CI does not run them.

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

The figures come from `make crossings` run on 2026-12-26 at commit 14cdcf2. This page is generated
from that run's values.csv files by doc/crossings.py. A missed figure is printed in bold. Stretch
rows are printed too, but they gate nothing.

| Row | Condition | Limit | ss_cold | ff_hot | fs_hot_high | sf_cold_low | ss_hot_low | ff_cold_high | Result |
|---|---|---|---|---|---|---|---|---|---|
| ugf |  | at least 20 MHz | 24.2 | 36.36 | 22.76 | 38.48 | 39.58 | 22.93 | met |
| phase_margin |  | at least 55 deg | 69.82 | 63.68 | 69.88 | 63.46 | 62.83 | 70.44 | met |
| slew_rise |  | at least 20 V/us | 21.99 | 47.06 | 26.37 | 39.1 | 50.81 | 20.75 | met |
| slew_fall |  | at least 20 V/us | 25.39 | 54.11 | 29.34 | 47.26 | 59.59 | 23.68 | met |
| settle_rise |  | at most 150 ns | 47.85 | 27.17 | 37.15 | 31.5 | 30.75 | 44.6 | met |
| settle_fall |  | at most 150 ns | 39.02 | 26.45 | 37.74 | 25.78 | 23.98 | 33.58 | met |
| track_low |  | -15 to 15 mV | 0.2541 | -0.7411 | 0.1005 | -0.3017 | -0.2678 | -0.0198 | met |
| track_high |  | -15 to 15 mV | -0.0324 | -0.9131 | -0.3616 | -0.3661 | -0.459 | -0.3999 | met |
| x_floor |  | at least 0.2 V | 0.5044 | 0.4195 | 0.4684 | 0.4521 | 0.473 | 0.4521 | met |
| x_dip |  | at most 50 mV | 24.52 | 36.55 | 30.54 | 29.79 | 39.49 | 22.58 | met |
| linearity |  | at most 0.3 mV | 0.06791 | 0.05326 | 0.1175 | 0.1952 | 0.1046 | 0.03421 | met |
| linearity_mismatch |  | at most 0.3 mV | not run | not run | not run | not run | not run | not run | not run |
| ibias_trim | 27 C | at most 4 % | 0.881 | 0.81 | 0.8154 | 0.9884 | 1.901 | 0.6374 | met |
| ibias_trim_temp (stretch) | 0 C | at most 8 % | 6.517 | 7.347 | **8.004** missed | **9.099** missed | **10.01** missed | 7.807 | missed at 3 of 6, gates nothing |
| ibias_trim_temp (stretch) | 70 C | at most 8 % | **12.13** missed | **13.24** missed | **9.99** missed | **11.38** missed | **10.4** missed | **10.28** missed | missed at 6 of 6, gates nothing |
| ibias_trim_mismatch |  | at most 4 % | not run | not run | not run | not run | not run | not run | not run |
| pd_idd | tlow = 20u | at most 2 uA | 0.0007243 | 0.1989 | 0.6922 | 0.0007371 | 0.003993 | 0.003455 | met |
| pd_idd | tlow = 1m | at most 2 uA | 0.0002022 | 0.1988 | 0.6921 | 0.0001918 | 0.003571 | 0.003175 | met |
| wake | tlow = 10n | at most 2 us | 0.5631 | 0.7526 | 0.7897 | 0.7274 | 0.7638 | 0.5123 | met |
| wake | tlow = 20u | at most 2 us | 0.7721 | 0.6899 | 0.566 | 0.5477 | 0.9151 | 0.851 | met |
| wake | tlow = 1m | at most 2 us | 0.772 | 0.69 | 0.565 | 0.548 | 0.914 | 0.851 | met |
| wake_vbp_undershoot | tlow = 10n | at most 100 mV | 0 | 0 | 0 | 0 | 0 | 6.427 | met |
| wake_vbp_undershoot | tlow = 20u | at most 100 mV | 6.889 | 0 | 0.05 | 0 | 0.0005 | 43.68 | met |
| wake_vbp_undershoot | tlow = 1m | at most 100 mV | 6.888 | 0 | 0.049 | 0.0009 | 0.0011 | 43.94 | met |
| wake_idd_peak | tlow = 10n | at most 1 mA | 0.3657 | 0.6115 | 0.4071 | 0.5328 | 0.5915 | 0.4404 | met |
| wake_idd_peak | tlow = 20u | at most 1 mA | 0.3657 | 0.6115 | 0.4071 | 0.5328 | 0.5915 | 0.4404 | met |
| wake_idd_peak | tlow = 1m | at most 1 mA | 0.3657 | 0.6115 | 0.4071 | 0.5328 | 0.5915 | 0.4404 | met |
| startup | tramp = 100n | at most 10 us | 0.6907 | 1.665 | 1.327 | 1.147 | 1.507 | 0.6437 | met |

Every row that gates the sign-off is met at every crossing corner. The run has no figure for
linearity_mismatch and ibias_trim_mismatch, so those rows were not run.
