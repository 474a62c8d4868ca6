| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| differential eye height at the dummy load (transistors) | at least 200 | 325.19 | mV | fast_cold | 325.19 | 341.98 | met on the schematic |
| modulation current of the eye run (transistors) | at least 11.5, at most 12.5 | 12.087 | mA | slow_hot | 11.836 | 12.087 | met on the schematic |
| energy per bit (transistors) | at most 35 | 19.3 | pJ | tt | 19.3 | 19.3 | met on the schematic |
| differential return loss to 6.4 GHz (transistors) | at least 12 | 9.4481 | dB | tt | 9.4481 | 9.6366 | missed on the schematic (stretch) |
| model-estimated error rate, log10 (model) | at most -12 | -13.5 |  | fast_cold | -40 | -13.5 | met on the schematic (stretch) |
| largest duty change with mismatch (transistors) | at most 1.5 | 1.4333 | ps | slow_hot sample 2 | 1.3139 | 1.4333 | met on the schematic |
| rising steps of the modulation current with mismatch (transistors) | at least 15 | 14 |  | slow_hot sample 1 | 14 | 15 | missed on the schematic |
| failed checks in the logic benches | at most 0 |  |  |  |  |  | not measured |
