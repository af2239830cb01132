| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Highest ring clock that the divider's count and cnt follow (review case 1: the ring's top band at any corner, plus 5 %) | at least 8.2 |  | GHz |  |  |  | not measured |
| How early the reference edge may reach the mux and still be passed (1.4 % of 4 ns) | at least 56 |  | ps |  |  |  | not measured |
| How late the reference edge may reach the mux and still be passed (1.4 % of 4 ns) | at least 56 |  | ps |  |  |  | not measured |
| Review DR-8: runts at the mux with the reference 1 % of N periods late and early | at most 0 |  |  |  |  |  | not measured |
| Review DR-8: extra fb edges (counts) in the same runs | at most 0 |  |  |  |  |  | not measured |
| Review DR-8: missed fb edges (counts) in the same runs | at most 0 |  |  |  |  |  | not measured |
