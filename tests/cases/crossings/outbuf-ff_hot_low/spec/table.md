| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output rise time into the 30 fF clock-spine load | at most 25 | 8.167 | ps | ff_0p735v_0c temp=100.0 vdd=0.665 | 8.167 | 8.167 | met on the schematic |
| Output fall time into the 30 fF clock-spine load | at most 25 | 7.7489 | ps | ff_0p735v_0c temp=100.0 vdd=0.665 | 7.7489 | 7.7489 | met on the schematic |
| Output duty-cycle error | at most 2 | 0.1732 | % | ff_0p735v_0c temp=100.0 vdd=0.665 | 0.1732 | 0.1732 | met on the schematic |
| Output buffer's supply power at 4 GHz | at most 0.4 | 0.068739 | mW | ff_0p735v_0c temp=100.0 vdd=0.665 | 0.068739 | 0.068739 | met on the schematic |
