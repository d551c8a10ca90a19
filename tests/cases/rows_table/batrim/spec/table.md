| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Unity-gain frequency into 3 pF | at least 20 | 22.5 | MHz | ss_hot | 22.5 | 36.7 | met on the schematic |
| Bias current error at 0 C and 70 C | at most 8 | 13.6 | % | ff_cold temp=70 | 6.52 | 13.6 | missed on the schematic (stretch) |
| Input offset, mean magnitude plus three sigma | at least -15, at most 15 | -7.26 | mV | fs_hot, 3sigma of 30 samples | -7.26 | 6.62 | met on the schematic |
| Supply current at typical | at most 350 | 320.2 | uA | tt | 320.2 | 320.2 | met on the schematic |
| Settling time of the model against the transistors | at most 15 |  | % |  |  |  | not measured |
| Bend of the follower with mismatch | at most 0.3 | 0.445 | mV | fs_hot sample 2 | 0.0825 | 0.445 | missed on the schematic |
