| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VOUT at 5 mA | at least 1.764, at most 1.836 | 1.7214 | V | ss_bcs | 1.7214 | 1.7214 | missed on the schematic |
| VOUT at 5 mA, every corner | at least 1.746, at most 1.854 | 1.7214 | V | ss_bcs | 1.7214 | 1.7214 | missed on the schematic |
| loop-break probe, 0 and 5 mA | at least 45 | 71.95 | deg | ss_bcs iload=0 | 71.95 | 94.1 | met on the schematic |
| VOUT undershoot for a 0.1 to 5 mA step | at most 300 | 61.981 | mV | ss_bcs | 61.981 | 61.981 | met on the schematic (stretch) |
| Gm1*C2/(Cc*gm2), no load | at most 1 | 0.62006 |  | ss_bcs iload=0 | 0.62006 | 0.62006 | met on the schematic |
