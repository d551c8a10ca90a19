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

The figures come from `make crossings` run on 2026-12-26 at commit 3590f93. This page is generated
from that run's values.csv files by doc/crossings.py. A missed figure is printed in bold. Stretch
rows are printed too, but they gate nothing.

| Row | Condition | Limit | ss_cold | ff_hot | fs_hot_high | sf_cold_low | ss_hot_low | ff_cold_high | Result |
|---|---|---|---|---|---|---|---|---|---|
| ugf |  | at least 20 MHz | 24.21 | 36.36 | 22.77 | 38.49 | 39.59 | 22.94 | met |
| phase_margin |  | at least 55 deg | 69.67 | 63.58 | 69.77 | 63.31 | 62.7 | 70.3 | met |
| slew_rise |  | at least 20 V/us | 21.95 | 47.03 | 26.33 | 39.07 | 50.81 | 20.71 | met |
| slew_fall |  | at least 20 V/us | 25.6 | 54.55 | 29.55 | 47.8 | 60.12 | 23.85 | met |
| settle_rise |  | at most 150 ns | 42.28 | 32.51 | 39.48 | 36.93 | 31.94 | 47 | met |
| settle_fall |  | at most 150 ns | 35.41 | 25.38 | 39.22 | 24.89 | 23 | 33.49 | met |
| track_low |  | -15 to 15 mV | 0.2541 | -0.7411 | 0.1005 | -0.3017 | -0.2678 | -0.0198 | met |
| track_high |  | -15 to 15 mV | -0.0324 | -0.9131 | -0.3616 | -0.3661 | -0.459 | -0.3999 | met |
| x_floor |  | at least 0.2 V | 0.5055 | 0.4203 | 0.4693 | 0.4531 | 0.474 | 0.4531 | met |
| x_dip |  | at most 50 mV | 23.46 | 35.69 | 29.63 | 28.72 | 38.55 | 21.61 | met |
| x_dip_mismatch |  | at most 50 mV | not run | not run | not run | not run | not run | not run | not run |
| tail_rise |  | at most 0.05 mV | 0.0124 | 0.0035 | 0.0115 | 0.0002 | 0.0015 | 0.0169 | met |
| tail_fall |  | at most 0.05 mV | 0.0061 | 0.0062 | 0.0125 | 0.0023 | 0.0033 | 0.0078 | met |
| linearity |  | at most 0.3 mV | 0.06791 | 0.05326 | 0.1175 | 0.1952 | 0.1046 | 0.03421 | met |
| linearity_mismatch |  | at most 0.3 mV | not run | not run | not run | not run | not run | not run | not run |
| ibias_trim | 27 C | at most 4 % | 0.881 | 0.81 | 0.8154 | 0.9884 | 1.901 | 0.6374 | met |
| ibias_trim_temp (stretch) | 0 C | at most 8 % | 6.517 | 7.347 | **8.004** missed | **9.099** missed | **10.01** missed | 7.807 | missed at 3 of 6, gates nothing |
| ibias_trim_temp (stretch) | 70 C | at most 8 % | **12.13** missed | **13.24** missed | **9.99** missed | **11.38** missed | **10.4** missed | **10.28** missed | missed at 6 of 6, gates nothing |
| ibias_trim_mismatch |  | at most 4 % | not run | not run | not run | not run | not run | not run | not run |
| pd_idd | tlow = 20u | at most 2 uA | 0.0007468 | 0.199 | 0.6923 | 0.0007893 | 0.004054 | 0.003497 | met |
| pd_idd | tlow = 1m | at most 2 uA | 0.0002046 | 0.1989 | 0.6921 | 0.0001944 | 0.003583 | 0.003178 | met |
| wake | tlow = 10n | at most 2 us | 0.5642 | 0.7529 | 0.7891 | 0.7301 | 0.7639 | 0.5133 | met |
| wake | tlow = 20u | at most 2 us | 0.7728 | 0.6894 | 0.5653 | 0.5488 | 0.9154 | 0.8481 | met |
| wake | tlow = 1m | at most 2 us | 0.772 | 0.692 | 0.565 | 0.557 | 0.917 | 0.853 | met |
| wake_vbp_undershoot | tlow = 10n | at most 100 mV | 0 | 0 | 0 | 0 | 0 | 8.009 | met |
| wake_vbp_undershoot | tlow = 20u | at most 100 mV | 12.35 | 0 | 0.396 | 0 | 0.0005 | 57.12 | met |
| wake_vbp_undershoot | tlow = 1m | at most 100 mV | 12.29 | 0.001 | 0.353 | 0.0017 | 0.0068 | 57.51 | met |
| wake_vbp2_undershoot | tlow = 10n | at most 100 mV | 0 | 0 | 0 | 0 | 0 | 7.796 | met |
| wake_vbp2_undershoot | tlow = 20u | at most 100 mV | 11.82 | 0 | 0.184 | 0 | 0.0005 | 56.14 | met |
| wake_vbp2_undershoot | tlow = 1m | at most 100 mV | 11.75 | 0.001 | 0.135 | 0.0015 | 0.0069 | 56.51 | met |
| wake_idd_peak | tlow = 10n | at most 1 mA | 0.3755 | 0.6299 | 0.4203 | 0.548 | 0.6011 | 0.4619 | met |
| wake_idd_peak | tlow = 20u | at most 1 mA | 0.3755 | 0.6299 | 0.4203 | 0.548 | 0.6011 | 0.493 | met |
| wake_idd_peak | tlow = 1m | at most 1 mA | 0.3755 | 0.6299 | 0.4203 | 0.5483 | 0.6011 | 0.4949 | met |
| startup | tramp = 100n | at most 10 us | 0.6908 | 1.665 | 1.326 | 1.149 | 1.506 | 0.6382 | met |

Every row that gates the sign-off is met at every crossing corner. The run has no figure for
x_dip_mismatch, linearity_mismatch and ibias_trim_mismatch, so those rows were not run.
