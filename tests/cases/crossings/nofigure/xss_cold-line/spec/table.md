| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lowest output frequency reached by any band | at most 2.7 |  | GHz |  |  |  | not measured |
| highest output frequency reached by any band | at least 4.5 |  | GHz |  |  |  | not measured |
