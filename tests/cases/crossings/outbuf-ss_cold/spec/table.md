| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output rise time into the 30 fF clock-spine load | at most 25 | 16.417 | ps | ss_0p665v_100c temp=0.0 | 16.417 | 16.417 | met on the schematic |
| Output fall time into the 30 fF clock-spine load | at most 25 | 15.397 | ps | ss_0p665v_100c temp=0.0 | 15.397 | 15.397 | met on the schematic |
| Output duty-cycle error | at most 2 | 0.0092632 | % | ss_0p665v_100c temp=0.0 | 0.0092632 | 0.0092632 | met on the schematic |
| Output buffer's supply power at 4 GHz | at most 0.4 | 0.08317 | mW | ss_0p665v_100c temp=0.0 | 0.08317 | 0.08317 | met on the schematic |
