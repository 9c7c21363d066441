| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Quiescent current at typical | at most 80 | 34.893 | nA | tt | 34.893 | 34.893 | met on the schematic |
| Clock-period mean at 1 uA, with mismatch | at most 40 | 26.145 | mV | slow_cold sample 2 | 7.4134 | 26.145 | met on the schematic |
| Comparator threshold on the extracted layout | at least 42, at most 68 | 63.489 | mV | fast_hot | 47.467 | 63.489 | met |
| Model against transistors, load-step undershoot | at most 25 |  | % |  |  |  | not measured |
