| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VOUT at 5 mA | at least 1.764, at most 1.836 | 1.8006 | V | ff_wcs | 1.8006 | 1.8006 | met on the schematic |
| VOUT at 5 mA, every corner | at least 1.746, at most 1.854 | 1.8006 | V | ff_wcs | 1.8006 | 1.8006 | met on the schematic |
| loop-break probe, 0 and 5 mA | at least 45 |  | deg |  |  |  | not measured |
| VOUT undershoot for a 0.1 to 5 mA step | at most 300 | 385.2 | mV | ff_wcs | 385.2 | 385.2 | missed on the schematic (stretch) |
| Gm1*C2/(Cc*gm2), no load | at most 1 |  |  |  |  |  | not measured |
