| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lowest output frequency reached by any band | at most 2.7 | 2.1034 | GHz | ss, temp=-40.0 | 2.1034 | 2.1034 | met on the schematic |
| highest output frequency reached by any band | at least 4.5 | 4.3112 | GHz | ss, temp=-40.0 | 4.3112 | 4.3112 | missed on the schematic |
