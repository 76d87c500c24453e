| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| rate row | at most 0.39 | 0.2 | mV | slow | 0.1 | 0.2 | met |
