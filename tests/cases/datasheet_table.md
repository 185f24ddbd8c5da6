| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| gain over the input range | at least 25 | 27 | dB | slow pin_dbm=-5 | 27 | 31.5 | met on the schematic |
| leakage from the rail | at most 1 | 1.5 | uA | fast | 0.25 | 1.5 | missed on the schematic |
| model against transistors | at most 3 | 1.2 | dB | tt | 1.2 | 1.2 | met on the schematic |
| worst HRR of the model | at least 35 | 36 | dB | tt | 36 | 36 | met on the schematic (stretch) |
| quiet output |  |  | dBm |  |  |  | not measured |
