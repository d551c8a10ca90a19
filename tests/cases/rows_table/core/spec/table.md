| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Transconductance of stage 1 | at least 120 | 125 | uS | ss_hot | 125 | 172.1 | met |
| Transconductance of stage 2 | at least 2.4 | 4.29 | mS | sf_cold | 4.29 | 6.72 | met |
