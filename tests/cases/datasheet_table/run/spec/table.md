| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain error, x1 and x4 | at least -0.5, at most 0.5 | -0.45 | % | fast_hot x4=0 sample 1 | -0.45 | 0.4 | met on the schematic |
| Enable to output within 0.1% of final | at most 2 | 1.7 | us | slow_cold x4=0 | 1.1 | 1.7 | met on the schematic |
| Phase margin at x1 and x4 | at least 55 | 58 | deg | slow_cold x4=0 | 58 | 70 | met on the schematic |
| Quiescent supply current | at most 250 | 147.8 | uA | tt | 147.8 | 147.8 | met on the schematic |
| Output drift over a 1 ms hold at 85 C (stretch) | at least -0.5, at most 0.5 | -4.76 | mV | fast_hot temp=85 | -4.76 | -1.5 | missed on the schematic (stretch) |
| Supply detector start-up (1 for yes) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Model against transistors: settling time at x4 | at least -15, at most 15 | -6.5 | % | slow_cold | -6.5 | 4.2 | met |
| Model: settling of the 1 V step at x4 | at most 500 | 171 | ns | fast_hot | 151.7 | 171 | met |
| Sequencer bench: failures | at most 0 | 0 |  | tt | 0 | 0 | met |
