| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| differential return loss of the extracted output stage (extracted layout) | at least 10 | 11.52 | dB | fast_cold | 11.52 | 12.095 | met |
